source [file join $::root benches characterise.tcl]

set drift_temps {-40 27 125}
# codes beyond the used range at the corner's temperature, for the bands' drift to either end (about 2 %
# a code near 800 MHz against a drift span of 2 to 3 % from -40 to 125 C), and the spacing of measured codes
set drift_widen 4
set drift_step 4

proc drift_bench {} {
    set ::cpu 0
    set corner_temp $::env(SIGNOFF_TEMP)
    if {$corner_temp ni $::drift_temps} {
        puts stderr "bench: the corner's temperature $corner_temp C is not one of $::drift_temps"
        exit 1
    }
    # the model's loop needs the corner's pumps, filter and gains as well
    set filter [add_cpu [filter_values $corner_temp]]
    set pumps [add_cpu [pump_figures $::divide $::divide $corner_temp]]
    set coarse [add_cpu [band_curve $::coarse_codes $corner_temp coarse]]
    lassign [used_codes [interpolated_curve [dict get $coarse f_hz]] [accepted_residual] $::drift_widen] first last
    set codes [fine_codes $first $last $::drift_step]

    # the corner's own temperature first: its curve picks the band nearest 800 MHz for Kv_hi at every temperature
    set order [concat [list $corner_temp] [lsearch -all -inline -not $::drift_temps $corner_temp]]
    foreach temp $order {
        set fine [add_cpu [band_curve $codes $temp]]
        set measured [dict get $fine f_hz]
        if {$temp == $corner_temp} {
            set measured [dict merge [dict get $coarse f_hz] $measured]
            set corner_curve [interpolated_curve $measured]
            set band [expr {$first + [nearest_code [lrange $corner_curve $first $last] $::target_hz]}]
        }
        set curve($temp) [lrange [interpolated_curve $measured] $first $last]
        set inputs [expr {$temp == $corner_temp ? {vint vprop} : {vint}}]
        set f_band [lindex $curve($temp) [expr {$band - $first}]]
        set gains($temp) [add_cpu [band_gains $band $temp $inputs $f_band]]
        set window($temp) [add_cpu [window_points $temp]]
    }
    set temperature [dict create temps_c $::drift_temps]
    foreach key {kv_hi_hz_per_v vth_lo_v vth_hi_v vmid_v hysteresis_v} {
        set series($key) {}
    }
    foreach temp $::drift_temps {
        lappend series(kv_hi_hz_per_v) [dict get $gains($temp) kv_hi_hz_per_v]
        foreach key {vth_lo_v vth_hi_v vmid_v hysteresis_v} {
            lappend series($key) [dict get $window($temp) $key]
        }
    }
    set bands {}
    for {set code $first} {$code <= $last} {incr code} {
        set f {}
        foreach temp $::drift_temps {
            lappend f [lindex $curve($temp) [expr {$code - $first}]]
        }
        lappend bands [dict create band $code f_hz $f]
    }
    dict set temperature bands $bands
    foreach key {kv_hi_hz_per_v vth_lo_v vth_hi_v vmid_v hysteresis_v} {
        dict set temperature $key $series($key)
    }

    set params [loop_params $pumps $filter $window($corner_temp) $corner_curve [list $gains($corner_temp)]]
    dict set params temperature $temperature
    set path [file join $::dir params.json]
    set keys [lsearch -all -inline -not $::param_keys bias.*]
    lappend keys temperature.temps_c temperature.bands temperature.kv_hi_hz_per_v temperature.vth_lo_v \
        temperature.vth_hi_v temperature.vmid_v temperature.hysteresis_v
    write_params $path $params $keys
    set drift [run_model drift $path]
    foreach name {margin_mv lock_held} {
        if {![dict exists $drift $name]} {
            puts stderr "bench: the model's drift gave no $name"
            exit 1
        }
    }
    dict for {name value} $drift {
        figure $name $value
    }
    foreach temp $::drift_temps {
        set label [string map {- m} $temp]
        figure f_band_800_t${label}_mhz [expr {[dict get $gains($temp) f_hz] / 1e6}]
        figure kv_hi_t${label}_mhz_per_v [expr {[dict get $gains($temp) kv_hi_hz_per_v] / 1e6}]
        foreach key {vth_lo_v vth_hi_v vmid_v hysteresis_v} {
            figure [string map {_v ""} $key]_t${label}_mv [expr {[dict get $window($temp) $key] * 1e3}]
        }
    }
    figure band_800 $band
    figure band_first $first
    figure band_last $last
    figure cpu_s $::cpu
}
