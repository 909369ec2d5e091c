package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

proc pair {w1 w2 args} {
    ::asxcap::line::geometry [dict merge [dict get $::asxcap::line::examples asymmetric] \
        [dict create w1_um $w1 w2_um $w2] $args]
}

# static capacitance

test symmetric-pair {equal widths give equal ground capacitances} -body {
    set static [::asxcap::line::static [::asxcap::line::example paper]]
    expr {abs([dict get $static cg1] - [dict get $static cg2]) < 1e-12 * [dict get $static cg1]}
} -result 1

test asymmetric-order {the wider strip has the larger ground capacitance, in both orders} -body {
    set wide_first [::asxcap::line::static [pair 2.0 1.0]]
    set wide_second [::asxcap::line::static [pair 1.0 2.0]]
    list [expr {[dict get $wide_first cg1] > [dict get $wide_first cg2]}] \
        [expr {[dict get $wide_second cg2] > [dict get $wide_second cg1]}] \
        [format %.9e [dict get $wide_first cg1]] [format %.9e [dict get $wide_second cg2]]
} -result {1 1 1.798609629e-10 1.798609629e-10}

# the same pair with its strips exchanged
proc relabelled {geometry} {
    set widths [dict create w1_um [dict get $geometry w2_um] w2_um [dict get $geometry w1_um]]
    return [::asxcap::line::geometry [dict merge $geometry $widths]]
}

# names of the entries that differ by more than tolerance, relative to the larger
proc mismatches {first second names tolerance} {
    set found {}
    foreach {name other} $names {
        foreach result [list $first $second] key [list $name $other] {
            if {![dict exists $result $key]} {
                error "no $key to compare"
            }
        }
        set a [dict get $first $name]
        set b [dict get $second $other]
        if {abs($a - $b) > $tolerance * max(abs($a), abs($b))} {
            lappend found $name/$other
        }
    }
    return $found
}

set exchanged {cg1 cg2 cg2 cg1 cm cm C11 C22 C22 C11 C12 C12}

test relabel-static {exchanging w1 and w2 exchanges cg1 and cg2 and keeps cm, to 1e-12} -body {
    lmap geometry [list [pair 1.0 3.0] [::asxcap::line::example asymmetric]] {
        mismatches [::asxcap::line::static $geometry] [::asxcap::line::static [relabelled $geometry]] $exchanged 1e-12
    }
} -result {{} {}}

test relabel-printed-form {equation (3) as printed gives cm 21.75 and 15.04 pF/m on w 1 and 3 um, 31% apart, and the mean 18.40 in both orders} -body {
    set values {}
    foreach geometry [list [pair 1.0 3.0] [pair 3.0 1.0]] {
        set static [::asxcap::line::static $geometry]
        dict with static {}
        set printed [expr {2 * acos(-1) * $::asxcap::line::eps0 * $eps * $P12 / ($P11 * $P22 - $P12 * $P21)}]
        lappend values [format %.2f [expr {$printed * 1e12}]] [format %.2f [expr {$cm * 1e12}]]
    }
    lassign $values first mean_first second mean_second
    list $first $second [format %.0f [expr {100 * ($first - $second) / $first}]] $mean_first $mean_second
} -result {21.75 15.04 31 18.40 18.40}

test relabel-tolerance {an entry 1.1e-12 off is found in either order, one 0.9e-12 off is not} -body {
    list [mismatches {cm 1.0} {cm 1.0000000000011} {cm cm} 1e-12] \
        [mismatches {cm 1.0000000000011} {cm 1.0} {cm cm} 1e-12] \
        [mismatches {cm 1.0} {cm 1.0000000000009} {cm cm} 1e-12]
} -result {cm/cm cm/cm {}}

test relabel-missing {an entry missing from either result fails} -body {
    mismatches {cg1 1.0} {cg1 1.0} {cg1 cg2} 1e-12
} -returnCodes error -result {no cg2 to compare}

test thin-strip {zero thickness keeps the drawn width} -body {
    set static [::asxcap::line::static [pair 2.0 1.0 t_um 0]]
    list [format %.3g [dict get $static we1]] [format %.3g [dict get $static we2]]
} -result {2e-06 1e-06}

test refused-width {a strip much thinner than it is thick is refused, naming the geometry} -body {
    ::asxcap::line::static [pair 0.01 1.0 t_um 10 name nokit_tall]
} -returnCodes error -match glob -result {line geometry nokit_tall: effective width we1 is *not positive}

test refused-logarithm {a log argument that is not positive is refused} -body {
    ::asxcap::line::logarithm {name nokit_flat} P12 0.0
} -returnCodes error -result {line geometry nokit_flat: log argument of P12 is 0, not positive}

test geometry-missing {a geometry without a key fails} -body {
    ::asxcap::line::geometry {name x w1_um 1}
} -returnCodes error -result {line geometry: w2_um is missing}

test geometry-not-number {a geometry value that is not a number fails} -body {
    pair 2.0 wide
} -returnCodes error -result {line geometry asymmetric: w2_um 'wide' is not a number}

test geometry-unknown {an unknown key fails} -body {
    pair 2.0 1.0 sigma_si_s_per_cm 1
} -returnCodes error -result {line geometry asymmetric: unknown key sigma_si_s_per_cm}

# admittance

test static-limit {at 0 Hz the admittance is the static matrix with no conductance} -body {
    set geometry [::asxcap::line::example asymmetric]
    set static [::asxcap::line::static $geometry]
    set result [::asxcap::line::admittance $geometry 0]
    list [dict get $result G11] [dict get $result G12] [expr {[dict get $result Cw11] == [dict get $static C11]}] \
        [expr {[dict get $result Cw12] == -[dict get $static cm]}]
} -result {0.0 0.0 1 1}

test quantities-static {at 0 Hz every quantity is the static limit, G 0 and C(0) = [C], and Z is left out} -body {
    set static [::asxcap::line::static [::asxcap::line::example asymmetric]]
    set flat [::asxcap::line::quantities [::asxcap::line::example asymmetric] 0]
    list [dict get $flat omega] [dict get $flat G11] [dict get $flat G22] \
        [expr {[dict get $flat Cw11] == [dict get $static C11] && [dict get $flat Cw12] == [dict get $static C12]
            && [dict get $flat Cw22] == [dict get $static C22] && [dict get $flat cm] == [dict get $static cm]}] \
        [dict get $flat Y11.re] [dict get $flat gamma.im] [dict exists $flat Z_ii.re] [dict exists $flat Ysi11.re]
} -result {0.0 0.0 0.0 1 0.0 0.0 0 0}

test quantities-static-centre {at 0 Hz the centre distance is the one the substrate uses at 1 Hz} -body {
    set geometry [::asxcap::line::example asymmetric]
    expr {[dict get [::asxcap::line::quantities $geometry 0] x] == [dict get [::asxcap::line::quantities $geometry 1] x]}
} -result 1

test quantities-negative {a frequency just below 0 Hz is refused with its number} -body {
    list [catch {::asxcap::line::quantities [::asxcap::line::example paper] -1e-300} message options] $message \
        [dict get $options -errorcode]
} -result {1 {line quantities: frequency '-1e-300' is not a number of 0 Hz or more} {ASXCAP 408}}

test quantities-garbled {a frequency that is not a number is refused} -body {
    ::asxcap::line::quantities [::asxcap::line::example paper] ten
} -returnCodes error -result {line quantities: frequency 'ten' is not a number of 0 Hz or more}

test low-frequency {C at 1 MHz lies within 1% of the static matrix} -body {
    set geometry [::asxcap::line::example metal2_pair]
    set static [::asxcap::line::static $geometry]
    set result [::asxcap::line::admittance $geometry 1e6]
    lmap key {11 12 22} {expr {abs([dict get $result Cw$key] / [dict get $static C$key] - 1) < 0.01}}
} -result {1 1 1}

test symmetric-y {Y is symmetric on an asymmetric pair} -body {
    set result [::asxcap::line::admittance [::asxcap::line::example asymmetric] 7e9]
    expr {abs([dict get $result G12] - [dict get $result G21]) < 1e-12 * abs([dict get $result G12])}
} -result 1

test relabel-admittance {exchanging w1 and w2 permutes G and C at 0, 1, 7 and 20 GHz, to 1e-12} -body {
    set found {}
    foreach geometry [list [pair 1.0 3.0] [::asxcap::line::example asymmetric]] {
        foreach frequency {0 1e9 7e9 20e9} {
            set first [::asxcap::line::admittance $geometry $frequency]
            set second [::asxcap::line::admittance [relabelled $geometry] $frequency]
            lappend found {*}[mismatches $first $second \
                {G11 G22 G22 G11 G12 G12 Cw11 Cw22 Cw22 Cw11 Cw12 Cw12} 1e-12]
        }
    }
    set found
} -result {}

# passivity

test paper-passive {the paper's example is passive from 0 to 20 GHz} -body {
    dict get [::asxcap::line::band [::asxcap::line::example paper] 20e9 200] first_failing
} -result {}

test kit-pair-refused {a kit-like Metal2 pair at 2 S/m asked for 20 GHz is refused at its first failing frequency} -body {
    ::asxcap::line::sweep [::asxcap::line::example metal2_pair] 20e9 200
} -returnCodes error -match glob -result {line geometry metal2_pair: at sigma_si 2.0 S/m the model is not passive at 13.43 GHz*}

test kit-pair-band {the Metal2 pair's band ends between 12 and 14 GHz} -body {
    set band [::asxcap::line::band [::asxcap::line::example metal2_pair] 20e9 200]
    list [expr {[dict get $band top] > 12e9}] [expr {[dict get $band first_failing] < 14e9}]
} -result {1 1}

proc synthetic {g11 g12 g22 ground mutual} {
    set y11 [list [expr {$ground - $mutual}] 0.0]
    set y12 [list $mutual 0.0]
    return [dict create frequency 1e9 G11 $g11 G12 $g12 G21 $g12 G22 $g22 Ysi [list $y11 $y12 $y12 $y11]]
}

test eigenvalue-either-order {a negative eigenvalue of G is found whichever diagonal is smaller} -body {
    list [llength [::asxcap::line::violations [synthetic 1.0 0.0 -0.1 1.0 -1.0]]] \
        [llength [::asxcap::line::violations [synthetic -0.1 0.0 1.0 1.0 -1.0]]] \
        [llength [::asxcap::line::violations [synthetic 1.0 0.5 1.0 1.0 -1.0]]]
} -result {1 1 0}

test coupling-just-negative {an off-diagonal just large enough to make G indefinite is found} -body {
    list [llength [::asxcap::line::violations [synthetic 1.0 1.001 1.0 1.0 -1.0]]] \
        [llength [::asxcap::line::violations [synthetic 1.0 0.999 1.0 1.0 -1.0]]]
} -result {1 0}

test branch-negative {a substrate branch with negative real part is found} -body {
    ::asxcap::line::violations [synthetic 1.0 0.0 1.0 1.0 0.5]
} -result {{Re(-Ysi12) is -0.5 S/m}}

# command line

test command-not-number {a non-numeric option fails clearly} -body {
    ::asxcap::line_command {--f-max-ghz twenty}
} -returnCodes error -result {line: --f-max-ghz 'twenty' is not a number}

test command-missing-value {an option without its value fails, naming the option} -body {
    ::asxcap::line_command {--geometry}
} -returnCodes error -result {option --geometry of asxcap line needs a value}

test command-unknown-geometry {an unknown geometry fails} -body {
    ::asxcap::line_command {--geometry nokit}
} -returnCodes error -match glob -result {no example geometry 'nokit'*}

test command-override {a geometry option overrides the example; w2 1 um gives the hand calculation's static matrix} -body {
    set out [makeDirectory lineout_override]
    ::asxcap::line_command [list --out $out --points 10 --w2-um 1.0 --sigma-si-s-per-m 10]
    lindex [split [::asxcap::read_file [file join $out paper.tsv]] \n] 1
} -result "0\t0\t0\t0\t1.9510052e-10\t-1.5239556e-11\t1.4231997e-10"

test command-override-not-number {a geometry option that is not a number fails clearly} -body {
    ::asxcap::line_command {--h-um thin}
} -returnCodes error -result {line: --h-um 'thin' is not a number}

test command-writes {the paper's sweep writes its table and two plots} -body {
    set out [makeDirectory lineout]
    ::asxcap::line_command [list --out $out --points 20]
    lsort [glob -tails -directory $out *]
} -result {paper.tsv paper_capacitance.svg paper_conductance.svg}

cleanupTests
