proc ::asxcap::compare_command {arguments} {
    set count 0
    foreach word $arguments {
        if {[string match --* $word]} {
            break
        }
        incr count
    }
    lassign [positional compare [lrange $arguments 0 $count-1]] path_a path_b
    set options [options compare [lrange $arguments $count end]]
    set transition [dict get $options b-transition]
    if {$transition ni {slew ramp}} {
        fail 1167 "compare: --b-transition is slew or ramp, not '$transition'"
    }

    set a [compare::library $path_a slew]
    set b [compare::library $path_b $transition]
    set times {}
    if {[dict get $options stages] ne ""} {
        set times [compare::stages [dict get $options stages]]
    }
    set result [compare::compare $a $b]
    set text [compare::report $a $b $result $transition $times [dict get $options run]]

    set compared 0
    foreach row [dict get $result rows] {
        incr compared [dict get $row points]
    }
    say "compare: [llength [dict get $result rows]] tables at $compared points,\
        [llength [dict get $result lone]] items on one side only"
    foreach row [dict get $result rows] {
        say [format "  %-16s %-28s %-16s median %9s  largest %9s" [dict get $row cell] [dict get $row arc] \
            [dict get $row table] [compare::percent [dict get $row median]] \
            [compare::percent [lindex [dict get $row largest] 0]]]
    }
    foreach item [dict get $result lone] {
        lassign $item cell arc table side
        say [string trimright "  only in $side: $cell [expr {$arc eq "" ? "(whole cell)" : $arc}] $table"]
    }
    if {[dict get $options report] ne ""} {
        write_file [dict get $options report] $text
        say "compare: report written to [dict get $options report]"
    }
    return 0
}
