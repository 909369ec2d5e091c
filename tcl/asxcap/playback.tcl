# Unseen points lie at the centre of every grid cell (midway in ln L and in
# load) and three quarters into the last interval of each axis. A cell with a
# noise or misordered corner lies outside the table's domain.
proc ::asxcap::xtalk::playback_points {table} {
    set lengths [dict get $table lengths_um]
    set loads [dict get $table loads_f]
    set points [dict get $table points]
    set inside {}
    set outside {}
    foreach {i j point} [unseen_points $lengths $loads] {
        set statuses {}
        foreach corner_length [lrange $lengths $i $i+1] {
            foreach corner_load [lrange $loads $j $j+1] {
                lappend statuses [dict get $points [list $corner_length $corner_load] status]
            }
        }
        if {[lsort -unique $statuses] eq "ok"} {
            lappend inside $point
        } else {
            lappend outside $point
        }
    }
    return [list $inside $outside]
}

proc ::asxcap::xtalk::unseen_points {lengths loads} {
    set found {}
    for {set i 0} {$i < [llength $lengths] - 1} {incr i} {
        for {set j 0} {$j < [llength $loads] - 1} {incr j} {
            set l0 [lindex $lengths $i]
            set l1 [lindex $lengths $i+1]
            set c0 [lindex $loads $j]
            set c1 [lindex $loads $j+1]
            lappend found $i $j [list [length_midpoint $l0 $l1] [load_midpoint $c0 $c1]]
            if {$i == [llength $lengths] - 2 && $j == 0} {
                lappend found $i $j [list [format %.4g [expr {exp(log($l0) + 0.75 * log(double($l1) / $l0))}]] [format %.4g $c0]]
            }
            if {$j == [llength $loads] - 2 && $i == 0} {
                lappend found $i $j [list [format %.4g $l0] [format %.4g [expr {$c0 + 0.75 * ($c1 - $c0)}]]]
            }
        }
    }
    return $found
}

# a point outside the ok domain has no finite hurt delay, so only its
# glitches are compared
proc ::asxcap::xtalk::compare_point {model direct {domain ok}} {
    variable limit_pct
    variable limit_seconds
    variable limit_volts
    set rows {}
    set pairs [list]
    set timed {glitch_low_width glitch_high_width}
    if {$domain eq "ok"} {
        set timed [concat {quiet_delay helped_delay hurt_delay} $timed]
    }
    foreach quantity $timed {
        lappend pairs $quantity [dict get $model $quantity] [dict get $direct $quantity] time
    }
    if {$domain eq "ok"} {
        lappend pairs hurt_delta [expr {[dict get $model hurt_delay] - [dict get $model quiet_delay]}] \
            [expr {[dict get $direct hurt_delay] - [dict get $direct quiet_delay]}] time
        lappend pairs helped_delta [expr {[dict get $model quiet_delay] - [dict get $model helped_delay]}] \
            [expr {[dict get $direct quiet_delay] - [dict get $direct helped_delay]}] time
    }
    foreach quantity {glitch_low_peak glitch_high_peak} {
        lappend pairs $quantity [dict get $model $quantity] [dict get $direct $quantity] volts
    }
    foreach {quantity value reference kind} $pairs {
        set bound [expr {$kind eq "volts" ? $limit_volts : max($limit_pct / 100.0 * abs($reference), $limit_seconds)}]
        lappend rows [list $quantity $value $reference [expr {$value - $reference}] $bound]
    }
    return $rows
}

proc ::asxcap::xtalk::playback_misses {rows} {
    set found {}
    foreach row $rows {
        if {abs([lindex $row 3]) > [lindex $row 4]} {
            lappend found $row
        }
    }
    return $found
}

proc ::asxcap::xtalk::playback_job {name point} {
    lassign $point length load
    return pb_${name}_${length}_[format %.4g [expr {$load * 1e15}]]
}

# an arc with no unseen point inside its ok domain has compared no delay, so
# it fails
proc ::asxcap::xtalk::judge_playback {tables results} {
    set played [dict create]
    dict for {name table} $tables {
        lassign [playback_points $table] inside outside
        set rows {}
        foreach point $inside {
            lappend rows {*}[judge_point $name $table $results $point ok]
        }
        foreach point $outside {
            lappend rows {*}[judge_point $name $table $results $point outside]
        }
        set worst {}
        set worst_ratio -1.0
        set misses 0
        foreach row $rows {
            set ratio [expr {abs([lindex $row 4]) / [lindex $row 5]}]
            if {$ratio > 1} {
                incr misses
            }
            if {$ratio > $worst_ratio} {
                set worst_ratio $ratio
                set worst $row
            }
        }
        dict set played $name [dict create points [llength $inside] outside [llength $outside] \
            rows $rows misses $misses worst $worst worst_ratio $worst_ratio \
            passed [expr {[llength $inside] > 0 && $misses == 0}]]
    }
    return $played
}

proc ::asxcap::xtalk::judge_point {name table results point domain} {
    lassign $point length load
    set job [playback_job $name $point]
    if {![dict exists $results $job]} {
        ::asxcap::fail 650 "xtalk: playback of $name has no direct run at $length um and $load F"
    }
    set model [read_table $table $length $load]
    return [lmap row [compare_point $model [dict get $results $job] $domain] {list $point {*}$row}]
}

proc ::asxcap::xtalk::pending_row {name result {history {}}} {
    lassign [dict get $result worst] point quantity model direct error bound
    set unit [expr {[string match glitch_*_peak $quantity] ? "mV" : "ps"}]
    set scale [expr {$unit eq "mV" ? 1e3 : 1e12}]
    set worst [format "worst %s at %s um and %.4g fF, table %.1f against direct %.1f %s (bound %.1f %s)" \
        $quantity [lindex $point 0] [expr {[lindex $point 1] * 1e15}] [expr {$model * $scale}] \
        [expr {$direct * $scale}] $unit [expr {$bound * $scale}] $unit]
    set passes [llength [lsearch -all $history "pass *: splits *"]]
    set stop [format " after %d refinement %s" $passes [expr {$passes == 1 ? "pass" : "passes"}]]
    if {[regexp {deck limit of (\d+)} [lindex $history end] -> limit]} {
        append stop ", stopped at its deck limit of $limit"
    }
    if {[dict get $result points] == 0} {
        return [list xtalk:$name [format "left out: no unseen point inside its ok domain, so no delay was played back%s; %d glitch values at %d noise points, %s" \
            $stop [llength [dict get $result rows]] [dict get $result outside] $worst]]
    }
    return [list xtalk:$name [format "left out: playback misses at %d of %d values%s; %s" \
        [dict get $result misses] [llength [dict get $result rows]] $stop $worst]]
}

proc ::asxcap::xtalk::disagreements {expected rows played} {
    set listed [dict create]
    foreach row $rows {
        if {[string range [lindex $row 0] 6 end] in $played} {
            dict set listed {*}$row
        }
    }
    return [::asxcap::pending::disagreements $expected $listed playback "its playback passes"]
}
