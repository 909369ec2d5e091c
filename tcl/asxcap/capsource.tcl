package require json

namespace eval ::asxcap::capsource {
    # closed form against the solver, per entry
    variable limit_pct 10.0
    variable entries {cg1 cg2 cm}
}

proc ::asxcap::capsource::read_geometries {path} {
    set geometries [dict create]
    set header {}
    foreach {number line} [::asxcap::data_lines $path] {
        if {![llength $header]} {
            set header [regexp -all -inline {\S+} $line]
            if {[join $header] ne [join $::asxcap::line::keys]} {
                ::asxcap::fail 430 "$path:$number: header must be '$::asxcap::line::keys'"
            }
            continue
        }
        if {[llength $line] != [llength $header]} {
            ::asxcap::fail 431 "$path:$number: [llength $line] fields, expected [llength $header]"
        }
        set values [dict create]
        foreach key $header value $line {
            dict set values $key $value
        }
        set name [dict get $values name]
        if {[dict exists $geometries $name]} {
            ::asxcap::fail 432 "$path:$number: geometry $name is given twice"
        }
        if {[catch {::asxcap::line::geometry $values} geometry]} {
            ::asxcap::fail 433 "$path:$number: $geometry"
        }
        dict set geometries $name $geometry
    }
    if {![dict size $geometries]} {
        ::asxcap::fail 434 "$path: no geometries"
    }
    return $geometries
}

proc ::asxcap::capsource::read_solver {path} {
    variable entries
    if {[catch {json::json2dict [::asxcap::read_file $path]} result]} {
        ::asxcap::fail 435 "$path: not a solver result ($result)"
    }
    set values [dict create]
    foreach entry $entries {
        set key ${entry}_f_per_m
        if {![dict exists $result $key]} {
            ::asxcap::fail 436 "$path: $key is missing"
        }
        set value [dict get $result $key]
        if {![::asxcap::is_number $value] || $value <= 0} {
            ::asxcap::fail 437 "$path: $key '$value' is not a positive number"
        }
        dict set values $entry $value
    }
    dict set values name [dict get $result name]
    if {[dict exists $result seconds]} {
        dict set values seconds [dict get $result seconds]
    }
    return $values
}

proc ::asxcap::capsource::solver_path {folder name} {
    return [file join $folder $name.json]
}

# error in percent of the solver
proc ::asxcap::capsource::compare {static solver} {
    variable entries
    set rows {}
    foreach entry $entries {
        set closed [dict get $static $entry]
        set reference [dict get $solver $entry]
        lappend rows [list $entry $closed $reference [expr {100.0 * ($closed - $reference) / $reference}]]
    }
    return $rows
}

proc ::asxcap::capsource::misses {rows} {
    variable limit_pct
    return [::asxcap::rows_beyond $rows 3 $limit_pct]
}

# the substrate admittance stays the closed form's either way
proc ::asxcap::capsource::choose {geometry folder} {
    set name [dict get $geometry name]
    set path [solver_path $folder $name]
    if {![file isfile $path]} {
        ::asxcap::fail 438 "line $name has no solver result ($path), so no deck may use it"
    }
    set solver [read_solver $path]
    set static [::asxcap::line::static $geometry]
    set missed [misses [compare $static $solver]]
    if {[llength $missed]} {
        set source solver
        set reason "closed form misses the solver by [join [lmap row $missed {format {%s %+.1f%%} [lindex $row 0] [lindex $row 3]}] {, }]"
        set values $solver
    } else {
        set source closed_form
        set reason "closed form within $::asxcap::capsource::limit_pct% of the solver on every entry"
        set values $static
    }
    set cg1 [dict get $values cg1]
    set cg2 [dict get $values cg2]
    set cm [dict get $values cm]
    return [dict create name $name source $source reason $reason cg1 $cg1 cg2 $cg2 cm $cm \
        C11 [expr {$cg1 + $cm}] C12 [expr {-$cm}] C22 [expr {$cg2 + $cm}]]
}

# pending rows

proc ::asxcap::capsource::pending_row {name missed} {
    return [list solver:$name "closed form misses the solver by\
        [join [lmap row $missed {format {%s %+.1f%%} [lindex $row 0] [lindex $row 3]}] {, }]"]
}

proc ::asxcap::capsource::disagreements {expected rows} {
    set listed [dict create]
    foreach row $rows {
        if {[string match solver:* [lindex $row 0]]} {
            dict set listed {*}$row
        }
    }
    return [::asxcap::pending::disagreements $expected $listed comparison "its geometry does not miss"]
}

# geometry tables

proc ::asxcap::capsource::expand_specs {path stack} {
    set geometries [dict create]
    foreach {number line} [::asxcap::data_lines $path] {
        set values [lassign $line name kind]
        if {[llength $values] % 2} {
            ::asxcap::fail 439 "$path:$number: values must come as name and value pairs"
        }
        if {[dict exists $geometries $name]} {
            ::asxcap::fail 440 "$path:$number: geometry $name is given twice"
        }
        switch -- $kind {
            explicit {
                set geometry [dict merge [dict create name $name] $values]
            }
            stack {
                foreach key {layer width1 width2 spacing} {
                    if {![dict exists $values $key]} {
                        ::asxcap::fail 441 "$path:$number: a stack row needs $key"
                    }
                }
                foreach key {width1 width2 spacing} {
                    if {![::asxcap::is_number [dict get $values $key]] || [dict get $values $key] <= 0} {
                        ::asxcap::fail 442 "$path:$number: $key '[dict get $values $key]' is not a positive number"
                    }
                }
                if {[catch {::asxcap::stack::line_geometry $stack [dict get $values layer] [dict get $values spacing]} geometry]} {
                    ::asxcap::fail 443 "$path:$number: $geometry"
                }
                dict unset geometry sources
                dict set geometry name $name
                set width [dict get $geometry w1_um]
                dict set geometry w1_um [format %.6g [expr {$width * [dict get $values width1]}]]
                dict set geometry w2_um [format %.6g [expr {$width * [dict get $values width2]}]]
            }
            default {
                ::asxcap::fail 444 "$path:$number: kind '$kind' is neither explicit nor stack"
            }
        }
        if {[catch {::asxcap::line::geometry $geometry} geometry]} {
            ::asxcap::fail 445 "$path:$number: $geometry"
        }
        dict set geometries $name $geometry
    }
    return $geometries
}

proc ::asxcap::capsource::table_text {geometries source} {
    set keys $::asxcap::line::keys
    set rows [list $keys]
    dict for {name geometry} $geometries {
        lappend rows [lmap key $keys {dict get $geometry $key}]
    }
    set widths [lmap key $keys {string length $key}]
    foreach row $rows {
        set widths [lmap width $widths value $row {expr {max($width, [string length $value])}}]
    }
    set lines [list "# written by bin/asxcap geometries from $source and the kit stack"]
    foreach row $rows {
        lappend lines [string trimright [join [lmap width $widths value $row {format %-*s $width $value}] "  "]]
    }
    return "[join $lines \n]\n"
}
