namespace eval ::asxcap {
    # the cells built so far; the rest of the specification's list is in signoff/pending
    variable cells {sg13g2_inv_2 sg13g2_nand2_2}
}

proc ::asxcap::usage {} {
    return "usage: asxcap nldm ?--corner tt? ?--cells {CELL ...}? ?--build build? ?--out PATH?\n       asxcap pending signoff/pending\
        \n       asxcap line ?--geometry paper? ?--f-max-ghz 20? ?--points 200? ?--out build/line?\
        ?--w1-um W? ?--w2-um W? ?--s-um S? ?--t-um T? ?--h-um H? ?--eps-ox E? ?--eps-above E?\
        ?--eps-si E? ?--sigma-si-s-per-m S? ?--thickness-sensitivity-um {T ...}? ?--note TEXT? ?--to-band 0|1?\
        \n       asxcap accheck ?--geometries {paper asymmetric metal2_pair}? ?--f-max-ghz 20? ?--report PATH?\
        \n       asxcap capacitance ?--geometries tests/cases/geometries.txt? ?--solver build/solver?\
        ?--report PATH? ?--pending signoff/pending?\
        \n       asxcap lossy ?--geometry paper? ?--solver build/solver? ?--out build/line?\
        \n       asxcap geometries ?--specs tests/cases/geometry_specs.txt? ?--out PATH? ?--check PATH?\
        \n       asxcap stack ?--report PATH --run TEXT? ?--solver build/solver? ?--wires tests/cases/wire_specs.txt?\
        \n       asxcap xtalk ?--corner tt? ?--set sample|full? ?--layer Metal2? ?--solver build/solver?\
        ?--out PATH? ?--report PATH? ?--lengths 7? ?--loads 5? ?--pending signoff/pending? ?--run TEXT?\
        \n       asxcap datasheet ?--tables build/xtalk/tt.tcl? ?--corner tt? ?--out doc/datasheets? ?--source TEXT?"
}

proc ::asxcap::options {arguments defaults} {
    set options $defaults
    if {[llength $arguments] % 2} {
        error [usage]
    }
    foreach {name value} $arguments {
        set key [string range $name 2 end]
        if {![string match --* $name] || ![dict exists $defaults $key]} {
            error "unknown option $name\n[usage]"
        }
        dict set options $key $value
    }
    return $options
}

proc ::asxcap::nldm_command {arguments} {
    variable cells
    set options [options $arguments [dict create corner tt cells $cells build build out ""]]
    set corner [dict get $options corner]
    set build [dict get $options build]
    set out [dict get $options out]
    if {$out eq ""} {
        set out [file join $build lib $corner asxcap_$corner.lib]
    }
    ngspice::configure $build
    set started [clock milliseconds]
    set context [nldm::corner $corner]
    set state [nldm::characterise $context [dict get $options cells]]

    set views {}
    set misses {}
    foreach cell [dict get $options cells] {
        set view [nldm::cell_view $context $state $cell]
        if {[llength [dict get $view misses]]} {
            foreach miss [dict get $view misses] {
                lappend misses "$cell/$corner $miss"
            }
            continue
        }
        lappend views $view
    }
    set command "asxcap nldm --corner $corner"
    liberty::write $out $context $views $command

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set decks 0
    set points 0
    set lines {}
    foreach cell [dict get $options cells] {
        dict for {unit grid} [dict get $state $cell grids] {
            lassign $grid slews loads
            incr decks [dict get $state $cell decks $unit]
            incr points [dict get $state $cell simulated $unit]
            lappend lines [format "  %s %s: %d x %d grid after %d passes, %d decks of %d points,\
                worst between points %.2f of the bound" $cell [join $unit /] [llength $slews] [llength $loads] \
                [dict get $state $cell passes $unit] [dict get $state $cell decks $unit] \
                [dict get $state $cell simulated $unit] [dict get $state $cell worst $unit]]
        }
    }
    set report [list "nldm corner $corner: [llength $views] cells written to $out" \
        "  $decks decks, $points points, [format %.1f $seconds] s on [set ngspice::workers] workers" {*}$lines]
    foreach miss $misses {
        lappend report "  left out: $miss"
    }
    write_file [file join $build reports nldm_$corner.txt] "[join $report \n]\n"
    say [join $report \n]
    return 0
}

proc ::asxcap::main {top arguments} {
    set ::asxcap::top $top
    set command [lindex $arguments 0]
    if {[catch {
        switch -- $command {
            nldm {nldm_command [lrange $arguments 1 end]}
            pending {pending_command [lrange $arguments 1 end]}
            line {line_command [lrange $arguments 1 end]}
            accheck {accheck_command [lrange $arguments 1 end]}
            capacitance {capacitance_command [lrange $arguments 1 end]}
            lossy {lossy_command [lrange $arguments 1 end]}
            geometries {geometries_command [lrange $arguments 1 end]}
            stack {stack_command [lrange $arguments 1 end]}
            xtalk {xtalk_command [lrange $arguments 1 end]}
            xtalk-step {xtalk_step_command [lrange $arguments 1 end]}
            datasheet {datasheet_command [lrange $arguments 1 end]}
            default {error [usage]}
        }
    } message]} {
        puts stderr "asxcap: $message"
        return 1
    }
    return 0
}
