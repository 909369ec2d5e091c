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

# A user's plain script: the views read with no case analysis and no arc
# disabled, then every cell arc listed with its annotation.
proc sta_annotation {folder liberty netlist top spef sdf} {
    set program [auto_execok sta]
    if {$program eq ""} {
        error "sta is not on PATH"
    }
    file mkdir $folder
    set script [file join $folder annotation.tcl]
    set log [file join $folder annotation.log]
    set lines [list "read_liberty [file normalize $liberty]" "read_verilog [file normalize $netlist]" \
        "link_design $top" "read_spef [file normalize $spef]" "read_sdf [file normalize $sdf]" \
        "report_annotated_delay -cell -report_annotated -report_unannotated"]
    ::asxcap::write_file $script "[join $lines \n]\n"
    if {[catch {exec {*}$program -no_init -no_splash -threads 1 -exit $script >& $log} message]} {
        error "sta failed ($message), see $log"
    }
    return [::asxcap::read_file $log]
}

# the annotated and total count of cell arcs, then every cell arc that the
# SDF leaves to the Liberty and every warning or error
proc annotation_problems {log} {
    if {![regexp -line {^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $log -> total annotated]} {
        return [list "no count of cell arcs"]
    }
    set found [list "$annotated of $total"]
    set listed [string range $log [string first "Unannotated Arcs" $log] end]
    foreach line [regexp -all -inline -line {^ delay\s+.*$} $listed] {
        lappend found [string trim [regsub {^ delay\s+} $line ""]]
    }
    lappend found {*}[regexp -all -inline -line {^.*\m(?:Warning|Error)\M.*$} $log]
    return $found
}
