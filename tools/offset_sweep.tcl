#!/usr/bin/env tclsh
# A study of the crosstalk decks' offset search, outside CI: at 8 points of
# each arc of the step study, the coarse scan of decks/xtalk.sp is run at 61
# offsets (and one golden-section step), and every run's score is printed.
# The same points are run with the product's own search. For each point and
# direction it prints the victim delay at the best sampled offset and the
# search's delay, the share of the window past the best over which the score
# stays within 0.1 ps of its last value (the flat tail), and whether the score
# drops by more than 20 ps within one sample next to the best (a cliff). The
# curves go to build/offset_sweep.txt.
#   usage: tools/offset_sweep.tcl ?BUILD?
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top
set build [expr {[llength $argv] ? [lindex $argv 0] : [file join $top build]}]
set scan 61

namespace eval ::asxcap {
    ngspice::configure $::build
    set context [nldm::corner tt $::build]
    set victims [lmap victim [xtalk::victims $context $xtalk::victim_cells {}] {
        expr {[xtalk::victim_name $victim] in $xtalk::study ? $victim : [continue]}
    }]
    xtalk::measure_drivers $context [concat [lmap victim $victims {
        list [dict get $victim cell] [dict get $victim arc] [dict get $victim edge] [dict get $victim slew]
    }] [xtalk::fixed_drivers [dict get [lindex $victims 0] slew]]]
    set solver [file join $::top build solver]
    set segments [xtalk::segment_count $context Metal2 $solver [lindex $victims 0] 2000]
    set line [xtalk::build_line $context Metal2 $solver [dict get $segments segments]]

    # every run of a scan echoes its offset and score, numbered by direction
    set echo "let code = direction * 1000 + runs\necho \"asxmeas sweepoffset_\$&code \$&offset\"\
        \necho \"asxmeas sweepdelay_\$&code \$&m_delay\"\necho \"asxmeas sweepreceiver_\$&code \$&m_receiver\"\
        \nlet runs = runs + 1\n"
    set expected [xtalk::expected full]
    foreach direction {0 1} {
        for {set run 0} {$run < $::scan} {incr run} {
            foreach kind {offset delay receiver} {
                lappend expected sweep${kind}_[expr {$direction * 1000 + $run}]
            }
        }
    }
    set jobs {}
    set cases [dict create]
    foreach victim $victims {
        set name [xtalk::victim_name $victim]
        set top_load [expr {[dict get $victim max_load] * [dict get $context load_unit]}]
        foreach point [list {50 1e-15} {2000 1e-15} [list 50 $top_load] [list 2000 $top_load] \
                [list 316.2 [format %.4g [expr {sqrt(1e-15 * $top_load)}]]] {585 50e-15} {501.5 48.67e-15} \
                {1081 4.95e-15}] {
            lassign $point length load
            set case [dict merge $victim [dict create length_um $length load_f $load ideal 0 mode full \
                coarse $::scan golden 1]]
            # the whole scan, without its early end
            set text [string map [list "let runs = runs + 1\n" $echo "let runs = 0\n" "let runs = 0\nlet code = 0\n" \
                "let flat_tolerance = 0.1e-12\n" "let flat_tolerance = 0\n"] \
                [xtalk::case_deck $context $line $case]]
            set job_name sweep_${name}_${length}_[xtalk::load_key $load]
            dict set cases $job_name [list $name $length $load]
            lappend jobs [dict create name $job_name deck $text spiceinit [dict get $context spiceinit] \
                expected $expected check [list ::asxcap::xtalk::check_settled $victim [dict get $context vdd]]]
            lappend jobs [dict create name search_${name}_${length}_[xtalk::load_key $load] \
                deck [xtalk::case_deck $context $line [dict merge $victim [dict create length_um $length \
                load_f $load ideal 0 mode full]]] spiceinit [dict get $context spiceinit] \
                expected [xtalk::expected full] check [list ::asxcap::xtalk::check_settled $victim [dict get $context vdd]]]
        }
    }
    set results [ngspice::run $jobs]

    set curves {}
    puts "| arc | length (um) | load (fF) | delay | at the best of 61 offsets (ps) | the search's (ps) | flat tail, share of window | cliff beside the best |"
    puts "|---|---:|---:|---|---:|---:|---:|---|"
    dict for {job_name cell} $cases {
        lassign $cell name length load
        set values [dict get $results $job_name]
        set searched [dict get $results search_${name}_${length}_[xtalk::load_key $load]]
        foreach direction {0 1} label {helped hurt} {
            set scores {}
            set delays {}
            for {set run 0} {$run < $::scan} {incr run} {
                set code [expr {$direction * 1000 + $run}]
                set score [expr {$direction ? [dict get $values sweepreceiver_$code] : -[dict get $values sweepdelay_$code]}]
                lappend scores $score
                lappend delays [dict get $values sweepdelay_$code]
                lappend curves "$name $length $load $label [dict get $values sweepoffset_$code] [dict get $values sweepdelay_$code] $score"
            }
            set best [lsearch -exact -real $scores [tcl::mathfunc::max {*}$scores]]
            set flat 0
            for {set run [expr {$::scan - 1}]} {$run > $best} {incr run -1} {
                if {abs([lindex $scores $run] - [lindex $scores $run-1]) >= 0.1e-12} {
                    break
                }
                incr flat
            }
            set cliff no
            foreach side {-1 1} {
                set next [expr {$best + $side}]
                if {$next >= 0 && $next < $::scan && [lindex $scores $best] - [lindex $scores $next] > 20e-12} {
                    set cliff yes
                }
            }
            puts [format "| %s | %s | %.4g | %s | %.2f | %.2f | %.2f | %s |" $name $length [expr {$load * 1e15}] $label \
                [expr {[lindex $delays $best] * 1e12}] [expr {[dict get $searched ${label}_delay] * 1e12}] \
                [expr {double($flat) / ($::scan - 1)}] $cliff]
        }
    }
    write_file [file join $::build offset_sweep.txt] "# arc length_um load_f direction offset_s delay_s score_s\n[join $curves \n]\n"
}
