# ring bench: range and band overlap counted over the residual that the search accepts, band steps, and the gains at the band nearest 800 MHz

# bands swept in groups of 16 codes, each transient with its own maximum step
set ring_group 16
set ring_steps 50
# the ring starts from its kick in about four cycles and settles within four more
set ring_lead_cycles 8

# one transient through codes first to first + count - 1 at vmid, each held for dwell
proc ring_group_sweep {name first count dwell step lead} {
    set deck [deck_head "band sweep at vmid, codes $first to [expr {$first + $count - 1}]"]
    append deck [oscillator vmid vcm]
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {($first >> $bit) & 1}]
        set points [format "0 %s" [expr {$level ? "{vdd}" : 0}]]
        set last $level
        for {set index 1} {$index < $count} {incr index} {
            set level [expr {(($first + $index) >> $bit) & 1}]
            if {$level != $last} {
                # 1 ns edges: sharper ones stall ngspice's step control
                set edge [expr {$lead + $index * $dwell}]
                append points [format " %.7g %s %.7g %s" $edge [expr {$last ? "{vdd}" : 0}] \
                    [expr {$edge + 1e-9}] [expr {$level ? "{vdd}" : 0}]]
                set last $level
            }
        }
        lappend lines "vband$bit band$bit 0 pwl($points)"
    }
    append deck [join $lines \n]\n
    append deck [bus_sources n $::divide 5]\n
    # a little past the last window, so that it lies inside the data
    set stop [expr {$lead + $count * $dwell + 0.2e-9}]
    append deck [format ".tran %.4g %.7g 0 %.4g\n.save v(clk_out)\n" $step $stop $step]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata $name.dat v(clk_out)\nrusage\n.endc\n.end\n"
    set seconds [run_ngspice $name $deck]
    # the 1 ns band edge and a cycle after it
    set skip [expr {1e-9 + $step * $::ring_steps}]
    set found [measure bands [file join $::dir $name.dat] --node v(clk_out) --band-start $lead \
        --band-step $dwell --count $count --skip $skip]
    set curve {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $found band${index}_mhz]} {
            puts stderr "bench: band [expr {$first + $index}] has no frequency in $name"
            exit 1
        }
        lappend curve [dict get $found band${index}_mhz]
    }
    return [list $curve $seconds]
}

# the two end bands at vmid, at a step fine enough for 2 GHz; 1/f is close to linear in the band code
proc ring_ends {} {
    set step [expr {0.5e-9 / $::ring_steps}]
    set deck [deck_head "end bands at vmid"]
    append deck [oscillator vmid vcm]
    set last [expr {$::bands - 1}]
    set edge 9e-9
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($last >> $bit) & 1} {
            append deck [format "vband$bit band$bit 0 pwl(0 0 %.7g 0 %.7g {vdd})\n" $edge [expr {$edge + 1e-9}]]
        } else {
            append deck "vband$bit band$bit 0 0\n"
        }
    }
    append deck [bus_sources n $::divide 5]\n
    # the slowest band is above 330 MHz at every corner: three of its cycles fit in 9 ns
    set stop [expr {$edge + 1e-9 + 4.5e-9 + 9e-9}]
    append deck [format ".tran %.4g %.7g 0 %.4g\n.save v(clk_out)\n" $step $stop $step]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata ends.dat v(clk_out)\nrusage\n.endc\n.end\n"
    set seconds [run_ngspice ends $deck]
    set found [measure bands [file join $::dir ends.dat] --node v(clk_out) --band-start 0 \
        --band-step $edge --count 1 --skip 6e-9]
    if {![dict exists $found band0_mhz]} {
        puts stderr "bench: the end-band run gave no frequency for band 0"
        exit 1
    }
    set fast [dict get $found band0_mhz]
    set found [measure bands [file join $::dir ends.dat] --node v(clk_out) --band-start $edge \
        --band-step [expr {$stop - $edge}] --count 1 --skip 5.5e-9]
    if {![dict exists $found band0_mhz]} {
        puts stderr "bench: the end-band run gave no frequency for band $last"
        exit 1
    }
    return [list $fast [dict get $found band0_mhz] $seconds]
}

# every band at vmid, in groups; each group's step and dwell follow the periods that the end bands predict
proc ring_sweep {} {
    lassign [ring_ends] fast slow cpu
    set first_period [expr {1e-6 / $fast}]
    set slope [expr {(1e-6 / $slow - $first_period) / ($::bands - 1)}]
    set curve {}
    for {set first 0} {$first < $::bands} {incr first $::ring_group} {
        set period [expr {$first_period + $first * $slope}]
        set longest [expr {1.05 * ($first_period + ($first + $::ring_group - 1) * $slope)}]
        set step [expr {$period / $::ring_steps}]
        # the 1 ns edge, a cycle of settling, then three cycles of the group's slowest band
        set dwell [expr {1e-9 + $period + 3.0 * $longest}]
        set lead [expr {$::ring_lead_cycles * $period}]
        lassign [ring_group_sweep sweep[expr {$first / $::ring_group}] $first $::ring_group $dwell $step $lead] part seconds
        set cpu [expr {$cpu + $seconds}]
        lappend curve {*}$part
    }
    return [list $curve $cpu]
}

# steps of vint then vprop at one band; at 125 C the tail settles with a time constant of about 8 ns, so each
# step is read after 40 ns
proc ring_gains {band f_mhz} {
    set period [expr {1e-6 / $f_mhz}]
    set step [expr {$period / $::ring_steps}]
    set deck [deck_head "tuning gains at band $band"]
    append deck [oscillator vint vprop]
    append deck [bus_sources band $band 6]\n
    append deck [bus_sources n $::divide 5]\n
    append deck "vint vint vmid pwl(0 -25m 20n -25m 21n 25m)\n"
    append deck "vprop vprop vcm pwl(0 -50m 72n -50m 73n 50m)\n"
    append deck [format ".tran %.4g 124.2n 0 %.4g\n.save v(clk_out)\n" $step $step]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata gains.dat v(clk_out)\nrusage\n.endc\n.end\n"
    set seconds [run_ngspice gains $deck]
    set file [file join $::dir gains.dat]
    # the ring's start from its kick, then 40 ns after each step
    set first [measure bands $file --node v(clk_out) --band-start 0 --band-step 20e-9 --count 1 --skip 8e-9]
    set later [measure bands $file --node v(clk_out) --band-start 20e-9 --band-step 52e-9 --count 2 --skip 40e-9]
    set low [dict get $first band0_mhz]
    set high [dict get $later band0_mhz]
    set kv_hi [expr {($high - $low) / 0.05}]
    set kv_lo [expr {([dict get $later band1_mhz] - $high) / 0.1}]
    return [list $kv_hi $kv_lo $seconds]
}

proc ring_bench {} {
    set residual [accepted_residual]
    lassign [ring_sweep] curve cpu
    write_curve [file join $::dir tuning.txt] {vmid} [list $curve]

    # band k runs faster than band k+1; each is accepted within the residual about its frequency at vmid
    set overlap 1e99
    set least 1e99
    set greatest -1e99
    for {set code 0} {$code < $::bands - 1} {incr code} {
        set fast [lindex $curve $code]
        set slow [lindex $curve [expr {$code + 1}]]
        set margin [expr {$slow * (1 + $residual) - $fast * (1 - $residual)}]
        if {$margin < $overlap} {
            set overlap $margin
        }
        set step [expr {100.0 * ($fast / $slow - 1)}]
        if {$step < $least} {
            set least $step
        }
        if {$step > $greatest} {
            set greatest $step
        }
    }
    set band [nearest_band $curve $::target_hz]
    set f_band [lindex $curve $band]
    lassign [ring_gains $band $f_band] kv_hi kv_lo seconds
    set cpu [expr {$cpu + $seconds}]

    figure accepted_residual_pct [expr {100.0 * $residual}]
    figure f_low_mhz [expr {[tcl::mathfunc::min {*}$curve] * (1 - $residual)}]
    figure f_high_mhz [expr {[tcl::mathfunc::max {*}$curve] * (1 + $residual)}]
    figure band_overlap_mhz $overlap
    figure band_steps_monotonic [expr {$least > 0 ? 1 : 0}]
    figure band_step_min_pct $least
    figure band_step_max_pct $greatest
    figure band_800 $band
    figure f_band_800_mhz $f_band
    figure kv_hi_mhz_per_v $kv_hi
    figure kv_lo_mhz_per_v $kv_lo
    figure cpu_s $cpu
    plot tuning [file join $::dir tuning.txt] [file join $::dir tuning_${::corner}_[expr {round($::env(SIGNOFF_TEMP))}].png] \
        "ring bench ([netlist_origin]), $::corner at $::env(SIGNOFF_TEMP) C, vint at vmid"
}
