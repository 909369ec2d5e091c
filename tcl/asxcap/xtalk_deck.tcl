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
}

# one case

proc ::asxcap::xtalk::opposite {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# every run of a case goes in one deck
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
            ::asxcap::fail 620 "xtalk: the decks take one delay threshold, but the header's $key differs"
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
    set ports [::asxcap::kit::ports $context $cell]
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
        models [dict get $files models] section [dict get $files section] \
        includes [::asxcap::kit::includes $context [list $cell $aggressor $::asxcap::xtalk::receiver]] \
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

# grid axes and victims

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

# every victim of the cells, or CI's sample of them
proc ::asxcap::xtalk::run_victims {context set} {
    variable victim_cells
    variable sample
    set victims [victims $context $victim_cells {}]
    if {$set eq "sample"} {
        set victims [lmap victim $victims {
            expr {[victim_name $victim] in $sample ? $victim : [continue]}
        }]
        if {[llength $victims] != [llength $sample]} {
            ::asxcap::fail 156 "xtalk: the sample names a victim that the cells do not have"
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

# Either glitch counts, because an aggressor that can pull the held victim
# across sets the helped delay of the edge that ends there as much as the
# hurt delay of the other. Such cases stay in the table, marked, and are
# never reordered.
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
        ::asxcap::fail 621 "xtalk: the quiet victim ends at [dict get $values quiet_settled] V, not settled at $rail V"
    }
    if {[dict exists $values search_unsettled] && [dict get $values search_unsettled] > $limit} {
        ::asxcap::fail 622 "xtalk: a searched run ends [dict get $values search_unsettled] V from its rail, not settled"
    }
    foreach {key rail} [list glitch_low_settled 0.0 glitch_high_settled $vdd] {
        if {[dict exists $values $key] && abs([dict get $values $key] - $rail) > $limit} {
            ::asxcap::fail 623 "xtalk: the held victim of $key ends at [dict get $values $key] V, not settled at $rail V"
        }
    }
}

# measurements

proc ::asxcap::xtalk::load_key {load} {
    return [format %.4g [expr {$load * 1e15}]]
}

# A request is {name kind length load} with kind grid or direct, and the
# result is keyed the same way. A grid point takes a lossy full deck and an
# ideal-ground quiet deck.
proc ::asxcap::xtalk::measure {context line victims requests} {
    variable playback_coarse
    variable playback_golden
    set vdd [dict get $context vdd]
    set threshold [expr {[dict get $context header output_threshold_pct_rise] / 100.0}]
    set jobs {}
    foreach request $requests {
        lassign $request name kind length load
        set victim [dict get $victims $name]
        set check [list ::asxcap::xtalk::check_settled $victim $vdd]
        set tag ${name}_${length}_[load_key $load]
        if {$kind eq "grid"} {
            foreach ideal {0 1} mode {full quiet} {
                set case [dict merge $victim [dict create length_um $length load_f $load ideal $ideal mode $mode]]
                lappend jobs [dict create name xt_${tag}_$mode deck [case_deck $context $line $case] \
                    spiceinit [dict get $context spiceinit] expected [expected $mode] check $check]
            }
        } else {
            set case [dict merge $victim [dict create length_um $length load_f $load ideal 0 mode full \
                coarse $playback_coarse golden $playback_golden]]
            lappend jobs [dict create name pb_$tag deck [case_deck $context $line $case] \
                spiceinit [dict get $context spiceinit] expected [expected full] check $check]
        }
    }
    set results [expr {[llength $jobs] ? [::asxcap::ngspice::run $jobs] : [dict create]}]

    set measured [dict create]
    foreach request $requests {
        lassign $request name kind length load
        set tag ${name}_${length}_[load_key $load]
        if {$kind eq "grid"} {
            set values [dict merge [dict get $results xt_${tag}_full] [dict create ideal_quiet_delay \
                [dict get $results xt_${tag}_quiet quiet_delay]]]
        } else {
            set values [dict get $results pb_$tag]
        }
        set victim [dict get $victims $name]
        set out_edge [::asxcap::nldm::output_edge [dict get $victim arc sense] [dict get $victim edge]]
        dict set values status [verdict $values $out_edge $vdd $threshold]
        dict set measured $request $values
    }
    return $measured
}
