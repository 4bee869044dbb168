# clk_out's gate behind outbuf's clk_out instance: 800 MHz at the ring's last-stage levels (0.29 V differential
# peak about vdd - 0.19 V). out's load is the loop bench's on clk_out: a kit sky130_fd_sc_hd__clkbuf_4 whose output
# carries 20 fF. gate starts low, rises, and then toggles so that its edges fall at eight phases of the clock in turn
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

# the long first high window, where duty, swing, supply, insertion delay and edges are read: gate open, five periods
# settled
proc clkgate_open_window {} {
    set first [lindex [clkgate_edges] 0]
    return [list [expr {$first + 5 * $::clkgate_period}] [expr {$first + 13 * $::clkgate_period}]]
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
    # out's edges at 10, 50 and 90 % of vdd, and ck's (clkgate's input) at 50 % for the insertion delay
    foreach {name node level edge} [list r10 out 0.1 rise r50 out 0.5 rise r90 out 0.9 rise f50 out 0.5 fall \
            f90 out 0.9 fall f10 out 0.1 fall ckr ck 0.5 rise ckf ck 0.5 fall] {
        for {set k 1} {$k <= $most} {incr k} {
            lappend lines "let ${name}_$k = -1" \
                [format "meas tran ${name}_$k when v($node)=%.4g $edge=$k from=%.6g" [expr {$level * $vdd}] $judged] \
                "echo \"figure ${name}_$k = \$&${name}_$k\""
        }
    }
    # recovery of the first flip-flop: gate's rise at vdd/2 releases its reset, and q1's rise after it, named by
    # the rise's index in the edge list
    set index 0
    foreach {rise fall} $edges {
        foreach {name node} {gr gate q1r xgate.q1} {
            lappend lines "let ${name}_$index = -1" \
                [format "meas tran ${name}_$index when v($node)=%.6g rise=1 from=%.6g" $half $rise] \
                "echo \"figure ${name}_$index = \$&${name}_$index\""
        }
        incr index 2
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
    set window [clkgate_open_window]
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
let ck_high = v(ck) gt @HALF
meas tran ck_duty avg ck_high from=@FROM to=@TO
meas tran top max v(out) from=@FROM to=@TO
meas tran bottom min v(out) from=@FROM to=@TO
meas tran supply_on avg i(vdd) from=@FROM to=@TO
meas tran supply_off avg i(vdd) from=@QFROM to=@QTO
let duty_pct = duty * 100
let ck_duty_pct = ck_duty * 100
let swing = top - bottom
let supply = @VDD
let current_on_ua = -supply_on * 1e6
let current_off_ua = -supply_off * 1e6
@EDGES
}][figure_lines {duty_pct ck_duty_pct swing supply current_on_ua current_off_ua}]\n[ended]
}

# a crossing's times from figures name_1, name_2, ..., in order; a failed measure (-1 or none) ends the list
proc clkgate_times {found name} {
    set times {}
    for {set k 1} {[dict exists $found ${name}_$k] && [dict get $found ${name}_$k] > 0} {incr k} {
        lappend times [dict get $found ${name}_$k]
    }
    return $times
}

# the latest of times before at, and the earliest after it; "" where there is none
proc clkgate_before {times at} {
    set found ""
    foreach time $times {
        if {$time < $at} {
            set found $time
        }
    }
    return $found
}
proc clkgate_after {times at} {
    foreach time $times {
        if {$time > $at} {
            return $time
        }
    }
    return ""
}

# the lowest, mean and highest of a list, in ps
proc clkgate_spread {values} {
    set sum 0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set sorted [lsort -real $values]
    return [list [expr {[lindex $sorted 0] * 1e12}] [expr {$sum / [llength $values] * 1e12}] \
        [expr {[lindex $sorted end] * 1e12}]]
}

# duty 45 to 55 % and swing at least 90 % of vdd while enabled; out low while gate is low after the allowed
# edges; every pulse full (it reaches 10, 50 and 90 % of vdd alike and is high at least 40 % of the period).
# Printed, not judged: ck's duty, the insertion delay and out's 10-90 % edges in the open window, and the first
# flip-flop's recovery at each of the eight phases of gate's rise (its reset)
proc clkgate_judge {found} {
    need $found duty_pct ck_duty_pct swing supply current_on_ua current_off_ua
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
    # insertion delay (ck's edge at clkgate's input to out's, at vdd/2) and out's 10-90 % edges, in the open window
    lassign [clkgate_open_window] from to
    set ck_rises [clkgate_times $found ckr]
    set ck_falls [clkgate_times $found ckf]
    set r10 [clkgate_times $found r10]
    set f90 [clkgate_times $found f90]
    foreach name {delay_rise delay_fall rise_time fall_time} {
        set $name {}
    }
    foreach ends [list $rises $falls [clkgate_times $found r90] [clkgate_times $found f10]] \
            starts [list $ck_rises $ck_falls $r10 $f90] name {delay_rise delay_fall rise_time fall_time} {
        foreach end $ends {
            set start [clkgate_before $starts $end]
            if {$end > $from && $end < $to && $start ne "" && $end - $start < $t} {
                lappend $name [expr {$end - $start}]
            }
        }
        if {![llength [set $name]]} {
            return [list miss "no $name in the open window (a measure failed)"]
        }
    }
    # the first flip-flop's recovery: at each phase, gate's rise after the ck rise before it, the ck rise that set
    # q1 (0 the next one, -1 the one before gate rose, 1 the one after the next), q1's delay from that rise and the
    # time q1 then leaves the second flip-flop before the ck rise that samples it
    set margins {}
    set phases {}
    set clock_q {}
    set left {}
    set sampled [dict create]
    for {set index 0} {$index < [llength $edges]} {incr index 2} {
        foreach name [list gr_$index q1r_$index] {
            if {![dict exists $found $name] || [dict get $found $name] < [lindex $edges $index]} {
                return [list miss "no $name (a measure failed)"]
            }
        }
        set release [dict get $found gr_$index]
        set q [dict get $found q1r_$index]
        set before [clkgate_before $ck_rises $release]
        set next [clkgate_after $ck_rises $release]
        set caught [clkgate_before $ck_rises $q]
        set following [clkgate_after $ck_rises $q]
        if {$before eq "" || $next eq "" || $caught eq "" || $following eq ""} {
            return [list miss "no ck rise about gate's rise $index (a measure failed)"]
        }
        set late [expr {round(($caught - $next) / $t)}]
        set after [expr {($release - $before) * 1e12}]
        dict lappend sampled $late $after
        lappend margins [expr {($next - $release) * 1e12}]
        lappend clock_q [expr {($q - $caught) * 1e12}]
        lappend left [expr {($following - $q) * 1e12}]
        lappend phases [format "%.0f/%+d/%.0f" $after $late [expr {($q - $caught) * 1e12}]]
    }
    # where the flip-flop's sampling boundary lies: between the latest release that one ck rise set and the
    # earliest that the rise after it set
    set bound ""
    set names {-1 "the rise before gate rose" 0 "the next rise" 1 "the rise after the next"}
    foreach late {-1 0} {
        if {[dict exists $sampled $late] && [dict exists $sampled [expr {$late + 1}]]} {
            append bound [format "; %s set q1 up to %.0f ps after a ck rise, %s from %.0f ps" \
                [dict get $names $late] [lindex [lsort -real [dict get $sampled $late]] end] \
                [dict get $names [expr {$late + 1}]] [lindex [lsort -real [dict get $sampled [expr {$late + 1}]]] 0]]
        }
    }
    set nearest [lsearch -exact -real $margins [lindex [lsort -real $margins] 0]]
    lassign [clkgate_spread $delay_rise] -> delay_rise_ps
    lassign [clkgate_spread $delay_fall] -> delay_fall_ps
    lassign [clkgate_spread $rise_time] -> rise_ps
    lassign [clkgate_spread $fall_time] -> fall_ps
    set text [format "duty %.1f %%, swing %.2f V at 800 MHz; gate on after %.2f, off after %.2f periods\
        (allowed %d and %d); ge at most %.2f periods after ck rises; narrowest pulse %.2f periods; out at most %.3f V while off; supply %.0f uA on,\
        %.0f uA off" [dict get $found duty_pct] [dict get $found swing] $on_most $off_most $::clkgate_on_edges \
        $::clkgate_off_edges $en_latest $narrowest $off_high [dict get $found current_on_ua] [dict get $found current_off_ua]]
    append text [format "; ck's duty %.1f %%; insertion delay %.1f ps rising, %.1f ps falling; out's 10-90 %% edges\
        %.1f ps rising, %.1f ps falling; recovery over %d phases: gate's rise at least %.0f ps before the next ck\
        rise%s; q1 %.0f to %.0f ps after the rise that set it, at least %.0f ps before the next (per phase: gate's\
        rise in ps after a ck rise/ck rise that set q1/q1's delay in ps, %s)" [dict get $found ck_duty_pct] \
        $delay_rise_ps $delay_fall_ps $rise_ps $fall_ps [llength $margins] [lindex $margins $nearest] $bound \
        [lindex [lsort -real $clock_q] 0] [lindex [lsort -real $clock_q] end] [lindex [lsort -real $left] 0] \
        [join $phases " "]]
    if {[llength $misses]} {
        return [list miss "[join $misses {, }]: $text"]
    }
    return [list works $text]
}
