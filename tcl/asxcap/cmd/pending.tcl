proc ::asxcap::pending_command {arguments} {
    lassign [positional pending $arguments] path configuration
    if {$configuration eq ""} {
        set configuration [file join [file dirname $path] asxcap.toml]
    }
    set rows [pending::parse $path]
    say "signoff/pending: [llength $rows] rows"
    foreach row $rows {
        say [format "  %-40s %s" {*}$row]
    }
    set faults [pending::faulty_rows $rows]
    foreach row $faults {
        puts stderr "pending: [lindex $row 0] [lindex $row 1]"
    }
    set context [nldm::corner tt]
    set victims [dict create]
    foreach victim [xtalk::victims $context $pending::cells {}] {
        dict lappend victims [dict get $victim cell] [xtalk::victim_name $victim]
    }
    set full [pending::full_outcomes [file join $::asxcap::top reports xtalk_tt_full.md]]
    set missing [pending::missing $rows [pending::state $configuration $victims $xtalk::sample $full]]
    foreach line $missing {
        puts stderr "pending: $line"
    }
    if {[llength $faults] || [llength $missing]} {
        fail 150 "signoff/pending has [llength $faults] rows that may not stand and lacks [llength $missing] rows"
    }
    return 0
}
