Design notes
============

Each entry is a failure met while designing the blocks, closing the loop and building its model and logic,
with its cause and the fix taken. Block figures come from each block's own test decks at the schematic level, run with plain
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

- When preset fell, the charge of the vint preset switch landed on vmid, a ladder tap of about 67 kΩ. vmid
  dipped 110 to 160 mV and recovered in about 15 ns, and vcm followed through its buffer, which kicked the phase
  by about 0.3 ns (seen in the behavioural loop). A 19 pF MIM capacitor on vmid now holds the kick to 2.1 mV
  (see the second pass on the ring and bias below).
- vcm moves about 30 mV on each 96 µA proportional pulse while the loop acquires, and holds within ±3 mV in
  lock.

div
---

- With all four 2/3 cells in TSPC, cells 2 and 3 of the first divider lost their state at ff, 125 °C, 1.71 V
  (N = 16 counted 8 and 16 by turns). While the clock is high the flop's new output turns off its own
  first-stage pull-down, the floating node leaks up, and the second stage bleeds at about 0.2 V/ns, within the
  5 ns that cell 3 holds. Cells 2 and 3 became static kit flip-flops for the first loop, and the divider still
  failed below about 250 MHz there.
- All four cells are TSPC again and count right for N = 8, 9, 12, 16 and 31 from 100 MHz to 1 GHz at every
  corner and crossing, and N = 16 at 1.6 GHz (the divider's own decks, outside the benches).
- Leakage runs one way. At ff, 125 °C an off pfet_01v8 of 0.84 µm leaks 92 nA and an off nfet 0.13 nA, so only
  nodes that float low drift. x and y of each flop float low only while the clock is high, behind a clocked
  pull-up, which is now pfet_01v8_hvt (0.6 nA). q floats low for the whole low phase behind its svt pull-up and
  has a pull-down keeper: a minimum nfet gated by not q, in series with a 0.42/4 nfet limiter (10 to 24 µA).
  Without the keepers cell 3's a reached 0.75 V in its low phase at 100 MHz, ff, 125 °C (5 mV with them).
  With the keepers but svt pull-ups, N = 8 counted 4 there.
- A first set of keepers on x, y and q, through 0.42/1 limiters, stopped the divider. When the clock rose, the
  x keeper (about 45 µA) emptied x, a 2 fF node with no pull-up in that phase, before y had fallen, so cell 3
  never changed state. The hvt pull-ups replaced the keepers on x and y.
- With p = 0 the a flop's series pull-down, m above p, kept its middle node charged from an earlier cycle. When
  m rose with the clock high, that charge reached x, which rose to 0.26 to 0.45 V at ff, 125 °C and bled y.
  The program bit now sits next to x, so with p = 0 the middle node never reaches x.
- A keeper on the output flop's r_q added 31 ps to the divider's delay (268 ps in place of 237 ps at tt): the
  limiter's channel hangs on r_q while it rises. r_q floats for half an input period at most and reaches
  0.19 V at 100 MHz, ff, 125 °C, so the output flop has no keeper.
- At 100 MHz, ngspice's default truncation control (trtol 7) with a 200 ps maximum step took 140 ps steps
  across 40 ps internal edges. At ff, 125 °C the divider then gave no output edge at all, in the simulation
  alone: it counts right with trtol 1 and reltol 2e-4, with reltol 1e-4 and a 20 ps step, and with the default
  tolerances and a 100 ps step. Decks that run the divider at 100 MHz keep the maximum step at 100 ps or less.
- Each clock edge inside the output pulse pulls r_q down to 0.60 to 0.67 V for about 30 ps: the precharged y
  works against a held 1, as in the first divider (0.56 V at tt). out stays within 3 mV of vdd.
- Delay from clk to out at 800 MHz, N = 16: 237 ps at tt, 303 ps at ss, 195 ps at ff. Power 94.6 µW at tt.

ring and bias, second pass
--------------------------

- The ring alone, fed fixed tail currents, slowed 6.3 % from -40 to 125 °C at band 29, on top of the 6 % that
  the simulator's resistor mix adds. The replica sets the triode loads' large-signal resistance at the full
  swing, but the ring runs at about 0.28 V, where the load's small-signal resistance also follows the carrier
  mobility. A res_high_po_0p69 of L 1.5 (about 1.2 kΩ) beside each load, and four in series beside the
  replica's quarter load, carry about 40 % of the load current and make the load nearly linear.
- Equal Ron·C with one W 0.42 switch finger per unit capacitor halved the switch resistance, and the ring's own
  drift rose to 8.2 %: the switches' on-resistance, which rises with temperature, had hidden part of the
  switched capacitance when hot. One W 0.5 finger per two unit capacitors, with bit 0 as two fingers in
  series, gives every bit the same Ron·C (about 30 ps) and keeps that compensation. The steps are monotonic at
  every corner and temperature end (1.07 to 4.48 %), and the drift span at the band nearest 800 MHz is 2.5 %
  at tt, 1.7 % at ss (rising with temperature) and 3.1 % at ff.
- Half-width loads (W 8) beside the resistors ran the replica out of range at 125 °C: vbp fell to 0.2 to
  0.3 V and vrep sat 50 to 63 mV below vsw with vint at vth_hi, so Kv_hi and Kv_lo read 206 and 33 MHz/V at
  tt, 125 °C. Loads of W 12 keep vbp at 0.41 V at ss, 125 °C, 1.71 V with vint at vth_hi, and vrep within
  2 mV of vsw.
- With the range counted over the residual that the search accepts (6/128), the slowest band at tt, -40 °C
  was 458 MHz, 437 MHz accepted. The band LSB grew from 2.2 to 2.4 µm square: 394 MHz, 375 MHz accepted.
- The first Newton step of the operating point drove a bias resistor's expression out of range ("out of
  range for ^") at tt, -40 °C, an error line that voids the run. The bench oscillator now starts with gmin
  stepping (``.option noopiter``), as the loop deck does.
- The 19 pF MIM capacitor on vmid, with Cint on it through the preset switch, gave the 68 kΩ ladder tap a time
  constant of about 4 µs and held the whole ladder back: at 3 µs vsw was 1.13 V of 1.35 V and the ring ran at
  45 % of its final frequency. While bypass is high, a divider of the ladder's mix now precharges vmid, and
  Cint through preset, by an L 0.5 switch. bias therefore has a ``bypass`` port as well as the ring.
- With one switch at the divider's top, the precharge landed 15 mV below the ladder (the pfet's 300 Ω against
  11.4 kΩ legs), and the ring drifted 0.5 % in the 1.5 µs after bypass fell. Switches at both ends with equal
  on resistance land within 0.3 mV.
- At ss, 125 °C, 1.71 V that precharge (11.4 kΩ legs) and a W 0.42 filter bypass switch were still settling
  at 3 µs: the tail gate trailed the diode by 0.5 mV when bypass fell, a 0.43 % step that the 38 µs filter
  removes only slowly. Legs of 5.7 kΩ (about 160 µA while bypass is high) and a W 2 switch: from en the ring
  is within 1 % of its final frequency after 1.1 µs at tt, 1.6 µs at ss and 0.8 µs at ff, and the step when
  bypass falls is -0.13 to -0.17 %, the switch's own charge.
- The Kv steps read 8 ns after each step gave Kv_lo 33 to 69 MHz/V at 125 °C. At 125 °C the ring's frequency
  follows a tail step with a time constant of about 8 ns, and at -40 °C it overshoots by about a third within
  3 ns and settles in about 20 ns, so each step is now read 40 ns after it.
- The tail filter's bypass switches join the diode and the filtered gate line, which sit at one DC level, so
  their channels carry nothing. At ff, 125 °C the filter drops 130 µV (28 pA of junction leakage), and the
  ring's current moves 0.07 %.
- The ring bench cost 7 to 12.5 CPU-minutes with two 64-band sweeps at a fixed 20 ps step. It now sweeps once
  at vmid, in four transients of 16 codes, each at 50 steps a cycle of its fastest band, with a cycle of
  settling after each 1 ns band edge and three cycles of the group's slowest band; a short run of the two end
  bands sets the steps. It agrees with the fixed 20 ps sweep within 0.1 % and costs 163 to 185 CPU-seconds a
  run.

gm, second pass
---------------

- At ss, -40 °C, 1.71 V the lvt pair's source sat at 0.05 V with vint 0.35 V below vmid, so the tail left
  saturation and Gm rose 31 % (64 µA/V). No thin-oxide pair fits there, because the window, the tail's headroom
  and the 0.85 V drop of the L 1 load diode need more than 1.71 V. The pair is now nfet_05v0_nvt in weak
  inversion (Vgs 0.2 to 0.3 V at ss, -40 °C), and the loads are pfet_01v8_lvt at L 0.5 and 128 µm (0.66 V),
  so d1 stays 0.17 V above the source at vmid + 0.35 V.
- The L 0.5 loads have little output resistance. With the output device at 1 V and the diode at 0.4 V the
  mirror gave 1.5 times its input. Cascodes hold both devices near the same Vsd, biased by a diode on 0.13 V
  of res_xhigh_po.
- The native pair's slope factor (about 2.5 at 125 °C) doubles 1/gm, and with 28 µA tails the starved side
  fell to 10 µA at the window's ends, so Gm fell 13 % at ff, 125 °C. The tails are now 50 µA and a 24 µA sink
  on ictl keeps ictl at 31 µA at vmid, so each side keeps over 30 µA. Gm stays within -7.3 and +2.3 % of its
  value at vmid from vmid - 0.35 V to vmid + 0.35 V at tt, ss, ff and every crossing.
- The larger tails raised the output noise. Source resistors of 0.1 V on every NMOS mirror cut it: the output
  current noise from 10 kHz to 100 MHz is 55 nA rms against 67 nA for the first gm (tt, with the bias block
  and the ring's ictl devices), and 23 against 54 pA/√Hz at 10 kHz.
- The kit's resistor subcircuits ignore mult and m in ngspice, so each source resistor is sized by its length.
- The cascode bias leaves the load and output devices only 70 to 100 mV of Vsd, so the mirror still gives
  1.11 times its input at tt and 1.20 at ff, 125 °C. The degeneration (17.1 kΩ) is sized for Gm with that
  gain, and ictl at vmid at ff, 125 °C, 1.71 V is 38.5 µA, 13 % above the first gm. L 2 cascodes bring the
  gain to 1.02 and 1.06, but the operating point at ff, 125 °C then converged to a non-physical solution in
  ngspice. This is open.
- DC sweeps of vint through the bias block needed gmin stepping at every point and landed on non-physical
  solutions at a few. Gm is taken from a 0.1 V/µs transient ramp instead.

clockgen_ctrl
-------------

- The bench's first lock case read an unknown band. Its rst_n started low at time zero, so the asynchronous
  reset saw no falling edge and every flop stayed unknown. The bench now starts with rst_n high and asserts
  it, and the reset test does the same.
- A search that always paired its result with the next slower band missed the nearest band whenever a
  64-cycle count error left the result one band slow. The second band is now taken on the other side of the
  target from the first band's 128-cycle count.
- Where the band step is 2.5 %, the 64-cycle search alone already lands on the nearest band, so no case there
  shows what the neighbour pair adds. One case runs at the fast end, where a step is 6 %. There the search
  lands on band 0, 3.9 % fast, and the pair keeps band 1, 2 % slow.
- lost_lock set during pull-in would start auto_recal at every start-up. It is set only after locked has
  been asserted, and the counts still restart whenever the difference reaches 2.
- Verilator's timing mode builds the bench but ignores the divider's edge delays, which are computed
  while it runs, so the model's divided clock is lost. The bench runs under Icarus.

Loop model
----------

- With the ring frequency held in hertz, the state matrix's rates spanned 1e8 to 1e17 per second and the
  matrix exponential needed about 30 squarings. The frequency state is now in units of f_ref, so every rate
  lies near 1/t_ref.
- Batched 4 x 4 solves for the frequency response took 11 s of wall time and 46 s of CPU on four BLAS
  threads for the 48 cases of the dynamics command. The state matrix is lower triangular, so the response
  is now found by forward substitution, in 0.7 s on one core and exactly near z = 1.
- The acquisition first divided each step's input matrix by the step a second time, and the loop never
  settled. A test now holds the acquisition of a 0.4 ns error to the linear step response within 2 % of
  the error.
- pytest.approx and numpy.allclose carry absolute tolerances (1e-12 and 1e-8) far above the model's PSDs
  (about 1e-30 s^2/Hz), so several known-answer tests passed with any value. A planted mutation showed it,
  and the model's tests now use no absolute tolerance.
- The acquisition was linear. While the detector's pulses last most of a cycle it drove vprop 0.9 to 1.3 V
  from vcm, past the pump's compliance, so the settling part of the lock time was optimistic. The model
  bench now sweeps the proportional pump's output with up, then down, held on at code N
  (``pump_compliance``), and takes each edge where the current falls to 90 % of its value at vcm
  (-0.658 and +0.682 V from vcm at tt). The acquisition stops a pump that would drive vprop past its
  edge. At tt the peak excursion fell from 906 to 694 mV and the worst settling stayed 3.1 µs, so
  lock_time stayed 22.08 µs (``signoff sim`` of the model bench, commit 0317a87 with this change). The
  edge is hard where the real pump fades over about 0.1 V, and the integral pump is left linear, since
  vint moves under 0.1 V while the loop settles.
- The compliance sweep first tied vint to vmid through a source, and the integral pump's 20 µA pulled the
  ladder's tap to 1.73 V. vint now sits on a source of its own. Skipping direct Newton, as the loads'
  other decks do, put every point of the sweep through gmin stepping (56 s at tt against 17 s).
- Integral-pump noise in band moves the feedback edge by q/Ii, but the output's mean delay differs from it
  by about 1 %, the ripple that the held error leaves on vprop within the reference cycle. The test checks
  the feedback edge.

jitter bench
------------

- An edge that fell inside a kick's own 8 ps pulse, just before its centre, took part of the kick and left
  2 ps of error in one step (fit residual 0.08 ps). Edges from 20 ps before a kick to 1.2 cycles after it
  are left out of the fit, which leaves 0.004 ps at tt.
- The ring's amplitude and common mode settle from the start-up kick in a damped swing of about 15 ns.
  Kicks start at 28 ns, and the fit of edge times carries a drift term with knots 10 ns apart.
- With every ring node held, the sum of the nodes' currents nets a tail current step against the
  replica's answer in the loads, so it cannot carry the shared bias noise. Probe copies of a stage's tail
  devices and of a load read the tail lines and the load line instead, each referred to frequency by a
  sensitivity that the transient measures.
- The replica loop rings for about 30 ns after a step of current into its load line. The ring follows the
  line within a cycle, so the line's sensitivity is the slope of cycle frequency against the line's level
  over the ringing (-0.77 GHz/V at tt). With it the tail-line sources give the same frequency noise through
  either probe, to about 5 %.
- Steps of vint and ictl answer with a delay and two poles, and a first-order fit did not converge in
  13 ns. The change is the mean over the last third of the window, and the settling is the time to 63 %.
- The 13 ns hold left the answer unsettled: the ictl line, and gm and the low-gain pair through it,
  answer with a 63 % time of 5.9 ns at tt, so the change read over the last third fell short and
  under-weighted the tail-line sources. The ictl, vint and vprop steps are held 40 ns, and the bench fails
  when a step's 63 % time exceeds a fifth of its window (jitter at tt 34.3 ps after the change, one ``signoff
  sim`` run on the schematic with the ring's estimated wire loads already removed).
- The tuning transient stepped the load line's current before vint. The replica loop rings for tens of ns after
  that step, so the vint step's "before" frequency still drifted and Kv_hi read 13 % under the drift bench's
  on the drawn ring (26 to 34 % on longer ictl lines). The load step now comes last; Kv_hi at tt reads 435
  MHz/V (CI run of dc0f02f) against 370 before.
- The kicks' trapezoids had a height of charge over the flat top alone, so each drew 1.875 fC where 1.5 fC was
  booked and every ISF column read 1.25 times high (found by the injection check). The height is now the
  charge over the flat top and one edge, and the supply kicks book their drawn area.
- The parameters the bench hands the model gave every band but the measured one a frequency of about 1 kHz:
  the coarse curve holds periods in seconds and the bench took them for microseconds. Only the measured band
  entered the estimate, so no figure moved; the bands now carry one over the curve's period.
- ngspice numbered the plots of successive analyses unpredictably, so a deck that named its noise plots
  wrote the wrong one. Each noise analysis is followed by setplot previous.
- A 2000-point DC sweep for a stage's trip point took 480 s on the divider, with gmin stepping at every
  point. A coarse and a fine sweep of 20 points each take about 5 s.
- The divider's frozen DC state jumps with its clock, so its output inverter is held at its trip point
  through a source on its input node.
- On the drawn ring the stage probe found no differential pair: Magic writes a transistor's drain and source
  in either order, and the probe took the drain as the node on the ring's output. It now takes a channel as a
  pair of nodes. The estimate at tt on the drawn ring is 26.1 ps (one ``signoff sim`` run on the extracted ring,
  22 December): ring 21.8 ps, gm 10.6 ps, bias 9.6 ps, under 0.5 ps each for the rest.
- That figure was wrong. The stage search took any element with two nodes as a channel, so on the extracted
  ring it walked from p0 through the wire capacitors into the replica, the tail filter's line and the ictl
  line, and booked 1121 elements as stage 0's own devices. Their noise then entered as independent noise at
  each of the eight nodes, where its sum over the ISF nearly cancels, and left the bias-line route. A stage is
  now walked through device terminals alone (a transistor's drain and source, a kit resistor's or capacitor's
  two ends), so each stage holds 34 devices on the drawn ring as on the schematic, and every shared device
  goes through the tail or load probe. A test gives the search an extracted-style ring whose wire capacitors
  join stage 0 to the bias lines. The corrected estimate of the design as it stood, at tt on the extracted ring
  (``signoff sim`` of the jitter bench on commit 408b89b, 240 CPU-s), is 33.4 ps: ring devices on the tail
  lines 20.7 ps, ring devices on the loads' bias (replica) 20.1 ps, gm 10.7 ps, bias 9.6 ps, the stage
  devices' own thermal noise 7.6 ps and flicker 3.7 ps, under 0.5 ps each for the pumps, filter, pfd, div and
  outbuf. The schematic had read 34.3 ps, so the drawn ring is not quieter than its schematic.

Model and drift benches
-----------------------

- The pump deck's operating point put vprop at 2.99 V and the Rp midpoint at -45 V at tt: the short
  res_xhigh_po body has a second root. Gmin stepping (``noopiter``) found the right one at tt, but at ff it
  found another with vmid at -1.07 V. Nodesets at mid-supply on vmid, vcm, vint and vprop steer it, and the
  bench fails when the ladder or the pump halves read off.
- With free time steps, a squaring stage's output crossed in one 166 ps step, and the detector's pin offsets
  read up to 90 ps apart from cycle to cycle. A truncation tolerance of 0.3 resolves the edges to about 0.5 ps
  and leaves the steps free between edges; a 20 ps step limit cost twelve times as much.
- The divider takes 60 % of an oscillator deck's time and changes no band's frequency (identical to six
  digits at tt), so the characterisation decks leave it out. The ring keeps both outbufs as its load.
- A ring at rest on vprop moved the proportional charge by 0.3 % and tripled the pump deck's time, so it is
  left out of that deck.
- 8 ns per band code left the slowest band at ss (285 MHz) with fewer than two edges. Each code now has 10 ns.
- A ring started from its operating point at band 63 ran in another mode: at 875 MHz against 540 MHz at ff
  with the start-up condition, and at 227 MHz against 387 MHz at tt with a 0.2 µA pull. From power-up the
  0.2 µA pull starts the right mode, so the bias settling is taken from the power-up run alone.
- Sampling the ring in short enable windows during power-up failed: after each enable the ring took more
  than 50 ns to reach its frequency, as its tail line recharged.
- The proportional charge gain reads 0.72 to 0.75 where the pump's own decks gave 82 to 88 %. The bench
  counts the charge through Rp over whole cycles against Ip times the change of net on-time at the
  detector's outputs (±0.5 ns offsets), into the filter with gm and window on vint. The model takes the
  measured value.
- At ff the schematic ring has no band for N = 8 to 10, and the model refused the whole corner, so no
  dynamics figure existed there. The model now leaves such an N out of the loop figures and prints how many
  it left out (``n_without_band``); the gap itself is range_low's.
- ngspice's "Total analysis time", which the driver reads as CPU seconds, follows wall time on a loaded
  machine: one drift run at tt printed 296 s while the process used 195 s of CPU.
- The pump-compliance DC sweep took 17 s at tt and 238 s at ff (analysis time, model bench of 883bcb5 beside
  other jobs). At ff each of its 380 points failed direct Newton and fell back to gmin stepping (5 fell back
  at tt). It comes with the compatibility mode of signoff's start-up file (``ngbehavior=hsa``): without it
  the up sweep at ff took 6 s and fell back only at its start, but read currents 0.1 % apart, so it is no
  way out. The bias block with the window alone, pumps and gm taken out, still fell back at every point, so
  vprop is not the cause; why that mode makes them fail was not found. A transient ramp of vforce replaces
  the sweep: 0 to vdd and back at 1 V/ms, read every 10 mV, each point the mean of the two passes, reltol
  1e-4. At ff a single pass read up to 16 % off the sweep at 1 V/µs, 1.4 % at 0.1 V/µs, 0.16 % at 10 V/ms
  and 0.07 % at 1 V/ms; the bench fails where the passes differ by more than 0.2 % of the current at vcm
  (0.03 % at tt and ff). At the default reltol one point at tt read 0.03 % high, crossed the 90 % line and
  moved down's low edge by 10 mV. As kept, every figure matched the sweep: at tt up 222.316 µA, down
  226.085 µA, edges +0.682 and -0.658 V from vcm; at ff up 275.244 µA, down 282.419 µA (282.417), edges
  +0.737 and -0.703 V. The deck took 1.4 s at tt and 2.2 s at ff, and the model bench's cpu_s fell from 572
  to 343 s at ff (188 and 187 s at tt) with every printed figure the same.
- The power-up deck (``bias_settle``) took 183 s at ff in CI against 46 s at tt and 29 s at ss. Rerun
  alone from the model bench of 074a103 with signoff's start-up file, the ff deck took 18535 time points
  (3314 rejected) and 202817 Newton iterations, 10.9 a point; tt took 10138 points (1502 rejected) and 48592
  iterations, 4.8 a point. The step limit, 1/15 of band 63's cycle (187 ps at ff, 260 ps at tt), explains
  1.4 of the 1.8 times the points, and the iterations a point give another 2.3 times. They come with the
  ring's steady running, not the power-up: 5.8 a point over the first 0.2 µs at ff, 10.0 from 0.2 to 0.6 µs
  and 11.7 after. The cause is ff's temperature, -40 °C. Over the first 0.6 µs:

  ==============  =====  ==========  =========
  deck            temp   iter/point  analysis
  ==============  =====  ==========  =========
  ff              -40    8.9         46 s
  ff              27     4.5         19 s
  tt              27     4.3         15 s
  tt              -40    6.9         25 s
  ==============  =====  ==========  =========

  It is not the compatibility mode (without ``ngbehavior=hsa`` the whole ff deck took 203791 iterations),
  not the loads (without the clkbuf load 6 % fewer, without the second outbuf 2 %), and not a floating
  node (``gshunt=1e-12``: 1 % fewer). A truncation tolerance of 1 cut the iterations to 4.3 a point but took
  2.3 times the points and 20 % more time, which points to the cold ring's edges being short against the
  step. The node that converges slowly was not found: ngspice reports none outside a
  failure, and ``.option delmin`` (to force one) is overwritten by the transient's setup.
- KLU keeps the iterations and takes about 10 % off the ff deck (first 0.6 µs 40.8 s against 46.2 s; whole
  deck 171 s against 188 s in the bench) and 29 % at ss. It moves the 100 ns windows' frequencies by up to
  0.3 % at tt and ss and 0.1 % at ff. ff and tt read within 0.15 % (ff 0.7595 µs and 349.418 MHz both ways;
  tt 1.0784 against 1.0800 µs, 252.60 against 252.45 MHz), but at ss the window from 1.5 µs read 0.32 %
  below the last 0.5 µs mean, past the 0.3 % hold, and the bench would double the run. The ss run holds by
  0.01 % as it is (-0.29 %): the ring still creeps there at 2 µs (184.1 to 185.9 MHz over the last 0.6 µs).
  KLU is therefore not taken, and the deck is unchanged:

  ======  ===========  ==========  ===========
  corner  analysis     settle      f_final
  ======  ===========  ==========  ===========
  tt      45.4 s       1.0800 µs   252.452 MHz
  ss      39.1 s       1.3577 µs   185.475 MHz
  ff      187.5 s      0.7594 µs   349.418 MHz
  ======  ===========  ==========  ===========

Loop bench
----------

- The first loop bench read its static phase error and lock on a transient that had not settled (at tt the
  phase error crept from -0.08 to 0 ns inside the window, at ss it read 236 ps while moving), and accepted
  500 ps of error and 500 ps of drift over 17 to 19 cycles. Lock is now judged cycle by cycle over at least
  32 reference cycles, within 100 ps and with less than 20 ps of drift, and any slip from release to the end
  of the run fails it. The static phase error is the integral path's balance point, the window's mean phase
  error less Cint·Δvint per cycle over Ii·(charge gain). The integral pump's net charge in a cycle is
  Ii·(e - e0), so this holds cycle by cycle, settled or not. The bench prints the evidence beside it: the
  phase error's drift over the window, the charge-balance correction and the move of the balance point
  between the window's halves. The figure is printed only when the drift and that move are under 20 ps and the
  correction under 100 ps.
- Read on the first loop's tt run in windows before the loop had settled, the balance point came within
  20 ps of the settled figure while the correction was 300 to 670 ps, so the reading is good to a few percent
  of the correction, and a correction under 100 ps leaves it within about 5 ps.
- The loop bench placed the feedback 2 ns behind the reference at release whatever the preset frequency
  error. A fast ring then needs vint to fall while the placed lag raises it, and the tail was larger for it.
  The lag is now set from the measured preset error x and the characterised Kp and Ki, at x·λ/Ki with λ
  the faster root of s² + Kp·s + Ki, which leaves the slow mode unexcited in the linear loop. Beyond about
  1.5 ns the proportional pulse drives vprop out of the pump's compliance and the loop slows, so the lag is
  limited to ±1.5 ns.
- The detector released between a feedback edge and its reference edge saw a lone reference edge first, and
  its up output stayed on for about 17 ns (tt: +8.6 ns and a cycle slip). The release now falls 3 ns before
  the first pair of edges. The free-running ring is the same up to any release, so the run up to 100 ns
  still gives the feedback phase.
- A step comparison taken while the loop is still on its tail reads the tail as part of the response (tt:
  64.7 %, with 122 ps still to go before the step). The 1 ns step is applied only after the lock window.
- On the drawn ring the loop at ss missed the lock test (clean-clone CI run of commit dbc8045, extracted ring: no
  slip, but the phase drifted 27.9 ps over the window from 2.3 µs). Its preset error was 1.37 % in band 7, which
  wants a lag of -5.2 ns; clamped at -1.5 ns, the rest of the slow mode decayed with a time constant of about
  0.6 µs. Where the lag is clamped, the window and the step now start later by the slow root's time to shrink
  that mode by the ratio of the wanted lag to the clamp, in whole reference cycles. At ss on the drawn ring the
  window starts at 2.78 µs: locked with 3.8 ps of drift, static phase error 7.2 ps, spur -61.0 dBc, 968 s (one
  ``signoff sim`` run, 22 December). A corner whose lag is within the clamp keeps 2.3 µs.
- With the repaired bias and ring, direct Newton and then gmin stepping sent a resistor expression of the
  bias (ff, first netlist) or of the ring (ff, later netlist) out of range ("out of range for ^"), which voids
  the run. The loop deck sets ``rshunt=1e12``, with which true gmin stepping completes at ff. It draws under
  2 pA from vint.
- The loop at ff printed 1889 s in the CI run of commit 9f921ae and 2237 s in a ``signoff sim`` run beside
  other work (22 December), over the specification's 30 minutes a corner. At ff, -40 °C the deck took 8.8
  Newton iterations a time point and rejected 14 % of its points, against 4.8 and 4 % at ss. Taking the
  detector, pumps, filter or window out of the start run changed neither, and the same deck at 27 °C took 5.4,
  so the edges' sharpness at -40 °C, not a block, sets it. At 35 ps steps the start run took 5.3 iterations a
  point. Below 0 °C the loop deck now steps 35 ps at most. The ff bench then printed 1716 s (loop run
  1591 s for 103 688 points, against 2106 s for 86 528), locked with no slip, static phase error 26.1 ps, spur
  -68.5 dBc and agreement 4.19 % (``signoff sim``, commit e09c016 with this change). The spur had read -51.3 dBc
  at 50 ps steps, so part of it was the step's own error. tt and ss keep 50 ps.
- In one closed-loop case outside CI's set, dynamic gmin stepping failed and true gmin stepping found a false
  root of the kit's resistor expressions (vmid -1.07 V, vint -1.04 V); the ring ran at 427 MHz in its band,
  and the bench stopped on "the divider gave fewer than three edges before release", which points at the wrong
  block. The loop deck now has nodesets on vmid, vcm, vint and vprop at mid-supply, as the pump deck has, and
  takes gmin steps of 2, as the pump deck does since its 224 µA pump. Every transistor deck with the bias's
  levels (the loop decks of the loop, lock_mismatch and power benches, the pump, compliance, window, band and
  gain decks of the model benches, the coarse band search) reads vmid, vcm, vint and vprop at its operating
  point or first time point and fails, naming the node, its value and its design value, when one is more than
  30 mV off (one procedure in the driver). A test plants the false root on the loop deck and on a band deck.
- At 50 ps steps the detector's reference pin read 7.5 ps rms of period spread (peak 13.4 ps) over the tt
  window, the window's phase error wandered ±30 ps, and two windows of the same run, from 1.2 and 1.5 µs,
  failed the 20 ps drift test with nothing left to settle. The 50 ps step also biased the preset frequency:
  the same band read 0.20 % off at 50 ps and 0.58 % at 25 ps (tt). The loop deck steps 25 ps at every corner.
  The reference's spread then reads 0.00 ps at tt and 0.71 ps rms (2.9 ps peak) at ff, and the window's phase
  is smooth to about 1 ps. The bench prints that spread (rms and peak of each period's deviation from the
  mean over the window).
- 25 ps steps cost 2.4 times as much a simulated ns (start run 77 against 32 CPU-s at tt), so the fixed
  windows (lock window from 2.3 µs) were replaced by windows from the loop itself. The bench runs the linear
  loop e' = -(x + Kp·e + y), y' = Ki·e from the run's preset error x and release lag, and opens the lock
  window at 0.75 of the time that loop takes to come within 5 ps for good, in whole reference cycles. This
  takes in the clamped lag, whose slow mode the earlier rule added as a separate delay. On the 1.4 MHz loop at
  25 ps the transistor loop came within 5 ps at 0.49 (tt) and 0.43 (ff) of that time, and windows from 0.92
  and 0.94 µs held (drift 9.4 and −7.2 ps). On the 3 MHz loop a window at 0.5 of it missed at ff (drift
  32.8 ps from 0.72 µs), and at 0.75 it missed at tt and ff (drift 24.3 and 23.0 ps from 1.34 and 1.02 µs).
  The phase settles onto the balance point, about +40 ps there, not onto zero, and climbs toward it with the
  slow root (2.4 per µs at tt): +5.7 ps at 1.34 µs, +28.2 ps at 1.94 µs at tt. The linear loop settles onto
  zero and does not see that approach. A window that holds at 25 ps opens after about 2.5 µs, beyond a
  corner's 30 minutes, so the deck steps 35 ps at every corner and the window opens at the linear loop's whole
  time. In the CI run of dc0f02f that gave windows from 1.46, 3.40 and 1.16 µs at tt, ss and ff, phase drift
  0.2, 8.3 and 19.5 ps, and 1200, 1696 and 1205 CPU-s; the period spread at the reference pin read 2.8, under
  0.001 and 1.8 ps rms. The 25 ps step stays listed. Step comparison: the
  22 cycles ended before the overshoot's peak (at tt the response was still falling at cycle 21, −173 ps), so
  it now runs six cycles past the peak of the linear loop's response (28 to 30 cycles at the 1.4 MHz loop),
  and the bench fails if the measured peak falls within the last three cycles.
- The loop bench moved the band once after the coarse curve and kept the second band whatever its measured
  preset error. It now measures each band it tries before release, up to three, and keeps the measured band
  nearest the target.
- The charge-balance correction took a slope of 1 for the integral pump's charge against phase error. The
  slope is now fitted cycle by cycle on the run (Cint·Δvint/Ii against the phase error, for the cycles from
  release to the end within 300 ps of the window's mean, to 5 % or better), and the correction divides by it.
  It reads 1.00 (50 ps steps), 1.04 and 1.07 (25 ps, tt and ff) on the 1.4 MHz loop, not the 1.36 to 1.55 of
  the design review's fits; lock_mismatch, started in lock with a phase that spans a few ps, keeps 1.
- band_gains read kv_hi 40 to 60 ns after the vint step while gm's current still crept: at tt, band 11, kv_hi
  read over 10 ns windows fell 439, 423, 422 MHz/V from 30 to 60 ns and held at 402 to 413 MHz/V from 60 to
  120 ns. The vint step is now held 120 ns and read from 100 ns (404.3 against 422.8 MHz/V at tt), as the fit
  bench reads it, and the vprop steps follow with vint held, so kv_lo is no longer read while gm creeps (100.6
  against 107.2 MHz/V at tt, now at vint = vmid + 25 mV). The deck runs 290 ns in place of 230 ns.
- The lock plot's and the ring bench's titles said "schematic" or nothing of the netlist. They now name it from
  the netlist the bench was given: signoff marks an extracted block there ("extracted ring, other blocks
  schematic").

lock_mismatch
-------------

- Each sample's decks must hold the same devices in the same order, because the kit draws each device's
  mismatch in netlist order from the seed. An extra transistor ahead of a device changed its current by
  40 %, while an extra voltage source changed nothing. The tuning and lock runs therefore use the same
  clockgen deck and differ only in sources and initial conditions.
- With preset low and vint set by an initial condition, the operating point put vprop at 2.81 V, a false
  root of Rp's resistor expression, and the ring ran at 1.32 GHz. vprop now takes the initial condition of
  vcm measured in the preset run.
- In one sample (seed 5) the operating point with preset low and vint 3 mV below vmid put the ring in a slow
  state (459 MHz at 7 mA against 803 MHz at 4.7 mA with preset high), while vint 3 mV above vmid gave a normal
  ring. The bench takes a second tuning point on the other side of vmid before it gives up, and fails when
  neither gives a ring's gain.
- On the drawn ring the same sample failed that test (clean-clone CI run of commit dbc8045, extracted ring: 4.56e9
  Hz/V). The cause is a false root of the operating point, found by direct Newton iteration through the kit's
  resistor expressions: gm's pair source s1 at 14.4 V, ictl at 48 mV, 11 mA from the supply, and the ring at 837
  MHz in band 1, where it runs at 1185 MHz. ngspice reproduces it only in signoff's compatibility mode (hsa). A
  nodeset on s1 and s2 moved the false root elsewhere (sample 4: s1 at −0.76 V, or ictl at 0.91 V); holding them
  by an initial condition put the slow tail filter off its own level, and two samples slipped. Skipping direct
  Newton (``noopiter``) mended sample 5, but in the CI run of commit 0f8a252 gmin stepping alone put sample 4's
  preset run at the same false root (s1 at 14.6 V); source stepping failed at ss. Every deck with gm now skips
  direct Newton and starts gmin stepping from a nodeset of s1 and s2 at 0.35·vdd. On the stored decks this found
  the real root in all seven tried: the loop's start at tt, ss and ff, and the tuning runs of samples 1, 4 and
  5.
- A sample released in lock 30 ns after the operating point read a balance point that moved 22 ps between
  the halves of a 10-cycle window. Per-cycle steps of vint scatter by about 10 µV, 20 ps of phase. The
  release is at 40 ns and the window takes 15 cycles from 100 to 400 ns.

Jitter: shared bias lines
-------------------------

The jitter row is missed. Each attempt below is a run of the ``jitter`` bench (estimate from simulated ISFs
and device noise) at tt on the schematic, in the order tried; the design keeps the last.

- The first estimate was 48.8 ps at tt and 39.2 ps at ss against 15 ps. The shared bias lines set it: the
  ictl diode's flicker, 32 times in the four tails, the replica's tails, four times in the loads, and gm's
  and the bias block's white noise on ictl.
- Attempt 1, tail devices longer at the same W/L (itail line L 2, ictl line L 1, amplifier pair L 2): 27.0 ps,
  but their drains tripled the tail node's capacitance (800 MHz moved from band 26 to 29), their gates slowed
  the ictl line from about 70 MHz to 20 MHz, and the bench's 13 ns step then read the ictl sensitivity 30 %
  low, so the figure was optimistic. With a 110 kHz filter on gm's bias gates, 24.4 ps, with the same fault.
- Attempt 2, gm doubled and every tail at L 1 W 4, with the replica at half scale: 23.6 ps, but the band
  nearest 800 MHz then drifted 3.4 to 3.5 % from -40 to 125 °C against 2.6 % (W 8 at L 1 gave 4.8 %), and with
  the 110 kHz gm filter the ring started at twice its frequency at tt, -40 °C. Not kept.
- Attempt 3, kept: gm and the ictl diode at twice the current (the diode four units, half the mirror gain),
  the low-gain path doubled with them, the replica at half scale and its amplifier's pair at L 2 W 8, the
  stage tails back at L 0.5: 36.4 ps at tt, 33.0 ps at ss, 34.5 ps at ff, with the ring bench rows, the drift
  span (2.6 %), gm's linearity and the replica loop's bandwidth (66 MHz) unchanged.
- gm at four times failed the jitter bench itself: the frequency did not follow the replica's load line
  (r² 0.66). Not pursued.
- What 15 ps needs: source-degenerated, long mirrors on the bias lines (the bench's stage probe takes only
  tails whose source is on vss, so it must change first), longer stage tails with their drift understood, and
  more ring current or a wider loop against the stage's own thermal noise (9.8 ps at tt alone).

Wider loop
----------

The first loop crossed over at about 1.4 MHz at N = 16, where the shared bias lines' flicker was left
unsuppressed. By the model, with the jitter bench's sources at tt scaled as the pumps change (params of the
``signoff sim`` jitter run on commit 408b89b), jitter against bandwidth at N = 16 is 33.4 ps at 1.37 MHz, 21.1 at
2.7, 19.1 at 3.2 and 17.6 at 3.7 MHz, with the phase margin at 67 to 71°. Raising the zero (the integral unit
scaled more than the proportional one) gained 0.3 to 0.7 ps for 4 to 7° of margin and was not taken. The loop
is therefore as wide as bandwidth_high allows with margin.

- The pump units went to 14 µA (seven fingers) and 2.5 µA (two), with the output switches, dummy capacitors
  and wire estimates scaled with the unit, so the current density and the edges per µA are those of the cells
  already verified. cp_int is still the same cell with a smaller unit.
- With 224 µA of pump, cp_prop's dummy buffer (10 µA tails) could not sink the pump's up-down mismatch:
  dummy − out reached −196 mV at 1.3 V at ss, −40 °C, 1.71 V. Its tails are now 20 µA with every device twice
  as wide, and the difference is −69 mV there.
- The pump deck's operating point landed on Rp's false root (vprop 2.86 V, Rp's midpoint −45.5 V) with the
  larger pump at four of five crossings. Dynamic gmin stepping by a factor of 2 finds the true point at every
  one of them, and the pump and loop decks now use it.
- The proportional charge gain fell from 0.74 to 0.51. The wider output switches account for about a tenth of
  the loss and vcm's bounce for about a twelfth; scratch decks ruled out the source arrays' drains and the
  dummy branch, and the rest was not found. The gain is measured and
  the model takes it, so the rest of the loop gain was taken from Rp, 18.3 kΩ in the same resistor mix, and
  Cp is 0.31 pF (pole at 28 MHz). Cint stays 37 pF.
- Model bench on commit 2eea114: bandwidth 1.59 to 3.34 MHz at tt, 1.78 to 3.52 at ss, 1.52 to 3.04 at ff,
  least phase margin 70.4°, 68.6° and 65.3°, lock time 21.5 to 21.7 µs. Jitter bench: 19.9 ps at tt, 20.5 at ss
  and 18.7 at ff. The pump and filter decks work at all seven crossings.
- The planted fault ``pump_reference_fingers`` had drawn the reference diode with twice its fingers, which the
  wider loop survives at ss (about 53° by the model). It now draws fifteen fingers where five are due (a third
  of the unit), and the model bench reads 35.3° at tt and 39.7° at ss with it applied to a copy.

Jitter: this release's three attempts
-------------------------------------

The jitter row is still missed. The figures are estimates from simulated ISFs and device noise at tt on the
extracted ring, from ``signoff sim`` runs of the jitter bench.

1. The wider loop alone (commit 2eea114): 33.4 to 19.9 ps. The ring's tail line and its load line give 11.7
   ps each, gm 7.0 and bias 6.1 ps. Analysis: the loop cannot go further, since bandwidth_high then loses its
   margin, and the model gives 17.6 ps even at 3.7 MHz.
2. The ring's own lines, six layouts (section "Jitter: bias lines on the drawn ring"): at best 23.0 ps at the
   old bandwidth, none kept, because each failed the jitter bench's settling check at ss or the drift bench at
   ff. Analysis: the ictl diode sets the tail line, and only degenerated mirror outputs cut it, which needs the
   bench's stage probe to follow a degenerated stage tail first.
3. gm's gate lines filtered (section "Jitter: gm and the bias block's lines"): gm 10.7 to 7.7 ps and the
   bias block 9.6 to 0.9 ps at the old bandwidth. With the wider loop and the bench's corrected kick charge
   and step order (commit abe891f, ``signoff sim`` of the jitter bench at tt) the estimate was 17.4 ps, of
   which the ring's tail line 11.1, its load line 11.4, gm 5.1, the stage devices 4.6 and bias 0.4 ps. Not
   kept: at ff, -40 °C the gain decks of the drift and loop benches found gm's degeneration on its false root
   (s1 15.8 V, the midpoint -11.8 V, ictl 0.05 V), where the transient crawled and the drift bench ran past
   its time-out. The clamp diode on the midpoint and a nodeset on it did not break that root, so gm went back
   to its load mirror without gate filters. The design as kept (commit 1e2e1dc, same bench at tt) reads
   19.1 ps: the ring's tail line 11.4, its load line 11.4, gm 6.9, bias 6.0 and the stage devices 4.6 ps. The
   free-running ring's L(1 MHz) is −82.4 dBc/Hz at 827 MHz and 6.85 mW, a figure of merit of −132.4 dB,
   17 dB short of what a ring reaches.

What 15 ps needs is about 3 dB off both ring lines: the stage probe taught to follow a degenerated tail, then
the ictl diode, the stage tails on ictl and the replica's tails degenerated by about 0.2 V of the resistor mix
at L 0.5, and the ictl step's window lengthened where the ictl line slows.

Jitter check by injection
-------------------------

``make jitter-check`` (outside CI) runs the jitter bench's own band search, tuning steps and kicks at tt and
then three plain transients of the bench's free-running oscillator (bias, gm, the drawn ring's merged
extraction, both outbufs and the divider) at the same band, 10, 826.9 MHz: a sine current into ictl, a sine
current into p0, and gaussian samples held 48 ps each (trrandom, the header's seed 1) into p0. It prints each
comparison and judges none. One run on commit 133a2ec, 1077 CPU-s (bench runs 259, ictl sine 233,
p0 sine 255, noise 330):

.. list-table::
   :header-rows: 1

   * - Injection
     - Measured
     - Predicted
     - Ratio
   * - ictl, 1 µA at 4 MHz
     - 3.750 MHz peak, phase −6.7°
     - 3.781 MHz (tuning step, 3.781 MHz/µA)
     - −0.07 dB
   * - ictl, 2 µA at 4 MHz
     - 7.503 MHz peak, phase −6.7°
     - 7.562 MHz
     - −0.07 dB
   * - p0, 5 µA at 4 MHz
     - 0.2076 MHz peak, phase +0.9°
     - 0.1985 MHz (f0 times p0's mean ISF, −48.0 s/C)
     - +0.39 dB
   * - p0, 10 µA at 4 MHz
     - 0.4157 MHz peak, phase +1.0°
     - 0.3971 MHz
     - +0.40 dB
   * - p0, white, 8 µA rms: period jitter
     - 1.416 ps
     - 1.760 ps (p0's ISF, rms 920.5 s/C)
     - −1.89 dB
   * - the same, over 4 periods
     - 2.744 ps
     - 3.520 ps
     - −2.16 dB
   * - the same, delay over 32 periods against the ISF's
     - gain 0.816, correlation 0.981
     - 1
     - −1.77 dB
   * - p0's ISF fitted to the noise run
     - rms 741 s/C
     - 921 s/C (kicks)
     - −1.89 dB
   * - period jitter, fitted ISF and p0 at 10 µA, with the ISF divided by the kicks' charge as drawn
     - 1.416 ps, 741 s/C; 0.4157 MHz
     - 1.408 ps, 736 s/C; 0.3177 MHz
     - +0.05, +0.05; +2.34 dB

- The ictl sine's lag of 6.7° at 4 MHz is the ictl line's answer (a first-order lag of about 4.7 ns); its
  cosine accounts for −0.06 of the −0.07 dB. The model takes the tail-line sensitivity as flat; by this lag it
  falls 3 dB by about 34 MHz.
- Two amplitudes agree within 0.01 dB for each sine, so both stay linear.
- The kicked ISF read 1.9 dB high against white current into p0. Cause: the jitter bench draws each kick
  as a trapezoid of kick_charge / kick_width (187.5 µA) with 2 ps ramps and 8 ps flat, which carries 1.875 fC
  where 1.5 fC is booked, +1.94 dB at every node and at vdd. With the drawn charge the noise run agrees within
  0.05 dB. Kicks 3.618 periods apart with 3 cycles of settling gave the same ISF (rms 915 against 920 s/C, one
  run of the bench's kick_run outside the target, 302 CPU-s), so spacing and settling are not the cause. Fix, in the jitter bench:
  book each kick's charge as drawn, or size its height so that the trapezoid carries kick_charge. The stage
  devices' own noise, which enters through the ISF, is then about 1.9 dB lower; the tail and load lines,
  which enter through the tuning sensitivities, are not affected.
- With the drawn charge, p0's ISF mean (−38.4 s/C) reads 2.3 dB below the sine into p0 (−50.2 s/C). The mean
  is 5 % of the ISF's rms and weighs the stage devices' flicker; the cause was not analysed.
- The clock's cycle frequencies carry about 1 ps of numerical error in each edge at the tone runs' 20 ps
  step (a three-cycle pattern), which swamped the p0 sine's 0.2 MHz: the tone is fitted to the edge times,
  where that error enters once, with a quadratic for the ring's slow drift after start-up (a line alone read
  +0.62 and +0.29 dB at 5 and 10 µA).
- Over a single period the measured delay correlates with the ISF's prediction by 0.44 only: the ring
  spreads each sample's answer over the next cycle or two. The period jitter is printed beside the
  accumulated jitter over 4 periods and the regression over 32.

Jitter: bias lines on the drawn ring
------------------------------------

The jitter row is still missed; the ring keeps the sizes above. Each attempt was built as layout, extracted
and run with ``signoff sim`` on an uncommitted tree of branch ringnoise; the baseline is commit 408b89b (jitter
33.4 ps at tt, extracted ring). Sizes are W and L in µm.

- By device (the jitter run's ring_tail and ring_load plots through the model at N = 16): the ictl diode is
  19.0 of the tail line's 20.7 ps, the replica's tails 14.2 (on tail_gate) and 11.2 (on ictl) of the load
  line's 20.1 ps, then the low-gain pair's tail (8.0), the replica amplifier's pair (5.7 each), the amplifier's
  mirror and the replica load (about 2 each). Flicker sets each of them.
- Degenerating the ictl diode alone does nothing for its own noise; only degenerated outputs cut it, and the
  outputs are the stage tails. The jitter bench's probe copies only stage tails whose source is on vss, so a
  degenerated stage tail drops out of the probe and the tail line's referral goes wrong. The bench must change
  first.
- A mirror keeps one unit geometry on both sides: at the tail gate's voltage W 8 L 1 carries 1.72 / 1.51 / 1.40
  times W 4 L 0.5 at -40 / 27 / 125 °C.
- The ictl line's pole sets how long its devices may be: 129 MHz at W 4 L 0.5, 96 at W 2 L 0.75, about 70 at
  L 1 for any width, while the diode's noise into the tails falls only as about 1/L. The jitter bench fails
  when the ictl step's lag passes 11.8 ns, and the drawn ring's lag is 10.6 ns at ss.
- Attempt 1, every tail mirror at W 2 L 1: 23.0 ps at tt, but the ss jitter bench failed (ictl lag 12.0 ns),
  Kv_lo rose a third (the low-gain tails at the edge of triode) and the band drift rose from 5.7 to 7.4 %.
- Attempt 2, the ictl line at W 2 L 0.75 (the half stage's tail row as two devices) and the low-gain pair
  eight of each: 26.4 ps at tt, 27.3 ps at ss (lag 11.75 ns), ring rows met at tt and ss, drift margin 137.0
  mV at tt and 67.7 mV at ss (baseline 149.3 at tt, 130.2 at ss in the README's run), but the drift bench
  failed at ff: in its run of band 17 at 125 °C the ring ran at a steady 464 MHz and ignored vint. The
  baseline passes there (151.7 mV). Part of the 7 ps was Kv_lo, 17 % high.
- Attempt 3, the replica's tail_gate tail and the low-gain tails as series pairs of the unit (half the noise
  current; a pair tracks the single unit within 1 % over temperature) and the replica amplifier at twice the
  current and twice Cc: 26.4 ps at tt, ss jitter bench failed (lag 12.3 ns). Attempt 4, the series pairs alone:
  27.0 ps, ss failed (12.2 ns).
- Attempt 5, attempt 2 with the low-gain degeneration 1.22 times longer (Kv_lo back to the baseline's): 29.7
  ps at tt, 29.5 ps at ss, drift bench failed at ff as attempt 2's, and again with the amplifier's pair back
  at W 8 L 2 (attempt 6); a rerun of that deck by hand with a shorter stop time ran at about 780 MHz and
  followed vint, so the ring's start at ff, 125 °C appears marginal with these tails. With the loop held, the
  bias-line devices gave 3.7 ps: the tail line -1.3 dB and the load line -1.6 dB, far from the plan's 6 dB.
- The jitter bench reads Kv_hi 26 and 34 % under the drift bench in attempts 1 and 2 (13 % at the
  baseline): its vint step starts 14 ns after the load-line step, while the replica loop still recovers from
  it, so the step's "before" frequency drifts. The model then takes that Kv_hi.
- What 6 dB needs: the jitter bench's stage probe taught to follow a degenerated tail, then the ictl diode,
  the stage tails on ictl and the replica's tails degenerated by about 0.2 V of the resistor mix at L 0.5, so
  that the ictl line stays fast; the band drift and the start-up at ff, 125 °C checked for longer tails.

Band steps near 800 MHz
-----------------------

The step from band 11 to band 12 is 5.1 % at tt, -40 °C on the extracted ring (ring bench, commit 408b89b), and
the steps into bands 11 to 14 run 2.8, 5.1, 2.7, 3.0 %. The large steps are those where the low bits turn off:
solved from the steps into bands 1, 2, 4, 8 and 16, the effective capacitances are 1, 2.6, 5.9, 11.9 and 24.3
for bits 0 to 4, so bits 2 to 5 are binary among themselves and bits 0 and 1 are short by about a third and a
tenth. Ron·C is equal on every bit and the extraction carries no resistance, so the cause is the capacitance
that stays on a node with its bit off (switch junction, leads, bottom plate), which does not scale down with
bits 0 and 1. Fix, not simulated: bit 0 at about 1.5 times and bit 1 at about 1.12 times their capacitance,
switches scaled with them.

Jitter: gm and the bias block's lines
-------------------------------------

Each attempt is a run of the ``jitter`` bench at tt (estimate from simulated ISFs and device noise, drawn ring,
other blocks schematic, loop at its present 1.4 MHz), with gm's linearity from ``benches/crossings.tcl gm`` at
every crossing. The first figure, 33.4 ps, had gm 10.7 ps and the bias block 9.6 ps into the ring's tail.

- By device, the bias block reached the ring only through ibn2, gm's bias current: the ring filters itail
  after its diode, and itail's output mirror, the Vsw/R reference, vmid and vcm each gave under 0.2 ps. In gm
  the largest were the input diode and its source resistor (4.0 and 4.3 ps), the load mirror (3.9 and 3.7 ps,
  mostly thermal), the tail on the output side, the cascode bias leg and the sink on ictl.
- Attempt 1: an RC of 800 kΩ and 20 pF (10 kHz) on gm's tail gate line after the diode, and 800 kΩ with 5 pF
  to vdd on the cascode gates, each shorted by a switch while bypass is high, as the ring's tail filter. gm
  gained a bypass port. 30.6 ps: gm 7.8 ps, bias 0.7 ps, Kv_hi and its settling unchanged (371 MHz/V). The
  filters sit on static bias lines only, so the ictl path keeps its speed. But in the drift bench's band sweep
  at 125 °C gm's pair landed on the kit resistors' false root (s2 at 14.7 V, the ring 45 % fast, drift margin
  -650 mV). Without either filter, or with 290 kΩ or 100 kΩ, the same deck found the true point; a nodeset on
  the filtered nodes did not help. The filters only move the solver's path (attempt 5 has the cause).
- Attempt 2, not kept: the loads degenerated by 0.1 V of the resistor mix and the NMOS mirrors by 0.15 V:
  6.3 ps for gm, but d1 then fell below the native pair's source at vmid + 0.35 V, and Gm fell 41 % there at
  ss, -40 °C, 1.71 V (11 to 13 % at three more crossings). The loads have no headroom for degeneration. The
  kit's resistors ignore m here too (a 16-fold resistor read 3.2 kΩ for 0.9 kΩ), so units are repeated.
- Attempt 3, not kept: a folded output. M2 drains into a node fed by a fixed PMOS source of 162 µA
  (degenerated by 0.22 V of the mix, its gate filtered like the tails'), and a PMOS cascode passes the
  difference, 62 µA at vmid, to ictl; the load mirror and the sink are gone. gm 4.3 ps at 29.0 ps in all, Gm
  within -6.4 to +1.0 % over vmid ± 0.35 V at every crossing, Kv_hi 374 MHz/V with the degeneration sized for
  it (7.5 kΩ). But the drift rows failed (margin -5.5 mV): the band nearest 800 MHz drifted 10.7 % from -40
  to 125 °C against 5.7 %, and Kv_hi fell 16 % against 2 %. The old load mirror works near triode, and its
  gain (1.11 at tt, 1.20 at ff, 125 °C) rises with temperature; it raises ictl and Gm at heat and so holds the
  ring's drift. An output without that gain needs its own positive temperature coefficient (a PTAT offset in
  the pair, for example) before it can replace the mirror.
- Attempt 4, not kept: attempt 1 with 0.15 V source resistors on the input diode, tails and sink: gm 7.2 ps,
  but Gm at ss, -40 °C rose 6.2 % at vmid - 0.35 V (2.0 % before), the tail near the edge of saturation.
- Attempt 5: attempt 1 with 290 kΩ filter resistors (28 kHz on the tail gates, 110 kHz on the cascode gates):
  30.6 ps, gm 7.9 ps, bias 0.9 ps, Kv_hi 371 MHz/V, drift margin 145 mV against 149 mV, lock time 22.08 µs as
  before. But gm's crossing decks at ss, -40 °C, 1.71 V and ff, 27 °C with high passives then found the false
  root (the degeneration's midpoint at 65.7 V). Its cause is in res_xhigh_po's model: the body's resistance
  falls with the voltage across it, reaching zero near 10 V for the 0.94 µm pieces, so a solution with tens of
  volts across them exists. Nodesets on s1, s2 and the midpoint did not move the solver off it.
- Attempt 6, then taken out: attempt 5 with a 1 µm² pd2nw diode from the degeneration's midpoint to vdd, reverse-biased
  by about 1 V in use (1.8 pA at tt). Every crossing finds the true point; Gm and ictl at vmid read 0.5 to 1 %
  above the old gm's in the crossing decks' slow ramp, where s1's movement reaches the filtered gate line
  through the tail's gate capacitance, and their linearity is within -7.5 and +3.4 % (old: -7.3 and +2.0 %).
  30.5 ps: gm 7.7 ps, bias 0.9 ps, stage devices 8.4, the ring's tail line 20.0 and its load line 20.0 ps;
  drift margin 140 mV (149 before), lock time 22.08 µs as in the CI run, with 2.81 µs of power-up
  settling. Kv_hi by the benches' steps reads 352 MHz/V in the jitter bench and 409 in the drift bench at tt,
  against 371 and 423 before and 371 and 416 in attempt 5: the step readings scatter by about 5 % between
  netlists that differ by a clamp diode carrying picoamperes, while gm's own step response in the crossing
  deck is the same to 0.2 %. Not resolved. At ff, -40 °C, which this attempt was not run at, the gain decks
  of the drift and loop benches still found the false root (s1 15.8 V, the midpoint -11.8 V, ictl 0.05 V)
  and the drift bench ran past its time-out, so gm is back to the design before these attempts.
- gm is 7.7 ps against the budget's 4 ps. What is left is the load mirror's thermal noise (3.8 and 3.5 ps), the
  output-side tail and its resistors (3.0 and 2 × 2.3 ps) and the sink (1.8 and 2 × 1.4 ps). Attempt 3 shows
  what a mirror-free output gives (4.3 ps), once ictl and Gm get a designed temperature coefficient.

Behavioural ring and divider at tt, ss and ff
---------------------------------------------

``make behav-fit`` runs ``benches/behav_fit.tcl`` at each corner outside signoff, with signoff's header for the
corner (process, res and cap sections, vdd, temperature) and the loop bench's cells: the drawn ring's merged
extraction (``build/layout/ring_sim.spice``) and every other block's schematic. It measures every band at vmid,
the gains, lags, pin currents, supply current and output levels at the bands nearest 800 and 400 MHz, and the
divider's delay on transistors; writes ``behav/fit_CORNER.spice``; then runs the same decks on the Verilog-A ring
and the XSPICE divider and fails where a band misses by more than half its step, a gain by more than 5 % or the
divider's delay by more than 5 ps.

- The first release's behavioural loop ran the Verilog-A defaults: ``spice/clockgen_behav.spice`` still wrote the
  card as ``.model ring_va ring_osc(f0={f0} ...)``, which ngspice ignores without a warning (design notes, "Loop
  bench"). The card is now the corner's fit file, written without parentheses, and the fit bench runs the
  behavioural ring through the transistor ring's own decks, so a card that is not taken shows as every band
  missed.
- A period linear in the band code (ideal switches) missed the drawn ring's bands by up to 6.5 band steps at tt,
  18.9 at ss and 3.3 at ff, worst at code 0. Each band capacitor's switch hides part of it at short periods: bit 5
  adds 1.47 ns to a 0.85 ns period and 1.68 ns to a 2.1 ns one (tt). The law now counts each capacitor as
  C / (1 + (tsw / T)²), fitted by damped Gauss-Newton with each band's miss counted in its own step: worst 0.34,
  0.27 and 0.35 of a step. What is left is scatter from code to code (bit 0 adds 24 to 46 ps at tt), which no
  smooth law follows; counted in periods alone, the same law missed ff's band 63 by 0.56 of its step, where the
  steps are 2 MHz.
- Code 0 read 0.6 % fast: it was the sweep's first window, where the ring still settles from its kick
  (1260 MHz falling to 1175 MHz over the 14 ns). Code 0 is now held for one window before the sweep.
- gm's current overshoots a vint step (58.7 to 67.8 µA for a step to 64.3 µA at tt) and then creeps for about
  100 ns. A time constant fitted to that current (0.2 ns) subtracted from the frequency's (3.4 ns) gave the
  behavioural ring a lag of 3.2 ns, and its frequency then rose in 1.9 ns against the drawn ring's 3.4 ns. The
  ring's lag from ictl is now fitted to the frequency with the measured current as its input: 5.6 ns at tt,
  9.9 ns at ss, 3.7 ns at ff.
- Read over the band_gains windows (25 to 40 ns after each step), vprop's gain took in gm's current creeping
  0.1 µA across its windows, and the behavioural ring, whose ictl current creeps the same way, added it again
  (kv_lo 5.6 % high at tt). The gains are now read 100 ns after each step, where the current has settled, and
  vprop's own gain is the frequency's step less kv_hi times the ictl current's move.
- Those windows also read kv_hi high: gm's transconductance falls as its current creeps, and the drawn ring's
  frequency droops over some 50 ns after a step of ictl. At ss, band 6, kv_hi read 442 MHz/V 40 to 60 ns after
  the step and 413 MHz/V 100 to 400 ns after it (a 400 ns run). The fit reads its windows 100 ns after each step.
  ``characterise.tcl``'s band_gains, which feeds the loop model in the transistor benches, still reads at
  25 to 40 ns.
- vprop moves the ring's supply current by the current that its pair steers into the tails, 0.55 mA/V at tt,
  beside 18.7 mA per A of ictl. The supply law has a term for each.
- The divider run at 2 ps steps took 153 s; at 5 ps it gives the same delay (163.3 ps at tt) in 49 s.
- The XSPICE divider reads 2.2 to 3.2 ps later than its tdel, with 3 ps of spread: its adc_bridge sees the
  clock's crossing at the first time point past it (signoff notes). Left as it is; the check allows 5 ps.
- The drawn ring's lag is longer in the slow bands (ss: 9.9 ns at band 6, 11.9 ns at band 25) and the gains fall
  a little slower than the band's frequency (kexp 0.82 at ss, 0.96 at tt and ff). The model has one lag, fitted
  at the band nearest 800 MHz, where the loop bench runs, and a power law for the gains through both bands.

clockgen_ctrl flow
------------------

``flow/ctrl.tcl`` takes the logic through the stock OpenROAD flow on sky130hd, timed and repaired at
ss_100C_1v60 (slow) and ff_n40C_1v95 (fast) in one session, with ``flow/clockgen_ctrl.sdc`` carrying the 5 %
derate. The kit has no 125 °C view: ss at 100 °C and 1.60 V is slower than the specification's 1.71 V at
125 °C, and ff at 1.95 V is faster than its 1.89 V at −40 °C. Yosys reads the SystemVerilog with the flow's own
slang front end (``SYNTH_HDL_FRONTEND = slang``), so no netlist is converted beforehand.

- The padding of conb_1 named its cells with ``get_lib_cells``, and the detailed placer stopped with DPL-0039:
  with two corners loaded, the Liberty cells are no masters of the database. The padding now names the master,
  ``set_placement_padding -masters sky130_fd_sc_hd__conb_1``. A run without any padding was clean too (no npc.2
  fault in the flow's KLayout deck, setup 1.337 ns), so on this block the padding is a precaution.
- The hook that writes each corner's slack in the final session took the words of ``sta::scenes`` for scene
  objects (invalid command name "slow"). They are names; ``sta::find_scene`` gives the scene.
- The flow's final report prints only the worst setup slack, and its antenna report after routing is empty when
  nothing fails. The script reads the worst hold slack and the antenna count from the flow's metrics
  (6_report.json, 5_2_route.json), checks the metrics against the corners' slacks, and fails where the report
  lists a violation that the metric does not count.
- The independent reading first gave 1.85 ns of setup slack at slow, 0.55 ns above the flow. extract_parasitics
  alone leaves the timer on ideal wires; the reading now writes the SPEF and reads it back, as the flow does.
- The written constraints carry the derate as ``set_timing_derate -early 0.9500`` and ``-late 1.0500``, with no
  ``-cell_delay`` or ``-net_delay``: write_sdc merges equal cell and net derates into one line. The script takes
  such a line for both, and a line limited to clock or data paths, an edge or some objects for neither. With
  the derate taken out of the final session, the slow setup slack is 1.538 ns against 1.300 ns with it.
- After global routing the flow's estimate gave 0.022 ns of setup slack at slow; the extraction of the routed
  layout gives 1.300 ns. The estimate's RC per unit length is far above the extracted one on this block, so the
  repairs after global routing work on a pessimistic picture.
- The flow's extraction uses the platform's one set of rules at both corners. Each corner alone with the kit's
  rules (maximum for slow, minimum for fast) gives 1.097 ns of setup slack, 0.203 ns below the flow, and 0.101 ns
  of hold slack, 0.009 ns above it. The hold difference is the two-corner session's: the fast corner alone on the
  flow's own SPEF gives 0.103 ns. The script prints both readings; the rows read the flow's.
- Under ``signoff sim`` nproc gives 1, so the flow runs on one core there (5.2 minutes, 312 CPU seconds); the
  figures are the same as with two cores.

Bring-up code
-------------

The driver (``sw/clockgen.c``) runs in a thread of its own in both builds. The bus master (``tb/bus_master.sv``)
takes one operation at a time from a mailbox through the DPI function ``bringup_exchange``, which completes the
operation in hand and blocks until the program posts the next. The program and the simulator alternate
strictly, so a run is deterministic, and at no time do two threads compute at once.

- The logic bench's loop model gave no divided clock in Verilator: the first search chose band 0 and returned
  cal_fail at N = 16. The model schedules each cycle's div_clk edges with several ``div_clk <= #(when_ns) ...``
  from one variable, and Verilator 5.046 reads a variable intra-assignment delay when the assignment fires, so
  every edge of a cycle lands at the last one's time and the rise and fall cancel (a three-line test gives 0 rises
  of 50). ``tb/bringup_tb.sv`` rebuilds the divided clock from the model's
  ``divider_phase``, sampled half a reference cycle after the model's update, with one blocking delay for each
  edge, and leaves the model's div_clk unconnected. The model itself is unchanged; a queue of edge times
  consumed by one process inside it would serve Icarus and Verilator alike.
- A comment in ``tb/bringup_tb.sv`` that began with the word Verilator was read as a Verilator pragma
  (BADVLTPRAGMA). It was reworded.
- ``ngspice vlnggen -CFLAGS -I...`` made ngspice take the flags as its own and stop. Verilator's arguments go
  after ``--``.
- vlnggen links only Verilator's objects and its shim into the library, so the DPI functions and the driver were
  undefined, and d_cosim opens the library with RTLD_NOW. The make rule links the library again with the objects
  that the same vlnggen run compiled from ``sw/``. vlnggen names the library after the first ``.v`` argument;
  with SystemVerilog sources only it writes ``.so`` and ``_obj_dir``, which the rule takes as they are.
- vlnggen's shim reads each output vector with ``1 << i`` on an int, so a vector stays under 32 bits: the model's
  output vector is 27 bits (the analog controls, done and failed) and its input vector 7.
- The first deck put the dac bridge's pin list over two lines with a Tcl list's own line break, and ngspice read
  ``n0`` as a model name (MIF-ERROR, unable to find definition of model n0). The lists are joined.
- The behavioural ring's fit changed form while the bench was written: the subcircuit's defaults (f0 at
  band_fit) gave way to ``behav/fit_CORNER.spice``, a model card with a period law. The bench now reads the fit
  only through the fit bench's ``fit_file``, ``read_fit`` and ``law_period``, and the unreachable run writes a
  copy of the card with every period of the law divided by the scale (and f_fit multiplied by it), so the next
  fit drops in.
- The bus master waits four reference cycles after rst_n before it starts the program, because the logic's
  reset synchroniser holds its registers for two cycles after rst_n rises and a first write would be lost.
- Cost: the behavioural deck takes about 330 CPU seconds per simulated microsecond once the ring runs (16 ps
  mean step, 3.6 Newton iterations a point, 70 % of the time in device loads), about 4300 points per 200 ns
  before en at the 50 ps step limit. The logic's sequence sets the simulated time: 150 bias cycles, the search
  and 128 lock cycles, about 19.4 µs from start to locked.
- In the first d_cosim run of the lock plan (tt, 5804 CPU seconds) the search kept band 19, where the band
  nearest 800 MHz at vmid is 11 in the fit and transistor benches, and the loop locked with drift set: vint
  had left the window to pull band 19 up to 800 MHz. The run read the tt fit of that hour, which the fit bench
  wrote again 25 minutes later, and the cause was not analysed.
- The unreachable plan, run on its own with the tt fit's periods scaled by 0.479 (band 0 at 560 MHz at vmid),
  returned ok: the search kept band 5 and the loop read locked at 800 MHz after 21.56 µs (5929 CPU seconds).
  With the lock run's band 19, it points at the loop being pulled while the search counts, as if preset or the
  detector reset did not hold it in this deck. Not analysed; the Verilator run reports every case right.

Crossings
---------

``make crossings`` runs each block's shortest deck (``benches/crossings/``) once at the crossings that the
specification's ranges allow, in one ngspice thread each and at most four at once, and writes
``build/crossings/table.rst``. The rule a block works by is given in its deck. The table below is from the run
of ``make crossings`` on the netlists of this release (22 December): every block is its schematic except the
ring, whose row comes from a later run of ``tclsh benches/crossings.tcl ring`` on its merged extraction
(commit 0317a87 with the deck's window lengthened, 22 December). Every case works. The schematic ring had
missed at both low-capacitance crossings, its slowest band at vmid reading 500 and 524 MHz; the drawn ring,
with the band unit re-centred for it, reads 325 and 338 MHz there.
The filter deck holds bypass low, so vint there follows the ladder alone; in operation the sequencer holds
bypass high for 3 µs, which precharges vmid.

- The pfd deck first fed the reference through 50 Ω with a 0.5 ns edge against a 0.1 ns feedback edge, so
  aligned edges reached the detector 280 ps apart (up 417 ps, dn 696 ps). Both inputs now have equal 200 ps
  edges.
- A 45 mV/µs sweep doubled the window's hysteresis (31 against 15 mV at tt), because the comparators take
  about 185 ns. The deck sweeps at two rates and takes the hysteresis at zero slope.
- An initial condition on vint was overridden in the operating point. The filter deck starts from power-up,
  times the preset switch on stiff references (50 ns at ss, -40 °C) and reports vint on the bias's own vmid,
  which the ladder sets.
- The divider deck at 5 ps steps took 7.5 minutes, and a count window starting on an output edge read 8.16
  periods at 100 ps steps. It now runs at 50 ps steps and counts every edge from the start.
- On the drawn ring the deck's 22 ns window after the switch to band 63 held under five periods at ss, -40 °C
  (about 195 MHz), so the period measure failed at both high-capacitance crossings. The window is now 42 ns,
  and the crossings take a drawn block's merged extraction, as ``signoff/clockgen.toml`` does.
- The bias and ring gained a bypass port during this work. The decks place every instance by port name from
  its netlist, so a new port goes to a net of its own name and a removed one fails the deck.

.. list-table::
   :header-rows: 1

   * - Block
     - ss, -40 °C, 1.71 V, res/cap high
     - ff, 125 °C, 1.71 V, res/cap low
     - ss, 27 °C, 1.8 V, res/cap low
     - ff, 27 °C, 1.8 V, res/cap high
   * - bias
     - works: ibn0 to 3 8.62, 8.62, 8.62, 8.62 µA, itail 51.7 µA, vcm 0.853 V, vmid 0.853 V, window -284/+285 mV, ibn0 at 90 % 0.03 µs after en
     - works: ibn0 to 3 10.53, 10.53, 10.53, 10.53 µA, itail 63.1 µA, vcm 0.853 V, vmid 0.853 V, window -284/+284 mV, ibn0 at 90 % 0.03 µs after en
     - works: ibn0 to 3 11.91, 11.91, 11.91, 11.91 µA, itail 71.4 µA, vcm 0.898 V, vmid 0.898 V, window -299/+299 mV, ibn0 at 90 % 0.03 µs after en
     - works: ibn0 to 3 8.71, 8.71, 8.71, 8.71 µA, itail 52.2 µA, vcm 0.898 V, vmid 0.899 V, window -300/+300 mV, ibn0 at 90 % 0.02 µs after en
   * - pfd
     - works: least pulse 582 ps (up 582, dn 583), skew 14.6 ps, 200 ps leads give 210 and 205 ps
     - works: least pulse 408 ps (up 408, dn 408), skew 7.5 ps, 200 ps leads give 207 and 202 ps
     - works: least pulse 542 ps (up 543, dn 542), skew 7.3 ps, 200 ps leads give 208 and 202 ps
     - works: least pulse 359 ps (up 359, dn 359), skew 3.0 ps, 200 ps leads give 207 and 202 ps
   * - cp_prop
     - works: up 78.77 µA, down 82.17 µA, up - down -4.2 % at 0.9 V, -0.000 µA off
     - works: up 101.37 µA, down 101.00 µA, up - down +0.4 % at 0.9 V, -0.000 µA off
     - works: up 111.79 µA, down 113.85 µA, up - down -1.8 % at 0.9 V, -0.000 µA off
     - works: up 83.32 µA, down 84.68 µA, up - down -1.6 % at 0.9 V, -0.000 µA off
   * - cp_int
     - works: up 16.61 µA, down 17.06 µA, up - down -2.7 % at 0.9 V, -0.000 µA off
     - works: up 21.10 µA, down 21.17 µA, up - down -0.3 % at 0.9 V, -0.000 µA off
     - works: up 23.42 µA, down 23.65 µA, up - down -1.0 % at 0.9 V, -0.000 µA off
     - works: up 17.33 µA, down 17.57 µA, up - down -1.4 % at 0.9 V, -0.000 µA off
   * - filter
     - works: preset settles vint to 5 mV in 50 ns, vprop in 8 ns from 0 V or vdd (stiff vmid, vcm), vint on the bias's vmid 18.4 µs after power-up
     - works: preset settles vint to 5 mV in 12 ns, vprop in 2 ns from 0 V or vdd (stiff vmid, vcm), vint on the bias's vmid 15.1 µs after power-up
     - works: preset settles vint to 5 mV in 20 ns, vprop in 3 ns from 0 V or vdd (stiff vmid, vcm), vint on the bias's vmid 14.4 µs after power-up
     - works: preset settles vint to 5 mV in 12 ns, vprop in 2 ns from 0 V or vdd (stiff vmid, vcm), vint on the bias's vmid 18.6 µs after power-up
   * - gm
     - works: Gm 91.9 µA/V at vmid, -2.9 to +2.0 % over ±0.35 V (93.7 µA/V at -0.35 V, 89.2 at +0.35 V), ictl 46.5 µA at vmid
     - works: Gm 119.8 µA/V at vmid, -7.3 to +1.5 % over ±0.35 V (120.6 µA/V at -0.35 V, 111.0 at +0.35 V), ictl 77.1 µA at vmid
     - works: Gm 124.0 µA/V at vmid, -3.8 to +0.2 % over ±0.35 V (123.6 µA/V at -0.35 V, 119.3 at +0.35 V), ictl 69.4 µA at vmid
     - works: Gm 99.2 µA/V at vmid, -3.9 to +0.2 % over ±0.35 V (95.3 µA/V at -0.35 V, 98.2 at +0.35 V), ictl 56.5 µA at vmid
   * - window
     - works: hi trips +0.0 mV from vth_hi with 12.3 mV hysteresis, lo +0.1 mV from vth_lo with 10.6 mV, delay up to 186 ns
     - works: hi trips +0.0 mV from vth_hi with 17.1 mV hysteresis, lo +0.2 mV from vth_lo with 9.0 mV, delay up to 193 ns
     - works: hi trips +0.1 mV from vth_hi with 15.0 mV hysteresis, lo +0.2 mV from vth_lo with 12.6 mV, delay up to 172 ns
     - works: hi trips +0.0 mV from vth_hi with 14.7 mV hysteresis, lo +0.1 mV from vth_lo with 12.9 mV, delay up to 189 ns
   * - ring (extracted)
     - works: band 63 195 MHz, band 0 1062 MHz at vmid (accepted to 186 and 1111 MHz), p3 swing 302 mV below 1.68 V
     - works: band 63 325 MHz, band 0 1230 MHz at vmid (accepted to 309 and 1288 MHz), p3 swing 285 mV below 1.66 V
     - works: band 63 338 MHz, band 0 1294 MHz at vmid (accepted to 322 and 1354 MHz), p3 swing 310 mV below 1.76 V
     - works: band 63 201 MHz, band 0 1087 MHz at vmid (accepted to 191 and 1138 MHz), p3 swing 316 mV below 1.76 V
   * - div
     - works: N = 8 at 800 MHz: 7 periods of 8.00; N = 8 at 100 MHz: 5 periods of 8.00; N = 16 at 800 MHz: 3 periods of 16.00; N = 16 at 100 MHz: 2 periods of 16.00
     - works: N = 8 at 800 MHz: 7 periods of 8.00; N = 8 at 100 MHz: 5 periods of 8.00; N = 16 at 800 MHz: 3 periods of 16.00; N = 16 at 100 MHz: 2 periods of 16.00
     - works: N = 8 at 800 MHz counts 7.99, 8.01, 8.00, 8.00, 8.00, 8.01, 8.00; N = 8 at 100 MHz: 5 periods of 8.00; N = 16 at 800 MHz: 3 periods of 16.00; N = 16 at 100 MHz: 2 periods of 16.00
     - works: N = 8 at 800 MHz: 7 periods of 8.00; N = 8 at 100 MHz: 6 periods of 8.00; N = 16 at 800 MHz: 3 periods of 16.00; N = 16 at 100 MHz: 2 periods of 16.00
   * - outbuf
     - works: duty 51.8 %, swing 1.84 V at 800 MHz
     - works: duty 49.2 %, swing 1.75 V at 800 MHz
     - works: duty 48.8 %, swing 1.87 V at 800 MHz
     - works: duty 49.2 %, swing 1.85 V at 800 MHz

Ring layout
-----------

The ring is drawn by ``layout/ring.tcl`` in Magic with the kit's device generators; ``signoff run
signoff/ring.toml --only drc,lvs,pex,spec`` passed on 22 December: no DRC violation in Magic or the kit's KLayout
deck, 184 devices and 23 ports matched, 41 888 µm², 2 999 fF of wiring, ring_alone_high 979.8 MHz at worst (ss,
125 °C), all from the extracted layout.

- Magic extracts every finger, array unit and resistor segment as a device, and the loop benches ran 2.4 times
  slower on it. ``layout/merge_devices.tcl`` writes parallel devices back as one instance with m and joins the
  tail filter's 50 segments; before the re-centring, ring_alone gave the same frequency either way (1430.4 /
  1177.2 MHz at tt, extracted) in 4.5 s in place of 21.5 s, and signoff's LVS matches the merged netlist.
- The first layout drew band bits 2 to 5 as two wide fingers, where the schematic has 0.5 µm fingers. A wide
  finger drives more per µm, so the large bits switched more capacitance per unit, the carry steps reached 12 %
  at ss and band_overlap read −15 MHz. Every switch is now drawn finger for finger.
- On the drawn ring the slowest band at ff was 490 MHz after the search's residual (limit 400). The band unit grew
  from 2.4 to 2.85 µm and each switch finger from 0.5 to 0.68 µm (Ron·C kept). Ring bench on the drawn ring after
  the change (signoff sim, 22 December): range_low 282 / 249 tt, 216 / 191 ss, 375 / 334 ff (−40 / 125 °C);
  range_high at least 1026 MHz; band_overlap at least 10.0 MHz.
- A plain operating point of bias and gm found a second solution at ss, −40 °C (320 µA into ictl against 46 µA
  after a power-up transient). ring_alone takes its inputs from a transient's start with the ring's kick, as the
  other benches do.
- netgen reduced the replica load's four parallel pairs in series differently by device order; the schematic now
  draws it as two chains of four, electrically the same.
- Layout rules met while drawing (Magic and the kit's KLayout deck): via1 cuts a grid step short when centres
  fell on half steps (centres snapped first); contacts lost under later metal (cuts painted last); metal1
  minimum area at the generator's gate pads (gate contacts stop at local interconnect and one bar joins
  them); n-well spacing between pfet cells (2.1 µm between boxes); metal3 pads under via3 below minimum area
  (0.5 µm pads); 1.34 µm from a MIM to unrelated metal3, which sets the half stage's width; switch leads that
  crossed at their jogs (each switch placed left of its lead, the leftmost lead jogs highest).
- Poly resistors extracted without devices, and GDS written without the resistor marking layers, after a DRC
  check in the same Magic session; the script extracts and writes GDS before any check.
- Dummy loads on all eight half stages failed LVS: stage 3 has none, because it drives the output buffers.
- The stage tails and the replica's tail were drawn as 8 µm fingers, the schematic's 4 µm fingers paired, so LVS
  matched their total width. The kit bins its models by finger width, and the 4 µm ictl and itail diodes then
  mirrored into tails of another bin. In the CI run of commit 7358a53 (extracted ring) the band at 800 MHz
  drifted from 943.7 MHz at -40 °C to 814.8 MHz at 125 °C at ss (-16 %), where the schematic gave 804.1 to 812.6
  MHz (``signoff sim`` of the drift bench with ``--schematic``), and drift_margin fell from about 220 mV
  (schematic, earlier CI runs) to 1.3 mV at ss and 3.4 mV at tt. In ring_alone's decks at ss run by hand in
  ngspice, removing every wiring capacitor from the extraction left the fastest band's drift at -18.5 %; setting
  the tails to 4 µm fingers in that netlist gave the schematic's -11.8 %. The tails are now 16 fingers of 4 µm a half stage, the
  replica's 16 as well; DRC and LVS pass. After the change (extracted ring, one ``signoff sim`` run a bench, 22
  December): ring_alone_high at ss 1061 / 934 MHz (-40 / 125 °C), drift_margin at tt 150.5 mV; ring at ss
  range_low 185 / 180 MHz, range_high 1112 / 977 MHz, band_overlap 8.2 / 9.7 MHz; at ff range_low 339 / 325 MHz,
  range_high 1545 / 1371 MHz, band_overlap 19.9 / 21.6 MHz.
- Re-centring on the drawn ring's measured gains took the bands (above) and the tails' finger width. The pump
  units, Rp and Cint were kept: with the gains that the model bench measured on the drawn ring (CI run of
  commit 9f921ae), the least phase margin over N = 8 to 16 and every usable band is 59.0° at tt, 63.2° at ss
  and 51.8° at ff (N = 8 in the slowest band), the bandwidth 0.86 to 1.56 MHz, the lock time 22.1 to 22.6 µs,
  and drift_margin 149.3, 130.2 and 151.7 mV. On the schematic (earlier CI run, N = 11 to 16 at ff) the least
  phase margin was 59.2°, 63.9° and 58.4°. The margin at ff is the thinnest of the model rows.
- With the slower ring the drift bench's coarse sweep at ss, 125 °C left code 56 with fewer than two edges in
  its 7.5 ns window; each code is now held 14 ns and read over the last 11.5 ns.
- The first planted layout fault (the via3 of each load drain left out) stopped the fault's build, because
  the extraction that ``make layout`` runs refuses a layout that does not match. The fault ``ring_track_via``
  (the via joining p1's half stage to its track left out) builds the GDS alone and is caught by signoff's lvs
  (``signoff run signoff/ring.toml --only faults``, 10 s).
- Ring tracks the length of the row gave 129 fF a node, 29 fF of it to other ring nodes, and ring_alone
  1020 MHz at tt, 125 °C (extracted). Stages placed 0, 1, 3, 2 shorten each track to 91 µm: 110 fF a node.

Lock that sees phase (lockdet)
------------------------------

The lock detector counted frequency only: the count since release within ±1 of the reference count over 128
cycles passes a frequency error under about 1.6 %, and the search leaves the free-running ring within half a
band step of its target, so a loop with both pumps dead could read locked and the driver returned ok on its
first locked poll (design review, finding 32).

- ``lockdet`` first delayed ref_in and div_out by matched chains of five clkdlybuf4s50_1 and one clkdlybuf4s25_1
  (2.09 ns at tt), which clocked two dfrtp_1 sampling up and dn; wide is their or, reset while rst is high. wide is
  high in a cycle where the detector's pulse outlasts the chain, whichever input leads. Only the square waves
  are delayed: a delay chain swallows a pulse of the detector's reset width, and a flip-flop left without its
  clock would hold its last reading for good.
- The detector's pulse at zero offset is 437 ps at tt, 330 ps at ff and 622 ps at ss (the reset cell is only
  250 ps of it), so the chain is compared with the whole pulse. clkdlybuf4s cells track the detector's gates
  over corners (ss/tt 1.29, ff/tt 0.78, against 1.42 and 0.74 for the pulse); dlygate4sd3_1 reads 404 ps at tt
  and 333 ps at ss, 125 °C, which would shrink the margin where the pulse is widest, and was not used.
- First attempt, five clkdlybuf4s50_1: clean zone 0.80 ns at tt, under the 1 ns aimed at. The sixth, shorter
  cell gives 1.0 ns. By lockdet's crossing deck (schematic, the schematic pfd driving it, commit cbc9b55): clean
  zone 1.0 ns at tt, 1.2 at ss, 0.7 at ff and 0.7 to 1.4 ns over the four crossings, equal on both sides; wide
  clears 250 to 490 ps after rst rises and stays low while it is high. About 130 CPU-s a corner.
- In the logic, wide enters through the comparators' two-flip-flop synchroniser. A wide cycle restarts the lock
  run (the count goes on), clears locked and sets lost_lock if locked was set; with auto_recal it starts a
  search. The run is 131 cycles: 128 of clean count and phase, and the 3 samples still in flight when it starts
  (lockdet's flip-flop and the synchroniser). The loop model's lock time adds the 3 cycles.
- A dead loop crosses the clean zone (1.8 ns wide at tt, 2.4 ns at its widest, with the shared chain below) in
  under 131 cycles unless it is within about 0.07 % of its target (0.09 % at the widest); 0.2 % off walks 40 ps
  a cycle, about 45 cycles at tt. The logic bench's dead-pump cases at ±0.2 % and ±1 % never read locked; with the phase check left out of
  the lock run (the planted fault logic_phase_check), all four read locked and clk_out ran.
- The logic bench's on-frequency dead loop used to read locked; with the phase check it reads locked only when
  its release phase lies in the zone (6.5 ns out, it did not), and brought into phase it locks after 134
  cycles, as a live loop would: neither check can tell them apart there.
- The driver now takes lock on two polls a lock run apart: it clears lost_lock at the first locked poll and
  returns ok only if the second still reads locked with lost_lock clear. In Verilator against the logic bench's
  model, a dead loop 0.2 % off returns timeout.

clk_out's gate (clkgate)
------------------------

auto_recal moved the band in the same cycle that locked fell, so clk_out ran through the trial bands, up to
45 % above the target, with one reference cycle of warning (finding 33). ``clkgate`` sits behind outbuf's
clk_out instance: two dfrtp_1 clocked by the converted clock take gate into its domain, and the kit's clock gate
dlclkp_4, whose latch is open only while the clock is low, drives clk_out.

- First attempt, both flip-flops cleared by gate: it passed the crossing deck's eight gate phases, but a sweep
  of gate's fall in 12.5 ps steps at tt found a runt of 0.33 period. Clearing the second flip-flop at once let
  en fall just before the clock's rise, where the latch closes while its output still falls. Kept: only the
  first flip-flop is cleared by gate, the second samples it, so en moves a clock-to-q after the rise (0.12 to
  0.24 period over the crossings). gate low stops clk_out after at most the next pulse (1.3 periods), gate high
  starts it on the third rising edge (3.0 periods). The deck checks en's phase at every gate edge, since eight
  phases cannot find a 12 ps window; on the first attempt's netlist that check fails.
- The gate was first drawn inside outbuf, in both instances. The ring sees only outbuf's input pair, so the
  loads stay equal without it in the divider's instance; there it added 82 transistors to every deck with the
  oscillator (the ring bench printed about 20 % more CPU) and its delay and noise to the feedback path. It now
  is a block of its own in the clk_out path only, and outbuf is unchanged.
- By clkgate's crossing deck (outbuf and clkgate schematics, clkbuf_4 and 20 fF as load, 800 MHz, commit
  7527481): duty 49.0 to 54.5 % (54.5 % at ss, −40 °C), swing 1.80 to 2.04 V, narrowest pulse 0.49 period,
  clk_out at most 1 mV while gated, at every corner and crossing; outbuf and clkgate draw 240 µA at tt, 43 µA
  of it clkgate's. With the ring stopped, the converted clock rests near the converter's trip point and clkgate
  cannot promise a low output; this was not simulated.
- In the logic, clk_gate is a flip-flop high only in run while locked. A start, a DIV write or an auto_recal
  request from run passes a gate-off phase of 4 cycles (preset and rst still low, band and N kept) before the
  bias phase, so the gate has closed before the loop opens; the search then repeats the bias and preset phase
  of a start, so Cint meets vmid with the tail filter shorted. N reaches the divider only outside run. The logic
  bench's gate monitor (the gate open only after a cycle read locked, closed for two cycles before any move of
  band, N or preset) found no fault over its eighteen cases.

Logic bench's band table
------------------------

The loop model of the logic bench took its bands from a smooth law (1.9 GHz to 390 MHz). It now takes the drawn
ring's table from the typical fit (``tb/band_table.svh``, written by ``make band-table`` from the fit's comment
table; a test compares the two). Two cases were written around the law and were rewritten with it: the failing
calibration now makes the slowest band 30 % fast (with the table, 30 % over every band at N = 8 left band 50
within reach), and the neighbour check is exercised at the table's largest step (bands 15 and 16, 7.8 %), where
the law's fast end had 6 %.

Bring-up deck repaired
----------------------

The first d_cosim run of the bring-up code kept band 19 where band 11 is nearest 800 MHz, and read locked in a
band out of reach. d_cosim holds every logic output at zero until the logic's first edge, so at the operating
point en, preset and rst are low and vprop floats: Newton landed on the second root of Rp's resistor expression
(vprop 2.69 V, vcm −0.88 V, Rp's midpoint −46.7 V), which preset never broke, and the Verilog-A ring added
kv_lo·(vprop − vcm) without limit, +197 MHz (design review, finding 31).

- The deck is steered as the loop deck is: gmin stepping in steps of 2 with 1 TΩ from every node, gm's
  nodeset, vmid and vint from mid-supply, and vprop, vcm and Rp's midpoint set there. It fails when the
  operating point puts vprop − vcm or vint − vmid beyond 30 mV or any level, Rp's midpoint among them, outside
  the rails; at the search's end (the last instant preset is high) when vprop − vcm or vint − vmid exceeds
  10 mV, or the band kept is not within one of the fit's nearest band; when a trial of the search differs from
  the binary search on the fit's law while the count decides clearly; and when clk_out gives an edge before the
  logic opens its gate. In the short runs of the repaired deck the operating point read vprop − vcm 0 mV, vint −
  vmid 1.5 mV and Rp's midpoint 0.90 V.
- The behavioural ring's low-gain input is limited as the drawn pair saturates. Stepped over ±0.8 V at tt, the
  drawn ring stops following at about −0.45 V (where the pair's vprop side turns off), with its gain rising to
  about 1.8 times the small-signal gain on the way, and compresses slowly to a stop at about +0.65 V: +57 and
  −76 MHz at most. A plain clamp missed the sweep by 20 to 25 MHz, because of that rise; a clamp with a bend
  per side fits within 1.5 to 3.5 MHz. With the bend in, the card's kv_lo at the ±50 mV secant counted the
  bend twice and the behavioural gain read 5.0 to 5.6 % high; the card now holds the slope at zero that gives
  the measured secant through the limit (+1.3 to +2.5 %). The fit bench fails where the drawn ring still
  follows at either end of the sweep, where a clamp lands on its grid's end, or where the limit misses a level
  by more than a tenth of the largest move. Fits of 23 December (drawn ring's merged extraction, every other
  block's schematic): worst band error 1.09, 0.62 and 1.07 % at tt, ss and ff, 630 to 700 CPU-s each.
- The transistor ring does not start by itself from the operating point, so the deck carries the power-up
  bench's steady 0.2 µA pull on one ring node.
- Two make runs started together once rewrote the shared header while the other read it; the headers,
  start-up file and cells are now built before the runs start.

CI with lockdet and clkgate
---------------------------

- The clean-clone CI of fc14247 failed on lock_mismatch's sample 4: both tuning trials found the ring in a slow
  state (461 and 507 MHz where about 800 MHz was due), and the bench stopped on the tuning gain it read. lockdet
  had been placed after the detector and clkgate after outbuf, so every device after them drew other mismatch
  values from the same seed. Both now come last in the loop subcircuit, every other device draws what it drew
  before, and the bench alone (``signoff sim``, tt, five samples) gave 40.9, 50.3, 82.3, 41.0 and 113.4 ps
  against 43.8, 47.2, 86.8, 43.1 and 109.1 ps in the run of dc0f02f. The ring's slow state at a tuning trial's
  operating point, met before at sample 5, is a weakness of that deck's start, not mended.
- The loop decks grew by 242 transistors (lockdet 160, clkgate 82) beside about 700, and with three long
  bring-up runs beside the CI its loop bench printed 1946, 3086 and 1882 s at tt, ss and ff. The ss figure
  passes the 30 minutes a corner. lockdet's chains (96 transistors) were the part to cut (below).
- Alone on the machine the loop bench at tt still took 2382 CPU-s (commit 5d38df7, extracted ring, other blocks
  schematic). Four 300 ns copies of that loop deck run side by side gave 215 CPU-s as built, 172 without lockdet, 212 without clkgate and 145 without
  either: lockdet cost about a fifth of the deck.
- Two delays with fewer devices were tried in lockdet's crossing deck (schematic, the schematic pfd driving it)
  at all seven corners and crossings. A slow
  inverter (an nfet of L 1.9 µm into 39 fF of MIM, then inv_1; four transistors a path) spread from 1.10 ns
  (ff, -40 °C) to 3.78 ns (ss, 125 °C) against 1.60 to 2.74 ns for the cells, and missed the 0.5 to 1.9 ns zone
  at both ends (0.15 and 2.30 ns). An RC of high_po and MIM was judged from the kit's corner cards: R moves
  ±14 % and C about ±15 % with the low and high passives, more than the 1.5 : 1 that the zone allows between
  fast_high_passives and slow_low_passives; it was not drawn.
- Kept: one chain for both inputs. The or of ref and div_out rises at the earlier edge; the chain delays it, and
  one dfrtp_1 samples the or of up and dn there. The pulse starts at the earlier edge too, so wide is set when it
  outlasts the chain, whichever input leads, as before. 88 transistors where there were 160, the cells' tracking
  kept. By the crossing deck (schematic, the schematic pfd driving it, tree of 0189408): clean zone 0.9 ns at tt, 1.1 at ss, 0.7 at ff, 0.8 to 1.2 ns over
  the crossings, equal on both sides, wide clearing 120 to 232 ps after rst. The logic bench's zone is 0.9 ns
  with it.
- The first loop run with the gate (commit 7527481, tt) stopped after its 1284 s transient: the bench asked
  for wide's rising edges in the settled window, and the edge finder fails where there is none, which is the
  wanted case. ``measure edges --none-allowed`` now prints a count of 0 there, and only the gate and phase-check
  counts use it; a missing clock elsewhere still fails.
- Trying to speed the model bench's pump-compliance sweep at ff (181 s, against 16 s at tt, with 381 fallbacks
  to gmin stepping) by a larger DC iteration limit (itl2 300) made it slower (430 s); not kept.

- The clean-clone CI of 5d38df7 failed the lock at tt: the loop bench read a phase drift of 21.8 ps over its
  window (20 ps allowed), and so printed no spur, static phase error or power there. The bench alone repeated it
  to the digit. Cycle by cycle, the phase error sat near 5 ps from 0.5 to 1.0 µs after release, climbed to
  12 ps by the window's start at 1.5 µs, jumped to 31 ps within its first 0.2 µs and stayed flat from 1.8 µs on;
  the integral path's balance lies 30 to 40 ps from the linear loop's, and the gap closes on the slow root,
  Kp/Ki = 0.51 µs at tt. The window now opens 0.7 of that time later than the linear loop's settling time. With
  it (and lockdet's shared chain) the bench alone (``signoff sim`` on the tree of 0189408 before its
  operating-point check; extracted ring, other blocks schematic) gave a drift of 5.2 ps at tt (window from
  1.82 µs), 6.2 ps at ss (3.86 µs) and 1.1 ps at ff (1.38 µs), in 2232, 3107 and 2000 CPU-s; the CI run of
  8a411ed printed the same figures.
- In the next lock_mismatch run (the same changes, tt) sample 1 stopped: both tuning trials read about 520 MHz
  where 800 MHz was due. The preset deck's operating point at band 11 lay on a false root of the kit's resistor
  expressions, the bias block's divider at -14.6 kV and the ring's low-gain line at 215 V, while vmid, vcm, vint
  and vprop, which the deck checks, read right. Its transient recovered within a few nanoseconds to a ring too
  fast by a third, so the bench moved to band 26, whose preset deck met the same false root and read 796 MHz;
  the trials then started sound and found band 26 at 520 MHz. Direct Newton, or gmin steps of 3 or 10, found
  the true root. Every transistor loop deck now reads its initial solution from the log and runs once more with
  gmin steps of 3 if any node lies beyond the rails by 0.3 V, and stops if one still does. The slow states met
  before, at sample 5 and at sample 4 in the CI run of fc14247, bore the same sign (trials about a third slow),
  but their logs were not kept, so whether they began on the same false root was not checked.
- The first clean-clone CI with that check (commit 0189408) stopped in pytest: the operating-point tests stand
  in for ngspice with a log that held no initial solution, and the new check fails on such a log, as it should.
  The stand-in now prints one; four cases cover a false root run again, a sound start run once, a false root
  on both runs, and a log with no solution.

Loop bench, two-run form (not in this release)
----------------------------------------------

A version of the loop bench in the specification's two-run form (settling run with the behavioural ring and
divider fitted at the corner, then transistors started in lock) passed every loop row at tt in 657 CPU-s on the
schematic, but its settling run missed the 20 ps drift test at ff, so it is not in this release. Met on the way:

- ngspice ignored an OSDI model card written with parentheses, ``.model ring_va ring_osc(f0=...)``, without a
  warning, so the behavioural loop of the first release ran the Verilog-A defaults. Written without
  parentheses, the card takes its values.
- The XSPICE divider's events cut ngspice's steps at every clock edge, so the behavioural loop cost as much as
  the transistor loop (0.42 against 0.40 CPU-s a simulated ns at tt). A B-source counting the ring's phase
  takes 0.13 to 0.15, but its edge gets two 50 ps points, about 25 ps of error, which failed ff.
- The driver's reference wrote edge times to 5 digits, so an edge rounded to 100 ps after 1 µs, and the
  transistor loop's window (2.3 to 2.97 µs) carried up to ±50 ps from it. It now writes 12 digits. At ss on
  the drawn ring this was not what failed the lock test: the phase still drifted 26.6 ps over the window
  (27.9 ps before).

CPU of the loop decks (this release)
------------------------------------

The clean-clone CI run of 8a411ed printed 292 CPU-minutes against the budget's 180, the loop bench 141 of them.
Three changes, each run with ``signoff sim`` on the tree of 883bcb5 with them (extracted ring, other blocks
schematic; loop at tt, ss and ff and lock_mismatch at tt, four benches and two bring-up runs at once on eight
cores):

- The release lag's limit rises from 1.5 to 2 ns. A 2 ns pulse of the proportional pump at N = 16 (115 µA after
  its charge gain) into Rp ‖ Cp (18.3 kΩ, 0.31 pF) moves vprop about 0.63 V, an estimate from those values,
  inside the pump's compliance at tt (0.68 V up, 0.66 V down). tt and ff want 1.96 and 1.82 ns, so their slow mode is no
  longer excited: the windows open at 1.02 and 1.04 µs, not 1.82 and 1.38. tt: locked, drift 2.3 ps, static
  phase error 48.6 ps, spur −54.3 dBc, power 9.47 mW, agreement 9.6 %, 1453 CPU-s (2592 in the CI run). ff:
  drift 1.2 ps, 31.0 ps, −56.0 dBc, 13.4 %, 1534 CPU-s (2476). ss wants 9.7 ns and stays clamped (window from
  3.82 µs, drift 6.3 ps, 31.7 ps, −63.4 dBc, 10.1 %, 2543 CPU-s against 3407).
- The transistor loop decks use KLU. A 300 ns copy of the loop deck at tt took 105 CPU-s against 129 with
  Sparse 1.3, with the same operating point and 47,223 against 47,202 iterations. Device loading is three
  quarters of either, so the solver cannot give more. The decks have no .noise, which KLU breaks.
- The false-root check moved to the right depth. The deck was read only after its whole transient had run, so
  where it fired (lock_mismatch sample 1 at tt) the transient ran twice. ngspice now runs line-buffered under
  the bench, which stops it as soon as its initial solution shows a node beyond the rails. Such a run counts
  the CPU it had used. With KLU, sample 1 at tt did not meet the false root in this run (46.3 ps, no rerun), so
  the stop was seen only on a test deck (a node held at 5 V) and in the tests' stand-in. In the clean-clone CI
  run of 6698448 no loop deck met a false root either. Its lock plot shows vprop pulled 0.6 V below vcm by the
  first pulses after release at tt, against the pump's −0.66 V compliance on that side.

lock_mismatch at tt printed 519 to 548 CPU-s a sample (371 to 606 in the CI run), its static phase errors
46.3, 49.8, 81.7, 44.9 and 111.2 ps. The machine's load moves these figures: lock_mismatch's coarse search, a
deck that did not change, read 34 to 42 s a sample here against 22 to 33 s in the CI run, so the CI run of this
release is the measure of the budget. That run (clean clone of 6698448, beside the two bring-up runs) printed
219 CPU-minutes (189 for the benches, 30 for the faults), against 292 in that of 8a411ed; the loop bench 1541,
2770 and 1691 CPU-s at tt, ss and ff.

- Two bring-up targets started at once (``make bringup-behav`` and ``make bringup-transistor``) both rebuilt
  ``build/behav/cells.spice`` through the same ``.part`` file; one deck read a half-written netlist and ngspice
  stopped on "Missing }". Fix: the shared prerequisites (the cells, the d_cosim library, the model's lock time)
  are built by one make call first, then the two targets run. Since 24 December each of the behavioural loop's
  shared files (the cells, the corner headers, the start-up file) is written under a part name of its own
  process and moved in place, so two targets started at once no longer write the same file; the headers and the
  start-up file it writes are byte for byte those of the recipe before (compared at tt, ss and ff), and so are
  the cells (compared on the bring-up run's inputs).

ss loop with the lag unclamped (tried, not kept)
------------------------------------------------

The ss loop is the largest item of the CPU budget because its preset error (1.66 % in band 5) wants a release
lag of 9.65 ns and the 2 ns limit leaves the slow mode to decay before the window (from 3.82 µs). One run tried
the wanted lag in full (``signoff sim`` of the loop bench at ss on the tree of 9382568 with the limit at 10 ns,
extracted ring, other blocks schematic, beside a clean-clone CI run and the transistor bring-up; 1679 CPU-s):

- The proportional pump left its compliance at once: vprop fell from 0.853 V to 0.089 V within the first
  0.1 µs and came back by 0.35 µs, where the phase error crossed zero.
- The phase then overshot to +172 ps at 0.43 µs and decayed on the slow root, 169, 122, 89, 56, 41 and 18 ps at
  0.51, 0.75, 0.99, 1.23, 1.55 and 1.79 µs, a time constant of about 0.6 µs against Kp/Ki = 0.67 µs. The
  saturated pulse leaves the slow mode that the lag was meant to avoid.
- The window the linear loop gave (from 1.24 µs) drifted −42.6 ps, so the run read not locked; spur, static
  phase error and power were not printed. The step comparison read 11.5 %.

A lag past the pump's compliance does not shorten the ss run: the window would have to open near 2 µs, and the
linear loop cannot say when. This is the first recorded attempt at the ss loop's CPU; the 2 ns limit stays.

ss loop with a 4 ns lag (tried, not kept)
-----------------------------------------

A second run put the limit at 4 ns, twice the pump's compliance at tt by the estimate from Ip, Rp and Cp
(``signoff sim`` of the loop bench at ss on the tree of 9382568 with that limit, extracted ring, other blocks
schematic, beside the same runs; 2650 CPU-s against 2830 for the 2 ns limit in the CI run beside it). The
linear loop's window opened at 3.66 µs (3.82 µs at 2 ns): locked with no slip, drift 6.4 ps, static phase error
31.7 ps, spur −65.1 dBc, power 7.22 mW, step agreement 10.3 %. The pulse saves 0.16 µs of 5 µs, about 6 % of
the corner's CPU, while the pump runs past its compliance, where the linear loop that sets the window no
longer holds. Not kept: the slow mode is the loop's own (Kp/Ki = 0.67 µs at ss), and the release lag cannot
remove it within the compliance. This is the second recorded attempt at the ss loop's CPU.

ss loop in the two-run form with a phase-driven divider (tried, not kept)
-------------------------------------------------------------------------

The specification's two-run form at ss, on branch two-run (commit a71acd5, not in main): a settling run with the
behavioural ring fitted at ss, its phase brought out as a pin, and a divider whose edge is a tanh of that phase,
0.1 cycle wide, buffered by the divider's own output inverters (a sharp edge had cost 25 ps at 50 ps steps in
the first two-run attempt, above); its lead fitted on a start run so that div_out rises the divider's delay
after its clock at 800 MHz. Then the transistor loop started in lock (vint from lock_mismatch's tuning, the
feedback placed at the settling run's mean phase error), whose 33-cycle window gave the rows, with the 1 ns step
and the ten cycles after it for the count and the sign of the correction. The form is chosen where the one-run
window would open more than 2 µs after release, so tt and ff keep the one-run form. Extracted ring, other
blocks schematic. One ``signoff sim`` at ss ran the preliminaries and the settling run and then stopped at the
divider's delay check (2 ps, too tight); the transistor half was then run alone with signoff's header, cells
and start-up file, so the form has not run end to end in one bench.

- Settling run: locked, no slip, 33 cycles, drift −5.8 ps, worst 33.5 ps, charge slope 1.03, window from
  4.0 µs (the behavioural ring's preset error 1.77 % against 1.66 %), 1055 CPU-s for 4.69 µs at 50 ps steps
  (0.225 CPU-s a simulated ns: both outbufs, clkgate and clk_out's load stay transistors at 800 MHz).
- Run in lock: static phase error 30.5 ps (31.7 one-run), spur −64.8 dBc (−63.4), 7.23 mW (7.22), agreement
  10.2 % (10.1), drift 4.5 ps; the ten cycles after the step held ten divided edges with a charge slope of
  +0.97; 675 CPU-s for 1.48 µs. In lock div_out rose 6.7 ps later than the fit's delay, which is read with the
  detector held in reset.
- The corner's decks sum to about 2095 CPU-s against 2830, still past the 30 minutes. At ff the divider fit's
  two start runs disagreed by 5.3 ps at 50 ps steps, so its settling run was not started.

Not kept: the saving (about 12 CPU-minutes) leaves ss past 30 minutes and the budget past 180 CPU-minutes, and
the form is not yet whole at ff. The behavioural view of ``make behav-loop`` was found to start on a false root
at ss (vcm 0.33 V, vprop 2.62 V), which its operating-point check stops; it is unchanged. This is the third
recorded attempt at the ss loop's CPU; ci_cpu_budget stays pending with both figures.

Phase check blind to lags (lockdet)
-----------------------------------

- lockdet clocked its flip-flop from the OR of ref_in and div_out, delayed by one chain. At N = 16 the divider's
  output is high for only 2.45 ns (the divider schematic at 800 MHz, tt), so once fb lags by more than ref's
  10 ns high time the OR rises twice a cycle and the second edge samples the ended pulse and clears wide; leads
  have the same gap. The new crossing deck on the old block at tt read lags of 10.5 to 18.5 ns and leads of 10.0
  to 18.0 ns clean, as the review found.
- The window now opens at the rise of the detector's own pulse (up or dn), once a cycle at the earlier edge: a
  dfrtp_1 clocked by the pulse raises ``open``, three clkdlybuf4s50_1 and one clkdlybuf4s25_1 delay it to
  ``sample``, which clocks the dfrtp_1 that samples the pulse and clears ``open`` through an inv_1. The chain
  carries a level, not the pulse: a clkdlybuf4s50_1 chain shrinks a pulse by 50 to 100 ps a cell, and three
  cells swallowed 0.4 ns pulses at tt. ref and fb stay as ports, unused, so the loop's instance is unchanged; 98
  transistors against 88.
- The first trim (two 0.4 ns cells and one 0.25 ns) gave a 0.53 ns zone at tt; one more 0.4 ns cell gives 0.93 ns
  lagging and 0.87 ns leading.
- The crossing deck (``make crossings``; schematic pfd and lockdet, fb from the divider's output stage fed with
  the high time that the divider schematic gives at that crossing, lags and leads from 0 to 19 ns in 0.05 ns
  steps to 1.6 ns and 0.5 ns beyond, wide read 0.1 ns before the reference edge where the synchroniser samples;
  tree of 7d4f0ad) gives zones of 0.93 / 0.87 ns at tt, 1.18 / 1.12 at ss (125 °C, 1.71 V), 0.72 / 0.68 at ff
  (-40 °C, 1.89 V) and 0.78 to 1.29 ns over the four other crossings; everything beyond the zone reads wide out
  to 19 ns on both sides, 180 to 220 CPU-s a crossing. At ss a 19 ns lead leaves fb 1 ns after the previous
  reference edge, which falls in the detector's reset and is lost, so the detector reads a 1 ns lag: the same
  phase seen round the cycle. The deck steps at most 200 ps with ``trtol=1``; with the default tolerance the pulse
  read about 50 ps long, and with it the zones match a 20 ps-step run at tt.
- The logic bench's model takes these six zones (``tb/lockdet_zones.svh``). Its lone-step case now adds a step
  0.3 ns beyond each corner's wider zone, since the 1 ns step stays inside the ss zone and reads no wide there.

Dead loop at ss, 0.1 % off
--------------------------

With the measured zones, the logic bench's dead loop 0.1 % slow at ss (zones 1.18 and 1.12 ns, 2.30 ns in all)
has a longest clean run of 153 cycles (121 at tt, 93 at ff), past the 131 that locked needs (logic bench on
commit after 7d4f0ad, ``signoff sim`` of the logic bench). locked was not seen, because the count since release
reached a difference of 2 inside that run and restarted it; that depends on where the run falls against the
count, so it is not a margin. The case judges only that locked is never seen, and prints the run. A zone sum
under 2.6 ns is what 0.1 % needs (131 cycles of 20 ps), and the zone grows with the slow corner's cell delays.
Not mended in this release: the fixes are a window that tracks the detector's reset pulse across corners, or a
longer lock run (256 cycles would add 2.6 µs to the logic's lock time).

Dead loop on transistors
------------------------

``make dead-loop`` runs the transistor loop at tt (the drawn ring's merged extraction, every other block's
schematic) with both pump codes at 0, released from preset at 100 ns at band 10 (free-running 825.5 MHz), against
a reference 1 % faster than the free-running divided clock for 105 cycles and then 1 % slower for 105, so that
the phase walks 0.2 ns a cycle through the whole cycle, lagging and then leading. At each of the logic's samples
(the first reference edge after a window of the phase check has closed) the bench reads wide and the offset of
the pair that opened the window, wrapped into half a cycle each side, and fails if wide reads clean beyond the
zone plus 0.3 ns, if a level lies between 0.2 and 0.8 of the supply, if the walk misses either half of the cycle,
or if the longest clean run reaches the 128 cycles of the lock run. Run of 24 December on the tree of 6018678
(lockdet of 7d4f0ad, zones 0.93 / 0.87 ns), beside the CI run of 2ef1228: 200 samples, offsets from −9.76 to
+9.73 ns; 175 beyond the zone plus 0.3 ns, every one wide; 19 clean, all between −0.90 and +0.94 ns; no level
undecided; longest clean run 12 samples; 2220 CPU-s. The same deck on the old lockdet was not run; the old
block's blind stretch was shown by lockdet's crossing deck.

Transistor start-up past a session
----------------------------------

``make bringup-transistor`` (the lock plan of the C driver and ``clockgen_ctrl`` in d_cosim around the transistor
loop at tt, from power-up) has been started in four sessions and has never ended in one. ngspice prints nothing
of a transient's progress in batch mode, so until now how far a run had come was not known.

- Progress read from the running process: its memory scanned for the saved time vector (a run of increasing
  doubles), on the run of 25 December on the tree of 75417c7 (extracted ring, other blocks schematic, Sparse 1.3, beside the helpers' bench runs and
  then the CI run of 9bb13f1): 6.04 µs of loop time after 97 CPU-minutes, 6.44 µs after 101, 7.05 µs after
  110, with 36 to 38 saved time points a simulated ns. That is about 1 CPU-s a simulated ns, against 0.56 for
  the loop bench's own loop deck at tt (1281 s for its 2.28 µs in the same CI run, 35 ps steps, KLU).
- A profile (``perf record`` on the running process for 20 s) put 93 % of the samples in ngspice itself and the
  rest in libm; the Verilator model, the bus master and the C driver cost little. ngspice carries no symbols
  here, so the share of the device models, the solver and the event-driven bridges is not known.
- At that rate the lock plan's 23.4 µs (the behavioural run's length, locked at 22.46 µs) need about 6.5
  CPU-hours, and a session lasts five. ngspice cannot carry a transient from one session to the next, and each
  ngspice run here takes one thread. The run was stopped at 7.05 µs.
- Change: the start-up deck's transistor view takes KLU, as the loop decks do (the behavioural view keeps
  Sparse 1.3, on which its recorded runs were made). A short run with it (``make bringup-transistor
  BRINGUP_STOP_US=7.1`` on the tree of 75417c7 with this deck, 25 December, beside the CI run of 9bb13f1 for
  its first 48 minutes and alone after) passed every check of its start: operating point vprop − vcm 0 mV,
  vint − vmid 1.5 mV, Rp's midpoint 0.90 V; en at 0.66 µs, bias to 3.66 µs; trials 32, 16 and 8 on transistors
  at 428.6, 653.9 and 876.5 MHz against the fit's 428.0, 657.5 and 883.0; no clk_out edge, wide never set. It
  took 5221 CPU-s for 7.1 µs (0.74 a ns; 5.98 µs after 75 CPU-minutes against 97 for 6.04 µs without KLU), and
  about 0.61 a ns alone, so the whole plan would take about 4 to 4.8 CPU-hours: within a session only if it is
  started first and little else runs beside it.
- Not done: the whole run with KLU. It was not started here because the session had about an hour and a half
  left when the short run ended.

Jitter: a shared device through both lines
------------------------------------------

The jitter bench booked each device on the ring's shared lines to one line, chosen at the first point of the
noise sweep (10 kHz), and gave that line the device's whole PSD (design review, finding 41). The bias ladder's
pieces about vsw went to the tail line, while above 1 MHz their path through vsw, the replica amplifier and vbp
into the loads is the larger by far.

- A device reaches the ring through both lines from one source, so their parts add with their phase. The ring
  follows ``df = a_t dI_tail + a_l dI_load``. a_l is the load line's slope over the probe load's
  transconductance, with the tails fixed, as before. The ictl step gives a_t g_tail + a_l g_follow, where
  g_follow is the replica's answer on the load current; the bench used to take all of it as a_t, which is
  right only for a device booked to one line. a_t is now that step less the following, 1.9·10¹¹ Hz/A at tt
  against 9.8·10¹¹ before: most of the tail line's tuning goes through the replica and the loads (design
  review, finding 42).
- Two noise analyses join the frozen ring's deck: v(probe_load) and v(probe_load) − v(probe_tail), both from a
  current into ictl. The first gives g_follow (1.89 at tt, 1.86 at ss, 1.92 at ff); the second gives each
  device's ``|H_load - H_tail|^2``, whose difference from ``|H_tail|^2`` and ``|H_load|^2`` is the two paths'
  cross term. So each device is booked as ``|a_t H_tail + a_l H_load|^2 S`` at every point, exact within the
  two-line model, with no bound between the larger path and the sum of magnitudes left open. The deck then runs
  13 noise analyses in place of 11 (about 1.2 CPU-s more of the deck's 8.0 at tt).
- That total is shared between the lines in proportion to each path's own part, so a device on one line stays
  there and a device on both goes mostly to the larger path at each point. The sources keep their form (a
  current on the tail or load line with its Hz/A); the model reads them as before.
- The gains are read at 10 kHz, where the lines' transfers are real: the combined probe's gain matches
  g_tail + g_follow to 3·10⁻⁸ or better at every corner, and the bench fails above 5 %.
- A test gives the booking a deck of six passive elements and the probes, with one noisy resistor on a tail
  line (a 1 MHz low pass, larger at 10 kHz) and a load line (a divider lifted above 10 MHz, larger at 100 MHz).
  The bench's old booking put all of it on the tail line and gave 4·10⁻⁵ of its frequency noise at 100 MHz.

Estimate of today's design (``signoff sim signoff/clockgen.toml jitter --corner X``, the code of commit
8e9f2ae, run on its tree before the commit; extracted ring, other blocks schematic, loop at its present
bandwidth, N = 16). "Before" is the old booking applied to the same runs' plots through the model; at tt it
gives the 19.13 ps of a run of 75417c7 itself (293 CPU-s).

.. list-table::
   :header-rows: 1

   * - corner
     - jitter before, ps
     - jitter, ps
     - bias block, ps
     - ring tail line, ps
     - ring load line, ps
     - CPU-s
   * - tt
     - 19.13
     - 19.31
     - 6.02 → 6.65
     - 11.40 → 2.69
     - 11.38 → 15.87
     - 265
   * - ss
     - 21.22
     - 21.36
     - 7.80 → 8.49
     - 11.75 → 4.03
     - 11.78 → 16.05
     - 248
   * - ff
     - 18.48
     - 18.67
     - 4.76 → 5.39
     - 11.50 → 1.52
     - 11.82 → 16.44
     - 278

By device (each run's plots through the model, both bookings), what moves is the bias ladder about vsw: at tt
its high_po pieces XRH7 to XRH12 rise from 0.03 to 0.04 ps to 1.13 to 1.15 ps each (about 1.4 ps at ss), its
xhigh_po pieces XRX7 to XRX12 from under 0.005 to 0.11 ps, and its enable switch XM3 from 0.005 to 0.17 ps. Every
other device moves by 0.1 ps or less at tt and ss. The ring's own shared
devices now stand mostly on the load line, where the replica carries them; their sum over both lines moves by
under 0.1 ps. The review's own recomputation read +0.27 ps at tt and +0.35 ps at ss; it was not repeated here.

Load filter: the model's design point
-------------------------------------

The replica turns a change of tail current into a change of load resistance, so most of the ring's tuning, and
of every shared line's noise, reaches the ring through vbp (design review, finding 42). The plan puts the ring's
eight loads behind a low-pass from vbp and keeps the replica's own load on the fast vbp. Nothing of the circuit
has changed yet: the figures below are the model's, with the params of the named bench runs.

Split. The jitter bench's tuning run now gives the load line's share of each control step: the change of the
load line's level over the step, read over the same windows as the frequency's change (the last four cycles
before the step and the last third of its hold), times the ring's slope against the line with the tails fixed
(hz_per_v_load_line), over the step's frequency change. No transient was added. The shares and the slope go into
the bench's params. ``signoff sim signoff/clockgen.toml jitter`` at each corner on the sources of commit 26cb804,
schematic blocks and the drawn ring's merged extraction:

======  ==========  ==========  ===========  =================  ==========  ======
corner  ictl share  vint share  vprop share  load line, MHz/V   jitter, ps  CPU-s
======  ==========  ==========  ===========  =================  ==========  ======
tt      0.805       0.799       0.797        −746               19.1        277
ss      0.739       0.707       0.714        −553               21.2        269
ff      0.883       0.863       0.914        −857               18.5        310
======  ==========  ==========  ===========  =================  ==========  ======

The design review read 81 % of the ictl step and 77 % of the vprop step at tt, 69 % and 68 % at ss; these
windows give 80 and 80 % at tt, 74 and 71 % at ss. The tails' own share is therefore 20 % at tt, 26 to 29 % at
ss and only 9 to 14 % at ff.

Model. With a ``load_filter`` section (corner and capacitor) and the shares, each control reaches the ring's
frequency through the tails' share at once and through the loads' share over a first-order low-pass at the
corner: a state between the controls and the frequency, so that the discrete-time loop, the step response, the
acquisition and lock time and the jitter all carry the pair (a pole at the corner, a zero at the corner over the
tails' share). In the jitter, load-line sources pass the low-pass; tail-line sources pass the pair at the ictl
share, since the replica turns their change of ictl into a change of vbp as it did the step's; vprop and vint
sources pass their own pair. The filter's resistor, R = 1/(2π·corner·C) with C = 20 pF of MIM, adds 4kTR on the
loads' gates through the same low-pass at the slope against the load line. Both pumps are scaled by one factor,
as units in parallel, and their noise power with their current. Not modelled: the capacitor's return to vdd
(the supply ISF is today's), the bypass switch and its release (finding 39), and Rp scaled in place of the
pumps. Without the section the model is today's: the model bench at tt (``signoff sim signoff/clockgen.toml
model --corner tt``) on the model of commit 75417c7 and on that of 26cb804 gives the same 47 figures
(bandwidth 1.50 to 3.12 MHz, least phase margin 69.5°, lock time 21.2 µs); only cpu_s differs, 197 and 202.

Sweep. ``make design-point`` (outside CI, python/clockgen/design_point.py) sweeps the corner and the pumps'
scale from each corner's params of the model bench (172 CPU-s at ss, 375 at ff, 202 at tt) and of the jitter
bench above, all on the sources of 26cb804: jitter at N = 16 in the jitter bench's band (and, as a bound, with
the tail line's sources left unfiltered), the resistor's share, least and greatest bandwidth and least phase
margin over every N from 8 to 16 and usable band, lock time (no lock: the phase error not held within 100 ps
for 200 cycles inside 120 µs of release), and the pair's settling, the time after a reference phase step at
which the error stays within 1 % and within 0.1 % of the step, worst over every N and band. 2540 CPU-s; four
of its rows recomputed on the model of commit 0d11f4f (with the lead-lag below) agree. The table as generated:

.. generated by make design-point (python/clockgen/design_point.py) from the params of the runs above; run it
   again rather than edit the tables

tt (model, params of the tt runs):

===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========
filter, kHz  pumps  jitter, ps  tail line unfiltered, ps  resistor, ps  bandwidth, MHz  margin, °  lock, µs  1 %, µs  0.1 %, µs
===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========
none         ×1     19.1        none                      none          1.50 to 3.12    69.5       21.2      1.64     2.44
10           ×1     13.7        46.3                      0.85          0.47 to 0.77    37.1       31.6      8.28     12.58
10           ×2     9.0         28.3                      0.41          0.75 to 1.32    52.7       29.0      3.50     9.10
10           ×3     7.2         21.5                      0.27          1.01 to 1.90    60.7       27.7      2.80     7.82
10           ×4     6.2         17.7                      0.20          1.28 to 2.53    65.2       26.7      1.58     6.92
10           ×5     5.5         15.3                      0.16          1.55 to 3.21    67.8       26.0      1.54     6.22
30           ×1     15.2        48.6                      1.38          0.51 to 0.82    26.5       34.7      10.74    17.42
30           ×2     9.5         28.8                      0.66          0.80 to 1.38    45.2       28.8      4.08     5.92
30           ×3     7.4         21.7                      0.43          1.07 to 1.97    55.0       28.0      2.78     5.30
30           ×4     6.3         17.9                      0.32          1.34 to 2.60    60.6       26.5      2.54     4.98
30           ×5     5.6         15.4                      0.25          1.61 to 3.29    64.0       25.9      2.26     4.76
50           ×1     16.5        49.7                      1.68          0.55 to 0.87    20.5       39.3      13.98    20.48
50           ×2     9.9         29.0                      0.78          0.85 to 1.44    39.5       34.8      4.82     7.22
50           ×3     7.6         21.7                      0.51          1.12 to 2.04    50.1       35.1      2.44     4.50
50           ×4     6.5         17.9                      0.38          1.40 to 2.68    56.5       35.6      2.26     4.00
50           ×5     5.7         15.4                      0.30          1.68 to 3.36    60.5       34.2      2.12     3.78
100          ×1     18.9        49.7                      2.05          0.64 to 0.99    15.3       101.1     15.34    23.08
100          ×2     10.7        28.8                      0.94          0.97 to 1.60    31.6       no lock   4.88     7.62
100          ×3     8.0         21.6                      0.61          1.26 to 2.21    41.7       no lock   2.60     4.22
100          ×4     6.7         17.8                      0.45          1.55 to 2.86    48.5       no lock   1.72     3.18
100          ×5     5.9         15.3                      0.36          1.84 to 3.55    53.1       no lock   1.60     2.88
300          ×1     22.1        42.4                      2.10          0.92 to 1.39    18.9       49.0      7.22     10.78
300          ×2     12.2        26.5                      1.06          1.35 to 2.13    26.3       no lock   3.74     5.18
300          ×3     9.0         20.4                      0.71          1.72 to 2.82    31.7       no lock   2.18     3.64
300          ×4     7.4         17.0                      0.53          2.07 to 3.52    35.7       no lock   1.80     2.70
300          ×5     6.4         14.9                      0.43          2.40 to 4.26    39.0       no lock   1.30     2.08
===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========

ss (model, params of the ss runs):

===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========
filter, kHz  pumps  jitter, ps  tail line unfiltered, ps  resistor, ps  bandwidth, MHz  margin, °  lock, µs  1 %, µs  0.1 %, µs
===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========
none         ×1     21.2        none                      none          1.63 to 3.11    69.4       21.7      1.98     3.14
10           ×1     14.4        39.0                      0.60          0.58 to 0.91    52.6       33.0      4.42     11.34
10           ×2     9.8         24.9                      0.30          1.00 to 1.71    64.6       29.8      2.02     8.10
10           ×3     7.9         19.4                      0.20          1.43 to 2.64    68.6       27.9      1.90     6.24
10           ×4     6.9         16.4                      0.15          1.90 to 3.70    67.5       26.6      1.82     4.76
10           ×5     6.2         14.4                      0.12          2.42 to 4.87    65.0       25.5      1.72     2.58
30           ×1     15.2        39.9                      0.98          0.61 to 0.95    46.5       26.4      5.12     7.74
30           ×2     10.0        25.2                      0.48          1.04 to 1.76    60.8       25.0      3.16     6.50
30           ×3     8.0         19.6                      0.32          1.48 to 2.69    65.9       24.5      1.60     5.90
30           ×4     7.0         16.5                      0.24          1.95 to 3.75    66.3       24.1      1.54     5.48
30           ×5     6.3         14.5                      0.19          2.47 to 4.91    64.0       23.9      1.48     5.14
50           ×1     15.9        40.3                      1.18          0.65 to 0.99    41.8       26.5      5.02     8.18
50           ×2     10.3        25.3                      0.57          1.08 to 1.80    57.4       24.0      2.92     5.22
50           ×3     8.2         19.6                      0.38          1.52 to 2.74    63.3       24.1      2.32     4.78
50           ×4     7.1         16.5                      0.28          2.00 to 3.80    65.1       24.2      1.34     4.52
50           ×5     6.4         14.5                      0.22          2.52 to 4.96    63.0       24.7      1.30     4.32
100          ×1     17.5        40.3                      1.43          0.73 to 1.09    35.2       26.8      5.44     8.12
100          ×2     10.8        25.3                      0.70          1.17 to 1.92    50.7       26.1      2.32     4.18
100          ×3     8.5         19.6                      0.46          1.63 to 2.86    57.7       27.4      1.96     3.42
100          ×4     7.3         16.5                      0.34          2.12 to 3.92    61.0       30.2      1.02     3.24
100          ×5     6.5         14.5                      0.27          2.64 to 5.07    60.6       33.4      0.98     3.10
300          ×1     20.5        36.9                      1.57          0.98 to 1.42    31.9       24.5      3.72     6.12
300          ×2     12.2        24.3                      0.81          1.52 to 2.35    39.9       no lock   2.00     3.20
300          ×3     9.4         19.1                      0.55          2.03 to 3.32    45.0       no lock   1.50     1.78
300          ×4     7.9         16.3                      0.42          2.55 to 4.38    48.2       no lock   0.96     1.60
300          ×5     7.0         14.4                      0.33          3.10 to 5.48    50.3       no lock   0.80     1.52
===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========

ff (model, params of the ff runs):

===========  =====  ==========  ========================  ============  ==============  ===================  ========  =======  =========
filter, kHz  pumps  jitter, ps  tail line unfiltered, ps  resistor, ps  bandwidth, MHz  margin, °            lock, µs  1 %, µs  0.1 %, µs
===========  =====  ==========  ========================  ============  ==============  ===================  ========  =======  =========
none         ×1     18.5        none                      none          1.50 to 2.92    64.9                 21.5      1.30     2.22
10           ×1     19.6        91.8                      1.77          0.41 to 0.61    7.1                  87.5      46.84    72.00
10           ×2     11.8        50.3                      0.79          0.59 to 0.90    18.2                 52.7      12.68    18.48
10           ×3     9.1         36.7                      0.51          0.74 to 1.16    25.5                 47.0      7.14     10.54
10           ×4     7.7         29.6                      0.37          0.88 to 1.40    31.0                 42.5      5.00     8.28
10           ×5     6.8         25.2                      0.30          1.01 to 1.64    35.4                 39.6      3.86     5.94
30           ×1     36.1        154.0                     4.65          0.46 to 0.68    -5.6 (17 unstable)   no lock   no lock  no lock
30           ×2     14.3        57.7                      1.42          0.66 to 1.00    7.2                  no lock   30.36    46.08
30           ×3     10.2        39.6                      0.86          0.82 to 1.27    15.3                 no lock   11.18    17.20
30           ×4     8.4         31.2                      0.62          0.97 to 1.53    21.5                 no lock   7.04     9.92
30           ×5     7.2         26.1                      0.48          1.11 to 1.77    26.4                 no lock   4.90     7.32
50           ×1     166.0       639.6                     23.13         0.51 to 0.74    -9.7 (31 unstable)   no lock   no lock  no lock
50           ×2     16.7        63.7                      1.87          0.73 to 1.08    2.3                  no lock   87.50    131.84
50           ×3     11.2        41.5                      1.07          0.90 to 1.38    10.2                 no lock   15.40    23.50
50           ×4     8.9         32.0                      0.76          1.06 to 1.65    16.2                 no lock   8.04     12.72
50           ×5     7.6         26.6                      0.58          1.20 to 1.91    21.0                 no lock   5.74     8.64
100          ×1     43.7        135.3                     5.97          0.62 to 0.89    -10.4 (41 unstable)  no lock   no lock  no lock
100          ×2     21.6        72.0                      2.60          0.87 to 1.29    -0.7 (4 unstable)    no lock   no lock  no lock
100          ×3     13.0        43.3                      1.38          1.08 to 1.62    5.8                  no lock   22.80    33.92
100          ×4     9.9         32.8                      0.95          1.26 to 1.92    10.8                 no lock   10.36    15.54
100          ×5     8.3         27.0                      0.72          1.42 to 2.21    14.9                 no lock   6.48     9.96
300          ×1     69.6        141.1                     7.77          0.92 to 1.32    1.0                  no lock   no lock  no lock
300          ×2     22.9        54.6                      2.49          1.30 to 1.90    5.0                  no lock   20.48    30.72
300          ×3     14.8        37.7                      1.52          1.60 to 2.36    7.9                  no lock   10.40    15.82
300          ×4     11.3        29.8                      1.09          1.86 to 2.77    10.1                 no lock   6.90     10.34
300          ×5     9.4         25.2                      0.85          2.09 to 3.15    12.0                 no lock   5.04     7.72
===========  =====  ==========  ========================  ============  ==============  ===================  ========  =======  =========


Point. The targets: jitter at or under 12 ps at every corner, bandwidth 0.7 to 3.6 MHz over every N, band and
corner, phase margin at least 50° and lock time under the specification's 30 µs. No point of the sweep meets them
at every corner. At tt and ss three points meet all of them (10 kHz with the pumps ×2 or ×3, 30 kHz with ×3);
at ff none holds its margin, because the tails carry only 9 to 14 % of the gain there against 26 to 29 % at
ss: a scale that restores ff's crossover takes ss past 3.6 MHz, and one that keeps ss below it leaves ff's
crossover low and near the integral zero, with the pair's lag added. The nearest low-pass point is a 10 kHz
corner (about 800 kΩ with 20 pF) with the pumps ×3: 7.2, 7.9 and 9.1 ps at tt, ss and ff, bandwidth
1.01 to 1.90, 1.43 to 2.64 and 0.74 to 1.16 MHz, lock time 27.7, 27.9 and 47.0 µs, but a least phase margin of
25.5° at ff (60.7° at tt, 68.6° at ss). The plan's 30 to 100 kHz corner with ×3 to ×4 meets every target at tt
only at 30 kHz; at 50 kHz the lock time is 35 to 36 µs, at 100 kHz the loop does not lock, and ff fails
throughout. With the tail line's sources left unfiltered no point comes under 14 ps, so the filter's gain rests
on the tail line moving the loads as the ictl step did.

One "no lock" entry was examined, tt at 100 kHz ×4: the model found no lock within 20000 reference cycles
(400 µs; 233 s on one core), and with the proportional pump's compliance lifted the same loop settles in 2.3 µs
with vprop moving 8.3 V. There the stronger pump, through Rp, takes vprop past its output range on a large
phase error at release, where the pump stops and the loop does not settle. The other entries were not
examined. A stronger fast path that keeps vprop's swing (more gm_lo at the ring's low-gain input) would not
meet that limit; it was not swept.

Lead-lag. A resistor R2 in series with the filter's capacitor keeps the share R2/(R1 + R2) of the load line
fast above the corner (``load_filter.fast_share`` in the model; R1 + R2 = 1/(2π·corner·C), both resistors' noise
on the loads' gates). At 0.3 the vprop step's fast share becomes 0.44 at tt, 0.50 at ss and 0.36 at ff against
0.20, 0.29 and 0.09, so one scale of the pumps serves every corner, at the cost of that part of the load line's
noise above the corner and of R2's noise. The same runs' params, swept by ``PYTHONPATH=python python3 -m
clockgen.design_point ... --fast 0.3 --filters 10e3 30e3 100e3 --scales 1.5 2 2.5 3 --jobs 1`` (C 20 pF, 390
CPU-s):

.. generated by python/clockgen/design_point.py (options above) from the params of the runs above; run it
   again rather than edit the tables

tt (model, params of the tt runs, fast share 0.3):

===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========
filter, kHz  pumps  jitter, ps  tail line unfiltered, ps  resistor, ps  bandwidth, MHz  margin, °  lock, µs  1 %, µs  0.1 %, µs
===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========
none         ×1     19.1        none                      none          1.50 to 3.12    69.5       21.2      1.64     2.44
10           ×1.5   14.2        22.4                      8.76          1.06 to 2.04    63.9       28.6      1.76     3.44
10           ×2     12.1        18.7                      7.69          1.35 to 2.74    67.6       26.6      1.66     2.82
10           ×2.5   10.7        16.4                      6.98          1.65 to 3.50    69.7       25.0      1.60     2.30
10           ×3     9.8         14.7                      6.47          1.96 to 4.34    69.9       23.8      1.54     2.30
30           ×1.5   12.4        21.4                      5.10          1.08 to 2.06    62.1       25.2      2.60     6.24
30           ×2     10.4        17.7                      4.47          1.37 to 2.76    66.2       24.6      1.54     5.60
30           ×2.5   9.2         15.4                      4.05          1.67 to 3.53    68.6       24.1      1.50     5.08
30           ×3     8.3         13.8                      3.75          1.98 to 4.37    69.4       23.6      1.46     4.68
100          ×1.5   12.1        21.0                      2.86          1.15 to 2.14    56.6       22.9      2.48     3.64
100          ×2     10.0        17.4                      2.49          1.45 to 2.85    61.7       22.0      2.16     3.62
100          ×2.5   8.7         15.0                      2.25          1.75 to 3.62    64.7       22.0      1.18     3.54
100          ×3     7.8         13.4                      2.08          2.06 to 4.46    66.6       22.1      1.14     3.44
===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========

ss (model, params of the ss runs, fast share 0.3):

===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========
filter, kHz  pumps  jitter, ps  tail line unfiltered, ps  resistor, ps  bandwidth, MHz  margin, °  lock, µs  1 %, µs  0.1 %, µs
===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========
none         ×1     21.2        none                      none          1.63 to 3.11    69.4       21.7      1.98     3.14
10           ×1.5   14.6        22.7                      7.59          1.25 to 2.25    68.7       27.4      2.06     2.90
10           ×2     12.5        19.2                      6.72          1.64 to 3.13    69.1       25.1      1.94     2.92
10           ×2.5   11.2        17.0                      6.14          2.07 to 4.11    67.0       23.6      1.84     2.92
10           ×3     10.3        15.4                      5.74          2.53 to 5.14    64.6       22.7      1.74     2.90
30           ×1.5   13.3        22.0                      4.41          1.26 to 2.27    67.4       25.5      1.90     6.26
30           ×2     11.3        18.5                      3.90          1.66 to 3.15    68.5       24.8      1.82     5.50
30           ×2.5   10.1        16.3                      3.56          2.09 to 4.12    66.6       24.2      1.74     4.84
30           ×3     9.2         14.7                      3.32          2.55 to 5.16    64.3       23.7      1.66     4.00
100          ×1.5   13.2        21.7                      2.47          1.33 to 2.34    63.4       22.8      1.50     4.14
100          ×2     11.1        18.3                      2.17          1.73 to 3.22    66.1       22.5      1.44     3.98
100          ×2.5   9.8         16.0                      1.98          2.16 to 4.19    65.0       22.5      1.38     3.78
100          ×3     8.9         14.5                      1.84          2.62 to 5.22    63.0       22.2      1.34     3.60
===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========

ff (model, params of the ff runs, fast share 0.3):

===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========
filter, kHz  pumps  jitter, ps  tail line unfiltered, ps  resistor, ps  bandwidth, MHz  margin, °  lock, µs  1 %, µs  0.1 %, µs
===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========
none         ×1     18.5        none                      none          1.50 to 2.92    64.9       21.5      1.30     2.22
10           ×1.5   15.1        24.6                      10.15         0.98 to 1.70    51.7       27.7      2.48     4.72
10           ×2     12.8        20.3                      8.83          1.20 to 2.18    57.1       25.9      2.10     2.86
10           ×2.5   11.2        17.6                      7.95          1.42 to 2.69    60.8       24.4      1.72     2.28
10           ×3     10.2        15.6                      7.30          1.65 to 3.23    63.5       23.3      1.16     2.16
30           ×1.5   12.8        23.4                      5.94          1.00 to 1.73    49.1       24.8      2.48     5.36
30           ×2     10.6        19.2                      5.15          1.22 to 2.21    54.9       24.0      2.16     5.08
30           ×2.5   9.3         16.4                      4.62          1.45 to 2.72    59.0       23.5      1.88     4.66
30           ×3     8.3         14.5                      4.24          1.67 to 3.26    61.9       23.2      1.56     4.28
100          ×1.5   12.4        23.2                      3.37          1.08 to 1.83    42.0       25.6      2.94     4.78
100          ×2     10.1        18.8                      2.90          1.31 to 2.32    48.6       23.2      1.94     3.62
100          ×2.5   8.7         16.1                      2.59          1.54 to 2.83    53.4       22.8      1.78     3.28
100          ×3     7.7         14.1                      2.37          1.77 to 3.38    56.9       22.6      1.66     3.06
===========  =====  ==========  ========================  ============  ==============  =========  ========  =======  =========

Two more sweeps of the same params: fast share 0.3 with C 50 pF (corners 10, 30 and 100 kHz, ×2 and ×2.5, 217
CPU-s) takes the resistors from 3.9 to 5.2 ps down to 2.5 to 3.3 ps at 30 kHz ×2, for 9.8, 10.9 and 9.9 ps at tt,
ss and ff; fast share 0.2 with 20 pF (30 and 100 kHz, ×2 to ×3, 218 CPU-s) meets every target at 30 kHz ×2.5 only
(8.8, 9.6 and 9.2 ps, bandwidth 1.20 to 3.43 MHz, least margin 51.0° at ff, lock time 24.6 µs at most).

Point chosen: the lead-lag with a 30 kHz corner, fast share 0.3 and C 20 pF (R1 about 186 kΩ, R2 about 80 kΩ of the
resistor mix), the pumps ×2. By the model it gives 10.4, 11.3 and 10.6 ps at tt, ss and ff (the resistors 4.5,
3.9 and 5.2 ps of them), bandwidth 1.22 to 3.15 MHz over every N, band and corner, least phase margin 54.9° (ff),
lock time 24.6, 24.8 and 24.0 µs, and the pair's settling to 1 % of a phase step within 2.2 µs, to 0.1 % within
5.6 µs. The reason: it is the one point of the 0.3 sweep that meets the 12 ps, the 0.7 to 3.6 MHz, the 50° and the
30 µs at every corner, with some margin on each; of the other sweeps, fast share 0.2 at ×2.5 has lower jitter
but only 51° at ff and 3.43 MHz at ss, and C 50 pF is the same point 0.4 to 0.7 ps lower for 2.5 times the
capacitor. The plan's low-pass (fast share 0) has no point at every corner.
These are the model's figures: the ring's change, its supply path through the capacitor returned to vdd, and
the bench runs that would confirm them are not done.

With the two-line booking (section "Jitter: a shared device through both lines") the jitter bench's tail-line
sources hold only the tails' own path, the replica's following of the tail line being booked on the load line,
so they carry a load share of 0 and pass no filter; the tail line's figures above, which put the whole ictl
step's share through the pair, are the older booking's. The chosen point run again on the merged tree (commit
4058f86: ``signoff sim signoff/clockgen.toml jitter`` at tt, ss and ff, 19.31, 21.36 and 18.67 ps today, with
the model bench's params above; ``python3 -m clockgen.design_point --filters 30e3 --scales 2 --fast 0.3 --cap
20e-12``, 60 CPU-s) gives 9.8, 10.9 and 10.1 ps at tt, ss and ff, the resistors 4.5, 3.9 and 5.2 ps, bandwidth
1.22 to 3.15 MHz, least margin 54.9° (ff) and lock time 24.0 to 24.8 µs: the same point, 0.4 to 0.5 ps lower.
