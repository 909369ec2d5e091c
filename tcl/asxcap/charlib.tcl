namespace eval ::asxcap::charlib {
    # CharLib's unit names for the kit's time and load units
    variable time_units {1e-09 ns 1e-12 ps}
    variable load_units {1e-12 pF 1e-15 fF}
}

# A function tree as CharLib reads it. CharLib evaluates the expression in
# Python with ~ turned into "not", which binds looser than & and |, so every
# negation and every operation is put in parentheses.
proc ::asxcap::charlib::expression {tree} {
    set kind [lindex $tree 0]
    switch -- $kind {
        in {
            return [lindex $tree 1]
        }
        not {
            return "(~[expression [lindex $tree 1]])"
        }
    }
    set symbol [dict get {and & or | xor ^} $kind]
    return "([join [lmap child [lrange $tree 1 end] {expression $child}] $symbol])"
}

proc ::asxcap::charlib::unit {table value what} {
    foreach {scale name} $table {
        if {abs($value - $scale) <= 1e-9 * $scale} {
            return $name
        }
    }
    ::asxcap::fail 1151 "charlib: the kit's $what unit is $value, which CharLib's configuration is not written for"
}

# CharLib takes one threshold for each pair of rise and fall attributes.
proc ::asxcap::charlib::threshold {header first second} {
    set low [dict get $header $first]
    set high [dict get $header $second]
    if {$low != $high} {
        ::asxcap::fail 1152 "charlib: the kit's $first is $low and $second is $high, and CharLib takes one value for both"
    }
    return [expr {$low / 100.0}]
}

# the whole ramp time of a table slew, which is CharLib's slew
proc ::asxcap::charlib::ramp {header slew} {
    set span [expr {([dict get $header slew_upper_threshold_pct_rise]
        - [dict get $header slew_lower_threshold_pct_rise]) / 100.0}]
    return [format %.10g [expr {$slew * [dict get $header slew_derate_from_library] / $span}]]
}

# CharLib reads one netlist for every cell, so the subcircuits that the decks
# include are joined into one file beside the configuration
proc ::asxcap::charlib::netlist {context cells} {
    set texts [lmap cell $cells {::asxcap::read_file [::asxcap::kit::reduced $context $cell]}]
    return [join $texts \n]
}

proc ::asxcap::charlib::configuration {context cells results netlist} {
    set header [dict get $context header]
    set files [dict get $context files]
    set low [threshold $header slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall]
    set high [threshold $header slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall]
    set rising [threshold $header input_threshold_pct_rise output_threshold_pct_rise]
    set falling [threshold $header input_threshold_pct_fall output_threshold_pct_fall]
    set time [unit $::asxcap::charlib::time_units [dict get $header time_unit] time]
    set load [unit $::asxcap::charlib::load_units [dict get $header capacitive_load_unit] load]

    set lines [list "settings:" \
        "  lib_name: charlib_[dict get $header name]" \
        "  results_dir: $results" \
        "  simulator: ngspice-shared" \
        "  units:" "    time: $time" "    voltage: V" "    current: uA" "    capacitance: $load" \
        "    pulling_resistance: kOhm" "    leakage_power: nW" \
        "  named_nodes:" \
        "    vdd:" "      name: VDD" "      voltage: [dict get $context vdd]" \
        "    vss:" "      name: VSS" "      voltage: 0" \
        "  logic_thresholds:" \
        "    low: $low" "    high: $high" "    low_to_high: $rising" "    high_to_low: $falling" \
        "  temperature: [dict get $context temp]" \
        "  nom_process: [dict get $header nom_process]" \
        "  nom_voltage: [dict get $context vdd]" \
        "  nom_temperature: [dict get $context temp]"]
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
            output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        lappend lines "  $name: [dict get $header $name]"
    }
    lappend lines "  cell_defaults:" "    models:" \
        "      - [dict get $files models] [dict get $files section]" \
        "    netlist: $netlist" "cells:"

    foreach cell $cells {
        set function [::asxcap::kit::cell_function [dict get $files verilog] [dict get $files udp] $cell]
        set inputs [dict get $function inputs]
        set outputs [dict get $function outputs]
        set ports [::asxcap::kit::ports $context $cell]
        set others [lsort [lmap port $ports {expr {$port in [concat $inputs $outputs] ? [continue] : $port}}]]
        if {$others ne {VDD VSS}} {
            ::asxcap::fail 1153 "charlib: $cell has ports '$others' besides its inputs and outputs, and CharLib\
                is given VDD and VSS"
        }
        set grid [::asxcap::kit::cell_grid [dict get $files lib] $cell]
        lappend lines "  $cell:" \
            "    inputs: \[[join $inputs {, }]\]" \
            "    outputs: \[[join $outputs {, }]\]" \
            "    functions:"
        dict for {output text} [dict get $function function] {
            lappend lines "      - $output=[expression [::asxcap::verilog::parse $text]]"
        }
        lappend lines "    area: [::asxcap::format_number [::asxcap::kit::area [dict get $files lef] $cell]]" \
            "    slews: \[[join [lmap slew [dict get $grid index_1] {ramp $header $slew}] {, }]\]" \
            "    loads: \[[join [dict get $grid index_2] {, }]\]"
    }
    return "[join $lines \n]\n"
}
