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
C {ipin.sym} -400 -240 0 0 {name=p5 lab=rst}
C {opin.sym} -400 -200 0 0 {name=p6 lab=up}
C {opin.sym} -400 -160 0 0 {name=p7 lab=upb}
C {opin.sym} -400 -120 0 0 {name=p8 lab=dn}
C {opin.sym} -400 -80 0 0 {name=p9 lab=dnb}
T {ref squaring, four stages equalise slew} -40 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xsr1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 lab=ref_1}
T {small pin load} -30 20 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 150 0 0 0 {name=xsr2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 110 0 0 0 {name=l3 lab=ref_1}
C {devices/lab_pin.sym} 190 0 0 1 {name=l4 lab=ref_2}
C {sky130_stdcells/inv_1.sym} 300 0 0 0 {name=xsr3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 0 0 0 {name=l5 lab=ref_2}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 lab=ref_3}
C {sky130_stdcells/inv_2.sym} 450 0 0 0 {name=xsr4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 0 0 0 {name=l7 lab=ref_3}
C {devices/lab_pin.sym} 490 0 0 1 {name=l8 lab=refclk}
T {sharp edge at clk pin} 420 20 0 0 0.2 0.2 {}
T {fb squaring, same as ref} -40 150 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 200 0 0 {name=xsf1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 200 0 0 {name=l9 lab=fb}
C {devices/lab_pin.sym} 40 200 0 1 {name=l10 lab=fb_1}
C {sky130_stdcells/inv_1.sym} 150 200 0 0 {name=xsf2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 110 200 0 0 {name=l11 lab=fb_1}
C {devices/lab_pin.sym} 190 200 0 1 {name=l12 lab=fb_2}
C {sky130_stdcells/inv_1.sym} 300 200 0 0 {name=xsf3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 200 0 0 {name=l13 lab=fb_2}
C {devices/lab_pin.sym} 340 200 0 1 {name=l14 lab=fb_3}
C {sky130_stdcells/inv_2.sym} 450 200 0 0 {name=xsf4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 200 0 0 {name=l15 lab=fb_3}
C {devices/lab_pin.sym} 490 200 0 1 {name=l16 lab=fbclk}
C {devices/capa.sym} 560 60 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 560 30 0 0 {name=l17 lab=refclk}
C {devices/lab_pin.sym} 560 90 0 0 {name=l18 lab=vss}
T {wire estimate} 570 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 260 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 560 230 0 0 {name=l19 lab=fbclk}
C {devices/lab_pin.sym} 560 290 0 0 {name=l20 lab=vss}
T {wire estimate} 570 250 0 0 0.2 0.2 {}
T {up flip-flop, light load on q} 680 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 750 0 0 0 {name=xfu VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 -20 0 0 {name=l21 lab=refclk}
C {devices/lab_pin.sym} 660 0 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 660 20 0 0 {name=l23 lab=rstb_up}
C {devices/lab_pin.sym} 840 -20 0 1 {name=l24 lab=qup}
T {dn flip-flop} 680 140 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 750 200 0 0 {name=xfd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 180 0 0 {name=l25 lab=fbclk}
C {devices/lab_pin.sym} 660 200 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 660 220 0 0 {name=l27 lab=rstb_dn}
C {devices/lab_pin.sym} 840 180 0 1 {name=l28 lab=qdn}
T {reset when both high, delayed, or while rst} 640 320 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 700 400 0 0 {name=xrn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 640 380 0 0 {name=l29 lab=qup}
C {devices/lab_pin.sym} 640 420 0 0 {name=l30 lab=qdn}
C {devices/lab_pin.sym} 760 400 0 1 {name=l31 lab=both_n}
T {smallest and} 660 430 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 900 400 0 0 {name=xrd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 400 0 0 {name=l32 lab=both_n}
C {devices/lab_pin.sym} 940 400 0 1 {name=l33 lab=both_delayed_n}
T {reset delay, 250 ps with gates at tt} 850 430 0 0 0.2 0.2 {}
T {one reset gate per flip-flop} 1040 300 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2b_1.sym} 1100 360 0 0 {name=xrru VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1040 340 0 0 {name=l34 lab=rst}
C {devices/lab_pin.sym} 1040 380 0 0 {name=l35 lab=both_delayed_n}
C {devices/lab_pin.sym} 1160 360 0 1 {name=l36 lab=rstb_up}
C {sky130_stdcells/nor2b_1.sym} 1100 480 0 0 {name=xrrd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1040 460 0 0 {name=l37 lab=rst}
C {devices/lab_pin.sym} 1040 500 0 0 {name=l38 lab=both_delayed_n}
C {devices/lab_pin.sym} 1160 480 0 1 {name=l39 lab=rstb_dn}
C {devices/capa.sym} 1220 420 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l40 lab=rstb_up}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l41 lab=vss}
T {wire estimate} 1230 410 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 540 0 0 {name=Cw4 value=2f m=1}
C {devices/lab_pin.sym} 1300 510 0 0 {name=l42 lab=rstb_dn}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l43 lab=vss}
T {wire estimate} 1310 530 0 0 0.2 0.2 {}
T {up: pass gate stands in for one inverter} 1380 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=M1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l44 lab=qup}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l46 lab=qup_pass}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l47 lab=vss}
T {as inv_1 n} 1340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -300 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1570 -270 0 1 {name=l48 lab=qup_pass}
C {devices/lab_pin.sym} 1530 -300 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1570 -330 0 1 {name=l50 lab=qup}
C {devices/lab_pin.sym} 1570 -300 0 1 {name=l51 lab=vdd}
T {as inv_1 p} 1490 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -360 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l52 lab=up_n}
C {devices/lab_pin.sym} 1680 -360 0 0 {name=l53 lab=qup_pass}
C {devices/lab_pin.sym} 1720 -390 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1720 -360 0 1 {name=l55 lab=vdd}
T {p/n ratio aligns up and upb} 1640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -240 0 0 {name=M6 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l56 lab=up_n}
C {devices/lab_pin.sym} 1680 -240 0 0 {name=l57 lab=qup_pass}
C {devices/lab_pin.sym} 1720 -210 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1720 -240 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -360 0 0 {name=M7 L=0.15 W=3.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l60 lab=up}
C {devices/lab_pin.sym} 1880 -360 0 0 {name=l61 lab=up_n}
C {devices/lab_pin.sym} 1920 -390 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1920 -360 0 1 {name=l63 lab=vdd}
T {drives 20 fF of pump gates} 1840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -240 0 0 {name=M8 L=0.15 W=1.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l64 lab=up}
C {devices/lab_pin.sym} 1880 -240 0 0 {name=l65 lab=up_n}
C {devices/lab_pin.sym} 1920 -210 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1920 -240 0 1 {name=l67 lab=vss}
T {upb} 1380 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1450 0 0 0 {name=xuc VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1410 0 0 0 {name=l68 lab=qup}
C {devices/lab_pin.sym} 1490 0 0 1 {name=l69 lab=qup_inv}
T {delay as pass gate} 1410 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -60 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l70 lab=upb_n}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l71 lab=qup_inv}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 60 0 0 {name=M10 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l74 lab=upb_n}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l75 lab=qup_inv}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -60 0 0 {name=M11 L=0.15 W=3.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l78 lab=upb}
C {devices/lab_pin.sym} 1880 -60 0 0 {name=l79 lab=upb_n}
C {devices/lab_pin.sym} 1920 -90 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1920 -60 0 1 {name=l81 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 60 0 0 {name=M12 L=0.15 W=1.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l82 lab=upb}
C {devices/lab_pin.sym} 1880 60 0 0 {name=l83 lab=upb_n}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1920 60 0 1 {name=l85 lab=vss}
T {cross-coupled pair aligns up_n and upb_n} 2060 -200 0 0 0.2 0.2 {}
T {smallest cell} 2060 -130 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2100 -150 0 0 {name=xuk1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 -150 0 0 {name=l86 lab=up_n}
C {devices/lab_pin.sym} 2140 -150 0 1 {name=l87 lab=upb_n}
C {sky130_stdcells/inv_1.sym} 2300 -150 0 0 {name=xuk2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2260 -150 0 0 {name=l88 lab=upb_n}
C {devices/lab_pin.sym} 2340 -150 0 1 {name=l89 lab=up_n}
T {dn: same as up} 1380 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M13 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l90 lab=qdn}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l92 lab=qdn_pass}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 500 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1570 530 0 1 {name=l94 lab=qdn_pass}
C {devices/lab_pin.sym} 1530 500 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1570 470 0 1 {name=l96 lab=qdn}
C {devices/lab_pin.sym} 1570 500 0 1 {name=l97 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 440 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l98 lab=dn_n}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l99 lab=qdn_pass}
C {devices/lab_pin.sym} 1720 410 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l101 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 560 0 0 {name=M16 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l102 lab=dn_n}
C {devices/lab_pin.sym} 1680 560 0 0 {name=l103 lab=qdn_pass}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1720 560 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 440 0 0 {name=M17 L=0.15 W=3.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l106 lab=dn}
C {devices/lab_pin.sym} 1880 440 0 0 {name=l107 lab=dn_n}
C {devices/lab_pin.sym} 1920 410 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1920 440 0 1 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 560 0 0 {name=M18 L=0.15 W=1.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l110 lab=dn}
C {devices/lab_pin.sym} 1880 560 0 0 {name=l111 lab=dn_n}
C {devices/lab_pin.sym} 1920 590 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1920 560 0 1 {name=l113 lab=vss}
T {dnb} 1380 740 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1450 800 0 0 {name=xdc VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1410 800 0 0 {name=l114 lab=qdn}
C {devices/lab_pin.sym} 1490 800 0 1 {name=l115 lab=qdn_inv}
C {sky130_fd_pr/pfet_01v8.sym} 1700 740 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l116 lab=dnb_n}
C {devices/lab_pin.sym} 1680 740 0 0 {name=l117 lab=qdn_inv}
C {devices/lab_pin.sym} 1720 710 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1720 740 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 860 0 0 {name=M20 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l120 lab=dnb_n}
C {devices/lab_pin.sym} 1680 860 0 0 {name=l121 lab=qdn_inv}
C {devices/lab_pin.sym} 1720 890 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1720 860 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 740 0 0 {name=M21 L=0.15 W=3.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l124 lab=dnb}
C {devices/lab_pin.sym} 1880 740 0 0 {name=l125 lab=dnb_n}
C {devices/lab_pin.sym} 1920 710 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1920 740 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 860 0 0 {name=M22 L=0.15 W=1.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l128 lab=dnb}
C {devices/lab_pin.sym} 1880 860 0 0 {name=l129 lab=dnb_n}
C {devices/lab_pin.sym} 1920 890 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1920 860 0 1 {name=l131 lab=vss}
C {sky130_stdcells/inv_1.sym} 2100 650 0 0 {name=xdk1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 650 0 0 {name=l132 lab=dn_n}
C {devices/lab_pin.sym} 2140 650 0 1 {name=l133 lab=dnb_n}
C {sky130_stdcells/inv_1.sym} 2300 650 0 0 {name=xdk2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2260 650 0 0 {name=l134 lab=dnb_n}
C {devices/lab_pin.sym} 2340 650 0 1 {name=l135 lab=dn_n}
