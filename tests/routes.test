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
set vdd [dict get $context vdd]
set inverter [dict create cell sg13g2_inv_2 arc {output Y pin A state {} sense negative_unate} \
    edge rise slew 0.0966]

# inv_2 A rise drives Y low. The 300 um, 10 fF point lies between the short
# 50 um case and the noise region of long lines with light loads.
set point [dict merge $inverter {length_um 300 load_f 10e-15}]

# The substrate's share of the quiet delay grows with the line, so its point
# is a long line with a light load.
set substrate_point [dict merge $inverter {length_um 1000 load_f 1e-15}]

# the ladder's own discretisation, twice the product's 8 segments, and a finer step
set segments 16
set ladder_step 1e-12
set ladder_start 400e-12

# bounds

# Each bound is a part of the second route's figure, with a floor. The
# ladder is the product's network at 16 segments instead of 8, so peaks,
# widths and delays get 5%, and times keep the specification's 2 ps floor.
# A delta is a difference of two such delays and gets 10%, with the
# verdict's 0.5 ps order tolerance as its floor. The lumped substrate lets
# the oxide cm bypass the mutual substrate branch, some 300 times stiffer
# than a ground branch, and its delta gets 10% too. The buf_8 rise and fall
# delays lie a few percent apart, so they get 1%, which a swap exceeds. A
# factor of 2 fails every bound.
set bounds {
    peak {0.05 0.0}
    width {0.05 2e-12}
    delay {0.05 2e-12}
    edge {0.01 0.0}
    delta {0.10 0.5e-12}
    substrate {0.10 0.0}
}

# The fit is held to 15% of the substrate's own part of Y (Y less jwC),
# since the oxide C would hide any substrate error. A constant G and C per
# branch cannot follow the closed form across the band, which rules out a
# tighter bound. The frequencies bracket the ground branch's corner near
# 1.9 GHz, where the victim's edges carry their energy.
set fit_bound 0.15
set fit_frequencies {1e9 2e9 4e9}

# A model figure against its second route: the error, the bound and pass. A
# delta or a substrate delta on the other side of zero fails at any size.
proc compare {kind model route} {
    if {![dict exists $::bounds $kind]} {
        error "no bound for '$kind'"
    }
    foreach value [list $model $route] {
        if {![string is double -strict $value]} {
            error "$kind: '$value' is not a number"
        }
    }
    lassign [dict get $::bounds $kind] part floor
    set bound [expr {max($part * abs($route), $floor)}]
    set error [expr {$model - $route}]
    set pass [expr {abs($error) <= $bound}]
    if {$kind in {delta substrate} && $model * $route <= 0} {
        set pass 0
    }
    return [dict create error $error bound $bound pass $pass]
}

proc passes {kind model route} {
    dict get [compare $kind $model $route] pass
}

# the line and the product's decks

set memo [dict create]

proc line {} {
    if {![dict exists $::memo line]} {
        dict set ::memo line [::asxcap::xtalk::build_line $::context Metal2 $::solver 8]
    }
    return [dict get $::memo line]
}

# each batch runs once a file, in a build folder of its own
proc simulate {name jobs} {
    if {![dict exists $::memo $name]} {
        ::asxcap::ngspice::configure [makeDirectory build_$name]
        dict set ::memo $name [::asxcap::ngspice::run $jobs]
    }
    return [dict get $::memo $name]
}

proc product_job {name case ideal mode} {
    set case [dict merge $case [dict create ideal $ideal mode $mode]]
    return [dict create name $name deck [::asxcap::xtalk::case_deck $::context [line] $case] \
        spiceinit [dict get $::context spiceinit] expected [::asxcap::xtalk::expected $mode] \
        check [list ::asxcap::xtalk::check_settled $case $::vdd]]
}

# the second route's decks

# Two strips of series R with cg to ground and cm between them at every
# node, half a share at each end. With the substrate, each cg reaches ground
# through G parallel C of its ground branch, and the two substrate nodes are
# joined by the mutual branch.
proc ladder {case substrate} {
    set line [line]
    set piece [expr {[dict get $case length_um] * 1e-6 / $::segments}]
    set output [dict get $case arc output]
    foreach key {cg1 cg2 cm} {
        set $key [dict get $line capacitance $key]
    }
    set lines {}
    for {set node 0} {$node <= $::segments} {incr node} {
        set victim [expr {$node == 0 ? $output : $node == $::segments ? "vfar" : "v$node"}]
        set aggressor [expr {$node == 0 ? "aout" : $node == $::segments ? "afar" : "a$node"}]
        set share [expr {$node == 0 || $node == $::segments ? $piece / 2 : $piece}]
        if {$substrate} {
            foreach strip {v a} near [list $victim $aggressor] capacitance [list $cg1 $cg2] \
                    branch {ground1 ground2} {
                lappend lines [format "cox%s%d %s s%s%d %.8g" $strip $node $near $strip $node \
                    [expr {$capacitance * $share}]]
                lappend lines [format "rsi%s%d s%s%d 0 %.8g" $strip $node $strip $node \
                    [expr {1.0 / ([dict get $line fit $branch G_s_per_m] * $share)}]]
                lappend lines [format "csi%s%d s%s%d 0 %.8g" $strip $node $strip $node \
                    [expr {[dict get $line fit $branch C_f_per_m] * $share}]]
            }
            lappend lines [format "rsim%d sv%d sa%d %.8g" $node $node $node \
                [expr {1.0 / ([dict get $line fit mutual G_s_per_m] * $share)}]]
            lappend lines [format "csim%d sv%d sa%d %.8g" $node $node $node \
                [expr {[dict get $line fit mutual C_f_per_m] * $share}]]
        } else {
            lappend lines [format "cgv%d %s 0 %.8g" $node $victim [expr {$cg1 * $share}]]
            lappend lines [format "cga%d %s 0 %.8g" $node $aggressor [expr {$cg2 * $share}]]
        }
        lappend lines [format "cm%d %s %s %.8g" $node $victim $aggressor [expr {$cm * $share}]]
        if {$node < $::segments} {
            set next [expr {$node + 1}]
            set victim_next [expr {$next == $::segments ? "vfar" : "v$next"}]
            set aggressor_next [expr {$next == $::segments ? "afar" : "a$next"}]
            lappend lines [format "rv%d %s %s %.8g" $node $victim $victim_next \
                [expr {[dict get $line r1_ohm_per_m] * $piece}]]
            lappend lines [format "ra%d %s %s %.8g" $node $aggressor $aggressor_next \
                [expr {[dict get $line r2_ohm_per_m] * $piece}]]
        }
    }
    return [join $lines \n]
}

proc ramp {case} {
    ::asxcap::nldm::ramp_seconds $::context [dict get $case slew] [dict get $case edge]
}

# A run of the ladder deck. Kinds: low and high hold the victim's output and
# move the aggressor against it, quiet switches the victim alone, and with
# and against switch both, the aggressor starting at the given time. The
# deck is written for inv_2 with a rising input.
proc ladder_job {name case kind {substrate 0} {aggressor_start 0}} {
    if {[dict get $case cell] ne "sg13g2_inv_2" || [dict get $case edge] ne "rise"} {
        error "the ladder deck takes a rising input of sg13g2_inv_2"
    }
    set files [dict get $::context files]
    set vdd $::vdd
    set ramp [ramp $case]
    set start $::ladder_start
    set values [dict create models [dict get $files models] section [dict get $files section] \
        includes [::asxcap::kit::includes $::context [list [dict get $case cell] sg13g2_buf_8 sg13g2_inv_2]] \
        temp [dict get $::context temp] vdd $vdd \
        pin [dict get $case arc pin] connections "Y A vdd vss" cell [dict get $case cell] \
        output [dict get $case arc output] ladder [ladder $case $substrate] load [dict get $case load_f] \
        aggressor_load 10e-15 receiver_load 5e-15 step $::ladder_step vth [expr {$vdd / 2}] \
        edge rise out_edge fall victim_start $start victim_end [expr {$start + $ramp}]]

    # victim levels, aggressor edge and the glitch measurement
    set rail 0.0
    switch $kind {
        low {
            dict set values victim_from $vdd
            dict set values victim_to $vdd
            dict set values aggressor_from 0
            dict set values aggressor_to $vdd
            set aggressor_start $start
        }
        high {
            dict set values victim_from 0
            dict set values victim_to 0
            dict set values aggressor_from $vdd
            dict set values aggressor_to 0
            set aggressor_start $start
            set rail $vdd
        }
        quiet - with - against {
            dict set values victim_from 0
            dict set values victim_to $vdd
            dict set values aggressor_from [expr {$kind eq "with" ? $vdd : 0}]
            dict set values aggressor_to [expr {$kind eq "against" ? $vdd : 0}]
            if {$kind eq "quiet"} {
                set aggressor_start $start
            }
        }
        default {
            error "no ladder run '$kind'"
        }
    }
    set high [expr {$kind eq "high"}]
    dict set values glitch [expr {$kind in {low high}}]
    dict set values extreme [expr {$high ? "min" : "max"}]
    dict set values rest $rail
    dict set values away [expr {$high ? "fall" : "rise"}]
    dict set values back [expr {$high ? "rise" : "fall"}]
    dict set values aggressor_edge [expr {$high ? "fall" : "rise"}]
    dict set values aggressor_start [format %.6g $aggressor_start]
    dict set values aggressor_end [format %.6g [expr {$aggressor_start + $ramp}]]
    set capacitance [expr {[dict get $case length_um] * 1e-6 * ([dict get [line] capacitance cg1]
        + 2 * [dict get [line] capacitance cm]) + [dict get $case load_f]}]
    dict set values stop [format %.6g [expr {max($start, $aggressor_start) + $ramp + 1.5e-9 + 4e4 * $capacitance}]]
    set deck [::asxcap::deck::fill [::asxcap::read_file [file join $::top tests cases xtalk coupled_ladder.sp]] $values]
    set expected [expr {$kind in {low high} ? {settled peak width aggressor_delay} : {settled delay cross}}]
    return [dict create name $name deck $deck spiceinit [dict get $::context spiceinit] expected $expected \
        check [list ::settled_at $rail]]
}

proc settled_at {rail values} {
    if {abs([dict get $values settled] - $rail) > 0.02 * $::vdd} {
        error "the ladder's far end ends at [dict get $values settled] V, not settled at $rail V"
    }
}

# the first batch: the product's ideal-ground full run and both quiet runs,
# the ladder's glitch and quiet runs and the lumped substrate's quiet run
proc first {} {
    simulate first [list \
        [product_job product_full $::point 1 full] \
        [ladder_job ladder_low $::point low] \
        [ladder_job ladder_high $::point high] \
        [ladder_job ladder_quiet $::point quiet] \
        [product_job product_lossy $::substrate_point 0 quiet] \
        [product_job product_ideal $::substrate_point 1 quiet] \
        [ladder_job ladder_ideal $::substrate_point quiet] \
        [ladder_job ladder_lossy $::substrate_point quiet 1]]
}

# The ladder's aggressor edges at the product's helped and hurt offsets.
# Each is placed from the ladder's own quiet crossing and aggressor delay, so
# that the aggressor's far end crosses the threshold offset after the
# victim's quiet far end would.
proc offsets {} {
    set results [first]
    set cross [dict get $results ladder_quiet cross]
    set with [expr {$::ladder_start + $cross - [dict get $results ladder_high aggressor_delay]
        + [dict get $results product_full helped_offset]}]
    set against [expr {$::ladder_start + $cross - [dict get $results ladder_low aggressor_delay]
        + [dict get $results product_full hurt_offset]}]
    simulate offsets [list [ladder_job ladder_with $::point with 0 $with] \
        [ladder_job ladder_against $::point against 0 $against]]
}

proc figure {name quantity} {
    dict get [first] $name $quantity
}

proc report {label kind model route unit scale} {
    set result [compare $kind $model $route]
    puts [format "%s %.2f %s against the %s %.2f %s (bound %.2f %s)" $label [expr {$model * $scale}] $unit \
        [expr {$kind eq "substrate" ? "lumped substrate" : "ladder"}] [expr {$route * $scale}] $unit \
        [expr {[dict get $result bound] * $scale}] $unit]
    return [dict get $result pass]
}

# the comparison itself

test compare-peak-past {a peak 5.1% above or below the ladder's fails, and 4.9% passes} -body {
    list [passes peak 0.1051 0.1] [passes peak 0.0949 0.1] [passes peak 0.1049 0.1] [passes peak 0.0951 0.1]
} -result {0 0 1 1}

test compare-width-past {a width 5.1% off fails, and within 2 ps of a short width passes} -body {
    list [passes width 105.1e-12 100e-12] [passes width 104.9e-12 100e-12] \
        [passes width 21.9e-12 20e-12] [passes width 22.1e-12 20e-12]
} -result {0 1 1 0}

test compare-delay-past {a delay 5.1% off fails and 4.9% passes, in both directions} -body {
    list [passes delay 126.1e-12 120e-12] [passes delay 113.9e-12 120e-12] \
        [passes delay 125.9e-12 120e-12] [passes delay 114.1e-12 120e-12]
} -result {0 0 1 1}

test compare-edge-past {an aggressor delay 1.1% off fails and 0.9% passes} -body {
    list [passes edge 181.98e-12 180e-12] [passes edge 178.02e-12 180e-12] \
        [passes edge 181.62e-12 180e-12] [passes edge 178.38e-12 180e-12]
} -result {0 0 1 1}

test compare-delta-past {a delta 10.1% off fails, 9.9% passes, and 0.5 ps is the floor} -body {
    list [passes delta -11.01e-12 -10e-12] [passes delta -10.99e-12 -10e-12] \
        [passes delta 2.49e-12 2e-12] [passes delta 2.51e-12 2e-12]
} -result {0 1 1 0}

test compare-delta-sign {a delta of the other sign fails however small the error} -body {
    list [passes delta 0.1e-12 -0.1e-12] [passes delta -0.1e-12 0.1e-12] [passes delta 0.0 0.1e-12]
} -result {0 0 0}

test compare-substrate-past {a substrate delta 10.1% off fails, 9.9% passes, and its sign counts} -body {
    list [passes substrate -1.101e-12 -1e-12] [passes substrate -1.099e-12 -1e-12] \
        [passes substrate -0.899e-12 -1e-12] [passes substrate 1e-12 -1e-12]
} -result {0 1 0 0}

test compare-garbled {a garbled figure fails} -body {
    passes peak 0.1V 0.1
} -returnCodes error -result {peak: '0.1V' is not a number}

test compare-missing {a missing figure fails} -body {
    passes delta -10e-12 {}
} -returnCodes error -result {delta: '' is not a number}

test compare-unknown {a figure without a bound fails} -body {
    passes slew 1e-12 1e-12
} -returnCodes error -result {no bound for 'slew'}

test settled-past {a ladder far end 2.1% of the supply off its rail fails, and 1.9% passes} -body {
    list [catch {settled_at 0.0 {settled 0.0252}}] [catch {settled_at 1.2 {settled 1.1772}}]
} -result {1 0}

test settled-missing {a ladder run without its final far-end value fails} -body {
    settled_at 0.0 {peak 0.3}
} -returnCodes error -match glob -result {*settled*}

test ladder-unknown-run {a ladder run of no known kind fails} -body {
    ladder_job sideways $point sideways
} -returnCodes error -result {no ladder run 'sideways'}

test ladder-run-fails {a ladder run whose peak cannot be measured fails and caches nothing} -body {
    set build [makeDirectory build_broken]
    ::asxcap::ngspice::configure $build
    set job [ladder_job broken $point low]
    dict set job deck [string map {"max v(vfar)" "max v(nowhere)"} [dict get $job deck]]
    set code [catch {::asxcap::ngspice::run [list $job]} message]
    list $code [string match "*broken.sp failed*" $message] \
        [llength [glob -nocomplain -directory [file join $build cache] *]]
} -result {1 1 0}

# glitches against the coupled ladder

test glitch-low-peak {the held-low glitch peak matches the ladder within 5%} -body {
    report "glitch low peak" peak [figure product_full glitch_low_peak] [figure ladder_low peak] mV 1e3
} -result 1

test glitch-high-peak {the held-high glitch peak matches the ladder within 5%} -body {
    report "glitch high peak" peak [figure product_full glitch_high_peak] [figure ladder_high peak] mV 1e3
} -result 1

test glitch-swapped {each peak and width set against the other edge's ladder figure fails, in both orders} -body {
    list [passes peak [figure product_full glitch_low_peak] [figure ladder_high peak]] \
        [passes peak [figure product_full glitch_high_peak] [figure ladder_low peak]] \
        [passes width [figure product_full glitch_low_width] [figure ladder_high width]] \
        [passes width [figure product_full glitch_high_width] [figure ladder_low width]]
} -result {0 0 0 0}

test glitch-low-width {the held-low glitch width matches the ladder within 5% or 2 ps} -body {
    report "glitch low width" width [figure product_full glitch_low_width] [figure ladder_low width] ps 1e12
} -result 1

test glitch-high-width {the held-high glitch width matches the ladder within 5% or 2 ps} -body {
    report "glitch high width" width [figure product_full glitch_high_width] [figure ladder_high width] ps 1e12
} -result 1

test quiet-ideal {the ideal-ground quiet delay matches the ladder within 5% or 2 ps} -body {
    report "quiet delay" delay [figure product_full quiet_delay] [figure ladder_quiet delay] ps 1e12
} -result 1

test aggressor-delays {the aggressor's rise and fall delays to its far end match the ladder's within 1%} -body {
    list [report "aggressor rise delay" edge [figure product_full aggressor_rise_delay] \
            [figure ladder_low aggressor_delay] ps 1e12] \
        [report "aggressor fall delay" edge [figure product_full aggressor_fall_delay] \
            [figure ladder_high aggressor_delay] ps 1e12]
} -result {1 1}

test aggressor-swapped {each aggressor delay set against the ladder's other edge fails, in both orders} -body {
    list [passes edge [figure product_full aggressor_rise_delay] [figure ladder_high aggressor_delay]] \
        [passes edge [figure product_full aggressor_fall_delay] [figure ladder_low aggressor_delay]]
} -result {0 0}

# helped and hurt at the product's offsets

test helped-delta {the helped delta against quiet matches the ladder's at the helped offset, within 10% and of its sign} -body {
    set ladder [offsets]
    set model [expr {[figure product_full helped_delay] - [figure product_full quiet_delay]}]
    set route [expr {[dict get $ladder ladder_with delay] - [figure ladder_quiet delay]}]
    puts [format "helped offset %.2f ps" [expr {[figure product_full helped_offset] * 1e12}]]
    list [report "helped delta" delta $model $route ps 1e12] [expr {$route < 0}]
} -result {1 1}

test hurt-delta {the hurt delta against quiet matches the ladder's at the hurt offset, within 10% and of its sign} -body {
    set ladder [offsets]
    set model [expr {[figure product_full hurt_delay] - [figure product_full quiet_delay]}]
    set route [expr {[dict get $ladder ladder_against delay] - [figure ladder_quiet delay]}]
    puts [format "hurt offset %.2f ps" [expr {[figure product_full hurt_offset] * 1e12}]]
    list [report "hurt delta" delta $model $route ps 1e12] [expr {$route > 0}]
} -result {1 1}

test deltas-swapped {the helped delta set against the ladder's hurt delta fails, in both orders} -body {
    set ladder [offsets]
    set quiet [figure ladder_quiet delay]
    set helped [expr {[figure product_full helped_delay] - [figure product_full quiet_delay]}]
    set hurt [expr {[figure product_full hurt_delay] - [figure product_full quiet_delay]}]
    list [passes delta $helped [expr {[dict get $ladder ladder_against delay] - $quiet}]] \
        [passes delta $hurt [expr {[dict get $ladder ladder_with delay] - $quiet}]]
} -result {0 0}

# the substrate's own delta

test substrate-delta {the lossy less ideal quiet delay matches the lumped substrate's within 10% and of its sign} -body {
    set model [expr {[figure product_lossy quiet_delay] - [figure product_ideal quiet_delay]}]
    set route [expr {[figure ladder_lossy delay] - [figure ladder_ideal delay]}]
    puts [format "quiet delay at %s um, %s fF: lossy %.2f ps, ideal %.2f ps" [dict get $substrate_point length_um] \
        [expr {[dict get $substrate_point load_f] * 1e15}] [expr {[figure product_lossy quiet_delay] * 1e12}] \
        [expr {[figure product_ideal quiet_delay] * 1e12}]]
    report "substrate delta" substrate $model $route ps 1e12
} -result 1

# the substrate fit

# The fitted pi network as the shunt segment assembles it: each branch G + jwC,
# the mutual one between the substrate nodes, in series with the line's [C].
proc fitted {line frequency {g_scale 1.0} {c_scale 1.0}} {
    set omega [expr {2 * acos(-1) * $frequency}]
    foreach branch {ground1 ground2 mutual} {
        foreach key {G_s_per_m C_f_per_m} {
            set value [dict get $line fit $branch $key]
            if {![string is double -strict $value]} {
                error "fit: $branch $key '$value' is not a number"
            }
        }
        set y($branch) [::math::complexnumbers::complex [expr {$g_scale * [dict get $line fit $branch G_s_per_m]}] \
            [expr {$omega * $c_scale * [dict get $line fit $branch C_f_per_m]}]]
    }
    set zero [::math::complexnumbers::complex 0.0 0.0]
    set mutual [::math::complexnumbers::- $zero $y(mutual)]
    set ysi [list [::math::complexnumbers::+ $y(ground1) $y(mutual)] $mutual $mutual \
        [::math::complexnumbers::+ $y(ground2) $y(mutual)]]
    set jwC [lmap key {C11 C12 C12 C22} {
        ::math::complexnumbers::complex 0.0 [expr {$omega * [dict get $line capacitance $key]}]
    }]
    return [::asxcap::line::matrix::product [::asxcap::line::matrix::product $jwC \
        [::asxcap::line::matrix::inverse [::asxcap::line::matrix::add $jwC $ysi]]] $ysi]
}

# the closed form on the same [C]
proc closed {line frequency} {
    dict get [::asxcap::line::admittance [dict get $line geometry] $frequency [dict get $line capacitance]] Y
}

# the larger of two errors, kept apart so that the order can be tested
proc larger {first second} {
    expr {$second > $first ? $second : $first}
}

# The worst error of the fitted Y against the closed form over the entries
# and frequencies, each relative to the substrate's own part of the entry.
proc fit_error {line frequencies {g_scale 1.0} {c_scale 1.0}} {
    if {![llength $frequencies]} {
        error "fit: no frequencies"
    }
    set worst 0.0
    foreach frequency $frequencies {
        set omega [expr {2 * acos(-1) * $frequency}]
        foreach model [fitted $line $frequency $g_scale $c_scale] reference [closed $line $frequency] \
                key {C11 C12 C12 C22} {
            set oxide [::math::complexnumbers::complex 0.0 [expr {$omega * [dict get $line capacitance $key]}]]
            set own [::math::complexnumbers::mod [::math::complexnumbers::- $reference $oxide]]
            set miss [::math::complexnumbers::mod [::math::complexnumbers::- $model $reference]]
            set worst [larger $worst [expr {$miss / $own}]]
        }
    }
    return $worst
}

proc fit_passes {error} {
    if {![string is double -strict $error]} {
        error "fit: '$error' is not a number"
    }
    expr {$error <= $::fit_bound}
}

test fit-band {the three frequencies lie inside the passive band and the fit's own band} -body {
    set line [line]
    set band [::asxcap::line::band [dict get $line geometry] 20e9 200]
    lmap frequency $fit_frequencies {
        expr {$frequency < [dict get $band top] && $frequency < [dict get $line fit band_top_hz] && $frequency > 1e8}
    }
} -result {1 1 1}

test fit-admittance {the fitted network's Y meets the closed form within 15% of the substrate's part at 1, 2 and 4 GHz} -body {
    set line [line]
    set errors [lmap frequency $fit_frequencies {fit_error $line $frequency}]
    puts [format "substrate fit: worst error %s of the substrate's part at %s GHz" \
        [join [lmap error $errors {format %.1f%% [expr {100 * $error}]}] {, }] \
        [join [lmap frequency $fit_frequencies {format %.0f [expr {$frequency / 1e9}]}] {, }]]
    fit_passes [fit_error $line $fit_frequencies]
} -result 1

test fit-double-conductance {doubling every G of the fit fails the same comparison} -body {
    set error [fit_error [line] $fit_frequencies 2.0 1.0]
    puts [format "substrate fit with G doubled: worst error %.1f%%" [expr {100 * $error}]]
    fit_passes $error
} -result 0

test fit-double-capacitance {doubling every C of the fit fails the same comparison} -body {
    set error [fit_error [line] $fit_frequencies 1.0 2.0]
    puts [format "substrate fit with C doubled: worst error %.1f%%" [expr {100 * $error}]]
    fit_passes $error
} -result 0

test fit-past {an error of 15.1% fails and 14.9% passes} -body {
    list [fit_passes 0.151] [fit_passes 0.149]
} -result {0 1}

test fit-garbled-error {a garbled fit error fails, never passes} -body {
    fit_passes 0.1O
} -returnCodes error -result {fit: '0.1O' is not a number}

test fit-larger {the worst error is the larger one, in both orders} -body {
    list [larger 0.2 0.1] [larger 0.1 0.2]
} -result {0.2 0.2}

test fit-garbled {a fit with a garbled conductance fails} -body {
    set line [line]
    dict set line fit mutual G_s_per_m 3o4.9
    fit_error $line $fit_frequencies
} -returnCodes error -result {fit: mutual G_s_per_m '3o4.9' is not a number}

test fit-missing {a fit without its mutual branch fails} -body {
    set line [line]
    dict unset line fit mutual
    fit_error $line $fit_frequencies
} -returnCodes error -match glob -result {*mutual*}

test fit-no-frequencies {a comparison at no frequency fails, never passes} -body {
    fit_error [line] {}
} -returnCodes error -result {fit: no frequencies}

cleanupTests
