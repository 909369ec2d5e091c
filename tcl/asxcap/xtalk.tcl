namespace eval ::asxcap::xtalk {
    variable aggressor sg13g2_buf_8
    variable receiver sg13g2_inv_2
    variable receiver_load 5e-15
    variable aggressor_load 10e-15
    variable coarse 5
    variable refine 2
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
            [expr {[dict get $case ideal] ? "ideal ground" : "lossy substrate"}], [dict get $case mode] runs,\
            [dict get $line segments] segments, corner [dict get $context name]" \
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
        full [expr {[dict get $case mode] eq "full" ? 1 : 0}] \
        same_from [lindex $same 0] same_to [lindex $same 1] same_delay [lindex $same 2] \
        opposite_from [lindex $against 0] opposite_to [lindex $against 1] opposite_delay [lindex $against 2]]]
    return [::asxcap::deck::with_digests $text [dict get $files osdi]]
}

# A quiet deck holds the quiet run alone, for the substrate's own delta and
# the segment count.
proc ::asxcap::xtalk::expected {mode} {
    set quiet {quiet_delay quiet_slew quiet_crossings quiet_settled}
    if {$mode eq "quiet"} {
        return $quiet
    }
    return [concat {glitch_low_peak glitch_low_width aggressor_rise_delay glitch_high_peak glitch_high_width
        aggressor_fall_delay} $quiet {helped_delay helped_offset helped_crossings
        hurt_delay hurt_offset hurt_crossings runs_0 runs_1}]
}

# the line of a layer

# A kit pair at minimum width and spacing on the given layer, with [C] from
# the source rule, the substrate fit inside the passive band and the strip
# resistance at the corner temperature.
proc ::asxcap::xtalk::build_line {context layer solver segments} {
    set stack [::asxcap::line::stack]
    set name [string tolower $layer]_pair
    set geometry [::asxcap::line::kit_pair $name $layer]
    set capacitance [::asxcap::capsource::choose $geometry $solver]
    set band [::asxcap::line::band $geometry 20e9 200]
    set fit [::asxcap::line::fit_substrate $geometry [dict get $band top]]
    set sheet [::asxcap::stack::sheet_resistance $stack $layer [dict get $context temp]]
    set resistance [expr {[dict get $sheet value] / ([dict get $geometry w1_um] * 1e-6)}]
    return [dict create name $name layer $layer geometry $geometry capacitance $capacitance fit $fit \
        r1_ohm_per_m $resistance r2_ohm_per_m $resistance sheet $sheet segments $segments]
}

# The smallest of 8, 16, 32 and 64 segments for which doubling moves the
# quiet delay of the longest line by under 0.5%.
proc ::asxcap::xtalk::segment_count {context layer solver victim longest} {
    set counts {8 16 32 64 128}
    set jobs {}
    foreach count $counts {
        set line [build_line $context $layer $solver $count]
        set case [dict merge $victim [dict create length_um $longest load_f 1e-15 ideal 0 mode quiet]]
        lappend jobs [dict create name segments_${layer}_$count deck [case_deck $context $line $case] \
            spiceinit [dict get $context spiceinit] expected [expected quiet]]
    }
    set results [::asxcap::ngspice::run $jobs]
    set changes {}
    foreach count [lrange $counts 0 end-1] next [lrange $counts 1 end] {
        set delay [dict get $results segments_${layer}_$count quiet_delay]
        set finer [dict get $results segments_${layer}_$next quiet_delay]
        set change [expr {100.0 * abs($finer - $delay) / $delay}]
        lappend changes "$count to $next: [format %.3f $change]%"
        if {$change < 0.5} {
            return [dict create segments $count changes $changes]
        }
    }
    error "xtalk: $layer needs more than 64 segments on $longest um ([join $changes {, }])"
}

# tables

proc ::asxcap::xtalk::log_axis {low high count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [format %.4g [expr {$low * pow($high / double($low), $index / double($count - 1))}]]
    }
    return $values
}

# victim arcs and edges of a cell, every sensitising side state
proc ::asxcap::xtalk::victims {context cells pins} {
    set files [dict get $context files]
    set victims {}
    foreach cell $cells {
        set function [::asxcap::kit::cell_function [dict get $files verilog] [dict get $files udp] $cell]
        set grid [::asxcap::kit::cell_grid [dict get $files lib] $cell]
        foreach arc [::asxcap::nldm::arcs $function] {
            if {[llength $pins] && "$cell/[dict get $arc pin]" ni $pins} {
                continue
            }
            foreach edge {rise fall} {
                lappend victims [dict create cell $cell arc $arc edge $edge \
                    slew [lindex [dict get $grid index_1] 1] max_load [lindex [dict get $grid index_2] end]]
            }
        }
    }
    return $victims
}

proc ::asxcap::xtalk::victim_name {victim} {
    set state {}
    dict for {pin value} [dict get $victim arc state] {
        append state _$pin$value
    }
    return "[dict get $victim cell]_[dict get $victim arc pin]${state}_[dict get $victim edge]"
}

# The verdict on one case: ok, or noise where the held victim's glitch
# reaches the delay threshold, or misordered where helped or hurt lies on the
# wrong side of quiet. Such cases stay in the table, marked, and are never
# reordered.
proc ::asxcap::xtalk::verdict {values out_edge vdd threshold} {
    variable order_tolerance
    set peak [dict get $values [expr {$out_edge eq "rise" ? "glitch_high_peak" : "glitch_low_peak"}]]
    if {$peak >= $threshold * $vdd} {
        return noise
    }
    set quiet [dict get $values quiet_delay]
    if {[dict get $values helped_delay] > $quiet + $order_tolerance
            || [dict get $values hurt_delay] < $quiet - $order_tolerance} {
        return misordered
    }
    return ok
}

# Runs every case of the given victims on the grid, a lossy full deck and an
# ideal-ground quiet deck a point, and returns the tables.
proc ::asxcap::xtalk::characterise {context line victims lengths load_count} {
    set vdd [dict get $context vdd]
    set threshold [expr {[dict get $context header output_threshold_pct_rise] / 100.0}]
    set jobs {}
    set owners [dict create]
    foreach victim $victims {
        set loads [log_axis 1e-15 [expr {[dict get $victim max_load] * [dict get $context load_unit]}] $load_count]
        set name [victim_name $victim]
        foreach length $lengths {
            foreach load $loads {
                foreach ideal {0 1} mode {full quiet} {
                    set case [dict merge $victim [dict create length_um $length load_f $load ideal $ideal mode $mode]]
                    set job xt_${name}_${length}_[format %.4g [expr {$load * 1e15}]]_$mode
                    lappend jobs [dict create name $job deck [case_deck $context $line $case] \
                        spiceinit [dict get $context spiceinit] expected [expected $mode] \
                        check [list ::asxcap::xtalk::check_settled $victim $vdd]]
                    dict set owners $job [list $name $length $load $mode]
                }
            }
        }
    }
    set started [clock milliseconds]
    set results [::asxcap::ngspice::run $jobs]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set tables [dict create]
    foreach victim $victims {
        set name [victim_name $victim]
        set loads [log_axis 1e-15 [expr {[dict get $victim max_load] * [dict get $context load_unit]}] $load_count]
        set out_edge [::asxcap::nldm::output_edge [dict get $victim arc sense] [dict get $victim edge]]
        set points [dict create]
        foreach length $lengths {
            foreach load $loads {
                set key [format %.4g [expr {$load * 1e15}]]
                set full [dict get $results xt_${name}_${length}_${key}_full]
                set quiet [dict get $results xt_${name}_${length}_${key}_quiet]
                set values [dict merge $full [dict create ideal_quiet_delay [dict get $quiet quiet_delay]]]
                dict set values status [verdict $full $out_edge $vdd $threshold]
                dict set points [list $length $load] $values
            }
        }
        dict set tables $name [dict create victim $victim out_edge $out_edge lengths_um $lengths \
            loads_f $loads points $points]
    }
    return [dict create tables $tables decks [llength $jobs] seconds $seconds]
}

proc ::asxcap::xtalk::check_settled {victim vdd values} {
    set out_edge [::asxcap::nldm::output_edge [dict get $victim arc sense] [dict get $victim edge]]
    set rail [expr {$out_edge eq "rise" ? $vdd : 0.0}]
    if {abs([dict get $values quiet_settled] - $rail) > 0.02 * $vdd} {
        error "xtalk: the quiet victim ends at [dict get $values quiet_settled] V, not settled at $rail V"
    }
}

# command line

namespace eval ::asxcap::xtalk {
    variable six {sg13g2_inv_2 sg13g2_buf_8 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xor2_1}
    # CI's fixed sample, cut to fit its time limit
    variable sample {sg13g2_inv_2_A_rise sg13g2_inv_2_A_fall sg13g2_xor2_1_A_B0_rise}
}

proc ::asxcap::xtalk_command {arguments} {
    set options [options $arguments [dict create corner tt set sample layer Metal2 solver build/solver \
        build build out "" report "" lengths 7 loads 5 run ""]]
    set corner [dict get $options corner]
    set out [dict get $options out]
    if {$out eq ""} {
        set out [file join [dict get $options build] xtalk $corner.tcl]
    }
    ngspice::configure [dict get $options build]
    set context [nldm::corner $corner]

    set victims [xtalk::victims $context $xtalk::six {}]
    if {[dict get $options set] eq "sample"} {
        set victims [lmap victim $victims {
            expr {[xtalk::victim_name $victim] in $xtalk::sample ? $victim : [continue]}
        }]
        if {[llength $victims] != [llength $xtalk::sample]} {
            error "xtalk: the sample names a victim that the cells do not have"
        }
    } elseif {[dict get $options set] ne "full"} {
        error "xtalk: --set is sample or full, not '[dict get $options set]'"
    }

    set started [clock milliseconds]
    set longest 2000
    set segments [xtalk::segment_count $context [dict get $options layer] [dict get $options solver] \
        [lindex $victims 0] $longest]
    set line [xtalk::build_line $context [dict get $options layer] [dict get $options solver] \
        [dict get $segments segments]]
    set lengths [xtalk::log_axis 50 $longest [dict get $options lengths]]
    set result [xtalk::characterise $context $line $victims $lengths [dict get $options loads]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set command "asxcap xtalk [join $arguments]"
    set provenance [dict create command $command run [dict get $options run] corner $corner \
        line $line segment_rule $segments decks [dict get $result decks] seconds $seconds]
    write_file $out "# written by $command\n[list set xtalk($corner) [dict create provenance $provenance \
        tables [dict get $result tables]]]\n"

    set lines [list "written by $command[expr {[dict get $options run] ne "" ? ", in [dict get $options run]" : ""}]" \
        "crosstalk at $corner on [dict get $line name]: [llength $victims] victim arcs and edges,\
        [dict get $result decks] decks in [format %.0f $seconds] s on $ngspice::workers workers" \
        "  \[C\] from [dict get $line capacitance source]: [dict get $line capacitance reason]" \
        [format "  substrate fit to %.4g GHz: ground G %.4g S/m (worst %.3g), C %.4g F/m (worst %.3g); mutual G %.4g S/m (worst %.3g), C %.4g F/m (worst %.3g)" \
            [expr {[dict get $line fit band_top_hz] / 1e9}] \
            [dict get $line fit ground1 G_s_per_m] [dict get $line fit ground1 worst_G_s_per_m] \
            [dict get $line fit ground1 C_f_per_m] [dict get $line fit ground1 worst_C_f_per_m] \
            [dict get $line fit mutual G_s_per_m] [dict get $line fit mutual worst_G_s_per_m] \
            [dict get $line fit mutual C_f_per_m] [dict get $line fit mutual worst_C_f_per_m]] \
        "  [dict get $segments segments] segments ([join [dict get $segments changes] {, }] on $longest um)"]
    dict for {name table} [dict get $result tables] {
        set counts [dict create ok 0 noise 0 misordered 0]
        set deltas {}
        set substrate {}
        dict for {point values} [dict get $table points] {
            dict incr counts [dict get $values status]
            set quiet [dict get $values quiet_delay]
            lappend substrate [expr {100.0 * ($quiet - [dict get $values ideal_quiet_delay]) / [dict get $values ideal_quiet_delay]}]
            if {[dict get $values status] eq "ok"} {
                lappend deltas [expr {([dict get $values hurt_delay] - $quiet) * 1e12}] \
                    [expr {([dict get $values helped_delay] - $quiet) * 1e12}]
            }
        }
        set range [expr {[llength $deltas] ? [format "%+.1f to %+.1f ps" [tcl::mathfunc::min {*}$deltas] \
            [tcl::mathfunc::max {*}$deltas]] : "none"}]
        lappend lines [format "  %-28s ok %2d, noise %2d, misordered %2d; deltas %s; substrate on quiet %+.1f%% to %+.1f%%" \
            $name [dict get $counts ok] [dict get $counts noise] [dict get $counts misordered] $range \
            [tcl::mathfunc::min {*}$substrate] [tcl::mathfunc::max {*}$substrate]]
    }
    say [join $lines \n]
    if {[dict get $options report] ne ""} {
        write_file [dict get $options report] "[join $lines \n]\n"
    }
    return 0
}
