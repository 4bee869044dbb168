#!/usr/bin/env tclsh
# usage: tclsh benches/bench.tcl BENCH, where benches/BENCH.tcl defines BENCH_bench
# Run from the project's root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
# SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP. Figures go to stdout as "name = number".

set root [file normalize [file join [file dirname [info script]] ..]]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "bench: $name is not set"
        exit 2
    }
    return $::env($name)
}

# analog benches: the corner's header and netlist, and a run folder
proc analog_setup {} {
    set ::header [need SIGNOFF_HEADER]
    set ::netlist [need SIGNOFF_NETLIST]
    set ::dir [need SIGNOFF_DIR]
    set ::corner [need SIGNOFF_CORNER]
    set ::vdd [need SIGNOFF_VDD]
    foreach file [list $::header $::netlist] {
        if {![file readable $file]} {
            puts stderr "bench: cannot read $file"
            exit 2
        }
    }
    set ::header [file normalize $::header]
    set ::netlist [file normalize $::netlist]
    set ::dir [file normalize $::dir]
    cd $::dir
}


# reference and band stepping
set f_ref 50e6
set t_ref [expr {1.0 / $f_ref}]
set bands 64
set band_time 12e-9
set band_skip 3e-9
set divide 16
set target_hz 800e6

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc bits {value width} {
    set levels {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend levels [expr {($value >> $bit) & 1}]
    }
    return $levels
}

# a static bus from the bench: one source a pin
proc bus_sources {prefix value width} {
    set lines {}
    foreach level [bits $value $width] bit [lrange {0 1 2 3 4 5 6 7} 0 [expr {$width - 1}]] {
        lappend lines "v$prefix$bit $prefix$bit 0 [expr {$level ? "{vdd}" : 0}]"
    }
    return [join $lines \n]
}

# band code k held from k*band_time; 1 ns edges, because sharper ones stall ngspice's step control
proc band_sources {} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set points "0 0"
        set last 0
        for {set code 0} {$code < $::bands} {incr code} {
            set level [expr {($code >> $bit) & 1}]
            if {$level != $last} {
                set edge [expr {$code * $::band_time}]
                append points [format " %.7g %s %.7g %s" $edge [expr {$last ? "{vdd}" : 0}] \
                    [expr {$edge + 1e-9}] [expr {$level ? "{vdd}" : 0}]]
                set last $level
            }
        }
        lappend lines "vband$bit band$bit 0 pwl($points)"
    }
    return [join $lines \n]
}

# With rails set (a margin in volts), the run stops as soon as ngspice has printed its transient's initial
# solution if a node of it lies beyond the rails by more than that margin: a start on a false root (op_off_rails)
# is then run again by its caller without first paying for the whole transient. Such a run returns the CPU
# seconds it had used.
proc run_ngspice {name deck {rails ""}} {
    set path [file join $::dir $name.sp]
    set log [file join $::dir $name.log]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    if {$rails ne ""} {
        set stopped [watched_ngspice $path $log $rails]
        if {$stopped ne ""} {
            return $stopped
        }
    } elseif {[catch {exec ngspice -b $path >& $log} message]} {
        # ngspice exits non-zero on some warnings too; the log decides below
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{(?m)^\s*Error\M} {(?m)^\s*error:} {Timestep too small} {simulation\(s\) aborted} {(?m)^Fatal}} {
        if {[regexp -- $pattern $text line]} {
            puts stderr "bench: ngspice failed in $name: see $log"
            exit 1
        }
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        puts stderr "bench: $name printed no CPU time: see $log"
        exit 1
    }
    return $seconds
}

# ngspice with its output line by line into log; stops it at an initial solution with a node beyond the rails
# by more than margin and returns the CPU seconds it had used, or returns "" once ngspice has ended by itself
proc watched_ngspice {path log margin} {
    set out [open $log w]
    set chan [open |[list stdbuf -oL ngspice -b $path 2>@1] r]
    set child [pid $chan]
    set state before
    set off {}
    while {[gets $chan line] >= 0} {
        puts $out $line
        if {$state eq "before"} {
            if {[string first "Initial Transient Solution" $line] >= 0} {
                set state header
            }
        } elseif {$state eq "header"} {
            if {[regexp {^----\s+-------\s*$} $line]} {
                set state nodes
            }
        } elseif {$state eq "nodes"} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] == 0} {
                set state after
                if {$off ne ""} {
                    break
                }
            } elseif {[llength $fields] == 2 && [string is double -strict [lindex $fields 1]]} {
                set value [lindex $fields 1]
                if {$value < -$margin || $value > $::vdd + $margin} {
                    lappend off {*}$fields
                }
            }
        }
    }
    if {$off eq ""} {
        close $out
        # ngspice exits non-zero on some warnings too; the log decides
        catch {close $chan}
        return ""
    }
    # utime and stime, the 14th and 15th fields of the child's stat line, in clock ticks
    set handle [open /proc/[lindex $child 0]/stat]
    set stat [read $handle]
    close $handle
    set fields [split [string trim [string range $stat [string last ")" $stat]+1 end]]]
    set seconds [expr {double([lindex $fields 11] + [lindex $fields 12]) / [exec getconf CLK_TCK]}]
    exec kill {*}$child
    catch {close $chan}
    puts $out "bench: stopped after the initial transient solution, [expr {[llength $off] / 2}] nodes beyond the rails"
    close $out
    return $seconds
}

# The kit's resistor expressions have false roots (design notes), and a deck that starts from one runs on into a
# later symptom that points at another block. Each deck with the bias's levels reads them at its operating point or
# first time point and fails here when one is further than this from its design value.
set op_tolerance 0.03

# control lines that echo each vector as "value op_LABEL = X"; vectors is label, vector. After a transient
# the first time point is taken; after op (point 0) the vector is a scalar, which ngspice cannot index.
proc op_lines {vectors {point 1}} {
    set lines ""
    dict for {label vector} $vectors {
        set value [expr {$point ? "${vector}\[0\]" : $vector}]
        append lines "let op_$label = $value\necho value op_$label = \$&op_$label\n"
    }
    return $lines
}

# beyond the rails by more than this a node is taken for a false root's
set rails_margin 0.3

# nodes of a transient's initial solution, printed in the deck's log, that lie beyond the rails by more than
# margin: a false root of the kit's resistor expressions puts some at thousands of volts while vmid, vcm, vint
# and vprop read right. Fails where the log holds no initial solution.
proc op_off_rails {name margin} {
    set path [file join $::dir $name.log]
    if {[catch {open $path} handle]} {
        puts stderr "bench: cannot read $path"
        exit 1
    }
    set text [read $handle]
    close $handle
    set start [string first "Initial Transient Solution" $text]
    if {$start < 0} {
        puts stderr "bench: $path holds no initial transient solution"
        exit 1
    }
    set off {}
    set count 0
    foreach line [split [string range $text $start end] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || [string first # [lindex $fields 0]] >= 0} {
            continue
        }
        lassign $fields node value
        if {![string is double -strict $value]} {
            continue
        }
        incr count
        if {$value < -$margin || $value > $::vdd + $margin} {
            lappend off $node $value
        }
    }
    if {$count == 0} {
        puts stderr "bench: no node in the initial transient solution of $path"
        exit 1
    }
    return $off
}

# the values that op_lines echoed into a deck's log
proc op_values {name labels} {
    set path [file join $::dir $name.log]
    if {[catch {open $path} handle]} {
        puts stderr "bench: cannot read $path"
        exit 1
    }
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach label $labels {
        if {[regexp -line "^value op_$label = (\\S+)$" $text -> value]} {
            dict set found $label $value
        }
    }
    return $found
}

# each node's value at the operating point against its design value (dicts of node and volts)
proc check_operating_point {name measured design} {
    set off {}
    dict for {node want} $design {
        set value ""
        if {[dict exists $measured $node]} {
            set value [dict get $measured $node]
        }
        # a plain number: Tcl's own test takes nan and inf
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || abs($value) > 1e300} {
            puts stderr "bench: $name gave no operating-point value of $node"
            exit 1
        }
        if {!(abs($value - $want) <= $::op_tolerance)} {
            lappend off [format "%s at %.4g V against its design %.4g V" $node $value $want]
        }
    }
    if {[llength $off]} {
        puts stderr [format "bench: %s started from a false operating point: %s (more than %.0f mV off)" \
            $name [join $off {, }] [expr {1e3 * $::op_tolerance}]]
        exit 1
    }
}

# the bias's mid-supply levels as design values, for the listed nodes
proc mid_levels {nodes} {
    set design [dict create]
    foreach node $nodes {
        dict set design $node [expr {$::vdd / 2.0}]
    }
    return $design
}

# figures of the measurement code; with partial, a run that printed some figures is kept
proc measure {args} {
    set partial 0
    if {[lindex $args 0] eq "-partial"} {
        set partial 1
        set args [lrange $args 1 end]
    }
    set failed [catch {exec env PYTHONPATH=[file join $::root python] python3 -m clockgen.measure {*}$args 2>@ stderr} output]
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        } elseif {[string trim $line] ne "" && $line ne "child process exited abnormally"} {
            puts stderr "bench: unparsed measurement line: $line"
            exit 1
        }
    }
    if {$failed && !($partial && [dict size $found])} {
        puts stderr "bench: measurement failed: $output"
        exit 1
    }
    return $found
}

# the bench's own load cell, taken from the kit at run time
proc kit_cell {name} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -nocase "\n(\\.subckt $name .*?\n\\.ends\[^\n\]*)" $text -> body]} {
        puts stderr "bench: $name is not in $path"
        exit 2
    }
    set file [file join $::dir $name.spice]
    set handle [open $file w]
    puts $handle $body
    close $handle
    return $file
}

proc deck_head {title} {
    return "* $title\n.include $::header\n.include $::netlist\n.include [kit_cell sky130_fd_sc_hd__clkbuf_4]\n"
}

# open-loop oscillator: bias, gm, ring, both outbufs and the divider as loads.
# The ring is exactly symmetric, so an initial condition on its first stage starts it.
# bypass low: the tail filter is in and the vmid precharge off; a power-up run passes its own bypass source.
# Plain Newton from zero can drive a poly resistor's expression out of range (an error line), so the
# operating point starts with gmin stepping.
proc oscillator {vint_node vprop_node {bypass "vbypass bypass 0 0"}} {
    return [string map [list @VINT $vint_node @VPROP $vprop_node @BYPASS $bypass @NODESET [gm_nodeset ""]] {
vdd vdd 0 {vdd}
ven en 0 {vdd}
@BYPASS
xbias vdd 0 en bypass ibn0 ibn1 ibn2 ibn3 itail vsw vcm vmid vth_lo vth_hi bias
xgm vdd 0 @VINT vmid ibn2 ictl gm
xring vdd 0 itail vsw ictl @VPROP vcm band0 band1 band2 band3 band4 band5 en bypass p0 p1 p2 p3 q0 q1 q2 q3 ring
xbuf_div vdd 0 p3 q3 fclk outbuf
xbuf_out vdd 0 p3 q3 clk_out outbuf
xdiv vdd 0 fclk n0 n1 n2 n3 n4 div_out div
vload vdd_load 0 {vdd}
xload clk_out 0 0 vdd_load vdd_load clk_load sky130_fd_sc_hd__clkbuf_4
cload clk_load 0 20f
.ic v(p0)={vdd-0.05} v(q0)={vdd-0.25}
@NODESET
.option noopiter
}]
}

# The kit's resistor expressions give gm's pair sources false operating points: direct Newton put s1 at 14.4 V
# in mismatch sample 5 at tt (ictl at 48 mV, the ring at 837 MHz in band 1), and gmin stepping alone did the same
# in sample 4. Every deck with gm skips direct Newton and starts gmin stepping from a nodeset at their level.
# prefix is the path of gm's parent.
proc gm_nodeset {prefix} {
    set level [format %.3f [expr {0.35 * $::vdd}]]
    return ".nodeset v(${prefix}xgm.s1)=$level v(${prefix}xgm.s2)=$level"
}

# one transient through every band code at a fixed vint
proc band_sweep {name vint_node} {
    set deck [deck_head "band sweep, vint at $vint_node"]
    append deck [oscillator $vint_node vcm]
    append deck [band_sources]\n
    append deck [bus_sources n $::divide 5]\n
    set stop [expr {$::bands * $::band_time}]
    append deck ".tran 20p $stop 0 20p\n.save v(clk_out)\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata $name.dat v(clk_out)\nrusage\n.endc\n.end\n"
    set seconds [run_ngspice $name $deck]
    set found [measure bands [file join $::dir $name.dat] --node v(clk_out) --band-start 0 \
        --band-step $::band_time --count $::bands --skip $::band_skip]
    set curve {}
    for {set code 0} {$code < $::bands} {incr code} {
        if {![dict exists $found band${code}_mhz]} {
            puts stderr "bench: band $code has no frequency in $name"
            exit 1
        }
        lappend curve [dict get $found band${code}_mhz]
    }
    return [list $curve $seconds]
}

proc nearest_band {curve hz} {
    set best -1
    set error 1e99
    set code 0
    foreach mhz $curve {
        set miss [expr {abs($mhz * 1e6 - $hz)}]
        if {$miss < $error} {
            set error $miss
            set best $code
        }
        incr code
    }
    return $best
}

proc write_curve {path names curves} {
    set handle [open $path w]
    puts $handle "band [join $names]"
    for {set code 0} {$code < $::bands} {incr code} {
        set row [list $code]
        foreach curve $curves {
            lappend row [lindex $curve $code]
        }
        puts $handle [join $row]
    }
    close $handle
}

# small steps of vint and vprop at one band, 100 ns each
proc gains {band} {
    set deck [deck_head "tuning gains at band $band"]
    append deck [oscillator vint vprop]
    append deck [bus_sources band $band 6]\n
    append deck [bus_sources n $::divide 5]\n
    append deck "vint vint vmid pwl(0 -25m 100n -25m 101n 25m 200n 25m 201n 0)\n"
    append deck "vprop vprop vcm pwl(0 0 200n 0 201n -50m 300n -50m 301n 50m 400n 50m)\n"
    append deck ".tran 20p 400n 0 20p\n.save v(clk_out)\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata gains.dat v(clk_out)\nrusage\n.endc\n.end\n"
    set seconds [run_ngspice gains $deck]
    set found [measure bands [file join $::dir gains.dat] --node v(clk_out) --band-start 0 \
        --band-step 100e-9 --count 4 --skip 40e-9]
    foreach key {band0_mhz band1_mhz band2_mhz band3_mhz} {
        if {![dict exists $found $key]} {
            puts stderr "bench: the gain run gave no $key"
            exit 1
        }
    }
    set low [dict get $found band0_mhz]
    set high [dict get $found band1_mhz]
    set kv_hi [expr {($high - $low) / 0.05}]
    set kv_lo [expr {([dict get $found band3_mhz] - [dict get $found band2_mhz]) / 0.1}]
    return [list $kv_hi $kv_lo [expr {($low + $high) / 2}] $seconds]
}


# the netlist a figure came from, for plot titles: blocks that signoff marks as extracted, the rest schematic
proc netlist_origin {} {
    if {[catch {open $::netlist} handle]} {
        puts stderr "bench: cannot read $::netlist"
        exit 1
    }
    set text [read $handle]
    close $handle
    set blocks {}
    foreach {line block} [regexp -all -inline -line {^\* (\w+), extracted} $text] {
        if {$block ni $blocks} {
            lappend blocks $block
        }
    }
    if {![llength $blocks]} {
        return "schematic"
    }
    return "extracted [join $blocks {, }], other blocks schematic"
}

proc plot {kind data png title} {
    set command [list python3 -m clockgen.plots $kind $data $png --title $title --vdd $::vdd]
    if {[catch {exec env PYTHONPATH=[file join $::root python] {*}$command 2>@ stderr} message]} {
        puts stderr "bench: plot failed: $message"
        exit 1
    }
}

# reference through 50 ohm with 0.5 ns edges, rising at 2 ns + shift + k T, delayed by step_size from step_at on
proc reference {stop shift step_at step_size} {
    set rises {}
    for {set cycle 0} {$cycle * $::t_ref < $stop} {incr cycle} {
        set start [expr {$cycle * $::t_ref + 2e-9 + $shift}]
        if {$start >= $step_at} {
            set start [expr {$start + $step_size}]
        }
        lappend rises $start
    }
    return [reference_edges $rises]
}

# the same source rising at the given times, high for half of the nominal reference period
proc reference_edges {rises} {
    set points "0 0"
    set edge 0.5e-9
    foreach start $rises {
        set fall [expr {$start + $::t_ref / 2}]
        append points [format " %.12g 0 %.12g {vdd} %.12g {vdd} %.12g 0" \
            $start [expr {$start + $edge}] $fall [expr {$fall + $edge}]]
    }
    return "vref ref_src 0 pwl($points)\nrref ref_src ref_in 50\ncref ref_in 0 1p\n"
}

# a few band codes at vmid; 1/f is linear in the band capacitance, so the codes between are interpolated
proc coarse_band {hz} {
    set codes {0 16 32 48 63}
    set step 16e-9
    set deck [deck_head "coarse band search at vmid"]
    append deck [oscillator vmid vcm]
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set points "0 0"
        set last 0
        set index 0
        foreach code $codes {
            set level [expr {($code >> $bit) & 1}]
            if {$level != $last} {
                set edge [expr {$index * $step}]
                append points [format " %.7g %s %.7g %s" $edge [expr {$last ? "{vdd}" : 0}] \
                    [expr {$edge + 1e-9}] [expr {$level ? "{vdd}" : 0}]]
                set last $level
            }
            incr index
        }
        lappend lines "vband$bit band$bit 0 pwl($points)"
    }
    append deck [join $lines \n]\n
    append deck [bus_sources n $::divide 5]\n
    append deck ".tran 20p [expr {[llength $codes] * $step}] 0 20p\n.save v(clk_out) v(vmid) v(vcm)\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nrun\n[op_lines {vmid v(vmid) vcm v(vcm)}]"
    append deck "wrdata coarse.dat v(clk_out)\nrusage\n.endc\n.end\n"
    set seconds [run_ngspice coarse $deck]
    check_operating_point coarse [op_values coarse {vmid vcm}] [mid_levels {vmid vcm}]
    set found [measure bands [file join $::dir coarse.dat] --node v(clk_out) --band-start 0 \
        --band-step $step --count [llength $codes] --skip 4e-9]
    set periods {}
    for {set index 0} {$index < [llength $codes]} {incr index} {
        if {![dict exists $found band${index}_mhz]} {
            puts stderr "bench: the coarse band search gave no frequency for code [lindex $codes $index]"
            exit 1
        }
        lappend periods [expr {1.0 / [dict get $found band${index}_mhz]}]
    }
    set curve {}
    for {set code 0} {$code < $::bands} {incr code} {
        for {set index 1} {[lindex $codes $index] < $code && $index < [llength $codes] - 1} {incr index} {}
        set below [lindex $codes [expr {$index - 1}]]
        set above [lindex $codes $index]
        set share [expr {double($code - $below) / ($above - $below)}]
        lappend curve [expr {1e-6 * ([lindex $periods [expr {$index - 1}]] * (1 - $share) + [lindex $periods $index] * $share)}]
    }
    return [list [nearest_period $curve [expr {1.0 / $hz}]] $curve $seconds]
}

proc nearest_period {curve period} {
    set best 0
    set error 1e99
    set code 0
    foreach value $curve {
        if {abs($value - $period) < $error} {
            set error [expr {abs($value - $period)}]
            set best $code
        }
        incr code
    }
    return $best
}


proc edge_times {file node from to args} {
    set found [measure edges $file --node $node --vdd $::vdd --from $from --to $to {*}$args]
    set times {}
    for {set k 0} {$k < [dict get $found edge_count]} {incr k} {
        lappend times [dict get $found edge${k}_s]
    }
    return $times
}

# the logic's counts, read from its source by name
proc logic_counts {} {
    set path [file join $::root rtl clockgen_ctrl.sv]
    if {[catch {open $path} handle]} {
        puts stderr "bench: cannot read $path"
        exit 2
    }
    set text [read $handle]
    close $handle
    set counts [dict create]
    foreach name {BIAS_CYCLES SEARCH_STEPS COUNT_CYCLES NEIGHBOUR_CYCLES LOCK_CYCLES PHASE_LATENCY GUARD_CYCLES ACCEPT_COUNTS} {
        if {![regexp "localparam\\s+(?:int\\s+(?:unsigned\\s+)?)?$name\\s*=\\s*(\\d+)" $text -> value]} {
            puts stderr "bench: $path has no localparam $name"
            exit 2
        }
        dict set counts [string tolower $name] $value
    }
    return $counts
}

# residual of the band's frequency at vmid that the search accepts, from the neighbour count
proc accepted_residual {} {
    set counts [logic_counts]
    return [expr {double([dict get $counts accept_counts]) / [dict get $counts neighbour_cycles]}]
}


# sourced by a test, the driver only defines its procedures
if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}
set name [lindex $argv 0]
set file [file join $root benches $name.tcl]
if {$name eq "" || $name eq "bench" || ![file readable $file]} {
    puts stderr "usage: tclsh benches/bench.tcl BENCH (a file benches/BENCH.tcl)"
    exit 2
}
source $file
switch -- $name {
    logic { logic_bench }
    flow { flow_bench }
    behav { analog_setup; loop_bench behavioural }
    default { analog_setup; ${name}_bench }
}
