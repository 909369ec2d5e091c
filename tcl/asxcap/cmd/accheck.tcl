proc ::asxcap::accheck_command {arguments} {
    set options [options accheck $arguments]
    if {![is_number [dict get $options f-max-ghz]]} {
        fail 111 "accheck: --f-max-ghz '[dict get $options f-max-ghz]' is not a number"
    }
    ngspice::configure [dict get $options build]
    set lines {}
    set failed {}
    foreach name [dict get $options geometries] {
        set geometry [line::example $name]

        # a line outside its passive band is checked up to the band's top
        set top [expr {[dict get $options f-max-ghz] * 1e9}]
        set band [line::band $geometry $top 200]
        if {[dict get $band first_failing] ne ""} {
            set top [dict get $band top]
        }
        set rows [accheck::run $geometry $top]
        set worst [accheck::worst $rows]
        set misses [accheck::misses $rows]
        lappend lines [format "%-12s %3d values to %5.2f GHz, worst %.4f%% (%s at %.4g GHz), %d past %.0f%%" \
            $name [llength $rows] [expr {$top / 1e9}] [lindex $worst 0] [lindex $worst 2] \
            [expr {[lindex $worst 1] / 1e9}] [llength $misses] $accheck::limit_pct]
        foreach row $misses {
            lappend failed [format "%s %s at %.4g GHz: model %.6g, ngspice %.6g, %+.3f%%" $name \
                [lindex $row 1] [expr {[lindex $row 0] / 1e9}] {*}[lrange $row 2 4]]
        }
    }
    say [join $lines \n]
    if {[dict get $options report] ne ""} {
        set header {}
        if {[dict get $options run] ne ""} {
            set header [list "# [written_by accheck $arguments [dict get $options run]]"]
        }
        write_file [dict get $options report] "[join [concat $header $lines] \n]\n"
    }
    if {[llength $failed]} {
        fail 151 "ac check: [llength $failed] values past the bound\n[join $failed \n]"
    }
    return 0
}
