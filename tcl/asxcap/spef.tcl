namespace eval ::asxcap::spef {
    # relative difference allowed between the tables' line and the one built here
    variable line_tolerance 1e-9
}

# The line of the tables' decks, built again from the solver results, so the
# SPEF is cut into the segments that the decks measured with.
proc ::asxcap::spef::line {context provenance layer solver} {
    variable line_tolerance
    if {![dict exists $provenance line segments] || ![dict exists $provenance line layer]} {
        ::asxcap::fail 1030 "spef: the tables' provenance names no line with its layer and segments"
    }
    set built [dict get $provenance line]
    if {[dict get $built layer] ne $layer} {
        ::asxcap::fail 1031 "spef: the tables were built on [dict get $built layer], not $layer"
    }
    set line [::asxcap::xtalk::build_line $context $layer $solver [dict get $built segments]]
    foreach path {{capacitance cg1} {capacitance cg2} {capacitance cm} r1_ohm_per_m r2_ohm_per_m} {
        set here [dict get $line {*}$path]
        set there [expr {[dict exists $built {*}$path] ? [dict get $built {*}$path] : "none"}]
        if {![::asxcap::is_number $there] || abs($here - $there) > $line_tolerance * abs($here)} {
            ::asxcap::fail 1032 "spef: the tables were built with [lindex $path end] $there, the line here has $here"
        }
    }
    return $line
}

# names

proc ::asxcap::spef::name_map {design} {
    set names {}
    foreach row [dict get $design nets] {
        lappend names [dict get $row net] [dict get $row aggressor]
    }
    foreach row [dict get $design nets] {
        foreach field {driver receiver aggressor_driver} {
            lappend names [lindex [split [dict get $row $field] /] 0]
        }
        set far [dict get $row aggressor_far]
        if {[lindex $far 0] eq "pin"} {
            lappend names [lindex $far 1]
        }
    }
    set map [dict create]
    foreach name $names {
        if {![dict exists $map $name]} {
            dict set map $name *[expr {[dict size $map] + 1}]
        }
    }
    return $map
}

proc ::asxcap::spef::pin_node {map instance pin} {
    return [dict get $map $instance]:$pin
}

# node 0 at the driver, node N at the far end, as in line_subckt
proc ::asxcap::spef::nodes {map net near far segments} {
    set nodes [list [pin_node $map {*}[lrange $near 1 2]]]
    for {set index 1} {$index < $segments} {incr index} {
        lappend nodes [dict get $map $net]:$index
    }
    if {[lindex $far 0] eq "port"} {
        lappend nodes [dict get $map [lindex $far 1]]
    } else {
        lappend nodes [pin_node $map {*}[lrange $far 1 2]]
    }
    return $nodes
}

proc ::asxcap::spef::value {number} {
    return [format %.12g $number]
}

# Pi sections with a half segment at each end, as in the decks. Strip 1 is
# the victim and strip 2 the aggressor.
proc ::asxcap::spef::pair {line row map} {
    set segments [dict get $line segments]
    set piece [expr {[dict get $row length_um] * 1e-6 / $segments}]
    set victim [nodes $map [dict get $row net] [::asxcap::design::pin_entry [dict get $row driver]] \
        [::asxcap::design::pin_entry [dict get $row receiver]] $segments]
    set aggressor [nodes $map [dict get $row aggressor] [::asxcap::design::pin_entry [dict get $row aggressor_driver]] \
        [dict get $row aggressor_far] $segments]
    set far_loads [list [dict get $row load_f] $::asxcap::xtalk::aggressor_load]

    set nets [dict create]
    foreach side {0 1} strip {1 2} own [list $victim $aggressor] other [list $aggressor $victim] {
        set ground {}
        set coupling {}
        set resistors {}
        for {set index 0} {$index <= $segments} {incr index} {
            set share [expr {($index == 0 || $index == $segments) ? $piece / 2 : $piece}]
            set capacitance [expr {[dict get $line capacitance cg$strip] * $share}]
            if {$index == $segments} {
                set capacitance [expr {$capacitance + [lindex $far_loads $side]}]
            }
            lappend ground [lindex $own $index] $capacitance
            lappend coupling [lindex $own $index] [lindex $other $index] [expr {[dict get $line capacitance cm] * $share}]
            if {$index < $segments} {
                lappend resistors [lindex $own $index] [lindex $own $index+1] \
                    [expr {[dict get $line r${strip}_ohm_per_m] * $piece}]
            }
        }
        dict set nets $side [dict create ground $ground coupling $coupling resistors $resistors]
    }
    return [list [dict get $nets 0] [dict get $nets 1]]
}

proc ::asxcap::spef::d_net {map name connections parasitics} {
    set total 0.0
    foreach {node capacitance} [dict get $parasitics ground] {
        set total [expr {$total + $capacitance}]
    }
    foreach {node other capacitance} [dict get $parasitics coupling] {
        set total [expr {$total + $capacitance}]
    }
    set lines [list "*D_NET [dict get $map $name] [value [expr {$total * 1e12}]]" "*CONN" {*}$connections "*CAP"]
    set index 0
    foreach {node capacitance} [dict get $parasitics ground] {
        lappend lines "[incr index] $node [value [expr {$capacitance * 1e12}]]"
    }
    foreach {node other capacitance} [dict get $parasitics coupling] {
        lappend lines "[incr index] $node $other [value [expr {$capacitance * 1e12}]]"
    }
    lappend lines "*RES"
    set index 0
    foreach {from to resistance} [dict get $parasitics resistors] {
        lappend lines "[incr index] $from $to [value $resistance]"
    }
    lappend lines "*END"
    return $lines
}

proc ::asxcap::spef::instance_pin {netlist map text direction} {
    lassign [split $text /] instance pin
    return "*I [pin_node $map $instance $pin] $direction *D [dict get $netlist instances $instance cell]"
}

proc ::asxcap::spef::text {design line context command} {
    set netlist [dict get $design netlist]
    set map [name_map $design]
    set capacitance [dict get $line capacitance]
    set lines [list \
        {*SPEF "IEEE 1481-1998"} \
        "*DESIGN \"[dict get $netlist name]\"" \
        "*DATE \"[clock format [clock seconds] -format {%a %b %d %H:%M:%S %Y}]\"" \
        {*VENDOR "asxcap"} \
        {*PROGRAM "asxcap spef"} \
        "*VERSION \"[package present asxcap]\"" \
        {*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"} \
        {*DIVIDER /} \
        {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 NS} \
        {*C_UNIT 1 PF} \
        {*R_UNIT 1 OHM} \
        {*L_UNIT 1 HENRY} \
        "" \
        "// $command" \
        "// [dict get $line name] at corner [dict get $context name], [dict get $context temp] C,\
            [dict get $line segments] pi segments a line" \
        "// \[C\] from the [dict get $capacitance source] ([dict get $capacitance reason]):\
            cg1 [format %.6g [dict get $capacitance cg1]], cg2 [format %.6g [dict get $capacitance cg2]],\
            cm [format %.6g [dict get $capacitance cm]] F/m" \
        "// strip resistance [format %.6g [dict get $line r1_ohm_per_m]] ohm/m at [dict get $context temp] C" \
        "// The substrate branches of the decks' line are left out, because SPEF has no shunt conductance." \
        "// The capacitances go straight to ground, as in the decks' ideal-ground line." \
        "" "*NAME_MAP"]
    dict for {name index} $map {
        lappend lines "$index $name"
    }

    # ports on the lines
    set ports {}
    foreach row [dict get $design nets] {
        set far [dict get $row aggressor_far]
        if {[lindex $far 0] eq "port"} {
            lappend ports [lindex $far 1]
        }
    }
    if {[llength $ports]} {
        lappend lines "" "*PORTS"
        foreach port $ports {
            lappend lines "[dict get $map $port] [expr {[dict get $netlist ports $port] eq "output" ? "O" : "I"}]"
        }
    }

    foreach row [dict get $design nets] {
        lassign [pair $line $row $map] victim aggressor
        set connections [list [instance_pin $netlist $map [dict get $row driver] O] \
            [instance_pin $netlist $map [dict get $row receiver] I]]
        lappend lines "" {*}[d_net $map [dict get $row net] $connections $victim]

        set far [dict get $row aggressor_far]
        set connections [list [instance_pin $netlist $map [dict get $row aggressor_driver] O]]
        if {[lindex $far 0] eq "port"} {
            lappend connections "*P [dict get $map [lindex $far 1]] O"
        } else {
            lappend connections [instance_pin $netlist $map [join [lrange $far 1 2] /] I]
        }
        lappend lines "" {*}[d_net $map [dict get $row aggressor] $connections $aggressor]
    }
    return "[join $lines \n]\n"
}
