# The jitter bench's sensitivities and ISF against plain transients of the free-running ring with a small
# current injected: a sine into ictl, a sine into p0, and seeded white noise into p0. The comparisons are
# printed, never judged. The injected noise is a bench stimulus: its jitter is not the IP's random jitter.

source [file join $::root benches jitter.tcl]

set check_start 30e-9
# the drive's frequency, above the loop's bandwidth where the ring's own noise reaches the output;
# 1.5 drive periods at each amplitude, the fit skipping the ictl line's answer to the amplitude's change
set tone_freq 4e6
set tone_periods 1.5
set tone_skip 30e-9
set tone_points 64
set ictl_amplitudes {1e-6 2e-6}
set node_amplitudes {5e-6 10e-6}
# white noise into p0: samples held 1/25 of a period, sized for about 1.8 ps a period
set noise_holds_per_period 25
set noise_sigma 8e-6
set noise_quiet_from 28e-9
set noise_start 45e-9
set noise_cycles 250
set noise_spans 4
# the measured delay against the ISF's over 32 periods, which the ring's spread of each sample's answer over
# the next cycle or two does not blur
set noise_regression_span 32

proc inject_tool {args} {
    set failed [catch {exec env PYTHONPATH=[file join $::root python] python3 -m clockgen.inject {*}$args 2>@ stderr} output]
    if {$failed} {
        puts stderr "bench: inject [lindex $args 0] failed: $output"
        exit 1
    }
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        } elseif {[string trim $line] ne ""} {
            puts stderr "bench: unparsed line from inject [lindex $args 0]: $line"
            exit 1
        }
    }
    return $found
}

proc compare {name measured predicted unit scale} {
    figure ${name}_measured_$unit [expr {$measured * $scale}]
    figure ${name}_predicted_$unit [expr {$predicted * $scale}]
    figure ${name}_ratio_db [expr {20 * log10(abs($measured / $predicted))}]
}

# the drive from start, tone_periods at each amplitude, one sine throughout so that each change of amplitude
# falls on a zero
proc sine_pwl {start amplitudes} {
    set period [expr {1.0 / $::tone_freq}]
    set count [expr {round($::tone_periods * $::tone_points)}]
    set points "0 0"
    set k 0
    foreach amplitude $amplitudes {
        for {set j 0} {$j < $count} {incr j} {
            set t [expr {$start + $period * $k / $::tone_points}]
            append points [format " %.9g %.6g" $t [expr {$amplitude * sin(2 * 3.14159265358979 * $k / $::tone_points)}]]
            incr k
        }
    }
    set stop [expr {$start + $period * $k / $::tone_points}]
    append points [format " %.9g 0" $stop]
    return [list "pwl($points)" $stop]
}

# the oscillator at the band with a sine current into a node; 50 steps a cycle serve for frequency
proc tone_run {name band node amplitudes} {
    lassign [sine_pwl $::check_start $amplitudes] wave stop
    set deck [deck_head "sine current into $node at band $band"]
    append deck [oscillator vmid vcm]
    append deck [bus_sources band $band 6]\n[bus_sources n $::divide 5]\n
    append deck "isine_$node 0 $node $wave\n"
    append deck ".tran 20p [spice_number $stop] 0 20p\n.save v(clk_out)\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata $name.dat v(clk_out)\nrusage\n.endc\n.end\n"
    set seconds [run_ngspice $name $deck]
    set length [expr {$::tone_periods / $::tone_freq}]
    set windows {}
    for {set k 0} {$k < [llength $amplitudes]} {incr k} {
        set from [expr {$::check_start + $k * $length}]
        lappend windows --window [spice_number $::check_start]:[spice_number [expr {$from + $::tone_skip}]]:[spice_number [expr {$from + $length}]]
    }
    set found [inject_tool tone [file join $::dir $name.dat] --node v(clk_out) --freq $::tone_freq {*}$windows]
    return [list $found $seconds]
}

# the oscillator at the band with seeded white noise into p0 from noise_start, at 200 steps a cycle
proc noise_run {band period} {
    set hold [expr {$period / $::noise_holds_per_period}]
    set stop [expr {$::noise_start + ($::noise_cycles + 2) * $period}]
    set deck [deck_head "seeded white current into p0 at band $band"]
    append deck [oscillator vmid vcm]
    append deck [bus_sources band $band 6]\n[bus_sources n $::divide 5]\n
    # gaussian samples held for hold each, seeded by the header's option seed (the first in a deck holds)
    append deck "vnoise noise 0 trrandom(2 [spice_number $hold] [spice_number $::noise_start] [spice_number $::noise_sigma] 0)\n"
    append deck "gnoise 0 p0 noise 0 1\n"
    set step [expr {$period / 200}]
    append deck ".tran [spice_number $step] [spice_number $stop] 0 [spice_number $step]\n"
    set vectors "v(clk_out) v(p0) v(q0) v(noise)"
    append deck ".save $vectors\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata noise.dat $vectors\nrusage\n.endc\n.end\n"
    set seconds [run_ngspice noise $deck]
    set found [inject_tool noise [file join $::dir noise.dat] --node v(clk_out) --current v(noise) \
        --reference-p v(p0) --reference-n v(q0) --isf [file join $::dir isf.txt] --target p0 \
        --sigma $::noise_sigma --hold [spice_number $hold] --from [spice_number [expr {$::noise_start + 2e-9}]] \
        --to [spice_number $stop] --quiet-from $::noise_quiet_from --quiet-to $::noise_start --spans $::noise_spans \
        --regression-span $::noise_regression_span]
    return [list $found $seconds]
}

proc jitter_check_bench {} {
    set cpu 0
    set handle [open $::header]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.option\s+seed\s*=\s*\d+} $text]} {
        puts stderr "bench: the header $::header sets no seed, so the noise run would not repeat"
        exit 2
    }

    # the jitter bench's own runs: band, tuning steps and kicks, as its jitter_bench makes them
    lassign [coarse_band $::target_hz] band curve seconds
    set cpu [expr {$cpu + $seconds}]
    lassign [ring_probe $::vdd] probe load_gate
    lassign [tuning_run $band $load_gate] seconds steps
    set cpu [expr {$cpu + $seconds}]
    set tuning_data [file join $::dir tuning.dat]
    set levels [noise_tool levels $tuning_data --from 20e-9 --to $::steps_from --points $::phase_points]
    set period [need_key $levels period_s levels]
    set at [dict get $steps ictl]
    set tuning [noise_tool steps $tuning_data --node v(clk_out) --step $at:[expr {$at + [dict get $::step_time ictl] - 1e-9}]]
    set f0 [need_key $tuning step0_before_hz tuning]
    set hz_per_a_ictl [expr {[need_key $tuning step0_change_hz tuning] / $::ictl_step}]
    lassign [divider_nodes] divider_hold divider_node
    lassign [kick_run $band $period $divider_node [first_stage_node outbuf inn]] seconds kicks_end
    set cpu [expr {$cpu + $seconds}]
    set shape [noise_tool isf [file join $::dir kicks.dat] --kicks [file join $::dir kicks.txt] \
        --period $period --from [expr {$::jitter_start - 2e-9}] --to $kicks_end --knot 10e-9 \
        --out [file join $::dir isf.txt]]
    set isf_mean [need_key $shape isf_mean_p0 isf]
    # the charge of p0's kicks as the deck draws them, against the charge that the ISF is divided by
    set charge [inject_tool kicks [file join $::dir kicks.sp] --kicks [file join $::dir kicks.txt] \
        --source ikick_p0 --target p0]
    set booked [need_key $charge booked_c kicks]
    set drawn [need_key $charge drawn_c kicks]
    figure band $band
    figure f_band_mhz [expr {$f0 / 1e6}]
    figure hz_per_a_ictl $hz_per_a_ictl
    figure isf_mean_p0 $isf_mean
    figure isf_rms_p0 [need_key $shape isf_rms_p0 isf]
    figure kick_booked_fc [expr {$booked * 1e15}]
    figure kick_drawn_fc [expr {$drawn * 1e15}]
    figure kick_drawn_ratio_db [expr {20 * log10($drawn / $booked)}]
    figure cpu_bench_s $cpu

    # 1: sine into ictl against hz_per_a into ictl
    lassign [tone_run tone_ictl $band ictl $::ictl_amplitudes] found seconds
    set cpu [expr {$cpu + $seconds}]
    set index 0
    foreach amplitude $::ictl_amplitudes {
        set name ictl_sine[expr {$index + 1}]
        figure ${name}_ua [expr {$amplitude * 1e6}]
        compare $name [need_key $found window${index}_peak_hz tone] [expr {$hz_per_a_ictl * $amplitude}] mhz 1e-6
        figure ${name}_phase_deg [need_key $found window${index}_phase_deg tone]
        figure ${name}_residual_ps [expr {[need_key $found window${index}_residual_s tone] * 1e12}]
        incr index
    }
    figure cpu_ictl_sine_s $seconds

    # 2: sine into p0 against the mean of p0's ISF: f0 times mean(ISF) times the current, later edges slower
    lassign [tone_run tone_p0 $band p0 $::node_amplitudes] found seconds
    set p0_predicted [dict create]
    set p0_measured [dict create]
    set cpu [expr {$cpu + $seconds}]
    set index 0
    foreach amplitude $::node_amplitudes {
        set name p0_sine[expr {$index + 1}]
        set predicted [expr {-$f0 * $isf_mean * $amplitude}]
        dict set p0_predicted [expr {$index + 1}] $predicted
        dict set p0_measured [expr {$index + 1}] [need_key $found window${index}_peak_hz tone]
        figure ${name}_ua [expr {$amplitude * 1e6}]
        compare $name [need_key $found window${index}_peak_hz tone] $predicted mhz 1e-6
        # phase against the predicted deviation's sign: near 0 where the sign agrees
        set phase [need_key $found window${index}_phase_deg tone]
        if {$predicted < 0} {
            set phase [expr {$phase > 0 ? $phase - 180 : $phase + 180}]
        }
        figure ${name}_phase_deg $phase
        figure ${name}_residual_ps [expr {[need_key $found window${index}_residual_s tone] * 1e12}]
        incr index
    }
    # the same with the ISF divided by the kicks' charge as drawn
    compare p0_sine2_drawn [dict get $p0_measured 2] [expr {[dict get $p0_predicted 2] * $booked / $drawn}] mhz 1e-6
    figure cpu_p0_sine_s $seconds

    # 3: seeded white noise into p0 against the integral of p0's ISF squared times the noise's density
    lassign [noise_run $band $period] found seconds
    set cpu [expr {$cpu + $seconds}]
    set predicted [need_key $found predicted_s noise]
    figure noise_sigma_ua [expr {$::noise_sigma * 1e6}]
    figure noise_current_rms_ua [expr {[need_key $found current_rms_a noise] * 1e6}]
    figure noise_hold_ps [expr {$period / $::noise_holds_per_period * 1e12}]
    figure noise_cycles [need_key $found cycles noise]
    compare noise_period_jitter [need_key $found accumulated1_s noise] $predicted ps 1e12
    # over spans periods the delay that the ring spreads into the next cycle is mostly inside the span
    compare noise_accumulated$::noise_spans [need_key $found accumulated${::noise_spans}_s noise] \
        [expr {sqrt($::noise_spans) * $predicted}] ps 1e12
    figure noise_predicted_white_ps [expr {[need_key $found predicted_white_s noise] * 1e12}]
    set gain [need_key $found regression_gain noise]
    figure noise_regression_gain $gain
    figure noise_regression_gain_db [expr {20 * log10(abs($gain))}]
    figure noise_regression_correlation [need_key $found regression_correlation noise]
    # p0's ISF fitted to the noise run's edges, against the kicks' ISF
    compare noise_isf_rms [need_key $found noise_isf_rms noise] [need_key $found kick_isf_rms noise] s_per_c 1
    figure noise_isf_mean_s_per_c [need_key $found noise_isf_mean noise]
    # the same with the ISF divided by the kicks' charge as drawn
    compare noise_period_jitter_drawn [need_key $found accumulated1_s noise] [expr {$predicted * $booked / $drawn}] ps 1e12
    compare noise_isf_rms_drawn [need_key $found noise_isf_rms noise] \
        [expr {[need_key $found kick_isf_rms noise] * $booked / $drawn}] s_per_c 1
    figure noise_isf_residual_ps [expr {[need_key $found noise_isf_residual_s noise] * 1e12}]
    figure noise_quiet_period_jitter_ps [expr {[need_key $found quiet_period_jitter_s noise] * 1e12}]
    figure cpu_noise_s $seconds
    figure cpu_s $cpu
}
