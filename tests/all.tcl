# runs every test file in its own tclsh and prints one closing line for CI
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    # each file in a folder of its own, because tcltest makes its files in the current one
    set folder [exec mktemp -d]
    set status [catch {exec env -C $folder tclsh $path 2>@1} output]
    file delete -force $folder
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name printed no totals"
        continue
    }
    if {$skip} {
        lappend broken "$name skipped $skip tests"
    }
    incr passed $pass
    incr failed $fail
}
foreach line $broken {
    puts "broken: $line"
}
puts "tests: $passed passed, [expr {$failed + [llength $broken]}] failed"
exit [expr {$failed || [llength $broken]}]
