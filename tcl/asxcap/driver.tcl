namespace eval ::asxcap::xtalk {
    variable drivers [dict create]
}

# The slope of delay in load is ln 2 times the resistance, and the delay
# extrapolated to no load is the intrinsic delay.
proc ::asxcap::xtalk::driver_fit {load_low delay_low load_high delay_high} {
    foreach value [list $load_low $delay_low $load_high $delay_high] {
        if {![::asxcap::is_number $value]} {
            ::asxcap::fail 670 "xtalk: driver fit on '$value', not a number"
        }
    }
    if {$load_high <= $load_low} {
        ::asxcap::fail 671 "xtalk: driver fit needs two increasing loads, not $load_low and $load_high"
    }
    set slope [expr {($delay_high - $delay_low) / ($load_high - $load_low)}]
    if {$slope <= 0} {
        ::asxcap::fail 672 "xtalk: the delay falls from [format %.4g $delay_low] to [format %.4g $delay_high] s as the load grows"
    }
    return [dict create resistance [expr {$slope / log(2)}] \
        intrinsic [expr {max(0.0, $delay_low - $slope * $load_low)}]]
}

proc ::asxcap::xtalk::driver_key {context cell arc edge} {
    return [list [dict get $context name] $cell [dict get $arc pin] [dict get $arc state] $edge]
}

proc ::asxcap::xtalk::measure_drivers {context wanted} {
    variable drivers
    set jobs {}
    set pending {}
    foreach item $wanted {
        lassign $item cell arc edge slew
        set key [driver_key $context $cell $arc $edge]
        if {[dict exists $drivers $key] || $key in $pending} {
            continue
        }
        set files [dict get $context files]
        set loads [dict get [::asxcap::kit::cell_grid [dict get $files lib] $cell] index_2]
        set points [list [list $slew [lindex $loads 1]] [list $slew [lindex $loads end]]]
        set ports [dict get [::asxcap::kit::subckt [dict get $files netlist] $cell] ports]
        set name driver_[join [list $cell [dict get $arc pin] {*}[dict values [dict get $arc state]] $edge] _]
        lappend jobs [dict create name $name deck [::asxcap::nldm::deck_text $context $cell $ports $arc $edge $points] \
            spiceinit [dict get $context spiceinit] expected [::asxcap::nldm::expected 2]]
        lappend pending $key
        set owners($name) [list $key [expr {[lindex $loads 1] * [dict get $context load_unit]}] \
            [expr {[lindex $loads end] * [dict get $context load_unit]}]]
    }
    if {![llength $jobs]} {
        return
    }
    set results [::asxcap::ngspice::run $jobs]
    foreach job $jobs {
        set name [dict get $job name]
        lassign $owners($name) key low high
        set fit [driver_fit $low [dict get $results $name delay_0] $high [dict get $results $name delay_1]]
        dict set fit capacitance [expr {max(abs([dict get $results $name charge_0]),
            abs([dict get $results $name charge_1])) / [dict get $context vdd]}]
        dict set drivers $key $fit
    }
}

proc ::asxcap::xtalk::driver {context cell arc edge slew} {
    variable drivers
    measure_drivers $context [list [list $cell $arc $edge $slew]]
    return [dict get $drivers [driver_key $context $cell $arc $edge]]
}

# slower of its two edges
proc ::asxcap::xtalk::aggressor_driver {context slew} {
    variable aggressor
    set arc {output X pin A state {} sense positive_unate}
    set rise [driver $context $aggressor $arc rise $slew]
    set fall [driver $context $aggressor $arc fall $slew]
    return [dict create resistance [expr {max([dict get $rise resistance], [dict get $fall resistance])}] \
        intrinsic [expr {max([dict get $rise intrinsic], [dict get $fall intrinsic])}]]
}

# larger of its two edges
proc ::asxcap::xtalk::receiver_capacitance {context slew} {
    variable receiver
    set arc {output Y pin A state {} sense negative_unate}
    return [expr {max([dict get [driver $context $receiver $arc rise $slew] capacitance],
        [dict get [driver $context $receiver $arc fall $slew] capacitance])}]
}

proc ::asxcap::xtalk::fixed_drivers {slew} {
    variable aggressor
    variable receiver
    set found {}
    foreach edge {rise fall} {
        lappend found [list $aggressor {output X pin A state {} sense positive_unate} $edge $slew] \
            [list $receiver {output Y pin A state {} sense negative_unate} $edge $slew]
    }
    return $found
}
