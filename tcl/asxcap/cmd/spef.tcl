proc ::asxcap::spef_command {arguments} {
    set options [options spef $arguments]
    set corner [dict get $options corner]
    set build [dict get $options build]
    set source [xtalk::line_source spef [dict get $options line]]
    set tables [dict get $options tables]
    if {$tables eq ""} {
        set tables [file join $build xtalk $corner.tcl]
    }
    set context [nldm::corner $corner $build]
    set design [design::read [dict get $options design] $context]
    if {$source eq "built"} {
        ngspice::configure $build
        set line [xtalk::corner_line spef $context [dict get $options layer] [dict get $options solver]]
        set origin [xtalk::built_origin $context $line]
    } else {
        set data [sdf::load_tables $tables $corner]
        set line [spef::line $context [dict get $data provenance] [dict get $options layer] [dict get $options solver]]
        set origin "line from $tables"
    }

    set out [dict get $options out]
    if {$out eq ""} {
        set out [file join $build spef $corner [dict get $design netlist name].spef]
    }
    write_file $out [spef::text $design $line $context "[written_by spef $arguments {}], $origin"]
    say "spef: [llength [dict get $design nets]] victim nets and their aggressors on [dict get $line name],\
        [dict get $line segments] segments, \[C\] from the [dict get $line capacitance source], written to $out"
    return 0
}
