proc ::asxcap::sdf_command {arguments} {
    set options [options sdf $arguments]
    set corner [dict get $options corner]
    set build [dict get $options build]
    set line_source [xtalk::line_source sdf [dict get $options line]]
    if {$line_source eq "built" && [dict get $options source] eq "tables"} {
        fail 1070 "sdf: --source tables reads the triples from the tables, so it cannot take --line built"
    }
    set tables [dict get $options tables]
    if {$tables eq ""} {
        set tables [file join $build xtalk $corner.tcl]
    }
    set context [nldm::corner $corner $build]
    set design [design::read [dict get $options design] $context]

    # a corner without tables has only the direct cases
    if {$line_source eq "built"} {
        set data [dict create provenance [dict create corner $corner] tables {} left_out {}]
    } else {
        set data [sdf::load_tables $tables $corner]
    }
    switch -- [dict get $options source] {
        tables {}
        path {
            # triples from case decks at the slews that reach the drivers, quiet delays from path runs
            ngspice::configure $build
            set path_design [path::design [dict get $options design] $context]
            if {$line_source eq "built"} {
                set line [xtalk::corner_line sdf $context [dict get $options layer] [dict get $options solver]]
            } else {
                set line [dict get $data provenance line]
            }
            dict set data direct [path::direct_cases $context $line $path_design]
            dict set data quiet [path::quiet_arcs $context $line $path_design]
        }
        default {
            fail 1069 "sdf: --source is tables or path, not '[dict get $options source]'"
        }
    }
    set written [sdf::text $context $design $data]

    set out [dict get $options out]
    if {$out eq ""} {
        set out [file join $build sdf $corner [dict get $design netlist name].sdf]
    }
    write_file $out [dict get $written text]
    foreach note [dict get $written notes] {
        say "sdf: $note, written ()"
    }
    say "sdf: [dict size [dict get $design netlist instances]] instances, [llength [dict get $design nets]] of them victim drivers\
        from [expr {[dict get $options source] eq "path" ? "case decks at the path's slews" : $tables}], written to $out"
    return 0
}
