# the bring-up deck around the transistor loop (benches/bringup.tcl)
source [file join $::root benches bringup.tcl]
