package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
# the project's build folder, relative to the root unless ASXCAP_BUILD is absolute
set project_build [file join $top [expr {[info exists ::env(ASXCAP_BUILD)] ? $::env(ASXCAP_BUILD) : "build"}]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

# Direct NLDM runs at points between the grid points that the refinement
# simulated, against the tt Liberty that this build wrote, read bilinearly as
# OpenSTA reads it. The decks are the characterisation's own: the extracted
# cells, an ideal ramp, side inputs tied to the group's state, a lumped load.

set context [::asxcap::nldm::corner tt $project_build]
set library_path [file join $project_build lib tt asxcap_tt.lib]
::asxcap::ngspice::configure [makeDirectory deck_build]
set library [::asxcap::compare::library $library_path slew]

proc number {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lindex [dict get $options -errorcode] 1]
    }
    return "no error"
}

proc group {cell label} {
    foreach group [::asxcap::between::groups $::context $::library $cell] {
        if {[::asxcap::between::label $group] eq $label} {
            return $group
        }
    }
    error "no group $label"
}

# The rows of one quantity over the bound, each as slew (ns), load (pF),
# Liberty (ps), direct (ps), error (%) and error over the bound.
proc misses {cell label quantity points} {
    set group [group $cell $label]
    set name [string map {" " _ & _ ! n} $label]
    lassign [lindex [dict get $group runs] 0] arc edge
    set deck [::asxcap::nldm::deck_text $::context $cell [::asxcap::kit::ports $::context $cell] $arc $edge $points]
    set values [dict get [::asxcap::ngspice::run [list [dict create name $name deck $deck \
        spiceinit [dict get $::context spiceinit] expected [::asxcap::nldm::expected [llength $points]]]]] $name]
    set found {}
    foreach row [::asxcap::between::rows $::context $group $points [list $values]] {
        lassign $row slew load kind written direct ratio
        if {$kind eq $quantity && $ratio > 1} {
            lappend found [list $slew $load [format %.2f [expr {$written * 1e12}]] \
                [format %.2f [expr {$direct * 1e12}]] [format %+.2f [expr {100.0 * ($written - $direct) / $direct}]] \
                [format %.2f $ratio]]
        }
    }
    return $found
}

# Points in the last slew interval and the first load interval of the grids
# that a refinement made when it split an interval only on a midpoint or cell
# centre missing the whole bound there, where the curves bend and the 5%
# bound is at its smallest. Each point missed on that Liberty.
test between-mux2-s-fall-transition {sg13g2_mux2_1 S to X, when !A0&A1, falling: fall_transition at 6 fF within the bound in the last slew interval and on its grid slew} -body {
    misses sg13g2_mux2_1 {sg13g2_mux2_1 S fall to X when !A0&A1} slew {{2.05 0.006} {1.80 0.006} {2.5074 0.006}}
} -result {}

test between-nand2-b-cell-rise {sg13g2_nand2_2 B to Y with A high, rising: cell_rise at 1.80 ns and 5.5 fF within the bound} -body {
    misses sg13g2_nand2_2 {sg13g2_nand2_2 B fall to Y} delay {{1.80 0.0055}}
} -result {}

# The group without when holds, at each entry, the largest delay and the
# largest slew over the pin's side states (NLDM characterisation, Arcs and
# side states). The reference here runs every side state of sg13g2_xor2_1 A
# whose output rises, at the last slew and loads inside one grid interval, and
# takes the largest delay and slew of those runs.
proc largest_misses {cell pin output out_edge points} {
    set plan [::asxcap::nldm::cell_plan $::context $cell]
    set ports [::asxcap::kit::ports $::context $cell]
    set runs {}
    foreach arc [dict get $plan units [list $output $pin]] {
        foreach edge {rise fall} {
            if {[::asxcap::nldm::output_edge [dict get $arc sense] $edge] ne $out_edge} {
                continue
            }
            set name [string map {" " _} "largest $cell $pin [dict get $arc state] $edge"]
            set deck [::asxcap::nldm::deck_text $::context $cell $ports $arc $edge $points]
            set values [dict get [::asxcap::ngspice::run [list [dict create name $name deck $deck \
                spiceinit [dict get $::context spiceinit] expected [::asxcap::nldm::expected [llength $points]]]]] $name]
            set index 0
            foreach point $points {
                dict lappend runs $point [::asxcap::nldm::point_values $::context $arc $edge $values $index]
                incr index
            }
        }
    }
    set tables [dict get $::library cells [string tolower $cell] arcs \
        [string tolower [list $output $pin combinational {}]] tables]
    set found {}
    foreach point $points {
        lassign $point slew load
        foreach {quantity table} [list delay cell_$out_edge slew ${out_edge}_transition] {
            set direct [tcl::mathfunc::max {*}[lmap run [dict get $runs $point] {dict get $run $quantity}]]
            set written [::asxcap::compare::interpolate [dict get $tables $table] \
                [expr {$slew * [dict get $::context time_unit]}] [expr {$load * [dict get $::context load_unit]}]]
            set ratio [::asxcap::nldm::miss_ratio $written $direct]
            if {$ratio > 1} {
                lappend found [list $slew $load $quantity [format %.2f [expr {$written * 1e12}]] \
                    [format %.2f [expr {$direct * 1e12}]] [format %.2f $ratio]]
            }
        }
    }
    return $found
}

test default-group-xor2-a-rise {sg13g2_xor2_1 A to X rising, group without when: cell_rise and rise_transition at 2.5074 ns and 12.5, 15 and 17.5 fF within the bound of the largest delay and slew over B low and B high} -body {
    largest_misses sg13g2_xor2_1 A X rise {{2.5074 0.0125} {2.5074 0.015} {2.5074 0.0175}}
} -result {}

# the points between the grid points

test lattice-small {a 2 x 3 grid: quarter slews at every load and load quarter, grid slews at load quarters} -body {
    ::asxcap::between::lattice {1 2} {0 4 8}
} -result {{1.25 0} {1.25 4} {1.25 8} {1.25 1} {1.25 3} {1.25 5} {1.25 7} {1.75 0} {1.75 4} {1.75 8} {1.75 1} {1.75 3} {1.75 5} {1.75 7} {1 1} {1 3} {1 5} {1 7} {2 1} {2 3} {2 5} {2 7}}

test lattice-no-interval {a grid of one slew has no interval and fails} -body {
    number {::asxcap::between::lattice {1} {0 4}}
} -result 1200

# the worst row

test worst-first {the greatest ratio wins when it comes first} -body {
    ::asxcap::between::worst {{1 1 delay 0 0 0.9} {2 2 slew 0 0 0.4}}
} -result {1 1 delay 0 0 0.9}

test worst-second {the greatest ratio wins when it comes second} -body {
    ::asxcap::between::worst {{2 2 slew 0 0 0.4} {1 1 delay 0 0 0.9}}
} -result {1 1 delay 0 0 0.9}

test worst-empty {no rows fail} -body {
    number {::asxcap::between::worst {}}
} -result 1205

# the groups and the reading fail on what the Liberty does not hold

test groups-mux2-s {mux2_1 S has a group for each state and edge, by when} -body {
    lmap group [::asxcap::between::groups $context $library sg13g2_mux2_1] {
        expr {[dict get $group pin] eq "S" ? [::asxcap::between::label $group] : [continue]}
    }
} -result {{sg13g2_mux2_1 S rise to X when !A0&A1} {sg13g2_mux2_1 S fall to X when !A0&A1} {sg13g2_mux2_1 S rise to X when A0&!A1} {sg13g2_mux2_1 S fall to X when A0&!A1} {sg13g2_mux2_1 S to X rise, without when} {sg13g2_mux2_1 S to X fall, without when}}

test groups-xor2-a-without-when {the group without when of xor2_1 A rising reads A rising with B low and A falling with B high} -body {
    set group [group sg13g2_xor2_1 {sg13g2_xor2_1 A to X rise, without when}]
    lmap run [dict get $group runs] {list [dict get [lindex $run 0] state] [lindex $run 1] [lindex $run 2]}
} -result {{{B 0} rise !B} {{B 1} fall B}}

test groups-a21oi-b1-without-when {the group without when of a21oi_1 B1 falling reads B1 rising in each of its three states} -body {
    set group [group sg13g2_a21oi_1 {sg13g2_a21oi_1 B1 to Y fall, without when}]
    lmap run [dict get $group runs] {list [lindex $run 1] [lindex $run 2]}
} -result {{rise !A1&!A2} {rise !A1&A2} {rise A1&!A2}}

test groups-nand2-a-one-state {a pin of one side state has only its group without when, for both edges} -body {
    lmap group [::asxcap::between::groups $context $library sg13g2_nand2_2] {
        expr {[dict get $group pin] eq "A" ? [::asxcap::between::label $group] : [continue]}
    }
} -result {{sg13g2_nand2_2 A rise to Y} {sg13g2_nand2_2 A fall to Y}}

test groups-missing-cell {a cell that the Liberty does not hold fails} -body {
    number {::asxcap::between::groups $context $library sg13g2_nor2_1}
} -result 1201

test groups-missing-group {a Liberty whose group of S when !A0&A1 is named for another state fails} -body {
    set path [makeFile [string map {{when : "!A0&A1";} {when : "A0&A1";}} [::asxcap::read_file $library_path]] \
        otherwhen.lib]
    number {::asxcap::between::groups $context [::asxcap::compare::library $path slew] sg13g2_mux2_1}
} -result 1202

test rows-off-grid {a point beyond the Liberty's last slew fails} -body {
    set values [dict create delay_0 1e-10 slew_0 1e-10 charge_0 1e-15 settled_0 0 doublings_0 0 unsettled_0 0 \
        refined_0 0]
    number {::asxcap::between::rows $context [group sg13g2_nand2_2 {sg13g2_nand2_2 B fall to Y}] {{3.0 0.0055}} [list $values]}
} -result 1204

test rows-hand {at a grid point the Liberty's entry is read as written, and 100 ps direct against it is its difference over 5 ps} -body {
    set group [group sg13g2_nand2_2 {sg13g2_nand2_2 B fall to Y}]
    set entry [lindex [dict get $group delay rows] 1 1]
    set slew [expr {[lindex [dict get $group delay index_1] 1] * 1e9}]
    set load [expr {[lindex [dict get $group delay index_2] 1] * 1e12}]
    set values [dict create delay_0 1e-10 slew_0 1e-10 charge_0 1e-15 settled_0 0 doublings_0 0 unsettled_0 0 \
        refined_0 0]
    set row [lindex [::asxcap::between::rows $context $group [list [list $slew $load]] [list $values]] 0]
    list [expr {[lindex $row 3] == $entry}] [expr {abs([lindex $row end] - abs($entry - 1e-10) / 5e-12) < 1e-9}]
} -result {1 1}

test rows-garbled {a run whose delay is not a number fails} -body {
    set values [dict create delay_0 x slew_0 1e-10 charge_0 1e-15 settled_0 0 doublings_0 0 unsettled_0 0 \
        refined_0 0]
    ::asxcap::between::rows $context [group sg13g2_nand2_2 {sg13g2_nand2_2 B fall to Y}] {{1.0 0.0055}} [list $values]
} -returnCodes error -result {expected floating-point number but got "x"}

# the group without when against its runs, at a grid point of xor2_1 A rising

# a rising input draws its charge with the negative sign
proc hand_values {delay slew {charge 1e-15}} {
    dict create delay_0 $delay slew_0 $slew charge_0 $charge settled_0 0 doublings_0 0 unsettled_0 0 refined_0 0
}

proc without_when_row {runs} {
    set group [group sg13g2_xor2_1 {sg13g2_xor2_1 A to X rise, without when}]
    set slew [expr {[lindex [dict get $group delay index_1] 1] * 1e9}]
    set load [expr {[lindex [dict get $group delay index_2] 1] * 1e12}]
    set row [lindex [::asxcap::between::rows $::context $group [list [list $slew $load]] $runs] 1]
    lmap value [lrange $row 3 4] {format %.1f [expr {$value * 1e12}]}
}

test rows-without-when-first {the direct slew is the larger of the two runs' when B low's run has the smaller delay and larger slew} -body {
    set derate [dict get $context header slew_derate_from_library]
    lindex [without_when_row [list [hand_values 1e-10 [expr {4e-10 * $derate}] -1e-15] [hand_values 2e-10 [expr {3e-10 * $derate}]]]] 1
} -result 400.0

test rows-without-when-second {the direct slew is the larger of the two runs' when B high's run has it} -body {
    set derate [dict get $context header slew_derate_from_library]
    lindex [without_when_row [list [hand_values 2e-10 [expr {3e-10 * $derate}] -1e-15] [hand_values 1e-10 [expr {4e-10 * $derate}]]]] 1
} -result 400.0

test rows-runs-count {a group without when given the values of one run of its two fails} -body {
    set group [group sg13g2_xor2_1 {sg13g2_xor2_1 A to X rise, without when}]
    number {::asxcap::between::rows $context $group {{1.0 0.0055}} [list [hand_values 1e-10 1e-10]]}
} -result 1206

test run-grid-differs {a group without when whose points differ from its states' fails before any deck runs} -body {
    set ::calls 0
    proc shifting {slews loads} {
        incr ::calls
        return [list [list [lindex $slews 0] [expr {[lindex $loads 0] + 0.001 * $::calls}]]]
    }
    number {::asxcap::between::run $context $library_path sg13g2_xor2_1 shifting}
} -result 1207

test groups-missing-table {a group without its fall_transition table fails} -body {
    set key [string tolower [list X S combinational !A0&A1]]
    set edited $library
    dict unset edited cells sg13g2_mux2_1 arcs $key tables fall_transition
    number {::asxcap::between::groups $context $edited sg13g2_mux2_1}
} -result 1203

# the summary over groups

test summary-first {the worst group wins when it comes first; a ratio of 1 is not over the bound, 1.001 is} -body {
    ::asxcap::between::summary {g1 {{1 1 delay 0 0 1.001} {1 1 slew 0 0 0.2}} g2 {{2 2 delay 0 0 1.0} {2 2 slew 0 0 0.1}}}
} -result {2 1 {g1 1 1 delay 0 0 1.001}}

test summary-second {the worst group wins when it comes second} -body {
    ::asxcap::between::summary {g2 {{2 2 delay 0 0 1.0} {2 2 slew 0 0 0.1}} g1 {{1 1 delay 0 0 1.001} {1 1 slew 0 0 0.2}}}
} -result {2 1 {g1 1 1 delay 0 0 1.001}}

test summary-empty-group {a group without rows fails} -body {
    number {::asxcap::between::summary {g1 {}}}
} -result 1205

cleanupTests
