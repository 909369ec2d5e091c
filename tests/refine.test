package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap

set victim [dict create cell sg13g2_inv_2 arc {output Y pin A state {} sense negative_unate} edge rise slew 0.0966]
set grid [dict create lengths {100 200 400} loads {1e-15 2e-14 4e-14}]

# a delay with a narrow bump in load halfway between the first two loads,
# which the grid cannot see
proc bump {load} {
    expr {20e-12 * exp(-((($load - 1.05e-14) / 3e-15) ** 2) / 2)}
}

proc values {length load hurt_extra} {
    set quiet [expr {50e-12 + 0.1e-12 * $length + 1e3 * $load}]
    return [dict create quiet_delay $quiet helped_delay [expr {$quiet - 10e-12}] \
        hurt_delay [expr {$quiet + 20e-12 + $hurt_extra}] glitch_low_peak 0.2 glitch_high_peak 0.3 \
        glitch_low_width 40e-12 glitch_high_width 50e-12 ideal_quiet_delay $quiet status ok]
}

# kind decides nothing here: grid and direct runs see the same circuit
proc load_bump {log requests} {
    set result [dict create]
    foreach request $requests {
        lassign $request name kind length load
        dict set result $request [values $length $load [bump $load]]
        lappend ::$log $request
    }
    return $result
}

# every direct run 10 ps slower in the hurt delay than any table reads
proc never_converges {requests} {
    set result [dict create]
    foreach request $requests {
        lassign $request name kind length load
        dict set result $request [values $length $load [expr {$kind eq "direct" ? 10e-12 : 0}]]
    }
    return $result
}

proc build {measure limit {passes 3}} {
    ::asxcap::xtalk::build_tables $measure [dict create arc $::victim] [dict create arc fall] \
        [dict create arc $::grid] $limit $passes
}

test split-load-axis {a miss that the load edges show gains a load line and no length line} -body {
    set ::requests {}
    set result [dict get [build [list load_bump requests] 500] arc]
    list [dict get $result table lengths_um] [expr {1.05e-14 in [dict get $result table loads_f]}] \
        [lindex [dict get $result history] 0] [dict get $result played passed]
} -result {{100 200 400} 1 {pass 0: splits cell 0,0: load, cell 1,0: load} 1}

test split-length-axis {a miss that the length edges show gains a length line and no load line} -body {
    proc length_bump {requests} {
        set result [dict create]
        foreach request $requests {
            lassign $request name kind length load
            set extra [expr {20e-12 * exp(-(((log($length) - log(sqrt(200 * 400))) / 0.08) ** 2) / 2)}]
            dict set result $request [values $length $load $extra]
        }
        return $result
    }
    set result [dict get [build length_bump 500] arc]
    list [expr {282.8 in [dict get $result table lengths_um]}] [dict get $result table loads_f] \
        [string match "pass 0: splits cell 1,*: length*" [lindex [dict get $result history] 0]]
} -result {1 {1e-15 2e-14 4e-14} 1}

test fourth-pass {an arc that never converges stops after three refinement passes} -body {
    set result [dict get [build never_converges 10000] arc]
    set history [dict get $result history]
    list [llength $history] [lindex $history end] [dict get $result played passed] \
        [llength [lsearch -all $history "pass 4*"]]
} -result {4 {pass 3: misses after 3 refinement passes} 0 0}

test passes-setting {with one pass allowed, the second playback is the last} -body {
    lindex [dict get [build never_converges 10000 1] arc history] end
} -result {pass 1: misses after 1 refinement passes}

test deck-limit {an arc stops at its deck limit, counted before it is passed} -body {
    set result [dict get [build never_converges 40] arc]
    list [lindex [dict get $result history] end] [expr {[dict get $result decks] <= 40}]
} -match glob -result {{pass 0: stops at its deck limit of 40 (*would need * more)} 1}

test deck-limit-just-enough {an arc with decks for one refinement pass refines once and stops} -body {
    set first [dict get [build never_converges 10000 1] arc]
    set needed [dict get $first decks]
    set result [dict get [build never_converges $needed] arc]
    list [expr {[dict get $result decks] <= $needed}] [lindex [dict get $result history] 0] \
        [string match "pass 1: stops at its deck limit*" [lindex [dict get $result history] end]]
} -match glob -result {1 {pass 0: splits *} 1}

test passing-arc {an arc that passes on its first grid is not refined} -body {
    proc smooth {requests} {
        set result [dict create]
        foreach request $requests {
            lassign $request name kind length load
            dict set result $request [values $length $load 0]
        }
        return $result
    }
    set result [dict get [build smooth 500] arc]
    list [dict get $result history] [dict get $result decks]
} -result {{{pass 0: passes}} 24}

test missing-measurement {a measure that leaves out a request fails} -body {
    proc forgetful {requests} {
        return [dict create]
    }
    build forgetful 500
} -returnCodes error -match glob -result {*}

cleanupTests
