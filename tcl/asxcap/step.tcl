namespace eval ::asxcap::xtalk {
    # halving the step may move a delay and a glitch peak by no more than these
    variable step_delay_limit 0.5e-12
    variable step_peak_limit 3e-3
    variable step_file decks/xtalk_step.txt
    variable step_quantities {quiet_delay helped_delay hurt_delay glitch_low_peak glitch_high_peak}
}

# the committed step

proc ::asxcap::xtalk::read_step {path} {
    set values [dict create]
    foreach {number line} [::asxcap::data_lines $path] {
        if {[llength $line] != 2 || [lindex $line 0] ni {slew step_seconds}
                || ![::asxcap::is_number [lindex $line 1]] || [lindex $line 1] <= 0} {
            error "$path:$number: garbled line '$line'"
        }
        dict set values {*}$line
    }
    foreach key {slew step_seconds} {
        if {![dict exists $values $key]} {
            error "$path: no $key"
        }
    }
    return $values
}

proc ::asxcap::xtalk::committed_step {slew} {
    variable step_file
    set committed [read_step [file join $::asxcap::top $step_file]]
    if {[dict get $committed slew] != $slew} {
        error "xtalk: the committed step was found at slew [dict get $committed slew], not $slew; run make xtalk-step"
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

# Differences between runs at a step and at half of it that exceed the
# limits, as {quantity difference limit} rows.
proc ::asxcap::xtalk::step_changes {coarse fine} {
    variable step_delay_limit
    variable step_peak_limit
    variable step_quantities
    set found {}
    foreach quantity $step_quantities {
        foreach values [list $coarse $fine] {
            if {![dict exists $values $quantity] || ![::asxcap::is_number [dict get $values $quantity]]} {
                error "xtalk: the step study has no number for $quantity"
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

# Runs each case at a step, with its offset search, and at half the step at
# the offsets that the search found, so that a search landing elsewhere is
# not taken for the step's error. Returns the rows of change beyond the
# limits, each with its case.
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

proc ::asxcap::xtalk_step_command {arguments} {
    set options [options $arguments [dict create corner tt layer Metal2 solver build/solver build build \
        out $xtalk::step_file run "" check 0]]
    ngspice::configure [dict get $options build]
    set context [nldm::corner [dict get $options corner]]
    set victims [lmap victim [xtalk::victims $context $xtalk::six {}] {
        expr {[xtalk::victim_name $victim] in $xtalk::study ? $victim : [continue]}
    }]
    set line [xtalk::build_line $context [dict get $options layer] [dict get $options solver] 8]
    set slew [dict get [lindex $victims 0] slew]

    # one sample point against the committed step, for CI
    if {[dict get $options check]} {
        set step [xtalk::committed_step $slew]
        set victim [lindex $victims 0]
        set point [lindex [xtalk::step_points $victim $context] end]
        set case [dict merge $victim [dict create length_um [lindex $point 0] load_f [lindex $point 1]]]
        set trial [xtalk::step_trial $context $line [list $case] $step]
        say [format "xtalk-step: committed step %.4g ps at [xtalk::victim_name $victim], %s um, %.4g fF: halving moves delays by %.3f ps and glitch peaks by %.2f mV at most" \
            [expr {$step * 1e12}] [lindex $point 0] [expr {[lindex $point 1] * 1e15}] \
            [expr {[dict get $trial worst delay] * 1e12}] [expr {[dict get $trial worst peak] * 1e3}]]
        if {[llength [dict get $trial rows]]} {
            error "xtalk-step: the committed step fails its own limits:\n[join [dict get $trial rows] \n]"
        }
        return 0
    }

    set cases {}
    foreach victim $victims {
        foreach point [xtalk::step_points $victim $context] {
            lappend cases [dict merge $victim [dict create length_um [lindex $point 0] load_f [lindex $point 1]]]
        }
    }
    set lines {}
    foreach step [xtalk::step_candidates $context $slew] {
        set trial [xtalk::step_trial $context $line $cases $step]
        lappend lines [format "  %.4g ps: %d decks, halving moves delays by %.3f ps and glitch peaks by %.2f mV at most, %s" \
            [expr {$step * 1e12}] [dict get $trial decks] [expr {[dict get $trial worst delay] * 1e12}] \
            [expr {[dict get $trial worst peak] * 1e3}] \
            [expr {[llength [dict get $trial rows]] ? "[llength [dict get $trial rows]] changes past the limits" : "passes"}]]
        say [lindex $lines end]
        foreach row [dict get $trial rows] {
            lassign $row name length load quantity change limit
            lappend lines [format "    %s at %s um and %.4g fF: %s moved by %.3g %s" $name $length \
                [expr {$load * 1e15}] $quantity [expr {$change * ([string match glitch* $quantity] ? 1e3 : 1e12)}] \
                [expr {[string match glitch* $quantity] ? "mV" : "ps"}]]
            say [lindex $lines end]
        }
        if {![llength [dict get $trial rows]]} {
            set command "asxcap xtalk-step --corner [dict get $options corner] --layer [dict get $options layer]"
            write_file [dict get $options out] "# written by $command[expr {[dict get $options run] ne "" ? " in [dict get $options run]" : ""}]\n# the largest of 10 ps, slew/10 and slew/20 for which halving moved every delay under 0.5 ps and every glitch peak under 3 mV, over [llength $cases] cases of [join $xtalk::study {, }]\n[join [lmap line $lines {string cat "#" $line}] \n]\nslew $slew\nstep_seconds [format %.6g $step]\n"
            return 0
        }
    }
    error "xtalk-step: no step candidate passes:\n[join $lines \n]"
}
