proc ::asxcap::charlib_command {arguments} {
    set options [options charlib $arguments]
    set out [file normalize [dict get $options out]]
    set context [nldm::corner [dict get $options corner] [dict get $options build]]
    set cells [dict get $options cells]
    set netlist [file join $out config cells.spice]
    write_file $netlist "* written by [command_text charlib $arguments], the extracted netlists of\
        [join $cells {, }]\n[charlib::netlist $context $cells]"
    set text [charlib::configuration $context $cells [file join $out results] $netlist]
    set header "# written by [command_text charlib $arguments] from the kit's files at corner\
        [dict get $options corner]\n# slews are whole ramp times, the table slew times the derate over the slew thresholds' span\n"
    write_file [file join $out config charlib.yml] $header$text
    write_file [file join $out .spiceinit] [dict get $context spiceinit]
    say "charlib: configuration of [llength [dict get $options cells]] cells written to [file join $out config charlib.yml]"
    return 0
}
