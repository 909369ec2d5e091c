namespace eval ::asxcap::kit {
    variable gates {and or nand nor xor xnor buf not}
    variable unread_gates {
        bufif0 bufif1 notif0 notif1 nmos pmos cmos rnmos rpmos rcmos
        tran tranif0 tranif1 rtran rtranif0 rtranif1 pullup pulldown
    }
}

# verilog blocks

# Keywords that take no semicolon (table, endmodule) come back as statements
# of their own, and the specify block is left out.
proc ::asxcap::kit::verilog_block {path keyword name end_keyword {missing error}} {
    set channel [open_file $path]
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
            fail 240 $path $line "no $keyword $name"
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
                fail 241 $path $line "compiler directive inside $keyword $name"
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
                        fail 242 $path $pending_line "missing ';' before $token"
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
                fail 243 $path $header_line "$keyword $name has no $end_keyword"
            }
            incr line
        }
    } finally {
        close $channel
    }
}

proc ::asxcap::kit::name_list {path line text} {
    if {[string trim $text] eq ""} {
        return {}
    }
    set names {}
    foreach field [split $text ,] {
        set field [string trim $field]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $field]} {
            fail 244 $path $line "cannot read name '$field'"
        }
        lappend names $field
    }
    return $names
}

# boolean expression trees

proc ::asxcap::kit::negate {node} {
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

proc ::asxcap::kit::operation {operator operands} {
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    return [list $operator {*}$operands]
}

proc ::asxcap::kit::substitute {node mapping} {
    switch -- [lindex $node 0] {
        in {
            return [dict get $mapping [lindex $node 1]]
        }
        const {
            return $node
        }
        not {
            return [negate [substitute [lindex $node 1] $mapping]]
        }
    }
    set operands {}
    foreach operand [lrange $node 1 end] {
        lappend operands [substitute $operand $mapping]
    }
    return [operation [lindex $node 0] $operands]
}

proc ::asxcap::kit::render {node} {
    set kind [lindex $node 0]
    switch -- $kind {
        in - const {
            return [list 4 [lindex $node 1]]
        }
        not {
            lassign [render [lindex $node 1]] precedence text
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
        lassign [render $operand] inner text
        if {$inner < $precedence} {
            set text "($text)"
        }
        lappend parts $text
    }
    return [list $precedence [join $parts $symbol]]
}

# user defined primitives

proc ::asxcap::kit::primitive_definition {path name} {
    set statements [verilog_block $path primitive $name endprimitive empty]
    if {[llength $statements] == 0} {
        return ""
    }

    lassign [lindex $statements 0] header_line text
    if {![regexp {^primitive\s+\w+\s*\((.*)\)$} $text -> port_text]} {
        fail 245 $path $header_line "cannot read '$text'"
    }
    set ports [name_list $path $header_line $port_text]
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
                fail 246 $path $line "primitive $name is sequential (row '$text')"
            }
            if {![regexp {^([01xX?bB]+):([01xX])$} $row -> inputs output]} {
                fail 247 $path $line "cannot read table row '$text'"
            }
            lappend rows [list $line $inputs $output]
            continue
        }
        switch -regexp -matchvar match -- $text {
            {^(input|output)\s+(.*)$} {
                foreach port [name_list $path $line [lindex $match 2]] {
                    dict set directions $port [lindex $match 1]
                }
            }
            {^reg\M} - {^initial\M} {
                fail 248 $path $line "primitive $name is sequential ('$text')"
            }
            {^table$} {
                set in_table 1
            }
            {^endprimitive$} {
            }
            default {
                fail 249 $path $line "cannot read '$text'"
            }
        }
    }

    # port directions
    foreach port $ports {
        if {![dict exists $directions $port]} {
            fail 250 $path $header_line "port $port of primitive $name has no direction"
        }
    }
    set output [lindex $ports 0]
    set inputs [lrange $ports 1 end]
    if {[dict get $directions $output] ne "output"} {
        fail 251 $path $header_line "first port $output of primitive $name is not an output"
    }
    foreach port $inputs {
        if {[dict get $directions $port] ne "input"} {
            fail 252 $path $header_line "port $port of primitive $name is not an input"
        }
    }
    set count [llength $inputs]
    if {$count == 0 || $count > 12} {
        fail 253 $path $header_line "primitive $name has $count inputs"
    }
    foreach row $rows {
        lassign $row line pattern
        if {[string length $pattern] != $count} {
            fail 254 $path $line "table row has [string length $pattern] inputs, primitive $name has $count"
        }
    }

    # one value per input combination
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
                fail 255 $path $line "primitive $name gives x for inputs $combination"
            }
            if {$value ne "" && $value ne $output} {
                fail 256 $path $line "table of primitive $name disagrees with itself for inputs $combination"
            }
            set value $output
        }
        if {$value eq ""} {
            fail 257 $path $header_line "table of primitive $name leaves inputs $combination undefined"
        }
    }

    # sum of rows giving 1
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
        lappend terms [operation and $literals]
    }
    if {[llength $terms] == 0} {
        set tree [list const 0]
    } else {
        set tree [operation or $terms]
    }
    return [list ports $inputs tree $tree]
}

# cell function

proc ::asxcap::kit::cell_function {verilog udp cell} {
    variable gates
    variable unread_gates
    check_file $udp
    set statements [verilog_block $verilog module $cell endmodule]

    lassign [lindex $statements 0] header_line text
    if {![regexp {^module\s+\w+\s*(?:\((.*)\))?$} $text -> port_text]} {
        fail 258 $verilog $header_line "cannot read '$text'"
    }
    set ports [name_list $verilog $header_line $port_text]

    set directions {}
    set drivers {}
    set primitives {}
    foreach statement [lrange $statements 1 end] {
        lassign $statement line text
        switch -regexp -matchvar match -- $text {
            {^endmodule$} {
            }
            {^(input|output|wire)\s+(.*)$} {
                foreach net [name_list $verilog $line [lindex $match 2]] {
                    if {[lindex $match 1] ne "wire"} {
                        if {$net ni $ports} {
                            fail 259 $verilog $line "$net is declared [lindex $match 1] but is not a port"
                        }
                        dict set directions $net [lindex $match 1]
                    }
                }
            }
            {^reg\M} {
                fail 260 $verilog $line "module $cell is sequential ('$text')"
            }
            {^inout\M} {
                fail 261 $verilog $line "module $cell has an inout port ('$text')"
            }
            {^([A-Za-z_]\w*)\s*(?:[A-Za-z_]\w*\s*)?\((.*)\)$} {
                set primitive [lindex $match 1]
                if {$primitive in $unread_gates} {
                    fail 262 $verilog $line "cannot read primitive $primitive"
                }
                set terminals {}
                foreach terminal [split [lindex $match 2] ,] {
                    set terminal [string trim $terminal]
                    if {[regexp {^1'[bB]([01])$} $terminal -> bit]} {
                        lappend terminals [list const $bit]
                    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $terminal]} {
                        lappend terminals [list net $terminal]
                    } else {
                        fail 263 $verilog $line "cannot read terminal '$terminal'"
                    }
                }
                if {[llength $terminals] < 2} {
                    fail 264 $verilog $line "$primitive needs an output and an input"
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
                        set definition [primitive_definition $udp $primitive]
                        if {$definition eq ""} {
                            fail 265 $verilog $line "unknown primitive $primitive"
                        }
                        dict set primitives $primitive $definition
                    }
                    set definition [dict get $primitives $primitive]
                    set outputs [lrange $terminals 0 0]
                    set inputs [lrange $terminals 1 end]
                    if {[llength $inputs] != [llength [dict get $definition ports]]} {
                        fail 266 $verilog $line "$primitive takes [llength [dict get $definition ports]] inputs, not [llength $inputs]"
                    }
                    set driver [list $line $primitive $inputs $definition]
                }

                foreach terminal $outputs {
                    lassign $terminal kind net
                    if {$kind ne "net"} {
                        fail 267 $verilog $line "$primitive drives a constant"
                    }
                    if {[dict exists $drivers $net]} {
                        fail 268 $verilog $line "net $net already driven at line [lindex [dict get $drivers $net] 0]"
                    }
                    if {[dict exists $directions $net] && [dict get $directions $net] eq "input"} {
                        fail 269 $verilog $line "$primitive drives input $net"
                    }
                    dict set drivers $net $driver
                }
            }
            default {
                fail 270 $verilog $line "cannot read '$text'"
            }
        }
    }

    # ports in header order
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {![dict exists $directions $port]} {
            fail 271 $verilog $header_line "port $port has no direction"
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
        set tree [resolve_net context $output $header_line]
        dict set function $output [lindex [render $tree] 1]
    }
    return [dict create inputs $inputs outputs $outputs function $function]
}

proc ::asxcap::kit::resolve_net {context_name net line} {
    upvar 1 $context_name context
    set path [dict get $context path]
    if {$net in [dict get $context inputs]} {
        return [list in $net]
    }
    if {[dict exists $context memo $net]} {
        return [dict get $context memo $net]
    }
    if {[dict exists $context visiting $net]} {
        fail 272 $path $line "combinational loop through net $net"
    }
    if {![dict exists $context drivers $net]} {
        fail 273 $path $line "net $net is not driven"
    }
    dict set context visiting $net 1

    lassign [dict get $context drivers $net] driver_line primitive terminals definition
    set operands {}
    foreach terminal $terminals {
        lassign $terminal kind name
        if {$kind eq "const"} {
            lappend operands [list const $name]
        } else {
            lappend operands [resolve_net context $name $driver_line]
        }
    }
    switch -- $primitive {
        and - or - xor {
            set tree [operation $primitive $operands]
        }
        nand - nor - xnor {
            set tree [negate [operation [string range $primitive 1 end] $operands]]
        }
        buf {
            set tree [lindex $operands 0]
        }
        not {
            set tree [negate [lindex $operands 0]]
        }
        default {
            set mapping {}
            foreach port [dict get $definition ports] operand $operands {
                dict set mapping $port $operand
            }
            set tree [substitute [dict get $definition tree] $mapping]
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
    set result [evaluate_or state]
    set position [dict get $state position]
    if {$position < [llength $tokens]} {
        ::asxcap::fail 274 "unexpected '[lindex $tokens $position]' in '$expression'"
    }
    return $result
}

proc ::asxcap::kit::peek {state_name} {
    upvar 1 $state_name state
    return [lindex [dict get $state tokens] [dict get $state position]]
}

proc ::asxcap::kit::take {state_name} {
    upvar 1 $state_name state
    set token [peek state]
    dict incr state position
    return $token
}

proc ::asxcap::kit::evaluate_or {state_name} {
    upvar 1 $state_name state
    set result [evaluate_xor state]
    while {[peek state] in {| +}} {
        take state
        set right [evaluate_xor state]
        set result [expr {$result | $right}]
    }
    return $result
}

proc ::asxcap::kit::evaluate_xor {state_name} {
    upvar 1 $state_name state
    set result [evaluate_and state]
    while {[peek state] eq "^"} {
        take state
        set right [evaluate_and state]
        set result [expr {$result ^ $right}]
    }
    return $result
}

proc ::asxcap::kit::evaluate_and {state_name} {
    upvar 1 $state_name state
    set result [evaluate_not state]
    while {[peek state] in {& *}} {
        take state
        set right [evaluate_not state]
        set result [expr {$result & $right}]
    }
    return $result
}

proc ::asxcap::kit::evaluate_not {state_name} {
    upvar 1 $state_name state
    if {[peek state] eq "!"} {
        take state
        return [expr {1 - [evaluate_not state]}]
    }
    return [evaluate_primary state]
}

proc ::asxcap::kit::evaluate_primary {state_name} {
    upvar 1 $state_name state
    set expression [dict get $state expression]
    set token [take state]
    if {$token eq ""} {
        ::asxcap::fail 275 "'$expression' ends early"
    }
    if {$token eq "("} {
        set result [evaluate_or state]
        if {[take state] ne ")"} {
            ::asxcap::fail 276 "missing ')' in '$expression'"
        }
        return $result
    }
    if {$token in {0 1}} {
        return $token
    }
    if {![regexp {^[A-Za-z_]} $token]} {
        ::asxcap::fail 277 "unexpected '$token' in '$expression'"
    }
    if {![dict exists $state values $token]} {
        ::asxcap::fail 278 "unknown pin $token in '$expression'"
    }
    set value [dict get $state values $token]
    if {$value ni {0 1}} {
        ::asxcap::fail 279 "pin $token is '$value', not 0 or 1"
    }
    return $value
}
