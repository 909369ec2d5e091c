# writes the arcs and reference figures of a signoff report.json as a short Markdown table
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
lappend lines "" "| item | table (ps) | ngspice (ps) | error |" "|---|---:|---:|---:|"
foreach item [dict get $report checks arcs items] {
    if {![dict exists $item table_ps]} {
        continue
    }
    set table [dict get $item table_ps]
    set simulated [lindex [dict get $item ngspice_ps] 0]
    lappend lines [format "| %s | %.2f | %.2f | %+.2f%% |" [dict get $item name] $table $simulated \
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
