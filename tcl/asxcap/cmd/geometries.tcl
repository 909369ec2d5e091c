proc ::asxcap::geometries_command {arguments} {
    set options [options geometries $arguments]
    set specs [dict get $options specs]
    set text [capsource::table_text [capsource::expand_specs $specs [line::stack]] $specs]
    if {[dict get $options out] ne ""} {
        write_file [dict get $options out] $text
        say "geometries: [dict get $options out] written from $specs"
    }
    if {[dict get $options check] ne ""} {
        if {[read_file [dict get $options check]] ne $text} {
            fail 155 "geometries: [dict get $options check] differs from what $specs and the kit stack give; rerun bin/asxcap geometries --out [dict get $options check]"
        }
        say "geometries: [dict get $options check] matches $specs and the kit stack"
    }
    return 0
}
