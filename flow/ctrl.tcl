#!/usr/bin/env tclsh
# usage: tclsh flow/ctrl.tcl [RUN_FOLDER]   (default build/flow; NUM_CORES in the environment caps the cores)

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file normalize [expr {$argc ? [lindex $argv 0] : [file join $root build flow]}]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc slurp {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# children's CPU seconds of this process, from /proc
proc child_cpu {} {
    # the command name may hold spaces; count from its closing parenthesis
    set text [slurp /proc/[pid]/stat]
    set tail [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]] " "]
    # fields 16 and 17 of stat (cutime, cstime) are 13 and 14 after the name
    return [expr {([lindex $tail 13] + [lindex $tail 14]) / double($::ticks)}]
}

# the kit and its corners
set flow_home [need_env FLOW_HOME]
set pdk_root [need_env PDK_ROOT]
set lib_dir [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]
# The kit has no 125 C view: ss at 100 C and 1.60 V is slower than 1.71 V at 125 C, and ff at -40 C and
# 1.95 V is faster than 1.89 V at -40 C.
set corners {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}
foreach tool {make openroad yosys klayout getconf nproc} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
dict for {corner lib} $corners {
    if {![file readable [file join $lib_dir $lib]]} {
        fail "cannot read [file join $lib_dir $lib]"
    }
}
set sdc_source [file join $root flow clockgen_ctrl.sdc]
set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {![llength $rtl]} {
    fail "no sources under [file join $root rtl]"
}
set ticks [exec getconf CLK_TCK]

# nproc's count, four at most (under signoff sim it gave 1)
set cores [exec nproc]
if {$cores > 4} {
    set cores 4
}
if {[info exists env(NUM_CORES)] && [string is integer -strict $env(NUM_CORES)] && $env(NUM_CORES) < $cores} {
    set cores $env(NUM_CORES)
}

# a fresh run folder: make would keep stale stages after a change of the configuration
file mkdir $run
foreach folder {results logs reports objects} {
    file delete -force [file join $run $folder]
}
set design clockgen_ctrl
set results [file join $run results sky130hd $design base]
set reports [file join $run reports sky130hd $design base]
set logs [file join $run logs sky130hd $design base]
file copy -force $sdc_source [file join $run $design.sdc]

# conb_1 beside some cells breaks npc.2, so it is padded before each legalisation
spill [file join $run padding.tcl] \
    "set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1\n"

# after the tree: the SDC again, so that the port budgets count from the built tree, then both repairs
spill [file join $run post_cts.tcl] [string map [list @RUN $run] {set ::clock_tree_built 1
source $::env(CLOCKGEN_SDC)
estimate_parasitics -placement
repair_timing_helper
source @RUN/padding.tcl
detailed_placement
check_placement -verbose
}]

# the final session's timing at each corner, its other checks and the constraints it applied
spill [file join $run final_timing.tcl] [string map [list @REPORTS $reports] {set handle [open @REPORTS/6_corners.rpt w]
foreach name [sta::scenes] {
    set scene [sta::find_scene $name]
    puts $handle "setup $name [format %.4f [sta::time_sta_ui [sta::worst_slack_scene $scene max]]]"
    puts $handle "hold $name [format %.4f [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]"
}
close $handle
report_check_types -violators -format end -min_pulse_width -min_period -max_skew > @REPORTS/6_checks.rpt
write_sdc -no_timestamp @REPORTS/6_applied.sdc
}]

set lines {}
lappend lines "export DESIGN_NAME = $design"
lappend lines "export DESIGN_NICKNAME = $design"
lappend lines "export PLATFORM = sky130hd"
lappend lines "export VERILOG_FILES = [join $rtl]"
lappend lines "# the RTL is SystemVerilog: Yosys reads it with read_slang"
lappend lines "export SYNTH_HDL_FRONTEND = slang"
lappend lines "export SYNTH_ARGS = -noabc"
lappend lines "export SDC_FILE = [file join $run $design.sdc]"
lappend lines "export CLOCKGEN_SDC = [file join $run $design.sdc]"
lappend lines "# both corners are timed and repaired"
lappend lines "export CORNERS = slow fast"
lappend lines "export SLOW_LIB_FILES = [file join $lib_dir [dict get $corners slow]]"
lappend lines "export FAST_LIB_FILES = [file join $lib_dir [dict get $corners fast]]"
lappend lines "export HOLD_SLACK_MARGIN = 0.1"
lappend lines "export CORE_UTILIZATION = 40"
lappend lines "export PLACE_DENSITY = 0.60"
lappend lines "export SKIP_CTS_REPAIR_TIMING = 1"
lappend lines "export POST_CTS_TCL = [file join $run post_cts.tcl]"
foreach hook {PRE_DETAIL_PLACE_TCL PRE_REPAIR_TIMING_POST_PLACE_TCL PRE_CTS_TCL PRE_GLOBAL_ROUTE_TCL} {
    lappend lines "export $hook = [file join $run padding.tcl]"
}
lappend lines "export POST_FINAL_REPORT_TCL = [file join $run final_timing.tcl]"
lappend lines "# the router's seed"
lappend lines "export OR_SEED = 7"
spill [file join $run config.mk] [join $lines \n]\n

# the flow; the CPU time is what this process's children used, the readings after it included
set log [file join $run flow.log]
set before [child_cpu]
set failed [catch {exec env TMPDIR=/tmp NUM_CORES=$cores WORK_HOME=$run \
    make -C $run -f [file join $flow_home Makefile] DESIGN_CONFIG=[file join $run config.mk] all drc >& $log} message]
if {$failed} {
    fail "the flow failed ($message): see $log"
}

# the flow's reports
package require json
proc metrics {path} {
    if {[catch {::json::json2dict [slurp $path]} found]} {
        fail "cannot parse $path"
    }
    return $found
}
proc metric {found key path} {
    if {![dict exists $found $key] || ![string is double -strict [dict get $found $key]]} {
        fail "$path has no number $key"
    }
    return [dict get $found $key]
}
set route_json [file join $logs 5_2_route.json]
set final_json [file join $logs 6_report.json]
set route [metrics $route_json]
set final [metrics $final_json]

# slack at each corner, from the final session after extraction
set path [file join $reports 6_corners.rpt]
set text [slurp $path]
set setup 1e30
set hold 1e30
dict for {corner lib} $corners {
    foreach kind {setup hold} {
        if {![regexp -line -- "^$kind $corner (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "$path has no $kind slack at $corner"
        }
        set $kind [expr {min([set $kind], $value)}]
    }
}
# the flow's own worst slack over both corners agrees with the corners'
foreach kind {setup hold} {
    set value [metric $final finish__timing__${kind}__ws $final_json]
    if {abs($value - [set $kind]) > 0.001} {
        fail "$final_json gives worst $kind slack $value against [set $kind] from the corners"
    }
}

# the derate that the final session applied, from its constraints as written back
set path [file join $reports 6_applied.sdc]
set text [slurp $path]
set derate [dict create early,cell 1.0 early,net 1.0 late,cell 1.0 late,net 1.0]
foreach line [split $text \n] {
    if {![regexp {^set_timing_derate\s+(.*)$} $line -> words]} {
        continue
    }
    # only a derate on every path, both edges and clock and data, counts
    set when ""
    set kinds {}
    set value ""
    foreach word $words {
        switch -- $word {
            -early { set when early }
            -late { set when late }
            -cell_delay { lappend kinds cell }
            -net_delay { lappend kinds net }
            default {
                if {[string is double -strict $word] && $value eq ""} {
                    set value $word
                } else {
                    set when ""
                    break
                }
            }
        }
    }
    if {$when eq "" || $value eq ""} {
        continue
    }
    if {![llength $kinds]} {
        set kinds {cell net}
    }
    foreach kind $kinds {
        dict set derate $when,$kind $value
    }
}
set derate_pct 1e30
dict for {key value} $derate {
    set margin [expr {[string match early,* $key] ? 1.0 - $value : $value - 1.0}]
    set derate_pct [expr {min($derate_pct, 100.0 * $margin)}]
}

# routing DRC: the router's report, its last count and its metric
set path [file join $reports 5_route_drc.rpt]
set drc [regexp -all -line -- {^\s*violation type:} [slurp $path]]
set path [file join $logs 5_2_route.log]
set counts [regexp -all -inline -line -- {Number of violations = (\d+)} [slurp $path]]
if {![llength $counts]} {
    fail "$path has no count of routing violations"
}
set drc [expr {max($drc, [lindex $counts end], [metric $route detailedroute__route__drc_errors $route_json])}]

# antennas after routing: the checker's report lists each violation; its count is a metric
set path [file join $reports drt_antennas.log]
set listed [regexp -all -line -- {\S} [slurp $path]]
set antenna [expr {int([metric $route detailedroute__antenna__violating__nets $route_json])}]
if {$listed && !$antenna} {
    fail "$path lists violations that the metric does not count"
}

# the flow's KLayout DRC of the final GDS: its count and the items of its database
set path [file join $reports 6_drc_count.rpt]
set text [string trim [slurp $path]]
if {![string is integer -strict $text]} {
    fail "$path holds no count"
}
set layout [expr {max($text, [regexp -all -- {<item>} [slurp [file join $reports 6_drc.lyrdb]]])}]

# other checks after routing: slew, capacitance and fanout, setup and hold endpoints, pulse width and period
set other 0
foreach key {max_slew max_cap max_fanout setup_violation_count hold_violation_count} {
    set other [expr {$other + [metric $final finish__timing__drv__$key $final_json]}]
}
set path [file join $reports 6_checks.rpt]
incr other [regexp -all -- {VIOLATED} [slurp $path]]

# cells and area without fill and tap cells
set cells [metric $final finish__design__instance__count__stdcell $final_json]
set area [metric $final finish__design__instance__area__stdcell $final_json]
foreach class {tap_cell} {
    if {[dict exists $final finish__design__instance__count__class:$class]} {
        set cells [expr {$cells - [metric $final finish__design__instance__count__class:$class $final_json]}]
        set area [expr {$area - [metric $final finish__design__instance__area__class:$class $final_json]}]
    }
}

# An independent reading: each corner alone in a new session, the final layout extracted with the kit's
# rules at that corner (maximum for slow, minimum for fast), and the final constraints.
set rules [file join $pdk_root sky130A libs.tech openlane]
set sta_setup 1e30
set sta_hold 1e30
dict for {corner lib} $corners {
    set extent [dict get {slow max fast min} $corner]
    set script [file join $run sta_$corner.tcl]
    spill $script [string map [list @LIB [file join $lib_dir $lib] @RESULTS $results @RULES \
        [file join $rules rules.openrcx.sky130A.$extent.calibre] @RUN $run @CORNER $corner] {read_liberty @LIB
read_db @RESULTS/6_final.odb
read_sdc @RESULTS/6_final.sdc
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file @RULES
write_spef @RUN/sta_@CORNER.spef
read_spef @RUN/sta_@CORNER.spef
puts "sta setup [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "sta hold [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
}]
    set log [file join $run sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $log} message]} {
        fail "the reading at $corner failed ($message): see $log"
    }
    set text [slurp $log]
    foreach kind {setup hold} {
        if {![regexp -line -- "^sta $kind (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "$log has no $kind slack"
        }
        set sta_$kind [expr {min([set sta_$kind], $value)}]
    }
}
set cpu [expr {[child_cpu] - $before}]

foreach {name value} [list setup_slack_ns $setup hold_slack_ns $hold violations [expr {$drc + $antenna + $layout + $other}] \
        derate_pct $derate_pct cells $cells area_um2 $area cpu_s $cpu \
        routing_drc $drc antenna_nets $antenna layout_drc $layout other_violations $other \
        sta_setup_slack_ns $sta_setup sta_hold_slack_ns $sta_hold cores $cores] {
    puts [format "%s = %.6g" $name $value]
}
