package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
# the project's build folder, relative to the root unless ASXCAP_BUILD is absolute
set project_build [file join $top [expr {[info exists ::env(ASXCAP_BUILD)] ? $::env(ASXCAP_BUILD) : "build"}]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

set bin [file join $top bin asxcap]
set scratch [makeDirectory cli[pid]]
set runs 0

# exit status, standard output and standard error of one bin/asxcap run
proc run {args} {
    set out [file join $::scratch out[incr ::runs].txt]
    set err [file join $::scratch err$::runs.txt]
    set status 0
    if {[catch {exec tclsh $::bin {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [::asxcap::read_file $out] [::asxcap::read_file $err]]
}

# exit status, line count and first line of the standard error
proc failure {args} {
    lassign [run {*}$args] status out err
    set lines [split [string trimright $err \n] \n]
    return [list $status [llength $lines] [lindex $lines 0]]
}

# numbers given to fail in tcl/asxcap, each with how often it is used
proc source_numbers {} {
    set counts [dict create]
    foreach path [concat [glob -directory [file join $::top tcl asxcap] *.tcl] \
            [glob -directory [file join $::top tcl asxcap cmd] *.tcl]] {
        foreach {whole number} [regexp -all -inline {(?:^|[\s\[\{;])(?:::asxcap::)?fail (\d+) } \
                [::asxcap::read_file $path]] {
            dict incr counts $number
        }
    }
    return $counts
}

proc document_numbers {text} {
    set counts [dict create]
    foreach {whole number} [regexp -all -line -inline {^\s*\* - (\d{3,4})\s*$} $text] {
        dict incr counts $number
    }
    return $counts
}

# numbers that stand more than once, and those only on one side
proc number_problems {used listed} {
    set found {}
    dict for {number count} $used {
        if {$count > 1} {
            lappend found "$number is used $count times"
        }
        if {![dict exists $listed $number]} {
            lappend found "$number is not in doc/messages.rst"
        }
    }
    dict for {number count} $listed {
        if {$count > 1} {
            lappend found "$number is listed $count times"
        }
        if {![dict exists $used $number] && $number != 199} {
            lappend found "$number is listed but not used"
        }
    }
    return $found
}

# help

test help-stdout {asxcap help prints every command on stdout and exits 0} -body {
    lassign [run help] status out err
    set missing [lmap name [dict keys $::asxcap::commands] {
        expr {[regexp -line "^  [string map {- \\-} $name] " $out] ? [continue] : $name}
    }]
    list $status $missing $err
} -result {0 {} {}}

test help-long-option {asxcap --help prints the same usage} -body {
    lassign [run help] status usage
    lassign [run --help] status out err
    list $status [expr {$out eq $usage}] $err
} -result {0 1 {}}

test help-short-option {asxcap -h prints the same usage} -body {
    lassign [run help] status usage
    lassign [run -h] status out err
    list $status [expr {$out eq $usage}] $err
} -result {0 1 {}}

test help-command {asxcap help xtalk prints its usage with every option} -body {
    lassign [run help xtalk] status out err
    list $status [string match "usage: asxcap xtalk ?--corner tt? *" $out] \
        [lmap {option default help} [dict get $::asxcap::commands xtalk options] {
            expr {[string first "  --$option " $out] >= 0 ? [continue] : $option}
        }] $err
} -result {0 1 {} {}}

test help-after-command {asxcap xtalk --help prints the command's usage} -body {
    lassign [run help xtalk] status usage
    lassign [run xtalk --help] status out err
    list $status [expr {$out eq $usage}] $err
} -result {0 1 {}}

test no-arguments {asxcap alone prints its usage on stderr and exits 2} -body {
    lassign [run] status out err
    list $status $out [string match "usage: asxcap COMMAND *" $err]
} -result {2 {} 1}

# command line errors

test unknown-command {a wrong command is named in one line with Error 101, exit 2} -body {
    failure frob
} -result {2 1 {asxcap: Error 101: unknown command 'frob'; asxcap help lists the commands}}

test help-unknown-command {help on a wrong command is Error 101, exit 2} -body {
    failure help frob
} -result {2 1 {asxcap: Error 101: unknown command 'frob'; asxcap help lists the commands}}

test unknown-option {a wrong option is named in one line with Error 102, exit 2} -body {
    failure line --bogus 1
} -result {2 1 {asxcap: Error 102: unknown option '--bogus' of asxcap line; asxcap help line lists its options}}

test bare-word {a word that is not an option is Error 102, exit 2} -body {
    failure nldm tt
} -result {2 1 {asxcap: Error 102: unknown option 'tt' of asxcap nldm; asxcap help nldm lists its options}}

test missing-value {an option without a value is named with Error 103, exit 2} -body {
    failure line --out build/line --geometry
} -result {2 1 {asxcap: Error 103: option --geometry of asxcap line needs a value}}

test arguments-too-few {pending without its list is Error 104, exit 2} -body {
    failure pending
} -result {2 1 {asxcap: Error 104: asxcap pending takes 1 or 2 arguments, not 0: asxcap pending PENDING ?CONFIGURATION?}}

test arguments-too-many {pending with three arguments is Error 104, exit 2} -body {
    failure pending a b c
} -result {2 1 {asxcap: Error 104: asxcap pending takes 1 or 2 arguments, not 3: asxcap pending PENDING ?CONFIGURATION?}}

test arguments-counts {one and two arguments of pending pass, none and three fail} -body {
    lmap arguments {{} a {a b} {a b c}} {
        catch {::asxcap::positional pending $arguments}
    }
} -result {1 0 0 1}

test option-not-number {a numeric option of line that is not a number is Error 110, exit 2} -body {
    failure line --out $scratch --f-max-ghz twenty
} -result {2 1 {asxcap: Error 110: line: --f-max-ghz 'twenty' is not a number}}

test accheck-not-number {accheck's top frequency that is not a number is Error 111, exit 2} -body {
    failure accheck --f-max-ghz high
} -result {2 1 {asxcap: Error 111: accheck: --f-max-ghz 'high' is not a number}}

test xtalk-set {a victim set other than sample or full is Error 112, exit 2} -body {
    failure xtalk --set some
} -result {2 1 {asxcap: Error 112: xtalk: --set is sample or full, not 'some'}}

test stack-run {a stack report without --run is Error 113, exit 2} -body {
    failure stack --report [file join $scratch stack.md]
} -result {2 1 {asxcap: Error 113: stack: a report needs --run naming the run that makes it}}

test line-value {a line source other than tables or built is Error 1033 on spef, sdf and sta, exit 1} -body {
    lmap {command value} {spef cut sdf Built sta {}} {
        failure $command --line $value --build [file join $scratch build]
    }
} -result {{1 1 {asxcap: Error 1033: spef: --line is tables or built, not 'cut'}} {1 1 {asxcap: Error 1033: sdf: --line is tables or built, not 'Built'}} {1 1 {asxcap: Error 1033: sta: --line is tables or built, not ''}}}

test sdf-line-source {sdf with --source tables and --line built is Error 1070, exit 1} -body {
    failure sdf --line built --build [file join $scratch build]
} -result {1 1 {asxcap: Error 1070: sdf: --source tables reads the triples from the tables, so it cannot take --line built}}

test exit-status-limits {101 and 149 exit 2, and 100, 150 and 199 exit 1} -body {
    lmap number {100 101 149 150 199} {::asxcap::exit_status $number}
} -result {1 2 2 1 1}

# failed runs

test failed-run-missing-file {a missing input fails the run with its number, exit 1} -body {
    failure geometries --specs [file join $scratch nofile.txt]
} -result [list 1 1 "asxcap: Error 500: [file join $scratch nofile.txt]: no such file"]

test failed-run-geometry {an unknown geometry fails the run with Error 400, exit 1} -body {
    lassign [run line --out $scratch --geometry nokit] status out err
    list $status [string match "asxcap: Error 400: no example geometry 'nokit', expected one of: *" $err]
} -result {1 1}

test failed-run-garbled {a tables file without the corner fails the datasheet with Error 1051, exit 1} -body {
    set tables [makeFile {set other(tt) {}} tables_other.tcl $scratch]
    failure datasheet --tables $tables --out $scratch
} -result [list 1 1 "asxcap: Error 1051: tables: [file join $scratch tables_other.tcl] holds no crosstalk tables for tt"]

test failed-run-unnumbered {an error without a number is printed as Error 199, exit 1} -body {
    set solver [file join $scratch solver_odd]
    file mkdir $solver
    ::asxcap::write_file [file join $solver paper_lossy.json] {{"name": "paper", "points": [{"frequency_hz": 0.0}]}}
    lassign [failure lossy --geometries [file join $top tests cases geometries.txt] --solver $solver \
        --out [file join $scratch lossy_odd]] status count line
    list $status [string match "asxcap: Error 199: *" $line]
} -result {1 1}

test fail-code {fail keeps the message and puts the number in the error code} -body {
    catch {::asxcap::fail 404 "line geometry x: unknown key y"} message options
    list $message [dict get $options -errorcode]
} -result {{line geometry x: unknown key y} {ASXCAP 404}}

# the table

test usage-lists-options {every option in the table appears in its command's usage} -body {
    set missing {}
    dict for {name entry} $::asxcap::commands {
        set synopsis [::asxcap::synopsis $name]
        set usage [::asxcap::command_usage $name]
        foreach {option default help} [dict get $entry options] {
            if {[string first "?--$option " $synopsis] < 0 || [string first "  --$option " $usage] < 0} {
                lappend missing $name/$option
            }
        }
        foreach {argument help} [dict get $entry arguments] {
            if {[string first " $argument" $synopsis] < 0} {
                lappend missing $name/$argument
            }
        }
    }
    set missing
} -result {}

test table-commands-procs {every command in the table has a proc, and every command proc an entry} -body {
    set found {}
    dict for {name entry} $::asxcap::commands {
        if {[info commands [::asxcap::command_proc $name]] eq ""} {
            lappend found "$name has no proc"
        }
    }
    foreach command [info commands ::asxcap::*_command] {
        set name [string map {_ -} [string range [namespace tail $command] 0 end-8]]
        if {![dict exists $::asxcap::commands $name]} {
            lappend found "$command has no entry"
        }
    }
    set found
} -result {}

test table-files {each command's proc is in tcl/asxcap/cmd under the command's name} -body {
    lmap name [dict keys $::asxcap::commands] {
        set path [file join $top tcl asxcap cmd $name.tcl]
        expr {[file isfile $path] && [string first "proc [::asxcap::command_proc $name] " \
            [::asxcap::read_file $path]] >= 0 ? [continue] : $name}
    }
} -result {}

test options-defaults {options take their defaults from the table, and a given value wins} -body {
    set options [::asxcap::options xtalk {--passes 1}]
    list [dict get $options passes] [dict get $options deck-limit] [dict get $options set]
} -result [list 1 $::asxcap::xtalk::deck_limit sample]

# numbered errors

test messages-listed {every number used in tcl/asxcap stands once there and once in doc/messages.rst} -body {
    number_problems [source_numbers] [document_numbers [::asxcap::read_file [file join $top doc messages.rst]]]
} -result {}

test messages-check-catches {a number used twice, listed twice, unlisted or unused is reported} -body {
    number_problems {101 2 102 1 103 1} [document_numbers "   * - 101\n   * - 102\n   * - 102\n   * - 199\n   * - 104\n"]
} -result {{101 is used 2 times} {103 is not in doc/messages.rst} {102 is listed 2 times} {104 is listed but not used}}

test messages-four-digits {numbers from 1000 on are read from doc/messages.rst as well} -body {
    number_problems {1063 1} [document_numbers "   * - 1063\n   * - 1064\n"]
} -result {{1064 is listed but not used}}

# generated files

test written-by {the command is quoted as typed, less its --run, and the run follows} -body {
    list [::asxcap::written_by line {--geometry paper --note {a b's} --run {make plots on abc}} {make plots on abc}] \
        [::asxcap::written_by lossy {--geometry paper} {}] [::asxcap::written_by line {--note {}} {}]
} -result {{written by asxcap line --geometry paper --note 'a b'\''s' in make plots on abc} {written by asxcap lossy --geometry paper} {written by asxcap line --note ''}}

test written-by-staging {a path into build/staging is left out of the command, relative or absolute, and other paths stay} -body {
    list [::asxcap::written_by line {--geometry paper --out build/staging/plots.a1/line --report /w/build/staging/plots.a1/reports/x.txt} {make plots on abc}] \
        [::asxcap::written_by line {--out build/line --report build/stagingx/x.txt} {}]
} -result {{written by asxcap line --geometry paper in make plots on abc} {written by asxcap line --out build/line --report build/stagingx/x.txt}}

test report-run-accheck {asxcap accheck --run names the command and the run on the report's first line} -body {
    set report [file join $::scratch accheck_run.txt]
    lassign [run accheck --geometries paper --f-max-ghz 1 --build [file join $::scratch accheck_build] \
        --report $report --run "test run"] status
    list $status [lindex [split [::asxcap::read_file $report] \n] 0]
} -match glob -result {0 {# written by asxcap accheck --geometries paper --f-max-ghz 1 --build * --report * in test run}}

test report-run-capacitance {asxcap capacitance --run names the command and the run on the report's first line} -body {
    set report [file join $::scratch capacitance_run.md]
    lassign [run capacitance --geometries [file join $::top tests cases geometries.txt] \
        --pending [file join $::top signoff pending] --solver [file join $::project_build solver] \
        --report $report --run "test run"] status
    lrange [split [::asxcap::read_file $report] \n] 0 2
} -match glob -result {{Written by asxcap capacitance --geometries * --pending * --solver * --report * in test run.} {} {| geometry | entry |*}}

test svg-comment-hyphens {an svg comment holds no two hyphens together and does not end in one} -body {
    list [::asxcap::svg::comment_text "a --b ---c d-"] [::asxcap::svg::comment_text "plain"]
} -result {{a - -b - - -c d- } plain}

test line-provenance {asxcap line prints its command and run first and writes them into both plots} -body {
    set out [file join $scratch line]
    lassign [run line --out $out --points 10 --run "test run"] status text err
    set comments [lmap name {paper_conductance paper_capacitance} {
        set svg [::asxcap::read_file [file join $out $name.svg]]
        regexp -line {^<!-- (.*) -->$} [lindex [split $svg \n] 1] -> comment
        set comment
    }]
    list $status [lindex [split $text \n] 0] {*}$comments
} -result [list 0 "written by asxcap line --out $scratch/line --points 10 in test run" \
    "written by asxcap line - -out $scratch/line - -points 10 in test run" \
    "written by asxcap line - -out $scratch/line - -points 10 in test run"]

test lossy-provenance {asxcap lossy prints its command and run first and writes them into both plots} -body {
    set solver [file join $scratch solver]
    file mkdir $solver
    ::asxcap::write_file [file join $solver paper_lossy.json] {{"name": "paper", "silicon_um": 300,
        "points": [{"frequency_hz": 0.0, "G11": 0.0, "C11": 1.9e-10, "C12": -4e-12},
                   {"frequency_hz": 1e9, "G11": 0.03, "C11": 1.9e-10, "C12": -4e-12}]}}
    set out [file join $scratch lossy]
    lassign [run lossy --geometries [file join $top tests cases geometries.txt] --solver $solver \
        --out $out --run "test run"] status text err
    set comments [lmap name {paper_lossy_conductance paper_lossy_capacitance} {
        set svg [::asxcap::read_file [file join $out $name.svg]]
        regexp -line {^<!-- (.*) -->$} [lindex [split $svg \n] 1] -> comment
        set comment
    }]
    list $status [lindex [split $text \n] 0] [lindex [split $text \n] 1] {*}$comments
} -result [list 0 "written by asxcap lossy --geometries $top/tests/cases/geometries.txt --solver $scratch/solver --out $scratch/lossy in test run" \
    "closed form / solver" \
    "written by asxcap lossy - -geometries $top/tests/cases/geometries.txt - -solver $scratch/solver - -out $scratch/lossy in test run" \
    "written by asxcap lossy - -geometries $top/tests/cases/geometries.txt - -solver $scratch/solver - -out $scratch/lossy in test run"]

test lossy-garbled {a lossy result without points fails with Error 154, exit 1} -body {
    set solver [file join $scratch solver_garbled]
    file mkdir $solver
    ::asxcap::write_file [file join $solver paper_lossy.json] {{"name": "paper"}}
    failure lossy --geometries [file join $top tests cases geometries.txt] --solver $solver --out $scratch
} -result [list 1 1 "asxcap: Error 154: [file join $scratch solver_garbled paper_lossy.json]: not a lossy solver result"]

# crosstalk report

proc report_point {status quiet helped hurt ideal} {
    return [dict create status $status quiet_delay $quiet helped_delay $helped hurt_delay $hurt \
        ideal_quiet_delay $ideal]
}

set report_line [dict create name metal2_pair capacitance {source solver reason {closed form misses the solver by cm -47.1%}} \
    fit [dict create band_top_hz 12.78e9 \
        ground1 {G_s_per_m 0.6247 worst_G_s_per_m 0.606 C_f_per_m 5.151e-11 worst_C_f_per_m 7.29e-11} \
        ground2 {G_s_per_m 0.6247 worst_G_s_per_m 0.606 C_f_per_m 5.151e-11 worst_C_f_per_m 7.29e-11} \
        mutual {G_s_per_m 304.9 worst_G_s_per_m 0.301 C_f_per_m 1.606e-08 worst_C_f_per_m 3.64e-11}]]

# two arcs with their extremes in opposite orders
set report_tables [dict create \
    arc_one [dict create lengths_um {50 100} loads_f {1e-15} points [dict create \
        {50 1e-15} [report_point ok 100e-12 90e-12 130e-12 101e-12] \
        {100 1e-15} [report_point noise 200e-12 150e-12 260e-12 198e-12]]] \
    arc_two [dict create lengths_um {50 100} loads_f {1e-15} points [dict create \
        {50 1e-15} [report_point ok 200e-12 150e-12 260e-12 198e-12] \
        {100 1e-15} [report_point ok 100e-12 90e-12 130e-12 101e-12]]]]
set report_played [dict create \
    arc_one {points 0 outside 3 rows {} misses 0 worst {} worst_ratio -1.0 passed 0} \
    arc_two [dict create points 4 outside 0 rows {} misses 2 worst {{316.2 2.5e-15} hurt_delay 1 2 3 4} \
        worst_ratio 1.25 passed 0]]
set report_summary [dict create command {asxcap xtalk --set sample} run {test run} corner tt \
    line $report_line segments {segments 8 changes {{8 to 16: 0.075%}}} longest 2000 arcs 2 decks 174 \
    seconds 262.4 workers 3 passes 3 deck_limit 140 arc_decks {arc_one 96 arc_two 130 arc_three 2 arc_four 2}]

test report-provenance {the report names its command and run once, at the top} -body {
    set text [::asxcap::xtalk::report $report_summary $report_tables {arc_one {} arc_two {}} $report_played]
    list [lrange [split $text \n] 0 2] [regexp -all {test run} $text]
} -result {{{# Crosstalk at tt on metal2_pair} {} {Written by `asxcap xtalk --set sample` in test run.}} 1}

test report-no-run {a report without a run names its command alone} -body {
    set text [::asxcap::xtalk::report [dict replace $report_summary run {}] $report_tables \
        {arc_one {} arc_two {}} $report_played]
    lindex [split $text \n] 2
} -result {Written by `asxcap xtalk --set sample`.}

test report-tables {each arc's row gives its grid, counts and ranges, whichever order the extremes come in} -body {
    set text [::asxcap::xtalk::report $report_summary $report_tables {arc_one {} arc_two {}} $report_played]
    regexp -all -inline -line {^\| arc_\w+ \| \d+ x \d+ \|.*$} $text
} -result {{| arc_one | 2 x 1 | 96 | 1 | 1 | 0 | -10.0 to +30.0 | -1.0 to +1.0 |} {| arc_two | 2 x 1 | 130 | 2 | 0 | 0 | -50.0 to +60.0 | -1.0 to +1.0 |}}

test report-refinement {each refinement step is a row with its pass} -body {
    set text [::asxcap::xtalk::report $report_summary $report_tables \
        {arc_one {{pass 0: splits cell 0,0: length} {pass 1: passes}} arc_two {{pass 0: misses after 3 refinement passes}}} \
        $report_played]
    regexp -all -inline -line {^\| arc_\w+ \| \d+ \| [a-z].*$} $text
} -result {{| arc_one | 0 | splits cell 0,0: length |} {| arc_one | 1 | passes |} {| arc_two | 0 | misses after 3 refinement passes |}}

test report-playback {the playback table gives the worst ratio, quantity and point, and none without rows} -body {
    set text [::asxcap::xtalk::report $report_summary $report_tables {arc_one {} arc_two {}} $report_played]
    regexp -all -inline -line {^\| arc_\w+ \| \d+ \| \d+ \| \d+ \|.*$} $text
} -result {{| arc_one | 0 | 3 | 0 | none | none | none | fails |} {| arc_two | 4 | 0 | 2 | 1.25 | hurt_delay | 316.2 um, 2.5 fF | fails |}}

test report-no-ok-point {an arc without an ok point has no delta range} -body {
    set tables [dict create arc_three [dict create lengths_um {50} loads_f {1e-15} points [dict create \
        {50 1e-15} [report_point noise 100e-12 90e-12 130e-12 100e-12]]]]
    set text [::asxcap::xtalk::report $report_summary $tables {arc_three {}} \
        {arc_three {points 0 outside 1 rows {} misses 0 worst {} worst_ratio -1.0 passed 0}}]
    regexp -inline -line {^\| arc_three \| 1 x 1 \|.*$} $text
} -result {{| arc_three | 1 x 1 | 2 | 0 | 1 | 0 | none | +0.0 to +0.0 |}}

test report-garbled {a table point without its ideal-ground delay fails} -body {
    set tables [dict create arc_four [dict create lengths_um {50} loads_f {1e-15} points [dict create \
        {50 1e-15} {status ok quiet_delay 1e-10 helped_delay 9e-11 hurt_delay 1.3e-10}]]]
    ::asxcap::xtalk::report $report_summary $tables {arc_four {}} \
        {arc_four {points 0 outside 1 rows {} misses 0 worst {} worst_ratio -1.0 passed 0}}
} -returnCodes error -result {key "ideal_quiet_delay" not known in dictionary}

cleanupTests
