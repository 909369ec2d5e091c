package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap

# grids and queries from tests/cases/table/expected.py, an independent route through scipy
set grids [dict create]
set queries {}
foreach line [split [::asxcap::read_file [file join $top tests cases table expected.txt]] \n] {
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lassign $line kind name length load value
    if {$kind eq "grid"} {
        dict set grids $name [list $length $load] $value
    } else {
        lappend queries [list $name $length $load $value]
    }
}
set lengths {50 100 400 2000}
set loads {1 10 100}

proc read_table {name length load} {
    ::asxcap::table::value $::lengths $::loads [dict get $::grids $name] $length $load
}

proc agrees {name length load} {
    foreach query $::queries {
        lassign $query query_name query_length query_load expected
        if {$query_name eq $name && $query_length == $length && $query_load == $load} {
            set value [read_table $name $length $load]
            return [expr {abs($value - $expected) <= 1e-9 * abs($expected)}]
        }
    }
    error "no query $name $length $load"
}

test corners-differ {the four corners of the smooth table all differ} -body {
    set corners [lmap point {{50 1} {50 100} {2000 1} {2000 100}} {dict get $grids smooth $point}]
    llength [lsort -unique -real $corners]
} -result 4

test off-grid-both {off the grid in length and load} -body {
    list [agrees smooth 70 5] [agrees bump 70 5] [agrees smooth 250 33] [agrees bump 250 33]
} -result {1 1 1 1}

test last-interval {in the last interval of both axes} -body {
    list [agrees smooth 1500 80] [agrees bump 1500 80]
} -result {1 1}

test on-grid {a grid point returns its own value} -body {
    list [agrees smooth 400 10] [agrees bump 50 100] \
        [expr {[read_table smooth 400 10] == [dict get $grids smooth {400 10}]}]
} -result {1 1 1}

test linear-in-load {between loads the reader is straight, because delay is affine in load} -body {
    set low [read_table smooth 100 10]
    set high [read_table smooth 100 100]
    format %.9f [expr {[read_table smooth 100 55] - ($low + $high) / 2}]
} -result 0.000000000

test outside {a point beyond the grid is refused, never extrapolated} -body {
    read_table smooth 2500 10
} -returnCodes error -match glob -result {table: * lies outside *}

test missing-point {a grid without one of its points fails} -body {
    set values [dict get $grids smooth]
    dict unset values {400 10}
    ::asxcap::table::value $lengths $loads $values 300 5
} -returnCodes error -result {table: no value at length 400, load 10}

test just-past-last {a point just past the last grid line of either axis is refused} -body {
    list [catch {read_table smooth 2000.001 10} message] $message [catch {read_table smooth 1500 100.0001} other] $other
} -result {1 {table: 2000.001 lies outside 50 to 2000} 1 {table: 100.0001 lies outside 1 to 100}}

test garbled-value {a garbled grid value fails, never reads as a number} -body {
    set values [dict get $grids smooth]
    dict set values {400 10} 1.2.3
    ::asxcap::table::value $lengths $loads $values 300 5
} -returnCodes error -result {table: the value at length 400, load 10 is not a number: '1.2.3'}

cleanupTests
