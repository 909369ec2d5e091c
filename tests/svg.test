package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap

set scratch [makeDirectory svg[pid]]

# tdom or xmllint where installed, else a structural check of tags and entities
proc well_formed {path} {
    if {![catch {package require tdom}]} {
        set document [dom parse [::asxcap::read_file $path]]
        $document delete
        return 1
    }
    if {[auto_execok xmllint] ne ""} {
        exec xmllint --noout $path
        return 1
    }
    return [tags_balanced [::asxcap::read_file $path]]
}

proc tags_balanced {text} {
    regsub {^<\?xml[^?]*\?>} $text {} text

    # a comment may not hold two hyphens together nor end in one
    foreach {whole body} [regexp -all -inline {<!--(.*?)-->} $text] {
        if {[string first -- $body] >= 0 || [string index $body end] eq "-"} {
            return 0
        }
    }
    regsub -all {<!--.*?-->} $text {} text
    if {[regexp {&(?!(amp|lt|gt|quot|apos|#[0-9]+|#x[0-9a-fA-F]+);)} $text]} {
        return 0
    }
    set name_pattern {[A-Za-z_][A-Za-z0-9_:.-]*}
    set tag_pattern "^<(/?)($name_pattern)((?:\\s+$name_pattern=\"\[^\"<\]*\")*)\\s*(/?)>\$"
    set stack {}
    set roots 0
    set position 0
    foreach {start end} [join [regexp -all -inline -indices {<[^>]*>} $text]] {
        set between [string range $text $position [expr {$start - 1}]]
        if {[string first < $between] >= 0 || ([llength $stack] == 0 && [string trim $between] ne "")} {
            return 0
        }
        set tag [string range $text $start $end]
        if {![regexp $tag_pattern $tag -> closing name attributes empty]} {
            return 0
        }
        if {$closing ne ""} {
            if {$empty ne "" || [lindex $stack end] ne $name} {
                return 0
            }
            set stack [lrange $stack 0 end-1]
        } else {
            if {[llength $stack] == 0} {
                incr roots
            }
            if {$empty eq ""} {
                lappend stack $name
            }
        }
        set position [expr {$end + 1}]
    }
    return [expr {[llength $stack] == 0 && $roots == 1
        && [string trim [string range $text $position end]] eq ""}]
}

set options {
    title "conductance per unit length"
    x_label "frequency (GHz)"
    y_label "G (mS/m)"
    notes {{strip thickness 0.5 um (not given in the paper)} {substrate loss from the fitted model}}
    marker {x 30 label "passive to 30 GHz"}
}
set two_series {
    {label measured points {0.1 0.2 10 1.5 20 3.1 40 6.4}}
    {label "rational fit" points {0.1 0.25 10 1.4 20 3.0 40 6.6}}
}

# the written file

test plot-two-series {two series are written as well-formed svg with legend, marker and notes} -body {
    set path [file join $scratch two.svg]
    ::asxcap::svg::plot $path $options $two_series
    set text [::asxcap::read_file $path]
    list [well_formed $path] \
        [llength [regexp -all -inline {<polyline } $text]] \
        [string match "*>measured</text>*" $text] \
        [string match "*>rational fit</text>*" $text] \
        [string match "*>passive to 30 GHz</text>*" $text] \
        [string match "*>strip thickness 0.5 um (not given in the paper)</text>*" $text] \
        [string match "*>substrate loss from the fitted model</text>*" $text]
} -result {1 2 1 1 1 1 1}

test plot-comment {a comment option is written after the declaration, hyphen pairs split, and none without it} -body {
    set path [file join $scratch commented.svg]
    ::asxcap::svg::plot $path [dict merge $options {comment {written by asxcap line --out x in run -}}] $two_series
    set lines [split [::asxcap::read_file $path] \n]
    list [well_formed $path] [lindex $lines 1] \
        [regexp {<!--} [::asxcap::svg::render $options $two_series]]
} -result {1 {<!-- written by asxcap line - -out x in run -  -->} 0}

test structure-comment {a comment with two hyphens together, or ending in one, is not well formed} -body {
    lmap text {{<svg><!-- a - -b --></svg>} {<svg><!-- a --b --></svg>} {<svg><!-- a- --></svg>} {<svg><!-- a---></svg>}} {
        tags_balanced $text
    }
} -result {1 0 1 0}

test plot-svg-attributes {the root sets size, viewBox and a sans-serif font, and nothing is fetched} -body {
    set text [::asxcap::svg::render $options $two_series]
    list [regexp {<svg [^>]*width="\d+" height="\d+" viewBox="0 0 \d+ \d+" font-family="sans-serif"} $text] \
        [regexp {href|@import|https?://(?!www\.w3\.org/2000/svg")} $text]
} -result {1 0}

test plot-styles-distinct {six series get six different strokes} -body {
    set series {}
    for {set i 0} {$i < 6} {incr i} {
        lappend series [list label "series $i" points [list 0 $i 1 [expr {$i + 1}]]]
    }
    set text [::asxcap::svg::render $options $series]
    llength [lsort -unique [regexp -all -inline {<polyline [^>]*?(?= points=)} $text]]
} -result 6

test plot-y-range-ticks {a given y range of 0 to 20 is labelled every 5} -body {
    set text [::asxcap::svg::render [dict merge $options {y_range {0 20}}] $two_series]
    regexp {<g font-size="11" text-anchor="end">(.*?)</g>} $text -> group
    lmap {whole label} [regexp -all -inline {>([^<]*)</text>} $group] {set label}
} -result {0 5 10 15 20}

test plot-integer-range {an x range given in integers still spans the whole plot width} -body {
    set text [::asxcap::svg::render [dict merge $options {x_range {0 100}}] $two_series]
    regexp {<clipPath id="plot-area"><rect x="(\d+)" y="\d+" width="(\d+)"} $text -> left width
    regexp {<text x="([0-9.]+)" y="\d+">100</text>} $text -> tick
    expr {$tick - $left - $width}
} -result 0.0

test plot-single-point {a series of one point is drawn as a dot} -body {
    set text [::asxcap::svg::render $options {{label lone points {20 1.5}}}]
    lindex [regexp -inline {<polyline [^>]*/>} $text] 0
} -match glob -result {*stroke-linecap="round"*points="*,* *,*"/>}

# nice ticks

test ticks-0-20 {ticks for 0 to 20 fall at steps of 5} -body {
    ::asxcap::svg::ticks 0 20
} -result {0 5 10 15 20}

test ticks-small {ticks for 0.013 to 0.087 fall at steps of 0.01 with two decimals} -body {
    ::asxcap::svg::ticks 0.013 0.087
} -result {0.02 0.03 0.04 0.05 0.06 0.07 0.08}

test ticks-negative {ticks across zero keep one decimal for a step of 0.5} -body {
    ::asxcap::svg::ticks -1.2 1.1
} -result {-1.0 -0.5 0.0 0.5 1.0}

test nice-step-mantissa {steps are 1, 2 or 5 times a power of ten} -body {
    lmap span {20 0.074 7 300 1 0.118} {::asxcap::svg::nice_step $span}
} -result {5.0 0.01 1.0 50.0 0.2 0.02}

# errors

test error-no-series {an empty series list fails} -body {
    ::asxcap::svg::render $options {}
} -returnCodes error -result {no series to plot}

test error-nan {a NaN coordinate fails and names the series} -body {
    ::asxcap::svg::render $options {{label fit points {0 1 1 NaN}}}
} -returnCodes error -result {series "fit": coordinate 3 "NaN" is not a finite number}

test error-text {a text coordinate fails and names the series} -body {
    ::asxcap::svg::render $options {{label fit points {0 1 abc 2}}}
} -returnCodes error -result {series "fit": coordinate 2 "abc" is not a finite number}

test error-overflow {a coordinate that reads as Inf fails} -body {
    ::asxcap::svg::render $options {{label fit points {0 1 1 1e400}}}
} -returnCodes error -result {series "fit": coordinate 3 "1e400" is not a finite number}

test error-odd {an odd number of coordinates fails and names the series} -body {
    ::asxcap::svg::render $options {{label fit points {0 1 2}}}
} -returnCodes error -result {series "fit" has an odd number of coordinates (3)}

test error-no-points {a series without points fails} -body {
    ::asxcap::svg::render $options {{label fit points {}}}
} -returnCodes error -result {series "fit" has no points}

test error-y-range-equal {a y range with min equal to max fails} -body {
    ::asxcap::svg::render [dict merge $options {y_range {2 2}}] $two_series
} -returnCodes error -result {y_range "2 2": min is not below max}

test error-marker-outside {a marker outside a given x range fails} -body {
    ::asxcap::svg::render [dict merge $options {x_range {0 20}}] $two_series
} -returnCodes error -result {marker "passive to 30 GHz" at x 30 is outside the x range 0 to 20}

# escaping

test escape-label {& and < in a label are escaped and the file stays well-formed} -body {
    set path [file join $scratch escape.svg]
    ::asxcap::svg::plot $path [dict merge $options {title {R & C <fit>}}] \
        {{label {G & C < 1 S/m} points {0 1 1 2}}}
    set text [::asxcap::read_file $path]
    list [well_formed $path] \
        [string match {*>G &amp; C &lt; 1 S/m</text>*} $text] \
        [string match {*>R &amp; C &lt;fit&gt;</text>*} $text] \
        [string match {*G & C*} $text]
} -result {1 1 1 0}

test escape-non-ascii {non-ascii text goes out as character references} -body {
    ::asxcap::svg::escape "C (fF/\u00b5m)"
} -result {C (fF/&#181;m)}

test well-formed-check {the structural check rejects a crossed tag and a bare ampersand} -body {
    list [tags_balanced {<a><b/></a>}] [tags_balanced {<a><b></a></b>}] [tags_balanced {<a>x & y</a>}]
} -result {1 0 0}

removeDirectory svg[pid]
cleanupTests
