proc ::asxcap::xtalk_command {arguments} {
    set options [options xtalk $arguments]
    if {[dict get $options set] ni {sample full}} {
        fail 112 "xtalk: --set is sample or full, not '[dict get $options set]'"
    }
    set corner [dict get $options corner]
    set out [dict get $options out]
    if {$out eq ""} {
        set out [file join [dict get $options build] xtalk $corner.tcl]
    }
    ngspice::configure [dict get $options build]
    set context [nldm::corner $corner [dict get $options build]]

    set victims [xtalk::run_victims $context [dict get $options set]]

    set started [clock milliseconds]
    xtalk::measure_drivers $context [concat [lmap victim $victims {
        list [dict get $victim cell] [dict get $victim arc] [dict get $victim edge] [dict get $victim slew]
    }] [xtalk::fixed_drivers [dict get [lindex $victims 0] slew]]]
    set longest $xtalk::longest
    set chosen [xtalk::rule_line $context [dict get $options layer] [dict get $options solver] $victims]
    set segments [dict get $chosen rule]
    set line [dict get $chosen line]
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

    # arcs whose playback misses stay in the file for study, marked as left out
    set left_out [lsort [dict keys [dict filter $played script {name outcome} {expr {![dict get $outcome passed]}}]]]
    set command [command_text xtalk $arguments]
    set provenance [dict create command $command run [dict get $options run] corner $corner \
        line $line segment_rule $segments decks $decks seconds $seconds]
    write_file $out "# written by $command\n[list set xtalk($corner) [dict create provenance $provenance \
        tables $tables left_out $left_out]]\n"

    # every arc that misses is left out and must stand on signoff/pending
    set expected {}
    dict for {name outcome} $played {
        if {![dict get $outcome passed]} {
            lappend expected [xtalk::pending_row $name $outcome [dict get $built $name history]]
        }
    }

    set summary [dict create command [command_text xtalk $arguments] run [dict get $options run] corner $corner \
        line $line segments $segments longest $longest arcs [llength $victims] decks $decks seconds $seconds \
        workers $ngspice::workers passes [dict get $options passes] deck_limit $limit \
        arc_decks [dict map {name outcome} $built {dict get $outcome decks}]]
    set text [xtalk::report $summary $tables [dict map {name outcome} $built {dict get $outcome history}] $played]
    say [string trimright $text \n]
    if {[dict get $options report] ne ""} {
        write_file [dict get $options report] $text
    }
    if {[dict get $options pending] ne ""} {
        set rows [lmap row [pending::parse [dict get $options pending]] {
            expr {[string match xtalk:sg13g2_* [lindex $row 0]] ? $row : [continue]}
        }]
        set found [xtalk::disagreements $expected $rows [dict keys $played]]
        if {[llength $found]} {
            fail 157 "signoff/pending and the playback disagree:\n[join $found \n]\nrows the playback gives:\n[join [lmap row $expected {format {%-36s %s} {*}$row}] \n]"
        }
    }
    return 0
}

proc ::asxcap::xtalk::report_range {values pattern} {
    if {![llength $values]} {
        return none
    }
    return "[format $pattern [tcl::mathfunc::min {*}$values]] to [format $pattern [tcl::mathfunc::max {*}$values]]"
}

proc ::asxcap::xtalk::report {summary tables histories played} {
    variable limit_pct
    variable limit_seconds
    variable limit_volts
    set line [dict get $summary line]
    set fit [dict get $line fit]
    set segments [dict get $summary segments]
    set written "Written by `[dict get $summary command]`"
    if {[dict get $summary run] ne ""} {
        append written " in [dict get $summary run]"
    }
    set lines [list "# Crosstalk at [dict get $summary corner] on [dict get $line name]" "" "$written." ""]

    # run
    lappend lines "## Run" "" "| quantity | value |" "|---|---|" \
        "| victim arcs and edges | [dict get $summary arcs] |" \
        "| decks, grid, playback and edge midpoints | [dict get $summary decks] |" \
        "| time | [format %.0f [dict get $summary seconds]] s on [dict get $summary workers] workers |" \
        "| refinement passes, at most | [dict get $summary passes] |" \
        "| decks an arc, at most | [dict get $summary deck_limit] |" \
        "| \[C\] source | [dict get $line capacitance source]: [dict get $line capacitance reason] |" \
        "| segments | [dict get $segments segments] ([join [dict get $segments changes] {, }] on [dict get $summary longest] um) |" ""

    # substrate fit
    lappend lines "## Substrate fit to [format %.4g [expr {[dict get $fit band_top_hz] / 1e9}]] GHz" "" \
        "| branch | G (S/m) | worst G misfit (S/m) | C (F/m) | worst C misfit (F/m) |" "|---|---:|---:|---:|---:|"
    foreach branch {ground1 ground2 mutual} {
        lappend lines [format "| %s | %.4g | %.3g | %.4g | %.3g |" $branch \
            [dict get $fit $branch G_s_per_m] [dict get $fit $branch worst_G_s_per_m] \
            [dict get $fit $branch C_f_per_m] [dict get $fit $branch worst_C_f_per_m]]
    }
    lappend lines ""

    # tables
    lappend lines "## Tables" "" \
        "| arc | grid, lengths by loads | decks | ok | noise | misordered | helped and hurt deltas (ps) | substrate on quiet (%) |" \
        "|---|---|---:|---:|---:|---:|---|---|"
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
        lappend lines [format "| %s | %d x %d | %d | %d | %d | %d | %s | %s |" $name \
            [llength [dict get $table lengths_um]] [llength [dict get $table loads_f]] \
            [dict get $summary arc_decks $name] \
            [dict get $counts ok] [dict get $counts noise] [dict get $counts misordered] \
            [report_range $deltas %+.1f] [report_range $substrate %+.1f]]
    }
    lappend lines ""

    # refinement
    lappend lines "## Refinement" "" "| arc | pass | outcome |" "|---|---:|---|"
    dict for {name history} $histories {
        foreach step $history {
            if {[regexp {^pass (\d+): (.*)$} $step -> pass outcome]} {
                lappend lines "| $name | $pass | $outcome |"
            } else {
                lappend lines "| $name | | $step |"
            }
        }
    }
    lappend lines ""

    # playback
    lappend lines "## Playback" "" \
        "Unseen points are bound to [format %g $limit_pct]% or [format %g [expr {$limit_seconds * 1e12}]] ps\
        on delays and widths and to [format %g [expr {$limit_volts * 1e3}]] mV on glitch peaks. Outside the ok\
        domain only the glitches are compared, and an arc with no point inside it fails." "" \
        "| arc | points in the ok domain | points outside | misses | worst error / bound | worst quantity | worst point | verdict |" \
        "|---|---:|---:|---:|---:|---|---|---|"
    dict for {name outcome} $played {
        set worst [dict get $outcome worst]
        if {[llength $worst]} {
            lassign [lindex $worst 0] length load
            set ratio [format %.2f [dict get $outcome worst_ratio]]
            set quantity [lindex $worst 1]
            set point [format "%s um, %.4g fF" $length [expr {$load * 1e15}]]
        } else {
            lassign {none none none} ratio quantity point
        }
        lappend lines [format "| %s | %d | %d | %d | %s | %s | %s | %s |" $name [dict get $outcome points] \
            [dict get $outcome outside] [dict get $outcome misses] $ratio $quantity $point \
            [expr {[dict get $outcome passed] ? "passes" : "fails"}]]
    }
    return "[join $lines \n]\n"
}
