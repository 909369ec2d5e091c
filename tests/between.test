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

# The Liberty's value, the direct run's, their error in percent of the direct
# run and that error over the 5% or 2 ps bound. A group or point that the
# Liberty does not hold fails.
# when is the group's, empty for a pin with one sensitising state
proc between {library cell arc when edge table points} {
    set key [string tolower [list [dict get $arc output] [dict get $arc pin] combinational $when]]
    if {![dict exists $library cells [string tolower $cell] arcs $key tables $table]} {
        error "between: $cell has no $table for $key"
    }
    set lookup [dict get $library cells [string tolower $cell] arcs $key tables $table]
    set deck [::asxcap::nldm::deck_text $::context $cell [::asxcap::kit::ports $::context $cell] $arc $edge $points]
    set name [string map {" " _} "between $cell [dict get $arc pin] $edge"]
    set values [dict get [::asxcap::ngspice::run [list [dict create name $name deck $deck \
        spiceinit [dict get $::context spiceinit] expected [::asxcap::nldm::expected [llength $points]]]]] $name]
    set quantity [expr {[string match *transition $table] ? "slew" : "delay"}]
    set rows {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set direct [dict get [::asxcap::nldm::point_values $::context $arc $edge $values $index] $quantity]
        set written [::asxcap::compare::interpolate $lookup [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
        if {$written eq ""} {
            error "between: $cell $table holds no value at $slew ns, $load pF"
        }
        lappend rows [list $slew $load [format %.2f [expr {$written * 1e12}]] [format %.2f [expr {$direct * 1e12}]] \
            [format %+.2f [expr {100.0 * ($written - $direct) / $direct}]] \
            [format %.2f [::asxcap::nldm::miss_ratio $written $direct]]]
        incr index
    }
    return $rows
}

# rows over the bound, each as slew (ns), load (pF), Liberty (ps), direct (ps),
# error (%), error over the bound
proc misses {rows} {
    lmap row $rows {expr {[lindex $row end] > 1 ? $row : [continue]}}
}

set library [::asxcap::compare::library $library_path slew]

# The last slew interval (1.263 to 2.5074 ns) and the first load interval,
# where the curves bend and the 5% bound is at its smallest. Each point missed
# on the Liberty of a refinement that split an interval only when its midpoint
# or cell centre missed the whole bound there.
test between-mux2-s-fall-transition {sg13g2_mux2_1 S to X, when !A0&A1, falling: fall_transition at 6 fF within the bound in the last slew interval and on its grid slew} -body {
    set arc {output X pin S state {A0 0 A1 1} sense positive_unate}
    misses [between $library sg13g2_mux2_1 $arc !A0&A1 fall fall_transition {{2.05 0.006} {1.80 0.006} {2.5074 0.006}}]
} -result {}

test between-nand2-b-cell-rise {sg13g2_nand2_2 B to Y with A high, rising: cell_rise at 1.80 ns and 5.5 fF within the bound} -body {
    set arc {output Y pin B state {A 1} sense negative_unate}
    misses [between $library sg13g2_nand2_2 $arc {} fall cell_rise {{1.80 0.0055}}]
} -result {}

# the reading itself fails on what the Liberty does not hold

test between-missing-group {a timing group that the Liberty does not hold fails} -body {
    set arc {output X pin S state {A0 1 A1 1} sense positive_unate}
    between $library sg13g2_mux2_1 $arc A0&A1 fall fall_transition {{2.05 0.006}}
} -returnCodes error -match glob -result {between: sg13g2_mux2_1 has no fall_transition for *}

test between-off-grid {a point beyond the Liberty's last slew fails} -body {
    set arc {output Y pin B state {A 1} sense negative_unate}
    between $library sg13g2_nand2_2 $arc {} fall cell_rise {{3.0 0.0055}}
} -returnCodes error -result {between: sg13g2_nand2_2 cell_rise holds no value at 3.0 ns, 0.0055 pF}

cleanupTests
