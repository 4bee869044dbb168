# the behavioural loop: ring and divider behavioural, every other block on transistors
source [file join $root benches loop.tcl]
