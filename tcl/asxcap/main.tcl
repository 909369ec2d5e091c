# errors 101 to 149 are mistakes on the command line
proc ::asxcap::exit_status {number} {
    return [expr {$number >= 101 && $number <= 149 ? 2 : 1}]
}

# an error raised without a number is reported as 199
proc ::asxcap::main {top arguments} {
    set ::asxcap::top $top
    if {![llength $arguments]} {
        puts stderr [usage]
        return 2
    }
    set arguments [lassign $arguments name]
    if {$name in {--help -h}} {
        set name help
    } elseif {$arguments in {--help -h}} {
        set arguments [list $name]
        set name help
    }

    if {![catch {
        command_entry $name
        [command_proc $name] $arguments
    } message options]} {
        return 0
    }
    set code [dict get $options -errorcode]
    set number 199
    if {[lindex $code 0] eq "ASXCAP" && [string is integer -strict [lindex $code 1]]} {
        set number [lindex $code 1]
    }
    puts stderr "asxcap: Error $number: $message"
    return [exit_status $number]
}
