proc ::asxcap::line_command {arguments} {
    set options [options line $arguments]

    # geometry options override the example
    set overrides {w1-um w2-um s-um t-um h-um eps-ox eps-above eps-si sigma-si-s-per-m}
    dict for {key value} $options {
        if {($key in {f-max-ghz points} || ($key in $overrides && $value ne "")) && ![is_number $value]} {
            fail 110 "line: --$key '$value' is not a number"
        }
    }
    set geometry [line::example [dict get $options geometry]]
    foreach key $overrides {
        if {[dict get $options $key] ne ""} {
            dict set geometry [string map {- _} $key] [dict get $options $key]
        }
    }
    set geometry [line::geometry $geometry]
    set name [dict get $geometry name]
    set top [expr {[dict get $options f-max-ghz] * 1e9}]
    set count [dict get $options points]
    set out [dict get $options out]
    set provenance [written_by line $arguments [dict get $options run]]

    set band [line::band $geometry $top $count]
    if {[dict get $options to-band] && [dict get $band first_failing] ne ""} {
        set top [dict get $band top]
    }

    set started [clock microseconds]
    set results [line::sweep $geometry $top $count]
    set milliseconds [expr {([clock microseconds] - $started) / 1000.0}]
    write_file [file join $out $name.tsv] [line::table $results]

    set notes [line::notes $geometry]
    if {[dict get $options note] ne ""} {
        lappend notes [dict get $options note]
    }
    set marker {}
    if {[dict get $band first_failing] ne ""} {
        set marker [dict create x [expr {[dict get $band top] / 1e9}] \
            label [format "passive band top, %.4g GHz" [expr {[dict get $band top] / 1e9}]]]
    }
    set common [dict create x_label "frequency (GHz)" notes $notes comment $provenance]
    if {[dict size $marker]} {
        dict set common marker $marker
    }
    svg::plot [file join $out ${name}_conductance.svg] [dict merge $common [dict create \
        title "Shunt conductance per unit length, $name" y_label "G (S/m)"]] [list \
        [line::series $results G11 "G11 (self, strip 1)" 1.0] \
        [line::series $results G22 "G22 (self, strip 2)" 1.0] \
        [line::series $results G12 "G12 (mutual)" 1.0]]
    svg::plot [file join $out ${name}_capacitance.svg] [dict merge $common [dict create \
        title "Shunt capacitance per unit length, $name" y_label "C (pF/m)"]] [list \
        [line::series $results Cw11 "C11 (self, strip 1)" 1e12] \
        [line::series $results Cw22 "C22 (self, strip 2)" 1e12] \
        [line::series $results Cw12 "C12 (mutual)" 1e12]]

    # self terms at other strip thicknesses
    set thicknesses [dict get $options thickness-sensitivity-um]
    if {[llength $thicknesses]} {
        set conductance {}
        set capacitance {}
        foreach thickness [lsort -real -unique [concat $thicknesses [dict get $geometry t_um]]] {
            set variant [line::geometry [dict replace $geometry t_um $thickness]]
            set sweep [line::sweep $variant $top $count]
            lappend conductance [line::series $sweep G11 "G11, t $thickness um" 1.0]
            lappend capacitance [line::series $sweep Cw11 "C11, t $thickness um" 1e12]
        }
        svg::plot [file join $out ${name}_thickness.svg] [dict merge $common [dict create \
            title "Self capacitance against strip thickness, $name" y_label "C11 (pF/m)"]] $capacitance
        svg::plot [file join $out ${name}_thickness_conductance.svg] [dict merge $common [dict create \
            title "Self conductance against strip thickness, $name" y_label "G11 (S/m)"]] $conductance
    }

    set last [lindex $results end]
    set lines [list $provenance]
    lappend lines [format "line %s: %d frequencies to %.4g GHz in %.1f ms; band top %s" $name \
        [llength $results] [expr {$top / 1e9}] $milliseconds [expr {[dict get $band first_failing] eq "" \
        ? "above the sweep" : [format "%.4g GHz" [expr {[dict get $band top] / 1e9}]]}]]
    lappend lines [format "  static cg1 %.5g cg2 %.5g cm %.5g pF/m; at %.4g GHz G11 %.5g S/m, C11 %.5g pF/m" \
        [expr {[dict get $last static cg1] * 1e12}] [expr {[dict get $last static cg2] * 1e12}] \
        [expr {[dict get $last static cm] * 1e12}] [expr {$top / 1e9}] [dict get $last G11] \
        [expr {[dict get $last Cw11] * 1e12}]]
    foreach line $lines {
        say $line
    }
    if {[dict get $options report] ne ""} {
        write_file [dict get $options report] "[join $lines \n]\n"
    }
    return 0
}
