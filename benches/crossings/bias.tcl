# start-up from en with the tail filter bypassed to 8 us, then the currents into diode-level loads and the references
proc bias_deck {vdd} {
    return [string map [list @VDD $vdd @BIAS [place xbias bias]] {
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 100n 0 110n {vdd})
vbypass bypass 0 pwl(0 0 100n 0 110n {vdd} 8u {vdd} 8.01u 0)
@BIAS
vload0 ibn0 0 0.6
vload1 ibn1 0 0.6
vload2 ibn2 0 0.6
vload3 ibn3 0 0.6
vloadt itail 0 0.7
.control
tran 10n 12u
let ibn0_ua = i(vload0) * 1e6
let ibn2_ua = i(vload2) * 1e6
let itail_ua = i(vloadt) * 1e6
meas tran ibn0 find ibn0_ua at=11.5u
meas tran ibn1 find i(vload1) at=11.5u
meas tran ibn2 find ibn2_ua at=11.5u
meas tran ibn3 find i(vload3) at=11.5u
meas tran itail find itail_ua at=11.5u
meas tran vsw find v(vsw) at=11.5u
meas tran vcm find v(vcm) at=11.5u
meas tran vmid find v(vmid) at=11.5u
meas tran vth_lo find v(vth_lo) at=11.5u
meas tran vth_hi find v(vth_hi) at=11.5u
let ibn1 = ibn1 * 1e6
let ibn3 = ibn3 * 1e6
let settle_level = 0.9 * ibn0
meas tran ibn0_rise when ibn0_ua=$&settle_level rise=1
let start_us = (ibn0_rise - 110n) * 1e6
let supply = @VDD
}][figure_lines {ibn0 ibn1 ibn2 ibn3 itail vsw vcm vmid vth_lo vth_hi start_us supply}]\n[ended]
}

# currents within 35 % of tt, vcm and vmid within 3 % of vdd/2, thresholds 0.25 to 0.36 V from vmid, started within 5 µs
set bias_typical {ibn0 10 ibn1 10 ibn2 10 ibn3 10 itail 60}
proc bias_judge {found} {
    need $found ibn0 ibn1 ibn2 ibn3 itail vcm vmid vth_lo vth_hi start_us supply
    dict with found {}
    set below [expr {1e3 * ($vmid - $vth_lo)}]
    set above [expr {1e3 * ($vth_hi - $vmid)}]
    set text [format "ibn0 to 3 %.2f, %.2f, %.2f, %.2f µA, itail %.1f µA, vcm %.3f V, vmid %.3f V, window -%.0f/+%.0f mV, ibn0 at 90 %% %.2f µs after en" \
        $ibn0 $ibn1 $ibn2 $ibn3 $itail $vcm $vmid $below $above $start_us]
    set fine 1
    dict for {name typical} $::bias_typical {
        if {abs([set $name] / $typical - 1) > 0.35} {
            set fine 0
        }
    }
    foreach level [list $vcm $vmid] {
        if {abs($level / ($supply / 2) - 1) > 0.03} {
            set fine 0
        }
    }
    foreach offset [list $below $above] {
        if {$offset < 250 || $offset > 360} {
            set fine 0
        }
    }
    if {$start_us > 5} {
        set fine 0
    }
    return [list [expr {$fine ? "works" : "miss"}] $text]
}
