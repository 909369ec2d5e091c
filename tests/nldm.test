package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top
set project_build [file join $top [expr {[info exists ::env(ASXCAP_BUILD)] ? $::env(ASXCAP_BUILD) : "build"}]]

# arcs and side states

test arcs-nand2 {each input of a nand2 has one side state, negative unate} -body {
    set arcs [::asxcap::nldm::arcs {inputs {A B} outputs Y function {Y !(A&B)}}]
    lmap arc $arcs {list [dict get $arc pin] [dict get $arc state] [dict get $arc sense]}
} -result {{A {B 1} negative_unate} {B {A 1} negative_unate}}

test arcs-xor {each input of an xor has two side states of opposite sense} -body {
    set arcs [::asxcap::nldm::arcs {inputs {A B} outputs X function {X A^B}}]
    lmap arc $arcs {list [dict get $arc pin] [dict get $arc state] [dict get $arc sense]}
} -result {{A {B 0} positive_unate} {A {B 1} negative_unate} {B {A 0} positive_unate} {B {A 1} negative_unate}}

test arcs-a21oi {B1 of an a21oi is sensitised by three states of A1 and A2} -body {
    set arcs [::asxcap::nldm::arcs {inputs {A1 A2 B1} outputs Y function {Y !((A1&A2)|B1)}}]
    lmap arc [lsearch -all -inline -index 3 $arcs B1] {dict get $arc state}
} -result {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}

test when-and-sdf-cond {side state conditions in Liberty and SDF form} -body {
    list [::asxcap::nldm::when {A1 1 A2 0}] [::asxcap::nldm::sdf_cond {A1 1 A2 0}]
} -result {A1&!A2 {A1 == 1'b1 && A2 == 1'b0}}

# the group without when

test largest-first-larger {the larger delay and the larger slew win, each from its own state, when the larger delay comes first} -body {
    ::asxcap::nldm::largest {{delay 30e-12 slew 10e-12 state a} {delay 20e-12 slew 50e-12 state b}}
} -result {delay 30e-12 slew 50e-12}

test largest-second-larger {the larger delay and the larger slew win when the larger delay comes second} -body {
    ::asxcap::nldm::largest {{delay 20e-12 slew 50e-12 state b} {delay 30e-12 slew 10e-12 state a}}
} -result {delay 30e-12 slew 50e-12}

test largest-empty {no candidates is an error} -body {
    ::asxcap::nldm::largest {}
} -returnCodes error -result {largest: no candidates}

test largest-garbled {a candidate whose slew is not a number fails} -body {
    ::asxcap::nldm::largest {{delay 20e-12 slew x} {delay 30e-12 slew 10e-12}}
} -returnCodes error -result {expected floating-point number but got "x"}

# Two side states of an xor-like pin on a 2 x 2 grid of slews 1, 2 and loads
# 0, 4 (kit units) with their probe points: A rising with B low and A falling
# with B high both give a rising output. Their delays are linear in the load
# and cross at load 2; the falling outputs and every slew are flat.
proc crossing_state {} {
    set a [dict create output X pin A state {B 0} sense positive_unate]
    set b [dict create output X pin A state {B 1} sense negative_unate]
    set state [dict create]
    foreach {arc edge first step} [list $a rise 100e-12 20e-12 $a fall 90e-12 0 $b fall 180e-12 -20e-12 \
        $b rise 90e-12 0] {
        set points [dict create]
        foreach point [::asxcap::nldm::probes {1 2} {0 4}] {
            set load [lindex $point 1]
            dict set points $point [dict create delay [expr {$first + $step * $load}] slew 50e-12 capacitance 1e-15]
        }
        dict set state cell points [list $arc $edge] $points
    }
    return [list $state $a $b]
}

test edge-tables-xor {the rising output of an xor pin comes from A rising with B low and A falling with B high} -body {
    lassign [crossing_state] state a b
    lmap table [::asxcap::nldm::edge_tables $state cell [list $a $b] rise] {dict get $table {1 4} delay}
} -result {1.8e-10 1e-10}

test largest-points-crossing {the rising output's largest delay is V-shaped where the states cross} -body {
    lassign [crossing_state] state a b
    set largest [::asxcap::nldm::largest_points [::asxcap::nldm::edge_tables $state cell [list $a $b] rise]]
    lmap point {{1 0} {1 2} {1 4}} {format %.0f [expr {[dict get $largest $point delay] * 1e12}]}
} -result {180 140 180}

test largest-points-missing {a side state without a point of the first fails} -body {
    lassign [crossing_state] state a b
    set tables [::asxcap::nldm::edge_tables $state cell [list $a $b] rise]
    lset tables 1 [dict remove [lindex $tables 1] {1.5 2}]
    catch {::asxcap::nldm::largest_points $tables} message options
    list [lindex [dict get $options -errorcode] 1] $message
} -result {546 {nldm: a side state has no value at slew 1.5, load 2}}

test largest-points-missing-first {a first side state without a point of the second fails} -body {
    lassign [crossing_state] state a b
    set tables [::asxcap::nldm::edge_tables $state cell [list $a $b] rise]
    lset tables 0 [dict remove [lindex $tables 0] {1.5 2}]
    catch {::asxcap::nldm::largest_points $tables} message options
    list [lindex [dict get $options -errorcode] 1] $message
} -result {546 {nldm: a side state has no value at slew 1.5, load 2}}

# Each state is linear and needs no split. Read bilinearly, the group without
# when stays at 180 ps across the load interval where the states cross at
# 140 ps, a kink of 40 ps against the 7 ps bound of 140 ps.
test unit-intervals-largest {the group without when splits the load interval that neither state splits, with the states in either order} -body {
    lassign [crossing_state] state a b
    set first [::asxcap::nldm::unit_intervals $state cell [list $a $b] {1 2} {0 4}]
    set second [::asxcap::nldm::unit_intervals $state cell [list $b $a] {1 2} {0 4}]
    lmap result [list $first $second] {list [lindex $result 0] [lindex $result 1] [format %.2f [lindex $result 2]]}
} -result {{{} 0 5.71} {{} 0 5.71}}

# the kink of the largest

test line-kink-crossing {two lines that cross at the middle: the chord of their largest stands 40 above it there} -body {
    list [::asxcap::nldm::line_kink {{100 180} {180 100}}] [::asxcap::nldm::line_kink {{180 100} {100 180}}]
} -result {40.0 40.0}

test line-kink-three {of three lines, the first two cross below the third, whose crossings with them give the peak, in either order} -body {
    list [::asxcap::nldm::line_kink {{0 10} {10 0} {6 6}}] [::asxcap::nldm::line_kink {{6 6} {10 0} {0 10}}]
} -result {4.0 4.0}

test line-kink-apart {lines that do not cross have no kink} -body {
    ::asxcap::nldm::line_kink {{100 120} {90 110}}
} -result 0.0

test cell-kink-diagonal {states that cross on a cell's diagonal: the bilinear largest stands 10 above them at the centre, in either order} -body {
    list [::asxcap::nldm::cell_kink {{100 120 120 140} {140 120 120 100}}] \
        [::asxcap::nldm::cell_kink {{140 120 120 100} {100 120 120 140}}]
} -result {10.0 10.0}

# States on slews 1, 2 and loads 0, 4 (kit units), their delays in ps given
# by coefficients of the load and the same at both slews, their slews 50 ps.
proc polynomial_tables {states} {
    set tables {}
    foreach coefficients $states {
        set table [dict create]
        foreach point [::asxcap::nldm::probes {1 2} {0 4}] {
            set load [lindex $point 1]
            set value 0.0
            foreach coefficient [lreverse $coefficients] {
                set value [expr {$value * $load + $coefficient}]
            }
            dict set table $point [dict create delay [expr {$value * 1e-12}] slew 50e-12]
        }
        lappend tables $table
    }
    return $tables
}

# A convex and a concave state, each within the bound on its own, whose
# largest reads 203.54 against 193.32 ps at load 3, 1.06 of the bound; the
# midpoint of the largest alone judges 0.98.
test largest-intervals-convex-concave {the kink and each state's miss split the load interval, with the states in either order} -body {
    set states {{155.30 9.4565 0.53181} {209.22 -2.4881 -0.93728}}
    set first [::asxcap::nldm::largest_intervals {1 2} {0 4} [polynomial_tables $states] {delay slew}]
    set second [::asxcap::nldm::largest_intervals {1 2} {0 4} [polynomial_tables [lreverse $states]] {delay slew}]
    lmap result [list $first $second] {list [lindex $result 0] [lindex $result 1] [format %.2f [lindex $result 2]]}
} -result {{{} 0 2.06} {{} 0 2.06}}

# Two lines of slope 2.64 and -2.64 ps a load unit cross at the middle of the
# load interval, a kink of 5.28 ps against the bound of 105.28 ps, 5.264 ps;
# at 2.62 the kink is 5.24 ps against 5.262 ps.
test largest-intervals-past-limit {a kink just past the bound splits the load interval, one just inside does not} -body {
    lmap slope {2.64 2.62} {
        set tables [polynomial_tables [list [list 100 $slope] [list [expr {100 + 4 * $slope}] -$slope]]]
        lassign [::asxcap::nldm::largest_intervals {1 2} {0 4} $tables {delay}] slews loads worst
        list $slews $loads [format %.4f $worst]
    }
} -result {{{} 0 1.0030} {{} {} 0.9958}}

# A state bending by 0.2 l^2 ps misses by 0.8 ps at the midpoint, and with
# the other state it crosses, twice that and the kink of 3.63 ps at slope 1.5
# pass the bound of the least largest value, 5.19 ps; at slope 1.47 they do not.
test largest-intervals-past-limit-both {a state's miss and the kink together just past the bound split, just inside do not} -body {
    lmap slope {1.5 1.47} {
        set tables [polynomial_tables [list [list 100 $slope 0.2] [list [expr {100 + 4 * $slope}] -$slope]]]
        lassign [::asxcap::nldm::largest_intervals {1 2} {0 4} $tables {delay}] slews loads worst
        list $slews $loads [format %.4f $worst]
    }
} -result {{{} 0 1.0080} {{} {} 0.9965}}

# States exactly bilinear on slews 1, 2 and loads 0, 4, corners in ps (low
# slew at low and high load, then high slew), so no state misses on its own.
proc bilinear_tables {states} {
    set tables {}
    foreach corners $states {
        set table [dict create]
        foreach point [::asxcap::nldm::probes {1 2} {0 4}] {
            lassign $point slew load
            set value [::asxcap::nldm::bilinear $corners [expr {$slew - 1}] [expr {$load / 4.0}]]
            dict set table $point [dict create delay [expr {$value * 1e-12}] slew 50e-12]
        }
        lappend tables $table
    }
    return $tables
}

# B is slower at no load and A more sensitive to load and slew, A - B being k
# times -28.05, -1.65, -1.65 and 24.75 ps at the corners. The kink along each
# edge stays near 1.6 ps, far inside the bound, and inside the cell the
# lattice finds 6.31 ps at k = 1.02 and 6.25 ps at k = 1.01.
proc cell_states {k} {
    set slow {125.5 137.5 129.5 141.5}
    set fast [lmap value $slow difference {-28.05 -1.65 -1.65 24.75} {expr {$value + $k * $difference}}]
    return [list $fast $slow]
}

test largest-intervals-cell-past-limit {a kink inside the cell just past the bound splits both intervals, just inside it splits none, in either order} -body {
    lmap k {1.02 1.01} {
        set states [cell_states $k]
        set first [::asxcap::nldm::largest_intervals {1 2} {0 4} [bilinear_tables $states] {delay}]
        set second [::asxcap::nldm::largest_intervals {1 2} {0 4} [bilinear_tables [lreverse $states]] {delay}]
        lmap result [list $first $second] {list [lindex $result 0] [lindex $result 1] [format %.4f [lindex $result 2]]}
    }
} -result {{{0 0 1.0058} {0 0 1.0058}} {{{} {} 0.9959} {{} {} 0.9959}}}

# The lattice takes the cell's kink at eighths of each axis. At k = 1 it finds
# 6.19 ps, so the cell is kept, while at 0.54 of the slew interval and 0.52 of
# the load interval, between the lattice points, the largest read bilinearly
# stands 6.95 ps above the true largest, 1.04 of the bound. A listed miss,
# which tools/between.tcl looks for on the written tables.
test cell-kink-lattice-listed-miss {a kink peak between the lattice points is underestimated and its cell kept although it misses} -body {
    set states [cell_states 1.0]
    set largest [lmap corner {0 1 2 3} {tcl::mathfunc::max {*}[lmap surface $states {lindex $surface $corner}]}]
    set read [::asxcap::nldm::bilinear $largest 0.54 0.52]
    set true [tcl::mathfunc::max {*}[lmap surface $states {::asxcap::nldm::bilinear $surface 0.54 0.52}]]
    lassign [::asxcap::nldm::largest_intervals {1 2} {0 4} [bilinear_tables $states] {delay}] slews loads worst
    list $slews $loads [format %.2f [::asxcap::nldm::cell_kink $states]] [format %.2f [expr {$read - $true}]] \
        [format %.2f [::asxcap::nldm::miss_ratio [expr {$read * 1e-12}] [expr {$true * 1e-12}]]]
} -result {{} {} 6.19 6.95 1.04}

# Two linear states that cross at load 1, at 95.2 ps, where the largest is
# least and the kink peaks: the bound is taken on the least largest value of
# the probes, 96.8 ps, so 4.8 ps judges 0.99, while against 95.2 ps it is
# 1.01. A listed miss.
test largest-bound-at-kink-listed-miss {a kink whose peak lies below every probe value is judged on a bound too large} -body {
    set tables [polynomial_tables {{100 -4.8} {93.6 1.6}}]
    lassign [::asxcap::nldm::largest_intervals {1 2} {0 4} $tables {delay}] slews loads worst
    list $slews $loads [format %.2f $worst] [format %.2f [::asxcap::nldm::miss_ratio 100e-12 95.2e-12]]
} -result {{} {} 0.99 1.01}

test largest-intervals-missing {a state without the centre of the cell fails} -body {
    set tables [polynomial_tables {{100 1} {120 -1}}]
    lset tables 1 [dict remove [lindex $tables 1] {1.5 2}]
    catch {::asxcap::nldm::largest_intervals {1 2} {0 4} $tables {delay}} message options
    lindex [dict get $options -errorcode] 1
} -result 540

test unit-intervals-one-state {a pin of one state has no group of its own to judge, and a linear state splits nothing} -body {
    lassign [crossing_state] state a b
    ::asxcap::nldm::unit_intervals $state cell [list $a] {1 2} {0 4}
} -result {{} {} 0.0}

# pin capacitance over side states

test pin-capacitance-first-larger {the larger capacitance of each edge wins when it comes first} -body {
    ::asxcap::nldm::pin_capacitance {A,rise {2.31 2.17} A,fall {2.44 2.29}} sg13g2_nand2_2 A
} -result {rise_capacitance 2.31 fall_capacitance 2.44 capacitance 2.375}

test pin-capacitance-second-larger {the larger capacitance of each edge wins when it comes second} -body {
    ::asxcap::nldm::pin_capacitance {A,rise {2.17 2.31} A,fall {2.29 2.44}} sg13g2_nand2_2 A
} -result {rise_capacitance 2.31 fall_capacitance 2.44 capacitance 2.375}

test pin-capacitance-mixed {rise and fall take their maxima from different side states} -body {
    ::asxcap::nldm::pin_capacitance {A,rise {2.31 2.17} A,fall {2.29 2.44}} sg13g2_nand2_2 A
} -result {rise_capacitance 2.31 fall_capacitance 2.44 capacitance 2.375}

test pin-capacitance-missing {a pin with no measured capacitance fails} -body {
    ::asxcap::nldm::pin_capacitance {A,rise {2.31} A,fall {2.44}} sg13g2_nand2_2 B
} -returnCodes error -result {nldm: sg13g2_nand2_2 pin B has no arc, so no capacitance was measured}

test pin-capacitance-missing-fall {a pin with a rise but no fall capacitance fails} -body {
    ::asxcap::nldm::pin_capacitance {A,rise {2.31}} sg13g2_nand2_2 A
} -returnCodes error -result {nldm: sg13g2_nand2_2 pin A has no arc, so no capacitance was measured}

test pin-capacitance-garbled {a capacitance that is not a number fails} -body {
    ::asxcap::nldm::pin_capacitance {A,rise {2.31 x} A,fall {2.44}} sg13g2_nand2_2 A
} -returnCodes error -result {expected floating-point number but got "x"}

# ramps, steps and point checks

proc context {lower upper derate} {
    set header [dict create slew_lower_threshold_pct_rise $lower slew_upper_threshold_pct_rise $upper \
        slew_lower_threshold_pct_fall $lower slew_upper_threshold_pct_fall $upper \
        slew_derate_from_library $derate]
    return [dict create header $header time_unit 1e-9 load_unit 1e-12 vdd 1.2]
}

test ramp-kit {a 0.1 ns slew at 20 to 80% and derate 1 is a 0.1667 ns ramp} -body {
    format %.4e [::asxcap::nldm::ramp_seconds [context 20 80 1] 0.1 rise]
} -result 1.6667e-10

test ramp-derated {a 0.1 ns slew at 10 to 90% and derate 0.5 is a 0.0625 ns ramp} -body {
    format %.4e [::asxcap::nldm::ramp_seconds [context 10 90 0.5] 0.1 fall]
} -result 6.2500e-11

test step-limit {the step is slew / 20 below 0.2 ns and 10 ps above} -body {
    list [format %.3e [::asxcap::nldm::step_seconds [context 20 80 1] 0.0186]] \
        [format %.3e [::asxcap::nldm::step_seconds [context 20 80 1] 0.2]] \
        [format %.3e [::asxcap::nldm::step_seconds [context 20 80 1] 2.5]]
} -result {9.300e-13 1.000e-11 1.000e-11}

set arc {output Y pin A state {} sense negative_unate}

test point-values {a rising input of an inverter gives a falling output, charge drawn from the source} -body {
    set point [::asxcap::nldm::point_values [context 20 80 1] $arc rise \
        {delay_0 2e-11 slew_0 3e-11 charge_0 -8.064e-15 settled_0 1e-6 unsettled_0 0} 0]
    list [dict get $point delay] [dict get $point slew] [format %.3e [dict get $point capacitance]]
} -result {2e-11 3e-11 6.720e-15}

test point-derated-slew {the measured slew is divided by the derate} -body {
    dict get [::asxcap::nldm::point_values [context 20 80 0.5] $arc fall \
        {delay_0 2e-11 slew_0 3e-11 charge_0 8e-15 settled_0 1.2 unsettled_0 0} 0] slew
} -result 6e-11

test point-not-settled {a point the deck judged unsettled fails, naming its end} -body {
    ::asxcap::nldm::point_values [context 20 80 1] $arc rise \
        {delay_0 2e-11 slew_0 3e-11 charge_0 -8e-15 settled_0 0.036 unsettled_0 1} 0
} -returnCodes error -match glob -result {*point 0 ends at 0.036 V, not settled at 0.0 V*}

# sg13g2_xor2_1 B rising at ss printed 1.0584 of 1.08 V, on the 2% limit
# after rounding to six digits; the deck had judged the unrounded end settled
test point-settled-on-limit {a point the deck judged settled passes although its printed end rounds onto the limit} -body {
    dict get [::asxcap::nldm::point_values [context 20 80 1] $arc fall \
        {delay_0 2e-11 slew_0 3e-11 charge_0 8e-15 settled_0 1.176 unsettled_0 0} 0] delay
} -result 2e-11

test point-verdict-garbled {a settled verdict other than 0 or 1 fails} -body {
    ::asxcap::nldm::point_values [context 20 80 1] $arc fall \
        {delay_0 2e-11 slew_0 3e-11 charge_0 8e-15 settled_0 1.2 unsettled_0 yes} 0
} -returnCodes error -match glob -result {*settled verdict 'yes', not 0 or 1*}

test point-verdict-missing {a point without the deck's settled verdict fails} -body {
    ::asxcap::nldm::point_values [context 20 80 1] $arc fall \
        {delay_0 2e-11 slew_0 3e-11 charge_0 8e-15 settled_0 1.2} 0
} -returnCodes error -match glob -result {*unsettled_0*}

# A weak cell at its largest load does not settle by the first stop. The
# limit on doublings is set to 0 and to 1 around a point that needs one.
proc doubling_run {name doublings} {
    set kit [::asxcap::nldm::corner tt $::project_build]
    ::asxcap::ngspice::configure [makeDirectory build_$name]
    set plan [::asxcap::nldm::cell_plan $kit sg13g2_xor2_1]
    set function [::asxcap::kit::cell_function [dict get $kit files verilog] [dict get $kit files udp] sg13g2_xor2_1]
    set xor_arc [lindex [::asxcap::nldm::arcs $function] 0]
    set saved $::asxcap::nldm::stop_doublings
    set ::asxcap::nldm::stop_doublings $doublings
    try {
        set results [::asxcap::ngspice::run [list [dict create name $name \
            deck [::asxcap::nldm::deck_text $kit sg13g2_xor2_1 [dict get $plan ports] $xor_arc rise {{0.0186 0.3}}] \
            spiceinit [dict get $kit spiceinit] expected [::asxcap::nldm::expected 1] \
            check [list ::asxcap::nldm::check_points $kit $xor_arc rise 1]]]]
    } finally {
        set ::asxcap::nldm::stop_doublings $saved
    }
    set values [dict get $results $name]
    return [list [dict get $values doublings_0] [format %.3f [dict get $values settled_0]] \
        [format %.1f [expr {[dict get $values delay_0] * 1e12}]]]
}

test settle-no-doubling {xor2_1 A rising at 0.0186 ns and 0.3 pF, short of its rail at the first stop, fails with no doubling} -body {
    doubling_run no_doubling 0
} -returnCodes error -match glob -result {*A rise point 0 ends at 1.02* V, not settled at 1.2 V*}

test settle-one-doubling {the same point settles after one doubling, with the delay of the shorter run} -body {
    doubling_run one_doubling 1
} -result {1.0 1.193 1786.0}

# The models give ngspice no truncation error, so the step stays at its limit
# through the output edge. sg13g2_mux2_1 S falling with A0 high and A1 low at
# ff, 0.174 ns and 1 fF: the extracted cell's slew is 14.9 ps at a 0.2 ps
# step, under two 10 ps steps.
proc mux_s_run {name step_limit points} {
    set kit [::asxcap::nldm::corner ff $::project_build]
    ::asxcap::ngspice::configure [makeDirectory build_$name]
    set plan [::asxcap::nldm::cell_plan $kit sg13g2_mux2_1]
    set function [::asxcap::kit::cell_function [dict get $kit files verilog] [dict get $kit files udp] sg13g2_mux2_1]
    foreach candidate [::asxcap::nldm::arcs $function] {
        if {[dict get $candidate pin] eq "S" && [dict get $candidate state] eq {A0 1 A1 0}} {
            set mux_arc $candidate
        }
    }
    set saved $::asxcap::nldm::step_limit
    set ::asxcap::nldm::step_limit $step_limit
    try {
        set results [::asxcap::ngspice::run [list [dict create name $name \
            deck [::asxcap::nldm::deck_text $kit sg13g2_mux2_1 [dict get $plan ports] $mux_arc fall $points] \
            spiceinit [dict get $kit spiceinit] expected [::asxcap::nldm::expected [llength $points]]]]]
    } finally {
        set ::asxcap::nldm::step_limit $saved
    }
    set values [dict get $results $name]
    set found {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        lappend found [list [dict get $values slew_$index] [expr {int([dict get $values refined_$index])}]]
    }
    return $found
}

test refined-step {a fast output edge is run again at a finer step and matches a run at a 0.2 ps step; a slow one is not} -body {
    set points {{0.174 0.001} {0.174 0.3}}
    lassign [mux_s_run refined_coarse 10e-12 $points] fast slow
    lassign [mux_s_run refined_fine 0.2e-12 $points] fast_reference slow_reference
    list [lindex $fast 1] [lindex $slow 1] \
        [expr {abs([lindex $fast 0] / [lindex $fast_reference 0] - 1) < 0.01}] \
        [expr {abs([lindex $slow 0] / [lindex $slow_reference 0] - 1) < 0.01}] \
        [expr {[lindex $fast 0] < 15.9e-12 && [lindex $fast 0] > 13.9e-12}]
} -result {1 0 1 1 1}

test refined-step-limit {the same edge, about 15.1 ps, spans just over five 3.0 ps steps and is kept, and just under five 3.05 ps steps and is run again} -body {
    list [lindex [mux_s_run refined_kept 3.0e-12 {{0.174 0.001}}] 0 1] \
        [lindex [mux_s_run refined_again 3.05e-12 {{0.174 0.001}}] 0 1]
} -result {0 1}

# ngspice ends some runs with "timestep too small" at a sliver of 1e-24 s
# before a breakpoint. Of 57 step limits from 0.2 to 3 ps at this point, 2.6 ps
# did (850 ps). The run is complete, and the harness takes it. A deck whose
# every run ends so makes ngspice exit with 1, so the point has a second one.
test end-of-run-sliver {850 ps at 2.6 ps steps ends on a sliver, is taken, and agrees with 2.55 ps steps within 1%} -setup {
    # a log is deleted once its values are cached, so it is taken as the queue judges it
    set ::judged {}
    set catcher [list apply {{command operation} {lappend ::judged [lindex $command 1]}}]
    trace add execution ::asxcap::ngspice::log_errors enter $catcher
} -body {
    set sliver [lindex [mux_s_run end_sliver 2.6e-12 {{0.174 0.001} {0.174 0.3}}] 0 0]
    set logs $::judged
    set beside [lindex [mux_s_run end_beside 2.55e-12 {{0.174 0.001} {0.174 0.3}}] 0 0]
    list [llength $logs] [regexp {Timestep too small; time = 8.5e-10} [lindex $logs 0]] \
        [expr {abs($sliver / $beside - 1) < 0.01}]
} -cleanup {
    trace remove execution ::asxcap::ngspice::log_errors enter $catcher
} -result {1 1 1}

test point-wrong-charge {charge of the wrong sign for the edge fails} -body {
    ::asxcap::nldm::point_values [context 20 80 1] $arc rise \
        {delay_0 2e-11 slew_0 3e-11 charge_0 8e-15 settled_0 0 unsettled_0 0} 0
} -returnCodes error -match glob -result {*draws no charge*}

# grid refinement rule

# An interval is split when twice its midpoint's miss passes the bound of the
# least of its three values: between ends of 100 and 200 ps that bound is 5 ps,
# so the midpoint may lie 2.5 ps off the line, in either direction of the values.

test refine-just-past-5pct {a midpoint 2.6 ps off the line between 100 and 200 ps is split} -body {
    ::asxcap::nldm::misses 0 100e-12 1 200e-12 0.5 147.4e-12
} -result 1

test refine-just-inside-5pct {a midpoint 2.4 ps off the line between 100 and 200 ps is kept} -body {
    ::asxcap::nldm::misses 0 100e-12 1 200e-12 0.5 147.6e-12
} -result 0

test refine-just-past-5pct-falling {the same miss between 200 and 100 ps is split} -body {
    ::asxcap::nldm::misses 0 200e-12 1 100e-12 0.5 147.4e-12
} -result 1

test refine-just-inside-5pct-falling {the same kept miss between 200 and 100 ps is kept} -body {
    ::asxcap::nldm::misses 0 200e-12 1 100e-12 0.5 147.6e-12
} -result 0

test refine-least-at-midpoint {a midpoint below both ends of 100 ps sets the bound: 97.7 ps is kept, 97.5 ps split} -body {
    list [::asxcap::nldm::misses 0 100e-12 1 100e-12 0.5 97.7e-12] [::asxcap::nldm::misses 0 100e-12 1 100e-12 0.5 97.5e-12]
} -result {0 1}

test refine-just-past-2ps {a small delay 1.1 ps off the line between 10 and 20 ps is split, 2 ps being larger than 5%} -body {
    ::asxcap::nldm::misses 0 10e-12 1 20e-12 0.5 13.9e-12
} -result 1

test refine-just-inside-2ps {a small delay 0.9 ps off the line between 10 and 20 ps is kept} -body {
    ::asxcap::nldm::misses 0 10e-12 1 20e-12 0.5 14.1e-12
} -result 0

test refine-probe-garbled {a probe value that is not a number fails} -body {
    ::asxcap::nldm::misses 0 10e-12 1 20e-12 0.5 x
} -returnCodes error -result {expected number but got "x"}

test refined-axis {a split interval gains its midpoint} -body {
    ::asxcap::nldm::refined_axis {0.001 0.0468 0.078 0.6} {0 2}
} -result {0.001 0.0239 0.0468 0.078 0.339 0.6}

proc synthetic {slews loads formula} {
    set values [dict create]
    foreach point [::asxcap::nldm::probes $slews $loads] {
        lassign $point s l
        dict set values $point [dict create delay [expr $formula] slew 1e-10]
    }
    return $values
}

test split-bent-load {a table curved along the load axis splits only that axis, where it bends} -body {
    set values [synthetic {1 2} {0 1 2} {1e-10 * ($s + ($l > 1 ? ($l - 1) * ($l - 1) * 4 : 0))}]
    lrange [::asxcap::nldm::intervals_to_split {1 2} {0 1 2} $values {delay slew}] 0 1
} -result {{} 1}

# A load axis that bends like a square root near its first point, as a cell's
# transition does at its smallest loads: 70 ps + 10 ps l + 20.53 ps sqrt(l).
# Its midpoint lies 0.95 of the bound there off the line, but a quarter of the
# way in it lies 1.24 of the bound off, so the interval must be split.
test split-quarter-miss {an interval whose midpoint is just inside the bound there but whose quarter point misses is split} -body {
    set formula {1e-12 * (70 + 10 * $l + 20.53 * sqrt($l))}
    set values [synthetic {1 2} {0 1} $formula]
    set l 0.25
    set quarter [expr $formula]
    set l 0.5
    set middle [expr $formula]
    list [format %.2f [::asxcap::nldm::miss_ratio [::asxcap::nldm::line 0 70e-12 1 100.53e-12 0.5] $middle]] \
        [format %.2f [::asxcap::nldm::miss_ratio [::asxcap::nldm::line 0 70e-12 1 100.53e-12 0.25] $quarter]] \
        [lrange [::asxcap::nldm::intervals_to_split {1 2} {0 1} $values {delay}] 0 1]
} -result {0.95 1.24 {{} 0}}

# A bump at the cell centre alone, zero on the cell's edges: the corners are
# 100 to 140 ps, so a centre 2.6 ps off their average splits both intervals
# and 2.4 ps off splits none.
test split-centre-just-past {a cell centre 2.6 ps off the corners' average splits both intervals} -body {
    set values [synthetic {1 2} {0 1} {1e-12 * (100 + 20 * $s * $l + 2.6 * sin(3.141592653589793 * ($s - 1)) * sin(3.141592653589793 * $l))}]
    lrange [::asxcap::nldm::intervals_to_split {1 2} {0 1} $values {delay}] 0 1
} -result {0 0}

test split-centre-just-inside {a cell centre 2.4 ps off the corners' average splits nothing} -body {
    set values [synthetic {1 2} {0 1} {1e-12 * (100 + 20 * $s * $l + 2.4 * sin(3.141592653589793 * ($s - 1)) * sin(3.141592653589793 * $l))}]
    lrange [::asxcap::nldm::intervals_to_split {1 2} {0 1} $values {delay}] 0 1
} -result {{} {}}

# Through the product's path: a load interval from 100 to 200 ps whose midpoint
# lies E off the line, and the same at the cell centre, flat in slew. Twice
# 2.6 ps over 5 ps splits the load interval, and the centre then splits no
# slew interval; twice 2.4 ps does not. The worst probe is that ratio.
proc bump {delay_offset slew_offset} {
    set values [dict create]
    foreach point [::asxcap::nldm::probes {1 2} {0 1}] {
        lassign $point s l
        set bend [expr {$l == 0.5 ? 1.0 : 0.0}]
        dict set values $point [dict create delay [expr {1e-12 * (100 + 100 * $l + $delay_offset * $bend)}] \
            slew [expr {1e-12 * (100 + 100 * $l + $slew_offset * $bend)}]]
    }
    return $values
}

test split-axis-just-past {a load midpoint 2.6 ps off the line between 100 and 200 ps splits that interval alone} -body {
    lassign [::asxcap::nldm::intervals_to_split {1 2} {0 1} [bump 2.6 0] {delay slew}] slews loads worst
    list $slews $loads [format %.2f $worst]
} -result {{} 0 1.04}

test split-axis-just-inside {a load midpoint 2.4 ps off the line splits nothing} -body {
    lassign [::asxcap::nldm::intervals_to_split {1 2} {0 1} [bump 2.4 0] {delay slew}] slews loads worst
    list $slews $loads [format %.2f $worst]
} -result {{} {} 0.96}

test split-worst-delay-first {the worst probe is the larger of delay's and slew's when delay's comes first} -body {
    format %.2f [lindex [::asxcap::nldm::intervals_to_split {1 2} {0 1} [bump 2.4 1.0] {delay slew}] 2]
} -result 0.96

test split-worst-slew-second {the worst probe is the larger of delay's and slew's when slew's comes second} -body {
    format %.2f [lindex [::asxcap::nldm::intervals_to_split {1 2} {0 1} [bump 1.0 2.4] {delay slew}] 2]
} -result 0.96

# A curve with an inflection at the midpoint, 100 + 40 l + 150 (l - 0.5)^3 ps:
# its midpoint lies on the line, so nothing splits, yet a quarter of the way in
# it lies 1.31 of the bound off. The rule holds only where the value bends one
# way across an interval; a listed miss, which tools/between.tcl looks for on
# the written tables.
test split-inflection-listed-miss {an interval with an inflection at its midpoint is kept although its quarter point misses} -body {
    set formula {1e-12 * (100 + 40 * $l + 150 * pow($l - 0.5, 3))}
    set values [synthetic {1 2} {0 1} $formula]
    set l 0.25
    set quarter [expr $formula]
    set ends [list [expr {1e-12 * (100 - 18.75)}] [expr {1e-12 * (140 + 18.75)}]]
    list [lrange [::asxcap::nldm::intervals_to_split {1 2} {0 1} $values {delay}] 0 1] \
        [format %.2f [::asxcap::nldm::miss_ratio [::asxcap::nldm::line 0 [lindex $ends 0] 1 [lindex $ends 1] 0.25] $quarter]]
} -result {{{} {}} 1.31}

test split-straight {a bilinear table splits nothing} -body {
    set values [synthetic {1 2 3} {0 1 2} {1e-10 * (1 + $s + 2 * $l + 0.5 * $s * $l)}]
    lrange [::asxcap::nldm::intervals_to_split {1 2 3} {0 1 2} $values {delay slew}] 0 1
} -result {{} {}}

test split-missing-point {a probe point that was never measured fails} -body {
    set values [synthetic {1 2} {0 1} {1e-10}]
    dict unset values {1.5 0.5}
    ::asxcap::nldm::intervals_to_split {1 2} {0 1} $values {delay}
} -returnCodes error -result {nldm: no delay measured at slew 1.5, load 0.5}

cleanupTests
