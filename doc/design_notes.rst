Design notes
============

Each entry is a failure met while designing the first-cut blocks and closing the first loop, with its cause
and the fix taken. Block figures come from each block's own test decks at the schematic level, run with plain
ngspice in single-thread mode. Those decks are not part of the project's benches.

Resistor mix
------------

The kit's res_xhigh_po body is a voltage-dependent resistance expression, and ngspice does not apply the
model card's tc1 to such an element, so the simulated xhigh_po is nearly flat with temperature while
res_high_po drifts by about +0.05 %/K. Two choices of mix were met. One cancels tc1 in the simulator
(about 28 parts xhigh_po to 1 part high_po), the other cancels it with the model card's coefficients (about
4.8 parts high_po to 1 part xhigh_po). The card's mix was taken for every resistor whose ratio matters (the
bias reference, Rp and the gm degeneration), because it is the physical intent of the kit and the simulator is
then pessimistic. In simulation the Vsw/R currents therefore drift about 6 % from -40 to 125 °C, and Rp and
the degeneration drift with them, so Ip·Rp and Gm·R still track.

bias
----

- The reference amplifier could not drive an NMOS pass device high enough (current 46 % low). The amplifier
  now drives the PMOS mirror gate directly.
- An input pair with its bulk at its source ran out of headroom at ff, 125 °C. The bulk was moved to vdd.
- A minimum-length off-switch leaked 27 nA into the 4.8 MΩ tail filter at ff, 125 °C and cut itail by 49 %.
  It is now W 0.42 / L 4.
- With en low, the input pair conducted backwards through the load mirror (99 µA). A switch at the mirror's
  source opens it.
- The 4 kHz tail filter made itail settle in about 250 µs. A bypass switch shorts the filter for about 7 µs
  after en rises.
- A single-stage vcm buffer had 914 Ω of output impedance. A two-stage Miller buffer gives 111 Ω at 1 MHz.

pfd
---

- Kit inv_4 output drivers left 13 ps between up and upb, because the cell's hvt pfet is slower than its nfet.
  Own pre-drivers and drivers with matched asymmetry hold the skew to 6.4 ps (14.4 ps at ss, -40 °C).
- A two-inverter squaring stage left a 0.5 ns reference edge slower at the clock pin than the sharp feedback
  edge. Four stages on each side give equal slew.
- clkdlybuf4s25_1 gave 314 ps of reset delay at tt. clkdlybuf4s15_1 gives 262 to 277 ps.
- The transfer curve is 7 % steeper within ±50 ps than beyond 1 ns. The likely cause, not confirmed, is the
  nand2 kicking both flip-flop outputs when they rise together. It stays under 4.5 ps within ±50 ps and is left.

cp_prop and cp_int
------------------

- cp_int gave 32 and 25 µA where 20 µA was meant. The reference diode's switch ran at another current density
  than the unit switches, and the 1.25 µA fingers sat in weak inversion. One switch finger per source finger and
  narrower fingers fixed it (19.8 and 20.1 µA).
- At ss, 125 °C, 1.71 V the up current collapsed at out = 1.3 V. Wider PMOS fingers and a wider lvt steering
  switch keep it within 2 %.
- cp_prop's source arrays put 307 fF on vprop while switched on, so only 70 to 75 % of Ip·Δt reached the
  filter. L 1 µm with two fingers brought it to 220 fF and 82 to 88 %. A cascode would fix it properly but does
  not fit the headroom at 1.71 V. The model must use the measured charge gain.
- The dummy buffers cannot follow a long single-sided pulse (the dummy node moves 0.22 V on a 1 ns pulse). This
  matters for acquisition and the phase step, not for lock.

filter, gm and window
---------------------

- A narrow gm input pair left its sources at 0.25 V, so the tail left saturation at vint = 0.6 V and Gm rose
  to 84 µA/V. A wide pair in weak inversion fixed it, except at ss, -40 °C, where Gm still rises to 62 µA/V at
  vth_lo.
- A W 20 preset switch had not settled vint within 190 ns at ss, -40 °C. W 64 settles in 57 ns from a stiff
  source. Through the vmid ladder tap (67 kΩ) the preset of Cint still takes a time constant of about 2.5 µs.
  The loop bench starts from the operating point, so it is not affected. The band search must allow for it, or
  vmid needs a buffer. This is open and goes with the logic.
- A DC sweep of the window comparators settled on the latch's unstable branch and showed negative hysteresis.
  Trip points are taken from slow transient ramps.
- Hysteresis vanished at ff, 125 °C, 1.71 V, because low-Vt loads starved the cross-coupled devices. Standard-Vt
  loads for the upper comparator and a narrower lower pair restored it (6.6 to 16.4 mV over the corners).

ring and outbuf
---------------

- Wide lvt loads biased near saturation gave a stage gain of about 1.2 and no oscillation. Deep-triode loads
  with vbp near 0.5 V give enough gain.
- A five-transistor replica amplifier could not pull vbp down to 0.5 V. A second stage drives vbp.
- The two-stage replica loop peaked by 21 dB at 280 MHz. A 0.83 pF MIM on the first stage gives 88 MHz of
  bandwidth with 0.4 dB of peaking.
- With one switch per pair of band capacitors the floating bottom plates charged to about 1.2 V and the
  switches never turned on. Each capacitor has its own switch to vss.
- The disabled ring drew 0.2 mA through the replica's second stage. A pull-down on the amplifier output,
  gated by en, removes it.
- The ring swing is set by gain at about 0.28 V single-ended, not by the full 0.45 V that vsw would allow. The
  replica sets the load resistance, so the frequency still follows I/(C·Vsw).
- The ring is exactly symmetric and does not start in simulation from an enable step alone. The benches
  start it with an initial condition on the first stage. An initial condition of vdd on one node drove a
  resistor expression out of range during the loop's operating point, so the kick is 50 mV and 250 mV below
  vdd.
- The schematic ring is centred for an extracted layout, which will run at 0.45 to 0.8 of its speed. At ff the
  slowest band on the schematic stays above 400 MHz.

Benches
-------

- Band codes stepped with 50 ps edges stopped ngspice with "Timestep too small" at a source breakpoint. The band
  steps now have 1 ns edges. Tightening chgtol also cleared it but doubled the run time.
- A maximum step of 20 ps made the transistor loop take about 70 CPU-minutes for 4.5 µs. The divider and the
  detector with its pumps each cost about as much as the ring. The loop now runs with a 50 ps maximum step,
  releases at 100 ns, steps the reference at 2.0 µs and stops at 2.8 µs. At 3.2 µs it took 24 CPU-minutes at
  tt, and ss runs about 1.4 times slower, which left no margin to the 30-minute limit of a corner. A 50 ps step moves the ring's frequency by up to 2 % at 1.5 GHz, which the loop absorbs in vint. The
  band benches keep 20 ps.
- The first loop run was released with whatever phase the free-running divider had left, about 9 ns. The loop
  slipped a cycle while acquiring, swung to -3.3 ns, and the integral path's slow tail (about 0.5 µs) still left
  254 ps of mean error in the window before the step. The divider has no reset, so the bench now runs up to
  release once, finds the feedback phase, and places the reference so that feedback lags by 2 ns at release.
  The same run then settles to about 25 ps by 2 µs.
- With the start-up kick, the operating point at ss sent a resistor expression out of range in ngspice's
  first Newton iterations ("out of range for ^"). The run recovered, but an error line voids a run. The loop
  deck skips direct Newton (``noopiter``) and finds the operating point by gmin stepping.
- At ss the loop was still 0.6 ns off at 2 µs, with no slip, because the preset frequency of the coarse band was
  about 3 % off and the integral path moved vint by 60 mV on its slow tail. The run up to release now also
  measures the preset frequency; where the coarse curve misses by more than half a band, the curve is scaled by
  the miss and the band chosen again, as the band search of the logic will do by counting.
  With the band chosen again (20 in place of 19) ss still swings to -1.2 ns and is at -0.2 ns at 2 µs, so its
  mean in the window before the step is 236 ps. The tail is the zero at about 250 kHz. It is listed as unmet.
- At ff the transistor loop costs up to 0.7 CPU-seconds a simulated nanosecond while eight runs share the
  machine, twice tt, and ran past 30 minutes. With four runs at once it takes about 23 CPU-minutes (1392 s in
  CI) and locks, so the bench's time-out is 40 minutes and ``make check`` runs four benches at once.

Open in the loop
----------------

- When preset falls, the charge of the vint preset switch lands on vmid, a ladder tap of about 67 kΩ. vmid dips
  110 to 160 mV and recovers in about 15 ns, and vcm follows through its buffer, which kicks the phase by about
  0.3 ns (seen in the behavioural loop). A MIM capacitor on vmid or a smaller, compensated switch would remove it.
- vcm moves about 30 mV on each 96 µA proportional pulse while the loop acquires, and holds within ±3 mV in
  lock.

div
---

- With all four 2/3 cells in TSPC, cells 2 and 3 lost their state at ff, 125 °C, 1.71 V (N = 16 counted 8 and
  16 by turns). While the clock is high the flop's new output turns off its own first-stage pull-down, the
  floating node leaks up, and the second stage bleeds at about 0.2 V/ns, within the 5 ns that cell 3 holds.
  Cells 2 and 3 are now static kit flip-flops. Cells 0 and 1 hold for one or two input periods and stay TSPC.
- The same leakage still limits the divider to inputs above about 250 MHz at ff, 125 °C, 1.71 V. The loop runs
  it at 400 MHz and above. A keeper on the second-stage node would remove the limit.

Crossings
---------

Each block's own test deck was run once at the crossings that the specification's ranges allow: slow
transistors at -40 °C and 1.71 V, and fast transistors at 125 °C and 1.71 V. These are block decks, not the
project's benches, so the crossings stay listed in ``signoff/pending`` until a bench records them as rows.

.. list-table::
   :header-rows: 1

   * - Block
     - ss, -40 °C, 1.71 V
     - ff, 125 °C, 1.71 V
   * - bias
     - works: ibn 8.36 µA, itail 50.1 µA, vcm 99 Ω at 1 MHz
     - works: ibn 10.85 µA, itail 65.1 µA
   * - pfd
     - works: up/upb skew 14.4 ps, least pulse 562 ps
     - works: skew 7.3 ps, least pulse 390 ps
   * - cp_prop, cp_int
     - works: prop up/dn -4.1 % at 0.9 V, int offset -22 ps at 0.9 V
     - works: prop 96.5/96.0 µA, int 20.1/20.1 µA at 0.9 V
   * - filter
     - works: vint preset 57 ns from vdd (stiff vmid)
     - works: 16 ns
   * - gm
     - miss: Gm rises to 62 µA/V at vth_lo (90 µA/V at 0.52 V), the tail leaves saturation
     - works: 52.5 to 58.3 µA/V
   * - window
     - works: hysteresis 9.0 and 10.3 mV
     - works: hysteresis 6.6 and 15.3 mV
   * - ring
     - covers 304 to 1606 MHz (ss corner at -40 °C, 1.71 V)
     - not run at 1.71 V; at 1.89 V and 125 °C the slowest band is 508 MHz
   * - div
     - divides right for N = 8 to 31 at 800 MHz
     - divides right at 800 MHz; fails below about 250 MHz
   * - outbuf
     - not run
     - not run
