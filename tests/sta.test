package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
# the project's build folder, relative to the root unless ASXCAP_BUILD is absolute
set project_build [file join $top [expr {[info exists ::env(ASXCAP_BUILD)] ? $::env(ASXCAP_BUILD) : "build"}]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

set bin [file join $top bin asxcap]
# path decks include the extracted cells of the build
set context [::asxcap::nldm::corner tt $project_build]
set design_folder [file join $top tests cases path]
set scratch [makeDirectory sta[pid]]
set runs 0

# exit status, standard output and standard error of one bin/asxcap run,
# less the last newline
proc run {args} {
    set out [file join $::scratch out[incr ::runs].txt]
    set err [file join $::scratch err$::runs.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::bin {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [string trimright [::asxcap::read_file $out] \n] \
        [string trimright [::asxcap::read_file $err] \n]]
}

proc write_case {name text} {
    set path [makeFile {} $name]
    ::asxcap::write_file $path $text
    return $path
}

# the test design

test design-route {the path runs from port in through both victim nets to u_rcv/A} -body {
    set design [::asxcap::path::design $design_folder $context]
    list [::asxcap::path::route $design] [::asxcap::path::net_edges $design fall] [::asxcap::path::net_edges $design rise]
} -result {{start in end u_rcv/A} {v1 {fall fall} v2 {fall rise}} {v1 {rise rise} v2 {rise fall}}}

test sdc-no-transition {constraints without an input transition fail} -body {
    ::asxcap::path::constraints [write_case bare.sdc "create_clock -name vclk -period 10\n"]
} -returnCodes error -match glob -result {path: *bare.sdc sets no input transition}

# line built at the corner

# Views that exist, a build folder without tables and a design folder
# without its SDC, so a run that passes the file checks stops at Error 1102.
test line-built-no-tables {--line built needs no tables file, and --line tables fails without one} -body {
    set folder [file join $scratch no_sdc]
    file mkdir $folder
    foreach name {xtalk_path.v nets.txt} {
        file copy -force [file join $design_folder $name] $folder
    }
    set views {}
    foreach kind {lib spef sdf} {
        lappend views --$kind [write_case view.$kind "\n"]
    }
    set build [file join $scratch build]
    list [lindex [run sta --line built --build $build --design $folder {*}$views] 2] \
        [lindex [run sta --line tables --build $build --design $folder {*}$views] 2]
} -result [list "asxcap: Error 1102: path: [file join $scratch no_sdc] has no SDC" \
    "asxcap: Error 1119: sta: no tables file at [file join $scratch build xtalk tt.tcl]"]

test line-value {a --line other than tables or built fails with Error 1033 before any file is read} -body {
    run sta --line Built --build [file join $scratch build]
} -result {1 {} {asxcap: Error 1033: sta: --line is tables or built, not 'Built'}}

# the hurt run's offset search, on scores known in closed form

proc peak_score {peak offset} {
    return [list [expr {-abs($offset - $peak)}] [list offset $offset]]
}

test search-peak-between {the search finds a peak between coarse offsets, within 1 ps} -body {
    lassign [::asxcap::path::search {peak_score 37e-12} -100e-12 200e-12 7 8] offset values
    expr {abs($offset - 37e-12) < 1e-12}
} -result 1

test search-first-or-last {a peak at either end of the window is found, in both orders} -body {
    lassign [::asxcap::path::search {peak_score -100e-12} -100e-12 200e-12 7 8] low
    lassign [::asxcap::path::search {peak_score 200e-12} -100e-12 200e-12 7 8] high
    list [format %.1f [expr {$low * 1e12}]] [format %.1f [expr {$high * 1e12}]]
} -result {-100.0 200.0}

proc two_peaks {early late offset} {
    set first [expr {$early - abs($offset + 50e-12)}]
    set second [expr {$late - abs($offset - 150e-12)}]
    return [list [expr {max($first, $second)}] {}]
}

test search-higher-peak {of two peaks the higher is taken, whichever comes first} -body {
    lassign [::asxcap::path::search {two_peaks 10e-12 20e-12} -100e-12 200e-12 7 8] later
    lassign [::asxcap::path::search {two_peaks 20e-12 10e-12} -100e-12 200e-12 7 8] earlier
    list [format %.0f [expr {$later * 1e12}]] [format %.0f [expr {$earlier * 1e12}]]
} -result {150 -50}

# OpenSTA's log and report

# path decks at their start: the line of the committed tables fixture
set fixture_line [dict get [::asxcap::sdf::load_tables [file join $top tests cases xtalk tables_tt.tcl] tt] provenance line]
set path_design [::asxcap::path::design $design_folder $context]
::asxcap::ngspice::configure [file join $scratch deck_build]

test deck-aggressor-before-zero {an aggressor that would start before time zero fails} -body {
    ::asxcap::path::deck $context $fixture_line $path_design rise {v1 {-1e-12 1}}
} -returnCodes error -match glob -result {*aggressor of net v1 starts at -1e-12 s, not after the run's start*}

test deck-aggressor-at-zero {an aggressor that would start at time zero fails, because ngspice refuses the source} -body {
    ::asxcap::path::deck $context $fixture_line $path_design rise {v1 {0.0 1}}
} -returnCodes error -match glob -result {*aggressor of net v1 starts at 0 s, not after the run's start*}

test deck-aggressor-just-after-zero {an aggressor that starts 1 fs into the run is written} -body {
    regexp {pwl\(0 0 1e-15 0 } [::asxcap::path::deck $context $fixture_line $path_design rise {v1 {1e-15 1}}]
} -result 1

test deck-unsourced-input {an input port with no source in the path deck fails} -body {
    set design $path_design
    dict lappend design inputs side_c
    ::asxcap::path::deck $context $fixture_line $design rise {}
} -returnCodes error -match glob -result {*input port side_c of xtalk_path has no source in the path deck*}

# hurt windows in seconds: glitch width, victim slew, aggressor delay, crossing
test window-open {a window whose first offset starts the aggressor late enough is not clipped} -body {
    lmap value [::asxcap::path::window v1 100e-12 60e-12 50e-12 800e-12] {format %.4g [expr {$value * 1e12}]}
} -result {-200 200}

test window-clipped {a window whose first offset would start the aggressor before 20 ps is clipped there} -body {
    lmap value [::asxcap::path::window v1 400e-12 60e-12 100e-12 500e-12] {format %.4g [expr {$value * 1e12}]}
} -result {-380 500}

test window-just-clipped {with the victim crossing 1 ps too early the first offset moves by that 1 ps} -body {
    lmap value [::asxcap::path::window v1 100e-12 60e-12 50e-12 269e-12] {format %.4g [expr {$value * 1e12}]}
} -result {-199 200}

test window-just-open {with the victim crossing 1 ps later than that the window is whole} -body {
    lmap value [::asxcap::path::window v1 100e-12 60e-12 50e-12 271e-12] {format %.4g [expr {$value * 1e12}]}
} -result {-200 200}

test window-empty {a window clipped past its last offset fails} -body {
    ::asxcap::path::window v1 10e-12 6e-12 500e-12 100e-12
} -returnCodes error -match glob -result {*hurt window of net v1 is empty once its aggressor starts 20 ps into the run*}

test read-clean {a log with no warning or error passes the read check} -body {
    ::asxcap::path::read_problems "Startpoint: in\n   0.1 0.1 v u_xor/X (sg13g2_xor2_1)\n"
} -result {}

test read-warning {a SPEF that OpenSTA warns on fails the read check} -body {
    ::asxcap::path::read_problems "Warning: xtalk_path.spef line 40, net v9 not found.\nStartpoint: in\n"
} -result {{Warning: xtalk_path.spef line 40, net v9 not found.}}

test read-error {an SDF error fails the read check} -body {
    ::asxcap::path::read_problems "Error: xtalk_path.sdf line 12, syntax error\n"
} -result {{Error: xtalk_path.sdf line 12, syntax error}}

set report "    0.000000    0.000000 v in (in)
    0.000000    0.000000 v u_xor/A (sg13g2_xor2_1)
    0.133800    0.133800 v u_xor/X (sg13g2_xor2_1)
    0.012000    0.145800 v u_inv/A (sg13g2_inv_2)
    0.041300    0.187100 ^ u_inv/Y (sg13g2_inv_2)
    0.020000    0.207100 ^ u_rcv/A (sg13g2_inv_2)
"

test arrival-pin {the arrival at the end pin is read from its own line} -body {
    ::asxcap::path::arrival $report u_rcv/A
} -result 0.207100

test arrival-missing {a report without the end pin fails} -body {
    ::asxcap::path::arrival $report u_out/A
} -returnCodes error -result {path: the OpenSTA report gives 0 arrivals at u_out/A, not one}

# the 10% bound on whole paths

test bound-just-inside {an OpenSTA delay 9.9% above ngspice passes} -body {
    dict get [::asxcap::path::compare test 109.9e-12 100e-12] passed
} -result 1

test bound-just-past {an OpenSTA delay 10.1% above ngspice fails} -body {
    dict get [::asxcap::path::compare test 110.1e-12 100e-12] passed
} -result 0

test bound-just-past-below {an OpenSTA delay 10.1% below ngspice fails} -body {
    dict get [::asxcap::path::compare test 89.9e-12 100e-12] passed
} -result 0

test bound-missing-run {a path check with a missing ngspice run fails} -body {
    ::asxcap::path::compare test 100e-12 ""
} -returnCodes error -result {path: test has no ngspice delay ('')}

# SDF triples along the path

set sdf_text {(DELAYFILE
 (SDFVERSION "3.0")
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE u_xor)
  (DELAY
   (ABSOLUTE
    (IOPATH A X () (0.135:0.295:0.457))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_2")
  (INSTANCE u_inv)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.034:0.193:0.370) ())
   )
  )
 )
)
}

test sdf-sums {the min and max of a falling start are the sums of the helped and hurt of its edges} -body {
    set design [::asxcap::path::design $design_folder $context]
    set triples [::asxcap::path::sdf_triples [write_case sums.sdf $sdf_text]]
    set sums [::asxcap::path::sdf_sums $triples $design fall]
    list [format %.3f [dict get $sums min]] [format %.3f [dict get $sums typ]] [format %.3f [dict get $sums max]]
} -result {0.169 0.488 0.827}

test sdf-sums-empty {an empty triple on the path fails the sum, never skips it} -body {
    set design [::asxcap::path::design $design_folder $context]
    ::asxcap::path::sdf_sums [::asxcap::path::sdf_triples [write_case empty.sdf $sdf_text]] $design rise
} -returnCodes error -result {path: the SDF has no rise triple for u_xor, so the path from a rise start cannot be summed}

test sdf-sums-missing-instance {an SDF without a driver's IOPATH fails} -body {
    set design [::asxcap::path::design $design_folder $context]
    ::asxcap::path::sdf_sums [::asxcap::path::sdf_triples [write_case word.sdf "(DELAYFILE)\n"]] $design fall
} -returnCodes error -result {path: the SDF has no fall triple for u_xor, so the path from a fall start cannot be summed}

# u_xor with every entry of pin A, the path's own (B low) last
set cond_text {(DELAYFILE
 (SDFVERSION "3.0")
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE u_xor)
  (DELAY
   (ABSOLUTE
    (CONDELSE (IOPATH A X (0.100:0.400:0.900) (0.090:0.300:0.700)))
    (COND B == 1'b1 (IOPATH A X (0.110:0.390:0.880) (0.090:0.300:0.700)))
    (COND B==1'b0 (IOPATH A X (0.150:0.400:0.900) (0.135:0.295:0.457)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_2")
  (INSTANCE u_inv)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.034:0.193:0.370) (0.040:0.200:0.380))
   )
  )
 )
)
}

test sdf-sums-by-cond {each driver's triple is its entry for the path's side state, found by COND whatever its place and blanks} -body {
    set design [::asxcap::path::design $design_folder $context]
    set sums [::asxcap::path::sdf_sums [::asxcap::path::sdf_triples [write_case cond.sdf $cond_text]] $design fall]
    lmap type {min typ max} {format %.3f [dict get $sums $type]}
} -result {0.169 0.488 0.827}

test sdf-sums-no-cond {without the entry of the path's side state the sum fails, and never takes CONDELSE or another state} -body {
    set design [::asxcap::path::design $design_folder $context]
    set text [string map [list "(COND B==1'b0 (IOPATH A X (0.150:0.400:0.900) (0.135:0.295:0.457)))" ""] $cond_text]
    ::asxcap::path::sdf_sums [::asxcap::path::sdf_triples [write_case no_cond.sdf $text]] $design fall
} -returnCodes error -result {path: the SDF has no fall triple for u_xor, so the path from a fall start cannot be summed}

test sdc-transitions {each port takes the transition of its own set_input_transition, and the start's is the path's} -body {
    set folder [file join $scratch transitions]
    file mkdir $folder
    foreach name {xtalk_path.v nets.txt} {
        file copy -force [file join $design_folder $name] $folder
    }
    ::asxcap::write_file [file join $folder xtalk_path.sdc] "set_input_transition 0.2 \[get_ports {side_b agg_in1 agg_in2}\]\nset_input_transition 0.05 \[get_ports in\]\n"
    set constraints [dict get [::asxcap::path::design $folder $context] constraints]
    list [dict get $constraints transitions] [dict get $constraints slew]
} -result {{side_b 0.2 agg_in1 0.2 agg_in2 0.2 in 0.05} 0.05}

test pin-slew {a pin on a port takes the SDC's transition, one on a victim net that net's far-end slew, and any other fails} -body {
    set design [::asxcap::path::design $design_folder $context]
    set slews {v1 {rise 0.25 fall 0.673}}
    list [::asxcap::path::pin_slew $design $slews u_xor B rise] [::asxcap::path::pin_slew $design $slews u_inv A fall] \
        [catch {::asxcap::path::pin_slew $design $slews u_rcv A rise} message options] [dict get $options -errorcode] $message
} -result {0.0966 0.673 1 {ASXCAP 1131} {path: no slew reaches u_rcv/A: its net v2 is neither an input port with a transition in the SDC nor a victim net}}

test sum-just-inside {an arrival 1e-5 ns from the sum agrees} -body {
    ::asxcap::path::sums_agree 0.82697 0.82696
} -result 1

test sum-just-past {an arrival 1.1e-5 ns from the sum does not agree} -body {
    ::asxcap::path::sums_agree 0.826971 0.82696
} -result 0

test sum-garbled {an arrival that is not a number fails} -body {
    ::asxcap::path::sums_agree x 0.82696
} -returnCodes error -result {path: 'x' is not a delay}

test sdc-case-braces {a case analysis with the port in braces is read} -body {
    dict get [::asxcap::path::constraints [write_case braces.sdc \
        "set_input_transition 0.0966 \[get_ports in\]\nset_case_analysis 0 \[get_ports {side_b}\]\n"]] held
} -result {side_b 0}

test sdc-case-garbled {a case analysis that cannot be read fails, never leaves its port open} -body {
    ::asxcap::path::constraints [write_case case.sdc \
        "set_input_transition 0.0966 \[get_ports in\]\nset_case_analysis 0 \[get_pins u_xor/B\]\n"]
} -returnCodes error -match glob -result {path: *case.sdc: cannot read 'set_case_analysis 0 \[get_pins u_xor/B\]'}

test sdf-garbled {a triple that is not three numbers fails} -body {
    ::asxcap::path::sdf_triples [write_case garbled.sdf [string map {0.457 x} $sdf_text]]
} -returnCodes error -match glob -result {path: *garbled.sdf: instance u_xor has the triple '(0.135:0.295:x)'}

test sdf-missing {a missing SDF fails} -body {
    ::asxcap::path::sdf_triples [file join [temporaryDirectory] none.sdf]
} -returnCodes error -match glob -result {path: no SDF at *none.sdf}

cleanupTests
