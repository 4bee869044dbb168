# the schematic detector and phase check together, fb with the divider's own high time and output stage.
# A first run, in a circuit of its own, drives the schematic divider at N = 16 from an 800 MHz clock with 60 ps
# edges and measures its output's high time and edges. The sweep then feeds fb from a copy of the divider's
# output inverter, driven by a source with that high time: the divider itself at 800 MHz through the whole
# sweep would cost about ten minutes a crossing, and the phase check sees fb only through the detector's edges.
# fb slides against the 50 MHz reference (200 ps edges) as a dead loop slightly off frequency would: lags from
# 0 to 19 ns, on through the cycle's end, then leads from 0 to 19 ns. wide is read just before the reference
# edge at which the logic's synchroniser samples it. Then, at a 10 ns lead, rst rises with wide set and two more
# cycles follow; the detector's own rst stays low, so that only the phase check's reset can clear wide.

# offsets of each side (ns): 0.05 apart to 1.6 ns, where every crossing's zone ends, then 0.5 apart to 19 ns
proc lockdet_sizes {} {
    set sizes {}
    for {set k 0} {$k <= 32} {incr k} {
        lappend sizes [expr {$k * 0.05}]
    }
    for {set k 4} {$k <= 38} {incr k} {
        lappend sizes [expr {$k * 0.5}]
    }
    return $sizes
}

# A reading must belong to its offset. A lag's pulse starts at its own reference edge, so one cycle a lag is
# read just before the next edge. A lead's window ends before the edge it leads once the lead passes
# lockdet_settled (ns); below it the lead is held two cycles and read at the second edge. Within
# lockdet_wrap (ns) of the cycle's end the detector may miss an edge that comes during its reset and pair
# the edges the other way round (a lag of 19 ns is then a lead of 1 ns), so those offsets are held three
# cycles and read at the third, once the pairing has settled.
set lockdet_settled 4.0
set lockdet_wrap 3.0
# the logic's sample, ahead of the reference pin's rising edge (ns)
set lockdet_ahead 0.1
# the lead at which rst is checked (ns)
set lockdet_rst_lead 10.0

# one row a reading: side, nominal size, read time (ns); and the fb rising edges (ns)
proc lockdet_plan {} {
    set period 20.0
    set edges {}
    set reads {}
    # ref rises at 10 + 20 k ns; two aligned cycles first, the second one's pulses measured
    set k 0
    foreach _ {1 2} {
        lappend edges [expr {10.0 + $period * $k}]
        incr k
    }
    foreach size [lockdet_sizes] {
        set hold [expr {$size > $period - $::lockdet_wrap ? 3 : 1}]
        for {set j 0} {$j < $hold} {incr j} {
            lappend edges [expr {10.0 + $period * ($k + $j) + $size}]
        }
        incr k $hold
        lappend reads [list lag $size [expr {10.0 + $period * $k - $::lockdet_ahead}]]
    }
    # on through the cycle's end: 19.5 ns late, then aligned with the edge after next, held a cycle more
    lappend edges [expr {10.0 + $period * $k + 19.5}]
    incr k 2
    foreach _ {1 2} {
        lappend edges [expr {10.0 + $period * $k}]
        incr k
    }
    foreach size [lockdet_sizes] {
        if {$size > $period - $::lockdet_wrap} {
            set hold 3
        } elseif {$size < $::lockdet_settled} {
            set hold 2
        } else {
            set hold 1
        }
        for {set j 0} {$j < $hold} {incr j} {
            lappend edges [expr {10.0 + $period * ($k + $j) - $size}]
        }
        incr k $hold
        lappend reads [list lead $size [expr {10.0 + $period * ($k - 1) - $::lockdet_ahead}]]
    }
    # three more cycles at a lead that reads wide at every crossing, for rst
    foreach _ {1 2 3} {
        lappend edges [expr {10.0 + $period * $k - $::lockdet_rst_lead}]
        incr k
    }
    return [list $edges $reads $k]
}

proc lockdet_deck {vdd} {
    set half [expr {$vdd / 2.0}]
    set period 20.0
    lassign [lockdet_plan] edges reads cycles
    set reference "0 0"
    for {set k 0} {$k < $cycles} {incr k} {
        set edge [expr {10.0 + $period * $k}]
        append reference [format " %.6gn 0 %.6gn {vdd} %.6gn {vdd} %.6gn 0" $edge [expr {$edge + 0.2}] \
            [expr {$edge + 10}] [expr {$edge + 10.2}]]
    }
    # the inverter copy's input: falls as fb is to rise, 60 ps edges, high time fbhigh from the first run
    set drive "0 {vdd}"
    foreach edge $edges {
        append drive [format " %.6gn {vdd} %.6gn 0 {%.6g+fbhigh} 0 {%.6g+fbhigh} {vdd}" $edge [expr {$edge + 0.06}] \
            [expr {$edge * 1e-9}] [expr {($edge + 0.06) * 1e-9}]]
    }
    set measures {}
    set names {}
    set k 0
    foreach row $reads {
        incr k
        lappend measures [format "meas tran wide_%d find v(wide) at=%.6gn" $k [lindex $row 2]] "let wide_$k = wide_$k / $vdd"
        lappend names wide_$k
    }
    # the second aligned cycle: pulse widths, window, and the skew of fb's 50 % crossing against ref's
    set aligned [expr {10.0 + $period}]
    foreach {signal edge} {up rise up fall dn rise dn fall xlockdet.pulse rise xlockdet.sample rise fb rise fb fall} {
        set name [string map {xlockdet. {}} ${signal}_$edge]
        lappend measures [format "meas tran %s when v(%s)=%g %s=1 td=%.6gn" $name $signal $half $edge [expr {$aligned - 1}]]
    }
    lappend measures [format "meas tran fb_a when v(fb)=%g rise=1 td=%.6gn" [expr {0.2 * $vdd}] [expr {$aligned - 1}]] \
        [format "meas tran fb_b when v(fb)=%g rise=1 td=%.6gn" [expr {0.8 * $vdd}] [expr {$aligned - 1}]] \
        [format "meas tran fb_c when v(fb)=%g fall=1 td=%.6gn" [expr {0.8 * $vdd}] [expr {$aligned - 1}]] \
        [format "meas tran fb_d when v(fb)=%g fall=1 td=%.6gn" [expr {0.2 * $vdd}] [expr {$aligned - 1}]] \
        "let pulse_up = (up_fall - up_rise) * 1e12" "let pulse_dn = (dn_fall - dn_rise) * 1e12" \
        "let chain = (sample_rise - pulse_rise) * 1e9" \
        [format "let reach = (sample_rise - %.6gn) * 1e9" [expr {$aligned + 0.1}]] \
        [format "let skew = (fb_rise - %.6gn) * 1e12" [expr {$aligned + 0.1}]] \
        "let fb_high = (fb_fall - fb_rise) * 1e9" "let fb_rise_time = (fb_b - fb_a) * 1e12" \
        "let fb_fall_time = (fb_d - fb_c) * 1e12"
    lappend names pulse_up pulse_dn chain reach skew fb_high fb_rise_time fb_fall_time
    # rst rises 5 ns after the first of the three last reference edges, once wide has been read set there
    set rise [expr {10.0 + $period * ($cycles - 3) + 5}]
    set stop [expr {10.0 + $period * $cycles}]
    lappend measures [format "meas tran before find v(wide) at=%.6gn" [expr {$rise - 0.5}]] \
        "let before = before / $vdd" \
        [format "meas tran cleared when v(wide)=%g fall=1 td=%.6gn" $half $rise] \
        [format "let cleared = (cleared - %.6gn) * 1e12 - 100" $rise] \
        [format "meas tran held max v(wide) from=%.6gn to=%.6gn" [expr {$rise + 2}] $stop] \
        "let held = held / $vdd"
    lappend names before cleared held
    set rst [format "0 0 %.6gn 0 %.6gn {vdd}" $rise [expr {$rise + 0.2}]]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set first [string map [list @H $half @L $low @U $high] {
meas tran div_r when v(divout)=@H rise=2
meas tran div_f when v(divout)=@H fall=1 td=$&div_r
meas tran div_a when v(divout)=@L rise=2
meas tran div_b when v(divout)=@U rise=2
meas tran div_c when v(divout)=@U fall=1 td=$&div_r
meas tran div_d when v(divout)=@L fall=1 td=$&div_r
let div_span = div_f - div_r
let div_high = div_span * 1e9
let div_rise_time = (div_b - div_a) * 1e12
let div_fall_time = (div_d - div_c) * 1e12}]
    # the first run's circuit, entered line by line so that the sweep does not carry the divider: the divider at
    # N = 16 from an 800 MHz clock with 60 ps edges, loaded as in the loop by the detector's fb pin (an inv_1)
    set divider {}
    foreach line [list "* the divider at N = 16, 800 MHz" ".include ../header.spice" ".include ../../cells.spice" \
        "vdd vdd 0 {vdd}" "vclk dclk 0 pulse(0 {vdd} 1n 60p 60p 565p 1.25n)" \
        [place xdiv div clk dclk n0 0 n1 0 n2 0 n3 0 n4 vdd out divout] \
        "xdivload divout 0 0 vdd vdd divload sky130_fd_sc_hd__inv_1" ".end"] {
        lappend divider "circbyline $line"
    }
    return [string map [list @REF $reference @DRIVE $drive @RST $rst @STOP ${stop}n @DIVIDER [join $divider \n] \
        @FIRST $first @FIGURES1 [figure_lines {div_high div_rise_time div_fall_time}] @MEASURES [join $measures \n] \
        @PFD [place xpfd pfd] @LOCKDET [place xlockdet lockdet rst rst_check]] {
.param fbhigh=2.5n
vdd vdd 0 {vdd}
vref ref 0 pwl(@REF)
vdrive drive 0 pwl(@DRIVE)
* a copy of the divider's output inverter and wire estimate (its schematic's MO3, MO4 and Cw8)
xmo3 fb drive vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmo4 fb drive 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
cfbw fb 0 5f
vrst rst 0 0
vcheck rst_check 0 pwl(@RST)
@PFD
@LOCKDET
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
cwide wide 0 2f
* trtol 1: the pulse and window within 10 ps of a 20 ps-step run at tt, where the default read the pulse 50 ps long
.option trtol=1
.control
@DIVIDER
tran 20p 45n 0 20p
@FIRST
@FIGURES1
* back to the sweep's circuit, the first loaded, with fb's high time from the divider
setcirc 2
alterparam fbhigh = $&div_span
reset
tran 10p @STOP 0 200p
@MEASURES
}][figure_lines $names]\n[ended]
}

# each side's zone ends at the last clean offset before the first wide one, offsets taken at the pins' 50 %
# crossings; no offset further than 0.3 ns past the zones, round the cycle, reads clean, and no reading lies
# between 0.2 and 0.8 of the supply; zones of 0.5 to 1.9 ns; rst clears and holds wide
proc lockdet_judge {found} {
    lassign [lockdet_plan] edges reads cycles
    set names {}
    for {set k 1} {$k <= [llength $reads]} {incr k} {
        lappend names wide_$k
    }
    need $found {*}$names pulse_up pulse_dn chain reach skew fb_high fb_rise_time fb_fall_time before cleared held \
        div_high div_rise_time div_fall_time
    set skew [expr {[dict get $found skew] / 1000.0}]
    set levels {}
    set k 0
    foreach row $reads {
        incr k
        lassign $row side size
        set level [dict get $found wide_$k]
        # a lag's fb edge comes skew later than nominal at the pin, a lead's skew less early
        set offset [expr {$side eq "lag" ? $size + $skew : $size - $skew}]
        if {$level > 0.2 && $level < 0.8} {
            return [list miss [format "wide at %.2f of the supply for a %s of %.2f ns" $level $side $offset]]
        }
        dict lappend levels $side [list $offset [expr {$level >= 0.5}]]
    }
    # fb must carry the divider's high time, which the first run measured
    if {abs([dict get $found fb_high] - [dict get $found div_high]) > 0.1} {
        return [list miss [format "fb high %.2f ns where the divider gave %.2f" [dict get $found fb_high] [dict get $found div_high]]]
    }
    # the read assumes a lead's window closed before its own reference edge past lockdet_settled ns
    if {[dict get $found reach] + 0.5 >= $::lockdet_settled - $::lockdet_ahead} {
        return [list miss [format "the window ends %.2f ns after the edge, too late for the reads" [dict get $found reach]]]
    }
    foreach side {lag lead} {
        set zone($side) {}
        set first($side) {}
        foreach pair [lsort -real -index 0 [dict get $levels $side]] {
            lassign $pair offset wide
            if {$wide && $first($side) eq ""} {
                set first($side) $offset
            } elseif {!$wide && $first($side) eq ""} {
                set zone($side) $offset
            }
        }
        if {$zone($side) eq ""} {
            return [list miss "wide set at zero offset"]
        }
        if {$first($side) eq ""} {
            return [list miss "clean to 19 ns $side"]
        }
    }
    # a clean reading must lie within the zone plus 0.3 ns, taken round the cycle: near its end the detector
    # may pair the edges the other way round, and a lead of 19 ns is then the lag of 1 ns that it is
    set wrapped {}
    foreach side {lag lead} sign {1 -1} {
        foreach pair [dict get $levels $side] {
            lassign $pair offset wide
            if {$wide} {
                continue
            }
            set inside {}
            foreach turn {0 -1 1} {
                set phase [expr {$sign * $offset + 20.0 * $turn}]
                if {$inside eq "" && $phase >= -$zone(lead) - 0.3 && $phase <= $zone(lag) + 0.3} {
                    set inside $turn
                }
            }
            if {$inside eq ""} {
                return [list miss [format "clean at a %s of %.2f ns, beyond the zones of %.2f ns lagging and %.2f ns leading" \
                    $side $offset $zone(lag) $zone(lead)]]
            }
            if {$inside != 0} {
                lappend wrapped [format "%s %.2f" $side $offset]
            }
        }
    }
    set wrapped [expr {$wrapped eq "" ? "" : ", clean as the other side's zone round the cycle: [join $wrapped {, }] ns"}]
    dict with found {}
    set text [format "clean to %.2f ns lagging (wide from %.2f) and %.2f ns leading (wide from %.2f), pulse %.0f ps (dn %.0f), window %.2f ns from the pulse (%.2f from ref), fb high %.2f ns (divider %.2f), edges %.0f/%.0f ps (divider %.0f/%.0f), pin skew %.0f ps, wide clears %.0f ps after rst and holds %.2f of the supply%s" \
        $zone(lag) $first(lag) $zone(lead) $first(lead) $pulse_up $pulse_dn $chain $reach $fb_high $div_high \
        $fb_rise_time $fb_fall_time $div_rise_time $div_fall_time $skew $cleared $held $wrapped]
    set fine [expr {min($zone(lag), $zone(lead)) >= 0.5 && max($zone(lag), $zone(lead)) <= 1.9 \
        && $before >= 0.8 && $cleared <= 2000 && $held <= 0.1}]
    return [list [expr {$fine ? "works" : "miss"}] $text]
}
