package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
# the project's build folder, relative to the root unless ASXCAP_BUILD is absolute
set project_build [file join $top [expr {[info exists ::env(ASXCAP_BUILD)] ? $::env(ASXCAP_BUILD) : "build"}]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

proc run_values {args} {
    return [dict merge {quiet_delay 100e-12 helped_delay 80e-12 hurt_delay 120e-12 glitch_low_peak 0.2
        glitch_high_peak 0.3} $args]
}

# step study

test step-delay-limit {a delay moved 0.51 ps by halving the step fails, 0.49 ps passes} -body {
    list [lmap row [::asxcap::xtalk::step_changes [run_values] [run_values hurt_delay 120.51e-12]] {lindex $row 0}] \
        [::asxcap::xtalk::step_changes [run_values] [run_values hurt_delay 119.51e-12 quiet_delay 100.49e-12]]
} -result {hurt_delay {}}

test step-peak-limit {a glitch peak moved 3.1 mV fails, 2.9 mV passes, in either direction} -body {
    list [lmap row [::asxcap::xtalk::step_changes [run_values] [run_values glitch_low_peak 0.1969]] {lindex $row 0}] \
        [::asxcap::xtalk::step_changes [run_values glitch_high_peak 0.3029] [run_values]]
} -result {glitch_low_peak {}}

test step-garbled {a measurement that is not a number fails the study} -body {
    ::asxcap::xtalk::step_changes [run_values] [run_values helped_delay nan]
} -returnCodes error -result {xtalk: the step study has no number for helped_delay}

test step-missing {a measurement missing from a run fails the study} -body {
    set values [run_values]
    dict unset values glitch_high_peak
    ::asxcap::xtalk::step_changes [run_values] $values
} -returnCodes error -result {xtalk: the step study has no number for glitch_high_peak}

test step-candidates {the candidates run from the largest down and hold 10 ps, slew/10 and slew/20} -body {
    ::asxcap::xtalk::step_candidates {time_unit 1e-9} 0.0966
} -result {1e-11 9.66e-12 4.83e-12}

test step-file-garbled {a garbled committed step fails} -body {
    ::asxcap::xtalk::read_step [makeFile "slew 0.0966\nstep_seconds ten\n" step_garbled.txt]
} -returnCodes error -match glob -result {*:2: garbled line 'step_seconds ten'}

test step-file-incomplete {a committed step without its slew fails} -body {
    ::asxcap::xtalk::read_step [makeFile "step_seconds 1e-11\n" step_short.txt]
} -returnCodes error -match glob -result {*: no slew}

test step-other-slew {a case at a slew that the study did not cover is refused} -body {
    ::asxcap::xtalk::committed_step 0.174
} -returnCodes error -match glob -result {*not 0.174*}

test step-committed {the committed step is one of the candidates at the nominal slew} -body {
    set step [::asxcap::xtalk::committed_step 0.0966]
    expr {$step in [::asxcap::xtalk::step_candidates {time_unit 1e-9} 0.0966]}
} -result 1

# stop rule

test driver-fit-hand {resistance and intrinsic delay from two loads, against a hand calculation} -body {
    # 50 ps at 10 fF and 119.3 ps at 110 fF: slope 693 ohm, so 1000 ohm and 43.07 ps
    set fit [::asxcap::xtalk::driver_fit 10e-15 50e-12 110e-15 119.3147e-12]
    list [format %.1f [dict get $fit resistance]] [format %.2f [expr {[dict get $fit intrinsic] * 1e12}]]
} -result {1000.0 43.07}

test driver-fit-falling {a delay that falls as the load grows fails} -body {
    ::asxcap::xtalk::driver_fit 10e-15 50e-12 110e-15 49e-12
} -returnCodes error -match glob -result {*falls*}

test driver-fit-order {loads given in the wrong order fail} -body {
    ::asxcap::xtalk::driver_fit 110e-15 50e-12 10e-15 40e-12
} -returnCodes error -match glob -result {*two increasing loads*}

test driver-fit-garbled {a garbled delay fails} -body {
    ::asxcap::xtalk::driver_fit 10e-15 {} 110e-15 40e-12
} -returnCodes error -match glob -result {*not a number}

proc settle_with {victim_resistance aggressor_resistance} {
    set context {name unit}
    set arc {output Y pin A state {} sense negative_unate}
    set ::asxcap::xtalk::drivers [dict create \
        [list unit sg13g2_inv_2 A {} rise] [dict create resistance $victim_resistance intrinsic 40e-12 capacitance 5e-15] \
        [list unit sg13g2_inv_2 A {} fall] [dict create resistance 500 intrinsic 30e-12 capacitance 6e-15] \
        [list unit sg13g2_buf_8 A {} rise] [dict create resistance $aggressor_resistance intrinsic 80e-12 capacitance 9e-15] \
        [list unit sg13g2_buf_8 A {} fall] [dict create resistance 400 intrinsic 90e-12 capacitance 9e-15]]
    set line {r1_ohm_per_m 1e6 capacitance {cg1 40e-12 cm 100e-12}}
    set case [dict create cell sg13g2_inv_2 arc $arc edge rise slew 0.0966 length_um 1000 load_f 10e-15]
    ::asxcap::xtalk::first_runs_settle $context $line $case
}

test stop-hand {the first runs' settle time against a hand calculation} -body {
    # victim (2000 + 1000)(240 + 10 + 6 fF) = 768 ps; aggressor (500 + 1000)(240 + 10 fF) = 375 ps
    format %.1f [expr {[settle_with 2000 500] * 1e12}]
} -result 3930.0

test stop-slower-aggressor {the slower of victim and aggressor sets the settle time, in either order} -body {
    # aggressor (6000 + 1000)(250 fF) = 1750 ps
    list [format %.1f [expr {[settle_with 2000 6000] * 1e12}]] [format %.1f [expr {[settle_with 7000 500] * 1e12}]]
} -result {8840.0 10330.0}

test unsettled-search {a searched run that ends 0.025 V from its rail fails, 0.023 V passes} -body {
    set victim {cell sg13g2_inv_2 arc {output Y pin A state {} sense negative_unate} edge rise}
    list [catch {::asxcap::xtalk::check_settled $victim 1.2 {quiet_settled 0 search_unsettled 0.025}} message] $message \
        [::asxcap::xtalk::check_settled $victim 1.2 {quiet_settled 0 search_unsettled 0.023}]
} -result {1 {xtalk: a searched run ends 0.025 V from its rail, not settled} {}}

test unsettled-glitch {a held victim that ends 0.025 V off its rail fails, on either rail} -body {
    set victim {cell sg13g2_inv_2 arc {output Y pin A state {} sense negative_unate} edge rise}
    list [catch {::asxcap::xtalk::check_settled $victim 1.2 {quiet_settled 0 glitch_high_settled 1.175}}] \
        [catch {::asxcap::xtalk::check_settled $victim 1.2 {quiet_settled 0 glitch_low_settled 0.025}}] \
        [catch {::asxcap::xtalk::check_settled $victim 1.2 {quiet_settled 0 glitch_low_settled 0.023 glitch_high_settled 1.177}}]
} -result {1 1 0}

test search-cut-early {a deck whose searched runs stop before the victim settles fails and caches nothing} -body {
    set ::asxcap::xtalk::drivers [dict create]
    set context [::asxcap::nldm::corner tt $::project_build]
    set build [makeDirectory build_cut]
    ::asxcap::ngspice::configure $build
    set line [::asxcap::xtalk::build_line $context Metal2 [file join $::project_build solver] 8]
    set victim [dict create cell sg13g2_inv_2 arc {output Y pin A state {} sense negative_unate} edge rise slew 0.0966]
    set deck [::asxcap::xtalk::case_deck $context $line [dict merge $victim {length_um 200 load_f 50e-15 ideal 0 mode full}]]
    set cut [string map {"let stop = stop + ramp + quiet_delay + 4 * quiet_slew + 2 * width"
        "let stop = stop + ramp + quiet_delay + 0.5 * quiet_slew"} $deck]
    set before [llength [glob -nocomplain -directory [file join $build cache] *]]
    set code [catch {::asxcap::ngspice::run [list [dict create name cut deck $cut \
        spiceinit [dict get $context spiceinit] expected [::asxcap::xtalk::expected full] \
        check [list ::asxcap::xtalk::check_settled $victim [dict get $context vdd]]]]} message]
    puts "cut deck: [lindex [split $message \n] 0]"
    list [expr {$cut ne $deck}] $code [regexp {searched run ends .* not settled|cut\.sp failed} $message] \
        [expr {[llength [glob -nocomplain -directory [file join $build cache] *]] - $before}]
} -result {1 1 1 0}

cleanupTests
