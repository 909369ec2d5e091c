package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

set bin [file join $top bin asxcap]
set cases [file join $top tests cases datasheet]
set scratch [makeDirectory publish[pid]]
set runs 0

# exit status, standard output and standard error of one bin/asxcap run in
# the scratch folder, where datasheet makes its staging folders
proc run {args} {
    set out [file join $::scratch out[incr ::runs].txt]
    set err [file join $::scratch err$::runs.txt]
    set status 0
    if {[catch {exec env -C $::scratch [info nameofexecutable] $::bin {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [::asxcap::read_file $out] [::asxcap::read_file $err]]
}

# exit status and the standard error's first line
proc failure {args} {
    lassign [run {*}$args] status out err
    return [list $status [lindex [split $err \n] 0]]
}

# a fresh folder in the scratch folder with the given files, each name followed by its text
proc stage {folder args} {
    set path [file join $::scratch $folder]
    file delete -force $path
    file mkdir $path
    foreach {name text} $args {
        ::asxcap::write_file [file join $path $name] $text
    }
    return $path
}

proc listing {folder} {
    return [lsort [lmap name [glob -nocomplain -tails -directory $folder * .*] {
        expr {$name in {. ..} ? [continue] : $name}
    }]]
}

proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# every file of a folder with its bytes
proc snapshot {folder} {
    set files [dict create]
    foreach name [listing $folder] {
        dict set files $name [bytes [file join $folder $name]]
    }
    return $files
}

# what keeps a set of a target from being whole
proc problems {target set} {
    set manifest [file join $target $set.manifest]
    if {![file isfile $manifest]} {
        return [list "no $set.manifest"]
    }
    set found {}
    foreach name [list $set.journal publish.lock] {
        if {[file exists [file join $target $name]]} {
            lappend found "$name is left"
        }
    }
    dict for {name digest} [dict get [::asxcap::publish::read_list $manifest] files] {
        set path [file join $target $name]
        if {![file isfile $path]} {
            lappend found "$name is missing"
        } elseif {[::asxcap::sha256 [bytes $path]] ne $digest} {
            lappend found "$name differs from the manifest"
        }
    }
    return $found
}

proc lock_text {host pid {started 2026-12-20T10:00:00+0000}} {
    return "host $host\npid $pid\nstarted $started\n"
}

# a process id that has ended
proc ended_pid {} {
    return [exec sh -c {echo $$}]
}

# a tables file in the scratch folder: the small tables less what a script takes out of them
proc tables_variant {name script} {
    set data [::asxcap::sdf::load_tables [file join $::cases tables.tcl] tt]
    set data [apply [list data $script] $data]
    set path [file join $::scratch $name]
    ::asxcap::write_file $path "[list set xtalk(tt) $data]\n"
    return $path
}

# publishing

test publish-set {a set moves into its target beside a hand-written file, and its manifest names each file's SHA-256} -body {
    set staging [stage set_staging a.txt "first\n" b.txt "second\n"]
    set target [stage set_target hand.txt "kept\n"]
    lassign [run publish $staging $target --set alpha --run "test run"] status out err
    list $status $out $err [listing $staging] [listing $target] [bytes [file join $target alpha.manifest]]
} -result [list 0 "publish: set alpha, 2 files into $scratch/set_target\n" {} {} \
    {a.txt alpha.manifest b.txt hand.txt} \
    "# run test run\n[::asxcap::sha256 "first\n"]  a.txt\n[::asxcap::sha256 "second\n"]  b.txt\n"]

test publish-shrink {a set that shrinks leaves no stale file, and another set's files and a hand-written one stay} -body {
    set target [stage shrink_target hand.txt "kept\n"]
    ::asxcap::publish::publish [stage shrink_alpha a.txt A b.txt B c.txt C] $target alpha "first run"
    ::asxcap::publish::publish [stage shrink_beta x.txt X] $target beta "other run"
    lassign [run publish [stage shrink_again a.txt A2] $target --set alpha --run "second run"] status out err
    list $status $out [listing $target] [problems $target alpha] [problems $target beta]
} -result [list 0 "publish: set alpha, 1 files into $scratch/shrink_target, 2 removed: b.txt, c.txt\n" \
    {a.txt alpha.manifest beta.manifest hand.txt x.txt} {} {}]

test publish-files {--files publishes only the named files of the staging folder} -body {
    set staging [stage files_staging line_model.txt L lossy.txt S line_paper.txt P]
    set target [stage files_target]
    lassign [run publish $staging $target --set plots --files "line_model.txt lossy.txt" --run "test run"] status
    list $status [listing $staging] [listing $target] [problems $target plots]
} -result {0 line_paper.txt {line_model.txt lossy.txt plots.manifest} {}}

# A child loads the package and kills itself after the given number of
# moves, so the kill lands between two renames as a real one would. Its
# error code comes back.
proc killed_publish {staging target set moves} {
    set script [join [list \
        [list lappend auto_path [file join $::top tcl]] \
        {package require asxcap} \
        {set moves 0} \
        [list proc ::asxcap::publish::move {from to} [string map [list @moves@ $moves] {
            file rename -force $from $to
            if {[incr ::moves] == @moves@} {
                exec kill -9 [pid]
            }
        }]] \
        [list ::asxcap::publish::publish $staging $target $set "killed run"]] \n]
    catch {exec [info nameofexecutable] << $script} message options
    set code [dict get $options -errorcode]
    return [list [lindex $code 0] [lindex $code 2]]
}

test publish-killed {a publish killed between its moves leaves a mix and its journal, and the next one ends with one whole set} -body {
    set target [stage killed_target hand.txt "kept\n"]
    ::asxcap::publish::publish [stage killed_first a.txt A1 b.txt B1 c.txt C1] $target alpha "first run"
    set code [killed_publish [stage killed_second b.txt B2 c.txt C2 d.txt D2 e.txt E2] $target alpha 3]
    set left [listing $target]
    lassign [run publish [stage killed_third b.txt B3 c.txt C3] $target --set alpha --run "rerun"] status out err
    list $code $left $status [lmap line [split [string trimright $out \n] \n] {
        regsub -all {process \d+ on \S+ since [^,\s]+} [string map [list $target TARGET] $line] OWNER
    }] [listing $target] [problems $target alpha] [bytes [file join $target b.txt]]
} -result {{CHILDKILLED SIGKILL} {a.txt alpha.journal alpha.manifest b.txt c.txt d.txt hand.txt publish.lock} 0 {{publish: removed the stale lock of TARGET, held by OWNER, which has ended} {publish: TARGET/alpha.journal was left by a publish that did not end; set alpha is rewritten whole} {publish: set alpha, 2 files into TARGET, 2 removed: a.txt, d.txt}} {alpha.manifest b.txt c.txt hand.txt} {} B3}

test publish-killed-twice {files that the first of two killed publishes moved in are still removed by the third} -body {
    set target [stage twice_target]
    ::asxcap::publish::publish [stage twice_first a.txt A1] $target alpha "first run"
    set codes [list [killed_publish [stage twice_second d.txt D e.txt E f.txt F] $target alpha 2]]
    lappend codes [killed_publish [stage twice_third g.txt G h.txt H] $target alpha 1]
    set left [listing $target]
    lassign [run publish [stage twice_fourth b.txt B] $target --set alpha --run "rerun"] status out err
    list $codes $left $status [listing $target] [problems $target alpha]
} -result {{{CHILDKILLED SIGKILL} {CHILDKILLED SIGKILL}} {a.txt alpha.journal alpha.manifest d.txt e.txt g.txt publish.lock} 0 {alpha.manifest b.txt} {}}

test publish-second-writer {a second writer is refused by Error 562, naming the target and the live owner, and the target is left as it was} -body {
    set stamp [::asxcap::owner_stamp]
    set target [stage second_target a.txt A publish.lock [lock_text [info hostname] [pid] $stamp]]
    set before [snapshot $target]
    lassign [failure publish [stage second_staging a.txt B] $target --set alpha --run "test run"] status line
    list $status [expr {$line eq "asxcap: Error 562: publish: $target is locked by process [pid] on [info hostname] since $stamp"}] \
        [expr {[snapshot $target] eq $before}]
} -result {1 1 1}

test publish-reused-pid {a lock whose process id now belongs to a process started after the lock was taken is stale} -body {
    set target [stage reused_target publish.lock [lock_text [info hostname] 1 2020-01-01T00:00:00+0000]]
    lassign [run publish [stage reused_staging a.txt A] $target --set alpha --run "test run"] status out err
    list $status [lindex [split $out \n] 0] [listing $target]
} -match glob -result {0 {publish: removed the stale lock of *reused_target, held by process 1 on * since 2020-01-01T00:00:00+0000, which has ended} {a.txt alpha.manifest}}

test publish-breaker-live {a stale lock that a live process is breaking is Error 566, and the target is left as it was} -body {
    set target [stage breaker_target publish.lock [lock_text [info hostname] [ended_pid]] \
        publish.lock.break [lock_text [info hostname] [pid] [::asxcap::owner_stamp]]]
    set before [snapshot $target]
    lassign [failure publish [stage breaker_staging a.txt A] $target --set alpha --run "test run"] status line
    list $status [string match "asxcap: Error 566: publish: the stale lock of $target is being broken by process [pid] on *" $line] \
        [expr {[snapshot $target] eq $before}]
} -result {1 1 1}

test publish-breaker-ended {a breaker left by an ended process is removed with the stale lock, and the set is published} -body {
    set target [stage ended_breaker_target publish.lock [lock_text [info hostname] [ended_pid]] \
        publish.lock.break [lock_text [info hostname] [ended_pid]]]
    lassign [run publish [stage ended_breaker_staging a.txt A] $target --set alpha --run "test run"] status out err
    list $status [lmap line [split [string trim $out] \n] {lrange $line 0 3}] [listing $target]
} -result {0 {{publish: removed the lock} {publish: removed the stale} {publish: set alpha, 1}} {a.txt alpha.manifest}}

test publish-breaker-unowned {a breaker that names no owner is Error 567} -body {
    set target [stage unowned_breaker_target publish.lock [lock_text [info hostname] [ended_pid]] publish.lock.break ""]
    failure publish [stage unowned_breaker_staging a.txt A] $target --set alpha --run "test run"
} -match glob -result {1 {asxcap: Error 567: publish: *unowned_breaker_target is being unlocked by *publish.lock.break, which names no owner; remove it once no publish runs}}

test publish-lock-taken-between {a lock that a writer took after it was judged stale is kept} -body {
    set stale [lock_text [info hostname] [ended_pid]]
    set live [lock_text [info hostname] [pid] [::asxcap::owner_stamp]]
    set target [stage between_target publish.lock $live]
    ::asxcap::publish::break_stale $target [file join $target publish.lock] $stale [lock_text [info hostname] [pid]]
    list [expr {[bytes [file join $target publish.lock]] eq $live}] [listing $target]
} -result {1 publish.lock}

test publish-carriage-return {a file name with a carriage return is Error 554} -body {
    set staging [stage return_staging "a\rb" A]
    lindex [failure publish $staging [stage return_target] --set alpha --run "test run"] 0
} -result 1

test publish-no-copy {a move that rename(2) cannot make is Error 568, never a copy} -setup {
    set staging [exec mktemp -d /dev/shm/publish.XXXXXX]
    ::asxcap::write_file [file join $staging a.txt] A
} -body {
    set target [stage no_copy_target]
    catch {::asxcap::publish::move [file join $staging a.txt] [file join $target a.txt]} message options
    list [dict get $options -errorcode] [file exists [file join $staging a.txt]] [listing $target]
} -cleanup {
    file delete -force $staging
} -result {{ASXCAP 568} 1 {}}

test publish-temporary-leftovers {temporary files that a killed run of the set left are removed, another set's stay} -body {
    set target [stage leftover_target alpha.manifest.tmp99999 x alpha.journal.tmp99999 y beta.manifest.tmp1 z]
    lassign [run publish [stage leftover_staging a.txt A] $target --set alpha --run "test run"] status out err
    list $status [listing $target]
} -result {0 {a.txt alpha.manifest beta.manifest.tmp1}}

test publish-other-host {a lock of another host is never broken, since its owner cannot be seen} -body {
    set target [stage host_target publish.lock [lock_text elsewhere.example [ended_pid]]]
    failure publish [stage host_staging a.txt A] $target --set alpha --run "test run"
} -match glob -result {1 {asxcap: Error 562: publish: *host_target is locked by process * on elsewhere.example since *}}

test publish-stale-lock {a lock whose owner on this host has ended is removed with a note, and the set is published} -body {
    set pid [ended_pid]
    set target [stage stale_target publish.lock [lock_text [info hostname] $pid]]
    lassign [run publish [stage stale_staging a.txt A] $target --set alpha --run "test run"] status out err
    list $status [expr {[lindex [split $out \n] 0] eq "publish: removed the stale lock of $target, held by process\
        $pid on [info hostname] since 2026-12-20T10:00:00+0000, which has ended"}] [listing $target] \
        [problems $target alpha]
} -result {0 1 {a.txt alpha.manifest} {}}

test publish-unowned-lock {a lock that names no owner is Error 563} -body {
    set target [stage unowned_target publish.lock ""]
    failure publish [stage unowned_staging a.txt A] $target --set alpha --run "test run"
} -result [list 1 "asxcap: Error 563: publish: $scratch/unowned_target is locked by $scratch/unowned_target/publish.lock,\
    which names no owner; remove it once no publish runs"]

test publish-wrong-option {a wrong option of publish exits 2 by the command table} -body {
    failure publish [stage option_staging a.txt A] [stage option_target] --set alpha --run r --folder x
} -result {2 {asxcap: Error 102: unknown option '--folder' of asxcap publish; asxcap help publish lists its options}}

# publish errors

test publish-set-name {a set name other than letters, digits, _ and - is Error 550} -body {
    failure publish [stage name_staging a.txt A] [stage name_target] --set "a/b" --run "test run"
} -result {1 {asxcap: Error 550: publish: 'a/b' is not a set name; a set is named by letters, digits, _ and -}}

test publish-no-run {a set without --run is Error 551} -body {
    failure publish [stage run_staging a.txt A] [stage run_target] --set alpha
} -result {1 {asxcap: Error 551: publish: set alpha names no run, and its manifest records the run that made it}}

test publish-no-staging {a staging folder that does not exist is Error 552} -body {
    failure publish [file join $scratch none] [stage none_target] --set alpha --run "test run"
} -result [list 1 "asxcap: Error 552: publish: $scratch/none is not a folder"]

test publish-empty {an empty staging folder is Error 553} -body {
    failure publish [stage empty_staging] [stage empty_target] --set alpha --run "test run"
} -result [list 1 "asxcap: Error 553: publish: $scratch/empty_staging holds no files"]

test publish-refused-name {a staged file named like a manifest is Error 554} -body {
    failure publish [stage refused_staging beta.manifest M] [stage refused_target] --set alpha --run "test run"
} -result {1 {asxcap: Error 554: publish: 'beta.manifest' is refused as the name of a file of a set}}

test publish-missing-file {--files naming a file that is not staged is Error 555} -body {
    failure publish [stage missing_staging a.txt A] [stage missing_target] --set alpha --files "a.txt b.txt" \
        --run "test run"
} -result [list 1 "asxcap: Error 555: publish: $scratch/missing_staging has no file b.txt"]

test publish-staged-folder {a folder in the staging folder is Error 556, since a set holds plain files} -body {
    set staging [stage folder_staging a.txt A]
    file mkdir [file join $staging sub]
    failure publish $staging [stage folder_target] --set alpha --run "test run"
} -result [list 1 "asxcap: Error 556: publish: $scratch/folder_staging/sub is not a plain file, and a set holds plain files only"]

test publish-target-file {a target that is a file is Error 557} -body {
    set target [file join [stage file_target a.txt A] a.txt]
    failure publish [stage file_staging b.txt B] $target --set alpha --run "test run"
} -result [list 1 "asxcap: Error 557: publish: $scratch/file_target/a.txt is not a folder"]

test publish-file-systems {a staging folder on another file system than the target is Error 558} -setup {
    set staging [exec mktemp -d /dev/shm/publish.XXXXXX]
    ::asxcap::write_file [file join $staging a.txt] A
} -body {
    set target [stage systems_target]
    file stat $staging staging_stat
    file stat $target target_stat
    if {$staging_stat(dev) == $target_stat(dev)} {
        error "/dev/shm is on the scratch folder's file system, so the check cannot run"
    }
    failure publish $staging $target --set alpha --run "test run"
} -cleanup {
    file delete -force $staging
} -match glob -result [list 1 "asxcap: Error 558: publish: /dev/shm/publish.* and $scratch/systems_target lie on\
    different file systems, so a move would be a copy"]

test publish-target-folder {a folder in the target where a file of the set goes is Error 559, and nothing moves into it} -body {
    set target [stage into_target]
    file mkdir [file join $target a.txt]
    list {*}[failure publish [stage into_staging a.txt A] $target --set alpha --run "test run"] \
        [listing [file join $target a.txt]]
} -result [list 1 "asxcap: Error 559: publish: $scratch/into_target/a.txt is a folder, and the file a.txt of set alpha\
    cannot replace it" {}]

test publish-digest {a file that sha256sum cannot read is Error 560} -body {
    set folder [stage digest_folder a.txt A]
    catch {::asxcap::publish::digests $folder {a.txt b.txt}} message options
    list [dict get $options -errorcode] [string match "publish: sha256sum gave no digest of every file of $folder: *" \
        $message]
} -result {{ASXCAP 560} 1}

test publish-garbled-manifest {a manifest line that is not a digest and a name is Error 561} -body {
    set target [stage garbled_target alpha.manifest "# run first run\ngarbled\n"]
    failure publish [stage garbled_staging a.txt A] $target --set alpha --run "test run"
} -result [list 1 "asxcap: Error 561: publish: $scratch/garbled_target/alpha.manifest line 2 is not a manifest line: 'garbled'"]

test publish-manifest-outside {a manifest that names a file outside its target is Error 561 and deletes nothing} -body {
    set outside [stage outside_folder a.txt A]
    set target [stage outside_target alpha.manifest "[::asxcap::sha256 A]  ../outside_folder/a.txt\n"]
    list {*}[failure publish [stage outside_staging b.txt B] $target --set alpha --run "test run"] [listing $outside]
} -result [list 1 "asxcap: Error 561: publish: $scratch/outside_target/alpha.manifest line 1 is not a manifest line:\
    '[::asxcap::sha256 A]  ../outside_folder/a.txt'" a.txt]

test publish-other-set {a file that another set's manifest names is Error 564, and the target is left as it was} -body {
    set target [stage other_target]
    ::asxcap::publish::publish [stage other_beta a.txt A] $target beta "other run"
    set before [snapshot $target]
    list {*}[failure publish [stage other_alpha a.txt B] $target --set alpha --run "test run"] \
        [expr {[snapshot $target] eq $before}]
} -result [list 1 "asxcap: Error 564: publish: a.txt of set alpha is a file of set beta in $scratch/other_target" 1]

test publish-differs {a file that differs from its staged bytes after the move is Error 565, and no manifest is written} -setup {
    set body [info body ::asxcap::publish::move]
    proc ::asxcap::publish::move {from to} {
        file delete $from
        ::asxcap::write_file $to changed
    }
} -body {
    set target [stage differs_target]
    catch {::asxcap::publish::publish [stage differs_staging a.txt A] $target alpha "test run"} message options
    list [dict get $options -errorcode] $message [listing $target]
} -cleanup {
    proc ::asxcap::publish::move {from to} $body
} -result [list {ASXCAP 565} "publish: $scratch/differs_target/a.txt differs from its staged file after the move" \
    {a.txt alpha.journal}]

# datasheet

test datasheet-set {a datasheet run publishes its pages and plots as set datasheets and leaves no staging folder} -body {
    set target [stage sheets_target]
    lassign [run datasheet --tables [file join $cases tables.tcl] --out $target] status out err
    list $status $err [listing $target] [problems $target datasheets] [listing [file join $scratch build staging]]
} -result {0 {} {datasheets.manifest sg13g2_inv_2.md sg13g2_inv_2_A_fall_delay.svg sg13g2_inv_2_A_fall_glitch.svg sg13g2_inv_2_A_fall_substrate.svg sg13g2_xor2_1.md sg13g2_xor2_1_A_B0_fall_delay.svg sg13g2_xor2_1_A_B0_fall_glitch.svg sg13g2_xor2_1_A_B0_fall_substrate.svg} {} {}}

test datasheet-garbled {a garbled value in the second table is Error 162, naming the file, table and point, and the pages stay byte for byte} -body {
    set target [stage garbled_sheets]
    run datasheet --tables [file join $cases tables.tcl] --out $target
    set before [snapshot $target]
    lassign [failure datasheet --tables [file join $cases tables_garbled.tcl] --out $target] status line
    list $status $line [expr {[snapshot $target] eq $before}] [dict size $before]
} -result [list 1 "asxcap: Error 162: datasheet: $cases/tables_garbled.tcl, table sg13g2_xor2_1_A_B0_fall,\
    at 50 um and 4.162 fF: hurt_delay '1.93O46e-10' is not a number" 1 9]

test datasheet-no-left-out {a tables file without left_out is refused by Error 1053} -body {
    failure datasheet --tables [file join $cases tables_no_left_out.tcl] --out [stage left_sheets]
} -result [list 1 "asxcap: Error 1053: tables: $cases/tables_no_left_out.tcl: the tables of tt have no left_out"]

test datasheet-no-quantity {a point without the value a plot needs is Error 163} -body {
    set tables [tables_variant no_ideal.tcl {
        dict unset data tables sg13g2_inv_2_A_fall points {92.47 4.949e-15} ideal_quiet_delay
        return $data
    }]
    failure datasheet --tables $tables --out [stage ideal_sheets]
} -result [list 1 "asxcap: Error 163: datasheet: $scratch/no_ideal.tcl, table sg13g2_inv_2_A_fall, at 92.47 um and\
    4.949 fF: no ideal_quiet_delay"]

test datasheet-no-provenance-run {tables whose provenance has no run are Error 164} -body {
    set tables [tables_variant no_run.tcl {
        dict unset data provenance run
        return $data
    }]
    failure datasheet --tables $tables --out [stage run_sheets]
} -result [list 1 "asxcap: Error 164: datasheet: $scratch/no_run.tcl: the provenance of the tables of tt has no run"]

test datasheet-no-victim-cell {a table whose victim has no cell is Error 165} -body {
    set tables [tables_variant no_cell.tcl {
        dict unset data tables sg13g2_xor2_1_A_B0_fall victim cell
        return $data
    }]
    failure datasheet --tables $tables --out [stage cell_sheets]
} -result [list 1 "asxcap: Error 165: datasheet: $scratch/no_cell.tcl: table sg13g2_xor2_1_A_B0_fall has no victim cell"]

test datasheet-arc-leaves {an arc that leaves the tables takes its page and plots with it, and a hand-written file stays} -body {
    set target [stage leaves_sheets README.md "hand\n"]
    run datasheet --tables [file join $cases tables.tcl] --out $target
    set tables [tables_variant one_cell.tcl {
        dict unset data tables sg13g2_xor2_1_A_B0_fall
        return $data
    }]
    lassign [run datasheet --tables $tables --out $target] status
    list $status [listing $target] [problems $target datasheets]
} -result {0 {README.md datasheets.manifest sg13g2_inv_2.md sg13g2_inv_2_A_fall_delay.svg sg13g2_inv_2_A_fall_glitch.svg sg13g2_inv_2_A_fall_substrate.svg} {}}

# the small tables with the xor2_1 arc left out, and a pending list of the given rows
proc left_out_run {target args} {
    set tables [tables_variant left_out.tcl {
        dict set data left_out sg13g2_xor2_1_A_B0_fall
        return $data
    }]
    set pending [file join [stage [file tail $target]_pending pending [join $args \n]\n] pending]
    return [run datasheet --tables $tables --out $target --pending $pending]
}

set xor2_row {xtalk:sg13g2_xor2_1_A_B0_fall  left out: playback misses at 2 of 9 values after 1 refinement pass;\
    worst helped_delay at 92.47 um and 4.162 fF, table 112.7 against direct 120.0 ps (bound 6.0 ps)}
set inv2_row {xtalk:sg13g2_inv_2_A_fall  left out: playback misses at 1 of 9 values after 1 refinement pass;\
    worst hurt_delay at 50 um and 1 fF, table 85.6 against direct 92.0 ps (bound 4.6 ps)}

# headings of a page that disagree with the left-out arcs: a left-out arc
# whose heading lacks the mark, or any other arc whose heading carries one
proc unmarked {page left_out} {
    set found {}
    set heading ""
    foreach line [split [::asxcap::read_file $page] \n] {
        if {[string match "## *" $line]} {
            set heading $line
        }
        if {![regexp {^!\[delay\]\((\w+)_delay\.svg\)$} $line -> name]} {
            continue
        }
        set marked [regexp {: left out, playback missed \(worst \w+ at \S+ um and \S+ fF, table \S+ against direct \S+\
            (ps|mV), bound \S+ (ps|mV)\)$} $heading]
        if {$name in $left_out && !$marked} {
            lappend found "$name is left out, and '$heading' does not say so"
        } elseif {$name ni $left_out && [string match "*left out*" $heading]} {
            lappend found "$name is not left out, and '$heading' says it is"
        }
    }
    return $found
}

test datasheet-left-out-mark {a left-out arc's heading carries the worst error of its pending row} -body {
    set target [stage mark_sheets]
    lassign [left_out_run $target $xor2_row] status out err
    set page [file join $target sg13g2_xor2_1.md]
    list $status $err [lsearch -inline [split [::asxcap::read_file $page] \n] "## *"] \
        [unmarked $page sg13g2_xor2_1_A_B0_fall]
} -result {0 {} {## A fall, output fall with !B: left out, playback missed (worst helped_delay at 92.47 um and 4.162 fF,\
    table 112.7 against direct 120.0 ps, bound 6.0 ps)} {}}

test datasheet-not-left-out {an arc that is not left out carries no mark, even with a row on the pending list} -body {
    set target [stage unmarked_sheets]
    lassign [left_out_run $target $xor2_row $inv2_row] status
    set page [file join $target sg13g2_inv_2.md]
    list $status [lsearch -all -inline [split [::asxcap::read_file $page] \n] "## *"] \
        [unmarked $page sg13g2_xor2_1_A_B0_fall]
} -result {0 {{## A fall, output rise}} {}}

test datasheet-checker-catches {the heading check finds a left-out arc without its mark and a mark on another arc} -body {
    set target [stage checker_sheets]
    left_out_run $target $xor2_row
    set copies [stage checker_copies \
        xor2.md [regsub -line {^(## .*): left out, .*$} [::asxcap::read_file [file join $target sg13g2_xor2_1.md]] {\1}] \
        inv2.md [regsub -line {^(## .*)$} [::asxcap::read_file [file join $target sg13g2_inv_2.md]] {\1: left out}]]
    list [unmarked [file join $copies xor2.md] sg13g2_xor2_1_A_B0_fall] \
        [unmarked [file join $copies inv2.md] sg13g2_xor2_1_A_B0_fall]
} -result {{{sg13g2_xor2_1_A_B0_fall is left out, and '## A fall, output fall with !B' does not say so}}\
    {{sg13g2_inv_2_A_fall is not left out, and '## A fall, output rise: left out' says it is}}}

test datasheet-left-out-no-row {a left-out arc without a pending row is Error 166, and nothing is written} -body {
    set target [stage norow_sheets]
    lassign [left_out_run $target $inv2_row] status out err
    list $status [lindex [split $err \n] 0] [listing $target]
} -result [list 1 "asxcap: Error 166: datasheet: $scratch/left_out.tcl leaves out sg13g2_xor2_1_A_B0_fall,\
    and $scratch/norow_sheets_pending/pending has no row xtalk:sg13g2_xor2_1_A_B0_fall" {}]

test datasheet-left-out-no-error {a pending row whose error is garbled or missing is Error 167} -body {
    lmap reason {
        {left out: playback misses at 2 of 9 values; worst helped_delay at 92.47 um and 4.162 fF, table 11x.7 against direct 120.0 ps (bound 6.0 ps)}
        {left out: playback misses at 2 of 9 values after 1 refinement pass}
    } {
        lassign [left_out_run [stage error_sheets] "xtalk:sg13g2_xor2_1_A_B0_fall  $reason"] status out err
        list $status [string match "asxcap: Error 167: datasheet: $scratch/error_sheets_pending/pending:\
            xtalk:sg13g2_xor2_1_A_B0_fall is left out of $scratch/left_out.tcl, and its row does not read*: '$reason'" \
            [lindex [split $err \n] 0]]
    }
} -result {{1 1} {1 1}}

# line and lossy reports

test line-report {--report of line writes the lines that it prints} -body {
    set report [file join $scratch line_reports line.txt]
    lassign [run line --out [file join $scratch line_plots] --points 10 --run "test run" --report $report] status out err
    list $status [expr {[bytes $report] eq $out}] [llength [split [string trimright $out \n] \n]]
} -result {0 1 3}

test lossy-report {--report of lossy writes the lines that it prints} -body {
    set solver [stage lossy_solver paper_lossy.json {{"name": "paper", "silicon_um": 300,
        "points": [{"frequency_hz": 0.0, "G11": 0.0, "C11": 1.9e-10, "C12": -4e-12},
                   {"frequency_hz": 1e9, "G11": 0.03, "C11": 1.9e-10, "C12": -4e-12}]}}]
    set report [file join $scratch lossy_reports lossy.txt]
    lassign [run lossy --geometries [file join $top tests cases geometries.txt] --solver $solver \
        --out [file join $scratch lossy_plots] --run "test run" --report $report] status out err
    list $status [expr {[bytes $report] eq $out}] [llength [split [string trimright $out \n] \n]]
} -result {0 1 4}

# make plots

# A copy of the tree that make plots reads, whose bin/asxcap fails on line
# after printing a line, as a crash part way through the first sweep would.
test plots-failing-line {a failing first asxcap line stops make plots with a non-zero status, and the reports and plots stay} -setup {
    set copy [file join $scratch plots_tree]
    file delete -force $copy
    file mkdir [file join $copy tests cases] [file join $copy doc]
    foreach path {Makefile bin tcl solver reports} {
        file copy [file join $top $path] [file join $copy $path]
    }
    file copy [file join $top doc line] [file join $copy doc line]
    file copy [file join $top tests cases geometries.txt] [file join $copy tests cases geometries.txt]
    ::asxcap::write_file [file join $copy bin asxcap] [join {
        {#!/bin/sh}
        {if [ "$1" = line ]; then}
        {    echo 'written by asxcap line --geometry paper'}
        {    exit 1}
        {fi}
        {exit 0}
        {}} \n]
    file attributes [file join $copy bin asxcap] -permissions 0755
} -body {
    set reports [snapshot [file join $copy reports]]
    set plots [snapshot [file join $copy doc line]]
    set status 0
    if {[catch {exec make -C $copy plots 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
    }
    list [expr {$status != 0}] [expr {[snapshot [file join $copy reports]] eq $reports}] \
        [expr {[snapshot [file join $copy doc line]] eq $plots}] [dict exists $reports line_model.txt] \
        [listing [file join $copy build staging]]
} -result {1 1 1 1 {}}

cleanupTests
