package require Tcl 8.6
package require sha256

namespace eval ::asxcap {
    variable top ""
    variable digests [dict create]
}

# the number rides in the error code, so the message stays plain
proc ::asxcap::fail {number message} {
    return -code error -errorcode [list ASXCAP $number] $message
}

proc ::asxcap::say {message} {
    puts stdout $message
    flush stdout
}

proc ::asxcap::read_file {path} {
    if {![file isfile $path]} {
        fail 500 "$path: no such file"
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

# data lines with their numbers
proc ::asxcap::data_lines {path} {
    set lines {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $number $line
        }
    }
    return $lines
}

proc ::asxcap::rows_beyond {rows column limit} {
    set found {}
    foreach row $rows {
        if {abs([lindex $row $column]) > $limit} {
            lappend found $row
        }
    }
    return $found
}

# shell quoting
proc ::asxcap::quoted {word} {
    if {[regexp {^[-\w./:,+=@%]+$} $word]} {
        return $word
    }
    return '[string map {' '\\''} $word]'
}

# A file names its run once, so the --run pair is left out of the command.
# So is a path into build/staging, which is gone once its set is published.
proc ::asxcap::command_text {name arguments} {
    set words [list asxcap $name]
    foreach {option value} $arguments {
        if {$option ne "--run" && ![string match build/staging/* $value]
                && ![string match */build/staging/* $value]} {
            lappend words $option [quoted $value]
        }
    }
    return [join $words]
}

proc ::asxcap::written_by {name arguments run} {
    set text "written by [command_text $name $arguments]"
    if {$run ne ""} {
        append text " in $run"
    }
    return $text
}

proc ::asxcap::sha256 {text} {
    return [sha2::sha256 -hex -- $text]
}

# File contents by coreutils, because tcllib's pure-Tcl digest takes seconds
# on the OSDI files. Each file is digested once a run, so a kit file changed
# while a run is going is seen only by the next run.
proc ::asxcap::file_digest {path} {
    variable digests
    set path [file normalize $path]
    if {![dict exists $digests $path]} {
        if {![file isfile $path]} {
            fail 501 "$path: no such file"
        }
        dict set digests $path [lindex [exec sha256sum $path] 0]
    }
    return [dict get $digests $path]
}

proc ::asxcap::is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value
        && ![string match -nocase *inf* $value]}]
}

proc ::asxcap::format_number {value} {
    return [format %.6g $value]
}

# owners of run folders and locks

proc ::asxcap::owner_stamp {} {
    return [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%S%z]
}

# The start of a process of this host in seconds since the epoch, from
# /proc/PID/stat (field 22, in clock ticks after boot) and the boot time in
# /proc/stat; empty where either cannot be read.
proc ::asxcap::process_start {pid} {
    if {[catch {
        set channel [open /proc/$pid/stat r]
        set stat [read $channel]
        close $channel
        set fields [split [string trim [string range $stat [string last ")" $stat]+1 end]]]
        set ticks [lindex $fields 19]
        set channel [open /proc/stat r]
        set text [read $channel]
        close $channel
        regexp -line {^btime (\d+)$} $text -> boot
        set rate [exec getconf CLK_TCK]
        set start [expr {$boot + $ticks / double($rate)}]
    }]} {
        return ""
    }
    return $start
}

# An owner has ended when it is of this host and its process is gone, or when
# the process now holding its id started after the owner wrote its start, so
# the id was reused. Only this host's processes can be seen, and only through
# /proc; any other owner is taken to be alive.
proc ::asxcap::owner_ended {host pid started} {
    if {$host ne [info hostname] || ![file isdirectory /proc/self] || ![string is integer -strict $pid]} {
        return 0
    }
    if {![file exists /proc/$pid]} {
        return 1
    }
    if {[catch {clock scan $started -format %Y-%m-%dT%H:%M:%S%z} recorded]} {
        return 0
    }
    set begun [process_start $pid]

    # the boot time and the stamp are whole seconds
    return [expr {$begun ne "" && $begun > $recorded + 2}]
}
