# runs every test file in its own tclsh and prints one closing line for CI
set here [file dirname [file normalize [info script]]]
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh all.tcl ?folder?"
    exit 2
}
set folder [file normalize [lindex [concat $argv [list $here]] 0]]
set passed 0
set failed 0
set broken {}
set paths [lsort [glob -nocomplain -directory $folder *.test]]
if {![llength $paths]} {
    lappend broken "$folder holds no test files"
}
foreach path $paths {
    set name [file tail $path]
    set problems {}

    # each file in a folder of its own, because tcltest makes its files in the current one
    set scratch [exec mktemp -d]
    set status [catch {exec env -C $scratch tclsh $path 2>@1} output options]
    file delete -force $scratch
    puts $output
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {lappend problems "exited with [lindex $code 2]"}
            CHILDKILLED {lappend problems "killed by [lindex $code 2]"}
            default {lappend problems "did not run"}
        }
    }

    # the file's own totals come last, after any that its tests printed
    set totals [regexp -all -inline -line \
        "^[string map {. \\.} $name]:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)\\s*$" \
        $output]
    if {[llength $totals]} {
        lassign [lrange $totals end-4 end] -> total pass skip fail
        if {!$total} {
            lappend problems "ran no tests"
        }
        if {$skip} {
            lappend problems "skipped $skip tests"
        }
        incr passed $pass
        incr failed $fail
    } else {
        lappend problems "printed no totals"
    }
    if {[llength $problems]} {
        lappend broken "$name [join $problems {, }]"
    }
}
foreach line $broken {
    puts "broken: $line"
}
puts "tests: $passed passed, [expr {$failed + [llength $broken]}] failed"
exit [expr {$failed || [llength $broken]}]
