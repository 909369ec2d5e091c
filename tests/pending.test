package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap

proc rows {text} {
    return [::asxcap::pending::parse [makeFile $text pending[clock microseconds]]]
}

test pending-parse {rows with keys and reasons are read, comments skipped} -body {
    rows "# unmet\nasxcap:liberty:ss/present  not built yet: corner ss\nline:model  not built yet\n"
} -result {{asxcap:liberty:ss/present {not built yet: corner ss}} {line:model {not built yet}}}

test pending-no-reason {a row without a reason fails} -body {
    rows "line:model\n"
} -returnCodes error -match glob -result {*:1: a row needs a key and a reason*}

test pending-bad-key {a key without a check fails} -body {
    rows "linemodel  not built yet\n"
} -returnCodes error -match glob -result {*not a key of the form*}

test pending-missing {a missing list fails} -body {
    ::asxcap::pending::parse /nonexistent/pending
} -returnCodes error -match glob -result {*no such file*}

test gate-reference {the kit median check can never stand on the list} -body {
    ::asxcap::pending::accuracy_rows {{asxcap:reference:tt {not built yet}} {asxcap:liberty:ss/present {not built yet}}}
} -result {{asxcap:reference:tt {not built yet}}}

test gate-built-playback {a built part's missed playback is a gate} -body {
    ::asxcap::pending::accuracy_rows {{xtalk:playback {inv_2 A misses by 7% at unseen points}}}
} -result {{xtalk:playback {inv_2 A misses by 7% at unseen points}}}

test gate-unbuilt-part {a part not built yet may stand, whatever it will check} -body {
    ::asxcap::pending::accuracy_rows {{sta:paths {not built yet: OpenSTA timed paths against ngspice}}}
} -result {}

test gate-left-out {an arc left out of the views with its measured error may stand} -body {
    ::asxcap::pending::accuracy_rows {{xtalk:sg13g2_inv_2_A_rise {left out: playback misses at 3 of 234 values}}}
} -result {}

cleanupTests
