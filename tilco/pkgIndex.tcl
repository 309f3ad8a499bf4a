package ifneeded tilco 0.1 [list source [file join $dir tilco.tcl]]
