v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p3 lab=vint}
C {ipin.sym} 0 120 0 0 {name=p4 lab=ibias}
C {ipin.sym} 0 160 0 0 {name=p5 lab=vth_lo}
C {ipin.sym} 0 200 0 0 {name=p6 lab=vth_hi}
C {opin.sym} 0 240 0 0 {name=p7 lab=lo}
C {opin.sym} 0 280 0 0 {name=p8 lab=hi}
T {bias, 2 ua units} 140 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MB L=1 W=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l4 lab=vss}
T {hi tail 10 ua} 340 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MHT L=1 W=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l5 lab=th}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l8 lab=vss}
T {10 ua to pmos bias} 540 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MPB L=1 W=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l9 lab=pb}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l12 lab=vss}
T {pmos bias diode} 740 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=MPD L=1 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l15 lab=pb}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l16 lab=vdd}
T {lo tail 10 ua} 940 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=MLT L=1 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l19 lab=tl}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l20 lab=vdd}
T {hi: diode loads 10 units, std vt keeps cross pair saturated hot} 340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MHA L=2 W=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=ha}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=ha}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MHB L=2 W=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 lab=hb}
C {devices/lab_pin.sym} 620 230 0 0 {name=l27 lab=hb}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 lab=vdd}
T {cross pair 12 units, 10 mv hysteresis} 740 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MHC L=2 W=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 lab=hb}
C {devices/lab_pin.sym} 820 230 0 0 {name=l31 lab=ha}
C {devices/lab_pin.sym} 820 200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MHD L=2 W=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l34 lab=ha}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l35 lab=hb}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l36 lab=vdd}
T {output mirrors} 1140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MHO1 L=2 W=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=ha}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 lab=hx}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MHO2 L=2 W=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l42 lab=hb}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l43 lab=ho}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l44 lab=vdd}
T {nmos input at 1.2 v, weak inversion} 340 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MH1 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l45 lab=ha}
C {devices/lab_pin.sym} 380 400 0 0 {name=l46 lab=vint}
C {devices/lab_pin.sym} 420 430 0 0 {name=l47 lab=th}
C {devices/lab_pin.sym} 420 400 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MH2 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l49 lab=hb}
C {devices/lab_pin.sym} 580 400 0 0 {name=l50 lab=vth_hi}
C {devices/lab_pin.sym} 620 430 0 0 {name=l51 lab=th}
C {devices/lab_pin.sym} 620 400 0 0 {name=l52 lab=vss}
T {output mirror} 1140 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MHX L=1 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l53 lab=hx}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l54 lab=hx}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MHO L=1 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l57 lab=ho}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l58 lab=hx}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l60 lab=vss}
T {output inverter} 1540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MHIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l62 lab=ho}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l63 lab=hi}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 420 0 0 {name=MHIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 390 0 0 {name=l65 lab=hi}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l66 lab=ho}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l68 lab=vss}
T {lo: lvt pmos input at 0.6 v, body to tail, narrow for vsd} 340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=ML1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l69 lab=tl}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 lab=vint}
C {devices/lab_pin.sym} 420 630 0 0 {name=l71 lab=la}
C {devices/lab_pin.sym} 420 600 0 0 {name=l72 lab=tl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=ML2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l73 lab=tl}
C {devices/lab_pin.sym} 580 600 0 0 {name=l74 lab=vth_lo}
C {devices/lab_pin.sym} 620 630 0 0 {name=l75 lab=lb}
C {devices/lab_pin.sym} 620 600 0 0 {name=l76 lab=tl}
T {diode loads 20 units} 340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MLA L=2 W=0.5 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l77 lab=la}
C {devices/lab_pin.sym} 380 800 0 0 {name=l78 lab=la}
C {devices/lab_pin.sym} 420 830 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MLB L=2 W=0.5 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l81 lab=lb}
C {devices/lab_pin.sym} 580 800 0 0 {name=l82 lab=lb}
C {devices/lab_pin.sym} 620 830 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 620 800 0 0 {name=l84 lab=vss}
T {cross pair 23 units, 10 mv hysteresis} 740 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MLC L=2 W=0.5 nf=1 mult=23 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l85 lab=la}
C {devices/lab_pin.sym} 780 800 0 0 {name=l86 lab=lb}
C {devices/lab_pin.sym} 820 830 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 820 800 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MLD L=2 W=0.5 nf=1 mult=23 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l89 lab=lb}
C {devices/lab_pin.sym} 980 800 0 0 {name=l90 lab=la}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l92 lab=vss}
T {output mirrors} 1140 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MLO1 L=2 W=0.5 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l93 lab=lout}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l94 lab=la}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MLO2 L=2 W=0.5 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l97 lab=ly}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l98 lab=lb}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l100 lab=vss}
T {output pmos mirror} 1140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MLY2 L=1 W=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l102 lab=ly}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l103 lab=lout}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=MLY L=1 W=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l106 lab=ly}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l107 lab=ly}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l108 lab=vdd}
T {output inverter} 1540 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MLIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l110 lab=lout}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l111 lab=lo}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 820 0 0 {name=MLIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 790 0 0 {name=l113 lab=lo}
C {devices/lab_pin.sym} 1580 820 0 0 {name=l114 lab=lout}
C {devices/lab_pin.sym} 1620 850 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1620 820 0 0 {name=l116 lab=vss}
T {wire estimate, routes to logic} 1740 330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 400 0 0 {name=Cw1 m=1 value=10f}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l117 lab=hi}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 1900 400 0 0 {name=Cw2 m=1 value=10f}
C {devices/lab_pin.sym} 1900 370 0 0 {name=l119 lab=lo}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l120 lab=vss}
T {wire estimate} 1740 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 600 0 0 {name=Cw3 m=1 value=2f}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l121 lab=ho}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 1900 600 0 0 {name=Cw4 m=1 value=2f}
C {devices/lab_pin.sym} 1900 570 0 0 {name=l123 lab=lout}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l124 lab=vss}
