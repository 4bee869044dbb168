# clk_out's gate behind outbuf's clk_out instance: 800 MHz at the ring's last-stage levels (0.29 V differential
# peak about vdd - 0.19 V), kit clock buffer as load. gate starts low, rises, and then toggles so that its edges
# fall at eight phases of the clock in turn
set clkgate_period 1.25e-9
set clkgate_phases 8
# last pulse at most this many rising edges after gate falls, first pulse at most this many after it rises
set clkgate_off_edges 2
set clkgate_on_edges 4
# ge, the synchronised gate, may move this late in ck's period, leaving the gating latch its setup before the next rise
set clkgate_en_latest 0.75

# gate's rising and falling edges: the first high window is long for duty, swing and supply current
proc clkgate_edges {} {
    set t $::clkgate_period
    set step [expr {$t / (2 * $::clkgate_phases)}]
    set rise [expr {8.1 * $t}]
    set fall [expr {$rise + 14 * $t + $step}]
    set edges [list $rise $fall]
    for {set i 1} {$i < $::clkgate_phases} {incr i} {
        set rise [expr {$fall + 6 * $t + $step}]
        set fall [expr {$rise + 6 * $t + $step}]
        lappend edges $rise $fall
    }
    return $edges
}

# each rise but the first
proc clkgate_later_rises {edges} {
    set rises {}
    foreach {rise fall} [lrange $edges 2 end] {
        lappend rises $rise
    }
    return $rises
}

proc clkgate_deck {vdd} {
    set t $::clkgate_period
    set edges [clkgate_edges]
    set stop [expr {[lindex $edges end] + 6 * $t}]
    set judged [expr {5 * $t}]
    set half [expr {$vdd / 2.0}]
    set points "0 0"
    foreach {rise fall} $edges {
        append points [format " %.6g 0 %.6g %.6g %.6g %.6g %.6g 0" $rise [expr {$rise + 50e-12}] $vdd \
            $fall $vdd [expr {$fall + 50e-12}]]
    }
    set lines {}
    # at most one pulse a period; a missing crossing prints no figure
    set most [expr {int(($stop - $judged) / $t) + 4}]
    foreach {name level edge} [list r10 0.1 rise r50 0.5 rise r90 0.9 rise f50 0.5 fall] {
        for {set k 1} {$k <= $most} {incr k} {
            lappend lines "let ${name}_$k = -1" \
                [format "meas tran ${name}_$k when v(out)=%.4g $edge=$k from=%.6g" [expr {$level * $vdd}] $judged] \
                "echo \"figure ${name}_$k = \$&${name}_$k\""
        }
    }
    # out's highest level in each low window after the allowed edges; the first window from 0.5 ns, since en, the
    # macro's enable, is low for the first 2 ns as at power-up
    set windows [list 0.5e-9 [lindex $edges 0]]
    foreach {rise fall} $edges next [concat [clkgate_later_rises $edges] $stop] {
        lappend windows [expr {$fall + ($::clkgate_off_edges + 1) * $t}] $next
    }
    # the synchronised gate's edges against ck's rise: the gating latch closes as ck rises, so ge must move
    # only in the settled part of the cycle after it
    lappend lines [format "meas tran ck_rise when v(ck)=%.6g rise=1 from=%.6g" $half $judged] \
        "echo \"figure ck_rise = \$&ck_rise\""
    set index 0
    foreach edge $edges {
        lappend lines "let en_$index = -1" \
            [format "meas tran en_$index when v(xgate.ge)=%.6g cross=1 from=%.6g" $half $edge] \
            "echo \"figure en_$index = \$&en_$index\""
        incr index
    }
    set index 0
    foreach {from until} $windows {
        lappend lines [format "meas tran off_max_$index max v(out) from=%.6g to=%.6g" $from $until] \
            "echo \"figure off_max_$index = \$&off_max_$index\""
        incr index
    }
    set window [list [expr {[lindex $edges 0] + 5 * $t}] [expr {[lindex $edges 0] + 13 * $t}]]
    set quiet [list [expr {[lindex $edges 1] + 3 * $t}] [expr {[lindex $edges 2] - 0.5 * $t}]]
    return [string map [list @HALF $half @VDD $vdd @BUFFER "[place xbuf outbuf out ck]\n[place xgate clkgate]" @POINTS $points @STOP $stop \
        @FROM [lindex $window 0] @TO [lindex $window 1] @QFROM [lindex $quiet 0] @QTO [lindex $quiet 1] \
        @EDGES [join $lines \n]] {
vdd vdd 0 {vdd}
vinp inp 0 sin({vdd-0.19} 0.145 800meg)
vinn inn 0 sin({vdd-0.19} -0.145 800meg)
vgate gate 0 pwl(@POINTS)
ven en 0 pwl(0 0 2n 0 2.05n {vdd})
@BUFFER
vload vdd_load 0 {vdd}
xload out 0 0 vdd_load vdd_load load_out sky130_fd_sc_hd__clkbuf_4
cload load_out 0 20f
.control
tran 2p @STOP 0 2p
let high = v(out) gt @HALF
meas tran duty avg high from=@FROM to=@TO
meas tran top max v(out) from=@FROM to=@TO
meas tran bottom min v(out) from=@FROM to=@TO
meas tran supply_on avg i(vdd) from=@FROM to=@TO
meas tran supply_off avg i(vdd) from=@QFROM to=@QTO
let duty_pct = duty * 100
let swing = top - bottom
let supply = @VDD
let current_on_ua = -supply_on * 1e6
let current_off_ua = -supply_off * 1e6
@EDGES
}][figure_lines {duty_pct swing supply current_on_ua current_off_ua}]\n[ended]
}

# a crossing's times from figures name_1, name_2, ..., in order; a failed measure (-1 or none) ends the list
proc clkgate_times {found name} {
    set times {}
    for {set k 1} {[dict exists $found ${name}_$k] && [dict get $found ${name}_$k] > 0} {incr k} {
        lappend times [dict get $found ${name}_$k]
    }
    return $times
}

# duty 45 to 55 % and swing at least 90 % of vdd while enabled; out low while gate is low after the allowed
# edges; every pulse full (it reaches 10, 50 and 90 % of vdd alike and is high at least 40 % of the period)
proc clkgate_judge {found} {
    need $found duty_pct swing supply current_on_ua current_off_ua
    set t $::clkgate_period
    set vdd [dict get $found supply]
    set edges [clkgate_edges]
    set misses {}
    if {abs([dict get $found duty_pct] - 50) > 5} {
        lappend misses "duty"
    }
    if {[dict get $found swing] < 0.9 * $vdd} {
        lappend misses "swing"
    }
    set rises [clkgate_times $found r50]
    set falls [clkgate_times $found f50]
    set low [llength [clkgate_times $found r10]]
    set tall [llength [clkgate_times $found r90]]
    if {$low != [llength $rises] || $tall != [llength $rises]} {
        lappend misses "partial pulses ($low, [llength $rises] and $tall rising at 10, 50 and 90 %)"
    }
    # each pulse's width to the next fall
    set narrowest 1
    foreach rise $rises {
        foreach fall $falls {
            if {$fall > $rise} {
                set narrowest [expr {min($narrowest, ($fall - $rise) / $t)}]
                break
            }
        }
    }
    if {$narrowest < 0.4} {
        lappend misses [format "runt pulse of %.2f periods" $narrowest]
    }
    # latency in periods: gate's rise to the first pulse, gate's fall to the last pulse's rise
    set on_most 0
    set off_most -1
    foreach {rise fall} $edges next [concat [clkgate_later_rises $edges] 1] {
        set first ""
        set last ""
        foreach edge $rises {
            if {$edge > $rise && $edge < $next} {
                if {$first eq ""} {
                    set first $edge
                }
                set last $edge
            }
        }
        if {$first eq ""} {
            lappend misses [format "no pulse after gate rose at %.3g ns" [expr {$rise * 1e9}]]
            continue
        }
        set on_most [expr {max($on_most, ($first - $rise) / $t)}]
        set off_most [expr {max($off_most, ($last - $fall) / $t)}]
    }
    need $found ck_rise
    set en_latest 0
    for {set index 0} {$index < [llength $edges]} {incr index} {
        if {![dict exists $found en_$index] || [dict get $found en_$index] < [lindex $edges $index]} {
            lappend misses "ge did not follow gate's edge $index"
            continue
        }
        set phase [expr {fmod([dict get $found en_$index] - [dict get $found ck_rise], $t) / $t}]
        set en_latest [expr {max($en_latest, $phase)}]
    }
    if {$en_latest > $::clkgate_en_latest} {
        lappend misses [format "ge moves %.2f periods after ck rises" $en_latest]
    }
    if {$on_most > $::clkgate_on_edges} {
        lappend misses "late enable"
    }
    if {$off_most > $::clkgate_off_edges} {
        lappend misses "late disable"
    }
    set off_high 0
    for {set index 0} {[dict exists $found off_max_$index]} {incr index} {
        set off_high [expr {max($off_high, [dict get $found off_max_$index])}]
    }
    if {$index != [llength $edges] / 2 + 1} {
        lappend misses "no off_max_$index (a measure failed)"
    }
    if {$off_high > 0.1 * $vdd} {
        lappend misses [format "out reaches %.2f V while gated off" $off_high]
    }
    set text [format "duty %.1f %%, swing %.2f V at 800 MHz; gate on after %.2f, off after %.2f periods\
        (allowed %d and %d); ge at most %.2f periods after ck rises; narrowest pulse %.2f periods; out at most %.3f V while off; supply %.0f uA on,\
        %.0f uA off" [dict get $found duty_pct] [dict get $found swing] $on_most $off_most $::clkgate_on_edges \
        $::clkgate_off_edges $en_latest $narrowest $off_high [dict get $found current_on_ua] [dict get $found current_off_ua]]
    if {[llength $misses]} {
        return [list miss "[join $misses {, }]: $text"]
    }
    return [list works $text]
}
