proc ::asxcap::yosys_command {arguments} {
    set options [options yosys $arguments]
    set corner [dict get $options corner]
    set build [dict get $options build]
    set liberty [dict get $options lib]
    if {$liberty eq ""} {
        set liberty [file join $build lib $corner asxcap_$corner.lib]
    }
    mapping::tool yosys
    mapping::tool sta
    mapping::check_liberty $liberty

    set results {}
    foreach design [dict get $options designs] {
        set result [mapping::check $design $liberty $build]
        say [mapping::line $result]
        lappend results $result
    }
    if {[dict get $options report] ne ""} {
        write_file [dict get $options report] [mapping::report $results $liberty [command_text yosys $arguments]]
    }
    return 0
}
