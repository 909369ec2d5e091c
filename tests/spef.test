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
set context [::asxcap::nldm::corner tt]
set solver [file join $project_build solver]
set path_design [file join $top tests cases path]
set liberty [file join $project_build lib tt asxcap_tt.lib]
set scratch [makeDirectory spef[pid]]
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
    return [list $status [::asxcap::read_file $out] [string trimright [::asxcap::read_file $err] \n]]
}

# A tables file that holds only the provenance of its line, as asxcap xtalk
# writes it. Eight segments is the count that make check's segment rule
# picks on Metal2 (reports/xtalk_tt_sample.md).
proc tables_file {name {changes {}}} {
    set line [::asxcap::xtalk::build_line $::context Metal2 $::solver 8]
    foreach {key value} $changes {
        dict set line {*}$key $value
    }
    set path [file join $::scratch $name]
    ::asxcap::write_file $path "[list set xtalk(tt) [dict create provenance [dict create corner tt line $line] \
        tables {} left_out {}]]\n"
    return $path
}

# the test design with another nets.txt
proc design_folder {name nets} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [file join $::path_design xtalk_path.v] $folder
    ::asxcap::write_file [file join $folder nets.txt] $nets
    return $folder
}

proc write_spef {name args} {
    set out [file join $::scratch $name.spef]
    lassign [run spef --tables [tables_file $name.tcl] --solver $::solver --design $::path_design --out $out {*}$args] \
        status text err
    if {$status} {
        error "asxcap spef failed: $err"
    }
    return [::asxcap::read_file $out]
}

# D_NET totals, ground caps, coupling caps and resistors by net name, in
# SPEF units
proc parse_spef {text} {
    set map [dict create]
    set nets [dict create]
    set section ""
    set net ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} {
            continue
        }
        if {[regexp {^\*(NAME_MAP|PORTS|CONN|CAP|RES)$} $line -> section]} {
            continue
        }
        if {[regexp {^\*D_NET (\S+) (\S+)$} $line -> index total]} {
            set net [dict get $map $index]
            dict set nets $net [dict create total $total ground {} coupling {} resistors {}]
            continue
        }
        if {$line eq "*END"} {
            set net ""
            set section ""
            continue
        }
        switch -- $section {
            NAME_MAP {
                dict set map {*}$line
            }
            CAP {
                if {[llength $line] == 3} {
                    dict with nets $net {lappend ground [lindex $line 1] [lindex $line 2]}
                } else {
                    dict with nets $net {lappend coupling [lrange $line 1 3]}
                }
            }
            RES {
                dict with nets $net {lappend resistors [lrange $line 1 3]}
            }
        }
    }
    return [dict create map $map nets $nets]
}

proc net_sum {parsed net key column} {
    set sum 0.0
    foreach entry [dict get $parsed nets $net $key] {
        set sum [expr {$sum + [lindex $entry $column]}]
    }
    return $sum
}

proc ground_sum {parsed net} {
    set sum 0.0
    foreach {node value} [dict get $parsed nets $net ground] {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# header

test header-units {the SPEF opens with IEEE 1481's header in ns, pF, ohm and henry} -body {
    set lines [lrange [split [write_spef header] \n] 0 13]
    list [regexp {^\*DATE "[^"]+"$} [lindex $lines 2]] [lreplace $lines 2 2]
} -result {1 {{*SPEF "IEEE 1481-1998"} {*DESIGN "xtalk_path"} {*VENDOR "asxcap"} {*PROGRAM "asxcap spef"} {*VERSION "0.1"} {*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"} {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} {*T_UNIT 1 NS} {*C_UNIT 1 PF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY}}}

test header-comments {the comments name the [C] source and say the substrate is left out} -body {
    set text [write_spef comments]
    list [regexp -line {^// \[C\] from the solver \(closed form misses the solver by cm -47.1%\)} $text] \
        [regexp -line {^// The substrate branches .* left out, because SPEF has no shunt conductance\.$} $text]
} -result {1 1}

test nets-and-ports {every line net has a D_NET, no other net has one, and the aggressors' far ports are listed} -body {
    set text [write_spef nets]
    set parsed [parse_spef $text]
    regexp {\*PORTS\n((?:\*\d+ [IOB]\n)+)} $text -> ports
    list [lsort [dict keys [dict get $parsed nets]]] \
        [lmap {index direction} $ports {list [dict get $parsed map $index] $direction}]
} -result {{agg_out1 agg_out2 v1 v2} {{agg_out1 O} {agg_out2 O}}}

test conn {the victim's D_NET connects its driver as output and its receiver as input, by cell} -body {
    set text [write_spef conn]
    regexp {\*D_NET \*1 \S+\n\*CONN\n((?:\*[IP] [^\n]*\n)+)} $text -> connections
    split [string trim $connections] \n
} -result {{*I *5:X O *D sg13g2_xor2_1} {*I *6:A I *D sg13g2_inv_2}}

# the line's totals

test total-capacitance-v1 {v1's capacitance is 250 um times (cg1 + cm) plus 30 fF, to 1e-9} -body {
    set line [::asxcap::xtalk::build_line $context Metal2 $solver 8]
    set cg1 [dict get $line capacitance cg1]
    set cm [dict get $line capacitance cm]
    # 250e-6 m * (cg1 + cm) F/m + 30e-15 F, in pF
    set hand [expr {(250e-6 * ($cg1 + $cm) + 30e-15) * 1e12}]
    set parsed [parse_spef [write_spef total]]
    set summed [expr {[ground_sum $parsed v1] + [net_sum $parsed v1 coupling 2]}]
    set header [dict get $parsed nets v1 total]
    puts [format "v1: cg1 %.6g F/m, cm %.6g F/m, hand %.9g pF, caps summed %.9g pF, D_NET total %.9g pF" \
        $cg1 $cm $hand $summed $header]
    list [expr {abs($summed - $hand) <= 1e-9 * $hand}] [expr {abs($header - $hand) <= 1e-9 * $hand}]
} -result {1 1}

test total-capacitance-aggressor {agg_out2's capacitance is 400 um times (cg2 + cm) plus the decks' 10 fF} -body {
    set line [::asxcap::xtalk::build_line $context Metal2 $solver 8]
    set hand [expr {(400e-6 * ([dict get $line capacitance cg2] + [dict get $line capacitance cm]) + 10e-15) * 1e12}]
    set parsed [parse_spef [write_spef aggressor]]
    set summed [expr {[ground_sum $parsed agg_out2] + [net_sum $parsed agg_out2 coupling 2]}]
    expr {abs($summed - $hand) <= 1e-9 * $hand}
} -result 1

test total-resistance {each net's resistors add up to r at 25 C times its length} -body {
    set line [::asxcap::xtalk::build_line $context Metal2 $solver 8]
    set parsed [parse_spef [write_spef resistance]]
    lmap {net length strip} {v1 250 1 agg_out1 250 2 v2 400 1 agg_out2 400 2} {
        set hand [expr {[dict get $line r${strip}_ohm_per_m] * $length * 1e-6}]
        set summed [net_sum $parsed $net resistors 2]
        expr {abs($summed - $hand) <= 1e-9 * $hand}
    }
} -result {1 1 1 1}

test segments {8 segments give 8 resistors, 9 ground caps and 9 couplings, node k of v1 to node k of agg_out1} -body {
    set parsed [parse_spef [write_spef segments]]
    set v1 [dict get $parsed nets v1]
    set inner {}
    for {set index 1} {$index < 8} {incr index} {
        lappend inner *1:$index *2:$index
    }
    set nodes [concat {*5:X *7:X} $inner {*6:A *2}]
    list [llength [dict get $v1 resistors]] [expr {[llength [dict get $v1 ground]] / 2}] \
        [expr {[concat {*}[lmap entry [dict get $v1 coupling] {lrange $entry 0 1}]] eq $nodes}]
} -result {8 9 1}

test half-ends {the end segments carry half the ground capacitance of an inner one, the far end adds its load} -body {
    set parsed [parse_spef [write_spef ends]]
    set ground [dict get $parsed nets v1 ground]
    set first [lindex $ground 1]
    set inner [lindex $ground 3]
    set last [lindex $ground end]
    list [expr {abs(2 * $first - $inner) <= 1e-12 * $inner}] [expr {abs($last - $first - 0.030) <= 1e-12}]
} -result {1 1}

# line built at the corner

set build $project_build
set fixture_tables [file join $top tests cases xtalk tables_tt.tcl]
set spef_texts [dict create]

# the SPEF of the test design at one corner from one line source, written once
proc corner_spef {corner source} {
    if {[dict exists $::spef_texts $corner $source]} {
        return [dict get $::spef_texts $corner $source]
    }
    set out [file join $::scratch ${corner}_$source.spef]
    set line [expr {$source eq "built" ? [list --line built] : [list --tables $::fixture_tables]}]
    lassign [run spef --corner $corner {*}$line --build $::build --solver $::solver --design $::path_design \
        --out $out] status text err
    if {$status} {
        error "asxcap spef --corner $corner failed: $err"
    }
    dict set ::spef_texts $corner $source [::asxcap::read_file $out]
    return [dict get $::spef_texts $corner $source]
}

test rule-victim {the rule runs on the sample's first victim, which is the full set's first too} -body {
    list [::asxcap::xtalk::victim_name [lindex [::asxcap::xtalk::run_victims $context sample] 0]] \
        [::asxcap::xtalk::victim_name [lindex [::asxcap::xtalk::run_victims $context full] 0]]
} -result {sg13g2_inv_2_A_rise sg13g2_inv_2_A_rise}

test built-segments-tt {the line built at tt has the segment count that the committed tables record} -body {
    set recorded [dict get [::asxcap::sdf::load_tables $fixture_tables tt] provenance line segments]
    set pattern {^// written by asxcap spef .*, line built at corner tt by the segment rule, (\d+) segments$}
    if {![regexp -line $pattern [corner_spef tt built] -> segments]} {
        error "the built SPEF does not name its line"
    }
    puts "built-segments-tt: $segments segments built, $recorded recorded in $fixture_tables"
    expr {$segments == $recorded}
} -result 1

test built-same-spef-tt {at tt the built line and the tables' line give the same SPEF but for the line's source} -body {
    set built [split [corner_spef tt built] \n]
    set tables [split [corner_spef tt tables] \n]
    set differences {}
    foreach one $built other $tables {
        if {$one ne $other && ![string match {\*DATE *} $one]} {
            lappend differences [regsub {^// written by .*, (line [^,]+).*$} $one {\1}] \
                [regsub {^// written by .*, (line [^,]+).*$} $other {\1}]
        }
    }
    list [expr {[llength $built] == [llength $tables]}] $differences
} -result [list 1 [list {line built at corner tt by the segment rule} "line from [file join $top tests cases xtalk tables_tt.tcl]"]]

test built-resistance-ss {at ss the strip resistance is the Metal2 sheet at 125 C over its 0.2 um width} -body {
    # R(27 C) 0.088 ohm/sq and TC1 0.0035/K (reports/stack_sg13g2.md) give
    # 0.088 (1 + 0.0035 (125 - 27)) / 0.2e-6 m = 590920 ohm/m. A 25 C
    # reference would give 594000, a negative TC1 289080 and tt's 25 C 436920.
    set hand 590920.0
    set sheet [::asxcap::stack::sheet_resistance [::asxcap::line::stack] Metal2 125]
    set stack [expr {[dict get $sheet value] / 0.2e-6}]
    set text [corner_spef ss built]
    set spef [expr {[net_sum [parse_spef $text] v1 resistors 2] / 250e-6}]
    if {![regexp -line {^// strip resistance (\S+) ohm/m at (\S+) C$} $text -> comment temperature]} {
        error "the SPEF at ss gives no strip resistance"
    }
    puts [format "built-resistance-ss: hand %.6f, stack %.6f, SPEF v1 %.6f, comment %s ohm/m at %s C" \
        $hand $stack $spef $comment $temperature]
    concat [lmap value [list $stack $spef $comment] {expr {abs($value - $hand) <= 1e-6 * $hand}}] $temperature
} -result {1 1 1 125}

test built-missing-solver {a built line without the Metal2 pair's solver result fails with Error 438} -body {
    set empty [file join $scratch empty_built_solver]
    file mkdir $empty
    lassign [run spef --line built --build $build --solver $empty --design $path_design \
        --out [file join $scratch built_solver.spef]] status out err
    list $status [string match "asxcap: Error 438: line metal2_pair has no solver result*" $err]
} -result {1 1}

test built-no-tables {--line built writes the SPEF with no tables file at the default path} -body {
    set empty [file join $scratch empty_build]
    file mkdir $empty
    file link -symbolic [file join $empty extracted] [file join $project_build extracted]
    set out [file join $scratch no_tables.spef]
    lassign [run spef --line built --build $empty --solver $solver --design $path_design --out $out] status text err
    list $status [file isfile [file join $empty xtalk tt.tcl]] [file isfile $out]
} -result {0 0 1}

test line-value {a --line other than tables or built fails with Error 1033} -body {
    lassign [run spef --line cut --solver $solver --design $path_design --out [file join $scratch cut.spef]] \
        status out err
    list $status $err
} -result {1 {asxcap: Error 1033: spef: --line is tables or built, not 'cut'}}

# failures

test garbled-nets {a nets.txt line with a length that is not a number fails with Error 1012} -body {
    set folder [design_folder garbled "v1 u_xor/X sg13g2_xor2_1_A_B0 250um 30 u_inv/A agg_out1 u_agg1/X\n"]
    lassign [run spef --tables [tables_file garbled.tcl] --solver $solver --design $folder \
        --out [file join $scratch garbled.spef]] status out err
    list $status $err
} -result [list 1 "asxcap: Error 1012: design: [file join $scratch garbled nets.txt]:1: length_um '250um' is not a positive number"]

test short-nets-line {a nets.txt line with a field missing fails with Error 1011} -body {
    set folder [design_folder short "v1 u_xor/X sg13g2_xor2_1_A_B0 250 30 u_inv/A agg_out1\n"]
    lindex [run spef --tables [tables_file short.tcl] --solver $solver --design $folder \
        --out [file join $scratch short.spef]] 2
} -match glob -result {asxcap: Error 1011: design: *nets.txt:1: 7 fields, expected 8 *}

test zero-length {a line of 0 um fails, and one of 1e-3 um is written} -body {
    set zero [design_folder zero "v1 u_xor/X sg13g2_xor2_1_A_B0 0 30 u_inv/A agg_out1 u_agg1/X\n"]
    set short [design_folder tiny "v1 u_xor/X sg13g2_xor2_1_A_B0 1e-3 30 u_inv/A agg_out1 u_agg1/X\n"]
    list [lindex [run spef --tables [tables_file zero.tcl] --solver $solver --design $zero \
            --out [file join $scratch zero.spef]] 0] \
        [lindex [run spef --tables [tables_file tiny.tcl] --solver $solver --design $short \
            --out [file join $scratch tiny.spef]] 0]
} -result {1 0}

test wrong-receiver {a receiver that is not on the victim net fails with Error 1018} -body {
    set folder [design_folder receiver "v1 u_xor/X sg13g2_xor2_1_A_B0 250 30 u_rcv/A agg_out1 u_agg1/X\n"]
    lindex [run spef --tables [tables_file receiver.tcl] --solver $solver --design $folder \
        --out [file join $scratch receiver.spef]] 2
} -match glob -result {asxcap: Error 1018: design: *: net v1 connects u_xor/X, u_inv/A, not only u_xor/X, u_rcv/A*}

test driver-direction {a cell input given as a victim's driver fails with Error 1021} -body {
    set folder [design_folder direction "v1 u_inv/A sg13g2_xor2_1_A_B0 250 30 u_xor/X agg_out1 u_agg1/X\n"]
    lindex [run spef --tables [tables_file direction.tcl] --solver $solver --design $folder \
        --out [file join $scratch direction.spef]] 2
} -result {asxcap: Error 1021: design: driver u_inv/A of net v1 is not a cell output}

test aggressor-far-ends {an aggressor net with two far ends fails with Error 1019} -body {
    set path [file join $scratch fanout.v]
    ::asxcap::write_file $path [string map {"sg13g2_inv_2 u_rcv (.Y(out), .A(v2));" \
        "sg13g2_inv_2 u_rcv (.Y(out), .A(agg_out2));"} [::asxcap::read_file [file join $path_design xtalk_path.v]]]
    set netlist [::asxcap::design::read_netlist $path]
    set nets [file join $scratch fanout_nets.txt]
    ::asxcap::write_file $nets "v1 u_xor/X sg13g2_xor2_1_A_B0 250 30 u_inv/A agg_out2 u_agg2/X\n"
    ::asxcap::design::read_nets $nets $netlist
} -returnCodes error -match glob -result {design: *: net agg_out2 connects port agg_out2, u_rcv/A, u_agg2/X, not its driver u_agg2/X and one far end}

test unknown-net {a net that the netlist lacks fails with Error 1016} -body {
    set folder [design_folder unknown "v9 u_xor/X sg13g2_xor2_1_A_B0 250 30 u_inv/A agg_out1 u_agg1/X\n"]
    lindex [run spef --tables [tables_file unknown.tcl] --solver $solver --design $folder \
        --out [file join $scratch unknown.spef]] 2
} -match glob -result {asxcap: Error 1016: design: *: xtalk_path has no net v9}

test missing-solver {a solver folder without the Metal2 pair's result fails with Error 438} -body {
    set empty [file join $scratch empty_solver]
    file mkdir $empty
    lassign [run spef --tables [tables_file solver.tcl] --solver $empty --design $path_design \
        --out [file join $scratch solver.spef]] status out err
    list $status [string match "asxcap: Error 438: line metal2_pair has no solver result*" $err]
} -result {1 1}

test other-line {tables built with another cm fail with Error 1032, never cut on a line of their own} -body {
    set line [::asxcap::xtalk::build_line $context Metal2 $solver 8]
    set tables [tables_file other.tcl [list {capacitance cm} [expr {[dict get $line capacitance cm] * 1.001}]]]
    lindex [run spef --tables $tables --solver $solver --design $path_design --out [file join $scratch other.spef]] 2
} -match glob -result {asxcap: Error 1032: spef: the tables were built with cm *, the line here has *}

test other-layer {tables built on Metal2 refuse --layer Metal3 with Error 1031} -body {
    lindex [run spef --tables [tables_file layer.tcl] --solver $solver --design $path_design --layer Metal3 \
        --out [file join $scratch layer.spef]] 2
} -result {asxcap: Error 1031: spef: the tables were built on Metal2, not Metal3}

test missing-tables {a missing tables file fails with Error 500} -body {
    lindex [run spef --tables [file join $scratch none.tcl] --solver $solver --design $path_design \
        --out [file join $scratch none.spef]] 0
} -result 1

# netlist reader

test netlist-bus {a bus in the netlist fails with Error 1001} -body {
    set path [file join $scratch bus.v]
    ::asxcap::write_file $path "module top (a, y);\n input \[1:0\] a;\n output y;\nendmodule\n"
    ::asxcap::design::read_netlist $path
} -returnCodes error -match glob -result {design: *bus.v: buses are not read: *}

test netlist-connection {a positional connection fails with Error 1005} -body {
    set path [file join $scratch positional.v]
    ::asxcap::write_file $path "module top (a, y);\n input a;\n output y;\n sg13g2_inv_2 u (y, a);\nendmodule\n"
    list [catch {::asxcap::design::read_netlist $path} message options] [dict get $options -errorcode]
} -result {1 {ASXCAP 1005}}

# OpenSTA

test opensta-spef {OpenSTA reads the Liberty, the netlist and the SPEF with no warning or error} -body {
    set spef [file join $scratch opensta.spef]
    ::asxcap::write_file $spef [write_spef opensta]
    sta_log_problems [sta_read [file join $scratch sta_good] $liberty [file join $path_design xtalk_path.v] \
        xtalk_path $spef]
} -result {}

test opensta-bad-net {a SPEF net that the netlist lacks makes OpenSTA warn, and the log check fails} -body {
    set spef [file join $scratch bad.spef]
    ::asxcap::write_file $spef [regsub -line {^\*1 v1$} [write_spef bad] {*1 v9}]
    set problems [sta_log_problems [sta_read [file join $scratch sta_bad] $liberty \
        [file join $path_design xtalk_path.v] xtalk_path $spef]]
    list [expr {[llength $problems] > 0}] [string match "Warning *net v9 not found*" [lindex $problems 0]]
} -result {1 1}

test log-check-end {a log without the script's last line fails the check} -body {
    sta_log_problems "some output\n"
} -result {{the script did not reach its end}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
