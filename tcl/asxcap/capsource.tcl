package require json

namespace eval ::asxcap::capsource {
    # the specification's target for the closed form against the solver, per entry
    variable limit_pct 10.0
    variable entries {cg1 cg2 cm}
}

proc ::asxcap::capsource::read_geometries {path} {
    set geometries [dict create]
    set header {}
    foreach {number line} [::asxcap::data_lines $path] {
        if {![llength $header]} {
            set header [regexp -all -inline {\S+} $line]
            if {[join $header] ne [join $::asxcap::line::keys]} {
                error "$path:$number: header must be '$::asxcap::line::keys'"
            }
            continue
        }
        if {[llength $line] != [llength $header]} {
            error "$path:$number: [llength $line] fields, expected [llength $header]"
        }
        set values [dict create]
        foreach key $header value $line {
            dict set values $key $value
        }
        set name [dict get $values name]
        if {[dict exists $geometries $name]} {
            error "$path:$number: geometry $name is given twice"
        }
        if {[catch {::asxcap::line::geometry $values} geometry]} {
            error "$path:$number: $geometry"
        }
        dict set geometries $name $geometry
    }
    if {![dict size $geometries]} {
        error "$path: no geometries"
    }
    return $geometries
}

proc ::asxcap::capsource::read_solver {path} {
    variable entries
    if {[catch {json::json2dict [::asxcap::read_file $path]} result]} {
        error "$path: not a solver result ($result)"
    }
    set values [dict create]
    foreach entry $entries {
        set key ${entry}_f_per_m
        if {![dict exists $result $key]} {
            error "$path: $key is missing"
        }
        set value [dict get $result $key]
        if {![::asxcap::is_number $value] || $value <= 0} {
            error "$path: $key '$value' is not a positive number"
        }
        dict set values $entry $value
    }
    dict set values name [dict get $result name]
    if {[dict exists $result seconds]} {
        dict set values seconds [dict get $result seconds]
    }
    return $values
}

proc ::asxcap::capsource::solver_path {folder name} {
    return [file join $folder $name.json]
}

# rows of entry, closed form, solver and error in percent of the solver
proc ::asxcap::capsource::compare {static solver} {
    variable entries
    set rows {}
    foreach entry $entries {
        set closed [dict get $static $entry]
        set reference [dict get $solver $entry]
        lappend rows [list $entry $closed $reference [expr {100.0 * ($closed - $reference) / $reference}]]
    }
    return $rows
}

proc ::asxcap::capsource::misses {rows} {
    variable limit_pct
    return [::asxcap::rows_beyond $rows 3 $limit_pct]
}

# A line takes [C] from the closed form where every entry lies within the
# target of the solver on its geometry, and from the solver otherwise. The
# substrate admittance stays the closed form's either way.
proc ::asxcap::capsource::choose {geometry folder} {
    set name [dict get $geometry name]
    set path [solver_path $folder $name]
    if {![file isfile $path]} {
        error "line $name has no solver result ($path), so no deck may use it"
    }
    set solver [read_solver $path]
    set static [::asxcap::line::static $geometry]
    set missed [misses [compare $static $solver]]
    if {[llength $missed]} {
        set source solver
        set reason "closed form misses the solver by [join [lmap row $missed {format {%s %+.1f%%} [lindex $row 0] [lindex $row 3]}] {, }]"
        set values $solver
    } else {
        set source closed_form
        set reason "closed form within $::asxcap::capsource::limit_pct% of the solver on every entry"
        set values $static
    }
    set cg1 [dict get $values cg1]
    set cg2 [dict get $values cg2]
    set cm [dict get $values cm]
    return [dict create name $name source $source reason $reason cg1 $cg1 cg2 $cg2 cm $cm \
        C11 [expr {$cg1 + $cm}] C12 [expr {-$cm}] C22 [expr {$cg2 + $cm}]]
}

# pending rows

proc ::asxcap::capsource::pending_row {name missed} {
    return [list solver:$name "closed form misses the solver by\
        [join [lmap row $missed {format {%s %+.1f%%} [lindex $row 0] [lindex $row 3]}] {, }]"]
}

# The rows of signoff/pending under solver: must be exactly those the
# comparison gives, with the same errors.
proc ::asxcap::capsource::disagreements {expected rows} {
    set listed [dict create]
    foreach row $rows {
        if {[string match solver:* [lindex $row 0]]} {
            dict set listed {*}$row
        }
    }
    return [::asxcap::pending::disagreements $expected $listed comparison "its geometry does not miss"]
}

proc ::asxcap::capacitance_command {arguments} {
    set options [options $arguments [dict create geometries tests/cases/geometries.txt \
        solver build/solver report "" pending signoff/pending]]
    set geometries [capsource::read_geometries [dict get $options geometries]]
    set lines [list "| geometry | entry | closed form (fF/um) | solver (fF/um) | error |" "|---|---|---:|---:|---:|"]
    set expected {}
    dict for {name geometry} $geometries {
        set solver [capsource::read_solver [capsource::solver_path [dict get $options solver] $name]]
        set rows [capsource::compare [line::static $geometry] $solver]
        foreach row $rows {
            lassign $row entry closed reference error
            lappend lines [format "| %s | %s | %.4f | %.4f | %+.1f%% |" $name $entry \
                [expr {$closed * 1e9}] [expr {$reference * 1e9}] $error]
        }
        set missed [capsource::misses $rows]
        if {[llength $missed]} {
            lappend expected [capsource::pending_row $name $missed]
        }
    }
    # one geometry's time, closed form against solver
    set name [lindex [dict keys $geometries] 0]
    set solver [capsource::read_solver [capsource::solver_path [dict get $options solver] $name]]
    set microseconds [lindex [time {line::static [dict get $geometries $name]} 100] 0]
    lappend lines "" [format "Closed form %.0f us against solver %.2f s for %s, a ratio of %.0f." \
        $microseconds [dict get $solver seconds] $name [expr {[dict get $solver seconds] * 1e6 / $microseconds}]]

    say [join $lines \n]
    say "closed form past $capsource::limit_pct% of the solver on [llength $expected] of [dict size $geometries] geometries"
    if {[dict get $options report] ne ""} {
        write_file [dict get $options report] "[join $lines \n]\n"
    }

    set found [capsource::disagreements $expected [pending::parse [dict get $options pending]]]
    if {[llength $found]} {
        error "signoff/pending and the comparison disagree:\n[join $found \n]\nrows the comparison gives:\n[join [lmap row $expected {format {%-32s %s} {*}$row}] \n]"
    }
    return 0
}

# closed form against the solver's lossy mode, as a trend plot that gates nothing
proc ::asxcap::lossy_command {arguments} {
    set options [options $arguments [dict create geometries tests/cases/geometries.txt \
        geometry paper solver build/solver out build/line]]
    set name [dict get $options geometry]
    set geometries [capsource::read_geometries [dict get $options geometries]]
    if {![dict exists $geometries $name]} {
        error "lossy: no geometry $name in [dict get $options geometries]"
    }
    set geometry [dict get $geometries $name]
    set path [file join [dict get $options solver] ${name}_lossy.json]
    if {[catch {json::json2dict [read_file $path]} result] || ![dict exists $result points]} {
        error "$path: not a lossy solver result"
    }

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
    set common [dict create x_label "frequency (GHz)" notes [concat [line::notes $geometry] \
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
    say "closed form / solver"
    say [join $lines \n]
    return 0
}

# geometry tables

# Expands a table of geometry rows into explicit geometries. A stack row takes
# its layer's minimum width and spacing, thickness, height and permittivities
# and the substrate from the kit stack, times the given factors.
proc ::asxcap::capsource::expand_specs {path stack} {
    set geometries [dict create]
    foreach {number line} [::asxcap::data_lines $path] {
        set values [lassign $line name kind]
        if {[llength $values] % 2} {
            error "$path:$number: values must come as name and value pairs"
        }
        if {[dict exists $geometries $name]} {
            error "$path:$number: geometry $name is given twice"
        }
        switch -- $kind {
            explicit {
                set geometry [dict merge [dict create name $name] $values]
            }
            stack {
                foreach key {layer width1 width2 spacing} {
                    if {![dict exists $values $key]} {
                        error "$path:$number: a stack row needs $key"
                    }
                }
                foreach key {width1 width2 spacing} {
                    if {![::asxcap::is_number [dict get $values $key]] || [dict get $values $key] <= 0} {
                        error "$path:$number: $key '[dict get $values $key]' is not a positive number"
                    }
                }
                if {[catch {::asxcap::stack::line_geometry $stack [dict get $values layer] [dict get $values spacing]} geometry]} {
                    error "$path:$number: $geometry"
                }
                dict unset geometry sources
                dict set geometry name $name
                set width [dict get $geometry w1_um]
                dict set geometry w1_um [format %.6g [expr {$width * [dict get $values width1]}]]
                dict set geometry w2_um [format %.6g [expr {$width * [dict get $values width2]}]]
            }
            default {
                error "$path:$number: kind '$kind' is neither explicit nor stack"
            }
        }
        if {[catch {::asxcap::line::geometry $geometry} geometry]} {
            error "$path:$number: $geometry"
        }
        dict set geometries $name $geometry
    }
    return $geometries
}

proc ::asxcap::capsource::table_text {geometries source} {
    set keys $::asxcap::line::keys
    set rows [list $keys]
    dict for {name geometry} $geometries {
        lappend rows [lmap key $keys {dict get $geometry $key}]
    }
    set widths [lmap key $keys {string length $key}]
    foreach row $rows {
        set widths [lmap width $widths value $row {expr {max($width, [string length $value])}}]
    }
    set lines [list "# written by bin/asxcap geometries from $source and the kit stack"]
    foreach row $rows {
        lappend lines [string trimright [join [lmap width $widths value $row {format %-*s $width $value}] "  "]]
    }
    return "[join $lines \n]\n"
}

# Writes the explicit table, or with --check compares it with a committed
# one, so a committed table can never drift from the kit.
proc ::asxcap::geometries_command {arguments} {
    set options [options $arguments [dict create specs tests/cases/geometry_specs.txt out "" check ""]]
    set specs [dict get $options specs]
    set text [capsource::table_text [capsource::expand_specs $specs [line::stack]] $specs]
    if {[dict get $options out] ne ""} {
        write_file [dict get $options out] $text
        say "geometries: [dict get $options out] written from $specs"
    }
    if {[dict get $options check] ne ""} {
        if {[read_file [dict get $options check]] ne $text} {
            error "geometries: [dict get $options check] differs from what $specs and the kit stack give; rerun bin/asxcap geometries --out [dict get $options check]"
        }
        say "geometries: [dict get $options check] matches $specs and the kit stack"
    }
    return 0
}
