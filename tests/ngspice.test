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
    array unset ::env
    array set ::env $saved
} -result 1

test workers-garbled {a garbled ASXCAP_JOBS fails} -setup {
    set saved [array get ::env]
    set ::env(ASXCAP_JOBS) two
} -body {
    ::asxcap::ngspice::configure [makeDirectory workers_garbled]
} -cleanup {
    array unset ::env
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
    list [format %.4f [dict get $result divider ratio]] [llength [cache_entries $build]]
} -result {0.7500 1}

test failing-not-cached {a failing deck is reported with its path and log tail, and not cached} -body {
    set build [fresh_build]
    set code [catch {::asxcap::ngspice::run [list [job failing [file join $cases failing.sp] late]]} message]
    list $code [string match "*deck */w0/failing.sp failed*log tail*" $message] [llength [cache_entries $build]]
} -result {1 1 0}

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

test garbled-entry {a garbled cache entry fails} -body {
    set build [fresh_build]
    file mkdir [file join $build cache]
    set channel [open [file join $build cache abc] w]
    puts $channel "ratio"
    close $channel
    ::asxcap::ngspice::cache_load abc
} -returnCodes error -match glob -result {*garbled cache line*}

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
