namespace eval ::asxcap::between {
    # points a deck
    variable deck_points 60
}

# Direct NLDM runs between the grid points that the refinement simulated,
# against a written Liberty read bilinearly as OpenSTA reads it. The decks are
# the characterisation's own.

# The quarter points of every interval of an axis, in order.
proc ::asxcap::between::quarters {axis} {
    set points {}
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        foreach fraction {0.25 0.75} {
            lappend points [format %.6g [expr {$low + ($high - $low) * $fraction}]]
        }
    }
    return $points
}

# Points that the refinement never simulates: quarter points of both axes
# inside every grid cell, and quarter points of one axis on the other's grid
# lines.
proc ::asxcap::between::lattice {slews loads} {
    if {[llength $slews] < 2 || [llength $loads] < 2} {
        ::asxcap::fail 1200 "between: a grid of [llength $slews] slews and [llength $loads] loads has no interval"
    }
    set slew_quarters [quarters $slews]
    set load_quarters [quarters $loads]
    set points {}
    foreach slew $slew_quarters {
        foreach load [concat $loads $load_quarters] {
            lappend points [list $slew $load]
        }
    }
    foreach slew $slews {
        foreach load $load_quarters {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# The timing groups of a cell in a written Liberty (compare::library), each
# with the arc that the characterisation ran for it. A pin with several
# sensitising states has a group for each, named by when; a pin with one has
# only the group without when. The group without when beside groups with when
# holds the slowest state at each entry and is not judged here.
proc ::asxcap::between::groups {context library cell} {
    set key [string tolower $cell]
    if {![dict exists $library cells $key]} {
        ::asxcap::fail 1201 "between: [dict get $library path] holds no cell $cell"
    }
    set groups {}
    set plan [::asxcap::nldm::cell_plan $context $cell]
    dict for {unit arcs} [dict get $plan units] {
        lassign $unit output pin
        foreach arc $arcs {
            set when [expr {[llength $arcs] > 1 ? [::asxcap::nldm::when [dict get $arc state]] : ""}]
            set arc_key [string tolower [list $output $pin combinational $when]]
            if {![dict exists $library cells $key arcs $arc_key]} {
                ::asxcap::fail 1202 "between: [dict get $library path] has no timing group of $cell\
                    $pin to $output[expr {$when eq "" ? "" : " when $when"}]"
            }
            set tables [dict get $library cells $key arcs $arc_key tables]
            foreach edge {rise fall} {
                set out_edge [::asxcap::nldm::output_edge [dict get $arc sense] $edge]
                foreach {table quantity} [list cell_$out_edge delay ${out_edge}_transition slew] {
                    if {![dict exists $tables $table]} {
                        ::asxcap::fail 1203 "between: [dict get $library path] has no $table in $cell\
                            $pin to $output[expr {$when eq "" ? "" : " when $when"}]"
                    }
                }
                lappend groups [dict create cell $cell arc $arc when $when edge $edge \
                    delay [dict get $tables cell_$out_edge] slew [dict get $tables ${out_edge}_transition]]
            }
        }
    }
    return $groups
}

proc ::asxcap::between::label {group} {
    set arc [dict get $group arc]
    set text "[dict get $group cell] [dict get $arc pin] [dict get $group edge] to [dict get $arc output]"
    if {[dict get $group when] ne ""} {
        append text " when [dict get $group when]"
    }
    return $text
}

# One row a point and quantity: slew and load in the kit's units, quantity,
# the Liberty's value and the direct run's (s), and the error over the 5% or
# 2 ps bound. The Liberty's tables are in seconds and farads.
proc ::asxcap::between::rows {context group points values} {
    set rows {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set direct [::asxcap::nldm::point_values $context [dict get $group arc] [dict get $group edge] $values $index]
        foreach quantity {delay slew} {
            set written [::asxcap::compare::interpolate [dict get $group $quantity] \
                [expr {$slew * [dict get $context time_unit]}] [expr {$load * [dict get $context load_unit]}]]
            if {$written eq ""} {
                ::asxcap::fail 1204 "between: [label $group] $quantity holds no value at slew $slew, load $load"
            }
            set measured [dict get $direct $quantity]
            lappend rows [list $slew $load $quantity $written $measured \
                [::asxcap::nldm::miss_ratio $written $measured]]
        }
        incr index
    }
    return $rows
}

# the row of the greatest ratio; the first of equals
proc ::asxcap::between::worst {rows} {
    if {![llength $rows]} {
        ::asxcap::fail 1205 "between: no point was compared"
    }
    return [lindex [lsort -real -decreasing -index end $rows] 0]
}

# Over the groups of run's result: the points, the rows over the bound, and
# the worst row with its group's label in front.
proc ::asxcap::between::summary {found} {
    set points 0
    set over 0
    set worsts {}
    dict for {label rows} $found {
        incr points [expr {[llength $rows] / 2}]
        incr over [llength [lmap row $rows {expr {[lindex $row end] > 1 ? $row : [continue]}}]]
        lappend worsts [concat [list $label] [worst $rows]]
    }
    return [list $points $over [worst $worsts]]
}

# Every group's points run and compared; a dict from each group's label to
# its rows.
proc ::asxcap::between::run {context library_path cells {lattice ::asxcap::between::lattice}} {
    variable deck_points
    set library [::asxcap::compare::library $library_path slew]
    set jobs {}
    set owners [dict create]
    foreach cell $cells {
        set ports [::asxcap::kit::ports $context $cell]
        foreach group [groups $context $library $cell] {
            set index_1 [lmap value [dict get $group delay index_1] {
                format %.6g [expr {$value / [dict get $context time_unit]}]
            }]
            set index_2 [lmap value [dict get $group delay index_2] {
                format %.6g [expr {$value / [dict get $context load_unit]}]
            }]
            set points [{*}$lattice $index_1 $index_2]
            set part 0
            for {set first 0} {$first < [llength $points]} {incr first $deck_points} {
                set chunk [lrange $points $first [expr {$first + $deck_points - 1}]]
                set name [string map {" " _ & _ ! n} "between [label $group] $part"]
                lappend jobs [dict create name $name \
                    deck [::asxcap::nldm::deck_text $context $cell $ports [dict get $group arc] \
                        [dict get $group edge] $chunk] \
                    spiceinit [dict get $context spiceinit] expected [::asxcap::nldm::expected [llength $chunk]]]
                dict set owners $name [list $group $chunk]
                incr part
            }
        }
    }
    set results [::asxcap::ngspice::run $jobs]
    set found [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        lassign [dict get $owners $name] group chunk
        set label [label $group]
        if {![dict exists $found $label]} {
            dict set found $label {}
        }
        dict set found $label [concat [dict get $found $label] \
            [rows $context $group $chunk [dict get $results $name]]]
    }
    return $found
}
