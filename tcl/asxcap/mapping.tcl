namespace eval ::asxcap::mapping {
    variable tail_lines 15
    # virtual clock in ps, far above any path of the test designs
    variable period_ps 10000
}

# the six cells every Liberty must hold
proc ::asxcap::mapping::cells {} {
    return $::asxcap::pending::cells
}

# the cells of a Liberty, read as the Verilog writer reads it
proc ::asxcap::mapping::liberty_cells {path} {
    return [dict keys [::asxcap::verilog::cells $path]]
}

proc ::asxcap::mapping::check_liberty {path} {
    set found [liberty_cells $path]
    set missing [lmap cell [cells] {expr {$cell in $found ? [continue] : $cell}}]
    if {[llength $missing]} {
        ::asxcap::fail 956 "yosys: $path has no cell [join $missing {, }]"
    }
}

# tools

proc ::asxcap::mapping::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        ::asxcap::fail 950 "yosys: $name is not on PATH"
    }
    return [lindex $path 0]
}

# One thread each. TMPDIR points yosys's ABC folders and its cache of converted
# Liberty files at the run folder, so runs never share them through /tmp.
proc ::asxcap::mapping::run_tool {folder name arguments log} {
    variable tail_lines
    set program [tool $name]
    set status [catch {
        exec env TMPDIR=$folder YOSYS_MAX_THREADS=1 $program {*}$arguments >& $log
    } message options]
    set text [expr {[file isfile $log] ? [::asxcap::read_file $log] : ""}]
    if {$status} {
        set code [dict get $options -errorcode]
        set reason [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit status [lindex $code 2]" : $message}]
        set tail [lrange [split [string trimright $text \n] \n] end-[expr {$tail_lines - 1}] end]
        ::asxcap::fail 957 "yosys: $name failed with $reason, the last lines of $log:\n[join $tail \n]"
    }
    return $text
}

# mapping

proc ::asxcap::mapping::map {design liberty folder} {
    set top [file rootname [file tail $design]]
    set netlist [file join $folder mapped.v]
    file delete $netlist
    set script [join [list \
        "read_verilog [file normalize $design]" \
        "synth -top $top" \
        "abc -liberty [file normalize $liberty]" \
        "opt_clean" \
        "stat -liberty [file normalize $liberty]" \
        "write_verilog -noattr -noexpr [file normalize $netlist]"] \n]
    ::asxcap::write_file [file join $folder map.ys] "$script\n"
    set log [run_tool $folder yosys [list -s [file join $folder map.ys]] [file join $folder map.log]]
    yosys_warnings $log [file join $folder map.log]
    return [dict create netlist $netlist area [chip_area $log [file join $folder map.log]]]
}

proc ::asxcap::mapping::chip_area {log path} {
    if {![regexp {Chip area for (?:top )?module '\\?[^']+':\s+(\S+)} $log -> area] || ![::asxcap::is_number $area]} {
        ::asxcap::fail 958 "yosys: $path gives no chip area"
    }
    return $area
}

# ABC's default script runs scorr, which notes that a combinational network
# has nothing to do, so that one note is let through.
proc ::asxcap::mapping::yosys_warnings {log path} {
    set found {}
    foreach line [regexp -all -inline -line {^.*\mWarning\M.*$} $log] {
        if {![string match "ABC: Warning: The network is combinational*" $line]} {
            lappend found $line
        }
    }
    if {[llength $found]} {
        ::asxcap::fail 968 "yosys: $path holds [llength $found] warnings\n[join $found \n]"
    }
}

# Cell counts of a mapped netlist written with -noexpr, where a leftover
# internal cell stands as an instance like any other.
proc ::asxcap::mapping::netlist_cells {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text " " text
    regsub -all {\mendmodule\M} $text ";" text
    set counts [dict create]
    set foreign {}
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} {
            continue
        }
        set word [lindex [regexp -inline {^\S+} $statement] 0]
        if {$word in {module input output inout wire assign}} {
            if {$word eq "assign" && [regexp {[&|^~!?+*<>-]} [regsub {^assign\s+} $statement ""]]} {
                lappend foreign "logic '$statement'"
            }
            continue
        }
        set cell [string trimleft $word \\]
        if {$cell in [cells]} {
            dict incr counts $cell
        } elseif {$cell ni $foreign} {
            lappend foreign $cell
        }
    }
    if {[llength $foreign]} {
        ::asxcap::fail 959 "yosys: the mapped netlist holds [join $foreign {, }], not one of the six cells"
    }
    if {![dict size $counts]} {
        ::asxcap::fail 960 "yosys: the mapped netlist holds no cells"
    }
    return [dict create {*}[concat {*}[lmap cell [cells] {
        expr {[dict exists $counts $cell] ? [list $cell [dict get $counts $cell]] : [continue]}
    }]]]
}

# equivalence

proc ::asxcap::mapping::prove {design netlist liberty folder} {
    set top [file rootname [file tail $design]]
    set script [join [list \
        "read_verilog [file normalize $design]" \
        "prep -top $top" \
        "rename $top gold" \
        "read_liberty [file normalize $liberty]" \
        "read_verilog [file normalize $netlist]" \
        "rename $top gate" \
        "miter -equiv -flatten -make_outputs gold gate miter" \
        "hierarchy -top miter" \
        "sat -verify -prove trigger 0 -show-inputs -show-outputs miter"] \n]
    ::asxcap::write_file [file join $folder prove.ys] "$script\n"
    set log [file join $folder prove.log]
    set status [catch {run_tool $folder yosys [list -s [file join $folder prove.ys]] $log} message options]
    set text [expr {[file isfile $log] ? [::asxcap::read_file $log] : ""}]
    if {$status && ![regexp {proof did fail} $text]} {
        return -options $options $message
    }
    if {!$status} {
        yosys_warnings $text $log
    }
    return [proof_result $text $netlist $design $log]
}

# only a finished proof passes
proc ::asxcap::mapping::proof_result {text netlist design log} {
    if {[regexp {proof did fail|FAIL!} $text]} {
        ::asxcap::fail 961 "yosys: $netlist is not equivalent to $design, see $log"
    }
    if {![regexp {SAT proof finished - no model found: SUCCESS!} $text]} {
        ::asxcap::fail 962 "yosys: the proof of $netlist against $design did not finish, see $log"
    }
    return "proved equivalent"
}

# timing path

proc ::asxcap::mapping::sta_script {top netlist liberty} {
    variable period_ps
    set lines [list \
        "read_liberty [file normalize $liberty]" \
        "read_verilog [file normalize $netlist]" \
        "link_design $top" \
        "set_cmd_units -time ps -capacitance fF" \
        "report_units" \
        "create_clock -name virtual -period $period_ps" \
        "set_input_delay 0 -clock virtual \[all_inputs\]" \
        "set_output_delay 0 -clock virtual \[all_outputs\]"]

    # ports are driven by an inv_2 and loaded by an inv_2 input, where OpenSTA
    # would otherwise take zero slew and zero load
    lappend lines \
        "set_driving_cell -lib_cell sg13g2_inv_2 -pin Y \[all_inputs\]" \
        "set_load \[get_property \[get_lib_pins */sg13g2_inv_2/A\] capacitance\] \[all_outputs\]" \
        "report_checks -path_delay max -digits 2"
    return "[join $lines \n]\n"
}

proc ::asxcap::mapping::timing {top netlist liberty folder} {
    set script [file join $folder sta.tcl]
    ::asxcap::write_file $script [sta_script $top $netlist $liberty]
    set log [run_tool $folder sta [list -no_init -no_splash -threads 1 -exit $script] [file join $folder sta.log]]
    return [sta_path $log]
}

# start, end and arrival in ps of the one path reported
proc ::asxcap::mapping::sta_path {log} {
    set problems [regexp -all -inline -line {^.*\m(?:Warning|Error)\M.*$} $log]
    if {[llength $problems]} {
        ::asxcap::fail 963 "yosys: OpenSTA reports [llength $problems] warnings or errors\n[join $problems \n]"
    }
    if {![regexp -line {^\s*time 1ps\s*$} $log]} {
        ::asxcap::fail 964 "yosys: OpenSTA does not report its time unit as 1ps"
    }
    if {![regexp -line {^Startpoint: (\S+)} $log -> start] || ![regexp -line {^Endpoint: (\S+)} $log -> end]
            || ![regexp -line {^\s*([-0-9.]+)\s+data arrival time\s*$} $log -> arrival]} {
        ::asxcap::fail 965 "yosys: OpenSTA reports no path"
    }
    if {![::asxcap::is_number $arrival] || $arrival <= 0} {
        ::asxcap::fail 966 "yosys: OpenSTA gives the arrival time '$arrival'"
    }
    return [dict create start $start end $end arrival_ps $arrival]
}

# one design

proc ::asxcap::mapping::check {design liberty build} {
    if {![file isfile $design]} {
        ::asxcap::fail 967 "yosys: $design: no such design"
    }
    set top [file rootname [file tail $design]]
    set folder [file normalize [file join $build yosys $top]]
    file mkdir $folder

    set mapped [map $design $liberty $folder]
    set netlist [dict get $mapped netlist]
    set counts [netlist_cells [::asxcap::read_file $netlist]]
    set proof [prove $design $netlist $liberty $folder]
    set path [timing $top $netlist $liberty $folder]
    return [dict merge $path [dict create design $top counts $counts area [dict get $mapped area] \
        proof $proof folder $folder]]
}

proc ::asxcap::mapping::cell_list {counts} {
    return [join [lmap {cell count} $counts {string cat $count " " $cell}] ", "]
}

proc ::asxcap::mapping::line {result} {
    return [format "%s: %d cells (%s), %s, %.1f ps from %s to %s" [dict get $result design] \
        [::tcl::mathop::+ {*}[dict values [dict get $result counts]]] [cell_list [dict get $result counts]] \
        [dict get $result proof] \
        [dict get $result arrival_ps] [dict get $result start] [dict get $result end]]
}

proc ::asxcap::mapping::report {results liberty command} {
    set lines [list "# Mapping with Yosys and OpenSTA" "" \
        "Written by `$command` with `$liberty`." "" \
        "| design | cells | area (um2) | equivalence | path | arrival (ps) |" \
        "|---|---|---:|---|---|---:|"]
    foreach result $results {
        lappend lines [format "| %s | %s | %.2f | %s | %s to %s | %.1f |" [dict get $result design] \
            [cell_list [dict get $result counts]] \
            [dict get $result area] [dict get $result proof] [dict get $result start] [dict get $result end] \
            [dict get $result arrival_ps]]
    }
    return "[join $lines \n]\n"
}
