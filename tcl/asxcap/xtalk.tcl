namespace eval ::asxcap::xtalk {
    # The largest sample of wave, refined by a parabola through it and its two
    # neighbours, because a sampled peak moves with the step by several mV.
    variable peak_block {let index = vector(length(wave))
let top = vecmax(wave)
let k = floor(mean((wave ge top) * index) / mean(wave ge top))
if k > 0
  if k < length(wave) - 1
    let u0 = time[k - 1] - time[k]
    let u2 = time[k + 1] - time[k]
    let d0 = wave[k - 1] - wave[k]
    let d2 = wave[k + 1] - wave[k]
    let curve = (d0 / u0 - d2 / u2) / (u0 - u2)
    if curve < 0
      let slope = d0 / u0 - curve * u0
      let top = wave[k] - slope * slope / (4 * curve)
    end
  end
end}
    variable aggressor sg13g2_buf_8
    variable receiver sg13g2_inv_2
    variable receiver_load 5e-15
    variable aggressor_load 10e-15
    variable coarse 7
    variable golden 8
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
    variable peak_block
    variable aggressor
    variable receiver_load
    variable aggressor_load
    variable coarse
    variable golden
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
    set step [expr {[dict exists $case step] ? [dict get $case step] : [committed_step $slew]}]
    set early [expr {300e-12 + $ramp}]
    set stop [expr {$early + $ramp + [first_runs_settle $context $line $case]}]

    set slew_low [expr {$vdd * [dict get $header slew_lower_threshold_pct_$out_edge] / 100.0}]
    set slew_high [expr {$vdd * [dict get $header slew_upper_threshold_pct_$out_edge] / 100.0}]
    set same [expr {$out_edge eq "rise" ? [list 0 $vdd rise_delay] : [list $vdd 0 fall_delay]}]
    set against [expr {$out_edge eq "rise" ? [list $vdd 0 fall_delay] : [list 0 $vdd rise_delay]}]

    set scan [expr {[dict exists $case coarse] ? [dict get $case coarse] : $coarse}]
    set steps [expr {[dict exists $case golden] ? [dict get $case golden] : $golden}]

    # a case with fixed offsets runs each direction once, at its offset
    set fixed [dict exists $case offsets]
    set offsets [expr {$fixed ? [dict get $case offsets] : {same 0 opposite 0}}]
    if {$fixed} {
        set scan 1
    }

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
        peak $peak_block edge $edge out_edge $out_edge receiver_edge [opposite $out_edge] rail [expr {$out_edge eq "rise" ? $vdd : 0}] \
        slew_from [expr {$out_edge eq "rise" ? $slew_low : $slew_high}] \
        slew_to [expr {$out_edge eq "rise" ? $slew_high : $slew_low}] coarse $scan golden $steps \
        full [expr {[dict get $case mode] eq "full" ? 1 : 0}] fixed $fixed \
        same_offset [format %.6g [dict get $offsets same]] opposite_offset [format %.6g [dict get $offsets opposite]] \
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
    return [concat {glitch_low_peak glitch_low_width glitch_low_settled aggressor_rise_delay glitch_high_peak
        glitch_high_width glitch_high_settled aggressor_fall_delay} $quiet {helped_delay helped_offset
        helped_crossings hurt_delay hurt_offset hurt_crossings runs_0 runs_1 search_unsettled}]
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

proc ::asxcap::xtalk::segment_count {context layer solver victim longest} {
    return [pick_segments "$layer on $longest um" \
        [list ::asxcap::xtalk::segment_delay $context $layer $solver $victim $longest]]
}

proc ::asxcap::xtalk::segment_delay {context layer solver victim longest count} {
    set line [build_line $context $layer $solver $count]
    set case [dict merge $victim [dict create length_um $longest load_f 1e-15 ideal 0 mode quiet]]
    set name segments_${layer}_$count
    set results [::asxcap::ngspice::run [list [dict create name $name deck [case_deck $context $line $case] \
        spiceinit [dict get $context spiceinit] expected [expected quiet]]]]
    return [dict get $results $name quiet_delay]
}

# the least of 8, 16, 32 and 64 segments whose doubling moves the quiet
# delay of the longest line by under 0.5%
proc ::asxcap::xtalk::pick_segments {label measure} {
    set delays [dict create]
    set changes {}
    foreach count {8 16 32 64} {
        foreach run [list $count [expr {2 * $count}]] {
            if {![dict exists $delays $run]} {
                set delay [{*}$measure $run]
                if {![::asxcap::is_number $delay] || $delay <= 0} {
                    error "xtalk: the quiet delay with $run segments is '$delay', not a positive number"
                }
                dict set delays $run $delay
            }
        }
        set delay [dict get $delays $count]
        set finer [dict get $delays [expr {2 * $count}]]
        set change [expr {100.0 * abs($finer - $delay) / $delay}]
        lappend changes "$count to [expr {2 * $count}]: [format %.3f $change]%"
        if {$change < 0.5} {
            return [dict create segments $count changes $changes]
        }
    }
    error "xtalk: $label needs more than 64 segments ([join $changes {, }])"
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

# The verdict on one case: ok, or noise where either held victim's glitch
# reaches the delay threshold, or misordered where helped or hurt lies on the
# wrong side of quiet. Either glitch counts, because an aggressor that can pull
# the held victim across sets the helped delay of the edge that ends there as
# much as the hurt delay of the other. Such cases stay in the table, marked,
# and are never reordered.
proc ::asxcap::xtalk::verdict {values out_edge vdd threshold} {
    variable order_tolerance
    foreach peak [list [dict get $values glitch_low_peak] [dict get $values glitch_high_peak]] {
        if {$peak >= $threshold * $vdd} {
            return noise
        }
    }
    set quiet [dict get $values quiet_delay]
    if {[dict get $values helped_delay] > $quiet + $order_tolerance
            || [dict get $values hurt_delay] < $quiet - $order_tolerance} {
        return misordered
    }
    return ok
}

# Every run must end settled, the searched ones included, because a run cut
# before its last crossing reads an earlier one.
proc ::asxcap::xtalk::check_settled {victim vdd values} {
    set out_edge [::asxcap::nldm::output_edge [dict get $victim arc sense] [dict get $victim edge]]
    set rail [expr {$out_edge eq "rise" ? $vdd : 0.0}]
    set limit [expr {0.02 * $vdd}]
    if {abs([dict get $values quiet_settled] - $rail) > $limit} {
        error "xtalk: the quiet victim ends at [dict get $values quiet_settled] V, not settled at $rail V"
    }
    if {[dict exists $values search_unsettled] && [dict get $values search_unsettled] > $limit} {
        error "xtalk: a searched run ends [dict get $values search_unsettled] V from its rail, not settled"
    }
    foreach {key rail} [list glitch_low_settled 0.0 glitch_high_settled $vdd] {
        if {[dict exists $values $key] && abs([dict get $values $key] - $rail) > $limit} {
            error "xtalk: the held victim of $key ends at [dict get $values $key] V, not settled at $rail V"
        }
    }
}

# command line

namespace eval ::asxcap::xtalk {
    variable six {sg13g2_inv_2 sg13g2_buf_8 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xor2_1}
    # CI's fixed sample, cut to fit its time limit; make xtalk runs the rest
    variable sample {sg13g2_inv_2_A_rise sg13g2_inv_2_A_fall}
    # the step study's cases, a strong and a weak victim
    variable study {sg13g2_inv_2_A_rise sg13g2_inv_2_A_fall sg13g2_xor2_1_A_B0_rise sg13g2_xor2_1_A_B0_fall}
}

proc ::asxcap::xtalk_command {arguments} {
    set options [options $arguments [dict create corner tt set sample layer Metal2 solver build/solver \
        build build out "" report "" lengths 7 loads 5 run "" pending "" deck-limit $xtalk::deck_limit \
        passes $xtalk::passes]]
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
    xtalk::measure_drivers $context [concat [lmap victim $victims {
        list [dict get $victim cell] [dict get $victim arc] [dict get $victim edge] [dict get $victim slew]
    }] [xtalk::fixed_drivers [dict get [lindex $victims 0] slew]]]
    set longest 2000
    set segments [xtalk::segment_count $context [dict get $options layer] [dict get $options solver] \
        [lindex $victims 0] $longest]
    set line [xtalk::build_line $context [dict get $options layer] [dict get $options solver] \
        [dict get $segments segments]]
    set lengths [xtalk::log_axis 50 $longest [dict get $options lengths]]
    set named [dict create]
    set out_edges [dict create]
    set grids [dict create]
    foreach victim $victims {
        set name [xtalk::victim_name $victim]
        dict set named $name $victim
        dict set out_edges $name [nldm::output_edge [dict get $victim arc sense] [dict get $victim edge]]
        dict set grids $name [dict create lengths $lengths loads [xtalk::log_axis 1e-15 \
            [expr {[dict get $victim max_load] * [dict get $context load_unit]}] [dict get $options loads]]]
    }
    set limit [dict get $options deck-limit]
    set built [xtalk::build_tables [list ::asxcap::xtalk::measure $context $line $named] $named $out_edges \
        $grids $limit [dict get $options passes]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set tables [dict create]
    set played [dict create]
    set decks 0
    dict for {name outcome} $built {
        dict set tables $name [dict get $outcome table]
        dict set played $name [dict get $outcome played]
        incr decks [dict get $outcome decks]
    }

    set command "asxcap xtalk [join $arguments]"
    set provenance [dict create command $command run [dict get $options run] corner $corner \
        line $line segment_rule $segments decks $decks seconds $seconds]
    write_file $out "# written by $command\n[list set xtalk($corner) [dict create provenance $provenance \
        tables $tables]]\n"

    set lines [list "written by $command[expr {[dict get $options run] ne "" ? ", in [dict get $options run]" : ""}]" \
        "crosstalk at $corner on [dict get $line name]: [llength $victims] victim arcs and edges,\
        $decks decks (grid, playback and edge midpoints) in [format %.0f $seconds] s on $ngspice::workers workers,\
        at most [dict get $options passes] refinement passes and $limit decks an arc" \
        "  \[C\] from [dict get $line capacitance source]: [dict get $line capacitance reason]" \
        [format "  substrate fit to %.4g GHz: ground G %.4g S/m (worst %.3g), C %.4g F/m (worst %.3g); mutual G %.4g S/m (worst %.3g), C %.4g F/m (worst %.3g)" \
            [expr {[dict get $line fit band_top_hz] / 1e9}] \
            [dict get $line fit ground1 G_s_per_m] [dict get $line fit ground1 worst_G_s_per_m] \
            [dict get $line fit ground1 C_f_per_m] [dict get $line fit ground1 worst_C_f_per_m] \
            [dict get $line fit mutual G_s_per_m] [dict get $line fit mutual worst_G_s_per_m] \
            [dict get $line fit mutual C_f_per_m] [dict get $line fit mutual worst_C_f_per_m]] \
        "  [dict get $segments segments] segments ([join [dict get $segments changes] {, }] on $longest um)"]
    dict for {name table} $tables {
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
        lappend lines [format "  %-28s %d lengths by %d loads, ok %2d, noise %2d, misordered %2d; deltas %s; substrate on quiet %+.1f%% to %+.1f%%" \
            $name [llength [dict get $table lengths_um]] [llength [dict get $table loads_f]] \
            [dict get $counts ok] [dict get $counts noise] [dict get $counts misordered] $range \
            [tcl::mathfunc::min {*}$substrate] [tcl::mathfunc::max {*}$substrate]]
        lappend lines "    [dict get $built $name decks] decks"
        foreach step [dict get $built $name history] {
            lappend lines "    $step"
        }
    }

    # playback: every arc that misses is left out and must stand on signoff/pending
    set expected {}
    lappend lines "  playback at unseen points (5% or 2 ps, glitch peaks 10 mV; an arc with no point in its ok domain fails):"
    dict for {name outcome} $played {
        set worst [dict get $outcome worst]
        lappend lines [format "    %-28s %2d points in the ok domain, %2d outside it (glitches only), %3d misses, worst %.2f of its bound (%s at %s), %s" \
            $name [dict get $outcome points] [dict get $outcome outside] [dict get $outcome misses] \
            [dict get $outcome worst_ratio] [lindex $worst 1] [lindex $worst 0] \
            [expr {[dict get $outcome passed] ? "passes" : "fails"}]]
        if {![dict get $outcome passed]} {
            lappend expected [xtalk::pending_row $name $outcome [dict get $built $name history]]
        }
    }
    say [join $lines \n]
    if {[dict get $options report] ne ""} {
        write_file [dict get $options report] "[join $lines \n]\n"
    }
    if {[dict get $options pending] ne ""} {
        set rows [lmap row [pending::parse [dict get $options pending]] {
            expr {[string match xtalk:sg13g2_* [lindex $row 0]] ? $row : [continue]}
        }]
        set found [xtalk::disagreements $expected $rows [dict keys $played]]
        if {[llength $found]} {
            error "signoff/pending and the playback disagree:\n[join $found \n]\nrows the playback gives:\n[join [lmap row $expected {format {%-36s %s} {*}$row}] \n]"
        }
    }
    return 0
}

# The arcs whose playback misses must stand on signoff/pending, with the
# measured error, and no arc that passes may.
proc ::asxcap::xtalk::disagreements {expected rows played} {
    set listed [dict create]
    foreach row $rows {
        if {[string range [lindex $row 0] 6 end] in $played} {
            dict set listed {*}$row
        }
    }
    return [::asxcap::pending::disagreements $expected $listed playback "its playback passes"]
}

# reading the tables

namespace eval ::asxcap::xtalk {
    variable quantities {quiet_delay helped_delay hurt_delay glitch_low_peak glitch_high_peak
        glitch_low_width glitch_high_width}
    # the specification's bounds against direct runs
    variable limit_pct 5.0
    variable limit_seconds 2e-12
    variable limit_volts 0.010
    # a direct run's own offset sweep, finer than the tables' and on other offsets
    variable playback_coarse 13
    variable playback_golden 10
}

# The crossing count changes where a victim is pushed back across its
# threshold, and the hurt delay may jump there. A table's breaks, each a load
# and the lengths on either side of such a change, make the reader take the
# larger hurt and the smaller helped delay of the two sides inside them.
proc ::asxcap::xtalk::read_table {table length load} {
    variable quantities
    set lengths [dict get $table lengths_um]
    set loads [dict get $table loads_f]
    set points [dict get $table points]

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

# playback

# Unseen points: the centre of every grid cell (midway in ln L and in load),
# and one point three quarters into the last interval of each axis. A cell
# with a noise or misordered corner lies outside the table's domain.
proc ::asxcap::xtalk::playback_points {table} {
    set lengths [dict get $table lengths_um]
    set loads [dict get $table loads_f]
    set points [dict get $table points]
    set inside {}
    set outside {}
    foreach {i j point} [unseen_points $lengths $loads] {
        set statuses {}
        foreach l [lrange $lengths $i $i+1] {
            foreach c [lrange $loads $j $j+1] {
                lappend statuses [dict get $points [list $l $c] status]
            }
        }
        if {[lsort -unique $statuses] eq "ok"} {
            lappend inside $point
        } else {
            lappend outside $point
        }
    }
    return [list $inside $outside]
}

# each unseen point with the indices of its grid cell
proc ::asxcap::xtalk::unseen_points {lengths loads} {
    set found {}
    for {set i 0} {$i < [llength $lengths] - 1} {incr i} {
        for {set j 0} {$j < [llength $loads] - 1} {incr j} {
            set l0 [lindex $lengths $i]
            set l1 [lindex $lengths $i+1]
            set c0 [lindex $loads $j]
            set c1 [lindex $loads $j+1]
            lappend found $i $j [list [length_midpoint $l0 $l1] [load_midpoint $c0 $c1]]
            if {$i == [llength $lengths] - 2 && $j == 0} {
                lappend found $i $j [list [format %.4g [expr {exp(log($l0) + 0.75 * log(double($l1) / $l0))}]] [format %.4g $c0]]
            }
            if {$j == [llength $loads] - 2 && $i == 0} {
                lappend found $i $j [list [format %.4g $l0] [format %.4g [expr {$c0 + 0.75 * ($c1 - $c0)}]]]
            }
        }
    }
    return $found
}

# rows of quantity, model, direct, error and bound, in seconds or volts; a
# point outside the ok domain has no finite hurt delay, so only its glitches
# are compared
proc ::asxcap::xtalk::compare_point {model direct {domain ok}} {
    variable limit_pct
    variable limit_seconds
    variable limit_volts
    set rows {}
    set pairs [list]
    set timed {glitch_low_width glitch_high_width}
    if {$domain eq "ok"} {
        set timed [concat {quiet_delay helped_delay hurt_delay} $timed]
    }
    foreach quantity $timed {
        lappend pairs $quantity [dict get $model $quantity] [dict get $direct $quantity] time
    }
    if {$domain eq "ok"} {
        lappend pairs hurt_delta [expr {[dict get $model hurt_delay] - [dict get $model quiet_delay]}] \
            [expr {[dict get $direct hurt_delay] - [dict get $direct quiet_delay]}] time
        lappend pairs helped_delta [expr {[dict get $model quiet_delay] - [dict get $model helped_delay]}] \
            [expr {[dict get $direct quiet_delay] - [dict get $direct helped_delay]}] time
    }
    foreach quantity {glitch_low_peak glitch_high_peak} {
        lappend pairs $quantity [dict get $model $quantity] [dict get $direct $quantity] volts
    }
    foreach {quantity value reference kind} $pairs {
        set bound [expr {$kind eq "volts" ? $limit_volts : max($limit_pct / 100.0 * abs($reference), $limit_seconds)}]
        lappend rows [list $quantity $value $reference [expr {$value - $reference}] $bound]
    }
    return $rows
}

proc ::asxcap::xtalk::playback_misses {rows} {
    set found {}
    foreach row $rows {
        if {abs([lindex $row 3]) > [lindex $row 4]} {
            lappend found $row
        }
    }
    return $found
}

proc ::asxcap::xtalk::playback_job {name point} {
    lassign $point length load
    return pb_${name}_${length}_[format %.4g [expr {$load * 1e15}]]
}

# Each arc's rows, misses and worst row by the ratio of error to bound. An
# arc with no unseen point inside its ok domain has compared no delay, so it
# fails.
proc ::asxcap::xtalk::judge_playback {tables results} {
    set played [dict create]
    dict for {name table} $tables {
        lassign [playback_points $table] inside outside
        set rows {}
        foreach point $inside {
            lappend rows {*}[judge_point $name $table $results $point ok]
        }
        foreach point $outside {
            lappend rows {*}[judge_point $name $table $results $point outside]
        }
        set worst {}
        set worst_ratio -1.0
        set misses 0
        foreach row $rows {
            set ratio [expr {abs([lindex $row 4]) / [lindex $row 5]}]
            if {$ratio > 1} {
                incr misses
            }
            if {$ratio > $worst_ratio} {
                set worst_ratio $ratio
                set worst $row
            }
        }
        dict set played $name [dict create points [llength $inside] outside [llength $outside] \
            rows $rows misses $misses worst $worst worst_ratio $worst_ratio \
            passed [expr {[llength $inside] > 0 && $misses == 0}]]
    }
    return $played
}

proc ::asxcap::xtalk::judge_point {name table results point domain} {
    lassign $point length load
    set job [playback_job $name $point]
    if {![dict exists $results $job]} {
        error "xtalk: playback of $name has no direct run at $length um and $load F"
    }
    set model [read_table $table $length $load]
    return [lmap row [compare_point $model [dict get $results $job] $domain] {list $point {*}$row}]
}

# the pending row of an arc whose playback misses
proc ::asxcap::xtalk::pending_row {name result {history {}}} {
    lassign [dict get $result worst] point quantity model direct error bound
    set unit [expr {[string match glitch_*_peak $quantity] ? "mV" : "ps"}]
    set scale [expr {$unit eq "mV" ? 1e3 : 1e12}]
    set worst [format "worst %s at %s um and %.4g fF, table %.1f against direct %.1f %s (bound %.1f %s)" \
        $quantity [lindex $point 0] [expr {[lindex $point 1] * 1e15}] [expr {$model * $scale}] \
        [expr {$direct * $scale}] $unit [expr {$bound * $scale}] $unit]
    set passes [llength [lsearch -all $history "pass *: splits *"]]
    set stop [format " after %d refinement %s" $passes [expr {$passes == 1 ? "pass" : "passes"}]]
    if {[regexp {deck limit of (\d+)} [lindex $history end] -> limit]} {
        append stop ", stopped at its deck limit of $limit"
    }
    if {[dict get $result points] == 0} {
        return [list xtalk:$name [format "left out: no unseen point inside its ok domain, so no delay was played back%s; %d glitch values at %d noise points, %s" \
            $stop [llength [dict get $result rows]] [dict get $result outside] $worst]]
    }
    return [list xtalk:$name [format "left out: playback misses at %d of %d values%s; %s" \
        [dict get $result misses] [llength [dict get $result rows]] $stop $worst]]
}

# datasheets

# One Markdown page a cell, with SVG plots of the delays against length at the
# lightest and a middle load, the glitch peaks and the substrate's own delta.
proc ::asxcap::datasheet_command {arguments} {
    set options [options $arguments [dict create tables build/xtalk/tt.tcl corner tt out doc/datasheets source ""]]
    set path [dict get $options tables]
    set source [expr {[dict get $options source] ne "" ? [dict get $options source] : $path}]
    set corner [dict get $options corner]
    if {[catch {uplevel #0 [list source $path]} message]} {
        error "datasheet: $path cannot be read: [string range $message 0 200]"
    }
    if {![info exists ::xtalk($corner)]} {
        error "datasheet: $path holds no crosstalk tables for $corner"
    }
    set data $::xtalk($corner)
    set provenance [dict get $data provenance]
    set run [dict get $provenance run]
    set out [dict get $options out]
    set cells [dict create]
    dict for {name table} [dict get $data tables] {
        dict lappend cells [dict get $table victim cell] $name
    }

    dict for {cell names} $cells {
        set lines [list "# $cell crosstalk at $corner" "" \
            "Written by asxcap datasheet from $source, made by `[dict get $provenance command]` in $run." \
            "The victim drives [dict get $provenance line name] ([dict get $provenance line capacitance source]\
            \[C\]: [dict get $provenance line capacitance reason]) beside a sg13g2_buf_8 aggressor." \
            "Points marked noise, where the held victim's glitch reaches the delay threshold, are left out of the plots." \
            "An arc whose playback against direct runs misses is left out of the written views; the playback\
            report of the same run and signoff/pending name such arcs with their measured error." ""]
        foreach name $names {
            set table [dict get $data tables $name]
            set loads [dict get $table loads_f]
            set picked [list [lindex $loads 0] [lindex $loads [expr {[llength $loads] / 2}]]]
            set delays {}
            set glitches {}
            set substrate {}
            foreach load $picked {
                set tag [format "%.3g fF" [expr {$load * 1e15}]]
                foreach quantity {quiet_delay helped_delay hurt_delay} label {quiet helped hurt} {
                    set points {}
                    foreach length [dict get $table lengths_um] {
                        set entry [dict get $table points [list $length $load]]
                        if {[dict get $entry status] eq "ok"} {
                            lappend points $length [expr {[dict get $entry $quantity] * 1e12}]
                        }
                    }
                    if {[llength $points]} {
                        lappend delays [dict create label "$label, $tag" points $points]
                    }
                }
                set glitch {}
                set delta {}
                foreach length [dict get $table lengths_um] {
                    set entry [dict get $table points [list $length $load]]
                    lappend glitch $length [expr {[dict get $entry [expr {[dict get $table out_edge] eq "rise" \
                        ? "glitch_high_peak" : "glitch_low_peak"}]] * 1e3}]
                    lappend delta $length [expr {([dict get $entry quiet_delay] - [dict get $entry ideal_quiet_delay]) * 1e12}]
                }
                lappend glitches [dict create label "against the edge, $tag" points $glitch]
                lappend substrate [dict create label $tag points $delta]
            }
            set note [list "$name, corner $corner, $run"]
            svg::plot [file join $out ${name}_delay.svg] [dict create title "Victim delay, $name" \
                x_label "line length (um)" y_label "delay (ps)" notes $note] $delays
            svg::plot [file join $out ${name}_glitch.svg] [dict create title "Held victim's glitch peak, $name" \
                x_label "line length (um)" y_label "peak (mV)" notes $note] $glitches
            svg::plot [file join $out ${name}_substrate.svg] [dict create title "Substrate's own delta on the quiet delay, $name" \
                x_label "line length (um)" y_label "lossy less ideal ground (ps)" notes $note] $substrate
            lappend lines "## [dict get $table victim arc pin] [dict get $table victim edge], output [dict get $table out_edge]\
                [expr {[dict size [dict get $table victim arc state]] ? "with [nldm::when [dict get $table victim arc state]]" : ""}]" "" \
                "!\[delay\](${name}_delay.svg)" "" "!\[glitch\](${name}_glitch.svg)" "" \
                "!\[substrate\](${name}_substrate.svg)" ""
        }
        write_file [file join $out $cell.md] "[join $lines \n]\n"
        say "datasheet: [file join $out $cell.md]"
    }
    return 0
}
