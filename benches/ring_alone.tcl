# ring_alone bench: the drawn ring at its fastest band, its tail and control currents fed by the bench at their
# values for vint at vmid. The netlist of signoff/ring.toml holds the ring alone; bias, gm and the output buffers
# come from their schematic netlists, bias and gm only to find those values.

# the schematic blocks that the ring's own configuration does not list
proc schematic_blocks {names} {
    set file [file join $::dir blocks.spice]
    set handle [open $file w]
    foreach name $names {
        set path [file join $::root build xschem $name.spice]
        if {[catch {open $path} source]} {
            puts stderr "bench: cannot read $path (make netlists)"
            exit 2
        }
        set text [read $source]
        close $source
        regsub -all -line {^\*\*\.subckt} $text .subckt text
        regsub -all -line {^\*\*\.ends} $text .ends text
        regsub -all -line {^\.end$} $text {} text
        puts $handle $text
    }
    close $handle
    return $file
}

# operating point of bias and gm with vint at vmid into the ring: the currents into itail and ictl, vsw and vcm.
# It is the start of a transient with the ring's kick as an initial condition, and gm's pair sources get the
# driver's nodeset, as in the other benches: a plain operating point found a second solution of gm at ss,
# -40 C (320 uA into ictl, against 46 uA after a power-up transient and in this form).
proc ring_inputs {blocks} {
    set deck "* ring inputs for vint at vmid\n.include $::header\n.include $::netlist\n.include $blocks\n"
    append deck [string map [list @NODESET [gm_nodeset ""]] {
vdd vdd 0 {vdd}
ven en 0 {vdd}
vbypass bypass 0 0
xbias vdd 0 en bypass ibn0 ibn1 ibn2 ibn3 itail_src vsw vcm vmid vth_lo vth_hi bias
xgm vdd 0 vmid vmid ibn2 ictl_src gm
vitail itail_src itail 0
victl ictl_src ictl 0
xring vdd 0 itail vsw ictl vcm vcm 0 0 0 0 0 0 en bypass p0 p1 p2 p3 q0 q1 q2 q3 ring
.ic v(p0)={vdd-0.05} v(q0)={vdd-0.25}
@NODESET
.option noopiter
.control
tran 1p 2p
print i(vitail)[0] i(victl)[0] v(vsw)[0] v(vcm)[0]
rusage
.endc
.end
}]
    set seconds [run_ngspice inputs $deck]
    set handle [open [file join $::dir inputs.log]]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach {name pattern} {itail {i\(vitail\)\[0\]} ictl {i\(victl\)\[0\]} vsw {v\(vsw\)\[0\]} vcm {v\(vcm\)\[0\]}} {
        if {![regexp -nocase "$pattern\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]} {
            puts stderr "bench: the operating point printed no $name: see inputs.log"
            exit 1
        }
        dict set values $name $value
    }
    return [list $values $seconds]
}

proc ring_alone_bench {} {
    set blocks [schematic_blocks {bias gm outbuf}]
    lassign [ring_inputs $blocks] inputs seconds
    set itail [dict get $inputs itail]
    set ictl [dict get $inputs ictl]
    foreach name {itail ictl} {
        if {[dict get $inputs $name] <= 0} {
            puts stderr "bench: no current into $name at vmid"
            exit 1
        }
    }

    # the fastest band is above 1 GHz: 50 steps of a 0.5 ns cycle, 8 cycles from the kick, then 20 ns
    set step 10e-12
    set lead 8e-9
    set stop [expr {$lead + 20e-9}]
    set deck [deck_head "drawn ring alone at its fastest band"]
    append deck ".include $blocks\n"
    append deck [format {
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vbypass bypass 0 0
iitail vdd itail %.6g
iictl vdd ictl %.6g
vvsw vsw_src 0 %.6g
rvsw vsw_src vsw 1k
vvcm vcm_src 0 %.6g
rvcm vcm_src vcm 1k
rprop vcm vprop 1k
xring vdd 0 itail vsw ictl vprop vcm 0 0 0 0 0 0 en bypass p0 p1 p2 p3 q0 q1 q2 q3 ring
xbuf_div vdd 0 p3 q3 fclk outbuf
xbuf_out vdd 0 p3 q3 clk_out outbuf
xload_div fclk 0 0 vdd vdd fclk_load sky130_fd_sc_hd__clkbuf_4
xload_out clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_4
cload clk_load 0 20f
.ic v(p0)={vdd-0.05} v(q0)={vdd-0.25}
.option noopiter
} $itail $ictl [dict get $inputs vsw] [dict get $inputs vcm]]
    append deck [format ".tran %.4g %.7g 0 %.4g\n.save v(clk_out)\n" $step $stop $step]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata alone.dat v(clk_out)\nrusage\n.endc\n.end\n"
    set seconds [expr {$seconds + [run_ngspice alone $deck]}]
    set found [measure bands [file join $::dir alone.dat] --node v(clk_out) --band-start $lead \
        --band-step [expr {$stop - $lead}] --count 1 --skip 2e-9]
    if {![dict exists $found band0_mhz]} {
        puts stderr "bench: the drawn ring gave no frequency at its fastest band"
        exit 1
    }
    figure itail_ua [expr {1e6 * $itail}]
    figure ictl_ua [expr {1e6 * $ictl}]
    figure vsw_v [dict get $inputs vsw]
    figure vcm_v [dict get $inputs vcm]
    figure f_high_mhz [dict get $found band0_mhz]
    figure cpu_s $seconds
}
