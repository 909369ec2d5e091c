# The crossing count changes where a victim is pushed back across its
# threshold, and the hurt delay may jump there. A table's breaks, each a load
# and the lengths on either side of such a change, make the reader take the
# larger hurt and the smaller helped delay of the two sides inside them.
proc ::asxcap::xtalk::read_table {table length load {where table}} {
    variable quantities
    set lengths [dict get $table lengths_um]
    set loads [dict get $table loads_f]
    set points [dict get $table points]

    # every value is checked before any is read, so a garbled one is named
    dict for {point entry} $points {
        foreach quantity $quantities {
            set value [dict get $entry $quantity]
            if {![::asxcap::is_number $value]} {
                ::asxcap::fail 604 "$where: the $quantity value at length [lindex $point 0] um, load\
                    [lindex $point 1] F is not a number: '$value'"
            }
        }
    }

    # A glitch peak goes as the coupling over the total capacitance, so its
    # reciprocal is affine in load. The help (quiet less helped delay) is read
    # the same way.
    set result [dict create]
    foreach quantity $quantities {
        set values [dict create]
        dict for {point entry} $points {
            set value [dict get $entry $quantity]
            if {$quantity eq "helped_delay"} {
                set value [expr {[dict get $entry quiet_delay] - $value}]
            }
            dict set values $point $value
        }
        if {$quantity eq "helped_delay" || [string match glitch_*_peak $quantity]} {
            set value [read_reciprocal $lengths $loads $values $length $load]
        } else {
            set value [::asxcap::table::value $lengths $loads $values $length $load]
        }
        if {$quantity eq "helped_delay"} {
            set value [expr {[dict get $result quiet_delay] - $value}]
        }
        dict set result $quantity $value
    }

    dict set result break 0
    if {[dict exists $table breaks]} {
        foreach jump [dict get $table breaks] {
            if {$load != [dict get $jump load_f] || $length < [dict get $jump left_um]
                    || $length > [dict get $jump right_um]} {
                continue
            }
            foreach {quantity pick} {hurt_delay max helped_delay min} {
                set sides [list [dict get $jump left $quantity] [dict get $jump right $quantity]]
                dict set result $quantity [tcl::mathfunc::$pick [dict get $result $quantity] {*}$sides]
            }
            dict set result break 1
        }
    }
    return $result
}

# The reciprocal reading is chosen per grid cell from its four corners: it is
# taken when all four share one sign and none is zero, and the cell is read
# linearly otherwise. The lengths that the cubic spans are the run around the
# cell whose values at both bracketing loads keep that sign.
proc ::asxcap::xtalk::read_reciprocal {lengths loads values length load} {
    set i [::asxcap::table::interval $lengths $length]
    set j [::asxcap::table::interval $loads $load]
    set bracket [lrange $loads $j $j+1]
    set signs {}
    foreach grid_length [lrange $lengths $i $i+1] {
        foreach grid_load $bracket {
            lappend signs [::asxcap::table::sign [::asxcap::table::point $values $grid_length $grid_load]]
        }
    }
    set sign [lindex $signs 0]
    if {$sign == 0 || [llength [lsort -unique $signs]] != 1} {
        return [::asxcap::table::value $lengths $loads $values $length $load]
    }

    set keeps [lmap grid_length $lengths {
        set kept 1
        foreach grid_load $bracket {
            if {[::asxcap::table::sign [::asxcap::table::point $values $grid_length $grid_load]] != $sign} {
                set kept 0
            }
        }
        set kept
    }]
    set first $i
    while {$first > 0 && [lindex $keeps $first-1]} {
        incr first -1
    }
    set last [expr {$i + 1}]
    while {$last < [llength $lengths] - 1 && [lindex $keeps $last+1]} {
        incr last
    }
    set span [lrange $lengths $first $last]
    set column [lmap grid_length $span {
        ::asxcap::table::linear $bracket [lmap grid_load $bracket {
            expr {1.0 / [::asxcap::table::point $values $grid_length $grid_load]}
        }] $load
    }]
    return [expr {1.0 / [::asxcap::table::pchip [lmap grid_length $span {expr {log($grid_length)}}] \
        $column [expr {log($length)}]]}]
}
