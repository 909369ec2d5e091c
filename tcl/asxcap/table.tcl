namespace eval ::asxcap::table {}

# monotone piecewise-cubic (PCHIP) slopes, with the three-point end rule
proc ::asxcap::table::pchip_slopes {xs ys} {
    set count [llength $xs]
    set steps {}
    set secants {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set h [expr {[lindex $xs $k+1] - [lindex $xs $k]}]
        if {$h <= 0} {
            ::asxcap::fail 600 "table: abscissae must increase, not [lindex $xs $k] then [lindex $xs $k+1]"
        }
        lappend steps $h
        lappend secants [expr {([lindex $ys $k+1] - [lindex $ys $k]) / double($h)}]
    }
    if {$count == 2} {
        return [list [lindex $secants 0] [lindex $secants 0]]
    }

    set slopes [list [end_slope [lindex $steps 0] [lindex $steps 1] [lindex $secants 0] [lindex $secants 1]]]
    for {set k 1} {$k < $count - 1} {incr k} {
        set before [lindex $secants $k-1]
        set after [lindex $secants $k]
        if {$before * $after <= 0} {
            lappend slopes 0.0
            continue
        }
        set w1 [expr {2 * [lindex $steps $k] + [lindex $steps $k-1]}]
        set w2 [expr {[lindex $steps $k] + 2 * [lindex $steps $k-1]}]
        lappend slopes [expr {($w1 + $w2) / ($w1 / $before + $w2 / $after)}]
    }
    lappend slopes [end_slope [lindex $steps end] [lindex $steps end-1] [lindex $secants end] [lindex $secants end-1]]
    return $slopes
}

proc ::asxcap::table::sign {value} {
    return [expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}]
}

proc ::asxcap::table::end_slope {h0 h1 secant0 secant1} {
    set slope [expr {((2 * $h0 + $h1) * $secant0 - $h0 * $secant1) / ($h0 + $h1)}]
    if {[sign $slope] != [sign $secant0]} {
        return 0.0
    }
    if {[sign $secant0] != [sign $secant1] && abs($slope) > abs(3 * $secant0)} {
        return [expr {3 * $secant0}]
    }
    return $slope
}

proc ::asxcap::table::interval {xs x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        ::asxcap::fail 601 "table: $x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    for {set k 0} {$k < [llength $xs] - 2} {incr k} {
        if {$x <= [lindex $xs $k+1]} {
            return $k
        }
    }
    return [expr {[llength $xs] - 2}]
}

proc ::asxcap::table::pchip {xs ys x} {
    set slopes [pchip_slopes $xs $ys]
    set k [interval $xs $x]
    set x0 [lindex $xs $k]
    set h [expr {[lindex $xs $k+1] - $x0}]
    set t [expr {($x - $x0) / double($h)}]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys $k+1]
    return [expr {(2 * $t**3 - 3 * $t**2 + 1) * $y0 + ($t**3 - 2 * $t**2 + $t) * $h * [lindex $slopes $k]
        + (-2 * $t**3 + 3 * $t**2) * $y1 + ($t**3 - $t**2) * $h * [lindex $slopes $k+1]}]
}

proc ::asxcap::table::linear {xs ys x} {
    set k [interval $xs $x]
    set x0 [lindex $xs $k]
    set x1 [lindex $xs $k+1]
    return [expr {[lindex $ys $k] + ([lindex $ys $k+1] - [lindex $ys $k]) * ($x - $x0) / double($x1 - $x0)}]
}

# linear in load at each grid length, then monotone cubic in ln L
proc ::asxcap::table::value {lengths loads values length load} {
    interval $lengths $length
    set column {}
    foreach grid_length $lengths {
        set row [lmap grid_load $loads {point $values $grid_length $grid_load}]
        lappend column [linear $loads $row $load]
    }
    return [pchip [lmap grid_length $lengths {expr {log($grid_length)}}] $column [expr {log($length)}]]
}

proc ::asxcap::table::point {values length load} {
    if {![dict exists $values [list $length $load]]} {
        ::asxcap::fail 602 "table: no value at length $length, load $load"
    }
    set value [dict get $values [list $length $load]]
    if {![::asxcap::is_number $value]} {
        ::asxcap::fail 603 "table: the value at length $length, load $load is not a number: '$value'"
    }
    return $value
}
