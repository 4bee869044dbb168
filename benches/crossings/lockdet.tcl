# the schematic detector and phase check together: one 50 MHz cycle a phase offset (fb after ref is a lag), 200 ps
# edges, wide read late in each cycle; then rst rises with wide set and two more wide cycles follow. The detector's
# own rst stays low, so that only the phase check's reset can clear wide.
proc lockdet_offsets {} {
    set offsets {0 0.15 -0.15 0.3 -0.3}
    for {set step 4} {$step <= 30} {incr step} {
        lappend offsets [expr {$step / 10.0}] [expr {-$step / 10.0}]
    }
    return $offsets
}

proc lockdet_deck {vdd} {
    set half [expr {$vdd / 2.0}]
    set period 20.0
    # a first cycle unread, so that both flip-flops hold a sample
    set offsets [concat 0 [lockdet_offsets] 3 3 -3]
    set reference "0 0"
    set feedback "0 0"
    set measures {}
    set names {}
    set count [llength [lockdet_offsets]]
    set k -1
    foreach offset $offsets {
        incr k
        set edge [expr {10.0 + $period * $k}]
        append reference [format " %.5gn 0 %.5gn {vdd} %.5gn {vdd} %.5gn 0" $edge [expr {$edge + 0.2}] \
            [expr {$edge + 10}] [expr {$edge + 10.2}]]
        set late [expr {$edge + $offset}]
        append feedback [format " %.5gn 0 %.5gn {vdd} %.5gn {vdd} %.5gn 0" $late [expr {$late + 0.2}] \
            [expr {$late + 10}] [expr {$late + 10.2}]]
        if {$k >= 1 && $k <= $count} {
            lappend measures [format "meas tran wide_%d find v(wide) at=%.5gn" $k [expr {$edge + 16}]] \
                "let wide_$k = wide_$k / $vdd"
            lappend names wide_$k
        }
    }
    # the unread cycle and the first read one are both aligned; the pulses are measured in the second
    set aligned [expr {10.0 + $period}]
    foreach {signal edge} {up rise up fall dn rise dn fall} {
        lappend measures [format "meas tran %s_%s when v(%s)=%g %s=1 td=%.5gn" $signal $edge $signal $half $edge \
            [expr {$aligned - 1}]]
    }
    lappend measures "let pulse_up = (up_fall - up_rise) * 1e12" "let pulse_dn = (dn_fall - dn_rise) * 1e12"
    lappend measures [format "meas tran chain when v(xlockdet.earlyw)=%g rise=1 td=%.5gn" $half [expr {$aligned - 1}]] \
        [format "let chain = (chain - %.5gn) * 1e9 - 0.1" $aligned]
    # rst rises 16 ns after the first of the three last edges, once wide has been read set
    set last [expr {10.0 + $period * ($count + 1)}]
    set rise [expr {$last + 16}]
    set stop [expr {$last + 3 * $period}]
    lappend measures [format "meas tran before find v(wide) at=%.5gn" [expr {$rise - 0.5}]] \
        "let before = before / $vdd" \
        [format "meas tran cleared when v(wide)=%g fall=1 td=%.5gn" $half $rise] \
        [format "let cleared = (cleared - %.5gn) * 1e12 - 100" $rise] \
        [format "meas tran held max v(wide) from=%.5gn to=%.5gn" [expr {$rise + 2}] $stop] \
        "let held = held / $vdd"
    lappend names pulse_up pulse_dn chain before cleared held
    set rst [format "0 0 %.5gn 0 %.5gn {vdd}" $rise [expr {$rise + 0.2}]]
    return [string map [list @REF $reference @FB $feedback @RST $rst @STOP ${stop}n @MEASURES [join $measures \n] \
        @PFD [place xpfd pfd] @LOCKDET [place xlockdet lockdet rst rst_check]] {
vdd vdd 0 {vdd}
vref ref 0 pwl(@REF)
vfb fb 0 pwl(@FB)
vrst rst 0 0
vcheck rst_check 0 pwl(@RST)
@PFD
@LOCKDET
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
cwide wide 0 2f
.control
tran 5p @STOP 0 20p
@MEASURES
}][figure_lines $names]\n[ended]
}

# wide clean for every offset within a zone of 0.5 to 1.9 ns each side and set beyond it; rst clears and holds it
proc lockdet_judge {found} {
    set offsets [lockdet_offsets]
    set names {}
    for {set k 1} {$k <= [llength $offsets]} {incr k} {
        lappend names wide_$k
    }
    need $found {*}$names pulse_up pulse_dn chain before cleared held
    set reading [dict create]
    set k 0
    foreach offset $offsets {
        incr k
        set level [dict get $found wide_$k]
        if {$level > 0.2 && $level < 0.8} {
            return [list miss [format "wide at %.2f of the supply for %+.2f ns" $level $offset]]
        }
        dict set reading $offset [expr {$level >= 0.5}]
    }
    # each side's zone ends at the last clean offset before the first wide one, and nothing beyond reads clean
    foreach side {lag lead} sign {1 -1} {
        set sizes {}
        foreach offset [dict keys $reading] {
            if {$sign * $offset >= 0} {
                lappend sizes [expr {abs($offset)}]
            }
        }
        set zone($side) {}
        set ended 0
        foreach size [lsort -real -unique $sizes] {
            set wide [dict get $reading [expr {$sign * $size == 0 ? 0 : $sign * $size}]]
            if {!$wide && $ended} {
                return [list miss [format "clean again %.2f ns %s, beyond the zone" $size [expr {$side eq "lag" ? "lagging" : "leading"}]]]
            }
            if {$wide} {
                set ended 1
            } else {
                set zone($side) $size
            }
        }
        if {$zone($side) eq ""} {
            return [list miss "wide set at zero offset"]
        }
        if {!$ended} {
            return [list miss "clean to 3 ns $side"]
        }
    }
    dict with found {}
    set text [format "clean to %.2f ns lagging and %.2f ns leading, pulse %.0f ps (dn %.0f), chain %.2f ns, wide clears %.0f ps after rst and holds %.2f of the supply" \
        $zone(lag) $zone(lead) $pulse_up $pulse_dn $chain $cleared $held]
    set fine [expr {min($zone(lag), $zone(lead)) >= 0.5 && max($zone(lag), $zone(lead)) <= 1.9 \
        && $before >= 0.8 && $cleared <= 2000 && $held <= 0.1}]
    return [list [expr {$fine ? "works" : "miss"}] $text]
}
