package ifneeded asxcap 0.1 [list apply {{dir} {
    foreach name {util svg kit stack deck ngspice nldm liberty pending line accheck capsource table xtalk main} {
        source [file join $dir $name.tcl]
    }
    package provide asxcap 0.1
}} $dir]
