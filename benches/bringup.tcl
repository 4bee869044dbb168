# bring-up on the behavioural loop: clockgen_ctrl, its bus master and the C driver in one d_cosim model (built by
# make bringup-behav), the ring and divider behavioural and every other block on transistors, at N = 16.
# Two runs: the corner's fit (lock, then illegal N), and that fit scaled so that no band reaches the target.
source [file join $::root benches behav_fit.tcl]

# power-on reset, and the limit of each run: the specification's lock time
set bringup_reset 200e-9
set bringup_stop 30e-6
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

# the logic and the driver between adc and dac bridges; plan selects the program's cases, fit is the ring's
proc bringup_deck {name plan fit osdi} {
    set deck [deck_head "bring-up: clockgen_ctrl, bus master and C driver in d_cosim, behavioural loop, plan $plan"]
    append deck ".include $fit\n.include $::root/spice/clockgen_behav.spice\n.include $::root/behav/div_behav.spice\n"
    append deck "vdd vdd 0 {vdd}\n"
    append deck [reference $::bringup_stop 0 1 0]
    set release [expr {$::bringup_reset + 1e-9}]
    append deck "vrst_n rst_n 0 pwl(0 0 $::bringup_reset 0 $release {vdd})\n"
    foreach bit {1 0} {
        append deck "vplan$bit plan$bit 0 [expr {($plan >> $bit) & 1 ? "{vdd}" : 0}]\n"
    }

    # the logic's inputs at half the supply; the reference is the same node that feeds the detector
    append deck "alogic_in \[ref_in rst_n div_out lo hi plan1 plan0\]\n"
    append deck "+ \[d_ref d_rst_n d_div d_lo d_hi d_plan1 d_plan0\] logic_in\n"
    append deck ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)\n"
    set outputs [list en bypass preset rst band5 band4 band3 band2 band1 band0 n4 n3 n2 n1 n0 \
        prop4 prop3 prop2 prop1 prop0 int4 int3 int2 int1 int0 done failed]
    set digital {}
    foreach pin $outputs {
        lappend digital d_$pin
    }
    append deck "alogic \[d_ref d_rst_n d_div d_lo d_hi d_plan1 d_plan0\]\n+ \[$digital\] logic\n"
    append deck ".model logic d_cosim(simulation=\"[need CLOCKGEN_BRINGUP_LIB]\" delay=100p)\n"
    append deck "alogic_out \[$digital\]\n+ \[$outputs\] logic_out\n"
    append deck ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)\n"

    append deck "xdut vdd 0 ref_in en rst preset bypass band0 band1 band2 band3 band4 band5 n0 n1 n2 n3 n4\n"
    append deck "+ prop0 prop1 prop2 prop3 prop4 int0 int1 int2 int3 int4 clk_out div_out lo hi clockgen_behav\n"
    append deck "vload vdd_load 0 {vdd}\nxload clk_out 0 0 vdd_load vdd_load clk_load sky130_fd_sc_hd__clkbuf_4\n"
    append deck "cload clk_load 0 20f\n"
    # 50 ps steps at most, as in the loop bench; the run stops when the program has finished
    set vectors {v(en) v(bypass) v(preset) v(rst) v(div_out) v(lo) v(hi) v(done) v(xdut.vint) v(xdut.vmid)
        v(xdut.vprop) v(xdut.vcm) v(xdut.ictl) v(xdut.vth_lo) v(xdut.vth_hi)}
    append deck ".tran 50p $::bringup_stop 0 50p\n.save [join $vectors]\n"
    append deck ".control\npre_osdi $osdi\nstop when v(done) > [expr {$::vdd / 2.0}]\nrun\n"
    append deck "print time\[length(time)-1\]\n"
    # where vint ends against vmid and the window
    foreach node {vint vmid vth_lo vth_hi} {
        append deck "let end_$node = v(xdut.$node)\[length(time)-1\]\nprint end_$node\n"
    }
    # waveforms at the 50 ps step; linearize runs on to the .tran stop, so rows after the printed final time are
    # not simulated
    append deck "rusage\nlinearize [join $vectors]\nset wr_singlescale\nset wr_vecnames\nwrdata $name.dat [join $vectors]\n"
    append deck ".endc\n.end\n"
    return $deck
}

# the program's lines and figures from a run's log
proc bringup_result {name text} {
    set found [dict create]
    foreach key {bringup_failures bringup_cases} {
        if {![regexp -line "^$key = (\\d+)$" $text -> value]} {
            puts stderr "bench: the program did not finish in $name within [format %g [expr {$::bringup_stop * 1e6}]] us: see [file join $::dir $name.log]"
            exit 1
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
    foreach node {vint vmid vth_lo vth_hi} {
        if {![regexp -line "^end_$node = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
            puts stderr "bench: $name printed no final $node"
            exit 1
        }
        dict set found $node $value
    }
    if {[regexp -line {^case \d+, .*: \w+, band (\d+), STATUS (0x[0-9a-f]+), (?:locked )?(\d+) reference cycles} $text -> band status cycles]} {
        dict set found band $band
        dict set found status $status
        dict set found cycles $cycles
    }
    return $found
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

    set failures 0
    set cases 0
    set cpu 0
    foreach {name plan card} [list lock 1 $fit unreachable 2 $scaled] {
        set run [bringup_ngspice $name [bringup_deck $name $plan $card $osdi]]
        set found [bringup_result $name [dict get $run text]]
        incr failures [dict get $found bringup_failures]
        incr cases [dict get $found bringup_cases]
        figure ${name}_stopped_us [dict get $found stopped_us]
        foreach key {band status cycles} {
            if {![dict exists $found $key]} {
                puts stderr "bench: no case line with band, STATUS and cycles in $name"
                exit 1
            }
            figure ${name}_$key [dict get $found $key]
        }
        figure ${name}_vint_mv [expr {1e3 * ([dict get $found vint] - [dict get $found vmid])}]
        figure ${name}_vth_lo_mv [expr {1e3 * ([dict get $found vth_lo] - [dict get $found vmid])}]
        figure ${name}_vth_hi_mv [expr {1e3 * ([dict get $found vth_hi] - [dict get $found vmid])}]
        figure ${name}_analysis_s [dict get $run analysis_s]
        figure ${name}_cpu_s [dict get $run cpu_s]
        set cpu [expr {$cpu + [dict get $run cpu_s]}]
    }
    figure bringup_failures $failures
    figure bringup_cases $cases
    figure cpu_s $cpu
    if {$failures != 0 || $cases != 3} {
        exit 1
    }
}
