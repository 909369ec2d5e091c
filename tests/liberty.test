package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
# the project's build folder, relative to the root unless ASXCAP_BUILD is absolute
set project_build [file join $top [expr {[info exists ::env(ASXCAP_BUILD)] ? $::env(ASXCAP_BUILD) : "build"}]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

set context [::asxcap::nldm::corner tt]
set kit_header [dict get $context header]

proc copied {header} {
    set pairs {}
    foreach pair [dict get $header attributes] {
        if {[lindex $pair 0] ni $::asxcap::liberty::skipped} {
            lappend pairs $pair
        }
    }
    return $pairs
}

# attribute pairs of two headers that differ, by name
proc differences {kit written} {
    set kit_pairs [copied $kit]
    set written_pairs [lsearch -all -inline -not -index 0 [dict get $written attributes] comment]
    set found {}
    foreach pair $kit_pairs {
        set match [lsearch -inline -index 0 $written_pairs [lindex $pair 0]]
        if {$match ne $pair} {
            lappend found [list [lindex $pair 0] kit [lindex $pair 1] written [lindex $match 1]]
        }
    }
    foreach pair $written_pairs {
        if {[lsearch -index 0 $kit_pairs [lindex $pair 0]] < 0} {
            lappend found [list [lindex $pair 0] kit none written [lindex $pair 1]]
        }
    }
    if {[dict get $kit operating_conditions] ne [dict get $written operating_conditions]} {
        lappend found [list operating_conditions kit [dict get $kit operating_conditions] \
            written [dict get $written operating_conditions]]
    }
    return $found
}

proc small_view {} {
    set rows {{0.01 0.02} {0.03 0.05}}
    set group [dict create pin A output Y sense negative_unate when "" sdf_cond "" \
        index_1 {0.0186 0.0966} index_2 {0.001 0.0468} \
        cell_rise $rows rise_transition $rows cell_fall $rows fall_transition $rows]
    return [dict create cell sg13g2_inv_2 area 7.2576 \
        function {inputs A outputs Y function {Y !A}} \
        inputs {A {rise_capacitance 0.0057 fall_capacitance 0.0055 capacitance 0.0056}} \
        groups [list $group] max_transition 0.0966 max_capacitance 0.0468]
}

test header-writer {a written header equals the kit's, attribute by attribute} -body {
    set path [makeFile "" written[clock microseconds].lib]
    ::asxcap::liberty::write $path $context [list [small_view]] "asxcap test"
    differences $kit_header [::asxcap::kit::liberty_header $path]
} -result {}

test header-writer-corners {at ss and ff the written header equals the kit's of that corner} -body {
    lmap corner {ss ff} {
        set corner_context [::asxcap::nldm::corner $corner]
        set path [makeFile "" written_$corner[clock microseconds].lib]
        ::asxcap::liberty::write $path $corner_context [list [small_view]] "asxcap test"
        set written [::asxcap::kit::liberty_header $path]
        list $corner [differences [dict get $corner_context header] $written] \
            [dict get $written nom_voltage] [dict get $written nom_temperature]
    }
} -result {{ss {} 1.08 125} {ff {} 1.32 -40}}

test header-differs {a changed threshold is found} -body {
    set path [makeFile "" written[clock microseconds].lib]
    ::asxcap::liberty::write $path $context [list [small_view]] "asxcap test"
    set text [string map {"slew_upper_threshold_pct_rise : 80" "slew_upper_threshold_pct_rise : 70"} \
        [::asxcap::read_file $path]]
    ::asxcap::write_file $path $text
    differences $kit_header [::asxcap::kit::liberty_header $path]
} -result {{slew_upper_threshold_pct_rise kit 80 written 70}}

test header-built {the library built for tt has the kit's header, attribute by attribute} -body {
    set path [file join $project_build lib tt asxcap_tt.lib]
    set written [::asxcap::kit::liberty_header $path]
    list [differences $kit_header $written] [string match "*written by asxcap nldm*" [dict get $written attributes]]
} -result {{} 1}

test header-built-corners {the libraries built for ss and ff have their kit Liberty's headers} -body {
    lmap corner {ss ff} {
        set path [file join $project_build lib $corner asxcap_$corner.lib]
        set written [::asxcap::kit::liberty_header $path]
        list $corner [differences [dict get [::asxcap::nldm::corner $corner] header] $written] \
            [string match "*written by asxcap nldm --corner $corner*" [dict get $written attributes]]
    }
} -result {{ss {} 1} {ff {} 1}}

# a copy of the kit Liberty whose sg13g2_inv_2 has its cell_footprint statement
# replaced, with the lines of the cell and of the statement
proc kit_copy {replacement} {
    set text [::asxcap::read_file [dict get $::context files lib]]
    set start [string first "cell (sg13g2_inv_2)" $text]
    set first [string first "cell_footprint : \"inv\";" $text $start]
    set last [expr {$first + [string length "cell_footprint : \"inv\";"] - 1}]
    set path [makeFile "" kit[clock microseconds].lib]
    ::asxcap::write_file $path [string replace $text $first $last $replacement]
    return [list $path [llength [split [string range $text 0 $start-1] \n]] \
        [llength [split [string range $text 0 $first-1] \n]]]
}

proc written_with {kit} {
    set path [makeFile "" written[clock microseconds].lib]
    set kit_context $::context
    dict set kit_context files lib $kit
    ::asxcap::liberty::write $path $kit_context [list [small_view]] "asxcap test"
    return $path
}

test footprint-writer {the written inv_2 carries the kit's cell_footprint, which the kit reader reads back} -body {
    set path [written_with [dict get $context files lib]]
    set kit [::asxcap::read_file [dict get $context files lib]]
    regexp {cell \(sg13g2_inv_2\) \{[^\}]*?(cell_footprint : [^;]*;)} $kit -> kit_line
    regexp -line {^\s*(cell_footprint : .*)$} [::asxcap::read_file $path] -> written_line
    list $kit_line $written_line [::asxcap::kit::cell_footprints $path sg13g2_inv_2]
} -result {{cell_footprint : "inv";} {cell_footprint : "inv";} {sg13g2_inv_2 inv}}

test footprint-missing {a kit cell without cell_footprint is Error 233, naming the cell} -body {
    lassign [kit_copy ""] kit line
    catch {written_with $kit} message options
    list [dict get $options -errorcode] [expr {$message eq "$kit:$line: cell (sg13g2_inv_2) has no cell_footprint"}]
} -result {{ASXCAP 233} 1}

test footprint-garbled {a kit cell_footprint that is not a name is Error 234, naming the cell} -body {
    lassign [kit_copy "cell_footprint : \"in v\";"] kit cell_line line
    catch {written_with $kit} message options
    list [dict get $options -errorcode] [expr {$message eq "$kit:$line: cell (sg13g2_inv_2) has the cell_footprint\
        '\"in v\"', which is not a name"}]
} -result {{ASXCAP 234} 1}

test table-layout {a table is written row by row, slews down and loads across} -body {
    set path [makeFile "" written[clock microseconds].lib]
    ::asxcap::liberty::write $path $context [list [small_view]] "asxcap test"
    regexp {cell_rise \(delay_template_0\) \{[^\}]*values \( \\\s*"([^"]*)", \\\s*"([^"]*)"} \
        [::asxcap::read_file $path] -> first second
    list $first $second
} -result {{0.01, 0.02} {0.03, 0.05}}

cleanupTests
