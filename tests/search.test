package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
# the project's build folder, relative to the root unless ASXCAP_BUILD is absolute
set project_build [file join $top [expr {[info exists ::env(ASXCAP_BUILD)] ? $::env(ASXCAP_BUILD) : "build"}]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

# The offset search of decks/xtalk.sp run on a synthetic circuit, so that the
# score at every offset is known. The deck is the product's own; only its
# circuit is replaced by behavioural sources:
# - the victim's far end is an 80 ps ramp that starts 100 ps after its input
#   edge, later by shift(offset) when a same-direction aggressor switches;
# - a held victim shows a 100 mV trapezoid, flat for 30 ps and 50 ps wide at
#   half its height, so that its peak and width are read exactly;
# - the aggressor's far end crosses 60 ps after its input edge starts;
# - the receiver is the victim's far end inverted.
# The quiet crossing is then 140 ps, the glitch width 50 ps, the quiet slew
# 48 ps, and the window runs from -100 ps to 130 ps, so the 7 coarse offsets
# fall every 38.33 ps and the aggressor starts 80 ps plus the offset after the
# victim's input edge.

set context [::asxcap::nldm::corner tt $project_build]
set solver [file join $project_build solver]
set inverter [dict create cell sg13g2_inv_2 arc {output Y pin A state {} sense negative_unate} \
    edge rise slew 0.0966]
set coarse_offsets_ps {-100 -61.667 -23.333 15 53.333 91.667 130}

# shifts are given at the coarse offsets, or as offset and shift pairs in ps
proc synthetic_deck {shifts_ps} {
    set deck [::asxcap::xtalk::case_deck $::context [::asxcap::xtalk::build_line $::context Metal2 $::solver 8] \
        [dict merge $::inverter {length_um 50 load_f 1e-15 ideal 0 mode full}]]
    if {[llength $shifts_ps] == [llength $::coarse_offsets_ps]} {
        set pairs [concat {*}[lmap offset $::coarse_offsets_ps shift $shifts_ps {list $offset $shift}]]
    } else {
        set pairs $shifts_ps
    }
    set table [join [lmap value $pairs {format %.6ge-12 $value}] ,]
    set circuit [string map [list @TABLE@ $table] {* synthetic victim, aggressor and receiver
.param held={vfrom == vto ? 1 : 0} same={ato < afrom ? 1 : 0} bump={(ato - afrom) / vdd}
vin A 0 pwl(0 {vfrom} {tvictim} {vfrom} {tvictim+tramp} {vto})
bvictim vfar 0 v = {vdd} - ({vfrom} + ({vto} - {vfrom}) * min(max((time - {tvictim} - 100e-12
+ - {same} * pwl({tagg} - {tvictim} - 80e-12, @TABLE@)) / 80e-12, 0), 1))
+ + {held * bump} * 0.1 * min(max((35e-12 - abs(time - {tagg} - 100e-12)) / 20e-12, 0), 1)
baggressor afar 0 v = {afrom} + ({ato} - {afrom}) * min(max((time - {tagg} - 50e-12) / 20e-12, 0), 1)
breceiver rout 0 v = {vdd} - v(vfar)

}]
    if {![regsub {\* victim cell, its switching input.*?(?=\.control)} $deck $circuit deck]} {
        error "the deck's circuit was not found"
    }
    return $deck
}

proc run_search {name shifts_ps} {
    ::asxcap::ngspice::configure [makeDirectory build_$name]
    set results [::asxcap::ngspice::run [list [dict create name $name deck [synthetic_deck $shifts_ps] \
        spiceinit [dict get $::context spiceinit] expected [::asxcap::xtalk::expected full]]]]
    set values [dict get $results $name]
    return [list [expr {int([dict get $values runs_0])}] \
        [format %.2f [expr {([dict get $values helped_delay] - [dict get $values quiet_delay]) * 1e12}]] \
        [format %.2f [expr {[dict get $values helped_offset] * 1e12}]]]
}

# the synthetic circuit itself, before the search is judged on it
test synthetic-quiet {the synthetic victim's quiet crossing, slew and glitch width are as designed} -body {
    ::asxcap::ngspice::configure [makeDirectory build_quiet]
    set values [dict get [::asxcap::ngspice::run [list [dict create name quiet deck [synthetic_deck {0 0 0 0 0 0 0}] \
        spiceinit [dict get $context spiceinit] expected [::asxcap::xtalk::expected full]]]] quiet]
    set ramp [::asxcap::nldm::ramp_seconds $context 0.0966 rise]
    list [format %.2f [expr {([dict get $values quiet_delay] + $ramp / 2) * 1e12}]] \
        [format %.2f [expr {[dict get $values quiet_slew] * 1e12}]] \
        [format %.2f [expr {[dict get $values glitch_low_width] * 1e12}]] \
        [format %.2f [expr {[dict get $values glitch_high_width] * 1e12}]] \
        [format %.3f [dict get $values glitch_low_peak]] [format %.3f [dict get $values glitch_high_peak]]
} -result {140.00 48.00 50.00 50.00 0.100 0.100}

# The scan ends once two coarse runs in a row are within 0.1 ps of each other
# and both lie more than 2 ps below the best. The least helped delay is the
# best score here, so a shift of -30 ps is a best 30 ps above the flat level.
test flat-just-inside {a tail 0.09 ps a step ends the scan after its second flat run, 15 runs} -body {
    run_search flat_inside {-10 -30 -10 0 0.09 0.18 0.27}
} -result {15 -30.00 -61.67}

test flat-just-past {a tail 0.11 ps a step is not flat, and all 17 runs are made} -body {
    run_search flat_past {-10 -30 -10 0 0.11 0.22 0.33}
} -result {17 -30.00 -61.67}

test drop-just-past {a flat tail 2.1 ps below the best ends the scan} -body {
    run_search drop_past {-1 -2.1 -1 0 0 0 0}
} -result {15 -2.10 -61.67}

test drop-just-inside {a flat tail 1.9 ps below the best does not end the scan} -body {
    run_search drop_inside {-1 -1.9 -1 0 0 0 0}
} -result {17 -1.90 -61.67}

test flat-before-best {a flat pair before the aligned crossing does not end the scan, so a later best is found} -body {
    run_search second_peak {-10 0 0 -30 0 0 0}
} -result {16 -30.00 15.00}

# a flat run of scores at the start, equal to the best so far, never ends the
# scan, so a later best is still found; and the search finds a best between
# coarse offsets, in either order of the flat part and the best
test flat-then-best {a flat start is the best so far and does not end the scan} -body {
    run_search flat_first {0 0 0 -5 -20 -5 0}
} -result {17 -20.00 53.33}

test best-between-offsets {the golden-section steps find a best that lies between coarse offsets} -body {
    # the shift is least, -30 ps, at 0 ps, between the coarse offsets -23.33 and 15 ps
    lassign [run_search between {-100 0 -30 -10 0 -30 30 -10 130 0}] runs delta offset
    list $runs [expr {$delta < -29.0}] [expr {abs($offset) < 5}]
} -result {17 1 1}

cleanupTests
