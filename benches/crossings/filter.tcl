# preset held from power-up: filters on stiff vmid and vcm from 0 V and from vdd, one on the bias's own from 0 V
proc filter_deck {vdd} {
    return [string cat {
vdd vdd 0 {vdd}
ven en 0 {vdd}
} [bias_block] {
vpreset preset 0 {vdd}
vstiff stiff 0 {vdd/2}
} [place xstiff filter vint vint_stiff vprop vprop_stiff vcm stiff vmid stiff] \n [place xhigh filter vint vint_high vprop vprop_high vcm stiff vmid stiff] {
.ic v(vint_high)={vdd} v(vprop_high)={vdd}
} [place xfilter filter] {
.control
tran 2n 20u 0 2n uic
let level = v(stiff)
meas tran mid_end find v(vmid) at=20u
meas tran cm_end find v(vcm) at=20u
let low_int_error = abs(v(vint_stiff) - level)
let high_int_error = abs(v(vint_high) - level)
let low_prop_error = abs(v(vprop_stiff) - level)
let high_prop_error = abs(v(vprop_high) - level)
let int_error = abs(v(vint) - mid_end)
meas tran low_int when low_int_error=5m cross=last
meas tran high_int when high_int_error=5m cross=last
meas tran low_prop when low_prop_error=5m cross=last
meas tran high_prop when high_prop_error=5m cross=last
meas tran bias_int when int_error=5m cross=last
let low_int_ns = low_int * 1e9
let high_int_ns = high_int * 1e9
let low_prop_ns = low_prop * 1e9
let high_prop_ns = high_prop * 1e9
let bias_int_us = bias_int * 1e6
} [figure_lines {low_int_ns high_int_ns low_prop_ns high_prop_ns bias_int_us}] \n [ended]]
}

# on stiff references vint and vprop within 5 mV in 200 ns; the bias's own vmid is reported, since its ladder sets that time
proc filter_judge {found} {
    need $found low_int_ns high_int_ns low_prop_ns high_prop_ns
    dict with found {}
    set stiff_int_ns [expr {max($low_int_ns, $high_int_ns)}]
    set stiff_prop_ns [expr {max($low_prop_ns, $high_prop_ns)}]
    set text [format "preset settles vint to 5 mV in %.0f ns, vprop in %.0f ns from 0 V or vdd (stiff vmid, vcm)" $stiff_int_ns $stiff_prop_ns]
    if {[info exists bias_int_us]} {
        append text [format ", vint on the bias's vmid %.1f µs after power-up" $bias_int_us]
    } else {
        append text ", vint on the bias's vmid not settled in 20 µs"
    }
    set fine [expr {$stiff_int_ns <= 200 && $stiff_prop_ns <= 200}]
    return [list [expr {$fine ? "works" : "miss"}] $text]
}
