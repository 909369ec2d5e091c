proc ::asxcap::help_command {arguments} {
    lassign [positional help $arguments] name
    if {$name eq ""} {
        say [usage]
    } else {
        say [command_usage $name]
    }
    return 0
}
