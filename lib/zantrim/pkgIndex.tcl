package ifneeded zantrim 0.1 [list source [file join $dir zantrim.tcl]]
