package require tcltest
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require asxcap

set cases [file join [file dirname [file normalize [info script]]] cases kit]
set files [asxcap::kit::corner_files tt]

proc tt_header {} {
    global files
    return [asxcap::kit::liberty_header [dict get $files lib]]
}

# input values where the cell disagrees with the reference
proc mismatches {cell reference} {
    global files
    set function [asxcap::kit::cell_function [dict get $files verilog] [dict get $files udp] $cell]
    set inputs [dict get $function inputs]
    set expression [lindex [dict get $function function] 1]
    set count [llength $inputs]
    set wrong {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set bits [split [format %0*b $count $code] ""]
        set values {}
        foreach pin $inputs bit $bits {
            dict set values $pin $bit
        }
        set expected [apply [list $inputs [list expr $reference]] {*}$bits]
        if {[asxcap::kit::evaluate $expression $values] != $expected} {
            lappend wrong $values
        }
    }
    return $wrong
}

# liberty header

test kit-1.1 {tt header thresholds} -body {
    set header [tt_header]
    lmap name {
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_derate_from_library
    } {dict get $header $name}
} -result {20 20 80 80 50 50 50 50 1}

test kit-1.2 {tt header units and nominal corner} -body {
    set header [tt_header]
    list [expr {[dict get $header time_unit] == 1e-9}] \
        [expr {[dict get $header capacitive_load_unit] == 1e-12}] \
        [expr {[dict get $header nom_voltage] == 1.2}] \
        [expr {[dict get $header nom_temperature] == 25}]
} -result {1 1 1 1}

test kit-1.3 {tt operating conditions} -body {
    dict get [tt_header] operating_conditions
} -result {name sg13g2_stdcell_typ_1p20V_25C attributes {{process 1} {temperature 25} {voltage 1.2}}}

test kit-1.4 {attributes keep file order and written values} -body {
    set header [tt_header]
    set names [lmap pair [dict get $header attributes] {lindex $pair 0}]
    set load [lsearch $names capacitive_load_unit]
    set derate [lsearch $names slew_derate_from_library]
    list [expr {$load >= 0 && $load < $derate}] \
        [lindex [dict get $header attributes] $load] \
        [lindex [dict get $header attributes] [lsearch $names current_unit]]
} -result {1 {capacitive_load_unit (1,pf)} {current_unit {"1uA"}}}

test kit-1.5 {comments, continuations and skipped groups} -body {
    set small [asxcap::kit::liberty_header [file join $cases comments.lib]]
    list [dict get $small slew_derate_from_library] [dict get $small time_unit] \
        [dict get $small capacitive_load_unit] \
        [dict get $small templates delay_3x2 index_1]
} -result {0.5 1e-12 1e-15 {0.01 0.1 1.0}}

test kit-2.1 {unterminated group names file and line} -body {
    asxcap::kit::liberty_header [file join $cases unterminated.lib]
} -returnCodes error -match regexp -result {unterminated\.lib:3: }

test kit-2.2 {attribute without colon names file and line} -body {
    asxcap::kit::liberty_header [file join $cases no_colon.lib]
} -returnCodes error -match regexp -result {no_colon\.lib:3: }

test kit-2.3 {missing liberty file} -body {
    asxcap::kit::liberty_header [file join $cases missing.lib]
} -returnCodes error -match regexp -result {missing\.lib:0: }

test kit-2.4 {header without slew_derate_from_library} -body {
    asxcap::kit::liberty_header [file join $cases no_derate.lib]
} -returnCodes error -match regexp -result {no_derate\.lib:\d+: .*slew_derate_from_library}

# table grid

test kit-3.1 {inv_2 grid at tt} -body {
    set grid [asxcap::kit::cell_grid [dict get $files lib] sg13g2_inv_2]
    set slews [dict get $grid index_1]
    set loads [dict get $grid index_2]
    list [llength $slews] [lindex $slews 0] [llength $loads] [lindex $loads 0] [lindex $loads end]
} -result {7 0.0186 7 0.001 0.6}

test kit-3.2 {cell index overrides template index} -body {
    asxcap::kit::cell_grid [file join $cases comments.lib] one
} -result {index_1 {0.01 0.1 1.0} index_2 {0.002 0.2}}

test kit-3.3 {unknown cell} -body {
    asxcap::kit::cell_grid [dict get $files lib] sg13g2_nokit
} -returnCodes error -match regexp -result {typ_1p20V_25C\.lib:\d+: no cell}

# cell function

test kit-4.1 {inv_2} -body {
    mismatches sg13g2_inv_2 {!$A}
} -result {}

test kit-4.2 {nand2_2} -body {
    mismatches sg13g2_nand2_2 {!($A && $B)}
} -result {}

test kit-4.3 {a21oi_1} -body {
    mismatches sg13g2_a21oi_1 {!(($A1 && $A2) || $B1)}
} -result {}

test kit-4.4 {xor2_1} -body {
    mismatches sg13g2_xor2_1 {$A ^ $B}
} -result {}

test kit-4.5 {buf_8} -body {
    mismatches sg13g2_buf_8 {$A}
} -result {}

test kit-4.6 {mux2_1 from the kit's primitive} -body {
    mismatches sg13g2_mux2_1 {$S ? $A1 : $A0}
} -result {}

test kit-4.7 {ports keep header order} -body {
    set function [asxcap::kit::cell_function [dict get $files verilog] [dict get $files udp] sg13g2_a21oi_1]
    list [dict get $function inputs] [dict get $function outputs]
} -result {{A1 A2 B1} Y}

test kit-4.8 {unknown cell} -body {
    asxcap::kit::cell_function [dict get $files verilog] [dict get $files udp] sg13g2_nokit
} -returnCodes error -match regexp -result {sg13g2_stdcell\.v:\d+: no module}

test kit-4.9 {unknown primitive names file and line} -body {
    asxcap::kit::cell_function [file join $cases unknown_primitive.v] [dict get $files udp] unknown_primitive
} -returnCodes error -match regexp -result {unknown_primitive\.v:6: unknown primitive foo}

test kit-4.10 {sequential primitive} -body {
    asxcap::kit::cell_function [file join $cases latch.v] [dict get $files udp] latch
} -returnCodes error -match regexp -result {sg13g2_udp\.v:\d+: primitive ihp_latch is sequential}

# expressions

test kit-5.1 {precedence} -body {
    list [asxcap::kit::evaluate {!A&B} {A 0 B 0}] \
        [asxcap::kit::evaluate {A|B&C} {A 1 B 0 C 0}] \
        [asxcap::kit::evaluate {A^B&C} {A 1 B 1 C 0}] \
        [asxcap::kit::evaluate {A|B^C} {A 1 B 0 C 1}] \
        [asxcap::kit::evaluate {!(A|B)} {A 0 B 1}]
} -result {0 1 1 1 0}

test kit-5.2 {unknown pin} -body {
    asxcap::kit::evaluate {A&C} {A 1 B 0}
} -returnCodes error -match glob -result {unknown pin C*}

# netlist, layout and corners

test kit-6.1 {inv_2 ports} -body {
    asxcap::kit::subckt [dict get $files netlist] sg13g2_inv_2
} -result {ports {Y A VDD VSS}}

test kit-6.2 {inv_2 area} -body {
    expr {abs([asxcap::kit::area [dict get $files lef] sg13g2_inv_2] - 1.92 * 3.78) < 1e-9}
} -result 1

test kit-6.3 {unknown corner} -body {
    asxcap::kit::corner_files nokit
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

# each corner's header is copied from the kit Liberty of its supply and temperature
test kit-6.4 {ss and ff headers: supply, temperature and operating conditions of their kit Liberty} -body {
    lmap corner {ss ff} {
        set context [asxcap::nldm::corner $corner]
        set header [dict get $context header]
        list $corner [dict get $context vdd] [dict get $context temp] \
            [file tail [dict get $context files lib]] [dict get $context files section] \
            [dict get $header nom_voltage] [dict get $header nom_temperature] \
            [dict get $header operating_conditions]
    }
} -result {{ss 1.08 125 sg13g2_stdcell_slow_1p08V_125C.lib mos_ss 1.08 125 {name sg13g2_stdcell_slow_1p08V_125C\
 attributes {{process 1} {temperature 125} {voltage 1.08}}}} {ff 1.32 -40 sg13g2_stdcell_fast_1p32V_m40C.lib mos_ff\
 1.32 -40 {name sg13g2_stdcell_fast_1p32V_m40C attributes {{process 1} {temperature -40} {voltage 1.32}}}}}

# a corner whose Liberty the kit lacks: a copy of the corner table with one
# more corner, nokit, naming a file the kit does not have
test kit-6.5 {a corner with no kit Liberty fails, naming the corner} -setup {
    set saved $asxcap::kit::corners
    dict set asxcap::kit::corners nokit {lib sg13g2_stdcell_nokit.lib section mos_tt vdd 1.2 temp 25}
} -body {
    asxcap::nldm::corner nokit
} -cleanup {
    set asxcap::kit::corners $saved
} -returnCodes error -match glob -result {corner nokit: the kit has no Liberty */sg13g2_stdcell_nokit.lib}

test kit-6.6 {a corner whose kit Liberty names another supply fails} -setup {
    set saved $asxcap::kit::corners
    dict set asxcap::kit::corners nokit {lib sg13g2_stdcell_slow_1p08V_125C.lib section mos_ss vdd 1.2 temp 125}
} -body {
    asxcap::nldm::corner nokit
} -cleanup {
    set asxcap::kit::corners $saved
} -returnCodes error -result {corner nokit: the kit Liberty gives nom_voltage 1.08, the corner 1.2}

test kit-6.7 {a corner whose kit Liberty names another temperature fails} -setup {
    set saved $asxcap::kit::corners
    dict set asxcap::kit::corners nokit {lib sg13g2_stdcell_fast_1p32V_m40C.lib section mos_ff vdd 1.32 temp 25}
} -body {
    asxcap::nldm::corner nokit
} -cleanup {
    set asxcap::kit::corners $saved
} -returnCodes error -result {corner nokit: the kit Liberty gives nom_temperature -40, the corner 25}

cleanupTests
