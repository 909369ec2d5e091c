namespace eval ::asxcap::svg {
    variable plot_width 560
    variable plot_height 360
    variable colours {#1f77b4 #d62728 #2ca02c #ff7f0e #9467bd #8c564b #e377c2 #17becf}
    variable dashes {{} {8 4} {2 3} {8 3 2 3} {14 4} {8 3 2 3 2 3}}
    variable option_keys {title x_label y_label notes marker x_range y_range comment}
    variable required_keys {title x_label y_label}
}

# text and numbers

proc ::asxcap::svg::escape {text} {
    # xml 1.0 forbids these control characters even when escaped
    regsub -all {[\x00-\x08\x0b\x0c\x0e-\x1f]} $text {} text
    set text [string map {& &amp; < &lt; > &gt; \" &quot;} $text]

    # non-ascii goes out as character references, so the file reads the same whatever encoding write_file's channel has
    if {[regexp {[^\x00-\x7f]} $text]} {
        set plain ""
        foreach char [split $text ""] {
            scan $char %c code
            append plain [expr {$code < 128 ? $char : "&#$code;"}]
        }
        set text $plain
    }
    return $text
}

# xml ends a comment at two hyphens, so each pair is split by a space
proc ::asxcap::svg::comment_text {text} {
    regsub -all {[\x00-\x08\x0b\x0c\x0e-\x1f]} $text {} text
    while {[string first -- $text] >= 0} {
        set text [string map {-- {- -}} $text]
    }
    return [regsub -- {-$} $text {- }]
}

# is_number lets 1e400 through, which reads as Inf
proc ::asxcap::svg::finite {value} {
    if {![::asxcap::is_number $value]} {
        return 0
    }
    return [expr {abs(double($value)) <= 1.7976931348623157e308}]
}

proc ::asxcap::svg::coordinate {value} {
    return [format %.2f $value]
}

proc ::asxcap::svg::text_width {text size} {
    return [expr {[string length $text] * $size * 0.6}]
}

# nice ticks

proc ::asxcap::svg::step_parts {span {count 5}} {
    set raw [expr {double($span) / $count}]
    set exponent [expr {int(floor(log10($raw)))}]
    set fraction [expr {$raw / pow(10, $exponent)}]
    # the nearest of 1, 2, 5 and 10 in ratio, which gives about 3 to 7 intervals for a count of 5
    foreach {mantissa limit} {1 1.5 2 3 5 7 10 Inf} {
        if {$fraction < $limit} {
            break
        }
    }
    if {$mantissa == 10} {
        return [list 1 [expr {$exponent + 1}]]
    }
    return [list $mantissa $exponent]
}

proc ::asxcap::svg::nice_step {span {count 5}} {
    lassign [step_parts $span $count] mantissa exponent
    return [expr {$mantissa * pow(10, $exponent)}]
}

# tick values come back as their labels, which are numbers too
proc ::asxcap::svg::ticks {low high {count 5}} {
    lassign [step_parts [expr {$high - $low}] $count] mantissa exponent
    set step [expr {$mantissa * pow(10, $exponent)}]
    set scale [expr {pow(10, abs($exponent))}]
    set first [expr {int(ceil($low / $step - 1e-9))}]
    set last [expr {int(floor($high / $step + 1e-9))}]

    # label format
    set largest [expr {max(abs($first), abs($last)) * $step}]
    if {$largest == 0} {
        set largest $step
    }
    if {$exponent >= -4 && $largest < 1e6} {
        set pattern %.[expr {max(0, -$exponent)}]f
    } else {
        set digits [expr {int(floor(log10($largest))) - $exponent + 1}]
        set pattern %.[expr {max(1, $digits)}]g
    }

    # dividing by a power of ten keeps 3 * 0.02 at 0.06
    set ticks {}
    for {set i $first} {$i <= $last} {incr i} {
        if {$exponent < 0} {
            set value [expr {$i * $mantissa / $scale}]
        } else {
            set value [expr {$i * $mantissa * $scale}]
        }
        lappend ticks [format $pattern $value]
    }
    return $ticks
}

# checks

proc ::asxcap::svg::check_options {options} {
    variable option_keys
    variable required_keys

    if {[catch {dict size $options}]} {
        ::asxcap::fail 800 "plot options are not a dict: $options"
    }
    dict for {key value} $options {
        if {$key ni $option_keys} {
            ::asxcap::fail 801 "unknown plot option \"$key\", expected one of: [join $option_keys {, }]"
        }
    }
    foreach key $required_keys {
        if {![dict exists $options $key]} {
            ::asxcap::fail 802 "plot options lack $key"
        }
    }

    foreach key {x_range y_range} {
        if {![dict exists $options $key]} {
            continue
        }
        set range [dict get $options $key]
        if {[llength $range] != 2 || ![finite [lindex $range 0]] || ![finite [lindex $range 1]]} {
            ::asxcap::fail 803 "$key \"$range\" is not two finite numbers"
        }
        lassign $range low high
        if {!($low < $high)} {
            ::asxcap::fail 804 "$key \"$range\": min is not below max"
        }
    }

    if {[dict exists $options marker]} {
        set marker [dict get $options marker]
        if {[catch {dict size $marker}] || ![dict exists $marker x] || ![dict exists $marker label]} {
            ::asxcap::fail 805 "marker \"$marker\" is not a dict with x and label"
        }
        if {![finite [dict get $marker x]]} {
            ::asxcap::fail 806 "marker \"[dict get $marker label]\": x \"[dict get $marker x]\" is not a finite number"
        }
    }
}

proc ::asxcap::svg::check_series {series} {
    if {[llength $series] == 0} {
        ::asxcap::fail 807 "no series to plot"
    }
    set index 0
    foreach entry $series {
        if {[catch {dict size $entry}] || ![dict exists $entry label] || ![dict exists $entry points]} {
            ::asxcap::fail 808 "series $index is not a dict with label and points"
        }
        set label [dict get $entry label]
        set points [dict get $entry points]
        if {[llength $points] == 0} {
            ::asxcap::fail 809 "series \"$label\" has no points"
        }
        if {[llength $points] % 2} {
            ::asxcap::fail 810 "series \"$label\" has an odd number of coordinates ([llength $points])"
        }
        set position 0
        foreach value $points {
            if {![finite $value]} {
                ::asxcap::fail 811 "series \"$label\": coordinate $position \"$value\" is not a finite number"
            }
            incr position
        }
        incr index
    }
}

# ranges

proc ::asxcap::svg::data_bounds {series} {
    set xs {}
    set ys {}
    foreach entry $series {
        foreach {x y} [dict get $entry points] {
            lappend xs [expr {double($x)}]
            lappend ys [expr {double($y)}]
        }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] \
        [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

proc ::asxcap::svg::pad {low high fraction} {
    if {$low == $high} {
        set margin [expr {$low == 0 ? 1.0 : abs($low) * 0.05}]
    } else {
        set margin [expr {($high - $low) * $fraction}]
    }
    return [list [expr {$low - $margin}] [expr {$high + $margin}]]
}

# widened to the nearest ticks, so a frequency axis for data from 0.1 to 39.6 reads 0 to 40
proc ::asxcap::svg::snap {low high} {
    set step [nice_step [expr {$high - $low}]]
    return [list [expr {floor($low / $step + 1e-9) * $step}] [expr {ceil($high / $step - 1e-9) * $step}]]
}

# drawing

proc ::asxcap::svg::plot {path options series} {
    ::asxcap::write_file $path [render $options $series]
    return $path
}

proc ::asxcap::svg::render {options series} {
    variable plot_width
    variable plot_height

    check_options $options
    check_series $series
    set title [dict get $options title]
    set notes [expr {[dict exists $options notes] ? [dict get $options notes] : {}}]
    set marker [expr {[dict exists $options marker] ? [dict get $options marker] : {}}]

    # ranges
    lassign [data_bounds $series] xlow xhigh ylow yhigh
    if {[dict exists $options x_range]} {
        lassign [dict get $options x_range] xlow xhigh
        if {$marker ne "" && ([dict get $marker x] < $xlow || [dict get $marker x] > $xhigh)} {
            ::asxcap::fail 812 "marker \"[dict get $marker label]\" at x [dict get $marker x] is outside the x range $xlow to $xhigh"
        }
    } else {
        if {$marker ne ""} {
            set xlow [expr {min($xlow, double([dict get $marker x]))}]
            set xhigh [expr {max($xhigh, double([dict get $marker x]))}]
        }
        lassign [pad $xlow $xhigh 0] xlow xhigh
        lassign [snap $xlow $xhigh] xlow xhigh
    }
    if {[dict exists $options y_range]} {
        lassign [dict get $options y_range] ylow yhigh
    } else {
        lassign [pad $ylow $yhigh 0.05] ylow yhigh
    }
    set xticks [ticks $xlow $xhigh]
    set yticks [ticks $ylow $yhigh]

    # layout
    set widest_tick 0
    foreach label $yticks {
        set widest_tick [expr {max($widest_tick, [text_width $label 11])}]
    }
    set widest_entry 0
    foreach entry $series {
        set widest_entry [expr {max($widest_entry, [text_width [dict get $entry label] 12])}]
    }
    set left [expr {int(ceil(42 + $widest_tick))}]
    set top [expr {50 + 18 * [llength $notes]}]
    set right [expr {$left + $plot_width}]
    set bottom [expr {$top + $plot_height}]
    set width [expr {ceil($right + 20 + 36 + $widest_entry + 16)}]
    set width [expr {max($width, ceil([text_width $title 16] + 40))}]
    foreach note $notes {
        set width [expr {max($width, ceil([text_width $note 12] + 40))}]
    }
    set width [expr {int($width)}]
    set height [expr {max($bottom + 56, $top + 20 * [llength $series] + 10)}]
    set xscale [expr {double($plot_width) / ($xhigh - $xlow)}]
    set yscale [expr {double($plot_height) / ($yhigh - $ylow)}]
    set middle [expr {$left + $plot_width / 2.0}]

    set out {}
    lappend out {<?xml version="1.0" encoding="UTF-8"?>}
    if {[dict exists $options comment]} {
        lappend out "<!-- [comment_text [dict get $options comment]] -->"
    }
    lappend out "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\"\
        viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">"
    lappend out "<title>[escape $title]</title>"
    lappend out "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"
    lappend out "<defs><clipPath id=\"plot-area\"><rect x=\"$left\" y=\"$top\"\
        width=\"$plot_width\" height=\"$plot_height\"/></clipPath></defs>"

    # grid and ticks
    lappend out {<g stroke="#dddddd" stroke-width="1">}
    foreach tick $xticks {
        set x [coordinate [expr {$left + ($tick - $xlow) * $xscale}]]
        lappend out "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"$bottom\"/>"
    }
    foreach tick $yticks {
        set y [coordinate [expr {$bottom - ($tick - $ylow) * $yscale}]]
        lappend out "<line x1=\"$left\" y1=\"$y\" x2=\"$right\" y2=\"$y\"/>"
    }
    lappend out </g>
    lappend out {<g stroke="black" stroke-width="1" fill="none">}
    lappend out "<rect x=\"$left\" y=\"$top\" width=\"$plot_width\" height=\"$plot_height\"/>"
    foreach tick $xticks {
        set x [coordinate [expr {$left + ($tick - $xlow) * $xscale}]]
        lappend out "<line x1=\"$x\" y1=\"$bottom\" x2=\"$x\" y2=\"[expr {$bottom + 5}]\"/>"
    }
    foreach tick $yticks {
        set y [coordinate [expr {$bottom - ($tick - $ylow) * $yscale}]]
        lappend out "<line x1=\"[expr {$left - 5}]\" y1=\"$y\" x2=\"$left\" y2=\"$y\"/>"
    }
    lappend out </g>
    lappend out {<g font-size="11" text-anchor="middle">}
    foreach tick $xticks {
        set x [coordinate [expr {$left + ($tick - $xlow) * $xscale}]]
        lappend out "<text x=\"$x\" y=\"[expr {$bottom + 18}]\">$tick</text>"
    }
    lappend out </g>
    lappend out {<g font-size="11" text-anchor="end">}
    foreach tick $yticks {
        set y [coordinate [expr {$bottom - ($tick - $ylow) * $yscale + 4}]]
        lappend out "<text x=\"[expr {$left - 8}]\" y=\"$y\">$tick</text>"
    }
    lappend out </g>

    # series
    lappend out {<g clip-path="url(#plot-area)" fill="none" stroke-width="1.8" stroke-linejoin="round">}
    set index 0
    foreach entry $series {
        set pairs {}
        foreach {x y} [dict get $entry points] {
            lappend pairs [coordinate [expr {$left + ($x - $xlow) * $xscale}]],[coordinate [expr {$bottom - ($y - $ylow) * $yscale}]]
        }
        # a lone point draws as a dot from its round cap
        if {[llength $pairs] == 1} {
            lappend pairs [lindex $pairs 0]
            lappend out "<polyline [stroke $index] stroke-linecap=\"round\" stroke-width=\"5\" points=\"[join $pairs { }]\"/>"
        } else {
            lappend out "<polyline [stroke $index] points=\"[join $pairs { }]\"/>"
        }
        incr index
    }
    if {$marker ne ""} {
        set x [coordinate [expr {$left + ([dict get $marker x] - $xlow) * $xscale}]]
        lappend out "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"$bottom\" stroke=\"#555555\" stroke-width=\"1.2\" stroke-dasharray=\"6 4\"/>"
    }
    lappend out </g>

    # marker label
    if {$marker ne ""} {
        set x [expr {$left + ([dict get $marker x] - $xlow) * $xscale}]
        if {$x > $left + 0.7 * $plot_width} {
            set anchor end
            set x [coordinate [expr {$x - 4}]]
        } else {
            set anchor start
            set x [coordinate [expr {$x + 4}]]
        }
        lappend out "<text x=\"$x\" y=\"[expr {$top + 14}]\" text-anchor=\"$anchor\" fill=\"#333333\">[escape [dict get $marker label]]</text>"
    }

    # title, notes and axis labels
    set centre [coordinate [expr {$width / 2.0}]]
    lappend out "<text x=\"$centre\" y=\"28\" font-size=\"16\" text-anchor=\"middle\">[escape $title]</text>"
    set y 28
    foreach note $notes {
        incr y 18
        lappend out "<text x=\"$centre\" y=\"$y\" text-anchor=\"middle\" fill=\"#444444\">[escape $note]</text>"
    }
    lappend out "<text x=\"[coordinate $middle]\" y=\"[expr {$bottom + 42}]\" font-size=\"13\" text-anchor=\"middle\">[escape [dict get $options x_label]]</text>"
    set y [coordinate [expr {$top + $plot_height / 2.0}]]
    lappend out "<text x=\"20\" y=\"$y\" font-size=\"13\" text-anchor=\"middle\" transform=\"rotate(-90 20 $y)\">[escape [dict get $options y_label]]</text>"

    # legend
    set x [expr {$right + 20}]
    set index 0
    foreach entry $series {
        set y [expr {$top + 12 + 20 * $index}]
        lappend out "<line x1=\"$x\" y1=\"$y\" x2=\"[expr {$x + 28}]\" y2=\"$y\" fill=\"none\" stroke-width=\"1.8\" [stroke $index]/>"
        lappend out "<text x=\"[expr {$x + 36}]\" y=\"[expr {$y + 4}]\">[escape [dict get $entry label]]</text>"
        incr index
    }

    lappend out </svg>
    return [join $out \n]\n
}

# colours and dashes cycle at different lengths, so the first 24 series all differ
proc ::asxcap::svg::stroke {index} {
    variable colours
    variable dashes

    set colour [lindex $colours [expr {$index % [llength $colours]}]]
    set dash [lindex $dashes [expr {$index % [llength $dashes]}]]
    set attributes "stroke=\"$colour\""
    if {$dash ne ""} {
        append attributes " stroke-dasharray=\"$dash\""
    }
    return $attributes
}
