# The jitter is an estimate from simulated sensitivities and device noise: ngspice's devices are silent
# in transient, so no noiseless run gives random jitter.

set characterise [file join $::root benches characterise.tcl]
if {[file readable $characterise]} {
    source $characterise
}

# kicks from 28 ns: the ring's amplitude and common mode take that long to settle from the start-up kick
set jitter_start 28e-9
set jitter_kicks_per_node 20
# kick spacing in ring periods: 1.2 cycles for the answer to settle, and the golden ratio so that
# every node's kicks spread over the cycle even with the period known to 1 %
set jitter_spacing 1.618
set kick_charge 1.5e-15
set kick_width 8e-12
set kick_rise 2e-12
set supply_step 0.05
set phase_points 8
set steps_from 30e-9
# each tuning step's hold: the ictl line, and gm and the low-gain pair through it, answer with a lag of about 6 ns
# at tt, and up to 10.6 ns at ss on the drawn ring
set step_time [dict create ictl 60e-9 load 14e-9 vint 60e-9 vprop 60e-9]
set ictl_step 2e-6
set load_step 10e-6
set vint_step 20e-3
set vprop_step 80e-3
set noise_sweep "dec 4 10k 100meg"
set timing_sweep "dec 4 10k 10g"

# lines of the driver's oscillator by their first word, so that the noise decks instantiate the blocks as it does
proc oscillator_lines {vint_node vprop_node names} {
    set lines ""
    foreach name $names {
        set found 0
        foreach line [split [oscillator $vint_node $vprop_node] \n] {
            if {[lindex [split $line] 0] eq $name} {
                append lines $line\n
                set found 1
            }
        }
        if {!$found} {
            puts stderr "bench: the oscillator has no line $name"
            exit 1
        }
    }
    return $lines
}

proc noise_tool {args} {
    set failed [catch {exec env PYTHONPATH=[file join $::root python] python3 -m clockgen.noise {*}$args 2>@ stderr} output]
    if {$failed} {
        puts stderr "bench: noise $args failed: $output"
        exit 1
    }
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        } elseif {[string trim $line] ne ""} {
            puts stderr "bench: unparsed line from noise [lindex $args 0]: $line"
            exit 1
        }
    }
    return $found
}

proc need_key {found key where} {
    if {![dict exists $found $key]} {
        puts stderr "bench: $where gave no $key"
        exit 1
    }
    return [dict get $found $key]
}

proc spice_number {value} {
    return [format %.6g $value]
}

# the oscillator with vdd from a source of our own, for the supply kicks
proc kicked_oscillator {vint_node vprop_node supply} {
    set text [oscillator $vint_node $vprop_node]
    set count [regsub -line {^vdd vdd 0 \{vdd\}$} $text $supply text]
    if {$count != 1} {
        puts stderr "bench: the oscillator's supply line is not 'vdd vdd 0 {vdd}'"
        exit 1
    }
    return $text
}

# the oscillator with the ring's own supply pin through vring, whose current gives the ring's power; the bias
# block's itail and gm's ictl come from their own supply pins
proc supplied_oscillator {vint_node vprop_node} {
    set text [oscillator $vint_node $vprop_node]
    set count [regsub -line {^(xring) vdd } $text {\1 vdd_ring } text]
    if {$count != 1} {
        puts stderr "bench: the oscillator's ring line does not start 'xring vdd'"
        exit 1
    }
    return "${text}vring vdd vdd_ring 0\n"
}

# a train of trapezoid pulses of height over a base, one at each time; each pulse's area is
# height times (kick_width + kick_rise)
proc pulse_train {times base height} {
    set rise $::kick_rise
    set points "0 $base"
    foreach t $times {
        set start [expr {$t - $::kick_width / 2 - $rise}]
        append points [format " %.9g %s %.9g %s %.9g %s %.9g %s" $start $base [expr {$start + $rise}] \
            [expr {$base + $height}] [expr {$start + $rise + $::kick_width}] [expr {$base + $height}] \
            [expr {$start + 2 * $rise + $::kick_width}] $base]
    }
    return "pwl($points)"
}

# The oscillator at the band, settled by 20 ns, for its period and the node levels through the cycle, then
# small cumulative steps of the current into ictl, of vint, of vprop and last of the current into the ring's
# load line (the replica's output), each held for its step_time. 50 steps a cycle serve for frequency.
# The load step comes last because the replica loop rings for tens of ns after it, which read a step after
# it (vint's) low.
proc tuning_run {band load_gate} {
    set steps [dict create]
    set at $::steps_from
    foreach kind {ictl vint vprop load} {
        dict set steps $kind $at
        set at [expr {$at + [dict get $::step_time $kind]}]
    }
    set stop $at
    set deck [deck_head "period and tuning steps at band $band"]
    append deck [supplied_oscillator vint vprop]
    append deck [bus_sources band $band 6]\n[bus_sources n $::divide 5]\n
    set ramp 1e-9
    foreach {kind source nodes size} [list ictl istep_ictl {0 ictl} $::ictl_step load istep_load [list 0 $load_gate] \
            $::load_step vint vstep_vint {vint vmid} $::vint_step vprop vstep_vprop {vprop vcm} $::vprop_step] {
        set at [dict get $steps $kind]
        append deck "$source $nodes pwl(0 0 [spice_number $at] 0 [spice_number [expr {$at + $ramp}]] $size)\n"
        dict set steps $kind [expr {$at + $ramp}]
    }
    append deck ".tran 20p [spice_number $stop] 0 20p\n"
    set vectors "v(p0) v(p1) v(p2) v(p3) v(q0) v(q1) v(q2) v(q3) v(vmid) v(vcm) v(clk_out) v($load_gate) i(vring)"
    append deck ".save $vectors\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata tuning.dat $vectors\nrusage\n.endc\n.end\n"
    return [list [run_ngspice tuning $deck] $steps]
}

# One transient at 200 steps a cycle with the kicks of p0 and p3 (stages 1 and 2 are stage 0 delayed, and
# the n nodes the p nodes half a cycle on) and of vdd, at the golden spacing.
proc kick_run {band period divider_node buffer_node} {
    set spacing [expr {$::jitter_spacing * $period}]
    set times [dict create]
    set kicks {}
    set t [expr {$::jitter_start + $spacing / 2}]
    foreach target {p0 p3 vdd} {
        for {set k 0} {$k < $::jitter_kicks_per_node} {incr k} {
            dict lappend times $target $t
            set amount [expr {$target eq "vdd" ? $::supply_step * ($::kick_width + $::kick_rise) : $::kick_charge}]
            lappend kicks [format "%.9g %s %.6g" $t $target $amount]
            set t [expr {$t + $spacing}]
        }
    }
    set handle [open [file join $::dir kicks.txt] w]
    puts $handle [join $kicks \n]
    close $handle
    set stop [expr {$t + $spacing}]

    set supply "vdd vdd 0 [pulse_train [dict get $times vdd] $::vdd $::supply_step]"
    set deck [deck_head "ISF kicks at band $band"]
    append deck [kicked_oscillator vmid vcm $supply]
    append deck [bus_sources band $band 6]\n[bus_sources n $::divide 5]\n
    # the pulse's area is the charge booked in kicks.txt: a height of charge over the flat top alone drew 1.25 times it
    set current [expr {$::kick_charge / ($::kick_width + $::kick_rise)}]
    foreach target {p0 p3} {
        # charge into the node: a bench stimulus, 1.5 fC, under 2 % of the node's swing charge (0.33 pF, 0.27 V at tt)
        append deck "ikick_$target 0 $target [pulse_train [dict get $times $target] 0 $current]\n"
    }
    set step [expr {$period / 200}]
    append deck ".tran [spice_number $step] [spice_number $stop] 0 [spice_number $step]\n"
    set vectors "v(p0) v(p1) v(p2) v(p3) v(q0) v(q1) v(q2) v(q3) v(xbuf_div.$buffer_node) v(xdiv.$divider_node)"
    append deck ".save $vectors\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata kicks.dat $vectors\nrusage\n.endc\n.end\n"
    return [list [run_ngspice kicks $deck] $stop]
}

# deck lines of the ring's probes, and the ring's load line
proc ring_probe {level} {
    if {[catch {exec env PYTHONPATH=[file join $::root python] python3 -m clockgen.noise probe $::netlist \
            --level [spice_number $level] 2>@ stderr} probe]} {
        puts stderr "bench: the ring's probes failed: $probe"
        exit 1
    }
    if {![regexp -line {^\* load gate (\S+)$} $probe -> load_gate]} {
        puts stderr "bench: the ring probe named no load gate"
        exit 1
    }
    return [list $probe $load_gate]
}

proc hold_sources {levels phase} {
    set lines {}
    foreach node {p0 p1 p2 p3 q0 q1 q2 q3} {
        set name [string map {q n} $node]
        lappend lines "vhold_$node $node 0 [need_key $levels level_${name}_$phase levels]"
    }
    return [join $lines \n]
}

# The ring frozen at phase points of the cycle: bias, gm and ring (loaded by both outbufs) with every ring
# node held at its level from the transient. The current of p0's holding source is its noise current;
# the other nodes follow by the ring's symmetry.
# Probe copies of stage 0's tail devices and load read the tail lines and the replica's load line.
proc ring_noise {band levels vmid probe load_gate} {
    set deck "* frozen ring at band $band\n.include $::header\n.include $::netlist\n"
    # vint is the loop's node on Cint: held at vmid's level, so vmid's noise reaches gm as it does in the loop
    append deck "vvint vint 0 [spice_number $vmid]\n"
    append deck [oscillator_lines vint vcm {vdd ven vbypass xbias xgm .nodeset xring xbuf_div xbuf_out .option}]
    append deck [bus_sources band $band 6]\n
    append deck [hold_sources $levels 0]\n
    append deck "hsense_p0 sense_p0 0 vhold_p0 1\n"
    append deck "$probe\n"
    append deck "iin_ictl 0 ictl dc 0 ac 1\niin_load 0 $load_gate dc 0 ac 1\n"
    append deck ".control\nset filetype=ascii\n"
    for {set phase 0} {$phase < $::phase_points} {incr phase} {
        foreach node {p0 p1 p2 p3 q0 q1 q2 q3} {
            set name [string map {q n} $node]
            append deck "alter vhold_$node dc = [need_key $levels level_${name}_$phase levels]\n"
        }
        append deck "noise v(sense_p0) iin_ictl $::noise_sweep 1\n"
        append deck "setplot previous\nwrite ring_p0_$phase.raw\n"
    }
    # follow: the replica's answer on the load line to a current into ictl; both: the two probes as one output,
    # whose device noise keeps the phase between a device's paths into the tail and load lines
    foreach {name input output} [list tail iin_ictl v(probe_tail) load iin_load v(probe_load) line iin_load v($load_gate) \
            follow iin_ictl v(probe_load) both iin_ictl v(probe_load,probe_tail)] {
        foreach node {p0 p1 p2 p3 q0 q1 q2 q3} {
            set level [need_key $levels level_[string map {q n} $node]_0 levels]
            append deck "alter vhold_$node dc = $level\n"
        }
        append deck "noise $output $input $::noise_sweep 1\n"
        append deck "setplot previous\nwrite ring_$name.raw\n"
    }
    append deck "rusage\n.endc\n.end\n"
    return [run_ngspice ring_noise $deck]
}

# the pumps on, up and down both (as in lock, over the reset overlap), outputs held at vcm and vmid,
# from the bias block's own branches
proc pump_noise {vcm vmid} {
    set deck "* pumps on\n.include $::header\n.include $::netlist\n"
    append deck [oscillator_lines vmid vcm {vdd ven vbypass xbias .option}]
    append deck "vup up 0 {vdd}\nvupb upb 0 0\nvdn dn 0 {vdd}\nvdnb dnb 0 0\n"
    append deck [bus_sources prop $::divide 5]\n[bus_sources int $::divide 5]\n
    append deck "xcpp vdd 0 ibn0 up upb dn dnb prop0 prop1 prop2 prop3 prop4 out_prop cp_prop\n"
    append deck "xcpi vdd 0 ibn1 up upb dn dnb int0 int1 int2 int3 int4 out_int cp_int\n"
    append deck "vhold_prop out_prop 0 dc [spice_number $vcm] ac 1\nvhold_int out_int 0 dc [spice_number $vmid] ac 1\n"
    append deck "hsense_prop sense_prop 0 vhold_prop 1\nhsense_int sense_int 0 vhold_int 1\n"
    append deck ".control\nset filetype=ascii\n"
    append deck "noise v(sense_prop) vhold_prop $::noise_sweep 1\nsetplot previous\nwrite pump_prop.raw\n"
    append deck "noise v(sense_int) vhold_int $::noise_sweep 1\nsetplot previous\nwrite pump_int.raw\n"
    append deck "rusage\n.endc\n.end\n"
    return [run_ngspice pump_noise $deck]
}

# vprop - vcm with the filter, the bias block's vcm and the proportional pump off
proc filter_noise {vmid} {
    set deck "* filter noise at vprop\n.include $::header\n.include $::netlist\n"
    append deck "vpreset preset 0 0\n"
    append deck [oscillator_lines vmid vcm {vdd ven vbypass xbias .option}]
    append deck "vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\n"
    append deck [bus_sources prop $::divide 5]\n
    append deck "xcpp vdd 0 ibn0 up upb dn dnb prop0 prop1 prop2 prop3 prop4 vprop cp_prop\n"
    append deck "xfilter vdd 0 vint vprop vcm vmid preset filter\n"
    append deck "vvint vint 0 [spice_number $vmid]\n"
    append deck "iin vcm 0 dc 0 ac 1\n"
    append deck ".control\nset filetype=ascii\n"
    append deck "noise v(vprop,vcm) iin $::noise_sweep 1\nsetplot previous\nwrite filter_noise.raw\n"
    append deck "rusage\n.endc\n.end\n"
    return [run_ngspice filter_noise $deck]
}

# the node that the first stage from a pin drives: a kit cell's output, or the drain of a transistor gated by the pin
proc first_stage_node {cell pin} {
    set handle [open $::netlist]
    set text [string tolower [read $handle]]
    close $handle
    set start [string first "\n.subckt $cell " $text]
    set end [string first "\n.ends" $text [expr {$start + 1}]]
    if {$start < 0 || $end < 0} {
        puts stderr "bench: no subcircuit $cell in $::netlist"
        exit 2
    }
    foreach line [split [string map {"\n+" " "} [string range $text $start $end]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 5 || ![string match x* [lindex $fields 0]]} {
            continue
        }
        if {[string match sky130_fd_sc_* [lindex $fields end]] && [lindex $fields 1] eq $pin} {
            return [lindex $fields end-1]
        }
        if {[string match sky130_fd_pr__*fet* [lindex $fields 5]] && [lindex $fields 2] eq $pin} {
            return [lindex $fields 1]
        }
    }
    puts stderr "bench: $cell has no stage driven from $pin"
    exit 2
}

# the detector's clock pins from a reference through 50 ohm and a sharp feedback edge: their first stages' slopes
proc pin_edges {} {
    set ref_node [first_stage_node pfd ref]
    set fb_node [first_stage_node pfd fb]
    set stop 25e-9
    set deck [deck_head "detector pin edges"]
    append deck "vdd vdd 0 {vdd}\nvrst rst 0 0\n"
    append deck [reference $stop 0 1 0]
    if {[info procs feedback_source] ne ""} {
        append deck [feedback_source {2 0.25e-9}]
    } else {
        append deck "vfb fb_source 0 pulse(0 {vdd} 2.25n 0.1n 0.1n 9.9n 20n)\n"
        append deck "xfb fb_source 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_4\n"
    }
    append deck "xpfd vdd 0 ref_in fb rst up upb dn dnb pfd\n"
    append deck ".tran 10p $stop 0 10p\n"
    set vectors "v(ref_in) v(fb) v(xpfd.$ref_node) v(xpfd.$fb_node)"
    append deck ".save $vectors\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata edges.dat $vectors\nrusage\n.endc\n.end\n"
    return [list [run_ngspice edges $deck] $ref_node $fb_node]
}

# Timing noise of each path's first stage: its input held where the stage's output is at vdd/2,
# the voltage noise there over the edge's slope at the crossing. Each analysis is a deck of its own.
proc timing_noise {name title body hold output low high {level ""}} {
    if {$level eq ""} {
        set level [expr {$::vdd / 2}]
    }
    set deck "* $title\n.include $::header\n.include $::netlist\n$body\n"
    append deck ".control\nset filetype=ascii\n"
    # a coarse sweep, then a fine one about the crossing
    set coarse [expr {($high - $low) / 20.0}]
    append deck "dc $hold $low $high $coarse\nmeas dc rough when $output=$level\n"
    append deck "let fine_low = rough - 2 * $coarse\nlet fine_high = rough + 2 * $coarse\nlet fine_step = $coarse / 5\n"
    append deck "dc $hold \$&fine_low \$&fine_high \$&fine_step\nmeas dc trip when $output=$level\n"
    append deck "alter $hold dc = \$&trip\n"
    append deck "op\nprint $output\n"
    append deck "noise $output $hold $::timing_sweep 1\nsetplot previous\nwrite $name.raw\n"
    append deck "rusage\n.endc\n.end\n"
    return [run_ngspice $name $deck]
}

proc divider_nodes {} {
    # the divider's output inverter and the node ahead of it, by connection
    set handle [open $::netlist]
    set text [string tolower [read $handle]]
    close $handle
    set start [string first "\n.subckt div " $text]
    set end [string first "\n.ends" $text [expr {$start + 1}]]
    set body [string map {"\n+" " "} [string range $text $start $end]]
    set gates [dict create]
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match xm* [lindex $fields 0]] && [llength $fields] > 5} {
            dict lappend gates [lindex $fields 1] [lindex $fields 2]
        }
    }
    if {![dict exists $gates out]} {
        puts stderr "bench: no device drives the divider's out"
        exit 2
    }
    set last [lsort -unique [dict get $gates out]]
    if {[llength $last] != 1 || ![dict exists $gates $last]} {
        puts stderr "bench: the divider's out is not driven by one inverter"
        exit 2
    }
    set before [lsort -unique [dict get $gates $last]]
    if {[llength $before] != 1} {
        puts stderr "bench: the divider's output stage ahead of out is not one inverter"
        exit 2
    }
    return [list $before $last]
}

proc jitter_bench {} {
    set cpu 0
    puts stderr "bench: jitter is an estimate from simulated ISFs and device noise, not from a noiseless transient"

    # band nearest 800 MHz at vmid
    lassign [coarse_band $::target_hz] band curve seconds
    set cpu [expr {$cpu + $seconds}]

    # the ring's load line (the replica's output)
    lassign [ring_probe $::vdd] probe load_gate

    # period, node levels through the cycle, and the tuning: hz per amp into ictl, hz per volt of the load
    # line, Kv_hi and Kv_lo with their settling
    lassign [tuning_run $band $load_gate] seconds steps
    set cpu [expr {$cpu + $seconds}]
    set tuning_data [file join $::dir tuning.dat]
    set levels [noise_tool levels $tuning_data --from 20e-9 --to $::steps_from --points $::phase_points \
        --mean v(vmid) --mean v(vcm) --mean i(vring)]
    set period [need_key $levels period_s levels]
    set vmid [need_key $levels mean_v_vmid levels]
    set vcm [need_key $levels mean_v_vcm levels]
    # the ring's supply power at the band, free-running at vmid, over the same settled window as the levels
    set ring_power [expr {$::vdd * [need_key $levels mean_i_vring levels]}]
    if {!($ring_power > 0)} {
        puts stderr "bench: the ring's supply power is [format %.3g $ring_power] W"
        exit 1
    }
    set mean 0
    for {set j 0} {$j < $::phase_points} {incr j} {
        set mean [expr {$mean + [need_key $levels level_p0_$j levels] / $::phase_points}]
    }
    # probe copies of stage 0's tail devices and of its p0 load, held at p0's mean level
    lassign [ring_probe $mean] probe load_gate
    set arguments {}
    foreach kind {ictl vint vprop} {
        set at [dict get $steps $kind]
        lappend arguments --step $at:[expr {$at + [dict get $::step_time $kind] - 1e-9}]
    }
    set tuning [noise_tool steps $tuning_data --node v(clk_out) {*}$arguments]
    set f0 [need_key $tuning step0_before_hz tuning]
    set hz_per_a_ictl [expr {[need_key $tuning step0_change_hz tuning] / $::ictl_step}]
    # each change is read over its window's last third, so the answer must have settled well before it:
    # a lag of a fifth of the window leaves about 1 % of the step outstanding there
    set ictl_lag [need_key $tuning step0_settle_s tuning]
    foreach {kind index} {ictl 0 vint 1 vprop 2} {
        set lag [need_key $tuning step${index}_settle_s tuning]
        if {$lag > ([dict get $::step_time $kind] - 1e-9) / 5} {
            puts stderr "bench: the $kind step has not settled in its window (lag [format %.3g $lag] s)"
            exit 1
        }
    }
    set kv_hi [expr {[need_key $tuning step1_change_hz tuning] / $::vint_step}]
    set kv_lo [expr {[need_key $tuning step2_change_hz tuning] / $::vprop_step}]
    set settle [expr {max([need_key $tuning step1_settle_s tuning], [need_key $tuning step2_settle_s tuning])}]
    # the replica loop rings for tens of ns after a kick to its load line, and the ring follows the line
    # within a cycle or two, so the line's sensitivity is the slope of frequency against its level
    set at [dict get $steps load]
    set line [noise_tool sensitivity $tuning_data --node v(clk_out) --against v($load_gate) \
        --from [expr {$at - 3e-9}] --to [expr {$at + [dict get $::step_time load] - 1e-9}]]
    set hz_per_v_load [need_key $line hz_per_v sensitivity]
    # each step's load share: the load line's change over the step, read over the windows that the frequency's
    # change is read over (the last four cycles before the step, the last third of its hold), at the line's slope
    set shares [dict create]
    foreach {kind index} {ictl 0 vint 1 vprop 2} {
        set at [dict get $steps $kind]
        set to [expr {$at + [dict get $::step_time $kind] - 1e-9}]
        set before [noise_tool levels $tuning_data --from [expr {$at - 4 * $period}] --to $at --points 1 \
            --mean v($load_gate)]
        set after [noise_tool levels $tuning_data --from [expr {$to - ($to - $at) / 3}] --to $to --points 1 \
            --mean v($load_gate)]
        set name mean_[string trim [regsub -all {[^a-z0-9]+} [string tolower v($load_gate)] _] _]
        set change [expr {[need_key $after $name levels] - [need_key $before $name levels]}]
        set share [expr {$hz_per_v_load * $change / [need_key $tuning step${index}_change_hz tuning]}]
        if {!($share >= 0 && $share <= 1)} {
            puts stderr "bench: the $kind step's load share is [format %.3g $share], outside 0 to 1"
            exit 1
        }
        dict set shares $kind $share
    }

    # ISF
    lassign [divider_nodes] divider_hold divider_node
    set buffer_node [first_stage_node outbuf inn]
    lassign [kick_run $band $period $divider_node $buffer_node] seconds kicks_end
    set cpu [expr {$cpu + $seconds}]
    set shape [noise_tool isf [file join $::dir kicks.dat] --kicks [file join $::dir kicks.txt] \
        --period $period --from [expr {$::jitter_start - 2e-9}] --to $kicks_end --knot 10e-9 \
        --out [file join $::dir isf.txt]]

    # device noise
    set cpu [expr {$cpu + [ring_noise $band $levels $vmid $probe $load_gate]}]
    set ring [noise_tool sources --ring [file join $::dir ring_p0_{phase}.raw] --phases $::phase_points \
        --tail [file join $::dir ring_tail.raw] --load [file join $::dir ring_load.raw] --netlist $::netlist \
        --isf [file join $::dir isf.txt] --line [file join $::dir ring_line.raw] --tail-hz-per-a=$hz_per_a_ictl --load-hz-per-v=$hz_per_v_load \
        --follow [file join $::dir ring_follow.raw] --both [file join $::dir ring_both.raw] \
        --out [file join $::dir sources_ring.json]]

    if {[info procs pump_figures] eq ""} {
        puts stderr "bench: characterise.tcl has no pump_figures"
        exit 1
    }
    set pumps [pump_figures $::divide $::divide]
    set cpu [expr {$cpu + [dict get $pumps cpu_s]}]
    set filter [filter_values]
    set on_time [dict get $pumps reset_delay_s]
    set cpu [expr {$cpu + [pump_noise $vcm $vmid]}]
    noise_tool sources [file join $::dir pump_prop.raw] --kind pump_current --label "prop pump on" \
        --extra "{\"pump\": \"prop\", \"on_time_s\": $on_time}" --out [file join $::dir sources_prop.json]
    noise_tool sources [file join $::dir pump_int.raw] --kind pump_current --label "int pump on" \
        --extra "{\"pump\": \"int\", \"on_time_s\": $on_time}" --out [file join $::dir sources_int.json]
    set cpu [expr {$cpu + [filter_noise $vmid]}]
    noise_tool sources [file join $::dir filter_noise.raw] --kind vprop_voltage --label "at vprop" \
        --out [file join $::dir sources_filter.json]

    # timing of the reference and feedback paths, each path's first stage
    lassign [pin_edges] seconds ref_node fb_node
    set cpu [expr {$cpu + $seconds}]
    set half [expr {$::vdd / 2}]
    set window {--from 1e-9 --to 25e-9}
    set ref_slope [need_key [noise_tool slope [file join $::dir edges.dat] --node v(xpfd.$ref_node) --level $half {*}$window] slope_v_per_s edges]
    set fb_slope [need_key [noise_tool slope [file join $::dir edges.dat] --node v(xpfd.$fb_node) --level $half {*}$window] slope_v_per_s edges]
    set steps_window [list --from $::jitter_start --to $kicks_end]
    set buffer [noise_tool slope [file join $::dir kicks.dat] --node v(xbuf_div.$buffer_node) {*}$steps_window]
    set divider_slope [need_key [noise_tool slope [file join $::dir kicks.dat] --node v(xdiv.$divider_node) --level $half {*}$steps_window] slope_v_per_s kicks]
    set detector "vdd vdd 0 {vdd}\nvrst rst 0 0\nxpfd vdd 0 ref fb rst up upb dn dnb pfd"
    set cpu [expr {$cpu + [timing_noise timing_ref "reference pin" "$detector\nvref ref 0 dc 0 ac 1\nvfb fb 0 0" \
        vref v(xpfd.$ref_node) 0 $::vdd]}]
    set cpu [expr {$cpu + [timing_noise timing_fb "feedback pin" "$detector\nvref ref 0 0\nvfb fb 0 dc 0 ac 1" \
        vfb v(xpfd.$fb_node) 0 $::vdd]}]
    set crossing [need_key $levels level_p3_0 levels]
    set buffer_level [need_key $buffer level_v steps]
    set cpu [expr {$cpu + [timing_noise timing_outbuf "feedback outbuf" \
        "vp p3 0 dc [spice_number $crossing] ac 1\nvq q3 0 [spice_number $crossing]\n[oscillator_lines vmid vcm {vdd xbuf_div xdiv .option}][bus_sources n $::divide 5]" \
        vp v(xbuf_div.$buffer_node) [expr {$crossing - 0.2}] [expr {$crossing + 0.2}] $buffer_level]}]
    # the divider's output inverter, its input held through the node's path: the retiming flop's devices fight a source
    set cpu [expr {$cpu + [timing_noise timing_div "divider output stage" \
        "vclk fclk 0 {vdd}\n[oscillator_lines vmid vcm {vdd xdiv .option}][bus_sources n $::divide 5]\nvhold xdiv.$divider_hold 0 dc 0 ac 1" \
        vhold v(xdiv.$divider_node) 0 $::vdd]}]
    foreach {name kind label slope} [list timing_ref ref_timing "reference pin's first stage" $ref_slope \
            timing_fb div_timing "feedback pin's first stage" $fb_slope \
            timing_outbuf div_timing "feedback outbuf's input stage" [need_key $buffer slope_v_per_s steps] \
            timing_div div_timing "divider's output stage" $divider_slope] {
        noise_tool sources [file join $::dir $name.raw] --kind $kind --label $label --slope $slope \
            --out [file join $::dir sources_$name.json]
    }

    # loop parameters and the model
    set bands {}
    set code 0
    foreach period_s $curve {
        set f_hz [expr {$code == $band ? $f0 : 1.0 / $period_s}]
        lappend bands [format {{"band": %d, "f_hz": %.6g}} $code $f_hz]
        incr code
    }
    set settings [list corner=$::corner vdd_v=$::vdd temp_c=$::env(SIGNOFF_TEMP) f_ref_hz=$::f_ref \
        ring.settle_s=$settle ring.power_w=$ring_power "ring.bands=\[[join $bands {, }]\]" \
        [format {ring.gains=[{"band": %d, "f_hz": %.6g, "kv_hi_hz_per_v": %.6g, "kv_lo_hz_per_v": %.6g}]} $band $f0 $kv_hi $kv_lo] \
        ring.hz_per_v_load=$hz_per_v_load {codes={"prop_per_n": 1, "int_per_n": 1}}]
    foreach kind {ictl vint vprop} {
        lappend settings ring.load_share_$kind=[dict get $shares $kind]
    }
    foreach key {ip_unit_a ii_unit_a prop_charge_gain int_charge_gain up_down_mismatch reset_delay_s} {
        lappend settings pumps.$key=[dict get $pumps $key]
    }
    foreach key {rp_ohm cp_f cint_f} {
        lappend settings filter.$key=[dict get $filter $key]
    }
    foreach key {vmid_v vth_lo_v vth_hi_v} {
        lappend settings window.$key=[dict get $pumps $key]
    }
    set arguments {}
    foreach setting $settings {
        lappend arguments --set $setting
    }
    set files {}
    foreach name {ring prop int filter timing_ref timing_fb timing_outbuf timing_div} {
        lappend files [file join $::dir sources_$name.json]
    }
    noise_tool params --out [file join $::dir params.json] --isf isf.txt --sources {*}$files {*}$arguments
    set command [list python3 -m clockgen.model jitter [file join $::dir params.json] --band $band --n $::divide \
        --table [file join $::dir phase_noise.txt]]
    if {$::corner eq "tt"} {
        lappend command --plot [file join $::dir phase_noise_tt.png] --source "[netlist_origin], $::corner"
    }
    if {[catch {exec env PYTHONPATH=[file join $::root python] {*}$command 2>@ stderr} output]} {
        puts stderr "bench: the model's jitter failed: $output"
        exit 1
    }
    set model [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set model $name $value
        } elseif {[string trim $line] ne ""} {
            puts stderr "bench: unparsed line from the model: $line"
            exit 1
        }
    }

    figure rms_ps [need_key $model rms_ps model]
    foreach block {ring bias gm cp_prop cp_int filter pfd div outbuf} {
        figure contribution_${block}_ps [need_key $model contribution_${block}_ps model]
    }
    # by line: the ring's stage devices, its own devices on the tail and load (replica) lines, gm and the bias block
    foreach line {stage tail load gm bias} {
        figure line_${line}_ps [need_key $model line_${line}_ps model]
    }
    # the free-running ring at the band, no loop: the ring's own sources, and every source of the oscillator
    foreach name {ring_power_mw free_ring_l_1mhz_dbc_hz free_ring_fom_db free_oscillator_l_1mhz_dbc_hz free_oscillator_fom_db} {
        figure $name [need_key $model $name model]
    }
    figure band $band
    figure f_band_mhz [expr {$f0 / 1e6}]
    figure kv_hi_mhz_per_v [expr {$kv_hi / 1e6}]
    figure kv_lo_mhz_per_v [expr {$kv_lo / 1e6}]
    figure hz_per_a_tail [need_key $ring tail_hz_per_a ring]
    figure hz_per_a_load [need_key $ring load_hz_per_a ring]
    figure hz_per_v_load_line $hz_per_v_load
    figure load_follow_a_per_a [need_key $ring follow_gain ring]
    # the share of each control step's frequency change that came through the load line
    foreach kind {ictl vint vprop} {
        figure load_share_$kind [dict get $shares $kind]
    }
    figure settle_ns [expr {$settle * 1e9}]
    figure ictl_step_settle_ns [expr {$ictl_lag * 1e9}]
    figure isf_fit_residual_ps [need_key $shape fit_residual_ps isf]
    foreach node {p0 n0 p1 n1 p2 n2 p3 n3 vdd} {
        figure isf_peak_$node [need_key $shape isf_peak_$node isf]
        figure isf_rms_$node [need_key $shape isf_rms_$node isf]
    }
    figure cpu_s $cpu
}
