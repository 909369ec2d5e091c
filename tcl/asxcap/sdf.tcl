namespace eval ::asxcap::sdf {
    variable table_keys {victim out_edge lengths_um loads_f points}
}

# tables file

# The file is a Tcl script, so it is run in a safe interpreter of its own and
# cannot touch the caller's variables.
proc ::asxcap::sdf::load_tables {path corner} {
    set text [::asxcap::read_file $path]
    set interpreter [interp create -safe]
    try {
        if {[catch {$interpreter eval $text} message]} {
            ::asxcap::fail 1050 "tables: $path cannot be read: [string range $message 0 200]"
        }
        if {![$interpreter eval [list info exists xtalk($corner)]]} {
            ::asxcap::fail 1051 "tables: $path holds no crosstalk tables for $corner"
        }
        set data [$interpreter eval [list set xtalk($corner)]]
    } finally {
        interp delete $interpreter
    }
    if {[catch {dict size $data}]} {
        ::asxcap::fail 1052 "tables: $path: the tables of $corner are not a dict"
    }

    # a file without left_out comes from before playback misses were marked
    foreach key {provenance tables left_out} {
        if {![dict exists $data $key]} {
            ::asxcap::fail 1053 "tables: $path: the tables of $corner have no $key"
        }
    }
    set made [expr {[dict exists $data provenance corner] ? "corner '[dict get $data provenance corner]'" : "no corner"}]
    if {![dict exists $data provenance corner] || [dict get $data provenance corner] ne $corner} {
        ::asxcap::fail 1054 "tables: $path: the tables stored as xtalk($corner) name $made in their provenance,\
            and corner $corner was asked for"
    }
    dict set data file $path
    return $data
}

proc ::asxcap::sdf::check_table {name table} {
    variable table_keys
    foreach key $table_keys {
        if {[catch {dict exists $table $key} present] || !$present} {
            ::asxcap::fail 1055 "sdf: table $name has no $key"
        }
    }
    foreach axis {lengths_um loads_f} {
        set values [dict get $table $axis]
        if {![llength $values] || [llength [lmap value $values {expr {[::asxcap::is_number $value] ? [continue] : $value}}]]} {
            ::asxcap::fail 1056 "sdf: table $name has the $axis axis '$values'"
        }
    }
    if {[catch {dict size [dict get $table points]}]} {
        ::asxcap::fail 1057 "sdf: table $name has points that are not a dict"
    }
    foreach length [dict get $table lengths_um] {
        foreach load [dict get $table loads_f] {
            if {![dict exists $table points [list $length $load]]} {
                ::asxcap::fail 1058 "sdf: table $name has no point at $length um and $load F"
            }
            set point [dict get $table points [list $length $load]]
            foreach key [list status {*}$::asxcap::xtalk::quantities] {
                if {[catch {dict exists $point $key} present] || !$present} {
                    ::asxcap::fail 1059 "sdf: table $name has no $key at $length um and $load F"
                }
            }
        }
    }
}

# reading

# A point is read only inside the table's ok domain: its grid cell, the one
# that the reader interpolates in, must have four ok corners, as in playback.
proc ::asxcap::sdf::check_domain {where name table length load} {
    set lengths [dict get $table lengths_um]
    set loads [dict get $table loads_f]
    if {$length < [lindex $lengths 0] || $length > [lindex $lengths end]
            || $load < [lindex $loads 0] || $load > [lindex $loads end]} {
        ::asxcap::fail 1060 "sdf: $where: $length um and [format %.4g [expr {$load * 1e15}]] fF lie outside\
            the grid of $name ([lindex $lengths 0] to [lindex $lengths end] um,\
            [format %.4g [expr {[lindex $loads 0] * 1e15}]] to [format %.4g [expr {[lindex $loads end] * 1e15}]] fF),\
            and a table is never extrapolated"
    }
    set i [::asxcap::table::interval $lengths $length]
    set j [::asxcap::table::interval $loads $load]
    set corners {}
    foreach grid_length [lrange $lengths $i $i+1] {
        foreach grid_load [lrange $loads $j $j+1] {
            set status [dict get $table points [list $grid_length $grid_load] status]
            if {$status ne "ok"} {
                lappend corners "$grid_length um and [format %.4g [expr {$grid_load * 1e15}]] fF $status"
            }
        }
    }
    if {[llength $corners]} {
        ::asxcap::fail 1061 "sdf: $where: $length um and [format %.4g [expr {$load * 1e15}]] fF lie outside\
            the ok domain of $name, its grid cell having [join $corners {, }]"
    }
}

proc ::asxcap::sdf::ns {seconds} {
    return [format %.6f [expr {$seconds * 1e9}]]
}

# min:typ:max is helped:quiet:hurt, and a misordered triple is refused,
# never reordered
proc ::asxcap::sdf::triple {where helped quiet hurt} {
    foreach value [list $helped $quiet $hurt] {
        if {![::asxcap::is_number $value]} {
            ::asxcap::fail 1062 "sdf: $where: the delay '$value' is not a number"
        }
    }
    if {$helped > $quiet} {
        ::asxcap::fail 1063 "sdf: $where: the helped delay [format %.3f [expr {$helped * 1e12}]] ps exceeds\
            the quiet delay [format %.3f [expr {$quiet * 1e12}]] ps"
    }
    if {$quiet > $hurt} {
        ::asxcap::fail 1064 "sdf: $where: the quiet delay [format %.3f [expr {$quiet * 1e12}]] ps exceeds\
            the hurt delay [format %.3f [expr {$hurt * 1e12}]] ps"
    }
    return "([ns $helped]:[ns $quiet]:[ns $hurt])"
}

# the kit's victim arc that a table name prefix stands for
proc ::asxcap::sdf::victim_arc {context row netlist} {
    lassign [split [dict get $row driver] /] instance pin
    set cell [dict get $netlist instances $instance cell]
    foreach victim [::asxcap::xtalk::victims $context [list $cell] {}] {
        if {[::asxcap::xtalk::victim_name $victim] eq "[dict get $row arc]_[dict get $victim edge]"} {
            if {[dict get $victim arc output] ne $pin} {
                ::asxcap::fail 1065 "sdf: net [dict get $row net]: arc [dict get $row arc] drives\
                    [dict get $victim arc output], not the driver pin $pin"
            }
            return [dict get $victim arc]
        }
    }
    ::asxcap::fail 1066 "sdf: net [dict get $row net]: [dict get $row arc] is no victim arc of $cell"
}

# arcs

# the cell's arcs for each output and input pin, as the Liberty groups them
proc ::asxcap::sdf::units {context cell} {
    set files [dict get $context files]
    set function [::asxcap::kit::cell_function [dict get $files verilog] [dict get $files udp] $cell]
    set units [dict create]
    foreach arc [::asxcap::nldm::arcs $function] {
        dict lappend units [list [dict get $arc output] [dict get $arc pin]] $arc
    }
    return $units
}

# the table name prefix of an arc, as nets.txt and the tables spell it
proc ::asxcap::sdf::arc_name {cell arc} {
    set state {}
    dict for {pin value} [dict get $arc state] {
        append state _$pin$value
    }
    return ${cell}_[dict get $arc pin]$state
}

proc ::asxcap::sdf::input_edge {arc out_edge} {
    return [expr {[dict get $arc sense] eq "positive_unate" ? $out_edge : [::asxcap::xtalk::opposite $out_edge]}]
}

# The Liberty's group without when holds the largest delay over the states at
# every entry, so its triple spans every state: the least helped, the greatest
# quiet and the greatest hurt delay.
proc ::asxcap::sdf::envelope {triples} {
    lassign [lindex $triples 0] helped quiet hurt
    foreach entry [lrange $triples 1 end] {
        lassign $entry low typical high
        set helped [expr {min($helped, $low)}]
        set quiet [expr {max($quiet, $typical)}]
        set hurt [expr {max($hurt, $high)}]
    }
    return [list $helped $quiet $hurt]
}

# triples

# one arc's edge read from its own table, or a note where the table is left
# out or absent
proc ::asxcap::sdf::table_values {data row arc name out_edge where} {
    set table_name ${name}_[input_edge $arc $out_edge]
    if {$table_name in [dict get $data left_out]} {
        return [list {} "$where: $table_name is left out, its playback having missed"]
    }
    if {![dict exists $data tables $table_name]} {
        return [list {} "$where: $table_name is not in the tables"]
    }
    set table [dict get $data tables $table_name]
    check_table $table_name $table
    if {[dict get $table victim arc] ne $arc || [dict get $table out_edge] ne $out_edge} {
        ::asxcap::fail 1067 "sdf: table $table_name holds [dict get $table victim arc] to [dict get $table out_edge],\
            not the kit's arc $arc to $out_edge"
    }
    set length [dict get $row length_um]
    set load [dict get $row load_f]
    check_domain $where $table_name $table $length $load
    set values [::asxcap::xtalk::read_table $table $length $load "tables [dict get $data file], table $table_name"]
    return [list [lmap key {helped_delay quiet_delay hurt_delay} {dict get $values $key}] ""]
}

# Helped, quiet and hurt delay of one arc at one output edge. The arcs of a
# victim's driver into its net come from case decks (data direct) or from the
# tables. Every other arc has the quiet delay of the path runs (data quiet) in
# all three places, and the tables hold none.
proc ::asxcap::sdf::arc_values {data row instance cell arc out_edge where} {
    set name [arc_name $cell $arc]
    set path_source [dict exists $data direct]
    if {$row ne "" && [dict get $arc output] eq [lindex [split [dict get $row driver] /] 1]} {
        if {!$path_source} {
            return [table_values $data $row $arc $name $out_edge $where]
        }
        if {![dict exists $data direct [dict get $row net] $name $out_edge]} {
            ::asxcap::fail 1071 "sdf: $where: no case deck of ${name}_[input_edge $arc $out_edge]"
        }
        set values [dict get $data direct [dict get $row net] $name $out_edge]
        return [list [lmap key {helped_delay quiet_delay hurt_delay} {dict get $values $key}] ""]
    }
    if {!$path_source} {
        return [list {} ""]
    }
    if {![dict exists $data quiet $instance $name $out_edge]} {
        ::asxcap::fail 1072 "sdf: $where: the path runs give no quiet delay of $name"
    }
    set quiet [dict get $data quiet $instance $name $out_edge]
    return [list [list $quiet $quiet $quiet] ""]
}

# The IOPATH entries of one instance. A pin with several side states gets a
# COND entry for each, with the Liberty's sdf_cond, and a CONDELSE entry for
# the group without when. A plain IOPATH is not used there, because OpenSTA
# matches it to the conditional arcs as well.
proc ::asxcap::sdf::instance_iopaths {context data row instance cell} {
    set iopaths {}
    set notes {}
    dict for {unit arcs} [units $context $cell] {
        lassign $unit output pin
        set conditional [expr {[llength $arcs] > 1}]
        set found [dict create rise {} fall {}]
        foreach arc $arcs {
            set cond [::asxcap::nldm::sdf_cond [dict get $arc state]]
            set entries {}
            foreach out_edge {rise fall} {
                set where "$instance $pin to $output $out_edge[expr {$conditional ? ", COND $cond" : ""}]"
                lassign [arc_values $data $row $instance $cell $arc $out_edge $where] values note
                if {[llength $values]} {
                    lappend entries [triple $where {*}$values]
                    dict lappend found $out_edge $values
                } else {
                    lappend entries ()
                }
                if {$note ne ""} {
                    lappend notes $note
                }
            }
            set text "(IOPATH $pin $output [join $entries])"
            if {$conditional} {
                set text "(COND $cond $text)"
            }
            lappend iopaths [dict create name [arc_name $cell $arc] output $output entries $entries text $text]
        }
        if {!$conditional} {
            continue
        }

        # the group without when
        set entries {}
        foreach out_edge {rise fall} {
            set where "$instance $pin to $output $out_edge, CONDELSE"
            set triples [dict get $found $out_edge]
            if {[llength $triples] == [llength $arcs]} {
                lappend entries [triple $where {*}[envelope $triples]]
            } else {
                lappend entries ()
                if {$row ne ""} {
                    lappend notes "$where: the envelope lacks [expr {[llength $arcs] - [llength $triples]}] of its [llength $arcs] side states"
                }
            }
        }
        lappend iopaths [dict create name "" output $output entries $entries \
            text "(CONDELSE (IOPATH $pin $output [join $entries]))"]
    }
    return [dict create iopaths $iopaths notes $notes]
}

# A wire edge is zero where every IOPATH given carries that edge's delay to the
# far end, and () where OpenSTA takes it from the Liberty and the wire from the
# SPEF.
proc ::asxcap::sdf::wire_entries {iopaths} {
    set wires {}
    foreach index {0 1} {
        set empty [llength [lmap iopath $iopaths {expr {[lindex [dict get $iopath entries] $index] eq "()" ? 1 : [continue]}}]]
        lappend wires [expr {$empty || ![llength $iopaths] ? "()" : "(0:0:0)"}]
    }
    return [join $wires]
}

# Every IOPATH carries the whole delay from its input to the far end of the
# line that its instance drives, so the INTERCONNECT of each victim net and
# of each aggressor net is zero. A victim net's follows the arc that
# nets.txt names.
proc ::asxcap::sdf::text {context design data} {
    if {[dict get $context time_unit] != 1e-9} {
        ::asxcap::fail 1068 "sdf: the Liberty's time unit is [dict get $context time_unit] s, and the SDF is written in ns"
    }
    set netlist [dict get $design netlist]
    set vdd [dict get $context vdd]
    set temp [dict get $context temp]
    set lines [list "(DELAYFILE" \
        "  (SDFVERSION \"3.0\")" \
        "  (DESIGN \"[dict get $netlist name]\")" \
        "  (DATE \"[clock format [clock seconds] -format {%a %b %d %H:%M:%S %Y}]\")" \
        "  (VENDOR \"asxcap\")" \
        "  (PROGRAM \"asxcap sdf\")" \
        "  (VERSION \"[package present asxcap]\")" \
        "  (DIVIDER /)" \
        "  (VOLTAGE $vdd:$vdd:$vdd)" \
        "  (PROCESS \"[dict get $context name]\")" \
        "  (TEMPERATURE $temp:$temp:$temp)" \
        "  (TIMESCALE 1ns)"]
    set drivers [dict create]
    foreach row [dict get $design nets] {
        lassign [split [dict get $row driver] /] instance
        victim_arc $context $row $netlist
        dict set drivers $instance $row
    }

    set notes {}
    set written [dict create]
    dict for {instance entry} [dict get $netlist instances] {
        set cell [dict get $entry cell]
        set row [expr {[dict exists $drivers $instance] ? [dict get $drivers $instance] : ""}]
        if {$row eq "" && ![dict exists $data direct]} {
            lappend notes "$instance drives no victim net, so the tables hold none of its delays"
        }
        set found [instance_iopaths $context $data $row $instance $cell]
        lappend notes {*}[dict get $found notes]
        dict set written $instance [dict get $found iopaths]
        lappend lines "  (CELL" \
            "    (CELLTYPE \"$cell\")" \
            "    (INSTANCE $instance)" \
            "    (DELAY" "      (ABSOLUTE" {*}[lmap iopath [dict get $found iopaths] {
                string cat "        " [dict get $iopath text]
            }] "      )" "    )" "  )"
    }

    set interconnects {}
    foreach row [dict get $design nets] {
        lassign [split [dict get $row driver] /] instance
        set named [lmap iopath [dict get $written $instance] {
            expr {[dict get $iopath name] eq [dict get $row arc] ? $iopath : [continue]}
        }]
        set wires [wire_entries $named]
        lappend interconnects "        (INTERCONNECT [dict get $row driver] [dict get $row receiver] $wires)"

        # an arc into the net without a triple of an edge whose wire is zero is timed without its wire
        foreach index {0 1} edge {rise fall} {
            if {[lindex $wires $index] ne "(0:0:0)"} {
                continue
            }
            foreach iopath [dict get $written $instance] {
                if {[dict get $iopath output] eq [lindex [split [dict get $row driver] /] 1]
                        && [lindex [dict get $iopath entries] $index] eq "()"} {
                    lappend notes "$instance [dict get $iopath text]: no $edge triple, while net [dict get $row net]'s\
                        $edge wire is zero, so OpenSTA times this arc from the Liberty without the wire's delay"
                }
            }
        }

        lassign [split [dict get $row aggressor_driver] /] instance output
        set into [lmap iopath [dict get $written $instance] {
            expr {[dict get $iopath output] eq $output ? $iopath : [continue]}
        }]
        set far [dict get $row aggressor_far]
        set far_name [expr {[lindex $far 0] eq "port" ? [lindex $far 1] : [join [lrange $far 1 2] /]}]
        lappend interconnects "        (INTERCONNECT [dict get $row aggressor_driver] $far_name [wire_entries $into])"
    }
    lappend lines "  (CELL" \
        "    (CELLTYPE \"[dict get $netlist name]\")" \
        "    (INSTANCE)" \
        "    (DELAY" "      (ABSOLUTE" {*}$interconnects "      )" "    )" "  )" ")"
    return [dict create text "[join $lines \n]\n" notes $notes]
}
