namespace eval ::asxcap::path {
    # whole timed paths, against ngspice
    variable limit_pct 10.0
    # the SDF's sums, read back from printed digits, in the Liberty's time unit
    variable sum_tolerance 1e-5
    # the hurt run's offset search, as in the case decks
    variable coarse 7
    variable golden 8
    # the earliest aggressor start of the hurt search, as in the case decks
    variable earliest_start 20e-12
}

# test design

# the input transition and the ports held by case analysis
proc ::asxcap::path::constraints {path} {
    set text [::asxcap::read_file $path]
    set transitions [dict create]
    set held [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*set_input_transition\y} $line]} {
            if {![regexp {^\s*set_input_transition\s+(\S+)\s+\[get_ports\s+(?:\{([\w\s]*)\}|(\w+))\s*\]\s*$} $line \
                    -> value listed single] || ![::asxcap::is_number $value]} {
                ::asxcap::fail 1129 "path: $path: cannot read '[string trim $line]'"
            }
            foreach port [concat $listed $single] {
                dict set transitions $port $value
            }
        }
        if {![regexp {^\s*set_case_analysis\y} $line]} {
            continue
        }
        if {![regexp {^\s*set_case_analysis\s+([01])\s+\[get_ports\s+\{?\s*(\w+)\s*\}?\s*\]\s*$} $line -> value port]} {
            ::asxcap::fail 1125 "path: $path: cannot read '[string trim $line]'"
        }
        dict set held $port $value
    }
    if {![dict size $transitions]} {
        ::asxcap::fail 1101 "path: $path sets no input transition"
    }
    return [dict create slew [lindex [dict values $transitions] 0] transitions $transitions held $held]
}

proc ::asxcap::path::design {folder context} {
    set read [::asxcap::design::read $folder $context]
    set netlist [dict get $read netlist]
    set sdc [lindex [glob -nocomplain -directory $folder *.sdc] 0]
    if {$sdc eq ""} {
        ::asxcap::fail 1102 "path: $folder has no SDC"
    }
    set instances {}
    dict for {name entry} [dict get $netlist instances] {
        lappend instances [list [dict get $entry cell] $name [dict get $entry pins]]
    }
    set inputs [dict keys [dict filter [dict get $netlist ports] value input]]
    set design [dict create folder $folder top [dict get $netlist name] netlist [dict get $netlist path] sdc $sdc \
        instances $instances inputs $inputs nets {} constraints [constraints $sdc]]

    # each net's driving cell and its crosstalk arc
    set nets {}
    foreach net [dict get $read nets] {
        set cell [instance_cell $design [lindex [split [dict get $net driver] /] 0]]
        dict set net cell $cell
        dict set net victim [::asxcap::sdf::victim_arc $context $net $netlist]
        dict set net receiver_output [receiver_output $context $netlist [dict get $net receiver]]
        lappend nets $net
    }
    dict set design nets $nets

    # the start's ramp is the transition that the SDC sets on its port
    set start [dict get [route $design] start]
    if {![dict exists $design constraints transitions $start]} {
        ::asxcap::fail 1130 "path: $sdc sets no input transition on the start port $start"
    }
    dict set design constraints slew [dict get $design constraints transitions $start]
    return $design
}

# The timed path runs from the first net's driver input through every victim
# net, each net's receiver driving the next; its start is the input port that
# feeds the first driver.
proc ::asxcap::path::route {design} {
    set nets [dict get $design nets]
    set first [lindex $nets 0]
    lassign [split [dict get $first driver] /] instance pin
    set arc [victim_arc $design $first]
    set start [instance_net $design $instance [dict get $arc pin]]
    foreach net [lrange $nets 1 end] previous [lrange $nets 0 end-1] {
        lassign [split [dict get $net driver] /] instance
        if {[lindex [split [dict get $previous receiver] /] 0] ne $instance} {
            ::asxcap::fail 1103 "path: net [dict get $net net] is not driven by the receiver of [dict get $previous net]"
        }
    }
    return [dict create start $start end [dict get [lindex $nets end] receiver]]
}

proc ::asxcap::path::instance_net {design instance pin} {
    foreach entry [dict get $design instances] {
        lassign $entry cell name pins
        if {$name eq $instance} {
            if {![dict exists $pins $pin]} {
                ::asxcap::fail 1104 "path: $instance has no pin $pin"
            }
            return [dict get $pins $pin]
        }
    }
    ::asxcap::fail 1105 "path: no instance $instance"
}

proc ::asxcap::path::instance_pins {design instance} {
    foreach entry [dict get $design instances] {
        if {[lindex $entry 1] eq $instance} {
            return [lindex $entry 2]
        }
    }
    ::asxcap::fail 1133 "path: no instance $instance"
}

# the one output pin of an instance's cell
proc ::asxcap::path::output_pin {context design instance} {
    set files [dict get $context files]
    set function [::asxcap::kit::cell_function [dict get $files verilog] [dict get $files udp] \
        [instance_cell $design $instance]]
    return [lindex [dict get $function outputs] 0]
}

proc ::asxcap::path::instance_cell {design instance} {
    foreach entry [dict get $design instances] {
        if {[lindex $entry 1] eq $instance} {
            return [lindex $entry 0]
        }
    }
    ::asxcap::fail 1106 "path: no instance $instance"
}

# the net that the receiver of a victim drives
proc ::asxcap::path::receiver_output {context netlist pin} {
    lassign [split $pin /] instance
    set entry [dict get $netlist instances $instance]
    set function [::asxcap::kit::cell_function [dict get $context files verilog] [dict get $context files udp] \
        [dict get $entry cell]]
    set outputs [dict get $function outputs]
    if {[llength $outputs] != 1 || ![dict exists $entry pins [lindex $outputs 0]]} {
        ::asxcap::fail 1122 "path: the receiver $pin drives no single output net"
    }
    return [dict get $entry pins [lindex $outputs 0]]
}

proc ::asxcap::path::victim_arc {design net} {
    return [dict get $net victim]
}

# ngspice decks of the path

# One run of the path at transistor level: the start port ramps on edge, the
# ports under case analysis are held, and each aggressor either stays low or
# switches at the start time given for its net.
proc ::asxcap::path::deck {context line design edge starts} {
    set files [dict get $context files]
    set vdd [dict get $context vdd]
    set constraints [dict get $design constraints]
    set slew [dict get $constraints slew]
    set held [string match held_* $edge]
    set edge [string map {held_ ""} $edge]
    set ramp [::asxcap::nldm::ramp_seconds $context $slew $edge]
    set route [route $design]
    set early [start_time $ramp]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to [expr {$held ? $from : $vdd - $from}]

    # far-end nodes of the victim and aggressor nets
    set far [dict create]
    foreach net [dict get $design nets] {
        foreach key {net aggressor} {
            dict set far [dict get $net $key] [dict get $net $key]_far
        }
    }
    set receivers [dict create]
    foreach net [dict get $design nets] {
        dict set receivers [dict get $net receiver] [dict get $net net]_far
    }

    set cells [lmap entry [dict get $design instances] {lindex $entry 0}]
    set lines [list "* path [dict get $design top] from [dict get $route start] $edge, corner [dict get $context name]" \
        ".lib [dict get $files models] [dict get $files section]" [::asxcap::kit::includes $context $cells] \
        ".include [file join $::asxcap::top decks line_segment.sp]" ".temp [dict get $context temp]" "" \
        "vdd vdd 0 $vdd" "vss vss 0 0" \
        "vin [dict get $route start] 0 pwl(0 $from [format %.6g $early] $from [format %.6g [expr {$early + $ramp}]] $to)"]
    dict for {port value} [dict get $constraints held] {
        lappend lines "v$port $port 0 [expr {$value ? $vdd : 0}]"
    }

    # aggressor inputs, held low or switching at their start
    foreach net [dict get $design nets] {
        set input [lindex [aggressor_input $design $net] 1]
        set start [expr {[dict exists $starts [dict get $net net]] ? [dict get $starts [dict get $net net]] : ""}]
        if {$start eq ""} {
            lappend lines "v$input $input 0 0"
        } else {
            lassign $start time rising
            if {$time <= 0} {
                ::asxcap::fail 1127 "path: the aggressor of net [dict get $net net] starts at [format %.4g $time] s,\
                    not after the run's start"
            }
            set low [expr {$rising ? 0 : $vdd}]
            set rise_time [aggressor_ramp $context $design $input $rising]
            lappend lines "v$input $input 0 pwl(0 $low [format %.6g $time] $low [format %.6g [expr {$time + $rise_time}]] [expr {$vdd - $low}])"
        }
    }

    # every input port has its source
    set driven [list [dict get $route start] {*}[dict keys [dict get $constraints held]]]
    foreach text $lines {
        if {[regexp {^v(\w+) (\w+) 0 } $text -> name node]} {
            lappend driven $node
        }
    }
    foreach port [dict get $design inputs] {
        if {$port ni $driven} {
            ::asxcap::fail 1126 "path: input port $port of [dict get $design top] has no source in the path deck"
        }
    }

    # cells, with each receiver on its net's far end
    foreach entry [dict get $design instances] {
        lassign $entry cell name pins
        set ports [::asxcap::kit::ports $context $cell]
        set nodes {}
        foreach port $ports {
            switch -- [string toupper $port] {
                VDD {lappend nodes vdd}
                VSS {lappend nodes vss}
                default {
                    if {[dict exists $receivers $name/$port]} {
                        lappend nodes [dict get $receivers $name/$port]
                    } elseif {[dict exists $pins $port]} {
                        lappend nodes [dict get $pins $port]
                    } else {
                        ::asxcap::fail 1109 "path: $name ($cell) leaves port $port unconnected"
                    }
                }
            }
        }
        lappend lines "x$name [join $nodes] $cell"
    }

    # coupled lines and far-end loads
    foreach net [dict get $design nets] index [::asxcap::verilog::range [llength [dict get $design nets]]] {
        set name coupled_line_$index
        lappend lines [string map [list coupled_line $name] [::asxcap::xtalk::line_subckt $line \
            [dict get $net length_um] [dict get $line segments] 0]]
        set victim [dict get $net net]
        set aggressor [dict get $net aggressor]
        lappend lines "xline_$index $victim $aggressor [dict get $far $victim] [dict get $far $aggressor] $name" \
            "cload_$index [dict get $far $victim] 0 [format %.6g [expr {[dict get $net load_ff] * 1e-15}]]" \
            "caggressor_$index [dict get $far $aggressor] 0 $::asxcap::xtalk::aggressor_load"
    }

    # crossings of the start and of every far end
    set threshold [expr {$vdd * [dict get $context header output_threshold_pct_rise] / 100.0}]
    set step [::asxcap::xtalk::committed_step $slew]
    set stop [expr {$early + $ramp + [settle_time $context $line $design]}]
    set low [expr {$vdd * [dict get $context header slew_lower_threshold_pct_rise] / 100.0}]
    set high [expr {$vdd * [dict get $context header slew_upper_threshold_pct_rise] / 100.0}]
    set edges [net_edges $design $edge]
    lappend lines "" ".control" "tran [format %.6g $step] [format %.6g $stop] 0 [format %.6g $step]"
    if {!$held} {
        lappend lines "meas tran t_start when v([dict get $route start])=$threshold cross=1" \
            "echo \"asxmeas start_crossing \$&t_start\""
    }
    foreach net [dict get $design nets] index [::asxcap::verilog::range [llength [dict get $design nets]]] {
        set node [dict get $far [dict get $net net]]
        set aggressor_node [dict get $far [dict get $net aggressor]]
        lappend lines "let end_net$index = v($node)\[length(v($node)) - 1\]" \
            "echo \"asxmeas net${index}_end \$&end_net$index\""
        if {!$held} {
            set out_edge [lindex [dict get $edges [dict get $net net]] 1]
            set span [expr {$out_edge eq "rise" ? "val=$low rise=LAST targ v($node) val=$high rise=LAST"
                : "val=$high fall=LAST targ v($node) val=$low fall=LAST"}]
            lappend lines "meas tran t_net$index when v($node)=$threshold cross=LAST" \
                "meas tran s_net$index trig v($node) $span" \
                "meas tran t_receiver$index when v([dict get $net receiver_output])=$threshold cross=LAST" \
                "echo \"asxmeas net${index}_crossing \$&t_net$index\"" \
                "echo \"asxmeas net${index}_slew \$&s_net$index\"" \
                "echo \"asxmeas receiver${index}_crossing \$&t_receiver$index\""
        }
        if {[dict exists $starts [dict get $net net]]} {
            lappend lines "meas tran t_aggressor$index when v($aggressor_node)=$threshold cross=LAST" \
                "echo \"asxmeas aggressor${index}_crossing \$&t_aggressor$index\""
        }
    }
    lappend lines ".endc" ".end"
    return [::asxcap::deck::with_digests "[join $lines \n]\n" [dict get $files osdi]]
}

# the input pin of an aggressor's driver and the net on it
proc ::asxcap::path::aggressor_input {design net} {
    lassign [split [dict get $net aggressor_driver] /] instance output
    set pins [dict remove [instance_pins $design $instance] $output]
    if {[dict size $pins] != 1} {
        ::asxcap::fail 1108 "path: aggressor driver $instance has [dict size $pins] inputs, not one"
    }
    return $pins
}

proc ::asxcap::path::start_time {ramp} {
    return [expr {300e-12 + $ramp}]
}

# an aggressor's input ramps at its port's transition from the SDC, else at the start's
proc ::asxcap::path::aggressor_ramp {context design input rising} {
    set constraints [dict get $design constraints]
    set slew [expr {[dict exists $constraints transitions $input] ? [dict get $constraints transitions $input]
        : [dict get $constraints slew]}]
    return [::asxcap::nldm::ramp_seconds $context $slew [expr {$rising ? "rise" : "fall"}]]
}

# five time constants of each net in turn, after the slower driver's own delay
proc ::asxcap::path::settle_time {context line design} {
    set total 0.0
    foreach net [dict get $design nets] {
        set arc [victim_arc $design $net]
        set victim [dict create cell [dict get $net cell] arc $arc edge rise slew [dict get $design constraints slew]]
        set case [dict merge $victim [dict create length_um [dict get $net length_um] \
            load_f [expr {[dict get $net load_ff] * 1e-15}]]]
        set total [expr {$total + [::asxcap::xtalk::first_runs_settle $context $line $case]}]
    }
    return $total
}

proc ::asxcap::path::expected {design starts held} {
    set names [expr {$held ? {} : {start_crossing}}]
    foreach net [dict get $design nets] index [::asxcap::verilog::range [llength [dict get $design nets]]] {
        lappend names net${index}_end
        if {!$held} {
            lappend names net${index}_crossing net${index}_slew receiver${index}_crossing
        }
        if {[dict exists $starts [dict get $net net]]} {
            lappend names aggressor${index}_crossing
        }
    }
    return $names
}

# every far end must have settled at a rail
proc ::asxcap::path::check_settled {vdd design values} {
    foreach net [dict get $design nets] index [::asxcap::verilog::range [llength [dict get $design nets]]] {
        set end [dict get $values net${index}_end]
        if {min(abs($end), abs($end - $vdd)) > 0.02 * $vdd} {
            ::asxcap::fail 1110 "path: net [dict get $net net] ends at $end V, not settled at a rail"
        }
    }
}

proc ::asxcap::path::run {context line design edge starts name} {
    set vdd [dict get $context vdd]
    set results [::asxcap::ngspice::run [list [dict create name $name \
        deck [deck $context $line $design $edge $starts] spiceinit [dict get $context spiceinit] \
        expected [expected $design $starts [string match held_* $edge]] \
        check [list ::asxcap::path::check_settled $vdd $design]]]]
    return [dict get $results $name]
}

# delay from the start's crossing to the far end of the last net
proc ::asxcap::path::path_delay {values design} {
    set last [expr {[llength [dict get $design nets]] - 1}]
    return [expr {[dict get $values net${last}_crossing] - [dict get $values start_crossing]}]
}

# The output edge of each net for a start edge, from the senses along the path.
proc ::asxcap::path::net_edges {design edge} {
    set edges {}
    set input $edge
    foreach net [dict get $design nets] {
        set arc [victim_arc $design $net]
        lappend edges [dict get $net net] [list $input [::asxcap::nldm::output_edge [dict get $arc sense] $input]]
        set input [lindex [dict get $edges [dict get $net net]] 1]
    }
    return $edges
}

# both quiet runs of the path, keyed by the start's edge
proc ::asxcap::path::quiet_runs {context line design} {
    set vdd [dict get $context vdd]
    set jobs {}
    foreach edge {rise fall} {
        lappend jobs [dict create name path_${edge}_quiet deck [deck $context $line $design $edge {}] \
            spiceinit [dict get $context spiceinit] expected [expected $design {} 0] \
            check [list ::asxcap::path::check_settled $vdd $design]]
    }
    set results [::asxcap::ngspice::run $jobs]
    return [dict create rise [dict get $results path_rise_quiet] fall [dict get $results path_fall_quiet]]
}

# each victim net's far-end slew in the quiet runs, in the Liberty's unit, by the net's edge
proc ::asxcap::path::far_slews {context design quiet} {
    set scale [expr {[dict get $context time_unit] * [dict get $context header slew_derate_from_library]}]
    set slews [dict create]
    foreach edge {rise fall} {
        set edges [net_edges $design $edge]
        foreach net [dict get $design nets] index [::asxcap::verilog::range [llength [dict get $design nets]]] {
            set output [lindex [dict get $edges [dict get $net net]] 1]
            dict set slews [dict get $net net] $output \
                [format %.6g [expr {[dict get $quiet $edge net${index}_slew] / $scale}]]
        }
    }
    return $slews
}

# The slew that reaches an input pin: the SDC's transition where the pin is on
# an input port, and the far-end slew of the quiet run where it is on a
# victim net.
proc ::asxcap::path::pin_slew {design slews instance pin edge} {
    set net [instance_net $design $instance $pin]
    if {[dict exists $slews $net $edge]} {
        return [dict get $slews $net $edge]
    }
    if {$net in [dict get $design inputs] && [dict exists $design constraints transitions $net]} {
        return [dict get $design constraints transitions $net]
    }
    ::asxcap::fail 1131 "path: no slew reaches $instance/$pin: its net $net is neither an input port with a\
        transition in the SDC nor a victim net"
}

# One case deck for each arc of a victim's driver into its net, every side
# state and input edge, at the net's length and load and at the slew that
# reaches the arc's pin in the quiet runs of the path. The search is the
# playback's. The result is keyed by net, arc (the table name prefix) and
# output edge.
proc ::asxcap::path::direct_cases {context line design} {
    set step [::asxcap::xtalk::committed_step [dict get $design constraints slew]]
    set slews [far_slews $context $design [quiet_runs $context $line $design]]
    set jobs {}
    set owners [dict create]
    foreach net [dict get $design nets] {
        lassign [split [dict get $net driver] /] instance output
        set cell [dict get $net cell]
        dict for {unit arcs} [::asxcap::sdf::units $context $cell] {
            if {[lindex $unit 0] ne $output} {
                continue
            }
            foreach arc $arcs {
                set name [::asxcap::sdf::arc_name $cell $arc]
                foreach input {rise fall} {
                    set slew [pin_slew $design $slews $instance [dict get $arc pin] $input]
                    set case [dict create cell $cell arc $arc edge $input slew $slew \
                        length_um [dict get $net length_um] load_f [expr {[dict get $net load_ff] * 1e-15}] ideal 0 \
                        mode full coarse $::asxcap::xtalk::playback_coarse golden $::asxcap::xtalk::playback_golden \
                        step $step]
                    set job direct_[dict get $net net]_${name}_$input
                    lappend jobs [dict create name $job deck [::asxcap::xtalk::case_deck $context $line $case] \
                        spiceinit [dict get $context spiceinit] expected [::asxcap::xtalk::expected full] \
                        check [list ::asxcap::xtalk::check_settled $case [dict get $context vdd]]]
                    dict set owners $job [list [dict get $net net] $name \
                        [::asxcap::nldm::output_edge [dict get $arc sense] $input] $slew]
                }
            }
        }
    }
    set results [::asxcap::ngspice::run $jobs]
    set found [dict create]
    dict for {job owner} $owners {
        lassign $owner net name output slew
        dict set found $net $name $output [dict merge [dict get $results $job] [dict create slew $slew]]
    }
    return $found
}

# the one arc of an instance from pin to output that a path run can time
proc ::asxcap::path::only_arc {context design instance pin output} {
    set cell [instance_cell $design $instance]
    set units [::asxcap::sdf::units $context $cell]
    set arcs [expr {[dict exists $units [list $output $pin]] ? [dict get $units [list $output $pin]] : {}}]
    if {[llength $arcs] != 1} {
        ::asxcap::fail 1132 "path: $instance ($cell) has [llength $arcs] arcs from $pin to $output, and a path run times one"
    }
    return [lindex $arcs 0]
}

# Quiet delays of the instances that drive no victim net, keyed by instance,
# arc and output edge. A receiver's delay runs from its net's far-end
# crossing to its output's crossing in the quiet runs. An aggressor driver's
# runs from its input's crossing to its net's far-end crossing, in a run with
# the start held and every aggressor switching on one edge. Its input is a
# straight ramp, so that crossing is worked out from the source.
proc ::asxcap::path::quiet_arcs {context line design} {
    set header [dict get $context header]
    set drivers [lmap net [dict get $design nets] {lindex [split [dict get $net driver] /] 0}]
    set quiet [quiet_runs $context $line $design]
    set found [dict create]
    foreach edge {rise fall} {
        set edges [net_edges $design $edge]
        foreach net [dict get $design nets] index [::asxcap::verilog::range [llength [dict get $design nets]]] {
            lassign [split [dict get $net receiver] /] instance pin
            if {$instance in $drivers} {
                continue
            }
            set output [output_pin $context $design $instance]
            set arc [only_arc $context $design $instance $pin $output]
            set out_edge [::asxcap::nldm::output_edge [dict get $arc sense] [lindex [dict get $edges [dict get $net net]] 1]]
            set values [dict get $quiet $edge]
            dict set found $instance [::asxcap::sdf::arc_name [instance_cell $design $instance] $arc] $out_edge \
                [expr {[dict get $values receiver${index}_crossing] - [dict get $values net${index}_crossing]}]
        }
    }

    foreach edge {rise fall} {
        set rising [expr {$edge eq "rise"}]
        set time [start_time [::asxcap::nldm::ramp_seconds $context [dict get $design constraints slew] $edge]]
        set starts [dict create]
        foreach net [dict get $design nets] {
            dict set starts [dict get $net net] [list $time $rising]
        }
        set values [run $context $line $design held_$edge $starts path_aggressors_$edge]
        foreach net [dict get $design nets] index [::asxcap::verilog::range [llength [dict get $design nets]]] {
            lassign [split [dict get $net aggressor_driver] /] instance output
            lassign [aggressor_input $design $net] pin input
            set arc [only_arc $context $design $instance $pin $output]
            set fraction [expr {[dict get $header input_threshold_pct_$edge] / 100.0}]
            set crossing [expr {$time + [aggressor_ramp $context $design $input $rising] * ($rising ? $fraction : 1 - $fraction)}]
            set out_edge [::asxcap::nldm::output_edge [dict get $arc sense] $edge]
            dict set found $instance [::asxcap::sdf::arc_name [instance_cell $design $instance] $arc] $out_edge \
                [expr {[dict get $values aggressor${index}_crossing] - $crossing}]
        }
    }
    return $found
}

# The hurt run: each aggressor in turn switches against its victim at the
# offset that makes its receiver's output cross last, as the case decks
# search it: a coarse scan of 7 offsets over the decks' window (its glitch
# width from the net's direct case), then 8
# golden-section steps around the best. The offset is the aggressor's far-end
# crossing less the victim's crossing in the run before, with the aggressor's
# own far-end delay taken from a run whose start port is held. The window
# opens twice the glitch width before the victim's crossing, but never before
# the aggressor's edge would start 20 ps into the run, as in the case decks;
# at ss that clips v1's window from a falling start.
proc ::asxcap::path::hurt_run {context line design edge direct} {
    variable coarse
    variable golden
    set starts [dict create]
    set previous [run $context $line $design $edge {} path_${edge}_quiet]
    set edges [net_edges $design $edge]
    foreach net [dict get $design nets] index [::asxcap::verilog::range [llength [dict get $design nets]]] {
        lassign [dict get $edges [dict get $net net]] input output
        if {![dict exists $direct [dict get $net net] [dict get $net arc] $output]} {
            ::asxcap::fail 1111 "path: no direct case of net [dict get $net net] for its output $output"
        }
        set read [dict get $direct [dict get $net net] [dict get $net arc] $output]
        set width [expr {max([dict get $read glitch_low_width], [dict get $read glitch_high_width])}]
        set slew [dict get $previous net${index}_slew]

        # against the victim: the aggressor rises where the victim falls
        set rising [expr {$output eq "fall"}]
        set probe [run $context $line $design held_$edge [dict merge $starts [dict create [dict get $net net] \
            [list 1e-9 $rising]]] path_${edge}_probe_$index]
        set delay [expr {[dict get $probe aggressor${index}_crossing] - 1e-9}]
        set crossing [dict get $previous net${index}_crossing]
        lassign [window [dict get $net net] $width $slew $delay $crossing] lowest highest
        set score [list apply {{context line design edge starts net index crossing delay rising offset} {
            set trial [dict merge $starts [dict create [dict get $net net] [list [expr {$crossing + $offset - $delay}] $rising]]]
            set values [::asxcap::path::run $context $line $design $edge $trial \
                path_${edge}_hurt_${index}_[format %.4g [expr {$offset * 1e12}]]]
            return [list [dict get $values receiver${index}_crossing] $values]
        }} $context $line $design $edge $starts $net $index $crossing $delay $rising]
        lassign [search $score $lowest $highest $coarse $golden] offset best
        dict set starts [dict get $net net] [list [expr {$crossing + $offset - $delay}] $rising]
        set previous $best
    }
    return $previous
}

# offsets of the hurt search, clipped where the aggressor would start before
# earliest_start
proc ::asxcap::path::window {net width slew delay crossing} {
    variable earliest_start
    set lowest [expr {max(-2 * $width, $delay - $crossing + $earliest_start)}]
    set highest [expr {$width + $slew / 0.6}]
    if {$lowest >= $highest} {
        ::asxcap::fail 1128 "path: the hurt window of net $net is empty once its aggressor starts\
            [format %.3g [expr {$earliest_start * 1e12}]] ps into the run"
    }
    return [list $lowest $highest]
}

# the offset search of the case decks, on a command that returns a score and
# the run's values for an offset
proc ::asxcap::path::search {score lowest highest coarse golden} {
    set spacing [expr {($highest - $lowest) / ($coarse - 1)}]
    set best_score ""
    for {set trial 0} {$trial < $coarse} {incr trial} {
        set offset [expr {$lowest + $trial * $spacing}]
        lassign [{*}$score $offset] value values
        if {$best_score eq "" || $value > $best_score} {
            lassign [list $value $values $offset $trial] best_score best_values best_offset best_trial
        }
    }
    set low [expr {$best_trial == 0 ? $lowest : $best_offset - $spacing}]
    set high [expr {$best_trial == $coarse - 1 ? $highest : $best_offset + $spacing}]
    set ratio 0.6180339887
    set x1 [expr {$high - $ratio * ($high - $low)}]
    set x2 [expr {$low + $ratio * ($high - $low)}]
    lassign [{*}$score $x1] f1 v1
    lassign [{*}$score $x2] f2 v2
    for {set step 0} {$step <= $golden} {incr step} {
        foreach {value values offset} [list $f1 $v1 $x1 $f2 $v2 $x2] {
            if {$value > $best_score} {
                lassign [list $value $values $offset] best_score best_values best_offset
            }
        }
        if {$step == $golden} {
            break
        }
        if {$f1 > $f2} {
            set high $x2
            lassign [list $x1 $f1 $v1] x2 f2 v2
            set x1 [expr {$high - $ratio * ($high - $low)}]
            lassign [{*}$score $x1] f1 v1
        } else {
            set low $x1
            lassign [list $x2 $f2 $v2] x1 f1 v1
            set x2 [expr {$low + $ratio * ($high - $low)}]
            lassign [{*}$score $x2] f2 v2
        }
    }
    return [list $best_offset $best_values]
}

proc ::asxcap::path::quantity {table name} {
    set values [dict create]
    dict for {point entry} [dict get $table points] {
        dict set values $point [dict get $entry $name]
    }
    return $values
}

# OpenSTA

# A script that reads the views, then reports the path through the end pin
# from the start port's edge, with input pins listed.
# OpenSTA keeps one slew a pin and transition, the largest over every arc into
# the pin, and it counts the arcs that case analysis turns off, and the arcs
# without when beside conditional ones, in that largest. The side state of a
# cell under case analysis would then bring the largest slew over its states, so
# the script disables those arcs outright.
proc ::asxcap::path::sta_script {design liberty spef sdf edge type} {
    set route [route $design]
    set lines [list "sta::set_cond_default_arcs_enabled 0" "read_liberty $liberty" \
        "read_verilog [dict get $design netlist]" \
        "link_design [dict get $design top]" "read_sdc [dict get $design sdc]"]
    if {$spef ne ""} {
        lappend lines "read_spef $spef"
    }
    if {$sdf ne ""} {
        lappend lines "read_sdf $sdf"
    }
    lappend lines "foreach cell \[get_cells *\] \{" \
        "  foreach edge \[concat {*}\[get_timing_edges -of_objects \$cell\]\] \{" \
        "    if {\[\$edge is_disabled_constant\] || \[\$edge is_disabled_cond_default\]} \{" \
        "      set_disable_timing \$edge" "    \}" "  \}" "\}"
    lappend lines "report_checks -${edge}_from \[get_ports [dict get $route start]\] -through \[get_pins [dict get $route end]\]\
        -path_delay $type -format full -digits 6 -fields {input_pins}" "exit"
    return "[join $lines \n]\n"
}

# Every warning or error that OpenSTA prints fails the read.
proc ::asxcap::path::read_problems {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(warning|error)\y} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# the arrival time at a pin, in the Liberty's time unit, from a path report
proc ::asxcap::path::arrival {log pin} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+[v^]\s+(\S+)\s} $line -> delay time name] && $name eq $pin} {
            lappend found $time
        }
    }
    if {[llength $found] != 1} {
        ::asxcap::fail 1112 "path: the OpenSTA report gives [llength $found] arrivals at $pin, not one"
    }
    return [lindex $found 0]
}

proc ::asxcap::path::sta {folder design liberty spef sdf edge type} {
    if {[auto_execok sta] eq ""} {
        ::asxcap::fail 1113 "path: OpenSTA's sta is not on PATH"
    }
    file mkdir $folder
    set script [file join $folder ${edge}_$type[expr {$sdf ne "" ? "_sdf" : ""}].tcl]
    ::asxcap::write_file $script [sta_script $design $liberty $spef $sdf $edge $type]
    set log "[file rootname $script].log"
    if {[catch {exec env OMP_NUM_THREADS=1 sta -no_init -no_splash -threads 1 -exit $script > $log 2>@1} message]} {
        ::asxcap::fail 1114 "path: sta failed on $script: $message"
    }
    set text [::asxcap::read_file $log]
    set problems [read_problems $text]
    if {[llength $problems]} {
        ::asxcap::fail 1115 "path: OpenSTA warned or failed reading the views ($log):\n[join $problems \n]"
    }
    return [arrival $text [lindex [dict get [route $design] end] 0]]
}

# checks

proc ::asxcap::path::compare {label sta ngspice} {
    variable limit_pct
    foreach {name value} [list OpenSTA $sta ngspice $ngspice] {
        if {![::asxcap::is_number $value] || $value <= 0} {
            ::asxcap::fail 1116 "path: $label has no $name delay ('$value')"
        }
    }
    set error [expr {100.0 * ($sta - $ngspice) / $ngspice}]
    return [dict create label $label sta $sta ngspice $ngspice error_pct $error passed [expr {abs($error) <= $limit_pct}]]
}

# The IOPATH entries of the SDF, keyed by instance, each a dict of from, to,
# cond (its COND expression, CONDELSE or empty) and the rise and fall
# triples, each {min typ max} or empty.
proc ::asxcap::path::sdf_triples {path} {
    if {![file isfile $path]} {
        ::asxcap::fail 1117 "path: no SDF at $path"
    }
    set text [::asxcap::read_file $path]
    set found [dict create]
    set entry {(?:\(COND\s+([^()]*?)\s*|\((CONDELSE)\s*)?\(IOPATH\s+(\S+)\s+(\S+)\s+\(([^)]*)\)\s*\(([^)]*)\)\s*\)}
    foreach cell [lrange [split [regsub -all {\(CELL\s} $text \x01] \x01] 1 end] {
        if {![regexp {\(INSTANCE\s+([^)\s]+)\s*\)} $cell -> instance]} {
            continue
        }
        foreach {whole cond otherwise from to rise fall} [regexp -all -inline $entry $cell] {
            set iopath [dict create from $from to $to cond [expr {$otherwise ne "" ? $otherwise : $cond}]]
            foreach edge {rise fall} text [list $rise $fall] {
                set values [split [string trim $text] :]
                if {[string trim $text] eq ""} {
                    set values {}
                } elseif {[llength $values] != 3 || [llength [lmap value $values {expr {[::asxcap::is_number $value] ? 1 : [continue]}}]] != 3} {
                    ::asxcap::fail 1118 "path: $path: instance $instance has the triple '($text)'"
                }
                dict set iopath $edge $values
            }
            dict lappend found $instance $iopath
        }
    }
    return $found
}

# The entry of a net's driver for the path's side state: the COND entry with
# the arc's sdf_cond, or the plain IOPATH of a pin that has no other. OpenSTA
# compares conditions without blanks, and so does this.
proc ::asxcap::path::driver_iopath {triples instance arc} {
    set wanted [string map {" " ""} [::asxcap::nldm::sdf_cond [dict get $arc state]]]
    set entries [expr {[dict exists $triples $instance] ? [dict get $triples $instance] : {}}]
    set entries [lmap iopath $entries {
        expr {[dict get $iopath from] eq [dict get $arc pin] && [dict get $iopath to] eq [dict get $arc output]
            ? $iopath : [continue]}
    }]
    foreach iopath $entries {
        if {[string map {" " ""} [dict get $iopath cond]] eq $wanted && $wanted ne ""} {
            return $iopath
        }
    }
    if {[llength $entries] == 1 && [dict get [lindex $entries 0] cond] eq ""} {
        return [lindex $entries 0]
    }
    return ""
}

proc ::asxcap::path::sums_agree {arrival sum} {
    variable sum_tolerance
    foreach value [list $arrival $sum] {
        if {![::asxcap::is_number $value]} {
            ::asxcap::fail 1124 "path: '$value' is not a delay"
        }
    }
    return [expr {abs($arrival - $sum) <= $sum_tolerance}]
}

# min, typ and max along the path are the sums of the helped, quiet and hurt
# of each net's driver at that net's output edge, for the side state of its arc
proc ::asxcap::path::sdf_sums {triples design edge} {
    set sums [dict create min 0.0 typ 0.0 max 0.0]
    dict for {net edges} [net_edges $design $edge] {
        foreach entry [dict get $design nets] {
            if {[dict get $entry net] eq $net} {
                set instance [lindex [split [dict get $entry driver] /] 0]
                set iopath [driver_iopath $triples $instance [dict get $entry victim]]
            }
        }
        set output [lindex $edges 1]
        if {$iopath eq "" || ![llength [dict get $iopath $output]]} {
            ::asxcap::fail 1123 "path: the SDF has no $output triple for $instance, so the path from a $edge start cannot be summed"
        }
        lassign [dict get $iopath $output] helped quiet hurt
        dict set sums min [expr {[dict get $sums min] + $helped}]
        dict set sums typ [expr {[dict get $sums typ] + $quiet}]
        dict set sums max [expr {[dict get $sums max] + $hurt}]
    }
    return $sums
}
