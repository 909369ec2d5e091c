namespace eval ::asxcap::verilog {
    # gate primitive of each operator, and of its negation
    variable primitives {and and or or xor xor}
    variable negated {and nand or nor xor xnor}
}

# the written Liberty as nested groups

proc ::asxcap::verilog::liberty_tree {path} {
    if {![file isfile $path]} {
        ::asxcap::fail 901 "verilog: no Liberty at $path"
    }
    set reader [::asxcap::kit::liberty_reader $path "" [::asxcap::read_file $path]]
    set stack [list [dict create name file value "" line 0 attributes {} groups {}]]
    while 1 {
        lassign [::asxcap::kit::liberty_next reader] kind line name value
        switch -- $kind {
            eof {
                break
            }
            group {
                lappend stack [dict create name $name value $value line $line attributes {} groups {}]
            }
            end {
                if {[llength $stack] < 2} {
                    ::asxcap::fail 902 "verilog: $path:$line: a group closes that was never opened"
                }
                set group [lindex $stack end]
                set stack [lrange $stack 0 end-1]
                set parent [lindex $stack end]
                dict lappend parent groups $group
                lset stack end $parent
            }
            simple - complex {
                set top [lindex $stack end]
                dict lappend top attributes [list $name [string trim $value " \t\""]]
                lset stack end $top
            }
        }
    }
    if {[llength $stack] != 1} {
        ::asxcap::fail 916 "verilog: $path: [expr {[llength $stack] - 1}] groups are not closed"
    }
    set libraries [dict get [lindex $stack 0] groups]
    if {[llength $libraries] != 1 || [dict get [lindex $libraries 0] name] ne "library"} {
        ::asxcap::fail 903 "verilog: $path holds no single library group"
    }
    return [lindex $libraries 0]
}

# the modules are written in ns, and a load is named in pF
proc ::asxcap::verilog::check_units {path} {
    set library [liberty_tree $path]
    set time [string map {" " ""} [string tolower [attribute $library time_unit]]]
    set load [string map {" " ""} [string tolower [attribute $library capacitive_load_unit]]]
    if {$time ne "1ns" || $load ne "1,pf"} {
        ::asxcap::fail 915 "verilog: $path has time_unit '[attribute $library time_unit]' and capacitive_load_unit\
            '[attribute $library capacitive_load_unit]', and the modules are written for 1ns and (1,pf)"
    }
}

proc ::asxcap::verilog::attribute {group name {default ""}} {
    foreach pair [dict get $group attributes] {
        if {[lindex $pair 0] eq $name} {
            return [lindex $pair 1]
        }
    }
    return $default
}

proc ::asxcap::verilog::subgroups {group name} {
    return [lmap child [dict get $group groups] {
        expr {[dict get $child name] eq $name ? $child : [continue]}
    }]
}

proc ::asxcap::verilog::numbers {path group name} {
    set text [attribute $group $name]
    set values [lmap word [split [string map {\" "" \\ ""} $text] ", \t\n"] {
        expr {$word eq "" ? [continue] : $word}
    }]
    foreach value $values {
        if {![::asxcap::is_number $value]} {
            ::asxcap::fail 904 "verilog: $path:[dict get $group line]: $name holds '$value', not a number"
        }
    }
    return $values
}

# A table as index_1, index_2 and its rows, one row a slew.
proc ::asxcap::verilog::table {path group} {
    set index_1 [numbers $path $group index_1]
    set index_2 [numbers $path $group index_2]
    set values [numbers $path $group values]
    if {![llength $index_1] || ![llength $index_2]
            || [llength $values] != [llength $index_1] * [llength $index_2]} {
        ::asxcap::fail 905 "verilog: $path:[dict get $group line]: [dict get $group name] has\
            [llength $values] values for [llength $index_1] by [llength $index_2] indices"
    }
    set rows {}
    for {set row 0} {$row < [llength $index_1]} {incr row} {
        lappend rows [lrange $values [expr {$row * [llength $index_2]}] [expr {($row + 1) * [llength $index_2] - 1}]]
    }
    return [dict create index_1 $index_1 index_2 $index_2 rows $rows]
}

# each cell's ports, functions and timing groups
proc ::asxcap::verilog::cells {path} {
    set library [liberty_tree $path]
    set cells [dict create]
    foreach cell [subgroups $library cell] {
        set outputs {}
        set inputs {}
        set functions [dict create]
        set groups {}
        foreach pin [subgroups $cell pin] {
            set name [dict get $pin value]
            switch -- [attribute $pin direction] {
                input {
                    lappend inputs $name
                }
                output {
                    lappend outputs $name
                    dict set functions $name [attribute $pin function]
                    foreach timing [subgroups $pin timing] {
                        set group [dict create output $name pin [attribute $timing related_pin] \
                            sense [attribute $timing timing_sense] when [attribute $timing when] \
                            sdf_cond [attribute $timing sdf_cond] line [dict get $timing line]]
                        if {([dict get $group when] eq "") != ([dict get $group sdf_cond] eq "")} {
                            ::asxcap::fail 918 "verilog: $path:[dict get $timing line]: a timing group of\
                                [dict get $cell value] has when or sdf_cond without the other"
                        }
                        foreach key {cell_rise cell_fall} {
                            set found [subgroups $timing $key]
                            if {[llength $found] != 1} {
                                ::asxcap::fail 906 "verilog: $path:[dict get $timing line]: [dict get $cell value]\
                                    timing of [dict get $group pin] to $name has [llength $found] $key tables"
                            }
                            dict set group $key [table $path [lindex $found 0]]
                        }
                        lappend groups $group
                    }
                }
                default {
                    ::asxcap::fail 907 "verilog: $path:[dict get $pin line]: pin $name of [dict get $cell value]\
                        has direction '[attribute $pin direction]'"
                }
            }
        }
        foreach group $groups {
            if {[dict get $group pin] ni $inputs} {
                ::asxcap::fail 919 "verilog: $path:[dict get $group line]: a timing group of [dict get $cell value]\
                    names related_pin '[dict get $group pin]', which is not one of its inputs"
            }
        }
        set seen {}
        foreach group $groups {
            set key [list [dict get $group pin] [dict get $group output] [dict get $group sdf_cond]]
            if {$key in $seen} {
                ::asxcap::fail 920 "verilog: $path:[dict get $group line]: [dict get $cell value] has two timing\
                    groups from [dict get $group pin] to [dict get $group output] under one condition"
            }
            lappend seen $key
        }
        dict set cells [dict get $cell value] [dict create outputs $outputs inputs $inputs \
            functions $functions groups $groups]
    }
    return $cells
}

# functions as gate primitives

proc ::asxcap::verilog::parse {expression} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S} $expression]
    set state [dict create expression $expression tokens $tokens position 0]
    set tree [parse_binary state or]
    if {[dict get $state position] < [llength $tokens]} {
        ::asxcap::fail 908 "verilog: unexpected '[lindex $tokens [dict get $state position]]' in function '$expression'"
    }
    return $tree
}

proc ::asxcap::verilog::parse_binary {state_name kind} {
    upvar 1 $state_name state
    set symbol [dict get {or | xor ^ and &} $kind]
    set next [dict get {or xor xor and and not} $kind]
    set operands [list [expr {$next eq "not" ? [parse_not state] : [parse_binary state $next]}]]
    while {[lindex [dict get $state tokens] [dict get $state position]] eq $symbol} {
        dict incr state position
        lappend operands [expr {$next eq "not" ? [parse_not state] : [parse_binary state $next]}]
    }
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    return [list $kind {*}$operands]
}

proc ::asxcap::verilog::parse_not {state_name} {
    upvar 1 $state_name state
    set expression [dict get $state expression]
    set token [lindex [dict get $state tokens] [dict get $state position]]
    dict incr state position
    switch -regexp -- $token {
        {^!$} {
            return [list not [parse_not state]]
        }
        {^\($} {
            set tree [parse_binary state or]
            if {[lindex [dict get $state tokens] [dict get $state position]] ne ")"} {
                ::asxcap::fail 909 "verilog: missing ')' in function '$expression'"
            }
            dict incr state position
            return $tree
        }
        {^[A-Za-z_]} {
            return [list in $token]
        }
        {^$} {
            ::asxcap::fail 910 "verilog: function '$expression' ends early"
        }
    }
    ::asxcap::fail 917 "verilog: '$token' cannot start an operand in function '$expression'"
}

# Primitive lines that drive net from tree, with wires named after the net.
proc ::asxcap::verilog::gates {tree net state_name} {
    variable primitives
    variable negated
    upvar 1 $state_name state
    set kind [lindex $tree 0]
    set operator $kind
    set table $primitives
    if {$kind eq "not" && [lindex $tree 1 0] in {and or xor}} {
        set tree [lindex $tree 1]
        set operator [lindex $tree 0]
        set table $negated
    }
    switch -- $operator {
        in {
            dict lappend state lines "buf ($net, [lindex $tree 1]);"
            return
        }
        not {
            dict lappend state lines "not ($net, [operand [lindex $tree 1] $net state]);"
            return
        }
    }
    set inputs [lmap child [lrange $tree 1 end] {operand $child $net state}]
    dict lappend state lines "[dict get $table $operator] ($net, [join $inputs {, }]);"
}

proc ::asxcap::verilog::operand {tree net state_name} {
    upvar 1 $state_name state
    if {[lindex $tree 0] eq "in"} {
        return [lindex $tree 1]
    }
    set wire ${net}_[dict size [dict get $state wires]]
    dict set state wires $wire 1
    gates $tree $wire state
    return $wire
}

# the specify block

# the table entry at exactly this slew and load
proc ::asxcap::verilog::entry {table slew load what} {
    set row -1
    set column -1
    foreach value [dict get $table index_1] index [::asxcap::verilog::range [llength [dict get $table index_1]]] {
        if {abs($value - $slew) <= 1e-9 * max(abs($slew), 1e-30)} {
            set row $index
        }
    }
    foreach value [dict get $table index_2] index [::asxcap::verilog::range [llength [dict get $table index_2]]] {
        if {abs($value - $load) <= 1e-9 * max(abs($load), 1e-30)} {
            set column $index
        }
    }
    if {$row < 0 || $column < 0} {
        ::asxcap::fail 911 "verilog: $what has no entry at input transition $slew and load $load"
    }
    return [lindex [dict get $table rows] $row $column]
}

# Yosys keeps a real delay only as a string, so delays are whole fs
proc ::asxcap::verilog::femtoseconds {nanoseconds} {
    return [expr {round($nanoseconds * 1e6)}]
}

proc ::asxcap::verilog::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

proc ::asxcap::verilog::specify {name cell slew load} {
    if {![llength [dict get $cell groups]]} {
        ::asxcap::fail 912 "verilog: $name has no timing arc, so no specify block can be written"
    }
    set lines {}
    foreach group [dict get $cell groups] {
        set what "$name [dict get $group pin] to [dict get $group output]"
        if {[dict get $group when] ne ""} {
            append what " when [dict get $group when]"
        }
        set rise [entry [dict get $group cell_rise] $slew $load "$what cell_rise"]
        set fall [entry [dict get $group cell_fall] $slew $load "$what cell_fall"]
        set path "([dict get $group pin] => [dict get $group output]) = ([femtoseconds $rise], [femtoseconds $fall]);"
        set others [conditions $cell $group]
        if {[dict get $group sdf_cond] ne ""} {
            lappend lines "    if ([dict get $group sdf_cond]) $path"
        } elseif {[llength $others]} {
            # Yosys reads no ifnone, so the path holds when no other condition does
            lappend lines "    if ([join [lmap condition $others {string cat "!(" $condition ")"}] { && }]) $path"
        } else {
            lappend lines "    $path"
        }
    }
    return $lines
}

# the conditions of the other groups of the same path
proc ::asxcap::verilog::conditions {cell group} {
    set found {}
    foreach other [dict get $cell groups] {
        if {[dict get $other pin] eq [dict get $group pin] && [dict get $other output] eq [dict get $group output]
                && [dict get $other sdf_cond] ne ""} {
            lappend found [dict get $other sdf_cond]
        }
    }
    return $found
}

proc ::asxcap::verilog::module {name cell slew load comment} {
    set ports [concat [dict get $cell outputs] [dict get $cell inputs]]
    set lines [list {*}[lmap line [split $comment \n] {string cat "// " $line}] "`timescale 1fs/1fs" \
        "`celldefine" "module $name ([join $ports {, }]);"]
    lappend lines "  output [join [dict get $cell outputs] {, }];" "  input [join [dict get $cell inputs] {, }];" ""
    set state [dict create lines {} wires {}]
    dict for {output function} [dict get $cell functions] {
        if {$function eq ""} {
            ::asxcap::fail 913 "verilog: output $output of $name has no function"
        }
        gates [parse $function] $output state
    }
    if {[dict size [dict get $state wires]]} {
        lappend lines "  wire [join [dict keys [dict get $state wires]] {, }];"
    }
    foreach line [dict get $state lines] {
        lappend lines "  $line"
    }
    lappend lines "" "  specify" {*}[specify $name $cell $slew $load] "  endspecify" "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}
