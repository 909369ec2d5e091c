# netlist and layout

proc ::asxcap::kit::subckt {netlist cell} {
    set channel [open_file $netlist]
    try {
        set line 0
        set ports {}
        set found 0
        while {[gets $channel text] >= 0} {
            incr line
            if {!$found} {
                if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $text -> name rest]
                        && [string equal -nocase $name $cell]} {
                    set found $line
                    set fields $rest
                }
                continue
            }
            if {[regexp {^\s*\+(.*)$} $text -> rest]} {
                append fields " " $rest
            } elseif {[string trim $text] ne "" && ![string match {\**} [string trimleft $text]]} {
                break
            }
        }
    } finally {
        close $channel
    }
    if {!$found} {
        fail 290 $netlist $line "no .subckt $cell"
    }

    foreach field [regexp -all -inline {\S+} $fields] {
        if {[string first = $field] >= 0 || [string equal -nocase $field params:]} {
            break
        }
        lappend ports $field
    }
    if {[llength $ports] == 0} {
        fail 291 $netlist $found ".subckt $cell has no ports"
    }
    return [dict create ports $ports]
}

proc ::asxcap::kit::area {lef cell} {
    set channel [open_file $lef]
    try {
        set line 0
        set found 0
        while {[gets $channel text] >= 0} {
            incr line
            if {!$found} {
                if {[regexp {^\s*MACRO\s+(\S+)\s*$} $text -> name] && $name eq $cell} {
                    set found $line
                }
                continue
            }
            if {[regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
                return [expr {[number $lef $line $width] * [number $lef $line $height]}]
            }
            if {[regexp {^\s*END\s+(\S+)\s*$} $text -> name] && $name eq $cell} {
                fail 292 $lef $found "MACRO $cell has no SIZE"
            }
        }
    } finally {
        close $channel
    }
    if {$found} {
        fail 293 $lef $found "MACRO $cell has no END"
    }
    fail 294 $lef $line "no MACRO $cell"
}

# Every deck simulates the kit's layout of each cell, extracted by signoff
# extract with C-only parasitics into the build's extracted folder, because
# that is the netlist signoff judges the Liberty against. The subcircuit must
# keep the schematic's name and port order.
proc ::asxcap::kit::extracted {context cell} {
    variable checked
    if {![dict exists $context extracted]} {
        ::asxcap::fail 280 "$cell: no extracted netlist, because the corner was set up without a build folder"
    }
    set path [file normalize [file join [dict get $context extracted] $cell.spice]]
    if {[info exists checked($path)]} {
        return $path
    }
    if {[regexp {\s} $path]} {
        ::asxcap::fail 285 "$cell: the extracted netlist's path '$path' holds a blank, which a deck's .include cannot carry"
    }
    if {![file isfile $path]} {
        ::asxcap::fail 295 "$cell: no extracted netlist $path; make extracts it with signoff extract"
    }
    set ports [dict get [subckt [dict get $context files netlist] $cell] ports]
    check_extracted $path $cell $ports
    set checked($path) 1
    return $path
}

proc ::asxcap::kit::check_extracted {path cell ports} {
    set text [::asxcap::read_file $path]
    set words [lmap line [split [string map [list "\n+" " "] $text] \n] {regexp -all -inline {\S+} $line}]
    set heads [lsearch -all -regexp $words {(?i)^\.subckt\M}]
    set names [lmap index $heads {lindex $words $index 1}]
    if {[llength $heads] != 1 || ![string equal -nocase [lindex $names 0] $cell]} {
        ::asxcap::fail 296 "$cell: the extracted netlist $path holds [llength $heads] subcircuits ([join $names {, }]),\
            not the one .subckt $cell"
    }
    set start [lindex $heads 0]
    set found [lrange [lindex $words $start] 2 end]
    if {$found ne $ports} {
        ::asxcap::fail 297 "$cell: the extracted netlist $path has the ports '$found', and the schematic '$ports'"
    }
    set end [lsearch -start $start -regexp $words {(?i)^\.ends\M}]
    if {$end < 0} {
        ::asxcap::fail 298 "$cell: the extracted netlist $path has no .ends"
    }

    # only comments, .global and .end may stand outside the subcircuit
    foreach line [concat [lrange $words 0 $start-1] [lrange $words $end+1 end]] {
        if {[llength $line] && ![string match {\**} [lindex $line 0]]
                && ![string equal -nocase [lindex $line 0] .global] && ![string equal -nocase $line .end]} {
            ::asxcap::fail 283 "$cell: the extracted netlist $path has the line '[join $line]' outside its subcircuit"
        }
    }

    set devices 0
    set capacitors 0
    foreach line [lrange $words $start+1 $end-1] {
        if {![llength $line] || [string match {\**} [lindex $line 0]]} {
            continue
        }
        switch -regexp -- [lindex $line 0] {
            {^[Xx]} {incr devices}
            {^[Cc]} {
                if {[llength $line] != 4 || ![::asxcap::is_number [lindex $line 3]] || [lindex $line 3] < 0} {
                    ::asxcap::fail 299 "$cell: the extracted netlist $path has the capacitor line '[join $line]'"
                }
                incr capacitors
            }
            default {
                ::asxcap::fail 281 "$cell: the extracted netlist $path has the line '[join $line]', neither a device nor a capacitor"
            }
        }
    }
    if {$devices == 0} {
        ::asxcap::fail 282 "$cell: the extracted netlist $path has no devices"
    }

    # a schematic copy has no wiring
    if {$capacitors == 0} {
        ::asxcap::fail 284 "$cell: the extracted netlist $path has no wiring capacitance, so it is no C-only extraction"
    }
}

# Magic writes each finger as a device of its own, and the device model takes
# about 80% of a crosstalk deck's time, so fingers in parallel are merged into
# one device with m. The kit's MOS subcircuits pass m to the model as mult,
# which multiplies its currents and charges exactly. A finger whose drain and
# source are swapped is the same device with ad, as, pd and ps swapped.
proc ::asxcap::kit::reduce {text} {
    set lines {}
    set groups [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^[Xx]} [lindex $words 0]]} {
            lappend lines $line
            continue
        }
        lassign $words name drain gate source bulk model
        set names {}
        set values [dict create]
        foreach word [lrange $words 6 end] {
            set at [string first = $word]
            lappend names [string range $word 0 $at-1]
            dict set values [string range $word 0 $at-1] [string range $word $at+1 end]
        }
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            foreach {one other} {ad as pd ps} {
                if {[dict exists $values $one] && [dict exists $values $other]} {
                    set swapped [dict get $values $one]
                    dict set values $one [dict get $values $other]
                    dict set values $other $swapped
                }
            }
        }
        set count [expr {[dict exists $values m] ? [dict get $values m] : 1}]
        set values [dict remove $values m]
        set key [list $drain $gate $source $bulk $model [lsort -stride 2 -index 0 $values]]
        if {![dict exists $groups $key]} {
            set names [lsearch -all -inline -not -exact $names m]
            dict set groups $key [dict create line [llength $lines] count 0 \
                words [concat [list $name $drain $gate $source $bulk $model] \
                    [lmap parameter $names {string cat $parameter = [dict get $values $parameter]}]]]
            lappend lines ""
        }
        dict set groups $key count [expr {[dict get $groups $key count] + $count}]
    }
    dict for {key group} $groups {
        set words [dict get $group words]
        if {[dict get $group count] != 1} {
            lappend words m=[dict get $group count]
        }
        lset lines [dict get $group line] [join $words]
    }
    return [join $lines \n]
}

# The reduced netlist lies beside the folder that the extracted one resolves
# to, and names no path, so that a copy of the build keeps the decks' keys.
proc ::asxcap::kit::reduced {context cell} {
    variable written
    set path [extracted $context $cell]
    set reduced [file join [file dirname [file dirname $path]] reduced [file tail $path]]
    if {![info exists written($reduced)]} {
        ::asxcap::write_file $reduced "* written by asxcap from extracted/[file tail $path], fingers in parallel merged by m\n[reduce [::asxcap::read_file $path]]"
        set written($reduced) 1
    }
    return $reduced
}

# one .include line a cell, each cell once
proc ::asxcap::kit::includes {context cells} {
    return [join [lmap cell [lsort -unique $cells] {string cat ".include " [reduced $context $cell]}] \n]
}

proc ::asxcap::kit::ports {context cell} {
    set ports [dict get [subckt [dict get $context files netlist] $cell] ports]
    extracted $context $cell
    return $ports
}
