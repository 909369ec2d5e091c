package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
# the project's build folder, relative to the root unless ASXCAP_BUILD is absolute
set project_build [file join $top [expr {[info exists ::env(ASXCAP_BUILD)] ? $::env(ASXCAP_BUILD) : "build"}]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top
source [file join $top tests opensta.tcl]

set bin [file join $top bin asxcap]
set context [::asxcap::nldm::corner tt $project_build]
set solver [file join $project_build solver]
set path_design [file join $top tests cases path]
set liberty [file join $project_build lib tt asxcap_tt.lib]
# the CI sample's tables as asxcap xtalk wrote them, committed as a test input
set built_tables [file join $top tests cases xtalk tables_tt.tcl]
set scratch [makeDirectory sdf[pid]]
set runs 0

# exit status, standard output and standard error of one bin/asxcap run,
# less the last newline
proc run {args} {
    set out [file join $::scratch out[incr ::runs].txt]
    set err [file join $::scratch err$::runs.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::bin {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [string trimright [::asxcap::read_file $out] \n] \
        [string trimright [::asxcap::read_file $err] \n]]
}

proc kit_victim {name} {
    foreach cell {sg13g2_xor2_1 sg13g2_inv_2} {
        foreach victim [::asxcap::xtalk::victims $::context [list $cell] {}] {
            if {[::asxcap::xtalk::victim_name $victim] eq $name} {
                return $victim
            }
        }
    }
    error "no victim $name"
}

# a table on a 2 by 2 grid, every point ok, whose delays in ps are given by
# a script of length and load
proc small_table {name lengths loads delays} {
    set victim [kit_victim $name]
    set out_edge [::asxcap::nldm::output_edge [dict get $victim arc sense] [dict get $victim edge]]
    set points [dict create]
    foreach length $lengths {
        foreach load $loads {
            lassign [apply [list {length load} $delays] $length $load] helped quiet hurt
            dict set points [list $length $load] [dict create status ok quiet_delay [expr {$quiet * 1e-12}] \
                helped_delay [expr {$helped * 1e-12}] hurt_delay [expr {$hurt * 1e-12}] glitch_low_peak 0.2 \
                glitch_high_peak 0.3 glitch_low_width 40e-12 glitch_high_width 50e-12]
        }
    }
    return [dict create victim $victim out_edge $out_edge lengths_um $lengths loads_f $loads points $points]
}

# v1 (250 um, 30 fF) and v2 (400 um, 30 fF) each inside a grid cell; the
# inv_2 A rising table is present but left out
proc fixture {} {
    set tables [dict create \
        sg13g2_xor2_1_A_B0_fall [small_table sg13g2_xor2_1_A_B0_fall {171 316.2} {1.732e-14 7.208e-14} \
            {return {80 100 130}}] \
        sg13g2_inv_2_A_fall [small_table sg13g2_inv_2_A_fall {316.2 584.8} {2.449e-14 4.867e-14} \
            {return {60 70 90}}] \
        sg13g2_inv_2_A_rise [small_table sg13g2_inv_2_A_rise {316.2 584.8} {2.449e-14 4.867e-14} \
            {return {50 55 65}}]]
    return [dict create provenance {corner tt} tables $tables left_out sg13g2_inv_2_A_rise]
}

proc tables_file {name data} {
    set path [file join $::scratch $name]
    ::asxcap::write_file $path "# test tables\n[list set xtalk(tt) $data]\n"
    return $path
}

proc design_folder {name nets} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [file join $::path_design xtalk_path.v] $folder
    ::asxcap::write_file [file join $folder nets.txt] $nets
    return $folder
}

# status, standard output, standard error and the SDF of one asxcap sdf run
proc write_sdf {name data args} {
    set out [file join $::scratch $name.sdf]
    file delete $out
    lassign [run sdf --tables [tables_file $name.tcl $data] --design $::path_design --out $out {*}$args] \
        status text err
    set sdf [expr {[file isfile $out] ? [::asxcap::read_file $out] : ""}]
    return [list $status $text $err $sdf]
}

# the IOPATH lines of one instance
proc iopaths {sdf instance} {
    set at [string first "(INSTANCE $instance)" $sdf]
    if {$at < 0} {
        error "no IOPATH for $instance"
    }
    set found {}
    foreach line [lrange [split [string range $sdf $at end] \n] 3 end] {
        if {[string trim $line] eq ")"} {
            break
        }
        lappend found [string trim $line]
    }
    return $found
}

# the one IOPATH line of an instance that holds text
proc iopath {sdf instance {text IOPATH}} {
    set found [lmap line [iopaths $sdf $instance] {expr {[string first $text $line] >= 0 ? $line : [continue]}}]
    if {[llength $found] != 1} {
        error "[llength $found] IOPATH lines of $instance hold '$text'"
    }
    return [lindex $found 0]
}

# header

test header {the header holds SDFVERSION 3.0, the divider and a 1 ns TIMESCALE before the first cell} -body {
    lassign [write_sdf header [fixture]] status text err sdf
    set header [string range $sdf 0 [string first "(CELL" $sdf]]
    list $status [regexp -all -line {^  \((SDFVERSION "3.0"|DIVIDER /|TIMESCALE 1ns)\)$} $header]
} -result {0 3}

test iopaths {each victim driver's IOPATH carries helped:quiet:hurt, with the Liberty's sdf_cond for a side state} -body {
    lassign [write_sdf iopaths [fixture]] status text err sdf
    list [iopath $sdf u_xor "B == 1'b0"] [iopath $sdf u_inv]
} -result {{(COND B == 1'b0 (IOPATH A X () (0.080000:0.100000:0.130000)))} {(IOPATH A Y (0.060000:0.070000:0.090000) ())}}

test iopath-every-arc {every arc of every instance has an entry: COND for each side state of a pin, then CONDELSE for the group without when} -body {
    lassign [write_sdf every [fixture]] status text err sdf
    lmap instance {u_xor u_inv u_rcv u_agg1 u_agg2} {
        list $instance [lmap line [iopaths $sdf $instance] {
            regexp {^\((\w+)} $line -> kind
            regexp {\(IOPATH (\w+) } $line -> pin
            string cat $kind:$pin
        }]
    }
} -result {{u_xor {COND:A COND:A CONDELSE:A COND:B COND:B CONDELSE:B}} {u_inv IOPATH:A} {u_rcv IOPATH:A} {u_agg1 IOPATH:A} {u_agg2 IOPATH:A}}

test tables-no-victim {from the tables, an instance that drives no victim net gets () on both edges, and is printed} -body {
    lassign [write_sdf no_victim [fixture]] status text err sdf
    list [iopath $sdf u_agg1] [lsearch -inline -all -glob [split $text \n] "*u_agg1*"]
} -result {{(IOPATH A X () ())} {{sdf: u_agg1 drives no victim net, so the tables hold none of its delays, written ()}}}

test interconnect {each victim and aggressor net gets an INTERCONNECT, zero where its driver's arc has a triple and () elsewhere} -body {
    lassign [write_sdf interconnect [fixture]] status text err sdf
    regexp -all -inline -line {^\s*\(INTERCONNECT .*$} $sdf
} -result {{        (INTERCONNECT u_xor/X u_inv/A () (0:0:0))} {        (INTERCONNECT u_agg1/X agg_out1 () ())} {        (INTERCONNECT u_inv/Y u_rcv/A (0:0:0) ())} {        (INTERCONNECT u_agg2/X agg_out2 () ())}}

test wire-lost {from the tables, each arc into a net whose wire edge is zero but which lacks that edge's triple is printed} -body {
    lassign [write_sdf lost [fixture]] status text err sdf
    set lost [lsearch -inline -all -glob [split $text \n] "*while net *'s * wire is zero*"]
    list [llength $lost] [llength [lsearch -all -glob $lost "sdf: u_xor *net v1's fall wire*"]] \
        [llength [lsearch -all -glob $lost "*u_xor (COND B == 1'b0 (IOPATH A X*"]]
} -result {5 5 0}

test left-out {an arc on left_out gives () although its table is there, an absent one too, and both are printed} -body {
    lassign [write_sdf left [fixture]] status text err sdf
    lmap name {sg13g2_xor2_1_A_B0_rise sg13g2_inv_2_A_rise} {lsearch -inline -all -glob [split $text \n] "*: $name *"}
} -result {{{sdf: u_xor A to X rise, COND B == 1'b0: sg13g2_xor2_1_A_B0_rise is not in the tables, written ()}} {{sdf: u_inv A to Y fall: sg13g2_inv_2_A_rise is left out, its playback having missed, written ()}}}

test reader-value {a point between grid lines is written as the reader gives it} -body {
    set data [fixture]
    dict set data tables sg13g2_xor2_1_A_B0_fall [small_table sg13g2_xor2_1_A_B0_fall {171 316.2} \
        {1.732e-14 7.208e-14} {list [expr {$length / 4.0}] [expr {$length / 2.0 + $load * 1e15}] [expr {$length}]}]
    lassign [write_sdf reader $data] status text err sdf
    set values [::asxcap::xtalk::read_table [dict get $data tables sg13g2_xor2_1_A_B0_fall] 250 30e-15]
    set reader [format "(%.6f:%.6f:%.6f)" {*}[lmap key {helped_delay quiet_delay hurt_delay} {
        expr {[dict get $values $key] * 1e9}
    }]]
    # quiet is linear in ln L between two lengths: 171 / 2 + 30, then 316.2 / 2 + 30 ps
    set hand [expr {(171 / 2.0 + 30 + log(250 / 171.0) / log(316.2 / 171) * (316.2 - 171) / 2.0) * 1e-3}]
    regexp {\(([^:()]+):([^:()]+):([^:()]+)\)\)\)$} [iopath $sdf u_xor "B == 1'b0"] whole helped quiet hurt
    list [expr {"($helped:$quiet:$hurt)" eq $reader}] [format %.6f $hand] $quiet
} -result {1 0.160356 0.160356}

# ordering

test order-kept {unequal helped and hurt in order are written min:typ:max as given} -body {
    ::asxcap::sdf::triple "u_inv A to Y rise" 40e-12 50e-12 65e-12
} -result {(0.040000:0.050000:0.065000)}

test order-swapped {helped and hurt swapped fail with Error 1063, never come out swapped} -body {
    list [catch {::asxcap::sdf::triple "u_inv A to Y rise" 65e-12 50e-12 40e-12} message options] \
        [dict get $options -errorcode] $message
} -result {1 {ASXCAP 1063} {sdf: u_inv A to Y rise: the helped delay 65.000 ps exceeds the quiet delay 50.000 ps}}

test order-hurt-low {a hurt delay 1 fs below quiet fails with Error 1064, naming the instance and edge} -body {
    list [catch {::asxcap::sdf::triple "u_xor A to X fall" 40e-12 50e-12 49.999e-12} message options] \
        [dict get $options -errorcode] $message
} -result {1 {ASXCAP 1064} {sdf: u_xor A to X fall: the quiet delay 50.000 ps exceeds the hurt delay 49.999 ps}}

test order-limits {helped 1 fs above quiet fails, and equal delays are written} -body {
    list [catch {::asxcap::sdf::triple "u_inv A to Y rise" 50.001e-12 50e-12 60e-12}] \
        [::asxcap::sdf::triple "u_inv A to Y rise" 50e-12 50e-12 50e-12]
} -result {1 (0.050000:0.050000:0.050000)}

test order-from-table {a table whose helped delay exceeds quiet at the point fails the run, naming instance and edge} -body {
    set data [fixture]
    dict set data tables sg13g2_inv_2_A_fall [small_table sg13g2_inv_2_A_fall {316.2 584.8} \
        {2.449e-14 4.867e-14} {return {71 70 90}}]
    lassign [write_sdf misordered $data] status text err sdf
    list $status $err $sdf
} -result {1 {asxcap: Error 1063: sdf: u_inv A to Y rise: the helped delay 71.000 ps exceeds the quiet delay 70.000 ps} {}}

test not-a-number {a delay that is not a number fails with Error 1062} -body {
    catch {::asxcap::sdf::triple "u_inv A to Y rise" 40e-12 nan 60e-12} message options
    dict get $options -errorcode
} -result {ASXCAP 1062}

# side states and quiet arcs from the path

test envelope-either-order {the group without when takes the least helped, greatest quiet and greatest hurt, in either order of the states} -body {
    set low {120e-12 520e-12 1000e-12}
    set high {150e-12 550e-12 970e-12}
    lmap triples [list [list $low $high] [list $high $low]] {
        lmap value [::asxcap::sdf::envelope $triples] {format %.1f [expr {$value * 1e12}]}
    }
} -result {{120.0 550.0 1000.0} {120.0 550.0 1000.0}}

# Delays in ps as case decks and path runs would give them: each arc of the
# victims' drivers by output edge, and the quiet delay of the other instances.
set path_delays {
    v1 {
        sg13g2_xor2_1_A_B0 {rise {150 520 1000} fall {130 290 450}}
        sg13g2_xor2_1_A_B1 {rise {120 550 970} fall {100 380 680}}
        sg13g2_xor2_1_B_A0 {rise {140 540 990} fall {130 280 440}}
        sg13g2_xor2_1_B_A1 {rise {110 510 960} fall {90 370 670}}
    }
    v2 {sg13g2_inv_2_A {rise {30 250 430} fall {110 390 550}}}
}
set path_quiet {
    u_rcv {sg13g2_inv_2_A {rise 42 fall 43}}
    u_agg1 {sg13g2_buf_8_A {rise 98 fall 103}}
    u_agg2 {sg13g2_buf_8_A {rise 105 fall 110}}
}

proc path_data {} {
    set data [dict create provenance {corner tt} tables {} left_out {} direct {} quiet {}]
    dict for {net arcs} $::path_delays {
        dict for {name edges} $arcs {
            dict for {edge values} $edges {
                lassign [lmap value $values {expr {$value * 1e-12}}] helped quiet hurt
                dict set data direct $net $name $edge [dict create helped_delay $helped quiet_delay $quiet hurt_delay $hurt]
            }
        }
    }
    dict for {instance arcs} $::path_quiet {
        dict for {name edges} $arcs {
            dict for {edge value} $edges {
                dict set data quiet $instance $name $edge [expr {$value * 1e-12}]
            }
        }
    }
    return $data
}

proc path_text {data} {
    set design [::asxcap::design::read $::path_design $::context]
    return [dict get [::asxcap::sdf::text $::context $design $data] text]
}

test path-entries {from the path, each side state keeps its own triple, CONDELSE takes the envelope and a quiet arc its quiet delay thrice} -body {
    set sdf [path_text [path_data]]
    list [iopath $sdf u_xor "B == 1'b1"] [iopath $sdf u_xor "CONDELSE (IOPATH A"] [iopath $sdf u_agg2]
} -result {{(COND B == 1'b1 (IOPATH A X (0.120000:0.550000:0.970000) (0.100000:0.380000:0.680000)))} {(CONDELSE (IOPATH A X (0.120000:0.550000:1.000000) (0.100000:0.380000:0.680000)))} {(IOPATH A X (0.105000:0.105000:0.105000) (0.110000:0.110000:0.110000))}}

test path-missing-state {a side state without its case deck fails with Error 1071, naming the arc and its input edge} -body {
    set data [path_data]
    dict unset data direct v1 sg13g2_xor2_1_B_A1
    list [catch {path_text $data} message options] [dict get $options -errorcode] $message
} -result {1 {ASXCAP 1071} {sdf: u_xor B to X rise, COND A == 1'b1: no case deck of sg13g2_xor2_1_B_A1_fall}}

test path-missing-quiet {an instance without a quiet delay from the path runs fails with Error 1072} -body {
    set data [path_data]
    dict unset data quiet u_agg2
    list [catch {path_text $data} message options] [dict get $options -errorcode] $message
} -result {1 {ASXCAP 1072} {sdf: u_agg2 A to X rise: the path runs give no quiet delay of sg13g2_buf_8_A}}

test path-misordered-state {a side state whose helped delay exceeds its quiet delay fails with Error 1063, never joins the envelope} -body {
    set data [path_data]
    dict set data direct v1 sg13g2_xor2_1_A_B1 fall helped_delay 400e-12
    list [catch {path_text $data} message options] [dict get $options -errorcode] $message
} -result {1 {ASXCAP 1063} {sdf: u_xor A to X fall, COND B == 1'b1: the helped delay 400.000 ps exceeds the quiet delay 380.000 ps}}

# domain

test noise-corner {a point whose grid cell has a noise corner fails with Error 1061} -body {
    set data [fixture]
    dict set data tables sg13g2_xor2_1_A_B0_fall points {316.2 7.208e-14} status noise
    lassign [write_sdf noise $data] status text err sdf
    list $status $err
} -result {1 {asxcap: Error 1061: sdf: u_xor A to X fall, COND B == 1'b0: 250 um and 30 fF lie outside the ok domain of sg13g2_xor2_1_A_B0_fall, its grid cell having 316.2 um and 72.08 fF noise}}

test misordered-corner {a misordered corner puts the cell outside the domain too} -body {
    set data [fixture]
    dict set data tables sg13g2_inv_2_A_fall points {316.2 2.449e-14} status misordered
    lindex [write_sdf misordered_corner $data] 2
} -match glob -result {asxcap: Error 1061: *316.2 um and 24.49 fF misordered}

test grid-edge {a line at the grid's shortest length is read, and one 1 um shorter fails with Error 1060} -body {
    set inside [design_folder edge "v1 u_xor/X sg13g2_xor2_1_A_B0 171 30 u_inv/A agg_out1 u_agg1/X\n"]
    set outside [design_folder short "v1 u_xor/X sg13g2_xor2_1_A_B0 170 30 u_inv/A agg_out1 u_agg1/X\n"]
    set tables [tables_file edge.tcl [fixture]]
    list [lindex [run sdf --tables $tables --design $inside --out [file join $scratch edge.sdf]] 0] \
        [lindex [run sdf --tables $tables --design $outside --out [file join $scratch short.sdf]] 2]
} -result {0 {asxcap: Error 1060: sdf: u_xor A to X fall, COND B == 1'b0: 170 um and 30 fF lie outside the grid of sg13g2_xor2_1_A_B0_fall (171 to 316.2 um, 17.32 to 72.08 fF), and a table is never extrapolated}}

# tables file

test missing-tables {a missing tables file fails with Error 500} -body {
    lindex [run sdf --tables [file join $scratch none.tcl] --design $path_design --out [file join $scratch none.sdf]] 2
} -result "asxcap: Error 500: [file join $scratch none.tcl]: no such file"

test garbled-tables {a tables file that is not Tcl fails with Error 1050} -body {
    set path [file join $scratch garbled.tcl]
    ::asxcap::write_file $path "set xtalk(tt) \{provenance\n"
    lindex [run sdf --tables $path --design $path_design --out [file join $scratch garbled.sdf]] 2
} -match glob -result {asxcap: Error 1050: tables: *garbled.tcl cannot be read: *}

test other-corner {a tables file without the corner fails with Error 1051} -body {
    set path [file join $scratch corner.tcl]
    ::asxcap::write_file $path "set xtalk(ss) {}\n"
    lindex [run sdf --tables $path --design $path_design --out [file join $scratch corner.sdf]] 2
} -match glob -result {asxcap: Error 1051: tables: *corner.tcl holds no crosstalk tables for tt}

test no-left-out {a tables file without left_out fails with Error 1053, since it cannot say which arcs missed} -body {
    lindex [write_sdf no_left [dict remove [fixture] left_out]] 2
} -match glob -result {asxcap: Error 1053: tables: *no_left.tcl: the tables of tt have no left_out}

test made-elsewhere {tables made at ss but stored as tt fail with Error 1054, naming both corners} -body {
    set data [fixture]
    dict set data provenance corner ss
    lindex [write_sdf elsewhere $data] 2
} -match glob -result {asxcap: Error 1054: tables: *elsewhere.tcl: the tables stored as xtalk(tt) name corner 'ss' in their provenance, and corner tt was asked for}

test garbled-value {a table value that is not a number fails with Error 604, naming the file, the table and the point} -body {
    set data [fixture]
    dict set data tables sg13g2_xor2_1_A_B0_fall points {171 1.732e-14} hurt_delay 1.2e-1O
    lindex [write_sdf garbled_value $data] 2
} -match glob -result {asxcap: Error 604: tables *garbled_value.tcl, table sg13g2_xor2_1_A_B0_fall: the hurt_delay value at length 171 um, load 1.732e-14 F is not a number: '1.2e-1O'}

test table-key {a table without its points fails with Error 1055} -body {
    set data [fixture]
    dict unset data tables sg13g2_xor2_1_A_B0_fall points
    lindex [write_sdf no_points $data] 2
} -result {asxcap: Error 1055: sdf: table sg13g2_xor2_1_A_B0_fall has no points}

test point-key {a grid point without its hurt delay fails with Error 1059} -body {
    set data [fixture]
    dict unset data tables sg13g2_xor2_1_A_B0_fall points {171 1.732e-14} hurt_delay
    lindex [write_sdf no_hurt $data] 2
} -result {asxcap: Error 1059: sdf: table sg13g2_xor2_1_A_B0_fall has no hurt_delay at 171 um and 1.732e-14 F}

test unknown-arc {an arc that is no victim of the driver's cell fails with Error 1066} -body {
    set folder [design_folder arc "v1 u_xor/X sg13g2_xor2_1_A_B2 250 30 u_inv/A agg_out1 u_agg1/X\n"]
    lindex [run sdf --tables [tables_file arc.tcl [fixture]] --design $folder --out [file join $scratch arc.sdf]] 2
} -result {asxcap: Error 1066: sdf: net v1: sg13g2_xor2_1_A_B2 is no victim arc of sg13g2_xor2_1}

test table-victim {a table that holds another arc than its name fails with Error 1067} -body {
    set data [fixture]
    dict set data tables sg13g2_xor2_1_A_B0_fall victim arc state {B 1}
    lindex [write_sdf victim $data] 2
} -match glob -result {asxcap: Error 1067: sdf: table sg13g2_xor2_1_A_B0_fall holds *}

# line built at the corner

test line-built-tables-source {--source tables with --line built fails with Error 1070, since the triples need the tables} -body {
    lassign [run sdf --source tables --line built --design $path_design --out [file join $scratch built.sdf]] \
        status text err
    list $status $err [file exists [file join $scratch built.sdf]]
} -result {1 {asxcap: Error 1070: sdf: --source tables reads the triples from the tables, so it cannot take --line built} 0}

test line-built-reads-no-tables {--source path with --line built never reads the tables, and with --line tables it must} -body {
    set folder [design_folder no_sdc "v1 u_xor/X sg13g2_xor2_1_A_B0 250 30 u_inv/A agg_out1 u_agg1/X\n"]
    set none [file join $scratch none.tcl]
    set out [file join $scratch no_sdc.sdf]
    list [lindex [run sdf --source path --line built --tables $none --design $folder --out $out] 2] \
        [lindex [run sdf --source path --line tables --tables $none --design $folder --out $out] 2]
} -result [list "asxcap: Error 1102: path: [file join $scratch no_sdc] has no SDC" \
    "asxcap: Error 500: [file join $scratch none.tcl]: no such file"]

# the tables of the project's own run of the CI sample

proc built_tables {} {
    if {![file isfile $::built_tables]} {
        error "no tables at $::built_tables"
    }
    return $::built_tables
}

test opensta-spef-sdf {OpenSTA reads the Liberty, the netlist, the SPEF and the SDF with no warning or error} -body {
    set tables [built_tables]
    set spef [file join $scratch built.spef]
    set sdf [file join $scratch built.sdf]
    lassign [run spef --tables $tables --solver $solver --design $path_design --out $spef] status text err
    if {$status} {
        error "asxcap spef failed: $err"
    }
    lassign [run sdf --tables $tables --design $path_design --out $sdf] status text err
    if {$status} {
        error "asxcap sdf failed: $err"
    }
    puts $text
    sta_log_problems [sta_read [file join $scratch sta_built] $liberty [file join $path_design xtalk_path.v] \
        xtalk_path $spef $sdf]
} -result {}

# The SPEF and the SDF from the path, whose case decks and runs land in the
# build's cache, so the sdf stage of make check reads them from there.
proc path_views {} {
    if {![info exists ::path_views]} {
        set spef [file join $::scratch path.spef]
        set sdf [file join $::scratch path.sdf]
        lassign [run spef --tables [built_tables] --solver $::solver --design $::path_design --out $spef] status text err
        if {$status} {
            error "asxcap spef failed: $err"
        }
        lassign [run sdf --source path --tables [built_tables] --build $::project_build --design $::path_design \
            --out $sdf] status text err
        if {$status} {
            error "asxcap sdf failed: $err"
        }
        set ::path_views [list $spef $sdf]
    }
    return $::path_views
}

test opensta-annotated {a plain OpenSTA script annotates every cell arc of the test design from the SDF, 10 of 10} -body {
    lassign [path_views] spef sdf
    annotation_problems [sta_annotation [file join $scratch annotated] $liberty [file join $path_design xtalk_path.v] \
        xtalk_path $spef $sdf]
} -result {{10 of 10}}

test opensta-cond-removed {the same check fails on a copy of the SDF without the COND entry of A with B high} -body {
    lassign [path_views] spef sdf
    set text [::asxcap::read_file $sdf]
    set copy [file join $scratch cond_removed.sdf]
    ::asxcap::write_file $copy [string map [list "        [iopath $text u_xor "B == 1'b1"]\n" ""] $text]
    annotation_problems [sta_annotation [file join $scratch cond_removed] $liberty [file join $path_design xtalk_path.v] \
        xtalk_path $spef $copy]
} -result {{9 of 10} {u_xor/A -> u_xor/X B == 1'b1}}

# The typ of one IOPATH in ns, checked to be its min and max as well.
proc quiet_typ {sdf instance edge} {
    if {![regexp {\(IOPATH \w+ \w+ \(([^()]*)\) \(([^()]*)\)\)} [iopath $sdf $instance] -> rise fall]} {
        error "no triples for $instance"
    }
    lassign [split [set $edge] :] helped quiet hurt
    if {$helped != $quiet || $hurt != $quiet} {
        error "$instance $edge is ($helped:$quiet:$hurt), not one quiet delay"
    }
    return $quiet
}

# Worked from the runs' own crossings: u_rcv's output against v2's far end in
# the quiet run from a rising start, and u_agg1's net against its input, a
# ramp from 0 to 1.2 V that starts 300 ps plus one ramp into the run, lasts
# 0.0966 ns / 0.6 (20 to 80%, times the Liberty's derate) and crosses 50%
# halfway.
test quiet-by-hand {u_rcv's and u_agg1's rising delays in the SDF are the runs' crossings worked by hand} -body {
    lassign [path_views] spef sdf
    set text [::asxcap::read_file $sdf]
    set design [::asxcap::path::design $path_design $context]
    set line [dict get [::asxcap::sdf::load_tables [built_tables] tt] provenance line]
    ::asxcap::ngspice::configure $project_build
    set quiet [::asxcap::path::run $context $line $design rise {} hand_quiet]
    set receiver [expr {([dict get $quiet receiver1_crossing] - [dict get $quiet net1_crossing]) * 1e9}]

    set ramp [expr {0.0966e-9 * [dict get $context header slew_derate_from_library] / 0.6}]
    set start [expr {300e-12 + $ramp}]
    set held [::asxcap::path::run $context $line $design held_rise [dict create v1 [list $start 1] v2 [list $start 1]] \
        hand_aggressors]
    set aggressor [expr {([dict get $held aggressor0_crossing] - $start - $ramp / 2) * 1e9}]
    puts [format "quiet-by-hand: u_rcv rise %.6f ns by hand, %s in the SDF; u_agg1 rise %.6f ns by hand, %s in the SDF" \
        $receiver [quiet_typ $text u_rcv rise] $aggressor [quiet_typ $text u_agg1 rise]]
    list [expr {abs([quiet_typ $text u_rcv rise] - $receiver) < 1e-6}] \
        [expr {abs([quiet_typ $text u_agg1 rise] - $aggressor) < 1e-6}]
} -result {1 1}

# One direct ngspice run of v1's arc at its length and load, searched as in
# playback, against each triple of v1 that the SDF carries.
test sdf-direct {v1's helped, quiet and hurt in the SDF lie within the playback bounds of a direct run} -body {
    set tables [built_tables]
    set sdf_path [file join $scratch direct.sdf]
    lassign [run sdf --tables $tables --design $path_design --out $sdf_path] status text err
    if {$status} {
        error "asxcap sdf failed: $err"
    }
    set line [iopath [::asxcap::read_file $sdf_path] u_xor "B == 1'b0"]
    if {![regexp {\(IOPATH A X (\(\S*\)) (\(\S*\))\)} $line -> rise fall]} {
        error "cannot read the IOPATH '$line'"
    }
    set provenance [dict get [::asxcap::sdf::load_tables $tables tt] provenance]
    set wire [::asxcap::xtalk::build_line $context [dict get $provenance line layer] $solver \
        [dict get $provenance line segments]]
    ::asxcap::ngspice::configure [makeDirectory build_direct]

    set compared 0
    set misses {}
    foreach out_edge {rise fall} entry [list $rise $fall] {
        if {$entry eq "()"} {
            continue
        }
        incr compared
        lassign [split [string trim $entry ()] :] helped quiet hurt
        set name sg13g2_xor2_1_A_B0_$out_edge
        set request [list $name direct 250 30e-15]
        set direct [dict get [::asxcap::xtalk::measure $context $wire [dict create $name [kit_victim $name]] \
            [list $request]] $request]
        set model [dict merge $direct [dict create helped_delay [expr {$helped * 1e-9}] \
            quiet_delay [expr {$quiet * 1e-9}] hurt_delay [expr {$hurt * 1e-9}]]]
        foreach row [::asxcap::xtalk::compare_point $model $direct] {
            lassign $row quantity value reference error bound
            if {[string match glitch_* $quantity]} {
                continue
            }
            puts [format "sdf-direct: u_xor A to X %s at 250 um and 30 fF, %s: SDF %.2f ps, direct %.2f ps,\
                error %+.2f ps, bound %.2f ps" $out_edge $quantity [expr {$value * 1e12}] \
                [expr {$reference * 1e12}] [expr {$error * 1e12}] [expr {$bound * 1e12}]]
            if {abs($error) > $bound} {
                puts "sdf-direct: the SDF's $quantity of u_xor A to X $out_edge misses the direct ngspice run"
                lappend misses $out_edge/$quantity
            }
        }
    }
    if {!$compared} {
        error "v1's IOPATH carries no triple to compare"
    }
    set misses
} -result {}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
