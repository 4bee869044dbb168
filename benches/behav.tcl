# the behavioural loop: ring and divider behavioural and fitted at the corner, every other block on transistors
source [file join $root benches loop.tcl]
source [file join $root benches behav_fit.tcl]
