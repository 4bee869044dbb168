Design review
=============

The plan was reviewed once before design work, by reviewers who had no part in it and were given only the
specification and the plan. Each finding below is a case that they worked by hand and that broke the plan as
first written. Nothing was simulated in the review. The plan was then changed, and no requirement of the
specification was eased.

The last column names the test or run that covers the finding. Where that test belongs to a part that is not
built yet, the entry says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A constant-gm tail current rises about 2.2 times from -40 to 125 °C, so a band chosen cold runs out of
       window within 24 K, and the slow cold top band falls to 0.55 of typical.
     - serious
     - Ring tail and pump units are Vsw/R currents from the voltage that sets the replica swing, with R a
       res_high_po and res_xhigh_po mix whose tc1 cancel. gm is a degenerated pair referenced to vmid.
     - ``ring`` bench rows range_low, range_high, band_overlap at both temperature ends, and the ``drift``
       bench's rows drift_margin and drift_lock.
   * - 2
     - Sixteen binary-weighted bands give 14% steps at the top and only 3.1:1, against 3.7:1 needed over
       resistor, MIM and extraction spread.
     - serious
     - Six band bits with a 4% top step, 3.5:1 from the bands and 4.9:1 with the window.
     - ``ring`` bench rows range_low, range_high and band_overlap at every corner and temperature end.
   * - 3
     - A 20 µA bias branch mirrored to the ring's tail gives about 19 ps rms of jitter by itself.
     - serious
     - The ring's tail gate line is low-passed to about 4 kHz after its last diode (finding 28). Device noise
       is taken with the bias block in the netlist.
     - The jitter row and its phase-noise plot, from the ``jitter`` bench. The row is still missed (listed in
       ``signoff/pending``).
   * - 4
     - With the detector live during the band search, the proportional path pulls neighbouring bands into lock
       and the integral pump moves vint, so neighbours count alike and cal_fail never fires.
     - serious
     - ``pfd`` has ``rst``, held together with ``preset``, and ``preset`` ties vprop to vcm as well as vint to
       vmid.
     - ``loop`` bench, which holds rst and preset until release, and the logic bench's case of a neighbour
       band that live pumps would pull into lock.
   * - 5
     - The first bench plan needed about 1,220 CPU-minutes, with single runs past sign-off's time-out.
     - serious
     - Benches split by purpose, band codes stepped in one transient, ISF kicks on the ring cell alone, faults
       aimed at short benches.
     - CPU time printed by each bench (``cpu_s``) and recorded in the README.
   * - 6
     - A band chosen at one temperature end sees the whole drift span, which left 8 mV for comparator offset and
       hysteresis.
     - serious
     - Budget written as a full span with a 4% top step and 128-cycle counts for the last decision, about
       60 mV left. The model uses the measured trip points.
     - drift_margin, from the ``drift`` bench with measured trip points and hysteresis.
   * - 7
     - At ss, -40 °C, 1.71 V the lower comparator, the integral pump's dummy buffer and standard preset switches
       have no headroom near mid-supply.
     - serious
     - pfet_01v8_lvt inputs for the lower comparator, nfet_01v8_lvt preset switches, a buffer input stage
       that works over the window at that crossing.
     - ``make crossings`` (each block's deck at slow and cold, fast and hot at low supply, and passives against
       transistors; table in the design notes) and the static phase error rows.
   * - 8
     - A ±1 count lock window over 32 cycles passes a loop 2.5% off frequency, and the mean phase of a
       wrapping loop reads near zero.
     - serious
     - Lock and static phase error are computed cycle by cycle at the detector's clock pins, and any slip
       fails the lock. The logic's detector judges 128 cycles and sets lost_lock at 2.
     - ``tests/test_measure.py`` (a loop 2% off reads unlocked), the ``loop`` bench, and the logic bench's
       case of a loop 2% off that never reads locked.
   * - 9
     - Starting at vmid in the searched band leaves up to 5.6% frequency error and vprop past the pump's
       compliance, which swamps the response to a phase step.
     - serious
     - The ``loop`` bench applies its 1 ns reference step at 3 µs, after settling, and compares only the
       response to it.
     - model_agreement in the ``loop`` bench (finding 24 moved the comparison onto the discrete-time model).
   * - 10
     - A 5 MHz replica loop costs 29° of phase at the fastest crossover, and a DC tuning sweep cannot see it.
     - serious
     - Replica loop bandwidth at least 30 MHz. The ``ring`` bench steps vint and vprop and reports Kv_hi and
       Kv_lo.
     - ``ring`` bench (``kv_hi_mhz_per_v``, ``kv_lo_mhz_per_v``) and phase_margin from the ``model`` bench,
       whose model takes the measured settling of both inputs.
   * - 11
     - A slow reference edge against a sharp feedback edge skews a kit buffer by 68 to 224 ps.
     - minor
     - A squaring stage on ref and a matched stage on fb inside ``pfd``. Static phase error is measured at the
       flip-flops' clock pins.
     - ``loop`` bench, with the reference through 50 Ω, 0.5 ns edges and a 1 pF pin load.
   * - 12
     - The extracted top band needs 0.7 to 0.75 mA a stage, above the first power budget.
     - minor
     - Budget raised to 6.5 mW for the ring and 11.5 mW in all.
     - power row, ``loop`` bench at tt.
   * - 13
     - With the first values the bandwidth reached 4.03 MHz at the fast corner, because ωz is fixed while ωc
       grows with N.
     - minor
     - Rp 13.6 kΩ and Cint 37 pF.
     - bandwidth rows, from the ``model`` bench.
   * - 14
     - A refused N left no flag and the pump codes still followed it.
     - minor
     - Sticky bad_n, old N kept, checked by the bring-up code.
     - The logic bench's illegal-N case; the bring-up code is not built yet.
   * - 15
     - cal_fail at one band step fires on a lockable miss at the slow end and passes an unholdable one at the
       fast end, and auto_recal can loop.
     - minor
     - cal_fail judged in counts against the usable half-window; auto_recal stops when a search returns the
       same band.
     - The logic bench's cases at both band ends and the auto_recal case.
   * - 16
     - One run a corner characterises only its own temperature, so the drift rows had no data.
     - minor
     - The ``drift`` bench characterises at -40, 27 and 125 °C by its own .temp.
     - Drift rows, and a model test in which doubling the ring's temperature coefficient moves the margin.
   * - 17
     - Mismatch moves the free-running frequency 3 to 6%, so a mismatch run does not start in lock.
     - minor
     - 3.5 µs a sample, static phase error over the last 0.5 µs.
     - static_phase_error_mismatch, from the ``lock_mismatch`` bench, which starts each sample in lock from
       its own measured tuning and reads the integral path's charge balance.
   * - 18
     - Cint charges from 0 V through vth_lo at power-up and sets drift every time.
     - minor
     - Drift is armed only while locked.
     - The logic bench's drift case, which starts with lo high at power-up.
   * - 19
     - The ring had no bias ports.
     - minor
     - ``ring`` has itail and vsw ports.
     - ``ring`` and ``loop`` benches.
   * - 20
     - A behavioural divider with a fixed delay does not follow its bench.
     - minor
     - The behavioural divider's delay is a parameter, fitted at each corner.
     - Behavioural loop (``make behav-loop``) at tt, its divider delay refitted to 237 ps; the fits at ss and
       ff are not built yet (listed).

Second review of the plan
-------------------------

A later reading of the specification and the plan found five more cases, again worked by hand and not
simulated. Each held for the plan, and the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The 4 kHz tail filter has a 40 µs time constant. From power-up the ring's tail is near half its current
       when the 30 µs lock budget ends, while a fixed 2 µs bias allowance in the model still prints about
       23 µs.
     - serious
     - The filter sits on the ring's tail gate line with a switch across its resistor, held closed by the
       logic (``bypass``) from enable until the band search starts. The lock-time model takes the bias and
       tail settling measured from power-up.
     - lock_time, with the power-up run of bias and ring in the ``model`` bench, and the logic bench's
       start-up cases.
   * - 22
     - The range rows read each band at the window thresholds, but the search runs at vmid and rejects a
       residual above about 5%. At ff with low R and C a lowest band that reads 395 MHz at vth_lo gives
       470 MHz at vmid, and N = 8 ends in cal_fail.
     - serious
     - The range rows count each band over the residual that the search accepts about its frequency at
       vmid (ACCEPT_COUNTS of NEIGHBOUR_CYCLES in the logic).
     - range_low, range_high and band_overlap from the ``ring`` bench, which sweeps the bands once at vmid.
   * - 23
     - gm's current joins the ring's tail after the filter, unfiltered, and the jitter plan had no entry for
       it. One gm branch alone is about 7.6 ps on the plan's scale.
     - serious
     - The ``jitter`` bench takes .noise with gm and its mirrors, and fails if any block of the loop has no
       contribution. The budget has a gm entry.
     - jitter, with the bench's contribution for every block.
   * - 24
     - The phase-step comparison used a continuous-time form, so a down-sampler gain error that vanishes at
       N = 1 would pass the agreement row while the discrete-time model misreports the bandwidth.
     - serious
     - step_agreement_pct comes from the discrete-time model at N = 16, with the code and parameters of the
       dynamics rows, characterised in the same run. The continuous-time form serves the tests alone.
     - model_agreement in the ``loop`` bench, and the N = 1 test of the model.
   * - 25
     - After a slip of two or more cycles both lock counts still run from release, so their difference stays
       at 2 or more and locked never returns.
     - serious
     - When the difference reaches 2, locked clears, lost_lock sets and both counts restart from the present
       sample.
     - The logic bench's slip-and-recover case, and the planted fault ``logic_restart``.

Review of the first loop
------------------------

One reviewer read the landed netlists, benches, measurement code and plots, and ran three short block decks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The static phase error and lock were read on a transient that had not settled. At ss the window before
       the step read 236 ps while still moving, and the lock test accepted 500 ps of error and of drift.
     - serious
     - Settled figures only, with the evidence printed, and a tighter lock test cycle by cycle.
     - lock, static_phase_error, ref_spur and power in the ``loop`` bench, and a measurement test on a slowly
       settling input.
   * - 27
     - CI did not fit a 2-core machine: the planned benches came to about 370 CPU-minutes.
     - serious
     - 180 CPU-minutes in all, the job count from the machine's cores, lock_mismatch started in lock, each
       bench trimmed to what its rows need.
     - The CI run and the README's CPU table.
   * - 28
     - The tail filter sat on the bias block's pbias only, so the itail output device, the ring's tail diode
       and the whole ictl path reached the ring unfiltered, about 7 ps with thermal noise alone.
     - serious
     - The RC on the tail devices' gate line after the last diode, and a MIM capacitor on vmid, which also
       ends the preset kick.
     - jitter and its contribution by block.
   * - 29
     - The ring's low-gain pair was degenerated by res_xhigh_po alone, whose body tc1 ngspice drops, so Kv_lo
       would move -15% to +28% over temperature in silicon, unseen in simulation.
     - serious
     - The same res_high_po and res_xhigh_po mix as Rp.
     - bandwidth rows, and the ring's netlist read for the mix.
   * - 30
     - Band 29 drifted 9.8% at tt from -40 to 125 °C, and bit 0's switch had twice the conductance per
       capacitance of the others, so steps ran 0.9 to 5.3% and were not monotonic at ss, 125 °C.
     - serious
     - Equal Ron·C for every bit, and a smaller drift span or a wider window.
     - drift_margin and drift_lock, and the ``ring`` bench's step check.

Minor items of that review: waveform files had been committed at the root (removed, and kept out by
``.gitignore``); the bias settled in 2.17 µs at ss, -40 °C, beyond the 2 µs allowance (the lock-time model
takes the measured figure, and the ring's bias now settles in 1.1 to 1.6 µs with the filter shorted); the
divider's cells 2 and 3 were static flip-flops (all four are TSPC again, with keepers, from 100 MHz at every
crossing); gm's Gm rose to 62 µA/V at ss, -40 °C (now within -7.3 to +2.3 % over the window at every crossing,
``make crossings``).

Review of the model, logic, corners and drawn ring
--------------------------------------------------

One reviewer read the built design (netlists, benches, model, logic, driver and documents) and ran short decks
of its own: the bring-up deck's logic around the fitted behavioural ring with no transistors, the analog blocks
under the logic's sequence, and the first 1.8 µs of the bring-up deck. A second worker recomputed the jitter
estimate from the jitter bench's own outputs with its own script and ran three plain transients of the
free-running drawn ring. Three closed-loop runs outside CI's set locked with no slip, one only after a nodeset.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The mixed-signal bring-up deck starts with every logic output at zero, so vprop floats at the operating
       point and Newton lands on the second root of Rp's resistor expression (vprop 2.69 V, Rp's midpoint
       -46.7 V), which preset never breaks. The behavioural ring then adds kv_lo·(vprop − vcm) without limit
       and the search keeps band 19 where band 11 is nearest.
     - serious
     - The deck's operating point steered as in the analog decks (gmin stepping, gm's nodeset, initial
       conditions on vprop, vcm and Rp's midpoint), a check of vprop − vcm and vint − vmid and of the kept band
       at the search's end, and the behavioural low-gain input limited as the drawn pair saturates.
     - The deck is repaired and checks the operating point, the search's end, its trials and clk_out's gate;
       its full runs are recorded in the README, and ``bringup_behav`` stays in the pending list until both
       plans and the transistor start-up pass on the present logic.
   * - 32
     - The lock detector counts frequency only, blind to an error under about 1.6 %, and the search leaves the
       free-running ring within 0.2 %, so a loop with both pumps dead reads locked and the driver returns OK.
     - serious
     - A phase check beside the count (up or dn sampled at a delayed reference edge, clean over a run of
       cycles), lost_lock on either check, and the driver taking locked only on two polls a window apart.
     - Built: ``lockdet`` samples up and dn about 2.1 ns after each edge, and the logic restarts its lock run
       on a wide cycle. The logic bench's dead-pump cases (±0.2 % and ±1 %), the planted fault
       ``logic_phase_check``, lockdet's crossing deck, the ``loop`` bench (wide clean in the settled window), and
       the driver's case of a dead loop in ``make bringup``.
   * - 33
     - auto_recal moves the band to 32 in the cycle that locked falls, so trial bands run clk_out up to 45 %
       above its target with one reference cycle of warning.
     - serious
     - clk_out held low by a glitch-free gate in its own clock domain whenever the loop is not locked.
     - Built: ``clkgate`` behind outbuf's clk_out instance, driven by the logic's clk_gate; the logic closes
       it for four cycles before it moves the band, N, preset or en. The logic bench's gate monitor and its
       auto_recal case, clkgate's crossing deck at every corner and crossing, the ``loop`` bench (no clk_out
       edge while the gate is closed) and the bring-up deck.
   * - 34
     - The jitter bench's stage search took any two-node element as a channel, so on the extracted ring it
       walked through 961 wire capacitors and booked the replica's and the ictl line's devices as stage 0's own
       noise. The drawn ring read 26.1 ps where about 33 ps was due.
     - serious
     - A stage is walked through device terminals alone, and every shared device goes through its line's
       probe and sensitivity. The estimator is checked by injection in plain transients.
     - ``tests/test_noise.py`` (an extracted-style ring whose wire capacitors join a stage to the bias lines),
       the ``jitter`` bench, and ``make jitter-check``.
   * - 35
     - The jitter budget was never designed for. The ring runs 14 to 20 dB above the white-noise bound for its
       power, and the shared bias lines' flicker reaches past the loop's 1.36 MHz. By the model, a wider loop
       alone reaches 18 ps at 3.5 MHz, and quieter lines alone do not reach 15 ps either.
     - serious
     - A loop of about 3 MHz at N = 16 and bias lines about 6 dB quieter. The loop is built; the quieter
       lines are not (jitter stays in the pending list with this release's three attempts).
     - jitter at every corner, with the budget by block and the free-running ring's L(1 MHz) and figure of
       merit printed by the ``jitter`` bench.
   * - 36
     - In one closed-loop case the operating point landed on a false root (vmid -1.07 V, vint -1.04 V), and
       the bench stopped with a message about the divider, which points at the wrong block.
     - serious
     - Nodesets on vmid, vcm, vint and vprop in the loop deck, and every transistor deck checks its operating
       point and fails with that message.
     - The ``loop`` bench at every corner and ``tests/test_operating_point.py``, which plants a false start.
   * - 37
     - The loop stepped 50 ps, 25 steps a cycle at 800 MHz, against the 50 that frequency needs. On an ideal
       reference the detector read 3.3 ps rms of numerical timing noise, and at ff, at 35 ps, the spur fell
       from -51.3 to -68.5 dBc.
     - minor
     - 25 ps steps at every corner, paid for by the wider loop's shorter settling, the reference's period
       spread printed, and the step comparison extended past the overshoot's peak. The wider loop keeps a slow
       tail, so its settled window opens about 1.5 µs after release, and at 25 ps a corner passes 30
       CPU-minutes. The bench steps 35 ps at every corner (listed as loop_step_25ps).
     - ref_spur and static_phase_error in the ``loop`` bench, with the reference's period spread printed.

Minor items of that review: a search after auto_recal skips the bias phase, so preset dumps a window-edge Cint
onto vmid; a DIV write while running takes effect at once with no search and the old pump codes; the logic
bench's model uses a smooth band law, not the drawn ring's table; the bring-up bench accepted any band. The
first three are mended in the logic (a search from run passes the gate-off and bias phases, a DIV write starts
a new search and N reaches the divider only outside run, the band table comes from the typical fit), the fourth
in the repaired bring-up deck. The tt fit showed a 5.0 % step between bands 11 and 12, above the plan's 4 %;
band_gains read Kv_hi 25 to 40 ns after a step while gm still crept (442 against 413 MHz/V settled at ss); the
plot titles read "schematic" for the drawn ring; the static phase error's charge-balance correction assumed a
slope of 1 where per-cycle fits gave 1.36 to 1.55; the loop bench did not measure the band it kept. band_gains
now reads each gain 100 ns after its step, the plot titles name the netlist the bench was given, the slope is
fitted on each run (1.00 to 1.08 in the loop bench's ``signoff sim`` runs on commits 2611024 to d6afe60 and
1.02 to 1.05 in the CI run of dc0f02f, extracted ring), and every band the loop bench tries is measured
before release. The band step near 800 MHz is not mended (listed as band_step_800).

Review of the wider loop, the lock detector and the clock gate
--------------------------------------------------------------

One reviewer read the built design (lockdet, clkgate, the logic's lock and gate, the loop and jitter benches,
the bring-up decks) in two passes and ran short decks of its own: the detector and lockdet on schematic at tt
with a divided clock of its real duty, the bias and ring through the bypass release at ss, 125 °C on the
extracted ring, and outbuf with clkgate at ss, -40 °C. A second worker ran the jitter bench at tt and ss and
recomputed the estimate from its outputs with its own script and its own continuous-time loop (19.33 and
21.29 ps against the bench's 19.13 and 21.22 ps). Findings 39 and 42 belong to the jitter release that
follows this one, and their rows say so; finding 41 is mended.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - lockdet clocked its window from the OR of ref and the divided clock, which is high for only 2 or 3 ring
       cycles, so for lags past ref's 10 ns high time the OR rose twice a cycle and the second edge cleared
       wide; leads of about 9.5 to 17.9 ns and lags of about 10.2 to 18.4 ns read clean. A dead loop under
       about 0.36 % off read locked. The crossing deck used a 50 % fb and offsets to ±3 ns, and the logic
       bench modelled wide as \|phase\| > 0.9 ns, so neither could show it.
     - serious
     - One window a cycle, opened by the detector's own pulse (up or dn, which rises once a cycle at the
       earlier edge); the flip-flop samples that pulse at the window's end.
     - lockdet's crossing deck at every crossing, with the divider's own fb and offsets from 0 to 19 ns each
       side, read at the logic's sample; the logic bench's wide from the same per-cycle rule with the zones
       that deck measures (``tb/lockdet_zones.svh``) and dead loops at ±0.1, ±0.2 and ±1 % at every corner;
       the Verilator bring-up's dead loop at 0.1 %; and ``make dead-loop``, the transistor loop at tt with both
       pump codes at 0 (run of 24 December on the tree of 6018678: 175 of 200 samples beyond the zone plus 0.3 ns,
       every one wide, longest clean run 12; design notes, "Dead loop on transistors").
   * - 39
     - On the extracted ring at ss, 125 °C the bypass release moved the frequency by -0.94 % over the first
       search step's window and about -0.7 % over the neighbour check: the extraction couples bypass to
       tail_gate by 6.3 fF.
     - serious
     - A release that moves tail_gate by well under half a count, and the power-up deck failing past ±0.39 %
       over the search's windows. Part of the jitter release, with the ring redrawn; not built in this one.
     - To be covered by the power-up deck at every corner (jitter release).
   * - 40
     - In run, a single synchronised wide cleared locked and closed clk_out for at least 131 cycles; with
       auto_recal set the same cycle started a full search of about 19 µs without a clock, which returned the
       same band and so cleared auto_recal. lockdet's clean zone is 0.9 ns at tt, so the loop bench's own 1 ns
       step did it.
     - serious
     - Lost lock only on a persistent condition: a count difference of 2, or wide in 8 of the last 16 cycles.
       A lone wide cycle keeps locked and the gate. auto_recal is cleared by a same-band result only when lo
       or hi asked for the search.
     - The logic bench's cases: a lone 1 ns reference phase step either way in lock with auto_recal set
       (locked, clk_out running, no search), a persistent phase fault (gate closed, lost_lock set), and the
       auto_recal case; the planted fault ``logic_lost_lock_single``.
   * - 41
     - The jitter bench booked a shared device by its path at 10 kHz alone: the bias ladder's resistors,
       booked to the tail line, reach the load line 10³ to 10⁵ times more strongly above 1 MHz (+0.27 ps at tt,
       +0.35 ps at ss).
     - minor
     - A shared device through every line it reaches, or the line with the larger transfer over the whole
       band. Built: each shared device is booked through both lines with the phase between its paths, from
       two more noise analyses of the frozen ring; 19.31 / 21.36 / 18.67 ps at tt / ss / ff (design notes,
       "Jitter: a shared device through both lines").
     - The test of the booking on a six-element deck with one resistor on two lines
       (``test_a_device_on_two_lines_is_booked_through_both``) and the jitter row at every corner.
   * - 42
     - The load line, not the tail current, carries 70 to 80 % of the ring's tuning, and with it every shared
       line's noise: the lines cost 12.4 dB of figure of merit at tt.
     - serious
     - The ring's eight loads on a low-pass of vbp, the pumps three to four times stronger, the model carrying
       the pole-zero pair. The model's part is built: the jitter bench measures each control step's load share
       (0.80 at tt, 0.71 to 0.74 at ss, 0.86 to 0.91 at ff) and the model carries the pair; by the model the
       plain low-pass meets no point at ff, and a lead-lag (30 kHz, fast share 0.3, 20 pF, pumps ×2) gives 9.8,
       10.9 and 10.1 ps (design notes, "Load filter: the model's design point"). The circuit is not built
       (jitter stays pending).
     - To be covered by the jitter row at every corner, the model's dynamics with the pair, and the loop
       bench's settled window (jitter release).

Minor items of that review, mended here: the datasheet now gives clk_out's duty at every crossing (54.5 % at
ss, -40 °C in clkgate's crossing deck on commit f46e0c4), the gate's insertion delay and clk_out's edges at the
bench's load, and that gate's rise is a recovery event of clkgate's first flip-flop; the logic bench's zones
are by corner; the loop bench judges wide at each of the logic's samples from release to the end of its run,
not only in the settled window: every sample whose pair lay beyond lockdet's zone plus 0.3 ns must read wide and
every one inside the zone by 0.3 ns clean (``signoff sim`` of the loop bench on commit 45fd4db, extracted ring and other blocks schematic, beside other
runs: tt 107 samples, 2 beyond and 101 inside, none missed, 1476 CPU-s; ss 244, 4 and 234, none missed, 2850
CPU-s; ff 102, 4 and 93, none missed, 1441 CPU-s). Not mended: the loop bench still opens clk_out's gate at a fixed time (halfway from
release to the settled window), because a gate opened by lockdet's clean run, as the logic opens it, needs 131
clean cycles (2.6 µs) where the loop run at tt ends about 1.7 µs after release; the proportional charge gain is still measured at code 16; the drift model still takes the nearest
band with no count error; the extraction's coupling of ictl and vdd to tail_gate and the bit-4 band step are
for the ring's redraw.
