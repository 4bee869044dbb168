# sourced by bench.tcl, which defines need and figure

set flow_root [file normalize [file join [file dirname [info script]] ..]]

proc flow_fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# flow/ctrl.tcl in SIGNOFF_DIR/flow; every figure it prints goes out once, and the rows' figures must be there
proc flow_bench {} {
    set dir [file join [file normalize [need SIGNOFF_DIR]] flow]
    set script [file join $::flow_root flow ctrl.tcl]
    if {[catch {exec tclsh $script $dir 2>@ stderr} output]} {
        flow_fail "flow/ctrl.tcl failed: $output"
    }
    set found [dict create]
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            flow_fail "unparsed line from flow/ctrl.tcl: $line"
        }
        if {[dict exists $found $name]} {
            flow_fail "flow/ctrl.tcl printed $name twice"
        }
        dict set found $name $value
    }
    foreach name {setup_slack_ns hold_slack_ns violations derate_pct cells area_um2 cpu_s} {
        if {![dict exists $found $name]} {
            flow_fail "flow/ctrl.tcl printed no $name"
        }
    }
    dict for {name value} $found {
        figure $name $value
    }
}
