namespace eval ::asxcap::compare {
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    # index values closer than this, relative to their size, are one grid point
    variable same 1e-6
    variable time_scales {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1}
    variable load_scales {ff 1e-15 pf 1e-12 nf 1e-9 uf 1e-6}
}

# Errors of the shared Liberty reader are raised again under one number, so
# that an unreadable input reads the same whatever the reader tripped on.
proc ::asxcap::compare::guarded {path script} {
    if {[catch {uplevel 1 $script} result options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "ASXCAP"} {
            ::asxcap::fail 1160 "compare: $path cannot be read: [regsub {^verilog: } $result {}]"
        }
        return -options $options $result
    }
    return $result
}

proc ::asxcap::compare::scale {path library name scales} {
    set text [string tolower [string map {" " "" \" ""} [::asxcap::verilog::attribute $library $name]]]
    if {![regexp {^\(?([0-9.]+),?([a-z]+)\)?$} $text -> number unit] || ![::asxcap::is_number $number]
            || ![dict exists $scales $unit]} {
        ::asxcap::fail 1161 "compare: $path has $name '[::asxcap::verilog::attribute $library $name]', which is not a unit\
            that the comparison reads"
    }
    return [expr {$number * [dict get $scales $unit]}]
}

# the whole ramp of an input transition index over the slew that it stands for
proc ::asxcap::compare::ramp_factor {path library} {
    set values {}
    foreach {name default} {slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
            slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1} {
        set value [::asxcap::verilog::attribute $library $name $default]
        if {![::asxcap::is_number $value]} {
            ::asxcap::fail 1168 "compare: $path has $name '$value', not a number"
        }
        dict set values $name $value
    }
    dict with values {
        if {$slew_lower_threshold_pct_rise != $slew_lower_threshold_pct_fall
                || $slew_upper_threshold_pct_rise != $slew_upper_threshold_pct_fall} {
            ::asxcap::fail 1162 "compare: $path has different slew thresholds for rise and fall, so its ramp\
                index cannot be turned into one slew"
        }
        return [expr {($slew_upper_threshold_pct_rise - $slew_lower_threshold_pct_rise) / 100.0
            / $slew_derate_from_library}]
    }
}

# Every timing arc of a Liberty with its tables in seconds and farads, keyed by
# cell, then by output, related pin, timing type and when, all without case.
proc ::asxcap::compare::library {path transition} {
    variable tables
    variable time_scales
    variable load_scales
    set library [guarded $path {::asxcap::verilog::liberty_tree $path}]
    set time [scale $path $library time_unit $time_scales]
    set load [scale $path $library capacitive_load_unit $load_scales]
    set slew_factor [expr {$transition eq "ramp" ? [ramp_factor $path $library] : 1.0}]
    set templates [dict create]
    foreach template [::asxcap::verilog::subgroups $library lu_table_template] {
        dict set templates [dict get $template value] [list [::asxcap::verilog::attribute $template variable_1] \
            [::asxcap::verilog::attribute $template variable_2]]
    }

    set cells [dict create]
    foreach cell [::asxcap::verilog::subgroups $library cell] {
        set cell_name [dict get $cell value]
        set arcs [dict create]
        foreach pin [::asxcap::verilog::subgroups $cell pin] {
            foreach timing [::asxcap::verilog::subgroups $pin timing] {
                set related [::asxcap::verilog::attribute $timing related_pin]
                set type [::asxcap::verilog::attribute $timing timing_type combinational]
                set when [string map {" " ""} [::asxcap::verilog::attribute $timing when]]
                set label "$related to [dict get $pin value]"
                if {$type ne "combinational"} {
                    append label " $type"
                }
                if {$when ne ""} {
                    append label " when $when"
                }
                set key [string tolower [list [dict get $pin value] $related $type $when]]
                if {[dict exists $arcs $key]} {
                    ::asxcap::fail 1163 "compare: $path:[dict get $timing line]: $cell_name has two timing groups\
                        $label"
                }
                set found [dict create]
                foreach group [dict get $timing groups] {
                    set name [dict get $group name]
                    if {$name ni $tables} {
                        continue
                    }
                    if {[dict exists $found $name]} {
                        ::asxcap::fail 1169 "compare: $path:[dict get $group line]: $cell_name $label has two $name\
                            tables"
                    }
                    set variables [expr {[dict exists $templates [dict get $group value]]
                        ? [dict get $templates [dict get $group value]]
                        : {input_net_transition total_output_net_capacitance}}]
                    if {$variables ne {input_net_transition total_output_net_capacitance}} {
                        ::asxcap::fail 1164 "compare: $path:[dict get $group line]: $name of $cell_name $label has\
                            template [dict get $group value] over '[join $variables {' and '}]', and only\
                            input_net_transition by total_output_net_capacitance is compared"
                    }
                    set table [guarded $path {::asxcap::verilog::table $path $group}]
                    dict set found $name [dict create \
                        index_1 [lmap value [dict get $table index_1] {expr {$value * $time * $slew_factor}}] \
                        index_2 [lmap value [dict get $table index_2] {expr {$value * $load}}] \
                        rows [lmap row [dict get $table rows] {lmap value $row {expr {$value * $time}}}]]
                }
                dict set arcs $key [dict create label $label tables $found]
            }
        }
        set key [string tolower $cell_name]
        if {[dict exists $cells $key]} {
            ::asxcap::fail 1170 "compare: $path:[dict get $cell line]: cell $cell_name stands twice"
        }
        dict set cells $key [dict create name $cell_name arcs $arcs]
    }
    if {![dict size $cells]} {
        ::asxcap::fail 1165 "compare: $path holds no cell"
    }
    return [dict create path $path name [dict get $library value] cells $cells]
}

# grid matching and interpolation

proc ::asxcap::compare::position {values value} {
    variable same
    set index 0
    foreach candidate $values {
        if {abs($candidate - $value) <= $same * max(abs($candidate), abs($value))} {
            return $index
        }
        incr index
    }
    return -1
}

proc ::asxcap::compare::contains {outer inner} {
    foreach value $inner {
        if {[position $outer $value] < 0} {
            return 0
        }
    }
    return 1
}

# A's value at a slew and load inside its grid, bilinear between its entries
proc ::asxcap::compare::interpolate {table slew load} {
    set weights {}
    foreach axis {index_1 index_2} value [list $slew $load] {
        set index [dict get $table $axis]
        set last [expr {[llength $index] - 1}]
        set exact [position $index $value]
        if {$exact >= 0} {
            lappend weights [list $exact $exact 0.0]
            continue
        }
        if {$last < 1 || $value < [lindex $index 0] || $value > [lindex $index end]} {
            return {}
        }
        set low 0
        while {[lindex $index $low+1] < $value} {
            incr low
        }
        set fraction [expr {($value - [lindex $index $low]) / ([lindex $index $low+1] - [lindex $index $low])}]
        lappend weights [list $low [expr {$low + 1}] $fraction]
    }
    lassign $weights slew_weight load_weight
    lassign $slew_weight row_low row_high row_fraction
    lassign $load_weight column_low column_high column_fraction
    set rows [dict get $table rows]
    set low [expr {[lindex $rows $row_low $column_low] * (1 - $column_fraction)
        + [lindex $rows $row_low $column_high] * $column_fraction}]
    set high [expr {[lindex $rows $row_high $column_low] * (1 - $column_fraction)
        + [lindex $rows $row_high $column_high] * $column_fraction}]
    return [expr {$low * (1 - $row_fraction) + $high * $row_fraction}]
}

# Points of one table pair as {slew load a b interpolated}. Where one grid holds
# the other in each axis, the points are those of both grids. Otherwise they are
# B's points inside A's grid, with A interpolated between its entries.
proc ::asxcap::compare::points {a b} {
    set nested 1
    foreach axis {index_1 index_2} {
        if {![contains [dict get $a $axis] [dict get $b $axis]] && ![contains [dict get $b $axis] [dict get $a $axis]]} {
            set nested 0
        }
    }
    set points {}
    set row 0
    foreach slew [dict get $b index_1] {
        set column 0
        foreach load [dict get $b index_2] {
            set value [lindex [dict get $b rows] $row $column]
            incr column
            set on_grid [expr {[position [dict get $a index_1] $slew] >= 0 && [position [dict get $a index_2] $load] >= 0}]
            if {$nested && !$on_grid} {
                continue
            }
            set reference [interpolate $a $slew $load]
            if {$reference ne ""} {
                lappend points [list $slew $load $reference $value [expr {!$on_grid}]]
            }
        }
        incr row
    }
    return $points
}

proc ::asxcap::compare::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# Median and largest of B minus A over A, in percent. The largest is the first
# point of greatest magnitude in B's row order. A point where A is zero has no
# relative difference and is only counted.
proc ::asxcap::compare::statistics {points} {
    set differences {}
    set largest {}
    set zero 0
    set interpolated 0
    foreach point $points {
        lassign $point slew load reference value moved
        incr interpolated $moved
        if {$reference == 0} {
            incr zero
            continue
        }
        set difference [expr {100.0 * ($value - $reference) / abs($reference)}]
        lappend differences $difference
        if {$largest eq "" || abs($difference) > abs([lindex $largest 0])} {
            set largest [list $difference $slew $load $reference $value]
        }
    }
    return [dict create points [llength $points] interpolated $interpolated zero $zero differences $differences \
        median [expr {[llength $differences] ? [median $differences] : ""}] largest $largest]
}

proc ::asxcap::compare::compare {a b} {
    variable tables
    set rows {}
    set lone {}
    dict for {cell_key cell} [dict get $a cells] {
        if {![dict exists $b cells $cell_key]} {
            lappend lone [list [dict get $cell name] "" "" A]
            continue
        }
        set other [dict get $b cells $cell_key arcs]
        dict for {arc_key arc} [dict get $cell arcs] {
            if {![dict exists $other $arc_key]} {
                lappend lone [list [dict get $cell name] [dict get $arc label] "" A]
                continue
            }
            set peer [dict get $other $arc_key tables]
            foreach table $tables {
                set in_a [dict exists $arc tables $table]
                set in_b [dict exists $peer $table]
                if {$in_a && $in_b} {
                    lappend rows [dict merge [statistics [points [dict get $arc tables $table] [dict get $peer $table]]] \
                        [dict create cell [dict get $cell name] arc [dict get $arc label] table $table]]
                } elseif {$in_a || $in_b} {
                    lappend lone [list [dict get $cell name] [dict get $arc label] $table [expr {$in_a ? "A" : "B"}]]
                }
            }
        }
        dict for {arc_key arc} $other {
            if {![dict exists $cell arcs $arc_key]} {
                lappend lone [list [dict get $cell name] [dict get $arc label] "" B]
            }
        }
    }
    dict for {cell_key cell} [dict get $b cells] {
        if {![dict exists $a cells $cell_key]} {
            lappend lone [list [dict get $cell name] "" "" B]
        }
    }
    return [dict create rows $rows lone $lone]
}

# run times

# the wall and CPU seconds of the two stages of a tools/stage log, A's first
proc ::asxcap::compare::stages {path} {
    set found {}
    foreach line [split [::asxcap::read_file $path] \n] {
        if {[regexp {^== stage (\S+): ([0-9]+) s, ([0-9.]+) CPU-s, exit ([0-9]+)$} $line -> name wall cpu status]} {
            if {$status != 0} {
                ::asxcap::fail 1171 "compare: stage $name in $path ended with exit $status"
            }
            lappend found [list $name $wall $cpu]
        }
    }
    if {[llength $found] != 2} {
        ::asxcap::fail 1166 "compare: $path holds [llength $found] finished stages, and the run times need two"
    }
    return $found
}

# report

proc ::asxcap::compare::percent {value} {
    return [expr {$value eq "" ? "-" : [format %+.2f%% $value]}]
}

proc ::asxcap::compare::report {a b result transition times run} {
    set lines [list "# Table differences of [dict get $b name] against [dict get $a name]" ""]
    if {$run ne ""} {
        lappend lines "Run: $run." ""
    }
    lappend lines "| side | Liberty | library |" "|---|---|---|" \
        "| A | `[dict get $a path]` | [dict get $a name] |" \
        "| B | `[dict get $b path]` | [dict get $b name] |" ""
    lappend lines "Each difference is B minus A over A at one grid point, in percent. Cells, pins and conditions\
        are matched without regard to case."
    if {$transition eq "ramp"} {
        lappend lines "B's input transition index is the whole ramp time, and it was turned into a slew with B's\
            slew thresholds and derate before the grids were matched."
    }
    set all {}
    set interpolated 0
    set worst {}
    foreach row [dict get $result rows] {
        lappend all {*}[dict get $row differences]
        incr interpolated [dict get $row interpolated]
        set largest [dict get $row largest]
        if {$largest ne "" && ($worst eq "" || abs([lindex $largest 0]) > abs([lindex $worst 0]))} {
            set worst [concat $largest [list [dict get $row cell] [dict get $row arc] [dict get $row table]]]
        }
    }
    if {$interpolated} {
        lappend lines "A was interpolated bilinearly at $interpolated points of B's grid that are not on A's grid."
    } else {
        lappend lines "Every point compared lies on both grids, so nothing was interpolated."
    }
    lappend lines "" "## Tables" "" \
        "| cell | arc | table | points | median | largest | slew (ns) | load (pF) | A (ps) | B (ps) |" \
        "|---|---|---|---:|---:|---:|---:|---:|---:|---:|"
    foreach row [dict get $result rows] {
        set largest [dict get $row largest]
        if {$largest eq ""} {
            set where {- - - - -}
        } else {
            lassign $largest difference slew load reference value
            set where [list [percent $difference] [format %.4g [expr {$slew * 1e9}]] [format %.4g [expr {$load * 1e12}]] \
                [format %.2f [expr {$reference * 1e12}]] [format %.2f [expr {$value * 1e12}]]]
        }
        set points [dict get $row points]
        if {[dict get $row zero]} {
            append points " ([dict get $row zero] with A zero)"
        }
        lappend lines "| [dict get $row cell] | [dict get $row arc] | [dict get $row table] | $points |\
            [percent [dict get $row median]] | [join $where { | }] |"
    }
    if {[llength $all]} {
        lappend lines "" "Over all [llength $all] points, the median difference is [percent [median $all]] and the\
            largest [percent [lindex $worst 0]] ([lindex $worst 5] [lindex $worst 6] [lindex $worst 7])."
    }
    lappend lines "" "## Arcs and tables on one side only" ""
    if {![llength [dict get $result lone]]} {
        lappend lines "Every cell, arc and table is on both sides."
    } else {
        lappend lines "| cell | arc | table | only in |" "|---|---|---|---|"
        foreach item [dict get $result lone] {
            lassign $item cell arc table side
            lappend lines "| $cell | [expr {$arc eq "" ? "whole cell" : $arc}] | [expr {$table eq "" ? "all" : $table}] | $side |"
        }
    }
    if {[llength $times]} {
        lassign $times first second
        lappend lines "" "## Run time" "" "| run | stage | wall (s) | CPU (s) |" "|---|---|---:|---:|" \
            "| A | [lindex $first 0] | [lindex $first 1] | [lindex $first 2] |" \
            "| B | [lindex $second 0] | [lindex $second 1] | [lindex $second 2] |" \
            "| B over A | | [format %.2f [expr {double([lindex $second 1]) / max([lindex $first 1], 1)}]] |\
                [format %.2f [expr {[lindex $second 2] / max([lindex $first 2], 0.1)}]] |"
    }
    return "[join $lines \n]\n"
}
