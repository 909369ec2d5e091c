package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
# the project's build folder, relative to the root unless ASXCAP_BUILD is absolute
set project_build [file join $top [expr {[info exists ::env(ASXCAP_BUILD)] ? $::env(ASXCAP_BUILD) : "build"}]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

set bin [file join $top bin asxcap]
set liberty [file join $project_build lib tt asxcap_tt.lib]
set designs [file join $top tests cases yosys]
set adder [file join $designs adder8.v]
set comparator [file join $designs comparator8.v]
set scratch [makeDirectory yosys[pid]]
set runs 0

# exit status, standard output and standard error of one bin/asxcap run
proc run {args} {
    return [run_on_path $::env(PATH) {*}$args]
}

proc run_on_path {path args} {
    set out [file join $::scratch out[incr ::runs].txt]
    set err [file join $::scratch err$::runs.txt]
    set status 0
    set tclsh [info nameofexecutable]
    if {[catch {exec env PATH=$path $tclsh $::bin {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [::asxcap::read_file $out] [::asxcap::read_file $err]]
}

# the number and first line of a failure
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [lindex [dict get $options -errorcode] 1] [lindex [split $message \n] 0]]
}

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    ::asxcap::write_file $path $text
    return $path
}

# the Liberty text less one cell group, from its header line to its closing brace
proc without_cell {text cell} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines "^\\s*cell\\s*\\(\\s*$cell\\s*\\)"]
    if {$first < 0} {
        error "no cell $cell to remove"
    }
    set depth 0
    for {set last $first} {$last < [llength $lines]} {incr last} {
        set line [lindex $lines $last]
        incr depth [expr {[regexp -all "\{" $line] - [regexp -all "\}" $line]}]
        if {$depth == 0} {
            break
        }
    }
    return [join [lreplace $lines $first $last] \n]
}

# the first xor2 of a netlist made a nand2, its output pin renamed to match
proc one_gate_changed {text} {
    if {![regexp -indices {sg13g2_xor2_1 [^;]*;} $text block]} {
        error "no sg13g2_xor2_1 to change"
    }
    lassign $block first last
    set instance [string range $text $first $last]
    return [string replace $text $first $last [string map {sg13g2_xor2_1 sg13g2_nand2_2 .X( .Y(} $instance]]
}

# whole runs

test both-designs {the adder and the comparator map to the six cells, prove and report a path} -body {
    lassign [run yosys --lib $liberty --designs [list $adder $comparator] --build $scratch \
        --report [file join $scratch mapping.md]] status out err
    set lines [split [string trimright $out \n] \n]
    set pattern {^(\w+): \d+ cells \((\d+ sg13g2_\w+(, )?)+\), proved equivalent, [0-9.]+ ps from \S+ to \S+$}
    list $status [llength $lines] [lmap line $lines {regexp $pattern $line}] \
        [lmap line $lines {lindex [split $line :] 0}] $err \
        [regexp -all -line {^\| (adder8|comparator8) \|} [::asxcap::read_file [file join $scratch mapping.md]]]
} -result {0 2 {1 1} {adder8 comparator8} {} 2}

test adder-ends {the adder's longest path starts at an input and ends at a sum bit or the carry out} -body {
    set result [::asxcap::mapping::check $adder $liberty [file join $scratch adder]]
    list [regexp {^(a|b)\[\d\]$|^carry_in$} [dict get $result start]] \
        [regexp {^sum\[\d\]$|^carry_out$} [dict get $result end]] [expr {[dict get $result arrival_ps] > 0}] \
        [lmap cell [dict keys [dict get $result counts]] {expr {$cell in $::asxcap::pending::cells}}]
} -match glob -result {1 1 1 {1*}}

test missing-tool {yosys missing from PATH fails with Error 950, exit 1} -body {
    run_on_path [file dirname [info nameofexecutable]] yosys --lib $liberty --designs $adder \
        --build [file join $scratch no_tool]
} -result {1 {} {asxcap: Error 950: yosys: yosys is not on PATH
}}

# the liberty

test missing-cell {a Liberty without sg13g2_mux2_1, which the designs do not use, fails naming it} -body {
    set path [scratch_file less_mux2.lib [without_cell [::asxcap::read_file $liberty] sg13g2_mux2_1]]
    failure {::asxcap::mapping::check_liberty $path}
} -result [list 956 "yosys: [file join $scratch less_mux2.lib] has no cell sg13g2_mux2_1"]

test missing-cell-run {the command stops on the missing cell before yosys runs} -body {
    set path [scratch_file less_inv2.lib [without_cell [::asxcap::read_file $liberty] sg13g2_inv_2]]
    lassign [run yosys --lib $path --designs $adder --build [file join $scratch less]] status out err
    list $status $out $err [file exists [file join $scratch less yosys]]
} -result [list 1 {} "asxcap: Error 956: yosys: [file join $scratch less_inv2.lib] has no cell sg13g2_inv_2\n" 0]

test missing-cells-two {two missing cells are both named, in the order of the six} -body {
    set text [without_cell [without_cell [::asxcap::read_file $liberty] sg13g2_xor2_1] sg13g2_buf_8]
    set path [scratch_file less_two.lib $text]
    failure {::asxcap::mapping::check_liberty $path}
} -result [list 956 "yosys: [file join $scratch less_two.lib] has no cell sg13g2_buf_8, sg13g2_xor2_1"]

test liberty-six {the written Liberty holds the six cells} -body {
    lmap cell $::asxcap::pending::cells {expr {$cell in [::asxcap::mapping::liberty_cells $liberty]}}
} -result {1 1 1 1 1 1}

test liberty-scan-braces {a brace in a comment or a string is not counted} -body {
    set path [scratch_file braces.lib "library (x) {\n  /* { */\n  comment : \"}\";\n  cell (a) {\n  }\n}\n"]
    ::asxcap::mapping::liberty_cells $path
} -result a

test liberty-truncated {a Liberty cut off inside a cell fails with Error 211} -body {
    # cut halfway down, after a continued line of a table's values
    set lines [split [::asxcap::read_file $liberty] \n]
    set middle [lsearch -start [expr {[llength $lines] / 2}] -glob $lines {*\\}]
    set path [scratch_file truncated.lib [join [lrange $lines 0 $middle] \n]]
    failure {::asxcap::mapping::liberty_cells $path}
} -match glob -result {211 {*truncated.lib:*: file ends inside a statement}}

test liberty-comment {an unclosed comment fails with Error 210 and its line} -body {
    set path [scratch_file comment.lib "library (x) {\n  /* open\n  cell (a) {\n  }\n}\n"]
    failure {::asxcap::mapping::liberty_cells $path}
} -result [list 210 "[file join $scratch comment.lib]:2: comment is not closed"]

test liberty-string {an unclosed string fails with Error 214 and its line} -body {
    set path [scratch_file string.lib "library (x) {\n  cell (a) {\n  comment : \"open;\n  }\n}\n"]
    failure {::asxcap::mapping::liberty_cells $path}
} -result [list 214 "[file join $scratch string.lib]:3: string is not closed"]

test liberty-extra-brace {a brace that closes no group fails with Error 902 and its line} -body {
    set path [scratch_file extra.lib "library (x) {\n  cell (a) {\n  }\n}\n\}\n"]
    failure {::asxcap::mapping::liberty_cells $path}
} -result [list 902 "verilog: [file join $scratch extra.lib]:5: a group closes that was never opened"]

test liberty-not-one {a file with no library group fails with Error 903} -body {
    set path [scratch_file junk.lib "cell (sg13g2_inv_2) {\n}\n"]
    failure {::asxcap::mapping::liberty_cells $path}
} -result [list 903 "verilog: [file join $scratch junk.lib] holds no single library group"]

test liberty-missing {a Liberty that is not there fails with Error 901} -body {
    failure {::asxcap::mapping::check_liberty [file join $scratch nokit.lib]}
} -result [list 901 "verilog: no Liberty at [file join $scratch nokit.lib]"]

test liberty-garbled {a pin group without parentheses fails in the reader, before yosys runs} -body {
    set path [scratch_file garbled.lib [regsub {pin \(A\) \{} [::asxcap::read_file $liberty] {pin A \{}]]
    failure {::asxcap::mapping::check_liberty $path}
} -match glob -result {218 {*garbled.lib:*: cannot parse group header 'pin A*'}}

# the mapped netlist

set netlist_head "module t(a, b, y);\n  input a;\n  input b;\n  output y;\n  wire n;\n"

test netlist-counts {instances of the six are counted in the order of the six} -body {
    ::asxcap::mapping::netlist_cells "$netlist_head  sg13g2_nand2_2 _1_ (\n    .A(a),\n    .B(b),\n    .Y(n)\n  );\n\
        sg13g2_inv_2 _2_ (\n    .A(n),\n    .Y(y)\n  );\n  sg13g2_inv_2 _3_ (\n    .A(a),\n    .Y()\n  );\nendmodule\n"
} -result {sg13g2_inv_2 2 sg13g2_nand2_2 1}

test netlist-other-cell {a cell outside the six fails with Error 959 naming it} -body {
    failure {::asxcap::mapping::netlist_cells "$netlist_head  sg13g2_and2_1 _1_ (\n    .A(a),\n    .B(b),\n    .X(n)\n  );\n\
        sg13g2_inv_2 _2_ (\n    .A(n),\n    .Y(y)\n  );\nendmodule\n"}
} -result {959 {yosys: the mapped netlist holds sg13g2_and2_1, not one of the six cells}}

test netlist-internal-cell {a leftover internal cell fails with Error 959 naming it} -body {
    failure {::asxcap::mapping::netlist_cells "$netlist_head  \\\$_AND_  _1_ (\n    .A(a),\n    .B(b),\n    .Y(n)\n  );\n\
        sg13g2_inv_2 _2_ (\n    .A(n),\n    .Y(y)\n  );\nendmodule\n"}
} -result {959 {yosys: the mapped netlist holds $_AND_, not one of the six cells}}

test netlist-expression {logic left as an expression fails with Error 959} -body {
    failure {::asxcap::mapping::netlist_cells "$netlist_head  assign n = a & b;\n\
        sg13g2_inv_2 _2_ (\n    .A(n),\n    .Y(y)\n  );\nendmodule\n"}
} -result {959 {yosys: the mapped netlist holds logic 'assign n = a & b', not one of the six cells}}

test netlist-plain-assign {a plain connection between nets is not a cell} -body {
    ::asxcap::mapping::netlist_cells "$netlist_head  assign y = n;\n  sg13g2_inv_2 _2_ (\n    .A(a),\n    .Y(n)\n  );\nendmodule\n"
} -result {sg13g2_inv_2 1}

test netlist-empty {a netlist without cells fails with Error 960} -body {
    failure {::asxcap::mapping::netlist_cells "$netlist_head  assign y = a;\nendmodule\n"}
} -result {960 {yosys: the mapped netlist holds no cells}}

# equivalence

test proof-changed-gate {the adder's netlist with one xor2 made a nand2 fails the proof with Error 961} -body {
    set folder [file join $scratch changed]
    set mapped [::asxcap::mapping::map $adder $liberty $folder]
    set text [one_gate_changed [::asxcap::read_file [dict get $mapped netlist]]]
    set changed [scratch_file changed.v $text]
    list [dict size [::asxcap::mapping::netlist_cells $text]] \
        [failure {::asxcap::mapping::prove $adder $changed $liberty $folder}]
} -result [list 4 [list 961 "yosys: $scratch/changed.v is not equivalent to $adder, see $scratch/changed/prove.log"]]

test proof-unchanged {the same netlist unchanged is proved} -body {
    set folder [file join $scratch unchanged]
    set mapped [::asxcap::mapping::map $comparator $liberty $folder]
    ::asxcap::mapping::prove $comparator [dict get $mapped netlist] $liberty $folder
} -result {proved equivalent}

test proof-failed-text {a log whose proof found a model fails with Error 961} -body {
    failure {::asxcap::mapping::proof_result "Solving problem with 610 variables and 1589 clauses..\nSAT proof finished - model found: FAIL!\n" \
        mapped.v adder8.v prove.log}
} -result {961 {yosys: mapped.v is not equivalent to adder8.v, see prove.log}}

test proof-undecided-text {a log without the proof's verdict fails with Error 962} -body {
    failure {::asxcap::mapping::proof_result "Solving problem with 610 variables and 1589 clauses..\n" \
        mapped.v adder8.v prove.log}
} -result {962 {yosys: the proof of mapped.v against adder8.v did not finish, see prove.log}}

test proof-passed-text {a log whose proof found no model passes} -body {
    ::asxcap::mapping::proof_result "SAT proof finished - no model found: SUCCESS!\n" mapped.v adder8.v prove.log
} -result {proved equivalent}

test chip-area {the area is read from stat's line, and a log without it fails with Error 958} -body {
    list [::asxcap::mapping::chip_area "   Chip area for module '\\adder8': 529.804800\n" map.log] \
        [failure {::asxcap::mapping::chip_area "   Chip area for module '\\adder8': nan\n" map.log}] \
        [failure {::asxcap::mapping::chip_area "End of script.\n" map.log}]
} -result {529.804800 {958 {yosys: map.log gives no chip area}} {958 {yosys: map.log gives no chip area}}}

# yosys warnings

test yosys-warning {a yosys warning fails with Error 968} -body {
    failure {::asxcap::mapping::yosys_warnings "Warning: Replacing memory \\m with list of registers.\n" map.log}
} -result {968 {yosys: map.log holds 1 warnings}}

test yosys-combinational-note {ABC's note on a combinational network passes, and a second warning beside it does not} -body {
    set note {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}
    list [::asxcap::mapping::yosys_warnings "$note\n" map.log] \
        [failure {::asxcap::mapping::yosys_warnings "$note\nABC: Warning: Detected 1 multi-output gates\n" map.log}]
} -result {{} {968 {yosys: map.log holds 1 warnings}}}

# the OpenSTA log

set sta_log [join {
    " time 1ps"
    " capacitance 1fF"
    "Startpoint: a\[0\] (input port clocked by virtual)"
    "Endpoint: sum\[7\] (output port clocked by virtual)"
    "  14.31   14.31 ^ a\[0\] (in)"
    " 139.66  153.97 ^ _60_/X (sg13g2_xor2_1)"
    "         153.97   data arrival time"
    ""
    "10000.00 10000.00   data required time"
    "         -153.97   data arrival time"
} \n]

test sta-path {the path's start, end and arrival are read from the first arrival line} -body {
    ::asxcap::mapping::sta_path $sta_log
} -result {start {a[0]} end {sum[7]} arrival_ps 153.97}

test sta-warning {an OpenSTA log with a Warning line fails with Error 963} -body {
    failure {::asxcap::mapping::sta_path "Warning: asxcap_tt.lib line 12, library already exists.\n$sta_log"}
} -result {963 {yosys: OpenSTA reports 1 warnings or errors}}

test sta-error {an OpenSTA log with an Error line fails with Error 963} -body {
    failure {::asxcap::mapping::sta_path "$sta_log\nError: sta.tcl line 3, cell 'nokit' not found.\n"}
} -result {963 {yosys: OpenSTA reports 1 warnings or errors}}

test sta-units {a log in another time unit fails with Error 964} -body {
    failure {::asxcap::mapping::sta_path [string map {"time 1ps" "time 1ns"} $sta_log]}
} -result {964 {yosys: OpenSTA does not report its time unit as 1ps}}

test sta-no-path {a log with no path fails with Error 965} -body {
    failure {::asxcap::mapping::sta_path " time 1ps\nNo paths found.\n"}
} -result {965 {yosys: OpenSTA reports no path}}

test sta-zero-arrival {a path that arrives at 0 ps fails with Error 966, and one at 0.01 ps does not} -body {
    list [failure {::asxcap::mapping::sta_path [string map {"153.97   data arrival" "0.00   data arrival"} $sta_log]}] \
        [dict get [::asxcap::mapping::sta_path [string map {"153.97   data arrival" "0.01   data arrival"} $sta_log]] \
            arrival_ps]
} -result {{966 {yosys: OpenSTA gives the arrival time '0.00'}} 0.01}

test sta-script {the script sets ps and fF, a virtual clock, driving cell and load, and one report} -body {
    set script [::asxcap::mapping::sta_script adder8 mapped.v asxcap_tt.lib]
    list [regexp -line {^set_cmd_units -time ps -capacitance fF$} $script] \
        [regexp -line {^create_clock -name virtual -period 10000$} $script] \
        [regexp -all -line {^report_checks } $script] [regexp -line {^link_design adder8$} $script]
} -result {1 1 1 1}

# the command

test missing-design {a design that is not there fails with Error 967} -body {
    failure {::asxcap::mapping::check [file join $scratch nokit.v] $liberty $scratch}
} -result [list 967 "yosys: [file join $scratch nokit.v]: no such design"]

cleanupTests
