namespace eval ::asxcap::kit {
    variable numeric_attributes {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage nom_temperature nom_process
    }

    variable unit_scales {
        time_unit {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
        voltage_unit {v 1 mv 1e-3 uv 1e-6}
        current_unit {a 1 ma 1e-3 ua 1e-6 na 1e-9 pa 1e-12}
        capacitive_load_unit {f 1 nf 1e-9 pf 1e-12 ff 1e-15}
    }
}

# liberty statements

proc ::asxcap::kit::liberty_reader {path channel {content ""} {position 0} {line 0}} {
    return [dict create path $path channel $channel content $content \
        position $position line $line queue {} comment 0 comment_line 0 \
        quote 0 depth 0 pending "" pending_line 0]
}

proc ::asxcap::kit::liberty_next {reader_name} {
    upvar 1 $reader_name reader
    while {[llength [dict get $reader queue]] == 0} {
        liberty_line reader
    }
    set queue [dict get $reader queue]
    dict set reader queue [lrange $queue 1 end]
    return [lindex $queue 0]
}

proc ::asxcap::kit::liberty_line {reader_name} {
    upvar 1 $reader_name reader
    dict with reader {}
    set emitted {}

    if {$channel ne ""} {
        set more [expr {[gets $channel text] >= 0}]
    } elseif {$position < [string length $content]} {
        set end [string first \n $content $position]
        if {$end < 0} {
            set end [string length $content]
        }
        set text [string range $content $position $end-1]
        set position [expr {$end + 1}]
        set more 1
    } else {
        set more 0
    }
    if {!$more} {
        if {$comment} {
            fail 210 $path $comment_line "comment is not closed"
        }
        if {[string trim $pending] ne ""} {
            fail 211 $path $pending_line "file ends inside a statement"
        }
        dict set reader queue [list [list eof $line {} {}]]
        return
    }
    incr line

    set length [string length $text]
    set continued 0
    for {set i 0} {$i < $length} {incr i} {
        set character [string index $text $i]
        if {$comment} {
            if {$character eq "*" && [string index $text $i+1] eq "/"} {
                set comment 0
                incr i
            }
            continue
        }
        if {$character eq "\\" && [string trim [string range $text $i+1 end]] eq ""} {
            set continued 1
            break
        }
        if {$quote} {
            if {$character eq "\""} {
                set quote 0
            }
            append pending $character
            continue
        }
        if {[string trim $pending] eq "" && ![string is space $character]} {
            set pending_line $line
        }
        switch -- $character {
            "/" {
                if {[string index $text $i+1] eq "*"} {
                    set comment 1
                    set comment_line $line
                    append pending " "
                    incr i
                    continue
                }
            }
            "\"" {
                set quote 1
            }
            "(" {
                incr depth
            }
            ")" {
                incr depth -1
                if {$depth < 0} {
                    fail 212 $path $line "unbalanced ')'"
                }
            }
            ";" {
                if {$depth == 0} {
                    if {[string trim $pending] ne ""} {
                        lappend emitted [liberty_statement $path $pending_line $pending]
                    }
                    set pending ""
                    continue
                }
            }
            "\{" {
                if {$depth == 0} {
                    lappend emitted [liberty_group $path $pending_line $pending]
                    set pending ""
                    continue
                }
            }
            "\}" {
                if {$depth == 0} {
                    if {[string trim $pending] ne ""} {
                        fail 213 $path $pending_line "missing ';' after '[string trim $pending]'"
                    }
                    lappend emitted [list end $line {} {}]
                    set pending ""
                    continue
                }
            }
        }
        append pending $character
    }

    if {$continued || $comment} {
        append pending " "
    } elseif {$quote} {
        fail 214 $path $pending_line "string is not closed"
    } elseif {$depth > 0} {
        fail 215 $path $pending_line "'(' is not closed"
    } elseif {[string trim $pending] ne ""} {
        fail 216 $path $pending_line "cannot parse '[string trim $pending]'"
    }

    dict set reader position $position
    dict set reader line $line
    dict set reader comment $comment
    dict set reader comment_line $comment_line
    dict set reader quote $quote
    dict set reader depth $depth
    dict set reader pending $pending
    dict set reader pending_line $pending_line
    dict set reader queue $emitted
}

proc ::asxcap::kit::liberty_statement {path line text} {
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*:\s*(.*\S)\s*$} $text -> name value]} {
        return [list simple $line $name $value]
    }
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\((.*)\)\s*$} $text -> name value]} {
        return [list complex $line $name $value]
    }
    fail 217 $path $line "cannot parse '[string trim $text]'"
}

proc ::asxcap::kit::liberty_group {path line text} {
    if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\((.*)\)\s*$} $text -> name value]} {
        fail 218 $path $line "cannot parse group header '[string trim $text]'"
    }
    return [list group $line $name [string trim $value " \t\""]]
}

# liberty header

proc ::asxcap::kit::liberty_header {path} {
    set channel [open_file $path]
    try {
        set reader [liberty_reader $path $channel]
        set parsed [parse_header reader]
    } finally {
        close $channel
    }
    return [header_values $path $parsed]
}

proc ::asxcap::kit::parse_header {reader_name} {
    upvar 1 $reader_name reader
    set path [dict get $reader path]

    lassign [liberty_next reader] kind line name value
    if {$kind eq "eof"} {
        fail 219 $path $line "no library group"
    }
    if {$kind ne "group" || $name ne "library"} {
        fail 220 $path $line "expected 'library (NAME) \{', found $name"
    }
    set parsed [dict create name $value line $line attributes {} lines {} \
        conditions {} templates {}]
    set stack [list [list library $value $line]]

    while 1 {
        lassign [liberty_next reader] kind line name value
        set depth [llength $stack]
        lassign [lindex $stack end] group_kind group_name group_line

        switch -- $kind {
            eof {
                fail 221 $path $group_line "group $group_kind ($group_name) is not closed"
            }
            end {
                set stack [lrange $stack 0 end-1]
                if {[llength $stack] == 0} {
                    break
                }
                if {$group_kind eq "operating_conditions" && $depth == 2} {
                    dict lappend parsed conditions \
                        [list name $group_name attributes $conditions]
                }
                if {$group_kind in {lu_table_template power_lut_template} && $depth == 2} {
                    dict set parsed templates $group_name \
                        [dict merge [list kind $group_kind variables $variables] $indices]
                }
            }
            group {
                if {$name eq "cell"} {
                    if {$depth > 1} {
                        fail 222 $path $group_line "group $group_kind ($group_name) is not closed before cell ($value) at line $line"
                    }
                    break
                }
                if {$name eq "library"} {
                    fail 223 $path $line "library group inside $group_kind"
                }
                lappend stack [list $name $value $line]
                if {$depth == 1} {
                    set conditions {}
                    set variables {}
                    set indices {}
                }
            }
            simple - complex {
                set written $value
                if {$kind eq "complex"} {
                    set written "($value)"
                }
                if {$depth == 1} {
                    dict lappend parsed attributes [list $name $written]
                    dict set parsed lines $name $line
                } elseif {$depth == 2 && $group_kind eq "operating_conditions"} {
                    lappend conditions [list $name $written]
                } elseif {$depth == 2 && $group_kind in {lu_table_template power_lut_template}} {
                    if {[regexp {^variable_\d+$} $name]} {
                        dict set variables $name $value
                    } elseif {[regexp {^index_\d+$} $name]} {
                        dict set indices $name [number_list $path $line $value]
                    }
                }
            }
        }
    }
    return $parsed
}

proc ::asxcap::kit::header_values {path parsed} {
    variable numeric_attributes
    variable unit_scales
    set library [dict get $parsed name]
    set library_line [dict get $parsed line]
    set lines [dict get $parsed lines]
    set values {}
    foreach pair [dict get $parsed attributes] {
        dict set values {*}$pair
    }

    set header [dict create name $library attributes [dict get $parsed attributes]]

    # operating conditions
    set conditions [dict get $parsed conditions]
    if {[llength $conditions] == 0} {
        fail 224 $path $library_line "library $library has no operating_conditions group"
    }
    if {[llength $conditions] > 1} {
        if {![dict exists $values default_operating_conditions]} {
            fail 225 $path $library_line "several operating_conditions groups and no default_operating_conditions"
        }
        set wanted [string trim [dict get $values default_operating_conditions] \"]
        set chosen {}
        foreach condition $conditions {
            if {[dict get $condition name] eq $wanted} {
                set chosen $condition
            }
        }
        if {$chosen eq ""} {
            fail 226 $path [dict get $lines default_operating_conditions] "no operating_conditions ($wanted)"
        }
        set conditions [list $chosen]
    }
    dict set header operating_conditions [lindex $conditions 0]
    dict set header templates [dict get $parsed templates]

    # numeric attributes
    foreach name [concat $numeric_attributes [dict keys $unit_scales]] {
        if {![dict exists $values $name]} {
            fail 227 $path $library_line "library $library has no $name"
        }
    }
    foreach name $numeric_attributes {
        dict set header $name [number $path [dict get $lines $name] [dict get $values $name]]
    }

    # units
    dict for {name scales} $unit_scales {
        set text [dict get $values $name]
        set line [dict get $lines $name]
        if {![regexp {^\(?\s*"?\s*([0-9.eE+-]+)\s*,?\s*([A-Za-z]+)\s*"?\s*\)?$} $text -> size unit]
                || ![string is double -strict $size]
                || ![dict exists $scales [string tolower $unit]]} {
            fail 228 $path $line "cannot read $name $text"
        }
        dict set header $name [expr {$size * [dict get $scales [string tolower $unit]]}]
    }
    return $header
}

# kit cells

proc ::asxcap::kit::read_content {path} {
    set channel [open_file $path]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Search the whole text at once and read on from the cell's line, because a
# gets loop over the 33k lines of the kit's file takes several times longer.
proc ::asxcap::kit::cell_reader {path content cell} {
    set name [regsub -all {[][{}()*+?.\\^$|]} $cell {\\&}]
    set pattern "^\[ \t\]*cell\[ \t\]*\\(\[ \t\]*\"?$name\"?\[ \t\]*\\)"
    if {![regexp -line -indices $pattern $content match]} {
        fail 229 $path [llength [split [string trimright $content \n] \n]] "no cell ($cell)"
    }
    set start [lindex $match 0]
    set line [expr {[llength [split [string range $content 0 $start-1] \n]] - 1}]
    return [liberty_reader $path "" $content $start $line]
}

# the next statement inside a cell group, which must close before the file ends
proc ::asxcap::kit::cell_next {reader_name cell cell_line} {
    upvar 1 $reader_name reader
    set statement [liberty_next reader]
    if {[lindex $statement 0] eq "eof"} {
        fail 231 [dict get $reader path] $cell_line "cell ($cell) is not closed"
    }
    return $statement
}

# cell table grid

proc ::asxcap::kit::cell_grid {path cell} {
    set templates [dict get [liberty_header $path] templates]
    set reader [cell_reader $path [read_content $path] $cell]
    set table [cell_rise_table reader $cell]

    lassign $table line template indices
    set grid {}
    if {[dict exists $templates $template]} {
        set grid [dict get $templates $template]
    }
    set grid [dict merge $grid $indices]
    set result {}
    foreach index {index_1 index_2} {
        if {![dict exists $grid $index]} {
            fail 230 $path $line "cell_rise ($template) of $cell has no $index"
        }
        dict set result $index [dict get $grid $index]
    }
    return $result
}

proc ::asxcap::kit::cell_rise_table {reader_name cell} {
    upvar 1 $reader_name reader
    set path [dict get $reader path]
    lassign [liberty_next reader] kind cell_line

    set depth 1
    set table_depth 0
    while 1 {
        lassign [cell_next reader $cell $cell_line] kind line name value
        switch -- $kind {
            group {
                incr depth
                if {$name eq "cell_rise" && $table_depth == 0} {
                    set table_depth $depth
                    set table_line $line
                    set template $value
                    set indices {}
                }
            }
            end {
                if {$depth == $table_depth} {
                    return [list $table_line $template $indices]
                }
                incr depth -1
                if {$depth == 0} {
                    fail 232 $path $cell_line "cell ($cell) has no cell_rise table"
                }
            }
            complex {
                if {$table_depth > 0 && $depth == $table_depth
                        && $name in {index_1 index_2}} {
                    dict set indices $name [number_list $path $line $value]
                }
            }
        }
    }
}

# cell footprints

proc ::asxcap::kit::cell_footprints {path cells} {
    set content [read_content $path]
    set footprints [dict create]
    foreach cell $cells {
        set reader [cell_reader $path $content $cell]
        dict set footprints $cell [cell_footprint reader $cell]
    }
    return $footprints
}

# A footprint is a name, quoted or bare. Only the cell's own statement counts,
# not one inside a pin or a table.
proc ::asxcap::kit::cell_footprint {reader_name cell} {
    upvar 1 $reader_name reader
    set path [dict get $reader path]
    lassign [liberty_next reader] kind cell_line

    set depth 1
    while 1 {
        lassign [cell_next reader $cell $cell_line] kind line name value
        switch -- $kind {
            group {
                incr depth
            }
            end {
                incr depth -1
                if {$depth == 0} {
                    fail 233 $path $cell_line "cell ($cell) has no cell_footprint"
                }
            }
            simple - complex {
                if {$depth == 1 && $name eq "cell_footprint"} {
                    if {$kind ne "simple" || ![regexp {^("?)([A-Za-z_][A-Za-z0-9_]*)\1$} $value -> quote footprint]} {
                        set text [expr {$kind eq "simple" ? $value : "($value)"}]
                        fail 234 $path $line "cell ($cell) has the cell_footprint '$text', which is not a name"
                    }
                    return $footprint
                }
            }
        }
    }
}
