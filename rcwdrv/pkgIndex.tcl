package ifneeded rcwdrv 0.1 [list source [file join $dir rcwdrv.tcl]]
