package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

set cases [file join $top tests cases compare]
set scratch [makeDirectory compare[pid]]
set a [::asxcap::compare::library [file join $cases a.lib] slew]
set b [::asxcap::compare::library [file join $cases b.lib] slew]

# error number of a failing script, or its result when it passes
proc number {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lindex [dict get $options -errorcode] 1]
    }
    return "passed: $message"
}

proc row {result cell table} {
    foreach row [dict get $result rows] {
        if {[dict get $row cell] eq $cell && [dict get $row arc] eq "A to Y" && [dict get $row table] eq $table} {
            return $row
        }
    }
    return {}
}

# picoseconds and percent, rounded for comparison
proc summary {row} {
    lassign [dict get $row largest] difference slew load reference value
    return [list [format %.3f [dict get $row median]] [format %.3f $difference] [format %.4g [expr {$slew * 1e9}]] \
        [format %.4g [expr {$load * 1e12}]] [format %.2f [expr {$reference * 1e12}]] [format %.2f [expr {$value * 1e12}]]]
}

proc write_lib {name text} {
    set path [file join $::scratch $name]
    ::asxcap::write_file $path $text
    return $path
}

# unequal values in both orders

test unequal-b-against-a {B's cell_rise differs by +10, +10, 0 and -20%} -body {
    summary [row [::asxcap::compare::compare $a $b] inv_x cell_rise]
} -result {5.000 -20.000 0.2 0.02 250.00 200.00}

test unequal-a-against-b {the same tables the other way round} -body {
    summary [row [::asxcap::compare::compare $b $a] INV_X cell_rise]
} -result {-4.545 25.000 0.2 0.02 200.00 250.00}

test equal-tables {equal tables differ by nothing} -body {
    summary [row [::asxcap::compare::compare $a $b] nand_x cell_fall]
} -result {0.000 0.000 0.1 0.01 100.00 100.00}

test cell-case {cells are matched without regard to case} -body {
    llength [lsearch -all -index 0 [dict get [::asxcap::compare::compare $a $b] lone] inv_x]
} -result 1

# arcs and tables on one side

test lone-b-against-a {an arc and a table only in A, an arc only in B} -body {
    dict get [::asxcap::compare::compare $a $b] lone
} -result {{inv_x {A to Y} fall_transition A} {nand_x {B to Y} {} A} {nand_x {A to Y when B} {} B}}

test lone-a-against-b {the same items with the sides exchanged} -body {
    dict get [::asxcap::compare::compare $b $a] lone
} -result {{INV_X {A to Y} fall_transition B} {nand_x {A to Y when B} {} A} {nand_x {B to Y} {} B}}

test lone-cell {a cell on one side only} -body {
    set path [write_lib one.lib [string map {nand_x nor_x} [::asxcap::read_file [file join $::cases b.lib]]]]
    lsearch -all -inline -index 2 [dict get [::asxcap::compare::compare $a [::asxcap::compare::library $path slew]] lone] {}
} -result {{nand_x {} {} A} {nor_x {} {} B}}

# grids

test grid-same-point {an index 0.5 ppm away is the same grid point} -body {
    ::asxcap::compare::position {0.1 0.2} 0.10000005
} -result 0

test grid-past-limit {an index 2 ppm away is not, and A is interpolated there} -body {
    set table [dict create index_1 {1.0 2.0} index_2 {1.0 2.0} rows {{10.0 20.0} {30.0 40.0}}]
    set other [dict create index_1 {1.0 2.000004} index_2 {1.0 2.0} rows {{10.0 20.0} {30.0 40.0}}]
    list [::asxcap::compare::position {1.0 2.0} 2.000004] \
        [lmap point [::asxcap::compare::points $table $other] {lindex $point 4}]
} -result {-1 {0 0}}

test grid-nested {a finer A is compared at B's points only} -body {
    set table [dict create index_1 {1.0 1.5 2.0} index_2 {1.0 2.0} rows {{10.0 20.0} {99.0 99.0} {30.0 40.0}}]
    set other [dict create index_1 {1.0 2.0} index_2 {1.0 2.0} rows {{11.0 20.0} {30.0 40.0}}]
    lmap point [::asxcap::compare::points $table $other] {lrange $point 2 4}
} -result {{10.0 11.0 0} {20.0 20.0 0} {30.0 30.0 0} {40.0 40.0 0}}

test grid-interpolated {between A's entries, A is bilinear} -body {
    set table [dict create index_1 {1.0 2.0} index_2 {1.0 2.0} rows {{10.0 20.0} {30.0 40.0}}]
    list [::asxcap::compare::interpolate $table 1.5 1.5] [::asxcap::compare::interpolate $table 1.25 2.0] \
        [::asxcap::compare::interpolate $table 2.5 1.0]
} -result {25.0 25.0 {}}

test grid-outside {B's points outside A's grid are left out} -body {
    set table [dict create index_1 {1.0 2.0} index_2 {1.0 2.0} rows {{10.0 20.0} {30.0 40.0}}]
    set other [dict create index_1 {1.5 3.0} index_2 {1.0 2.0} rows {{1.0 2.0} {3.0 4.0}}]
    lmap point [::asxcap::compare::points $table $other] {lrange $point 2 4}
} -result {{20.0 1.0 1} {30.0 2.0 1}}

test ramp-index {a ramp index becomes a slew over the 20 to 80% span} -body {
    set ramp [::asxcap::compare::library [file join $::cases b.lib] ramp]
    lmap value [dict get $ramp cells inv_x arcs [list y a combinational {}] tables cell_rise index_1] {
        format %.6g [expr {$value * 1e9}]
    }
} -result {0.06 0.12}

test ramp-uneven-thresholds {a ramp index needs one span for both edges} -body {
    set path [write_lib uneven.lib [string map {"slew_upper_threshold_pct_fall : 80" "slew_upper_threshold_pct_fall : 70"} \
        [::asxcap::read_file [file join $::cases b.lib]]]]
    number {::asxcap::compare::library $path ramp}
} -result 1162

# inputs that must fail

test garbled {a Liberty whose groups are not closed cannot be read} -body {
    number {::asxcap::compare::library [file join $::cases garbled.lib] slew}
} -result 1160

test missing-file {a missing Liberty cannot be read} -body {
    number {::asxcap::compare::library [file join $::cases none.lib] slew}
} -result 1160

test garbled-values {a table value that is not a number} -body {
    set path [write_lib values.lib [string map {"0.110, 0.220" "0.110, 0.2x0"} [::asxcap::read_file [file join $::cases b.lib]]]]
    number {::asxcap::compare::library $path slew}
} -result 1160

test no-cell {a library without cells} -body {
    number {::asxcap::compare::library [write_lib empty.lib "library (empty) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1,pf);\n}\n"] slew}
} -result 1165

test unknown-unit {a time unit that is not read} -body {
    set path [write_lib unit.lib [string map {{"1ns"} {"1 furlong"}} [::asxcap::read_file [file join $::cases a.lib]]]]
    number {::asxcap::compare::library $path slew}
} -result 1161

test transposed-template {a table over load by slew is refused} -body {
    set text [::asxcap::read_file [file join $::cases a.lib]]
    set text [string map {"variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;"
        "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;"} $text]
    number {::asxcap::compare::library [write_lib transposed.lib $text] slew}
} -result 1164

test two-groups {two timing groups of one arc} -body {
    set text [::asxcap::read_file [file join $::cases a.lib]]
    set text [string map {{related_pin : "B";} {related_pin : "A";}} $text]
    number {::asxcap::compare::library [write_lib twice.lib $text] slew}
} -result 1163

test two-tables {two tables of one kind in a timing group} -body {
    set text [::asxcap::read_file [file join $::cases a.lib]]
    set text [regsub {(cell_fall \(delay_2x2\))} $text {cell_rise (delay_2x2)}]
    number {::asxcap::compare::library [write_lib tables.lib $text] slew}
} -result 1169

test two-cells {two cells whose names differ only in case} -body {
    set text [string map {nand_x INV_X} [::asxcap::read_file [file join $::cases a.lib]]]
    number {::asxcap::compare::library [write_lib cells.lib $text] slew}
} -result 1170

test wrong-transition {--b-transition takes slew or ramp} -body {
    number {::asxcap::compare_command [list [file join $::cases a.lib] [file join $::cases b.lib] --b-transition edge]}
} -result 1167

# run times

test stages {two finished stages, A's first} -body {
    set path [write_lib stages.txt "== stage nldm\n== stage nldm: 180 s, 1129.5 CPU-s, exit 0\n== stage charlib\n== stage charlib: 900 s, 880.0 CPU-s, exit 0\n"]
    ::asxcap::compare::stages $path
} -result {{nldm 180 1129.5} {charlib 900 880.0}}

test stages-one {one stage is not a comparison} -body {
    number {::asxcap::compare::stages [write_lib one.txt "== stage nldm: 180 s, 1129.5 CPU-s, exit 0\n"]}
} -result 1166

test stages-failed {a failed stage has no run time} -body {
    number {::asxcap::compare::stages [write_lib failed.txt "== stage nldm: 180 s, 1129.5 CPU-s, exit 0\n== stage charlib: 9 s, 8.0 CPU-s, exit 1\n"]}
} -result 1171

test report {the report names the run and the largest difference} -body {
    set path [file join $::scratch report.md]
    ::asxcap::compare_command [list [file join $::cases a.lib] [file join $::cases b.lib] --report $path --run "test run"]
    set text [::asxcap::read_file $path]
    list [string match "*Run: test run.*" $text] \
        [string match "*| inv_x | A to Y | cell_rise | 4 | +5.00% | -20.00% | 0.2 | 0.02 | 250.00 | 200.00 |*" $text] \
        [string match "*| nand_x | A to Y when B | all | B |*" $text]
} -output {*} -match glob -result {1 1 1}

cleanupTests
