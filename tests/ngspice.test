package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

set cases [file join $top tests cases ngspice]

set builds 0

proc fresh_build {} {
    set folder [makeDirectory build[incr ::builds]]
    ::asxcap::ngspice::configure $folder
    return $folder
}

proc job {name path expected} {
    return [dict create name $name deck [::asxcap::read_file $path] \
        spiceinit "set num_threads=1\n" expected $expected]
}

proc cache_entries {build} {
    return [glob -nocomplain -directory [file join $build cache] *]
}

# workers

test workers-ignore-omp {the worker count is the core count, whatever OMP_NUM_THREADS says} -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(ASXCAP_JOBS)
    set ::env(OMP_NUM_THREADS) 1
} -body {
    ::asxcap::ngspice::configure [makeDirectory workers]
    expr {$::asxcap::ngspice::workers == [exec env -u OMP_NUM_THREADS nproc]}
} -cleanup {
    array unset ::env *
    array set ::env $saved
} -result 1

test workers-garbled {a garbled ASXCAP_JOBS fails} -setup {
    set saved [array get ::env]
    set ::env(ASXCAP_JOBS) two
} -body {
    ::asxcap::ngspice::configure [makeDirectory workers_garbled]
} -cleanup {
    array unset ::env *
    array set ::env $saved
} -returnCodes error -result {ASXCAP_JOBS must be a positive whole number, not 'two'}

# measurement parser

test parse-ok {a numeric measurement is read} -body {
    ::asxcap::ngspice::parse "x\nasxmeas delay_0 1.25E-11\n" {delay_0}
} -result {delay_0 1.25e-11}

test parse-missing {a missing measurement fails} -body {
    ::asxcap::ngspice::parse "asxmeas delay_0 1e-11\n" {delay_0 slew_0}
} -returnCodes error -match glob -result {*slew_0 is missing*}

test parse-not-number {a blank or text measurement fails} -body {
    ::asxcap::ngspice::parse "asxmeas delay_0 \nasxmeas slew_0 nan\n" {delay_0 slew_0}
} -returnCodes error -match glob -result {*delay_0 is not a number*slew_0 is not a number*}

test log-backwards-pwl {a pwl source whose time runs backwards fails the run} -body {
    ::asxcap::ngspice::log_errors "Warning: vagg: non-increasing PWL time points.\n"
} -result {{Warning: vagg: non-increasing PWL time points.}}

test log-errors {ngspice's error lines are found} -body {
    ::asxcap::ngspice::log_errors "Circuit: x\nError: &late: no such variable.\n meas tran late failed!\nNo. of Data Rows : 1"
} -result {{Error: &late: no such variable.} {meas tran late failed!}}

# the end of the full crosstalk run's mux2_1 deck at 316.2 um and 4.162 fF
set sliver_log "    vdd#branch -6.42343e-10\ndoAnalyses: TRAN:  Timestep too small; time = 2.82928e-09, timestep = 6.0375e-24: trouble with node \"v.xline.xs0.vox2#branch\"\n\ntran simulation(s) aborted\n Reference value :  1.46252e-10\n"

test log-sliver {a last step of 6e-24 s and the abort that follows it are taken} -body {
    ::asxcap::ngspice::log_errors $sliver_log
} -result {}

test log-sliver-just-inside {a last step of 0.9e-20 s is taken} -body {
    ::asxcap::ngspice::log_errors [string map {6.0375e-24 0.9e-20} $sliver_log]
} -result {}

test log-sliver-just-past {a last step of 1.1e-20 s fails the run with its abort} -body {
    llength [::asxcap::ngspice::log_errors [string map {6.0375e-24 1.1e-20} $sliver_log]]
} -result 2

test log-abort-alone {an abort without a sliver step before it fails the run} -body {
    ::asxcap::ngspice::log_errors "No. of Data Rows : 5\ntran simulation(s) aborted\n"
} -result {{tran simulation(s) aborted}}

test log-sliver-then-error {a sliver step does not cover a later error} -body {
    ::asxcap::ngspice::log_errors "$sliver_log\nError: measure m_delay failed\n"
} -result {{Error: measure m_delay failed}}

test log-sliver-garbled {a timestep that is not a number fails the run} -body {
    llength [::asxcap::ngspice::log_errors [string map {6.0375e-24 tiny} $sliver_log]]
} -result 2

# runs and cache

test run-and-cache {a good deck is measured and cached} -body {
    set build [fresh_build]
    set result [::asxcap::ngspice::run [list [job divider [file join $cases divider.sp] ratio]]]
    list [format %.4f [dict get $result divider ratio]] [llength [cache_entries $build]] \
        [glob -nocomplain -directory [file join $build runs] *]
} -result {0.7500 1 {}}

test failing-not-cached {a failing deck is reported with its path and log tail, and not cached} -body {
    set build [fresh_build]
    set code [catch {::asxcap::ngspice::run [list [job failing [file join $cases failing.sp] late]]} message]
    regexp {deck (\S+) failed} $message -> kept
    list $code [string match "*/failed/run.*/failing.sp" $kept] [string match "*log tail*" $message] \
        [file isfile $kept] [file isfile [file rootname $kept].log] [llength [cache_entries $build]] \
        [glob -nocomplain -directory [file join $build runs] *]
} -result {1 1 1 1 1 0 {}}

test check-refuses {values that fail the job's own test are reported and not cached} -body {
    set build [fresh_build]
    set request [job divider [file join $cases divider.sp] ratio]
    dict set request check [list apply {{values} {
        if {[dict get $values ratio] > 0.5} {
            error "ratio [dict get $values ratio] above 0.5"
        }
    }}]
    set code [catch {::asxcap::ngspice::run [list $request]} message]
    list $code [string match "*ratio 0.75 above 0.5*log tail*" $message] [llength [cache_entries $build]]
} -result {1 1 0}

test cache-hit {the same deck again starts no ngspice} -setup {
    set build [fresh_build]
    ::asxcap::ngspice::run [list [job divider [file join $cases divider.sp] ratio]]
    set fake [makeDirectory fakebin]
    set marker [file join $fake started]
    set script [makeFile "#!/bin/sh\ntouch $marker\nexit 1\n" [file join $fake ngspice]]
    file attributes $script -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $fake:$saved
} -body {
    set result [::asxcap::ngspice::run [list [job divider [file join $cases divider.sp] ratio]]]
    list [format %.4f [dict get $result divider ratio]] [file exists $marker]
} -cleanup {
    set ::env(PATH) $saved
} -result {0.7500 0}

test killed-no-entry {a run killed part way leaves no cache entry} -body {
    set build [fresh_build]
    set code [catch {::asxcap::ngspice::run [list [job killed [file join $cases killed.sp] ratio]]} message]
    list $code [string match "*killed by SIGKILL*" $message] [llength [cache_entries $build]] \
        [llength [glob -nocomplain -directory [file join $build cache] *.tmp*]]
} -result {1 1 0 0}

test stale-temporary {a temporary file left by an interrupted store is never read as an entry} -body {
    set build [fresh_build]
    set key [::asxcap::ngspice::key [::asxcap::read_file [file join $cases divider.sp]] "set num_threads=1\n"]
    file mkdir [file join $build cache]
    set channel [open [file join $build cache $key.tmp999] w]
    puts -nonewline $channel "ratio 0.7"
    close $channel
    ::asxcap::ngspice::cache_load $key
} -result {}

test garbled-entry {a garbled line under a good checksum fails} -body {
    set build [fresh_build]
    ::asxcap::write_file [file join $build cache abc] "ratio\nchecksum [::asxcap::ngspice::checksum abc ratio]\n"
    ::asxcap::ngspice::cache_load abc
} -returnCodes error -match glob -result {*garbled cache line*}

# a stand-in ngspice that prints the deck's key line and a ratio; ASXCAP_STUB
# twice prints the key line twice, and late and early are the two queues of
# the shared folder test, which meet on the fifos in ASXCAP_STUB_FIFOS
set stub [makeDirectory stub]
file attributes [makeFile {#!/bin/sh
if [ "$1" = -v ]; then
    echo "ngspice-45 stand-in for the run queue tests"
    exit 0
fi
if [ "$ASXCAP_STUB" = late ]; then
    echo ready > "$ASXCAP_STUB_FIFOS/ready"
    read word < "$ASXCAP_STUB_FIFOS/go"
fi
key=$(sed -n 's/^echo "\(asxkey .*\)"$/\1/p' "$2")
echo "$key"
if [ "$ASXCAP_STUB" = twice ]; then
    echo "$key"
fi
echo "asxmeas ratio 0.75"
if [ "$ASXCAP_STUB" = late ]; then
    echo done > "$ASXCAP_STUB_FIFOS/done"
elif [ "$ASXCAP_STUB" = early ]; then
    echo go > "$ASXCAP_STUB_FIFOS/go"
    read word < "$ASXCAP_STUB_FIFOS/done"
fi} [file join $stub ngspice]] -permissions 0755

proc stub_on {role} {
    set ::saved_path $::env(PATH)
    set ::env(PATH) $::stub:$::saved_path
    set ::env(ASXCAP_STUB) $role
    set ::asxcap::ngspice::version ""
}

proc stub_off {} {
    set ::env(PATH) $::saved_path
    unset -nocomplain ::env(ASXCAP_STUB) ::env(ASXCAP_STUB_FIFOS)
    set ::asxcap::ngspice::version ""
}

# the first queue of the shared folder test, in a process of its own
set first_queue [makeFile {
lassign $argv top build forced deck answer
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top
::asxcap::ngspice::configure $build
proc ::asxcap::ngspice::make_run_folder {runs} "file mkdir [list $forced]\nreturn [list $forced]"
set code [catch {::asxcap::ngspice::run [list [dict create name divider deck [::asxcap::read_file $deck] \
    spiceinit "set num_threads=1\n" expected ratio]]} message options]
::asxcap::write_file $answer [list $code [dict get [dict merge {-errorcode {}} $options] -errorcode] $message]
} first_queue.tcl]

# The first queue writes its deck and its ngspice waits. The second queue
# then writes its own deck over it in the same folder, and while its ngspice
# holds, the first one reads that deck.
test shared-folder {of two queues forced into one folder, the one whose log carries the other's key fails naming both, and caches nothing} -setup {
    stub_on late
    set saved [list [info args ::asxcap::ngspice::make_run_folder] [info body ::asxcap::ngspice::make_run_folder]]
    set build [fresh_build]
    set forced [file join $build runs forced]
    set fifos [makeDirectory fifos]
    foreach name {ready go done} {
        exec mkfifo [file join $fifos $name]
    }
    set ::env(ASXCAP_STUB_FIFOS) $fifos
    set ::child_output ""
    proc ::asxcap::ngspice::make_run_folder {runs} "file mkdir [list $forced]\nreturn [list $forced]"
} -body {
    set spiceinit "set num_threads=1\n"
    set first [::asxcap::read_file [file join $cases divider.sp]]
    set second "* the second queue's deck\n$first"
    set answer [file join $build answer]
    # opened for writing too, so that a child that dies early ends the wait and does not hang it
    set ready [open [file join $fifos ready] {RDWR NONBLOCK}]
    set child [open |[list tclsh $first_queue $top $build $forced [file join $cases divider.sp] $answer 2>@1] r]
    fconfigure $child -blocking 0
    set ::meeting ""
    fileevent $ready readable {set ::meeting ready}
    fileevent $child readable [list apply {{channel} {
        append ::child_output [read $channel]
        if {[eof $channel]} {
            set ::meeting "ended: $::child_output"
        }
    }} $child]
    vwait ::meeting
    fileevent $child readable {}
    close $ready
    if {$::meeting ne "ready"} {
        error "the first queue $::meeting"
    }

    set ::env(ASXCAP_STUB) early
    set result [::asxcap::ngspice::run [list [dict create name divider deck $second spiceinit $spiceinit expected ratio]]]
    fconfigure $child -blocking 1
    read $child
    close $child
    lassign [::asxcap::read_file $answer] code errorcode message
    set first_key [::asxcap::ngspice::key $first $spiceinit]
    set second_key [::asxcap::ngspice::key $second $spiceinit]
    list $code $errorcode [string match "*log carries key $second_key, not the job's key $first_key*" $message] \
        [expr {[lmap path [cache_entries $build] {file tail $path}] eq [list $second_key]}] \
        [format %.4f [dict get $result divider ratio]]
} -cleanup {
    proc ::asxcap::ngspice::make_run_folder {*}$saved
    stub_off
} -result {1 {ASXCAP 526} 1 1 0.7500}

test two-key-lines {a log with two key lines is refused and nothing is cached} -setup {
    stub_on twice
} -body {
    set build [fresh_build]
    set code [catch {::asxcap::ngspice::run [list [job divider [file join $cases divider.sp] ratio]]} message]
    list $code [string match "*log carries 2 key lines, not one*" $message] [llength [cache_entries $build]]
} -cleanup {
    stub_off
} -result {1 1 0}

test no-control {a deck without a .control line fails before any run} -body {
    fresh_build
    catch {::asxcap::ngspice::run [list [dict create name bare deck "* bare\nv1 a 0 1\n.end\n" \
        spiceinit "" expected v]]} message options
    list [dict get $options -errorcode] $message
} -result {{ASXCAP 528} {ngspice: deck bare has no .control line to carry its key}}

test entry-changed {a cache entry with one value changed fails, naming its path} -body {
    set build [fresh_build]
    set request [job divider [file join $cases divider.sp] ratio]
    ::asxcap::ngspice::run [list $request]
    set path [lindex [cache_entries $build] 0]
    set text [::asxcap::read_file $path]
    regsub -line {^ratio .*$} $text {ratio 0.5} text
    ::asxcap::write_file $path $text
    catch {::asxcap::ngspice::run [list $request]} message options
    list [dict get $options -errorcode] [expr {$message eq "$path: checksum does not match the entry's key and values"}]
} -result {{ASXCAP 531} 1}

test entry-without-checksum {an entry without its checksum line, or with a malformed one, runs its deck again} -body {
    set build [fresh_build]
    set request [job divider [file join $cases divider.sp] ratio]
    ::asxcap::ngspice::run [list $request]
    set path [lindex [cache_entries $build] 0]
    set found {}
    foreach last {"" "checksum 0.5\n"} {
        ::asxcap::write_file $path "ratio 0.5\n$last"
        set result [::asxcap::ngspice::run [list $request]]
        lappend found [format %.4f [dict get $result divider ratio]] \
            [regexp {\nchecksum [0-9a-f]{64}\n$} [::asxcap::read_file $path]]
    }
    set found
} -result {0.7500 1 0.7500 1}

test entry-old-format {an entry as written before the checksum, under the job's key, is run again and not used} -body {
    set build [fresh_build]
    set request [job divider [file join $cases divider.sp] ratio]
    set path [::asxcap::ngspice::cache_path [::asxcap::ngspice::key [dict get $request deck] [dict get $request spiceinit]]]
    file mkdir [file dirname $path]
    file copy [file join $cases old_entry.txt] $path
    set result [::asxcap::ngspice::run [list $request]]
    list [format %.4f [dict get $result divider ratio]] [regexp {\nchecksum [0-9a-f]{64}\n$} [::asxcap::read_file $path]]
} -result {0.7500 1}

# run folders

test sweep-ended {at start a run folder whose owner on this host has ended is removed; one without owner and one of a live process stay} -body {
    set build [fresh_build]
    set runs [file join $build runs]
    set started [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%S%z]
    foreach {name process} [list ended [exec sh -c {echo $$}] alive [pid]] {
        ::asxcap::write_file [file join $runs $name owner] "host [info hostname]\npid $process\nstarted $started\n"
    }
    file mkdir [file join $runs unowned]
    ::asxcap::ngspice::run [list [job divider [file join $cases divider.sp] ratio]]
    lsort [lmap path [glob -directory $runs *] {file tail $path}]
} -match glob -output "ngspice: removed run folders of ended processes under *: ended\n*" -result {alive unowned}

test sweep-by-name {a folder without owner file is judged by the host and process in its name, and a reused process id counts as ended} -body {
    set build [fresh_build]
    set runs [file join $build runs]
    set host [info hostname]
    set ended [exec sh -c {echo $$}]
    foreach name [list run.$host.$ended.killed run.$host.[pid].starting run.elsewhere.$ended.other reused] {
        file mkdir [file join $runs $name]
    }
    ::asxcap::write_file [file join $runs reused owner] "host $host\npid 1\nstarted 2020-01-01T00:00:00+0000\n"
    ::asxcap::ngspice::run [list [job divider [file join $cases divider.sp] ratio]]
    lsort [lmap path [glob -directory $runs *] {file tail $path}]
} -match glob -output "ngspice: removed run folders of ended processes under *: reused run.*.killed\n*" \
    -result [list run.elsewhere.*.other run.[info hostname].[pid].starting]

test control-comment {a .control line with a comment or a carriage return carries the key} -body {
    lmap deck [list "* t\n.control ; the runs\nrun\n.endc\n" "* t\r\n.control\r\nrun\r\n.endc\r\n"] {
        lindex [split [::asxcap::ngspice::keyed t $deck abc] \n] 2
    }
} -result {{echo "asxkey abc"} {echo "asxkey abc"}}

test create-existing {making a run folder on a name that exists fails} -body {
    set folder [makeDirectory taken]
    catch {::asxcap::ngspice::create_folder $folder} message options
    list [dict get $options -errorcode] [string match "ngspice: cannot make run folder $folder: *" $message]
} -result {{ASXCAP 532} 1}

test failures-bounded {of seven failed decks five are listed, each by its deck under failed/ and its log tail, then the count of the rest} -body {
    set build [fresh_build]
    set jobs {}
    foreach index {1 2 3 4 5 6 7} {
        lappend jobs [job failing_$index [file join $cases failing.sp] late]
    }
    catch {::asxcap::ngspice::run $jobs} message options
    set kept [glob -directory [file join $build failed] run.*]
    set lines [split $message \n]
    set tail [lrange [split [string trimright [::asxcap::read_file [file join $kept failing_1.log]]] \n] end-14 end]
    list [dict get $options -errorcode] \
        [expr {[lindex $lines 0] eq "ngspice: 7 of 7 decks failed; their decks and logs are under $kept"}] \
        [regexp -all -line "^deck [string map {. \\.} $kept]/failing_\\d\\.sp failed:$" $message] \
        [string match "*log tail:\n    [join $tail "\n    "]\n*" $message] \
        [expr {[lindex $lines end] eq "and 2 more under $kept"}] [llength [glob -directory $kept *]] \
        [glob -nocomplain -directory [file join $build runs] *]
} -result {{ASXCAP 526} 1 5 1 1 14 {}}

# included files

test digest-follows-include {a changed included netlist changes the deck and so its key} -body {
    set folder [makeDirectory includes]
    set netlist [file join $folder divider.inc]
    set inner [file join $folder inner.inc]
    set channel [open $netlist w]
    puts $channel ".subckt divider in out\nr1 in out 1k\n.include inner.inc\n.ends"
    close $channel
    set channel [open $inner w]
    puts $channel "r2 out 0 3k"
    close $channel
    set text [string map [list INCLUDED $netlist] [::asxcap::read_file [file join $cases included.sp]]]
    set before [::asxcap::deck::with_digests $text {}]

    # same size and time, so only the contents differ
    set mtime [file mtime $inner]
    set channel [open $inner w]
    puts $channel "r2 out 0 4k"
    close $channel
    file mtime $inner $mtime

    # a new run starts with no digests
    set ::asxcap::digests [dict create]
    set ::asxcap::deck::children [dict create]
    set after [::asxcap::deck::with_digests $text {}]
    list [regexp -all {\* sha256 } $before] [expr {$before ne $after}] \
        [expr {[::asxcap::ngspice::key $before x] ne [::asxcap::ngspice::key $after x]}]
} -result {2 1 1}

test key-build-copy {a deck that names its build folder has the same key as the same deck in a copy of the build, and another digest gives another key} -setup {
    set saved $::asxcap::ngspice::build
} -body {
    set deck "* title\n* sha256 aaaa BUILDDIR/reduced/x.spice\n.include BUILDDIR/reduced/x.spice\n.control\n.endc\n"
    ::asxcap::ngspice::configure /tmp/one/build
    set first [::asxcap::ngspice::key [string map {BUILDDIR /tmp/one/build} $deck] x]
    ::asxcap::ngspice::configure /tmp/two/build
    set copied [::asxcap::ngspice::key [string map {BUILDDIR /tmp/two/build} $deck] x]
    set edited [::asxcap::ngspice::key [string map {BUILDDIR /tmp/two/build aaaa bbbb} $deck] x]
    set elsewhere [::asxcap::ngspice::key [string map {BUILDDIR /tmp/three/build} $deck] x]
    list [expr {$first eq $copied}] [expr {$copied ne $edited}] [expr {$copied ne $elsewhere}]
} -cleanup {
    set ::asxcap::ngspice::build $saved
} -result {1 1 1}

test digest-osdi {every OSDI file that .spiceinit loads is digested in the deck} -body {
    set osdi [dict get [::asxcap::kit::corner_files tt] osdi]
    set text [::asxcap::deck::with_digests "* title\nr1 a 0 1k\n" $osdi]
    set found {}
    foreach path $osdi {
        lappend found [regexp "\\* sha256 \[0-9a-f\]{64} [string map {. \\.} $path]\n" $text]
    }
    list [llength $osdi] [lsort -unique $found] [lindex [split $text \n] 0]
} -result {4 1 {* title}}

test digest-missing-include {a missing included file fails} -body {
    ::asxcap::deck::with_digests "* title\n.include /nonexistent/nokit.spice\n" {}
} -returnCodes error -match glob -result {*nokit.spice is missing*}

test fill-missing {a template value left unfilled fails} -body {
    ::asxcap::deck::fill "* @TITLE@\n.param vdd=@VDD@\n" {title x}
} -returnCodes error -result {deck template: no value for @VDD@}

cleanupTests
