# behavioural ring and divider fitted at the corner, and checked against the same benches
source [file join $::root benches characterise.tcl]

# Steps of the gain run: vint -25 mV, +25 mV, then back to vmid with vprop -50 mV, then vprop +50 mV. Each window
# is the last 50 ns before the next step, 100 ns after its own: gm's current creeps for about that long after
# its overshoot, and the drawn ring's frequency droops over 50 ns after a step of ictl (ss).
set gain_steps {step_hi 150e-9 middle 300e-9 step_lo 450e-9 stop 600e-9}
set gain_windows {low_hi {100e-9 150e-9} high_hi {250e-9 300e-9} low_lo {400e-9 450e-9} high_lo {550e-9 600e-9}}
# the lags are fitted to the first 50 ns after a step
set lag_span 50e-9
# divider run: clock, length, and the output edges read from 30 ns
set div_clock_hz 800e6
set div_stop 130e-9
set div_from 30e-9

# the corner's fit: this run's own in the fit bench, the committed one in the loop
proc fit_file {} {
    if {[info exists ::behav_fit]} {
        return $::behav_fit
    }
    return [file join $::root behav fit_$::corner.spice]
}

proc fit_head {title view} {
    set deck [deck_head $title]
    if {$view eq "behavioural"} {
        append deck ".include [fit_file]\n.include [file join $::root behav div_behav.spice]\n"
    }
    return $deck
}

proc fit_control {view} {
    if {$view eq "behavioural"} {
        return ".control\npre_osdi [need CLOCKGEN_OSDI]\n"
    }
    return ".control\n"
}

# The driver's oscillator without the divider, with the ring's supply, ictl and itail each through a 0 V source.
# The behavioural view puts the Verilog-A ring on the same nodes.
proc probed_oscillator {vint_node vprop_node view} {
    set lines {}
    foreach line [split [oscillator $vint_node $vprop_node] \n] {
        set words [split [string trim $line]]
        switch -- [string tolower [lindex $words 0]] {
            xdiv {
                continue
            }
            xbias {
                set at [lsearch -exact $words itail]
                set line "[join [lreplace $words $at $at itail_bias]]\nvitail itail_bias itail 0"
            }
            xgm {
                set at [lsearch -exact $words ictl]
                set line "[join [lreplace $words $at $at ictl_gm]]\nvictl ictl_gm ictl 0"
            }
            xring {
                set words [lreplace $words 1 1 vdd_ring]
                if {$view eq "behavioural"} {
                    set words [lreplace $words 0 0 nring]
                    set words [lreplace $words end end ring_va]
                }
                set line "[join $words]\nvring vdd vdd_ring 0"
            }
        }
        lappend lines $line
    }
    foreach source {vitail victl vring} {
        if {![regexp "\n$source " \n[join $lines \n]]} {
            puts stderr "bench: the driver's oscillator has no line for $source"
            exit 2
        }
    }
    return [join $lines \n]\n
}

# columns of a wrdata file by vector name
proc read_columns {path names} {
    set handle [open $path]
    gets $handle header
    set header [regexp -all -inline {\S+} $header]
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            puts stderr "bench: $path has no column $name"
            exit 1
        }
        lappend indices $index
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    while {[gets $handle line] >= 0} {
        set row [regexp -all -inline {\S+} $line]
        if {![llength $row]} {
            continue
        }
        foreach name $names index $indices {
            dict lappend columns $name [lindex $row $index]
        }
    }
    close $handle
    return $columns
}

# frequency of each band code at vmid in one transient, 14 ns a code as in characterise.tcl's band_curve
proc fit_bands {view} {
    set codes {}
    for {set code 0} {$code < $::bands} {incr code} {
        lappend codes $code
    }
    set name bands_$view
    set deck [fit_head "every band at vmid ($view ring)" $view]
    append deck [probed_oscillator vmid vcm $view]
    # code 0 twice: the ring starts from its kick in the first window
    append deck [band_code_sources [concat 0 $codes] $::band_dwell]
    set stop [expr {([llength $codes] + 1) * $::band_dwell + 0.5e-9}]
    append deck ".tran 20p $stop 0 20p\n"
    append deck "[fit_control $view]save v(clk_out)\nset wr_singlescale\nset wr_vecnames\nrun\n"
    append deck "wrdata $name.dat v(clk_out)\nrusage\n.endc\n.end\n"
    set found [characterise_run $name $deck {}]
    set measured [measure bands [file join $::dir $name.dat] --node v(clk_out) --band-start $::band_dwell \
        --band-step $::band_dwell --count [llength $codes] --skip $::band_settle]
    set curve {}
    foreach code $codes {
        if {![dict exists $measured band${code}_mhz]} {
            puts stderr "bench: band $code has no frequency in $name"
            exit 1
        }
        lappend curve [expr {[dict get $measured band${code}_mhz] * 1e6}]
    }
    return [dict create f_hz $curve cpu_s [dict get $found cpu_s]]
}

# Gains, pin currents, supply current and output levels at one band, from the settled windows. The frequency's
# time constants are read as band_gains reads them, over 30 ns from each step; the ring's own lags are fitted.
proc fit_gains {band view f_expected} {
    dict with ::gain_steps {}
    set name gains_${view}_$band
    set deck [fit_head "tuning gains and currents at band $band ($view ring)" $view]
    append deck [probed_oscillator vint vprop $view]
    append deck [bus_sources band $band 6]\n
    append deck "vint vint vmid pwl(0 -25m $step_hi -25m [expr {$step_hi + 1e-9}] 25m $middle 25m [expr {$middle + 1e-9}] 0)\n"
    append deck "vprop vprop vcm pwl(0 0 $middle 0 [expr {$middle + 1e-9}] -50m $step_lo -50m [expr {$step_lo + 1e-9}] 50m)\n"
    set step [format %.3g [expr {1.0 / (50 * $f_expected)}]]
    append deck ".tran $step $stop 0 $step\n"
    append deck [fit_control $view]
    append deck "save v(clk_out) i(victl) i(vitail) i(vring) v(ictl) v(itail) v(p3) v(q3)\n"
    append deck "set wr_singlescale\nset wr_vecnames\nrun\nwrdata $name.dat v(clk_out) i(victl)\n"
    set names {}
    dict for {window span} $::gain_windows {
        lassign $span from to
        foreach {label vector} {ictl i(victl) vctl v(ictl) itail i(vitail) vtail v(itail) idd i(vring)} {
            append deck "meas tran ${label}_$window avg $vector from=$from to=$to\n"
            append deck "echo value ${label}_$window = \$&${label}_$window\n"
            lappend names ${label}_$window
        }
    }
    lassign [dict get $::gain_windows high_hi] from to
    foreach {label kind vector} {p_max max v(p3) q_max max v(q3) p_min min v(p3) q_min min v(q3)} {
        append deck "meas tran $label $kind $vector from=$from to=$to\necho value $label = \$&$label\n"
        lappend names $label
    }
    append deck "rusage\n.endc\n.end\n"
    set found [characterise_run $name $deck $names]
    dict with found {}

    set edges [edge_times [file join $::dir $name.dat] v(clk_out) 0 $stop]
    dict for {window span} $::gain_windows {
        set f_$window [mean_frequency $edges {*}$span]
    }
    set settle_hi [step_time_constant $edges [expr {$step_hi + 0.5e-9}] $f_low_hi $f_high_hi 30e-9]
    set settle_lo [step_time_constant $edges [expr {$step_lo + 0.5e-9}] $f_low_lo $f_high_lo 30e-9]
    # the ring's own gains: per A of ictl, and per V of vprop less what the ictl current's move gave
    set kv_hi_per_a [expr {($f_high_hi - $f_low_hi) / ($ictl_high_hi - $ictl_low_hi)}]
    set moved [expr {$ictl_high_lo - $ictl_low_lo}]
    set kv_lo_own [expr {($f_high_lo - $f_low_lo - $kv_hi_per_a * $moved) / 0.1}]
    # the ring's own lags: from ictl's measured current after the vint step, and from vprop after its +50 mV step
    set columns [read_columns [file join $::dir $name.dat] {time i(victl)}]
    lassign [lag_samples [dict get $columns time] [dict get $columns i(victl)] \
        [lindex [dict get $::gain_windows low_hi] 0] [expr {$step_hi + $::lag_span}]] times current
    set lag_hi [lag_fit $times $current [lag_cycles $edges $step_hi [expr {$step_hi + $::lag_span}]]]
    lassign [lag_samples [dict get $columns time] [dict get $columns i(victl)] \
        [lindex [dict get $::gain_windows low_lo] 0] [expr {$step_lo + $::lag_span}]] times
    set vprop [lmap time $times {expr {$time < $step_lo ? -0.05 : min(0.05, -0.05 + 0.1 * ($time - $step_lo) / 1e-9)}}]
    set lag_lo [lag_fit $times $vprop [lag_cycles $edges $step_lo [expr {$step_lo + $::lag_span}]]]
    set gdd [expr {($idd_high_hi - $idd_low_hi) / ($ictl_high_hi - $ictl_low_hi)}]
    set result [dict create band $band f_hz [expr {($f_low_lo + $f_high_lo) / 2}] \
        kv_hi_hz_per_v [expr {($f_high_hi - $f_low_hi) / 0.05}] \
        kv_lo_hz_per_v [expr {($f_high_lo - $f_low_lo) / 0.1}] \
        kv_hi_hz_per_a $kv_hi_per_a kv_lo_own_hz_per_v $kv_lo_own \
        gm_a_per_v [expr {($ictl_high_hi - $ictl_low_hi) / 0.05}] \
        settle_hi_s $settle_hi settle_lo_s $settle_lo settle_s [expr {max($settle_hi, $settle_lo)}] \
        lag_hi_s $lag_hi lag_lo_s $lag_lo \
        ictl_a [expr {($ictl_low_lo + $ictl_high_lo) / 2}] \
        ictl_low_a $ictl_low_hi ictl_high_a $ictl_high_hi vctl_low_v $vctl_low_hi vctl_high_v $vctl_high_hi \
        itail_a [expr {($itail_low_lo + $itail_high_lo) / 2}] vtail_v [expr {($vtail_low_lo + $vtail_high_lo) / 2}] \
        idd_a [expr {($idd_low_lo + $idd_high_lo) / 2}] idd_per_a $gdd \
        idd_lo_per_v [expr {($idd_high_lo - $idd_low_lo - $gdd * $moved) / 0.1}] \
        high_v [expr {($p_max + $q_max) / 2}] low_v [expr {($p_min + $q_min) / 2}] \
        cpu_s $cpu_s]
    return $result
}

# The low-gain input's limit: vprop - vcm stepped in lo_sweep_levels even steps from vprop at lo_sweep_margin
# above vss to that below vdd (vcm at mid-supply), at the fit band with vint at vmid; the first level held
# lo_first and each later one lo_dwell, read over the last lo_read of each
set lo_sweep_levels 17
set lo_sweep_margin 0.1
set lo_first 100e-9
set lo_dwell 70e-9
set lo_read 30e-9

proc lo_levels {} {
    set reach [expr {$::vdd / 2.0 - $::lo_sweep_margin}]
    set last [expr {$::lo_sweep_levels - 1}]
    set levels {}
    for {set k 0} {$k <= $last} {incr k} {
        lappend levels [expr {round(1e4 * $reach * (2.0 * $k / $last - 1)) / 1e4}]
    }
    return $levels
}

# each level's window: end of its dwell, and where the read starts
proc lo_windows {} {
    set windows {}
    set end $::lo_first
    foreach level [lo_levels] {
        lappend windows [list $level [expr {$end - $::lo_read}] $end]
        set end [expr {$end + $::lo_dwell}]
    }
    return $windows
}

# The ring's own frequency move at each level of vprop - vcm, against the level 0: the frequency less what gm's
# current move gave through kv_hi (per A)
proc fit_lo_sweep {band view f_expected kv_hi_per_a} {
    set name lo_sweep_${view}_$band
    set deck [fit_head "low-gain input swept at band $band ($view ring)" $view]
    append deck [probed_oscillator vmid vprop $view]
    append deck [bus_sources band $band 6]\n
    set points ""
    set last ""
    foreach window [lo_windows] {
        lassign $window level from to
        if {$last eq ""} {
            append points "0 $level"
        } else {
            append points [format " %.7g %s %.7g %s" [expr {$to - $::lo_dwell}] $last [expr {$to - $::lo_dwell + 1e-9}] $level]
        }
        set last $level
        set stop $to
    }
    append deck "vprop vprop vcm pwl($points)\n"
    set step [format %.3g [expr {1.0 / (50 * $f_expected)}]]
    append deck ".tran $step $stop 0 $step\n"
    append deck [fit_control $view]
    append deck "save v(clk_out) i(victl)\nset wr_singlescale\nset wr_vecnames\nrun\n"
    append deck "wrdata $name.dat v(clk_out)\n"
    set names {}
    set index 0
    foreach window [lo_windows] {
        lassign $window level from to
        append deck "meas tran ictl_$index avg i(victl) from=$from to=$to\necho value ictl_$index = \$&ictl_$index\n"
        lappend names ictl_$index
        incr index
    }
    append deck "rusage\n.endc\n.end\n"
    set found [characterise_run $name $deck $names]
    set edges [edge_times [file join $::dir $name.dat] v(clk_out) 0 $stop]
    set levels {}
    set f {}
    set ictl {}
    set index 0
    foreach window [lo_windows] {
        lassign $window level from to
        lappend levels $level
        lappend f [mean_frequency $edges $from $to]
        lappend ictl [dict get $found ictl_$index]
        incr index
    }
    set zero [lsearch -exact -real $levels 0.0]
    if {$zero < 0} {
        puts stderr "bench: the low-gain sweep has no level at 0 V"
        exit 2
    }
    set own [lmap level $levels value $f current $ictl {
        expr {$value - [lindex $f $zero] - $kv_hi_per_a * ($current - [lindex $ictl $zero])}
    }]
    return [dict create levels $levels f_hz $f ictl_a $ictl own_hz $own cpu_s [dict get $found cpu_s]]
}

# the limit of behav/ring_osc.va on one side (the blend across zero left out), and its flat value
proc lo_limit {x vlo bend sharp} {
    set c [expr {$x / (1 + (sqrt($x * $x + 1e-6) / $vlo) ** $sharp) ** (1.0 / $sharp)}]
    return [expr {$c + $bend * $c * sqrt($c * $c + 1e-6)}]
}

# One side's clamp, bend and sharpness through its levels (own moves over the gain, in V): on a grid of clamp
# (10 mV steps to 1.5 V) and sharpness (1 to 16 by 0.5), the bend by least squares in closed form, kept above
# -1 / (2 vlo) so that the limit stays monotonic; the least sum of squares wins.
proc lo_side {levels moves} {
    set best {}
    for {set i 1} {$i <= 150} {incr i} {
        set vlo [expr {0.01 * $i}]
        for {set j 0} {$j <= 30} {incr j} {
            set sharp [expr {1.0 + 0.5 * $j}]
            set cs [lmap x $levels {lo_limit $x $vlo 0.0 $sharp}]
            set num 0.0
            set den 0.0
            foreach c $cs y $moves {
                set g [expr {$c * sqrt($c * $c + 1e-6)}]
                set num [expr {$num + ($y - $c) * $g}]
                set den [expr {$den + $g * $g}]
            }
            set bend [expr {max(-0.45 / $vlo, $num / $den)}]
            set cost 0.0
            foreach c $cs y $moves {
                set cost [expr {$cost + ($y - $c - $bend * $c * sqrt($c * $c + 1e-6)) ** 2}]
            }
            if {$best eq "" || $cost < [lindex $best 3]} {
                set best [list $vlo $bend $sharp $cost]
            }
        }
    }
    return $best
}

# The limit through the sweep, with the card's small-signal gain, each side on its own. Fails where the drawn ring
# still follows at either end of the sweep (the slope over its last step above half the gain), where a clamp lands
# on its grid's end, or where the fit misses a level by more than a tenth of the largest move.
proc fit_lo_limit {sweep gain} {
    set levels [dict get $sweep levels]
    set own [dict get $sweep own_hz]
    set misses {}
    set card [dict create]
    set largest [tcl::mathfunc::max {*}[lmap value $own {expr {abs($value)}}]]
    set worst 0.0
    foreach side {pos neg} {
        set points {}
        foreach level $levels value $own {
            if {($side eq "pos" && $level > 0) || ($side eq "neg" && $level < 0)} {
                lappend points [list [expr {abs($level)}] $level $value]
            }
        }
        set points [lsort -real -index 0 $points]
        if {[llength $points] < 4} {
            puts stderr "bench: the low-gain sweep has fewer than four levels on its $side side"
            exit 2
        }
        lassign [lindex $points end-1] -> v1 f1
        lassign [lindex $points end] -> v2 f2
        set slope [expr {($f2 - $f1) / ($v2 - $v1)}]
        dict set card ${side}_end_slope $slope
        if {abs($slope) > 0.5 * abs($gain)} {
            lappend misses [format "the drawn ring still follows vprop - vcm at %+.3f V (%.3g of the gain): no limit there" \
                $v2 [expr {$slope / $gain}]]
            continue
        }
        set xs [lmap p $points {lindex $p 1}]
        lassign [lo_side $xs [lmap p $points {expr {[lindex $p 2] / $gain}}]] vlo bend sharp
        if {$vlo >= 1.5 || $vlo <= 0.01} {
            lappend misses [format "the %s clamp lands at its grid's end, %.3g V" $side $vlo]
        }
        dict set card vlo_$side $vlo
        dict set card lo_bend_$side $bend
        dict set card lo_sharp_$side $sharp
        dict set card ${side}_flat_hz [expr {$gain * ($vlo + $bend * $vlo * $vlo) * ($side eq "pos" ? 1 : -1)}]
        foreach p $points {
            lassign $p -> x value
            set worst [expr {max($worst, abs($value - $gain * [lo_limit $x $vlo $bend $sharp]))}]
        }
    }
    if {$worst > 0.1 * $largest} {
        lappend misses [format "the fit misses a level by %.3g MHz of %.3g MHz" [expr {$worst * 1e-6}] [expr {$largest * 1e-6}]]
    }
    if {[llength $misses]} {
        puts stderr "bench: the low-gain limit cannot be fitted: [join $misses {; }]"
        exit 1
    }
    dict set card worst_hz $worst
    dict set card largest_hz $largest
    return $card
}

# The first-order lag tau from an input x to the frequency: the lag whose output, through the line that best fits
# it (least squares, in closed form), gives each cycle's frequency best; golden-section search on tau. x is sampled
# at times, from before the step; cycles are {middle f ...}. gm's answer overshoots, so its current is used as it is.
proc lag_fit {times inputs cycles} {
    if {[llength $times] < 20 || [llength $cycles] / 2 < 8} {
        puts stderr "bench: too few samples or cycles for a lag fit"
        exit 1
    }
    set low 0.05e-9
    set high 30e-9
    set ratio [expr {(sqrt(5) - 1) / 2}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set fa [lag_error $times $inputs $cycles $a]
    set fb [lag_error $times $inputs $cycles $b]
    for {set round 0} {$round < 50} {incr round} {
        if {$fa < $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $ratio * ($high - $low)}]
            set fa [lag_error $times $inputs $cycles $a]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $ratio * ($high - $low)}]
            set fb [lag_error $times $inputs $cycles $b]
        }
    }
    set tau [expr {($low + $high) / 2}]
    if {$tau > 29e-9} {
        puts stderr "bench: a lag fits at the search's end, $tau s"
        exit 1
    }
    return $tau
}

# residual of the line through the cycles' frequencies against the lagged input at each cycle's middle
proc lag_error {times inputs cycles tau} {
    set ys [lagged_at $times $inputs $cycles $tau]
    set fs [lmap {middle f} $cycles {set f}]
    set n [llength $ys]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / $n}]
    set f_mean [expr {[tcl::mathop::+ {*}$fs] / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach y $ys f $fs {
        set sxy [expr {$sxy + ($y - $y_mean) * ($f - $f_mean)}]
        set sxx [expr {$sxx + ($y - $y_mean) ** 2}]
    }
    set gain [expr {$sxy / $sxx}]
    set cost 0.0
    foreach y $ys f $fs {
        set cost [expr {$cost + ($f - $f_mean - $gain * ($y - $y_mean)) ** 2}]
    }
    return $cost
}

# samples of one input within from..to, and the cycles whose middles lie there
proc lag_samples {times values from to} {
    set kept_t {}
    set kept_v {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend kept_t $time
            lappend kept_v $value
        }
    }
    return [list $kept_t $kept_v]
}

proc lag_cycles {edges from to} {
    set cycles {}
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        set middle [expr {($first + $second) / 2}]
        if {$middle >= $from && $middle <= $to} {
            lappend cycles $middle [expr {1.0 / ($second - $first)}]
        }
    }
    return $cycles
}

# the input through the lag tau, at each cycle's middle
proc lagged_at {times inputs cycles tau} {
    set lagged [lindex $inputs 0]
    set last_t ""
    set values {}
    foreach time $times input $inputs {
        if {$last_t ne ""} {
            set keep [expr {exp(-($time - $last_t) / $tau)}]
            set lagged [expr {$keep * $lagged + (1 - $keep) * ($input + $last_x) / 2}]
        }
        lappend values $lagged
        set last_t $time
        set last_x $input
    }
    set result {}
    set index 0
    foreach {middle f} $cycles {
        while {$index < [llength $times] - 2 && [lindex $times $index+1] < $middle} {
            incr index
        }
        set t1 [lindex $times $index]
        set t2 [lindex $times $index+1]
        lappend result [expr {[lindex $values $index] + ([lindex $values $index+1] - [lindex $values $index]) * ($middle - $t1) / ($t2 - $t1)}]
    }
    return $result
}

# The divider at N = 16 clocked at 800 MHz through the outbuf that feeds it in the loop, from a sine pair at the
# ring's levels, with the detector's feedback input as its load. Delay from the clock pin's rise at vdd/2 to the
# output's rise at vdd/2; the output's rise time from 10 to 90 %; the clock pin's charge on each rising edge.
proc fit_divider {view high low} {
    set name divider_$view
    set mid [expr {($high + $low) / 2}]
    set amplitude [expr {($high - $low) / 2}]
    set deck [fit_head "divider at N = $::divide, $view, clocked at [expr {$::div_clock_hz / 1e6}] MHz" $view]
    append deck "vdd vdd 0 {vdd}\n"
    append deck [format "vp p3 0 sin(%.6g %.6g %.6g 0 0 0)\nvq q3 0 sin(%.6g %.6g %.6g 0 0 180)\n" \
        $mid $amplitude $::div_clock_hz $mid $amplitude $::div_clock_hz]
    append deck "xbuf_div vdd 0 p3 q3 fclk outbuf\nvclk fclk clk 0\n"
    if {$view eq "behavioural"} {
        append deck "xdiv vdd 0 clk n0 n1 n2 n3 n4 div_out div_behav tdel={div_tdel} trise={div_trise} cin={div_cin} vth={vdd/2}\n"
    } else {
        append deck "xdiv vdd 0 clk n0 n1 n2 n3 n4 div_out div\n"
    }
    append deck [bus_sources n $::divide 5]\n
    append deck "vref ref 0 0\nvrst rst 0 {vdd}\nxpfd vdd 0 ref div_out rst up upb dn dnb pfd\n"
    append deck ".tran 5p $::div_stop 0 5p\n"
    append deck [fit_control $view]
    append deck "save v(clk) v(div_out) i(vclk)\nset wr_singlescale\nset wr_vecnames\nrun\n"
    append deck "wrdata $name.dat v(clk) v(div_out) i(vclk)\nrusage\n.endc\n.end\n"
    set found [characterise_run $name $deck {}]
    set path [file join $::dir $name.dat]
    set clock [edge_times $path v(clk) 0 $::div_stop]
    set out [edge_times $path v(div_out) $::div_from $::div_stop]
    if {[llength $out] < 4} {
        puts stderr "bench: the divider gave [llength $out] edges after [expr {$::div_from * 1e9}] ns"
        exit 1
    }
    set t_clock [expr {1.0 / $::div_clock_hz}]
    set delays {}
    foreach time $out {
        set before {}
        foreach edge $clock {
            if {$edge < $time} {
                set before $edge
            }
        }
        # a delay near a clock period could belong to the edge before
        if {$before eq "" || $time - $before > 0.5 * $t_clock} {
            puts stderr "bench: the divider's output edge at $time s has no clock edge within half a period before it"
            exit 1
        }
        lappend delays [expr {$time - $before}]
    }
    foreach first [lrange $out 0 end-1] second [lrange $out 1 end] {
        if {abs(($second - $first) / $t_clock - $::divide) > 0.25} {
            puts stderr "bench: the divider's output edges are [expr {($second - $first) * 1e9}] ns apart, not $::divide clock cycles"
            exit 1
        }
    }
    set columns [read_columns $path {time v(clk) v(div_out) i(vclk)}]
    set times [dict get $columns time]
    set rises {}
    foreach edge $out {
        set t10 [crossing $times [dict get $columns v(div_out)] [expr {0.1 * $::vdd}] [expr {$edge - 0.5 * $t_clock}] $edge]
        set t90 [crossing $times [dict get $columns v(div_out)] [expr {0.9 * $::vdd}] $edge [expr {$edge + 0.5 * $t_clock}]]
        lappend rises [expr {$t90 - $t10}]
    }
    set charges {}
    foreach edge $clock {
        if {$edge > $::div_from && $edge < $::div_stop - $t_clock} {
            lappend charges [integral $times [dict get $columns i(vclk)] [expr {$edge - $t_clock / 4}] [expr {$edge + $t_clock / 4}]]
        }
    }
    return [dict create delay_s [list_mean $delays] delay_spread_s [expr {[list_max $delays] - [list_min $delays]}] \
        rise_s [list_mean $rises] cin_f [expr {[list_mean $charges] / $::vdd}] edges [llength $out] cpu_s [dict get $found cpu_s]]
}

proc list_mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc list_max {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc list_min {values} {
    return [tcl::mathfunc::min {*}$values]
}

# first time in from..to where the samples cross level, linearly interpolated
proc crossing {times values level from to} {
    set last_t ""
    foreach time $times value $values {
        if {$time >= $from && $time <= $to && $last_t ne ""} {
            if {($last_v - $level) * ($value - $level) <= 0 && $value != $last_v} {
                return [expr {$last_t + ($time - $last_t) * ($level - $last_v) / ($value - $last_v)}]
            }
        }
        set last_t $time
        set last_v $value
    }
    puts stderr "bench: no crossing of $level between $from and $to s"
    exit 1
}

# trapezoidal integral of samples over from..to
proc integral {times values from to} {
    set sum 0.0
    set last_t ""
    foreach time $times value $values {
        if {$last_t ne "" && $time > $from && $last_t < $to} {
            set sum [expr {$sum + ($time - $last_t) * ($value + $last_v) / 2}]
        }
        set last_t $time
        set last_v $value
    }
    return $sum
}

# solution of a x = b by Gauss-Jordan elimination with partial pivoting; a is a list of rows
proc solve_linear {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set m($i,$j) [lindex $a $i $j]
        }
        set m($i,$n) [lindex $b $i]
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i $k} {$i < $n} {incr i} {
            if {abs($m($i,$k)) > abs($m($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($m($pivot,$k)) < 1e-300} {
            puts stderr "bench: singular equations in a fit"
            exit 1
        }
        for {set j 0} {$j <= $n} {incr j} {
            set swap $m($k,$j)
            set m($k,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        for {set i 0} {$i < $n} {incr i} {
            if {$i != $k} {
                set factor [expr {$m($i,$k) / $m($k,$k)}]
                for {set j $k} {$j <= $n} {incr j} {
                    set m($i,$j) [expr {$m($i,$j) - $factor * $m($k,$j)}]
                }
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {$m($i,$n) / $m($i,$i)}]
    }
    return $x
}

# the band law of behav/ring_osc.va, in the units of its parameters
proc law_period {card code} {
    set c 0.0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($code >> $bit) & 1} {
            set c [expr {$c + [dict get $card tb$bit]}]
        }
    }
    set t0 [dict get $card t0]
    return [expr {$t0 + $c / (1 + ([dict get $card tsw] / ($t0 + $c)) ** 2)}]
}

set law_names {t0 tb0 tb1 tb2 tb3 tb4 tb5 tsw}

# each band's miss in its own band step
proc law_residuals {values periods steps} {
    set card [dict create {*}[concat {*}[lmap name $::law_names value $values {list $name $value}]]]
    set residuals {}
    set code 0
    foreach period $periods step $steps {
        lappend residuals [expr {([law_period $card $code] - $period) / $step}]
        incr code
    }
    return $residuals
}

# The band law through every band's period, each miss counted in its own band step (the mean distance to its
# neighbours), by damped Gauss-Newton (Levenberg-Marquardt) in ns, from the ideal switches' linear law with tsw
# a third of the fastest period.
proc fit_band_law {curve} {
    set periods [lmap f $curve {expr {1e9 / $f}}]
    set steps {}
    set last [expr {[llength $periods] - 1}]
    for {set code 0} {$code <= $last} {incr code} {
        set near {}
        foreach other [list [expr {$code - 1}] [expr {$code + 1}]] {
            if {$other >= 0 && $other <= $last} {
                lappend near [expr {abs([lindex $periods $other] - [lindex $periods $code])}]
            }
        }
        lappend steps [list_mean $near]
    }
    set rows {}
    set code 0
    foreach period $periods step $steps {
        set row [list [expr {1.0 / $step}]]
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend row [expr {(($code >> $bit) & 1) / $step}]
        }
        lappend row [expr {$period / $step}]
        lappend rows $row
        incr code
    }
    set normal {}
    set right {}
    for {set i 0} {$i < 7} {incr i} {
        set line {}
        for {set j 0} {$j < 7} {incr j} {
            lappend line [tcl::mathop::+ {*}[lmap row $rows {expr {[lindex $row $i] * [lindex $row $j]}}]]
        }
        lappend normal $line
        lappend right [tcl::mathop::+ {*}[lmap row $rows {expr {[lindex $row $i] * [lindex $row 7]}}]]
    }
    set values [solve_linear $normal $right]
    lappend values [expr {[lindex $periods 0] / 3}]
    set residuals [law_residuals $values $periods $steps]
    set cost [tcl::mathop::+ {*}[lmap r $residuals {expr {$r * $r}}]]
    set damping 1e-3
    for {set round 0} {$round < 200 && $damping < 1e12} {incr round} {
        set jacobian {}
        foreach index [lsearch -all $::law_names *] {
            set value [lindex $values $index]
            set delta [expr {1e-6 * max(abs($value), 1e-3)}]
            set moved [law_residuals [lreplace $values $index $index [expr {$value + $delta}]] $periods $steps]
            lappend jacobian [lmap a $moved b $residuals {expr {($a - $b) / $delta}}]
        }
        set n [llength $values]
        set normal {}
        set right {}
        for {set i 0} {$i < $n} {incr i} {
            set line {}
            for {set j 0} {$j < $n} {incr j} {
                set sum [tcl::mathop::+ {*}[lmap a [lindex $jacobian $i] b [lindex $jacobian $j] {expr {$a * $b}}]]
                if {$i == $j} {
                    set sum [expr {$sum * (1 + $damping)}]
                }
                lappend line $sum
            }
            lappend normal $line
            lappend right [expr {-[tcl::mathop::+ {*}[lmap a [lindex $jacobian $i] r $residuals {expr {$a * $r}}]]}]
        }
        set trial [lmap value $values step [solve_linear $normal $right] {expr {$value + $step}}]
        set trial_residuals [law_residuals $trial $periods $steps]
        set trial_cost [tcl::mathop::+ {*}[lmap r $trial_residuals {expr {$r * $r}}]]
        if {$trial_cost < $cost} {
            set done [expr {$cost - $trial_cost < 1e-14 * $cost}]
            set values $trial
            set residuals $trial_residuals
            set cost $trial_cost
            set damping [expr {$damping / 10}]
            if {$done} {
                break
            }
        } else {
            set damping [expr {$damping * 10}]
        }
    }
    set card [dict create]
    foreach name $::law_names value $values {
        dict set card $name [expr {($name eq "tsw" ? abs($value) : $value) * 1e-9}]
    }
    return $card
}

# each band's error against the bench, in percent and in its own band step (the mean distance to its neighbours)
proc band_errors {bench model} {
    set errors {}
    set last [expr {[llength $bench] - 1}]
    for {set code 0} {$code <= $last} {incr code} {
        set f [lindex $bench $code]
        set steps {}
        foreach other [list [expr {$code - 1}] [expr {$code + 1}]] {
            if {$other >= 0 && $other <= $last} {
                lappend steps [expr {abs([lindex $bench $other] - $f)}]
            }
        }
        set miss [expr {[lindex $model $code] - $f}]
        lappend errors [dict create pct [expr {100 * $miss / $f}] steps [expr {$miss / [list_mean $steps]}]]
    }
    return $errors
}

# diode law of behav/ring_osc.va, and its two parameters through two points (vt by bisection, then beta)
proc diode_x {v vt} {
    set n $::diode_n
    return [expr {2 * $n * log(1 + exp(($v - $vt) / (2 * $n)))}]
}
set diode_n 0.02

proc fit_diode {v1 i1 v2 i2} {
    set low [expr {min($v1, $v2) - 1.0}]
    set high [expr {min($v1, $v2)}]
    set want [expr {sqrt($i2 / $i1)}]
    for {set round 0} {$round < 80} {incr round} {
        set vt [expr {($low + $high) / 2}]
        set ratio [expr {[diode_x $v2 $vt] / [diode_x $v1 $vt]}]
        # the ratio grows with vt when v2 > v1
        if {($ratio < $want) == ($v2 > $v1)} {
            set low $vt
        } else {
            set high $vt
        }
    }
    set vt [expr {($low + $high) / 2}]
    return [list $vt [expr {$i1 / [diode_x $v1 $vt] ** 2}]]
}

# the model card's values from a fit file: every name below, or those listed
proc read_fit {path {names ""}} {
    if {[catch {open $path} handle]} {
        puts stderr "bench: cannot read the fit $path"
        exit 2
    }
    set text [read $handle]
    close $handle
    set card [dict create]
    if {![regexp -nocase {\n\.model ring_va ring_osc((?:\n\+[^\n]*)+)} $text -> lines]} {
        puts stderr "bench: $path has no model card ring_va"
        exit 2
    }
    foreach {pair name value} [regexp -all -inline {(\w+)=(\S+)} $lines] {
        dict set card $name $value
    }
    foreach line [regexp -all -inline -line {^\.param .*$} $text] {
        foreach {pair name value} [regexp -all -inline {(div_\w+)=(\S+)} $line] {
            dict set card $name $value
        }
    }
    if {$names eq ""} {
        set names {t0 tb0 tb1 tb2 tb3 tb4 tb5 tsw f_fit kv_hi kv_lo vlo_pos vlo_neg lo_bend_pos lo_bend_neg lo_sharp_pos
            lo_sharp_neg div_tdel}
    }
    foreach name $names {
        if {![dict exists $card $name] || ![finite [dict get $card $name]]} {
            puts stderr "bench: $path gives no $name"
            exit 2
        }
    }
    return $card
}

# the band law alone, for a bench that reads only the bands at vmid
proc read_law {path} {
    return [read_fit $path $::law_names]
}

# the behavioural ring's bands from its law, as periods (coarse_band's form), and the band nearest hz
proc behav_band {hz} {
    set card [read_fit [fit_file]]
    set curve {}
    for {set code 0} {$code < $::bands} {incr code} {
        lappend curve [law_period $card $code]
    }
    return [list [nearest_period $curve [expr {1.0 / $hz}]] $curve 0]
}

# the behavioural ring's gains at a band, gm on transistors, in band_gains's form
proc behav_gains {band} {
    set card [read_fit [fit_file]]
    return [fit_gains $band behavioural [expr {1.0 / [law_period $card $band]}]]
}

proc write_fit {path card bench model errors div} {
    set handle [open $path w]
    puts $handle "* behavioural ring and divider fitted at corner $::corner ($::vdd V, $::env(SIGNOFF_TEMP) C)"
    puts $handle "* generated by make behav-fit (benches/behav_fit.tcl), do not edit; fitted to build/layout/ring_sim.spice"
    puts $handle "* (the drawn ring) with the schematics of bias, gm, outbuf, div and pfd (build/xschem)"
    puts $handle ".model ring_va ring_osc"
    foreach group {{t0 tb0 tb1 tb2 tb3 tb4 tb5 tsw} {f_fit i0 kv_hi kv_lo kexp_hi kexp_lo tau_hi tau_lo}
            {vlo_pos vlo_neg lo_bend_pos lo_bend_neg lo_sharp_pos lo_sharp_neg}
            {vt_ctl beta_ctl vt_tail beta_tail nvt} {idd0 gdd gdd_lo top swing}} {
        set pairs {}
        foreach name $group {
            lappend pairs [format %s=%.6g $name [dict get $card $name]]
        }
        puts $handle "+ [join $pairs]"
    }
    puts $handle [format ".param div_tdel=%.4g div_trise=%.4g div_cin=%.4g" [dict get $div delay_s] \
        [expr {[dict get $div rise_s] / 0.8}] [dict get $div cin_f]]
    puts $handle "*\n* band, bench MHz, behavioural MHz, error % and in band steps"
    set code 0
    foreach f $bench g $model error $errors {
        puts $handle [format "* %2d %9.3f %9.3f %7.3f %6.3f" $code [expr {$f / 1e6}] [expr {$g / 1e6}] \
            [dict get $error pct] [dict get $error steps]]
        incr code
    }
    close $handle
}

proc behav_fit_bench {} {
    set ::cpu 0
    set ::behav_fit [file join $::dir fit_$::corner.spice]

    # the drawn ring
    set bench [dict get [add_cpu [fit_bands transistor]] f_hz]
    set card [fit_band_law $bench]
    set gains {}
    foreach hz {800e6 400e6} {
        set band [nearest_code $bench $hz]
        if {![dict exists $gains $band]} {
            dict set gains $band [add_cpu [fit_gains $band transistor [lindex $bench $band]]]
        }
    }
    set fit_band [nearest_code $bench 800e6]
    set low_band [nearest_code $bench 400e6]
    set at [dict get $gains $fit_band]
    set law_f [expr {1.0 / [law_period $card $fit_band]}]
    dict set card f_fit $law_f
    dict set card i0 [dict get $at ictl_a]
    dict set card kv_hi [dict get $at kv_hi_hz_per_a]
    dict set card kv_lo [dict get $at kv_lo_own_hz_per_v]
    # gains scale as the band's frequency to this power, from the two bands
    dict set card kexp_hi 1
    dict set card kexp_lo 1
    if {$low_band != $fit_band} {
        set low [dict get $gains $low_band]
        set ratio [expr {log([law_period $card $fit_band] / [law_period $card $low_band])}]
        dict set card kexp_hi [expr {log([dict get $low kv_hi_hz_per_a] / [dict get $at kv_hi_hz_per_a]) / $ratio}]
        dict set card kexp_lo [expr {log([dict get $low kv_lo_own_hz_per_v] / [dict get $at kv_lo_own_hz_per_v]) / $ratio}]
    }
    dict set card tau_hi [dict get $at lag_hi_s]
    dict set card tau_lo [dict get $at lag_lo_s]
    # the low-gain input's limit at the fit band
    set sweep [add_cpu [fit_lo_sweep $fit_band transistor [lindex $bench $fit_band] [dict get $at kv_hi_hz_per_a]]]
    # The gain steps read kv_lo as the secant over +-50 mV, which the drawn ring's bend already bends; the card's
    # kv_lo is the slope at zero that gives that secant through the fitted limit (a few rounds, each a refit).
    set secant [dict get $card kv_lo]
    for {set round 0} {$round < 4} {incr round} {
        set limit [fit_lo_limit $sweep [dict get $card kv_lo]]
        set through [expr {([lo_limit 0.05 [dict get $limit vlo_pos] [dict get $limit lo_bend_pos] \
            [dict get $limit lo_sharp_pos]] - [lo_limit -0.05 [dict get $limit vlo_neg] [dict get $limit lo_bend_neg] \
            [dict get $limit lo_sharp_neg]]) / 0.1}]
        dict set card kv_lo [expr {$secant / $through}]
    }
    set limit [fit_lo_limit $sweep [dict get $card kv_lo]]
    foreach name {vlo_pos vlo_neg lo_bend_pos lo_bend_neg lo_sharp_pos lo_sharp_neg} {
        dict set card $name [dict get $limit $name]
    }
    lassign [fit_diode [dict get $at vctl_low_v] [dict get $at ictl_low_a] [dict get $at vctl_high_v] \
        [dict get $at ictl_high_a]] vt_ctl beta_ctl
    dict set card vt_ctl $vt_ctl
    dict set card beta_ctl $beta_ctl
    dict set card nvt $::diode_n
    # one point for the tail diode: the ctl diode's threshold, its beta through that point
    dict set card vt_tail $vt_ctl
    dict set card beta_tail [expr {[dict get $at itail_a] / [diode_x [dict get $at vtail_v] $vt_ctl] ** 2}]
    dict set card idd0 [dict get $at idd_a]
    dict set card gdd [dict get $at idd_per_a]
    dict set card gdd_lo [dict get $at idd_lo_per_v]
    dict set card top [expr {$::vdd - [dict get $at high_v]}]
    dict set card swing [expr {[dict get $at high_v] - [dict get $at low_v]}]

    set div [add_cpu [fit_divider transistor [dict get $at high_v] [dict get $at low_v]]]

    # the fit, then the same benches on the behavioural ring and divider
    set law {}
    for {set code 0} {$code < $::bands} {incr code} {
        lappend law [expr {1.0 / [law_period $card $code]}]
    }
    write_fit $::behav_fit $card $bench $law [band_errors $bench $law] $div
    set model [dict get [add_cpu [fit_bands behavioural]] f_hz]
    set errors [band_errors $bench $model]
    write_fit $::behav_fit $card $bench $model $errors $div
    set checked {}
    dict for {band entry} $gains {
        dict set checked $band [add_cpu [fit_gains $band behavioural [lindex $model $band]]]
    }
    set div_model [add_cpu [fit_divider behavioural [dict get $at high_v] [dict get $at low_v]]]
    set sweep_model [add_cpu [fit_lo_sweep $fit_band behavioural [lindex $model $fit_band] \
        [dict get $checked $fit_band kv_hi_hz_per_a]]]

    # figures
    set worst_pct 0
    set worst_steps 0
    foreach error $errors {
        set worst_pct [expr {max($worst_pct, abs([dict get $error pct]))}]
        set worst_steps [expr {max($worst_steps, abs([dict get $error steps]))}]
    }
    figure band_error_max_pct $worst_pct
    figure band_error_max_steps $worst_steps
    figure band_fit $fit_band
    figure band_low $low_band
    dict for {name value} $card {
        figure $name $value
    }
    dict for {band entry} $gains {
        set va [dict get $checked $band]
        foreach key {f_hz kv_hi_hz_per_v kv_lo_hz_per_v kv_hi_hz_per_a kv_lo_own_hz_per_v gm_a_per_v settle_hi_s
                settle_lo_s lag_hi_s lag_lo_s ictl_a idd_a} {
            figure ${key}_$band [dict get $entry $key]
            figure ${key}_behavioural_$band [dict get $va $key]
        }
        foreach key {kv_hi_hz_per_v kv_lo_hz_per_v idd_a} {
            figure ${key}_error_pct_$band [expr {100 * ([dict get $va $key] / [dict get $entry $key] - 1)}]
        }
    }
    set lo_worst 0.0
    foreach level [dict get $sweep levels] value [dict get $sweep own_hz] other [dict get $sweep_model own_hz] {
        set tag [format %s%03.0f [expr {$level < 0 ? "m" : "p"}] [expr {abs($level) * 1000}]]
        figure lo_level_v_$tag $level
        figure lo_own_mhz_$tag [expr {$value * 1e-6}]
        figure lo_own_mhz_behavioural_$tag [expr {$other * 1e-6}]
        set lo_worst [expr {max($lo_worst, abs($other - $value))}]
    }
    figure lo_end_slope_pos_of_gain [expr {[dict get $limit pos_end_slope] / [dict get $card kv_lo]}]
    figure lo_end_slope_neg_of_gain [expr {[dict get $limit neg_end_slope] / [dict get $card kv_lo]}]
    figure lo_flat_pos_mhz [expr {[dict get $limit pos_flat_hz] * 1e-6}]
    figure lo_flat_neg_mhz [expr {[dict get $limit neg_flat_hz] * 1e-6}]
    figure lo_limit_fit_worst_mhz [expr {[dict get $limit worst_hz] * 1e-6}]
    figure lo_largest_mhz [expr {[dict get $limit largest_hz] * 1e-6}]
    figure lo_behavioural_worst_mhz [expr {$lo_worst * 1e-6}]
    foreach key {delay_s delay_spread_s rise_s cin_f} {
        figure div_$key [dict get $div $key]
        figure div_${key}_behavioural [dict get $div_model $key]
    }
    figure cpu_s $::cpu

    # the behavioural parts must answer their benches: every band within half a band step, the gains within
    # 5 %, the low-gain sweep within a tenth of its largest move, the divider's delay within 5 ps
    set misses {}
    if {$worst_steps > 0.5} {
        lappend misses "a band misses by [format %.2f $worst_steps] of its step"
    }
    dict for {band entry} $gains {
        foreach key {kv_hi_hz_per_v kv_lo_hz_per_v} {
            set error [expr {[dict get $checked $band $key] / [dict get $entry $key] - 1}]
            if {abs($error) > 0.05} {
                lappend misses "$key at band $band misses by [format %.1f [expr {100 * $error}]] %"
            }
        }
    }
    if {$lo_worst > 0.1 * [dict get $limit largest_hz]} {
        lappend misses [format "the behavioural low-gain sweep misses by %.3g MHz of %.3g MHz" [expr {$lo_worst * 1e-6}] \
            [expr {[dict get $limit largest_hz] * 1e-6}]]
    }
    if {abs([dict get $div_model delay_s] - [dict get $div delay_s]) > 5e-12} {
        lappend misses "the divider's delay misses by more than 5 ps"
    }
    if {[llength $misses]} {
        puts stderr "bench: the fit does not answer its benches: [join $misses {; }]"
        exit 1
    }
}
