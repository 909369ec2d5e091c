# OpenSTA reads of the test design, shared by spef.test and sdf.test

proc sta_script {liberty netlist top spef sdf} {
    set lines [list "read_liberty [file normalize $liberty]" "read_verilog [file normalize $netlist]" \
        "link_design $top" "read_spef [file normalize $spef]"]
    if {$sdf ne ""} {
        lappend lines "read_sdf [file normalize $sdf]"
    }
    lappend lines "puts \"asxcap: read done\""
    return "[join $lines \n]\n"
}

# the log of one batch run, which must exit 0
proc sta_read {folder liberty netlist top spef {sdf ""}} {
    set program [auto_execok sta]
    if {$program eq ""} {
        error "sta is not on PATH"
    }
    file mkdir $folder
    set script [file join $folder read.tcl]
    set log [file join $folder read.log]
    ::asxcap::write_file $script [sta_script $liberty $netlist $top $spef $sdf]
    if {[catch {exec {*}$program -no_init -no_splash -threads 1 -exit $script >& $log} message]} {
        error "sta failed ($message), see $log"
    }
    return [::asxcap::read_file $log]
}

# every line with Warning or Error, and a script that stopped early
proc sta_log_problems {log} {
    set found [regexp -all -inline -line {^.*\m(?:Warning|Error)\M.*$} $log]
    if {![regexp -line {^asxcap: read done$} $log]} {
        lappend found "the script did not reach its end"
    }
    return $found
}
