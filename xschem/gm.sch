v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p3 lab=vint}
C {ipin.sym} 0 120 0 0 {name=p4 lab=vmid}
C {ipin.sym} 0 160 0 0 {name=p5 lab=ibias}
C {opin.sym} 0 200 0 0 {name=p6 lab=ictl}
T {lvt loads at l=0.5, wide: d1 above 0.95 v at ss, -40 c, 1.71 v; twice the devices for twice ictl into a diode of half the gain} 340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MP1 L=0.5 W=16 nf=2 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 lab=d1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l3 lab=a1}
C {devices/lab_pin.sym} 420 200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MP2 L=0.5 W=16 nf=2 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l6 lab=d2}
C {devices/lab_pin.sym} 620 230 0 0 {name=l7 lab=d2}
C {devices/lab_pin.sym} 620 200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MP3 L=0.5 W=16 nf=2 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=d1}
C {devices/lab_pin.sym} 820 230 0 0 {name=l11 lab=c3}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 lab=vdd}
T {cascodes hold mp1 and mp3 near equal vsd, since l=0.5 has little rout} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 360 0 0 {name=MC1 L=0.5 W=16 nf=2 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l13 lab=a1}
C {devices/lab_pin.sym} 380 360 0 0 {name=l14 lab=vb}
C {devices/lab_pin.sym} 420 390 0 0 {name=l15 lab=d1}
C {devices/lab_pin.sym} 420 360 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 360 0 0 {name=MC3 L=0.5 W=16 nf=2 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l17 lab=c3}
C {devices/lab_pin.sym} 780 360 0 0 {name=l18 lab=vb}
C {devices/lab_pin.sym} 820 390 0 0 {name=l19 lab=ictl}
C {devices/lab_pin.sym} 820 360 0 0 {name=l20 lab=vdd}
T {cascode bias: 0.13 v across rb leaves mp1 70 to 100 mv of vsd} 1040 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1100 200 0 0 {name=RB L=10 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l22 lab=y}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 320 0 0 {name=MPB L=0.5 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l24 lab=y}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l25 lab=vb}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l26 lab=vb}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l27 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 1080 460 0 0 {name=MNB L=0.5 W=10 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l28 lab=vb}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l29 lab=ibias}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l30 lab=ub}
C {devices/lab_pin.sym} 1100 460 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 580 0 0 {name=RNB L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 550 0 0 {name=l32 lab=ub}
C {devices/lab_pin.sym} 1100 610 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1080 580 0 0 {name=l34 lab=vss}
T {native pair in weak inversion: s1 above 0.24 v at vint 0.5 v, ss, -40 c; doubled with the loads} 340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 400 540 0 0 {name=M1 L=0.9 W=10 nf=1 mult=16 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l35 lab=d1}
C {devices/lab_pin.sym} 380 540 0 0 {name=l36 lab=vint}
C {devices/lab_pin.sym} 420 570 0 0 {name=l37 lab=s1}
C {devices/lab_pin.sym} 420 540 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 600 540 0 0 {name=M2 L=0.9 W=10 nf=1 mult=16 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 0 {name=l39 lab=d2}
C {devices/lab_pin.sym} 580 540 0 0 {name=l40 lab=vmid}
C {devices/lab_pin.sym} 620 570 0 0 {name=l41 lab=s2}
C {devices/lab_pin.sym} 620 540 0 0 {name=l42 lab=vss}
T {degeneration 8.6 k, each resistor doubled, the bias block's mix} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 500 700 0 0 {name=RX L=0.94 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 670 0 0 {name=l43 lab=s1}
C {devices/lab_pin.sym} 500 730 0 0 {name=l44 lab=rm}
C {devices/lab_pin.sym} 480 700 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 580 700 0 0 {name=RX2 L=0.94 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 670 0 0 {name=l1084 lab=s1}
C {devices/lab_pin.sym} 580 730 0 0 {name=l1085 lab=rm}
C {devices/lab_pin.sym} 560 700 0 0 {name=l1086 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 700 0 0 {name=RH L=28.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 670 0 0 {name=l46 lab=rm}
C {devices/lab_pin.sym} 700 730 0 0 {name=l47 lab=s2}
C {devices/lab_pin.sym} 680 700 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 700 0 0 {name=RH2 L=28.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 670 0 0 {name=l1087 lab=rm}
C {devices/lab_pin.sym} 780 730 0 0 {name=l1088 lab=s2}
C {devices/lab_pin.sym} 760 700 0 0 {name=l1089 lab=vss}
T {2 ua unit, 5 units} 140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MB L=0.5 W=10 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l49 lab=ibias}
C {devices/lab_pin.sym} 180 900 0 0 {name=l50 lab=ibias}
C {devices/lab_pin.sym} 220 930 0 0 {name=l51 lab=ui}
C {devices/lab_pin.sym} 220 900 0 0 {name=l52 lab=vss}
T {100 ua tails: each side keeps over 60 ua at vmid +-0.35 v} 340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MT1 L=0.5 W=10 nf=1 mult=50 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l53 lab=s1}
C {devices/lab_pin.sym} 380 900 0 0 {name=l54 lab=ibias}
C {devices/lab_pin.sym} 420 930 0 0 {name=l55 lab=u1}
C {devices/lab_pin.sym} 420 900 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MT2 L=0.5 W=10 nf=1 mult=50 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l57 lab=s2}
C {devices/lab_pin.sym} 580 900 0 0 {name=l58 lab=ibias}
C {devices/lab_pin.sym} 620 930 0 0 {name=l59 lab=u2}
C {devices/lab_pin.sym} 620 900 0 0 {name=l60 lab=vss}
T {48 ua sink: ictl 62 ua at vmid} 740 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MS L=0.5 W=10 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l61 lab=ictl}
C {devices/lab_pin.sym} 780 900 0 0 {name=l62 lab=ibias}
C {devices/lab_pin.sym} 820 930 0 0 {name=l63 lab=us}
C {devices/lab_pin.sym} 820 900 0 0 {name=l64 lab=vss}
T {0.1 v source resistors, scaled to each mirror, cut their noise; doubled with the tails and sink} 140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 1080 0 0 {name=RB0 L=20.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l65 lab=ui}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 200 1080 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 1080 0 0 {name=RT1 L=3.13 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l68 lab=u1}
C {devices/lab_pin.sym} 420 1110 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 400 1080 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 1080 0 0 {name=RT12 L=3.13 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1050 0 0 {name=l1090 lab=u1}
C {devices/lab_pin.sym} 500 1110 0 0 {name=l1091 lab=vss}
C {devices/lab_pin.sym} 480 1080 0 0 {name=l1092 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 620 1080 0 0 {name=RT2 L=3.13 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l71 lab=u2}
C {devices/lab_pin.sym} 620 1110 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 600 1080 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 1080 0 0 {name=RT22 L=3.13 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1050 0 0 {name=l1093 lab=u2}
C {devices/lab_pin.sym} 700 1110 0 0 {name=l1094 lab=vss}
C {devices/lab_pin.sym} 680 1080 0 0 {name=l1095 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 820 1080 0 0 {name=RS L=7.73 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1050 0 0 {name=l74 lab=us}
C {devices/lab_pin.sym} 820 1110 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 800 1080 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 1080 0 0 {name=RS2 L=7.73 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1050 0 0 {name=l1096 lab=us}
C {devices/lab_pin.sym} 900 1110 0 0 {name=l1097 lab=vss}
C {devices/lab_pin.sym} 880 1080 0 0 {name=l1098 lab=vss}
T {wire estimate} 1240 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 700 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l77 lab=d1}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 1400 700 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l79 lab=s1}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 1500 700 0 0 {name=Cw3 m=1 value=3f}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l81 lab=s2}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l82 lab=vss}
T {wire estimate, route to ring} 1240 830 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 900 0 0 {name=Cw4 m=1 value=20f}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l83 lab=ictl}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l84 lab=vss}
