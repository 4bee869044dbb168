# vint swept 0.9 V about vmid at 11.25 mV/us and then at 45 mV/us; hysteresis taken to zero slope, so the comparators' delay drops out
proc window_deck {vdd} {
    set half [expr {$vdd / 2.0}]
    set measures {}
    foreach {signal edge} {hi rise hi fall lo fall lo rise} {
        foreach count {1 2} {
            lappend measures "meas tran ${signal}_${edge}_$count when v($signal)=$half $edge=$count" "let ${signal}_${edge}_$count = ${signal}_${edge}_$count * 1e6"
            lappend names ${signal}_${edge}_$count
        }
    }
    return [string map [list @MEASURES [join $measures \n] @BIAS [bias_block ibn3] @WINDOW [place xwindow window ibias ibn3]] {
vdd vdd 0 {vdd}
ven en 0 {vdd}
@BIAS
vint vint vmid pwl(0 -0.45 1u -0.45 81u 0.45 82u 0.45 162u -0.45 163u -0.45 183u 0.45 184u 0.45 204u -0.45)
@WINDOW
.control
tran 20n 205u 0 20n
@MEASURES
meas tran above find v(vth_hi) at=40u
meas tran below find v(vth_lo) at=40u
meas tran middle find v(vmid) at=40u
let above = (above - middle) * 1e3
let below = (below - middle) * 1e3
}][figure_lines [concat $names above below]]\n[ended]
}

# vint - vmid in mV at a time on the sweep
proc window_ramp {microseconds} {
    foreach {start stop from to} {1 81 -450 450 82 162 450 -450 163 183 -450 450 184 204 450 -450} {
        if {$microseconds >= $start && $microseconds <= $stop} {
            return [expr {$from + ($to - $from) * ($microseconds - $start) / double($stop - $start)}]
        }
    }
    return nan
}

# trip points within 30 mV of their thresholds, hysteresis 1 to 40 mV
proc window_judge {found} {
    set names {}
    foreach name {hi_rise hi_fall lo_fall lo_rise} {
        lappend names ${name}_1 ${name}_2
    }
    need $found {*}$names above below
    dict with found {}
    if {$hi_rise_1 > 81 || $hi_fall_1 < 82 || $hi_fall_1 > 162 || $hi_rise_2 < 163 || $hi_rise_2 > 183 || $hi_fall_2 < 184
        || $lo_fall_1 > 81 || $lo_rise_1 < 82 || $lo_rise_1 > 162 || $lo_fall_2 < 163 || $lo_fall_2 > 183 || $lo_rise_2 < 184} {
        return [list miss "hi or lo switched on the wrong sweep"]
    }
    foreach count {1 2} {
        set hi_up [expr {[window_ramp [set hi_rise_$count]] - $above}]
        set hi_down [expr {[window_ramp [set hi_fall_$count]] - $above}]
        set lo_up [expr {[window_ramp [set lo_fall_$count]] - $below}]
        set lo_down [expr {[window_ramp [set lo_rise_$count]] - $below}]
        set hi_width($count) [expr {$hi_up - $hi_down}]
        set lo_width($count) [expr {$lo_up - $lo_down}]
        set hi_trip($count) [expr {($hi_up + $hi_down) / 2}]
        set lo_trip($count) [expr {($lo_up + $lo_down) / 2}]
    }
    set hi_hysteresis [expr {(4 * $hi_width(1) - $hi_width(2)) / 3}]
    set lo_hysteresis [expr {(4 * $lo_width(1) - $lo_width(2)) / 3}]
    set delay [expr {1e3 * max($hi_width(2) - $hi_width(1), $lo_width(2) - $lo_width(1)) / (2 * 33.75)}]
    set text [format "hi trips %+.1f mV from vth_hi with %.1f mV hysteresis, lo %+.1f mV from vth_lo with %.1f mV, delay up to %.0f ns" \
        $hi_trip(1) $hi_hysteresis $lo_trip(1) $lo_hysteresis $delay]
    set fine [expr {abs($hi_trip(1)) <= 30 && abs($lo_trip(1)) <= 30 && $hi_hysteresis >= 1 && $hi_hysteresis <= 40 \
        && $lo_hysteresis >= 1 && $lo_hysteresis <= 40}]
    return [list [expr {$fine ? "works" : "miss"}] $text]
}
