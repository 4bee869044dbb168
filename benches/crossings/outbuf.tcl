# 800 MHz at the ring's last-stage levels (0.29 V differential peak about vdd - 0.19 V), kit clock buffer as load
proc outbuf_deck {vdd} {
    set half [expr {$vdd / 2.0}]
    return [string map [list @HALF $half @VDD $vdd @BUFFER [place xbuf outbuf]] {
vdd vdd 0 {vdd}
vinp inp 0 sin({vdd-0.19} 0.145 800meg)
vinn inn 0 sin({vdd-0.19} -0.145 800meg)
@BUFFER
vload vdd_load 0 {vdd}
xload out 0 0 vdd_load vdd_load load_out sky130_fd_sc_hd__clkbuf_4
cload load_out 0 20f
.control
tran 2p 11.25n 0 2p
let high = v(out) gt @HALF
meas tran duty avg high from=6.25n to=11.25n
meas tran top max v(out) from=6.25n to=11.25n
meas tran bottom min v(out) from=6.25n to=11.25n
let duty_pct = duty * 100
let swing = top - bottom
let supply = @VDD
}][figure_lines {duty_pct swing supply}]\n[ended]
}

# duty cycle 45 to 55 %, swing at least 90 % of vdd
proc outbuf_judge {found} {
    need $found duty_pct swing supply
    set text [format "duty %.1f %%, swing %.2f V at 800 MHz" [dict get $found duty_pct] [dict get $found swing]]
    if {abs([dict get $found duty_pct] - 50) > 5 || [dict get $found swing] < 0.9 * [dict get $found supply]} {
        return [list miss $text]
    }
    return [list works $text]
}
