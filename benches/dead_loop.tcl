# The transistor loop at the corner with both pump codes at 0, released from preset, against a reference whose
# period walks the phase through the whole cycle: 1 % faster than the free-running divided clock for
# dead_cycles cycles (fb lags ever more), then 1 % slower (fb leads ever more), 0.2 ns a cycle. At each of the
# logic's samples (the first reference edge after a window of the phase check has closed) wide must read set
# wherever the window's pair lay beyond the clean zone plus 0.3 ns, and the longest run of clean samples must
# stay below the lock run that locked needs. Outside CI (make dead-loop).
source [file join $::root benches loop.tcl]

set dead_offset 0.01
set dead_cycles 105
proc dead_loop_bench {} {
    lassign [coarse_band $::target_hz] band curve seconds
    set release 100e-9
    set seconds [expr {$seconds + [loop_deck transistor $band [dict create name start stop $release release $release]]}]
    set fb [edge_times start.dat v(xdut.xpfd.fbclk) 30e-9 $release]
    if {[llength $fb] < 3} {
        puts stderr "bench: the divider gave fewer than three edges before release"
        exit 1
    }
    set period [expr {([lindex $fb end] - [lindex $fb 0]) / ([llength $fb] - 1)}]
    figure band $band
    figure free_running_mhz [expr {$::divide / $period * 1e-6}]

    set rises {}
    set edge 2e-9
    foreach sign {-1 1} {
        for {set k 0} {$k < $::dead_cycles} {incr k} {
            lappend rises $edge
            set edge [expr {$edge + $period * (1 + $sign * $::dead_offset)}]
        }
    }
    set stop [expr {[lindex $rises end] + 1e-9}]
    set saves [list v(wide) {*}[dict values $::phase_check_nodes]]
    set seconds [expr {$seconds + [loop_deck transistor $band [dict create name dead stop $stop release $release \
        rises $rises codes 0 saves $saves]]}]

    set zone [lockdet_zone $::corner]
    set found [measure phase-check [file join $::dir dead.dat] --ref v(xdut.xpfd.refclk) --fb v(xdut.xpfd.fbclk) \
        --wide v(wide) --opens [dict get $::phase_check_nodes opens] --closes [dict get $::phase_check_nodes closes] \
        --vdd $::vdd --from [expr {$release + 3 * $::t_ref}] --to $stop --lag-zone [dict get $zone lag] \
        --lead-zone [dict get $zone lead] --margin 0.3e-9 --table [file join $::dir samples.txt]]
    foreach name {samples samples_beyond misses_beyond samples_inside misses_inside undecided clean_samples
            longest_clean_run lag_max_ns lead_max_ns} {
        if {![dict exists $found $name]} {
            puts stderr "bench: the phase-check measurement gave no $name"
            exit 1
        }
        figure $name [dict get $found $name]
    }
    foreach name {clean_lag_max_ns clean_lead_max_ns} {
        if {[dict exists $found $name]} {
            figure $name [dict get $found $name]
        }
    }
    figure lag_zone_ns [expr {[dict get $zone lag] * 1e9}]
    figure lead_zone_ns [expr {[dict get $zone lead] * 1e9}]
    set lock_cycles [dict get [logic_counts] lock_cycles]
    figure lock_cycles $lock_cycles
    figure cpu_s $seconds

    dict with found {}
    set half [expr {$::t_ref * 1e9 / 2 - 1}]
    set misses {}
    if {$misses_beyond > 0} {
        lappend misses "$misses_beyond samples beyond the zone read clean"
    }
    if {$undecided > 0} {
        lappend misses "$undecided samples between 0.2 and 0.8 of the supply"
    }
    if {$lag_max_ns < $half || $lead_max_ns < $half} {
        lappend misses "the walk reached only [format %.2f $lag_max_ns] ns of lag and [format %.2f $lead_max_ns] ns of lead"
    }
    if {$longest_clean_run >= $lock_cycles} {
        lappend misses "$longest_clean_run clean samples in a row, against the $lock_cycles that locked needs"
    }
    if {[llength $misses]} {
        puts stderr "bench: dead loop: [join $misses {; }]"
        exit 1
    }
}
