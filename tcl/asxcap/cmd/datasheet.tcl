namespace eval ::asxcap::datasheet {}

# one plotted value of a table point
proc ::asxcap::datasheet::value {path name entry length load quantity} {
    set where "$path, table $name, at $length um and [format %.4g [expr {$load * 1e15}]] fF"
    if {![dict exists $entry $quantity]} {
        ::asxcap::fail 163 "datasheet: $where: no $quantity"
    }
    set value [dict get $entry $quantity]
    if {![::asxcap::is_number $value]} {
        ::asxcap::fail 162 "datasheet: $where: $quantity '$value' is not a number"
    }
    return $value
}

# The heading mark of each left-out arc, which quotes the worst error of the
# arc's row on the pending list. An arc without such a row fails, because its
# page would otherwise plot it as if it had passed.
proc ::asxcap::datasheet::marks {path left_out pending} {
    set marks [dict create]
    if {![llength $left_out]} {
        return $marks
    }
    set reasons [dict create]
    foreach row [::asxcap::pending::parse $pending] {
        dict set reasons {*}$row
    }
    set number {([-+]?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?)}
    set worst "\\mworst (\\w+) at $number um and $number fF, table $number against direct $number (ps|mV)\
        \\(bound $number (ps|mV)\\)\$"
    foreach name $left_out {
        if {![dict exists $reasons xtalk:$name]} {
            ::asxcap::fail 166 "datasheet: $path leaves out $name, and $pending has no row xtalk:$name"
        }
        set reason [dict get $reasons xtalk:$name]
        if {![string match "left out: *" $reason]
                || ![regexp $worst $reason -> quantity length load table direct unit bound bound_unit]} {
            ::asxcap::fail 167 "datasheet: $pending: xtalk:$name is left out of $path, and its row does not read\
                'left out: ... worst QUANTITY at LENGTH um and LOAD fF, table VALUE against direct VALUE UNIT\
                (bound VALUE UNIT)': '$reason'"
        }
        dict set marks $name "left out, playback missed (worst $quantity at $length um and $load fF,\
            table $table against direct $direct $unit, bound $bound $bound_unit)"
    }
    return $marks
}

proc ::asxcap::datasheet_command {arguments} {
    set options [options datasheet $arguments]
    set path [dict get $options tables]
    set source [expr {[dict get $options source] ne "" ? [dict get $options source] : $path}]
    set corner [dict get $options corner]
    set out [dict get $options out]

    # every table is checked before anything is written
    set data [sdf::load_tables $path $corner]
    set provenance [dict get $data provenance]
    foreach key {run command {line name} {line capacitance source} {line capacitance reason}} {
        if {![dict exists $provenance {*}$key]} {
            fail 164 "datasheet: $path: the provenance of the tables of $corner has no [join $key]"
        }
    }
    dict for {name table} [dict get $data tables] {
        sdf::check_table $name $table
        foreach key {cell edge {arc pin} {arc state}} {
            if {![dict exists $table victim {*}$key]} {
                fail 165 "datasheet: $path: table $name has no victim [join $key]"
            }
        }
    }
    set pending [dict get $options pending]
    set marks [datasheet::marks $path [dict get $data left_out] $pending]
    set run [dict get $provenance run]
    set comment "[written_by datasheet $arguments {}] from $source, made in $run"
    set cells [dict create]
    dict for {name table} [dict get $data tables] {
        dict lappend cells [dict get $table victim cell] $name
    }

    # pages and plots
    set pages [dict create]
    set plots {}
    dict for {cell names} $cells {
        set lines [list "# $cell crosstalk at $corner" "" \
            "Written by asxcap datasheet from $source, made by `[dict get $provenance command]` in $run." \
            "The victim drives [dict get $provenance line name] ([dict get $provenance line capacitance source]\
            \[C\]: [dict get $provenance line capacitance reason]) beside a sg13g2_buf_8 aggressor." \
            "The delay plots leave out points marked noise, where either held victim's glitch reaches the delay\
            threshold, and points marked misordered. The glitch and substrate plots show every grid length." \
            "Every tabulated arc is plotted. The heading of an arc whose playback against direct runs missed says\
            that the arc is left out and gives the worst error that $pending lists for it. asxcap sdf, when it\
            reads these tables, writes an empty triple for such an arc." ""]
        foreach name $names {
            set table [dict get $data tables $name]
            set loads [dict get $table loads_f]
            set picked [list [lindex $loads 0] [lindex $loads [expr {[llength $loads] / 2}]]]
            set peak [expr {[dict get $table out_edge] eq "rise" ? "glitch_high_peak" : "glitch_low_peak"}]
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
                            lappend points $length [expr {[datasheet::value $path $name $entry $length $load \
                                $quantity] * 1e12}]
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
                    set quiet [datasheet::value $path $name $entry $length $load quiet_delay]
                    set ideal [datasheet::value $path $name $entry $length $load ideal_quiet_delay]
                    lappend glitch $length [expr {[datasheet::value $path $name $entry $length $load $peak] * 1e3}]
                    lappend delta $length [expr {($quiet - $ideal) * 1e12}]
                }
                lappend glitches [dict create label "against the edge, $tag" points $glitch]
                lappend substrate [dict create label $tag points $delta]
            }
            set note [list "$name, corner $corner, $run"]
            lappend plots ${name}_delay.svg [dict create title "Victim delay, $name" \
                x_label "line length (um)" y_label "delay (ps)" notes $note comment $comment] $delays
            lappend plots ${name}_glitch.svg [dict create title "Held victim's glitch peak, $name" \
                x_label "line length (um)" y_label "peak (mV)" notes $note comment $comment] $glitches
            lappend plots ${name}_substrate.svg [dict create title "Substrate's own delta on the quiet delay, $name" \
                x_label "line length (um)" y_label "lossy less ideal ground (ps)" notes $note comment $comment] $substrate
            set heading "## [dict get $table victim arc pin] [dict get $table victim edge], output [dict get $table out_edge]"
            if {[dict size [dict get $table victim arc state]]} {
                append heading " with [nldm::when [dict get $table victim arc state]]"
            }
            if {[dict exists $marks $name]} {
                append heading ": [dict get $marks $name]"
            }
            lappend lines $heading "" \
                "!\[delay\](${name}_delay.svg)" "" "!\[glitch\](${name}_glitch.svg)" "" \
                "!\[substrate\](${name}_substrate.svg)" ""
        }
        dict set pages $cell.md "[join $lines \n]\n"
    }

    # A failing run leaves the committed pages as they were, because the set
    # is written whole into a staging folder and only then published.
    set staging [publish::staging datasheet]
    try {
        foreach {file settings series} $plots {
            svg::plot [file join $staging $file] $settings $series
        }
        dict for {file text} $pages {
            write_file [file join $staging $file] $text
        }
        publish::publish $staging $out datasheets $comment
    } finally {
        file delete -force $staging
    }
    foreach file [dict keys $pages] {
        say "datasheet: [file join $out $file]"
    }
    return 0
}
