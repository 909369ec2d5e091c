package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

set geometry [::asxcap::line::example asymmetric]

# ngspice values made from the model, one of them scaled
proc measured {frequencies name factor} {
    set values [dict create]
    set point 0
    foreach frequency $frequencies {
        set model [::asxcap::line::admittance $::geometry $frequency]
        foreach quantity $::asxcap::accheck::quantities {
            dict set values ${quantity}_$point [dict get $model $quantity]
        }
        incr point
    }
    dict set values $name [expr {[dict get $values $name] * $factor}]
    return $values
}

test frequencies {40 frequencies from 0.5 GHz to the top} -body {
    set values [::asxcap::accheck::frequencies 20e9]
    list [llength $values] [lindex $values 0] [lindex $values 1] [lindex $values end]
} -result {40 500000000.0 1000000000.0 20000000000.0}

test just-past {a value 1.01% off the model is a miss} -body {
    set frequencies {1e9 5e9}
    set rows [::asxcap::accheck::compare $geometry $frequencies [measured $frequencies Cw12_1 1.0101]]
    lmap row [::asxcap::accheck::misses $rows] {lrange $row 0 1}
} -result {{5e9 Cw12}}

test just-inside {a value 0.99% off the model passes} -body {
    set frequencies {1e9 5e9}
    ::asxcap::accheck::misses [::asxcap::accheck::compare $geometry $frequencies [measured $frequencies G22_0 0.9901]]
} -result {}

test missing-frequency {a frequency with no ngspice value fails} -body {
    set frequencies {1e9 5e9}
    set values [measured $frequencies G11_0 1.0]
    dict unset values G11_1
    ::asxcap::accheck::compare $geometry $frequencies $values
} -returnCodes error -result {ac check asymmetric: no ngspice value G11_1}

test garbled-line {a garbled ngspice value fails} -body {
    ::asxcap::ngspice::parse "asxmeas G11_0 4.2e-3\nasxmeas G12_0 1.7.3\n" {G11_0 G12_0}
} -returnCodes error -result {measurement G12_0 is not a number: '1.7.3'}

test inductive-self {a self branch of negative susceptance is refused, not realised} -body {
    ::asxcap::accheck::branch Ysi11+Ysi12 {1.0 -2.0} 1e9 0
} -returnCodes error -match glob -result {*cannot realise}

test branch-elements {a capacitive branch becomes R and C, an inductive one R and L} -body {
    list [::asxcap::accheck::branch x {0.5 2.0} 1e9 1] [::asxcap::accheck::branch x {0.5 -2.0} 1e9 1]
} -result {{2.0 2e-9 1e6} {2.0 1e-30 5e-10}}

test failed-run {a failed ngspice run fails the check} -setup {
    ::asxcap::ngspice::version
    set fake [makeDirectory fakebin]
    set script [makeFile "#!/bin/sh\necho broken >&2\nexit 3\n" [file join $fake ngspice]]
    file attributes $script -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $fake:$saved
    ::asxcap::ngspice::configure [makeDirectory build_failed]
} -body {
    ::asxcap::accheck::run $geometry 20e9
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -match glob -result {*ngspice ended with exit 3*}

# worst value

test worst-first-larger {the larger error wins when it comes first} -body {
    ::asxcap::accheck::worst {{1e9 G11 1.0 1.005 0.5} {2e9 G12 1.0 1.002 0.2}}
} -result {0.5 1e9 G11 1.0 1.005 0.5}

test worst-second-larger {the larger error wins when it comes second} -body {
    ::asxcap::accheck::worst {{2e9 G12 1.0 1.002 0.2} {1e9 G11 1.0 1.005 0.5}}
} -result {0.5 1e9 G11 1.0 1.005 0.5}

test worst-negative-second {a negative error of the largest magnitude wins when it comes second} -body {
    ::asxcap::accheck::worst {{1e9 G11 1.0 1.004 0.4} {2e9 Cw12 1.0 0.993 -0.7}}
} -result {0.7 2e9 Cw12 1.0 0.993 -0.7}

test worst-negative-first {a negative error of the largest magnitude wins when it comes first} -body {
    ::asxcap::accheck::worst {{2e9 Cw12 1.0 0.993 -0.7} {1e9 G11 1.0 1.004 0.4}}
} -result {0.7 2e9 Cw12 1.0 0.993 -0.7}

test worst-empty {no rows is an error} -body {
    ::asxcap::accheck::worst {}
} -returnCodes error -result {ac check: no values to pick the worst of}

test worst-garbled {a row whose error is not a number fails} -body {
    ::asxcap::accheck::worst {{1e9 G11 1.0 1.004 0.4} {2e9 G12 1.0 1.005 x}}
} -returnCodes error -result {expected number but got "x"}

test worst-short-row {a row without its error fails} -body {
    ::asxcap::accheck::worst {{1e9 G11 1.0 1.004 0.4} {2e9 G12}}
} -returnCodes error -result {expected number but got ""}

test three-geometries {the paper's example, an asymmetric pair and the Metal2 pair in its band agree within 1%} -body {
    ::asxcap::ngspice::configure [makeDirectory build_ac]
    set result {}
    foreach name {paper asymmetric metal2_pair} {
        set example [::asxcap::line::example $name]
        set band [::asxcap::line::band $example 20e9 200]
        set top [expr {[dict get $band first_failing] eq "" ? 20e9 : [dict get $band top]}]
        set rows [::asxcap::accheck::run $example $top]
        lappend result [llength $rows] [llength [::asxcap::accheck::misses $rows]]
    }
    set result
} -result {334 0 334 0 334 0}

cleanupTests
