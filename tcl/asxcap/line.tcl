package require math::complexnumbers

namespace eval ::asxcap::line {
    variable pi [expr {acos(-1)}]
    variable eps0 8.8541878128e-12
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable micron 1e-6
    variable keys {name w1_um w2_um s_um t_um h_um eps_ox eps_above eps_si sigma_si_s_per_m}

    # The paper gives no strip thickness for its example, so 0.5 um is taken.
    # Kit lines are never typed here; they come from the kit stack by layer.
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

# a kit pair at minimum width and spacing from the stack, without its sources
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
        error "no example geometry '$name', expected one of: [concat [dict keys $examples] [dict keys $kit_examples]]"
    }
    return [geometry [dict get $examples $name]]
}

# complex 2 x 2 matrices, row by row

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
        error "singular 2 x 2 matrix"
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
            error "line geometry: $key is missing"
        }
        set value [dict get $values $key]
        if {$key ne "name" && ![::asxcap::is_number $value]} {
            error "line geometry [dict get $values name]: $key '$value' is not a number"
        }
        dict set geometry $key $value
    }
    foreach key [dict keys $values] {
        if {$key ni $keys} {
            error "line geometry [dict get $values name]: unknown key $key"
        }
    }
    foreach key {w1_um w2_um s_um h_um eps_ox eps_above eps_si} {
        if {[dict get $geometry $key] <= 0} {
            error "line geometry [dict get $geometry name]: $key must be positive"
        }
    }
    foreach key {t_um sigma_si_s_per_m} {
        if {[dict get $geometry $key] < 0} {
            error "line geometry [dict get $geometry name]: $key must not be negative"
        }
    }
    return $geometry
}

proc ::asxcap::line::refuse {geometry what} {
    error "line geometry [dict get $geometry name]: $what"
}

proc ::asxcap::line::logarithm {geometry label argument} {
    if {$argument <= 0} {
        refuse $geometry "log argument of $label is [::asxcap::format_number $argument], not positive"
    }
    return [expr {log($argument)}]
}

# static capacitance, the image method over a perfect ground (the paper, section 2)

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

    # potential terms, with r1 and r2 in the roles of equation (3)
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

# substrate admittance (the paper, equations 4 to 7)

proc ::asxcap::line::substrate {geometry frequency} {
    variable pi
    variable eps0
    variable mu0
    variable micron
    namespace upvar ::math::complexnumbers {} {}
    set h [expr {[dict get $geometry h_um] * $micron}]
    set x [expr {([dict get $geometry s_um] + ([dict get $geometry w1_um] + [dict get $geometry w2_um]) / 2.0) * $micron}]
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

# shunt admittance Y = (jwC)(jwC + Ysi)^-1 Ysi, and G and C(w) from it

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

# every quantity of one frequency by name, as the hand calculation prints them
proc ::asxcap::line::quantities {geometry frequency} {
    set result [admittance $geometry $frequency]
    set flat [dict filter [dict get $result static] key we? r? h? d eps P?? Pm A cg? cm C??]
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
        error "line sweep: the top frequency must be above 1 MHz"
    }
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$low * pow($top / $low, $index / double($count - 1))}]
    }
    return $values
}

# Sweeps the static limit and a log grid up to top, and refuses the request
# where the model stops being passive below top.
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

# the highest swept frequency below the first violation, up to top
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

# The three branches of the substrate pi network, fitted each as a constant
# conductance and capacitance per metre by least squares on a log grid from
# 0.1 GHz to top. Returns G and C per branch with the worst misfit of each.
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

# command line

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

proc ::asxcap::line_command {arguments} {
    # an option named after a geometry key overrides the example's value
    set overrides {w1-um w2-um s-um t-um h-um eps-ox eps-above eps-si sigma-si-s-per-m}
    set defaults [dict create geometry paper f-max-ghz 20 points 200 out build/line \
        thickness-sensitivity-um "" note "" to-band 0]
    foreach key $overrides {
        dict set defaults $key ""
    }
    set options [options $arguments $defaults]
    dict for {key value} $options {
        if {($key in {f-max-ghz points} || ($key in $overrides && $value ne "")) && ![is_number $value]} {
            error "line: --$key '$value' is not a number"
        }
    }
    set geometry [line::example [dict get $options geometry]]
    foreach key $overrides {
        if {[dict get $options $key] ne ""} {
            dict set geometry [string map {- _} $key] [dict get $options $key]
        }
    }
    set geometry [line::geometry $geometry]
    set name [dict get $geometry name]
    set top [expr {[dict get $options f-max-ghz] * 1e9}]
    set count [dict get $options points]
    set out [dict get $options out]

    # --to-band 1 stops a sweep at the top of the passive band instead of refusing it
    set band [line::band $geometry $top $count]
    if {[dict get $options to-band] && [dict get $band first_failing] ne ""} {
        set top [dict get $band top]
    }

    set started [clock microseconds]
    set results [line::sweep $geometry $top $count]
    set milliseconds [expr {([clock microseconds] - $started) / 1000.0}]
    write_file [file join $out $name.tsv] [line::table $results]

    set notes [line::notes $geometry]
    if {[dict get $options note] ne ""} {
        lappend notes [dict get $options note]
    }
    set marker {}
    if {[dict get $band first_failing] ne ""} {
        set marker [dict create x [expr {[dict get $band top] / 1e9}] \
            label [format "passive band top, %.4g GHz" [expr {[dict get $band top] / 1e9}]]]
    }
    set common [dict create x_label "frequency (GHz)" notes $notes]
    if {[dict size $marker]} {
        dict set common marker $marker
    }
    svg::plot [file join $out ${name}_conductance.svg] [dict merge $common [dict create \
        title "Shunt conductance per unit length, $name" y_label "G (S/m)"]] [list \
        [line::series $results G11 "G11 (self, strip 1)" 1.0] \
        [line::series $results G22 "G22 (self, strip 2)" 1.0] \
        [line::series $results G12 "G12 (mutual)" 1.0]]
    svg::plot [file join $out ${name}_capacitance.svg] [dict merge $common [dict create \
        title "Shunt capacitance per unit length, $name" y_label "C (pF/m)"]] [list \
        [line::series $results Cw11 "C11 (self, strip 1)" 1e12] \
        [line::series $results Cw22 "C22 (self, strip 2)" 1e12] \
        [line::series $results Cw12 "C12 (mutual)" 1e12]]

    # self terms at other strip thicknesses
    set thicknesses [dict get $options thickness-sensitivity-um]
    if {[llength $thicknesses]} {
        set conductance {}
        set capacitance {}
        foreach thickness [lsort -real -unique [concat $thicknesses [dict get $geometry t_um]]] {
            set variant [line::geometry [dict replace $geometry t_um $thickness]]
            set sweep [line::sweep $variant $top $count]
            lappend conductance [line::series $sweep G11 "G11, t $thickness um" 1.0]
            lappend capacitance [line::series $sweep Cw11 "C11, t $thickness um" 1e12]
        }
        svg::plot [file join $out ${name}_thickness.svg] [dict merge $common [dict create \
            title "Self capacitance against strip thickness, $name" y_label "C11 (pF/m)"]] $capacitance
        svg::plot [file join $out ${name}_thickness_conductance.svg] [dict merge $common [dict create \
            title "Self conductance against strip thickness, $name" y_label "G11 (S/m)"]] $conductance
    }

    set last [lindex $results end]
    say [format "line %s: %d frequencies to %.4g GHz in %.1f ms, written to %s; band top %s" $name \
        [llength $results] [expr {$top / 1e9}] $milliseconds $out [expr {[dict get $band first_failing] eq "" \
        ? "above the sweep" : [format "%.4g GHz" [expr {[dict get $band top] / 1e9}]]}]]
    say [format "  static cg1 %.5g cg2 %.5g cm %.5g pF/m; at %.4g GHz G11 %.5g S/m, C11 %.5g pF/m" \
        [expr {[dict get $last static cg1] * 1e12}] [expr {[dict get $last static cg2] * 1e12}] \
        [expr {[dict get $last static cm] * 1e12}] [expr {$top / 1e9}] [dict get $last G11] \
        [expr {[dict get $last Cw11] * 1e12}]]
    return 0
}
