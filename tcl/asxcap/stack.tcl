package require Tcl 8.6

namespace eval ::asxcap::stack {
    variable layers {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}

    variable kit_files {
        itf libs.tech/parasitics/itf/sg13g2_typ.itf
        lef libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
        xsect libs.tech/klayout/tech/xsect/sg13g2_for_EM.xs
        spec libs.doc/doc/SG13G2_os_process_spec.pdf
        openrcx libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules
    }

    # conductor below, cross-section name and process specification names
    variable names {
        Metal1 {below Activ xsect metal1 thickness TMET1 isolator TILD0
            sheet RSMET1 tc1 TC1RSMET1 area CAMET1SUB}
        Metal2 {below Metal1 xsect metal2 thickness TMET2 isolator TILD1
            sheet RSMET2 tc1 TC1RSMET2 area CAMET1/2}
        Metal3 {below Metal2 xsect metal3 thickness TMET3 isolator TILD2
            sheet RSMET3 tc1 TC1RSMET3 area CAMET2/3}
        Metal4 {below Metal3 xsect metal4 thickness TMET4 isolator TILD3
            sheet RSMET4 tc1 TC1RSMET4 area CAMET3/4}
        Metal5 {below Metal4 xsect metal5 thickness TMET5 isolator TILD4
            sheet RSMET5 tc1 TC1RSMET5 area CAMET4/5}
        TopMetal1 {below Metal5 xsect tm1 thickness TTM1 isolator TILDTM1
            sheet RSTM1 tc1 TC1RSTM1 area CATOPMET1}
        TopMetal2 {below TopMetal1 xsect tm2 thickness TTM2 isolator TILTM2
            sheet RSTM2 tc1 TC1RSTM2 area CATOPMET2}
    }

    variable title "SG13G2 Process Specification"
    variable tolerance_pct 1.0
    variable eps0_ff_per_um 8.8541878128e-3
    variable reference_c 27.0
}

# values and sources

proc ::asxcap::stack::quantity {value unit source} {
    return [dict create value $value unit $unit source $source]
}

proc ::asxcap::stack::rounded {value} {
    return [expr {double(round($value * 1e6)) / 1e6}]
}

proc ::asxcap::stack::parse_number {path line text what} {
    if {![::asxcap::is_number $text]} {
        ::asxcap::fail 300 "$path:$line: $what '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc ::asxcap::stack::file_lines {path} {
    if {![file isfile $path]} {
        ::asxcap::fail 301 "$path: no such file"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel
    return [split $text \n]
}

proc ::asxcap::stack::spec_source {section parameter} {
    variable title
    return "$title, section $section, $parameter"
}

# itf

proc ::asxcap::stack::read_itf {path} {
    set entries {}
    set number 0
    foreach text [file_lines $path] {
        incr number
        set text [string trim $text]
        if {$text eq "" || [string index $text 0] eq "\$"} {
            continue
        }
        if {[regexp {^\w+\s*=\s*\S+$} $text]} {
            continue
        }
        if {![regexp {^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}$} $text -> kind name body]} {
            ::asxcap::fail 302 "$path:$number: cannot parse '$text'"
        }
        regsub -all {(\w+)\s*=\s*([^\s=]+)} $body "" rest
        if {[string trim $rest] ne ""} {
            ::asxcap::fail 303 "$path:$number: cannot parse '$text'"
        }
        set fields [dict create]
        foreach {-> key value} [regexp -all -inline {(\w+)\s*=\s*([^\s=]+)} $body] {
            dict set fields $key $value
        }
        set required [dict get {DIELECTRIC {THICKNESS ER} CONDUCTOR {THICKNESS WMIN SMIN RPSQ} VIA {}} $kind]
        foreach key $required {
            if {![dict exists $fields $key]} {
                ::asxcap::fail 304 "$path:$number: $kind $name has no $key"
            }
            dict set fields $key [parse_number $path $number [dict get $fields $key] "$name $key"]
        }
        if {$kind ne "VIA"} {
            lappend entries [dict create kind $kind name $name line $number fields $fields]
        }
    }
    if {[llength $entries] == 0} {
        ::asxcap::fail 305 "$path: no layers"
    }
    set bottom [lindex $entries end]
    if {[dict get $bottom kind] ne "DIELECTRIC" || [dict get $bottom name] ne "Trench"} {
        ::asxcap::fail 306 "$path:[dict get $bottom line]: bottom layer is [dict get $bottom name], expected DIELECTRIC Trench"
    }

    # Heights are summed from the bottom up, leaving out Trench: it holds the
    # active silicon, so the heights are above the silicon, not above oxide.
    set conductors [dict create]
    set height 0.0
    set height_lines {}
    set last [expr {[llength $entries] - 2}]
    for {set index $last} {$index >= 0} {incr index -1} {
        set entry [lindex $entries $index]
        set fields [dict get $entry fields]
        if {[dict get $entry kind] eq "DIELECTRIC"} {
            set height [expr {$height + [dict get $fields THICKNESS]}]
            lappend height_lines [dict get $entry line]
            continue
        }
        set name [dict get $entry name]
        if {[dict exists $conductors $name]} {
            ::asxcap::fail 307 "$path:[dict get $entry line]: CONDUCTOR $name is listed twice"
        }
        set below [itf_dielectric $path $entries $index 1]
        set above [itf_dielectric $path $entries $index -1]
        dict set conductors $name [dict create line [dict get $entry line] \
            thickness [dict get $fields THICKNESS] wmin [dict get $fields WMIN] \
            smin [dict get $fields SMIN] rpsq [dict get $fields RPSQ] \
            height [rounded $height] height_lines [lsort -integer $height_lines] \
            eps_below [dict get $below fields ER] eps_below_line [dict get $below line] \
            eps_above [dict get $above fields ER] eps_above_line [dict get $above line]]
    }
    return $conductors
}

# nearest dielectric listed below (step 1) or above (step -1)
proc ::asxcap::stack::itf_dielectric {path entries index step} {
    set conductor [lindex $entries $index]
    for {incr index $step} {$index >= 0 && $index < [llength $entries]} {incr index $step} {
        set entry [lindex $entries $index]
        if {[dict get $entry kind] eq "DIELECTRIC"} {
            return $entry
        }
    }
    set side [expr {$step > 0 ? "below" : "above"}]
    ::asxcap::fail 308 "$path:[dict get $conductor line]: no dielectric $side CONDUCTOR [dict get $conductor name]"
}

proc ::asxcap::stack::itf_conductor {conductors path name} {
    if {![dict exists $conductors $name]} {
        ::asxcap::fail 309 "$path: no CONDUCTOR $name"
    }
    return [dict get $conductors $name]
}

# tech lef

proc ::asxcap::stack::read_lef {path wanted} {
    set lines [file_lines $path]
    set result [dict create]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        if {![regexp {^\s*LAYER\s+(\S+)\s*$} [lindex $lines $index] -> name] || $name ni $wanted} {
            continue
        }
        set start [expr {$index + 1}]
        set statements {}
        set pending {}
        set pending_line 0
        for {incr index} {$index < $count} {incr index} {
            set text [lindex $lines $index]
            if {[regexp {^\s*END\s+(\S+)\s*$} $text -> closing] && $closing eq $name} {
                break
            }
            regsub {#.*$} $text "" text
            foreach token [regexp -all -inline {\S+} [string map {";" " ; "} $text]] {
                if {$token eq ";"} {
                    lappend statements [list $pending_line $pending]
                    set pending {}
                    continue
                }
                if {[llength $pending] == 0} {
                    set pending_line [expr {$index + 1}]
                }
                lappend pending $token
            }
        }
        if {$index >= $count} {
            ::asxcap::fail 310 "$path:$start: LAYER $name has no END"
        }
        if {[llength $pending]} {
            ::asxcap::fail 311 "$path:$pending_line: LAYER $name: no ';' after '$pending'"
        }
        dict set result $name [lef_layer $path $start $name $statements]
    }
    foreach name $wanted {
        if {![dict exists $result $name]} {
            ::asxcap::fail 312 "$path: no LAYER $name"
        }
    }
    return $result
}

proc ::asxcap::stack::lef_layer {path start name statements} {
    set found [dict create]
    foreach statement $statements {
        lassign $statement line words
        set keyword [lindex $words 0]
        set key ""
        switch -- $keyword {
            PITCH - WIDTH - THICKNESS - HEIGHT {
                set key [string tolower $keyword]
                set arguments [lrange $words 1 end]
            }
            RESISTANCE {
                if {[lindex $words 1] ne "RPERSQ"} {
                    continue
                }
                set key rpersq
                set arguments [lrange $words 2 end]
            }
            SPACING {
                if {[llength $words] != 2} {
                    continue
                }
                set key spacing
                set arguments [lrange $words 1 end]
            }
            SPACINGTABLE {
                set at [lsearch -exact $words WIDTH]
                if {$at < 0} {
                    ::asxcap::fail 313 "$path:$line: LAYER $name SPACINGTABLE has no WIDTH row"
                }
                set key spacing_table
                set arguments [list [lindex $words $at+2]]
            }
        }
        if {$key eq "" || [dict exists $found $key]} {
            continue
        }
        if {[llength $arguments] != 1} {
            ::asxcap::fail 314 "$path:$line: cannot parse LAYER $name '$words'"
        }
        dict set found $key [dict create value [parse_number $path $line [lindex $arguments 0] "$name $keyword"] line $line]
    }
    if {[dict exists $found spacing_table]} {
        dict set found spacing [dict get $found spacing_table]
    }
    foreach key {pitch width thickness height rpersq spacing} {
        if {![dict exists $found $key]} {
            ::asxcap::fail 315 "$path:$start: LAYER $name has no [dict get {pitch PITCH width WIDTH thickness THICKNESS
                height HEIGHT rpersq {RESISTANCE RPERSQ} spacing {SPACINGTABLE or SPACING}} $key]"
        }
    }
    return $found
}

# klayout cross-section script

proc ::asxcap::stack::read_xsect {path wanted} {
    set variables [dict create]
    set z ""
    set z_line 0
    set result [dict create]
    set number 0
    foreach text [file_lines $path] {
        incr number
        set text [string trim $text]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^(t_\w+|z)\s*=\s*(.*)$} $text -> name expression]} {
            set value [xsect_value $path $number $expression $variables $z]
            if {$name eq "z"} {
                set z $value
                set z_line $number
            } else {
                dict set variables $name [dict create value $value line $number]
            }
            continue
        }
        if {[regexp {^(\w+)\s*=\s*mask\(\w+\)\.grow\((\w+)\)$} $text -> name argument] && $name in $wanted} {
            if {$z eq ""} {
                ::asxcap::fail 316 "$path:$number: $name grows before z is set"
            }
            if {![dict exists $variables $argument]} {
                ::asxcap::fail 317 "$path:$number: unknown thickness $argument"
            }
            dict set result $name [dict create height [rounded $z] height_line $z_line \
                thickness [dict get $variables $argument value] \
                thickness_line [dict get $variables $argument line]]
        }
    }
    foreach name $wanted {
        if {![dict exists $result $name]} {
            ::asxcap::fail 318 "$path: no layer $name is grown"
        }
    }
    return $result
}

proc ::asxcap::stack::xsect_value {path line expression variables z} {
    set arithmetic ""
    foreach token [regexp -all -inline {[A-Za-z_]\w*|[0-9.]+(?:[eE][-+]?\d+)?|\S} $expression] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {$token eq "z" && $z ne ""} {
                append arithmetic $z
            } elseif {[dict exists $variables $token]} {
                append arithmetic [dict get $variables $token value]
            } else {
                ::asxcap::fail 319 "$path:$line: unknown name $token in '$expression'"
            }
        } elseif {[regexp {^[0-9.]} $token]} {
            append arithmetic [parse_number $path $line $token "value"]
        } elseif {$token in {+ - * / ( )}} {
            append arithmetic " $token "
        } else {
            ::asxcap::fail 320 "$path:$line: cannot parse '$expression'"
        }
    }
    if {[catch {expr "double($arithmetic)"} value]} {
        ::asxcap::fail 321 "$path:$line: cannot parse '$expression'"
    }
    return $value
}

# process specification

proc ::asxcap::stack::spec_text_lines {pdf text} {
    if {$text ne ""} {
        return [file_lines $text]
    }
    if {![file isfile $pdf]} {
        ::asxcap::fail 322 "$pdf: no such file"
    }
    if {[auto_execok pdftotext] eq ""} {
        ::asxcap::fail 323 "pdftotext is not installed; it is needed to read $pdf"
    }
    set channel [open |[list pdftotext -layout $pdf -] r]
    fconfigure $channel -encoding utf-8
    set content [::read $channel]
    if {[catch {close $channel} message]} {
        ::asxcap::fail 324 "pdftotext could not read $pdf: $message"
    }
    return [split $content \n]
}

proc ::asxcap::stack::spec_sections {lines} {
    variable title
    set sections [dict create]
    set section ""
    set titled 0
    foreach text $lines {
        if {[string first $title $text] >= 0} {
            set titled 1
        }
        if {[string first .. $text] < 0
            && ([regexp {^(\d+\.\d+)\s+[A-Za-z][A-Za-z-]+} $text -> number] || [regexp {^(\d+)\s+[A-Z][a-z]} $text -> number])} {
            set section $number
        }
        if {$section ne ""} {
            dict lappend sections $section $text
        }
    }
    if {!$titled} {
        ::asxcap::fail 325 "the process specification text does not name itself '$title'"
    }
    return $sections
}

proc ::asxcap::stack::section_lines {sections section} {
    variable title
    if {![dict exists $sections $section]} {
        ::asxcap::fail 326 "$title: no section $section"
    }
    return [dict get $sections $section]
}

# the target column: the middle of min, target, max or a lone value
proc ::asxcap::stack::spec_parameter {sections section name unit_pattern} {
    variable title
    foreach text [section_lines $sections $section] {
        set words [regexp -all -inline {\S+} $text]
        set at [lsearch -exact $words $name]
        if {$at < 0} {
            continue
        }
        set unit [lindex $words $at+1]
        if {![string match $unit_pattern $unit]} {
            ::asxcap::fail 327 "[spec_source $section $name]: unit '$unit' is not the expected $unit_pattern"
        }
        set values {}
        foreach word [lrange $words $at+2 end] {
            if {![::asxcap::is_number $word]} {
                break
            }
            lappend values $word
        }
        switch -- [llength $values] {
            1 {set value [lindex $values 0]}
            3 {set value [lindex $values 1]}
            default {::asxcap::fail 328 "[spec_source $section $name]: cannot tell the target among '$values'"}
        }
        return [dict create value [expr {double($value)}] source [spec_source $section $name]]
    }
    ::asxcap::fail 329 "$title, section $section: no row for $name"
}

proc ::asxcap::stack::spec_epi {sections} {
    variable title
    set lines [section_lines $sections 1.1]
    set at [lsearch -regexp -nocase $lines {\mepi layer\M}]
    if {$at < 0} {
        ::asxcap::fail 330 "$title, section 1.1: no epi layer in the cross-section"
    }
    # the bulk's own eR and resistivity follow a few lines further down
    set found [dict create]
    foreach text [lrange $lines $at+1 $at+8] {
        if {[regexp -nocase {si bulk} $text]} {
            break
        }
        if {[regexp {eR\s*=\s*([0-9.]+)\s*,\s*\S+\s*=\s*([0-9.]+)\s*\S*cm} $text -> eps rho]} {
            dict set found eps $eps
            dict set found rho $rho
        } elseif {[regexp {^\s*([0-9.]+)\s*nm\s*$} $text -> thickness]} {
            dict set found thickness $thickness
        }
    }
    foreach {key what} {eps eR rho resistivity thickness thickness} {
        if {![dict exists $found $key] || ![::asxcap::is_number [dict get $found $key]]} {
            ::asxcap::fail 331 "$title, section 1.1: no epi layer $what"
        }
    }
    return $found
}

# comparison

proc ::asxcap::stack::compare {layer quantity primary other} {
    variable tolerance_pct
    set reference [dict get $primary value]
    set value [dict get $other value]
    if {$reference == 0} {
        ::asxcap::fail 332 "$layer $quantity: cannot compare with a zero value from [dict get $primary source]"
    }
    set difference [expr {100.0 * ($value - $reference) / $reference}]
    if {abs($difference) <= $tolerance_pct} {
        return {}
    }
    return [dict create layer $layer quantity $quantity \
        primary [dict create value $reference source [dict get $primary source]] \
        other [dict create value $value source [dict get $other source]] \
        difference_pct $difference]
}

# stack

proc ::asxcap::stack::read {{root ""} {spec_text ""}} {
    variable layers
    variable kit_files
    variable names

    if {$root eq ""} {
        set root [::asxcap::kit::root]
    } elseif {![file isdirectory $root]} {
        ::asxcap::fail 333 "$root: no such kit folder"
    }
    set root [file normalize $root]
    set files [dict create]
    foreach {role relative} $kit_files {
        dict set files $role [dict create path [file join $root $relative] \
            name [file join [file tail $root] $relative]]
    }
    if {$spec_text ne ""} {
        dict set files spec [dict create path [file normalize $spec_text] name [file tail $spec_text]]
    }
    set itf [dict get $files itf path]
    set lef [dict get $files lef path]
    set xsect [dict get $files xsect path]
    set itf_name [dict get $files itf name]
    set lef_name [dict get $files lef name]
    set xsect_name [dict get $files xsect name]

    set conductors [read_itf $itf]
    set lef_layers [read_lef $lef $layers]
    set xsect_names [lmap layer $layers {dict get $names $layer xsect}]
    set xsect_layers [read_xsect $xsect $xsect_names]
    set sections [spec_sections [spec_text_lines [dict get $files spec path] $spec_text]]

    set result_layers [dict create]
    set disagreements {}
    foreach layer $layers {
        set conductor [itf_conductor $conductors $itf $layer]
        set line [dict get $conductor line]
        set spec_names [dict get $names $layer]
        set quantities [dict create]

        # itf
        set height [dict get $conductor height]
        set thickness [dict get $conductor thickness]
        set height_lines [dict get $conductor height_lines]
        set top_lines [lsort -integer [concat $height_lines $line]]
        dict set quantities thickness_um [quantity $thickness um $itf_name:$line]
        dict set quantities height_um [quantity $height um $itf_name:[join $height_lines +]]
        dict set quantities top_um [quantity [rounded [expr {$height + $thickness}]] um $itf_name:[join $top_lines +]]
        dict set quantities eps_below [quantity [dict get $conductor eps_below] relative \
            $itf_name:[dict get $conductor eps_below_line]]
        dict set quantities eps_above [quantity [dict get $conductor eps_above] relative \
            $itf_name:[dict get $conductor eps_above_line]]
        dict set quantities sheet_ohm_per_sq [quantity [dict get $conductor rpsq] ohm/sq $itf_name:$line]
        dict set quantities min_width_um [quantity [dict get $conductor wmin] um $itf_name:$line]
        dict set quantities min_spacing_um [quantity [dict get $conductor smin] um $itf_name:$line]

        # isolator down to the conductor below: the lines common to both sums cancel
        set lower [itf_conductor $conductors $itf [dict get $spec_names below]]
        set lower_top_lines [concat [dict get $lower height_lines] [dict get $lower line]]
        set added [lmap number $height_lines {if {$number in $lower_top_lines} continue; set number}]
        set taken [lmap number $lower_top_lines {if {$number in $height_lines} continue; set number}]
        set isolator [rounded [expr {$height - [dict get $lower height] - [dict get $lower thickness]}]]
        dict set quantities isolator_below_um [quantity $isolator um \
            "$itf_name:[join [lsort -integer $added] +] minus [join [lsort -integer $taken] +]"]

        # tech lef
        set lef_layer [dict get $lef_layers $layer]
        foreach {key quantity unit} {pitch pitch_um um width lef_width_um um spacing lef_spacing_um um} {
            dict set quantities $quantity [quantity [dict get $lef_layer $key value] $unit \
                $lef_name:[dict get $lef_layer $key line]]
        }

        # process specification
        set tc1 [spec_parameter $sections 2.13 [dict get $spec_names tc1] ppm/K]
        dict set quantities tc1_per_k [quantity [expr {[dict get $tc1 value] / 1e6}] 1/K [dict get $tc1 source]]
        set area [spec_parameter $sections 2.17 [dict get $spec_names area] aF/*]
        dict set quantities area_cap_below_af_per_um2 [quantity [dict get $area value] aF/um^2 [dict get $area source]]
        dict set result_layers $layer $quantities

        # cross-checks
        set xsect_layer [dict get $xsect_layers [dict get $spec_names xsect]]
        set spec_thickness [spec_parameter $sections 2.16 [dict get $spec_names thickness] nm]
        set spec_isolator [spec_parameter $sections 2.16 [dict get $spec_names isolator] nm]
        set spec_sheet [spec_parameter $sections 2.13 [dict get $spec_names sheet] m*]
        set checks [list \
            height_um [dict get $xsect_layer height] $xsect_name:[dict get $xsect_layer height_line] \
            thickness_um [dict get $xsect_layer thickness] $xsect_name:[dict get $xsect_layer thickness_line] \
            thickness_um [dict get $lef_layer thickness value] $lef_name:[dict get $lef_layer thickness line] \
            height_um [dict get $lef_layer height value] $lef_name:[dict get $lef_layer height line] \
            sheet_ohm_per_sq [dict get $lef_layer rpersq value] $lef_name:[dict get $lef_layer rpersq line] \
            thickness_um [expr {[dict get $spec_thickness value] / 1e3}] [dict get $spec_thickness source] \
            isolator_below_um [expr {[dict get $spec_isolator value] / 1e3}] [dict get $spec_isolator source] \
            sheet_ohm_per_sq [expr {[dict get $spec_sheet value] / 1e3}] [dict get $spec_sheet source]]
        foreach {quantity value source} $checks {
            set primary [dict get $quantities $quantity]
            set found [compare $layer $quantity $primary [dict create value $value source $source]]
            if {$found ne ""} {
                lappend disagreements $found
            }
        }
    }

    # substrate
    set rsblk [spec_parameter $sections 2.13 RSBLK *cm]
    set rho [dict get $rsblk value]
    if {$rho <= 0} {
        ::asxcap::fail 334 "[dict get $rsblk source]: resistivity $rho is not positive"
    }
    set epi [spec_epi $sections]
    set substrate [dict create \
        bulk_resistivity_ohm_cm [quantity $rho "ohm cm" [dict get $rsblk source]] \
        bulk_conductivity_s_per_m [quantity [expr {100.0 / $rho}] S/m \
            "100 / bulk_resistivity_ohm_cm, from [dict get $rsblk source]"] \
        epi_thickness_um [quantity [expr {[dict get $epi thickness] / 1e3}] um [spec_source 1.1 "epi layer thickness"]] \
        epi_resistivity_ohm_cm [quantity [expr {double([dict get $epi rho])}] "ohm cm" [spec_source 1.1 "epi layer resistivity"]] \
        eps_si [quantity [expr {double([dict get $epi eps])}] relative [spec_source 1.1 "epi layer eR"]]]

    return [dict create layers $result_layers substrate $substrate \
        disagreements $disagreements files $files]
}

proc ::asxcap::stack::layer_quantities {stack layer} {
    if {![dict exists $stack layers $layer]} {
        ::asxcap::fail 335 "no layer '$layer' in the stack, expected one of: [dict keys [dict get $stack layers]]"
    }
    return [dict get $stack layers $layer]
}

# The ITF states no temperature for RPSQ. Its values equal the process
# specification's sheet resistance targets, which are measured at 27 C.
proc ::asxcap::stack::sheet_resistance {stack layer temperature_c} {
    variable reference_c
    if {![::asxcap::is_number $temperature_c]} {
        ::asxcap::fail 336 "temperature '$temperature_c' is not a number"
    }
    set quantities [layer_quantities $stack $layer]
    set sheet [dict get $quantities sheet_ohm_per_sq]
    set tc1 [dict get $quantities tc1_per_k]
    set value [expr {[dict get $sheet value] * (1 + [dict get $tc1 value] * ($temperature_c - $reference_c))}]
    return [quantity $value ohm/sq \
        "R(T) = R(27 C) (1 + TC1 (T - 27 C)), R(27 C) from [dict get $sheet source], TC1 from [dict get $tc1 source]"]
}

proc ::asxcap::stack::line_geometry {stack layer {spacing_factor 1}} {
    if {![::asxcap::is_number $spacing_factor] || $spacing_factor <= 0} {
        ::asxcap::fail 337 "spacing factor '$spacing_factor' is not a positive number"
    }
    set quantities [layer_quantities $stack $layer]
    set substrate [dict get $stack substrate]
    set name ${layer}_pair
    set spacing [dict get $quantities min_spacing_um]
    set spacing_source [dict get $spacing source]
    if {$spacing_factor != 1} {
        append name _s$spacing_factor
        append spacing_source " times $spacing_factor"
    }
    set values [dict create \
        w1_um [dict get $quantities min_width_um] \
        w2_um [dict get $quantities min_width_um] \
        s_um [quantity [rounded [expr {[dict get $spacing value] * $spacing_factor}]] um $spacing_source] \
        t_um [dict get $quantities thickness_um] \
        h_um [dict get $quantities height_um] \
        eps_ox [dict get $quantities eps_below] \
        eps_above [dict get $quantities eps_above] \
        eps_si [dict get $substrate eps_si] \
        sigma_si_s_per_m [dict get $substrate bulk_conductivity_s_per_m]]
    set geometry [dict create name $name]
    set sources [dict create name "CONDUCTOR $layer at [dict get $quantities thickness_um source]"]
    dict for {key quantity} $values {
        dict set geometry $key [dict get $quantity value]
        dict set sources $key [dict get $quantity source]
    }
    dict set geometry sources $sources
    return $geometry
}

# kit wire tables

# The coupling and fringe columns of the OpenRCX rules are in fF per nm of
# wire, so they are scaled by 1000 to fF/um. Read as fF/um, Metal1's lone-wire
# ground would be a hundredth of its bare area term, CAMET1SUB times the width,
# and the minimum-spacing coupling a few thousandths of eps t / s.
proc ::asxcap::stack::wire_tables {stack} {
    variable layers
    set path [dict get $stack files openrcx path]
    set name [dict get $stack files openrcx name]
    set lines [file_lines $path]
    set result [dict create]
    foreach layer [lrange $layers 0 4] {
        set quantities [layer_quantities $stack $layer]
        set number [string index $layer end]
        set table [rules_table $path $lines $number]
        set width [dict get $quantities min_width_um value]
        set spacing [dict get $quantities min_spacing_um value]
        if {abs([dict get $table width] - $width) > 1e-9} {
            ::asxcap::fail 338 "$path:[dict get $table line]: Metal $number OVER 0 is for width [dict get $table width], the minimum is $width"
        }
        set nearest ""
        set isolated ""
        foreach row [dict get $table rows] {
            lassign $row line distance coupling fringe
            if {abs($distance - $spacing) < 1e-9} {
                set nearest $row
            }
            if {$coupling == 0} {
                set isolated $row
            }
        }
        if {$nearest eq ""} {
            ::asxcap::fail 339 "$path:[dict get $table line]: Metal $number OVER 0 has no row at the minimum spacing $spacing"
        }
        if {$isolated eq ""} {
            ::asxcap::fail 340 "$path:[dict get $table line]: Metal $number OVER 0 has no row without a neighbour"
        }
        lassign $nearest line distance coupling fringe
        set entry [dict create \
            coupling_ff_per_um [quantity [expr {$coupling * 1e3}] fF/um "$name:$line, coupling column times 1000"] \
            ground_ff_per_um [quantity [expr {$fringe * 1e3}] fF/um "$name:$line, fringe column times 1000"]]
        lassign $isolated line distance coupling fringe
        dict set entry isolated_ground_ff_per_um [quantity [expr {$fringe * 1e3}] fF/um \
            "$name:$line, fringe column times 1000 at $distance um"]
        if {$layer eq "Metal1"} {
            set area [dict get $quantities area_cap_below_af_per_um2]
            dict set entry area_ground_ff_per_um [quantity [expr {[dict get $area value] * $width / 1e3}] fF/um \
                "[dict get $area source] times min_width_um from [dict get $quantities min_width_um source]"]
        }
        dict set result $layer $entry
    }
    return $result
}

proc ::asxcap::stack::rules_table {path lines number} {
    set at [lsearch -exact [lmap text $lines {string trim $text}] "Metal $number OVER 0"]
    if {$at < 0} {
        ::asxcap::fail 341 "$path: no block Metal $number OVER 0"
    }
    set header_line [expr {$at + 2}]
    if {![regexp {^\s*DIST\s+count\s+(\d+)\s+width\s+(\S+)\s*$} [lindex $lines $at+1] -> count width]} {
        ::asxcap::fail 342 "$path:$header_line: cannot parse '[lindex $lines $at+1]'"
    }
    set width [parse_number $path $header_line $width width]
    set rows {}
    for {set index [expr {$at + 2}]} {$index < $at + 2 + $count} {incr index} {
        set line [expr {$index + 1}]
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[llength $words] != 4} {
            ::asxcap::fail 343 "$path:$line: cannot parse '[lindex $lines $index]'"
        }
        lassign $words distance coupling fringe resistance
        lappend rows [list $line [parse_number $path $line $distance distance] \
            [parse_number $path $line $coupling coupling] [parse_number $path $line $fringe fringe]]
    }
    if {[string trim [lindex $lines $index]] ne "END DIST"} {
        ::asxcap::fail 344 "$path:[expr {$index + 1}]: expected END DIST after $count rows"
    }
    return [dict create line $header_line width $width rows $rows]
}

# report

proc ::asxcap::stack::table_cell {text} {
    return [string map {| \\|} $text]
}

proc ::asxcap::stack::report {stack run} {
    variable eps0_ff_per_um
    set number ::asxcap::format_number
    set lines [list "# Interconnect stack" "" "Run: [table_cell $run]" ""]

    lappend lines "## Layers" "" \
        "Heights are above the top of Trench, the silicon. In ITF sources, a+b names lines whose\
        THICKNESS values are summed, and minus the lines taken away." "" \
        "| layer | quantity | value | unit | source |" "|---|---|---:|---|---|"
    dict for {layer quantities} [dict get $stack layers] {
        dict for {quantity entry} $quantities {
            lappend lines "| $layer | $quantity | [$number [dict get $entry value]] | [dict get $entry unit] |\
                [table_cell [dict get $entry source]] |"
        }
    }

    lappend lines "" "## Substrate" "" "| quantity | value | unit | source |" "|---|---:|---|---|"
    dict for {quantity entry} [dict get $stack substrate] {
        lappend lines "| $quantity | [$number [dict get $entry value]] | [dict get $entry unit] |\
            [table_cell [dict get $entry source]] |"
    }

    lappend lines "" "## Disagreements beyond 1%" ""
    if {[llength [dict get $stack disagreements]] == 0} {
        lappend lines "None."
    } else {
        lappend lines "The ITF value is the one used; the other is listed as read." "" \
            "| layer | quantity | ITF value | ITF source | other value | other source | difference |" \
            "|---|---|---:|---|---:|---|---:|"
        foreach entry [dict get $stack disagreements] {
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %+.1f%% |" \
                [dict get $entry layer] [dict get $entry quantity] \
                [$number [dict get $entry primary value]] [table_cell [dict get $entry primary source]] \
                [$number [dict get $entry other value]] [table_cell [dict get $entry other source]] \
                [dict get $entry difference_pct]]
        }
    }

    set tables [wire_tables $stack]
    set metal1 [dict get $tables Metal1]
    set layer1 [dict get $stack layers Metal1]
    set area [dict get $metal1 area_ground_ff_per_um value]
    set lone [dict get $metal1 isolated_ground_ff_per_um value]
    lappend lines "" "## Kit wire tables at minimum width and spacing" "" \
        "From the kit's OpenRCX rules, blocks Metal N OVER 0 (over the substrate). Their coupling and\
        fringe columns are read as fF per nm of wire and scaled by 1000 to fF/um. Metal1's lone-wire ground,\
        [$number [expr {$lone * 1e3}]] aF/um, is [$number [expr {$lone / $area}]] times its bare area term\
        CAMET1SUB times the width ([$number [expr {$area * 1e3}]] aF/um), as fringing on a line narrower than its\
        height makes it; read as fF/um it would be [$number [expr {$lone / $area / 1e3}]] times that term,\
        less than the area alone." "" \
        "| layer | coupling (fF/um) | source | ground (fF/um) | source | coupling / (eps t / s) |" \
        "|---|---:|---|---:|---|---:|"
    dict for {layer entry} $tables {
        set quantities [dict get $stack layers $layer]
        set plate [expr {$eps0_ff_per_um * [dict get $quantities eps_above value] \
            * [dict get $quantities thickness_um value] / [dict get $quantities min_spacing_um value]}]
        set coupling [dict get $entry coupling_ff_per_um]
        set ground [dict get $entry ground_ff_per_um]
        lappend lines [format "| %s | %s | %s | %s | %s | %.2f |" $layer \
            [$number [dict get $coupling value]] [table_cell [dict get $coupling source]] \
            [$number [dict get $ground value]] [table_cell [dict get $ground source]] \
            [expr {[dict get $coupling value] / $plate}]]
    }
    lappend lines "" "Metal1 bare area term: [$number $area] fF/um\
        ([table_cell [dict get $metal1 area_ground_ff_per_um source]]). Metal1 lone-wire ground:\
        [$number $lone] fF/um ([table_cell [dict get $metal1 isolated_ground_ff_per_um source]])." ""
    return [join $lines \n]
}

