* behavioural loop: transistor bias, pfd, pumps, filter, gm, window and outbufs;
* verilog-a ring (behav/ring_osc.va, needs its osdi loaded) and xspice divider (behav/div_behav.spice)
.subckt clockgen_behav vdd vss ref_in en preset rst n0 n1 n2 n3 n4
+ prop_code0 prop_code1 prop_code2 prop_code3 prop_code4
+ int_code0 int_code1 int_code2 int_code3 int_code4
+ band0 band1 band2 band3 band4 band5 clk_out fb lo hi
+ f0=802.5e6 i0=30e-6 itail0=60e-6 kv_hi=7.79e12 kv_lo=102.8e6 band_fit=29 tdiv=190p
xbias vdd vss en ibn0 ibn1 ibn2 ibn3 itail vsw vcm vmid vth_lo vth_hi bias
xpfd vdd vss ref_in fb rst up upb dn dnb pfd
xcpp vdd vss ibn0 up upb dn dnb prop_code0 prop_code1 prop_code2 prop_code3 prop_code4 vprop cp_prop
xcpi vdd vss ibn1 up upb dn dnb int_code0 int_code1 int_code2 int_code3 int_code4 vint cp_int
xfilter vdd vss vint vprop vcm vmid preset filter
xgm vdd vss vint vmid ibn2 ictl gm
xwindow vdd vss vint ibn3 vth_lo vth_hi lo hi window
nring vdd vss itail vsw ictl vprop vcm band0 band1 band2 band3 band4 band5 en
+ rp0 rp1 rp2 rp3 rn0 rn1 rn2 rn3 ring_va
.model ring_va ring_osc(f0={f0} i0={i0} itail0={itail0} kv_hi={kv_hi} kv_lo={kv_lo} band={band_fit})
xbufdiv vdd vss rp3 rn3 clk_div outbuf
xbufout vdd vss rp3 rn3 clk_out outbuf
xdiv vdd vss clk_div n0 n1 n2 n3 n4 fb div_behav tdel={tdiv}
.ends
