proc ::asxcap::datasheet_command {arguments} {
    set options [options datasheet $arguments]
    set path [dict get $options tables]
    set source [expr {[dict get $options source] ne "" ? [dict get $options source] : $path}]
    set corner [dict get $options corner]
    if {[catch {uplevel #0 [list source $path]} message]} {
        fail 160 "datasheet: $path cannot be read: [string range $message 0 200]"
    }
    if {![info exists ::xtalk($corner)]} {
        fail 161 "datasheet: $path holds no crosstalk tables for $corner"
    }
    set data $::xtalk($corner)
    set provenance [dict get $data provenance]
    set run [dict get $provenance run]
    set out [dict get $options out]
    set comment "[written_by datasheet $arguments {}] from $source, made in $run"
    set cells [dict create]
    dict for {name table} [dict get $data tables] {
        dict lappend cells [dict get $table victim cell] $name
    }

    dict for {cell names} $cells {
        set lines [list "# $cell crosstalk at $corner" "" \
            "Written by asxcap datasheet from $source, made by `[dict get $provenance command]` in $run." \
            "The victim drives [dict get $provenance line name] ([dict get $provenance line capacitance source]\
            \[C\]: [dict get $provenance line capacitance reason]) beside a sg13g2_buf_8 aggressor." \
            "The delay plots leave out points marked noise, where either held victim's glitch reaches the delay\
            threshold, and points marked misordered. The glitch and substrate plots show every grid length." \
            "Every tabulated arc is plotted, whether or not its playback against direct runs passed; the playback\
            report of the same run and signoff/pending name the arcs that missed, with their measured error.\
            asxcap sdf writes the tables into the test design's SDF and leaves out the arcs that missed." ""]
        foreach name $names {
            set table [dict get $data tables $name]
            set loads [dict get $table loads_f]
            set picked [list [lindex $loads 0] [lindex $loads [expr {[llength $loads] / 2}]]]
            set delays {}
            set glitches {}
            set substrate {}
            foreach load $picked {
                set tag [format "%.3g fF" [expr {$load * 1e15}]]
                foreach quantity {quiet_delay helped_delay hurt_delay} label {quiet helped hurt} {
                    set points {}
                    foreach length [dict get $table lengths_um] {
                        set entry [dict get $table points [list $length $load]]
                        if {[dict get $entry status] eq "ok"} {
                            lappend points $length [expr {[dict get $entry $quantity] * 1e12}]
                        }
                    }
                    if {[llength $points]} {
                        lappend delays [dict create label "$label, $tag" points $points]
                    }
                }
                set glitch {}
                set delta {}
                foreach length [dict get $table lengths_um] {
                    set entry [dict get $table points [list $length $load]]
                    lappend glitch $length [expr {[dict get $entry [expr {[dict get $table out_edge] eq "rise" \
                        ? "glitch_high_peak" : "glitch_low_peak"}]] * 1e3}]
                    lappend delta $length [expr {([dict get $entry quiet_delay] - [dict get $entry ideal_quiet_delay]) * 1e12}]
                }
                lappend glitches [dict create label "against the edge, $tag" points $glitch]
                lappend substrate [dict create label $tag points $delta]
            }
            set note [list "$name, corner $corner, $run"]
            svg::plot [file join $out ${name}_delay.svg] [dict create title "Victim delay, $name" \
                x_label "line length (um)" y_label "delay (ps)" notes $note comment $comment] $delays
            svg::plot [file join $out ${name}_glitch.svg] [dict create title "Held victim's glitch peak, $name" \
                x_label "line length (um)" y_label "peak (mV)" notes $note comment $comment] $glitches
            svg::plot [file join $out ${name}_substrate.svg] [dict create title "Substrate's own delta on the quiet delay, $name" \
                x_label "line length (um)" y_label "lossy less ideal ground (ps)" notes $note comment $comment] $substrate
            lappend lines "## [dict get $table victim arc pin] [dict get $table victim edge], output [dict get $table out_edge]\
                [expr {[dict size [dict get $table victim arc state]] ? "with [nldm::when [dict get $table victim arc state]]" : ""}]" "" \
                "!\[delay\](${name}_delay.svg)" "" "!\[glitch\](${name}_glitch.svg)" "" \
                "!\[substrate\](${name}_substrate.svg)" ""
        }
        write_file [file join $out $cell.md] "[join $lines \n]\n"
        say "datasheet: [file join $out $cell.md]"
    }
    return 0
}
