package ifneeded squirl 0.1 [list source [file join $dir squirl_pkg.tcl]]
