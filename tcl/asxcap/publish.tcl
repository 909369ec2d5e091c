namespace eval ::asxcap::publish {
    variable lock_name publish.lock
}

# staging

proc ::asxcap::publish::staging {prefix} {
    set folder [file join build staging]
    file mkdir $folder
    return [file normalize [exec mktemp -d [file join $folder $prefix.XXXXXX]]]
}

# names

# A name that Tcl would read as a home folder, that sha256sum would escape
# or that publish keeps for its own files is refused, so a manifest line
# always names one file inside its target.
proc ::asxcap::publish::plain_name {name} {
    variable lock_name
    return [expr {$name ne "" && $name eq [file tail $name] && [string index $name 0] ni {. ~}
        && ![regexp {[\n\r\\]} $name] && [file extension $name] ni {.manifest .journal}
        && ![string match $lock_name* $name]}]
}

proc ::asxcap::publish::check_set {set} {
    if {![regexp {^[A-Za-z0-9_-]+$} $set]} {
        ::asxcap::fail 550 "publish: '$set' is not a set name; a set is named by letters, digits, _ and -"
    }
}

# the set's file names in the staging folder, every plain file when none are given
proc ::asxcap::publish::staged {staging files} {
    if {![file isdirectory $staging]} {
        ::asxcap::fail 552 "publish: $staging is not a folder"
    }
    if {![llength $files]} {
        set files [lmap name [glob -nocomplain -tails -directory $staging * .*] {
            expr {$name in {. ..} ? [continue] : $name}
        }]
        if {![llength $files]} {
            ::asxcap::fail 553 "publish: $staging holds no files"
        }
    }
    foreach name $files {
        if {![plain_name $name]} {
            ::asxcap::fail 554 "publish: '$name' is refused as the name of a file of a set"
        }
        set path [file join $staging $name]
        if {![file exists $path]} {
            ::asxcap::fail 555 "publish: $staging has no file $name"
        }
        if {[file type $path] ne "file"} {
            ::asxcap::fail 556 "publish: $path is not a plain file, and a set holds plain files only"
        }
    }
    return [lsort -unique $files]
}

# digests

# one sha256sum for the whole set, whose lines come in the order of its arguments
proc ::asxcap::publish::digests {folder names} {
    set paths [lmap name $names {file join $folder $name}]
    set failed [catch {exec sha256sum -- {*}$paths} output]
    set lines [split [string trimright $output \n] \n]
    set digests [dict create]
    if {!$failed && [llength $lines] == [llength $names]} {
        foreach name $names path $paths line $lines {
            if {[regexp {^([0-9a-f]{64})  (.*)$} $line -> digest printed] && $printed eq $path} {
                dict set digests $name $digest
            }
        }
    }
    if {[dict size $digests] != [llength $names]} {
        ::asxcap::fail 560 "publish: sha256sum gave no digest of every file of $folder: [lindex $lines 0]"
    }
    return $digests
}

# manifests and journals

proc ::asxcap::publish::read_list {path} {
    set run ""
    set files [dict create]
    set number 0
    foreach line [split [::asxcap::read_file $path] \n] {
        incr number
        if {$line eq "" || [regexp {^# run (.*)$} $line -> run]} {
            continue
        }
        if {![regexp {^([0-9a-f]{64})  (.*)$} $line -> digest name] || ![plain_name $name]} {
            ::asxcap::fail 561 "publish: $path line $number is not a manifest line: '$line'"
        }
        dict set files $name $digest
    }
    return [dict create run $run files $files]
}

# the run on a comment line, so sha256sum -c reads the rest
proc ::asxcap::publish::write_list {path run files} {
    set lines [list "# run [string map {\n { }} $run]"]
    foreach name [lsort [dict keys $files]] {
        lappend lines "[dict get $files $name]  $name"
    }
    ::asxcap::write_file $path "[join $lines \n]\n"
}

# the files that each other set of the target holds or was moving in
proc ::asxcap::publish::other_sets {target set} {
    set owners [dict create]
    foreach path [lsort [glob -nocomplain -directory $target *.manifest *.journal]] {
        set other [file rootname [file tail $path]]
        if {$other ne $set} {
            foreach name [dict keys [dict get [read_list $path] files]] {
                dict set owners $name $other
            }
        }
    }
    return $owners
}

# lock

proc ::asxcap::publish::owner {text} {
    if {[regexp {^host (\S+)\npid (\d+)\nstarted (.+)\n$} $text -> host pid started]} {
        return [dict create host $host pid $pid started $started]
    }
    return {}
}

proc ::asxcap::publish::owner_text {owner} {
    return "process [dict get $owner pid] on [dict get $owner host] since [dict get $owner started]"
}

proc ::asxcap::publish::ended {owner} {
    return [::asxcap::owner_ended [dict get $owner host] [dict get $owner pid] [dict get $owner started]]
}

proc ::asxcap::publish::read_lock {path} {
    if {[catch {::asxcap::read_file $path} text]} {
        return ""
    }
    return $text
}

proc ::asxcap::publish::lock {target} {
    variable lock_name
    set path [file join $target $lock_name]
    set text "host [info hostname]\npid [pid]\nstarted [::asxcap::owner_stamp]\n"
    for {set attempt 1} {1} {incr attempt} {
        if {![catch {open $path {WRONLY CREAT EXCL}} channel options]} {
            puts -nonewline $channel $text
            close $channel
            return $text
        }
        if {[lrange [dict get $options -errorcode] 0 1] ne {POSIX EEXIST}} {
            return -options $options $channel
        }
        set held [read_lock $path]
        set owner [owner $held]
        if {$attempt == 3} {
            break
        }

        # A stale lock is broken only under a second lock, and only while it
        # still holds the text judged stale, so a writer that took the target
        # in between keeps its lock.
        if {[dict size $owner] && [ended $owner]} {
            break_stale $target $path $held $text
        } elseif {[file exists $path]} {
            break
        }
    }
    if {![dict size $owner]} {
        ::asxcap::fail 563 "publish: $target is locked by $path, which names no owner; remove it once no publish runs"
    }
    ::asxcap::fail 562 "publish: $target is locked by [owner_text $owner]"
}

proc ::asxcap::publish::break_stale {target path held text} {
    set breaker $path.break
    if {[catch {open $breaker {WRONLY CREAT EXCL}} channel]} {
        set owner [owner [read_lock $breaker]]
        if {![dict size $owner]} {
            ::asxcap::fail 567 "publish: $target is being unlocked by $breaker, which names no owner;\
                remove it once no publish runs"
        }
        if {![ended $owner]} {
            ::asxcap::fail 566 "publish: the stale lock of $target is being broken by [owner_text $owner]"
        }
        file delete $breaker
        ::asxcap::say "publish: removed the lock breaker of $target, held by [owner_text $owner], which has ended"
        return
    }
    puts -nonewline $channel $text
    close $channel
    try {
        if {[read_lock $path] eq $held} {
            file delete $path
            ::asxcap::say "publish: removed the stale lock of $target, held by [owner_text [owner $held]], which has ended"
        }
    } finally {
        file delete $breaker
    }
}

proc ::asxcap::publish::unlock {target text} {
    variable lock_name
    set path [file join $target $lock_name]
    if {[read_lock $path] eq $text} {
        file delete $path
    }
}

# publishing

# One file a rename, so a reader sees the old file or the new one. A folder
# is never renamed, because a rename onto a folder that exists moves into it.
# Tcl's file rename copies where rename(2) answers EXDEV, as across a bind
# mount of one file system, so mv is told never to copy.
proc ::asxcap::publish::move {from to} {
    if {[catch {exec mv -T --no-copy -- $from $to} message]} {
        ::asxcap::fail 568 "publish: cannot rename $from to $to: $message"
    }
}

proc ::asxcap::publish::publish {staging target set run {files {}}} {
    check_set $set
    if {$run eq ""} {
        ::asxcap::fail 551 "publish: set $set names no run, and its manifest records the run that made it"
    }
    set names [staged $staging $files]
    if {[file exists $target] && ![file isdirectory $target]} {
        ::asxcap::fail 557 "publish: $target is not a folder"
    }
    file mkdir $target
    file stat $staging staging_stat
    file stat $target target_stat
    if {$staging_stat(dev) != $target_stat(dev)} {
        ::asxcap::fail 558 "publish: $staging and $target lie on different file systems, so a move would be a copy"
    }
    foreach name $names {
        if {[file isdirectory [file join $target $name]]} {
            ::asxcap::fail 559 "publish: [file join $target $name] is a folder, and the file $name of set $set cannot replace it"
        }
    }
    set incoming [digests $staging $names]

    set held [lock $target]
    try {
        set manifest [file join $target $set.manifest]
        set journal [file join $target $set.journal]
        set owners [other_sets $target $set]
        foreach name $names {
            if {[dict exists $owners $name]} {
                ::asxcap::fail 564 "publish: $name of set $set is a file of set [dict get $owners $name] in $target"
            }
        }

        # temporary files of a killed run, which no other writer can own under the lock
        foreach leftover [glob -nocomplain -directory $target $set.manifest.tmp* $set.journal.tmp*] {
            file delete $leftover
        }

        # the files of the last manifest and of a journal that a killed run left
        set previous {}
        set left {}
        if {[file exists $manifest]} {
            lappend previous {*}[dict keys [dict get [read_list $manifest] files]]
        }
        if {[file exists $journal]} {
            set left [dict get [read_list $journal] files]
            lappend previous {*}[dict keys $left]
            ::asxcap::say "publish: $journal was left by a publish that did not end; set $set is rewritten whole"
        }

        # The journal keeps the names of the killed run's files as well, so a
        # kill of this run too still leaves every one of them listed.
        write_list $journal $run [dict merge $left $incoming]
        foreach name $names {
            move [file join $staging $name] [file join $target $name]
        }

        set removed {}
        foreach name [lsort -unique $previous] {
            set path [file join $target $name]
            if {![dict exists $incoming $name] && ![dict exists $owners $name] && [file isfile $path]} {
                file delete $path
                lappend removed $name
            }
        }

        set landed [digests $target $names]
        foreach name $names {
            if {[dict get $landed $name] ne [dict get $incoming $name]} {
                ::asxcap::fail 565 "publish: [file join $target $name] differs from its staged file after the move"
            }
        }
        write_list $manifest $run $incoming
        file delete $journal
    } finally {
        unlock $target $held
    }
    return [dict create files $names removed $removed]
}
