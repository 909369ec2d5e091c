namespace eval ::asxcap::accheck {
    # bound at every frequency
    variable limit_pct 1.0
    variable quantities {G11 G12 G21 G22 Cw11 Cw12 Cw21 Cw22}
    variable static_frequency 1e6
}

proc ::asxcap::accheck::frequencies {top} {
    set values {}
    for {set index 1} {$index <= 40} {incr index} {
        lappend values [expr {0.5e9 + ($top - 0.5e9) * ($index - 1) / 39.0}]
    }
    return $values
}

# An inductor stands in for a negative susceptance where allowed, and an
# element that a branch does not need is made an open circuit.
proc ::asxcap::accheck::branch {label admittance omega inductive} {
    lassign $admittance g b
    if {$g < 0} {
        ::asxcap::fail 420 "substrate branch $label has conductance $g S/m, so the segment is not passive"
    }
    set resistance [expr {$g > 0 ? 1.0 / $g : 1e15}]
    if {$b >= 0} {
        return [list $resistance [expr {max($b / $omega, 1e-30)}] 1e6]
    }
    if {!$inductive} {
        ::asxcap::fail 421 "substrate branch $label has susceptance $b S/m, which its template cannot realise"
    }
    return [list $resistance 1e-30 [expr {-1.0 / ($omega * $b)}]]
}

proc ::asxcap::accheck::deck {geometry frequencies} {
    set static [::asxcap::line::static $geometry]
    set columns [dict create]
    foreach frequency $frequencies {
        set substrate [::asxcap::line::substrate $geometry $frequency]
        lassign [dict get $substrate Ysi] y11 y12 y21 y22
        set omega [dict get $substrate omega]
        lassign [branch Ysi11+Ysi12 [::math::complexnumbers::+ $y11 $y12] $omega 0] r c
        dict lappend columns R1 $r
        dict lappend columns C1 $c
        lassign [branch Ysi22+Ysi12 [::math::complexnumbers::+ $y22 $y12] $omega 0] r c
        dict lappend columns R2 $r
        dict lappend columns C2 $c
        lassign [branch -Ysi12 [::math::complexnumbers::- [::math::complexnumbers::complex 0 0] $y12] $omega 1] r c l
        dict lappend columns RM $r
        dict lappend columns CMSUB $c
        dict lappend columns LM $l
    }
    set values [dict create title "* ac check of the shunt admittance, geometry [dict get $geometry name]" \
        segment [file join $::asxcap::top decks line_segment.sp] \
        cg1 [format %.17g [dict get $static cg1]] cg2 [format %.17g [dict get $static cg2]] \
        cm [format %.17g [dict get $static cm]] frequencies [lmap f $frequencies {format %.17g $f}]]
    dict for {key column} $columns {
        dict set values $key [lmap value $column {format %.17g $value}]
    }
    return [::asxcap::deck::with_digests [::asxcap::deck::fill [::asxcap::deck::template line_ac.sp] $values] {}]
}

proc ::asxcap::accheck::expected {count} {
    variable quantities
    set names {}
    for {set point 0} {$point < $count} {incr point} {
        foreach quantity $quantities {
            lappend names ${quantity}_$point
        }
    }
    return $names
}

# error in percent of the model
proc ::asxcap::accheck::compare {geometry frequencies measured} {
    variable quantities
    set static [::asxcap::line::static $geometry]
    set rows {}
    set point 0
    foreach frequency $frequencies {
        set model [::asxcap::line::admittance $geometry $frequency $static]
        foreach quantity $quantities {
            set name ${quantity}_$point
            if {![dict exists $measured $name]} {
                ::asxcap::fail 422 "ac check [dict get $geometry name]: no ngspice value $name"
            }
            set expected [dict get $model $quantity]
            set value [dict get $measured $name]
            if {$expected == 0} {
                ::asxcap::fail 423 "ac check [dict get $geometry name]: model $quantity is zero at $frequency Hz"
            }
            lappend rows [list $frequency $quantity $expected $value \
                [expr {100.0 * ($value - $expected) / abs($expected)}]]
        }
        incr point
    }
    return $rows
}

proc ::asxcap::accheck::misses {rows} {
    variable limit_pct
    return [::asxcap::rows_beyond $rows 4 $limit_pct]
}

# worst row, led by its magnitude
proc ::asxcap::accheck::worst {rows} {
    if {![llength $rows]} {
        ::asxcap::fail 424 "ac check: no values to pick the worst of"
    }
    return [lindex [lsort -real -decreasing -index 0 [lmap row $rows {list [expr {abs([lindex $row 4])}] {*}$row}]] 0]
}

# The static limit is checked at 1 MHz, from ngspice and from the model,
# against [C].
proc ::asxcap::accheck::run {geometry top} {
    variable static_frequency
    set frequencies [linsert [frequencies $top] 0 $static_frequency]
    set name ac_[dict get $geometry name]
    set results [::asxcap::ngspice::run [list [dict create name $name deck [deck $geometry $frequencies] \
        spiceinit "set num_threads=1\n" expected [expected [llength $frequencies]]]]]
    set measured [dict get $results $name]

    set static [::asxcap::line::static $geometry]
    set model [::asxcap::line::admittance $geometry $static_frequency $static]
    set rows {}
    foreach quantity {Cw11 Cw12 Cw22} entry {C11 C12 C22} {
        set expected [dict get $static $entry]
        foreach source {ngspice model} value [list [dict get $measured ${quantity}_0] [dict get $model $quantity]] {
            lappend rows [list $static_frequency static_$source:$entry $expected $value \
                [expr {100.0 * ($value - $expected) / abs($expected)}]]
        }
    }
    return [concat $rows [compare $geometry $frequencies $measured]]
}
