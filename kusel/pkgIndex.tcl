package ifneeded kusel 0.1 [list source [file join $dir kusel.tcl]]
