namespace eval ::asxcap::pending {
    # accuracy gates: the kit median, unseen points and playback, timed paths
    variable gate_checks {reference arcs median unseen playback paths timed_paths}
    variable gate_words {median unseen playback {timed path}}
    variable measured {[-+]?[0-9]+(\.[0-9]+)?(e[-+]?[0-9]+)? ?(%|ps|ns|fs|mV|uV|fF|pF|s)(?![A-Za-z])}
    variable corners {tt ss ff}
    # corners whose crosstalk tables make check builds
    variable xtalk_corners {tt}
    # the first field of a key: signoff's configuration names and the project's own parts
    variable prefixes {asxcap asxcap_corners cells charlib fault line sdf solver spef sta verilog xtalk yosys}
    variable cells {sg13g2_inv_2 sg13g2_buf_8 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xor2_1}
    variable faults {r1_r2_exchanged eps_eff_exponent_sign sigma_si_s_per_cm sdf_max_equals_typ
        xor2_rise_fall_swapped}
    # parts not built until their command exists
    variable parts {
        verilog:specify verilog {Verilog modules with specify blocks}
        spef:writer spef {SPEF of the test design's nets}
        sdf:writer sdf {SDF with helped, quiet and hurt triples}
        sdf:ordering sdf {the SDF ordering test with unequal helped and hurt delays in both orders}
        sta:opensta sta {OpenSTA reading the test design's Liberty, SPEF and SDF}
        yosys:mapping yosys {Yosys mapping a small design with each Liberty written}
        charlib:peer charlib {CharLib on the same cells, table differences reported}
    }
}

proc ::asxcap::pending::parse {path} {
    variable prefixes
    set rows {}
    set seen [dict create]
    foreach {number line} [::asxcap::data_lines $path] {
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            ::asxcap::fail 700 "$path:$number: a row needs a key and a reason: '$line'"
        }
        if {![regexp {^([^:\s]+):[^:\s]+(:\S+)?$} $key -> prefix]} {
            ::asxcap::fail 701 "$path:$number: '$key' is not a key of the form NAME:CHECK or NAME:CHECK:ITEM"
        }
        if {$prefix ni $prefixes} {
            ::asxcap::fail 706 "$path:$number: '$key' begins with '$prefix', which is none of the list's names:\
                [join $prefixes {, }]"
        }
        if {[dict exists $seen $key]} {
            ::asxcap::fail 707 "$path:$number: '$key' stands already on line [dict get $seen $key]"
        }
        dict set seen $key $number
        lappend rows [list $key $reason]
    }
    return $rows
}

proc ::asxcap::pending::has_figure {text} {
    variable measured
    return [regexp -nocase $measured $text]
}

# A row whose key names an accuracy gate fails whatever it says. "left out:"
# is for a named cell, arc or corner with its measured error, and "not built
# yet" carries no figure.
proc ::asxcap::pending::faulty_rows {rows} {
    variable gate_checks
    variable gate_words
    variable corners
    set found {}
    foreach row $rows {
        lassign $row key reason
        set fields [lrange [split $key :] 1 end]
        set gate 0
        foreach field $fields {
            if {[string tolower $field] in $gate_checks} {
                set gate 1
            }
        }
        if {$gate} {
            lappend found [list $key "names an accuracy gate, which never stands on the list"]
        } elseif {[string match -nocase "left out:*" $reason]} {
            set named [expr {[regexp {sg13g2_\w+} $key] || [llength [lmap field $fields {
                expr {[lindex [split $field /] 0] in $corners ? 1 : [continue]}
            }]]}]
            if {!$named} {
                lappend found [list $key "is left out but names no cell, arc or corner"]
            } elseif {![has_figure $reason]} {
                lappend found [list $key "is left out without its measured error"]
            }
        } elseif {[string match -nocase "not built yet*" $reason]} {
            if {[has_figure $reason]} {
                lappend found [list $key "is not built yet but carries a measured figure"]
            }
        } elseif {![string match "tool:*" $reason]} {
            foreach word $gate_words {
                if {[string match -nocase *$word* $reason]} {
                    lappend found [list $key "states an accuracy gate's figure"]
                    break
                }
            }
        }
    }
    return $found
}

# The playback verdict of each arc in the committed report of make xtalk, an
# empty dict where there is no such report. An arc there that passes needs no
# row; one that fails stands on the list by name.
proc ::asxcap::pending::full_outcomes {path} {
    set outcomes [dict create]
    if {![file exists $path]} {
        return $outcomes
    }
    set inside 0
    set number 0
    foreach line [split [::asxcap::read_file $path] \n] {
        incr number
        if {[string match "## Playback*" $line]} {
            set inside 1
            continue
        }
        if {[string match "## *" $line]} {
            set inside 0
        }
        if {!$inside || ![string match "| sg13g2_*" $line]} {
            continue
        }
        set fields [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        if {[llength $fields] != 8 || [lindex $fields 7] ni {passes fails}} {
            ::asxcap::fail 704 "$path:$number: a playback row needs 8 fields ending in passes or fails: '$line'"
        }
        dict set outcomes [lindex $fields 0] [expr {[lindex $fields 7] eq "passes"}]
    }
    if {![dict size $outcomes]} {
        ::asxcap::fail 705 "$path: no playback rows"
    }
    return $outcomes
}

proc ::asxcap::pending::state {configuration victims sample {full {}}} {
    set text [::asxcap::read_file $configuration]
    if {![regexp {(?n)^cells\s*=\s*\[([^\]]*)\]} $text -> cells]} {
        ::asxcap::fail 702 "$configuration: no cells list"
    }
    set corners [regexp -all -inline {(?n)^\[\[corner\]\]\s*\nname\s*=\s*"([^"]+)"} $text]
    set faults [regexp -all -inline {(?n)^\[\[fault\]\]\s*\nname\s*=\s*"([^"]+)"} $text]
    set commands {}
    foreach command [info commands ::asxcap::*_command] {
        lappend commands [string range [namespace tail $command] 0 end-8]
    }
    return [dict create cells [regexp -all -inline {[^\s",]+} $cells] \
        corners [lmap {whole name} $corners {set name}] faults [lmap {whole name} $faults {set name}] \
        victims $victims sample $sample commands $commands full $full]
}

proc ::asxcap::pending::required {state} {
    variable corners
    variable xtalk_corners
    variable cells
    variable faults
    variable parts
    set rows {}
    foreach corner $corners {
        if {$corner ni [dict get $state corners]} {
            lappend rows asxcap:liberty:$corner/present "the Liberty of corner $corner"
        }
        if {$corner ni [dict get $state corners] || $corner ni $xtalk_corners} {
            lappend rows xtalk:$corner "the crosstalk tables of corner $corner"
        }
    }
    foreach cell $cells {
        if {$cell ni [dict get $state cells]} {
            lappend rows cells:$cell "the NLDM tables of $cell"
        }
        set victims [expr {[dict exists $state victims $cell] ? [dict get $state victims $cell] : {}}]
        if {![llength $victims]} {
            ::asxcap::fail 703 "pending: $cell has no crosstalk victims"
        }
        set full [expr {[dict exists $state full] ? [dict get $state full] : {}}]
        set unplayed [lmap victim $victims {
            expr {$victim in [dict get $state sample] || [dict exists $full $victim] ? [continue] : $victim}
        }]
        if {[llength $unplayed]} {
            lappend rows xtalk:$cell "the crosstalk tables and playback of $cell"
        }
        foreach victim $victims {
            if {$victim ni [dict get $state sample] && [dict exists $full $victim] && ![dict get $full $victim]} {
                lappend rows xtalk:$victim "the crosstalk arc $victim, which misses playback in the full set"
            }
        }
    }
    foreach fault $faults {
        if {$fault ni [dict get $state faults]} {
            lappend rows fault:$fault "the planted fault $fault"
        }
    }
    foreach {key command description} $parts {
        if {$command ni [dict get $state commands]} {
            lappend rows $key $description
        }
    }
    return $rows
}

proc ::asxcap::pending::missing {rows state} {
    set keys [lmap row $rows {lindex $row 0}]
    set found {}
    foreach {key description} [required $state] {
        if {$key ni $keys} {
            lappend found "$key is missing from signoff/pending (not built: $description)"
        }
    }
    return $found
}

# every row must stand word for word, and no other row of the scope may
proc ::asxcap::pending::disagreements {expected listed source extra} {
    set found {}
    foreach row $expected {
        lassign $row key reason
        if {![dict exists $listed $key]} {
            lappend found "$key is missing from signoff/pending: $reason"
        } elseif {[dict get $listed $key] ne $reason} {
            lappend found "$key reads '[dict get $listed $key]', the $source gives '$reason'"
        }
        dict unset listed $key
    }
    dict for {key reason} $listed {
        lappend found "$key stands on signoff/pending but $extra"
    }
    return $found
}
