# band 0 then band 63 at vint = vmid, with bias, gm, both outbufs and the divider as loads
proc ring_deck {vdd} {
    set bands {}
    for {set bit 0} {$bit < 6} {incr bit} {
        append bands "vband$bit band$bit 0 pwl(0 0 20n 0 21n {vdd})\n"
    }
    set half [expr {$vdd / 2.0}]
    set ring [place xring ring vprop vcm n0 q0 n1 q1 n2 q2 n3 q3]
    set buffers [place xbuf_div outbuf inp p3 inn q3 out fclk]\n[place xbuf_out outbuf inp p3 inn q3 out clk_out]
    return [string map [list @BANDS $bands @HALF $half @BIAS [bias_block ibn2 itail] @GM [place xgm gm vint vmid ibias ibn2] \
        @RING $ring @BUFFERS $buffers @DIV [place xdiv div clk fclk out div_out]] {
vdd vdd 0 {vdd}
ven en 0 {vdd}
@BIAS
@GM
@RING
@BUFFERS
vn3 n3 0 0
vn4 n4 0 {vdd}
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 0
@DIV
vload vdd_load 0 {vdd}
xload clk_out 0 0 vdd_load vdd_load clk_load sky130_fd_sc_hd__clkbuf_4
cload clk_load 0 20f
.ic v(p0)={vdd-0.05} v(q0)={vdd-0.25}
@BANDS
.control
tran 20p 72n 0 20p
meas tran fast_period trig v(clk_out) val=@HALF rise=1 td=10n targ v(clk_out) val=@HALF rise=6 td=10n
meas tran slow_period trig v(clk_out) val=@HALF rise=1 td=30n targ v(clk_out) val=@HALF rise=6 td=30n
meas tran p3_high max v(p3) from=30n to=72n
meas tran p3_low min v(p3) from=30n to=72n
let fast_mhz = 5e-6 / fast_period
let slow_mhz = 5e-6 / slow_period
let swing_mv = (p3_high - p3_low) * 1e3
}][figure_lines {fast_mhz slow_mhz p3_high swing_mv}]\n[ended]
}

# the residual that the band search accepts about a band's frequency at vmid, from the logic's source
proc ring_residual {} {
    set text [slurp [file join $::root rtl clockgen_ctrl.sv]]
    foreach name {ACCEPT_COUNTS NEIGHBOUR_CYCLES} {
        if {![regexp "localparam\\s+int\\s+$name\\s*=\\s*(\\d+)" $text -> value($name)]} {
            error "no localparam $name in rtl/clockgen_ctrl.sv"
        }
    }
    return [expr {double($value(ACCEPT_COUNTS)) / $value(NEIGHBOUR_CYCLES)}]
}

# with that residual the bands must reach 400 MHz and 800 MHz
proc ring_judge {found} {
    need $found fast_mhz slow_mhz
    set residual [ring_residual]
    set text [format "band 63 %.0f MHz, band 0 %.0f MHz at vmid (accepted to %.0f and %.0f MHz)" [dict get $found slow_mhz] \
        [dict get $found fast_mhz] [expr {[dict get $found slow_mhz] * (1 - $residual)}] [expr {[dict get $found fast_mhz] * (1 + $residual)}]]
    if {[dict exists $found swing_mv]} {
        append text [format ", p3 swing %.0f mV below %.2f V" [dict get $found swing_mv] [dict get $found p3_high]]
    }
    if {[dict get $found slow_mhz] * (1 - $residual) > 400 || [dict get $found fast_mhz] * (1 + $residual) < 800} {
        return [list miss $text]
    }
    return [list works $text]
}
