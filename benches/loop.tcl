# the loop at N = 16, every block on transistors (view transistor) or with the ring and divider
# behavioural and fitted at the corner (view behavioural, benches/behav.tcl)
source [file join $::root benches characterise.tcl]

# settings: name, stop, release, shift, step_at; vint and vprop start the loop there with preset low,
# hold keeps rst high; clk_out's gate opens at gate_at, or is open throughout; codes sets both pump codes
# (N by default); rises, where given, are the reference's rising edges in place of shift and step_at
proc loop_deck {view band settings} {
    set settings [dict merge {shift 0 step_at 1 release 100e-9 vint {} vprop {} hold 0 saves {} gate_at {}
        codes {} rises {}} $settings]
    dict with settings {}
    set deck [deck_head "closed loop ($view), N = $::divide, band $band"]
    if {$view eq "transistor"} {
        set top clockgen
        append deck ".include $::root/spice/clockgen.spice\n"
        # The ring starts from a kick. At ff neither direct Newton nor gmin stepping finds the operating point
        # without sending a resistor expression out of range; 1 Tohm from every node lets true gmin stepping
        # finish. It draws under 2 pA from vint, a femtosecond of static phase error. As in the driver's
        # oscillator, gm's pair sources get a nodeset and direct Newton is skipped (gm_nodeset).
        # gmin steps of 2, as the pump deck takes: with a 224 uA proportional pump, steps of 10 found Rp's false
        # root there at four of five crossings. KLU: the 300 ns loop deck at tt took 105 CPU-s against 129 with
        # Sparse 1.3, the same operating point and within 0.1 % of the iterations; these decks have no .noise.
        append deck ".ic v(xdut.p0)={vdd-0.05} v(xdut.q0)={vdd-0.25}\n.option rshunt=1e12 noopiter gminfactor=2 klu\n"
        append deck [gm_nodeset xdut.]\n
        set control ""
    } else {
        set top clockgen_behav
        append deck ".include [fit_file]\n.include $::root/spice/clockgen_behav.spice\n.include $::root/behav/div_behav.spice\n"
        set control "pre_osdi [need CLOCKGEN_OSDI]\n"
    }
    append deck "vdd vdd 0 {vdd}\nven en 0 {vdd}\n"
    set fall [expr {$release + 1e-9}]
    # The filter's levels start from nodesets at mid-supply, as the pump deck's do: once gmin stepping landed on a
    # false root of the kit's resistor expressions without them (vmid -1.07 V, vint -1.04 V).
    set design [mid_levels {vmid vcm vint vprop}]
    if {$vint eq ""} {
        append deck "vpreset preset 0 pwl(0 {vdd} $release {vdd} $fall 0)\n"
        append deck ".nodeset v(xdut.vmid)={vdd/2} v(xdut.vcm)={vdd/2} v(xdut.vint)={vdd/2} v(xdut.vprop)={vdd/2}\n"
    } else {
        # Started in lock: vint and vprop from the operating point, preset never asserted. Without vprop's
        # value the operating point finds a false root of Rp's resistor expression, above the supply.
        append deck "vpreset preset 0 0\n.ic v(xdut.vint)=$vint v(xdut.vprop)=$vprop\n"
        append deck ".nodeset v(xdut.vmid)={vdd/2} v(xdut.vcm)={vdd/2}\n"
        dict set design vint $vint
        dict set design vprop $vprop
    }
    if {$hold} {
        append deck "vrst rst 0 {vdd}\n"
    } else {
        append deck "vrst rst 0 pwl(0 {vdd} $release {vdd} $fall 0)\n"
    }
    # the tail filter is in from the start: the loop starts from the operating point, settled
    append deck "vbypass bypass 0 0\n"
    if {$gate_at eq ""} {
        append deck "vgate gate 0 {vdd}\n"
    } else {
        append deck "vgate gate 0 pwl(0 0 $gate_at 0 [expr {$gate_at + 1e-9}] {vdd})\n"
    }
    append deck [bus_sources band $band 6]\n
    append deck [bus_sources n $::divide 5]\n
    if {$codes eq ""} {
        set codes $::divide
    }
    append deck [bus_sources prop $codes 5]\n
    append deck [bus_sources int $codes 5]\n
    if {$rises eq ""} {
        append deck [reference $stop $shift $step_at 1e-9]
    } else {
        append deck [reference_edges $rises]
    }
    append deck "xdut vdd 0 ref_in en rst preset bypass band0 band1 band2 band3 band4 band5 n0 n1 n2 n3 n4\n"
    append deck "+ prop0 prop1 prop2 prop3 prop4 int0 int1 int2 int3 int4 clk_out div_out lo hi gate wide $top\n"
    append deck "vload vdd_load 0 {vdd}\nxload clk_out 0 0 vdd_load vdd_load clk_load sky130_fd_sc_hd__clkbuf_4\n"
    append deck "cload clk_load 0 20f\n"
    # 35 ps steps at most at every corner, 36 a cycle at 800 MHz: at 50 ps the detector read 3.3 ps rms of the
    # simulator's own timing noise on an ideal reference, and the spur at ff moved by 17 dB between 50 and 35 ps.
    # 25 ps (50 a cycle) costs 0.7 to 0.8 CPU-s a simulated ns, and the 3 MHz loop's settled window then
    # passes the 30 CPU-minutes a corner that one run may take.
    append deck ".tran 35p $stop 0 35p\n"
    set vectors {v(xdut.xpfd.refclk) v(xdut.xpfd.fbclk) v(clk_out) v(xdut.vint) v(xdut.vprop) i(vdd)}
    foreach vector $saves {
        if {$vector ni $vectors} {
            lappend vectors $vector
        }
    }
    set levels {vmid v(xdut.vmid) vcm v(xdut.vcm) vint v(xdut.vint) vprop v(xdut.vprop)}
    set kept $vectors
    foreach vector [dict values $levels] {
        if {$vector ni $kept} {
            lappend kept $vector
        }
    }
    append deck ".save $kept\n"
    append deck ".control\n${control}set wr_singlescale\nset wr_vecnames\nrun\n[op_lines $levels]"
    append deck "wrdata $name.dat $vectors\nrusage\n.endc\n.end\n"
    # A false root of the resistor expressions (sample 1 of lock_mismatch at tt, its preset deck at band 11: nodes
    # of the bias block at -14.6 kV, the ring's low-gain line at 215 V) leaves the transient to recover in the
    # window that the deck measures. gmin steps of 3 found the true root there; the deck is stopped at its initial
    # solution and runs once more with them.
    set rails [expr {$view eq "transistor" ? $::rails_margin : ""}]
    set seconds [run_ngspice $name $deck $rails]
    if {$view eq "transistor"} {
        set off [op_off_rails $name $::rails_margin]
        if {$off ne ""} {
            puts stderr "bench: $name started on a false root ([lrange $off 0 1] V and [expr {[llength $off] / 2 - 1}] more); run again with gmin steps of 3"
            set deck [string map {gminfactor=2 gminfactor=3} $deck]
            set seconds [expr {$seconds + [run_ngspice $name $deck $rails]}]
            set off [op_off_rails $name $::rails_margin]
        }
        if {$off ne ""} {
            puts stderr "bench: $name started on a false root: [lrange $off 0 1] V and [expr {[llength $off] / 2 - 1}] more nodes beyond the rails"
            exit 1
        }
    }
    check_operating_point $name [op_values $name [dict keys $levels]] $design
    return $seconds
}

# reference shift that puts fb edge `edge` at lag behind the reference at the detector's pins;
# the reference pin's delay to the detector is taken from its first edge at 2 ns
proc reference_shift {file edge lag} {
    set ref [edge_times $file v(xdut.xpfd.refclk) 0 10e-9]
    set delay [expr {[lindex $ref 0] - 2e-9}]
    set shift [expr {fmod($edge - $lag - $delay - 2e-9, $::t_ref)}]
    if {$shift < 0} {
        set shift [expr {$shift + $::t_ref}]
    }
    return $shift
}

# The linear loop s^2 + Kp s + Ki, with Kp and Ki of the relative frequency per second of phase error, sets the
# run's windows. The lock window opens where the linear loop, started from this run's preset error and release
# lag, has come within settle_error of its balance for good, plus settle_slow slow time constants (below), and
# lasts window_s (33 or 34 reference cycles); the step comparison runs past_peak reference cycles beyond the
# overshoot's peak.
# The transistor loop settles faster than this model of it: at 25 ps steps the 1.4 MHz loop came within 5 ps at
# 0.49 (tt) and 0.43 (ff) of the model's time, and windows from 0.42 and 0.47 of it held (drift 9.4 and -7.2 ps).
# The 3 MHz loop, its lag clamped, keeps a slow tail toward a balance about 40 ps off: at ff a window from 0.5 of
# the model's time drifted 32.8 ps, and from 0.75 of it 23.0 ps (24.3 ps at tt), so the window opens at the
# model's whole time. The transistor loop's balance still sits 30 to 40 ps from the linear loop's, and the phase
# error closes that gap on the slow root, Ki/Kp: at tt (the CI run of 5d38df7 and the same bench alone) it moved
# from 12 to 31 ps in the window's first 0.2 us and drifted 21.8 ps across it, flat from 0.3 us on. The window
# therefore opens settle_slow slow time constants (Kp/Ki, 0.5 us at tt) after the model's time.
set settle_error 5e-12
set settle_slow 0.7
set window_s 0.67e-6
set past_peak 6
# the release lag's limit: a 2 ns pulse of the proportional pump (16 codes, 115 uA of charge gain) into Rp || Cp
# (18.3 kohm, 0.31 pF) moves vprop about 0.63 V, inside its compliance at tt (0.68 V up, 0.66 V down); 1.5 ns
# was the first loop's limit. tt and ff want 1.96 and 1.82 ns, and within 2 ns their windows open at 1.02 and
# 1.04 us, not 1.82 and 1.38 (signoff sim on the tree of 883bcb5 with this change, and the CI run of 6698448)
set lag_limit 2e-9

# time after release from which the phase error of the linear loop stays within threshold:
# e' = -(x + Kp e + y), y' = Ki e from e = lag, y = 0, with x the preset error (ring fast positive) and e the
# feedback's lag, stepped at 0.5 ns up to 20 us
proc linear_settle {kp ki x lag threshold} {
    set e $lag
    set y 0.0
    set dt 0.5e-9
    set last 0.0
    for {set k 0} {$k <= 40000} {incr k} {
        if {abs($e) > $threshold} {
            set last [expr {$k * $dt}]
        }
        set de [expr {-($x + $kp * $e + $y)}]
        set y [expr {$y + $ki * $e * $dt}]
        set e [expr {$e + $de * $dt}]
    }
    if {$last >= 19e-6} {
        puts stderr "bench: the linear loop (Kp $kp, Ki $ki per s) has not settled within 20 us"
        exit 1
    }
    return $last
}

# time from a reference phase step to the peak of the overshoot, where ref - fb is most negative: the linear
# loop r' = -Kp r - Ki x, x' = r from r = 1, x = 0, stepped at 0.1 ns
proc overshoot_time {kp ki} {
    set r 1.0
    set x 0.0
    set dt 0.1e-9
    for {set k 1} {$k <= 200000} {incr k} {
        set slope [expr {-$kp * $r - $ki * $x}]
        if {$r < 0 && $slope >= 0} {
            return [expr {$k * $dt}]
        }
        set r [expr {$r + $slope * $dt}]
        set x [expr {$x + $r * $dt}]
    }
    puts stderr "bench: the linear loop (Kp $kp, Ki $ki per s) has no overshoot within 20 us"
    exit 1
}

# the step response's most negative cycle, which must lie inside the compared cycles
proc overshoot_cycle {path} {
    if {[catch {open $path} handle]} {
        puts stderr "bench: cannot read $path"
        exit 1
    }
    gets $handle
    set least 1e99
    set at -1
    set count 0
    while {[gets $handle line] >= 0} {
        lassign $line cycle value
        if {![string is double -strict $value]} {
            puts stderr "bench: unparsed step response line in $path: $line"
            exit 1
        }
        if {$value < $least} {
            set least $value
            set at $cycle
        }
        incr count
    }
    close $handle
    return [list $at $count]
}

# pumps, filter and tuning gains from this run's own benches; the pumps' run includes the filter's
proc loop_parameters {band {view transistor}} {
    set pumps [pump_figures $::divide $::divide]
    set filter [dict replace [filter_values] cpu_s 0]
    if {$view eq "transistor"} {
        set gains [band_gains $band]
    } else {
        set gains [behav_gains $band]
    }
    return [list $pumps $filter $gains]
}

# the model's parameters from this run's own benches, as JSON
proc loop_model_parameters {path band curve pumps filter gains} {
    set bands {}
    for {set code 0} {$code < $::bands} {incr code} {
        lappend bands [format {{"band": %d, "f_hz": %.6e}} $code [expr {1.0 / [lindex $curve $code]}]]
    }
    set pump_keys {ip_unit_a ii_unit_a prop_charge_gain int_charge_gain up_down_mismatch reset_delay_s}
    set pump_items {}
    foreach key $pump_keys {
        lappend pump_items [format {"%s": %.6e} $key [dict get $pumps $key]]
    }
    set filter_items {}
    foreach key {rp_ohm cp_f cint_f} {
        lappend filter_items [format {"%s": %.6e} $key [dict get $filter $key]]
    }
    set gain [format {{"band": %d, "f_hz": %.6e, "kv_hi_hz_per_v": %.6e, "kv_lo_hz_per_v": %.6e}} $band \
        [dict get $gains f_hz] [dict get $gains kv_hi_hz_per_v] [dict get $gains kv_lo_hz_per_v]]
    set text "\{\n"
    append text [format {  "corner": "%s", "vdd_v": %s, "temp_c": %s, "f_ref_hz": %.6e,} $::corner $::vdd \
        [need SIGNOFF_TEMP] $::f_ref]\n
    append text "  \"pumps\": \{[join $pump_items {, }]\},\n"
    append text "  \"filter\": \{[join $filter_items {, }]\},\n"
    append text [format {  "ring": {"settle_s": %.6e, "bands": [%s], "gains": [%s]},} [dict get $gains settle_s] \
        [join $bands {, }] $gain]\n
    append text "  \"codes\": \{\"prop_per_n\": 1, \"int_per_n\": 1\}\n\}\n"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the model's figures; any error or unparsed line fails the bench
proc model_figures {command path arguments} {
    set line [list python3 -m clockgen.model $command $path {*}$arguments]
    if {[catch {exec env PYTHONPATH=[file join $::root python] {*}$line 2>@ stderr} output]} {
        puts stderr "bench: the model failed: $output"
        exit 1
    }
    set found [dict create]
    foreach row [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $row -> name value]} {
            dict set found $name $value
        } elseif {[string trim $row] ne ""} {
            puts stderr "bench: unparsed model line: $row"
            exit 1
        }
    }
    return $found
}

# the mean of a saved vector over a time span
proc mean_of {file node from to} {
    set data [open $file]
    gets $data header
    set column [lsearch -exact $header $node]
    set sum 0.0
    set count 0
    while {[gets $data line] >= 0} {
        set time [lindex $line 0]
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + [lindex $line $column]}]
            incr count
        }
    }
    close $data
    if {$column < 0 || $count == 0} {
        puts stderr "bench: no $node between $from and $to s in $file"
        exit 1
    }
    return [expr {$sum / $count}]
}

# the detector's pulse (up or dn) opens a window of the phase check; the chain's end clocks wide's flip-flop
set phase_check_nodes {opens v(xdut.xlockdet.pulse) closes v(xdut.xlockdet.sample)}

# lockdet's clean zones at the corner, in s, from the logic bench's table of them (tb/lockdet_zones.svh)
proc lockdet_zone {corner} {
    set path [file join $::root tb lockdet_zones.svh]
    if {[catch {open $path} handle]} {
        puts stderr "bench: cannot read $path"
        exit 1
    }
    set text [read $handle]
    close $handle
    set zone [dict create]
    foreach side {lag lead} {
        if {![regexp "function automatic real ${side}_zone_ns\\((.*?)endfunction" $text -> body]
                || ![regexp "CORNER_[string toupper $corner]:\\s*return\\s+(\[0-9.\]+);" $body -> value]} {
            puts stderr "bench: $path gives no $side zone at $corner"
            exit 1
        }
        dict set zone $side [expr {$value * 1e-9}]
    }
    return $zone
}

# clk_out's gate and the phase check in the loop run: no clk_out edge while the gate is closed, edges at the
# output rate once open, and no phase-check edge (wide) in the settled window; each miss fails the bench.
# The deck starts from an operating point with en high and the ring kicked, where clkgate's second flip-flop
# may sit at either state (at power-up en holds it clear), so the first 20 ns are counted apart.
proc gate_figures {file release gate_at settle_from step_at} {
    set startup [llength [edge_times $file v(clk_out) 0 20e-9 --none-allowed]]
    set closed [llength [edge_times $file v(clk_out) 20e-9 $gate_at --none-allowed]]
    set open [llength [edge_times $file v(clk_out) $settle_from $step_at --none-allowed]]
    set expected [expr {($step_at - $settle_from) * $::target_hz}]
    set acquiring [llength [edge_times $file v(wide) $release $settle_from --none-allowed]]
    set settled [llength [edge_times $file v(wide) $settle_from $step_at --none-allowed]]
    set level [mean_of $file v(wide) $settle_from $step_at]
    figure gate_at_us [expr {$gate_at * 1e6}]
    figure clk_out_edges_first_20ns $startup
    figure clk_out_edges_gated $closed
    figure clk_out_edges_window $open
    figure wide_rises_acquiring $acquiring
    figure wide_rises_window $settled
    figure wide_mean_window_v $level
    if {$closed != 0} {
        puts stderr "bench: clk_out gave $closed edges while its gate was closed"
        exit 1
    }
    if {abs($open - $expected) > 2} {
        puts stderr "bench: clk_out gave $open edges in the window where its gate was open, not about [format %.0f $expected]"
        exit 1
    }
    if {$settled != 0 || $level > 0.1 * $::vdd} {
        puts stderr "bench: the phase check (wide) rose $settled times in the settled window, mean [format %.3f $level] V"
        exit 1
    }
}

# The phase check over the whole run from release, at each of the logic's samples: a window whose pair lay
# beyond lockdet's clean zone plus 0.3 ns must read wide, one inside the zone by 0.3 ns clean. The acquisition
# carries errors of both kinds that the settled window does not.
proc acquisition_phase_check {file release stop} {
    set zone [lockdet_zone $::corner]
    set found [measure phase-check $file --ref v(xdut.xpfd.refclk) --fb v(xdut.xpfd.fbclk) --wide v(wide) \
        --opens [dict get $::phase_check_nodes opens] --closes [dict get $::phase_check_nodes closes] \
        --vdd $::vdd --from $release --to $stop --lag-zone [dict get $zone lag] \
        --lead-zone [dict get $zone lead] --margin 0.3e-9 --table [file join $::dir phase_check.txt]]
    foreach name {samples samples_beyond misses_beyond samples_inside misses_inside undecided} {
        if {![dict exists $found $name]} {
            puts stderr "bench: the phase-check measurement gave no $name"
            exit 1
        }
        figure wide_$name [dict get $found $name]
    }
    dict with found {}
    set misses {}
    if {$misses_beyond > 0} {
        lappend misses "$misses_beyond of $samples_beyond samples beyond the zone read clean"
    }
    if {$misses_inside > 0} {
        lappend misses "$misses_inside of $samples_inside samples inside the zone read wide"
    }
    if {$undecided > 0} {
        lappend misses "$undecided samples between 0.2 and 0.8 of the supply"
    }
    if {[llength $misses]} {
        puts stderr "bench: the phase check over the acquisition: [join $misses {; }]"
        exit 1
    }
}

proc loop_bench {{view transistor}} {
    if {$view eq "transistor"} {
        lassign [coarse_band $::target_hz] band curve seconds
    } else {
        # the behavioural ring's bands are its fitted law
        lassign [behav_band $::target_hz] band curve seconds
    }
    set release 100e-9

    # The divider has no reset, so the feedback phase at release is whatever the free-running ring left.
    # A first run up to release finds it and measures the preset frequency. Where the measured band is not the
    # nearest by the coarse curve scaled by its miss, that band is run and measured in turn, up to three bands;
    # the band kept is always one measured here, the one nearest the target of those measured.
    # The behavioural ring follows its law exactly, so only the transistor ring is searched again.
    set runs [expr {$view eq "transistor" ? 3 : 1}]
    set tried [dict create]
    while 1 {
        set start start_$band
        set seconds [expr {$seconds + [loop_deck $view $band [dict create name $start stop $release release $release]]}]
        set fb [edge_times $start.dat v(xdut.xpfd.fbclk) 30e-9 $release]
        if {[llength $fb] < 3} {
            puts stderr "bench: the divider gave fewer than three edges before release"
            exit 1
        }
        set measured [expr {([lindex $fb end] - [lindex $fb 0]) / ([llength $fb] - 1) / $::divide}]
        dict set tried $band [list $measured $fb]
        set scale [expr {$measured / [lindex $curve $band]}]
        set scaled {}
        foreach value $curve {
            lappend scaled [expr {$value * $scale}]
        }
        set better [nearest_period $scaled [expr {1.0 / $::target_hz}]]
        if {$better == $band || [dict exists $tried $better] || [dict size $tried] >= $runs} {
            break
        }
        set band $better
    }
    set miss 1e99
    dict for {code run} $tried {
        set error [expr {abs(1.0 / ([lindex $run 0] * $::target_hz) - 1)}]
        if {$error < $miss} {
            set miss $error
            set band $code
        }
    }
    lassign [dict get $tried $band] measured fb
    set start start_$band
    set scaled {}
    foreach value $curve {
        lappend scaled [expr {$value * $measured / [lindex $curve $band]}]
    }
    figure bands_measured [dict size $tried]
    set curve $scaled
    lassign [loop_parameters $band $view] pumps filter gains
    foreach part [list $pumps $filter $gains] {
        set seconds [expr {$seconds + [dict get $part cpu_s]}]
    }

    # The preset frequency error x leaves a slow mode of the loop, decaying with the zero, unless the phase error
    # at release is x*lambda/Ki, with lambda the fast root of s^2 + Kp s + Ki (Kp, Ki of the relative frequency per
    # second of phase error). The feedback is placed there, within lag_limit: a longer pulse drives vprop out of
    # the pump's compliance, where the loop slows down.
    set error [expr {1.0 / ($measured * $::target_hz) - 1}]
    set ii [expr {$::divide * [dict get $pumps ii_unit_a] * [dict get $pumps int_charge_gain]}]
    set ip [expr {$::divide * [dict get $pumps ip_unit_a] * [dict get $pumps prop_charge_gain]}]
    set per_cycle [expr {$::target_hz * $::t_ref}]
    set kp [expr {$ip * [dict get $filter rp_ohm] * [dict get $gains kv_lo_hz_per_v] / $per_cycle}]
    set ki [expr {$ii * [dict get $gains kv_hi_hz_per_v] / ([dict get $filter cint_f] * $per_cycle)}]
    set root [expr {-($kp + sqrt(max(0.0, $kp * $kp - 4 * $ki))) / 2}]
    set wanted [expr {$error * $root / $ki}]
    set lag [expr {max(-$::lag_limit, min($::lag_limit, $wanted))}]
    figure preset_error_pct [expr {100 * $error}]
    figure release_lag_ps [expr {$lag * 1e12}]

    # The run's windows follow the linear loop from this run's preset error and lag. Where the lag is clamped,
    # part of the slow mode is left and the window starts later for it (ss on the drawn ring: wanted -5.2 ns,
    # the phase still drifting 26.6 ps over a window from 2.3 us).
    set linear [linear_settle $kp $ki $error $lag $::settle_error]
    set slow [expr {$kp / $ki}]
    set settle_from [expr {$release + $::t_ref * ceil(($linear + $::settle_slow * $slow) / $::t_ref)}]
    set step_near [expr {$settle_from + $::window_s}]
    set peak [overshoot_time $kp $ki]
    set step_cycles [expr {max(22, int(ceil($peak / $::t_ref)) + $::past_peak)}]
    figure loop_kp_per_us [expr {$kp * 1e-6}]
    figure loop_ki_per_us2 [expr {$ki * 1e-12}]
    figure linear_settle_us [expr {$linear * 1e6}]
    figure overshoot_peak_ns [expr {$peak * 1e9}]
    figure settle_from_us [expr {$settle_from * 1e6}]

    # Release falls 3 ns before the first pair of edges, so that the detector never starts on a reference edge
    # whose feedback edge came before release. The free-running ring is the same up to any later release.
    set period [expr {[lindex $fb end] - [lindex $fb end-1]}]
    set next [lindex $fb end]
    while {min($next, $next - $lag) < $release + 3e-9} {
        set next [expr {$next + $period}]
    }
    set release [expr {min($next, $next - $lag) - 3e-9}]
    set shift [reference_shift $start.dat $next $lag]

    # the step falls midway between reference edges, so each edge is clearly before or after it
    set step_at [expr {2e-9 + $shift + $::t_ref * (round(($step_near - 2e-9 - $shift) / $::t_ref) - 0.5)}]
    set stop [expr {$step_at + ($step_cycles + 1.5) * $::t_ref}]

    # clk_out's gate opens halfway from release to the settled window, as the logic's would once locked
    set gate_at [expr {$release + ($settle_from - $release) / 2}]
    set seconds [expr {$seconds + [loop_deck $view $band [dict create name loop stop $stop release $release \
        shift $shift step_at $step_at gate_at $gate_at saves [list v(wide) {*}[dict values $::phase_check_nodes]]]]}]
    gate_figures [file join $::dir loop.dat] $release $gate_at $settle_from $step_at
    acquisition_phase_check [file join $::dir loop.dat] $release $stop
    set found [measure -partial loop [file join $::dir loop.dat] --ref v(xdut.xpfd.refclk) --fb v(xdut.xpfd.fbclk) \
        --vint v(xdut.vint) --out v(clk_out) --supply i(vdd) --vdd $::vdd --release $release \
        --settle-from $settle_from --settle-to [expr {$step_at - 1e-9}] --end [expr {$stop - 0.5e-9}] \
        --cint [dict get $filter cint_f] --ii $ii --balance-tolerance 100e-12 --charge-slope fit --step-at $step_at \
        --step-cycles $step_cycles --step-out [file join $::dir step.txt]]
    # An unlocked loop has no static phase error or spur; those rows then read as unmeasured. The balance
    # point is read to a few percent of the charge-balance correction, so a correction of up to 100 ps is read.
    if {![dict exists $found locked]} {
        puts stderr "bench: the loop measurement gave no lock figure"
        exit 1
    }
    foreach name {locked slips window_cycles window_worst_ps phase_drift_ps phase_error_mean_ps charge_slope
            charge_slope_cycles charge_slope_error_pct charge_balance_ps balance_drift_ps static_phase_error_ps
            static_phase_error_signed_ps ref_spur_dbc power_mw ref_period_rms_ps ref_period_peak_ps} {
        if {[dict exists $found $name]} {
            figure $name [dict get $found $name]
        }
    }
    figure band $band

    # the model's response to the same step, with this run's parameters
    if {![dict exists $found step_cycles]} {
        puts stderr "bench: no step response was measured"
        exit 1
    }
    lassign [overshoot_cycle [file join $::dir step.txt]] peak_cycle step_count
    if {$peak_cycle > $step_count - 3} {
        puts stderr "bench: the step comparison's $step_count cycles end before the overshoot's peak (cycle $peak_cycle)"
        exit 1
    }
    figure step_cycles $step_count
    figure step_peak_cycle $peak_cycle
    set params [file join $::dir params.json]
    loop_model_parameters $params $band $curve $pumps $filter $gains
    set compared [model_figures compare $params [list --n $::divide --band $band --step-s 1e-9 \
        --measured [file join $::dir step.txt]]]
    foreach name {step_agreement_pct step_rms_measured_ps step_rms_model_ps} {
        if {![dict exists $compared $name]} {
            puts stderr "bench: the model's comparison gave no $name"
            exit 1
        }
        figure $name [dict get $compared $name]
    }
    figure cpu_s $seconds
    set title [expr {$view eq "transistor" ? "transistor loop, [netlist_origin]" : "behavioural ring and divider, other blocks schematic"}]
    plot lock [file join $::dir loop.dat] [file join $::dir lock_${view}_$::corner.png] "$title, $::corner, N = $::divide, band $band"
}
