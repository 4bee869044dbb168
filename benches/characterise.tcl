# a deck's temperature after the header's, so that it wins; empty keeps the corner's
proc temperature_line {temp} {
    if {$temp eq ""} {
        return ""
    }
    return ".temp $temp\n"
}

proc temperature_name {temp} {
    if {$temp eq ""} {
        return ""
    }
    return [string map {- m} "_t$temp"]
}

# the analysis temperature that ngspice reports, checked against the one asked for
proc temperature_check {name temp} {
    set handle [open [file join $::dir $name.log]]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline {Doing analysis at TEMP = ([-0-9.eE+]+)} $text]
    if {![llength $found]} {
        puts stderr "bench: $name.log does not say its analysis temperature"
        exit 1
    }
    set want [expr {$temp eq "" ? $::env(SIGNOFF_TEMP) : $temp}]
    foreach {line value} $found {
        if {abs($value - $want) > 1e-6} {
            puts stderr "bench: $name ran at $value C, not $want C"
            exit 1
        }
    }
}

# run a deck and read what its control section printed as "value NAME = NUMBER"
proc characterise_run {name deck names {temp ""}} {
    set seconds [run_ngspice $name $deck]
    temperature_check $name $temp
    set handle [open [file join $::dir $name.log]]
    set text [read $handle]
    close $handle
    set found [dict create cpu_s $seconds]
    foreach {line key value} [regexp -all -inline -line {^value (\w+) = (\S+)$} $text] {
        dict set found $key $value
    }
    foreach key $names {
        if {![dict exists $found $key] || ![finite [dict get $found $key]]} {
            puts stderr "bench: $name gave no finite $key: see [file join $::dir $name.log]"
            exit 1
        }
    }
    return $found
}

proc finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# bias and gm from the driver's oscillator, as the pumps' and the window's bias and vint's load. The ring is
# left out: its low-gain input puts about 20 fF on vprop beside Cp's 530 fF, and with the ring in the deck (at
# rest) the proportional charge moved 0.3 % while the deck took 3.3 times as long (tt).
proc pump_loads {vint_node vprop_node} {
    set kept {}
    foreach line [split [oscillator $vint_node $vprop_node] \n] {
        set first [string tolower [lindex [split [string trim $line]] 0]]
        if {$first in {xring xbuf_div xbuf_out xdiv vload xload cload .ic}} {
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]\n
}

# pump source arrays: devices of the subcircuit whose drain is node and gate is gate
proc array_devices {cell drain gate} {
    set handle [open $::netlist]
    set text [read $handle]
    close $handle
    set start [string first "\n.subckt $cell " [string tolower $text]]
    set end [string first "\n.ends" $text [expr {$start + 1}]]
    if {$start < 0 || $end < 0} {
        puts stderr "bench: no subcircuit $cell in $::netlist"
        exit 2
    }
    set body [string range $text $start $end]
    set devices {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^(x\w+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_\w+)} $line -> device d g model]} {
            if {[string equal -nocase $d $drain] && [string equal -nocase $g $gate]} {
                lappend devices [string tolower $device] [string tolower $model]
            }
        }
    }
    if {![llength $devices]} {
        puts stderr "bench: $cell has no device from $drain with its gate on $gate"
        exit 2
    }
    return $devices
}

# a sum of drain currents, for the control section
proc current_sum {instance devices} {
    set terms {}
    foreach {device model} $devices {
        lappend terms "abs(@m.$instance.$device.m$model\[id\])"
    }
    return [join $terms +]
}

# Rp, Cp and Cint of the filter block at the corner: kit resistors and MIM caps move with the res and cap corner.
# vcm and vmid are held by sources, so the impedances are the filter's own.
proc filter_values {{temp ""}} {
    set key filter[temperature_name $temp]
    if {[info exists ::characterised($key)]} {
        return $::characterised($key)
    }
    set name $key
    set deck "* filter values\n.include $::header\n.include $::netlist\n[temperature_line $temp]"
    append deck "vcm vcm 0 {vdd/2}\nvmid vmid 0 {vdd/2}\nvpreset preset 0 0\nvdd vdd 0 {vdd}\n"
    append deck "xfilter vdd 0 vint vprop vcm vmid preset filter\n"
    append deck "iprop 0 vprop dc 0 ac 1\niint 0 vint dc 0 ac 1\n"
    # the floating vint needs a DC path for the operating point only
    append deck "rdc vint vmid 1e12\n"
    append deck ".control\n"
    foreach {label frequency} {low 100 mid 1e6 high 100e6} {
        append deck "ac lin 1 $frequency $frequency\n"
        append deck "let yprop_$label = 1/v(vprop)\nlet yint_$label = 1/v(vint)\n"
        append deck "let rp_$label = 1/real(yprop_$label)\nlet cp_$label = imag(yprop_$label)/(2*pi*$frequency)\n"
        append deck "let cint_$label = imag(yint_$label)/(2*pi*$frequency)\n"
        append deck "echo value rp_$label = \$&rp_$label\necho value cp_$label = \$&cp_$label\necho value cint_$label = \$&cint_$label\n"
    }
    append deck "rusage\n.endc\n.end\n"
    set found [characterise_run $name $deck {rp_low cp_high cint_mid} $temp]
    # Rp from the low frequency, where Cp is open; Cp and the wire load at vprop from 100 MHz; Cint at 1 MHz
    set result [dict create rp_ohm [dict get $found rp_low] cp_f [dict get $found cp_high] \
        cint_f [dict get $found cint_mid] cpu_s [dict get $found cpu_s]]
    set ::characterised($key) $result
    return $result
}

# feedback pin: sharp edges through a kit buffer, as the divider's output stage gives them,
# rising at 2 ns + k T + delay(k), with delay(k) taken from segments {count delay ...}
proc feedback_source {segments} {
    set points "0 0"
    set cycle 0
    foreach {count delay} $segments {
        for {set k 0} {$k < $count} {incr k} {
            set start [expr {$cycle * $::t_ref + 2e-9 + $delay}]
            set fall [expr {$start + $::t_ref / 2}]
            append points [format " %.6g 0 %.6g {vdd} %.6g {vdd} %.6g 0" \
                $start [expr {$start + 0.1e-9}] $fall [expr {$fall + 0.1e-9}]]
            incr cycle
        }
    }
    return "vfb fb_source 0 pwl($points)\nxfb fb_source 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_4\n"
}

# Both pumps driven by the detector, into the filter with its loads (gm, window).
# The reference comes through 50 ohm and the pin load; feedback is placed at a known offset to it, held
# for a few cycles each: fb late (up wider), fb early (dn wider) and matched. Charges are read from the
# filter: Rp's current is (vprop - vcm)/Rp, whose integral over whole cycles is the charge that reached
# Rp || Cp; Cint dvint is the charge that reached Cint. Pump currents are the source arrays' drain
# currents at the operating point, where the steered current runs in the dummy branch at V(out).
proc pump_figures {code_prop code_int {temp ""}} {
    set filter [filter_values $temp]
    set name pumps[temperature_name $temp]
    set offset 0.5e-9
    # the reference pin's path is slower than the buffered feedback's by about this much at tt
    set matched 0.25e-9
    set segments [list 1 $matched 4 [expr {$matched + $offset}] 4 [expr {$matched - $offset}] 2 $matched]
    set cycles 0
    foreach {count delay} $segments {
        incr cycles $count
    }
    set stop [expr {$cycles * $::t_ref + 1e-9}]
    set release 10e-9
    set up_devices [array_devices cp_prop ps pref]
    set down_devices [array_devices cp_prop ns ibias]
    set int_up_devices [array_devices cp_int ps pref]
    set int_down_devices [array_devices cp_int ns ibias]

    set deck [deck_head "pump figures, prop code $code_prop, int code $code_int"]
    append deck [temperature_line $temp]
    append deck [pump_loads vint vprop]
    append deck [bus_sources prop $code_prop 5]\n[bus_sources int $code_int 5]\n
    append deck "vrst rst 0 pwl(0 {vdd} $release {vdd} [expr {$release + 1e-9}] 0)\n"
    append deck "vpreset preset 0 pwl(0 {vdd} $release {vdd} [expr {$release + 1e-9}] 0)\n"
    append deck [reference $stop 0 1 0]
    append deck [feedback_source $segments]
    append deck "xpfd vdd 0 ref_in fb rst up upb dn dnb pfd\n"
    append deck "xcpp vdd 0 ibn0 up upb dn dnb prop0 prop1 prop2 prop3 prop4 vprop cp_prop\n"
    append deck "xcpi vdd 0 ibn1 up upb dn dnb int0 int1 int2 int3 int4 vint cp_int\n"
    append deck "xfilter vdd 0 vint vprop vcm vmid preset filter\n"
    append deck "xwindow vdd 0 vint ibn3 vth_lo vth_hi lo hi window\n"
    # the operating point finds a resistor expression's false root unless Newton starts from gmin stepping,
    # and at ff gmin stepping alone found another (vmid at -1.07 V); nodesets at mid-supply steer it. With the
    # 224 uA pump, gmin steps of the default factor 10 landed on Rp's false root (vprop 2.6 to 3.0 V) at four
    # of five crossings; steps of 2 found the true point at all five
    append deck ".option noopiter gminfactor=2\n"
    append deck ".nodeset v(vmid)={vdd/2} v(vcm)={vdd/2} v(vint)={vdd/2} v(vprop)={vdd/2}\n"
    # no step limit: the resting ring needs none. The detector's edges need a tight truncation error, or a
    # squaring stage's output crosses in one step of 150 ps and its delay reads 90 ps off.
    append deck ".option trtol=0.3\n.tran 1n $stop\n"
    append deck ".control\n"
    append deck "save v(vprop) v(vcm) v(vint) v(up) v(dn) v(xpfd.refclk) v(xpfd.fbclk) v(vmid) v(vth_lo) v(vth_hi)\n"
    append deck "op\n"
    append deck "let iup = [current_sum xcpp $up_devices]\nlet idn = [current_sum xcpp $down_devices]\n"
    append deck "let iup_int = [current_sum xcpi $int_up_devices]\nlet idn_int = [current_sum xcpi $int_down_devices]\n"
    foreach vector {iup idn iup_int idn_int} {
        append deck "echo value $vector = \$&$vector\n"
    }
    foreach node {vmid vth_lo vth_hi vcm} {
        append deck "let op_$node = v($node)\necho value $node = \$&op_$node\n"
    }
    append deck [op_lines {vint v(vint) vprop v(vprop)} 0]
    append deck "run\nlet vrp = v(vprop) - v(vcm)\n"
    # measured cycles: each segment's first cycle is left for the filter to settle
    set half [expr {$::vdd / 2}]
    set cycle 0
    foreach {count delay} $segments label {start late early matched} {
        set first [expr {$cycle + 1}]
        set last [expr {$cycle + $count - 1}]
        incr cycle $count
        if {$label eq "start"} {
            continue
        }
        set from [expr {$first * $::t_ref + 1e-9}]
        set to [expr {($last + 1) * $::t_ref + 1e-9}]
        set cycles_in [expr {$last - $first + 1}]
        append deck "meas tran q_$label integ vrp from=$from to=$to\n"
        append deck "meas tran up_$label integ v(up) from=$from to=$to\n"
        append deck "meas tran dn_$label integ v(dn) from=$from to=$to\n"
        append deck "meas tran vint_start_$label find v(vint) at=$from\n"
        append deck "meas tran vint_end_$label find v(vint) at=$to\n"
        # detector clock pins: ref rises once a cycle, so rise k is cycle k's edge
        append deck "meas tran offset_$label trig v(xpfd.refclk) val=$half rise=[expr {$first + 1}] targ v(xpfd.fbclk) val=$half rise=[expr {$first + 1}]\n"
        append deck "let cycle_q_$label = q_$label/$cycles_in\n"
        append deck "let cycle_up_$label = up_$label/$cycles_in/$::vdd\n"
        append deck "let cycle_dn_$label = dn_$label/$cycles_in/$::vdd\n"
        append deck "let cycle_dvint_$label = (vint_end_$label - vint_start_$label)/$cycles_in\n"
        foreach vector [list cycle_q_$label cycle_up_$label cycle_dn_$label cycle_dvint_$label offset_$label] {
            append deck "echo value $vector = \$&$vector\n"
        }
    }
    append deck "rusage\n.endc\n.end\n"
    set names {iup idn iup_int idn_int vmid vth_lo vth_hi vcm}
    foreach label {late early matched} {
        lappend names cycle_q_$label cycle_up_$label cycle_dn_$label cycle_dvint_$label offset_$label
    }
    set found [characterise_run $name $deck $names $temp]
    dict with found {}
    # a false operating point shows as a level off its design value or pump halves far apart
    set levels [dict merge [dict create vmid $vmid vcm $vcm] [op_values $name {vint vprop}]]
    check_operating_point $name $levels [mid_levels {vmid vcm vint vprop}]
    if {abs($iup / $idn - 1) > 0.2 || abs($iup_int / $idn_int - 1) > 0.2} {
        puts stderr "bench: $name found a false operating point: pumps $iup $idn $iup_int $idn_int A"
        exit 1
    }
    set rp [dict get $filter rp_ohm]
    set cint [dict get $filter cint_f]
    set ip [expr {($iup + $idn) / 2}]
    set ii [expr {($iup_int + $idn_int) / 2}]
    # net on-time of the pumps a cycle: up's width less dn's
    set on_late [expr {$cycle_up_late - $cycle_dn_late}]
    set on_early [expr {$cycle_up_early - $cycle_dn_early}]
    set on [expr {$on_late - $on_early}]
    if {$on < 0.5 * $offset} {
        puts stderr "bench: the pumps' on-time moved by [expr {$on * 1e12}] ps for a [expr {2 * $offset * 1e12}] ps offset"
        exit 1
    }
    set charge_prop [expr {($cycle_q_late - $cycle_q_early) / $rp}]
    set charge_int [expr {$cint * ($cycle_dvint_late - $cycle_dvint_early)}]
    set result [dict create \
        ip_unit_a [expr {$ip / $code_prop}] \
        ii_unit_a [expr {$ii / $code_int}] \
        prop_charge_gain [expr {$charge_prop / ($ip * $on)}] \
        int_charge_gain [expr {$charge_int / ($ii * $on)}] \
        up_down_mismatch [expr {($iup_int - $idn_int) / $ii}] \
        reset_delay_s [expr {min($cycle_up_matched, $cycle_dn_matched)}] \
        prop_up_a $iup prop_down_a $idn int_up_a $iup_int int_down_a $idn_int \
        offset_late_s $offset_late offset_early_s $offset_early offset_matched_s $offset_matched \
        on_late_s $on_late on_early_s $on_early \
        vmid_v $vmid vth_lo_v $vth_lo vth_hi_v $vth_hi vcm_v $vcm \
        cpu_s $cpu_s]
    return $result
}

# band codes held in turn from 0, step s each; 1 ns edges as in the driver's band stepping
proc band_code_sources {codes step} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set points "0 0"
        set last 0
        set index 0
        foreach code $codes {
            set level [expr {($code >> $bit) & 1}]
            if {$level != $last} {
                set edge [expr {$index * $step}]
                append points [format " %.7g %s %.7g %s" $edge [expr {$last ? "{vdd}" : 0}] \
                    [expr {$edge + 1e-9}] [expr {$level ? "{vdd}" : 0}]]
                set last $level
            }
            incr index
        }
        lappend lines "vband$bit band$bit 0 pwl($points)"
    }
    return [join $lines \n]\n
}

# frequency at vmid (vint at vmid, vprop at vcm) of each listed band code, in one transient;
# 14 ns a code, read over the last 11.5 ns: two cycles of the slowest band at ss on the drawn ring with its
# tails at the schematic's finger width (180 MHz; 10 ns a code left code 56 with fewer than two edges)
set band_dwell 14e-9
set band_settle 2.5e-9
proc band_curve {codes {temp ""} {label bands}} {
    set name $label[temperature_name $temp]
    set deck [deck_head "band curve at vmid, codes [join $codes]"]
    append deck [temperature_line $temp]
    append deck [bare_oscillator vmid vcm]
    append deck [band_code_sources $codes $::band_dwell]
    set stop [expr {[llength $codes] * $::band_dwell + 0.5e-9}]
    append deck ".tran 20p $stop 0 20p\n"
    append deck ".control\nsave v(clk_out) v(vmid) v(vcm)\nset wr_singlescale\nset wr_vecnames\nrun\n"
    append deck "[op_lines {vmid v(vmid) vcm v(vcm)}]wrdata $name.dat v(clk_out)\nrusage\n.endc\n.end\n"
    set seconds [run_ngspice $name $deck]
    temperature_check $name $temp
    check_operating_point $name [op_values $name {vmid vcm}] [mid_levels {vmid vcm}]
    set found [measure bands [file join $::dir $name.dat] --node v(clk_out) --band-start 0 \
        --band-step $::band_dwell --count [llength $codes] --skip $::band_settle]
    set curve [dict create]
    set index 0
    foreach code $codes {
        if {![dict exists $found band${index}_mhz]} {
            puts stderr "bench: band $code has no frequency in $name"
            exit 1
        }
        dict set curve $code [expr {[dict get $found band${index}_mhz] * 1e6}]
        incr index
    }
    return [dict create f_hz $curve cpu_s $seconds]
}

# The driver's oscillator without the divider. The divider loads only the outbuf that feeds it, and leaving it
# out moved no band's frequency in the sixth digit (tt), while it took 60 % of each oscillator deck's time.
proc bare_oscillator {vint_node vprop_node {bypass "vbypass bypass 0 0"}} {
    set kept {}
    foreach line [split [oscillator $vint_node $vprop_node $bypass] \n] {
        if {[string tolower [lindex [split [string trim $line]] 0]] ne "xdiv"} {
            lappend kept $line
        }
    }
    return [join $kept \n]\n
}

# the oscillator's lines with the given sources replaced: {name line ...}
proc oscillator_with {vint_node vprop_node replacements {drop {}}} {
    set lines {}
    foreach line [split [oscillator $vint_node $vprop_node] \n] {
        set first [string tolower [lindex [split [string trim $line]] 0]]
        if {$first in $drop} {
            continue
        }
        if {[dict exists $replacements $first]} {
            set line [dict get $replacements $first]
            dict unset replacements $first
        }
        lappend lines $line
    }
    return [list [join $lines \n]\n $replacements]
}

proc window_frequency {name from to} {
    set path [file join $::dir $name.dat]
    if {[catch {exec env PYTHONPATH=[file join $::root python] python3 -m clockgen.measure frequency $path \
            --node v(clk_out) --from $from --to $to} output]} {
        if {[string match "*is no clock*" $output] || [string match "*fewer than 2 rising edges*" $output]} {
            return 0
        }
        puts stderr "bench: measurement failed: $output"
        exit 1
    }
    if {![regexp {^frequency_mhz = (\S+)$} [string trim $output] -> mhz]} {
        puts stderr "bench: unparsed measurement line: $output"
        exit 1
    }
    return $mhz
}

# Bias and ring from power-up: en and bypass rise at 0, so the tail filter is shorted throughout, and preset
# holds vint at vmid and vprop at vcm through the filter, as the logic does. The ring runs at its slowest band
# (the fewest time steps) with 15 steps a cycle of its expected frequency: the frequency then reads a little
# off, but alike at every time, and only its approach to the final value is wanted. The divider is left out
# for time; it loads only an outbuf, not the ring. The final value is the mean of the run's last 0.5 us, over
# which the frequency must hold within 0.3 % of it; a run too short for that is repeated once, twice as long. The settling time is where the frequency over 100 ns windows enters and stays within 1 % of the final.
# A ring at rest does not start by itself, and the oscillator's start-up condition falls on a ring without
# current here, so a small steady pull on one node, far below its stage current, starts it as soon as the
# bias allows. (From the operating point at band 63, that condition started the ring in another mode, at
# 875 MHz against 540 MHz at ff, so the final value is not taken from a run started there.)
proc bias_settle {{band 63} {f_expected 400e6} {stop 2e-6} {temp ""}} {
    set name bias_settle[temperature_name $temp]
    set step [format %.3g [expr {1.0 / (15 * $f_expected)}]]
    set window 100e-9
    set rise "pwl(0 0 1e-9 {vdd})"
    lassign [oscillator_with vint vprop [dict create ven "ven en 0 $rise" vbypass "vbypass bypass 0 $rise"] {.ic xdiv}] text left
    foreach source {ven vbypass} {
        if {[dict exists $left $source]} {
            puts stderr "bench: the oscillator has no $source source to step"
            exit 1
        }
    }
    set seconds 0
    foreach run {1 2} {
        set deck [deck_head "bias and ring from power-up, band $band"]
        append deck [temperature_line $temp]
        append deck $text
        append deck "ikick p0 0 0.2u\n"
        append deck "vpreset preset 0 {vdd}\nxfilter vdd 0 vint vprop vcm vmid preset filter\n"
        append deck [bus_sources band $band 6]\n
        append deck ".option noopiter\n.tran $step $stop 0 $step\n"
        append deck ".control\nsave v(clk_out)\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata $name.dat v(clk_out)\nrusage\n.endc\n.end\n"
        set seconds [expr {$seconds + [run_ngspice $name $deck]}]
        temperature_check $name $temp
        set frequencies {}
        set times {}
        for {set from 0} {$from + $window <= $stop + 1e-12} {set from [expr {$from + $window}]} {
            lappend frequencies [expr {[window_frequency $name $from [expr {$from + $window}]] * 1e6}]
            lappend times [expr {$from + $window / 2}]
        }
        set last [lrange $frequencies end-4 end]
        set final [expr {[tcl::mathop::+ {*}$last] / [llength $last]}]
        set held 1
        foreach f $last {
            if {$final <= 0 || abs($f / $final - 1) > 0.003} {
                set held 0
            }
        }
        if {$held} {
            break
        }
        if {$run == 2} {
            puts stderr "bench: the ring's frequency still moves in the last 0.5 us of [expr {$stop * 1e6}] us after power-up: $last Hz"
            exit 1
        }
        set stop [expr {2 * $stop}]
    }
    set settle ""
    for {set k [expr {[llength $frequencies] - 1}]} {$k >= 0} {incr k -1} {
        set miss [expr {abs([lindex $frequencies $k] / $final - 1)}]
        if {$miss > 0.01} {
            set next [expr {abs([lindex $frequencies $k+1] / $final - 1)}]
            set t0 [lindex $times $k]
            set settle [expr {$t0 + ([lindex $times $k+1] - $t0) * ($miss - 0.01) / ($miss - $next)}]
            break
        }
    }
    if {$settle eq ""} {
        puts stderr "bench: the ring is within 1 % of its final frequency from the first window; the power-up is not resolved"
        exit 1
    }
    return [dict create settle_s $settle f_final_hz $final f_hz $frequencies times_s $times band $band run_s $stop cpu_s $seconds]
}

# Kv_hi and Kv_lo at one band by small steps of vint (about vmid, gm included) and vprop (about vcm), and the
# time constant of the frequency's answer to each step (replica loop and the ring's tail), fitted to the
# instantaneous period over the first 30 ns after the step. 1 ns ramps: vint -25 mV, +25 mV at 60 ns; then,
# with vint held, vprop -50 mV at 180 ns and +50 mV at 230 ns, to 290 ns. The answer to vint overshoots within
# about 40 ns, but gm's output creeps on for longer (ss: Kv_hi 442 MHz/V read from 40 ns, 413 settled), so the
# frequency after the vint step is read from 100 ns on, as the fit bench reads it. vprop's path has no gm, and
# its steps come after gm has settled, so Kv_lo is read at vint = vmid + 25 mV, 25 and 35 ns after its steps.
proc band_gains {band {temp ""} {inputs {vint vprop}} {f_expected 800e6}} {
    set name gains_$band[temperature_name $temp]
    set step_hi 60e-9
    set middle 180e-9
    set step_lo 230e-9
    set stop [expr {"vprop" in $inputs ? 290e-9 : $middle}]
    set deck [deck_head "tuning gains at band $band"]
    append deck [temperature_line $temp]
    append deck [bare_oscillator vint vprop]
    append deck [bus_sources band $band 6]\n
    append deck "vint vint vmid pwl(0 -25m $step_hi -25m [expr {$step_hi + 1e-9}] 25m)\n"
    append deck "vprop vprop vcm pwl(0 0 $middle 0 [expr {$middle + 1e-9}] -50m $step_lo -50m [expr {$step_lo + 1e-9}] 50m)\n"
    # 50 steps a cycle
    set step [format %.3g [expr {1.0 / (50 * $f_expected)}]]
    append deck ".tran $step $stop 0 $step\n"
    append deck ".control\nsave v(clk_out) v(vmid) v(vcm)\nset wr_singlescale\nset wr_vecnames\nrun\n"
    append deck "[op_lines {vmid v(vmid) vcm v(vcm)}]wrdata $name.dat v(clk_out)\nrusage\n.endc\n.end\n"
    set seconds [run_ngspice $name $deck]
    temperature_check $name $temp
    check_operating_point $name [op_values $name {vmid vcm}] [mid_levels {vmid vcm}]
    set edges [edge_times [file join $::dir $name.dat] v(clk_out) 0 $stop]
    set low_hi [mean_frequency $edges 30e-9 $step_hi]
    set high_hi [mean_frequency $edges [expr {$step_hi + 100e-9}] $middle]
    set kv_hi [expr {($high_hi - $low_hi) / 0.05}]
    set settle_hi [step_time_constant $edges [expr {$step_hi + 0.5e-9}] $low_hi $high_hi 30e-9]
    set result [dict create band $band f_hz [expr {($low_hi + $high_hi) / 2}] kv_hi_hz_per_v $kv_hi \
        settle_hi_s $settle_hi settle_s $settle_hi cpu_s $seconds]
    if {"vprop" in $inputs} {
        set low_lo [mean_frequency $edges [expr {$middle + 25e-9}] $step_lo]
        set high_lo [mean_frequency $edges [expr {$step_lo + 35e-9}] $stop]
        set settle_lo [step_time_constant $edges [expr {$step_lo + 0.5e-9}] $low_lo $high_lo 30e-9]
        dict set result kv_lo_hz_per_v [expr {($high_lo - $low_lo) / 0.1}]
        dict set result settle_lo_s $settle_lo
        dict set result settle_s [expr {max($settle_hi, $settle_lo)}]
    }
    return $result
}

# mean frequency over the whole cycles between two times
proc mean_frequency {edges from to} {
    set inside {}
    foreach time $edges {
        if {$time >= $from && $time <= $to} {
            lappend inside $time
        }
    }
    if {[llength $inside] < 3} {
        puts stderr "bench: fewer than 3 edges between $from and $to s"
        exit 1
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# first-order fit f(t) = f1 + (f0 - f1) exp(-(t - at)/tau) to the instantaneous frequency of the cycles
# within span after the step, by golden-section search on tau (least squares)
proc step_time_constant {edges at f0 f1 span} {
    set points {}
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        set middle [expr {($first + $second) / 2}]
        if {$first >= $at && $second <= $at + $span} {
            lappend points [expr {$middle - $at}] [expr {1.0 / ($second - $first)}]
        }
    }
    if {[llength $points] < 8} {
        puts stderr "bench: too few cycles after the step at $at s"
        exit 1
    }
    set low 1e-12
    set high [expr {$span / 2}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set fa [fit_error $points $f0 $f1 $a]
    set fb [fit_error $points $f0 $f1 $b]
    for {set round 0} {$round < 60} {incr round} {
        if {$fa < $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $ratio * ($high - $low)}]
            set fa [fit_error $points $f0 $f1 $a]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $ratio * ($high - $low)}]
            set fb [fit_error $points $f0 $f1 $b]
        }
    }
    set tau [expr {($low + $high) / 2}]
    if {$tau > 0.45 * $span} {
        puts stderr "bench: the frequency's answer to the step at $at s has no time constant within [expr {$span / 2}] s"
        exit 1
    }
    return $tau
}

proc fit_error {points f0 f1 tau} {
    set sum 0
    foreach {time f} $points {
        set sum [expr {$sum + ($f - $f1 - ($f0 - $f1) * exp(-$time / $tau)) ** 2}]
    }
    return $sum
}

# the bias with the window comparators as its load on ibn3 and the ladder taps; vint from the bench
proc window_deck {title temp} {
    set deck [deck_head $title]
    append deck [temperature_line $temp]
    append deck "vdd vdd 0 {vdd}\nven en 0 {vdd}\nvbypass bypass 0 0\n"
    append deck "xbias vdd 0 en bypass ibn0 ibn1 ibn2 ibn3 itail vsw vcm vmid vth_lo vth_hi bias\n"
    append deck "xwindow vdd 0 vint ibn3 vth_lo vth_hi lo hi window\n"
    append deck "vload vdd_load 0 {vdd}\n"
    append deck "xlo lo 0 0 vdd_load vdd_load lo_load sky130_fd_sc_hd__clkbuf_4\n"
    append deck "xhi hi 0 0 vdd_load vdd_load hi_load sky130_fd_sc_hd__clkbuf_4\n"
    append deck ".option noopiter\n"
    return $deck
}

# Trip points of the window comparators by slow ramps of vint, up and back down: a DC sweep settles on the
# latch's unstable branch (design notes). The ramp is fast between the taps and 10 uV/ns within 40 mV of
# each, where the comparators trip. Each threshold is the middle of its comparator's two trip points and
# hysteresis the wider of the two comparators' spans.
proc window_points {{temp ""}} {
    set suffix [temperature_name $temp]
    set deck [window_deck "window taps" $temp]
    append deck "vint vint 0 {vdd/2}\n.control\nop\n"
    foreach node {vmid vth_lo vth_hi} {
        append deck "let tap_$node = v($node)\necho value $node = \$&tap_$node\n"
    }
    append deck "rusage\n.endc\n.end\n"
    set taps [characterise_run window_taps$suffix $deck {vmid vth_lo vth_hi} $temp]
    set vmid [dict get $taps vmid]
    check_operating_point window_taps$suffix [dict create vmid $vmid] [mid_levels vmid]
    set lo [dict get $taps vth_lo]
    set hi [dict get $taps vth_hi]

    set near 0.04
    # 80 mV at 10 uV/ns
    set slow [expr {2 * $near / 10e-6 * 1e-9}]
    set fast 200e-9
    set start [expr {$vmid - 0.45}]
    set top [expr {$vmid + 0.45}]
    set points [list 0 $start 100e-9 $start]
    set time 100e-9
    set marks {}
    foreach {from to} [list [expr {$lo - $near}] [expr {$lo + $near}] [expr {$hi - $near}] [expr {$hi + $near}] \
            [expr {$hi + $near}] [expr {$hi - $near}] [expr {$lo + $near}] [expr {$lo - $near}]] {
        set time [expr {$time + $fast}]
        lappend points $time $from
        lappend marks $time
        set time [expr {$time + $slow}]
        lappend points $time $to
        lappend marks $time
        if {$to == $hi + $near} {
            set time [expr {$time + $fast}]
            lappend points $time $top
        }
    }
    set time [expr {$time + $fast}]
    lappend points $time $start
    set stop [expr {$time + 100e-9}]
    lappend points $stop $start
    set pwl {}
    foreach {t v} $points {
        append pwl [format " %.7g %.6f" $t $v]
    }
    set deck [window_deck "window trip points by slow ramps of vint" $temp]
    append deck "vint vint 0 pwl($pwl)\n"
    append deck ".tran 10n $stop 0 20n\n.control\nsave v(vint) v(lo) v(hi)\nrun\n"
    set half [expr {$::vdd / 2}]
    # lo is high below its threshold, hi high above its own
    append deck "meas tran lo_start find v(lo) at=50n\nmeas tran hi_start find v(hi) at=50n\n"
    append deck "meas tran t_lo_release when v(lo)=$half fall=1\nmeas tran t_hi_assert when v(hi)=$half rise=1\n"
    append deck "meas tran t_hi_release when v(hi)=$half fall=1\nmeas tran t_lo_assert when v(lo)=$half rise=1\n"
    foreach event {lo_release hi_assert hi_release lo_assert} {
        append deck "meas tran v_$event find v(vint) at=t_$event\n"
        append deck "echo value t_$event = \$&t_$event\necho value v_$event = \$&v_$event\n"
    }
    append deck "echo value lo_start = \$&lo_start\necho value hi_start = \$&hi_start\n"
    append deck "rusage\n.endc\n.end\n"
    set names {lo_start hi_start}
    foreach event {lo_release hi_assert hi_release lo_assert} {
        lappend names t_$event v_$event
    }
    set found [characterise_run window$suffix $deck $names $temp]
    dict with found {}
    if {$lo_start < $half || $hi_start > $half} {
        puts stderr "bench: the window's flags are wrong at vint = vmid - 0.45 V: lo $lo_start V, hi $hi_start V"
        exit 1
    }
    # each trip is read within its slow ramp, in order: lo releases rising, hi asserts rising, hi releases, lo
    # asserts; a comparator that trips elsewhere is read where it trips, less closely, and said so
    foreach event {lo_release hi_assert hi_release lo_assert} {from to} $marks {
        set at [set t_$event]
        if {$at < $from || $at > $to} {
            puts stderr "bench: note: the window's $event came outside its slow ramp, at vint = [set v_$event] V"
        }
    }
    set hysteresis_lo [expr {$v_lo_release - $v_lo_assert}]
    set hysteresis_hi [expr {$v_hi_assert - $v_hi_release}]
    return [dict create vmid_v $vmid vth_lo_v [expr {($v_lo_release + $v_lo_assert) / 2}] \
        vth_hi_v [expr {($v_hi_assert + $v_hi_release) / 2}] \
        hysteresis_v [expr {max($hysteresis_lo, $hysteresis_hi)}] \
        hysteresis_lo_v $hysteresis_lo hysteresis_hi_v $hysteresis_hi \
        lo_assert_v $v_lo_assert hi_assert_v $v_hi_assert tap_lo_v $lo tap_hi_v $hi \
        cpu_s [expr {[dict get $taps cpu_s] + $cpu_s}]]
}

# params.json for the loop model. params is a dict; a list of dicts stands for a JSON array of objects and a
# list of numbers for an array, at the paths below. Every key of the shared format must be there, every
# number finite.
set param_keys {
    corner vdd_v temp_c f_ref_hz accepted_residual
    pumps.ip_unit_a pumps.ii_unit_a pumps.prop_charge_gain pumps.int_charge_gain pumps.up_down_mismatch
    pumps.reset_delay_s
    filter.rp_ohm filter.cp_f filter.cint_f
    window.vmid_v window.vth_lo_v window.vth_hi_v
    ring.settle_s ring.bands ring.gains
    bias.settle_s
    logic.bias_cycles logic.search_steps logic.count_cycles logic.neighbour_cycles logic.lock_cycles logic.phase_latency
    logic.guard_cycles logic.accept_counts
    codes.prop_per_n codes.int_per_n
}
set param_arrays {ring.bands ring.gains temperature.temps_c temperature.bands temperature.bands.f_hz
    temperature.kv_hi_hz_per_v temperature.vth_lo_v temperature.vth_hi_v temperature.vmid_v temperature.hysteresis_v
    noise.sources noise.sources.freq_hz noise.sources.psd noise.sources.cyclo}
set param_strings {corner noise.isf_file noise.sources.name noise.sources.block noise.sources.kind
    noise.sources.node noise.sources.pump}

proc write_params {path params {keys ""}} {
    if {$keys eq ""} {
        set keys $::param_keys
    }
    foreach key $keys {
        if {![dict exists $params {*}[split $key .]]} {
            puts stderr "bench: params.json would lack $key"
            exit 1
        }
    }
    set handle [open $path w]
    puts $handle [json_value $params ""]
    close $handle
}

proc json_value {value path} {
    foreach pattern $::param_arrays {
        if {$pattern eq $path} {
            set items {}
            foreach item $value {
                if {[llength $item] == 1} {
                    lappend items [json_number $item $path]
                } else {
                    lappend items [json_object $item $path]
                }
            }
            return "\[[join $items {, }]\]"
        }
    }
    if {$path in $::param_strings} {
        return "\"[string map {\\ \\\\ \" \\\"} $value]\""
    }
    if {[llength $value] > 1 || $path eq ""} {
        return [json_object $value $path]
    }
    return [json_number $value $path]
}

proc json_object {value path} {
    if {[llength $value] % 2} {
        puts stderr "bench: params: $path is neither a number nor a table"
        exit 1
    }
    set fields {}
    dict for {key item} $value {
        lappend fields "\"$key\": [json_value $item [expr {$path eq "" ? $key : "$path.$key"}]]"
    }
    return "{[join $fields {, }]}"
}

proc json_number {value path} {
    if {![finite $value]} {
        puts stderr "bench: params: $path is not a finite number ($value)"
        exit 1
    }
    return [format %.10g $value]
}

# the loop model's figures, each "name = number"; an error or any other line fails the bench
proc run_model {command path args} {
    set failed [catch {exec env PYTHONPATH=[file join $::root python] python3 -m clockgen.model $command $path {*}$args 2>@ stderr} output]
    if {$failed} {
        puts stderr "bench: the model's $command failed: $output"
        exit 1
    }
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [finite $value]} {
            dict set found $name $value
        } elseif {[string trim $line] ne ""} {
            puts stderr "bench: unparsed line from the model's $command: $line"
            exit 1
        }
    }
    if {![dict size $found]} {
        puts stderr "bench: the model's $command printed no figure"
        exit 1
    }
    return $found
}

# codes the coarse sweep measures; the rest of the 64 follow from 1/f linear in the band capacitance
set coarse_codes {0 8 16 24 32 40 48 56 63}
# measured codes in the used range are this far apart at most
set fine_step 3

proc add_cpu {result} {
    set ::cpu [expr {$::cpu + [dict get $result cpu_s]}]
    return $result
}

# f at every code 0 to 63 from measured codes, 1/f interpolated linearly between neighbours
proc interpolated_curve {measured} {
    set codes [lsort -integer [dict keys $measured]]
    set curve {}
    for {set code 0} {$code < $::bands} {incr code} {
        set below [lindex $codes 0]
        set above [lindex $codes end]
        foreach known $codes {
            if {$known <= $code} {
                set below $known
            }
        }
        foreach known [lreverse $codes] {
            if {$known >= $code} {
                set above $known
            }
        }
        if {$below == $above} {
            lappend curve [dict get $measured $below]
            continue
        }
        set share [expr {double($code - $below) / ($above - $below)}]
        set period [expr {(1 - $share) / [dict get $measured $below] + $share / [dict get $measured $above]}]
        lappend curve [expr {1.0 / $period}]
    }
    return $curve
}

# codes whose frequency at vmid lies where some N from 8 to 16 can use it, widened by some codes each side
proc used_codes {curve residual {widen 2}} {
    set low [expr {8 * $::f_ref / (1 + $residual)}]
    set high [expr {16 * $::f_ref / (1 - $residual)}]
    set used {}
    set code 0
    foreach f $curve {
        if {$f >= $low && $f <= $high} {
            lappend used $code
        }
        incr code
    }
    if {![llength $used]} {
        puts stderr "bench: no band lies between [expr {$low / 1e6}] and [expr {$high / 1e6}] MHz"
        exit 1
    }
    return [list [expr {max(0, [lindex $used 0] - $widen)}] [expr {min($::bands - 1, [lindex $used end] + $widen)}]]
}

proc fine_codes {first last {step ""}} {
    if {$step eq ""} {
        set step $::fine_step
    }
    set codes {}
    for {set code $first} {$code < $last} {incr code $step} {
        lappend codes $code
    }
    lappend codes $last
    return $codes
}

proc nearest_code {curve hz} {
    set best 0
    set code 0
    foreach f $curve {
        if {abs($f - $hz) < abs([lindex $curve $best] - $hz)} {
            set best $code
        }
        incr code
    }
    return $best
}

# every key of the shared format but the temperature and noise sections; no bias section without its settling
proc loop_params {pumps filter window curve gains {bias_settle ""}} {
    set bands {}
    set code 0
    foreach f $curve {
        lappend bands [dict create band $code f_hz $f]
        incr code
    }
    set settle 0
    set gain_list {}
    foreach entry $gains {
        set settle [expr {max($settle, [dict get $entry settle_s])}]
        lappend gain_list [dict create band [dict get $entry band] f_hz [dict get $entry f_hz] \
            kv_hi_hz_per_v [dict get $entry kv_hi_hz_per_v] kv_lo_hz_per_v [dict get $entry kv_lo_hz_per_v]]
    }
    set logic [logic_counts]
    set params [dict create corner $::corner vdd_v $::vdd temp_c $::env(SIGNOFF_TEMP) f_ref_hz $::f_ref \
        pumps [dict create ip_unit_a [dict get $pumps ip_unit_a] ii_unit_a [dict get $pumps ii_unit_a] \
            prop_charge_gain [dict get $pumps prop_charge_gain] int_charge_gain [dict get $pumps int_charge_gain] \
            up_down_mismatch [dict get $pumps up_down_mismatch] reset_delay_s [dict get $pumps reset_delay_s]] \
        filter [dict create rp_ohm [dict get $filter rp_ohm] cp_f [dict get $filter cp_f] cint_f [dict get $filter cint_f]] \
        window [dict create vmid_v [dict get $window vmid_v] vth_lo_v [dict get $window vth_lo_v] vth_hi_v [dict get $window vth_hi_v]] \
        ring [dict create settle_s $settle bands $bands gains $gain_list] \
        logic $logic \
        codes [dict create prop_per_n 1 int_per_n 1] \
        accepted_residual [accepted_residual]]
    if {$bias_settle ne ""} {
        dict set params bias [dict create settle_s $bias_settle]
    }
    foreach key {prop_compliance_low_v prop_compliance_high_v} {
        if {[dict exists $pumps $key]} {
            dict set params pumps $key [dict get $pumps $key]
        }
    }
    return $params
}

# The proportional pump's output range: vprop driven by a source with up, then down, held on at code N. Each
# edge is where that current falls to 90 % of its value at vcm, returned relative to vcm; the model stops a
# pump that would drive vprop past it.
# The source ramps vprop from 0 to vdd and back at 1 V/ms, read every 10 mV. Each point is the mean of the two
# passes, and the bench fails where they differ by more than ramp_tolerance of the current at vcm (0.03 % at
# ff). reltol 1e-4 keeps the ramp within 0.01 % of a DC sweep at the 90 % line. A DC sweep fell back to gmin
# stepping at every point at ff (design notes).
set ramp_tolerance 0.002
proc pump_compliance {code} {
    set name pump_compliance
    set step 0.01
    set points_up [expr {round($::vdd / $step)}]
    set dt 1e-5
    set ramp [format %g [expr {$points_up * $dt}]]
    set deck [deck_head "proportional pump compliance, code $code"]
    # With vint and vprop on sources and nodesets on the ladder, direct Newton finds the bias; skipping it, as
    # the loads' other decks do, put every point of the former DC sweep through gmin stepping (56 s at tt).
    append deck [string map [list ".option noopiter\n" ""] [pump_loads vint vprop]]
    append deck [bus_sources prop $code 5]\n
    append deck [bus_sources int $code 5]\n
    # the integral pump into a stiff vint: into vmid's ladder tap it pulled vmid to 1.73 V at tt
    append deck "vup up 0 {vdd}\nvupb upb 0 0\nvdn dn 0 0\nvdnb dnb 0 {vdd}\n"
    append deck "vforce vprop 0 pwl(0 0 $ramp {vdd} [format %g [expr {2 * $ramp}]] 0)\nvhold vint 0 {vdd/2}\n"
    append deck "xcpp vdd 0 ibn0 up upb dn dnb prop0 prop1 prop2 prop3 prop4 vprop cp_prop\n"
    append deck "xcpi vdd 0 ibn1 up upb dn dnb int0 int1 int2 int3 int4 vint cp_int\n"
    append deck "xwindow vdd 0 vint ibn3 vth_lo vth_hi lo hi window\n"
    append deck ".nodeset v(vmid)={vdd/2} v(vcm)={vdd/2}\n.option reltol=1e-4\n"
    set run "tran $dt [format %g [expr {2 * $ramp}]] 0 $dt\n"
    # the first time point is the operating point; linearize leaves one point every 10 mV
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n$run"
    append deck "let op_vcm = v(vcm)\[0\]\necho value vcm = \$&op_vcm\n"
    append deck [op_lines {vmid v(vmid)}]
    append deck "linearize v(vprop) i(vforce)\nlet vp = v(vprop)\nlet iout = i(vforce)\nwrdata ${name}_up.dat vp iout\n"
    append deck "alter vup = 0\nalter vupb = $::vdd\nalter vdn = $::vdd\nalter vdnb = 0\n$run"
    append deck "linearize v(vprop) i(vforce)\nlet vp = v(vprop)\nlet iout = -i(vforce)\nwrdata ${name}_down.dat vp iout\n"
    append deck "rusage\n.endc\n.end\n"
    set found [characterise_run $name $deck vcm]
    set vcm [dict get $found vcm]
    check_operating_point $name [dict merge [dict create vcm $vcm] [op_values $name vmid]] [mid_levels {vmid vcm}]
    foreach side {up down} {
        set rows {}
        set data [open [file join $::dir ${name}_$side.dat]]
        gets $data
        while {[gets $data line] >= 0} {
            lappend rows [lrange $line 1 2]
        }
        close $data
        if {[llength $rows] != 2 * $points_up + 1} {
            puts stderr "bench: $name gave [llength $rows] points for $side, not [expr {2 * $points_up + 1}]: see [file join $::dir $name.log]"
            exit 1
        }
        # point k of the rising pass and point k of the falling pass lie at the same vprop
        set points {}
        set spread 0
        for {set k 0} {$k <= $points_up} {incr k} {
            lassign [lindex $rows $k] v rise
            lassign [lindex $rows end-$k] v_fall fall
            if {abs($v - $v_fall) > 1e-6} {
                puts stderr "bench: $name: the $side passes do not meet at $v V ($v_fall V)"
                exit 1
            }
            lappend points $v [expr {($rise + $fall) / 2}]
            set spread [expr {max($spread, abs($rise - $fall))}]
        }
        # current at vcm, then the last point either way that still holds 90 % of it
        set at_vcm 0
        foreach {v i} $points {
            if {$v <= $vcm} {
                set at_vcm $i
            }
        }
        if {$at_vcm <= 0} {
            puts stderr "bench: $name: the $side current at vcm is $at_vcm A, not into the pump's direction"
            exit 1
        }
        if {$spread > $::ramp_tolerance * $at_vcm} {
            puts stderr "bench: $name: the $side ramp's passes differ by $spread A, more than [expr {100 * $::ramp_tolerance}] % of $at_vcm A: the ramp is not slow enough"
            exit 1
        }
        set low $vcm
        set high $vcm
        foreach {v i} $points {
            if {$i >= 0.9 * $at_vcm} {
                set low [expr {min($low, $v)}]
                set high [expr {max($high, $v)}]
            }
        }
        dict set found ${side}_a $at_vcm
        dict set found ${side}_low_v $low
        dict set found ${side}_high_v $high
        dict set found ${side}_pass_spread_a $spread
    }
    # up charges vprop, so its limit is the top edge; down's is the bottom one
    dict set found compliance_high_v [expr {[dict get $found up_high_v] - $vcm}]
    dict set found compliance_low_v [expr {[dict get $found down_low_v] - $vcm}]
    return $found
}

# the band curve at vmid: a coarse sweep, then the codes that N = 8 to 16 can use, a few apart
proc measured_curve {{temp ""}} {
    set coarse [add_cpu [band_curve $::coarse_codes $temp coarse]]
    set curve [interpolated_curve [dict get $coarse f_hz]]
    lassign [used_codes $curve [accepted_residual]] first last
    set codes [fine_codes $first $last]
    set fine [add_cpu [band_curve $codes $temp]]
    set measured [dict merge [dict get $coarse f_hz] [dict get $fine f_hz]]
    return [list [interpolated_curve $measured] $first $last $codes]
}
