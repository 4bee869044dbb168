# the transistor loop of one mismatch sample, started in lock
source [file join $::root benches loop.tcl]

# Every deck of a sample holds the same devices in the same order, so the seed gives each deck the same mismatch.
# The coarse band search runs the oscillator alone, whose devices draw other values; it only picks the band.
proc tuning_run {name band vint vcm stop} {
    set settings [dict create name $name stop $stop hold 1 saves v(xdut.vmid)]
    if {$vint eq ""} {
        dict set settings release $stop
    } else {
        dict set settings vint $vint
        dict set settings vprop $vcm
    }
    set seconds [loop_deck transistor $band $settings]
    set found [measure frequency [file join $::dir $name.dat] --node v(clk_out) --from 20e-9 --to $stop]
    return [list [expr {[dict get $found frequency_mhz] * 1e6}] $seconds]
}

proc lock_mismatch_bench {} {
    set tune_stop 45e-9
    set release 40e-9
    set settle_from 100e-9
    set stop 400e-9
    lassign [coarse_band $::target_hz] band curve seconds

    # preset frequency in the coarse band, the band again where it misses by more than half a band
    lassign [tuning_run tune_preset $band {} {} $tune_stop] f_preset cpu
    set seconds [expr {$seconds + $cpu}]
    set scale [expr {1.0 / ($f_preset * [lindex $curve $band])}]
    set scaled {}
    foreach value $curve {
        lappend scaled [expr {$value * $scale}]
    }
    set better [nearest_period $scaled [expr {1.0 / $::target_hz}]]
    if {$better != $band} {
        set band $better
        lassign [tuning_run tune_preset $band {} {} $tune_stop] f_preset cpu
        set seconds [expr {$seconds + $cpu}]
    }
    set vmid [mean_of [file join $::dir tune_preset.dat] v(xdut.vmid) 20e-9 $tune_stop]
    set vcm [mean_of [file join $::dir tune_preset.dat] v(xdut.vprop) 20e-9 $tune_stop]

    # The sample's own tuning: a second point from the plan's gain, then the line through both. Started with
    # preset low, the operating point can put the ring in a slow state (sample 5: 459 MHz at 7 mA, 803 MHz at
    # 4.7 mA with preset high), so a second trial on the other side of vmid is taken before giving up.
    set plan_gain 3.6e8
    set offset [expr {($::target_hz - $f_preset) / $plan_gain}]
    foreach side {1 -1} {
        set vint_trial [expr {$vmid + $side * $offset}]
        lassign [tuning_run tune_trial $band $vint_trial $vcm $tune_stop] f_trial cpu
        set seconds [expr {$seconds + $cpu}]
        set gain [expr {($f_trial - $f_preset) / ($vint_trial - $vmid)}]
        if {$gain > 0.3 * $plan_gain && $gain < 3 * $plan_gain} {
            break
        }
        puts stderr "bench: the trial at [format %.4f $vint_trial] V gave [format %.4g $f_trial] Hz, no tuning of a ring"
    }
    if {!($gain > 0.3 * $plan_gain && $gain < 3 * $plan_gain)} {
        puts stderr "bench: the sample's tuning gain [format %.3g $gain] Hz/V is no ring's"
        exit 1
    }
    set vint [expr {$vint_trial + ($::target_hz - $f_trial) / $gain}]
    figure preset_error_pct [expr {100 * ($f_preset / $::target_hz - 1)}]
    figure kv_hi_mhz_per_v [expr {$gain / 1e6}]
    figure vint_offset_mv [expr {1e3 * ($vint - $vmid)}]

    # Feedback edges of the trial run, stretched to 800 MHz, give the phase at release; the reference is
    # placed on the first edge after it.
    set fb [edge_times [file join $::dir tune_trial.dat] v(xdut.xpfd.fbclk) 10e-9 $tune_stop]
    set edge [expr {[lindex $fb end] * $f_trial / $::target_hz}]
    while {$edge < $release + 3e-9} {
        set edge [expr {$edge + $::t_ref}]
    }
    set shift [reference_shift [file join $::dir tune_trial.dat] $edge 0]

    # The correction takes the design's integral pump, 2.5 uA a code with all its charge reaching Cint. The
    # sample's own pump differs by its mismatch, a few percent of a correction that is itself small.
    set ii [expr {$::divide * 2.5e-6}]
    set filter [filter_values]
    set seconds [expr {$seconds + [dict get $filter cpu_s]}]
    set cint [dict get $filter cint_f]
    set seconds [expr {$seconds + [loop_deck transistor $band [dict create name lock stop $stop release $release \
        vint $vint vprop $vcm shift $shift]]}]
    # The sample settles toward its own balance point from the phase it was started at, so the window's phase
    # may move; the balance point read on each half of the window must agree. Started in lock, the phase error
    # spans a few ps, too little to fit the charge's slope against it as the loop bench does, so the correction
    # takes a slope of 1 (the loop bench fits 1.02 to 1.05 on the 3 MHz loop); the correction is printed beside the figure.
    set found [measure -partial balance [file join $::dir lock.dat] --ref v(xdut.xpfd.refclk) \
        --fb v(xdut.xpfd.fbclk) --vint v(xdut.vint) --vdd $::vdd --release $release --settle-from $settle_from \
        --settle-to [expr {$stop - 0.5e-9}] --end [expr {$stop - 0.5e-9}] --cint $cint --ii $ii --min-cycles 14 \
        --tolerance 1e-9 --drift-tolerance 1e-9 --balance-tolerance 100e-12 --balance-drift-tolerance 20e-12 --charge-slope 1]
    foreach name {slips window_cycles window_worst_ps phase_drift_ps phase_error_mean_ps charge_balance_ps balance_drift_ps
            static_phase_error_ps static_phase_error_signed_ps} {
        if {[dict exists $found $name]} {
            figure $name [dict get $found $name]
        }
    }
    figure band $band
    figure cpu_s $seconds
}
