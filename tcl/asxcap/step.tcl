# the committed step

proc ::asxcap::xtalk::read_step {path} {
    set values [dict create]
    foreach {number line} [::asxcap::data_lines $path] {
        if {[llength $line] != 2 || [lindex $line 0] ni {slew step_seconds}
                || ![::asxcap::is_number [lindex $line 1]] || [lindex $line 1] <= 0} {
            ::asxcap::fail 680 "$path:$number: garbled line '$line'"
        }
        dict set values {*}$line
    }
    foreach key {slew step_seconds} {
        if {![dict exists $values $key]} {
            ::asxcap::fail 681 "$path: no $key"
        }
    }
    return $values
}

proc ::asxcap::xtalk::committed_step {slew} {
    variable step_file
    set committed [read_step [file join $::asxcap::top $step_file]]
    if {[dict get $committed slew] != $slew} {
        ::asxcap::fail 682 "xtalk: the committed step was found at slew [dict get $committed slew], not $slew; run make xtalk-step"
    }
    return [dict get $committed step_seconds]
}

# the stop of the first three runs

# The glitch and quiet runs end five time constants after the input edge and
# the slower driver's intrinsic delay, each time constant being a driver's
# resistance and the wire's in series with the wire's and the far end's
# capacitance. The coupling counts twice, for an aggressor that switches
# against the victim.
proc ::asxcap::xtalk::first_runs_settle {context line case} {
    variable receiver
    variable aggressor_load
    set slew [dict get $case slew]
    set length [expr {[dict get $case length_um] * 1e-6}]
    set wire_resistance [expr {[dict get $line r1_ohm_per_m] * $length}]
    set wire_capacitance [expr {([dict get $line capacitance cg1] + 2 * [dict get $line capacitance cm]) * $length}]
    set victim [driver $context [dict get $case cell] [dict get $case arc] [dict get $case edge] $slew]
    set attacker [aggressor_driver $context $slew]
    set victim_tau [expr {([dict get $victim resistance] + $wire_resistance)
        * ($wire_capacitance + [dict get $case load_f] + [receiver_capacitance $context $slew])}]
    set aggressor_tau [expr {([dict get $attacker resistance] + $wire_resistance)
        * ($wire_capacitance + $aggressor_load)}]
    return [expr {max([dict get $victim intrinsic], [dict get $attacker intrinsic])
        + 5 * max($victim_tau, $aggressor_tau)}]
}

# the step study

proc ::asxcap::xtalk::step_changes {coarse fine} {
    variable step_delay_limit
    variable step_peak_limit
    variable step_quantities
    set found {}
    foreach quantity $step_quantities {
        foreach values [list $coarse $fine] {
            if {![dict exists $values $quantity] || ![::asxcap::is_number [dict get $values $quantity]]} {
                ::asxcap::fail 683 "xtalk: the step study has no number for $quantity"
            }
        }
        set limit [expr {[string match glitch_*_peak $quantity] ? $step_peak_limit : $step_delay_limit}]
        set change [expr {[dict get $fine $quantity] - [dict get $coarse $quantity]}]
        if {abs($change) >= $limit} {
            lappend found [list $quantity $change $limit]
        }
    }
    return $found
}

# the largest of 10 ps, slew/10 and slew/20 first
proc ::asxcap::xtalk::step_candidates {context slew} {
    set seconds [expr {$slew * [dict get $context time_unit]}]
    return [lsort -real -decreasing -unique [list 1e-11 [format %.6g [expr {$seconds / 10}]] \
        [format %.6g [expr {$seconds / 20}]]]]
}

proc ::asxcap::xtalk::step_points {victim context} {
    set top [expr {[dict get $victim max_load] * [dict get $context load_unit]}]
    return [list [list 50 1e-15] [list 2000 1e-15] [list 50 $top] [list 2000 $top] \
        [list 316.2 [format %.4g [expr {sqrt(1e-15 * $top)}]]]]
}

# Half the step runs at the offsets that the search found, so that a search
# landing elsewhere is not taken for the step's error.
proc ::asxcap::xtalk::step_trial {context line cases step} {
    set coarse_jobs {}
    foreach case $cases {
        lappend coarse_jobs [step_job $context $line $case $step step_[llength $coarse_jobs]_coarse]
    }
    set coarse [::asxcap::ngspice::run $coarse_jobs]
    set fine_jobs {}
    foreach case $cases job $coarse_jobs {
        set found [dict get $coarse [dict get $job name]]
        lappend fine_jobs [step_job $context $line [dict merge $case [dict create offsets [dict create \
            same [dict get $found helped_offset] opposite [dict get $found hurt_offset]]]] \
            [expr {$step / 2.0}] step_[llength $fine_jobs]_fine]
    }
    set fine [::asxcap::ngspice::run $fine_jobs]

    set rows {}
    set worst [dict create delay 0.0 peak 0.0]
    foreach case $cases coarse_job $coarse_jobs fine_job $fine_jobs {
        set before [dict get $coarse [dict get $coarse_job name]]
        set after [dict get $fine [dict get $fine_job name]]
        foreach quantity {quiet_delay helped_delay hurt_delay} {
            dict set worst delay [expr {max([dict get $worst delay], abs([dict get $after $quantity] - [dict get $before $quantity]))}]
        }
        foreach quantity {glitch_low_peak glitch_high_peak} {
            dict set worst peak [expr {max([dict get $worst peak], abs([dict get $after $quantity] - [dict get $before $quantity]))}]
        }
        foreach row [step_changes $before $after] {
            lappend rows [list [victim_name $case] [dict get $case length_um] [dict get $case load_f] {*}$row]
        }
    }
    return [dict create rows $rows worst $worst decks [expr {2 * [llength $cases]}]]
}

proc ::asxcap::xtalk::step_job {context line case step name} {
    return [dict create name $name deck [case_deck $context $line [dict merge $case \
        [dict create step $step ideal 0 mode full]]] spiceinit [dict get $context spiceinit] \
        expected [expected full] check [list ::asxcap::xtalk::check_settled $case [dict get $context vdd]]]
}
