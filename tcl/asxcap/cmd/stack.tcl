proc ::asxcap::stack_command {arguments} {
    set options [options stack $arguments]
    if {[dict get $options report] ne "" && [dict get $options run] eq ""} {
        fail 113 "stack: a report needs --run naming the run that makes it"
    }
    set stack [line::stack]
    foreach {layer quantities} [dict get $stack layers] {
        say [format "%-10s t %5s um  h %5s um  w %5s um  s %5s um  eps %s/%s  R %s ohm/sq (27 C)" $layer \
            [dict get $quantities thickness_um value] [dict get $quantities height_um value] \
            [dict get $quantities min_width_um value] [dict get $quantities min_spacing_um value] \
            [dict get $quantities eps_below value] [dict get $quantities eps_above value] \
            [dict get $quantities sheet_ohm_per_sq value]]
    }
    say "[llength [dict get $stack disagreements]] disagreements beyond 1% between kit files, in the report"
    if {[dict get $options report] eq ""} {
        return 0
    }
    set text [stack::report $stack [dict get $options run]]

    # closed form and solver against the kit's tables
    if {[dict get $options solver] ne ""} {
        set tables [stack::wire_tables $stack]
        set wires [capsource::expand_specs [dict get $options wires] $stack]
        append text "\n## Closed form and solver against the kit's tables\n\n" \
            "Minimum width and spacing, fF/um. This comparison is reported, not gated.\n\n" \
            "| layer | cg closed form | cg solver | cg OpenRCX | cm closed form | cm solver | cm OpenRCX |\n" \
            "|---|---:|---:|---:|---:|---:|---:|\n"
        dict for {name geometry} $wires {
            set layer [string totitle [string range $name 0 5]]
            set static [line::static $geometry]
            set solver [capsource::read_solver [capsource::solver_path [dict get $options solver] $name]]
            append text [format "| %s | %.4f | %.4f | %.4f | %.4f | %.4f | %.4f |\n" $layer \
                [expr {[dict get $static cg1] * 1e9}] [expr {[dict get $solver cg1] * 1e9}] \
                [dict get $tables $layer ground_ff_per_um value] \
                [expr {[dict get $static cm] * 1e9}] [expr {[dict get $solver cm] * 1e9}] \
                [dict get $tables $layer coupling_ff_per_um value]]
        }
        set metal2 [stack::sheet_resistance $stack Metal2 125]
        append text "\nMetal2 sheet resistance at 125 C: [format %.4f [dict get $metal2 value]] ohm/sq\
            ([dict get $metal2 source]).\n"
    }
    write_file [dict get $options report] $text
    say "stack: report written to [dict get $options report]"
    return 0
}
