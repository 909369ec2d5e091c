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
    variable failures_listed 5
    # a new tag keeps every entry written under an older key layout from being looked up
    variable key_tag "asxcap-cache 2"
    variable run_folder ""
    variable logs [dict create]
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

# The build folder's own path is left out of the key, so that a copy of the
# build, such as signoff's fault runs make, finds its entries. The digests of
# the files that a deck includes from the build stay in.
proc ::asxcap::ngspice::key {deck spiceinit} {
    variable key_tag
    variable build
    if {$build ne ""} {
        set deck [string map [list $build/ @BUILD@/] $deck]
    }
    return [::asxcap::sha256 [join [list $key_tag $deck $spiceinit [version]] \n]]
}

# the key rides into the log on the first line after .control, so a log of
# another deck in the same folder is caught
proc ::asxcap::ngspice::keyed {name deck key} {
    if {![regexp -nocase -line -indices {^[ \t]*\.control[ \t\r]*(;[^\n]*)?$} $deck where]} {
        ::asxcap::fail 528 "ngspice: deck $name has no .control line to carry its key"
    }
    set end [lindex $where 1]
    return "[string range $deck 0 $end]\necho \"asxkey $key\"[string range $deck [expr {$end + 1}] end]"
}

proc ::asxcap::ngspice::check_key {log key} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^asxkey(?:\s+(.*))?$} [string trim $line] -> value]} {
            lappend found [string trim $value]
        }
    }
    if {[llength $found] != 1} {
        ::asxcap::fail 529 "log carries [llength $found] key lines, not one"
    }
    if {[lindex $found 0] ne $key} {
        ::asxcap::fail 530 "log carries key [lindex $found 0], not the job's key $key"
    }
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

proc ::asxcap::ngspice::checksum {key lines} {
    return [::asxcap::sha256 [join [list $key {*}$lines] \n]]
}

# An entry without a well-formed checksum line, as all entries were before
# the checksum, is a miss and its deck runs again. A checksum that disagrees
# means the file was changed after it was written, and fails.
proc ::asxcap::ngspice::cache_load {key} {
    set path [cache_path $key]
    if {![file isfile $path]} {
        return ""
    }
    set lines {}
    foreach line [split [::asxcap::read_file $path] \n] {
        if {$line ne ""} {
            lappend lines $line
        }
    }
    if {![regexp {^checksum ([0-9a-f]{64})$} [lindex $lines end] -> sum]} {
        return ""
    }
    set lines [lrange $lines 0 end-1]
    if {$sum ne [checksum $key $lines]} {
        ::asxcap::fail 531 "$path: checksum does not match the entry's key and values"
    }
    set values [dict create]
    foreach line $lines {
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
    lappend lines "checksum [checksum $key $lines]"
    ::asxcap::write_file [cache_path $key] "[join $lines \n]\n"
}

# run folders

# mktemp -u only picks a free name; mkdir without -p then fails on a name
# that another invocation made in between, so no two runs share a folder.
# The name carries the host and process id, so a folder whose invocation was
# killed before it wrote its owner file can still be judged.
proc ::asxcap::ngspice::make_run_folder {runs} {
    file mkdir $runs
    set path [exec mktemp -u -p $runs run.[info hostname].[pid].XXXXXX]
    create_folder $path
    return $path
}

proc ::asxcap::ngspice::create_folder {path} {
    if {[catch {exec mkdir -- $path} message]} {
        ::asxcap::fail 532 "ngspice: cannot make run folder $path: $message"
    }
}

proc ::asxcap::ngspice::write_owner {path} {
    ::asxcap::write_file [file join $path owner] "host [info hostname]\npid [pid]\nstarted [::asxcap::owner_stamp]\n"
}

proc ::asxcap::ngspice::owner {path} {
    set fields [dict create]
    if {[catch {::asxcap::read_file [file join $path owner]} text]} {
        return $fields
    }
    foreach line [split $text \n] {
        if {[regexp {^(\w+) (.+)$} $line -> field value]} {
            dict set fields $field $value
        }
    }
    return $fields
}

# A folder without an owner file is judged by the host and process id in its
# name, and left alone while that process runs, because it may be between
# making the folder and writing the owner. Without /proc nothing is removed.
proc ::asxcap::ngspice::sweep {runs} {
    if {![file isdirectory /proc/[pid]]} {
        return
    }
    set removed {}
    foreach path [lsort [glob -nocomplain -types d -directory $runs *]] {
        set owner [owner $path]
        if {[dict exists $owner host] && [dict exists $owner pid] && [dict exists $owner started]} {
            set ended [::asxcap::owner_ended [dict get $owner host] [dict get $owner pid] [dict get $owner started]]
        } elseif {![file exists [file join $path owner]]
                && [regexp {^run\.(.+)\.(\d+)\.[^.]+$} [file tail $path] -> host process]} {
            set ended [expr {$host eq [info hostname] && ![file exists /proc/$process]}]
        } else {
            continue
        }
        if {$ended && ![catch {file delete -force $path}]} {
            lappend removed [file tail $path]
        }
    }
    if {[llength $removed]} {
        ::asxcap::say "ngspice: removed run folders of ended processes under $runs: [join $removed]"
    }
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
    variable run_folder
    if {$build eq ""} {
        ::asxcap::fail 525 "ngspice: configure the build folder first"
    }
    set runs [file join $build runs]
    sweep $runs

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
        dict set job deck [keyed [dict get $job name] $deck $key]
        lappend queue $job
    }
    if {$finished} {
        ::asxcap::say "ngspice: $finished of $total decks from the cache"
    }
    if {![llength $queue]} {
        return $results
    }

    set queued [lmap job $queue {dict get $job name}]
    set run_folder [make_run_folder $runs]
    set running [dict create]
    try {
        write_owner $run_folder
        for {set worker 0} {$worker < $workers && [llength $queue]} {incr worker} {
            start $worker
        }
        while {[dict size $running]} {
            vwait ::asxcap::ngspice::finished
        }
    } finally {
        # A folder with ngspice still running in it, or one that cannot be
        # removed now, keeps its owner file, so a sweep takes it once this
        # process has ended.
        if {![dict size $running]} {
            catch {file delete -force $run_folder}
        }
    }

    # a job that an error in the queue's own handlers lost is a failure too
    set failed [lmap failure $failures {lindex $failure 0}]
    foreach name $queued {
        if {![dict exists $results $name] && $name ni $failed} {
            lappend failures [list $name "deck $name failed:\n  the queue ended without its result"]
        }
    }
    if {[llength $failures]} {
        ::asxcap::fail 526 [failure_report]
    }
    return $results
}

proc ::asxcap::ngspice::failure_report {} {
    variable failures
    variable failures_listed
    variable total
    set kept [failed_folder]
    set lines [list "ngspice: [llength $failures] of $total decks failed; their decks and logs are under $kept"]
    foreach failure [lrange $failures 0 [expr {$failures_listed - 1}]] {
        lappend lines [lindex $failure 1]
    }
    set more [expr {[llength $failures] - $failures_listed}]
    if {$more > 0} {
        lappend lines "and $more more under $kept"
    }
    return [join $lines \n]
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

proc ::asxcap::ngspice::failed_folder {} {
    variable build
    variable run_folder
    return [file join $build failed [file tail $run_folder]]
}

proc ::asxcap::ngspice::start {worker} {
    variable run_folder
    variable queue
    variable running
    variable logs
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]

    set folder [file join $run_folder w$worker]
    file mkdir $folder
    ::asxcap::write_file [file join $folder .spiceinit] [dict get $job spiceinit]
    set name [dict get $job name]
    set deck_path [file join $folder $name.sp]
    set log_path [file join $folder $name.log]
    ::asxcap::write_file $deck_path [dict get $job deck]

    set log [open $log_path w]
    set channel [open |[list env -C $folder ngspice -b $name.sp 2>@1] r]
    fconfigure $channel -blocking 0
    dict set job deck_path $deck_path
    dict set job log_path $log_path
    dict set job started [clock milliseconds]
    dict set running $worker [list $channel $log $job]
    dict set logs $worker ""
    fileevent $channel readable [list ::asxcap::ngspice::drain $worker]
}

# The log is kept in memory as well as on disk, and the job is judged on
# that copy, which no other process can change.
proc ::asxcap::ngspice::drain {worker} {
    variable queue
    variable running
    variable logs
    variable failures
    variable total
    variable finished
    lassign [dict get $running $worker] channel log job
    set text [read $channel]
    puts -nonewline $log $text
    dict append logs $worker $text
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
    set text [dict get $logs $worker]
    dict unset running $worker
    dict unset logs $worker

    set seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    if {[catch {finish $job $status $text} outcome]} {
        lappend failures [list [dict get $job name] "deck [dict get $job name] failed:\n  $outcome"]
        set outcome 1
    }
    set done [expr {$finished + 1}]
    ::asxcap::say [format "ngspice: %d done, %d left: %s (%.1f s%s)" $done [expr {$total - $done}] \
        [dict get $job name] $seconds [expr {$outcome ? ", failed" : ""}]]
    set finished $done
    if {[llength $queue]} {
        start $worker
    }
}

# 1 when the job failed
proc ::asxcap::ngspice::finish {job status log} {
    variable results
    variable failures
    variable tail_lines

    set problems {}
    if {$status ne "0"} {
        lappend problems "ngspice ended with $status"
    }
    if {[catch {check_key $log [dict get $job key]} message]} {
        lappend problems $message
    } else {
        foreach line [log_errors $log] {
            lappend problems "log: $line"
        }
    }
    if {![llength $problems]} {
        if {[catch {parse $log [dict get $job expected]} values]} {
            lappend problems $values
        } elseif {[catch {judge $job $values} message]} {
            lappend problems $message
        } elseif {[catch {cache_store [dict get $job key] $values} message]} {
            lappend problems "cache: $message"
        } else {
            dict set results [dict get $job name] $values
        }
    }

    if {![llength $problems]} {
        file delete [dict get $job deck_path] [dict get $job log_path]
        return 0
    }
    set kept [keep_failed $job $log]
    set tail [lrange [split [string trimright $log] \n] end-[expr {$tail_lines - 1}] end]
    lappend failures [list [dict get $job name] \
        "deck $kept failed:\n  [join [lrange $problems 0 9] "\n  "]\n  log tail:\n    [join $tail "\n    "]"]
    return 1
}

# Written from the queue's own copies, so the deck and log kept are this
# job's even when its folder was changed under it.
proc ::asxcap::ngspice::keep_failed {job log} {
    set kept [failed_folder]
    set deck_path [file join $kept [file tail [dict get $job deck_path]]]
    ::asxcap::write_file $deck_path [dict get $job deck]
    ::asxcap::write_file [file join $kept [file tail [dict get $job log_path]]] $log
    file delete [dict get $job deck_path] [dict get $job log_path]
    return $deck_path
}
