proc ::asxcap::xtalk::assemble {name victim out_edge grid measured} {
    set points [dict create]
    foreach length [dict get $grid lengths] {
        foreach load [dict get $grid loads] {
            dict set points [list $length $load] [dict get $measured [list $name grid $length $load]]
        }
    }
    return [dict create victim $victim out_edge $out_edge lengths_um [dict get $grid lengths] \
        loads_f [dict get $grid loads] points $points]
}

proc ::asxcap::xtalk::length_midpoint {low high} {
    return [format %.4g [expr {sqrt($low * $high)}]]
}

proc ::asxcap::xtalk::load_midpoint {low high} {
    return [format %.4g [expr {($low + $high) / 2.0}]]
}

proc ::asxcap::xtalk::missed_cells {table played} {
    set cells {}
    set owners [dict create]
    foreach {i j point} [unseen_points [dict get $table lengths_um] [dict get $table loads_f]] {
        dict set owners $point [list $i $j]
    }
    foreach row [dict get $played rows] {
        lassign $row point quantity model direct error bound
        if {abs($error) > $bound && [dict get $owners $point] ni $cells} {
            lappend cells [dict get $owners $point]
        }
    }
    return [lsort -index 0 -integer [lsort -index 1 -integer $cells]]
}

proc ::asxcap::xtalk::edge_midpoints {table cell} {
    lassign $cell i j
    lassign [lrange [dict get $table lengths_um] $i $i+1] l0 l1
    lassign [lrange [dict get $table loads_f] $j $j+1] c0 c1
    set length [length_midpoint $l0 $l1]
    set load [load_midpoint $c0 $c1]
    return [dict create length [list [list $length $c0] [list $length $c1]] \
        load [list [list $l0 $load] [list $l1 $load]]]
}

# When neither axis misses at its midpoints, the centre's miss lies between
# the edges, and the axis with the larger ratio is split.
proc ::asxcap::xtalk::split_axes {table cell direct} {
    set ratios [dict create length 0.0 load 0.0]
    dict for {axis points} [edge_midpoints $table $cell] {
        foreach point $points {
            set model [read_table $table {*}$point]
            set domain [expr {[dict get $direct $point status] eq "ok" ? "ok" : "outside"}]
            foreach row [compare_point $model [dict get $direct $point] $domain] {
                set ratio [expr {abs([lindex $row 3]) / [lindex $row 4]}]
                dict set ratios $axis [expr {max([dict get $ratios $axis], $ratio)}]
            }
        }
    }
    set split [lmap axis {length load} {expr {[dict get $ratios $axis] > 1 ? $axis : [continue]}}]
    if {![llength $split]} {
        set split [expr {[dict get $ratios length] >= [dict get $ratios load] ? "length" : "load"}]
    }
    return [list $split $ratios]
}

proc ::asxcap::xtalk::insert_sorted {values value} {
    if {$value in $values} {
        return $values
    }
    return [lsort -real [concat $values [list $value]]]
}

proc ::asxcap::xtalk::requests_for {name table measured} {
    set requests {}
    foreach length [dict get $table lengths_um] {
        foreach load [dict get $table loads_f] {
            if {![dict exists $measured [list $name grid $length $load]]} {
                lappend requests [list $name grid $length $load]
            }
        }
    }
    return $requests
}

proc ::asxcap::xtalk::playback_requests {name table measured} {
    set requests {}
    foreach point [concat {*}[playback_points $table]] {
        if {![dict exists $measured [list $name direct {*}$point]]} {
            lappend requests [list $name direct {*}$point]
        }
    }
    return $requests
}

proc ::asxcap::xtalk::request_decks {requests} {
    set count 0
    foreach request $requests {
        incr count [expr {[lindex $request 1] eq "grid" ? 2 : 1}]
    }
    return $count
}

# measure is a command prefix that takes a list of requests and returns
# their values
proc ::asxcap::xtalk::build_tables {measure victims out_edges grids limit passes} {
    set measured [dict create]
    set decks [dict create]
    set history [dict create]
    set open [dict keys $victims]
    set tables [dict create]
    set played [dict create]
    foreach name $open {
        dict set decks $name 0
        dict set history $name {}
    }

    for {set pass 0} {[llength $open]} {incr pass} {
        # grid and playback of the open arcs
        set requests {}
        foreach name $open {
            set grid [dict get $grids $name]
            set needed [requests_for $name [dict create lengths_um [dict get $grid lengths] \
                loads_f [dict get $grid loads]] $measured]
            lappend requests {*}$needed
        }
        set measured [dict merge $measured [{*}$measure $requests]]
        set requests {}
        foreach name $open {
            dict set tables $name [assemble $name [dict get $victims $name] [dict get $out_edges $name] \
                [dict get $grids $name] $measured]
            lappend requests {*}[playback_requests $name [dict get $tables $name] $measured]
        }
        set measured [dict merge $measured [{*}$measure $requests]]
        foreach name $open {
            dict set played $name [dict get [judge_playback [dict create $name [dict get $tables $name]] \
                [direct_results $name $measured]] $name]
        }
        foreach name $open {
            dict set decks $name [count_decks $name $measured]
        }

        # refinement of the arcs that miss
        set next {}
        set midpoint_requests {}
        foreach name $open {
            set outcome [dict get $played $name]
            if {[dict get $outcome passed]} {
                dict lappend history $name "pass $pass: passes"
                continue
            }
            if {$pass >= $passes} {
                dict lappend history $name "pass $pass: misses after $passes refinement passes"
                continue
            }
            set cells [missed_cells [dict get $tables $name] $outcome]
            if {![llength $cells]} {
                dict lappend history $name "pass $pass: misses away from every cell centre, so no cell can be split"
                continue
            }
            # midpoints run as grid points, so that a line they justify reuses them
            set wanted {}
            foreach cell $cells {
                dict for {axis points} [edge_midpoints [dict get $tables $name] $cell] {
                    foreach point $points {
                        if {![dict exists $measured [list $name grid {*}$point]]} {
                            lappend wanted [list $name grid {*}$point]
                        }
                    }
                }
            }
            set wanted [lsort -unique $wanted]
            if {[dict get $decks $name] + [request_decks $wanted] > $limit} {
                dict lappend history $name "pass $pass: stops at its deck limit of $limit (edge midpoints would need [request_decks $wanted] more)"
                continue
            }
            lappend midpoint_requests {*}$wanted
            lappend next $name
        }
        set measured [dict merge $measured [{*}$measure $midpoint_requests]]

        set open {}
        foreach name $next {
            set table [dict get $tables $name]
            set grid [dict get $grids $name]
            set direct [measured_points $name grid $measured]
            set splits {}
            foreach cell [missed_cells $table [dict get $played $name]] {
                lassign [split_axes $table $cell $direct] axes ratios
                lassign $cell i j
                foreach axis $axes {
                    if {$axis eq "length"} {
                        dict set grid lengths [insert_sorted [dict get $grid lengths] \
                            [length_midpoint {*}[lrange [dict get $table lengths_um] $i $i+1]]]
                    } else {
                        dict set grid loads [insert_sorted [dict get $grid loads] \
                            [load_midpoint {*}[lrange [dict get $table loads_f] $j $j+1]]]
                    }
                }
                lappend splits "cell $i,$j: [join $axes { and }]"
            }
            set needed [requests_for $name [dict create lengths_um [dict get $grid lengths] \
                loads_f [dict get $grid loads]] $measured]
            foreach {i j point} [unseen_points [dict get $grid lengths] [dict get $grid loads]] {
                if {![dict exists $measured [list $name direct {*}$point]]} {
                    lappend needed [list $name direct {*}$point]
                }
            }
            set spent [count_decks $name $measured]
            if {$spent + [request_decks $needed] > $limit} {
                dict set decks $name $spent
                dict lappend history $name "pass $pass: stops at its deck limit of $limit ([join $splits {, }] would need [request_decks $needed] more)"
                continue
            }
            dict set grids $name $grid
            dict lappend history $name "pass $pass: splits [join $splits {, }]"
            lappend open $name
        }
    }

    set result [dict create]
    foreach name [dict keys $victims] {
        dict set result $name [dict create table [dict get $tables $name] played [dict get $played $name] \
            decks [count_decks $name $measured] history [dict get $history $name]]
    }
    return $result
}

# one arc's measured values of one kind, keyed by {length load}
proc ::asxcap::xtalk::measured_points {name kind measured} {
    set points [dict create]
    dict for {request values} $measured {
        lassign $request owner request_kind length load
        if {$owner eq $name && $request_kind eq $kind} {
            dict set points [list $length $load] $values
        }
    }
    return $points
}

proc ::asxcap::xtalk::direct_results {name measured} {
    set results [dict create]
    dict for {point values} [measured_points $name direct $measured] {
        dict set results [playback_job $name $point] $values
    }
    return $results
}

proc ::asxcap::xtalk::count_decks {name measured} {
    return [request_decks [lmap request [dict keys $measured] {
        expr {[lindex $request 0] eq $name ? $request : [continue]}
    }]]
}
