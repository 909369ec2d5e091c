proc ::asxcap::nldm_command {arguments} {
    set options [options nldm $arguments]
    set corner [dict get $options corner]
    set build [dict get $options build]
    set out [dict get $options out]
    if {$out eq ""} {
        set out [file join $build lib $corner asxcap_$corner.lib]
    }
    ngspice::configure $build
    set started [clock milliseconds]
    set context [nldm::corner $corner $build]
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
                worst probe %.2f of the refinement's bound" $cell [join $unit /] [llength $slews] [llength $loads] \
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
