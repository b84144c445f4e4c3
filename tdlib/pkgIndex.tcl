package ifneeded tdlib 0.1 [list source [file join $dir tdlib.tcl]]
