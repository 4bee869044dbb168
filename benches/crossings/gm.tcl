# ictl against vint on a slow ramp, loaded by the ring's own ictl devices
set gm_points {}
for {set k -36} {$k <= 36} {incr k} {
    lappend gm_points $k
}

# ramp of 0.1 V/us from vmid - 0.4 V at 2 us
proc gm_time {millivolts} {
    return [format %.6g [expr {6e-6 + $millivolts * 1e-3 / 1e5}]]
}

proc gm_name {k} {
    return [expr {$k < 0 ? "i_m[expr {-$k}]" : "i_p$k"}]
}

# the ring's ictl diode, its replica mirror and the tail devices on ictl, read from its netlist
proc gm_ring_load {} {
    set path [file join $::root build xschem ring.spice]
    set text [slurp $path]
    set lines {}
    set keep 0
    foreach line [split $text \n] {
        if {[regexp {^X(\S+) (\S+) (\S+)} $line -> name drain gate]} {
            set keep [expr {$gate eq "ictl" && [regexp {^M} $name]}]
        } elseif {![string match +* $line]} {
            set keep 0
        }
        if {$keep} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        error "no device on ictl in $path"
    }
    return $lines
}

proc gm_deck {vdd} {
    set load [gm_ring_load]
    set drains {}
    foreach line $load {
        if {[regexp {^X\S+ (\S+)} $line -> drain] && $drain ne "ictl" && $drain ni $drains} {
            lappend drains $drain
        }
    }
    set deck ".subckt ictl_load vss ictl $drains\n[join $load \n]\n.ends\n"
    append deck [string map [list @DRAINS $drains @BIAS [bias_block ibn2] @GM [place xgm gm ibias ibn2 ictl ictl_gm]] {
.option reltol=1e-4
vdd vdd 0 {vdd}
ven en 0 {vdd}
@BIAS
vint vint vmid pwl(0 -0.4 2u -0.4 10u 0.4)
@GM
vout ictl_gm ictl 0
xload 0 ictl @DRAINS ictl_load
vtail tails 0 0.4
}]
    foreach drain $drains {
        append deck "rtail_$drain $drain tails 1\n"
    }
    append deck ".control\ntran 10n 10u 1.5u 10n\nlet iout = i(vout)\n"
    set names {}
    foreach k $::gm_points {
        set name [gm_name $k]
        append deck "meas tran $name find iout at=[gm_time [expr {10 * $k}]]\n"
        append deck "let $name = $name * 1e6\n"
        lappend names $name
    }
    append deck [figure_lines $names]\n
    return $deck[ended]
}

# Gm in µA/V by the 20 mV chord about k x 10 mV
proc gm_chord {found k} {
    return [expr {([dict get $found [gm_name [expr {$k + 1}]]] - [dict get $found [gm_name [expr {$k - 1}]]]) / 0.02}]
}

# flat within 10 % of its value at vmid from vmid - 0.35 V to vmid + 0.35 V
proc gm_judge {found} {
    set names {}
    foreach k $::gm_points {
        lappend names [gm_name $k]
    }
    need $found {*}$names
    set middle [gm_chord $found 0]
    set low 0.0
    set high 0.0
    for {set k -35} {$k <= 35} {incr k} {
        set deviation [expr {100.0 * ([gm_chord $found $k] / $middle - 1)}]
        set low [expr {min($low, $deviation)}]
        set high [expr {max($high, $deviation)}]
    }
    set text [format "Gm %.1f µA/V at vmid, %+.1f to %+.1f %% over ±0.35 V (%.1f µA/V at -0.35 V, %.1f at +0.35 V), ictl %.1f µA at vmid" \
        $middle $low $high [gm_chord $found -35] [gm_chord $found 35] [dict get $found i_p0]]
    if {$middle <= 0 || $low < -10 || $high > 10} {
        return [list miss $text]
    }
    return [list works $text]
}
