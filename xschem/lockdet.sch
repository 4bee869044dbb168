v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=up}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=dn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=rst}
C {opin.sym} -400 -120 0 0 {name=p8 lab=wide}
T {the earlier of the two edges starts the window} -200 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} -150 0 0 0 {name=xoe VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -210 -20 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -210 20 0 0 {name=l2 lab=fb}
C {devices/lab_pin.sym} -90 0 0 1 {name=l3 lab=early}
T {one small input each on ref and fb; its delay matches the or on up and dn} -200 40 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 0 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l4 lab=early}
C {devices/lab_pin.sym} 40 0 0 1 {name=l5 lab=early_d1}
T {window delay, gates like the detector's: five 0.4 ns cells and one 0.25 ns trim} -30 20 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 150 0 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 110 0 0 0 {name=l6 lab=early_d1}
C {devices/lab_pin.sym} 190 0 0 1 {name=l7 lab=early_d2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 300 0 0 0 {name=xd3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=early_d2}
C {devices/lab_pin.sym} 340 0 0 1 {name=l9 lab=early_d3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 450 0 0 0 {name=xd4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 0 0 0 {name=l10 lab=early_d3}
C {devices/lab_pin.sym} 490 0 0 1 {name=l11 lab=early_d4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 600 0 0 0 {name=xd5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 0 0 0 {name=l12 lab=early_d4}
C {devices/lab_pin.sym} 640 0 0 1 {name=l13 lab=early_d5}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 750 0 0 0 {name=xd6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 0 0 0 {name=l14 lab=early_d5}
C {devices/lab_pin.sym} 790 0 0 1 {name=l15 lab=earlyw}
C {devices/capa.sym} 900 60 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 900 30 0 0 {name=l16 lab=earlyw}
C {devices/lab_pin.sym} 900 90 0 0 {name=l17 lab=vss}
T {wire estimate} 910 50 0 0 0.2 0.2 {}
T {either pump pulse} 1080 140 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 1150 200 0 0 {name=xop VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1090 180 0 0 {name=l18 lab=up}
C {devices/lab_pin.sym} 1090 220 0 0 {name=l19 lab=dn}
C {devices/lab_pin.sym} 1210 200 0 1 {name=l20 lab=pulse}
T {one small input each on up and dn} 1080 240 0 0 0.2 0.2 {}
T {the pulse still high a window after the earlier edge} 1080 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1400 0 0 0 {name=xfw VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1310 -20 0 0 {name=l21 lab=earlyw}
C {devices/lab_pin.sym} 1310 0 0 0 {name=l22 lab=pulse}
C {devices/lab_pin.sym} 1310 20 0 0 {name=l23 lab=rst_n}
C {devices/lab_pin.sym} 1490 -20 0 1 {name=l24 lab=wide}
T {resets the flip-flop while rst} 1080 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1150 400 0 0 {name=xri VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1110 400 0 0 {name=l25 lab=rst}
C {devices/lab_pin.sym} 1190 400 0 1 {name=l26 lab=rst_n}
