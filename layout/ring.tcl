# sizes from the schematic: device -> w l nf m (w is one instance's total width, as xschem writes it);
# XCb is the band capacitors' unit and their count on each bit, bit 0 first
set sizes {
    XMl   {w 12  l 0.35 nf 3  m 1}
    XMi   {w 64  l 0.3  nf 8  m 1}
    XMt   {w 4   l 0.5  nf 1  m 16}
    XMd   {w 2   l 0.15 nf 1  m 2}
    XMs0  {w 0.68  l 0.15 nf 1  m 1}
    XMs0s {w 0.68  l 0.15 nf 1  m 1}
    XMs1  {w 0.68  l 0.15 nf 1  m 1}
    XMs2  {w 1.36  l 0.15 nf 2  m 1}
    XMs3  {w 2.72  l 0.15 nf 4  m 1}
    XMs4  {w 5.44  l 0.15 nf 8  m 1}
    XMs5  {w 10.88 l 0.15 nf 16 m 1}
    XRld  {l 1.5}
    XCb   {w 2.85 l 2.85 units {1 2 4 8 16 32}}
}
proc size {name field} { return [dict get [dict get $::sizes $name] $field] }
# total drawn width of one schematic instance
proc total {name} { return [expr {[size $name w] * [size $name m]}] }

set out build/layout
file mkdir $out

# geometry helpers, all in um on the 5 nm grid
proc u {v} { return [expr {int(round($v * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc centred {layer x y hx hy} { rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] }
# wires: horizontal and vertical, of width t
proc hwire {layer x1 x2 y t} { rect $layer $x1 [expr {$y - $t / 2.0}] $x2 [expr {$y + $t / 2.0}] }
proc vwire {layer x y1 y2 t} { rect $layer [expr {$x - $t / 2.0}] $y1 [expr {$x + $t / 2.0}] $y2 }
proc via1 {x y} {
    centred via1 $x $y 0.13 0.13
    centred metal1 $x $y 0.16 0.13
    centred metal2 $x $y 0.13 0.16
}
proc via2 {x y} {
    centred via2 $x $y 0.14 0.14
    centred metal2 $x $y 0.19 0.19
    centred metal3 $x $y 0.19 0.19
}
proc via3 {x y} {
    centred via3 $x $y 0.16 0.16
    centred metal3 $x $y 0.25 0.25
    centred metal4 $x $y 0.21 0.21
}
# metal1 to metal4
proc stack {x y} { via1 $x $y; via2 $x $y; via3 $x $y }
proc label_at {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}
# a cell with its origin at x y
proc place {cell x y} { getcell $cell child 0 0 parent [u $x] [u $y] }

# a kit transistor drawn by its generator in a cell of its own, origin at the generator's centre;
# gates on one side (top or bottom) or both (short fingers, which the generator alternates)
# returns the geometry: contact x list (drains even, sources odd), finger x, diffusion centre and
# half height, diffusion half width, gate pad y, guard ring half sizes
proc mos {cell type w l nf gates guardvias} {
    global geo
    set topc [expr {$gates in {top both}}]
    set botc [expr {$gates in {bottom both}}]
    if {$nf > 1 && $l < 0.26} { set topc 1; set botc 1 }
    load $cell -silent
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf m 1 topc $topc botc $botc guard 1 \
            viagb 0 viagt 0 viagl 0 viagr 0] $guardvias]
    sky130::sky130_fd_pr__${type}_draw $p
    set gpc [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    set he [expr {$l / 2.0}]
    if {$nf > 1 && $l < 0.185} { set he [expr {ceil(0.0925 * 200.0) / 200.0}] }
    set dx [expr {2 * $he + 0.29}]
    set fw [expr {2 * $he + 0.58}]
    set corex [expr {($nf - 1) * $dx + $fw}]
    set top [expr {$w / 2.0 + ($topc ? $gpc + 0.165 : 0.13)}]
    set bot [expr {-$w / 2.0 - ($botc ? $gpc + 0.165 : 0.13)}]
    set yc [expr {-($top + $bot) / 2.0}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {($i - $nf / 2.0) * $dx}] }
    set fx {}
    for {set i 0} {$i < $nf} {incr i} { lappend fx [expr {($i - ($nf - 1) / 2.0) * $dx}] }
    set geo($cell) [dict create xs $xs fx $fx yc $yc hw [expr {$w / 2.0}] ex [expr {$corex / 2.0}] \
        gtop [expr {$yc + $w / 2.0 + $gpc}] gbot [expr {$yc - $w / 2.0 - $gpc}] \
        rx [expr {($corex + 0.85) / 2.0}] ry [expr {($top - $bot + 0.69) / 2.0}] \
        padx [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]]
    return $geo($cell)
}
proc geo {cell key} { global geo; return [dict get $geo($cell) $key] }
proc nth {cell key i} { return [lindex [geo $cell $key] $i] }

# the devices of one half stage (one side, a or b)
proc draw_devices {} {
    # tail: XMt*a and XMt*b of one stage as two halves, each 8 fingers on tail_gate and 8 on ictl at the
    # schematic's finger width: at 8 um the fingers fell in another model bin than the 4 um ictl diode, and
    # the drawn ring's band at 800 MHz drifted -16 % from -40 to 125 C at ss (schematic: +1 %)
    mos ring_tail nfet_01v8 [size XMt w] [size XMt l] 16 top {viagb 100}
    # input device, load, dummy load
    mos ring_input nfet_01v8 [expr {[size XMi w] / [size XMi nf]}] [size XMi l] [size XMi nf] top {viagb 100}
    mos ring_load pfet_01v8_lvt [expr {[size XMl w] / [size XMl nf]}] [size XMl l] [size XMl nf] bottom {viagt 100}
    mos ring_dummy nfet_01v8 [total XMd] [size XMd l] 1 top {viagb 100}
    # band switches finger for finger as the schematic draws them, without rings (the vss tap strip
    # above is their body tie) and with bare gate pads; bit 0 the series pair as one device of two fingers
    foreach bit {0 1 2 3 4 5} {
        set nf [expr {$bit == 0 ? 2 : [size XMs$bit nf]}]
        mos ring_switch$bit nfet_01v8 [expr {[size XMs$bit w] / [size XMs$bit nf]}] [size XMs$bit l] $nf both \
            {guard 0 viagate 0}
    }
    # load resistor, on the substrate (vss) without a ring of its own
    load ring_resistor -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
        [list w 0.69 l [size XRld l] guard 0]]
    # band capacitor groups: columns and rows of units
    dict for {bit g} [cap_groups] {
        load ring_cap$bit -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w [size XCb w] l [size XCb l] nx [dict get $g nx] ny [dict get $g ny] bconnect 1 tconnect 1]]
    }
}

# floor plan of a half stage (um, from its lower-left corner): rows bottom up
#   tail, bias lines, input device and dummy, ring tracks, vbp, load and resistor, vdd,
#   band lines, switches, vss, switch leads, top-plate bar, capacitors
set xin 10.0
array set Y {
    r0 1.0  tg 11.3  ic 12.1  r1 13.2  track 23.1  vbp 32.3  r2 33.7  band 40.1  switch 45.6
}
set tracks 6
set pitch(track) 1.5
set pitch(band) 0.8
set pitch(jog) 0.5
# capacitor columns at the generator's pitch for the unit
set cap(dx) [expr {[size XCb w] + 3.06}]
set cap(dy) [expr {[size XCb l] + 1.6}]
set cap(x0) 1.5
# a half's width: four columns; the next half's capacitors keep 1.34 um from this half's metal3 (capm.11)
set half [expr {4 * $cap(dx) + 0.16}]
# switches right to left; their leads jog in this order up from the switches (the leftmost highest)
set leads {1 2 3 0 4 5}
# rows above the switches follow from them and from the unit: vss tap, jogs, bar, first capacitor row
set Y(r3) [expr {$Y(switch) + 1.3}]
set Y(jog) [expr {$Y(r3) + 1.0}]
set Y(bar) [expr {$Y(jog) + 5 * $pitch(jog) + 0.6}]
set Y(cap) [expr {$Y(bar) + $cap(dy) / 2.0 + 0.7}]

proc col {k} { return [expr {$::cap(x0) + $k * $::cap(dx)}] }

# x of a switch's lead onto its group's first unit: right of the unit's top plate (bit 5 on
# column 1; bits 2 and 1 further right, beside bit 3), bit 0 in the gap left of column 3
proc lead_x {bit} {
    set g [dict get [cap_groups] $bit]
    set c [col [expr {[dict get $g col] + [dict get $g nx] - 1}]]
    set e [expr {[size XCb w] / 2.0}]
    if {$bit == 0} { return [expr {$c - $e - 0.7}] }
    return [expr {$c + $e + [dict get {5 0.3 4 0.3 3 0.3 2 0.83 1 1.36} $bit]}]
}

# a switch's drain contacts (to the capacitors) and source contacts (to vss); bit 0's middle
# contact is the series pair's inner node
proc drains {bit} {
    if {$bit == 0} { return 0 }
    set d {}
    for {set i 1} {$i <= [size XMs$bit nf]} {incr i 2} { lappend d $i }
    return $d
}
proc sources {bit} {
    if {$bit == 0} { return 2 }
    set s {}
    for {set i 0} {$i <= [size XMs$bit nf]} {incr i 2} { lappend s $i }
    return $s
}

# switch centres, packed from the right with 0.4 um between diffusions, each with its last drain
# under its lead or left of it, so that no lead crosses another
proc switch_row {} {
    set edge [expr {$::half - 0.4}]
    set row {}
    foreach bit $::leads {
        set c ring_switch$bit
        set d [nth $c xs [lindex [drains $bit] end]]
        set x [expr {min([lead_x $bit] - $d, $edge - [geo $c ex])}]
        dict set row $bit $x
        set edge [expr {$x - [geo $c ex] - 0.4}]
    }
    if {$edge < 0} { error "ring: the switches need [expr {-$edge}] um more" }
    return $row
}

# capacitor groups: bit 5 on columns 0 and 1, bit 4 on column 2, bits 3 to 0 stacked on column 3
# with 0.4 um between groups; bit -> column, units across and up, first unit's y from the first row
proc cap_groups {} {
    set units [size XCb units]
    set groups [dict create 5 [list col 0 nx 2 ny [expr {[lindex $units 5] / 2}] y 0.0] \
        4 [list col 2 nx 1 ny [lindex $units 4] y 0.0]]
    set y 0.0
    foreach bit {3 2 1 0} {
        dict set groups $bit [list col 3 nx 1 ny [lindex $units $bit] y $y]
        set y [expr {$y + [lindex $units $bit] * $::cap(dy) + 0.4}]
    }
    return $groups
}

proc draw_half {} {
    global Y pitch half xin
    load ring_half -silent
    set xi $xin

    # tail
    set ty [expr {$Y(r0) + [geo ring_tail ry]}]
    place ring_tail $xi $ty
    set yc [expr {$ty + [geo ring_tail yc]}]
    set hw [geo ring_tail hw]
    for {set i 1} {$i < 16} {incr i 2} {
        vwire metal1 [expr {$xi + [nth ring_tail xs $i]}] [expr {$yc - $hw}] $Y(r0) 0.23
    }
    set Y(tdrain) [expr {$yc + $hw - 0.6}]
    for {set i 0} {$i <= 16} {incr i 2} { via1 [expr {$xi + [nth ring_tail xs $i]}] $Y(tdrain) }
    hwire metal2 [expr {$xi + [nth ring_tail xs 0]}] [expr {$xi + [nth ring_tail xs 16]}] $Y(tdrain) 0.32
    set gy [expr {$ty + [geo ring_tail gtop]}]
    set px [geo ring_tail padx]
    hwire metal1 [expr {$xi + [nth ring_tail fx 0] - $px}] [expr {$xi + [nth ring_tail fx 7] + $px}] $gy 0.23
    hwire metal1 [expr {$xi + [nth ring_tail fx 8] - $px}] [expr {$xi + [nth ring_tail fx 15] + $px}] $gy 0.23
    foreach {f bus} {0 tg 15 ic} {
        set x [expr {$xi + [nth ring_tail fx $f]}]
        via1 $x $gy
        vwire metal2 $x $gy $Y($bus) 0.26
        via2 $x $Y($bus)
    }

    # input device
    set iy [expr {$Y(r1) + [geo ring_input ry]}]
    place ring_input $xi $iy
    set yc [expr {$iy + [geo ring_input yc]}]
    set hw [geo ring_input hw]
    set ys [expr {$yc - $hw + 0.6}]
    set yd [expr {$yc + $hw - 0.6}]
    foreach i {1 3 5 7} { via1 [expr {$xi + [nth ring_input xs $i]}] $ys }
    hwire metal2 [expr {$xi + [nth ring_input xs 1]}] [expr {$xi + [nth ring_input xs 7]}] $ys 0.32
    foreach i {0 2 4 6 8} { via1 [expr {$xi + [nth ring_input xs $i]}] $yd }
    hwire metal2 [expr {$xi + [nth ring_input xs 0]}] [expr {$xi + [nth ring_input xs 8]}] $yd 0.32
    via2 $xi $yd
    via3 $xi $yd
    # tail drain up to the input sources
    foreach i {6 10} {
        vwire metal2 [expr {$xi + [nth ring_tail xs $i]}] $Y(tdrain) $ys 0.3
    }
    set gy [expr {$iy + [geo ring_input gtop]}]
    set px [geo ring_input padx]
    hwire metal1 [expr {$xi + [nth ring_input fx 0] - $px}] [expr {$xi + [nth ring_input fx 7] + $px}] $gy 0.23
    set Y(feed) [expr {$xi + [nth ring_input fx 0]}]
    via1 $Y(feed) $gy
    set top [expr {$Y(track) + ($::tracks - 1) * $pitch(track) + 0.2}]
    vwire metal2 $Y(feed) $gy $top 0.26

    # the dummy load's place; the top cell draws it on stages 0 to 2 (stage 3 drives the output buffers)
    set trunk0 [expr {$Y(r1) + [geo ring_dummy ry] + [geo ring_dummy gtop]}]

    # load, gates below on vbp, sources up to vdd
    set xl [expr {$xi - [nth ring_load xs 2]}]
    set ly [expr {$Y(r2) + [geo ring_load ry]}]
    place ring_load $xl $ly
    set Y(vdd) [expr {$Y(r2) + 2 * [geo ring_load ry]}]
    set yc [expr {$ly + [geo ring_load yc]}]
    set hw [geo ring_load hw]
    foreach i {1 3} { vwire metal1 [expr {$xl + [nth ring_load xs $i]}] [expr {$yc + $hw}] $Y(vdd) 0.23 }
    foreach i {0 2} { via1 [expr {$xl + [nth ring_load xs $i]}] $yc }
    hwire metal2 [expr {$xl + [nth ring_load xs 0]}] $xi $yc 0.32
    via2 $xi $yc
    via3 $xi $yc
    set gy [expr {$ly + [geo ring_load gbot]}]
    set px [geo ring_load padx]
    hwire metal1 [expr {$xl + [nth ring_load fx 0] - $px}] [expr {$xl + [nth ring_load fx 2] + $px}] $gy 0.23
    via1 $xl $gy
    vwire metal2 $xl $gy $Y(vbp) 0.26
    via2 $xl $Y(vbp)

    # resistor from the node to vdd
    set xr [expr {$xi - 4.0}]
    set ry [expr {$Y(vdd) - 3.2}]
    place ring_resistor $xr $ry
    vwire metal1 $xr [expr {$ry + 2.7}] $Y(vdd) 0.59
    set rb [expr {$ry - 1.75}]
    stack $xr $rb
    hwire metal4 $xr $xi $rb 0.42

    # switches: sources up to the vss tap strip, drains joined on metal2 and led to their group's first
    # unit, gates joined by a poly bar over the top pads and led from the first bottom pad to the band line
    dict for {bit x} [switch_row] {
        set c ring_switch$bit
        place $c $x $Y(switch)
        set yc [expr {$Y(switch) + [geo $c yc]}]
        set gt [expr {$Y(switch) + [geo $c gtop]}]
        set gb [expr {$Y(switch) + [geo $c gbot]}]
        rect poly [expr {$x + [nth $c fx 0] - 0.165}] [expr {$gt - 0.165}] \
            [expr {$x + [lindex [geo $c fx] end] + 0.165}] [expr {$gt + 0.165}]
        set g0 [expr {$x + [nth $c fx 0]}]
        set yb [expr {$Y(band) + $bit * $pitch(band)}]
        centred viali $g0 $gb 0.085 0.085
        via1 $g0 $gb
        vwire metal2 $g0 $gb $yb 0.26
        via2 $g0 $yb
        foreach i [sources $bit] {
            vwire metal1 [expr {$x + [nth $c xs $i]}] [expr {$yc + [geo $c hw]}] $Y(r3) 0.23
        }
        foreach i [drains $bit] { via1 [expr {$x + [nth $c xs $i]}] $yc }
        set xd [expr {$x + [nth $c xs [lindex [drains $bit] end]]}]
        hwire metal2 [expr {$x + [nth $c xs [lindex [drains $bit] 0]]}] $xd $yc 0.26
        set tx [lead_x $bit]
        set trow [expr {$Y(cap) + [dict get [cap_groups] $bit y]}]
        set jy [expr {$Y(jog) + [lsearch $::leads $bit] * $pitch(jog)}]
        vwire metal2 $xd $yc $jy 0.26
        hwire metal2 $xd $tx $jy 0.26
        vwire metal2 $tx $jy $trow 0.26
        via2 $tx $trow
    }

    # capacitors; bit 5's two columns share their bottom plate, column 3's top plates are bridged
    set c0 [col 0]
    set c3 [col 3]
    set dy $::cap(dy)
    set e [expr {[size XCb w] / 2.0}]
    set h [expr {[size XCb l] / 2.0}]
    dict for {bit g} [cap_groups] {
        dict with g {
            set x [expr {[col $col] + ($nx - 1) * $::cap(dx) / 2.0 + 0.73}]
            place ring_cap$bit $x [expr {$Y(cap) + $y + ($ny - 1) * $dy / 2.0}]
            set upper($bit) [expr {$Y(cap) + $y + ($ny - 1) * $dy + $dy / 2.0}]
            set lower($bit) [expr {$Y(cap) + $y - ($ny > 1 ? $dy / 2.0 : $h - 0.2)}]
        }
    }
    set g5 [dict get [cap_groups] 5]
    rect metal3 [expr {$c0 + $e + 1.66}] [expr {$Y(cap) - $h - 0.2}] [expr {[col 1] - $e - 0.2}] \
        [expr {$Y(cap) + ([dict get $g5 ny] - 1) * $dy + $h + 0.2}]
    set y0 [expr {$Y(cap) + [dict get [cap_groups] 0 y]}]
    rect metal3 [expr {$c3 - $e - 0.95}] [expr {$y0 - 1.0}] [expr {$c3 - $e - 0.15}] [expr {$y0 + 1.0}]
    foreach {a b} {3 2  2 1  1 0} {
        vwire metal4 $c3 [expr {$upper($a) - 0.05}] [expr {$lower($b) + 0.05}] 0.52
    }
    foreach k {0 1 2 3} {
        vwire metal4 [col $k] $Y(bar) [expr {$Y(cap) - $h}] 0.52
    }
    hwire metal4 [expr {$c0 - 0.26}] [expr {$c3 + 0.26}] $Y(bar) 0.6
    # node trunk from the dummy gate to the bar
    vwire metal4 $xi $trunk0 [expr {$Y(bar) + 0.3}] 0.6

    # rails and lines across the half
    foreach {layer y t} [list metal1 $Y(r0) 0.23  metal1 $Y(r1) 0.23  metal1 $Y(vdd) 0.23  metal1 $Y(r3) 0.23 \
                            metal3 $Y(tg) 0.4  metal3 $Y(ic) 0.4  metal3 $Y(vbp) 0.4] {
        hwire $layer 0 $half $y $t
    }
    tap_strip psubdiff psubdiffcont 0 $half $Y(r3)
    for {set k 0} {$k < 6} {incr k} {
        hwire metal3 0 $half [expr {$Y(band) + $k * $pitch(band)}] 0.4
    }
}

# the top cell: eight halves in a row, the ring tracks above the input devices, the control part below
set nodes {p0 n0 p1 n1 p2 n2 p3 n3}
# each half (stage 0 a, 0 b, 1 a, ...): output node, input node (stage 0 straight, the others crossed)
set halves {p0 p3  n0 n3  n1 p0  p1 n0  n2 p1  p2 n1  n3 p2  p3 n2}
# stages left to right, and the stages whose side b is on the left: each ring node then spans at most
# four halves, and every node's track is drawn that long
set order {0 1 3 2}
set bleft {1 3}
set tracklength [expr {4 * $half + 3.0}]
# left edge: vertical feeds on metal2, outermost first
set feeds {vss -4.2  vdd -3.4  tail_gate -2.6  ictl -1.8  vbp -1.0}

# x of a half's lower-left corner, from x0
proc halfx {h} {
    set k [expr {$h / 2}]
    set q [lsearch $::order $k]
    set b [expr {$h % 2}]
    set left [expr {$k in $::bleft ? 1 : 0}]
    return [expr {(2 * $q + ($b == $left ? 0 : 1)) * $::half}]
}

# tracks of equal length, each over its two taps, packed into rows; returns node -> {row x1 x2}
proc pack_tracks {x0} {
    global halves nodes half xin Y tracks tracklength
    set spans {}
    foreach n $nodes {
        set h 0
        foreach {o i} $halves {
            if {$o eq $n} { set a [expr {$x0 + [halfx $h] + $xin}] }
            if {$i eq $n} { set b [expr {$x0 + [halfx $h] + $Y(feed)}] }
            incr h
        }
        lappend spans [list [expr {min($a, $b)}] [expr {max($a, $b)}] $n]
    }
    set ends [lrepeat $tracks -1e9]
    set placed {}
    foreach s [lsort -real -index 0 $spans] {
        lassign $s lo hi n
        if {$hi - $lo > $tracklength - 0.4} { error "ring: node $n spans [expr {$hi - $lo}] um" }
        set done 0
        for {set r 0} {$r < $tracks && !$done} {incr r} {
            set x1 [expr {max([lindex $ends $r] + 1.5, $hi + 0.2 - $tracklength, $x0 - 5.0)}]
            if {$x1 <= $lo - 0.2} {
                lset ends $r [expr {$x1 + $tracklength}]
                dict set placed $n [list $r $x1 [expr {$x1 + $tracklength}]]
                set done 1
            }
        }
        if {!$done} { error "ring: no room for track $n" }
    }
    return $placed
}

# dummy load of one half, gate on the node, in the top cell at the half's corner x y
proc draw_dummy {x y} {
    global Y xin
    set xi [expr {$x + $xin}]
    set xd [expr {$xi + 4.4}]
    set dy [expr {$y + $Y(r1) + [geo ring_dummy ry]}]
    place ring_dummy $xd $dy
    set yc [expr {$dy + [geo ring_dummy yc]}]
    set hw [geo ring_dummy hw]
    foreach i {0 1} { vwire metal1 [expr {$xd + [nth ring_dummy xs $i]}] [expr {$yc - $hw}] [expr {$y + $Y(r1)}] 0.23 }
    set gy [expr {$dy + [geo ring_dummy gtop]}]
    stack $xd $gy
    hwire metal4 $xi $xd $gy 0.42
}

proc draw_top {} {
    global Y half xin nodes halves feeds pitch control_pins control_size order
    set w [expr {8 * $half}]
    load ring
    set chh [lindex $control_size 1]
    set x0 6.0
    # channel above the control part, guard strips, then the halves
    set ych [expr {$chh + 1.2}]
    set yg [expr {$ych + 5 * 0.8 + 0.6}]
    set yn [expr {$yg + 1.8}]
    set y0 [expr {$yg + 4.0}]
    place ring_control $x0 0
    for {set h 0} {$h < 8} {incr h} {
        place ring_half [expr {$x0 + [halfx $h]}] $y0
        # stage 3 drives the output buffers instead of a dummy
        if {$h < 6} { draw_dummy [expr {$x0 + [halfx $h]}] $y0 }
    }

    # tracks and their taps
    dict for {n t} [pack_tracks $x0] {
        lassign $t r x1 x2
        set y [expr {$y0 + $Y(track) + $r * $pitch(track)}]
        hwire metal3 $x1 $x2 $y 0.4
        label_at $n metal3 [expr {($x1 + $x2) / 2.0}] $y
        dict set row $n $y
    }
    set h 0
    foreach {o i} $halves {
        set xh [expr {$x0 + [halfx $h]}]
        via3 [expr {$xh + $xin}] [dict get $row $o]
        via2 [expr {$xh + $Y(feed)}] [dict get $row $i]
        incr h
    }
    # tail node of each stage: its two halves joined
    for {set k 0} {$k < 4} {incr k} {
        set xl [expr {$x0 + min([halfx [expr {2 * $k}]], [halfx [expr {2 * $k + 1}]])}]
        set xa [expr {$xl + $xin + [nth ring_tail xs 16]}]
        set xb [expr {$xl + $half + $xin + [nth ring_tail xs 0]}]
        hwire metal2 $xa $xb [expr {$y0 + $Y(tdrain)}] 0.32
    }

    # band lines out to the left, with their labels
    for {set k 0} {$k < 6} {incr k} {
        set y [expr {$y0 + $Y(band) + $k * $pitch(band)}]
        hwire metal3 [expr {$x0 - 5.5}] $x0 $y 0.4
        label_at band$k metal3 [expr {$x0 - 5.0}] $y
    }

    # left edge: rails and bias lines to their feeds, feeds down to the channel
    set lines {}
    foreach {net dx} $feeds {
        set x [expr {$x0 + $dx}]
        set tops {}
        switch $net {
            vss {
                foreach r {r0 r1 r3} {
                    set y [expr {$y0 + $Y($r)}]
                    hwire metal1 [expr {$x - 0.2}] $x0 $y 0.23
                    via1 $x $y
                    lappend tops $y
                }
                via1 $x $yg
            }
            vdd {
                via1 $x $yn
                set y [expr {$y0 + $Y(vdd)}]
                hwire metal1 [expr {$x - 0.2}] $x0 $y 0.23
                via1 $x $y
                lappend tops $y
            }
            default {
                set bus [dict get {tail_gate tg ictl ic vbp vbp} $net]
                set y [expr {$y0 + $Y($bus)}]
                hwire metal3 [expr {$x - 0.2}] $x0 $y 0.4
                via2 $x $y
                lappend tops $y
            }
        }
        set k [llength $lines]
        set yl [expr {$ych + $k * 0.8}]
        lappend lines $net
        vwire metal2 $x $yl [tcl::mathfunc::max {*}$tops] 0.3
        via2 $x $yl
        lassign [dict get $control_pins $net] px py
        set px [expr {$x0 + $px}]
        hwire metal3 [expr {$x - 0.2}] [expr {$px + 0.2}] $yl 0.4
        vwire metal2 $px [expr {$chh - 0.3}] $yl 0.26
        via2 $px $yl
        if {$net in {vss vdd ictl}} { label_at $net metal2 $x [expr {$yl + 0.6}] }
    }
    # ports that leave from the control part
    foreach net {itail vsw vprop vcm en bypass} {
        lassign [dict get $control_pins $net] px py
        set px [expr {$x0 + $px}]
        vwire metal2 $px [expr {$chh - 0.3}] [expr {$chh + 0.5}] 0.26
        label_at $net metal2 $px [expr {$chh + 0.3}]
    }

    # guard strips between the control part and the stages: p+ tap on vss, n-well and n+ tap on vdd
    set gx2 [expr {$x0 + $w + 0.5}]
    tap_strip psubdiff psubdiffcont [expr {$x0 - 4.6}] $gx2 $yg
    rect nwell [expr {$x0 - 4.0}] [expr {$yn - 1.0}] [expr {$gx2 + 0.5}] [expr {$yn + 1.0}]
    tap_strip nsubdiff nsubdiffcont [expr {$x0 - 3.7}] $gx2 $yn
}

# a tap strip with its contacts and metal1 along y, from x1 to x2
proc tap_strip {diff cont x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.2}] [expr {$y - 0.145}] [expr {$x2 - 0.2}] [expr {$y + 0.145}]
}

# the control part: enable, level shift, replica stage, bias amplifier, tail filter (cell ring_control)
# transistors from xschem/ring.sch: name model w l nf m drain gate source row
# w is the schematic's total width; each device is drawn as nf*m fingers of w/nf.
# XMrtc, the replica's tail XMrt and XMrc, is drawn as the stages' tail is: one device of 16 fingers
# of 4 um, the first 8 on tail_gate, the last 8 on ictl
proc control_transistors {} {
    return {
        XMlp      pfet_01v8_lvt  2    1    1 2  lod   lod            vdd       4
        XMlo      pfet_01v8_lvt  2    1    1 2  ictl  lod            vdd       4
        XMep      pfet_01v8      1    0.15 1 1  enb   en             vdd       4
        XMrl      pfet_01v8_lvt  6    0.35 2 1  vrep  vbp            vdd       4
        XMpd      pfet_01v8_lvt  2    0.35 1 1  vbp   vbp            vdd       4
        XMam      pfet_01v8_lvt  4    1    1 1  amm   amm            vdd       4
        XMao      pfet_01v8_lvt  4    1    1 1  amo   amm            vdd       4
        XMei      nfet_01v8      0.5  0.15 1 1  enb   en             vss       3
        XMot      nfet_01v8      1    0.15 1 1  itail enb            vss       3
        XMoc      nfet_01v8      1    0.15 1 1  ictl  enb            vss       3
        XMoa      nfet_01v8      1    0.15 1 1  amo   enb            vss       3
        XMbp      nfet_01v8      2    0.15 1 1  itail bypass         tail_gate 3
        XMbe      nfet_01v8      0.42 0.15 1 1  itail enb            tail_gate 3
        XMdt      nfet_01v8      4    0.5  1 2  itail itail          vss       3
        XMdc      nfet_01v8      4    0.5  1 4  ictl  ictl           vss       3
        XMcs      nfet_01v8      4    0.5  1 1  vbp   amo            vss       3
        XMla      nfet_01v8_lvt  8    0.5  1 2  lod   vprop          losa      2
        XMlb      nfet_01v8_lvt  8    0.5  1 2  vdd   vcm            losb      2
        XMlta     nfet_01v8      1.6  0.5  1 2  losa  tail_gate      vss       2
        XMltb     nfet_01v8      1.6  0.5  1 2  losb  tail_gate      vss       2
        XMri      nfet_01v8      32   0.3  4 1  vrep  vdd            trep      2
        XMrtc     nfet_01v8      4    0.5  1 8  trep  tail_gate/ictl vss       2
        XMaa      nfet_01v8      8    2    1 1  amm   vsw            ams       2
        XMab      nfet_01v8      8    2    1 1  amo   vrep           ams       2
        XMat      nfet_01v8      4    0.5  1 1  ams   tail_gate      vss       2
    }
}

# resistors: name model l segments style nets row; l is one segment's
#   XRf    XRf1 + XRf2: 640 um of xhigh_po_0p35 as 50 segments of 12.8 um in series, tail_mid
#          at the 25th joint; netgen merges the 50 into the schematic's 2
#   XRlH*  114 um of high_po_0p69 each, one kit snake of 8 folds of 14.25 um
#   XRlX   XRlX and XRlX2, side by side
#   XRr    XRr0 to XRr32, the replica load: two chains of four segments between vdd and vrep
proc control_resistors {} {
    return {
        XRf   res_xhigh_po_0p35 12.8  50 chain   {itail tail_gate} 1
        XRlH  res_high_po_0p69  14.25 8  snake   {losb losm}       1
        XRlH2 res_high_po_0p69  14.25 8  snake   {losb losm}       1
        XRlX  res_xhigh_po_0p69 3.65  2  pair    {losm losa}       2
        XRr   res_high_po_0p69  1.5   8  chain   {vdd vrep vdd vrep} 4
    }
}

# mim capacitors: name w l columns rows top bottom
proc control_capacitors {} {
    return {
        XCf 29.6 29.6 2 2 tail_gate vss
        XCc 20   20   1 1 amo       vss
    }
}

proc control_u {um} { return [expr {int(round($um * 200.0))}] }
proc control_um {u} { return [expr {$u / 200.0}] }

proc control_paint {layer x1 y1 x2 y2} {
    box values [control_u $x1] [control_u $y1] [control_u $x2] [control_u $y2]
    paint $layer
}

# bounds of the paint of a layer that lies in a box (um), clipped; {} if none
proc control_probe {x1 y1 x2 y2 {layer metal1}} {
    select clear
    box values [control_u $x1] [control_u $y1] [control_u $x2] [control_u $y2]
    select area $layer
    set b {}
    if {[lindex [what -list] 0] ne {}} {
        foreach v [select bbox] { lappend b [control_um $v] }
    }
    select clear
    return $b
}

# stops the drawing when a kit cell is not drawn as this script assumes
proc control_expect {x y layer what} {
    if {[control_probe [expr {$x - 0.02}] [expr {$y - 0.02}] [expr {$x + 0.02}] [expr {$y + 0.02}] $layer] eq {}} {
        error "ring_control: no $layer at $x $y ($what)"
    }
}

# a box of half sizes hx hy (um) about x y, snapped so that its size stays exact
proc control_centred {layer x y hx hy} {
    set cx [control_u $x]
    set cy [control_u $y]
    set ax [control_u $hx]
    set ay [control_u $hy]
    box values [expr {$cx - $ax}] [expr {$cy - $ay}] [expr {$cx + $ax}] [expr {$cy + $ay}]
    paint $layer
}

# via1 with its metal1 and metal2 stretched 0.03 um up and down
proc control_via1 {x y {part both}} {
    if {$part ne "cut"} {
        control_centred metal1 $x $y 0.13 0.16
        control_centred metal2 $x $y 0.13 0.16
    }
    if {$part ne "metal"} {
        control_centred via1 $x $y 0.13 0.13
    }
}

# metal2 to metal4 stack: via2 on the metal2 at x, via3 0.45 um to the left
proc control_stack {x y} {
    set v [expr {$x - 0.45}]
    control_centred metal2 $x $y 0.185 0.185
    control_centred metal3 [expr {$x - 0.225}] $y 0.425 0.22
    control_centred metal4 $v $y 0.25 0.25
    control_centred via2 $x $y 0.14 0.14
    control_centred via3 $v $y 0.16 0.16
}

# place a kit device with the lower-left of its abutment box at x y (um);
# returns {llx lly urx ury} of that box in um
proc control_place {name model x y args} {
    box values [control_u $x] [control_u $y] [control_u $x] [control_u $y]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    set b {}
    foreach v [instance list abutment $name] { lappend b [control_um $v] }
    return $b
}

# one transistor; returns {abutment_box terminals}, terminals {net x y} for stubs
proc control_mos {name model w l nf m d g s x y} {
    set gates [split $g /]
    if {[llength $gates] == 2} {
        # two devices of the schematic's size, one gate each, as the two halves of one row of fingers
        set fingers [expr {2 * $nf * $m}]
        set fw [expr {double($w) / $nf}]
    } else {
        set fingers [expr {$nf * $m}]
        set fw [expr {double($w) / $nf}]
    }
    set pmos [string match pfet* $model]
    set extra {}
    if {$pmos} { set extra {viagr 100} }
    set b [control_place $name $model $x $y w $fw l $l nf $fingers m 1 \
        guard 1 topc 1 botc 1 full_metal 1 viagate 0 {*}$extra]
    lassign $b bx1 by1 bx2 by2
    set oy [expr {($by1 + $by2) / 2.0}]
    # diffusion strips: outer edges, then the width of the first
    set row [control_probe [expr {$bx1 + 0.3}] [expr {$oy - 0.01}] [expr {$bx2 - 0.3}] [expr {$oy + 0.01}]]
    set left [lindex $row 0]
    set right [lindex $row 2]
    set first [control_probe $left [expr {$oy - 0.01}] [expr {$left + 0.4}] [expr {$oy + 0.01}]]
    set sw [expr {[lindex $first 2] - $left}]
    set pitch [expr {($right - $left - $sw) / $fingers}]
    set x0 [expr {$left + $sw / 2.0}]
    set xn [expr {$x0 + $fingers * $pitch}]
    # gate contacts: the kit cell stops them at local interconnect (viagate 0), since
    # its metal1 pads alone are under the metal1 minimum area; mcon and metal1 bars
    # over the fingers are drawn here, with a via left of the first strip (and right
    # of the last for a second gate)
    set gx [expr {$x0 + $pitch / 2.0}]
    set pad [control_probe [expr {$gx - 0.01}] $oy [expr {$gx + 0.01}] [expr {$by2 - 0.25}] polycont]
    lassign $pad - py1 - py2
    set py [expr {($py1 + $py2) / 2.0}]
    set pads {}
    for {set k 0} {$k < $fingers} {incr k} {
        set gk [expr {$x0 + ($k + 0.5) * $pitch}]
        lappend pads [control_probe [expr {$gk - $pitch / 2.0 + 0.05}] $py1 [expr {$gk + $pitch / 2.0 - 0.05}] $py2 polycont]
    }
    set terms {}
    set half [expr {$fingers / [llength $gates]}]
    foreach gate $gates part {0 1} {
        if {$gate eq ""} break
        set mine [lrange $pads [expr {$part * $half}] [expr {($part + 1) * $half - 1}]]
        set xa [expr {[lindex $mine 0 0] - 0.06}]
        set xb [expr {[lindex $mine end 2] + 0.06}]
        set gv [expr {$part ? $xn + 0.5 : $x0 - 0.5}]
        control_paint metal1 [expr {min($xa, $gv - 0.13)}] [expr {$py1 - 0.03}] [expr {max($xb, $gv + 0.13)}] [expr {$py2 + 0.03}]
        foreach c $mine { control_paint viali {*}$c }
        lappend terms [list $gate $gv $py]
    }
    for {set i 0} {$i <= $fingers} {incr i} {
        set net [expr {$i % 2 ? $d : $s}]
        lappend terms [list $net [expr {$x0 + $i * $pitch}] $oy]
    }
    if {$pmos} {
        # well tie on the guard's right side
        lappend terms [list vdd $bx2 $oy]
    }
    return [list $b $terms]
}

# one resistor group; returns {abutment_box terminals}
proc control_res {name model l n style nets x y} {
    set snake [expr {$style eq "snake"}]
    set b [control_place $name $model $x $y l $l nx $n m 1 guard 1 full_metal 1 snake $snake]
    lassign $b bx1 by1 bx2 by2
    set oy [expr {($by1 + $by2) / 2.0}]
    lassign $nets na nb
    if {$snake} {
        # an even number of folds ends both contacts at the bottom; the kit's snake
        # stops them at local interconnect, so mcon and metal1 are added here
        set pads [control_probe [expr {$bx1 + 0.3}] [expr {$by1 + 0.25}] [expr {$bx2 - 0.3}] [expr {$oy - 0.5}] xpolycontact]
        lassign $pads left py1 right py2
        set first [control_probe $left $py1 [expr {$left + 0.75}] $py2 xpolycontact]
        set pw [expr {[lindex $first 2] - $left}]
        set pyc [expr {($py1 + $py2) / 2.0}]
        set terms {}
        foreach {xa net} [list $left $na [expr {$right - $pw}] $nb] {
            set xb [expr {$xa + $pw}]
            control_paint metal1 [expr {$xa + 0.05}] [expr {$py1 + 0.025}] [expr {$xb - 0.05}] [expr {$py2 - 0.025}]
            control_paint viali [expr {$xa + 0.08}] [expr {$py1 + 0.085}] [expr {$xb - 0.08}] [expr {$py2 - 0.085}]
            lappend terms [list $net [expr {($xa + $xb) / 2.0}] $pyc]
        }
        return [list $b $terms]
    }
    # top contact pads of all segments, then the width of the first
    set top [control_probe [expr {$bx1 + 0.3}] [expr {$oy + 0.5}] [expr {$bx2 - 0.3}] [expr {$by2 - 0.25}]]
    lassign $top left ty1 right ty2
    set first [control_probe $left $ty1 [expr {$left + 0.75}] $ty2]
    set pw [expr {[lindex $first 2] - $left}]
    set pitch [expr {$n > 1 ? ($right - $left - $pw) / ($n - 1) : 0}]
    set seg {}
    for {set i 0} {$i < $n} {incr i} { lappend seg [expr {$left + $pw / 2.0 + $i * $pitch}] }
    set ends [dict create t [list $ty1 $ty2] b [list [expr {2 * $oy - $ty2}] [expr {2 * $oy - $ty1}]]]
    set terms {}
    if {$style eq "chain"} {
        # one chain a pair of nets, of equal lengths; in a chain, segment i runs up
        # when i is even, so an even chain ends at the bottom
        set k [expr {$n / ([llength $nets] / 2)}]
        set i0 0
        foreach {na nb} $nets {
            for {set i 0} {$i < $k - 1} {incr i} {
                control_res_bar $seg $ends [expr {$i % 2 ? "b" : "t"}] [expr {$i0 + $i}] [expr {$i0 + $i + 1}]
            }
            lappend terms [control_res_end $seg $ends b $i0 $na]
            lappend terms [control_res_end $seg $ends [expr {$k % 2 ? "t" : "b"}] [expr {$i0 + $k - 1}] $nb]
            incr i0 $k
        }
    } elseif {$style eq "pair"} {
        control_res_bar $seg $ends b 0 1
        control_res_bar $seg $ends t 0 1
        lappend terms [control_res_end $seg $ends b 0 $na]
        lappend terms [control_res_end $seg $ends t 1 $nb]
    } else {
        error "unknown resistor style $style"
    }
    return [list $b $terms]
}

# metal1 bar over the top (t) or bottom (b) contacts of segments i to j
proc control_res_bar {seg ends side i j} {
    lassign [dict get $ends $side] y1 y2
    control_paint metal1 [lindex $seg $i] [expr {$y1 + 0.05}] [lindex $seg $j] [expr {$y2 - 0.05}]
}

# a stub point at a segment end, shifted by dx with a metal1 patch when the
# segment's other end has a stub on the same line
proc control_res_end {seg ends side i net {dx 0}} {
    lassign [dict get $ends $side] y1 y2
    set x [lindex $seg $i]
    set xs [expr {$x + $dx}]
    if {$dx != 0} {
        control_paint metal1 [expr {min($x, $xs) - 0.13}] [expr {$y1 + 0.05}] [expr {max($x, $xs) + 0.13}] [expr {$y2 - 0.05}]
    }
    return [list $net $xs [expr {($y1 + $y2) / 2.0}]]
}

# a capacitor whose drawn box has its lower-left (ll) or upper-left (ul) corner at x y;
# returns that box in um
proc control_cap {name w l nx ny x y corner} {
    control_place $name cap_mim_m3_1 0 0 w $w l $l nx $nx ny $ny
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {[control_u $x] - $x1}]
    set dy [expr {[control_u $y] - ($corner eq "ll" ? $y1 : $y2)}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    set b {}
    foreach v [select bbox] { lappend b [control_um $v] }
    select clear
    return $b
}

proc draw_control {} {
    global control_pins control_size
    set savesnap [snap]
    snap internal
    load ring_control

    set xleft 1.6
    set track 0.5
    # rows bottom up: 1 long resistors, 2 large nfets, 3 small nfets, 4 pfets
    set rows {1 2 3 4}
    set y 1.8
    set xmax 0
    set channels {}
    foreach r $rows {
        set x $xleft
        set top $y
        # pfet wells reach 0.27 um past the box and keep 1.27 um apart
        set gap [expr {$r == 4 ? 2.1 : 1.6}]
        set terms {}
        foreach {name model w l nf m d g s row} [control_transistors] {
            if {$row != $r} continue
            lassign [control_mos $name $model $w $l $nf $m $d $g $s $x $y] b t
            set xmax [expr {max($xmax, [lindex $b 2])}]
            set x [expr {[lindex $b 2] + $gap}]
            set top [expr {max($top, [lindex $b 3])}]
            lappend terms {*}$t
        }
        foreach {name model l n style nets row} [control_resistors] {
            if {$row != $r} continue
            lassign [control_res $name $model $l $n $style $nets $x $y] b t
            set xmax [expr {max($xmax, [lindex $b 2])}]
            set x [expr {[lindex $b 2] + 0.6}]
            set top [expr {max($top, [lindex $b 3])}]
            lappend terms {*}$t
        }
        # channel above the row: one track a net, in order of first use
        set nets {}
        foreach t $terms {
            set net [lindex $t 0]
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
        set cy [expr {$top + 0.6}]
        set ty {}
        for {set k 0} {$k < [llength $nets]} {incr k} {
            dict set ty [lindex $nets $k] [expr {$cy + $k * $track}]
        }
        lappend channels [list $terms $ty]
        set last [expr {$cy + ([llength $nets] - 1) * $track}]
        set y [expr {$last + 0.6}]
    }

    # capacitors: Cf left over the rows, Cc right of a gap that holds the stacks
    lassign [control_capacitors] cfn cfw cfl cfnx cfny cft cfb ccn ccw ccl ccnx ccny cct ccb
    set cfbox [control_cap $cfn $cfw $cfl $cfnx $cfny $xleft 2.2 ll]
    lassign $cfbox fx1 fy1 fx2 fy2
    set x1 [expr {max($fx2, $xmax) + 0.5}]
    set spinex [expr {$x1 + 1.0}]
    set ccbox [control_cap $ccn $ccw $ccl $ccnx $ccny [expr {$x1 + 3.9}] $fy2 ul]
    lassign $ccbox cx1 cy1 cx2 cy2

    # spines: stack nets in the gap first, then pins, then nets between rows
    set pins {vss tail_gate vdd itail vsw ictl vprop vcm en bypass vbp}
    set spinenets [list $cfb $cft $cct]
    foreach n $pins { if {[lsearch -exact $spinenets $n] < 0} { lappend spinenets $n } }
    set rowsof {}
    foreach ch $channels r $rows {
        foreach net [dict keys [lindex $ch 1]] { dict lappend rowsof $net $r }
    }
    dict for {net rs} $rowsof {
        if {[llength $rs] > 1 && [lsearch -exact $spinenets $net] < 0} { lappend spinenets $net }
    }
    set sx {}
    set k 0
    foreach n $spinenets {
        dict set sx $n [expr {$spinex + $k * 0.6}]
        incr k
    }
    set width [expr {max($cx2, [dict get $sx [lindex $spinenets end]] + 1.0) + 0.5}]
    set height [expr {max($last + 1.4, $fy2 + 1.6)}]
    set height [expr {ceil($height * 10) / 10.0}]
    set width [expr {ceil($width * 10) / 10.0}]

    # stubs and tracks
    set spiney {}
    set vias {}
    set stacks {}
    foreach ch $channels {
        lassign $ch terms ty
        set span {}
        foreach t $terms {
            lassign $t net x ys
            set yt [dict get $ty $net]
            control_paint metal2 [expr {$x - 0.13}] $ys [expr {$x + 0.13}] $yt
            lappend vias [list $x $ys] [list $x $yt]
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] a b
                dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set span $net [list $x $x]
            }
        }
        dict for {net ab} $span {
            lassign $ab a b
            set yt [dict get $ty $net]
            if {[dict exists $sx $net]} {
                set s [dict get $sx $net]
                set b [expr {max($b, $s)}]
                lappend vias [list $s $yt]
                dict lappend spiney $net $yt
            }
            control_paint metal1 [expr {$a - 0.13}] [expr {$yt - 0.16}] [expr {$b + 0.13}] [expr {$yt + 0.16}]
        }
    }

    # rails
    control_paint metal1 0 0 $width 0.8
    control_paint metal1 0 [expr {$height - 0.8}] $width $height
    dict lappend spiney vss 0.4
    lappend vias [list [dict get $sx vss] 0.4]
    dict lappend spiney vdd [expr {$height - 0.4}]
    lappend vias [list [dict get $sx vdd] [expr {$height - 0.4}]]

    # capacitor straps on metal4 and their stacks
    # Cf 2x2: top plates on columns at -17.06 and 15.60 um, bottom plates at -0.86 and
    # 31.80 um from its centre; Cc: top plate metal4 to 9.5 um left, bottom column at 10.67 um
    set fcx [expr {($fx1 + $fx2) / 2.0}]
    set tcols [list [expr {$fcx - 17.06}] [expr {$fcx + 15.60}]]
    set bcols [list [expr {$fcx - 0.86}] [expr {$fcx + 31.80}]]
    set ccx [expr {($cx1 + $cx2) / 2.0}]
    set ccy [expr {($cy1 + $cy2) / 2.0}]
    set ccb [expr {$ccx + 10.67}]
    foreach c [concat $tcols $bcols] { control_expect $c [expr {$fy2 - 0.1}] allm4 "$cfn column" }
    control_expect $ccb [expr {$cy2 - 0.3}] allm4 "$ccn bottom column"
    control_expect [expr {$ccx - 9.5}] $ccy allm4 "$ccn top plate"
    # bottom plates: columns up to a strap over both capacitors
    set sy [expr {$fy2 + 0.95}]
    foreach c $bcols {
        control_paint metal4 [expr {$c - 0.26}] [expr {$fy2 - 0.2}] [expr {$c + 0.26}] [expr {$sy + 0.25}]
    }
    control_paint metal4 [expr {$ccb - 0.26}] [expr {$cy2 - 0.2}] [expr {$ccb + 0.26}] [expr {$sy + 0.25}]
    control_paint metal4 [expr {[lindex $bcols 0] - 0.26}] [expr {$sy - 0.25}] [expr {$ccb + 0.26}] [expr {$sy + 0.25}]
    lappend stacks [list [dict get $sx $cfb] $sy]
    dict lappend spiney $cfb $sy
    # Cf top plates: columns down to a strap below it
    set ty0 [expr {$fy1 - 0.95}]
    foreach c $tcols {
        control_paint metal4 [expr {$c - 0.26}] [expr {$ty0 - 0.25}] [expr {$c + 0.26}] [expr {$fy1 + 0.2}]
    }
    set st [dict get $sx $cft]
    control_paint metal4 [expr {[lindex $tcols 0] - 0.26}] [expr {$ty0 - 0.25}] [expr {$st - 0.2}] [expr {$ty0 + 0.25}]
    lappend stacks [list $st $ty0]
    dict lappend spiney $cft $ty0
    # Cc top plate: a strap left into the gap
    set sa [dict get $sx $cct]
    control_paint metal4 [expr {$sa - 0.7}] [expr {$ccy - 0.25}] [expr {$ccx - 9.5}] [expr {$ccy + 0.25}]
    lappend stacks [list $sa $ccy]
    dict lappend spiney $cct $ccy

    # spines, and pins on the top edge
    set control_pins [dict create]
    foreach net $spinenets {
        set s [dict get $sx $net]
        set ys [dict get $spiney $net]
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        if {[lsearch -exact $pins $net] >= 0} {
            set hi $height
            control_paint metal2 [expr {$s - 0.13}] [expr {$height - 0.5}] [expr {$s + 0.13}] $height
            box values [control_u [expr {$s - 0.13}]] [control_u [expr {$height - 0.5}]] \
                [control_u [expr {$s + 0.13}]] [control_u $height]
            label $net n metal2
            port make
            dict set control_pins $net [list $s $height]
        }
        control_paint metal2 [expr {$s - 0.13}] [expr {$lo - 0.16}] [expr {$s + 0.13}] $hi
    }
    # contacts last: paint over a contact would replace it
    foreach v $vias { control_via1 {*}$v metal }
    foreach v $vias { control_via1 {*}$v cut }
    foreach v $stacks { control_stack {*}$v }

    # rail labels
    foreach {net yy} [list vdd [expr {$height - 0.4}] vss 0.4] {
        box values [control_u 0.2] [control_u [expr {$yy - 0.3}]] [control_u 1.0] [control_u [expr {$yy + 0.3}]]
        label $net w metal1
        port make
    }

    # p+ guard ring on vss around the devices; its bottom side ties under the vss rail
    set gx1 0.3
    set gy1 0.3
    set gx2 [expr {$width - 0.3}]
    set gy2 [expr {$height - 1.6}]
    set h 0.085
    foreach {a b c e} [list $gx1 $gy1 $gx2 $gy1  $gx1 $gy2 $gx2 $gy2  $gx1 $gy1 $gx1 $gy2  $gx2 $gy1 $gx2 $gy2] {
        control_paint psubdiff [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$e + $h}]
        control_paint locali [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$e + $h}]
    }
    control_paint psubdiffcont [expr {$gx1 + 0.3}] [expr {$gy1 - $h}] [expr {$gx2 - 0.3}] [expr {$gy1 + $h}]
    control_paint psubdiffcont [expr {$gx1 + 0.3}] [expr {$gy2 - $h}] [expr {$gx2 - 0.3}] [expr {$gy2 + $h}]
    control_paint psubdiffcont [expr {$gx1 - $h}] [expr {$gy1 + 0.3}] [expr {$gx1 + $h}] [expr {$gy2 - 0.3}]
    control_paint psubdiffcont [expr {$gx2 - $h}] [expr {$gy1 + 0.3}] [expr {$gx2 + $h}] [expr {$gy2 - 0.3}]
    control_paint viali [expr {$gx1 + 0.4}] [expr {$gy1 - $h}] [expr {$gx2 - 0.4}] [expr {$gy1 + $h}]

    set control_size [list $width $height]
    box values 0 0 [control_u $width] [control_u $height]
    property FIXED_BBOX "0 0 [control_u $width] [control_u $height]"
    snap $savesnap
    return $control_size
}

snap internal
draw_devices
draw_half
draw_control
draw_top
load ring
select top cell
lassign [box values] x1 y1 x2 y2
puts "ring: [expr {($x2 - $x1) / 200.0}] x [expr {($y2 - $y1) / 200.0}] um"
gds write $out/ring.gds
quit -noprompt
