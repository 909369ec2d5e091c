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
    set lines [split [string map [list "\n+" " "] $text] \n]
    set heads [lsearch -all -inline -regexp $lines {(?i)^\s*\.subckt\s}]
    set names [lmap head $heads {lindex $head 1}]
    if {[llength $heads] != 1 || ![string equal -nocase [lindex $names 0] $cell]} {
        ::asxcap::fail 296 "$cell: the extracted netlist $path holds [llength $heads] subcircuits ([join $names {, }]),\
            not the one .subckt $cell"
    }
    set found [lrange [lindex $heads 0] 2 end]
    if {$found ne $ports} {
        ::asxcap::fail 297 "$cell: the extracted netlist $path has the ports '$found', and the schematic '$ports'"
    }
    set start [lsearch -regexp $lines {(?i)^\s*\.subckt\s}]
    set end [lsearch -regexp $lines {(?i)^\s*\.ends\M}]
    if {$end < $start} {
        ::asxcap::fail 298 "$cell: the extracted netlist $path has no .ends"
    }
    set devices 0
    foreach line [lrange $lines $start+1 $end-1] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        switch -regexp -- $line {
            {^[Xx]} {incr devices}
            {^[Cc]} {
                if {[llength $line] != 4 || ![::asxcap::is_number [lindex $line 3]] || [lindex $line 3] < 0} {
                    ::asxcap::fail 299 "$cell: the extracted netlist $path has the capacitor line '$line'"
                }
            }
            default {
                ::asxcap::fail 281 "$cell: the extracted netlist $path has the line '$line', neither a device nor a capacitor"
            }
        }
    }
    if {$devices == 0} {
        ::asxcap::fail 282 "$cell: the extracted netlist $path has no devices"
    }
}

# one .include line a cell, each cell once
proc ::asxcap::kit::includes {context cells} {
    return [join [lmap cell [lsort -unique $cells] {string cat ".include " [extracted $context $cell]}] \n]
}

proc ::asxcap::kit::ports {context cell} {
    set ports [dict get [subckt [dict get $context files netlist] $cell] ports]
    extracted $context $cell
    return $ports
}
