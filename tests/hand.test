package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap

# values printed by tests/cases/line/hand_calculation.py, an independent route in Python's cmath
proc hand_values {path} {
    set values [dict create]
    set number 0
    foreach line [split [::asxcap::read_file $path] \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![::asxcap::is_number [lindex $line 1]]} {
            error "$path:$number: garbled line '$line'"
        }
        dict set values {*}$line
    }
    if {![dict size $values]} {
        error "$path: no values"
    }
    return $values
}

proc disagreements {hand computed tolerance} {
    set found {}
    dict for {name value} $hand {
        if {![dict exists $computed $name]} {
            lappend found "$name is missing from line.tcl"
            continue
        }
        set other [dict get $computed $name]
        if {abs($other - $value) > $tolerance * abs($value)} {
            lappend found "$name: line.tcl [format %.10g $other] differs from the hand calculation [format %.10g $value]"
        }
    }
    return $found
}

set asymmetric [::asxcap::line::example asymmetric]

test hand-every-quantity {every quantity of the asymmetric pair at 10 GHz agrees with the hand calculation to 1e-6} -body {
    set hand [hand_values [file join $top tests cases line hand_calculation.txt]]
    list [dict size $hand] [disagreements $hand [::asxcap::line::quantities $asymmetric 10e9] 1e-6]
} -result {50 {}}

test hand-catches {a value off by 2e-6 is reported} -body {
    set hand [dict create cg1 1.0 cm 2.0]
    disagreements $hand {cg1 1.000002 cm 2.0} 1e-6
} -result {{cg1: line.tcl 1.000002 differs from the hand calculation 1}}

test hand-missing {a quantity line.tcl does not give is reported} -body {
    disagreements {cg1 1.0 Zq 2.0} {cg1 1.0} 1e-6
} -result {{Zq is missing from line.tcl}}

test hand-garbled {a garbled hand file fails} -body {
    hand_values [makeFile "cg1 1.0\ncm two\n" garbled_hand.txt]
} -returnCodes error -match glob -result {*:2: garbled line 'cm two'}

test hand-empty {an empty hand file fails} -body {
    hand_values [makeFile "# nothing\n" empty_hand.txt]
} -returnCodes error -match glob -result {*no values}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
