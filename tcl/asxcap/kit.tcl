package require Tcl 8.6

namespace eval ::asxcap::kit {
    namespace export root corner_files liberty_header cell_grid cell_function \
        evaluate subckt area

    # the three corners of the specification, each with the kit's Liberty of
    # its supply and temperature and the device models' section
    variable corners {
        tt {lib sg13g2_stdcell_typ_1p20V_25C.lib section mos_tt vdd 1.2 temp 25}
        ss {lib sg13g2_stdcell_slow_1p08V_125C.lib section mos_ss vdd 1.08 temp 125}
        ff {lib sg13g2_stdcell_fast_1p32V_m40C.lib section mos_ff vdd 1.32 temp -40}
    }
}

# errors and files

proc ::asxcap::kit::fail {number path line message} {
    ::asxcap::fail $number "$path:$line: $message"
}

proc ::asxcap::kit::check_file {path} {
    if {![file isfile $path]} {
        fail 200 $path 0 "no such file"
    }
}

proc ::asxcap::kit::open_file {path} {
    check_file $path
    if {[catch {open $path r} channel]} {
        fail 201 $path 0 "cannot open: $channel"
    }
    return $channel
}

proc ::asxcap::kit::number {path line text} {
    set value [string trim $text " \t\""]
    if {![string is double -strict $value]} {
        fail 202 $path $line "'$text' is not a number"
    }
    return $value
}

proc ::asxcap::kit::number_list {path line text} {
    set numbers {}
    foreach field [split [string map {\" " " , " "} $text]] {
        if {$field ne ""} {
            lappend numbers [number $path $line $field]
        }
    }
    if {[llength $numbers] == 0} {
        fail 203 $path $line "no numbers in ($text)"
    }
    return $numbers
}

# kit files

proc ::asxcap::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::asxcap::fail 204 "PDK_ROOT is not set"
    }
    set folder [file normalize [file join $::env(PDK_ROOT) ihp-sg13g2]]
    if {![file isdirectory $folder]} {
        fail 205 $folder 0 "no such folder"
    }
    return $folder
}

proc ::asxcap::kit::corner_files {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        ::asxcap::fail 206 "unknown corner '$corner', expected one of: [dict keys $corners]"
    }
    set root [root]
    set cells [file join $root libs.ref sg13g2_stdcell]
    set ngspice [file join $root libs.tech ngspice]

    set files [dict create \
        lib [file join $cells lib [dict get $corners $corner lib]] \
        models [file join $ngspice models cornerMOSlv.lib] \
        section [dict get $corners $corner section] \
        netlist [file join $cells spice sg13g2_stdcell.spice] \
        verilog [file join $cells verilog sg13g2_stdcell.v] \
        udp [file join $cells verilog sg13g2_udp.v] \
        lef [file join $cells lef sg13g2_stdcell.lef]]
    if {![file isfile [dict get $files lib]]} {
        ::asxcap::fail 208 "corner $corner: the kit has no Liberty [dict get $files lib]"
    }
    dict for {key path} $files {
        if {$key ne "section"} {
            check_file $path
        }
    }

    set folder [file join $ngspice osdi]
    set osdi [lsort [glob -nocomplain -types f -directory $folder *.osdi]]
    if {[llength $osdi] == 0} {
        fail 207 $folder 0 "no *.osdi files"
    }
    dict set files osdi $osdi
    return $files
}

# the corner's supply and temperature must be those of its kit Liberty's header
proc ::asxcap::kit::check_corner {corner header} {
    variable corners
    foreach {key name} {vdd nom_voltage temp nom_temperature} {
        set want [dict get $corners $corner $key]
        if {![dict exists $header $name] || [dict get $header $name] != $want} {
            set have [expr {[dict exists $header $name] ? [dict get $header $name] : "nothing"}]
            ::asxcap::fail 209 "corner $corner: the kit Liberty gives $name $have, the corner $want"
        }
    }
}
