package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
# the project's build folder, relative to the root unless ASXCAP_BUILD is absolute
set project_build [file join $top [expr {[info exists ::env(ASXCAP_BUILD)] ? $::env(ASXCAP_BUILD) : "build"}]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

set context [::asxcap::nldm::corner tt $project_build]
set schematic [dict get $context files netlist]
set cells {sg13g2_inv_2 sg13g2_buf_8 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xor2_1}
set fixture_line [dict get [::asxcap::sdf::load_tables [file join $top tests cases xtalk tables_tt.tcl] tt] \
    provenance line]
::asxcap::ngspice::configure [makeDirectory deck_build]

proc number {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lindex [dict get $options -errorcode] 1]
    }
    return "no error"
}

# a build folder of the test's own holding one edited copy of a cell's netlist
proc edited {name cell map} {
    set folder [makeDirectory $name]
    file mkdir [file join $folder extracted]
    set text [::asxcap::read_file [file join $::project_build extracted $cell.spice]]
    ::asxcap::write_file [file join $folder extracted $cell.spice] [string map $map $text]
    return [::asxcap::nldm::corner tt $folder]
}

# Problems of a deck's netlists: the kit's schematic included, or a cell
# instantiated without its own extracted netlist, reduced.
proc netlist_problems {deck folder} {
    set included [lmap {- path} [regexp -all -inline -line {^\.include\s+(\S+)\s*$} $deck] {set path}]
    set problems {}
    if {[file normalize $::schematic] in [lmap path $included {file normalize $path}]} {
        lappend problems "includes the schematic $::schematic"
    }
    foreach {- cell} [regexp -all -inline -line {^x\S+\s.*\s(sg13g2_\w+)\s*$} $deck] {
        set wanted [file normalize [file join $folder reduced $cell.spice]]
        if {$wanted ni [lmap path $included {file normalize $path}]} {
            lappend problems "instantiates $cell without $wanted"
        }
        if {![regexp -line "^\\* sha256 [::asxcap::file_digest $wanted] [string map {. \\.} $wanted]$" $deck]} {
            lappend problems "carries no digest of $wanted"
        }
    }
    return [lsort -unique $problems]
}

proc included_cells {deck} {
    lsort [lmap {- cell} [regexp -all -inline -line {^\.include \S+/(sg13g2_\w+)\.spice$} $deck] {set cell}]
}

# the six cells

test extracted-six {the six cells' extracted netlists are read from the build, with the schematic's ports} -body {
    lmap cell $cells {
        expr {[::asxcap::kit::extracted $context $cell] eq [file join [file normalize $project_build] extracted $cell.spice]
            && [::asxcap::kit::ports $context $cell] eq [dict get [::asxcap::kit::subckt $schematic $cell] ports]}
    }
} -result {1 1 1 1 1 1}

test extracted-parasitics {inv_2's extracted netlist holds the C-only wiring that its schematic lacks} -body {
    set text [::asxcap::read_file [::asxcap::kit::extracted $context sg13g2_inv_2]]
    expr {[regexp -all -line {^C\S+ } $text] > 0}
} -result 1

# missing and garbled netlists

test extracted-no-build {a context without a build folder fails with Error 280, naming the cell} -body {
    ::asxcap::kit::extracted [::asxcap::nldm::corner tt] sg13g2_inv_2
} -returnCodes error -match glob -result {sg13g2_inv_2: no extracted netlist, because*}

test extracted-missing {a build folder without the cell's netlist fails with Error 295, naming the cell} -body {
    set folder [makeDirectory missing]
    list [number {::asxcap::kit::extracted [::asxcap::nldm::corner tt $folder] sg13g2_xor2_1}] \
        [catch {::asxcap::kit::extracted [::asxcap::nldm::corner tt $folder] sg13g2_xor2_1} message] \
        [string match "sg13g2_xor2_1: no extracted netlist *sg13g2_xor2_1.spice*" $message]
} -result {295 1 1}

test extracted-two-subckts {a second subcircuit in the file fails with Error 296} -body {
    number {::asxcap::kit::extracted [edited two sg13g2_inv_2 {".ends sg13g2_inv_2" ".ends sg13g2_inv_2\n.subckt other a b\nX0 a b a a sg13_lv_nmos w=1u l=0.13u\n.ends other"}] sg13g2_inv_2}
} -result 296

test extracted-other-name {a subcircuit named otherwise fails with Error 296} -body {
    number {::asxcap::kit::extracted [edited renamed sg13g2_inv_2 {".subckt sg13g2_inv_2 " ".subckt sg13g2_inv_4 "}] sg13g2_inv_2}
} -result 296

test extracted-port-order {ports in another order than the schematic's fail with Error 297} -body {
    number {::asxcap::kit::extracted [edited order sg13g2_inv_2 {"sg13g2_inv_2 Y A VDD VSS" "sg13g2_inv_2 A Y VDD VSS"}] sg13g2_inv_2}
} -result 297

test extracted-no-ends {a subcircuit never closed fails with Error 298} -body {
    number {::asxcap::kit::extracted [edited open sg13g2_inv_2 {".ends sg13g2_inv_2" ""}] sg13g2_inv_2}
} -result 298

test extracted-garbled-capacitor {a capacitor value that is not a number fails with Error 299} -body {
    number {::asxcap::kit::extracted [edited capacitor sg13g2_inv_2 {"Cw0 A VDD 1.7538e-16" "Cw0 A VDD 1.75x38e-16"}] sg13g2_inv_2}
} -result 299

test extracted-negative-capacitor {a negative capacitor fails with Error 299} -body {
    number {::asxcap::kit::extracted [edited negative sg13g2_inv_2 {"Cw0 A VDD 1.7538e-16" "Cw0 A VDD -1.7538e-16"}] sg13g2_inv_2}
} -result 299

test extracted-resistor {a resistor, which a C-only extraction never writes, fails with Error 281} -body {
    number {::asxcap::kit::extracted [edited resistor sg13g2_inv_2 {"Cw0 A VDD 1.7538e-16" "R0 A VDD 100"}] sg13g2_inv_2}
} -result 281

test extracted-no-devices {a subcircuit of parasitics alone fails with Error 282} -body {
    set text [::asxcap::read_file [file join $project_build extracted sg13g2_inv_2.spice]]
    set map {}
    foreach line [regexp -all -inline -line {^X\d+ .*$} $text] {
        lappend map $line\n ""
    }
    number {::asxcap::kit::extracted [edited bare sg13g2_inv_2 $map] sg13g2_inv_2}
} -result 282

test extracted-after-ends {a capacitor after .ends, outside the subcircuit, fails with Error 283} -body {
    number {::asxcap::kit::extracted [edited after sg13g2_inv_2 {".ends sg13g2_inv_2" ".ends sg13g2_inv_2\nCw6 Y VSS 1e-13"}] sg13g2_inv_2}
} -result 283

test extracted-param-before {a .param before the subcircuit fails with Error 283} -body {
    number {::asxcap::kit::extracted [edited before sg13g2_inv_2 {".subckt sg13g2_inv_2 " ".param w=1u\n.subckt sg13g2_inv_2 "}] sg13g2_inv_2}
} -result 283

test extracted-global {.global and .end outside the subcircuit, and comments, are taken} -body {
    set kit [edited global sg13g2_inv_2 {".subckt sg13g2_inv_2 " "* wiring\n.global VDD VSS\n.subckt sg13g2_inv_2 " ".ends sg13g2_inv_2" ".ends sg13g2_inv_2\n.end"}]
    file tail [::asxcap::kit::extracted $kit sg13g2_inv_2]
} -result sg13g2_inv_2.spice

test extracted-brace {a capacitor line with a stray brace fails with Error 299, naming the cell} -body {
    set kit [edited brace sg13g2_inv_2 {"Cw0 A VDD 1.7538e-16" "Cw0 A VDD \{1.7538e-16"}]
    list [number {::asxcap::kit::extracted $kit sg13g2_inv_2}] \
        [catch {::asxcap::kit::extracted $kit sg13g2_inv_2} message] [string match "sg13g2_inv_2: *" $message]
} -result {299 1 1}

test extracted-schematic-copy {the kit's schematic subcircuit, with no wiring, fails with Error 284} -body {
    set folder [makeDirectory schematic_copy]
    file mkdir [file join $folder extracted]
    set text [::asxcap::read_file $schematic]
    set start [string first ".subckt sg13g2_inv_2 " $text]
    set end [string first ".ends" $text $start]
    ::asxcap::write_file [file join $folder extracted sg13g2_inv_2.spice] "[string range $text $start $end+4]\n"
    number {::asxcap::kit::extracted [::asxcap::nldm::corner tt $folder] sg13g2_inv_2}
} -result 284

test extracted-blank-path {a build folder whose path holds a blank fails with Error 285, naming the cell} -body {
    set folder [makeDirectory "with blank"]
    number {::asxcap::kit::extracted [::asxcap::nldm::corner tt $folder] sg13g2_buf_8}
} -result 285

# every deck family includes the extracted netlists

test checker-catches-schematic {the checker refuses a deck that includes the kit's schematic netlist} -body {
    set deck [::asxcap::nldm::deck_text $context sg13g2_inv_2 {Y A VDD VSS} \
        {output Y pin A state {} sense negative_unate} rise {{0.0966 0.01}}]
    set planted [regsub -line {^\.include \S+sg13g2_inv_2\.spice$} $deck ".include $schematic"]
    set found [netlist_problems $planted $project_build]
    list [netlist_problems $deck $project_build] [llength $found] \
        [llength [lsearch -all -glob $found {includes the schematic *}]]
} -result {{} 2 1}

test family-arc {an NLDM arc deck includes its cell's extracted netlist and its digest} -body {
    set deck [::asxcap::nldm::deck_text $context sg13g2_xor2_1 {X A B VDD VSS} \
        {output X pin A state {B 0} sense positive_unate} rise {{0.0966 0.01}}]
    list [netlist_problems $deck $project_build] [regexp -all -line {^\.include } $deck]
} -result {{} 1}

test family-case {a crosstalk case deck includes the victim's, the aggressor's and the receiver's extracted netlists} -body {
    set case [dict create cell sg13g2_xor2_1 arc {output X pin A state {B 0} sense positive_unate} edge fall \
        slew 0.0966 length_um 250 load_f 30e-15 ideal 0 mode full]
    set deck [::asxcap::xtalk::case_deck $context $fixture_line $case]
    list [netlist_problems $deck $project_build] \
        [included_cells $deck]
} -result {{} {sg13g2_buf_8 sg13g2_inv_2 sg13g2_xor2_1}}

test family-path {the path deck includes every instance's extracted netlist, each once} -body {
    set design [::asxcap::path::design [file join $top tests cases path] $context]
    set deck [::asxcap::path::deck $context $fixture_line $design rise {}]
    list [netlist_problems $deck $project_build] \
        [included_cells $deck]
} -result {{} {sg13g2_buf_8 sg13g2_inv_2 sg13g2_xor2_1}}

test family-charlib {CharLib's netlist is the reduced extracted subcircuits, not the schematic} -body {
    set text [::asxcap::charlib::netlist $context {sg13g2_inv_2 sg13g2_xor2_1}]
    list [regexp -all -line {^Cw\d+ } $text] [regexp -all -line {^\.subckt } $text] \
        [expr {[string first [::asxcap::read_file [::asxcap::kit::reduced $context sg13g2_xor2_1]] $text] >= 0}]
} -match glob -result {[1-9]* 2 1}

# fingers in parallel

test reduce-swapped {two fingers, one with drain and source swapped, become one device with m=2} -body {
    ::asxcap::kit::reduce "X0 Y A VSS VSS nmos ad=1p as=2p pd=1u ps=2u w=1u\nX1 VSS A Y VSS nmos ad=2p as=1p pd=2u ps=1u w=1u"
} -result {X0 VSS A Y VSS nmos ad=2p as=1p pd=2u ps=1u w=1u m=2}

test reduce-distinct {fingers whose diffusions differ stay apart, in their order} -body {
    ::asxcap::kit::reduce "X0 Y A VSS VSS nmos ad=1p as=2p w=1u\nX1 Y A VSS VSS nmos ad=1p as=3p w=1u\nX2 Y A VSS VSS nmos ad=1p as=2p w=1u"
} -result "X0 VSS A Y VSS nmos ad=2p as=1p w=1u m=2\nX1 VSS A Y VSS nmos ad=3p as=1p w=1u"

test reduce-multiplier {a finger that already has m adds it to the count, and other lines stay as they were} -body {
    ::asxcap::kit::reduce "* cell\n.subckt c Y A VSS\nX0 Y A VSS VSS nmos w=1u m=3\nCw0 A Y 1e-16\nX1 VSS A Y VSS nmos w=1u\n.ends c"
} -result "* cell\n.subckt c Y A VSS\nX0 VSS A Y VSS nmos w=1u m=4\nCw0 A Y 1e-16\n.ends c"

test reduce-other-gate {fingers on another gate or bulk stay apart} -body {
    ::asxcap::kit::reduce "X0 Y A VSS VSS nmos w=1u\nX1 Y B VSS VSS nmos w=1u\nX2 Y A VSS VDD nmos w=1u"
} -result "X0 VSS A Y VSS nmos w=1u\nX1 VSS B Y VSS nmos w=1u\nX2 VSS A Y VDD nmos w=1u"

# Second route: buf_8's 22 fingers against its 8 merged devices, in the same
# NLDM deck, to every printed digit.
test reduce-same-run {buf_8 A rising at 0.0966 ns and 0.05 pF gives the same delay, slew and charge reduced as extracted} -body {
    set arc {output X pin A state {} sense positive_unate}
    set deck [::asxcap::nldm::deck_text $context sg13g2_buf_8 {X A VDD VSS} $arc rise {{0.0966 0.05}}]
    set reduced [::asxcap::kit::reduced $context sg13g2_buf_8]
    set whole [string map [list $reduced [::asxcap::kit::extracted $context sg13g2_buf_8]] $deck]
    set results [::asxcap::ngspice::run [list \
        [dict create name reduced deck $deck spiceinit [dict get $context spiceinit] expected [::asxcap::nldm::expected 1]] \
        [dict create name whole deck $whole spiceinit [dict get $context spiceinit] expected [::asxcap::nldm::expected 1]]]]
    list [regexp -all -line {^X} [::asxcap::read_file $reduced]] \
        [expr {[regexp -all -line {^X} [::asxcap::read_file [::asxcap::kit::extracted $context sg13g2_buf_8]]]}] \
        [lmap quantity {delay_0 slew_0 charge_0} {
            expr {[dict get $results reduced $quantity] == [dict get $results whole $quantity]}
        }]
} -result {8 22 {1 1 1}}

# An edited extraction gives another digest, and so another cache key,
# although the deck's other lines are unchanged.
test key-follows-text {the deck's digest of an extracted netlist follows the file's text} -body {
    set edited [edited key sg13g2_inv_2 {"Cw0 A VDD 1.7538e-16" "Cw0 A VDD 1.7539e-16"}]
    set arc {output Y pin A state {} sense negative_unate}
    set digests {}
    foreach kit [list $context $edited] {
        set deck [::asxcap::nldm::deck_text $kit sg13g2_inv_2 {Y A VDD VSS} $arc rise {{0.0966 0.01}}]
        regexp -line {^\* sha256 (\S+) \S+sg13g2_inv_2\.spice$} $deck -> digest
        lappend digests $digest
    }
    list [expr {[lindex $digests 0] ne [lindex $digests 1]}] \
        [expr {[lindex $digests 1] eq [lindex [exec sha256sum [::asxcap::kit::reduced $edited sg13g2_inv_2]] 0]}]
} -result {1 1}

cleanupTests
