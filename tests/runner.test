package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $top tests all.tcl]
set cases [file join $top tests cases runner]
set folders 0

# all.tcl on a folder holding the named case files: its exit status, closing line and broken lines
proc run_suite {names} {
    set folder [makeDirectory suite[incr ::folders]]
    foreach name $names {
        file copy [file join $::cases $name.test] $folder
    }
    set status [catch {exec tclsh $::runner $folder 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set lines [split [string trimright $output \n] \n]
    if {$status} {
        set lines [lrange $lines 0 end-1]
    }
    return [list $code [lindex $lines end] [lsearch -all -inline -glob $lines "broken: *"]]
}

test passing {a folder of passing files exits 0 and counts every test} -body {
    run_suite {passing}
} -result {0 {tests: 2 passed, 0 failed} {}}

test failing {one failed test fails the run and is counted} -body {
    run_suite {passing failing}
} -result {1 {tests: 3 passed, 1 failed} {}}

test erroring {a file that errors before its totals fails the run} -body {
    run_suite {passing erroring}
} -result {1 {tests: 2 passed, 1 failed} {{broken: erroring.test exited with 1, printed no totals}}}

test silent {a file that prints no totals fails the run} -body {
    run_suite {passing silent}
} -result {1 {tests: 2 passed, 1 failed} {{broken: silent.test printed no totals}}}

test exiting {a file that exits non-zero after passing totals fails the run} -body {
    run_suite {passing exiting}
} -result {1 {tests: 3 passed, 1 failed} {{broken: exiting.test exited with 3}}}

test killed {a file whose tclsh is killed after its totals fails the run} -body {
    run_suite {passing killed}
} -result {1 {tests: 3 passed, 1 failed} {{broken: killed.test killed by SIGKILL}}}

test skipping {one skipped test fails the run} -body {
    run_suite {passing skipping}
} -result {1 {tests: 3 passed, 1 failed} {{broken: skipping.test skipped 1 tests}}}

test borrowed {totals of another file printed by a test are not taken as the file's own} -body {
    run_suite {passing borrowed}
} -result {1 {tests: 2 passed, 1 failed} {{broken: borrowed.test printed no totals}}}

test empty-file {a file that runs no tests fails the run} -body {
    run_suite {passing empty}
} -result {1 {tests: 2 passed, 1 failed} {{broken: empty.test ran no tests}}}

test empty-folder {a folder with no test files fails the run} -body {
    lrange [run_suite {}] 0 1
} -result {1 {tests: 0 passed, 1 failed}}

test every-case {each broken file is counted once, in file order} -body {
    run_suite {passing failing erroring silent exiting skipping}
} -result {1 {tests: 5 passed, 5 failed} {{broken: erroring.test exited with 1, printed no totals} {broken: exiting.test exited with 3} {broken: silent.test printed no totals} {broken: skipping.test skipped 1 tests}}}

test usage {more than one folder is refused} -body {
    catch {exec tclsh $runner a b 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {2 {usage: tclsh all.tcl ?folder?}}

cleanupTests
