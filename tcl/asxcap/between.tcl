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
# with the runs that give its direct values: a list of side states and input
# edges. A pin with several sensitising states has a group for each, named by
# when, with its one state and edge, and a group without when that holds the
# largest delay and slew over every state whose output takes the edge; a pin
# with one state has only the group without when.
proc ::asxcap::between::groups {context library cell} {
    set key [string tolower $cell]
    if {![dict exists $library cells $key]} {
        ::asxcap::fail 1201 "between: [dict get $library path] holds no cell $cell"
    }
    set groups {}
    set plan [::asxcap::nldm::cell_plan $context $cell]
    dict for {unit arcs} [dict get $plan units] {
        lassign $unit output pin
        set several [expr {[llength $arcs] > 1}]
        foreach arc $arcs {
            set when [expr {$several ? [::asxcap::nldm::when [dict get $arc state]] : ""}]
            foreach edge {rise fall} {
                set out_edge [::asxcap::nldm::output_edge [dict get $arc sense] $edge]
                set tables [tables $library $cell $pin $output $when $out_edge]
                lappend groups [dict create cell $cell pin $pin output $output when $when \
                    label [run_label $cell $arc $edge $when] runs [list [list $arc $edge $when]] {*}$tables]
            }
        }
        if {!$several} {
            continue
        }
        foreach out_edge {rise fall} {
            set runs {}
            foreach arc $arcs {
                foreach edge {rise fall} {
                    if {[::asxcap::nldm::output_edge [dict get $arc sense] $edge] eq $out_edge} {
                        lappend runs [list $arc $edge [::asxcap::nldm::when [dict get $arc state]]]
                    }
                }
            }
            set tables [tables $library $cell $pin $output "" $out_edge]
            lappend groups [dict create cell $cell pin $pin output $output when "" \
                label "$cell $pin to $output $out_edge, without when" runs $runs {*}$tables]
        }
    }
    return $groups
}

# a group's delay and slew tables for one output edge
proc ::asxcap::between::tables {library cell pin output when out_edge} {
    set key [string tolower $cell]
    set arc_key [string tolower [list $output $pin combinational $when]]
    set named "$cell $pin to $output[expr {$when eq "" ? "" : " when $when"}]"
    if {![dict exists $library cells $key arcs $arc_key]} {
        ::asxcap::fail 1202 "between: [dict get $library path] has no timing group of $named"
    }
    set tables [dict get $library cells $key arcs $arc_key tables]
    foreach table [list cell_$out_edge ${out_edge}_transition] {
        if {![dict exists $tables $table]} {
            ::asxcap::fail 1203 "between: [dict get $library path] has no $table in $named"
        }
    }
    return [list delay [dict get $tables cell_$out_edge] slew [dict get $tables ${out_edge}_transition]]
}

# a side state's run: the cell, pin, input edge, output and when
proc ::asxcap::between::run_label {cell arc edge when} {
    set text "$cell [dict get $arc pin] $edge to [dict get $arc output]"
    if {$when ne ""} {
        append text " when $when"
    }
    return $text
}

proc ::asxcap::between::label {group} {
    return [dict get $group label]
}

# One row a point and quantity: slew and load in the kit's units, quantity,
# the Liberty's value and the direct value (s), and the error over the 5% or
# 2 ps bound. The Liberty's tables are in seconds and farads. runs holds the
# values of each of the group's runs, in its order; the direct value is the
# largest over them.
proc ::asxcap::between::rows {context group points runs} {
    if {[llength $runs] != [llength [dict get $group runs]]} {
        ::asxcap::fail 1206 "between: [label $group] has [llength [dict get $group runs]] runs, given [llength $runs]"
    }
    set rows {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set candidates {}
        foreach run [dict get $group runs] values $runs {
            lassign $run arc edge
            lappend candidates [::asxcap::nldm::point_values $context $arc $edge $values $index]
        }
        set direct [::asxcap::nldm::largest $candidates]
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
# its rows. A side state's runs serve its own group and the group without
# when, whose grid is the same.
proc ::asxcap::between::run {context library_path cells {lattice ::asxcap::between::lattice}} {
    variable deck_points
    set library [::asxcap::compare::library $library_path slew]
    set jobs {}
    set chunks [dict create]
    set uses {}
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
                set names {}
                foreach run [dict get $group runs] {
                    lassign $run arc edge when
                    set name [string map {" " _ & _ ! n} "between [run_label $cell $arc $edge $when] $part"]
                    if {[dict exists $chunks $name]} {
                        if {[dict get $chunks $name] ne $chunk} {
                            ::asxcap::fail 1207 "between: [label $group] is not on the grid of\
                                [run_label $cell $arc $edge $when]"
                        }
                    } else {
                        dict set chunks $name $chunk
                        lappend jobs [dict create name $name \
                            deck [::asxcap::nldm::deck_text $context $cell $ports $arc $edge $chunk] \
                            spiceinit [dict get $context spiceinit] expected [::asxcap::nldm::expected [llength $chunk]]]
                    }
                    lappend names $name
                }
                lappend uses [list $group $chunk $names]
                incr part
            }
        }
    }
    set results [::asxcap::ngspice::run $jobs]
    set found [dict create]
    foreach use $uses {
        lassign $use group chunk names
        set label [label $group]
        if {![dict exists $found $label]} {
            dict set found $label {}
        }
        dict set found $label [concat [dict get $found $label] \
            [rows $context $group $chunk [lmap name $names {dict get $results $name}]]]
    }
    return $found
}
