package ifneeded germid 0.1 [list source [file join $dir germid.tcl]]
