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
C {ipin.sym} 0 240 0 0 {name=p7 lab=bypass}
T {cascode bias: 0.55 v across rb sets f2 that far below vdd, leaving mpi 0.3 v of vsd} 1040 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1100 200 0 0 {name=RB L=47 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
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
C {devices/lab_pin.sym} 1060 460 0 0 {name=l29 lab=ng}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l30 lab=ub}
C {devices/lab_pin.sym} 1100 460 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 580 0 0 {name=RNB L=75.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 550 0 0 {name=l32 lab=ub}
C {devices/lab_pin.sym} 1100 610 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1080 580 0 0 {name=l34 lab=vss}
T {native pair in weak inversion: s1 above 0.24 v at vint 0.5 v, ss, -40 c} 340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 400 540 0 0 {name=M1 L=0.9 W=10 nf=1 mult=16 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l35 lab=d1}
C {devices/lab_pin.sym} 380 540 0 0 {name=l36 lab=vint}
C {devices/lab_pin.sym} 420 570 0 0 {name=l37 lab=s1}
C {devices/lab_pin.sym} 420 540 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 600 540 0 0 {name=M2 L=0.9 W=10 nf=1 mult=16 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 0 {name=l39 lab=f2}
C {devices/lab_pin.sym} 580 540 0 0 {name=l40 lab=vmid}
C {devices/lab_pin.sym} 620 570 0 0 {name=l41 lab=s2}
C {devices/lab_pin.sym} 620 540 0 0 {name=l42 lab=vss}
T {degeneration 7.5 k, each resistor doubled, the bias block's mix: gm 104 ua/v at tt, kv_hi in the ring as before} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 500 700 0 0 {name=RX L=0.77 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 670 0 0 {name=l43 lab=s1}
C {devices/lab_pin.sym} 500 730 0 0 {name=l44 lab=rm}
C {devices/lab_pin.sym} 480 700 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 580 700 0 0 {name=RX2 L=0.77 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 670 0 0 {name=l1084 lab=s1}
C {devices/lab_pin.sym} 580 730 0 0 {name=l1085 lab=rm}
C {devices/lab_pin.sym} 560 700 0 0 {name=l1086 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 700 0 0 {name=RH L=24.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 670 0 0 {name=l46 lab=rm}
C {devices/lab_pin.sym} 700 730 0 0 {name=l47 lab=s2}
C {devices/lab_pin.sym} 680 700 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 700 0 0 {name=RH2 L=24.2 model=res_high_po_0p69 spiceprefix=X mult=1}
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
C {devices/lab_pin.sym} 380 900 0 0 {name=l54 lab=ng}
C {devices/lab_pin.sym} 420 930 0 0 {name=l55 lab=u1}
C {devices/lab_pin.sym} 420 900 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MT2 L=0.5 W=10 nf=1 mult=50 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l57 lab=s2}
C {devices/lab_pin.sym} 580 900 0 0 {name=l58 lab=ng}
C {devices/lab_pin.sym} 620 930 0 0 {name=l59 lab=u2}
C {devices/lab_pin.sym} 620 900 0 0 {name=l60 lab=vss}
T {0.15 v source resistors, scaled to each mirror, cut their noise; doubled with the tails} 140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 1080 0 0 {name=RB0 L=30 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l65 lab=ui}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 200 1080 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 1080 0 0 {name=RT1 L=5.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l68 lab=u1}
C {devices/lab_pin.sym} 420 1110 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 400 1080 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 1080 0 0 {name=RT12 L=5.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1050 0 0 {name=l1090 lab=u1}
C {devices/lab_pin.sym} 500 1110 0 0 {name=l1091 lab=vss}
C {devices/lab_pin.sym} 480 1080 0 0 {name=l1092 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 620 1080 0 0 {name=RT2 L=5.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l71 lab=u2}
C {devices/lab_pin.sym} 620 1110 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 600 1080 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 1080 0 0 {name=RT22 L=5.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1050 0 0 {name=l1093 lab=u2}
C {devices/lab_pin.sym} 700 1110 0 0 {name=l1094 lab=vss}
C {devices/lab_pin.sym} 680 1080 0 0 {name=l1095 lab=vss}
T {wire estimate} 1240 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 700 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l77 lab=f2}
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
T {gate line filter, 10 khz: the diode's and the bias block's noise stay off the tails} 1640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1700 200 0 0 {name=RF L=276 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l2001 lab=ibias}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l2002 lab=ng}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l2003 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l2004 lab=ng}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l2005 lab=vss}
T {shorts the filter while bypass is high, as the ring's tail filter} 1860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MBY L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l2006 lab=ibias}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l2007 lab=bypass}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l2008 lab=ng}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l2009 lab=vss}
T {cascode gate filter, 40 khz, to vdd} 1640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1700 400 0 0 {name=RV L=276 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 370 0 0 {name=l2010 lab=vb}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l2011 lab=vbf}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l2012 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=CV model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l2013 lab=vdd}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l2014 lab=vbf}
C {sky130_fd_pr/pfet_01v8.sym} 1900 400 0 0 {name=MVY L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l2015 lab=vb}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l2016 lab=bypassb}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l2017 lab=vbf}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l2018 lab=vdd}
T {bypass inverter, min size} 1960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l2019 lab=vdd}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l2020 lab=bypass}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l2021 lab=bypassb}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l2022 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l2023 lab=bypassb}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l2024 lab=bypass}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l2025 lab=vss}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l2026 lab=vss}
T {m2 drains into the folded node: ictl = ip - i(m2), so m1's tail reaches ictl only through the degeneration} 340 470 0 0 0.2 0.2 {}
T {10 ua into the pmos diode, as mb} 340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MNI L=0.5 W=10 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l4001 lab=pd}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l4002 lab=ng}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l4003 lab=un}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l4004 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 1420 0 0 {name=RNI L=30 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1390 0 0 {name=l4005 lab=un}
C {devices/lab_pin.sym} 420 1450 0 0 {name=l4006 lab=vss}
C {devices/lab_pin.sym} 400 1420 0 0 {name=l4007 lab=vss}
T {pmos diode, 2 units of the mix in series, 0.22 v} 640 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1300 0 0 {name=MPD L=1 W=8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l4008 lab=sd}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l4009 lab=pd}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l4010 lab=pd}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l4011 lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1300 0 0 {name=RDH1 L=18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1270 0 0 {name=l4012 lab=vdd}
C {devices/lab_pin.sym} 800 1330 0 0 {name=l4013 lab=dm1}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l4014 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 880 1300 0 0 {name=RDX1 L=0.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 1270 0 0 {name=l4015 lab=dm1}
C {devices/lab_pin.sym} 880 1330 0 0 {name=l4016 lab=dm2}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l4017 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 1300 0 0 {name=RDH2 L=18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1270 0 0 {name=l4018 lab=dm2}
C {devices/lab_pin.sym} 960 1330 0 0 {name=l4019 lab=dm3}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l4020 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1040 1300 0 0 {name=RDX2 L=0.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1270 0 0 {name=l4021 lab=dm3}
C {devices/lab_pin.sym} 1040 1330 0 0 {name=l4022 lab=sd}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l4023 lab=vss}
T {pmos gate filter, 10 khz, to vdd; shorted while bypass is high} 1140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 1300 0 0 {name=RP L=276 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l4024 lab=pd}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l4025 lab=pg}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l4026 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1300 0 0 {name=CP model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1270 0 0 {name=l4027 lab=vdd}
C {devices/lab_pin.sym} 1300 1330 0 0 {name=l4028 lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=MPY L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l4029 lab=pd}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l4030 lab=bypassb}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l4031 lab=pg}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l4032 lab=vdd}
T {ip 162 ua, m2's 100 ua and 62 ua of ictl at vmid: 8 units of the mix at 0.22 v; 16.4 times the diode for mpi's lower vsd} 340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=MPI L=1 W=8 nf=1 mult=32 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l4033 lab=si}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l4034 lab=pg}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l4035 lab=f2}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l4036 lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 1600 0 0 {name=RIH0 L=17.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l4037 lab=vdd}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l4038 lab=im0}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l4039 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 580 1600 0 0 {name=RIX0 L=0.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 1570 0 0 {name=l4040 lab=im0}
C {devices/lab_pin.sym} 580 1630 0 0 {name=l4041 lab=si}
C {devices/lab_pin.sym} 560 1600 0 0 {name=l4042 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 660 1600 0 0 {name=RIH1 L=17.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 1570 0 0 {name=l4043 lab=vdd}
C {devices/lab_pin.sym} 660 1630 0 0 {name=l4044 lab=im1}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l4045 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 740 1600 0 0 {name=RIX1 L=0.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l4046 lab=im1}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l4047 lab=si}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l4048 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 820 1600 0 0 {name=RIH2 L=17.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l4049 lab=vdd}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l4050 lab=im2}
C {devices/lab_pin.sym} 800 1600 0 0 {name=l4051 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 900 1600 0 0 {name=RIX2 L=0.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l4052 lab=im2}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l4053 lab=si}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l4054 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 1600 0 0 {name=RIH3 L=17.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 1570 0 0 {name=l4055 lab=vdd}
C {devices/lab_pin.sym} 980 1630 0 0 {name=l4056 lab=im3}
C {devices/lab_pin.sym} 960 1600 0 0 {name=l4057 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1060 1600 0 0 {name=RIX3 L=0.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l4058 lab=im3}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l4059 lab=si}
C {devices/lab_pin.sym} 1040 1600 0 0 {name=l4060 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1140 1600 0 0 {name=RIH4 L=17.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 1570 0 0 {name=l4061 lab=vdd}
C {devices/lab_pin.sym} 1140 1630 0 0 {name=l4062 lab=im4}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l4063 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1220 1600 0 0 {name=RIX4 L=0.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l4064 lab=im4}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l4065 lab=si}
C {devices/lab_pin.sym} 1200 1600 0 0 {name=l4066 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 1600 0 0 {name=RIH5 L=17.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1570 0 0 {name=l4067 lab=vdd}
C {devices/lab_pin.sym} 1300 1630 0 0 {name=l4068 lab=im5}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l4069 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1380 1600 0 0 {name=RIX5 L=0.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1570 0 0 {name=l4070 lab=im5}
C {devices/lab_pin.sym} 1380 1630 0 0 {name=l4071 lab=si}
C {devices/lab_pin.sym} 1360 1600 0 0 {name=l4072 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1460 1600 0 0 {name=RIH6 L=17.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 1570 0 0 {name=l4073 lab=vdd}
C {devices/lab_pin.sym} 1460 1630 0 0 {name=l4074 lab=im6}
C {devices/lab_pin.sym} 1440 1600 0 0 {name=l4075 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1540 1600 0 0 {name=RIX6 L=0.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 1570 0 0 {name=l4076 lab=im6}
C {devices/lab_pin.sym} 1540 1630 0 0 {name=l4077 lab=si}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l4078 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1620 1600 0 0 {name=RIH7 L=17.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l4079 lab=vdd}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l4080 lab=im7}
C {devices/lab_pin.sym} 1600 1600 0 0 {name=l4081 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1700 1600 0 0 {name=RIX7 L=0.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1570 0 0 {name=l4082 lab=im7}
C {devices/lab_pin.sym} 1700 1630 0 0 {name=l4083 lab=si}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l4084 lab=vss}
T {folded cascode, lvt at mpb's density} 340 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1900 0 0 {name=MPC L=0.5 W=16 nf=2 mult=15 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l4085 lab=f2}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l4086 lab=vbf}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l4087 lab=ictl}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l4088 lab=vdd}
T {m1's load, a diode alone: d1 near f2, so the pair's drains match; its noise reaches no output} 340 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2100 0 0 {name=MP1 L=0.5 W=16 nf=2 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l4901 lab=vdd}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l4902 lab=d1}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l4903 lab=d1}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l4904 lab=vdd}
