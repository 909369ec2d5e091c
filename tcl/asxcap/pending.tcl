namespace eval ::asxcap::pending {
    # signoff checks and own parts whose figures are accuracy gates
    variable gate_checks {reference arcs}
    variable gate_words {median unseen playback path}
}

proc ::asxcap::pending::parse {path} {
    set rows {}
    foreach {number line} [::asxcap::data_lines $path] {
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$number: a row needs a key and a reason: '$line'"
        }
        if {![regexp {^[^:\s]+:[^:\s]+(:\S+)?$} $key]} {
            error "$path:$number: '$key' is not a key of the form NAME:CHECK or NAME:CHECK:ITEM"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# A row stands for an accuracy gate when it names one of the gating checks,
# or an accuracy figure of a part that has been built. A part that is not
# built yet has no figure, and an arc left out of the views carries its
# measured error; each row says which first.
proc ::asxcap::pending::accuracy_rows {rows} {
    variable gate_checks
    variable gate_words
    set found {}
    foreach row $rows {
        lassign $row key reason
        set check [lindex [split $key :] 1]
        # an arc left out of the views with its measured error may stand
        set built [expr {![string match -nocase "not built yet*" $reason]
            && ![string match -nocase "left out:*" $reason]}]
        set worded 0
        foreach word $gate_words {
            if {[string match -nocase *$word* "$key $reason"]} {
                set worded 1
            }
        }
        if {$check in $gate_checks || ($worded && $built)} {
            lappend found $row
        }
    }
    return $found
}

# Rows that a comparison gives against the rows in its scope on the list,
# as {key reason} pairs and a dict of key and reason: every row must stand
# there word for word, and no other row of the scope may.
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

proc ::asxcap::pending_command {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: asxcap pending signoff/pending"
    }
    set rows [pending::parse [lindex $arguments 0]]
    say "signoff/pending: [llength $rows] rows"
    foreach row $rows {
        say [format "  %-40s %s" {*}$row]
    }
    set gates [pending::accuracy_rows $rows]
    if {[llength $gates]} {
        foreach row $gates {
            puts stderr "pending: an accuracy gate may not stand on the list: [lindex $row 0]"
        }
        error "[llength $gates] accuracy gates on signoff/pending"
    }
    return 0
}
