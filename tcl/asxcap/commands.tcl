namespace eval ::asxcap {
    # Each command has a summary, its positional arguments (name and help, the
    # name in ? ? when it may be left out) and its options (name, default and
    # help). Defaults that name a variable are read when the table is loaded.
    variable commands [subst -nocommands -nobackslashes {
        nldm {
            summary {characterise the cells at one corner and write their Liberty}
            arguments {}
            options {
                corner tt {process corner: tt, ss or ff}
                cells {$::asxcap::pending::cells} {cells to characterise}
                build build {build folder for runs, cache, reports and the Liberty}
                out {} {Liberty path, BUILD/lib/CORNER/asxcap_CORNER.lib when empty}
            }
        }
        pending {
            summary {check and print the list of what is not built or left out}
            arguments {
                PENDING {the list, signoff/pending}
                ?CONFIGURATION? {sign-off configuration, asxcap.toml beside the list by default}
            }
            options {}
        }
        line {
            summary {sweep the line model of one geometry, with its table and plots}
            arguments {}
            options {
                geometry paper {example geometry: paper, asymmetric or metal2_pair}
                f-max-ghz 20 {top of the sweep in GHz}
                points 200 {frequencies of the sweep above 0 Hz}
                out build/line {folder for the table and plots}
                thickness-sensitivity-um {} {strip thicknesses in um for the self term plots}
                note {} {extra note line on the plots}
                report {} {path of a copy of the printed text}
                to-band 0 {1 ends the sweep at the top of the passive band instead of refusing it}
                w1-um {} {strip 1 width in um, overriding the example}
                w2-um {} {strip 2 width in um, overriding the example}
                s-um {} {spacing in um, overriding the example}
                t-um {} {strip thickness in um, overriding the example}
                h-um {} {oxide height in um, overriding the example}
                eps-ox {} {oxide permittivity, overriding the example}
                eps-above {} {permittivity above the strips, overriding the example}
                eps-si {} {silicon permittivity, overriding the example}
                sigma-si-s-per-m {} {silicon conductivity in S/m, overriding the example}
                run {} {run named in the written files}
            }
        }
        accheck {
            summary {check the line model's shunt admittance against ngspice}
            arguments {}
            options {
                geometries {paper asymmetric metal2_pair} {example geometries to check}
                f-max-ghz 20 {top frequency in GHz, lowered to a geometry's passive band}
                build build {build folder for runs and cache}
                report {} {report path}
                run {} {run named in the report}
            }
        }
        capacitance {
            summary {compare the closed-form capacitance with the solver}
            arguments {}
            options {
                geometries tests/cases/geometries.txt {geometry table}
                solver build/solver {folder of solver results}
                report {} {Markdown report path}
                run {} {run named in the report}
                pending signoff/pending {list whose solver rows must match the comparison}
            }
        }
        lossy {
            summary {plot the closed form against the solver's lossy mode}
            arguments {}
            options {
                geometries tests/cases/geometries.txt {geometry table}
                geometry paper {geometry of the table to plot}
                solver build/solver {folder of solver results}
                out build/line {folder for the plots}
                report {} {path of a copy of the printed text}
                run {} {run named in the written files}
            }
        }
        geometries {
            summary {expand a table of geometry specifications from the kit stack}
            arguments {}
            options {
                specs tests/cases/geometry_specs.txt {specification table}
                out {} {path of the explicit table to write}
                check {} {committed explicit table that must match}
            }
        }
        stack {
            summary {print the kit's interconnect stack and write its report}
            arguments {}
            options {
                report {} {Markdown report path}
                run {} {run named in the report, needed with --report}
                wires tests/cases/wire_specs.txt {wire specifications for the solver comparison}
                solver {} {folder of solver results for the wire comparison}
                corner tt {accepted and not used}
            }
        }
        xtalk {
            summary {build, play back and refine the crosstalk tables}
            arguments {}
            options {
                corner tt {process corner}
                set sample {victims: sample (CI's) or full}
                layer Metal2 {metal layer of the line}
                solver build/solver {folder of solver results}
                build build {build folder for runs and cache}
                out {} {tables path, BUILD/xtalk/CORNER.tcl when empty}
                report {} {Markdown report path}
                lengths 7 {line lengths on the first grid}
                loads 5 {far-end loads on the first grid}
                run {} {run named in the tables and report}
                pending {} {list whose playback rows must match the run}
                deck-limit $::asxcap::xtalk::deck_limit {decks an arc may use}
                passes $::asxcap::xtalk::passes {refinement passes at most}
            }
        }
        verilog {
            summary {write a Verilog module with specify delays for each cell of a Liberty}
            arguments {}
            options {
                corner tt {process corner}
                build build {build folder}
                lib {} {Liberty to read, BUILD/lib/CORNER/asxcap_CORNER.lib when empty}
                out {} {folder for the modules, BUILD/verilog/CORNER when empty}
            }
        }
        sta {
            summary {time the test design with OpenSTA and hold its paths against ngspice}
            arguments {}
            options {
                corner tt {process corner}
                design tests/cases/path {folder of the test design: netlist, SDC and nets.txt}
                build build {build folder for runs, cache and OpenSTA's scripts and logs}
                lib {} {Liberty, BUILD/lib/CORNER/asxcap_CORNER.lib when empty}
                spef {} {SPEF, BUILD/spef/CORNER/xtalk_path.spef when empty}
                sdf {} {SDF, BUILD/sdf/CORNER/xtalk_path.sdf when empty}
                tables {} {crosstalk tables, BUILD/xtalk/CORNER.tcl when empty}
                line tables {tables: the line that the tables record, or built: the segment rule's line at the corner}
                layer Metal2 {metal layer of the line with --line built}
                solver build/solver {folder of solver results with --line built}
                report {} {Markdown report path}
                run {} {run named in the report}
            }
        }
        xtalk-step {
            summary {find the crosstalk decks' time step, or check the committed one}
            arguments {}
            options {
                corner tt {process corner}
                layer Metal2 {metal layer of the line}
                solver build/solver {folder of solver results}
                build build {build folder for runs and cache}
                out $::asxcap::xtalk::step_file {path of the step file to write}
                run {} {run named in the step file}
                check 0 {1 checks the committed step at one point instead}
            }
        }
        datasheet {
            summary {write a crosstalk datasheet for each cell of a tables file}
            arguments {}
            options {
                tables build/xtalk/tt.tcl {tables file written by asxcap xtalk}
                corner tt {process corner}
                out doc/datasheets {folder for the pages and plots}
                source {} {source named on the pages, the tables path when empty}
                pending signoff/pending {list whose rows give the measured error of each left-out arc}
            }
        }
        publish {
            summary {move a staged set of files into a folder and write its manifest there}
            arguments {
                STAGING {folder that holds the set}
                TARGET {folder that the set is published into}
            }
            options {
                set {} {name of the set, which names its manifest TARGET/SET.manifest}
                run {} {run named in the manifest}
                files {} {files of STAGING that make the set, every file when empty}
            }
        }
        yosys {
            summary {map small designs with Yosys, prove them and report a path with OpenSTA}
            arguments {}
            options {
                corner tt {process corner}
                lib {} {Liberty path, BUILD/lib/CORNER/asxcap_CORNER.lib when empty}
                designs {tests/cases/yosys/adder8.v tests/cases/yosys/comparator8.v} {Verilog designs, one top module each named after its file}
                build build {build folder for the runs}
                report {} {Markdown report path}
            }
        }
        spef {
            summary {write the SPEF of the test design's coupled lines}
            arguments {}
            options {
                corner tt {process corner}
                design tests/cases/path {folder with nets.txt and the design's one Verilog netlist}
                layer Metal2 {metal layer of the lines}
                solver build/solver {folder of solver results}
                build build {build folder}
                tables {} {tables file whose line is cut, BUILD/xtalk/CORNER.tcl when empty}
                line tables {tables: the line that the tables record, or built: the segment rule's line at the corner}
                out {} {SPEF path, BUILD/spef/CORNER/DESIGN.spef when empty}
            }
        }
        sdf {
            summary {write the SDF of the test design's victim drivers from the crosstalk tables or case decks}
            arguments {}
            options {
                corner tt {process corner}
                design tests/cases/path {folder with nets.txt and the design's one Verilog netlist}
                build build {build folder}
                tables {} {tables file, BUILD/xtalk/CORNER.tcl when empty}
                source tables {tables, or path: case decks at the slews that reach the drivers}
                line tables {tables: the line that the tables record, or built: the segment rule's line at the corner, with --source path}
                layer Metal2 {metal layer of the line with --line built}
                solver build/solver {folder of solver results with --line built}
                out {} {SDF path, BUILD/sdf/CORNER/DESIGN.sdf when empty}
            }
        }
        charlib {
            summary {write CharLib's configuration for the cells at one corner from the kit's files}
            arguments {}
            options {
                corner tt {process corner}
                cells {$::asxcap::pending::cells} {cells to configure}
                build build {build folder whose extracted netlists CharLib simulates}
                out build/charlib {folder for the configuration, the .spiceinit and CharLib's results}
            }
        }
        compare {
            summary {list the table differences between two Liberty files and the arcs one side lacks}
            arguments {
                A {Liberty that the differences are taken against}
                B {Liberty compared with A}
            }
            options {
                b-transition slew {B's input transition index: slew, or ramp for the whole 0 to 100% time (CharLib)}
                stages {} {tools/stage log of one run of A's tool and then one of B's, for the run times}
                report {} {Markdown report path}
                run {} {run named in the report}
            }
        }
        help {
            summary {print the usage of asxcap or of one command}
            arguments {
                ?COMMAND? {command to describe}
            }
            options {}
        }
    }]
}

proc ::asxcap::command_proc {name} {
    return ::asxcap::[string map {- _} $name]_command
}

proc ::asxcap::command_entry {name} {
    variable commands
    if {![dict exists $commands $name]} {
        fail 101 "unknown command '$name'; asxcap help lists the commands"
    }
    return [dict get $commands $name]
}

proc ::asxcap::synopsis {name} {
    set entry [command_entry $name]
    set words [list asxcap $name]
    foreach {argument help} [dict get $entry arguments] {
        lappend words $argument
    }
    foreach {option default help} [dict get $entry options] {
        set value [expr {$default eq "" ? [string toupper [string map {- _} $option]] : [list $default]}]
        lappend words "?--$option $value?"
    }
    return [join $words]
}

proc ::asxcap::usage {} {
    variable commands
    set lines [list "usage: asxcap COMMAND ?ARGUMENTS?" ""]
    dict for {name entry} $commands {
        lappend lines [format "  %-12s %s" $name [dict get $entry summary]]
    }
    lappend lines "" "asxcap help COMMAND lists the options of a command."
    return [join $lines \n]
}

proc ::asxcap::command_usage {name} {
    set entry [command_entry $name]
    set lines [list "usage: [synopsis $name]" "" [dict get $entry summary]]
    set rows {}
    foreach {argument help} [dict get $entry arguments] {
        lappend rows $argument $help
    }
    foreach {option default help} [dict get $entry options] {
        set value [expr {$default eq "" ? [string toupper [string map {- _} $option]] : [list $default]}]
        lappend rows "--$option $value" $help
    }
    if {[llength $rows]} {
        lappend lines ""
    }
    foreach {label help} $rows {
        lappend lines [format "  %-40s %s" $label $help]
    }
    return [join $lines \n]
}

# parsed options with the table's defaults
proc ::asxcap::options {name arguments} {
    set entry [command_entry $name]
    set options [dict create]
    foreach {option default help} [dict get $entry options] {
        dict set options $option $default
    }
    for {set index 0} {$index < [llength $arguments]} {incr index 2} {
        set word [lindex $arguments $index]
        set key [string range $word 2 end]
        if {![string match --* $word] || ![dict exists $options $key]} {
            fail 102 "unknown option '$word' of asxcap $name; asxcap help $name lists its options"
        }
        if {$index + 1 == [llength $arguments]} {
            fail 103 "option $word of asxcap $name needs a value"
        }
        dict set options $key [lindex $arguments $index+1]
    }
    return $options
}

proc ::asxcap::positional {name arguments} {
    set entry [command_entry $name]
    set least 0
    set most 0
    foreach {argument help} [dict get $entry arguments] {
        incr most
        if {[string index $argument 0] ne "?"} {
            incr least
        }
    }
    set count [llength $arguments]
    if {$count < $least || $count > $most} {
        set wanted [expr {$least == $most ? $least : ($most == $least + 1 ? "$least or $most" : "$least to $most")}]
        set noun [expr {$most == 1 ? "argument" : "arguments"}]
        fail 104 "asxcap $name takes $wanted $noun, not $count: [synopsis $name]"
    }
    return $arguments
}
