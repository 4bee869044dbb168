# code 16 into 0.9 V: up alone from 3 us, down alone from 3.6 us, both off before
proc cp_int_deck {vdd} {
    return [string map [list @VDD $vdd @BIAS [bias_block ibn1] @PUMP [place xpump cp_int ibias ibn1]] {
vdd vdd 0 {vdd}
ven en 0 {vdd}
@BIAS
vup up 0 pwl(0 0 3u 0 3.0001u {vdd} 3.4u {vdd} 3.4001u 0)
vupb upb 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0 3.4u 0 3.4001u {vdd})
vdn dn 0 pwl(0 0 3.6u 0 3.6001u {vdd} 4u {vdd} 4.0001u 0)
vdnb dnb 0 pwl(0 {vdd} 3.6u {vdd} 3.6001u 0 4u 0 4.0001u {vdd})
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}
@PUMP
vout out 0 0.9
.control
tran 2n 4.1u 0 2n
let pump = i(vout) * 1e6
meas tran up_ua avg pump from=3.25u to=3.4u
meas tran down_ua avg pump from=3.85u to=4u
meas tran off_ua avg pump from=2.7u to=2.9u
let down_ua = -down_ua
}][figure_lines {up_ua down_ua off_ua}]\n[ended]
}

# each within 30 % of 16 x 2.5 µA, matched within 5 %, off below 1 % of it
proc cp_int_judge {found} {
    need $found up_ua down_ua off_ua
    dict with found {}
    set nominal [expr {16 * 2.5}]
    set match [expr {200.0 * ($up_ua - $down_ua) / ($up_ua + $down_ua)}]
    set text [format "up %.2f µA, down %.2f µA, up - down %+.1f %% at 0.9 V, %.3f µA off" $up_ua $down_ua $match $off_ua]
    set fine [expr {abs($up_ua / $nominal - 1) <= 0.3 && abs($down_ua / $nominal - 1) <= 0.3 && abs($match) <= 5 \
        && abs($off_ua) <= 0.01 * $nominal}]
    return [list [expr {$fine ? "works" : "miss"}] $text]
}
