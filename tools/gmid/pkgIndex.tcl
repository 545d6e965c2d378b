package ifneeded gmid 1.0 [list source [file join $dir gmid.tcl]]
