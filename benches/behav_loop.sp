* behavioural loop at n = 16: preset released at 100 ns with a phase error, 4 us
* template keys between @ signs: HEADER corner header, NETLIST block netlists (.subckt form), ROOT project root,
* OSDI compiled behav/ring_osc.va, PDK_ROOT
.include @HEADER@
.include @NETLIST@
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @ROOT@/behav/div_behav.spice
.include @ROOT@/spice/clockgen_behav.spice

.param band=29 ndiv=16 code=16 tref=2.5n trelease=100n tstop=4u
.param f0=802.5e6 i0=30e-6 itail0=60e-6 kv_hi=7.79e12 kv_lo=102.8e6 band_fit=29 tdiv=190p
.func bit(x, k) {floor(x/2**k) - 2*floor(x/2**(k+1))}

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vref ref_src 0 pulse(0 {vdd} {tref} 0.5n 0.5n 9.5n 20n)
rref ref_src ref_in 50
cpad ref_in 0 1p
vpreset preset 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
vrst rst 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
vn0 n0 0 {vdd*bit(ndiv,0)}
vn1 n1 0 {vdd*bit(ndiv,1)}
vn2 n2 0 {vdd*bit(ndiv,2)}
vn3 n3 0 {vdd*bit(ndiv,3)}
vn4 n4 0 {vdd*bit(ndiv,4)}
vc0 c0 0 {vdd*bit(code,0)}
vc1 c1 0 {vdd*bit(code,1)}
vc2 c2 0 {vdd*bit(code,2)}
vc3 c3 0 {vdd*bit(code,3)}
vc4 c4 0 {vdd*bit(code,4)}
vb0 b0 0 {vdd*bit(band,0)}
vb1 b1 0 {vdd*bit(band,1)}
vb2 b2 0 {vdd*bit(band,2)}
vb3 b3 0 {vdd*bit(band,3)}
vb4 b4 0 {vdd*bit(band,4)}
vb5 b5 0 {vdd*bit(band,5)}

xcg vdd vss ref_in en preset rst n0 n1 n2 n3 n4 c0 c1 c2 c3 c4 c0 c1 c2 c3 c4
+ b0 b1 b2 b3 b4 b5 clk_out fb lo hi clockgen_behav
+ f0={f0} i0={i0} itail0={itail0} kv_hi={kv_hi} kv_lo={kv_lo} band_fit={band_fit} tdiv={tdiv}
xclkbuf clk_out vss vss vdd vdd clk_pad sky130_fd_sc_hd__clkbuf_4
cpadout clk_pad 0 2p

.tran 10p {tstop} 0 20p

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata behav_loop.txt v(xcg.xpfd.refclk) v(xcg.xpfd.fbclk) v(xcg.vint) v(xcg.vprop) v(xcg.vcm) v(xcg.ictl) v(clk_out) v(xcg.vmid)
let vh = 0.5*v(vdd)[0]
let ncyc = floor((time[length(time)-1] - 3n)/20n) - 1
let terr = vector(ncyc)
let tref = vector(ncyc)
let k = 0
while k < ncyc
  let kk = k + 1
  meas tran tr when v(xcg.xpfd.refclk)=$&vh rise=$&kk
  meas tran tf when v(xcg.xpfd.fbclk)=$&vh rise=$&kk
  let tref[k] = tr
  let terr[k] = tf - tr
  let e = tf - tr
  echo "edge $&kk $&tr $&e"
  let k = k + 1
end
let nlast = 25
let spe = mean(terr[ncyc-nlast,ncyc-1])
let slip = 0
let tlock = 0
let k = 0
while k < ncyc
  if abs(terr[k]) > 5n
    let slip = 1
  end
  if abs(terr[k] - spe) > 50p
    let tlock = tref[k] - 100n
  end
  let k = k + 1
end
echo "static_phase_error = $&spe"
echo "lock_time = $&tlock"
echo "cycle_slip = $&slip"
let tend = time[length(time)-1]
let tbeg = tend - 0.5u
let vlow = v(xcg.vprop) - v(xcg.vcm)
meas tran vint_end avg v(xcg.vint) from=$&tbeg to=$&tend
meas tran vprop_end avg vlow from=$&tbeg to=$&tend
meas tran vint_min min v(xcg.vint) from=100n to=$&tend
meas tran vint_max max v(xcg.vint) from=100n to=$&tend
.endc
.end
