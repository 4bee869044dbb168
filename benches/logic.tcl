# sourced by bench.tcl, which defines need and figure

set logic_root [file normalize [file join [file dirname [info script]] ..]]

proc logic_fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# one tool run, its output kept in NAME.log; a non-zero exit fails the bench
proc logic_run {dir name args} {
    set log [file join $dir $name.log]
    if {[catch {exec {*}$args >& $log} message]} {
        logic_fail "$name failed ($message): see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# exactly one line "name = integer"
proc logic_figure {text name log} {
    set lines [regexp -all -inline -line -- "^$name = (\[0-9\]+)\$" $text]
    if {[llength $lines] != 2} {
        logic_fail "no single line \"$name = K\" in $log"
    }
    return [lindex $lines 1]
}

proc logic_bench {} {
    set root $::logic_root
    foreach tool {iverilog vvp verilator} {
        if {[auto_execok $tool] eq ""} {
            logic_fail "$tool is not installed"
        }
    }
    set dir [file join [file normalize [need SIGNOFF_DIR]] logic]
    file mkdir $dir

    set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {![llength $rtl]} {
        logic_fail "no sources under [file join $root rtl]"
    }
    set tb [file join $root tb]

    # self-checking bench around the loop model
    logic_run $dir bench_build iverilog -g2012 -Wall -Wno-timescale -I $tb -o [file join $dir bench.vvp] \
        [file join $tb clockgen_ctrl_tb.sv] [file join $tb analog_model.sv] {*}$rtl
    set text [logic_run $dir bench vvp -n [file join $dir bench.vvp]]
    set failures [logic_figure $text failures [file join $dir bench.log]]
    set cases [logic_figure $text cases [file join $dir bench.log]]

    # outputs and read-back after reset
    logic_run $dir reset_build iverilog -g2012 -Wall -Wno-timescale -o [file join $dir reset.vvp] \
        [file join $tb reset_test.sv] {*}$rtl
    set text [logic_run $dir reset vvp -n [file join $dir reset.vvp]]
    set unknowns [logic_figure $text reset_unknowns [file join $dir reset.log]]

    # every lint warning counts; an error means the lint could not run
    set text [logic_run $dir lint verilator --lint-only -Wall -Wno-fatal --top-module clockgen_ctrl {*}$rtl]
    if {[regexp -line -- {^%Error} $text]} {
        logic_fail "verilator reported errors: see [file join $dir lint.log]"
    }
    set warnings [regexp -all -line -- {^%Warning} $text]

    figure failures $failures
    figure cases $cases
    figure reset_unknowns $unknowns
    figure lint_warnings $warnings
    # no row reads the lint, so a warning fails the bench itself
    if {$warnings} {
        logic_fail "verilator reported $warnings lint warnings: see [file join $dir lint.log]"
    }
}
