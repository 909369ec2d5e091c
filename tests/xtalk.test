package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
# the project's build folder, relative to the root unless ASXCAP_BUILD is absolute
set project_build [file join $top [expr {[info exists ::env(ASXCAP_BUILD)] ? $::env(ASXCAP_BUILD) : "build"}]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

set context [::asxcap::nldm::corner tt $project_build]
set solver [file join $project_build solver]
set inverter [dict create cell sg13g2_inv_2 arc {output Y pin A state {} sense negative_unate} \
    edge rise slew 0.0966]

proc line {} {
    return [::asxcap::xtalk::build_line $::context Metal2 $::solver 8]
}

proc run_case {name case} {
    ::asxcap::ngspice::configure [makeDirectory build_$name]
    set results [::asxcap::ngspice::run [list [dict create name $name \
        deck [::asxcap::xtalk::case_deck $::context [line] $case] spiceinit [dict get $::context spiceinit] \
        expected [::asxcap::xtalk::expected [dict get $case mode]]]]]
    return [dict get $results $name]
}

# order and verdicts

test order-50um {the 50 um inv_2 case under the buf_8 aggressor gives hurt > quiet > helped} -body {
    set values [run_case order [dict merge $inverter {length_um 50 load_f 1e-15 ideal 0 mode full}]]
    list [expr {[dict get $values hurt_delay] > [dict get $values quiet_delay]}] \
        [expr {[dict get $values quiet_delay] > [dict get $values helped_delay]}] \
        [::asxcap::xtalk::verdict $values fall 1.2 0.5]
} -result {1 1 ok}

test misordered-helped {a helped delay 0.6 ps above quiet is refused} -body {
    ::asxcap::xtalk::verdict {glitch_low_peak 0.1 glitch_high_peak 0.1 quiet_delay 50e-12
        helped_delay 50.6e-12 hurt_delay 60e-12} rise 1.2 0.5
} -result misordered

test misordered-hurt {a hurt delay 0.6 ps below quiet is refused} -body {
    ::asxcap::xtalk::verdict {glitch_low_peak 0.1 glitch_high_peak 0.1 quiet_delay 50e-12
        helped_delay 40e-12 hurt_delay 49.4e-12} rise 1.2 0.5
} -result misordered

test order-within-tolerance {helped and hurt 0.4 ps on the wrong side are kept} -body {
    ::asxcap::xtalk::verdict {glitch_low_peak 0.1 glitch_high_peak 0.1 quiet_delay 50e-12
        helped_delay 50.4e-12 hurt_delay 49.6e-12} rise 1.2 0.5
} -result ok

test noise-either-glitch {either held glitch reaching the threshold is noise, in either order} -body {
    list [::asxcap::xtalk::verdict {glitch_low_peak 0.61 glitch_high_peak 0.1 quiet_delay 50e-12
            helped_delay 40e-12 hurt_delay 60e-12} fall 1.2 0.5] \
        [::asxcap::xtalk::verdict {glitch_low_peak 0.1 glitch_high_peak 0.61 quiet_delay 50e-12
            helped_delay 40e-12 hurt_delay 60e-12} fall 1.2 0.5] \
        [::asxcap::xtalk::verdict {glitch_low_peak 0.59 glitch_high_peak 0.59 quiet_delay 50e-12
            helped_delay 40e-12 hurt_delay 60e-12} rise 1.2 0.5]
} -result {noise noise ok}

# failures cache nothing

test glitch-run-fails {a deck whose glitch measurement fails is reported and not cached} -body {
    set build [makeDirectory build_glitch]
    ::asxcap::ngspice::configure $build
    set deck [::asxcap::xtalk::case_deck $context [line] [dict merge $inverter {length_um 50 load_f 1e-15 ideal 0 mode full}]]
    set deck [string map {"let wave = v(vfar)" "let wave = v(nowhere)"} $deck]
    set before [llength [glob -nocomplain -directory [file join $build cache] *]]
    set code [catch {::asxcap::ngspice::run [list [dict create name glitch deck $deck \
        spiceinit [dict get $context spiceinit] expected [::asxcap::xtalk::expected full]]]} message]
    list $code [string match "*deck*glitch.sp failed*" $message] \
        [expr {[llength [glob -nocomplain -directory [file join $build cache] *]] - $before}]
} -result {1 1 0}

test missing-crossing {a victim that never reaches its threshold fails and caches nothing} -body {
    set build [makeDirectory build_crossing]
    ::asxcap::ngspice::configure $build
    set deck [::asxcap::xtalk::case_deck $context [line] [dict merge $inverter {length_um 50 load_f 1e-15 ideal 1 mode quiet}]]
    set deck [string map {"cload vfar 0 1e-15" "cload vfar 0 1e-15\nrclamp vfar vss 10"} $deck]
    set before [llength [glob -nocomplain -directory [file join $build cache] *]]
    set code [catch {::asxcap::ngspice::run [list [dict create name crossing deck $deck \
        spiceinit [dict get $context spiceinit] expected [::asxcap::xtalk::expected quiet]]]} message]
    list $code [expr {[llength [glob -nocomplain -directory [file join $build cache] *]] - $before}]
} -result {1 0}

test not-a-number {a non-numeric measurement fails} -body {
    ::asxcap::ngspice::parse "asxmeas quiet_delay 5e-11\nasxmeas quiet_slew nan\n" {quiet_delay quiet_slew}
} -returnCodes error -result {measurement quiet_slew is not a number: 'nan'}

test unsettled {a quiet victim 3% short of its rail fails} -body {
    ::asxcap::xtalk::check_settled $inverter 1.2 {quiet_settled 0.036}
} -returnCodes error -match glob -result {*not settled*}

# substrate fit

test fit-inside-band {the fitted substrate meets its printed worst error at 1 GHz, inside the band} -body {
    set geometry [::asxcap::line::kit_pair metal2_pair Metal2]
    set band [::asxcap::line::band $geometry 20e9 200]
    set fit [::asxcap::line::fit_substrate $geometry [dict get $band top]]
    set substrate [::asxcap::line::substrate $geometry 1e9]
    lassign [dict get $substrate Ysi] y11 y12 y21 y22
    set ground [::math::complexnumbers::+ $y11 $y12]
    set omega [dict get $substrate omega]
    list [expr {abs([::math::complexnumbers::real $ground] - [dict get $fit ground1 G_s_per_m])
            <= [dict get $fit ground1 worst_G_s_per_m]}] \
        [expr {abs([::math::complexnumbers::imag $ground] / $omega - [dict get $fit ground1 C_f_per_m])
            <= [dict get $fit ground1 worst_C_f_per_m]}]
} -result {1 1}

test fit-beyond-band {a fit reaching past the passive band is refused} -body {
    ::asxcap::line::fit_substrate [::asxcap::line::kit_pair metal2_pair Metal2] 20e9
} -returnCodes error -match glob -result {*beyond the passive band}

# playback check

proc direct {args} {
    return [dict merge {quiet_delay 100e-12 helped_delay 80e-12 hurt_delay 120e-12 glitch_low_peak 0.2
        glitch_high_peak 0.3 glitch_low_width 40e-12 glitch_high_width 50e-12} $args]
}

proc missed {model reference} {
    lmap row [::asxcap::xtalk::playback_misses [::asxcap::xtalk::compare_point $model $reference]] {lindex $row 0}
}

test playback-just-past-5pct {a hurt delay 5.1% off the direct run fails, with its delta} -body {
    missed [direct hurt_delay 126.12e-12] [direct]
} -result {hurt_delay hurt_delta}

test playback-just-inside-5pct {a hurt delay 4.9% off the direct run passes, its delta being within 2 ps} -body {
    missed [direct hurt_delay 121.89e-12 quiet_delay 104e-12 helped_delay 83.9e-12] [direct hurt_delay 116.2e-12 quiet_delay 100e-12]
} -result {}

test playback-just-past-2ps {a 30 ps delay 2.1 ps off fails, 2 ps being the larger bound} -body {
    list [missed [direct helped_delay 32.1e-12] [direct helped_delay 30e-12]] \
        [missed [direct helped_delay 31.9e-12] [direct helped_delay 30e-12]]
} -result {helped_delay {}}

test playback-10mv {a glitch peak 10.1 mV off fails and 9.9 mV off passes} -body {
    list [missed [direct glitch_high_peak 0.3101] [direct]] [missed [direct glitch_low_peak 0.2099] [direct]]
} -result {glitch_high_peak {}}

test playback-missing-direct {a direct run without its hurt delay fails, never passes} -body {
    set reference [direct]
    dict unset reference hurt_delay
    ::asxcap::xtalk::compare_point [direct] $reference
} -returnCodes error -match glob -result {*hurt_delay*}

test playback-last-interval {the point in the last length interval lies off the grid with integer lengths} -body {
    set points [dict create]
    foreach length {1081 2000} {
        foreach load {1e-15 1e-14} {
            dict set points [list $length $load] {status ok}
        }
    }
    lassign [::asxcap::xtalk::playback_points [dict create lengths_um {1081 2000} loads_f {1e-15 1e-14} \
        points $points]] inside outside
    lsort -unique [lmap point $inside {lindex $point 0}]
} -result {1081 1470 1715}

test pending-playback {an arc that misses must be listed word for word, and a passing played arc must not} -body {
    ::asxcap::xtalk::disagreements {{xtalk:sg13g2_inv_2_A_rise {left out: misses at 6}}} \
        {{xtalk:sg13g2_inv_2_A_rise {left out: misses at 5}} {xtalk:sg13g2_inv_2_A_fall {left out: misses at 2}}
         {xtalk:sg13g2_xor2_1_A_B0_rise {left out: misses at 9}}} {sg13g2_inv_2_A_rise sg13g2_inv_2_A_fall}
} -result {{xtalk:sg13g2_inv_2_A_rise reads 'left out: misses at 5', the playback gives 'left out: misses at 6'} {xtalk:sg13g2_inv_2_A_fall stands on signoff/pending but its playback passes}}

# the reader

proc small_table {hurt_near hurt_far} {
    set points [dict create]
    foreach length {100 200} {
        foreach load {1e-15 1e-14} {
            set far [expr {$length == 200}]
            dict set points [list $length $load] [dict create quiet_delay 50e-12 helped_delay 40e-12 \
                hurt_delay [expr {$far ? $hurt_far : $hurt_near}] glitch_low_peak 0.2 glitch_high_peak 0.3 \
                glitch_low_width 40e-12 glitch_high_width 50e-12 hurt_crossings [expr {$far ? 3 : 1}]]
        }
    }
    return [dict create lengths_um {100 200} loads_f {1e-15 1e-14} points $points]
}

proc with_break {table left_hurt right_hurt} {
    dict set table breaks [list [dict create load_f 1e-15 left_um 140 right_um 141 \
        left [dict create hurt_delay $left_hurt helped_delay 40e-12] \
        right [dict create hurt_delay $right_hurt helped_delay 38e-12]]]
    return $table
}

test break-larger-hurt {inside a stored break the reader takes the larger hurt side, in either order} -body {
    list [dict get [::asxcap::xtalk::read_table [with_break [small_table 60e-12 90e-12] 70e-12 95e-12] 140.5 1e-15] hurt_delay] \
        [dict get [::asxcap::xtalk::read_table [with_break [small_table 60e-12 90e-12] 95e-12 70e-12] 140.5 1e-15] hurt_delay] \
        [dict get [::asxcap::xtalk::read_table [with_break [small_table 60e-12 90e-12] 95e-12 70e-12] 140.5 1e-15] helped_delay]
} -result {95e-12 95e-12 38e-12}

test outside-break {beside a stored break the reader interpolates} -body {
    set result [::asxcap::xtalk::read_table [with_break [small_table 60e-12 90e-12] 70e-12 95e-12] 150 1e-15]
    list [dict get $result break] [expr {[dict get $result hurt_delay] > 60e-12 && [dict get $result hurt_delay] < 90e-12}]
} -result {0 1}

test glitch-reciprocal {a glitch peak is read through its reciprocal, affine in load} -body {
    set table [small_table 60e-12 90e-12]
    foreach length {100 200} {
        dict set table points [list $length 1e-15] glitch_low_peak [expr {1.0 / (1 + 1)}]
        dict set table points [list $length 1e-14] glitch_low_peak [expr {1.0 / (1 + 10)}]
    }
    format %.6f [dict get [::asxcap::xtalk::read_table $table 150 5.5e-15] glitch_low_peak]
} -result 0.153846

# the reciprocal reading, chosen per grid cell

proc help_table {helps} {
    set points [dict create]
    foreach point {{100 1e-15} {100 1e-14} {200 1e-15} {200 1e-14}} help $helps {
        dict set points $point [dict create quiet_delay 50e-12 helped_delay [expr {50e-12 - $help}] \
            hurt_delay 60e-12 glitch_low_peak 0.2 glitch_high_peak 0.3 glitch_low_width 40e-12 \
            glitch_high_width 50e-12]
    }
    return [dict create lengths_um {100 200} loads_f {1e-15 1e-14} points $points]
}

proc help_at {table length load} {
    format %.4g [expr {(50e-12 - [dict get [::asxcap::xtalk::read_table $table $length $load] helped_delay]) * 1e12}]
}

test help-mixed-sign {corners of mixed sign are read linearly, whatever the order they were stored in} -body {
    set forward [help_table {-0.3e-12 30e-12 -0.3e-12 30e-12}]
    set backward $forward
    dict set backward points [dict create]
    foreach point [lreverse [dict keys [dict get $forward points]]] {
        dict set backward points $point [dict get $forward points $point]
    }
    list [help_at $forward 150 5.5e-15] [help_at $backward 150 5.5e-15]
} -result {14.85 14.85}

test help-zero {a zero help reads without a domain error, linearly} -body {
    help_at [help_table {0 20e-12 0 20e-12}] 150 5.5e-15
} -result 10

test help-same-sign {corners of one sign are read through the reciprocal} -body {
    list [help_at [help_table {10e-12 20e-12 10e-12 20e-12}] 150 5.5e-15] \
        [help_at [help_table {-10e-12 -20e-12 -10e-12 -20e-12}] 150 5.5e-15]
} -result {13.33 -13.33}

proc three_length_table {helps} {
    set points [dict create]
    foreach length {100 200 400} help $helps {
        foreach load {1e-15 1e-14} {
            dict set points [list $length $load] [dict create quiet_delay 50e-12 \
                helped_delay [expr {50e-12 - $help}] hurt_delay 60e-12 glitch_low_peak 0.2 \
                glitch_high_peak 0.3 glitch_low_width 40e-12 glitch_high_width 50e-12]
        }
    }
    return [dict create lengths_um {100 200 400} loads_f {1e-15 1e-14} points $points]
}

test help-span {a negative help in another cell leaves the reciprocal reading of a positive cell finite} -body {
    set value [help_at [three_length_table {10e-12 20e-12 -5e-12}] 150 5e-15]
    expr {$value > 10 && $value < 20}
} -result 1

test garbled-table {a garbled table value fails, never reads as a number} -body {
    set table [small_table 60e-12 90e-12]
    dict set table points {200 1e-14} hurt_delay abc
    ::asxcap::xtalk::read_table $table 150 5e-15
} -returnCodes error -result {table: the hurt_delay value at length 200 um, load 1e-14 F is not a number: 'abc'}

test past-last-line {a point just past the last grid line in either axis is refused} -body {
    set table [small_table 60e-12 90e-12]
    list [catch {::asxcap::xtalk::read_table $table 200.001 5e-15} message] $message \
        [catch {::asxcap::xtalk::read_table $table 150 1.0001e-14}]
} -result {1 {table: 200.001 lies outside 100 to 200} 1}

# playback verdicts

proc table_with {statuses} {
    set table [small_table 60e-12 90e-12]
    foreach point {{100 1e-15} {100 1e-14} {200 1e-15} {200 1e-14}} status $statuses {
        dict set table points $point status $status
    }
    dict set table victim $::inverter
    return $table
}

proc direct_runs {name table {tweaks {}}} {
    set results [dict create]
    foreach point [concat {*}[::asxcap::xtalk::playback_points $table]] {
        set values [::asxcap::xtalk::read_table $table {*}$point]
        set job [::asxcap::xtalk::playback_job $name $point]
        if {[dict exists $tweaks $job]} {
            set values [dict merge $values [dict get $tweaks $job]]
        }
        dict set results $job $values
    }
    return $results
}

test all-noise {an arc with no unseen point in its ok domain fails playback and is listed} -body {
    set table [table_with {noise noise noise noise}]
    set played [dict get [::asxcap::xtalk::judge_playback [dict create arc $table] [direct_runs arc $table]] arc]
    list [dict get $played points] [dict get $played outside] [dict get $played passed] \
        [lsort -unique [lmap row [dict get $played rows] {lindex $row 1}]] \
        [string match "left out: no unseen point inside its ok domain*worst glitch_*" \
            [lindex [::asxcap::xtalk::pending_row arc $played] 1]]
} -result {0 3 0 {glitch_high_peak glitch_high_width glitch_low_peak glitch_low_width} 1}

test noise-glitch-played {a glitch that misses at a noise point fails the arc} -body {
    set table [table_with {ok ok noise ok}]
    lassign [::asxcap::xtalk::playback_points $table] inside outside
    set job [::asxcap::xtalk::playback_job arc [lindex $outside 0]]
    set runs [direct_runs arc $table [dict create $job {glitch_low_peak 0.2150}]]
    set played [dict get [::asxcap::xtalk::judge_playback [dict create arc $table] $runs] arc]
    list [llength $inside] [dict get $played misses] [dict get $played passed] [lindex [dict get $played worst] 1]
} -result {0 1 0 glitch_low_peak}

test worst-pick {the worst row is the largest ratio to its bound, whichever point comes first} -body {
    set table [table_with {ok ok ok ok}]
    lassign [::asxcap::xtalk::playback_points $table] inside outside
    set first [::asxcap::xtalk::playback_job arc [lindex $inside 0]]
    set last [::asxcap::xtalk::playback_job arc [lindex $inside end]]
    set picks {}
    foreach {a b} {0.2080 0.1950 0.1950 0.2080} {
        set runs [direct_runs arc $table [dict create $first [list glitch_low_peak $a] $last [list glitch_low_peak $b]]]
        set played [dict get [::asxcap::xtalk::judge_playback [dict create arc $table] $runs] arc]
        lappend picks [lindex [dict get $played worst] 0] [format %.2f [dict get $played worst_ratio]] \
            [dict get $played passed]
    }
    list [expr {[lindex $picks 0] ne [lindex $picks 3]}] [lindex $picks 1] [lindex $picks 2] \
        [lindex $picks 4] [lindex $picks 5]
} -result {1 0.80 1 0.80 1}

test playback-missing-run {a point without its direct run fails} -body {
    set table [table_with {ok ok ok ok}]
    ::asxcap::xtalk::judge_playback [dict create arc $table] {}
} -returnCodes error -match glob -result {*has no direct run*}

# segment rule

proc fake_delays {delays count} {
    if {![dict exists $delays $count]} {
        error "no delay for $count segments"
    }
    return [dict get $delays $count]
}

test segments-just-past {a change of 0.501% at 8 segments moves the rule to 16} -body {
    dict get [::asxcap::xtalk::pick_segments test [list fake_delays {8 100.0 16 100.501 32 100.6}]] segments
} -result 16

test segments-just-inside {a change of 0.499% keeps 8, the least count} -body {
    list [dict get [::asxcap::xtalk::pick_segments test [list fake_delays {8 100.0 16 100.499 32 100.5}]] segments] \
        [dict get [::asxcap::xtalk::pick_segments test [list fake_delays {8 100.0 16 99.501 32 99.5}]] segments]
} -result {8 8}

test segments-least {the least count that converges is taken, not a later one} -body {
    dict get [::asxcap::xtalk::pick_segments test [list fake_delays {8 100 16 102 32 102.1 64 102.1 128 102.1}]] segments
} -result 16

test segments-refused {a line that needs more than 64 segments is refused} -body {
    ::asxcap::xtalk::pick_segments test [list fake_delays {8 100 16 102 32 104 64 106 128 108}]
} -returnCodes error -match glob -result {xtalk: test needs more than 64 segments (8 to 16: 2.000%*64 to 128: 1.887%)}

test segments-garbled {a garbled delay fails} -body {
    ::asxcap::xtalk::pick_segments test [list fake_delays {8 100 16 nan}]
} -returnCodes error -match glob -result {*16 segments is 'nan', not a positive number}

# second route

# The ideal-ground quiet delay of a 200 um line against a plain RC ladder of
# the same R and of cg + cm to ground a node. The aggressor strip is held by
# the buf_8, so it is nearly a ground for the quiet victim.
test quiet-against-ladder {the ideal-ground quiet delay matches a plain RC ladder within 3%} -body {
    set line [line]
    set length 200.0
    set count 8
    set piece [expr {$length * 1e-6 / $count}]
    set capacitance [expr {([dict get $line capacitance cg1] + [dict get $line capacitance cm]) * $piece}]
    set resistance [expr {[dict get $line r1_ohm_per_m] * $piece}]
    set ladder {}
    for {set node 0} {$node < $count} {incr node} {
        set here [expr {$node == 0 ? "Y" : "n$node"}]
        set next [expr {$node + 1 == $count ? "vfar" : "n[expr {$node + 1}]"}]
        lappend ladder "r$node $here $next $resistance"
        lappend ladder "c$node $here 0 [expr {$node == 0 ? $capacitance / 2 : $capacitance}]"
    }
    lappend ladder "cend vfar 0 [expr {$capacitance / 2}]"
    set files [dict get $context files]
    set ramp [::asxcap::nldm::ramp_seconds $context 0.0966 rise]
    set deck [::asxcap::deck::fill [::asxcap::read_file [file join $top tests cases xtalk ladder.sp]] \
        [dict create models [dict get $files models] section [dict get $files section] \
        includes [::asxcap::kit::includes $context sg13g2_inv_2] vdd 1.2 temp [dict get $context temp] \
        pin A from 0 to 1.2 \
        early 300e-12 early_end [expr {300e-12 + $ramp}] connections "Y A vdd vss" cell sg13g2_inv_2 \
        ladder [join $ladder \n] load 10e-15 receiver_load 5e-15 step 4.8e-12 stop 3e-9 vth 0.6 \
        edge rise out_edge fall]]
    ::asxcap::ngspice::configure [makeDirectory build_ladder]
    set ladder_delay [dict get [::asxcap::ngspice::run [list [dict create name ladder deck $deck \
        spiceinit [dict get $context spiceinit] expected ladder_delay]]] ladder ladder_delay]
    set quiet [dict get [run_case ladder_quiet [dict merge $inverter \
        [dict create length_um $length load_f 10e-15 ideal 1 mode quiet]]] quiet_delay]
    set ratio [expr {$quiet / $ladder_delay}]
    puts [format "quiet %.2f ps against the ladder %.2f ps" [expr {$quiet * 1e12}] [expr {$ladder_delay * 1e12}]]
    list [expr {abs($ratio - 1) < 0.03}] [format %.3f $ratio]
} -match glob -result {1 *}

cleanupTests
