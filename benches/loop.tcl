# the loop at N = 16 with preset and rst released at 100 ns.
# view transistor: every block on transistors; behavioural: ring and divider fitted at tt
proc loop_deck {view band shift stop step_at name} {
    set release 100e-9
    set deck [deck_head "closed loop ($view), N = $::divide, band $band"]
    if {$view eq "transistor"} {
        set top clockgen
        append deck ".include $::root/spice/clockgen.spice\n"
        # with the start-up kick, direct Newton at ss sends a resistor expression out of range; gmin stepping does not
        append deck ".ic v(xdut.p0)={vdd-0.05} v(xdut.q0)={vdd-0.25}\n.option noopiter\n"
        set control ""
    } else {
        set top clockgen_behav
        append deck ".include $::root/spice/clockgen_behav.spice\n.include $::root/behav/div_behav.spice\n"
        set control "pre_osdi [need CLOCKGEN_OSDI]\n"
    }
    append deck "vdd vdd 0 {vdd}\nven en 0 {vdd}\n"
    append deck "vpreset preset 0 pwl(0 {vdd} $release {vdd} [expr {$release + 1e-9}] 0)\n"
    append deck "vrst rst 0 pwl(0 {vdd} $release {vdd} [expr {$release + 1e-9}] 0)\n"
    # the tail filter is in from the start: the loop starts from the operating point, settled
    append deck "vbypass bypass 0 0\n"
    append deck [bus_sources band $band 6]\n
    append deck [bus_sources n $::divide 5]\n
    append deck [bus_sources prop $::divide 5]\n
    append deck [bus_sources int $::divide 5]\n
    append deck [reference $stop $shift $step_at 1e-9]
    append deck "xdut vdd 0 ref_in en rst preset bypass band0 band1 band2 band3 band4 band5 n0 n1 n2 n3 n4\n"
    append deck "+ prop0 prop1 prop2 prop3 prop4 int0 int1 int2 int3 int4 clk_out div_out lo hi $top\n"
    append deck "vload vdd_load 0 {vdd}\nxload clk_out 0 0 vdd_load vdd_load clk_load sky130_fd_sc_hd__clkbuf_4\n"
    append deck "cload clk_load 0 20f\n"
    # 50 ps steps at most: 25 a cycle, with ngspice's error control adding steps at every edge
    append deck ".tran 50p $stop 0 50p\n"
    set vectors "v(xdut.xpfd.refclk) v(xdut.xpfd.fbclk) v(clk_out) v(xdut.vint) v(xdut.vprop) i(vdd)"
    append deck ".save $vectors\n"
    append deck ".control\n${control}set wr_singlescale\nset wr_vecnames\nrun\nwrdata $name.dat $vectors\nrusage\n.endc\n.end\n"
    return [run_ngspice $name $deck]
}

# The divider has no reset, so the feedback phase at release is whatever the free-running ring left.
# A first run up to release finds it, and the reference is then placed so that fb lags by 2 ns.
# That run also measures the preset frequency; where the coarse curve was off by more than half a band,
# the curve is scaled by the miss, the band chosen again and the first run repeated once.
proc loop_bench {{view transistor}} {
    lassign [coarse_band $::target_hz] band curve seconds
    set release 100e-9
    set lag 2e-9
    set step_at 2.0e-6
    set stop 2.8e-6

    # the behavioural ring's bands are a fit around one code, so only the transistor ring is searched again
    set passes [expr {$view eq "transistor" ? 2 : 1}]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set seconds [expr {$seconds + [loop_deck $view $band 0 $release $step_at start]}]
        set fb [edge_times start.dat v(xdut.xpfd.fbclk) 30e-9 $release]
        if {[llength $fb] < 3} {
            puts stderr "bench: the divider gave fewer than three edges before release"
            exit 1
        }
        set measured [expr {([lindex $fb end] - [lindex $fb 0]) / ([llength $fb] - 1) / $::divide}]
        set scale [expr {$measured / [lindex $curve $band]}]
        set scaled {}
        foreach value $curve {
            lappend scaled [expr {$value * $scale}]
        }
        set better [nearest_period $scaled [expr {1.0 / $::target_hz}]]
        if {$better == $band || $pass == $passes - 1} {
            break
        }
        set band $better
    }
    set ref [edge_times start.dat v(xdut.xpfd.refclk) 0 $release]
    set period [expr {[lindex $fb end] - [lindex $fb end-1]}]
    set next [lindex $fb end]
    while {$next < $release + $lag + 3e-9} {
        set next [expr {$next + $period}]
    }
    # the reference pin's delay to the detector, taken from its first edge at 2 ns
    set delay [expr {[lindex $ref 0] - 2e-9}]
    set shift [expr {fmod($next - $lag - $delay - 2e-9, $::t_ref)}]
    if {$shift < 0} {
        set shift [expr {$shift + $::t_ref}]
    }

    set seconds [expr {$seconds + [loop_deck $view $band $shift $stop $step_at loop]}]
    set found [measure -partial loop [file join $::dir loop.dat] --ref v(xdut.xpfd.refclk) --fb v(xdut.xpfd.fbclk) \
        --out v(clk_out) --supply i(vdd) --vdd $::vdd --settle-from [expr {$step_at - 0.4e-6}] \
        --settle-to [expr {$step_at - 20e-9}] --relock-from [expr {$stop - 0.35e-6}] --end $stop]
    # an unlocked loop has no static phase error or spur; those rows then read as unmeasured
    if {![dict exists $found locked]} {
        puts stderr "bench: the loop measurement gave no lock figure"
        exit 1
    }
    foreach name {locked static_phase_error_ps static_phase_error_signed_ps ref_spur_dbc power_mw slips} {
        if {[dict exists $found $name]} {
            figure $name [dict get $found $name]
        }
    }
    figure band $band
    figure cpu_s $seconds
    set title [expr {$view eq "transistor" ? "transistor loop (schematic)" : "behavioural ring and divider, other blocks schematic"}]
    plot lock [file join $::dir loop.dat] [file join $::dir lock_${view}_$::corner.png] "$title, $::corner, N = $::divide, band $band"
}
