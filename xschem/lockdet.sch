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
T {ref and fb unused: kept as ports so that the loop's instance is unchanged} -400 -80 0 0 0.2 0.2 {}
T {either pump pulse: rises once a cycle, at the earlier edge} -200 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} -150 0 0 0 {name=xop VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -210 -20 0 0 {name=l1 lab=up}
C {devices/lab_pin.sym} -210 20 0 0 {name=l2 lab=dn}
C {devices/lab_pin.sym} -90 0 0 1 {name=l3 lab=pulse}
T {one small input each on up and dn, the load they had before} -200 40 0 0 0.2 0.2 {}
T {opens the window at the pulse's rise; a level, since an aligned pulse shrinks 50 to 100 ps a delay cell} -30 -110 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 100 0 0 0 {name=xfo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 -20 0 0 {name=l4 lab=pulse}
C {devices/lab_pin.sym} 10 0 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 10 20 0 0 {name=l6 lab=open_n}
C {devices/lab_pin.sym} 190 -20 0 1 {name=l7 lab=open}
T {window: clk-to-q, three 0.4 ns cells and one 0.25 ns trim, less the aligned pulse, give the 0.9 ns zone} 250 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 300 0 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=open}
C {devices/lab_pin.sym} 340 0 0 1 {name=l9 lab=open_d1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 450 0 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 0 0 0 {name=l10 lab=open_d1}
C {devices/lab_pin.sym} 490 0 0 1 {name=l11 lab=open_d2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 600 0 0 0 {name=xd3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 0 0 0 {name=l12 lab=open_d2}
C {devices/lab_pin.sym} 640 0 0 1 {name=l13 lab=open_d3}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 750 0 0 0 {name=xd4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 0 0 0 {name=l24 lab=open_d3}
C {devices/lab_pin.sym} 790 0 0 1 {name=l25 lab=sample}
C {devices/capa.sym} 900 60 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 lab=sample}
C {devices/lab_pin.sym} 900 90 0 0 {name=l15 lab=vss}
T {wire estimate} 910 50 0 0 0.2 0.2 {}
T {closes the window: clears its flip-flop once sampled, re-armed a chain later} 250 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 450 200 0 0 {name=xoc VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 200 0 0 {name=l16 lab=sample}
C {devices/lab_pin.sym} 490 200 0 1 {name=l17 lab=open_n}
T {the pulse still high at the window's end} 1100 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1200 0 0 0 {name=xfw VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1110 -20 0 0 {name=l18 lab=sample}
C {devices/lab_pin.sym} 1110 0 0 0 {name=l19 lab=pulse}
C {devices/lab_pin.sym} 1110 20 0 0 {name=l20 lab=rst_n}
C {devices/lab_pin.sym} 1290 -20 0 1 {name=l21 lab=wide}
T {resets the flip-flop while rst} 1100 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 200 0 0 {name=xri VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l22 lab=rst}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l23 lab=rst_n}
