namespace eval ::asxcap::ngspice {
    variable version ""
    variable build ""
    variable workers 0
    # a last step this short is rounding, not a failing circuit
    variable sliver_seconds 1e-20
    variable queue {}
    variable running [dict create]
    variable results [dict create]
    variable failures {}
    variable total 0
    variable finished 0
    variable tail_lines 15
}

proc ::asxcap::ngspice::configure {build_folder} {
    variable build
    variable workers
    set build [file normalize $build_folder]
    if {[info exists ::env(ASXCAP_JOBS)] && $::env(ASXCAP_JOBS) ne ""} {
        set workers $::env(ASXCAP_JOBS)
        if {![string is integer -strict $workers] || $workers < 1} {
            ::asxcap::fail 520 "ASXCAP_JOBS must be a positive whole number, not '$workers'"
        }
    } else {
        # nproc answers OMP_NUM_THREADS, which the Makefile sets to 1 for numpy
        set workers [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    }
}

proc ::asxcap::ngspice::version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice -v} text]} {
            ::asxcap::fail 521 "ngspice -v failed: $text"
        }
        foreach line [split $text \n] {
            if {[regexp {ngspice-\d+} $line]} {
                set version [string trim $line]
                break
            }
        }
        if {$version eq ""} {
            ::asxcap::fail 522 "ngspice -v printed no version line"
        }
    }
    return $version
}

proc ::asxcap::ngspice::key {deck spiceinit} {
    return [::asxcap::sha256 "$deck\n$spiceinit\n[version]"]
}

# measurements

proc ::asxcap::ngspice::parse {log expected} {
    set values [dict create]
    foreach line [split $log \n] {
        if {![regexp {^asxmeas\s+(\S+)(.*)$} [string trim $line] -> name rest]} {
            continue
        }
        dict set values $name [string trim $rest]
    }
    set problems {}
    foreach name $expected {
        if {![dict exists $values $name]} {
            lappend problems "measurement $name is missing"
        } elseif {![::asxcap::is_number [dict get $values $name]]} {
            lappend problems "measurement $name is not a number: '[dict get $values $name]'"
        }
    }
    if {[llength $problems]} {
        ::asxcap::fail 523 [join $problems \n]
    }
    set result [dict create]
    foreach name $expected {
        dict set result $name [expr {double([dict get $values $name])}]
    }
    return $result
}

# ngspice can end a run with "timestep too small" when its steps leave a
# sliver of about 1e-24 s before a breakpoint, and then reports the run
# aborted. A step below sliver_seconds, with the abort line that follows it,
# is taken; every deck's own settled check fails a run cut short before its
# output has settled.
proc ::asxcap::ngspice::log_errors {log} {
    variable sliver_seconds
    set errors {}
    set sliver 0
    foreach line [split $log \n] {
        if {[regexp -nocase {timestep too small; time = (\S+), timestep = ([^:\s]+)} $line -> time step]
            && [string is double -strict $step] && $step < $sliver_seconds} {
            set sliver 1
            continue
        }
        if {$sliver && [regexp -nocase {^\s*tran simulation\(s\) aborted\s*$} $line]} {
            set sliver 0
            continue
        }
        if {[string trim $line] ne ""} {
            set sliver 0
        }
        # a pwl source with time running backwards is stepped, not ramped
        if {[regexp -nocase {(^|\s)error\M|failed!|singular matrix|timestep too small|aborted|non-increasing pwl} $line]} {
            lappend errors [string trim $line]
        }
    }
    return $errors
}

# cache

proc ::asxcap::ngspice::cache_path {key} {
    variable build
    return [file join $build cache $key]
}

proc ::asxcap::ngspice::cache_load {key} {
    set path [cache_path $key]
    if {![file isfile $path]} {
        return ""
    }
    set values [dict create]
    foreach line [split [::asxcap::read_file $path] \n] {
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![::asxcap::is_number [lindex $line 1]]} {
            ::asxcap::fail 524 "$path: garbled cache line '$line'"
        }
        dict set values {*}$line
    }
    return $values
}

proc ::asxcap::ngspice::cache_store {key values} {
    set lines {}
    dict for {name value} $values {
        lappend lines "$name $value"
    }
    ::asxcap::write_file [cache_path $key] "[join $lines \n]\n"
}

# run queue

proc ::asxcap::ngspice::run {jobs} {
    variable build
    variable workers
    variable queue
    variable running
    variable results
    variable failures
    variable total
    variable finished
    if {$build eq ""} {
        ::asxcap::fail 525 "ngspice: configure the build folder first"
    }
    set spiceinit_text [dict get [lindex $jobs 0] spiceinit]

    set queue {}
    set results [dict create]
    set failures {}
    set total [llength $jobs]
    set finished 0
    foreach job $jobs {
        set deck [dict get $job deck]
        set key [key $deck [dict get $job spiceinit]]
        dict set job key $key
        set cached [cache_load $key]
        if {$cached ne "" && [llength [dict get $job expected]]
                && ![catch {check_cached $cached [dict get $job expected]}]
                && ![catch {judge $job $cached}]} {
            dict set results [dict get $job name] $cached
            incr finished
            continue
        }
        lappend queue $job
    }
    if {$finished} {
        ::asxcap::say "ngspice: $finished of $total decks from the cache"
    }

    set running [dict create]
    for {set worker 0} {$worker < $workers && [llength $queue]} {incr worker} {
        start $worker
    }
    while {[dict size $running]} {
        vwait ::asxcap::ngspice::finished
    }
    if {[llength $failures]} {
        ::asxcap::fail 526 "ngspice: [llength $failures] of $total decks failed\n[join $failures \n]"
    }
    return $results
}

# a job's own check of its values
proc ::asxcap::ngspice::judge {job values} {
    if {[dict exists $job check]} {
        {*}[dict get $job check] $values
    }
}

proc ::asxcap::ngspice::check_cached {values expected} {
    foreach name $expected {
        if {![dict exists $values $name]} {
            ::asxcap::fail 527 "cache entry lacks $name"
        }
    }
}

proc ::asxcap::ngspice::start {worker} {
    variable build
    variable queue
    variable running
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]

    set folder [file join $build runs w$worker]
    file mkdir $folder
    ::asxcap::write_file [file join $folder .spiceinit] [dict get $job spiceinit]
    set name [dict get $job name]
    set deck_path [file join $folder $name.sp]
    set log_path [file join $folder $name.log]
    ::asxcap::write_file $deck_path [dict get $job deck]
    file delete $log_path

    set log [open $log_path w]
    set channel [open |[list env -C $folder ngspice -b $name.sp 2>@1] r]
    fconfigure $channel -blocking 0
    dict set job worker $worker
    dict set job deck_path $deck_path
    dict set job log_path $log_path
    dict set job started [clock milliseconds]
    dict set running $worker [list $channel $log $job]
    fileevent $channel readable [list ::asxcap::ngspice::drain $worker]
}

proc ::asxcap::ngspice::drain {worker} {
    variable running
    lassign [dict get $running $worker] channel log job
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status "exit [lindex $code 2]"
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set status "killed by [lindex $code 2]"
        }
    }
    close $log
    dict unset running $worker
    finish $worker $job $status
}

proc ::asxcap::ngspice::finish {worker job status} {
    variable queue
    variable results
    variable failures
    variable total
    variable finished
    variable tail_lines

    set log [::asxcap::read_file [dict get $job log_path]]
    set problems {}
    if {$status ne "0"} {
        lappend problems "ngspice ended with $status"
    }
    foreach line [log_errors $log] {
        lappend problems "log: $line"
    }
    if {![llength $problems]} {
        if {[catch {parse $log [dict get $job expected]} message]} {
            lappend problems $message
        } elseif {[catch {judge $job $message} message]} {
            lappend problems $message
        }
    }

    set seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    if {[llength $problems]} {
        set tail [lrange [split [string trimright $log] \n] end-[expr {$tail_lines - 1}] end]
        lappend failures "deck [dict get $job deck_path] failed:\n  [join [lrange $problems 0 9] "\n  "]\n  log tail:\n    [join $tail "\n    "]"
    } else {
        set values [parse $log [dict get $job expected]]
        cache_store [dict get $job key] $values
        dict set results [dict get $job name] $values
    }

    if {[llength $queue]} {
        start $worker
    }
    set done [expr {$finished + 1}]
    ::asxcap::say [format "ngspice: %d done, %d left: %s (%.1f s%s)" $done [expr {$total - $done}] \
        [dict get $job name] $seconds [expr {[llength $problems] ? ", failed" : ""}]]
    set finished $done
}
