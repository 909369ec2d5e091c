package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
# the project's build folder, relative to the root unless ASXCAP_BUILD is absolute
set project_build [file join $top [expr {[info exists ::env(ASXCAP_BUILD)] ? $::env(ASXCAP_BUILD) : "build"}]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

set bin [file join $top bin asxcap]
set cell sg13g2_inv_2

proc start_nldm {corner build out} {
    return [open |[list tclsh $::bin nldm --corner $corner --cells $::cell --build $build --out $out 2>@1] r]
}

# exit status and output of a run that start_nldm began
proc wait_nldm {channel} {
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status $output]
}

proc compare_files {path reference} {
    set lines [split [::asxcap::read_file $path] \n]
    set expected [split [::asxcap::read_file $reference] \n]
    for {set index 0} {$index < max([llength $lines], [llength $expected])} {incr index} {
        if {[lindex $lines $index] ne [lindex $expected $index]} {
            return "[file tail $path] differs at line [expr {$index + 1}]"
        }
    }
    return same
}

# The clean runs read the project's cache through a link, because nldm
# writes BUILD/reports/nldm_CORNER.txt whatever --out says, and make check
# publishes those reports from its own build folder. Both builds hold copies
# of the project's extracted netlists, and a key leaves the build's own path
# out, so that their decks find the project's entries.
set reference [makeDirectory reference]
file link -symbolic [file join $reference cache] [file join $project_build cache]
file copy [file join $project_build extracted] [file join $reference extracted]

test two-corners-at-once {tt and ss runs of one cell started together on one empty build folder both end well and write the Liberty of a clean run} -body {
    if {![llength [glob -nocomplain -directory [file join $project_build cache] *]]} {
        error "[file join $project_build cache] holds no cache; make check, or bin/asxcap nldm --cells $cell at tt and at ss, fills it"
    }
    set shared [makeDirectory shared]
    file copy [file join $project_build extracted] [file join $shared extracted]
    set runs [dict create]
    foreach corner {tt ss} {
        dict set runs $corner [start_nldm $corner $shared [file join $shared $corner.lib]]
    }
    set found {}
    dict for {corner channel} $runs {
        lassign [wait_nldm $channel] status output
        lappend found $corner [expr {$status ? "exit $status: $output" : 0}]
    }

    foreach corner {tt ss} {
        lassign [wait_nldm [start_nldm $corner $reference [file join $reference $corner.lib]]] status output
        if {$status || [regexp -line {^ngspice: \d+ done} $output]} {
            error "the clean $corner run did not come wholly from [file join $project_build cache]:\n$output"
        }
        lappend found [compare_files [file join $shared $corner.lib] [file join $reference $corner.lib]]
    }
    lappend found [glob -nocomplain -directory [file join $shared runs] *] [file exists [file join $shared failed]]
} -result {tt 0 ss 0 same same {} 0}

cleanupTests
