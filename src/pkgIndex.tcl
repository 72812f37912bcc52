package ifneeded amber 0.1 [list source [file join $dir amber.tcl]]
