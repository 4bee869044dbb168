v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
T {ring-swing differential to single-ended} 0 -120 0 0 0.3 0.3 {}
T {same gate load as the ring's dummies} 20 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=m}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=t}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=o}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=t}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {lvt mirror keeps o near 1.1 v} 20 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l9 lab=m}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=m}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M4 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l13 lab=o}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 lab=m}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l16 lab=vdd}
T {tail, about 190 ua at tt} 120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 0 {name=l17 lab=t}
C {devices/lab_pin.sym} 80 200 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 120 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 200 0 0 {name=l20 lab=vss}
T {ac coupling, about 60 ff} 420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l21 lab=o}
C {devices/lab_pin.sym} 400 30 0 0 {name=l22 lab=a}
T {self-bias at the trip point, 150 k} 620 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 0 0 0 {name=R1 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l23 lab=a}
C {devices/lab_pin.sym} 600 30 0 0 {name=l24 lab=ob}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 lab=vss}
T {self-biased inverter} 820 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l26 lab=ob}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l27 lab=a}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l30 lab=ob}
C {devices/lab_pin.sym} 780 0 0 0 {name=l31 lab=a}
C {devices/lab_pin.sym} 820 30 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l33 lab=vss}
T {drives tspc clock or clkbuf_4; p/n set for duty} 1020 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M9 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l34 lab=out}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l35 lab=ob}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l38 lab=out}
C {devices/lab_pin.sym} 980 0 0 0 {name=l39 lab=ob}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l41 lab=vss}
