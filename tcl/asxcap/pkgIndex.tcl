package ifneeded asxcap 0.1 [list apply {{dir} {
    foreach name {util svg kit kit_liberty kit_verilog kit_netlist stack deck ngspice nldm liberty pending line
            accheck capsource table xtalk line_subckt xtalk_deck xtalk_reader playback driver step refine
            verilog mapping design spef sdf path charlib compare between publish commands main} {
        source [file join $dir $name.tcl]
    }
    foreach path [lsort [glob -directory [file join $dir cmd] *.tcl]] {
        source $path
    }
    package provide asxcap 0.1
}} $dir]
