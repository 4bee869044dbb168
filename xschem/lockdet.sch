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
T {ref delayed by the window} -40 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 0 0 0 {name=xdr1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 lab=ref_d1}
T {one small input on ref} -30 20 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 150 0 0 0 {name=xdr2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 110 0 0 0 {name=l3 lab=ref_d1}
C {devices/lab_pin.sym} 190 0 0 1 {name=l4 lab=ref_d2}
T {window delay, gates like the detector's} 120 20 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 300 0 0 0 {name=xdr3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 0 0 0 {name=l5 lab=ref_d2}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 lab=ref_d3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 450 0 0 0 {name=xdr4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 0 0 0 {name=l7 lab=ref_d3}
C {devices/lab_pin.sym} 490 0 0 1 {name=l8 lab=ref_d4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 600 0 0 0 {name=xdr5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 0 0 0 {name=l9 lab=ref_d4}
C {devices/lab_pin.sym} 640 0 0 1 {name=l10 lab=ref_d5}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 750 0 0 0 {name=xdr6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 0 0 0 {name=l11 lab=ref_d5}
C {devices/lab_pin.sym} 790 0 0 1 {name=l12 lab=refw}
C {devices/capa.sym} 900 60 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 900 30 0 0 {name=l13 lab=refw}
C {devices/lab_pin.sym} 900 90 0 0 {name=l14 lab=vss}
T {wire estimate} 910 50 0 0 0.2 0.2 {}
T {fb delayed by the window} -40 150 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 200 0 0 {name=xdf1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 200 0 0 {name=l15 lab=fb}
C {devices/lab_pin.sym} 40 200 0 1 {name=l16 lab=fb_d1}
T {matches the ref chain} -30 220 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 150 200 0 0 {name=xdf2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 110 200 0 0 {name=l17 lab=fb_d1}
C {devices/lab_pin.sym} 190 200 0 1 {name=l18 lab=fb_d2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 300 200 0 0 {name=xdf3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 200 0 0 {name=l19 lab=fb_d2}
C {devices/lab_pin.sym} 340 200 0 1 {name=l20 lab=fb_d3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 450 200 0 0 {name=xdf4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 200 0 0 {name=l21 lab=fb_d3}
C {devices/lab_pin.sym} 490 200 0 1 {name=l22 lab=fb_d4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 600 200 0 0 {name=xdf5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 200 0 0 {name=l23 lab=fb_d4}
C {devices/lab_pin.sym} 640 200 0 1 {name=l24 lab=fb_d5}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 750 200 0 0 {name=xdf6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 200 0 0 {name=l25 lab=fb_d5}
C {devices/lab_pin.sym} 790 200 0 1 {name=l26 lab=fbw}
C {devices/capa.sym} 900 260 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 900 230 0 0 {name=l27 lab=fbw}
C {devices/lab_pin.sym} 900 290 0 0 {name=l28 lab=vss}
T {wire estimate} 910 250 0 0 0.2 0.2 {}
T {up still high a window after ref} 1080 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1150 0 0 0 {name=xfu VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 -20 0 0 {name=l29 lab=refw}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l30 lab=up}
C {devices/lab_pin.sym} 1060 20 0 0 {name=l31 lab=rst_n}
C {devices/lab_pin.sym} 1240 -20 0 1 {name=l32 lab=up_late}
T {one small input on up} 1080 40 0 0 0.2 0.2 {}
T {dn still high a window after fb} 1080 140 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1150 200 0 0 {name=xfd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 180 0 0 {name=l33 lab=fbw}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l34 lab=dn}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l35 lab=rst_n}
C {devices/lab_pin.sym} 1240 180 0 1 {name=l36 lab=dn_late}
T {one small input on dn} 1080 240 0 0 0.2 0.2 {}
T {either side late} 1350 50 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 1400 100 0 0 {name=xor VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1340 80 0 0 {name=l37 lab=up_late}
C {devices/lab_pin.sym} 1340 120 0 0 {name=l38 lab=dn_late}
C {devices/lab_pin.sym} 1460 100 0 1 {name=l39 lab=wide}
T {resets both while rst} 1080 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1150 400 0 0 {name=xri VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1110 400 0 0 {name=l40 lab=rst}
C {devices/lab_pin.sym} 1190 400 0 1 {name=l41 lab=rst_n}
