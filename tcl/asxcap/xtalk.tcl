namespace eval ::asxcap::xtalk {
    variable aggressor sg13g2_buf_8
    variable receiver sg13g2_inv_2
    variable receiver_load 5e-15
    variable aggressor_load 10e-15
    variable coarse 6
    variable refine 3
    variable step_limit 10e-12
    # a misordered case by more than this is refused, never reordered
    variable order_tolerance 0.5e-12
}

# the coupled pair as a subcircuit

# A line of the given length in pi sections: a resistor on each strip per
# segment, and the shunt segment of decks/line_segment.sp at every node, a
# half segment at each end. The ideal line shorts the substrate branches.
proc ::asxcap::xtalk::line_subckt {line length_um segments ideal} {
    set length [expr {$length_um * 1e-6}]
    set piece [expr {$length / $segments}]
    set fit [dict get $line fit]
    set shunt [dict create cg1 [dict get $line capacitance cg1] cg2 [dict get $line capacitance cg2] \
        cm [dict get $line capacitance cm]]
    if {$ideal} {
        dict set shunt r1 1e-12
        dict set shunt r2 1e-12
        dict set shunt rm 1e12
        dict set shunt c1 1e-30
        dict set shunt c2 1e-30
        dict set shunt cmsub 1e-30
    } else {
        foreach {key branch} {1 ground1 2 ground2 m mutual} {
            dict set shunt r$key [expr {1.0 / [dict get $fit $branch G_s_per_m]}]
            dict set shunt [expr {$key eq "m" ? "cmsub" : "c$key"}] [dict get $fit $branch C_f_per_m]
        }
    }
    set parameters [join [lmap {key value} $shunt {format "%s=%.8g" $key $value}]]

    set lines [list ".subckt coupled_line a1 a2 b1 b2"]
    for {set node 0} {$node <= $segments} {incr node} {
        set first [expr {$node == 0 ? "a1" : "n1_$node"}]
        set second [expr {$node == 0 ? "a2" : "n2_$node"}]
        if {$node == $segments} {
            set first b1
            set second b2
        }
        set share [expr {($node == 0 || $node == $segments) ? $piece / 2 : $piece}]
        lappend lines [format "xs%d %s %s line_segment length=%.8g %s" $node $first $second $share $parameters]
        if {$node < $segments} {
            set next1 [expr {$node + 1 == $segments ? "b1" : "n1_[expr {$node + 1}]"}]
            set next2 [expr {$node + 1 == $segments ? "b2" : "n2_[expr {$node + 1}]"}]
            lappend lines [format "r1_%d %s %s %.8g" $node $first $next1 [expr {[dict get $line r1_ohm_per_m] * $piece}]]
            lappend lines [format "r2_%d %s %s %.8g" $node $second $next2 [expr {[dict get $line r2_ohm_per_m] * $piece}]]
        }
    }
    lappend lines ".ends coupled_line"
    return [join $lines \n]
}

# one case

proc ::asxcap::xtalk::opposite {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# Builds the deck of one case: a victim arc, side state and input edge, a
# line length and a far-end load, with every run of the case in one deck.
proc ::asxcap::xtalk::case_deck {context line case} {
    variable aggressor
    variable receiver_load
    variable aggressor_load
    variable coarse
    variable refine
    variable step_limit
    set header [dict get $context header]
    set files [dict get $context files]
    set vdd [dict get $context vdd]
    set cell [dict get $case cell]
    set arc [dict get $case arc]
    set edge [dict get $case edge]
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set sense [dict get $arc sense]
    set out_edge [::asxcap::nldm::output_edge $sense $edge]

    foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        if {[dict get $header $key] != [dict get $header input_threshold_pct_rise]} {
            error "xtalk: the decks take one delay threshold, but the header's $key differs"
        }
    }
    set threshold [expr {[dict get $header input_threshold_pct_rise] / 100.0}]

    # victim levels: the input that holds the output low, and high
    set output_low_input [expr {$sense eq "negative_unate" ? $vdd : 0}]
    set output_high_input [expr {$vdd - $output_low_input}]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]

    set sides {}
    dict for {side value} [dict get $arc state] {
        lappend sides "v$side $side 0 [expr {$value ? $vdd : 0}]"
    }
    set ports [dict get [::asxcap::kit::subckt [dict get $files netlist] $cell] ports]
    set connections [lmap port $ports {string map {VDD vdd VSS vss} $port}]

    # timing
    set slew [dict get $case slew]
    set ramp [::asxcap::nldm::ramp_seconds $context $slew $edge]
    set step [expr {min($step_limit, $slew * [dict get $context time_unit] / 20.0)}]
    set early [expr {300e-12 + $ramp}]
    set capacitance [expr {[dict get $case length_um] * 1e-6 * ([dict get $line capacitance cg1]
        + 2 * [dict get $line capacitance cm]) + [dict get $case load_f]}]
    set resistance [expr {[dict get $line r1_ohm_per_m] * [dict get $case length_um] * 1e-6}]
    set stop [expr {$early + $ramp + 1.5e-9 + 4e4 * $capacitance + 4 * $resistance * $capacitance}]

    set slew_low [expr {$vdd * [dict get $header slew_lower_threshold_pct_$out_edge] / 100.0}]
    set slew_high [expr {$vdd * [dict get $header slew_upper_threshold_pct_$out_edge] / 100.0}]
    set same [expr {$out_edge eq "rise" ? [list 0 $vdd rise_delay] : [list $vdd 0 fall_delay]}]
    set against [expr {$out_edge eq "rise" ? [list $vdd 0 fall_delay] : [list 0 $vdd rise_delay]}]

    set state_text [expr {[dict size [dict get $arc state]] ? " with [::asxcap::nldm::when [dict get $arc state]]" : ""}]
    set text [::asxcap::deck::fill [::asxcap::deck::template xtalk.sp] [dict create \
        title "* crosstalk: $cell $pin $edge to $output $out_edge$state_text, [dict get $line name]\
            [dict get $case length_um] um, [format %.4g [expr {[dict get $case load_f] * 1e15}]] fF,\
            [expr {[dict get $case ideal] ? "ideal ground" : "lossy substrate"}], corner [dict get $context name]" \
        models [dict get $files models] section [dict get $files section] netlist [dict get $files netlist] \
        segment [file join $::asxcap::top decks line_segment.sp] \
        vdd $vdd temp [dict get $context temp] ramp [format %.6g $ramp] tvictim [format %.6g $early] \
        pin $pin sides [join $sides \n] connections [join $connections] cell $cell output $output \
        line [line_subckt $line [dict get $case length_um] [dict get $line segments] [dict get $case ideal]] \
        load [format %.6g [dict get $case load_f]] aggressor_load $aggressor_load \
        receiver_load $receiver_load threshold $threshold step [format %.6g $step] stop [format %.6g $stop] \
        held_low $output_low_input held_high $output_high_input from $from to [expr {$vdd - $from}] \
        edge $edge out_edge $out_edge receiver_edge [opposite $out_edge] \
        slew_from [expr {$out_edge eq "rise" ? $slew_low : $slew_high}] \
        slew_to [expr {$out_edge eq "rise" ? $slew_high : $slew_low}] coarse $coarse refine $refine \
        full [expr {[dict get $case ideal] ? 0 : 1}] \
        same_from [lindex $same 0] same_to [lindex $same 1] same_delay [lindex $same 2] \
        opposite_from [lindex $against 0] opposite_to [lindex $against 1] opposite_delay [lindex $against 2]]]
    return [::asxcap::deck::with_digests $text [dict get $files osdi]]
}

# An ideal-ground deck holds the quiet run alone, for the substrate's own delta.
proc ::asxcap::xtalk::expected {ideal} {
    set quiet {quiet_delay quiet_slew quiet_crossings quiet_settled}
    if {$ideal} {
        return $quiet
    }
    return [concat {glitch_low_peak glitch_low_width aggressor_rise_delay glitch_high_peak glitch_high_width
        aggressor_fall_delay} $quiet {helped_delay helped_offset helped_crossings
        hurt_delay hurt_offset hurt_crossings runs_0 runs_1}]
}
