# supply power of each block: the transistor loop at N = 16 started in lock, every block's vdd through its own source
source [file join $::root benches lock_mismatch.tcl]

# the loop with each instance's vdd pin renamed and fed from vdd through a zero-volt source of its own;
# an outbuf takes its instance's suffix, since there are two
proc supplied_loop {path} {
    set source [file join $::root spice clockgen.spice]
    if {[catch {open $source} handle]} {
        puts stderr "bench: cannot read $source"
        exit 2
    }
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle

    set instances {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x} $line]} {
            lappend instances [lindex $line 0] [lindex $line end]
        }
    }
    set lines {}
    set blocks {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x} $line]} {
            set instance [lindex $line 0]
            set cell [lindex $line end]
            if {[lindex $line 1] ne "vdd"} {
                puts stderr "bench: $instance in $source has no vdd as its first pin"
                exit 2
            }
            set name $cell
            if {[llength [lsearch -all -exact $instances $cell]] > 1} {
                set name ${cell}_[lindex [split $instance _] end]
            }
            lappend blocks $name
            set line [lreplace $line 1 1 vdd_$name]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            lappend lines "* supplies"
            foreach name $blocks {
                lappend lines "vsupply_$name vdd vdd_$name 0"
            }
        }
        lappend lines $line
    }
    if {[llength $blocks] == 0 || [llength [lsort -unique $blocks]] != [llength $blocks]} {
        puts stderr "bench: no distinct blocks found in $source"
        exit 2
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $blocks
}

# loop_deck always includes the loop from spice/, so the power deck's include is swapped for the supplied copy,
# and the supply currents are averaged over the window after the run
rename run_ngspice run_ngspice_plain
proc run_ngspice {name deck} {
    if {$name eq "power"} {
        set loop ".include [file join $::root spice clockgen.spice]\n"
        if {[string first $loop $deck] < 0 || [string first "\nrun\n" $deck] < 0} {
            puts stderr "bench: the loop deck no longer includes spice/clockgen.spice or has no run"
            exit 1
        }
        set deck [string map [list $loop ".include $::supplied_loop\n" "\nrun\n" "\nrun\n$::supply_measures"] $deck]
    }
    return [run_ngspice_plain $name $deck]
}

proc power_bench {} {
    set tune_stop 45e-9
    set release 40e-9
    set from [expr {$release + $::t_ref}]
    set stop [expr {$from + 10 * $::t_ref}]

    set ::supplied_loop [file join $::dir clockgen_supplied.spice]
    set blocks [supplied_loop $::supplied_loop]
    set currents {}
    set ::supply_measures [format "meas tran supply_all avg i(vdd) from=%.12g to=%.12g\n" $from $stop]
    foreach name $blocks {
        lappend currents i(v.xdut.vsupply_$name)
        append ::supply_measures [format "meas tran supply_%s avg i(v.xdut.vsupply_%s) from=%.12g to=%.12g\n" \
            $name $name $from $stop]
    }

    # band by coarse search and the preset frequency, as the mismatch bench finds it
    lassign [coarse_band $::target_hz] band curve seconds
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

    # vint for 800 MHz from a second point at the plan's gain
    set plan_gain 3.6e8
    set vint_trial [expr {$vmid + ($::target_hz - $f_preset) / $plan_gain}]
    lassign [tuning_run tune_trial $band $vint_trial $vcm $tune_stop] f_trial cpu
    set seconds [expr {$seconds + $cpu}]
    set gain [expr {($f_trial - $f_preset) / ($vint_trial - $vmid)}]
    if {!($gain > 0.3 * $plan_gain && $gain < 3 * $plan_gain)} {
        puts stderr "bench: the tuning gain [format %.3g $gain] Hz/V is no ring's"
        exit 1
    }
    set vint [expr {$vint_trial + ($::target_hz - $f_trial) / $gain}]

    # reference on the first feedback edge after release, stretched to 800 MHz
    set fb [edge_times [file join $::dir tune_trial.dat] v(xdut.xpfd.fbclk) 10e-9 $tune_stop]
    set edge [expr {[lindex $fb end] * $f_trial / $::target_hz}]
    while {$edge < $release + 3e-9} {
        set edge [expr {$edge + $::t_ref}]
    }
    set shift [reference_shift [file join $::dir tune_trial.dat] $edge 0]

    set seconds [expr {$seconds + [loop_deck transistor $band [dict create name power stop $stop release $release \
        vint $vint vprop $vcm shift $shift saves $currents]]}]

    # averages of the supply currents over ten reference cycles
    set handle [open [file join $::dir power.log]]
    set log [read $handle]
    close $handle
    set total ""
    set sum 0.0
    set powers {}
    foreach name [concat all $blocks] {
        if {![regexp -line "^supply_$name\\s*=\\s*(\\S+)\\s+from=" $log -> current] || ![string is double -strict $current]} {
            puts stderr "bench: no mean supply current of $name in power.log"
            exit 1
        }
        if {$name eq "all"} {
            set total [expr {-$current * $::vdd * 1e3}]
        } else {
            dict set powers $name [expr {$current * $::vdd * 1e3}]
            set sum [expr {$sum + $current * $::vdd * 1e3}]
        }
    }
    if {abs($sum - $total) > 1e-3 * abs($total)} {
        puts stderr "bench: the blocks draw [format %.4g $sum] mW of the supply's [format %.4g $total] mW"
        exit 1
    }
    set found [measure frequency [file join $::dir power.dat] --node v(clk_out) --from $from --to $stop]

    figure power_mw $total
    dict for {name value} $powers {
        figure power_${name}_mw $value
    }
    figure frequency_mhz [dict get $found frequency_mhz]
    figure vint_offset_mv [expr {1e3 * ($vint - $vmid)}]
    figure band $band
    figure cpu_s $seconds
}
