source [file join $::root benches characterise.tcl]

proc model_bench {} {
    set ::cpu 0
    set filter [add_cpu [filter_values]]
    set pumps [add_cpu [pump_figures $::divide $::divide]]
    set compliance [add_cpu [pump_compliance $::divide]]
    dict set pumps prop_compliance_low_v [dict get $compliance compliance_low_v]
    dict set pumps prop_compliance_high_v [dict get $compliance compliance_high_v]
    set window [add_cpu [window_points]]
    lassign [measured_curve] curve first last codes
    set gains {}
    set measured {}
    foreach hz {400e6 800e6} {
        set band [expr {$first + [nearest_code [lrange $curve $first $last] $hz]}]
        if {$band ni $measured} {
            lappend measured $band
            lappend gains [add_cpu [band_gains $band "" {vint vprop} [lindex $curve $band]]]
        }
    }
    set bias [add_cpu [bias_settle 63 [lindex $curve 63]]]
    set params [loop_params $pumps $filter $window $curve $gains [dict get $bias settle_s]]
    set path [file join $::dir params.json]
    write_params $path $params [concat $::param_keys pumps.prop_compliance_low_v pumps.prop_compliance_high_v]
    set dynamics [run_model dynamics $path]
    set lock [run_model lock_time $path]
    foreach {name} {bandwidth_min_mhz bandwidth_max_mhz phase_margin_min_deg} {
        if {![dict exists $dynamics $name]} {
            puts stderr "bench: the model's dynamics gave no $name"
            exit 1
        }
    }
    if {![dict exists $lock lock_time_us]} {
        puts stderr "bench: the model's lock_time gave no lock_time_us"
        exit 1
    }
    dict for {name value} $dynamics {
        figure $name $value
    }
    dict for {name value} $lock {
        figure $name $value
    }
    foreach key {ip_unit_a ii_unit_a prop_charge_gain int_charge_gain up_down_mismatch reset_delay_s
            prop_compliance_low_v prop_compliance_high_v} {
        figure $key [dict get $pumps $key]
    }
    foreach key {rp_ohm cp_f cint_f} {
        figure $key [dict get $filter $key]
    }
    figure band_first $first
    figure band_last $last
    foreach entry $gains {
        set band [dict get $entry band]
        figure f_band_${band}_mhz [expr {[dict get $entry f_hz] / 1e6}]
        foreach key {kv_hi_hz_per_v kv_lo_hz_per_v settle_hi_s settle_lo_s} {
            figure ${key}_$band [dict get $entry $key]
        }
    }
    figure bias_settle_s [dict get $bias settle_s]
    figure cpu_s $::cpu
}
