# nonstationary-clockgen

A 400 to 800 MHz clock generator for a system on chip in SKY130, at 1.8 V ±5% from −40 to 125 °C. It is a
dual-path charge-pump PLL that multiplies a 50 MHz reference by an integer N from 8 to 16. A proportional pump
drives the ring's low-gain input through Rp, so phase error moves the frequency at once, and a matching integral
pump charges a MIM capacitor whose voltage reaches the ring's high-gain input through a source-degenerated
transconductor. Capacitor bands set the ring's range, so its current is only lightly starved. Control logic on
the reference clock starts the loop, searches the band by counting, and watches lock and drift.

```
ref_in ─ square ─┐        ┌─ cp_prop ─ vprop (Rp ∥ Cp to vcm) ─────────┐ low gain
                 ├─ pfd ──┤                                            ring ─ outbuf ─ clk_out
        fb ──────┘   rst  └─ cp_int ── vint (Cint) ─ gm ─ ictl ────────┘ high gain
        │                                └─ window ─ lo, hi              │
        └──────────────── div (÷N, TSPC 2/3) ─ outbuf ───────────────────┘
bias: Vsw/R currents, vcm, vmid (MIM), window thresholds; ring tail filtered on its own gate line (bypass)
clockgen_ctrl (50 MHz): sequencer, band search, lock and drift, registers
```

This release holds every analog block on transistors, the ring drawn in Magic and returned to the loop as its
extracted netlist, the control logic with its self-checking bench and its routed layout from the stock OpenROAD
flow, the discrete-time cyclostationary loop model and the benches that feed it at tt, ss and ff, the
behavioural ring and divider fitted at each corner, and the C bring-up code. The datasheet
(`doc/datasheet.rst`) is the reference for integration. `signoff/pending` lists every row that is not met and
every item left open, with its reason.

## Results

Every figure below comes from the clean-clone `.ci/run` of commit 9bb13f1 on 25 December (`signoff run`, four
benches at once on eight cores, beside one single-threaded transistor bring-up run), which ended SIGNOFF OPEN
(exit 0), jitter the one miss, with every planted fault caught. The ring is its extracted layout (Magic, merged by `layout/merge_devices.tcl`);
every other block is its schematic with junction areas and estimated wire loads. Model figures come from the loop
model with parameters that the same bench characterised at that corner on those netlists. Corners: tt (1.8 V,
27 °C), ss (1.71 V, 125 °C, high R and C), ff (1.89 V, −40 °C, low R and C).

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| range_low (−40 / 125 °C) | ≤ 400 MHz | 247.9 / 237.9 | 185.4 / 179.7 | 338.6 / 325.1 | extracted ring, `ring` |
| range_high (−40 / 125 °C) | ≥ 800 MHz | 1301 / 1144 | 1112 / 977 | 1545 / 1371 | extracted ring, `ring` |
| band_overlap (−40 / 125 °C) | ≥ 0 MHz | 13.5 / 14.8 | 8.2 / 9.7 | 19.9 / 21.6 | extracted ring, `ring` |
| bandwidth_low | ≥ 0.6 MHz | 1.496 | 1.631 | 1.495 | model, `model` |
| bandwidth_high | ≤ 4 MHz | 3.116 | 3.113 | 2.923 | model, `model` |
| phase_margin | ≥ 50° | 69.5 | 69.4 | 64.9 | model, `model` |
| lock_time | ≤ 30 µs | 21.22 | 21.70 | 21.48 | model, `model`, with the phase check's 3 cycles |
| drift_margin | ≥ 0 mV | 141.5 | 121.6 | 144.4 | model, `drift` |
| drift_lock | held | held | held | held | model, `drift` |
| jitter | ≤ 15 ps | 19.3, missed | 21.4, missed | 18.7, missed | estimate, `jitter` |
| jitter_stretch | ≤ 12 ps | 19.3 | 21.4 | 18.7 | stretch, gates nothing |
| lock | locked | locked, no slip | locked, no slip | locked, no slip | extracted ring, `loop` |
| ref_spur | ≤ −32 dBc | −53.3 | −62.9 | −53.0 | extracted ring, `loop` |
| static_phase_error | ≤ 150 ps | 48.5 | 32.0 | 30.6 | extracted ring, `loop` |
| power | ≤ 16 mW | 9.47 | (7.22) | (12.41) | extracted ring, `loop`, bound at tt |
| model_agreement | ≤ 20 % | 10.49 | 10.29 | 11.26 | model against the transistor loop, `loop` |
| static_phase_error_mismatch | ≤ 150 ps | worst of 5 samples 111.1 ps (seeds 1 to 5: 46.2, 49.9, 83.3, 46.6, 111.1) | | | extracted ring, `lock_mismatch` |
| logic_failures | 0 | 0 of 20 cases | | | RTL, `logic` |
| logic_cases | ≥ 5 | 20 | | | RTL, `logic` |
| logic_reset_unknowns | 0 | 0 | | | RTL in Icarus, `logic` |
| flow_setup_slack | ≥ 0 ns | 1.126 (worst of slow and fast) | | | routed logic, `flow` |
| flow_hold_slack | ≥ 0 ns | 0.084 (worst of slow and fast) | | | routed logic, `flow` |
| flow_violations | 0 | 0 | | | routed logic, `flow` |
| flow_derate | ≥ 5 % | 5 | | | the flow's timing, `flow` |

The model rows cover N = 8 to 16 at every corner. Bandwidth is the closed loop's −3 dB frequency from reference
to output. The loop's closed-loop bandwidth is about 3 MHz at N = 16: the model bench's greatest bandwidth,
always at N = 16, is 3.12 MHz at tt, 3.11 at ss and 2.92 at ff, and the least, at N = 8, 1.50 to 1.63 MHz. Both
static phase error rows are taken between the detector's internal reference and feedback clocks, after its input
stages; at the ref_in and div_out pins it is larger by the reference stage's extra delay. The thinnest margins
are the band overlap at ss (8.2 MHz) and the flow's hold slack (0.084 ns); the lock test's phase drift is 2.1,
7.7 and 3.8 ps at tt, ss and ff against 20 ps, its windows opening at 1.12, 3.82 and 1.04 µs after release. In
the same loop runs clk_out gave no edge while its gate was closed (the gate opens halfway from release to the
settled window; at ff one edge in the deck's first 20 ns, where it starts with en high and clkgate's second
flip-flop at either state), 521 to 522 edges in the settled window, and lockdet's wide rose once while the loop
acquired and never in the settled window. The loop bench reads wide at each of the logic's samples from release
to the end of its run: a sample whose detector pair lay beyond lockdet's clean zone plus 0.3 ns must read wide,
one inside it by 0.3 ns clean (same CI run: 2, 4 and 4 samples beyond the zone at tt, ss and ff, 101, 234 and 93
inside, none misread; the zones are those of `tb/lockdet_zones.svh`).

The jitter row is missed at every corner. It is an estimate from simulated impulse sensitivity functions and
device noise, never the jitter of a noiseless transient. Each device on the ring's shared lines is booked through
both the tail and the load line with the phase between its two paths (design notes, "Jitter: a shared device
through both lines"). By line at tt (same run, N = 16, band 10): the ring's load line (the replica's tails and
amplifier, and the tail line's devices through the replica) 15.9 ps, gm 6.9, the bias block 6.6, the stage
devices' own noise 4.6, the tails' own path from the tail line 2.7, and under 0.5 ps each from cp_prop, cp_int,
filter (Rp), pfd, div and outbuf, against the plan's budget of ring stages 5, bias and ictl lines 6, gm 4, pumps
and Rp 3, reference path and divider 3 ps. The load line takes 80 % of each control step at tt (0.71 to 0.74 at
ss, 0.86 to 0.91 at ff; the bench's load_share figures). The free-running ring's L(1 MHz) is −82.4 dBc/Hz with
6.85 mW in the ring, a figure of merit of −132.3 dB at tt (−134.2 at ss, −130.9 at ff). The first figure of this
release, 33.4 ps at tt (`signoff sim` of the jitter bench on commit 408b89b), came after the bench's stage search
stopped walking through the extraction's wire capacitors; the wider loop took it to 19.9 ps (commit 2eea114), the
bench's corrected kick charge and step order to 19.1 ps (CI run of 8a411ed), and the two-line booking to 19.3 ps
(this CI run). Three recorded attempts of this release have not closed it (design notes, "Jitter: this release's
three attempts"). By the model, a lead-lag from the replica's vbp to the ring's eight loads (30 kHz, fast share
0.3, 20 pF) with both pumps twice as strong gives 9.8, 10.9 and 10.1 ps at tt, ss and ff, bandwidth 1.22 to
3.15 MHz over every N and band, least phase margin 54.9° and lock time 24.8 µs at most (design notes, "Load
filter: the model's design point", `make design-point`); the circuit is not built.

`make power-budget` measures each block's supply in the transistor loop at tt, started in lock: ring 6.83 mW,
gm 0.56, bias 0.42, the two outbufs 0.38 and 0.35, cp_prop 0.23, cp_int 0.10, div 0.09, window 0.07, pfd 0.04,
9.06 mW in all (one run of 22 December on commit 0317a87 with the bench, drawn ring, other blocks schematic,
before the wider loop; the loop bench's power row of this release's CI run is in the table above).

`make dead-loop` runs the transistor loop at tt with both pump codes at 0 against a reference 1 % off either way,
so that the phase walks through the whole cycle, and reads wide at each of the logic's samples. Run of 24 December
on the tree of 6018678 (drawn ring, other blocks schematic, lockdet of 7d4f0ad): 175 of 200 samples lay beyond the
clean zone plus 0.3 ns and every one read wide; the 19 clean samples lay between −0.90 and +0.94 ns; the longest
clean run was 12 samples against the lock run's 128; 2220 CPU-s.

`make jitter-check` runs the jitter bench's tuning and kick transients at tt and injects small currents into
the free-running drawn ring (one run on commit 133a2ec, drawn ring, other blocks schematic, 1077 CPU-s). A
sine into ictl agrees with the bench's tuning sensitivity within 0.07 dB. Seeded white noise into p0 gives
1.9 dB less jitter than p0's ISF predicted: the bench's kicks drew 1.875 fC where 1.5 fC was booked, and with
the drawn charge the two agree within 0.05 dB. The jitter bench now draws the charge it books. A sine into p0
then reads 2.3 dB above the ISF's mean, a cause not found (design notes, "Jitter check by injection").

The loop bench runs the whole transistor loop at N = 16 at 35 ps steps from the searched band, preset and released
with a phase error placed from the measured preset frequency error, and judges lock cycle by cycle over at least
32 reference cycles (within 100 ps, drift under 20 ps, no slip from release). The band kept is always one whose
preset frequency the bench measured before release. Every deck first checks its operating point: vmid, vcm, vint
and vprop within 30 mV of their design values, or the bench fails naming the node. The lock window opens at the
time that the linear loop, with the Kp and Ki characterised in the same run and started from its preset
error and release lag, takes to come within 5 ps of balance, plus 0.7 of the slow root's time constant Kp/Ki
(0.51 µs at tt), over which the transistor loop closes the 30 to 40 ps between its balance and the linear
loop's. Every transistor loop deck is watched as it runs: once ngspice has printed its initial solution, a node
beyond the rails by 0.3 V (a false root of the kit's resistor expressions) stops it, and it runs once more with
gmin steps of 3; the bench stops if one still does. The static phase error is the integral path's balance
point over that window, with the charge's slope against phase error fitted cycle by cycle on the run, printed with
its evidence (phase drift, charge slope, charge-balance correction, drift of the balance point), beside the
reference's own period spread at the detector's pin (the simulator's timing noise). Where the placed phase error
is clamped at ±2 ns (a pulse that long moves vprop about 0.63 V, inside the pump's compliance of 0.68 V up and 0.66 V down at tt), the
slow mode left makes that time longer (design notes, "Loop bench"); tt and ff want under 2 ns, ss 9.7 ns. A 1 ns reference
step follows, and its response, to six cycles past the overshoot's peak, is compared with the discrete-time model
at N = 16 with the parameters characterised in the same run. Steps of 25 ps, 50 a cycle, would cost 0.7 to 0.8
CPU-s a simulated ns, and a corner would then pass the 30 CPU-minutes that one run may take, so the bench steps
35 ps (listed in `signoff/pending`, loop_step_25ps).

Evidence of the settled window (same run, extracted ring, other blocks schematic): at tt from 1.12 µs, worst cycle
33.9 ps, phase drift 2.1 ps, charge slope 1.050, charge-balance correction −16.6 ps, balance drift −0.2 ps (preset
error 0.49 %, lag −2000 ps, 1460 CPU-s); at ss from 3.82 µs, worst cycle 14.9 ps, phase drift 7.7 ps, charge
slope 1.019, correction −20.5 ps, balance drift 0.4 ps (preset error 1.66 %, lag −2000 ps, 2433 CPU-s); at ff
from 1.04 µs, worst cycle 15.8 ps, phase drift 3.8 ps, charge slope 1.025, correction −20.5 ps, balance drift
−6.2 ps (preset error 0.70 %, lag −1817 ps, 1576 CPU-s). The reference's period spread at the detector's pin
reads 1.22 ps rms at tt and under 0.001 ps at ss and ff; at tt two reference edges of the window sit 4.0 and
2.9 ps off their neighbours' spacing and the next period gives it back (read from the run's waveform), which
points at where the 35 ps steps fall on the detector's squared reference; it was under 0.0001 ps at every corner
in the CI run of 6698448 and was not analysed further. The step comparison runs 23 to 26 cycles, six past the
overshoot's peak. Against the 1.4 MHz loop the static phase error rose from 8 to 26 ps to 27 to 49 ps, and the
step agreement from 2 to 4 % to 10 to 13 %, which was not analysed; one suspect, not checked, is that the loop
bench gives the model no pump compliance while a 1 ns step drives the 224 µA pump into 0.31 pF.

The logic bench (Icarus; RTL, `signoff sim` of the logic bench on the tree of 2ef1228) runs 20 self-checking
cases around a behavioural model of the analog with the loop model's typical parameters and the drawn ring's band
table: lock at N = 8, 12 and 16 (20.69, 19.95 and 19.23 µs from start to locked), a calibration that cannot
succeed, an illegal N, a slip of five reference pulses and its recovery, drift under a temperature ramp, a forced
band, auto_recal kept by a band change and by a lost-lock search and cleared by a hi search on the same band, a
neighbour band that live pumps would pull into lock, a loop 2% off that never reads locked, both band ends at 4%
and 7% residual, the neighbour check keeping the closer band, both pumps dead at ±0.1, ±0.2 and ±1% off at every
corner's zones (never locked; longest clean run 153 cycles at ss, 0.1% slow, see the design notes), a lone 1 ns
reference phase step and one 0.3 ns beyond each corner's wider zone (locked and clk_out held, no search), a
persistent 2 ns phase fault (lock lost, clk_out stopped), clk_out low through an auto_recal search and before en
falls, a DIV write while locked, and a monitor of clk_out's gate over every case. Its model reads wide once a cycle
where the lag or the lead passes lockdet's zone at that corner (0.93 / 0.87 ns at tt, 1.18 / 1.12 at ss,
0.72 / 0.68 at ff, from lockdet's crossing deck on the tree of 7d4f0ad, with the kit cells' schematic
netlists, without layout parasitics, which widen the zones), and its detector drops an edge and wraps
as a tristate detector does. Verilator lint is clean.

Planted faults, each a patch that signoff applies to a copy: `logic_restart` (the lock counts do not restart
after lost_lock), `logic_phase_check` (the phase check left out of lock) and `logic_lost_lock_single` (lost lock on
a single wide cycle) each fail logic_failures; `pump_reference_fingers` (cp_prop's reference diode drawn with
fifteen fingers where five are due, so every proportional unit carries about a third of its current) fails
phase_margin; `window_upper_tap` (the upper comparator's reference tied to vth_lo) fails drift_margin;
`ring_track_via` (in `signoff/ring.toml`: the via joining stage 1's p half to its ring track left out) fails lvs.
All six were caught in the clean-clone CI run of 9bb13f1 (25 December): the five of `signoff/clockgen.toml` in
802 s of wall time, `ring_track_via` in 8 s.

Plots, made by `make` at tt: tuning curves at both temperature ends (`plots/tuning_tt_cold.png`,
`plots/tuning_tt_hot.png`), the transistor loop's lock transient (`plots/lock_tt.png`), phase noise by block
(`plots/phase_noise_tt.png`) and the ring's layout (`plots/layout_ring.png`). The tuning plots were copied
from the CI run's folders of dc0f02f and the lock plot from those of 9bb13f1, as `make plots` copies them from its
own runs; the phase-noise plot from `signoff sim` of the jitter bench at tt on commit 4058f86 (19.31 ps, each
shared device booked through both lines). Each
plot's title names the netlist it came from (extracted ring, other blocks schematic). `plots/lock_behavioural_tt.png` is from `make behav-loop CORNER=tt` with
the fit of 22 December, on the loop before it was widened.

### Ring layout

`layout/ring.tcl` draws the ring in Magic (`make layout`), and `make plots/layout_ring.png` renders it through
KLayout. `signoff run signoff/ring.toml` in the CI run, on the extracted layout:

| Check or row | Result |
|---|---|
| drc | no violation in Magic's full rules or the kit's KLayout deck |
| lvs | 184 devices and 23 ports match |
| ring.area_um2 | 41 888 µm² |
| ring.wiring_fF | 3 039 fF |
| ring_alone_high (≥ 800 MHz, −40 / 125 °C) | tt 1242 / 1093, ss 1061 / 934, ff 1475 / 1309 |
| faults | ring_track_via caught by lvs |

![ring layout](plots/layout_ring.png)

The benches simulate Magic's extraction with parallel fingers written back as one instance and the tail filter's
segments joined (`layout/merge_devices.tcl`, run by `make layout`): the same frequency at about the schematic's
CPU time, where the raw extraction took 2.4 times as long. signoff's LVS matches that netlist too. The stage
tails are drawn at the schematic's 4 µm finger width: drawn as 8 µm fingers, they fell in another model bin
than the ictl diode that feeds them, and the band at 800 MHz drifted 16 % over temperature at ss, which left
the drift rows 1.3 mV of margin in an earlier CI run (design notes, "Ring layout").

### Logic flow

`flow/ctrl.tcl` (`make flow`, bench `flow`) takes `clockgen_ctrl` through the stock OpenROAD flow on
sky130_fd_sc_hd, with Yosys reading the SystemVerilog through slang. It times and repairs the slow corner (ss,
100 °C, 1.60 V) and the fast one (ff, −40 °C, 1.95 V) in one session, with a 5 % derate, early and late, on cell
and net delays (`flow/clockgen_ctrl.sdc`). ref_clk is 20 ns and div_clk 5 ns, the top band at ff divided by 8.
The kit has no 125 °C view of the cells. The bench reads every figure from the flow's own reports and fails on a
report that is missing or a line it cannot parse.

| Figure | Value |
|---|---|
| cells (no fill or tap cells) | 1 163, of which 158 flip-flops, 36 clock buffers and inverters, 110 repair buffers |
| cell area | 11 461 µm² (11 866 µm² with 324 tap cells), die 25 525 µm² at 49 % utilisation |
| setup / hold slack, second reading | 1.097 ns at slow / 0.101 ns at fast (the routed layout extracted again with the kit's RC rules for each corner, one corner a session) |

The second reading gives 0.203 ns less setup slack than the flow, which uses the platform's one set of RC rules
at both corners. Both readings meet the rows; the hold margin is thin.

### Behavioural loop

`make behav-fit` runs `benches/behav_fit.tcl` at tt, ss and ff outside signoff, with signoff's header for each
corner and the loop bench's cells (the drawn ring's merged extraction, every other block's schematic). It fits the
Verilog-A ring (every band, gains and lags at the bands nearest 800 and 400 MHz, pin and supply currents, output
levels) and the XSPICE divider's delay, writes `behav/fit_CORNER.spice` (generated, committed with its
generator), and checks the behavioural parts in the same decks: a band may miss by half its step, a gain by 5 %,
the divider's delay by 5 ps. `make behav-loop CORNER=X` runs the loop bench's behavioural view with that fit.
Runs of 22 December on commit 0317a87 with the fits:

| Figure | tt | ss | ff |
|---|---|---|---|
| worst band error (% / band steps) | 1.09 / 0.34 | 0.62 / 0.27 | 1.07 / 0.35 |
| kv_hi with gm, drawn / behavioural (MHz/V) | 407.0 / 405.7 | 413.1 / 414.5 | 383.1 / 383.4 |
| divider delay, drawn / behavioural (ps) | 163.3 / 165.6 | 218.1 / 221.3 | 128.2 / 130.4 |
| behavioural loop: lock | locked, no slip | locked, no slip | locked, no slip |
| static phase error, behavioural / transistor (ps) | 25.0 / 13.5 | 15.7 / 7.7 | 26.9 / 26.1 |
| reference spur, behavioural / transistor (dBc) | −73.9 / −60.6 | −66.0 / −55.8 | −65.8 / −68.5 |
| step agreement with the model (%) | 2.82 | 3.33 | 2.42 |
| CPU of the behavioural loop (s) | 1126 | 1055 | 1147 |
| CPU of the fit (s) | 429 | 405 | 469 |

The transistor figures are from the CI run of 3dd5e11; the behavioural loop ran at 50 ps steps at every corner. The fits and this table predate the wider loop (14 and 2.5 µA pump units, Rp 18.3 kΩ) and were not run again on it; the ring and divider that they fit are unchanged.
At tt and ss the behavioural loop's static phase error reads 8 to 11 ps above the transistor loop's and its spur
10 to 15 dB lower. At ff, where the transistor loop now steps 35 ps at most, the two agree within 1 ps and
3 dB, and the transistor spur there fell from −51.3 dBc at 50 ps steps to −68.5 dBc, so part of the spur read
at tt and ss is likely the step's own error. Neither gap was analysed further. The
behavioural loop costs as much as the transistor loop at tt and ss, because the pumps, detector, bias and
buffers stay on transistors and the XSPICE divider's events cut the steps at every edge.

### Bring-up code

`sw/clockgen.c` is the driver (API and return codes in the datasheet). `clockgen_start(n, poll_limit)` writes N
and reads it back with bad_n, writes prop_code = int_code = N, starts the search and polls STATUS every 16
reference cycles; at the first locked poll it clears lost_lock and reads STATUS again a lock run (131 cycles)
later, and returns ok only if locked is still set and lost_lock clear. A bus master on ref_clk
(`tb/bus_master.sv`) carries out its accesses through DPI; the C program runs in a thread of its own and hands one
access at a time through a mailbox, because Verilator cannot suspend an imported function across clock edges.

`make bringup`, part of `make check`, builds the driver (also checked as C99 and C++11), its test program, the
bus master and `clockgen_ctrl` with the logic bench's loop model in Verilator, in under a second (commit
aac44ce; the same figures in the CI run of 2ef1228, with the fifth case):

| Case | Result |
|---|---|
| lock at N = 16 | ok, band 11, confirmed 1123 reference cycles (22.46 µs) after the start |
| illegal N: 7, 20, 40 | bad_n for each, N read back 16 (40 is refused by the driver, the others by the logic) |
| unreachable target at N = 16 | cal_fail, band 0, 844 reference cycles (16.88 µs) after the start |
| both pumps dead, the band 0.2 % off | timeout: never locked, where the count alone read locked before the phase check |
| both pumps dead, the band 0.1 % off | timeout: never locked; the logic read locked in 0 cycles of either dead loop (CI run of 2ef1228) |

`make bringup-behav` builds the same program, bus master and logic with `ngspice vlnggen` into one d_cosim model
with one input and one output vector and runs it in the behavioural loop at tt with the tt fit (both plans, or
one with `BRINGUP_PLANS`); `make bringup-transistor` runs the lock plan around the transistor loop (the drawn
ring's merged extraction, every other block's schematic) from power-up. Both step 50 ps and start from a steered
operating point; the bench checks the operating point, the search's trials against the fit's law, vprop − vcm
and vint − vmid within 10 mV at the search's end, the band kept against the fit's nearest, and that clk_out gives
no edge before the logic opens its gate. Runs of 23 December on commit aac44ce,
started together at 13:09 beside other work:

| Run | Result |
|---|---|
| behavioural, unreachable plan (fit scaled so that band 0 gives 560 MHz at vmid) | pass: operating point vprop − vcm 0 mV, vint − vmid 1.5 mV, Rp's midpoint 0.90 V; en at 0.66 µs, bias to 3.66 µs; the six trials (32, 16, 8, 4, 2, 1, then band 0) each the fit's, their frequencies within 0.04 MHz of the fit's; cal_fail at band 0, 844 reference cycles (16.88 µs) after the start; at the search's end vprop − vcm 0.0002 mV and vint − vmid 0.00003 mV; no clk_out edge, wide never set; 17.34 µs of loop time, 6314 CPU-s (0.36 a ns) |
| behavioural, lock plan (run of 24 December on the tree of 883bcb5, `make bringup-behav BRINGUP_PLANS=lock`, beside the CI run of 6698448 and other runs) | pass: operating point vprop − vcm 0 mV, vint − vmid 1.5 mV, Rp's midpoint 0.90 V; en at 0.66 µs, bias to 3.66 µs; trials 32, 16, 8, 12, 10, 11 each the fit's band, within 0.04 MHz of the fit's frequency, then the neighbour check (12, 11) keeps band 11; at the search's end (17.10 µs) vprop − vcm −6.6 mV and vint − vmid 0.6 mV; ok at band 11, STATUS 0x09, locked 1123 reference cycles (22.46 µs) after the start; illegal N 7, 20 and 40 each bad_n, N read back 16; no clk_out edge before the gate opened at 19.84 µs, 2862 edges after; wide rose once; stopped at 23.42 µs, 12956 CPU-s (0.55 a ns) |
| transistor, lock plan from power-up | not finished: the run on the tree of 75417c7 (extracted ring, other blocks schematic; 25 December, started at 23:09 on 24 December, beside the helpers' bench runs and the CI run of 9bb13f1) had reached 7.05 µs of loop time after 110 CPU-minutes and was stopped, as it could not end within the session |

The transistor start-up stays open (bringup_behav in `signoff/pending`) until its run is recorded here. Four runs
have been started and none has finished within the session that started it. ngspice prints nothing of a
transient's progress in batch mode; the last run's progress was read from the running process's time vector
(its memory scanned for the saved time points): 6.04 µs after 97 CPU-minutes, 7.05 µs after 110, about 1 CPU-s
a simulated ns against 0.45 for the loop bench's transistor loop at its 35 ps step. A profile of the run
(`perf`, 20 s) put 93 % of the samples in ngspice itself, so the logic, the bus master and the C driver cost
little. At that rate the lock plan's 23.4 µs (the behavioural run's length) need about 6.5 CPU-hours, more than a
session here lasts. The deck now takes KLU on the transistor view, as the loop decks do. A short run with it
(`make bringup-transistor BRINGUP_STOP_US=7.1`, 25 December, beside the CI run for its first 48 minutes) passed
every check of its start (operating point vprop − vcm 0 mV, vint − vmid 1.5 mV, Rp's midpoint 0.90 V; trials 32,
16 and 8 at 428.6, 653.9 and 876.5 MHz against the fit's 428.0, 657.5 and 883.0; no clk_out edge) in 5221 CPU-s,
about 0.61 CPU-s a ns once alone: the whole plan needs about 4 to 4.8 CPU-hours, and so a session in which it is
started first with little beside it.

### CPU time of the benches

Seconds printed by each bench in the clean-clone CI run of 9bb13f1 (25 December; ngspice's analysis time, four
benches at once on eight cores, beside one single-threaded transistor bring-up run).

| Bench | tt | ss | ff |
|---|---|---|---|
| ring (−40 / 125 °C) | 212 / 187 | 211 / 193 | 220 / 199 |
| model | 186 | 162 | 358 |
| drift | 228 | 211 | 256 |
| jitter | 265 | 236 | 274 |
| loop | 1460 | 2433 | 1576 |
| lock_mismatch (5 samples at tt) | 276, 334, 372, 365, 314 | | |
| flow (no corner, one core) | 381 | | |
| faults: model at tt, ss, ff (`pump_reference_fingers`) | 182 | 159 | 398 |
| faults: drift at tt, ss, ff (`window_upper_tap`) | 233 | 201 | 281 |

The benches printed 182 minutes in all, and the faults' benches 24 more (the three logic faults rerun the logic
bench, a few seconds each): 206 against the 180 CPU-minutes of the budget (listed as ci_cpu_budget). The whole
`.ci/run` took 72 minutes of wall time and ended SIGNOFF OPEN (exit 0), jitter the one row missed, as listed; the
ring's configuration SIGNOFF PASS. The loop bench is 91 of those minutes; tt and ff keep within the
specification's 30 minutes a corner, ss does not (41 minutes): its preset error (1.66 %) wants a 9.7 ns release
lag against the 2 ns limit, and the slow mode left keeps its settled window from 3.82 µs. The clean-clone `.ci/run` of cc26605 (25 December, nothing
else on the machine) ended the same (SIGNOFF OPEN, exit 0, faults all caught, ring SIGNOFF PASS) in 68 minutes of
wall time, past the 60 that a machine twice as slow needs: 174 CPU-minutes for the benches and 24 for the faults'
benches, 198 in all; the loop bench 1422, 2198 and 1436 s, so ss is 37 minutes. Earlier runs, each
beside more work: 219 CPU-minutes in the CI run of 6698448 (81 minutes of wall time), 228 in that of 9382568 (80
minutes). Three attempts at the ss loop are recorded in the design notes ("ss loop with the lag unclamped", "ss
loop with a 4 ns lag", "ss loop in the two-run form with a phase-driven divider"); none is kept.

### Release check

`signoff run signoff/ring.toml --release` was run on a clean clone of commit 799f466 (23 December, one job,
56 s): SIGNOFF PASS (pex, lvs, drc, ring_alone_high at every corner and temperature end, and the layout fault
caught). `signoff run signoff/clockgen.toml --release` was not run. Its jitter row is missed after three
recorded attempts of this release, and an unmet row may stand at a release only when the specification's limits
file marks it out of reach, which the project's copy does not, so the release run would fail on that row.

## Interface

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply and ground |
| ref_in | in | 50 MHz reference |
| en | in | enables the bias and the ring |
| rst | in | holds the detector reset, so neither pump fires |
| preset | in | ties vint to vmid and vprop to vcm |
| bypass | in | shorts the ring's tail filter and precharges vmid, from en until the band search starts |
| band0 to band5 | in | ring band code, 0 fastest |
| n0 to n4 | in | divide ratio N |
| prop0 to prop4 | in | proportional pump code, Ip = code × 14 µA |
| int0 to int4 | in | integral pump code, Ii = code × 2.5 µA |
| clk_out | out | output clock, full swing |
| div_out | out | divided clock, to the logic |
| lo, hi | out | vint below vth_lo, above vth_hi |
| gate | in | clk_out runs while high; low holds clk_out low (clkgate), glitch-free |
| wide | out | the detector's pulse outlasted lockdet's window, opened by its rise, in the last cycle (lag beyond 0.93 ns or lead beyond 0.87 ns at tt; lockdet's crossing deck on the tree of 7d4f0ad, with the kit cells' schematic netlists, without layout parasitics, which widen the zones) |

`clockgen_ctrl` drives en, bypass, preset, rst (its `pd_rst`), gate (its `clk_gate`), the band and the codes,
and reads div_out, lo, hi and wide. The analog benches
drive these pins as sources; the logic and the bring-up code join the behavioural loop in `make bringup-behav`.

## Control logic

`clockgen_ctrl` (`rtl/`) runs on the buffered reference. The divided clock drives a Gray counter in its own
domain, sampled through two flip-flops, and lo and hi are synchronised the same way.

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference, the logic's clock |
| rst_n | in | 1 | power-on reset, asserted asynchronously, released synchronously |
| div_clk | in | 1 | divided clock, clocks the Gray counter only |
| lo, hi, wide | in | 1 each | window comparators and the phase check, asynchronous |
| psel, penable, pwrite, paddr[4:0], pwdata[31:0] | in | | APB-style bus on ref_clk |
| prdata[31:0], pready, pslverr | out | | read data; pready is 1 and pslverr 0 |
| en, bypass, preset, pd_rst, clk_gate | out | 1 each | to the analog pins of the same names (pd_rst to rst, clk_gate to gate), each from a flip-flop |
| band[5:0], n[4:0], prop_code[4:0], int_code[4:0] | out | | band and codes |

| Offset | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable | RW, clearing it returns to idle with en low | 0 |
| | | 1 | start | W, self-clearing, acts only with enable = 1 | 0 |
| | | 2 | auto_recal | RW, cleared when a search that lo or hi asked for returns the same band (not by a lost-lock search) | 0 |
| 0x04 | DIV | 4:0 | n, 8 to 16 | RW; another value is refused, N is kept and bad_n set | 16 |
| 0x08 | PUMP | 4:0 | prop_code | RW | 16 |
| | | 12:8 | int_code | RW | 16 |
| 0x0C | BAND | 5:0 | band in use | RO | 0 |
| | | 8 | force | RW | 0 |
| | | 21:16 | force_band | RW | 0 |
| 0x10 | STATUS | 0 | locked | RO; sets after a clean lock run, clears on lost lock, a search or a stop | 0 |
| | | 1 | lost_lock | sticky, write 1 to clear; set when locked clears on a count difference of 2 or wide in 8 of the last 16 cycles | 0 |
| | | 2 | drift | sticky, write 1 to clear | 0 |
| | | 3 | cal_done | RO, cleared at each search | 0 |
| | | 4 | cal_fail | RO, cleared at each search | 0 |
| | | 5 | bad_n | sticky, write 1 to clear | 0 |

A start holds preset and the detector reset, enables the bias with the tail filter shorted for 150 reference
cycles, then releases bypass and searches the band. Six binary steps count the divided clock over 64 cycles
after a guard of 4, and a neighbour check counts the best two bands over 128 cycles each and keeps the closer.
cal_fail is set when that band's count misses 128 by more than 6 (the usable half-window less the drift budget),
and preset and rst then stay held. Otherwise both are released together. locked asserts when the divided count
since release stays within ±1 of the reference count, and the synchronised wide stays low in every cycle, over
131 cycles (128 and the three phase samples in flight); until then a wide cycle restarts the run. Once locked,
lock is lost only on a count difference of 2 (a slip; both counts then restart) or on wide in 8 of the last 16
cycles, a sliding count (a persistent phase fault): either clears locked, sets lost_lock and closes clk_out's
gate, and locked returns after a new clean run. A lone wide cycle, such as a 1 ns reference phase step, leaves
locked set and clk_out running and starts no search. A synchronised lo or hi sets drift only while locked.
clk_gate follows locked, one cycle later. A start, a legal DIV write or, with auto_recal set, drift or
lost_lock, ends a run through a gate-off phase of 4 cycles (clk_gate low, the loop still closed on its band)
and then repeats the bias phase before the search; the divider takes a new N only outside run. A search that lo
or hi asked for and that returns the same band clears auto_recal; a lost-lock search does not. A dead loop
never reads locked while its phase crosses lockdet's two clean zones in fewer than 131 cycles: at 0.1 % off
that needs the two zones under 2.6 ns together. With the kit cells' schematic netlists they are 1.85 ns at tt
(lockdet's crossing deck on the tree of 7d4f0ad), but the delay cells' layout parasitics widen them, so on the
chip a dead loop 0.1 % off may read locked. The logic bench's lock at N = 16 takes 19.2 µs (960 reference
cycles) from the start.

## Loop model

`python/clockgen/model.py` is a discrete-time, cyclostationary model of the loop, after the paper
"Discrete-Time, Cyclostationary Phase-Locked Loop Model for Jitter Analysis" (Vamvakos, Stojanović and
Nikolić). Filter and oscillator are combined by the impulse-invariant transform of each pump's pulse, the
divider is a down-sampler whose images are summed over k = 0 to N−1, and noise enters through impulse
sensitivity functions: the ring's for device current and supply, read from the file that the jitter bench
writes, and the pumps' constant over their on-time. Its parameters come from block simulations that the same
bench makes at the corner (`benches/characterise.tcl`). A continuous-time form of the same loop serves the
tests alone.

| Command | Figures |
|---|---|
| `dynamics` | least and greatest closed-loop bandwidth and least phase margin over every N and every band that N can use |
| `lock_time` | bias wait or measured bias settling, search, settle (worst band and divider phase, the proportional pump stopped at its measured compliance) and detect, in the logic's counts |
| `drift` | least margin of vint to the window over a −40 to 125 °C ramp and back, band chosen at either end |
| `step`, `compare` | phase-error response to a reference step at N = 16, and its agreement with the transistor loop's |
| `jitter` | rms jitter over 10 kHz to 100 MHz and a contribution for every block of the loop |

## Sources

| Path | Contents |
|---|---|
| `xschem/` | one schematic for each analog block: bias, pfd, cp_prop, cp_int, filter, gm, ring, window, div, outbuf, lockdet |
| `spice/clockgen.spice` | the loop, which only instantiates blocks |
| `spice/clockgen_behav.spice`, `behav/` | the behavioural loop: Verilog-A ring (OpenVAF), XSPICE divider and their fits at each corner |
| `flow/` | the logic's flow script and its constraints |
| `rtl/`, `tb/` | `clockgen_ctrl` and its self-checking bench, with the Icarus reset test, and the bring-up bus master |
| `sw/` | the C bring-up driver and its test program |
| `benches/bench.tcl` | the bench driver; `benches/NAME.tcl` holds each bench, `benches/characterise.tcl` the block characterisation |
| `benches/crossings.tcl`, `benches/crossings/` | each block's shortest deck at the crossings (`make crossings`) |
| `python/clockgen/` | measurements, the loop model, the ISF and noise reduction, and plots |
| `layout/ring.tcl`, `layout/merge_devices.tcl` | the ring's layout in Magic, and the merge of its extraction that the benches simulate |
| `plots/` | the committed plots, each made by a make target |
| `tests/` | tests of the measurement code, the model and the noise reduction, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the specification's limits (unchanged copies) and the pending list |
| `doc/design_review.rst` | findings of the plan's reviews and what covers each |
| `doc/design_notes.rst` | design failures met, with cause and fix, and the crossings table |
| `doc/datasheet.rst` | the datasheet: pins, registers, bring-up, results at every corner, budgets and known limits |

## Building and checking

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice 45 with XSPICE and OSDI, xschem, OpenVAF, Magic,
Netgen, KLayout with its Python module (`$PYTHON_EXE`), Tcl, Icarus Verilog, Verilator, g++, OpenROAD with Yosys
and OpenROAD-flow-scripts (`FLOW_HOME`), Python 3 with numpy, matplotlib and pytest, and `signoff`, the sign-off
command
installed on this machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists every schematic, compiles the Verilog-A ring, draws the ring, runs the ring, loop and jitter benches at tt and writes their plots |
| `make check` | builds the views, runs the tests, then `signoff run` on every configuration in `signoff/`, one job a core and four at most |
| `make logic`, `make lint` | the logic bench and reset test in Icarus; Verilator lint and Yosys synthesis of `clockgen_ctrl` |
| `make layout` | draws the ring in Magic (`build/layout/ring.gds`) and writes the merged extraction that the benches simulate |
| `make plots/layout_ring.png` | renders the ring's layout through KLayout |
| `make crossings` | each block's shortest deck at the crossings, with the table in `build/crossings/table.rst` |
| `make flow` | `clockgen_ctrl` through the stock OpenROAD flow into `build/flow`, with the flow bench's figures |
| `make behav-fit` | fits the behavioural ring and divider at tt, ss and ff and writes `behav/fit_CORNER.spice` |
| `make behav-loop CORNER=X` | the behavioural loop at one corner (ring and divider behavioural, every other block on transistors) |
| `make power-budget` | the transistor loop at tt in lock with each block's supply measured alone |
| `make jitter-check` | the jitter bench's tuning sensitivity and ISF at tt against sine and seeded noise currents injected into the free-running drawn ring |
| `make bringup` | the C driver through the bus master around the logic bench's loop model in Verilator (in `make check`) |
| `make bringup-behav` | the same code and logic in d_cosim, in the behavioural loop at tt |
| `make bringup-transistor` | the lock plan of the same code and logic around the transistor loop at tt, from power-up |
| `make dead-loop` | the transistor loop at tt with both pump codes at 0 and the phase walked through the cycle, read at the logic's sample |
| `make design-point` | the ring's load filter (corner, pump scale; a lead-lag with `--fast`) swept by the model at tt, ss and ff from the model and jitter benches' params, kept under `build/design_point` |

`.ci/run` installs what these need and runs `make check`, then prints the pending list.
