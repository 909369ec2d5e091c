package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require asxcap

set cases [file join $top tests cases stack]
set kit [::asxcap::kit::root]
set itf_path [file join $kit {*}[split [dict get $::asxcap::stack::kit_files itf] /]]
set itf_lines [split [::asxcap::read_file $itf_path] \n]
set stack [::asxcap::stack::read]

# a kit folder of links to the real files, with one file rewritten or left out
proc kit_folder {tag {rewritten {}} {left_out {}}} {
    set root [file join [makeDirectory $tag] ihp-sg13g2]
    dict for {role relative} $::asxcap::stack::kit_files {
        set path [file join $root $relative]
        file mkdir [file dirname $path]
        if {$role eq $left_out} {
            continue
        }
        if {[dict exists $rewritten $role]} {
            set channel [open $path w]
            puts -nonewline $channel [dict get $rewritten $role]
            close $channel
        } else {
            file link -symbolic $path [file join $::kit $relative]
        }
    }
    return $root
}

proc conductor_line {name} {
    return [expr {[lsearch -regexp $::itf_lines "^CONDUCTOR\\s+$name\\M"] + 1}]
}

test garbled-itf {a CONDUCTOR line without its closing brace fails at that line} -body {
    set number [conductor_line Metal2]
    regsub {\}\s*$} [lindex $itf_lines $number-1] "" broken
    set lines [lreplace $itf_lines $number-1 $number-1 $broken]
    catch {::asxcap::stack::read [kit_folder garbled [dict create itf [join $lines \n]]]} message
    string match "*/sg13g2_typ.itf:$number: cannot parse*" $message
} -result 1

test missing-file {a kit folder without the tech LEF fails naming it} -body {
    catch {::asxcap::stack::read [kit_folder no_lef {} lef]} message
    string match "*/sg13g2_tech.lef: no such file" $message
} -result 1

test missing-layer {an ITF without Metal3 fails} -body {
    set number [conductor_line Metal3]
    set lines [lreplace $itf_lines $number-1 $number-1]
    catch {::asxcap::stack::read [kit_folder no_metal3 [dict create itf [join $lines \n]]]} message
    string match "*/sg13g2_typ.itf: no CONDUCTOR Metal3" $message
} -result 1

test spec-without-rsblk {a specification text with no substrate resistivity fails naming the section} -body {
    catch {::asxcap::stack::read "" [file join $cases spec_no_rsblk.txt]} message
    set message
} -result {SG13G2 Process Specification, section 2.13: no row for RSBLK}

test heights {Metal1 and Metal2 above the silicon, summed from the ITF dielectrics} -body {
    lmap layer {Metal1 Metal2} {
        set height [dict get $stack layers $layer height_um]
        list [format %.2f [dict get $height value]] [dict get $height source]
    }
} -result {{1.08 ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:38+39+41}\
    {2.00 ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:36+38+39+41}}

test sheet-resistance {Metal2 at 125 C and -40 C} -body {
    lmap temperature {125 -40} {
        format %.3f [dict get [::asxcap::stack::sheet_resistance $stack Metal2 $temperature] value]
    }
} -result {0.118 0.067}

test sources {every layer and substrate value has a source} -body {
    set missing {}
    dict for {layer quantities} [dict get $stack layers] {
        dict for {quantity entry} $quantities {
            if {[string trim [dict get $entry source]] eq ""} {
                lappend missing $layer.$quantity
            }
        }
    }
    dict for {quantity entry} [dict get $stack substrate] {
        if {[string trim [dict get $entry source]] eq ""} {
            lappend missing substrate.$quantity
        }
    }
    list [dict size [dict get $stack layers]] [dict size [dict get $stack substrate]] $missing
} -result {7 5 {}}

test nokit-root {a kit root that does not exist fails naming it} -body {
    catch {::asxcap::stack::read [file join [temporaryDirectory] nokit]} message
    string match "*/nokit: no such kit folder" $message
} -result 1

test nokit-env {a PDK_ROOT that does not hold the kit fails naming it} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [temporaryDirectory] nokit]
} -body {
    catch {::asxcap::stack::read} message
    string match "*/nokit/ihp-sg13g2*" $message
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result 1

test disagreements {the LEF's Metal2 height is listed and nothing within 1% is} -body {
    set found {}
    set within {}
    foreach entry [dict get $stack disagreements] {
        if {[dict get $entry layer] eq "Metal2" && [dict get $entry quantity] eq "height_um"
            && [string match *sg13g2_tech.lef:* [dict get $entry other source]]} {
            lappend found [dict get $entry primary value] [dict get $entry other value]
        }
        if {abs([dict get $entry difference_pct]) <= 1} {
            lappend within $entry
        }
    }
    list $found $within
} -result {{2.0 1.88} {}}

test tolerance {a pair 1.02% apart is listed either way round, one 0.99% apart is not} -body {
    lmap {a b} {100 101.02 101.02 100 100 100.99 100.99 100} {
        set pair [::asxcap::stack::compare Metal2 height_um \
            [dict create value $a source first] [dict create value $b source second]]
        expr {$pair ne ""}
    }
} -result {1 1 0 0}

test line-geometry {Metal2 at minimum width and spacing, accepted by the line model} -body {
    set geometry [::asxcap::stack::line_geometry $stack Metal2]
    ::asxcap::line::geometry [dict remove $geometry sources]
    list [dict get $geometry name] {*}[lmap key {w1_um w2_um s_um t_um h_um eps_ox eps_above sigma_si_s_per_m} {
        ::asxcap::format_number [dict get $geometry $key]
    }] [expr {[dict size [dict get $geometry sources]] == [dict size $geometry] - 1}]
} -result {Metal2_pair 0.2 0.2 0.21 0.49 2 4.1 4.1 2 1}

test wire-tables {Metal1 from the kit's wire table at minimum spacing, in fF/um} -body {
    set metal1 [dict get [::asxcap::stack::wire_tables $stack] Metal1]
    lmap key {coupling_ff_per_um ground_ff_per_um area_ground_ff_per_um} {
        ::asxcap::format_number [dict get $metal1 $key value]
    }
} -result {0.446543 0.00642112 0.00592}

test report {the report names the run and lists the LEF's Metal2 height} -body {
    set text [::asxcap::stack::report $stack nightly-7]
    list [string match "*Run: nightly-7*" $text] [string match "*| Metal2 | height_um | 2 |*| 1.88 |*" $text]
} -result {1 1}

cleanupTests
