# equal 200 ps edges: aligned at 5 ns, reference 200 ps ahead at 25 ns, feedback 200 ps ahead at 45 ns
proc pfd_deck {vdd} {
    set half [expr {$vdd / 2.0}]
    set reference "0 0"
    set feedback "0 0"
    foreach start {5n 25n 45n} fb {5n 25.2n 44.8n} {
        set start [expr {[string trimright $start n] * 1e-9}]
        set fb [expr {[string trimright $fb n] * 1e-9}]
        append reference [format " %.5g 0 %.5g {vdd} %.5g {vdd} %.5g 0" $start [expr {$start + 0.2e-9}] [expr {$start + 10e-9}] [expr {$start + 10.2e-9}]]
        append feedback [format " %.5g 0 %.5g {vdd} %.5g {vdd} %.5g 0" $fb [expr {$fb + 0.2e-9}] [expr {$fb + 10e-9}] [expr {$fb + 10.2e-9}]]
    }
    set measures {}
    set names {}
    foreach window {1 2 3} td {4n 24n 44n} {
        foreach {signal edge} {up rise up fall dn rise dn fall upb fall upb rise dnb fall dnb rise} {
            set name ${signal}_${edge}_$window
            lappend measures "meas tran $name when v($signal)=$half $edge=1 td=$td" "let $name = $name * 1e12"
            lappend names $name
        }
    }
    return [string map [list @REF $reference @FB $feedback @MEASURES [join $measures \n] @PFD [place xpfd pfd]] {
vdd vdd 0 {vdd}
vref ref 0 pwl(@REF)
vfb fb 0 pwl(@FB)
vrst rst 0 0
@PFD
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
.control
tran 2p 60n 0 2p
@MEASURES
}][figure_lines $names]\n[ended]
}

# pulses of 150 to 1000 ps when aligned, matched within 20 ps; skew of each complement within 30 ps; 200 ps leads seen within 40 ps
proc pfd_judge {found} {
    set names {}
    foreach window {1 2 3} {
        foreach name {up_rise up_fall dn_rise dn_fall upb_fall upb_rise dnb_fall dnb_rise} {
            lappend names ${name}_$window
        }
    }
    need $found {*}$names
    dict with found {}
    foreach window {1 2 3} start {5000 25000 45000} {
        if {[set up_rise_$window] > $start + 3000 || [set dn_rise_$window] > $start + 3000} {
            return [list miss "no pump pulse after the edges at [expr {$start / 1000}] ns"]
        }
        set up($window) [expr {[set up_fall_$window] - [set up_rise_$window]}]
        set dn($window) [expr {[set dn_fall_$window] - [set dn_rise_$window]}]
    }
    set skew 0.0
    foreach window {1 2 3} {
        foreach {a b} {upb_fall up_rise upb_rise up_fall dnb_fall dn_rise dnb_rise dn_fall} {
            set skew [expr {max($skew, abs([set ${a}_$window] - [set ${b}_$window]))}]
        }
    }
    set least [expr {min($up(1), $dn(1))}]
    set lead [expr {$up(2) - $dn(2)}]
    set lag [expr {$dn(3) - $up(3)}]
    set text [format "least pulse %.0f ps (up %.0f, dn %.0f), skew %.1f ps, 200 ps leads give %.0f and %.0f ps" \
        $least $up(1) $dn(1) $skew $lead $lag]
    set fine [expr {$least >= 150 && max($up(1), $dn(1)) <= 1000 && abs($up(1) - $dn(1)) <= 20 && $skew <= 30 \
        && abs($lead - 200) <= 40 && abs($lag - 200) <= 40}]
    return [list [expr {$fine ? "works" : "miss"}] $text]
}
