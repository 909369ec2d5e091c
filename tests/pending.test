package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap

proc rows {text} {
    return [::asxcap::pending::parse [makeFile $text pending[clock microseconds]]]
}

test pending-parse {rows with keys and reasons are read, comments skipped} -body {
    rows "# unmet\nasxcap:liberty:ss/present  not built yet: corner ss\nline:model  not built yet\n"
} -result {{asxcap:liberty:ss/present {not built yet: corner ss}} {line:model {not built yet}}}

test pending-no-reason {a row without a reason fails} -body {
    rows "line:model\n"
} -returnCodes error -match glob -result {*:1: a row needs a key and a reason*}

test pending-bad-key {a key without a check fails} -body {
    rows "linemodel  not built yet\n"
} -returnCodes error -match glob -result {*not a key of the form*}

test pending-duplicate {a key that stands twice fails, naming both lines} -body {
    rows "xtalk:ss  not built yet: tables at ss\nxtalk:ff  not built yet: tables at ff\nxtalk:ss  not built yet: again\n"
} -returnCodes error -match glob -result {*:3: 'xtalk:ss' stands already on line 1}

test pending-unknown-prefix {a key whose first field the list does not know fails} -body {
    rows "xtalk:ss  not built yet: tables at ss\nbogus:thing  not built yet\n"
} -returnCodes error -match glob -result {*:2: 'bogus:thing' begins with 'bogus', which is none of the list's names: *}

test pending-known-prefixes {every name the list knows is taken, signoff's two configurations among them} -body {
    llength [rows [join [lmap prefix $::asxcap::pending::prefixes {string cat $prefix ":part  not built yet"}] \n]]
} -result [llength $::asxcap::pending::prefixes]

test pending-missing {a missing list fails} -body {
    ::asxcap::pending::parse /nonexistent/pending
} -returnCodes error -match glob -result {*no such file*}

proc faulty {rows} {
    lmap row [::asxcap::pending::faulty_rows $rows] {lindex $row 1}
}

test gate-reference {the kit median check can never stand on the list, whatever its reason} -body {
    faulty {{asxcap:reference:tt {not built yet}} {asxcap:liberty:ss/present {not built yet}}}
} -result {{names an accuracy gate, which never stands on the list}}

test gate-playback-whole {playback as a whole and timed paths never stand, in either form} -body {
    faulty {{xtalk:playback {left out: every arc misses by 7%}} {sta:paths {not built yet: paths miss by 30%}}
        {sta:timed_paths {not built yet}} {xtalk:unseen {tool: cannot run}}}
} -result [lrepeat 4 {names an accuracy gate, which never stands on the list}]

test gate-worded {a built part stating a playback figure outside the two forms is a gate} -body {
    faulty {{xtalk:inverter {inv_2 A misses by 7% at unseen points}}}
} -result {{states an accuracy gate's figure}}

test unbuilt-part {a part not built yet may stand when it carries no figure} -body {
    faulty {{sta:opensta {not built yet: OpenSTA timed on the test design}}
        {asxcap:liberty:ss/present {not built yet: corner ss (1.08 V, 125 C) has no Liberty}}}
} -result {}

test unbuilt-with-figure {a row not built yet that quotes a measured figure fails} -body {
    faulty {{xtalk:ci_budget {not built yet: the sample took 263 s}} {xtalk:refinement {not built yet: misses by 4.2%}}
        {xtalk:glitch {not built yet: 12 mV off}}}
} -result [lrepeat 3 {is not built yet but carries a measured figure}]

test left-out {an arc left out with its measured error may stand} -body {
    faulty {{xtalk:sg13g2_inv_2_A_rise {left out: playback misses at 3 of 234 values; worst 5.1 ps}}
        {cells:ss/sg13g2_buf_8 {left out: kit median 31.0%}}}
} -result {}

test left-out-corner {a corner left out with its measured error may stand} -body {
    faulty {{asxcap:liberty:ss/present {left out: delays off by 12.5% at ss}}}
} -result {}

test left-out-unnamed {a left-out row must name a cell, arc or corner} -body {
    faulty {{xtalk:tables {left out: misses by 7.0 ps}}}
} -result {{is left out but names no cell, arc or corner}}

test left-out-no-figure {a left-out row must carry its measured error} -body {
    faulty {{xtalk:sg13g2_inv_2_A_rise {left out: playback misses}}}
} -result {{is left out without its measured error}}

# completeness

set configuration [makeFile {include = "signoff/asxcap.limits.toml"
[[corner]]
name = "tt"
[library]
cells = ["sg13g2_inv_2", "sg13g2_nand2_2"]
[[fault]]
name = "r1_r2_exchanged"
} asxcap[clock microseconds].toml]

proc state {{sample {sg13g2_inv_2_A_rise sg13g2_inv_2_A_fall}}} {
    set victims [dict create]
    foreach cell $::asxcap::pending::cells {
        dict set victims $cell [list ${cell}_A_rise ${cell}_A_fall]
    }
    return [::asxcap::pending::state $::configuration $victims $sample]
}

proc complete_rows {} {
    lmap {key description} [::asxcap::pending::required [state]] {list $key "not built yet: $description"}
}

test complete {a list that holds every unbuilt part lacks nothing} -body {
    ::asxcap::pending::missing [complete_rows] [state]
} -result {}

test missing-row {a list without one unbuilt cell's crosstalk row fails} -body {
    set rows [lmap row [complete_rows] {expr {[lindex $row 0] eq "xtalk:sg13g2_buf_8" ? [continue] : $row}}]
    ::asxcap::pending::missing $rows [state]
} -result {{xtalk:sg13g2_buf_8 is missing from signoff/pending (not built: the crosstalk tables and playback of sg13g2_buf_8)}}

test required-parts {the list needs the unbuilt corners, cells, faults and views, and not the built ones} -body {
    # a part is unbuilt while its command is missing, here the charlib command
    set unbuilt [state]
    dict set unbuilt commands [lsearch -all -inline -not -exact [dict get $unbuilt commands] charlib]
    set keys [dict keys [::asxcap::pending::required $unbuilt]]
    list [expr {"asxcap:liberty:ss/present" in $keys}] [expr {"xtalk:ff" in $keys}] \
        [expr {"cells:sg13g2_buf_8" in $keys}] [expr {"cells:sg13g2_inv_2" in $keys}] \
        [expr {"xtalk:sg13g2_inv_2" in $keys}] [expr {"xtalk:sg13g2_xor2_1" in $keys}] \
        [expr {"fault:r1_r2_exchanged" in $keys}] [expr {"fault:sdf_max_equals_typ" in $keys}] \
        [expr {"charlib:peer" in $keys}] [expr {"sdf:writer" in $keys}] [expr {"asxcap:liberty:tt/present" in $keys}]
} -result {1 1 1 0 0 1 0 1 1 0 0}

test required-parts-built {with every command present no part is required} -body {
    set keys [dict keys [::asxcap::pending::required [state]]]
    lmap key {verilog:specify spef:writer sdf:writer sdf:ordering sta:opensta yosys:mapping charlib:peer} {
        expr {$key in $keys}
    }
} -result {0 0 0 0 0 0 0}

test corner-without-tables {a corner with its Liberty but no crosstalk tables still needs its crosstalk row} -body {
    set three [makeFile {include = "signoff/asxcap.limits.toml"
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "ff"
[library]
cells = ["sg13g2_inv_2"]
} three[clock microseconds].toml]
    set keys [dict keys [::asxcap::pending::required [::asxcap::pending::state $three \
        [dict get [state] victims] {}]]]
    lmap key {asxcap:liberty:ss/present asxcap:liberty:ff/present xtalk:tt xtalk:ss xtalk:ff} {
        expr {$key in $keys}
    }
} -result {0 0 0 1 1}

# the playback table of a full crosstalk report, two of buf_8's victims in it
proc full_report {rows} {
    set text "# Crosstalk at tt\n\n## Playback\n\n| arc | points in the ok domain | points outside | misses | worst error / bound | worst quantity | worst point | verdict |\n|---|---:|---:|---:|---:|---|---|---|\n"
    foreach row $rows {
        append text "$row\n"
    }
    return [makeFile "$text\n## Next\n\n| sg13g2_x | 1 |\n" full[clock microseconds].md]
}

test full-outcomes {the verdicts of the full report's playback table are read} -body {
    ::asxcap::pending::full_outcomes [full_report {
        {| sg13g2_buf_8_A_rise | 40 | 10 | 0 | 0.80 | helped_delay | 50 um, 1 fF | passes |}
        {| sg13g2_buf_8_A_fall | 40 | 10 | 2 | 1.30 | hurt_delay | 50 um, 1 fF | fails |}}]
} -result {sg13g2_buf_8_A_rise 1 sg13g2_buf_8_A_fall 0}

test full-outcomes-garbled {a playback row without its verdict fails} -body {
    ::asxcap::pending::full_outcomes [full_report {{| sg13g2_buf_8_A_rise | 40 | 10 | 0 | 0.80 | helped_delay | 50 um, 1 fF | |}}]
} -returnCodes error -match glob -result {*a playback row needs 8 fields ending in passes or fails*}

test full-outcomes-empty {a report with no playback row fails} -body {
    ::asxcap::pending::full_outcomes [full_report {}]
} -returnCodes error -match glob -result {*no playback rows}

test full-outcomes-absent {with no full report every verdict is unknown} -body {
    ::asxcap::pending::full_outcomes [file join [temporaryDirectory] absent.md]
} -result {}

proc full_state {full} {
    set victims [dict create]
    foreach cell $::asxcap::pending::cells {
        dict set victims $cell [list ${cell}_A_rise ${cell}_A_fall]
    }
    return [::asxcap::pending::state $::configuration $victims {sg13g2_inv_2_A_rise sg13g2_inv_2_A_fall} $full]
}

test full-passes {a cell whose victims all pass in the full set needs no row, in either order} -body {
    list [dict exists [::asxcap::pending::required [full_state {sg13g2_buf_8_A_rise 1 sg13g2_buf_8_A_fall 1}]] xtalk:sg13g2_buf_8] \
        [dict exists [::asxcap::pending::required [full_state {sg13g2_buf_8_A_fall 1 sg13g2_buf_8_A_rise 1}]] xtalk:sg13g2_buf_8]
} -result {0 0}

test full-one-fails {a victim that fails in the full set needs its own row, in either order} -body {
    lmap full {{sg13g2_buf_8_A_rise 1 sg13g2_buf_8_A_fall 0} {sg13g2_buf_8_A_rise 0 sg13g2_buf_8_A_fall 1}} {
        set keys [dict keys [::asxcap::pending::required [full_state $full]]]
        list [expr {"xtalk:sg13g2_buf_8" in $keys}] [expr {"xtalk:sg13g2_buf_8_A_fall" in $keys}] \
            [expr {"xtalk:sg13g2_buf_8_A_rise" in $keys}]
    }
} -result {{0 1 0} {0 0 1}}

test full-one-absent {a victim missing from the full set keeps the cell's row} -body {
    dict exists [::asxcap::pending::required [full_state {sg13g2_buf_8_A_rise 1}]] xtalk:sg13g2_buf_8
} -result 1

test partial-sample {a cell with one victim outside the sample still needs its row} -body {
    expr {"xtalk:sg13g2_inv_2" in [dict keys [::asxcap::pending::required [state sg13g2_inv_2_A_rise]]]}
} -result 1

test state-garbled {a configuration without a cells list fails} -body {
    ::asxcap::pending::state [makeFile "name = x\n" garbled[clock microseconds].toml] {} {}
} -returnCodes error -match glob -result {*no cells list}

test state-no-victims {a cell without crosstalk victims fails} -body {
    ::asxcap::pending::required [::asxcap::pending::state $configuration {} {}]
} -returnCodes error -match glob -result {*has no crosstalk victims}

test project-list {the project's own list is complete and holds no row that may not stand} -body {
    set ::asxcap::top $top
    set context [::asxcap::nldm::corner tt]
    set victims [dict create]
    foreach victim [::asxcap::xtalk::victims $context $::asxcap::pending::cells {}] {
        dict lappend victims [dict get $victim cell] [::asxcap::xtalk::victim_name $victim]
    }
    set rows [::asxcap::pending::parse [file join $top signoff pending]]
    set full [::asxcap::pending::full_outcomes [file join $top reports xtalk_tt_full.md]]
    list [::asxcap::pending::missing $rows [::asxcap::pending::state [file join $top signoff asxcap.toml] \
        $victims $::asxcap::xtalk::sample $full]] [::asxcap::pending::faulty_rows $rows]
} -result {{} {}}

cleanupTests
