proc ::asxcap::sta_command {arguments} {
    set options [options sta $arguments]
    set corner [dict get $options corner]
    set build [dict get $options build]
    set line_source [xtalk::line_source sta [dict get $options line]]
    set defaults [dict create lib [file join $build lib $corner asxcap_$corner.lib] \
        spef [file join $build spef $corner xtalk_path.spef] sdf [file join $build sdf $corner xtalk_path.sdf]]
    if {$line_source eq "tables"} {
        dict set defaults tables [file join $build xtalk $corner.tcl]
    }
    dict for {key path} $defaults {
        if {[dict get $options $key] eq ""} {
            dict set options $key $path
        }
        if {![file isfile [dict get $options $key]]} {
            fail 1119 "sta: no $key file at [dict get $options $key]"
        }
    }
    ngspice::configure $build
    set context [nldm::corner $corner $build]
    set design [path::design [dict get $options design] $context]

    # the line of the tables, with their segment count, or one built by the same rule
    if {$line_source eq "built"} {
        set line [xtalk::corner_line sta $context [dict get $options layer] [dict get $options solver]]
    } else {
        set data [sdf::load_tables [dict get $options tables] $corner]
        if {![dict exists $data provenance line]} {
            fail 1120 "sta: [dict get $options tables] records no line"
        }
        set line [dict get $data provenance line]
    }

    set folder [file join $build sta $corner]
    set direct [path::direct_cases $context $line $design]
    set rows {}
    set misses {}
    set triples [path::sdf_triples [dict get $options sdf]]
    foreach edge {rise fall} {
        # quiet: Liberty and SPEF against the path at transistor level
        set quiet [path::run $context $line $design $edge {} path_${edge}_quiet]
        set sta [path::sta $folder $design [dict get $options lib] [dict get $options spef] "" $edge max]
        set row [path::compare "quiet, start $edge" [expr {$sta * [dict get $context time_unit]}] \
            [path::path_delay $quiet $design]]
        lappend rows $row

        # with the SDF: the sums of the triples, the quiet sum against the
        # quiet run, and the hurt path against the searched hurt run
        set sums [path::sdf_sums $triples $design $edge]
        foreach type {min max} {
            set arrival [path::sta $folder $design [dict get $options lib] [dict get $options spef] \
                [dict get $options sdf] $edge $type]
            lappend rows [dict create label "SDF $type, start $edge" sta [expr {$arrival * [dict get $context time_unit]}] \
                sum [expr {[dict get $sums $type] * [dict get $context time_unit]}] \
                passed [path::sums_agree $arrival [dict get $sums $type]]]
            if {$type eq "max"} {
                set max_arrival $arrival
            }
        }
        lappend rows [path::compare "SDF typ sum, start $edge" [expr {[dict get $sums typ] * [dict get $context time_unit]}] \
            [path::path_delay $quiet $design]]
        set hurt [path::hurt_run $context $line $design $edge $direct]
        lappend rows [path::compare "hurt, start $edge" [expr {$max_arrival * [dict get $context time_unit]}] \
            [path::path_delay $hurt $design]]
    }

    set text [path::report $rows [command_text sta $arguments] [dict get $options run] $design]
    say [string trimright $text \n]
    if {[dict get $options report] ne ""} {
        write_file [dict get $options report] $text
    }
    set failed [lmap row $rows {expr {[dict exists $row passed] && ![dict get $row passed] ? [dict get $row label] : [continue]}}]
    if {[llength $failed]} {
        fail 1121 "sta: [join $failed {, }] outside its bound"
    }
    return 0
}

proc ::asxcap::path::report {rows command run design} {
    variable limit_pct
    set written "Written by `$command`"
    if {$run ne ""} {
        append written " in $run"
    }
    set route [route $design]
    set lines [list "# Timed path of [dict get $design top]" "" "$written." "" \
        "The path runs from port [dict get $route start] to [dict get $route end]. Quiet and hurt paths are held\
        within $limit_pct% of ngspice runs of the same path at transistor level; with the SDF read, OpenSTA's min\
        and max must equal the sums of the helped and hurt triples along the path." "" \
        "| check | OpenSTA (ps) | reference (ps) | error | verdict |" "|---|---:|---:|---:|---|"]
    foreach row $rows {
        if {[dict exists $row note]} {
            lappend lines "| [dict get $row label] | | | | not compared: [dict get $row note] |"
        } elseif {[dict exists $row ngspice]} {
            lappend lines [format "| %s | %.2f | %.2f (ngspice) | %+.2f%% | %s |" [dict get $row label] \
                [expr {[dict get $row sta] * 1e12}] [expr {[dict get $row ngspice] * 1e12}] [dict get $row error_pct] \
                [expr {[dict get $row passed] ? "passes" : "fails"}]]
        } else {
            lappend lines [format "| %s | %.3f | %.3f (sum of triples) | %+.3f ps | %s |" [dict get $row label] \
                [expr {[dict get $row sta] * 1e12}] [expr {[dict get $row sum] * 1e12}] \
                [expr {([dict get $row sta] - [dict get $row sum]) * 1e12}] \
                [expr {[dict get $row passed] ? "passes" : "fails"}]]
        }
    }
    return "[join $lines \n]\n"
}
