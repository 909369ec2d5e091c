namespace eval ::asxcap::nldm {
    # arc bound, 5% or 2 ps, whichever is larger
    variable limit_pct 5.0
    variable limit_seconds 2e-12
    # Linear interpolation across an interval on which the value bends one
    # way misses by at most twice its miss at the midpoint, so a probe's miss
    # counts twice against the bound.
    variable probe_factor 2.0
    variable max_passes 5
    # lattice on which a cell's kink is sought
    variable kink_steps 8
    variable step_limit 10e-12
    variable start_time 50e-12
    variable settled_fraction 0.02
    # a point that has not settled is run again with its settling time doubled
    variable stop_doublings 3
    # an output edge shorter than coarse_steps steps is run again at a
    # fine_steps-th of it
    variable coarse_steps 5
    variable fine_steps 10
}

# corner context

# a context with a build folder reads its cells from the folder's extracted netlists
proc ::asxcap::nldm::corner {name {build ""}} {
    set files [::asxcap::kit::corner_files $name]
    set header [::asxcap::kit::liberty_header [dict get $files lib]]
    ::asxcap::kit::check_corner $name $header
    set context [dict create name $name files $files header $header \
        vdd [dict get $header nom_voltage] temp [dict get $header nom_temperature] \
        time_unit [dict get $header time_unit] load_unit [dict get $header capacitive_load_unit] \
        spiceinit [::asxcap::deck::spiceinit [dict get $files osdi]]]
    if {$build ne ""} {
        dict set context extracted [file join [file normalize $build] extracted]
    }
    return $context
}

# arcs from the function

proc ::asxcap::nldm::side_states {inputs pin} {
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set states {}
    for {set code 0} {$code < (1 << [llength $others])} {incr code} {
        set state {}
        set bit [llength $others]
        foreach other $others {
            incr bit -1
            dict set state $other [expr {($code >> $bit) & 1}]
        }
        lappend states $state
    }
    return $states
}

proc ::asxcap::nldm::arcs {function} {
    set arcs {}
    set inputs [dict get $function inputs]
    dict for {output expression} [dict get $function function] {
        foreach pin $inputs {
            foreach state [side_states $inputs $pin] {
                set low [::asxcap::kit::evaluate $expression [dict merge $state [list $pin 0]]]
                set high [::asxcap::kit::evaluate $expression [dict merge $state [list $pin 1]]]
                if {$low == $high} {
                    continue
                }
                set sense [expr {$high ? "positive_unate" : "negative_unate"}]
                lappend arcs [dict create output $output pin $pin state $state sense $sense]
            }
        }
    }
    return $arcs
}

proc ::asxcap::nldm::output_edge {sense input_edge} {
    if {$sense eq "positive_unate"} {
        return $input_edge
    }
    return [expr {$input_edge eq "rise" ? "fall" : "rise"}]
}

proc ::asxcap::nldm::when {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc ::asxcap::nldm::sdf_cond {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms "$pin == 1'b$value"
    }
    return [join $terms " && "]
}

# decks

proc ::asxcap::nldm::ramp_seconds {context slew edge} {
    set header [dict get $context header]
    set span [expr {([dict get $header slew_upper_threshold_pct_$edge]
        - [dict get $header slew_lower_threshold_pct_$edge]) / 100.0}]
    return [expr {$slew * [dict get $context time_unit]
        * [dict get $header slew_derate_from_library] / $span}]
}

# the deck's last sample proves the settling time was enough
proc ::asxcap::nldm::stop_seconds {context slew load edge} {
    variable start_time
    set farads [expr {$load * [dict get $context load_unit]}]
    return [expr {$start_time + [ramp_seconds $context $slew $edge] + 0.5e-9 + 1e4 * $farads}]
}

proc ::asxcap::nldm::step_seconds {context slew} {
    variable step_limit
    return [expr {min($step_limit, $slew * [dict get $context time_unit] / 20.0)}]
}

proc ::asxcap::nldm::deck_text {context cell ports arc edge points} {
    variable start_time
    set header [dict get $context header]
    set files [dict get $context files]
    set vdd [dict get $context vdd]
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set out_edge [output_edge [dict get $arc sense] $edge]

    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to [expr {$vdd - $from}]
    set sources [list "vin $pin 0 pwl(0 $from {tstart} $from {tstart+tramp} $to)"]
    dict for {side value} [dict get $arc state] {
        lappend sources "v$side $side 0 [expr {$value ? $vdd : 0}]"
    }
    set connections {}
    foreach port $ports {
        switch -- [string toupper $port] {
            VDD {lappend connections vdd}
            VSS {lappend connections vss}
            default {lappend connections $port}
        }
    }

    set ramps {}
    set loads {}
    set steps {}
    set stops {}
    foreach point $points {
        lassign $point slew load
        lappend ramps [format %.6g [ramp_seconds $context $slew $edge]]
        lappend loads [format %.6g [expr {$load * [dict get $context load_unit]}]]
        lappend steps [format %.6g [step_seconds $context $slew]]
        lappend stops [format %.6g [stop_seconds $context $slew $load $edge]]
    }

    # ngspice cannot index a vector of one value, so a lone point is listed twice
    set count [llength $points]
    if {$count == 1} {
        foreach name {ramps loads steps stops} {
            lappend $name [lindex [set $name] 0]
        }
    }

    if {$out_edge eq "rise"} {
        set slew_from [expr {$vdd * [dict get $header slew_lower_threshold_pct_rise] / 100.0}]
        set slew_to [expr {$vdd * [dict get $header slew_upper_threshold_pct_rise] / 100.0}]
    } else {
        set slew_from [expr {$vdd * [dict get $header slew_upper_threshold_pct_fall] / 100.0}]
        set slew_to [expr {$vdd * [dict get $header slew_lower_threshold_pct_fall] / 100.0}]
    }
    set state_text [expr {[dict size [dict get $arc state]] ? " with [when [dict get $arc state]]" : ""}]
    set text [::asxcap::deck::fill [::asxcap::deck::template arc.sp] [dict create \
        title "* $cell $pin $edge to $output $out_edge$state_text, corner [dict get $context name]" \
        models [dict get $files models] section [dict get $files section] \
        includes [::asxcap::kit::includes $context [list $cell]] vdd $vdd temp [dict get $context temp] \
        tstart $start_time sources [join $sources \n] connections [join $connections] \
        cell $cell output $output input $pin \
        ramps $ramps loads $loads steps $steps stops $stops count $count \
        input_threshold [expr {$vdd * [dict get $header input_threshold_pct_$edge] / 100.0}] \
        input_edge $edge output_edge $out_edge \
        output_threshold [expr {$vdd * [dict get $header output_threshold_pct_$out_edge] / 100.0}] \
        slew_from $slew_from slew_to $slew_to rail [expr {$out_edge eq "rise" ? $vdd : 0}] \
        settle_limit [expr {$::asxcap::nldm::settled_fraction * $vdd}] doublings $::asxcap::nldm::stop_doublings \
        coarse_steps $::asxcap::nldm::coarse_steps fine_steps $::asxcap::nldm::fine_steps]]
    return [::asxcap::deck::with_digests $text [dict get $files osdi]]
}

proc ::asxcap::nldm::expected {count} {
    set names {}
    for {set point 0} {$point < $count} {incr point} {
        lappend names delay_$point slew_$point charge_$point settled_$point doublings_$point unsettled_$point \
            refined_$point
    }
    return $names
}

# grid refinement

proc ::asxcap::nldm::bound {value} {
    variable limit_pct
    variable limit_seconds
    return [expr {max($limit_pct / 100.0 * abs($value), $limit_seconds)}]
}

proc ::asxcap::nldm::line {x0 v0 x1 v1 x} {
    return [expr {$v0 + ($v1 - $v0) * ($x - $x0) / double($x1 - $x0)}]
}

proc ::asxcap::nldm::misses {x0 v0 x1 v1 x value} {
    return [expr {[probe_ratio [line $x0 $v0 $x1 $v1 $x] $value [list $v0 $v1 $value]] > 1}]
}

proc ::asxcap::nldm::middle {low high} {
    return [format %.6g [expr {($low + $high) / 2.0}]]
}

proc ::asxcap::nldm::probes {slews loads} {
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    foreach slew_low [lrange $slews 0 end-1] slew_high [lrange $slews 1 end] {
        foreach load $loads {
            lappend points [list [middle $slew_low $slew_high] $load]
        }
    }
    foreach slew $slews {
        foreach load_low [lrange $loads 0 end-1] load_high [lrange $loads 1 end] {
            lappend points [list $slew [middle $load_low $load_high]]
        }
    }
    foreach slew_low [lrange $slews 0 end-1] slew_high [lrange $slews 1 end] {
        foreach load_low [lrange $loads 0 end-1] load_high [lrange $loads 1 end] {
            lappend points [list [middle $slew_low $slew_high] [middle $load_low $load_high]]
        }
    }
    return $points
}

proc ::asxcap::nldm::measured {values slew load quantity} {
    if {![dict exists $values [list $slew $load] $quantity]} {
        ::asxcap::fail 540 "nldm: no $quantity measured at slew $slew, load $load"
    }
    return [dict get $values [list $slew $load] $quantity]
}

# above 1 is a miss
proc ::asxcap::nldm::miss_ratio {estimate value} {
    return [expr {abs($estimate - $value) / [bound $value]}]
}

# A probe's miss against the bound that holds everywhere between the points
# it is judged with: twice the miss, over the bound of the least of their
# values, where the relative bound is tightest. Above 1 splits.
proc ::asxcap::nldm::probe_ratio {estimate value around} {
    variable probe_factor
    set least [tcl::mathfunc::min {*}[lmap other $around {expr {abs($other)}}]]
    return [expr {$probe_factor * abs($estimate - $value) / [bound $least]}]
}

# with across set, the axis is the load and the other axis the slew
proc ::asxcap::nldm::axis_misses {axis others values quantity across} {
    set intervals {}
    set worst 0.0
    for {set i 0} {$i < [llength $axis] - 1} {incr i} {
        lassign [lrange $axis $i $i+1] low high
        set midpoint [middle $low $high]
        foreach other $others {
            set at {}
            foreach x [list $low $high $midpoint] {
                lappend at [expr {$across ? [measured $values $other $x $quantity]
                    : [measured $values $x $other $quantity]}]
            }
            lassign $at value_low value_high value
            set ratio [probe_ratio [line $low $value_low $high $value_high $midpoint] $value $at]
            set worst [expr {max($worst, $ratio)}]
            if {$ratio > 1 && $i ni $intervals} {
                lappend intervals $i
            }
        }
    }
    return [list $intervals $worst]
}

# intervals by lower index
proc ::asxcap::nldm::intervals_to_split {slews loads values quantities} {
    set split_slews {}
    set split_loads {}
    set worst 0.0
    set last_slew [expr {[llength $slews] - 2}]
    set last_load [expr {[llength $loads] - 2}]

    # interval midpoints along each axis
    foreach quantity $quantities {
        lassign [axis_misses $slews $loads $values $quantity 0] intervals ratio
        set split_slews [lsort -integer -unique [concat $split_slews $intervals]]
        set worst [expr {max($worst, $ratio)}]
        lassign [axis_misses $loads $slews $values $quantity 1] intervals ratio
        set split_loads [lsort -integer -unique [concat $split_loads $intervals]]
        set worst [expr {max($worst, $ratio)}]
    }

    # a cell centre that misses splits both intervals, unless an edge already split one
    foreach quantity $quantities {
        for {set i 0} {$i <= $last_slew} {incr i} {
            lassign [lrange $slews $i $i+1] slew_low slew_high
            for {set j 0} {$j <= $last_load} {incr j} {
                lassign [lrange $loads $j $j+1] load_low load_high
                set corners [list [measured $values $slew_low $load_low $quantity] \
                    [measured $values $slew_low $load_high $quantity] \
                    [measured $values $slew_high $load_low $quantity] \
                    [measured $values $slew_high $load_high $quantity]]
                set centre [measured $values [middle $slew_low $slew_high] [middle $load_low $load_high] $quantity]
                set ratio [probe_ratio [expr {[tcl::mathop::+ {*}$corners] / 4.0}] $centre \
                    [concat $corners [list $centre]]]
                set worst [expr {max($worst, $ratio)}]
                if {$ratio > 1 && $i ni $split_slews && $j ni $split_loads} {
                    lappend split_slews $i
                    lappend split_loads $j
                }
            }
        }
    }
    return [list [lsort -integer $split_slews] [lsort -integer $split_loads] $worst]
}

# The group without when between its entries

# Bilinear reading of the largest overshoots the largest of each state's
# bilinear reading wherever the slowest state changes inside an interval or
# cell, and that kink adds to each state's own miss. So the group's judged
# miss is twice the largest probe miss of any state plus the kink's peak,
# over the bound of the least largest value around the probe. Along an
# interval the peak lies where two states' lines cross; inside a cell it is
# taken on a lattice of kink_steps by kink_steps.

# each of lines is a state's pair of values at the interval's ends
proc ::asxcap::nldm::line_kink {lines} {
    set low [tcl::mathfunc::max {*}[lmap pair $lines {lindex $pair 0}]]
    set high [tcl::mathfunc::max {*}[lmap pair $lines {lindex $pair 1}]]
    set peak 0.0
    foreach first $lines {
        foreach second $lines {
            set gap_low [expr {[lindex $first 0] - [lindex $second 0]}]
            set gap_high [expr {[lindex $first 1] - [lindex $second 1]}]
            if {$gap_low * $gap_high >= 0} {
                continue
            }
            set at [expr {double($gap_low) / ($gap_low - $gap_high)}]
            set states [tcl::mathfunc::max {*}[lmap pair $lines {
                expr {[lindex $pair 0] + ([lindex $pair 1] - [lindex $pair 0]) * $at}
            }]]
            set peak [expr {max($peak, $low + ($high - $low) * $at - $states)}]
        }
    }
    return $peak
}

# each of surfaces is a state's four corner values: low slew at low and high
# load, then high slew at low and high load
proc ::asxcap::nldm::cell_kink {surfaces} {
    variable kink_steps
    set largest {}
    foreach corner {0 1 2 3} {
        lappend largest [tcl::mathfunc::max {*}[lmap surface $surfaces {lindex $surface $corner}]]
    }
    set peak 0.0
    for {set i 1} {$i < $kink_steps} {incr i} {
        set u [expr {double($i) / $kink_steps}]
        for {set j 1} {$j < $kink_steps} {incr j} {
            set v [expr {double($j) / $kink_steps}]
            set states [tcl::mathfunc::max {*}[lmap surface $surfaces {bilinear $surface $u $v}]]
            set peak [expr {max($peak, [bilinear $largest $u $v] - $states)}]
        }
    }
    return $peak
}

proc ::asxcap::nldm::bilinear {corners u v} {
    lassign $corners low_low low_high high_low high_high
    return [expr {(1 - $u) * ((1 - $v) * $low_low + $v * $low_high) + $u * ((1 - $v) * $high_low + $v * $high_high)}]
}

# The group without when over tables, one a state whose output takes the
# edge, judged as intervals_to_split judges one table.
proc ::asxcap::nldm::largest_intervals {slews loads tables quantities} {
    variable probe_factor
    set split_slews {}
    set split_loads {}
    set worst 0.0
    # with across set, the axis is the load and the other axis the slew
    set value_at [list apply {{table other x quantity across} {
        expr {$across ? [::asxcap::nldm::measured $table $other $x $quantity]
            : [::asxcap::nldm::measured $table $x $other $quantity]}
    }}]

    # interval midpoints along each axis
    foreach quantity $quantities {
        foreach {axis others across} [list $slews $loads 0 $loads $slews 1] {
            for {set i 0} {$i < [llength $axis] - 1} {incr i} {
                lassign [lrange $axis $i $i+1] low high
                set midpoint [middle $low $high]
                foreach other $others {
                    set lines {}
                    set miss 0.0
                    set around {}
                    foreach table $tables {
                        set at [lmap x [list $low $high $midpoint] {{*}$value_at $table $other $x $quantity $across}]
                        lassign $at value_low value_high value
                        lappend lines [list $value_low $value_high]
                        set miss [expr {max($miss, abs([line $low $value_low $high $value_high $midpoint] - $value))}]
                        lappend around $at
                    }
                    set largest [lmap position {0 1 2} {
                        tcl::mathfunc::max {*}[lmap at $around {lindex $at $position}]
                    }]
                    set least [tcl::mathfunc::min {*}[lmap value $largest {expr {abs($value)}}]]
                    set ratio [expr {($probe_factor * $miss + [line_kink $lines]) / [bound $least]}]
                    set worst [expr {max($worst, $ratio)}]
                    if {$ratio > 1} {
                        if {$across} {
                            set split_loads [lsort -integer -unique [concat $split_loads [list $i]]]
                        } else {
                            set split_slews [lsort -integer -unique [concat $split_slews [list $i]]]
                        }
                    }
                }
            }
        }
    }

    # a cell centre that misses splits both intervals, unless an edge already split one
    foreach quantity $quantities {
        for {set i 0} {$i < [llength $slews] - 1} {incr i} {
            lassign [lrange $slews $i $i+1] slew_low slew_high
            for {set j 0} {$j < [llength $loads] - 1} {incr j} {
                lassign [lrange $loads $j $j+1] load_low load_high
                set surfaces {}
                set centres {}
                set miss 0.0
                foreach table $tables {
                    set corners [list [measured $table $slew_low $load_low $quantity] \
                        [measured $table $slew_low $load_high $quantity] \
                        [measured $table $slew_high $load_low $quantity] \
                        [measured $table $slew_high $load_high $quantity]]
                    set centre [measured $table [middle $slew_low $slew_high] [middle $load_low $load_high] $quantity]
                    lappend surfaces $corners
                    lappend centres $centre
                    set miss [expr {max($miss, abs([tcl::mathop::+ {*}$corners] / 4.0 - $centre))}]
                }
                set five [concat [lmap position {0 1 2 3} {
                    tcl::mathfunc::max {*}[lmap corners $surfaces {lindex $corners $position}]
                }] [list [tcl::mathfunc::max {*}$centres]]]
                set least [tcl::mathfunc::min {*}[lmap value $five {expr {abs($value)}}]]
                set ratio [expr {($probe_factor * $miss + [cell_kink $surfaces]) / [bound $least]}]
                set worst [expr {max($worst, $ratio)}]
                if {$ratio > 1 && $i ni $split_slews && $j ni $split_loads} {
                    lappend split_slews $i
                    lappend split_loads $j
                }
            }
        }
    }
    return [list [lsort -integer $split_slews] [lsort -integer $split_loads] $worst]
}

# The intervals that one (output, pin) grid splits, by lower index, and its
# worst probe: over each side state and edge, and over the group without when
# of each output edge where there are several states.
proc ::asxcap::nldm::unit_intervals {state cell arcs slews loads} {
    set judged {}
    foreach arc $arcs {
        foreach edge {rise fall} {
            lappend judged [list intervals_to_split [dict get $state $cell points [list $arc $edge]]]
        }
    }
    if {[llength $arcs] > 1} {
        foreach out_edge {rise fall} {
            lappend judged [list largest_intervals [edge_tables $state $cell $arcs $out_edge]]
        }
    }
    set split_slews {}
    set split_loads {}
    set worst 0.0
    foreach entry $judged {
        lassign $entry judge values
        lassign [$judge $slews $loads $values {delay slew}] slew_intervals load_intervals table_worst
        set split_slews [lsort -integer -unique [concat $split_slews $slew_intervals]]
        set split_loads [lsort -integer -unique [concat $split_loads $load_intervals]]
        set worst [expr {max($worst, $table_worst)}]
    }
    return [list $split_slews $split_loads $worst]
}

proc ::asxcap::nldm::refined_axis {axis intervals} {
    set result {}
    for {set i 0} {$i < [llength $axis]} {incr i} {
        lappend result [lindex $axis $i]
        if {$i in $intervals} {
            lappend result [middle [lindex $axis $i] [lindex $axis $i+1]]
        }
    }
    return $result
}

# the group without when

# Each candidate is a dict with delay and slew, one a side state. The group
# without when takes the largest delay and the largest slew, each over all
# candidates, so it is continuous wherever each state's values are.
proc ::asxcap::nldm::largest {candidates} {
    if {![llength $candidates]} {
        ::asxcap::fail 541 "largest: no candidates"
    }
    set result [dict create]
    foreach quantity {delay slew} {
        dict set result $quantity [tcl::mathfunc::max {*}[lmap candidate $candidates {dict get $candidate $quantity}]]
    }
    return $result
}

# Each of tables is a dict from a point to its values, one a side state, and
# every table must hold the same points.
proc ::asxcap::nldm::largest_points {tables} {
    set points {}
    foreach table $tables {
        set points [lsort -unique [concat $points [dict keys $table]]]
    }
    set result [dict create]
    foreach point $points {
        set candidates {}
        foreach table $tables {
            if {![dict exists $table $point]} {
                ::asxcap::fail 546 "nldm: a side state has no value at slew [lindex $point 0], load [lindex $point 1]"
            }
            lappend candidates [dict get $table $point]
        }
        dict set result $point [largest $candidates]
    }
    return $result
}

# the points of every side state and input edge whose output takes out_edge
proc ::asxcap::nldm::edge_tables {state cell arcs out_edge} {
    set tables {}
    foreach arc $arcs {
        foreach edge {rise fall} {
            if {[output_edge [dict get $arc sense] $edge] eq $out_edge} {
                lappend tables [dict get $state $cell points [list $arc $edge]]
            }
        }
    }
    return $tables
}

proc ::asxcap::nldm::pin_capacitance {capacitance cell pin} {
    foreach edge {rise fall} {
        if {![dict exists $capacitance $pin,$edge]} {
            ::asxcap::fail 542 "nldm: $cell pin $pin has no arc, so no capacitance was measured"
        }
    }
    set rise [tcl::mathfunc::max {*}[dict get $capacitance $pin,rise]]
    set fall [tcl::mathfunc::max {*}[dict get $capacitance $pin,fall]]
    return [dict create rise_capacitance $rise fall_capacitance $fall capacitance [expr {($rise + $fall) / 2.0}]]
}

# characterisation

proc ::asxcap::nldm::cell_plan {context cell} {
    set files [dict get $context files]
    set function [::asxcap::kit::cell_function [dict get $files verilog] [dict get $files udp] $cell]
    set ports [::asxcap::kit::ports $context $cell]
    set grid [::asxcap::kit::cell_grid [dict get $files lib] $cell]
    set slews {}
    foreach value [dict get $grid index_1] {
        lappend slews [format %.6g $value]
    }
    set loads {}
    foreach value [dict get $grid index_2] {
        lappend loads [format %.6g $value]
    }
    set units [dict create]
    foreach arc [arcs $function] {
        set unit [list [dict get $arc output] [dict get $arc pin]]
        dict lappend units $unit $arc
    }
    return [dict create cell $cell function $function ports $ports \
        area [::asxcap::kit::area [dict get $files lef] $cell] \
        kit_slews $slews kit_loads $loads units $units]
}

proc ::asxcap::nldm::deck_name {cell arc edge pass} {
    set state {}
    dict for {pin value} [dict get $arc state] {
        append state _$pin$value
    }
    return "${cell}_[dict get $arc output]_[dict get $arc pin]${state}_${edge}_p$pass"
}

# Every (output, pin) pair is refined as one grid, shared by its side states
# and both edges.
proc ::asxcap::nldm::characterise {context cells} {
    variable max_passes
    set state [dict create]
    foreach cell $cells {
        set plan [cell_plan $context $cell]
        dict set state $cell plan $plan
        dict for {unit arcs} [dict get $plan units] {
            dict set state $cell grids $unit [list [dict get $plan kit_slews] [dict get $plan kit_loads]]
            dict set state $cell open $unit 1
            dict set state $cell worst $unit 0.0
            dict set state $cell decks $unit 0
            dict set state $cell simulated $unit 0
            dict set state $cell passes $unit 0
            foreach arc $arcs {
                foreach edge {rise fall} {
                    dict set state $cell points [list $arc $edge] {}
                }
            }
        }
    }

    for {set pass 0} {$pass <= $max_passes} {incr pass} {
        set jobs {}
        set owners [dict create]
        foreach cell $cells {
            set plan [dict get $state $cell plan]
            dict for {unit arcs} [dict get $plan units] {
                if {![dict get $state $cell open $unit]} {
                    continue
                }
                lassign [dict get $state $cell grids $unit] slews loads
                foreach arc $arcs {
                    foreach edge {rise fall} {
                        set have [dict get $state $cell points [list $arc $edge]]
                        set needed {}
                        foreach point [probes $slews $loads] {
                            if {![dict exists $have $point] && $point ni $needed} {
                                lappend needed $point
                            }
                        }
                        if {![llength $needed]} {
                            continue
                        }
                        set name [deck_name $cell $arc $edge $pass]
                        lappend jobs [dict create name $name \
                            deck [deck_text $context $cell [dict get $plan ports] $arc $edge $needed] \
                            spiceinit [dict get $context spiceinit] expected [expected [llength $needed]] \
                            check [list ::asxcap::nldm::check_points $context $arc $edge [llength $needed]]]
                        dict set owners $name [list $cell $arc $edge $needed]
                        dict set state $cell decks $unit [expr {[dict get $state $cell decks $unit] + 1}]
                        dict set state $cell simulated $unit [expr {[dict get $state $cell simulated $unit] + [llength $needed]}]
                    }
                }
            }
        }
        if {[llength $jobs]} {
            ::asxcap::say "nldm: pass $pass, [llength $jobs] decks"
            set results [::asxcap::ngspice::run $jobs]
            dict for {name values} $results {
                lassign [dict get $owners $name] cell arc edge needed
                set have [dict get $state $cell points [list $arc $edge]]
                set index 0
                foreach point $needed {
                    dict set have $point [point_values $context $arc $edge $values $index]
                    incr index
                }
                dict set state $cell points [list $arc $edge] $have
            }
        }

        set any_open 0
        foreach cell $cells {
            set plan [dict get $state $cell plan]
            dict for {unit arcs} [dict get $plan units] {
                if {![dict get $state $cell open $unit]} {
                    continue
                }
                lassign [dict get $state $cell grids $unit] slews loads
                lassign [unit_intervals $state $cell $arcs $slews $loads] split_slews split_loads worst
                dict set state $cell worst $unit $worst
                dict set state $cell passes $unit [expr {$pass + 1}]
                if {![llength $split_slews] && ![llength $split_loads]} {
                    dict set state $cell open $unit 0
                    continue
                }
                if {$pass == $max_passes} {
                    continue
                }
                set any_open 1
                dict set state $cell grids $unit [list [refined_axis $slews $split_slews] \
                    [refined_axis $loads $split_loads]]
            }
        }
        if {!$any_open} {
            break
        }
    }
    return $state
}

proc ::asxcap::nldm::check_points {context arc edge count values} {
    for {set index 0} {$index < $count} {incr index} {
        point_values $context $arc $edge $values $index
    }
}

proc ::asxcap::nldm::point_values {context arc edge values index} {
    set vdd [dict get $context vdd]
    set header [dict get $context header]
    set out_edge [output_edge [dict get $arc sense] $edge]
    set settled [dict get $values settled_$index]
    set rail [expr {$out_edge eq "rise" ? $vdd : 0.0}]
    # the deck's verdict on the last run's end, 0 or 1; the printed end value
    # is rounded and only named in the message
    set unsettled [dict get $values unsettled_$index]
    if {![string is double -strict $unsettled] || ($unsettled != 0 && $unsettled != 1)} {
        ::asxcap::fail 545 "nldm: [dict get $arc pin] $edge point $index has settled verdict '$unsettled', not 0 or 1"
    }
    if {$unsettled == 1} {
        ::asxcap::fail 543 "nldm: [dict get $arc pin] $edge point $index ends at $settled V, not settled at $rail V"
    }
    set charge [dict get $values charge_$index]
    if {$edge eq "rise"} {
        set charge [expr {-$charge}]
    }
    if {$charge <= 0} {
        ::asxcap::fail 544 "nldm: [dict get $arc pin] $edge point $index draws no charge from its input ($charge C)"
    }
    return [dict create delay [dict get $values delay_$index] \
        slew [expr {[dict get $values slew_$index] / [dict get $header slew_derate_from_library]}] \
        capacitance [expr {$charge / $vdd}]]
}

# tables for the writer

# a unit still open after the last pass is refused
proc ::asxcap::nldm::cell_view {context state cell} {
    set plan [dict get $state $cell plan]
    set time_unit [dict get $context time_unit]
    set load_unit [dict get $context load_unit]
    set kit_point [list [lindex [dict get $plan kit_slews] 0] [lindex [dict get $plan kit_loads] 0]]

    set misses {}
    dict for {unit open} [dict get $state $cell open] {
        if {$open} {
            lappend misses "[join $unit /]: grid still misses after the last pass,\
                worst [format %.2f [dict get $state $cell worst $unit]] x bound"
        }
    }
    if {[llength $misses]} {
        return [dict create cell $cell misses $misses]
    }

    set capacitance [dict create]
    set groups {}
    dict for {unit arcs} [dict get $plan units] {
        lassign $unit output pin
        lassign [dict get $state $cell grids $unit] slews loads
        set table_of [list apply {{state cell arc edge slews loads quantity scale} {
            set rows {}
            set points [dict get $state $cell points [list $arc $edge]]
            foreach slew $slews {
                set row {}
                foreach load $loads {
                    lappend row [expr {[dict get $points [list $slew $load] $quantity] / $scale}]
                }
                lappend rows $row
            }
            return $rows
        }}]

        set senses {}
        foreach arc $arcs {
            lappend senses [dict get $arc sense]
            foreach edge {rise fall} {
                set value [dict get $state $cell points [list $arc $edge] $kit_point capacitance]
                dict lappend capacitance $pin,$edge [expr {$value / $load_unit}]
            }
        }
        set senses [lsort -unique $senses]

        # one group for each side state when there are several
        if {[llength $arcs] > 1} {
            foreach arc $arcs {
                set group [dict create pin $pin output $output sense [dict get $arc sense] \
                    when [when [dict get $arc state]] sdf_cond [sdf_cond [dict get $arc state]] \
                    index_1 $slews index_2 $loads]
                foreach edge {rise fall} {
                    set out_edge [output_edge [dict get $arc sense] $edge]
                    dict set group cell_$out_edge [{*}$table_of $state $cell $arc $edge $slews $loads delay $time_unit]
                    dict set group ${out_edge}_transition [{*}$table_of $state $cell $arc $edge $slews $loads slew $time_unit]
                }
                lappend groups $group
            }
        }

        # the group without when carries the largest delay and slew over the states at every entry
        set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        set group [dict create pin $pin output $output sense $sense when "" sdf_cond "" \
            index_1 $slews index_2 $loads]
        foreach out_edge {rise fall} {
            set largest [largest_points [edge_tables $state $cell $arcs $out_edge]]
            set delay_rows {}
            set slew_rows {}
            foreach slew $slews {
                set delay_row {}
                set slew_row {}
                foreach load $loads {
                    set pick [dict get $largest [list $slew $load]]
                    lappend delay_row [expr {[dict get $pick delay] / $time_unit}]
                    lappend slew_row [expr {[dict get $pick slew] / $time_unit}]
                }
                lappend delay_rows $delay_row
                lappend slew_rows $slew_row
            }
            dict set group cell_$out_edge $delay_rows
            dict set group ${out_edge}_transition $slew_rows
        }
        lappend groups $group
    }

    set inputs [dict create]
    foreach pin [dict get $plan function inputs] {
        dict set inputs $pin [pin_capacitance $capacitance $cell $pin]
    }
    set max_slew 0.0
    set max_load 0.0
    foreach group $groups {
        set max_slew [expr {max($max_slew, [lindex [dict get $group index_1] end])}]
        set max_load [expr {max($max_load, [lindex [dict get $group index_2] end])}]
    }
    return [dict create cell $cell misses {} area [dict get $plan area] \
        function [dict get $plan function] inputs $inputs groups $groups \
        max_transition $max_slew max_capacitance $max_load]
}
