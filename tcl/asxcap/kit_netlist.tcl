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
