namespace eval ::asxcap::liberty {
    # kit metadata and references to groups that are not written
    variable skipped {comment date revision default_wire_load default_wire_load_selection}
}

proc ::asxcap::liberty::numbers {values} {
    set words {}
    foreach value $values {
        lappend words [::asxcap::format_number $value]
    }
    return [join $words ", "]
}

proc ::asxcap::liberty::table {indent name template group key} {
    set lines [list "$indent$name ($template) \{"]
    lappend lines "$indent  index_1 (\"[numbers [dict get $group index_1]]\");"
    lappend lines "$indent  index_2 (\"[numbers [dict get $group index_2]]\");"
    lappend lines "$indent  values ( \\"
    set rows {}
    foreach row [dict get $group $key] {
        lappend rows "$indent    \"[numbers $row]\""
    }
    lappend lines "[join $rows ", \\\n"] \\"
    lappend lines "$indent  );"
    lappend lines "$indent\}"
    return [join $lines \n]
}

# The header attributes are the kit's, copied in file order, and so is each
# cell's footprint, which the header's in_place_swap_mode matches on. Only
# tables, pins and areas come from this project's runs.
proc ::asxcap::liberty::write {path context views command} {
    variable skipped
    set header [dict get $context header]
    set kit_lib [dict get $context files lib]
    set kit_name [file tail $kit_lib]
    set name asxcap_[dict get $header name]
    set footprints [::asxcap::kit::cell_footprints $kit_lib [lmap view $views {dict get $view cell}]]

    set lines [list "/* written by $command from ngspice runs of the kit's cell layouts, extracted with C-only parasitics;" \
        "   header attributes copied from the kit's $kit_name */" "library ($name) \{"]
    lappend lines "  comment : \"asxcap characterisation at corner [dict get $context name], written by $command\";"
    foreach pair [dict get $header attributes] {
        lassign $pair attribute value
        if {$attribute in $skipped} {
            continue
        }
        if {[string index $value 0] eq "("} {
            lappend lines "  $attribute $value;"
        } else {
            lappend lines "  $attribute : $value;"
        }
    }
    set conditions [dict get $header operating_conditions]
    lappend lines "  operating_conditions ([dict get $conditions name]) \{"
    foreach pair [dict get $conditions attributes] {
        lappend lines "    [lindex $pair 0] : [lindex $pair 1];"
    }
    lappend lines "  \}"

    # one template for each grid
    set templates [dict create]
    foreach view $views {
        foreach group [dict get $view groups] {
            set grid [list [dict get $group index_1] [dict get $group index_2]]
            if {![dict exists $templates $grid]} {
                dict set templates $grid delay_template_[dict size $templates]
            }
        }
    }
    dict for {grid template} $templates {
        lassign $grid index_1 index_2
        lappend lines "  lu_table_template ($template) \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[numbers $index_1]\");" \
            "    index_2 (\"[numbers $index_2]\");" "  \}"
    }

    foreach view $views {
        lappend lines "  cell ([dict get $view cell]) \{"
        lappend lines "    area : [::asxcap::format_number [dict get $view area]];"
        lappend lines "    cell_footprint : \"[dict get $footprints [dict get $view cell]]\";"
        set function [dict get $view function]
        dict for {output expression} [dict get $function function] {
            lappend lines "    pin ($output) \{" "      direction : output;" \
                "      function : \"$expression\";" \
                "      max_capacitance : [::asxcap::format_number [dict get $view max_capacitance]];"
            foreach group [dict get $view groups] {
                if {[dict get $group output] ne $output} {
                    continue
                }
                set grid [list [dict get $group index_1] [dict get $group index_2]]
                set template [dict get $templates $grid]
                lappend lines "      timing () \{" "        related_pin : \"[dict get $group pin]\";" \
                    "        timing_sense : [dict get $group sense];" \
                    "        timing_type : combinational;"
                if {[dict get $group when] ne ""} {
                    lappend lines "        when : \"[dict get $group when]\";" \
                        "        sdf_cond : \"[dict get $group sdf_cond]\";"
                }
                foreach key {cell_rise rise_transition cell_fall fall_transition} {
                    lappend lines [table "        " $key $template $group $key]
                }
                lappend lines "      \}"
            }
            lappend lines "    \}"
        }
        dict for {pin capacitance} [dict get $view inputs] {
            lappend lines "    pin ($pin) \{" "      direction : input;"
            foreach key {capacitance rise_capacitance fall_capacitance} {
                lappend lines "      $key : [::asxcap::format_number [dict get $capacitance $key]];"
            }
            lappend lines "      max_transition : [::asxcap::format_number [dict get $view max_transition]];" "    \}"
        }
        lappend lines "  \}"
    }
    lappend lines "\}"
    ::asxcap::write_file $path "[join $lines \n]\n"
}
