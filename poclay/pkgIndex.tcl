package ifneeded poclay 0.1 [list source [file join $dir poclay.tcl]]
