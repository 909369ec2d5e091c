package require Tcl 8.6
package require sha256

namespace eval ::asxcap {
    variable top ""
}

proc ::asxcap::say {message} {
    puts stdout $message
    flush stdout
}

proc ::asxcap::read_file {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# written beside the target and renamed, so a reader never sees half a file
proc ::asxcap::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc ::asxcap::sha256 {text} {
    return [sha2::sha256 -hex -- $text]
}

# file contents by coreutils, because tcllib's pure-Tcl digest takes seconds on the OSDI files
proc ::asxcap::file_digest {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    return [lindex [exec sha256sum $path] 0]
}

proc ::asxcap::is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value
        && ![string match -nocase *inf* $value]}]
}

proc ::asxcap::format_number {value} {
    return [format %.6g $value]
}
