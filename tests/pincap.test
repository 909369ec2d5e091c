package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

set context [::asxcap::nldm::corner tt]
set library [file join $top build lib tt asxcap_tt.lib]

proc written_capacitance {cell pin key} {
    set text [::asxcap::read_file $::library]
    set start [string first "cell ($cell)" $text]
    set start [string first "pin ($pin)" $text $start]
    if {$start < 0 || ![regexp -start $start "\\m$key : (\[0-9.eE+-\]+);" $text -> value]} {
        error "$::library: no $key for $cell $pin"
    }
    return $value
}

# The transient charge over swing is a difference of terminal charges, so it
# must equal the small-signal capacitance integrated along the dc transfer
# curve. That second simulation shares no deck, waveform or measurement.
proc ac_capacitance {cell pin sides} {
    set files [dict get $::context files]
    set ports [dict get [::asxcap::kit::subckt [dict get $files netlist] $cell] ports]
    set connections [lmap port $ports {string map {VDD vdd VSS vss} $port}]
    set lines {}
    dict for {side value} $sides {
        lappend lines "v$side $side 0 [expr {$value ? 1.2 : 0}]"
    }
    set deck [::asxcap::deck::fill [::asxcap::read_file [file join $::top tests cases pincap ac_charge.sp]] \
        [dict create models [dict get $files models] section [dict get $files section] \
        netlist [dict get $files netlist] vdd [dict get $::context vdd] temp [dict get $::context temp] \
        pin $pin sides [join $lines \n] connections [join $connections] cell $cell \
        output [lindex $ports 0] load 1e-15 steps 240]]
    ::asxcap::ngspice::configure [makeDirectory build[clock microseconds]]
    set result [::asxcap::ngspice::run [list [dict create name ac_$cell deck $deck \
        spiceinit [dict get $::context spiceinit] expected charge_over_swing]]]
    return [expr {[dict get $result ac_$cell charge_over_swing] / [dict get $::context load_unit]}]
}

proc within {written reference percent} {
    return [expr {abs($written - $reference) <= $percent / 100.0 * $reference}]
}

test pincap-inv2 {inv_2 A rise and fall capacitance match the small-signal charge within 1%} -body {
    set reference [ac_capacitance sg13g2_inv_2 A {}]
    list [within [written_capacitance sg13g2_inv_2 A rise_capacitance] $reference 1] \
        [within [written_capacitance sg13g2_inv_2 A fall_capacitance] $reference 1]
} -result {1 1}

test pincap-nand2 {nand2_2 A with B high matches the small-signal charge within 1%} -body {
    set reference [ac_capacitance sg13g2_nand2_2 A {B 1}]
    list [within [written_capacitance sg13g2_nand2_2 A rise_capacitance] $reference 1] \
        [within [written_capacitance sg13g2_nand2_2 A fall_capacitance] $reference 1]
} -result {1 1}

test pincap-halved {a capacitance off by a factor of 2 is caught} -body {
    set reference [ac_capacitance sg13g2_inv_2 A {}]
    within [expr {[written_capacitance sg13g2_inv_2 A rise_capacitance] / 2}] $reference 1
} -result 0

test pincap-missing {a pin that is not in the library fails} -body {
    written_capacitance sg13g2_inv_2 Z capacitance
} -returnCodes error -match glob -result {*no capacitance for sg13g2_inv_2 Z*}

cleanupTests
