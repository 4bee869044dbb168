v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 120 0 0 {name=p4 lab=gate}
C {ipin.sym} -400 160 0 0 {name=p6 lab=en}
C {opin.sym} -400 200 0 0 {name=p5 lab=out}
T {clk_out gate behind outbuf's clk_out instance} 0 -320 0 0 0.3 0.3 {}
T {gate into ck's domain: two edges to set, one to clear} 0 -260 0 0 0.2 0.2 {}
T {first flip-flop cleared by gate at once} 0 -230 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 100 -100 0 0 {name=xs1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 -120 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} 10 -100 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 10 -80 0 0 {name=l3 lab=gate}
C {devices/lab_pin.sym} 190 -120 0 1 {name=l4 lab=q1}
T {second flip-flop clears on ck's rise, so ge moves only a clock-to-q after it; reset while the macro's en is low, so it wakes at 0 before the ring runs} 0 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 100 100 0 0 {name=xs2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 80 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 10 100 0 0 {name=l6 lab=q1}
C {devices/lab_pin.sym} 10 120 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 190 80 0 1 {name=l8 lab=ge}
T {kit clock gate, latch open while ck low; size 4 drives clkbuf_4 and its wire} 300 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_4.sym} 400 0 0 0 {name=xg VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 -10 0 0 {name=l9 lab=ck}
C {devices/lab_pin.sym} 310 10 0 0 {name=l10 lab=ge}
C {devices/lab_pin.sym} 490 -10 0 1 {name=l11 lab=out}
