# Bring-up: clockgen_ctrl, its bus master and the C driver in one d_cosim model (built by make bringup-behav), around
# the loop at N = 16. View behavioural (bringup_bench): the ring and divider behavioural and every other block on
# transistors, in two runs, the corner's fit (lock, then illegal N) and that fit scaled so that no band reaches the
# target. View transistor (bringup_transistor_bench): the loop of spice/clockgen.spice, lock plan only.
# CLOCKGEN_BRINGUP_STOP_US cuts the runs short; such a run checks its start and reports the rest as not run.
source [file join $::root benches behav_fit.tcl]

# power-on reset, and the limit of each run: the specification's lock time
set bringup_reset 200e-9
set bringup_stop 30e-6
# vprop - vcm and vint - vmid at the search's end, V
set bringup_hold_limit 10e-3
# a trial's count margin from its decision beyond which the search must follow the fit's law
set bringup_trial_margin 0.05
# largest time step: the loop bench's on transistors (finding 37), 50 ps on the behavioural ring
# 50 ps at most on both views: the search counts frequency and the lock check's zone is 1 ns, where the loop
# bench's 35 ps serves its phase figures; 35 ps would take the transistor start-up past 4 CPU-hours
set bringup_step {transistor 50e-12 behavioural 50e-12}
# the fastest band at vmid, as a fraction of the target, in the unreachable run
set bringup_unreachable 0.7

# the unreachable run's fit: the corner's fit with every period of the band law divided by scale, and the gains'
# reference frequency multiplied by it, so that every band and its gains move together
proc unreachable_fit {source scale path} {
    set card [read_fit $source]
    set handle [open $source]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -indices {\n\.model ring_va ring_osc((?:\n\+[^\n]*)+)} $text -> block]} {
        puts stderr "bench: $source has no model card ring_va"
        exit 2
    }
    lassign $block first last
    set lines {}
    foreach line [split [string range $text $first $last] \n] {
        set tokens {}
        foreach token [split $line " "] {
            if {[regexp {^(\w+)=} $token -> name]} {
                if {$name in $::law_names} {
                    set token $name=[expr {[dict get $card $name] / $scale}]
                } elseif {$name eq "f_fit"} {
                    set token $name=[expr {[dict get $card $name] * $scale}]
                }
            }
            lappend tokens $token
        }
        lappend lines [join $tokens " "]
    }
    set handle [open $path w]
    puts $handle "* $source with every band scaled by $scale"
    puts -nonewline $handle [string replace $text $first $last [join $lines \n]]
    close $handle
}

# the fastest band at vmid by the corner's fitted law
proc fastest_band_hz {source} {
    set card [read_fit $source]
    set fastest 0.0
    for {set code 0} {$code < $::bands} {incr code} {
        set fastest [expr {max($fastest, 1.0 / [law_period $card $code])}]
    }
    return $fastest
}

# a run of ngspice under time, with the driver's failure patterns; process CPU seconds and analysis seconds
proc bringup_ngspice {name deck} {
    set path [file join $::dir $name.sp]
    set log [file join $::dir $name.log]
    set cpu [file join $::dir $name.cpu]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    file delete $cpu
    if {[catch {exec /usr/bin/time -f {%U %S} -o $cpu ngspice -b $path >& $log} message]} {
        # ngspice exits non-zero on some warnings too; the log decides below
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{(?m)^\s*Error\M} {(?m)^\s*error:} {Timestep too small} {simulation\(s\) aborted} {(?m)^Fatal}
            {Cannot open shared library} {d_cosim failed}} {
        if {[regexp -- $pattern $text]} {
            puts stderr "bench: ngspice failed in $name: see $log"
            exit 1
        }
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> analysis]} {
        puts stderr "bench: $name printed no analysis time: see $log"
        exit 1
    }
    if {[catch {open $cpu} handle]} {
        puts stderr "bench: $name has no CPU time"
        exit 1
    }
    set times [read $handle]
    close $handle
    if {![regexp {^([0-9.]+) ([0-9.]+)\s*$} $times -> user system]} {
        puts stderr "bench: unparsed CPU time of $name: $times"
        exit 1
    }
    return [dict create text $text analysis_s $analysis cpu_s [expr {$user + $system}]]
}

# the run's stop time: the plan's limit, or CLOCKGEN_BRINGUP_STOP_US
proc bringup_stop_time {} {
    if {![info exists ::env(CLOCKGEN_BRINGUP_STOP_US)] || $::env(CLOCKGEN_BRINGUP_STOP_US) eq ""} {
        return [list $::bringup_stop 0]
    }
    set value $::env(CLOCKGEN_BRINGUP_STOP_US)
    if {![string is double -strict $value] || $value <= 0 || $value * 1e-6 > $::bringup_stop} {
        puts stderr "bench: CLOCKGEN_BRINGUP_STOP_US is not a time within the plan's [expr {$::bringup_stop * 1e6}] us: $value"
        exit 2
    }
    return [list [expr {$value * 1e-6}] 1]
}

# the plans to run, from CLOCKGEN_BRINGUP_PLANS where set
proc bringup_plans {known} {
    if {![info exists ::env(CLOCKGEN_BRINGUP_PLANS)] || $::env(CLOCKGEN_BRINGUP_PLANS) eq ""} {
        return $known
    }
    set plans $::env(CLOCKGEN_BRINGUP_PLANS)
    foreach plan $plans {
        if {$plan ni $known} {
            puts stderr "bench: CLOCKGEN_BRINGUP_PLANS names $plan, not one of $known"
            exit 2
        }
    }
    return $plans
}

# the logic's pins, most significant first as in tb/bringup_cosim.sv's vectors
set logic_inputs {ref_in rst_n div_out lo hi wide plan1 plan0}
set logic_outputs {en bypass preset rst clk_gate band5 band4 band3 band2 band1 band0 n4 n3 n2 n1 n0
    prop4 prop3 prop2 prop1 prop0 int4 int3 int2 int1 int0 done failed}
# the levels that the operating point and the search's end are read at
set bringup_levels {vprop v(xdut.vprop) vcm v(xdut.vcm) vint v(xdut.vint) vmid v(xdut.vmid) rpm v(xdut.xfilter.rpm)}

# The logic and the driver between adc and dac bridges around the loop; plan selects the program's cases, fit is
# the behavioural ring's card. The run stops when the program has finished, or at stop.
proc bringup_deck {name view plan fit osdi stop} {
    set deck [deck_head "bring-up: clockgen_ctrl, bus master and C driver in d_cosim, $view loop, plan $plan"]
    if {$view eq "transistor"} {
        set top clockgen
        append deck ".include $::root/spice/clockgen.spice\n"
    } else {
        set top clockgen_behav
        append deck ".include $fit\n.include $::root/spice/clockgen_behav.spice\n.include $::root/behav/div_behav.spice\n"
    }
    append deck "vdd vdd 0 {vdd}\n"
    append deck [reference $stop 0 1 0]
    set release [expr {$::bringup_reset + 1e-9}]
    append deck "vrst_n rst_n 0 pwl(0 0 $::bringup_reset 0 $release {vdd})\n"
    foreach bit {1 0} {
        append deck "vplan$bit plan$bit 0 [expr {($plan >> $bit) & 1 ? "{vdd}" : 0}]\n"
    }

    # the logic's inputs at half the supply; the reference is the same node that feeds the detector
    set digital_in [lmap pin $::logic_inputs {set pin d_$pin}]
    set digital_out [lmap pin $::logic_outputs {set pin d_$pin}]
    append deck "alogic_in \[[join $::logic_inputs]\]\n+ \[[join $digital_in]\] logic_in\n"
    append deck ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)\n"
    append deck "alogic \[[join $digital_in]\]\n+ \[[join $digital_out]\] logic\n"
    append deck ".model logic d_cosim(simulation=\"[need CLOCKGEN_BRINGUP_LIB]\" delay=100p)\n"
    append deck "alogic_out \[[join $digital_out]\]\n+ \[[join $::logic_outputs]\] logic_out\n"
    append deck ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)\n"

    append deck "xdut vdd 0 ref_in en rst preset bypass band0 band1 band2 band3 band4 band5 n0 n1 n2 n3 n4\n"
    append deck "+ prop0 prop1 prop2 prop3 prop4 int0 int1 int2 int3 int4 clk_out div_out lo hi clk_gate wide $top\n"
    append deck "vload vdd_load 0 {vdd}\nxload clk_out 0 0 vdd_load vdd_load clk_load sky130_fd_sc_hd__clkbuf_4\n"
    append deck "cload clk_load 0 20f\n"

    # The operating point: d_cosim holds every logic output at zero until the logic's first edge, so en, preset
    # and rst are low there and vprop floats; once Newton landed on the second root of Rp's resistor expression
    # (vprop 2.69 V, vcm -0.88 V, Rp's midpoint -46.7 V), which preset never broke. Steered as the loop deck is:
    # gmin stepping in steps of 2 with 1 Tohm from every node, gm's nodeset, vmid and vint from mid-supply, and
    # vprop, vcm and Rp's midpoint set there.
    # KLU on the transistor view, as the loop decks take it: the analog solve is 93 % of the start-up run's time
    # (perf, 24 December), and the behavioural view keeps Sparse 1.3, on which its recorded runs were made
    set solver [expr {$view eq "transistor" ? " klu" : ""}]
    append deck ".option rshunt=1e12 noopiter gminfactor=2$solver\n[gm_nodeset xdut.]\n"
    append deck ".nodeset v(xdut.vmid)={vdd/2} v(xdut.vint)={vdd/2}\n"
    append deck ".ic v(xdut.vprop)={vdd/2} v(xdut.vcm)={vdd/2} v(xdut.xfilter.rpm)={vdd/2}\n"
    if {$view eq "transistor"} {
        # The ring at rest does not start by itself and is still off at the operating point, so the power-up
        # bench's small steady pull on one node starts it once the logic enables the bias.
        append deck "ikick xdut.p0 0 0.2u\n"
        set control ""
    } else {
        set control "pre_osdi $osdi\n"
    }

    set step [dict get $::bringup_step $view]
    set vectors {v(en) v(bypass) v(preset) v(rst) v(clk_gate) v(wide) v(clk_out) v(done) v(div_out) v(band5) v(band4) v(band3) v(band2) v(band1) v(band0)}
    foreach vector [dict values $::bringup_levels] {
        lappend vectors $vector
    }
    append deck ".tran $step $stop 0 $step\n.save [join $vectors]\n"
    append deck ".control\n${control}stop when v(done) > [expr {$::vdd / 2.0}]\nrun\n"
    append deck [op_lines $::bringup_levels]
    append deck "print time\[length(time)-1\]\nrusage\nset wr_singlescale\nset wr_vecnames\nwrdata $name.dat [join $vectors]\n"
    append deck ".endc\n.end\n"
    return $deck
}

# The operating point against where the analog must start: vprop at vcm and vint at vmid within the bench
# driver's tolerance, and every level, Rp's midpoint among them, within the rails.
proc bringup_operating_point {name} {
    set found [op_values $name [dict keys $::bringup_levels]]
    set off {}
    dict for {label vector} $::bringup_levels {
        if {![dict exists $found $label] || ![finite [dict get $found $label]]} {
            puts stderr "bench: $name gave no operating-point value of $label"
            exit 1
        }
        set $label [dict get $found $label]
        if {[set $label] < -$::op_tolerance || [set $label] > $::vdd + $::op_tolerance} {
            lappend off [format "%s at %.4g V, outside the rails" $label [set $label]]
        }
    }
    foreach {a b} {vprop vcm vint vmid} {
        if {abs([set $a] - [set $b]) > $::op_tolerance} {
            lappend off [format "%s - %s %.4g V" $a $b [expr {[set $a] - [set $b]}]]
        }
    }
    figure ${name}_op_vprop_vcm_mv [expr {1e3 * ($vprop - $vcm)}]
    figure ${name}_op_vint_vmid_mv [expr {1e3 * ($vint - $vmid)}]
    figure ${name}_op_rpm_v $rpm
    figure ${name}_op_vcm_v $vcm
    figure ${name}_op_vmid_v $vmid
    if {[llength $off]} {
        puts stderr [format "bench: %s started from a false operating point: %s (tolerance %.0f mV)" $name \
            [join $off {, }] [expr {1e3 * $::op_tolerance}]]
        exit 1
    }
}

# The run's waveforms: when en rose, bias ended and the search ended, each band the search tried, and the levels
# at the search's end. The search's end is the last instant preset is high before it falls (lock) or before en
# falls (cal_fail, where preset stays high); a run cut short before either is read at its last point.
proc bringup_waveforms {name} {
    set names [concat time [list v(en) v(bypass) v(preset) v(div_out)] [lmap bit {5 4 3 2 1 0} {set bit v(band$bit)}] \
        [dict values $::bringup_levels]]
    set columns [read_columns [file join $::dir $name.dat] $names]
    set half [expr {$::vdd / 2.0}]
    set times [dict get $columns time]
    set en [dict get $columns v(en)]
    set bypass [dict get $columns v(bypass)]
    set preset [dict get $columns v(preset)]
    set bits [lmap bit {5 4 3 2 1 0} {dict get $columns v(band$bit)}]
    set divided [dict get $columns v(div_out)]
    set div_edges {}
    set count [llength $times]
    if {$count < 10} {
        puts stderr "bench: $name wrote [llength $times] points"
        exit 1
    }
    set en_rise ""
    set en_fall ""
    set bias_end ""
    set preset_fall ""
    set last_high ""
    set trials {}
    set spans {}
    set band ""
    set band_since 0
    for {set k 0} {$k < $count} {incr k} {
        set t [lindex $times $k]
        set e [expr {[lindex $en $k] > $half}]
        if {$k > 0} {
            set e_was [expr {[lindex $en $k-1] > $half}]
            if {$e && !$e_was && $en_rise eq ""} {
                set en_rise $t
            }
            if {!$e && $e_was && $en_rise ne ""} {
                set en_fall $t
                if {$preset_fall eq ""} {
                    set last_high [lindex $times $k-1]
                    set end_index [expr {$k - 1}]
                }
            }
            set d0 [lindex $divided $k-1]
            set d1 [lindex $divided $k]
            if {$d0 < $half && $d1 >= $half} {
                lappend div_edges [expr {[lindex $times $k-1] + ($t - [lindex $times $k-1]) * ($half - $d0) / ($d1 - $d0)}]
            }
            if {[lindex $bypass $k] < $half && [lindex $bypass $k-1] >= $half && $en_rise ne ""} {
                set bias_end $t
            }
            if {[lindex $preset $k] < $half && [lindex $preset $k-1] >= $half && $en_rise ne ""} {
                set preset_fall $t
                set last_high [lindex $times $k-1]
                set end_index [expr {$k - 1}]
            }
        }
        # a band code counts as tried once it has held 100 ns after bias
        set code 0
        foreach column $bits {
            set code [expr {2 * $code + ([lindex $column $k] > $half)}]
        }
        if {$code ne $band} {
            set band $code
            set band_since $t
            set band_listed 0
        } elseif {$bias_end ne "" && !$band_listed && $t - $band_since > 100e-9 && $t > $bias_end} {
            lappend trials $band
            lappend spans $band_since
            set band_listed 1
        }
    }
    set cut [expr {$last_high eq ""}]
    if {$cut} {
        set end_index [expr {$count - 1}]
        set last_high [lindex $times end]
    }
    set end_band 0
    foreach column $bits {
        set end_band [expr {2 * $end_band + ([lindex $column $end_index] > $half)}]
    }
    set levels [dict create]
    dict for {label vector} $::bringup_levels {
        dict set levels $label [lindex [dict get $columns $vector] $end_index]
    }
    # each trial's frequency from the divided clock, from 100 ns after its band was set to the next band or the end
    set trial_hz {}
    set ends [concat [lrange $spans 1 end] [lindex $times end]]
    foreach from $spans to [lrange $ends 0 [llength $spans]-1] {
        set inside {}
        foreach edge $div_edges {
            if {$edge >= $from + 100e-9 && $edge <= $to} {
                lappend inside $edge
            }
        }
        if {$to - $from < 200e-9} {
            # too short to read at the run's end
            lappend trial_hz ""
        } elseif {[llength $inside] < 3} {
            lappend trial_hz 0
        } else {
            lappend trial_hz [expr {([llength $inside] - 1) * $::divide / ([lindex $inside end] - [lindex $inside 0])}]
        }
    }
    # the divided clock while the bias settles, from 300 ns after en rose to bias's end or the run's end
    set bias_hz ""
    if {$en_rise ne ""} {
        set to [expr {$bias_end ne "" ? $bias_end : [lindex $times end]}]
        set inside [lmap edge $div_edges {expr {$edge >= $en_rise + 300e-9 && $edge <= $to ? $edge : [continue]}}]
        if {$to - $en_rise >= 500e-9} {
            set bias_hz [expr {[llength $inside] < 3 ? 0 : ([llength $inside] - 1) * $::divide / ([lindex $inside end] - [lindex $inside 0])}]
        }
    }
    return [dict create bias_hz $bias_hz trial_hz $trial_hz en_rise $en_rise bias_end $bias_end preset_fall $preset_fall en_fall $en_fall \
        end_s $last_high cut $cut end_band $end_band trials $trials levels $levels stopped_s [lindex $times end] \
        preset_at_end [expr {[lindex $preset $end_index] > $half}]]
}

# the program's lines and figures from a run's log; finished is 0 where the run stopped before the program did
proc bringup_result {name text} {
    set found [dict create finished 1]
    foreach key {bringup_failures bringup_cases} {
        if {![regexp -line "^$key = (\\d+)$" $text -> value]} {
            dict set found finished 0
            continue
        }
        dict set found $key $value
    }
    foreach line [regexp -all -inline -line {^(?:case \d+, .*|    FAIL: .*)$} $text] {
        puts $line
    }
    if {![regexp -line {^time\[length\(time\)-1\] = ([0-9.eE+-]+)$} $text -> stopped]} {
        puts stderr "bench: $name printed no final time"
        exit 1
    }
    dict set found stopped_us [expr {$stopped * 1e6}]
    if {[regexp -line {^case \d+, .*: \w+, band (\d+), STATUS (0x[0-9a-f]+), (?:locked )?(\d+) reference cycles \(([0-9.]+) us\)} \
            $text -> band status cycles us]} {
        dict set found band $band
        dict set found status $status
        dict set found cycles $cycles
        dict set found start_to_result_us $us
    }
    return $found
}

# the band of a fit's law nearest the target at vmid
proc fit_nearest_band {fit} {
    set card [read_law $fit]
    set curve {}
    for {set code 0} {$code < $::bands} {incr code} {
        lappend curve [law_period $card $code]
    }
    return [nearest_period $curve [expr {1.0 / $::target_hz}]]
}

# The trials of the logic's binary search by a fit's law at vmid, each with its count's margin from the decision
# (the divided count over COUNT_CYCLES reference cycles against that many): a trial is fast, and the next one
# slower, at or above the target count.
proc law_trials {fit} {
    set card [read_law $fit]
    set counts [logic_counts]
    set steps [dict get $counts search_steps]
    set cycles [dict get $counts count_cycles]
    set result 0
    set band 32
    set trials {}
    for {set step 0} {$step < $steps} {incr step} {
        set count [expr {$cycles * $::t_ref / ([law_period $card $band] * $::divide)}]
        lappend trials [list $band [expr {$count / $cycles - 1}]]
        set decided [expr {$count >= $cycles ? $band : $result}]
        set result $decided
        if {$step < $steps - 1} {
            set band [expr {$decided | (32 >> ($step + 1))}]
        }
    }
    return $trials
}

# One plan's run and its checks; returns the failures found, the program's counts and the run's CPU seconds.
# Where the run was cut short, the checks that need the search's end or the program's end are listed as not run.
proc bringup_run {name view plan fit osdi nearest} {
    lassign [bringup_stop_time] stop short
    set run [bringup_ngspice $name [bringup_deck $name $view $plan $fit $osdi $stop]]
    bringup_operating_point $name
    set found [bringup_result $name [dict get $run text]]
    set wave [bringup_waveforms $name]
    set misses {}
    set not_run {}
    set stopped_ns [expr {1e3 * [dict get $found stopped_us]}]
    figure ${name}_stopped_us [dict get $found stopped_us]
    figure ${name}_cpu_s [dict get $run cpu_s]
    figure ${name}_analysis_s [dict get $run analysis_s]
    figure ${name}_cpu_s_per_ns [expr {[dict get $run cpu_s] / $stopped_ns}]
    foreach key {en_rise bias_end preset_fall en_fall} {
        if {[dict get $wave $key] ne ""} {
            figure ${name}_${key}_us [expr {1e6 * [dict get $wave $key]}]
        }
    }
    # the ring from power-up: the divided clock during bias (band 0 until the search)
    if {[dict get $wave bias_hz] ne ""} {
        figure ${name}_bias_mhz [expr {[dict get $wave bias_hz] * 1e-6}]
        if {[dict get $wave bias_hz] == 0} {
            lappend misses "the divided clock gave fewer than three edges during bias: the ring does not run"
        }
    }

    # the search's trials against the fit's, up to the first whose decision lies within the count's resolution
    set index 0
    set sure 1
    foreach band [dict get $wave trials] expected [law_trials $fit] {
        if {$band eq ""} {
            break
        }
        figure ${name}_trial${index}_band $band
        set hz [lindex [dict get $wave trial_hz] $index]
        if {$hz eq ""} {
        } elseif {$hz == 0} {
            lappend misses "the divided clock gave fewer than three edges in trial $index (band $band): the ring does not run"
        } else {
            figure ${name}_trial${index}_mhz [expr {$hz * 1e-6}]
            figure ${name}_trial${index}_fit_mhz [expr {1e-6 / [law_period [read_law $fit] $band]}]
        }
        if {$expected ne ""} {
            lassign $expected want margin
            figure ${name}_trial${index}_fit_band $want
            figure ${name}_trial${index}_fit_margin_pct [expr {100 * $margin}]
            if {$sure && $band != $want} {
                lappend misses "the search's trial $index is band $band, the fit's is band $want"
            }
            if {abs($margin) < $::bringup_trial_margin} {
                set sure 0
            }
        }
        incr index
    }
    figure ${name}_nearest_band $nearest

    # preset's hold on vprop and vint, at the search's end or, in a run cut short, at its last point
    set levels [dict get $wave levels]
    set vprop_mv [expr {1e3 * ([dict get $levels vprop] - [dict get $levels vcm])}]
    set vint_mv [expr {1e3 * ([dict get $levels vint] - [dict get $levels vmid])}]
    set at [expr {[dict get $wave cut] ? "stop" : "search_end"}]
    figure ${name}_${at}_us [expr {1e6 * [dict get $wave end_s]}]
    figure ${name}_${at}_vprop_vcm_mv $vprop_mv
    figure ${name}_${at}_vint_vmid_mv $vint_mv
    figure ${name}_${at}_band [dict get $wave end_band]
    if {![dict get $wave preset_at_end]} {
        lappend misses "preset is low at the $at"
    }
    foreach {label value} [list "vprop - vcm" $vprop_mv "vint - vmid" $vint_mv] {
        if {abs($value) > 1e3 * $::bringup_hold_limit} {
            lappend misses [format "%s is %.3g mV at the %s, beyond %.0f mV" $label $value [string map {_ " "} $at] \
                [expr {1e3 * $::bringup_hold_limit}]]
        }
    }
    if {[dict get $wave cut]} {
        lappend not_run "the band kept and the levels at the search's end (the run stopped at [format %.3g [dict get $found stopped_us]] us, before the search's end)"
    } elseif {abs([dict get $wave end_band] - $nearest) > 1} {
        lappend misses "the search kept band [dict get $wave end_band], not within one of the fit's nearest band $nearest"
    }

    # the program's own verdict, and the band it read back against the bus's
    if {[dict get $found finished]} {
        foreach key {band status cycles start_to_result_us} {
            if {![dict exists $found $key]} {
                puts stderr "bench: no case line with band, STATUS and cycles in $name"
                exit 1
            }
            figure ${name}_$key [dict get $found $key]
        }
        if {[dict get $found band] != [dict get $wave end_band]} {
            lappend misses "the driver read band [dict get $found band], the bus held [dict get $wave end_band] at the search's end"
        }
        figure ${name}_bringup_failures [dict get $found bringup_failures]
        figure ${name}_bringup_cases [dict get $found bringup_cases]
    } elseif {$short} {
        lappend not_run "the program's cases (stopped by CLOCKGEN_BRINGUP_STOP_US)"
    } else {
        puts stderr "bench: the program did not finish in $name within [format %g [expr {$stop * 1e6}]] us: see [file join $::dir $name.log]"
        exit 1
    }
    # clk_out's gate: no clk_out edge from power-up until the logic opens the gate, and edges once it has
    set file [file join $::dir $name.dat]
    set opened [edge_times $file v(clk_gate) 0 [dict get $wave stopped_s] --none-allowed]
    set closed_to [expr {[llength $opened] ? [lindex $opened 0] : [dict get $wave stopped_s]}]
    set gated [llength [edge_times $file v(clk_out) 0 $closed_to --none-allowed]]
    figure ${name}_clk_out_edges_gated $gated
    figure ${name}_wide_rises [llength [edge_times $file v(wide) 0 [dict get $wave stopped_s] --none-allowed]]
    if {$gated != 0} {
        lappend misses "clk_out gave $gated edges before the logic opened its gate"
    }
    if {[llength $opened]} {
        figure ${name}_gate_open_us [expr {1e6 * [lindex $opened 0]}]
        set running [llength [edge_times $file v(clk_out) [lindex $opened 0] [dict get $wave stopped_s] --none-allowed]]
        figure ${name}_clk_out_edges_open $running
        if {$running == 0} {
            lappend misses "clk_out gave no edge after the logic opened its gate"
        }
    }
    foreach miss $misses {
        puts "    FAIL: $name: $miss"
    }
    foreach item $not_run {
        puts "    NOT RUN: $name: $item"
    }
    set result [dict create misses [llength $misses] not_run [llength $not_run] cpu_s [dict get $run cpu_s] \
        failures 0 cases 0 stopped_us [dict get $found stopped_us] band [dict get $wave end_band] found $found]
    if {[dict get $found finished]} {
        dict set result failures [dict get $found bringup_failures]
        dict set result cases [dict get $found bringup_cases]
    }
    return $result
}

# a bench's verdict: any miss or program failure fails; a short run that passed what it checked exits 3
proc bringup_verdict {misses failures not_run cases expected} {
    figure bringup_misses $misses
    figure bringup_not_run $not_run
    if {$misses || $failures} {
        exit 1
    }
    if {$not_run} {
        puts stderr "bench: a run was cut short: $not_run checks did not run, so this is not a pass"
        exit 3
    }
    if {$cases != $expected} {
        puts stderr "bench: the program ran $cases cases, not $expected"
        exit 1
    }
}

proc bringup_bench {} {
    # the runs load their own copies of the ring and its fit, so that a rebuild or a new fit cannot change them
    set osdi [file join $::dir ring_osc.osdi]
    file copy -force [need CLOCKGEN_OSDI] $osdi
    set fit [file join $::dir fit.spice]
    file copy -force [fit_file] $fit
    set fastest [fastest_band_hz $fit]
    set scale [expr {$::bringup_unreachable * $::target_hz / $fastest}]
    set scaled [file join $::dir fit_unreachable.spice]
    unreachable_fit $fit $scale $scaled
    figure fastest_band_mhz [expr {$fastest * 1e-6}]
    figure unreachable_scale [expr {$scale}]
    figure unreachable_fastest_band_mhz [expr {$fastest * $scale * 1e-6}]

    set totals [dict create misses 0 not_run 0 failures 0 cases 0 cpu_s 0]
    set expected 0
    foreach {name plan card cases} [list lock 1 $fit 2 unreachable 2 $scaled 1] {
        if {$name ni [bringup_plans {lock unreachable}]} {
            continue
        }
        incr expected $cases
        set result [bringup_run $name behavioural $plan $card $osdi [fit_nearest_band $card]]
        foreach key [dict keys $totals] {
            dict set totals $key [expr {[dict get $totals $key] + [dict get $result $key]}]
        }
    }
    figure bringup_failures [dict get $totals failures]
    figure bringup_cases [dict get $totals cases]
    figure cpu_s [dict get $totals cpu_s]
    bringup_verdict [dict get $totals misses] [dict get $totals failures] [dict get $totals not_run] \
        [dict get $totals cases] $expected
}

# The lock plan around the transistor loop at the corner (signoff's cells for the loop bench), from power-up to
# locked and on through illegal N, with the checks of the behavioural runs against the corner's fit. The model
# bench's lock time comes from CLOCKGEN_MODEL_FIGURES, that bench's output at the same corner.
proc bringup_transistor_bench {} {
    set fit [file join $::dir fit.spice]
    file copy -force [fit_file] $fit
    set model [need CLOCKGEN_MODEL_FIGURES]
    if {[catch {open $model} handle]} {
        puts stderr "bench: cannot read the model bench's figures $model"
        exit 1
    }
    set text [read $handle]
    close $handle
    if {![regexp {\mlock_time_us\s*=\s*([0-9.eE+-]+)} $text -> model_lock_us] || ![finite $model_lock_us]} {
        puts stderr "bench: $model gives no lock_time_us"
        exit 1
    }
    set result [bringup_run lock transistor 1 $fit "" [fit_nearest_band $fit]]
    set found [dict get $result found]
    figure simulated_us [dict get $result stopped_us]
    figure cpu_s [dict get $result cpu_s]
    figure band_kept [dict get $result band]
    if {[dict exists $found start_to_result_us]} {
        figure start_to_locked_us [dict get $found start_to_result_us]
    }
    figure model_lock_time_us $model_lock_us
    bringup_verdict [dict get $result misses] [dict get $result failures] [dict get $result not_run] \
        [dict get $result cases] 2
}
