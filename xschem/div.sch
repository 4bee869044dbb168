v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=n0}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=n1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=n2}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=n3}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=n4}
C {opin.sym} -400 -80 0 0 {name=p9 lab=out}
T {cell 0, clocked by clk} 0 -120 0 0 0.3 0.3 {}
T {a flop, stores not a, stage 1 nor(a, m and p)} 0 -80 0 0 0.2 0.2 {}
T {1/0.64 for 1 ghz at ss} 0 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0A1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0a1d lab=c0_au1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0a1g lab=c0_a}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0a1s lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0a1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=M0A2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 30 0 0 {name=l0a2d lab=c0_au2}
C {devices/lab_pin.sym} 130 0 0 0 {name=l0a2g lab=c0_m}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l0a2s lab=c0_au1}
C {devices/lab_pin.sym} 170 0 0 0 {name=l0a2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M0A3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l0a3d lab=c0_au2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l0a3g lab=n0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l0a3s lab=c0_au1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l0a3b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=M0A4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 30 0 0 {name=l0a4d lab=c0_ax}
C {devices/lab_pin.sym} 430 0 0 0 {name=l0a4g lab=clk}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l0a4s lab=c0_au2}
C {devices/lab_pin.sym} 470 0 0 0 {name=l0a4b lab=vdd}
T {precharge} 580 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M0A5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l0a5d lab=c0_ay}
C {devices/lab_pin.sym} 580 0 0 0 {name=l0a5g lab=clk}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l0a5s lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l0a5b lab=vdd}
T {drives next clock} 730 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=M0A6 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 30 0 0 {name=l0a6d lab=c0_a}
C {devices/lab_pin.sym} 730 0 0 0 {name=l0a6g lab=c0_ay}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l0a6s lab=vdd}
C {devices/lab_pin.sym} 770 0 0 0 {name=l0a6b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M0A7 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l0a7d lab=c0_ax}
C {devices/lab_pin.sym} -20 200 0 0 {name=l0a7g lab=c0_a}
C {devices/lab_pin.sym} 20 230 0 0 {name=l0a7s lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l0a7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=M0A8 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 170 0 0 {name=l0a8d lab=c0_ax}
C {devices/lab_pin.sym} 130 200 0 0 {name=l0a8g lab=c0_m}
C {devices/lab_pin.sym} 170 230 0 0 {name=l0a8s lab=c0_ad1}
C {devices/lab_pin.sym} 170 200 0 0 {name=l0a8b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M0A9 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l0a9d lab=c0_ad1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l0a9g lab=n0}
C {devices/lab_pin.sym} 320 230 0 0 {name=l0a9s lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l0a9b lab=vss}
T {evaluate} 430 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=M0A10 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 170 0 0 {name=l0a10d lab=c0_ay}
C {devices/lab_pin.sym} 430 200 0 0 {name=l0a10g lab=c0_ax}
C {devices/lab_pin.sym} 470 230 0 0 {name=l0a10s lab=c0_ad2}
C {devices/lab_pin.sym} 470 200 0 0 {name=l0a10b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M0A11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l0a11d lab=c0_ad2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l0a11g lab=clk}
C {devices/lab_pin.sym} 620 230 0 0 {name=l0a11s lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l0a11b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=M0A12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 0 {name=l0a12d lab=c0_a}
C {devices/lab_pin.sym} 730 200 0 0 {name=l0a12g lab=clk}
C {devices/lab_pin.sym} 770 230 0 0 {name=l0a12s lab=c0_ad3}
C {devices/lab_pin.sym} 770 200 0 0 {name=l0a12b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M0A13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l0a13d lab=c0_ad3}
C {devices/lab_pin.sym} 880 200 0 0 {name=l0a13g lab=c0_ay}
C {devices/lab_pin.sym} 920 230 0 0 {name=l0a13s lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l0a13b lab=vss}
T {m flop, stores not m, stage 1 nor(not a, not mod_in)} 0 320 0 0 0.2 0.2 {}
T {same sizes as a flop} 0 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M0M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l0m1d lab=c0_mu1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l0m1g lab=c0_ab}
C {devices/lab_pin.sym} 20 370 0 0 {name=l0m1s lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l0m1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 400 0 0 {name=M0M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 430 0 0 {name=l0m2d lab=c0_mu2}
C {devices/lab_pin.sym} 130 400 0 0 {name=l0m2g lab=c1_mb}
C {devices/lab_pin.sym} 170 370 0 0 {name=l0m2s lab=c0_mu1}
C {devices/lab_pin.sym} 170 400 0 0 {name=l0m2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M0M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l0m3d lab=c0_mx}
C {devices/lab_pin.sym} 280 400 0 0 {name=l0m3g lab=clk}
C {devices/lab_pin.sym} 320 370 0 0 {name=l0m3s lab=c0_mu2}
C {devices/lab_pin.sym} 320 400 0 0 {name=l0m3b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 400 0 0 {name=M0M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 430 0 0 {name=l0m4d lab=c0_my}
C {devices/lab_pin.sym} 430 400 0 0 {name=l0m4g lab=clk}
C {devices/lab_pin.sym} 470 370 0 0 {name=l0m4s lab=vdd}
C {devices/lab_pin.sym} 470 400 0 0 {name=l0m4b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M0M5 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 0 {name=l0m5d lab=c0_m}
C {devices/lab_pin.sym} 580 400 0 0 {name=l0m5g lab=c0_my}
C {devices/lab_pin.sym} 620 370 0 0 {name=l0m5s lab=vdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l0m5b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M0M6 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l0m6d lab=c0_mx}
C {devices/lab_pin.sym} -20 600 0 0 {name=l0m6g lab=c0_ab}
C {devices/lab_pin.sym} 20 630 0 0 {name=l0m6s lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l0m6b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 600 0 0 {name=M0M7 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 570 0 0 {name=l0m7d lab=c0_mx}
C {devices/lab_pin.sym} 130 600 0 0 {name=l0m7g lab=c1_mb}
C {devices/lab_pin.sym} 170 630 0 0 {name=l0m7s lab=vss}
C {devices/lab_pin.sym} 170 600 0 0 {name=l0m7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M0M8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l0m8d lab=c0_my}
C {devices/lab_pin.sym} 280 600 0 0 {name=l0m8g lab=c0_mx}
C {devices/lab_pin.sym} 320 630 0 0 {name=l0m8s lab=c0_md2}
C {devices/lab_pin.sym} 320 600 0 0 {name=l0m8b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 600 0 0 {name=M0M9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 570 0 0 {name=l0m9d lab=c0_md2}
C {devices/lab_pin.sym} 430 600 0 0 {name=l0m9g lab=clk}
C {devices/lab_pin.sym} 470 630 0 0 {name=l0m9s lab=vss}
C {devices/lab_pin.sym} 470 600 0 0 {name=l0m9b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M0M10 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l0m10d lab=c0_m}
C {devices/lab_pin.sym} 580 600 0 0 {name=l0m10g lab=clk}
C {devices/lab_pin.sym} 620 630 0 0 {name=l0m10s lab=c0_md3}
C {devices/lab_pin.sym} 620 600 0 0 {name=l0m10b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 600 0 0 {name=M0M11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 570 0 0 {name=l0m11d lab=c0_md3}
C {devices/lab_pin.sym} 730 600 0 0 {name=l0m11g lab=c0_my}
C {devices/lab_pin.sym} 770 630 0 0 {name=l0m11s lab=vss}
C {devices/lab_pin.sym} 770 600 0 0 {name=l0m11b lab=vss}
T {not a} 0 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M0I1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l0i1d lab=c0_ab}
C {devices/lab_pin.sym} -20 800 0 0 {name=l0i1g lab=c0_a}
C {devices/lab_pin.sym} 20 770 0 0 {name=l0i1s lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l0i1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M0I2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l0i2d lab=c0_ab}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l0i2g lab=c0_a}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l0i2s lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l0i2b lab=vss}
T {clock of cell 1, 8 gates} 130 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 800 0 0 {name=M0I3 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 830 0 0 {name=l0i3d lab=c0_fo}
C {devices/lab_pin.sym} 130 800 0 0 {name=l0i3g lab=c0_ab}
C {devices/lab_pin.sym} 170 770 0 0 {name=l0i3s lab=vdd}
C {devices/lab_pin.sym} 170 800 0 0 {name=l0i3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 1000 0 0 {name=M0I4 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 970 0 0 {name=l0i4d lab=c0_fo}
C {devices/lab_pin.sym} 130 1000 0 0 {name=l0i4g lab=c0_ab}
C {devices/lab_pin.sym} 170 1030 0 0 {name=l0i4s lab=vss}
C {devices/lab_pin.sym} 170 1000 0 0 {name=l0i4b lab=vss}
T {cell 1, clocked by c0_fo} 1200 -120 0 0 0.3 0.3 {}
T {a flop, minimum n, 2x p for the stack} 1200 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M1A1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l1a1d lab=c1_au1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l1a1g lab=c1_a}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l1a1s lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l1a1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=M1A2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 30 0 0 {name=l1a2d lab=c1_au2}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l1a2g lab=c1_m}
C {devices/lab_pin.sym} 1370 -30 0 0 {name=l1a2s lab=c1_au1}
C {devices/lab_pin.sym} 1370 0 0 0 {name=l1a2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M1A3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l1a3d lab=c1_au2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l1a3g lab=n1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l1a3s lab=c1_au1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l1a3b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1650 0 0 0 {name=M1A4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 30 0 0 {name=l1a4d lab=c1_ax}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l1a4g lab=c0_fo}
C {devices/lab_pin.sym} 1670 -30 0 0 {name=l1a4s lab=c1_au2}
C {devices/lab_pin.sym} 1670 0 0 0 {name=l1a4b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M1A5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l1a5d lab=c1_ay}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1a5g lab=c0_fo}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l1a5s lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l1a5b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1950 0 0 0 {name=M1A6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 30 0 0 {name=l1a6d lab=c1_a}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l1a6g lab=c1_ay}
C {devices/lab_pin.sym} 1970 -30 0 0 {name=l1a6s lab=vdd}
C {devices/lab_pin.sym} 1970 0 0 0 {name=l1a6b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M1A7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l1a7d lab=c1_ax}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l1a7g lab=c1_a}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l1a7s lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l1a7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 200 0 0 {name=M1A8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 170 0 0 {name=l1a8d lab=c1_ax}
C {devices/lab_pin.sym} 1330 200 0 0 {name=l1a8g lab=c1_m}
C {devices/lab_pin.sym} 1370 230 0 0 {name=l1a8s lab=c1_ad1}
C {devices/lab_pin.sym} 1370 200 0 0 {name=l1a8b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M1A9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l1a9d lab=c1_ad1}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l1a9g lab=n1}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l1a9s lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l1a9b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 200 0 0 {name=M1A10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 170 0 0 {name=l1a10d lab=c1_ay}
C {devices/lab_pin.sym} 1630 200 0 0 {name=l1a10g lab=c1_ax}
C {devices/lab_pin.sym} 1670 230 0 0 {name=l1a10s lab=c1_ad2}
C {devices/lab_pin.sym} 1670 200 0 0 {name=l1a10b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M1A11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l1a11d lab=c1_ad2}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1a11g lab=c0_fo}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l1a11s lab=vss}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l1a11b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 200 0 0 {name=M1A12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 170 0 0 {name=l1a12d lab=c1_a}
C {devices/lab_pin.sym} 1930 200 0 0 {name=l1a12g lab=c0_fo}
C {devices/lab_pin.sym} 1970 230 0 0 {name=l1a12s lab=c1_ad3}
C {devices/lab_pin.sym} 1970 200 0 0 {name=l1a12b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M1A13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l1a13d lab=c1_ad3}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l1a13g lab=c1_ay}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l1a13s lab=vss}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l1a13b lab=vss}
T {m flop, same sizes} 1200 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M1M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l1m1d lab=c1_mu1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l1m1g lab=c1_ab}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l1m1s lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l1m1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 400 0 0 {name=M1M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 430 0 0 {name=l1m2d lab=c1_mu2}
C {devices/lab_pin.sym} 1330 400 0 0 {name=l1m2g lab=c2_mb}
C {devices/lab_pin.sym} 1370 370 0 0 {name=l1m2s lab=c1_mu1}
C {devices/lab_pin.sym} 1370 400 0 0 {name=l1m2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M1M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l1m3d lab=c1_mx}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l1m3g lab=c0_fo}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l1m3s lab=c1_mu2}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l1m3b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1650 400 0 0 {name=M1M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 430 0 0 {name=l1m4d lab=c1_my}
C {devices/lab_pin.sym} 1630 400 0 0 {name=l1m4g lab=c0_fo}
C {devices/lab_pin.sym} 1670 370 0 0 {name=l1m4s lab=vdd}
C {devices/lab_pin.sym} 1670 400 0 0 {name=l1m4b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M1M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l1m5d lab=c1_m}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1m5g lab=c1_my}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l1m5s lab=vdd}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l1m5b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M1M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l1m6d lab=c1_mx}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l1m6g lab=c1_ab}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l1m6s lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l1m6b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 600 0 0 {name=M1M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 570 0 0 {name=l1m7d lab=c1_mx}
C {devices/lab_pin.sym} 1330 600 0 0 {name=l1m7g lab=c2_mb}
C {devices/lab_pin.sym} 1370 630 0 0 {name=l1m7s lab=vss}
C {devices/lab_pin.sym} 1370 600 0 0 {name=l1m7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M1M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l1m8d lab=c1_my}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l1m8g lab=c1_mx}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l1m8s lab=c1_md2}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l1m8b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 600 0 0 {name=M1M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 570 0 0 {name=l1m9d lab=c1_md2}
C {devices/lab_pin.sym} 1630 600 0 0 {name=l1m9g lab=c0_fo}
C {devices/lab_pin.sym} 1670 630 0 0 {name=l1m9s lab=vss}
C {devices/lab_pin.sym} 1670 600 0 0 {name=l1m9b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M1M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l1m10d lab=c1_m}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l1m10g lab=c0_fo}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l1m10s lab=c1_md3}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l1m10b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 600 0 0 {name=M1M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 570 0 0 {name=l1m11d lab=c1_md3}
C {devices/lab_pin.sym} 1930 600 0 0 {name=l1m11g lab=c1_my}
C {devices/lab_pin.sym} 1970 630 0 0 {name=l1m11s lab=vss}
C {devices/lab_pin.sym} 1970 600 0 0 {name=l1m11b lab=vss}
T {not a} 1200 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M1I1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l1i1d lab=c1_ab}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l1i1g lab=c1_a}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l1i1s lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l1i1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M1I2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l1i2d lab=c1_ab}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l1i2g lab=c1_a}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l1i2s lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l1i2b lab=vss}
T {clock of cell 2} 1330 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 800 0 0 {name=M1I3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 830 0 0 {name=l1i3d lab=c1_fo}
C {devices/lab_pin.sym} 1330 800 0 0 {name=l1i3g lab=c1_ab}
C {devices/lab_pin.sym} 1370 770 0 0 {name=l1i3s lab=vdd}
C {devices/lab_pin.sym} 1370 800 0 0 {name=l1i3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1000 0 0 {name=M1I4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 970 0 0 {name=l1i4d lab=c1_fo}
C {devices/lab_pin.sym} 1330 1000 0 0 {name=l1i4g lab=c1_ab}
C {devices/lab_pin.sym} 1370 1030 0 0 {name=l1i4s lab=vss}
C {devices/lab_pin.sym} 1370 1000 0 0 {name=l1i4b lab=vss}
T {mod to cell 0 and out flop} 1480 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M1I5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l1i5d lab=c1_mb}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l1i5g lab=c1_m}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l1i5s lab=vdd}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l1i5b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M1I6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l1i6d lab=c1_mb}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l1i6g lab=c1_m}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l1i6s lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l1i6b lab=vss}
T {cell 2, clocked by c1_fo, static flip-flops} 2400 -120 0 0 0.3 0.3 {}
T {tspc nodes leak away at ff 125 c below 200 mhz} 2400 -80 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 2500 100 0 0 {name=x2a1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2420 60 0 0 {name=l2g1a lab=c2_m}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l2g1b lab=n2}
C {devices/lab_pin.sym} 2420 140 0 0 {name=l2g1c lab=c2_fo}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l2g1y lab=c2_an}
C {sky130_stdcells/dfxbp_1.sym} 2800 100 0 0 {name=x2a2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 90 0 0 {name=l2f1c lab=c1_fo}
C {devices/lab_pin.sym} 2710 110 0 0 {name=l2f1d lab=c2_an}
C {devices/lab_pin.sym} 2890 90 0 0 {name=l2f1q lab=c2_fo}
C {devices/lab_pin.sym} 2890 110 0 0 {name=l2f1n lab=c2_ab}
C {sky130_stdcells/nor2_1.sym} 2500 400 0 0 {name=x2m1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2440 380 0 0 {name=l2g2a lab=c2_ab}
C {devices/lab_pin.sym} 2440 420 0 0 {name=l2g2b lab=c3_mb}
C {devices/lab_pin.sym} 2560 400 0 0 {name=l2g2y lab=c2_mn}
C {sky130_stdcells/dfxbp_1.sym} 2800 400 0 0 {name=x2m2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 390 0 0 {name=l2f2c lab=c1_fo}
C {devices/lab_pin.sym} 2710 410 0 0 {name=l2f2d lab=c2_mn}
C {devices/lab_pin.sym} 2890 390 0 0 {name=l2f2q lab=c2_m}
C {devices/lab_pin.sym} 2890 410 0 0 {name=l2f2n lab=c2_mb}
T {cell 3, clocked by c2_fo, mod input held high} 3600 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/a21oi_1.sym} 3700 100 0 0 {name=x3a1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3620 60 0 0 {name=l3g1a lab=c3_m}
C {devices/lab_pin.sym} 3620 100 0 0 {name=l3g1b lab=n3}
C {devices/lab_pin.sym} 3620 140 0 0 {name=l3g1c lab=c3_a}
C {devices/lab_pin.sym} 3780 100 0 0 {name=l3g1y lab=c3_an}
C {sky130_stdcells/dfxtp_1.sym} 4000 100 0 0 {name=x3a2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3910 90 0 0 {name=l3f1c lab=c2_fo}
C {devices/lab_pin.sym} 3910 110 0 0 {name=l3f1d lab=c3_an}
C {devices/lab_pin.sym} 4090 90 0 0 {name=l3f1q lab=c3_a}
C {sky130_stdcells/dfxtp_1.sym} 4000 400 0 0 {name=x3m2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3910 390 0 0 {name=l3f2c lab=c2_fo}
C {devices/lab_pin.sym} 3910 410 0 0 {name=l3f2d lab=c3_a}
C {devices/lab_pin.sym} 4090 390 0 0 {name=l3f2q lab=c3_m}
T {range extension: n4 low holds cell 2 mod high} 4800 -120 0 0 0.3 0.3 {}
T {not n4} 4780 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MX1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 30 0 0 {name=lx1d lab=n4b}
C {devices/lab_pin.sym} 4780 0 0 0 {name=lx1g lab=n4}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=lx1s lab=vdd}
C {devices/lab_pin.sym} 4820 0 0 0 {name=lx1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=MX2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 170 0 0 {name=lx2d lab=n4b}
C {devices/lab_pin.sym} 4780 200 0 0 {name=lx2g lab=n4}
C {devices/lab_pin.sym} 4820 230 0 0 {name=lx2s lab=vss}
C {devices/lab_pin.sym} 4820 200 0 0 {name=lx2b lab=vss}
T {nor(m3, not n4) is not mod_in of cell 2} 4930 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4950 0 0 0 {name=MX3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4970 30 0 0 {name=lx3d lab=x_e1}
C {devices/lab_pin.sym} 4930 0 0 0 {name=lx3g lab=c3_m}
C {devices/lab_pin.sym} 4970 -30 0 0 {name=lx3s lab=vdd}
C {devices/lab_pin.sym} 4970 0 0 0 {name=lx3b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5100 0 0 0 {name=MX4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 30 0 0 {name=lx4d lab=c3_mb}
C {devices/lab_pin.sym} 5080 0 0 0 {name=lx4g lab=n4b}
C {devices/lab_pin.sym} 5120 -30 0 0 {name=lx4s lab=x_e1}
C {devices/lab_pin.sym} 5120 0 0 0 {name=lx4b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4950 200 0 0 {name=MX5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4970 170 0 0 {name=lx5d lab=c3_mb}
C {devices/lab_pin.sym} 4930 200 0 0 {name=lx5g lab=c3_m}
C {devices/lab_pin.sym} 4970 230 0 0 {name=lx5s lab=vss}
C {devices/lab_pin.sym} 4970 200 0 0 {name=lx5b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5100 200 0 0 {name=MX6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 170 0 0 {name=lx6d lab=c3_mb}
C {devices/lab_pin.sym} 5080 200 0 0 {name=lx6g lab=n4b}
C {devices/lab_pin.sym} 5120 230 0 0 {name=lx6s lab=vss}
C {devices/lab_pin.sym} 5120 200 0 0 {name=lx6b lab=vss}
T {out flop: m1 retimed by clk, 2 or 3 cycles high} 4800 320 0 0 0.3 0.3 {}
T {cell 0 sizes} 4780 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 400 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 430 0 0 {name=lr1d lab=r_u1}
C {devices/lab_pin.sym} 4780 400 0 0 {name=lr1g lab=c1_mb}
C {devices/lab_pin.sym} 4820 370 0 0 {name=lr1s lab=vdd}
C {devices/lab_pin.sym} 4820 400 0 0 {name=lr1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4950 400 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4970 430 0 0 {name=lr2d lab=r_x}
C {devices/lab_pin.sym} 4930 400 0 0 {name=lr2g lab=clk}
C {devices/lab_pin.sym} 4970 370 0 0 {name=lr2s lab=r_u1}
C {devices/lab_pin.sym} 4970 400 0 0 {name=lr2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5100 400 0 0 {name=MR3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 430 0 0 {name=lr3d lab=r_y}
C {devices/lab_pin.sym} 5080 400 0 0 {name=lr3g lab=clk}
C {devices/lab_pin.sym} 5120 370 0 0 {name=lr3s lab=vdd}
C {devices/lab_pin.sym} 5120 400 0 0 {name=lr3b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5250 400 0 0 {name=MR4 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5270 430 0 0 {name=lr4d lab=r_q}
C {devices/lab_pin.sym} 5230 400 0 0 {name=lr4g lab=r_y}
C {devices/lab_pin.sym} 5270 370 0 0 {name=lr4s lab=vdd}
C {devices/lab_pin.sym} 5270 400 0 0 {name=lr4b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 600 0 0 {name=MR5 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 570 0 0 {name=lr5d lab=r_x}
C {devices/lab_pin.sym} 4780 600 0 0 {name=lr5g lab=c1_mb}
C {devices/lab_pin.sym} 4820 630 0 0 {name=lr5s lab=vss}
C {devices/lab_pin.sym} 4820 600 0 0 {name=lr5b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4950 600 0 0 {name=MR6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4970 570 0 0 {name=lr6d lab=r_y}
C {devices/lab_pin.sym} 4930 600 0 0 {name=lr6g lab=r_x}
C {devices/lab_pin.sym} 4970 630 0 0 {name=lr6s lab=r_d2}
C {devices/lab_pin.sym} 4970 600 0 0 {name=lr6b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5100 600 0 0 {name=MR7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 570 0 0 {name=lr7d lab=r_d2}
C {devices/lab_pin.sym} 5080 600 0 0 {name=lr7g lab=clk}
C {devices/lab_pin.sym} 5120 630 0 0 {name=lr7s lab=vss}
C {devices/lab_pin.sym} 5120 600 0 0 {name=lr7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5250 600 0 0 {name=MR8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5270 570 0 0 {name=lr8d lab=r_q}
C {devices/lab_pin.sym} 5230 600 0 0 {name=lr8g lab=clk}
C {devices/lab_pin.sym} 5270 630 0 0 {name=lr8s lab=r_d3}
C {devices/lab_pin.sym} 5270 600 0 0 {name=lr8b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5400 600 0 0 {name=MR9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 570 0 0 {name=lr9d lab=r_d3}
C {devices/lab_pin.sym} 5380 600 0 0 {name=lr9g lab=r_y}
C {devices/lab_pin.sym} 5420 630 0 0 {name=lr9s lab=vss}
C {devices/lab_pin.sym} 5420 600 0 0 {name=lr9b lab=vss}
T {output buffer} 4780 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 800 0 0 {name=MO1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 830 0 0 {name=lo1d lab=r_qb}
C {devices/lab_pin.sym} 4780 800 0 0 {name=lo1g lab=r_q}
C {devices/lab_pin.sym} 4820 770 0 0 {name=lo1s lab=vdd}
C {devices/lab_pin.sym} 4820 800 0 0 {name=lo1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1000 0 0 {name=MO2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 970 0 0 {name=lo2d lab=r_qb}
C {devices/lab_pin.sym} 4780 1000 0 0 {name=lo2g lab=r_q}
C {devices/lab_pin.sym} 4820 1030 0 0 {name=lo2s lab=vss}
C {devices/lab_pin.sym} 4820 1000 0 0 {name=lo2b lab=vss}
T {fb stage, logic and wire} 4930 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4950 800 0 0 {name=MO3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4970 830 0 0 {name=lo3d lab=out}
C {devices/lab_pin.sym} 4930 800 0 0 {name=lo3g lab=r_qb}
C {devices/lab_pin.sym} 4970 770 0 0 {name=lo3s lab=vdd}
C {devices/lab_pin.sym} 4970 800 0 0 {name=lo3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4950 1000 0 0 {name=MO4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4970 970 0 0 {name=lo4d lab=out}
C {devices/lab_pin.sym} 4930 1000 0 0 {name=lo4g lab=r_qb}
C {devices/lab_pin.sym} 4970 1030 0 0 {name=lo4s lab=vss}
C {devices/lab_pin.sym} 4970 1000 0 0 {name=lo4b lab=vss}
T {wire estimates} 0 1180 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1260 0 0 {name=Cw1 value=5f m=1}
C {devices/lab_pin.sym} 0 1230 0 0 {name=lc1a lab=clk}
C {devices/lab_pin.sym} 0 1290 0 0 {name=lc1b lab=vss}
T {wire estimate} 10 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 150 1260 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 150 1230 0 0 {name=lc2a lab=c0_fo}
C {devices/lab_pin.sym} 150 1290 0 0 {name=lc2b lab=vss}
T {wire estimate} 160 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1260 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} 300 1230 0 0 {name=lc3a lab=c1_fo}
C {devices/lab_pin.sym} 300 1290 0 0 {name=lc3b lab=vss}
T {wire estimate} 310 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 1260 0 0 {name=Cw4 value=2f m=1}
C {devices/lab_pin.sym} 450 1230 0 0 {name=lc4a lab=c2_fo}
C {devices/lab_pin.sym} 450 1290 0 0 {name=lc4b lab=vss}
T {wire estimate} 460 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1260 0 0 {name=Cw5 value=2f m=1}
C {devices/lab_pin.sym} 600 1230 0 0 {name=lc5a lab=c1_mb}
C {devices/lab_pin.sym} 600 1290 0 0 {name=lc5b lab=vss}
T {wire estimate} 610 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 1260 0 0 {name=Cw6 value=1f m=1}
C {devices/lab_pin.sym} 750 1230 0 0 {name=lc6a lab=c2_mb}
C {devices/lab_pin.sym} 750 1290 0 0 {name=lc6b lab=vss}
T {wire estimate} 760 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1260 0 0 {name=Cw7 value=1f m=1}
C {devices/lab_pin.sym} 900 1230 0 0 {name=lc7a lab=c3_mb}
C {devices/lab_pin.sym} 900 1290 0 0 {name=lc7b lab=vss}
T {wire estimate} 910 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1050 1260 0 0 {name=Cw8 value=5f m=1}
C {devices/lab_pin.sym} 1050 1230 0 0 {name=lc8a lab=out}
C {devices/lab_pin.sym} 1050 1290 0 0 {name=lc8b lab=vss}
T {wire estimate} 1060 1250 0 0 0.2 0.2 {}
