package require Tcl 8.6

namespace eval ::asxcap::kit {
    namespace export root corner_files liberty_header cell_grid cell_function \
        evaluate subckt area

    variable corners {
        tt {lib sg13g2_stdcell_typ_1p20V_25C.lib section mos_tt}
        ss {lib sg13g2_stdcell_slow_1p08V_125C.lib section mos_ss}
        ff {lib sg13g2_stdcell_fast_1p32V_m40C.lib section mos_ff}
    }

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

    variable gates {and or nand nor xor xnor buf not}
    variable unread_gates {
        bufif0 bufif1 notif0 notif1 nmos pmos cmos rnmos rpmos rcmos
        tran tranif0 tranif1 rtran rtranif0 rtranif1 pullup pulldown
    }
}

# errors and files

proc ::asxcap::kit::Fail {path line message} {
    return -code error "$path:$line: $message"
}

proc ::asxcap::kit::CheckFile {path} {
    if {![file isfile $path]} {
        Fail $path 0 "no such file"
    }
}

proc ::asxcap::kit::Open {path} {
    CheckFile $path
    if {[catch {open $path r} channel]} {
        Fail $path 0 "cannot open: $channel"
    }
    return $channel
}

proc ::asxcap::kit::Number {path line text} {
    set value [string trim $text " \t\""]
    if {![string is double -strict $value]} {
        Fail $path $line "'$text' is not a number"
    }
    return $value
}

proc ::asxcap::kit::NumberList {path line text} {
    set numbers {}
    foreach field [split [string map {\" " " , " "} $text]] {
        if {$field ne ""} {
            lappend numbers [Number $path $line $field]
        }
    }
    if {[llength $numbers] == 0} {
        Fail $path $line "no numbers in ($text)"
    }
    return $numbers
}

# kit files

proc ::asxcap::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set folder [file normalize [file join $::env(PDK_ROOT) ihp-sg13g2]]
    if {![file isdirectory $folder]} {
        Fail $folder 0 "no such folder"
    }
    return $folder
}

proc ::asxcap::kit::corner_files {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner', expected one of: [dict keys $corners]"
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
    dict for {key path} $files {
        if {$key ne "section"} {
            CheckFile $path
        }
    }

    set folder [file join $ngspice osdi]
    set osdi [lsort [glob -nocomplain -types f -directory $folder *.osdi]]
    if {[llength $osdi] == 0} {
        Fail $folder 0 "no *.osdi files"
    }
    dict set files osdi $osdi
    return $files
}

# liberty statements

# Lines come from the channel, or from content starting at position when
# channel is empty.
proc ::asxcap::kit::LibertyReader {path channel {content ""} {position 0} {line 0}} {
    return [dict create path $path channel $channel content $content \
        position $position line $line queue {} comment 0 comment_line 0 \
        quote 0 depth 0 pending "" pending_line 0]
}

# Returns {kind line name value}; kind is simple, complex, group, end or eof.
proc ::asxcap::kit::LibertyNext {readerVar} {
    upvar 1 $readerVar reader
    while {[llength [dict get $reader queue]] == 0} {
        LibertyLine reader
    }
    set queue [dict get $reader queue]
    dict set reader queue [lrange $queue 1 end]
    return [lindex $queue 0]
}

proc ::asxcap::kit::LibertyLine {readerVar} {
    upvar 1 $readerVar reader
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
            Fail $path $comment_line "comment is not closed"
        }
        if {[string trim $pending] ne ""} {
            Fail $path $pending_line "file ends inside a statement"
        }
        dict set reader queue [list [list eof $line {} {}]]
        return
    }
    incr line

    set length [string length $text]
    set continued 0
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $text $i]
        if {$comment} {
            if {$c eq "*" && [string index $text $i+1] eq "/"} {
                set comment 0
                incr i
            }
            continue
        }
        if {$c eq "\\" && [string trim [string range $text $i+1 end]] eq ""} {
            set continued 1
            break
        }
        if {$quote} {
            if {$c eq "\""} {
                set quote 0
            }
            append pending $c
            continue
        }
        if {[string trim $pending] eq "" && ![string is space $c]} {
            set pending_line $line
        }
        switch -- $c {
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
                    Fail $path $line "unbalanced ')'"
                }
            }
            ";" {
                if {$depth == 0} {
                    if {[string trim $pending] ne ""} {
                        lappend emitted [LibertyStatement $path $pending_line $pending]
                    }
                    set pending ""
                    continue
                }
            }
            "\{" {
                if {$depth == 0} {
                    lappend emitted [LibertyGroup $path $pending_line $pending]
                    set pending ""
                    continue
                }
            }
            "\}" {
                if {$depth == 0} {
                    if {[string trim $pending] ne ""} {
                        Fail $path $pending_line "missing ';' after '[string trim $pending]'"
                    }
                    lappend emitted [list end $line {} {}]
                    set pending ""
                    continue
                }
            }
        }
        append pending $c
    }

    if {$continued || $comment} {
        append pending " "
    } elseif {$quote} {
        Fail $path $pending_line "string is not closed"
    } elseif {$depth > 0} {
        Fail $path $pending_line "'(' is not closed"
    } elseif {[string trim $pending] ne ""} {
        Fail $path $pending_line "cannot parse '[string trim $pending]'"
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

proc ::asxcap::kit::LibertyStatement {path line text} {
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*:\s*(.*\S)\s*$} $text -> name value]} {
        return [list simple $line $name $value]
    }
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\((.*)\)\s*$} $text -> name value]} {
        return [list complex $line $name $value]
    }
    Fail $path $line "cannot parse '[string trim $text]'"
}

proc ::asxcap::kit::LibertyGroup {path line text} {
    if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\((.*)\)\s*$} $text -> name value]} {
        Fail $path $line "cannot parse group header '[string trim $text]'"
    }
    return [list group $line $name [string trim $value " \t\""]]
}

# liberty header

proc ::asxcap::kit::liberty_header {path} {
    set channel [Open $path]
    try {
        set reader [LibertyReader $path $channel]
        set parsed [LibertyHeader reader]
    } finally {
        close $channel
    }
    return [HeaderValues $path $parsed]
}

proc ::asxcap::kit::LibertyHeader {readerVar} {
    upvar 1 $readerVar reader
    set path [dict get $reader path]

    lassign [LibertyNext reader] kind line name value
    if {$kind eq "eof"} {
        Fail $path $line "no library group"
    }
    if {$kind ne "group" || $name ne "library"} {
        Fail $path $line "expected 'library (NAME) \{', found $name"
    }
    set parsed [dict create name $value line $line attributes {} lines {} \
        conditions {} templates {}]
    set stack [list [list library $value $line]]

    while 1 {
        lassign [LibertyNext reader] kind line name value
        set depth [llength $stack]
        lassign [lindex $stack end] group_kind group_name group_line

        switch -- $kind {
            eof {
                Fail $path $group_line "group $group_kind ($group_name) is not closed"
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
                        Fail $path $group_line "group $group_kind ($group_name) is not closed before cell ($value) at line $line"
                    }
                    break
                }
                if {$name eq "library"} {
                    Fail $path $line "library group inside $group_kind"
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
                        dict set indices $name [NumberList $path $line $value]
                    }
                }
            }
        }
    }
    return $parsed
}

proc ::asxcap::kit::HeaderValues {path parsed} {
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
        Fail $path $library_line "library $library has no operating_conditions group"
    }
    if {[llength $conditions] > 1} {
        if {![dict exists $values default_operating_conditions]} {
            Fail $path $library_line "several operating_conditions groups and no default_operating_conditions"
        }
        set wanted [string trim [dict get $values default_operating_conditions] \"]
        set chosen {}
        foreach condition $conditions {
            if {[dict get $condition name] eq $wanted} {
                set chosen $condition
            }
        }
        if {$chosen eq ""} {
            Fail $path [dict get $lines default_operating_conditions] "no operating_conditions ($wanted)"
        }
        set conditions [list $chosen]
    }
    dict set header operating_conditions [lindex $conditions 0]
    dict set header templates [dict get $parsed templates]

    # numeric attributes
    foreach name [concat $numeric_attributes [dict keys $unit_scales]] {
        if {![dict exists $values $name]} {
            Fail $path $library_line "library $library has no $name"
        }
    }
    foreach name $numeric_attributes {
        dict set header $name [Number $path [dict get $lines $name] [dict get $values $name]]
    }

    # units
    dict for {name scales} $unit_scales {
        set text [dict get $values $name]
        set line [dict get $lines $name]
        if {![regexp {^\(?\s*"?\s*([0-9.eE+-]+)\s*,?\s*([A-Za-z]+)\s*"?\s*\)?$} $text -> size unit]
                || ![string is double -strict $size]
                || ![dict exists $scales [string tolower $unit]]} {
            Fail $path $line "cannot read $name $text"
        }
        dict set header $name [expr {$size * [dict get $scales [string tolower $unit]]}]
    }
    return $header
}

# cell table grid

proc ::asxcap::kit::cell_grid {path cell} {
    set templates [dict get [liberty_header $path] templates]

    set channel [Open $path]
    try {
        set content [read $channel]
    } finally {
        close $channel
    }

    # Search the whole text at once and read on from the cell's line; a gets
    # loop over the 33k lines of the kit's file takes several times longer.
    set name [regsub -all {[][{}()*+?.\\^$|]} $cell {\\&}]
    set pattern "^\[ \t\]*cell\[ \t\]*\\(\[ \t\]*\"?$name\"?\[ \t\]*\\)"
    if {![regexp -line -indices $pattern $content match]} {
        Fail $path [llength [split [string trimright $content \n] \n]] "no cell ($cell)"
    }
    set start [lindex $match 0]
    set line [expr {[llength [split [string range $content 0 $start-1] \n]] - 1}]
    set reader [LibertyReader $path "" $content $start $line]
    set table [CellRiseTable reader $cell]

    lassign $table line template indices
    set grid {}
    if {[dict exists $templates $template]} {
        set grid [dict get $templates $template]
    }
    set grid [dict merge $grid $indices]
    set result {}
    foreach index {index_1 index_2} {
        if {![dict exists $grid $index]} {
            Fail $path $line "cell_rise ($template) of $cell has no $index"
        }
        dict set result $index [dict get $grid $index]
    }
    return $result
}

proc ::asxcap::kit::CellRiseTable {readerVar cell} {
    upvar 1 $readerVar reader
    set path [dict get $reader path]
    lassign [LibertyNext reader] kind cell_line

    set depth 1
    set table_depth 0
    while 1 {
        lassign [LibertyNext reader] kind line name value
        switch -- $kind {
            eof {
                Fail $path $cell_line "cell ($cell) is not closed"
            }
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
                    Fail $path $cell_line "cell ($cell) has no cell_rise table"
                }
            }
            complex {
                if {$table_depth > 0 && $depth == $table_depth
                        && $name in {index_1 index_2}} {
                    dict set indices $name [NumberList $path $line $value]
                }
            }
        }
    }
}

# verilog blocks

# Returns the statements of one module or primitive as {line text} pairs,
# without the specify block. Keywords that take no semicolon come back as
# statements of their own.
proc ::asxcap::kit::VerilogBlock {path keyword name end_keyword {missing error}} {
    set channel [Open $path]
    try {
        set line 0
        set found 0
        while {[gets $channel text] >= 0} {
            incr line
            if {[regexp "^\\s*$keyword\\s+(\[A-Za-z_\]\\w*)" $text -> found_name]
                    && $found_name eq $name} {
                set found 1
                break
            }
        }
        if {!$found} {
            if {$missing eq "empty"} {
                return {}
            }
            Fail $path $line "no $keyword $name"
        }
        set header_line $line

        set statements {}
        set pending ""
        set pending_line $line
        set comment 0
        set in_specify 0
        while 1 {
            set code ""
            while {$text ne ""} {
                if {$comment} {
                    set close [string first "*/" $text]
                    if {$close < 0} {
                        set text ""
                    } else {
                        set text [string range $text $close+2 end]
                        set comment 0
                    }
                    continue
                }
                if {![regexp -indices {//|/\*} $text match]} {
                    append code $text
                    break
                }
                set start [lindex $match 0]
                append code [string range $text 0 $start-1] " "
                if {[string range $text $start $start+1] eq "//"} {
                    break
                }
                set comment 1
                set text [string range $text $start+2 end]
            }

            if {!$in_specify && [string index [string trimleft $code] 0] eq "`"} {
                Fail $path $line "compiler directive inside $keyword $name"
            }

            set position 0
            foreach match [regexp -all -inline -indices \
                    {;|\m(?:table|endtable|endprimitive|endmodule|specify|endspecify)\M} $code] {
                lassign $match first last
                set piece [string range $code $position $first-1]
                if {[string trim $pending] eq "" && [string trim $piece] ne ""} {
                    set pending_line $line
                }
                append pending $piece
                set position [expr {$last + 1}]
                set token [string range $code $first $last]
                if {$token eq ";"} {
                    if {!$in_specify && [string trim $pending] ne ""} {
                        lappend statements [list $pending_line [string trim $pending]]
                    }
                } elseif {$token eq "specify"} {
                    set in_specify 1
                } elseif {$token eq "endspecify"} {
                    set in_specify 0
                } else {
                    if {[string trim $pending] ne ""} {
                        Fail $path $pending_line "missing ';' before $token"
                    }
                    lappend statements [list $line $token]
                    if {$token eq $end_keyword} {
                        return $statements
                    }
                }
                set pending ""
            }
            set piece [string range $code $position end]
            if {[string trim $pending] eq "" && [string trim $piece] ne ""} {
                set pending_line $line
            }
            append pending $piece " "

            if {[gets $channel text] < 0} {
                Fail $path $header_line "$keyword $name has no $end_keyword"
            }
            incr line
        }
    } finally {
        close $channel
    }
}

proc ::asxcap::kit::Names {path line text} {
    if {[string trim $text] eq ""} {
        return {}
    }
    set names {}
    foreach field [split $text ,] {
        set field [string trim $field]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $field]} {
            Fail $path $line "cannot read name '$field'"
        }
        lappend names $field
    }
    return $names
}

# boolean expression trees

proc ::asxcap::kit::Not {node} {
    switch -- [lindex $node 0] {
        not {
            return [lindex $node 1]
        }
        const {
            return [list const [expr {![lindex $node 1]}]]
        }
    }
    return [list not $node]
}

proc ::asxcap::kit::Operation {operator operands} {
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    return [list $operator {*}$operands]
}

proc ::asxcap::kit::Substitute {node mapping} {
    switch -- [lindex $node 0] {
        in {
            return [dict get $mapping [lindex $node 1]]
        }
        const {
            return $node
        }
        not {
            return [Not [Substitute [lindex $node 1] $mapping]]
        }
    }
    set operands {}
    foreach operand [lrange $node 1 end] {
        lappend operands [Substitute $operand $mapping]
    }
    return [Operation [lindex $node 0] $operands]
}

# Returns {precedence text}.
proc ::asxcap::kit::Render {node} {
    set kind [lindex $node 0]
    switch -- $kind {
        in - const {
            return [list 4 [lindex $node 1]]
        }
        not {
            lassign [Render [lindex $node 1]] precedence text
            if {$precedence < 4} {
                return [list 4 "!($text)"]
            }
            return [list 4 "!$text"]
        }
    }
    set precedence [dict get {and 3 xor 2 or 1} $kind]
    set symbol [dict get {and & xor ^ or |} $kind]
    set parts {}
    foreach operand [lrange $node 1 end] {
        lassign [Render $operand] inner text
        if {$inner < $precedence} {
            set text "($text)"
        }
        lappend parts $text
    }
    return [list $precedence [join $parts $symbol]]
}

# user defined primitives

# Returns {ports {...} tree NODE} for a combinational primitive, or "" when
# the file has no primitive of that name.
proc ::asxcap::kit::Primitive {path name} {
    set statements [VerilogBlock $path primitive $name endprimitive empty]
    if {[llength $statements] == 0} {
        return ""
    }

    lassign [lindex $statements 0] header_line text
    if {![regexp {^primitive\s+\w+\s*\((.*)\)$} $text -> port_text]} {
        Fail $path $header_line "cannot read '$text'"
    }
    set ports [Names $path $header_line $port_text]
    set directions {}
    set rows {}
    set in_table 0
    foreach statement [lrange $statements 1 end] {
        lassign $statement line text
        if {$in_table} {
            if {$text eq "endtable"} {
                set in_table 0
                continue
            }
            set row [regsub -all {\s} $text ""]
            if {[regexp {[():].*:|[()rRfFpPnN*-]} $row]} {
                Fail $path $line "primitive $name is sequential (row '$text')"
            }
            if {![regexp {^([01xX?bB]+):([01xX])$} $row -> inputs output]} {
                Fail $path $line "cannot read table row '$text'"
            }
            lappend rows [list $line $inputs $output]
            continue
        }
        switch -regexp -matchvar match -- $text {
            {^(input|output)\s+(.*)$} {
                foreach port [Names $path $line [lindex $match 2]] {
                    dict set directions $port [lindex $match 1]
                }
            }
            {^reg\M} - {^initial\M} {
                Fail $path $line "primitive $name is sequential ('$text')"
            }
            {^table$} {
                set in_table 1
            }
            {^endprimitive$} {
            }
            default {
                Fail $path $line "cannot read '$text'"
            }
        }
    }

    # port directions
    foreach port $ports {
        if {![dict exists $directions $port]} {
            Fail $path $header_line "port $port of primitive $name has no direction"
        }
    }
    set output [lindex $ports 0]
    set inputs [lrange $ports 1 end]
    if {[dict get $directions $output] ne "output"} {
        Fail $path $header_line "first port $output of primitive $name is not an output"
    }
    foreach port $inputs {
        if {[dict get $directions $port] ne "input"} {
            Fail $path $header_line "port $port of primitive $name is not an input"
        }
    }
    set count [llength $inputs]
    if {$count == 0 || $count > 12} {
        Fail $path $header_line "primitive $name has $count inputs"
    }
    foreach row $rows {
        lassign $row line pattern
        if {[string length $pattern] != $count} {
            Fail $path $line "table row has [string length $pattern] inputs, primitive $name has $count"
        }
    }

    # every 0/1 input must give 0 or 1, and no two rows may disagree
    set globs {}
    foreach row $rows {
        lassign $row line pattern
        lappend globs [string map {? {[01]} b {[01]} B {[01]} x X} $pattern]
    }
    for {set i 0} {$i < (1 << $count)} {incr i} {
        set combination [format %0*b $count $i]
        set value ""
        foreach row $rows glob $globs {
            if {![string match $glob $combination]} {
                continue
            }
            lassign $row line pattern output
            set output [string tolower $output]
            if {$output eq "x"} {
                Fail $path $line "primitive $name gives x for inputs $combination"
            }
            if {$value ne "" && $value ne $output} {
                Fail $path $line "table of primitive $name disagrees with itself for inputs $combination"
            }
            set value $output
        }
        if {$value eq ""} {
            Fail $path $header_line "table of primitive $name leaves inputs $combination undefined"
        }
    }

    # sum of the rows that give 1
    set terms {}
    foreach row $rows {
        lassign $row line pattern output
        if {$output ne "1" || [string match -nocase *x* $pattern]} {
            continue
        }
        set literals {}
        foreach symbol [split $pattern ""] port $inputs {
            switch -- $symbol {
                0 { lappend literals [list not [list in $port]] }
                1 { lappend literals [list in $port] }
            }
        }
        if {[llength $literals] == 0} {
            set terms [list [list const 1]]
            break
        }
        lappend terms [Operation and $literals]
    }
    if {[llength $terms] == 0} {
        set tree [list const 0]
    } else {
        set tree [Operation or $terms]
    }
    return [list ports $inputs tree $tree]
}

# cell function

proc ::asxcap::kit::cell_function {verilog udp cell} {
    variable gates
    variable unread_gates
    CheckFile $udp
    set statements [VerilogBlock $verilog module $cell endmodule]

    lassign [lindex $statements 0] header_line text
    if {![regexp {^module\s+\w+\s*(?:\((.*)\))?$} $text -> port_text]} {
        Fail $verilog $header_line "cannot read '$text'"
    }
    set ports [Names $verilog $header_line $port_text]

    set directions {}
    set drivers {}
    set primitives {}
    foreach statement [lrange $statements 1 end] {
        lassign $statement line text
        switch -regexp -matchvar match -- $text {
            {^endmodule$} {
            }
            {^(input|output|wire)\s+(.*)$} {
                foreach net [Names $verilog $line [lindex $match 2]] {
                    if {[lindex $match 1] ne "wire"} {
                        if {$net ni $ports} {
                            Fail $verilog $line "$net is declared [lindex $match 1] but is not a port"
                        }
                        dict set directions $net [lindex $match 1]
                    }
                }
            }
            {^reg\M} {
                Fail $verilog $line "module $cell is sequential ('$text')"
            }
            {^inout\M} {
                Fail $verilog $line "module $cell has an inout port ('$text')"
            }
            {^([A-Za-z_]\w*)\s*(?:[A-Za-z_]\w*\s*)?\((.*)\)$} {
                set primitive [lindex $match 1]
                if {$primitive in $unread_gates} {
                    Fail $verilog $line "cannot read primitive $primitive"
                }
                set terminals {}
                foreach terminal [split [lindex $match 2] ,] {
                    set terminal [string trim $terminal]
                    if {[regexp {^1'[bB]([01])$} $terminal -> bit]} {
                        lappend terminals [list const $bit]
                    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $terminal]} {
                        lappend terminals [list net $terminal]
                    } else {
                        Fail $verilog $line "cannot read terminal '$terminal'"
                    }
                }
                if {[llength $terminals] < 2} {
                    Fail $verilog $line "$primitive needs an output and an input"
                }

                if {$primitive in $gates} {
                    if {$primitive in {buf not}} {
                        set outputs [lrange $terminals 0 end-1]
                        set inputs [lrange $terminals end end]
                    } else {
                        set outputs [lrange $terminals 0 0]
                        set inputs [lrange $terminals 1 end]
                    }
                    set driver [list $line $primitive $inputs]
                } else {
                    if {![dict exists $primitives $primitive]} {
                        set definition [Primitive $udp $primitive]
                        if {$definition eq ""} {
                            Fail $verilog $line "unknown primitive $primitive"
                        }
                        dict set primitives $primitive $definition
                    }
                    set definition [dict get $primitives $primitive]
                    set outputs [lrange $terminals 0 0]
                    set inputs [lrange $terminals 1 end]
                    if {[llength $inputs] != [llength [dict get $definition ports]]} {
                        Fail $verilog $line "$primitive takes [llength [dict get $definition ports]] inputs, not [llength $inputs]"
                    }
                    set driver [list $line $primitive $inputs $definition]
                }

                foreach terminal $outputs {
                    lassign $terminal kind net
                    if {$kind ne "net"} {
                        Fail $verilog $line "$primitive drives a constant"
                    }
                    if {[dict exists $drivers $net]} {
                        Fail $verilog $line "net $net already driven at line [lindex [dict get $drivers $net] 0]"
                    }
                    if {[dict exists $directions $net] && [dict get $directions $net] eq "input"} {
                        Fail $verilog $line "$primitive drives input $net"
                    }
                    dict set drivers $net $driver
                }
            }
            default {
                Fail $verilog $line "cannot read '$text'"
            }
        }
    }

    # ports in header order
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {![dict exists $directions $port]} {
            Fail $verilog $header_line "port $port has no direction"
        }
        if {[dict get $directions $port] eq "input"} {
            lappend inputs $port
        } else {
            lappend outputs $port
        }
    }

    # output expressions over the inputs
    set context [dict create path $verilog inputs $inputs drivers $drivers \
        memo {} visiting {}]
    set function {}
    foreach output $outputs {
        set tree [ResolveNet context $output $header_line]
        dict set function $output [lindex [Render $tree] 1]
    }
    return [dict create inputs $inputs outputs $outputs function $function]
}

proc ::asxcap::kit::ResolveNet {contextVar net line} {
    upvar 1 $contextVar context
    set path [dict get $context path]
    if {$net in [dict get $context inputs]} {
        return [list in $net]
    }
    if {[dict exists $context memo $net]} {
        return [dict get $context memo $net]
    }
    if {[dict exists $context visiting $net]} {
        Fail $path $line "combinational loop through net $net"
    }
    if {![dict exists $context drivers $net]} {
        Fail $path $line "net $net is not driven"
    }
    dict set context visiting $net 1

    lassign [dict get $context drivers $net] driver_line primitive terminals definition
    set operands {}
    foreach terminal $terminals {
        lassign $terminal kind name
        if {$kind eq "const"} {
            lappend operands [list const $name]
        } else {
            lappend operands [ResolveNet context $name $driver_line]
        }
    }
    switch -- $primitive {
        and - or - xor {
            set tree [Operation $primitive $operands]
        }
        nand - nor - xnor {
            set tree [Not [Operation [string range $primitive 1 end] $operands]]
        }
        buf {
            set tree [lindex $operands 0]
        }
        not {
            set tree [Not [lindex $operands 0]]
        }
        default {
            set mapping {}
            foreach port [dict get $definition ports] operand $operands {
                dict set mapping $port $operand
            }
            set tree [Substitute [dict get $definition tree] $mapping]
        }
    }

    dict unset context visiting $net
    dict set context memo $net $tree
    return $tree
}

# expression evaluation

proc ::asxcap::kit::evaluate {expression values} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_.\[\]]*|[0-9]+|[!&|^()*+]|[^\s]} $expression]
    set state [dict create expression $expression tokens $tokens position 0 values $values]
    set result [EvaluateOr state]
    set position [dict get $state position]
    if {$position < [llength $tokens]} {
        error "unexpected '[lindex $tokens $position]' in '$expression'"
    }
    return $result
}

proc ::asxcap::kit::Peek {stateVar} {
    upvar 1 $stateVar state
    return [lindex [dict get $state tokens] [dict get $state position]]
}

proc ::asxcap::kit::Take {stateVar} {
    upvar 1 $stateVar state
    set token [Peek state]
    dict incr state position
    return $token
}

proc ::asxcap::kit::EvaluateOr {stateVar} {
    upvar 1 $stateVar state
    set result [EvaluateXor state]
    while {[Peek state] in {| +}} {
        Take state
        set right [EvaluateXor state]
        set result [expr {$result | $right}]
    }
    return $result
}

proc ::asxcap::kit::EvaluateXor {stateVar} {
    upvar 1 $stateVar state
    set result [EvaluateAnd state]
    while {[Peek state] eq "^"} {
        Take state
        set right [EvaluateAnd state]
        set result [expr {$result ^ $right}]
    }
    return $result
}

proc ::asxcap::kit::EvaluateAnd {stateVar} {
    upvar 1 $stateVar state
    set result [EvaluateNot state]
    while {[Peek state] in {& *}} {
        Take state
        set right [EvaluateNot state]
        set result [expr {$result & $right}]
    }
    return $result
}

proc ::asxcap::kit::EvaluateNot {stateVar} {
    upvar 1 $stateVar state
    if {[Peek state] eq "!"} {
        Take state
        return [expr {1 - [EvaluateNot state]}]
    }
    return [EvaluatePrimary state]
}

proc ::asxcap::kit::EvaluatePrimary {stateVar} {
    upvar 1 $stateVar state
    set expression [dict get $state expression]
    set token [Take state]
    if {$token eq ""} {
        error "'$expression' ends early"
    }
    if {$token eq "("} {
        set result [EvaluateOr state]
        if {[Take state] ne ")"} {
            error "missing ')' in '$expression'"
        }
        return $result
    }
    if {$token in {0 1}} {
        return $token
    }
    if {![regexp {^[A-Za-z_]} $token]} {
        error "unexpected '$token' in '$expression'"
    }
    if {![dict exists $state values $token]} {
        error "unknown pin $token in '$expression'"
    }
    set value [dict get $state values $token]
    if {$value ni {0 1}} {
        error "pin $token is '$value', not 0 or 1"
    }
    return $value
}

# netlist and layout

proc ::asxcap::kit::subckt {netlist cell} {
    set channel [Open $netlist]
    try {
        set line 0
        set ports {}
        set found 0
        while {[gets $channel text] >= 0} {
            incr line
            if {!$found} {
                if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $text -> name rest]
                        && [string equal -nocase $name $cell]} {
                    set found $line
                    set fields $rest
                }
                continue
            }
            if {[regexp {^\s*\+(.*)$} $text -> rest]} {
                append fields " " $rest
            } elseif {[string trim $text] ne "" && ![string match {\**} [string trimleft $text]]} {
                break
            }
        }
    } finally {
        close $channel
    }
    if {!$found} {
        Fail $netlist $line "no .subckt $cell"
    }

    foreach field [regexp -all -inline {\S+} $fields] {
        if {[string first = $field] >= 0 || [string equal -nocase $field params:]} {
            break
        }
        lappend ports $field
    }
    if {[llength $ports] == 0} {
        Fail $netlist $found ".subckt $cell has no ports"
    }
    return [dict create ports $ports]
}

proc ::asxcap::kit::area {lef cell} {
    set channel [Open $lef]
    try {
        set line 0
        set found 0
        while {[gets $channel text] >= 0} {
            incr line
            if {!$found} {
                if {[regexp {^\s*MACRO\s+(\S+)\s*$} $text -> name] && $name eq $cell} {
                    set found $line
                }
                continue
            }
            if {[regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
                return [expr {[Number $lef $line $width] * [Number $lef $line $height]}]
            }
            if {[regexp {^\s*END\s+(\S+)\s*$} $text -> name] && $name eq $cell} {
                Fail $lef $found "MACRO $cell has no SIZE"
            }
        }
    } finally {
        close $channel
    }
    if {$found} {
        Fail $lef $found "MACRO $cell has no END"
    }
    Fail $lef $line "no MACRO $cell"
}
