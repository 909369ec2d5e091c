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

# One output edge of a driver: a triple, or () where its table is left out
# or absent.
proc ::asxcap::sdf::edge_entry {data row arc out_edge where} {
    if {[dict exists $data direct [dict get $row net] $out_edge]} {
        set values [dict get $data direct [dict get $row net] $out_edge]
        return [list [triple $where [dict get $values helped_delay] [dict get $values quiet_delay] \
            [dict get $values hurt_delay]] ""]
    }
    set input_edge [expr {[dict get $arc sense] eq "positive_unate" ? $out_edge
        : [::asxcap::xtalk::opposite $out_edge]}]
    set name [dict get $row arc]_$input_edge
    if {$name in [dict get $data left_out]} {
        return [list () "$where: $name is left out, its playback having missed"]
    }
    if {![dict exists $data tables $name]} {
        return [list () "$where: $name is not in the tables"]
    }
    set table [dict get $data tables $name]
    check_table $name $table
    if {[dict get $table victim arc] ne $arc || [dict get $table out_edge] ne $out_edge} {
        ::asxcap::fail 1067 "sdf: table $name holds [dict get $table victim arc] to [dict get $table out_edge],\
            not the kit's arc $arc to $out_edge"
    }
    set length [dict get $row length_um]
    set load [dict get $row load_f]
    check_domain $where $name $table $length $load
    set values [::asxcap::xtalk::read_table $table $length $load "tables [dict get $data file], table $name"]
    return [list [triple $where [dict get $values helped_delay] [dict get $values quiet_delay] \
        [dict get $values hurt_delay]] ""]
}

# Each driver's IOPATH carries the whole delay from its input to the line's
# far end, so every victim net's INTERCONNECT is zero.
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
    set notes {}
    set interconnects {}
    foreach row [dict get $design nets] {
        lassign [split [dict get $row driver] /] instance output
        set arc [victim_arc $context $row $netlist]
        set entries {}
        foreach out_edge {rise fall} {
            set where "$instance [dict get $arc pin] to $output $out_edge"
            lassign [edge_entry $data $row $arc $out_edge $where] entry note
            lappend entries $entry
            if {$note ne ""} {
                lappend notes $note
            }
        }
        set iopath "(IOPATH [dict get $arc pin] $output [join $entries])"
        # an edge that OpenSTA takes from the Liberty keeps its wire delay from the SPEF
        set wires [lmap entry $entries {expr {$entry eq "()" ? "()" : "(0:0:0)"}}]
        if {[dict size [dict get $arc state]]} {
            set iopath "(COND [::asxcap::nldm::sdf_cond [dict get $arc state]] $iopath)"
        }
        lappend lines "  (CELL" \
            "    (CELLTYPE \"[dict get $netlist instances $instance cell]\")" \
            "    (INSTANCE $instance)" \
            "    (DELAY" "      (ABSOLUTE" "        $iopath" "      )" "    )" "  )"
        lappend interconnects "        (INTERCONNECT [dict get $row driver] [dict get $row receiver] [join $wires])"
    }
    lappend lines "  (CELL" \
        "    (CELLTYPE \"[dict get $netlist name]\")" \
        "    (INSTANCE)" \
        "    (DELAY" "      (ABSOLUTE" {*}$interconnects "      )" "    )" "  )" ")"
    return [dict create text "[join $lines \n]\n" notes $notes]
}
