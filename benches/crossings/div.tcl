# one clock, 800 MHz to 120 ns and 100 MHz after, with 60 ps edges, into dividers set to 8 and 16
# each count window: start, stop, input period (ns), and the least number of output periods in it
set div_windows {fast {40 120 1.25 2} slow {160 660 10 2}}
set div_edges {8 20 16 10}

proc div_deck {vdd} {
    set half [expr {$vdd / 2.0}]
    set points "0 0"
    set time 1e-9
    foreach {period stop} {1.25e-9 120e-9 10e-9 660e-9} {
        while {$time < $stop - 1e-15} {
            append points [format " %.6g 0 %.6g {vdd} %.6g {vdd} %.6g 0" $time [expr {$time + 60e-12}] \
                [expr {$time + $period / 2}] [expr {$time + $period / 2 + 60e-12}]]
            set time [expr {$time + $period}]
        }
    }
    set measures {}
    set names {}
    foreach {ratio count} $::div_edges {
        for {set k 1} {$k <= $count} {incr k} {
            set name rise${ratio}_$k
            lappend measures "meas tran $name when v(out$ratio)=$half rise=$k" "let $name = $name * 1e9"
            lappend names $name
        }
    }
    set dividers [place xdiv8 div n0 0 n1 0 n2 0 n3 high n4 0 out out8]\n[place xdiv16 div n0 0 n1 0 n2 0 n3 0 n4 high out out16]
    return [string map [list @POINTS $points @MEASURES [join $measures \n] @DIVIDERS $dividers] {
vdd vdd 0 {vdd}
vclk clk 0 pwl(@POINTS)
vhigh high 0 {vdd}
@DIVIDERS
cout8 out8 0 5f
cout16 out16 0 5f
.control
tran 50p 660n 0 50p
@MEASURES
}][figure_lines $names]\n[ended]
}

# every output period inside a window N input periods within 2 %; the edges after the last one counted are not measured
proc div_judge {found} {
    set parts {}
    set fine 1
    foreach {ratio count} $::div_edges {
        set edges {}
        for {set k 1} {$k <= $count && [dict exists $found rise${ratio}_$k]} {incr k} {
            lappend edges [dict get $found rise${ratio}_$k]
        }
        foreach {window setting} $::div_windows {
            lassign $setting start stop period least
            set inside [lmap edge $edges {expr {$edge >= $start && $edge <= $stop ? $edge : [continue]}}]
            set counted {}
            foreach earlier [lrange $inside 0 end-1] later [lrange $inside 1 end] {
                set cycles [expr {($later - $earlier) / $period}]
                lappend counted [format %.2f $cycles]
                if {abs($cycles / $ratio - 1) > 0.02} {
                    set fine 0
                }
            }
            set label "N = $ratio at [expr {$window eq "fast" ? 800 : 100}] MHz"
            if {[llength $counted] < $least} {
                set fine 0
                lappend parts "$label: [llength $counted] output periods"
            } else {
                set distinct [lsort -unique $counted]
                if {[llength $distinct] == 1} {
                    lappend parts "$label: [llength $counted] periods of $distinct"
                } else {
                    lappend parts "$label counts [join $counted {, }]"
                }
            }
        }
    }
    return [list [expr {$fine ? "works" : "miss"}] [join $parts {; }]]
}
