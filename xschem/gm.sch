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
T {lvt mirror keeps d1 high for m1 headroom} 340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MP1 L=1 W=16 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 lab=d1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l3 lab=d1}
C {devices/lab_pin.sym} 420 200 0 0 {name=l4 lab=vdd}
T {dummy diode for symmetry} 540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MP2 L=1 W=16 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l6 lab=d2}
C {devices/lab_pin.sym} 620 230 0 0 {name=l7 lab=d2}
C {devices/lab_pin.sym} 620 200 0 0 {name=l8 lab=vdd}
T {1:1 output, l=1 for rout} 740 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MP3 L=1 W=16 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=d1}
C {devices/lab_pin.sym} 820 230 0 0 {name=l11 lab=ictl}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 lab=vdd}
T {lvt pair, wide: source above 0.1 v at vint 0.6 v} 340 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M1 L=0.5 W=240 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l13 lab=d1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l14 lab=vint}
C {devices/lab_pin.sym} 420 430 0 0 {name=l15 lab=s1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M2 L=0.5 W=240 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l17 lab=d2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l18 lab=vmid}
C {devices/lab_pin.sym} 620 430 0 0 {name=l19 lab=s2}
C {devices/lab_pin.sym} 620 400 0 0 {name=l20 lab=vss}
T {2 ua unit, 5 units} 140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MB L=0.5 W=10 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 180 600 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 220 630 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l24 lab=vss}
T {split tail 28 ua, wide for low vdsat} 340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MT1 L=0.5 W=10 nf=1 mult=14 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l25 lab=s1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 420 630 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MT2 L=0.5 W=10 nf=1 mult=14 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l29 lab=s2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 620 630 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l32 lab=vss}
T {2 ua floor keeps ictl > 0} 740 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MF L=0.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l33 lab=d1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 820 630 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l36 lab=vss}
T {degeneration 15.3 k, the bias block's mix} 440 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 500 800 0 0 {name=RX L=0.84 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 770 0 0 {name=l37 lab=s1}
C {devices/lab_pin.sym} 500 830 0 0 {name=l38 lab=rm}
C {devices/lab_pin.sym} 480 800 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 800 0 0 {name=RH L=25.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 770 0 0 {name=l40 lab=rm}
C {devices/lab_pin.sym} 700 830 0 0 {name=l41 lab=s2}
C {devices/lab_pin.sym} 680 800 0 0 {name=l42 lab=vss}
T {wire estimate} 940 330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 400 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l43 lab=d1}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 1100 400 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l45 lab=s1}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 1200 400 0 0 {name=Cw3 m=1 value=3f}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l47 lab=s2}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l48 lab=vss}
T {wire estimate, route to ring} 1240 330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 400 0 0 {name=Cw4 m=1 value=20f}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l49 lab=ictl}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l50 lab=vss}
