v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vint}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vprop}
C {ipin.sym} 0 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} 0 200 0 0 {name=p6 lab=vmid}
C {ipin.sym} 0 240 0 0 {name=p7 lab=preset}
T {cint 37 pf: 21 units of 29.6 um, under the 30 um mim limit} 300 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CI1 model=cap_mim_m3_1 W=29.6 L=29.6 MF=7 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l1 lab=vint}
C {devices/lab_pin.sym} 300 230 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CI2 model=cap_mim_m3_1 W=29.6 L=29.6 MF=7 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l3 lab=vint}
C {devices/lab_pin.sym} 400 230 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=CI3 model=cap_mim_m3_1 W=29.6 L=29.6 MF=7 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l5 lab=vint}
C {devices/lab_pin.sym} 500 230 0 0 {name=l6 lab=vss}
T {cp 0.3 pf: pole at 28 mhz with rp, 8 times the widest loop} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CP model=cap_mim_m3_1 W=11.7 L=11.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 0 {name=l7 lab=vprop}
C {devices/lab_pin.sym} 700 230 0 0 {name=l8 lab=vcm}
T {rp 18.3 k, the bias block's high:xhigh mix} 860 110 0 0 0.2 0.2 {}
T {so ip times rp tracks; gain from rp, as more units load vprop} 860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 900 200 0 0 {name=RPX L=1.01 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l9 lab=vprop}
C {devices/lab_pin.sym} 900 230 0 0 {name=l10 lab=rpm}
C {devices/lab_pin.sym} 880 200 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 200 0 0 {name=RPH L=31.02 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l12 lab=rpm}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 980 200 0 0 {name=l14 lab=vss}
T {lvt for mid-supply at ss cold, ron < 200} 260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MS1 L=0.15 W=64 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l15 lab=vint}
C {devices/lab_pin.sym} 280 400 0 0 {name=l16 lab=preset}
C {devices/lab_pin.sym} 320 430 0 0 {name=l17 lab=vmid}
C {devices/lab_pin.sym} 320 400 0 0 {name=l18 lab=vss}
T {cp only, rp holds it too} 560 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MS2 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l19 lab=vprop}
C {devices/lab_pin.sym} 580 400 0 0 {name=l20 lab=preset}
C {devices/lab_pin.sym} 620 430 0 0 {name=l21 lab=vcm}
C {devices/lab_pin.sym} 620 400 0 0 {name=l22 lab=vss}
T {wire estimate} 760 330 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 400 0 0 {name=Cw1 m=1 value=30f}
C {devices/lab_pin.sym} 800 370 0 0 {name=l23 lab=vint}
C {devices/lab_pin.sym} 800 430 0 0 {name=l24 lab=vss}
C {devices/capa.sym} 900 400 0 0 {name=Cw2 m=1 value=20f}
C {devices/lab_pin.sym} 900 370 0 0 {name=l25 lab=vprop}
C {devices/lab_pin.sym} 900 430 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 1000 400 0 0 {name=Cw3 m=1 value=5f}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l27 lab=rpm}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l28 lab=vss}
