* clockgen_behav: the loop of clockgen with the ring and divider behavioural
* (behav/ring_osc.va through OpenVAF, behav/div_behav.spice in XSPICE). The deck includes the corner's fit,
* behav/fit_CORNER.spice: the ring's model card ring_va and the divider's div_tdel, div_trise and div_cin.

.subckt clockgen_behav vdd vss ref_in en rst preset bypass
+ band0 band1 band2 band3 band4 band5
+ n0 n1 n2 n3 n4
+ prop0 prop1 prop2 prop3 prop4
+ int0 int1 int2 int3 int4
+ clk_out div_out lo hi gate wide

* bias and references
xbias vdd vss en bypass ibn0 ibn1 ibn2 ibn3 itail vsw vcm vmid vth_lo vth_hi bias

* detector and pumps
xpfd vdd vss ref_in div_out rst up upb dn dnb pfd
xcpp vdd vss ibn0 up upb dn dnb prop0 prop1 prop2 prop3 prop4 vprop cp_prop
xcpi vdd vss ibn1 up upb dn dnb int0 int1 int2 int3 int4 vint cp_int
xfilter vdd vss vint vprop vcm vmid preset filter

* integral path to the ring's high-gain input
xgm vdd vss vint vmid ibn2 ictl gm
xwindow vdd vss vint ibn3 vth_lo vth_hi lo hi window

* oscillator, fitted to the ring bench at the corner
nring vdd vss itail vsw ictl vprop vcm band0 band1 band2 band3 band4 band5 en bypass
+ p0 p1 p2 p3 q0 q1 q2 q3 ring_va

* equal loads on the last stage
xbuf_div vdd vss p3 q3 fclk outbuf
xbuf_out vdd vss p3 q3 clk_ungated outbuf

* feedback, fitted to the divider bench at the corner
xdiv vdd vss fclk n0 n1 n2 n3 n4 div_out div_behav
+ tdel={div_tdel} trise={div_trise} cin={div_cin} vth={vdd/2}
* the lock detector's phase check, and clk_out low while the logic reads not locked; placed last, so that a
* mismatch sample draws the same values for every other device as before they were added
xlockdet vdd vss ref_in div_out up dn rst wide lockdet
xclkgate vdd vss clk_ungated gate en clk_out clkgate
.ends clockgen_behav
