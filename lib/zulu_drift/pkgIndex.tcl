package ifneeded zulu_drift 0.1 [list source [file join $dir zulu_drift.tcl]]
