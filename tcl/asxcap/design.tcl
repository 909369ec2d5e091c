namespace eval ::asxcap::design {
    variable net_fields {net driver arc length_um load_ff receiver aggressor aggressor_driver}
}

# the one Verilog netlist of a design folder
proc ::asxcap::design::netlist_path {folder} {
    set found [lsort [glob -nocomplain -directory $folder *.v]]
    if {[llength $found] != 1} {
        ::asxcap::fail 1000 "design: $folder holds [llength $found] Verilog netlists, not one"
    }
    return [lindex $found 0]
}

# A flat gate-level module: port and wire declarations and cell instances
# with named connections, one bit each.
proc ::asxcap::design::read_netlist {path} {
    set text [::asxcap::read_file $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text " " text
    regsub -all {\mendmodule\M} $text ";" text

    set name ""
    set ports {}
    set directions [dict create]
    set wires {}
    set instances [dict create]
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        if {[string first "\[" $statement] >= 0} {
            ::asxcap::fail 1001 "design: $path: buses are not read: '$statement'"
        }
        if {[regexp {^module (\w+) ?\((.*)\)$} $statement -> module port_text]} {
            if {$name ne ""} {
                ::asxcap::fail 1002 "design: $path holds more than one module"
            }
            set name $module
            set ports [name_list $path $port_text]
        } elseif {[regexp {^(input|output|wire) (.*)$} $statement -> kind names]} {
            foreach net [name_list $path $names] {
                if {$kind eq "wire"} {
                    lappend wires $net
                } elseif {$net ni $ports} {
                    ::asxcap::fail 1003 "design: $path: $net is declared $kind but is not a port of $name"
                } else {
                    dict set directions $net $kind
                }
            }
        } elseif {[regexp {^(\w+) (\w+) ?\((.*)\)$} $statement -> cell instance pin_text]} {
            if {[dict exists $instances $instance]} {
                ::asxcap::fail 1004 "design: $path: instance $instance is given twice"
            }
            set pins [dict create]
            foreach connection [split $pin_text ,] {
                if {![regexp {^\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*$} $connection -> pin net]} {
                    ::asxcap::fail 1005 "design: $path: instance $instance has the connection '[string trim $connection]', not .PIN(NET)"
                }
                dict set pins $pin $net
            }
            dict set instances $instance [dict create cell $cell pins $pins]
        } else {
            ::asxcap::fail 1006 "design: $path: cannot read '$statement'"
        }
    }
    if {$name eq ""} {
        ::asxcap::fail 1007 "design: $path holds no module"
    }
    foreach port $ports {
        if {![dict exists $directions $port]} {
            ::asxcap::fail 1008 "design: $path: port $port of $name has no direction"
        }
    }

    # what each net connects
    set nets [dict create]
    foreach port $ports {
        dict lappend nets $port [list port $port]
    }
    dict for {instance entry} $instances {
        dict for {pin net} [dict get $entry pins] {
            if {$net ni $ports && $net ni $wires} {
                ::asxcap::fail 1009 "design: $path: $instance/$pin connects $net, which is neither a port nor a wire"
            }
            dict lappend nets $net [list pin $instance $pin]
        }
    }
    return [dict create path $path name $name ports $directions instances $instances nets $nets]
}

proc ::asxcap::design::name_list {path text} {
    set names {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![regexp {^\w+$} $word]} {
            ::asxcap::fail 1010 "design: $path: cannot read the name list '$text'"
        }
        lappend names $word
    }
    return $names
}

# The victim net runs from its driver to its receiver and connects nothing
# else. The aggressor net runs from its driver to one far end, a port or an
# instance input.
proc ::asxcap::design::read_nets {path netlist} {
    variable net_fields
    set rows {}
    set used {}
    foreach {number line} [::asxcap::data_lines $path] {
        set where "$path:$number"
        if {[llength $line] != [llength $net_fields]} {
            ::asxcap::fail 1011 "design: $where: [llength $line] fields, expected [llength $net_fields] ([join $net_fields])"
        }
        set row [dict create {*}[concat {*}[lmap field $net_fields value $line {list $field $value}]]]
        foreach field {length_um load_ff} {
            set value [dict get $row $field]
            if {![::asxcap::is_number $value] || $value < 0 || ($field eq "length_um" && $value == 0)} {
                ::asxcap::fail 1012 "design: $where: $field '$value' is not a [expr {$field eq "length_um" ? "positive" : "non-negative"}] number"
            }
        }
        if {![regexp {^\w+$} [dict get $row arc]]} {
            ::asxcap::fail 1013 "design: $where: arc '[dict get $row arc]' is not a table name prefix"
        }
        foreach field {driver receiver aggressor_driver} {
            if {![regexp {^(\w+)/(\w+)$} [dict get $row $field] -> instance pin]} {
                ::asxcap::fail 1014 "design: $where: $field '[dict get $row $field]' is not INSTANCE/PIN"
            }
            if {![dict exists $netlist instances $instance pins $pin]} {
                ::asxcap::fail 1015 "design: $where: [dict get $netlist name] has no pin $instance/$pin"
            }
        }
        foreach field {net aggressor} {
            set net [dict get $row $field]
            if {![dict exists $netlist nets $net]} {
                ::asxcap::fail 1016 "design: $where: [dict get $netlist name] has no net $net"
            }
            if {$net in $used} {
                ::asxcap::fail 1017 "design: $where: net $net is given a line twice"
            }
            lappend used $net
        }

        set victim [connections $netlist [dict get $row net]]
        set wanted [list [pin_entry [dict get $row driver]] [pin_entry [dict get $row receiver]]]
        if {[lsort $victim] ne [lsort $wanted]} {
            ::asxcap::fail 1018 "design: $where: net [dict get $row net] connects [describe $victim], not only [describe $wanted]"
        }
        set aggressor [connections $netlist [dict get $row aggressor]]
        set driver [pin_entry [dict get $row aggressor_driver]]
        set far [lsearch -all -inline -not -exact $aggressor $driver]
        if {$driver ni $aggressor || [llength $far] != 1} {
            ::asxcap::fail 1019 "design: $where: net [dict get $row aggressor] connects [describe $aggressor], not its driver [dict get $row aggressor_driver] and one far end"
        }
        dict set row aggressor_far [lindex $far 0]
        dict set row load_f [expr {[dict get $row load_ff] * 1e-15}]
        lappend rows $row
    }
    if {![llength $rows]} {
        ::asxcap::fail 1020 "design: $path lists no nets"
    }
    return $rows
}

proc ::asxcap::design::connections {netlist net} {
    return [dict get $netlist nets $net]
}

proc ::asxcap::design::pin_entry {text} {
    return [list pin {*}[split $text /]]
}

proc ::asxcap::design::describe {entries} {
    return [join [lmap entry $entries {
        expr {[lindex $entry 0] eq "port" ? "port [lindex $entry 1]" : [join [lrange $entry 1 2] /]}
    }] ", "]
}

# Directions of the pins on the lines, from the kit's own cell functions. A
# driver must be a cell output and a receiver a cell input.
proc ::asxcap::design::check_directions {context netlist rows} {
    set files [dict get $context files]
    set functions [dict create]
    foreach row $rows {
        foreach {field wanted} {driver output receiver input aggressor_driver output} {
            lassign [split [dict get $row $field] /] instance pin
            if {[pin_direction $files functions $netlist $instance $pin] ne $wanted} {
                ::asxcap::fail 1021 "design: $field [dict get $row $field] of net [dict get $row net] is not a cell $wanted"
            }
        }
        set far [dict get $row aggressor_far]
        if {[lindex $far 0] eq "pin"} {
            lassign [lrange $far 1 2] instance pin
            if {[pin_direction $files functions $netlist $instance $pin] ne "input"} {
                ::asxcap::fail 1022 "design: the far end $instance/$pin of net [dict get $row aggressor] is not a cell input"
            }
        } elseif {[dict get $netlist ports [lindex $far 1]] ne "output"} {
            ::asxcap::fail 1023 "design: the far end of net [dict get $row aggressor] is the input port [lindex $far 1]"
        }
    }
}

proc ::asxcap::design::pin_direction {files functions_name netlist instance pin} {
    upvar 1 $functions_name functions
    set cell [dict get $netlist instances $instance cell]
    if {![dict exists $functions $cell]} {
        dict set functions $cell [::asxcap::kit::cell_function [dict get $files verilog] [dict get $files udp] $cell]
    }
    set function [dict get $functions $cell]
    if {$pin in [dict get $function inputs]} {
        return input
    }
    if {[dict exists $function function $pin]} {
        return output
    }
    return none
}

proc ::asxcap::design::read {folder context} {
    set netlist [read_netlist [netlist_path $folder]]
    set rows [read_nets [file join $folder nets.txt] $netlist]
    check_directions $context $netlist $rows
    return [dict create netlist $netlist nets $rows]
}
