package require math::complexnumbers

namespace eval ::asxcap::line {
    variable pi [expr {acos(-1)}]
    variable eps0 8.8541878128e-12
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable micron 1e-6
    variable keys {name w1_um w2_um s_um t_um h_um eps_ox eps_above eps_si sigma_si_s_per_m}

    # The paper gives no strip thickness for its example, so 0.5 um is taken.
    # Kit lines come from the kit stack by layer and are never typed here.
    variable examples {
        paper {name paper w1_um 2.0 w2_um 2.0 s_um 2.0 t_um 0.5 h_um 0.5
            eps_ox 3.9 eps_above 1.0 eps_si 11.8 sigma_si_s_per_m 100}
        asymmetric {name asymmetric w1_um 2.0 w2_um 1.0 s_um 2.0 t_um 0.5 h_um 0.5
            eps_ox 3.9 eps_above 1.0 eps_si 11.8 sigma_si_s_per_m 100}
    }
    variable kit_examples {metal2_pair Metal2}
    variable stack ""
}

proc ::asxcap::line::stack {} {
    variable stack
    if {$stack eq ""} {
        set stack [::asxcap::stack::read]
    }
    return $stack
}

proc ::asxcap::line::kit_pair {name layer {spacing_factor 1}} {
    set geometry [::asxcap::stack::line_geometry [stack] $layer $spacing_factor]
    dict unset geometry sources
    dict set geometry name $name
    return [geometry $geometry]
}

proc ::asxcap::line::example {name} {
    variable examples
    variable kit_examples
    if {[dict exists $kit_examples $name]} {
        return [kit_pair $name [dict get $kit_examples $name]]
    }
    if {![dict exists $examples $name]} {
        ::asxcap::fail 400 "no example geometry '$name', expected one of: [concat [dict keys $examples] [dict keys $kit_examples]]"
    }
    return [geometry [dict get $examples $name]]
}

# complex 2 x 2 matrices

namespace eval ::asxcap::line::matrix {
    namespace path ::math::complexnumbers
}

proc ::asxcap::line::matrix::real {value} {
    return [complex $value 0.0]
}

proc ::asxcap::line::matrix::add {left right} {
    lmap a $left b $right {+ $a $b}
}

proc ::asxcap::line::matrix::scale {factor matrix} {
    lmap a $matrix {* $factor $a}
}

proc ::asxcap::line::matrix::product {left right} {
    lassign $left a b c d
    lassign $right e f g h
    return [list [+ [* $a $e] [* $b $g]] [+ [* $a $f] [* $b $h]] \
        [+ [* $c $e] [* $d $g]] [+ [* $c $f] [* $d $h]]]
}

proc ::asxcap::line::matrix::inverse {matrix} {
    lassign $matrix a b c d
    set determinant [- [* $a $d] [* $b $c]]
    if {[mod $determinant] == 0.0} {
        ::asxcap::fail 401 "singular 2 x 2 matrix"
    }
    set zero [real 0.0]
    return [list [/ $d $determinant] [/ [- $zero $b] $determinant] \
        [/ [- $zero $c] $determinant] [/ $a $determinant]]
}

# geometry

proc ::asxcap::line::geometry {values} {
    variable keys
    set geometry [dict create]
    foreach key $keys {
        if {![dict exists $values $key]} {
            ::asxcap::fail 402 "line geometry: $key is missing"
        }
        set value [dict get $values $key]
        if {$key ne "name" && ![::asxcap::is_number $value]} {
            ::asxcap::fail 403 "line geometry [dict get $values name]: $key '$value' is not a number"
        }
        dict set geometry $key $value
    }
    foreach key [dict keys $values] {
        if {$key ni $keys} {
            ::asxcap::fail 404 "line geometry [dict get $values name]: unknown key $key"
        }
    }
    foreach key {w1_um w2_um s_um h_um eps_ox eps_above eps_si} {
        if {[dict get $geometry $key] <= 0} {
            ::asxcap::fail 405 "line geometry [dict get $geometry name]: $key must be positive"
        }
    }
    foreach key {t_um sigma_si_s_per_m} {
        if {[dict get $geometry $key] < 0} {
            ::asxcap::fail 406 "line geometry [dict get $geometry name]: $key must not be negative"
        }
    }
    return $geometry
}

proc ::asxcap::line::refuse {geometry what} {
    ::asxcap::fail 407 "line geometry [dict get $geometry name]: $what"
}

proc ::asxcap::line::logarithm {geometry label argument} {
    if {$argument <= 0} {
        refuse $geometry "log argument of $label is [::asxcap::format_number $argument], not positive"
    }
    return [expr {log($argument)}]
}

# static capacitance by images

proc ::asxcap::line::static {geometry} {
    variable pi
    variable eps0
    variable micron
    dict with geometry {}
    set w1 [expr {$w1_um * $micron}]
    set w2 [expr {$w2_um * $micron}]
    set s [expr {$s_um * $micron}]
    set t [expr {$t_um * $micron}]
    set h [expr {$h_um * $micron}]

    # rectangular to circular conversion
    set result [dict create]
    foreach index {1 2} width [list $w1 $w2] {
        if {$t > 0} {
            set effective [expr {$width + $t / $pi * (1 + [logarithm $geometry we$index [expr {4 * $pi * $width / $t}]])}]
        } else {
            set effective $width
        }
        if {$effective <= 0} {
            refuse $geometry "effective width we$index is [::asxcap::format_number $effective] m, not positive"
        }
        dict set result we$index $effective
        dict set result r$index [expr {$effective / 4.0}]
    }
    set r1 [dict get $result r1]
    set r2 [dict get $result r2]
    set h1 [expr {$h + $r1}]
    set h2 [expr {$h + $r2}]
    set d [expr {$s + $r1 + $r2}]

    set mean_width [expr {($w1 + $w2) / 2.0}]
    set eps [expr {($eps_ox + $eps_above) / 2.0
        + ($eps_ox - $eps_above) * pow(1 + 12 * $h / $mean_width, -0.5) / 2.0}]

    # potential terms
    set P11 [logarithm $geometry P11 [expr {(2 * $h1 - $r1) / $r1}]]
    set P22 [logarithm $geometry P22 [expr {(2 * $h2 - $r2) / $r2}]]
    set P12 [logarithm $geometry P12 [expr {sqrt($d**2 + ($h1 + $h2 - $r1)**2) / sqrt($d**2 + ($h1 - $h2 - $r1)**2)}]]
    set P21 [logarithm $geometry P21 [expr {sqrt($d**2 + ($h2 + $h1 - $r2)**2) / sqrt($d**2 + ($h2 - $h1 - $r2)**2)}]]

    # P12 and P21 differ on unequal strips, and either one alone makes cm
    # depend on which strip is called 1, so the mutual term is their mean.
    set Pm [expr {($P12 + $P21) / 2.0}]
    set A [expr {$P11 * $P22 - $Pm * $Pm}]
    if {$A <= 0} {
        refuse $geometry "determinant A = [::asxcap::format_number $A] is not positive"
    }

    set factor [expr {2 * $pi * $eps0 * $eps / $A}]
    set cg1 [expr {$factor * ($P22 - $Pm)}]
    set cg2 [expr {$factor * ($P11 - $Pm)}]
    set cm [expr {$factor * $Pm}]
    return [dict merge $result [dict create h1 $h1 h2 $h2 d $d eps $eps \
        P11 $P11 P22 $P22 P12 $P12 P21 $P21 Pm $Pm A $A cg1 $cg1 cg2 $cg2 cm $cm \
        C11 [expr {$cg1 + $cm}] C12 [expr {-$cm}] C22 [expr {$cg2 + $cm}]]]
}

proc ::asxcap::line::centre_distance {geometry} {
    variable micron
    return [expr {([dict get $geometry s_um] + ([dict get $geometry w1_um] + [dict get $geometry w2_um]) / 2.0) * $micron}]
}

# substrate admittance

proc ::asxcap::line::substrate {geometry frequency} {
    variable pi
    variable eps0
    variable mu0
    variable micron
    namespace upvar ::math::complexnumbers {} {}
    set h [expr {[dict get $geometry h_um] * $micron}]
    set x [centre_distance $geometry]
    set omega [expr {2 * $pi * $frequency}]
    set sigma [dict get $geometry sigma_si_s_per_m]

    set j [::math::complexnumbers::complex 0.0 1.0]
    set jwmu [::math::complexnumbers::complex 0.0 [expr {$omega * $mu0}]]
    set medium [::math::complexnumbers::complex $sigma [expr {$omega * $eps0 * [dict get $geometry eps_si]}]]
    set gamma [::math::complexnumbers::sqrt [::math::complexnumbers::* $jwmu $medium]]

    set one [matrix::real 1.0]
    set gh [::math::complexnumbers::* $gamma [matrix::real $h]]
    set gx [::math::complexnumbers::* $gamma [matrix::real $x]]
    set self [::math::complexnumbers::* [::math::complexnumbers::/ $jwmu [matrix::real [expr {2 * $pi}]]] \
        [::math::complexnumbers::log [::math::complexnumbers::/ [::math::complexnumbers::+ $one $gh] $gh]]]
    set onegh [::math::complexnumbers::+ $one $gh]
    set numerator [::math::complexnumbers::+ [::math::complexnumbers::* $onegh $onegh] [::math::complexnumbers::* $gx $gx]]
    set denominator [::math::complexnumbers::+ [::math::complexnumbers::* $gh $gh] [::math::complexnumbers::* $gx $gx]]
    set mutual [::math::complexnumbers::* [::math::complexnumbers::/ $jwmu [matrix::real [expr {4 * $pi}]]] \
        [::math::complexnumbers::log [::math::complexnumbers::/ $numerator $denominator]]]

    set impedance [list $self $mutual $mutual $self]
    set ysi [matrix::scale [::math::complexnumbers::* $gamma $gamma] [matrix::inverse $impedance]]
    return [dict create omega $omega gamma $gamma x $x Z_ii $self Z_ij $mutual Ysi $ysi]
}

# shunt admittance Y = (jwC)(jwC + Ysi)^-1 Ysi

proc ::asxcap::line::admittance {geometry frequency {static ""}} {
    if {$static eq ""} {
        set static [static $geometry]
    }
    set C [list [dict get $static C11] [dict get $static C12] [dict get $static C12] [dict get $static C22]]
    if {$frequency == 0} {
        return [dict create frequency 0.0 static $static \
            G11 0.0 G12 0.0 G22 0.0 Cw11 [lindex $C 0] Cw12 [lindex $C 1] Cw22 [lindex $C 3]]
    }
    set substrate [substrate $geometry $frequency]
    set omega [dict get $substrate omega]
    set jwC [lmap value $C {::math::complexnumbers::complex 0.0 [expr {$omega * $value}]}]
    set ysi [dict get $substrate Ysi]
    set Y [matrix::product [matrix::product $jwC [matrix::inverse [matrix::add $jwC $ysi]]] $ysi]

    set result [dict merge $substrate [dict create frequency $frequency static $static Y $Y]]
    foreach name {11 12 21 22} value $Y {
        dict set result G$name [::math::complexnumbers::real $value]
        dict set result Cw$name [expr {[::math::complexnumbers::imag $value] / $omega}]
    }
    return $result
}

# At 0 Hz the static limit stands (G = 0, C(0) = [C], Y = 0). The substrate's
# Z and Ysi have no finite value there and are left out.
proc ::asxcap::line::quantities {geometry frequency} {
    if {![::asxcap::is_number $frequency] || $frequency < 0} {
        ::asxcap::fail 408 "line quantities: frequency '$frequency' is not a number of 0 Hz or more"
    }
    set result [admittance $geometry $frequency]
    set flat [dict filter [dict get $result static] key we? r? h? d eps P?? Pm A cg? cm C??]
    if {$frequency == 0} {
        dict set flat omega 0.0
        dict set flat x [centre_distance $geometry]
        foreach key {G11 G12 G22 Cw11 Cw12 Cw22} {
            dict set flat $key [dict get $result $key]
        }
        foreach key {gamma Y11 Y12 Y22} {
            dict set flat $key.re 0.0
            dict set flat $key.im 0.0
        }
        return $flat
    }
    foreach key {omega x G11 G12 G22 Cw11 Cw12 Cw22} {
        dict set flat $key [dict get $result $key]
    }
    lassign [dict get $result Ysi] y11 y12 y21 y22
    lassign [dict get $result Y] Y11 Y12 Y21 Y22
    set zero [matrix::real 0.0]
    foreach {key value} [list gamma [dict get $result gamma] Z_ii [dict get $result Z_ii] \
            Z_ij [dict get $result Z_ij] Ysi11 $y11 Ysi12 $y12 Ysi22 $y22 \
            Ysi_ground [::math::complexnumbers::+ $y11 $y12] \
            Ysi_mutual [::math::complexnumbers::- $zero $y12] Y11 $Y11 Y12 $Y12 Y22 $Y22] {
        dict set flat $key.re [::math::complexnumbers::real $value]
        dict set flat $key.im [::math::complexnumbers::imag $value]
    }
    return $flat
}

# passivity

proc ::asxcap::line::violations {result} {
    set found {}
    if {[dict get $result frequency] == 0} {
        return $found
    }
    set a [dict get $result G11]
    set b [expr {([dict get $result G12] + [dict get $result G21]) / 2.0}]
    set d [dict get $result G22]
    set smaller [expr {($a + $d) / 2.0 - sqrt((($a - $d) / 2.0)**2 + $b**2)}]
    if {$smaller < 0} {
        lappend found "smaller eigenvalue of G is [::asxcap::format_number $smaller] S/m"
    }
    lassign [dict get $result Ysi] y11 y12 y21 y22
    foreach label {Ysi11+Ysi12 Ysi22+Ysi12 -Ysi12} value [list \
            [::math::complexnumbers::real [::math::complexnumbers::+ $y11 $y12]] \
            [::math::complexnumbers::real [::math::complexnumbers::+ $y22 $y12]] \
            [expr {-[::math::complexnumbers::real $y12]}]] {
        if {$value < 0} {
            lappend found "Re($label) is [::asxcap::format_number $value] S/m"
        }
    }
    return $found
}

proc ::asxcap::line::frequencies {top count} {
    set values [list 0.0]
    set low 1e6
    if {$top <= $low} {
        ::asxcap::fail 409 "line sweep: the top frequency must be above 1 MHz"
    }
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$low * pow($top / $low, $index / double($count - 1))}]
    }
    return $values
}

proc ::asxcap::line::sweep {geometry top count} {
    set static [static $geometry]
    set results {}
    foreach frequency [frequencies $top $count] {
        set result [admittance $geometry $frequency $static]
        set found [violations $result]
        if {[llength $found]} {
            refuse $geometry "at sigma_si [dict get $geometry sigma_si_s_per_m] S/m the model is not\
                passive at [format %.4g [expr {$frequency / 1e9}]] GHz, the first failing frequency of the\
                sweep ([join $found {, }]); its band ends below it"
        }
        lappend results $result
    }
    return $results
}

proc ::asxcap::line::band {geometry top count} {
    set static [static $geometry]
    set last 0.0
    foreach frequency [frequencies $top $count] {
        if {[llength [violations [admittance $geometry $frequency $static]]]} {
            return [dict create top $last first_failing $frequency]
        }
        set last $frequency
    }
    return [dict create top $last first_failing ""]
}

# substrate branches for the transient

proc ::asxcap::line::fit_substrate {geometry top {count 40}} {
    set low 1e8
    if {$top <= $low} {
        refuse $geometry "fit band top [::asxcap::format_number $top] Hz is not above 0.1 GHz"
    }
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set frequency [expr {$low * pow($top / $low, $index / double($count - 1))}]
        set result [admittance $geometry $frequency]
        if {[llength [violations $result]]} {
            refuse $geometry "the fit reaches [format %.4g [expr {$frequency / 1e9}]] GHz, beyond the passive band"
        }
        lassign [dict get $result Ysi] y11 y12 y21 y22
        set zero [matrix::real 0.0]
        lappend samples [list [dict get $result omega] \
            [::math::complexnumbers::+ $y11 $y12] [::math::complexnumbers::+ $y22 $y12] \
            [::math::complexnumbers::- $zero $y12]]
    }

    set fit [dict create band_top_hz $top points $count]
    foreach branch {ground1 ground2 mutual} column {1 2 3} {
        set conductance 0.0
        set numerator 0.0
        set denominator 0.0
        foreach sample $samples {
            set omega [lindex $sample 0]
            set value [lindex $sample $column]
            set conductance [expr {$conductance + [::math::complexnumbers::real $value] / $count}]
            set numerator [expr {$numerator + $omega * [::math::complexnumbers::imag $value]}]
            set denominator [expr {$denominator + $omega * $omega}]
        }
        set capacitance [expr {$numerator / $denominator}]
        if {$conductance < 0 || $capacitance < 0} {
            refuse $geometry "the $branch branch fits to G [::asxcap::format_number $conductance] S/m,\
                C [::asxcap::format_number $capacitance] F/m, which is not passive"
        }
        set worst_g 0.0
        set worst_c 0.0
        foreach sample $samples {
            set omega [lindex $sample 0]
            set value [lindex $sample $column]
            set worst_g [expr {max($worst_g, abs([::math::complexnumbers::real $value] - $conductance))}]
            set worst_c [expr {max($worst_c, abs([::math::complexnumbers::imag $value] / $omega - $capacitance))}]
        }
        dict set fit $branch [dict create G_s_per_m $conductance C_f_per_m $capacitance \
            worst_G_s_per_m $worst_g worst_C_f_per_m $worst_c]
    }
    return $fit
}

# sweep output

proc ::asxcap::line::table {results} {
    set lines [list "frequency_hz\tG11_s_per_m\tG12_s_per_m\tG22_s_per_m\tC11_f_per_m\tC12_f_per_m\tC22_f_per_m"]
    foreach result $results {
        set row [list [format %.6g [dict get $result frequency]]]
        foreach key {G11 G12 G22 Cw11 Cw12 Cw22} {
            lappend row [format %.8g [dict get $result $key]]
        }
        lappend lines [join $row \t]
    }
    return "[join $lines \n]\n"
}

proc ::asxcap::line::series {results key label scale} {
    set points {}
    foreach result $results {
        lappend points [expr {[dict get $result frequency] / 1e9}] [expr {[dict get $result $key] * $scale}]
    }
    return [dict create label $label points $points]
}

proc ::asxcap::line::notes {geometry} {
    dict with geometry {}
    return [list "w1 $w1_um um, w2 $w2_um um, s $s_um um, t $t_um um, h $h_um um" \
        "eps_ox $eps_ox, eps_above $eps_above, eps_si $eps_si, sigma_si $sigma_si_s_per_m S/m"]
}
