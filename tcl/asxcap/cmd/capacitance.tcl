proc ::asxcap::capacitance_command {arguments} {
    set options [options capacitance $arguments]
    set geometries [capsource::read_geometries [dict get $options geometries]]
    set lines [list "| geometry | entry | closed form (fF/um) | solver (fF/um) | error |" "|---|---|---:|---:|---:|"]
    set expected {}
    dict for {name geometry} $geometries {
        set solver [capsource::read_solver [capsource::solver_path [dict get $options solver] $name]]
        set rows [capsource::compare [line::static $geometry] $solver]
        foreach row $rows {
            lassign $row entry closed reference error
            lappend lines [format "| %s | %s | %.4f | %.4f | %+.1f%% |" $name $entry \
                [expr {$closed * 1e9}] [expr {$reference * 1e9}] $error]
        }
        set missed [capsource::misses $rows]
        if {[llength $missed]} {
            lappend expected [capsource::pending_row $name $missed]
        }
    }
    # one geometry's time, closed form against solver
    set name [lindex [dict keys $geometries] 0]
    set solver [capsource::read_solver [capsource::solver_path [dict get $options solver] $name]]
    set microseconds [lindex [time {line::static [dict get $geometries $name]} 100] 0]
    lappend lines "" [format "Closed form %.0f us against solver %.2f s for %s, a ratio of %.0f." \
        $microseconds [dict get $solver seconds] $name [expr {[dict get $solver seconds] * 1e6 / $microseconds}]]

    say [join $lines \n]
    say "closed form past $capsource::limit_pct% of the solver on [llength $expected] of [dict size $geometries] geometries"
    if {[dict get $options report] ne ""} {
        set header {}
        if {[dict get $options run] ne ""} {
            set text [written_by capacitance $arguments [dict get $options run]]
            set header [list "W[string range $text 1 end]." ""]
        }
        write_file [dict get $options report] "[join [concat $header $lines] \n]\n"
    }

    set found [capsource::disagreements $expected [pending::parse [dict get $options pending]]]
    if {[llength $found]} {
        fail 152 "signoff/pending and the comparison disagree:\n[join $found \n]\nrows the comparison gives:\n[join [lmap row $expected {format {%-32s %s} {*}$row}] \n]"
    }
    return 0
}
