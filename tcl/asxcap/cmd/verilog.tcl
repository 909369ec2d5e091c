proc ::asxcap::verilog_command {arguments} {
    set options [options verilog $arguments]
    set corner [dict get $options corner]
    set build [dict get $options build]
    set lib [dict get $options lib]
    if {$lib eq ""} {
        set lib [file join $build lib $corner asxcap_$corner.lib]
    }
    set out [dict get $options out]
    if {$out eq ""} {
        set out [file join $build verilog $corner]
    }
    set context [nldm::corner $corner]
    verilog::check_units $lib
    set cells [verilog::cells $lib]
    if {![dict size $cells]} {
        fail 914 "verilog: $lib holds no cell"
    }

    # delays at the kit's nominal slew and second load of each cell
    file mkdir $out
    dict for {name cell} $cells {
        set grid [kit::cell_grid [dict get $context files lib] $name]
        set slew [lindex [dict get $grid index_1] 1]
        set load [lindex [dict get $grid index_2] 1]
        set comment "written by [command_text verilog $arguments] from $lib\nspecify delays: cell_rise and cell_fall of each timing group at input transition $slew ns and load $load pF"
        write_file [file join $out $name.v] [verilog::module $name $cell $slew $load $comment]
    }
    say "verilog: [dict size $cells] modules written to $out"
    return 0
}
