package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap

set cases [file join $top tests cases capsource]
set geometries [::asxcap::capsource::read_geometries [file join $cases geometries.txt]]

# a solver result whose entries lie the given percentages off the closed form
proc solver_folder {name factors} {
    set static [::asxcap::line::static [dict get $::geometries $name]]
    set folder [makeDirectory solver[clock microseconds]]
    set fields [list "\"name\": \"$name\""]
    foreach entry {cg1 cg2 cm} {
        set scale [expr {[dict exists $factors $entry] ? [dict get $factors $entry] : 1.0}]
        lappend fields "\"${entry}_f_per_m\": [expr {[dict get $static $entry] * $scale}]"
    }
    set channel [open [file join $folder $name.json] w]
    puts $channel "\{[join $fields {, }]\}"
    close $channel
    return $folder
}

# closed form X% above the solver: solver = closed / (1 + X/100)
proc off {percent} {
    return [expr {1.0 / (1 + $percent / 100.0)}]
}

test entry-past-target {an entry 10.1% off the solver is listed, on either side} -body {
    set static [::asxcap::line::static [dict get $geometries wide]]
    set above [::asxcap::capsource::compare $static [dict create cg1 [expr {[dict get $static cg1] * [off 10.1]}] \
        cg2 [dict get $static cg2] cm [dict get $static cm]]]
    set below [::asxcap::capsource::compare $static [dict create cg1 [dict get $static cg1] \
        cg2 [dict get $static cg2] cm [expr {[dict get $static cm] * [off -10.1]}]]]
    list [lmap row [::asxcap::capsource::misses $above] {lindex $row 0}] \
        [lmap row [::asxcap::capsource::misses $below] {lindex $row 0}]
} -result {cg1 cm}

test entry-inside-target {an entry 9.9% off the solver is not listed, on either side} -body {
    set static [::asxcap::line::static [dict get $geometries wide]]
    set rows [::asxcap::capsource::compare $static [dict create cg1 [expr {[dict get $static cg1] * [off 9.9]}] \
        cg2 [expr {[dict get $static cg2] * [off -9.9]}] cm [dict get $static cm]]]
    ::asxcap::capsource::misses $rows
} -result {}

test source-solver {a line whose cm misses takes the solver's [C], and says why} -body {
    set folder [solver_folder tall [dict create cm [off -45]]]
    set line [::asxcap::capsource::choose [dict get $geometries tall] $folder]
    list [dict get $line source] [dict get $line reason] \
        [expr {[dict get $line cm] > [dict get [::asxcap::line::static [dict get $geometries tall]] cm]}]
} -result {solver {closed form misses the solver by cm -45.0%} 1}

test source-closed-form {a line within the target keeps the closed form} -body {
    set folder [solver_folder wide [dict create cg1 [off 5] cm [off -5]]]
    set line [::asxcap::capsource::choose [dict get $geometries wide] $folder]
    list [dict get $line source] [expr {[dict get $line cm] == [dict get [::asxcap::line::static [dict get $geometries wide]] cm]}]
} -result {closed_form 1}

test source-no-result {a line with no solver result cannot be used} -body {
    ::asxcap::capsource::choose [dict get $geometries wide] [makeDirectory empty_solver]
} -returnCodes error -match glob -result {line wide has no solver result*no deck may use it}

test garbled-json {a garbled solver result fails} -body {
    ::asxcap::capsource::read_solver [file join $cases garbled.json]
} -returnCodes error -match glob -result {*garbled.json: not a solver result*}

test missing-entry {a solver result without cm fails} -body {
    ::asxcap::capsource::read_solver [file join $cases missing_key.json]
} -returnCodes error -match glob -result {*missing_key.json: cm_f_per_m is missing}

test geometries-duplicate {a geometry given twice fails} -body {
    ::asxcap::capsource::read_geometries [file join $cases duplicate.txt]
} -returnCodes error -match glob -result {*duplicate.txt:3: geometry wide is given twice}

test geometries-short-row {a row with a field missing fails} -body {
    ::asxcap::capsource::read_geometries [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*short_row.txt:2: 9 fields, expected 10}

test geometries-header {a table with another header fails} -body {
    ::asxcap::capsource::read_geometries [file join $cases wrong_header.txt]
} -returnCodes error -match glob -result {*wrong_header.txt:1: header must be*}

test pending-agrees {rows equal to the comparison agree} -body {
    ::asxcap::capsource::disagreements {{solver:tall {closed form misses the solver by cm -45.0%}}} \
        {{solver:tall {closed form misses the solver by cm -45.0%}} {cells:x {not built yet}}}
} -result {}

test pending-disagrees {a missing row, another error and an extra row are each found} -body {
    ::asxcap::capsource::disagreements \
        {{solver:tall {closed form misses the solver by cm -45.0%}} {solver:wide {closed form misses the solver by cg1 +11.0%}}} \
        {{solver:tall {closed form misses the solver by cm -40.0%}} {solver:flat {closed form misses the solver by cm -12.0%}}}
} -result {{solver:tall reads 'closed form misses the solver by cm -40.0%', the comparison gives 'closed form misses the solver by cm -45.0%'} {solver:wide is missing from signoff/pending: closed form misses the solver by cg1 +11.0%} {solver:flat stands on signoff/pending but its geometry does not miss}}

cleanupTests
