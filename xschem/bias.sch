v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {ipin.sym} -300 80 0 0 {name=p14 lab=bypass}
C {opin.sym} -200 120 0 0 {name=p4 lab=ibn0}
C {opin.sym} -200 160 0 0 {name=p5 lab=ibn1}
C {opin.sym} -200 200 0 0 {name=p6 lab=ibn2}
C {opin.sym} -200 240 0 0 {name=p7 lab=ibn3}
C {opin.sym} -200 280 0 0 {name=p8 lab=itail}
C {opin.sym} -200 320 0 0 {name=p9 lab=vsw}
C {opin.sym} -200 360 0 0 {name=p10 lab=vcm}
C {opin.sym} -200 400 0 0 {name=p11 lab=vmid}
C {opin.sym} -200 440 0 0 {name=p12 lab=vth_lo}
C {opin.sym} -200 480 0 0 {name=p13 lab=vth_hi}
T {enable inverter} 160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 170 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 420 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
T {ladder switch, 0.1% of ladder} 560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l9 lab=ltop}
C {devices/lab_pin.sym} 580 200 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 620 170 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l12 lab=vdd}
T {off: no start-up kick} 760 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l13 lab=kick}
C {devices/lab_pin.sym} 780 200 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 820 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l16 lab=vss}
T {off: mirror gate high} 1160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l24 lab=vdd}
T {off: buffer tail} 1560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l30 lab=enb}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l32 lab=vss}
T {mirror unit, long l; drives r} 160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M5 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 180 500 0 0 {name=l34 lab=pbias}
C {devices/lab_pin.sym} 220 470 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 220 500 0 0 {name=l36 lab=vdd}
T {half unit tail} 560 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M6 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 0 {name=l41 lab=tp}
C {devices/lab_pin.sym} 580 500 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 620 470 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 500 0 0 {name=l44 lab=vdd}
T {lvt pair at 0.45 v, bulk at vdd lifts tail (hot ff headroom)} 760 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=M7 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 530 0 0 {name=l45 lab=pbias}
C {devices/lab_pin.sym} 780 500 0 0 {name=l46 lab=vref}
C {devices/lab_pin.sym} 820 470 0 0 {name=l47 lab=tp}
C {devices/lab_pin.sym} 820 500 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 500 0 0 {name=M8 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l49 lab=da}
C {devices/lab_pin.sym} 980 500 0 0 {name=l50 lab=x}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l51 lab=tp}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l52 lab=vdd}
T {load mirror, long l for gain} 1160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M9 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l53 lab=da}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l54 lab=da}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l55 lab=sa}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M10 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l57 lab=pbias}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l58 lab=da}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l59 lab=sa}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l60 lab=vss}
T {dominant pole, to vdd} 1560 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 500 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l62 lab=pbias}
T {weak pull-up} 160 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M11 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 0 {name=l63 lab=kick}
C {devices/lab_pin.sym} 180 800 0 0 {name=l64 lab=enb}
C {devices/lab_pin.sym} 220 770 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 220 800 0 0 {name=l66 lab=vdd}
T {current sense, 10 ua} 360 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M12 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l67 lab=kick}
C {devices/lab_pin.sym} 380 800 0 0 {name=l68 lab=nb}
C {devices/lab_pin.sym} 420 830 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l70 lab=vss}
T {start-up kick} 560 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M13 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l71 lab=pbias}
C {devices/lab_pin.sym} 580 800 0 0 {name=l72 lab=kick}
C {devices/lab_pin.sym} 620 830 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 620 800 0 0 {name=l74 lab=vss}
T {mirror unit, 10 ua} 760 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M18 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 0 {name=l75 lab=ibn0}
C {devices/lab_pin.sym} 780 800 0 0 {name=l76 lab=pbias}
C {devices/lab_pin.sym} 820 770 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 820 800 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M19 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l79 lab=ibn1}
C {devices/lab_pin.sym} 980 800 0 0 {name=l80 lab=pbias}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M20 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l83 lab=ibn2}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l84 lab=pbias}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=M21 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l87 lab=ibn3}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l88 lab=pbias}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l90 lab=vdd}
T {six units, 60 ua; the ring filters the tail after its diode} 1560 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M22 L=2 W=8 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l91 lab=itail}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l92 lab=pbias}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l94 lab=vdd}
T {2 pf, ladder noise} 760 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1100 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l105 lab=vsw}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l106 lab=vdd}
T {buffer bias, 5 ua} 160 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=M24 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l107 lab=nb}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l108 lab=pbias}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=M25 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l111 lab=nb}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l112 lab=nb}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l114 lab=vss}
T {tail 16 ua} 560 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=M26 L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l115 lab=tn}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l116 lab=nb}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l118 lab=vss}
T {lvt pair, wide for gm} 760 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1400 0 0 {name=M27 L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l119 lab=ga}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l120 lab=vmid}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l121 lab=tn}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1400 0 0 {name=M28 L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l123 lab=d2}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l124 lab=vcm}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l125 lab=tn}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l126 lab=vss}
T {lvt loads: headroom at ss cold} 1160 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1400 0 0 {name=M29 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l127 lab=ga}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l128 lab=d2}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l130 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1400 0 0 {name=M30 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l131 lab=d2}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l132 lab=d2}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l134 lab=vdd}
T {8x: 70 ua quiescent, high-gain side} 1560 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1400 0 0 {name=M31 L=0.5 W=2 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l135 lab=vcm}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l136 lab=ga}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l138 lab=vdd}
T {sink follows the diode side} 160 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1700 0 0 {name=M32 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l139 lab=d3}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l140 lab=d2}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=M33 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l143 lab=d3}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l144 lab=d3}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 420 1700 0 0 {name=l146 lab=vss}
T {8x: sinks 70 ua, up to 135 ua} 560 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=M34 L=0.5 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l147 lab=vcm}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l148 lab=d3}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l150 lab=vss}
T {miller 1.2 pf} 1760 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1400 0 0 {name=C4 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l245 lab=ga}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l246 lab=cz}
T {zero, 4.5 k} 1760 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 1700 0 0 {name=RZ L=8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1670 0 0 {name=l247 lab=cz}
C {devices/lab_pin.sym} 1800 1730 0 0 {name=l248 lab=vcm}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l249 lab=vss}
T {0.8 pf: minimum load} 760 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1700 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1670 0 0 {name=l151 lab=vcm}
C {devices/lab_pin.sym} 800 1730 0 0 {name=l152 lab=vss}
T {wire estimate} 960 1630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1700 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1000 1670 0 0 {name=l153 lab=vcm}
C {devices/lab_pin.sym} 1000 1730 0 0 {name=l154 lab=vss}
T {wire estimate} 1160 1630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1700 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 1670 0 0 {name=l155 lab=pbias}
C {devices/lab_pin.sym} 1200 1730 0 0 {name=l156 lab=vss}
T {wire estimate} 1360 1630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1700 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1400 1670 0 0 {name=l157 lab=vsw}
C {devices/lab_pin.sym} 1400 1730 0 0 {name=l158 lab=vss}
T {wire estimate} 1560 1630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1700 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 1670 0 0 {name=l159 lab=vmid}
C {devices/lab_pin.sym} 1600 1730 0 0 {name=l160 lab=vss}
T {ladder: 12 units of high_po l=38 + xhigh_po l=1.22 (tc1 cancels)} 160 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 2000 0 0 {name=RH12 L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1970 0 0 {name=l161 lab=ltop}
C {devices/lab_pin.sym} 200 2030 0 0 {name=l162 lab=m12}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 2000 0 0 {name=RX12 L=1.22 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1970 0 0 {name=l164 lab=m12}
C {devices/lab_pin.sym} 400 2030 0 0 {name=l165 lab=l11}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 2000 0 0 {name=RH11 L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1970 0 0 {name=l167 lab=l11}
C {devices/lab_pin.sym} 600 2030 0 0 {name=l168 lab=m11}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 2000 0 0 {name=RX11 L=1.22 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1970 0 0 {name=l170 lab=m11}
C {devices/lab_pin.sym} 800 2030 0 0 {name=l171 lab=l10}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 2000 0 0 {name=RH10 L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1970 0 0 {name=l173 lab=l10}
C {devices/lab_pin.sym} 1000 2030 0 0 {name=l174 lab=m10}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 2000 0 0 {name=RX10 L=1.22 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l176 lab=m10}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l177 lab=vsw}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 2000 0 0 {name=RH9 L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1970 0 0 {name=l179 lab=vsw}
C {devices/lab_pin.sym} 1400 2030 0 0 {name=l180 lab=m9}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1600 2000 0 0 {name=RX9 L=1.22 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1970 0 0 {name=l182 lab=m9}
C {devices/lab_pin.sym} 1600 2030 0 0 {name=l183 lab=vth_hi}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 2300 0 0 {name=RH8 L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2270 0 0 {name=l185 lab=vth_hi}
C {devices/lab_pin.sym} 200 2330 0 0 {name=l186 lab=m8}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 2300 0 0 {name=RX8 L=1.22 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2270 0 0 {name=l188 lab=m8}
C {devices/lab_pin.sym} 400 2330 0 0 {name=l189 lab=l7}
C {devices/lab_pin.sym} 380 2300 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 2300 0 0 {name=RH7 L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2270 0 0 {name=l191 lab=l7}
C {devices/lab_pin.sym} 600 2330 0 0 {name=l192 lab=m7}
C {devices/lab_pin.sym} 580 2300 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 2300 0 0 {name=RX7 L=1.22 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2270 0 0 {name=l194 lab=m7}
C {devices/lab_pin.sym} 800 2330 0 0 {name=l195 lab=vmid}
C {devices/lab_pin.sym} 780 2300 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 2300 0 0 {name=RH6 L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 2270 0 0 {name=l197 lab=vmid}
C {devices/lab_pin.sym} 1000 2330 0 0 {name=l198 lab=m6}
C {devices/lab_pin.sym} 980 2300 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 2300 0 0 {name=RX6 L=1.22 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2270 0 0 {name=l200 lab=m6}
C {devices/lab_pin.sym} 1200 2330 0 0 {name=l201 lab=l5}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 2300 0 0 {name=RH5 L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 2270 0 0 {name=l203 lab=l5}
C {devices/lab_pin.sym} 1400 2330 0 0 {name=l204 lab=m5}
C {devices/lab_pin.sym} 1380 2300 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1600 2300 0 0 {name=RX5 L=1.22 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 2270 0 0 {name=l206 lab=m5}
C {devices/lab_pin.sym} 1600 2330 0 0 {name=l207 lab=vth_lo}
C {devices/lab_pin.sym} 1580 2300 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 2600 0 0 {name=RH4 L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2570 0 0 {name=l209 lab=vth_lo}
C {devices/lab_pin.sym} 200 2630 0 0 {name=l210 lab=m4}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 2600 0 0 {name=RX4 L=1.22 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2570 0 0 {name=l212 lab=m4}
C {devices/lab_pin.sym} 400 2630 0 0 {name=l213 lab=vref}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 2600 0 0 {name=RH3 L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2570 0 0 {name=l215 lab=vref}
C {devices/lab_pin.sym} 600 2630 0 0 {name=l216 lab=m3}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 2600 0 0 {name=RX3 L=1.22 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2570 0 0 {name=l218 lab=m3}
C {devices/lab_pin.sym} 800 2630 0 0 {name=l219 lab=l2}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 2600 0 0 {name=RH2 L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 2570 0 0 {name=l221 lab=l2}
C {devices/lab_pin.sym} 1000 2630 0 0 {name=l222 lab=m2}
C {devices/lab_pin.sym} 980 2600 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 2600 0 0 {name=RX2 L=1.22 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=l224 lab=m2}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=l225 lab=l1}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 2600 0 0 {name=RH1 L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 2570 0 0 {name=l227 lab=l1}
C {devices/lab_pin.sym} 1400 2630 0 0 {name=l228 lab=m1}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1600 2600 0 0 {name=RX1 L=1.22 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 2570 0 0 {name=l230 lab=m1}
C {devices/lab_pin.sym} 1600 2630 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l232 lab=vss}
T {r = two units, 45 k: i = vsw / r} 160 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 2900 0 0 {name=RH13 L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2870 0 0 {name=l233 lab=x}
C {devices/lab_pin.sym} 200 2930 0 0 {name=l234 lab=m13}
C {devices/lab_pin.sym} 180 2900 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 2900 0 0 {name=RX13 L=1.22 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2870 0 0 {name=l236 lab=m13}
C {devices/lab_pin.sym} 400 2930 0 0 {name=l237 lab=r1}
C {devices/lab_pin.sym} 380 2900 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 2900 0 0 {name=RH14 L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2870 0 0 {name=l239 lab=r1}
C {devices/lab_pin.sym} 600 2930 0 0 {name=l240 lab=m14}
C {devices/lab_pin.sym} 580 2900 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 2900 0 0 {name=RX14 L=1.22 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2870 0 0 {name=l242 lab=m14}
C {devices/lab_pin.sym} 800 2930 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 780 2900 0 0 {name=l244 lab=vss}
T {off: opens the load mirror (no reverse path)} 1360 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3200 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3170 0 0 {name=l271 lab=sa}
C {devices/lab_pin.sym} 1380 3200 0 0 {name=l272 lab=en}
C {devices/lab_pin.sym} 1420 3230 0 0 {name=l273 lab=vss}
C {devices/lab_pin.sym} 1420 3200 0 0 {name=l274 lab=vss}
T {min size, static} 360 260 0 0 0.2 0.2 {}
T {matched to m7} 960 570 0 0 0.2 0.2 {}
T {matched to m9} 1360 570 0 0 0.2 0.2 {}
T {same unit} 960 870 0 0 0.2 0.2 {}
T {same unit} 1160 870 0 0 0.2 0.2 {}
T {same unit} 1360 870 0 0 0.2 0.2 {}
T {half of m26} 360 1470 0 0 0.2 0.2 {}
T {matched to m27} 960 1470 0 0 0.2 0.2 {}
T {matched to m29} 1360 1470 0 0 0.2 0.2 {}
T {unit of m34} 360 1770 0 0 0.2 0.2 {}
T {vmid 19 pf, 11 units of 29.6 um: holds gm's reference against the preset switch and supply ripple} 160 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3200 0 0 {name=C5 model=cap_mim_m3_1 W=29.6 L=29.6 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 200 3170 0 0 {name=l250 lab=vmid}
C {devices/lab_pin.sym} 200 3230 0 0 {name=l251 lab=vss}
T {vmid precharge while bypass is high: the ladder tap alone takes 68 k x (19 pf + cint), about 4 us} 160 3320 0 0 0.2 0.2 {}
T {bypass inverter, min size} 160 3370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3450 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3480 0 0 {name=l252 lab=bypassb}
C {devices/lab_pin.sym} 180 3450 0 0 {name=l253 lab=bypass}
C {devices/lab_pin.sym} 220 3420 0 0 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 220 3450 0 0 {name=l255 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3450 0 0 {name=M37 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3420 0 0 {name=l256 lab=bypassb}
C {devices/lab_pin.sym} 380 3450 0 0 {name=l257 lab=bypass}
C {devices/lab_pin.sym} 420 3480 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 420 3450 0 0 {name=l259 lab=vss}
T {divider on, about 160 ua while bypass; switches at both ends with equal ron, about 45 ohm} 560 3370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3450 0 0 {name=M38 L=0.15 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3480 0 0 {name=l260 lab=ptop}
C {devices/lab_pin.sym} 580 3450 0 0 {name=l261 lab=bypassb}
C {devices/lab_pin.sym} 620 3420 0 0 {name=l262 lab=vdd}
C {devices/lab_pin.sym} 620 3450 0 0 {name=l263 lab=vdd}
T {each leg two half units of the ladder's mix in parallel, 5.7 k} 760 3370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 3450 0 0 {name=RP1 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 3420 0 0 {name=l264 lab=ptop}
C {devices/lab_pin.sym} 800 3480 0 0 {name=l265 lab=pm1}
C {devices/lab_pin.sym} 780 3450 0 0 {name=l266 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1000 3450 0 0 {name=RPX1 L=0.61 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 3420 0 0 {name=l267 lab=pm1}
C {devices/lab_pin.sym} 1000 3480 0 0 {name=l268 lab=pmid}
C {devices/lab_pin.sym} 980 3450 0 0 {name=l269 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 3450 0 0 {name=RP2 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 3420 0 0 {name=l270 lab=pmid}
C {devices/lab_pin.sym} 1200 3480 0 0 {name=l271 lab=pm2}
C {devices/lab_pin.sym} 1180 3450 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1400 3450 0 0 {name=RPX2 L=0.61 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 3420 0 0 {name=l273 lab=pm2}
C {devices/lab_pin.sym} 1400 3480 0 0 {name=l274 lab=pbot}
C {devices/lab_pin.sym} 1380 3450 0 0 {name=l275 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 3650 0 0 {name=RP3 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 3620 0 0 {name=l284 lab=ptop}
C {devices/lab_pin.sym} 800 3680 0 0 {name=l285 lab=pm3}
C {devices/lab_pin.sym} 780 3650 0 0 {name=l286 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1000 3650 0 0 {name=RPX3 L=0.61 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 3620 0 0 {name=l287 lab=pm3}
C {devices/lab_pin.sym} 1000 3680 0 0 {name=l288 lab=pmid}
C {devices/lab_pin.sym} 980 3650 0 0 {name=l289 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 3850 0 0 {name=RP4 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 3820 0 0 {name=l290 lab=pmid}
C {devices/lab_pin.sym} 800 3880 0 0 {name=l291 lab=pm4}
C {devices/lab_pin.sym} 780 3850 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1000 3850 0 0 {name=RPX4 L=0.61 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 3820 0 0 {name=l293 lab=pm4}
C {devices/lab_pin.sym} 1000 3880 0 0 {name=l294 lab=pbot}
C {devices/lab_pin.sym} 980 3850 0 0 {name=l295 lab=vss}
T {transfer switch, l 0.5 against leakage into the 68 k tap} 1560 3370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3450 0 0 {name=M39 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3420 0 0 {name=l276 lab=vmid}
C {devices/lab_pin.sym} 1580 3450 0 0 {name=l277 lab=bypass}
C {devices/lab_pin.sym} 1620 3480 0 0 {name=l278 lab=pmid}
C {devices/lab_pin.sym} 1620 3450 0 0 {name=l279 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3650 0 0 {name=M41 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3620 0 0 {name=l280 lab=pbot}
C {devices/lab_pin.sym} 1180 3650 0 0 {name=l281 lab=bypass}
C {devices/lab_pin.sym} 1220 3680 0 0 {name=l282 lab=vss}
C {devices/lab_pin.sym} 1220 3650 0 0 {name=l283 lab=vss}
