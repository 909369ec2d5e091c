package ifneeded asxcap 0.1 [list apply {{dir} {
    foreach name {util kit deck ngspice nldm liberty pending main} {
        source [file join $dir $name.tcl]
    }
    package provide asxcap 0.1
}} $dir]
