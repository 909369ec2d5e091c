# Pi sections with a half segment at each end. The ideal line shorts the
# substrate branches.
proc ::asxcap::xtalk::line_subckt {line length_um segments ideal} {
    set length [expr {$length_um * 1e-6}]
    set piece [expr {$length / $segments}]
    set fit [dict get $line fit]
    set shunt [dict create cg1 [dict get $line capacitance cg1] cg2 [dict get $line capacitance cg2] \
        cm [dict get $line capacitance cm]]
    if {$ideal} {
        dict set shunt r1 1e-12
        dict set shunt r2 1e-12
        dict set shunt rm 1e12
        dict set shunt c1 1e-30
        dict set shunt c2 1e-30
        dict set shunt cmsub 1e-30
    } else {
        foreach {key branch} {1 ground1 2 ground2 m mutual} {
            dict set shunt r$key [expr {1.0 / [dict get $fit $branch G_s_per_m]}]
            dict set shunt [expr {$key eq "m" ? "cmsub" : "c$key"}] [dict get $fit $branch C_f_per_m]
        }
    }
    set parameters [join [lmap {key value} $shunt {format "%s=%.8g" $key $value}]]

    set lines [list ".subckt coupled_line a1 a2 b1 b2"]
    for {set node 0} {$node <= $segments} {incr node} {
        set first [expr {$node == 0 ? "a1" : "n1_$node"}]
        set second [expr {$node == 0 ? "a2" : "n2_$node"}]
        if {$node == $segments} {
            set first b1
            set second b2
        }
        set share [expr {($node == 0 || $node == $segments) ? $piece / 2 : $piece}]
        lappend lines [format "xs%d %s %s line_segment length=%.8g %s" $node $first $second $share $parameters]
        if {$node < $segments} {
            set next1 [expr {$node + 1 == $segments ? "b1" : "n1_[expr {$node + 1}]"}]
            set next2 [expr {$node + 1 == $segments ? "b2" : "n2_[expr {$node + 1}]"}]
            lappend lines [format "r1_%d %s %s %.8g" $node $first $next1 [expr {[dict get $line r1_ohm_per_m] * $piece}]]
            lappend lines [format "r2_%d %s %s %.8g" $node $second $next2 [expr {[dict get $line r2_ohm_per_m] * $piece}]]
        }
    }
    lappend lines ".ends coupled_line"
    return [join $lines \n]
}

# the line of a layer

proc ::asxcap::xtalk::build_line {context layer solver segments} {
    set stack [::asxcap::line::stack]
    set name [string tolower $layer]_pair
    set geometry [::asxcap::line::kit_pair $name $layer]
    set capacitance [::asxcap::capsource::choose $geometry $solver]
    set band [::asxcap::line::band $geometry 20e9 200]
    set fit [::asxcap::line::fit_substrate $geometry [dict get $band top]]
    set sheet [::asxcap::stack::sheet_resistance $stack $layer [dict get $context temp]]
    set resistance [expr {[dict get $sheet value] / ([dict get $geometry w1_um] * 1e-6)}]
    return [dict create name $name layer $layer geometry $geometry capacitance $capacitance fit $fit \
        r1_ohm_per_m $resistance r2_ohm_per_m $resistance sheet $sheet segments $segments]
}

proc ::asxcap::xtalk::segment_count {context layer solver victim longest} {
    return [pick_segments "$layer on $longest um" \
        [list ::asxcap::xtalk::segment_delay $context $layer $solver $victim $longest]]
}

# The segment rule of asxcap xtalk, on the first victim of its run and the
# grid's longest line. The crosstalk tables and every line built without them
# take their segment count from here.
proc ::asxcap::xtalk::rule_line {context layer solver victims} {
    variable longest
    set rule [segment_count $context $layer $solver [lindex $victims 0] $longest]
    return [dict create line [build_line $context $layer $solver [dict get $rule segments]] rule $rule]
}

# the line that asxcap xtalk --set sample would build at the corner, named
# in the command's output with the rule's steps
proc ::asxcap::xtalk::corner_line {command context layer solver} {
    set chosen [rule_line $context $layer $solver [run_victims $context sample]]
    set line [dict get $chosen line]
    ::asxcap::say "$command: [built_origin $context $line] ([join [dict get $chosen rule changes] {, }])"
    return $line
}

proc ::asxcap::xtalk::built_origin {context line} {
    return "line built at corner [dict get $context name] by the segment rule, [dict get $line segments] segments"
}

# --line of the commands that cut the line into the test design
proc ::asxcap::xtalk::line_source {command value} {
    if {$value ni {tables built}} {
        ::asxcap::fail 1033 "$command: --line is tables or built, not '$value'"
    }
    return $value
}

proc ::asxcap::xtalk::segment_delay {context layer solver victim longest count} {
    set line [build_line $context $layer $solver $count]
    set case [dict merge $victim [dict create length_um $longest load_f 1e-15 ideal 0 mode quiet]]
    set name segments_${layer}_$count
    set results [::asxcap::ngspice::run [list [dict create name $name deck [case_deck $context $line $case] \
        spiceinit [dict get $context spiceinit] expected [expected quiet]]]]
    return [dict get $results $name quiet_delay]
}

# the least of 8, 16, 32 and 64 segments whose doubling moves the quiet
# delay of the longest line by under 0.5%
proc ::asxcap::xtalk::pick_segments {label measure} {
    set delays [dict create]
    set changes {}
    foreach count {8 16 32 64} {
        foreach run [list $count [expr {2 * $count}]] {
            if {![dict exists $delays $run]} {
                set delay [{*}$measure $run]
                if {![::asxcap::is_number $delay] || $delay <= 0} {
                    ::asxcap::fail 610 "xtalk: the quiet delay with $run segments is '$delay', not a positive number"
                }
                dict set delays $run $delay
            }
        }
        set delay [dict get $delays $count]
        set finer [dict get $delays [expr {2 * $count}]]
        set change [expr {100.0 * abs($finer - $delay) / $delay}]
        lappend changes "$count to [expr {2 * $count}]: [format %.3f $change]%"
        if {$change < 0.5} {
            return [dict create segments $count changes $changes]
        }
    }
    ::asxcap::fail 611 "xtalk: $label needs more than 64 segments ([join $changes {, }])"
}
