proc ::asxcap::xtalk_step_command {arguments} {
    set options [options xtalk-step $arguments]
    ngspice::configure [dict get $options build]
    set context [nldm::corner [dict get $options corner] [dict get $options build]]
    set victims [lmap victim [xtalk::victims $context $xtalk::victim_cells {}] {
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
            fail 158 "xtalk-step: the committed step fails its own limits:\n[join [dict get $trial rows] \n]"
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
    fail 159 "xtalk-step: no step candidate passes:\n[join $lines \n]"
}
