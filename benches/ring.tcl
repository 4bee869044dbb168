# ring bench: range and band overlap counted over the residual that the search accepts, and the gains at the band nearest 800 MHz

proc ring_bench {} {
    set cpu 0
    lassign [band_sweep sweep_lo vth_lo] low seconds
    set cpu [expr {$cpu + $seconds}]
    lassign [band_sweep sweep_hi vth_hi] high seconds
    set cpu [expr {$cpu + $seconds}]

    # f is linear in the tail current, so mid-window is the mean of the ends to well under a band step
    set mid {}
    foreach slow $low fast $high {
        lappend mid [expr {($slow + $fast) / 2}]
    }
    write_curve [file join $::dir tuning.txt] {vth_lo midpoint vth_hi} [list $low $mid $high]

    # band k runs faster than band k+1
    set overlap 1e99
    for {set code 0} {$code < $::bands - 1} {incr code} {
        set margin [expr {[lindex $high [expr {$code + 1}]] - [lindex $low $code]}]
        if {$margin < $overlap} {
            set overlap $margin
        }
    }
    set band [nearest_band $mid $::target_hz]
    lassign [gains $band] kv_hi kv_lo f_band seconds
    set cpu [expr {$cpu + $seconds}]

    figure f_low_mhz [tcl::mathfunc::min {*}$low]
    figure f_high_mhz [tcl::mathfunc::max {*}$high]
    figure band_overlap_mhz $overlap
    figure band_800 $band
    figure f_band_800_mhz $f_band
    figure kv_hi_mhz_per_v $kv_hi
    figure kv_lo_mhz_per_v $kv_lo
    figure cpu_s $cpu
    plot tuning [file join $::dir tuning.txt] [file join $::dir tuning_${::corner}_[expr {round($::env(SIGNOFF_TEMP))}].png] \
        "ring bench, schematic, $::corner at $::env(SIGNOFF_TEMP) C"
}
