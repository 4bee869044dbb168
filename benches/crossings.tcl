#!/usr/bin/env tclsh
# usage: tclsh benches/crossings.tcl ?-jobs N? ?-corners NAMES? ?BLOCK ...?
# Runs from the project's root after make netlists. Writes build/crossings/table.rst and exits 1 when a deck fails to run.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build crossings]
set blocks {bias pfd lockdet cp_prop cp_int filter gm window ring div outbuf clkgate}
# a drawn block runs as its merged extraction, as in signoff/clockgen.toml
set drawn [dict create ring [file join $root build layout ring_sim.spice]]

# process, temperature, supply, passives, title; the sign-off corners run only when named
set corners {
    slow_cold {ss -40 1.71 high {ss, -40 °C, 1.71 V, res/cap high}}
    fast_hot {ff 125 1.71 low {ff, 125 °C, 1.71 V, res/cap low}}
    slow_low_passives {ss 27 1.8 low {ss, 27 °C, 1.8 V, res/cap low}}
    fast_high_passives {ff 27 1.8 high {ff, 27 °C, 1.8 V, res/cap high}}
}
set named {
    typical {tt 27 1.8 typ {tt, 27 °C, 1.8 V}}
    slow {ss 125 1.71 high {ss, 125 °C, 1.71 V, res/cap high}}
    fast {ff -40 1.89 low {ff, -40 °C, 1.89 V, res/cap low}}
}

set jobs 0
set chosen {}
set only_corners {}
for {set k 0} {$k < [llength $argv]} {incr k} {
    set word [lindex $argv $k]
    switch -- $word {
        -jobs { set jobs [lindex $argv [incr k]] }
        -corners { set only_corners [split [lindex $argv [incr k]] ,] }
        default { lappend chosen $word }
    }
}
if {$chosen eq ""} {
    set chosen $blocks
}
foreach block $chosen {
    if {$block ni $blocks} {
        puts stderr "crossings: no block $block (one of: $blocks)"
        exit 2
    }
}
if {$only_corners ne ""} {
    set kept {}
    foreach name $only_corners {
        if {[dict exists $named $name]} {
            dict set kept $name [dict get $named $name]
            continue
        }
        if {![dict exists $corners $name]} {
            puts stderr "crossings: no crossing $name (one of: [dict keys $corners] [dict keys $named])"
            exit 2
        }
        dict set kept $name [dict get $corners $name]
    }
    set corners $kept
}

# one ngspice thread a deck, at most four decks at once
if {$jobs <= 0} {
    if {[catch {exec nproc} jobs]} {
        set jobs 1
    }
}
set jobs [expr {min(4, max(1, $jobs))}]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the kit's section with whole paths; passive corners swapped in as the sign-off header does
proc section {path name} {
    set body {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        if {!$inside && [regexp "^\\.lib $name\\s*$" $line]} {
            set inside 1
        } elseif {$inside && [string match .endl* $line]} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        error "no section $name in $path"
    }
    set folder [file dirname $path]
    set lines {}
    foreach line $body {
        set words [regexp -all -inline {\S+} [string map {\" "" ' ""} $line]]
        if {[string match ".lib *" $line]} {
            lappend lines {*}[section [file join $folder [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend lines ".include [file join $folder [lindex $words 1]]"
        } elseif {[string match ".*" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc header {process temp vdd passives} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set text [join [section $library $process] \n]
    if {$passives eq "typ"} {
        return "$text\n.temp $temp\n.param vdd=$vdd\n"
    }
    if {![string match *res_nom* $text]} {
        error "section $process names no passive corner to replace"
    }
    set text [string map [list res_nom res_$passives cap_nom cap_$passives \
        res_typical__cap_typical res_${passives}__cap_$passives] $text]
    return "$text\n.temp $temp\n.param vdd=$vdd\n"
}

proc netlist {block} {
    if {[dict exists $::drawn $block]} {
        return [dict get $::drawn $block]
    }
    return [file join $::root build xschem $block.spice]
}

# every block's netlist as a subcircuit, and the kit's cells
proc cells {} {
    set text ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]\n"
    foreach block $::blocks {
        set path [netlist $block]
        if {![file readable $path]} {
            puts stderr "crossings: no $path (make netlists layout)"
            exit 2
        }
        foreach line [split [slurp $path] \n] {
            if {$line eq ".end"} {
                continue
            }
            regsub {^\*\*\.subckt} $line .subckt line
            regsub {^\*\*\.ends} $line .ends line
            regsub {^\*\+} $line + line
            append text $line\n
        }
    }
    return $text
}

if {![info exists env(PDK_ROOT)]} {
    puts stderr "crossings: PDK_ROOT is not set"
    exit 2
}
file mkdir $out
spill [file join $out cells.spice] [cells]
spill [file join $out .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
set env(SPICE_USERINIT_DIR) $out

# an instance by port name from the block's netlist; a port not named goes to the net of its own name, vss to 0
proc place {name block args} {
    set path [netlist $block]
    if {![regexp -line {^(?:\*\*)?\.subckt \S+ (.*)$} [slurp $path] -> ports]} {
        error "no subcircuit line in $path"
    }
    set nets {}
    foreach port $ports {
        if {[dict exists $args $port]} {
            lappend nets [dict get $args $port]
        } elseif {$port eq "vss"} {
            lappend nets 0
        } else {
            lappend nets $port
        }
    }
    foreach port [dict keys $args] {
        if {$port ni $ports} {
            error "$block has no port $port"
        }
    }
    return "$name $nets $block"
}

# the bias with its spare outputs on diode-level loads; bypass, where a block has it, held low as in lock
proc bias_block {args} {
    set lines [list [place xbias bias] "vbypass bypass 0 0"]
    foreach output {ibn0 ibn1 ibn2 ibn3} {
        if {$output ni $args} {
            lappend lines "vload_$output $output 0 0.6"
        }
    }
    if {"itail" ni $args} {
        lappend lines "vload_itail itail 0 0.7"
    }
    return [join $lines \n]
}

# each block's deck and its rule
proc figure_lines {names} {
    set lines {}
    foreach name $names {
        lappend lines "echo \"figure $name = \$&$name\""
    }
    return [join $lines \n]
}
proc ended {} {
    return "echo \"crossings done\"\nrusage\n.endc\n.end\n"
}
foreach block $chosen {
    source [file join $root benches crossings $block.tcl]
}

# decks that can't run: a simulator error, a missing end mark or no CPU time
proc failure {text} {
    set harmless {{^Error: measure } {^Error: RHS } {^Error: &\w+: no such variable} {^Warning from checkvalid}}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)|timestep too small|simulation\(s\) aborted|singular matrix.*abort|could not find|unknown subckt} $line]} {
            set known 0
            foreach pattern $harmless {
                if {[regexp -- $pattern $line]} {
                    set known 1
                }
            }
            if {!$known} {
                return $line
            }
        }
    }
    if {![regexp -line {^crossings done} $text]} {
        return "the deck stopped before its end"
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text]} {
        return "no CPU time"
    }
    return ""
}

proc figures {text} {
    set found [dict create]
    foreach {-> name value} [regexp -all -line -inline {^figure (\w+) = (\S*)\s*$} $text] {
        if {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]} {
            dict set found $name $value
        }
    }
    return $found
}

# a rule's missing figure is a miss, never a pass
proc need {found args} {
    foreach name $args {
        if {![dict exists $found $name]} {
            return -code return [list miss "no $name (a measure failed)"]
        }
    }
}

set queue {}
set results [dict create]
foreach {corner setting} $corners {
    lassign $setting process temp vdd passives title
    set folder [file join $out $corner]
    file mkdir $folder
    spill [file join $folder header.spice] [header $process $temp $vdd $passives]
    foreach block $chosen {
        file mkdir [file join $folder $block]
        set deck "* crossing $block, $title\n.include ../header.spice\n.include ../../cells.spice\n"
        if {[catch {${block}_deck $vdd} body]} {
            dict set results $corner $block [list failed "fails to run: $body"]
            puts "$corner $block: failed: $body"
            continue
        }
        append deck $body
        spill [file join $folder $block deck.sp] $deck
        lappend queue [list $corner $block]
    }
}

# at most jobs decks at once, each reported as it ends
set running 0
proc start {job} {
    lassign $job corner block
    set folder [file join $::out $corner $block]
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -b deck.sp 2>@1" r]
    cd $here
    fconfigure $channel -blocking 0
    set ::log($channel) ""
    fileevent $channel readable [list collect $channel $job]
    incr ::running
}
proc collect {channel job} {
    append ::log($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    lassign $job corner block
    set text $::log($channel)
    unset ::log($channel)
    spill [file join $::out $corner $block deck.log] $text
    set reason [failure $text]
    if {$reason ne ""} {
        set verdict [list failed "fails to run: $reason"]
    } elseif {[catch {${block}_judge [figures $text]} verdict]} {
        set verdict [list failed "fails to judge: $verdict"]
    }
    dict set ::results $corner $block $verdict
    puts "$corner $block: [lindex $verdict 0]: [lindex $verdict 1]"
    incr ::running -1
    if {[llength $::queue]} {
        start [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
    }
    if {$::running == 0} {
        set ::finished 1
    }
}
while {$running < $jobs && [llength $queue]} {
    start [lindex $queue 0]
    set queue [lrange $queue 1 end]
}
if {$running} {
    vwait finished
}

# the table
set table ".. list-table::\n   :header-rows: 1\n\n   * - Block\n"
foreach {corner setting} $corners {
    append table "     - [lindex $setting 4]\n"
}
set broken 0
foreach block $chosen {
    append table "   * - $block\n"
    foreach {corner setting} $corners {
        lassign [dict get $results $corner $block] state text
        if {$state eq "failed"} {
            incr broken
            append table "     - $text\n"
        } else {
            append table "     - $state: $text\n"
        }
    }
}
spill [file join $out table.rst] $table
puts "crossings: table in [file join $out table.rst]"
if {$broken} {
    puts stderr "crossings: $broken decks failed to run"
    exit 1
}
