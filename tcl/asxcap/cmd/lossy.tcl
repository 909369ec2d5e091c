# a trend plot that gates nothing
proc ::asxcap::lossy_command {arguments} {
    set options [options lossy $arguments]
    set name [dict get $options geometry]
    set geometries [capsource::read_geometries [dict get $options geometries]]
    if {![dict exists $geometries $name]} {
        fail 153 "lossy: no geometry $name in [dict get $options geometries]"
    }
    set geometry [dict get $geometries $name]
    set path [file join [dict get $options solver] ${name}_lossy.json]
    if {[catch {json::json2dict [read_file $path]} result] || ![dict exists $result points]} {
        fail 154 "$path: not a lossy solver result"
    }

    set provenance [written_by lossy $arguments [dict get $options run]]

    set static [line::static $geometry]
    set solver_series [dict create G11 {} Cw11 {} Cw12 {}]
    set closed_series [dict create G11 {} Cw11 {} Cw12 {}]
    foreach point [dict get $result points] {
        set frequency [dict get $point frequency_hz]
        set ghz [expr {$frequency / 1e9}]
        dict lappend solver_series G11 $ghz [dict get $point G11]
        dict lappend solver_series Cw11 $ghz [expr {[dict get $point C11] * 1e12}]
        dict lappend solver_series Cw12 $ghz [expr {[dict get $point C12] * 1e12}]

        # the closed form is drawn only inside its passive band
        set model [line::admittance $geometry $frequency $static]
        if {[llength [line::violations $model]]} {
            continue
        }
        dict lappend closed_series G11 $ghz [dict get $model G11]
        dict lappend closed_series Cw11 $ghz [expr {[dict get $model Cw11] * 1e12}]
        dict lappend closed_series Cw12 $ghz [expr {[dict get $model Cw12] * 1e12}]
    }
    set common [dict create x_label "frequency (GHz)" comment $provenance notes [concat [line::notes $geometry] \
        [list "solver: silicon [dict get $result silicon_um] um thick over a grounded back"]]]
    svg::plot [file join [dict get $options out] ${name}_lossy_conductance.svg] [dict merge $common [dict create \
        title "Closed form and solver, self conductance, $name" y_label "G11 (S/m)"]] [list \
        [dict create label "closed form" points [dict get $closed_series G11]] \
        [dict create label "solver" points [dict get $solver_series G11]]]
    svg::plot [file join [dict get $options out] ${name}_lossy_capacitance.svg] [dict merge $common [dict create \
        title "Closed form and solver, capacitance, $name" y_label "C (pF/m)"]] [list \
        [dict create label "C11 closed form" points [dict get $closed_series Cw11]] \
        [dict create label "C11 solver" points [dict get $solver_series Cw11]] \
        [dict create label "C12 closed form" points [dict get $closed_series Cw12]] \
        [dict create label "C12 solver" points [dict get $solver_series Cw12]]]

    set lines {}
    foreach point [dict get $result points] {
        set frequency [dict get $point frequency_hz]
        set model [line::admittance $geometry $frequency $static]
        lappend lines [format "%s %5.1f GHz  G11 %.4g / %.4g S/m  C11 %.4g / %.4g pF/m  C12 %.4g / %.4g pF/m%s" \
            $name [expr {$frequency / 1e9}] [dict get $model G11] [dict get $point G11] \
            [expr {[dict get $model Cw11] * 1e12}] [expr {[dict get $point C11] * 1e12}] \
            [expr {[dict get $model Cw12] * 1e12}] [expr {[dict get $point C12] * 1e12}] \
            [expr {[llength [line::violations $model]] ? "  (closed form beyond its band)" : ""}]]
    }
    set lines [linsert $lines 0 $provenance "closed form / solver"]
    say [join $lines \n]
    if {[dict get $options report] ne ""} {
        write_file [dict get $options report] "[join $lines \n]\n"
    }
    return 0
}
