proc ::asxcap::publish_command {arguments} {
    set count 0
    foreach word $arguments {
        if {[string match --* $word]} {
            break
        }
        incr count
    }
    lassign [positional publish [lrange $arguments 0 $count-1]] staging target
    set options [options publish [lrange $arguments $count end]]
    set set [dict get $options set]
    set result [publish::publish $staging $target $set [dict get $options run] [dict get $options files]]
    set removed [dict get $result removed]
    say "publish: set $set, [llength [dict get $result files]] files into $target[expr {[llength $removed]
        ? ", [llength $removed] removed: [join $removed {, }]" : ""}]"
    return 0
}
