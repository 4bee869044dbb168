# usage: tclsh layout/merge_devices.tcl EXTRACTED.spice MERGED.spice
# Magic extracts every finger, every unit of an array and every segment of a long resistor as its own
# device, and ngspice then spends most of a run on them. The netlist is written back with:
# - transistors of one model and size between the same nets (source and drain in either order) as one
#   instance with mult = m = count, junction areas and perimeters averaged so that their sums are kept;
# - MIM units of one size between the same nets likewise (the kit scales mismatch by mult);
# - a chain of poly resistor segments of one model, each at least 20 squares long, joined through nets
#   that nothing else uses, as one resistor of the summed length. Each joint drops two heads and a
#   length correction, under 1 % of such a chain; the capacitors of a joint go to the nearer end.
# Every other line, parasitic capacitors included, is kept. The benches simulate this netlist (signoff's
# extracted key), and signoff's LVS matches it against the schematic.

set least_squares 20

proc parameters {words} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([a-zA-Z_]+)=(\S+)$} $word -> name value]} {
            error "unparsed parameter '$word'"
        }
        dict set values [string tolower $name] $value
    }
    return $values
}

# a SPICE number with its scale suffix
proc number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "unparsed number '$text'"
    }
    set scale [dict create "" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    return [expr {double($value) * [dict get $scale [string tolower $suffix]]}]
}

proc fail {text} {
    puts stderr "merge_devices: $text"
    exit 1
}

# an element line as {name nets model values}; model is "" for a line that is not a kit device
proc element {line} {
    set words [regexp -all -inline {\S+} $line]
    set at -1
    set index 0
    foreach word $words {
        if {[string match sky130_fd_pr__* $word]} {
            set at $index
        }
        incr index
    }
    if {![string match {[Xx]*} [lindex $words 0]] || $at < 0} {
        return [list [lindex $words 0] {} "" {}]
    }
    if {[catch {parameters [lrange $words [expr {$at + 1}] end]} values]} {
        fail "$values in: $line"
    }
    if {[dict exists $values m] || [dict exists $values mult]} {
        fail "a device already carries m: $line"
    }
    return [list [lindex $words 0] [lrange $words 1 [expr {$at - 1}]] [lindex $words $at] $values]
}

lassign $argv input output
if {$input eq "" || $output eq ""} {
    puts stderr "usage: tclsh layout/merge_devices.tcl EXTRACTED.spice MERGED.spice"
    exit 2
}
set handle [open $input]
set lines [split [read $handle] \n]
close $handle
set ports {}
foreach line $lines {
    if {[string match +* $line]} {
        fail "continuation lines are not expected: $line"
    }
    if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
        set ports [regexp -all -inline {\S+} $names]
    }
}
if {![llength $ports]} {
    fail "no .subckt line in $input"
}

# series resistor chains: joints are nets of two long segments of one model and nothing else but capacitors
set uses [dict create]
set segments [dict create]
set index 0
foreach line $lines {
    lassign [element $line] name nets model values
    set first [string index $name 0]
    if {$model ne "" && [regexp {res_x?high_po_(\d+)p(\d+)$} $model -> whole part]} {
        set width [expr {double("$whole.$part")}]
        lassign $nets r0 r1 body
        set length [number [dict get $values l]]
        dict set segments $index [list $r0 $r1 $body $model $length [expr {$length / $width >= $::least_squares}]]
        foreach net [list $r0 $r1] {
            dict lappend uses $net [list segment $index]
        }
        dict lappend uses $body [list other $index]
    } elseif {$first in {C c}} {
    } elseif {$first ni {* . ""}} {
        foreach net $nets {
            dict lappend uses $net [list other $index]
        }
        if {$model eq ""} {
            foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                dict lappend uses $word [list other $index]
            }
        }
    }
    incr index
}
set joints [dict create]
dict for {net used} $uses {
    if {$net in $ports || [llength $used] != 2} {
        continue
    }
    lassign $used a b
    if {[lindex $a 0] ne "segment" || [lindex $b 0] ne "segment" || [lindex $a 1] == [lindex $b 1]} {
        continue
    }
    set one [dict get $segments [lindex $a 1]]
    set two [dict get $segments [lindex $b 1]]
    if {[lindex $one 3] ne [lindex $two 3] || [lindex $one 2] ne [lindex $two 2] || ![lindex $one 5] || ![lindex $two 5]} {
        continue
    }
    dict set joints $net [list [lindex $a 1] [lindex $b 1]]
}
# walk each chain from a segment with an end that is no joint
set chained [dict create]
set chains {}
dict for {start segment} $segments {
    if {[dict exists $chained $start]} {
        continue
    }
    lassign $segment r0 r1
    set ends {}
    foreach net [list $r0 $r1] {
        if {![dict exists $joints $net]} {
            lappend ends $net
        }
    }
    if {![llength $ends] || (![dict exists $joints $r0] && ![dict exists $joints $r1])} {
        continue
    }
    set from [lindex $ends 0]
    set current $start
    set order [list $from]
    set members {}
    while 1 {
        dict set chained $current 1
        lappend members $current
        lassign [dict get $segments $current] r0 r1
        set next [expr {$r0 eq $from ? $r1 : $r0}]
        lappend order $next
        if {![dict exists $joints $next]} {
            break
        }
        set pair [dict get $joints $next]
        set current [expr {[lindex $pair 0] == $current ? [lindex $pair 1] : [lindex $pair 0]}]
        set from $next
    }
    lappend chains [list $members $order]
}
# each joint's capacitors go to the nearer end of its chain
set moved [dict create]
set replaced [dict create]
set series_lines [dict create]
foreach chain $chains {
    lassign $chain members order
    set count [llength $order]
    for {set k 1} {$k < $count - 1} {incr k} {
        dict set moved [lindex $order $k] [lindex $order [expr {$k < ($count - 1) / 2.0 ? 0 : $count - 1}]]
    }
    set length 0
    foreach member $members {
        set length [expr {$length + [lindex [dict get $segments $member] 4]}]
        dict set replaced $member 1
    }
    set first [dict get $segments [lindex $members 0]]
    set name [lindex [element [lindex $lines [lindex $members 0]]] 0]
    dict set series_lines [lindex $members 0] [format "%s %s %s %s %s l=%.6g" $name [lindex $order 0] [lindex $order end] \
        [lindex $first 2] [lindex $first 3] $length]
}

# the netlist after the series pass
set joined {}
set dropped 0.0
set index 0
foreach line $lines {
    if {[dict exists $series_lines $index]} {
        lappend joined [dict get $series_lines $index]
    } elseif {[dict exists $replaced $index]} {
    } elseif {[string index $line 0] in {C c}} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            fail "unparsed capacitor: $line"
        }
        lassign $words name a b value
        if {[dict exists $moved $a]} {
            set a [dict get $moved $a]
        }
        if {[dict exists $moved $b]} {
            set b [dict get $moved $b]
        }
        if {$a eq $b} {
            set dropped [expr {$dropped + [number $value]}]
        } else {
            lappend joined "$name $a $b $value"
        }
    } else {
        lappend joined $line
    }
    incr index
}

# parallel transistors and MIM units
set kept {}
set groups [dict create]
set devices 0
foreach line $joined {
    lassign [element $line] name nets model values
    if {$model eq ""} {
        lappend kept [list line $line]
        continue
    }
    incr devices
    if {[string match *fet* $model]} {
        if {[llength $nets] != 4} {
            fail "a transistor without four nets: $line"
        }
        lassign $nets drain gate source bulk
        set key [list $model $gate $bulk [lsort [list $drain $source]] [dict get $values w] [dict get $values l]]
    } elseif {[string match *cap_mim* $model]} {
        set key [list $model $nets [dict get $values w] [dict get $values l]]
    } else {
        lappend kept [list line $line]
        continue
    }
    if {![dict exists $groups $key]} {
        dict set groups $key [list]
        lappend kept [list group $key]
    }
    dict lappend groups $key [list $name $nets $values]
}

set handle [open $output w]
puts $handle "* generated by layout/merge_devices.tcl from $input: parallel devices and long resistor chains merged"
set written 0
foreach item $kept {
    lassign $item kind value
    if {$kind eq "line"} {
        puts $handle $value
        continue
    }
    set members [dict get $groups $value]
    lassign [lindex $members 0] name nets values
    set count [llength $members]
    set model [lindex $value 0]
    if {[string match *fet* $model]} {
        lassign $nets drain gate source bulk
        set sums [dict create ad 0 as 0 pd 0 ps 0]
        foreach member $members {
            lassign $member - other parts
            # a finger whose drain is this group's source carries its areas the other way round
            set swap [expr {[lindex $other 0] ne $drain}]
            foreach {here there} {ad as as ad pd ps ps pd} {
                set from [expr {$swap ? $there : $here}]
                dict set sums $here [expr {[dict get $sums $here] + [number [dict get $parts $from]]}]
            }
        }
        set text "$name $drain $gate $source $bulk $model"
        foreach part {ad pd as ps} {
            append text [format " %s=%.6g" $part [expr {[dict get $sums $part] / $count}]]
        }
        append text " w=[dict get $values w] l=[dict get $values l] mult=$count m=$count"
    } else {
        set text "$name [join $nets] $model w=[dict get $values w] l=[dict get $values l] mult=$count m=$count"
    }
    puts $handle $text
    incr written
}
close $handle
puts [format "merge_devices: %d resistor chains of %d segments; %d devices as %d instances; %.3g F of joint capacitance within a chain dropped" \
    [llength $chains] [dict size $replaced] $devices $written $dropped]
