# writes the arcs and reference figures of a signoff report.json as a short Markdown table, with
# each cell's median error from the reference comparison written beside it
package require json

lassign $argv report_path out_path run
if {$run eq ""} {
    puts stderr "usage: tclsh tools/signoff_report.tcl REPORT.json OUT.md RUN"
    exit 2
}
set channel [open $report_path r]
set report [json::json2dict [read $channel]]
close $channel

set lines [list "# Sign-off figures" "" \
    "Written by tools/signoff_report.tcl from the report.json of $run." \
    "The verdict of that run was SIGNOFF [dict get $report verdict]." ""]
dict for {name value} [dict get $report figures] {
    lappend lines "- $name: [format %.2f $value]"
}
# the median of each cell, from the comparison that the reference check wrote beside the report
foreach path [lsort [glob -nocomplain -directory [file join [file dirname $report_path] models] reference.*.csv]] {
    set corner [lindex [split [file tail $path] .] 1]
    set channel [open $path r]
    set header [split [gets $channel] ,]
    set errors [dict create]
    while {[gets $channel line] >= 0} {
        set row [split $line ,]
        if {[llength $row] != [llength $header]} {
            puts stderr "$path: garbled line '$line'"
            exit 1
        }
        foreach name $header value $row {
            set field($name) $value
        }
        if {![string is double -strict $field(own_ps)] || ![string is double -strict $field(kit_ps)] || $field(kit_ps) == 0} {
            puts stderr "$path: garbled line '$line'"
            exit 1
        }
        dict lappend errors $field(cell) [expr {abs($field(own_ps) - $field(kit_ps)) / abs($field(kit_ps))}]
    }
    close $channel
    if {![dict size $errors]} {
        puts stderr "$path: no rows"
        exit 1
    }
    lappend lines "" "| cell | median error against the kit's $corner tables | entries |" "|---|---:|---:|"
    dict for {cell values} $errors {
        set values [lsort -real $values]
        set count [llength $values]
        set middle [expr {$count % 2 ? [lindex $values [expr {$count / 2}]]
            : ([lindex $values [expr {$count / 2 - 1}]] + [lindex $values [expr {$count / 2}]]) / 2.0}]
        lappend lines [format "| %s | %.2f%% | %d |" $cell [expr {100.0 * $middle}] $count]
    }
}

# An arc without when gives ngspice's range over its side states, and a
# table inside the range has no error; outside, it is taken against the
# nearer end.
lappend lines "" "| item | table (ps) | ngspice (ps) | error |" "|---|---:|---:|---:|"
foreach item [dict get $report checks arcs items] {
    if {![dict exists $item table_ps]} {
        continue
    }
    set table [dict get $item table_ps]
    set values [dict get $item ngspice_ps]
    set simulated [lindex $values 0]
    if {[llength $values] == 2} {
        lassign [lsort -real $values] low high
        set simulated [expr {$table < $low ? $low : ($table > $high ? $high : $table)}]
    }
    set shown [join [lmap value $values {format %.2f $value}] " to "]
    lappend lines [format "| %s | %.2f | %s | %+.2f%% |" [dict get $item name] $table $shown \
        [expr {100.0 * ($table - $simulated) / $simulated}]]
}
lappend lines "" "| item | result |" "|---|---|"
foreach item [dict get $report checks arcs items] {
    if {![dict exists $item table_ps]} {
        lappend lines "| [dict get $item name] | [dict get $item text] |"
    }
}
set channel [open $out_path w]
puts $channel [join $lines \n]
close $channel
