package ifneeded asxcap 0.1 [list apply {{dir} {
    foreach name {util svg kit kit_liberty kit_verilog kit_netlist stack deck ngspice nldm liberty pending line accheck capsource table xtalk driver step refine main} {
        source [file join $dir $name.tcl]
    }
    package provide asxcap 0.1
}} $dir]
