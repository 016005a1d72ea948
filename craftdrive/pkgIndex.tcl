package ifneeded craftdrive 0.1 [list source [file join $dir craftdrive.tcl]]
