v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 120 0 0 {name=p4 lab=up}
C {ipin.sym} -400 160 0 0 {name=p5 lab=upb}
C {ipin.sym} -400 200 0 0 {name=p6 lab=dn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {ipin.sym} -400 280 0 0 {name=p8 lab=code0}
C {ipin.sym} -400 320 0 0 {name=p9 lab=code1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=code2}
C {ipin.sym} -400 400 0 0 {name=p11 lab=code3}
C {ipin.sym} -400 440 0 0 {name=p12 lab=code4}
C {opin.sym} -400 480 0 0 {name=p13 lab=out}
T {unit 14 ua: 7 fingers of 2 ua, ip 224 ua at n = 16 for a 3 mhz loop} -400 560 0 0 0.2 0.2 {}
T {l = 1 um sources: rout vs drain cap on vprop} -400 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPsd L=0.15 W=0.5 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=psd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {on, same density as code switches} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPS0 L=0.15 W=0.5 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=pk0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=codeb0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {one switch finger per source finger} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPS1 L=0.15 W=0.5 nf=1 mult=14 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=pk1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=codeb1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {scaled with bit} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPS2 L=0.15 W=0.5 nf=1 mult=28 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=pk2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=codeb2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {scaled with bit} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPS3 L=0.15 W=0.5 nf=1 mult=56 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=pk3}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=codeb3}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {scaled with bit} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPS4 L=0.15 W=0.5 nf=1 mult=112 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=pk4}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=codeb4}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
T {scaled with bit} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MBPT L=1 W=4 nf=2 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=tp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=pref}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
T {20 ua tail, pmos half: sinks the up-down mismatch of 224 ua} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPd L=1 W=4 nf=2 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l29 lab=pref}
C {devices/lab_pin.sym} -20 200 0 0 {name=l30 lab=pref}
C {devices/lab_pin.sym} 20 170 0 0 {name=l31 lab=psd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l32 lab=vdd}
T {10 ua pmos reference} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP0 L=1 W=4 nf=2 mult=7 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l33 lab=ps}
C {devices/lab_pin.sym} 180 200 0 0 {name=l34 lab=pref}
C {devices/lab_pin.sym} 220 170 0 0 {name=l35 lab=pk0}
C {devices/lab_pin.sym} 220 200 0 0 {name=l36 lab=vdd}
T {1 unit} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP1 L=1 W=4 nf=2 mult=14 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l37 lab=ps}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 lab=pref}
C {devices/lab_pin.sym} 420 170 0 0 {name=l39 lab=pk1}
C {devices/lab_pin.sym} 420 200 0 0 {name=l40 lab=vdd}
T {2 units} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP2 L=1 W=4 nf=2 mult=28 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l41 lab=ps}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 lab=pref}
C {devices/lab_pin.sym} 620 170 0 0 {name=l43 lab=pk2}
C {devices/lab_pin.sym} 620 200 0 0 {name=l44 lab=vdd}
T {4 units} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MP3 L=1 W=4 nf=2 mult=56 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l45 lab=ps}
C {devices/lab_pin.sym} 780 200 0 0 {name=l46 lab=pref}
C {devices/lab_pin.sym} 820 170 0 0 {name=l47 lab=pk3}
C {devices/lab_pin.sym} 820 200 0 0 {name=l48 lab=vdd}
T {8 units} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MP4 L=1 W=4 nf=2 mult=112 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l49 lab=ps}
C {devices/lab_pin.sym} 980 200 0 0 {name=l50 lab=pref}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l51 lab=pk4}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l52 lab=vdd}
T {16 units} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPU L=0.35 W=11.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l53 lab=out}
C {devices/lab_pin.sym} -20 400 0 0 {name=l54 lab=upb}
C {devices/lab_pin.sym} 20 370 0 0 {name=l55 lab=ps}
C {devices/lab_pin.sym} 20 400 0 0 {name=l56 lab=vdd}
T {lvt: conducts at out 0.5 v cold; w with the unit, same density} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MPD L=0.35 W=11.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l57 lab=dummy}
C {devices/lab_pin.sym} 180 400 0 0 {name=l58 lab=up}
C {devices/lab_pin.sym} 220 370 0 0 {name=l59 lab=ps}
C {devices/lab_pin.sym} 220 400 0 0 {name=l60 lab=vdd}
T {same as output switch} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MBP1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l61 lab=bn1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l62 lab=bn1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 420 400 0 0 {name=l64 lab=vdd}
T {lvt load: nmos pair reaches 1.3 v} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MBP2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 0 {name=l65 lab=dummy}
C {devices/lab_pin.sym} 580 400 0 0 {name=l66 lab=bn1}
C {devices/lab_pin.sym} 620 370 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l68 lab=vdd}
T {mirror load} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MBP3 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l69 lab=bp3}
C {devices/lab_pin.sym} 780 400 0 0 {name=l70 lab=out}
C {devices/lab_pin.sym} 820 370 0 0 {name=l71 lab=tp}
C {devices/lab_pin.sym} 820 400 0 0 {name=l72 lab=tp}
T {lvt pair, own well: low end} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MBP4 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l73 lab=dummy}
C {devices/lab_pin.sym} 980 400 0 0 {name=l74 lab=dummy}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l75 lab=tp}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l76 lab=tp}
T {unity feedback} 1040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNU L=0.15 W=4.7 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l77 lab=out}
C {devices/lab_pin.sym} -20 600 0 0 {name=l78 lab=dn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l79 lab=ns}
C {devices/lab_pin.sym} 20 600 0 0 {name=l80 lab=vss}
T {lvt: conducts at out 1.3 v cold} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MND L=0.15 W=4.7 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l81 lab=dummy}
C {devices/lab_pin.sym} 180 600 0 0 {name=l82 lab=dnb}
C {devices/lab_pin.sym} 220 630 0 0 {name=l83 lab=ns}
C {devices/lab_pin.sym} 220 600 0 0 {name=l84 lab=vss}
T {same as output switch} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MBN1 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l85 lab=bn1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l86 lab=out}
C {devices/lab_pin.sym} 420 630 0 0 {name=l87 lab=tn}
C {devices/lab_pin.sym} 420 600 0 0 {name=l88 lab=vss}
T {lvt pair: high end} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MBN2 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l89 lab=dummy}
C {devices/lab_pin.sym} 580 600 0 0 {name=l90 lab=dummy}
C {devices/lab_pin.sym} 620 630 0 0 {name=l91 lab=tn}
C {devices/lab_pin.sym} 620 600 0 0 {name=l92 lab=vss}
T {unity feedback} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MBN3 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l93 lab=bp3}
C {devices/lab_pin.sym} 780 600 0 0 {name=l94 lab=bp3}
C {devices/lab_pin.sym} 820 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l96 lab=vss}
T {lvt load: pmos pair reaches 0.5 v} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MBN4 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l97 lab=dummy}
C {devices/lab_pin.sym} 980 600 0 0 {name=l98 lab=bp3}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l100 lab=vss}
T {mirror load} 1040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNd L=1 W=1 nf=2 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l101 lab=ibias}
C {devices/lab_pin.sym} -20 800 0 0 {name=l102 lab=ibias}
C {devices/lab_pin.sym} 20 830 0 0 {name=l103 lab=nsd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l104 lab=vss}
T {10 ua diode, 5 fingers} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNm L=1 W=1 nf=2 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l105 lab=pref}
C {devices/lab_pin.sym} 180 800 0 0 {name=l106 lab=ibias}
C {devices/lab_pin.sym} 220 830 0 0 {name=l107 lab=nsm}
C {devices/lab_pin.sym} 220 800 0 0 {name=l108 lab=vss}
T {10 ua into pmos reference} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN0 L=1 W=1 nf=2 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l109 lab=ns}
C {devices/lab_pin.sym} 380 800 0 0 {name=l110 lab=ibias}
C {devices/lab_pin.sym} 420 830 0 0 {name=l111 lab=nk0}
C {devices/lab_pin.sym} 420 800 0 0 {name=l112 lab=vss}
T {1 unit} 440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MN1 L=1 W=1 nf=2 mult=14 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l113 lab=ns}
C {devices/lab_pin.sym} 580 800 0 0 {name=l114 lab=ibias}
C {devices/lab_pin.sym} 620 830 0 0 {name=l115 lab=nk1}
C {devices/lab_pin.sym} 620 800 0 0 {name=l116 lab=vss}
T {2 units} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MN2 L=1 W=1 nf=2 mult=28 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l117 lab=ns}
C {devices/lab_pin.sym} 780 800 0 0 {name=l118 lab=ibias}
C {devices/lab_pin.sym} 820 830 0 0 {name=l119 lab=nk2}
C {devices/lab_pin.sym} 820 800 0 0 {name=l120 lab=vss}
T {4 units} 840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN3 L=1 W=1 nf=2 mult=56 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l121 lab=ns}
C {devices/lab_pin.sym} 980 800 0 0 {name=l122 lab=ibias}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l123 lab=nk3}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l124 lab=vss}
T {8 units} 1040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MN4 L=1 W=1 nf=2 mult=112 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l125 lab=ns}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l126 lab=ibias}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l127 lab=nk4}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l128 lab=vss}
T {16 units} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MBNT L=1 W=1 nf=2 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l129 lab=tn}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l130 lab=ibias}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l132 lab=vss}
T {20 ua tail, nmos half: each pair doubled at equal density, same range} 1440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNsd L=0.15 W=0.42 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l133 lab=nsd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l136 lab=vss}
T {on, same density as code switches} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNsm L=0.15 W=0.42 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l137 lab=nsm}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l140 lab=vss}
T {on, same density as code switches} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNS0 L=0.15 W=0.42 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l141 lab=nk0}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l142 lab=code0}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l144 lab=vss}
T {one switch finger per source finger} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=14 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l145 lab=nk1}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l146 lab=code1}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l148 lab=vss}
T {scaled with bit} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=28 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l149 lab=nk2}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l150 lab=code2}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l152 lab=vss}
T {scaled with bit} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 mult=56 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l153 lab=nk3}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l154 lab=code3}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l156 lab=vss}
T {scaled with bit} 1040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNS4 L=0.15 W=0.42 nf=1 mult=112 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l157 lab=nk4}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l158 lab=code4}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l160 lab=vss}
T {scaled with bit} 1240 940 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 1200 0 0 {name=x0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 1200 0 0 {name=l161 lab=code0}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l162 lab=codeb0}
C {sky130_stdcells/inv_1.sym} 400 1200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l163 lab=code1}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l164 lab=codeb1}
C {sky130_stdcells/inv_1.sym} 600 1200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 1200 0 0 {name=l165 lab=code2}
C {devices/lab_pin.sym} 640 1200 0 0 {name=l166 lab=codeb2}
C {sky130_stdcells/inv_1.sym} 800 1200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l167 lab=code3}
C {devices/lab_pin.sym} 840 1200 0 0 {name=l168 lab=codeb3}
C {sky130_stdcells/inv_1.sym} 1000 1200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l169 lab=code4}
C {devices/lab_pin.sym} 1040 1200 0 0 {name=l170 lab=codeb4}
T {code inverters for pmos switches} 160 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=Cdum model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l171 lab=dummy}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l172 lab=vss}
T {2.3 pf with cdum2: holds dummy on one-sided pulses, scaled with the unit} 30 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1400 0 0 {name=Cw1 m=1 value=10f}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l173 lab=out}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l174 lab=vss}
C {devices/capa.sym} 400 1400 0 0 {name=Cw2 m=1 value=35f}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l175 lab=ps}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l176 lab=vss}
C {devices/capa.sym} 500 1400 0 0 {name=Cw3 m=1 value=35f}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l177 lab=ns}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l178 lab=vss}
C {devices/capa.sym} 600 1400 0 0 {name=Cw4 m=1 value=10f}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l179 lab=dummy}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l180 lab=vss}
T {wire estimates: ps, ns span the unit arrays} 300 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1400 0 0 {name=Cdum2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 1370 0 0 {name=l181 lab=dummy}
C {devices/lab_pin.sym} 150 1430 0 0 {name=l182 lab=vss}
