package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top
set project_build [file join $top [expr {[info exists ::env(ASXCAP_BUILD)] ? $::env(ASXCAP_BUILD) : "build"}]]

set context [::asxcap::nldm::corner tt $project_build]

proc number {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lindex [dict get $options -errorcode] 1]
    }
    return "passed: $message"
}

test expression-negation {every negation and operation is in parentheses for CharLib's Python} -body {
    list [::asxcap::charlib::expression [::asxcap::verilog::parse {A0&!S|A1&S}]] \
        [::asxcap::charlib::expression [::asxcap::verilog::parse {!(A1&A2|B1)}]]
} -result {((A0&(~S))|(A1&S)) (~((A1&A2)|B1))}

test ramp {a table slew becomes the whole ramp over the kit's 20 to 80% span} -body {
    ::asxcap::charlib::ramp [dict get $context header] 0.0966
} -result 0.161

test configuration-grid {the kit's grid of sg13g2_inv_2 with slews as ramps} -body {
    set text [::asxcap::charlib::configuration $context sg13g2_inv_2 /results /config/cells.spice]
    concat [regexp -inline -line {^    slews: .*$} $text] [regexp -inline -line {^    loads: .*$} $text] \
        [regexp -inline -line {^      - Y=.*$} $text]
} -result {{    slews: [0.031, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179]} {    loads: [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]} {      - Y=(~A)}}

test uneven-thresholds {rise and fall thresholds that differ cannot be given to CharLib} -body {
    set header [dict replace [dict get $context header] slew_lower_threshold_pct_fall 30]
    number {::asxcap::charlib::threshold $header slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall}
} -result 1152

test unknown-unit {a time unit that CharLib's configuration is not written for} -body {
    number {::asxcap::charlib::unit $::asxcap::charlib::time_units 1e-6 time}
} -result 1151

cleanupTests
