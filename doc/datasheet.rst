nonstationary-clockgen datasheet
================================

nonstationary-clockgen is a 400 to 800 MHz clock generator for a system on chip in SKY130. It multiplies a
50 MHz reference by an integer N from 8 to 16 and runs from 1.8 V ±5 % over −40 to 125 °C. It is a dual-path
charge-pump PLL around a four-stage differential ring whose range is set by capacitor bands. A proportional pump
drives the ring's low-gain input through Rp, so a phase error moves the frequency at once. A matching integral
pump charges a MIM capacitor whose voltage reaches the ring's high-gain input through a source-degenerated
transconductor. The ring's tail current is a Vsw/R current taken from the voltage that sets its replica swing,
so the band frequencies follow 1/(R·C). Control logic on the reference clock starts the loop, searches the band
by counting the divided clock, watches lock by count and phase, and drift, and keeps clk_out low until the loop
is locked.

Block diagram
-------------

::

   ref_in ─ square ─┐        ┌─ cp_prop ─ vprop (Rp ∥ Cp to vcm) ─────────┐ low gain
                    ├─ pfd ──┤                                            ring ─ outbuf ─ clkgate ─ clk_out
           fb ──────┘   rst  └─ cp_int ── vint (Cint) ─ gm ─ ictl ────────┘ high gain       └ gate
           │          │ up, dn                  └─ window ─ lo, hi              │
           │          └─ lockdet ─ wide                                        │
           └──────────────── div (÷N, TSPC 2/3) ─ outbuf ───────────────────┘
   bias: Vsw/R currents, vcm, vmid (MIM), window thresholds; ring tail filtered on its own gate line (bypass)
   clockgen_ctrl (50 MHz): sequencer, band search, lock by count and phase, drift, clk_out's gate, registers

The analog core is one macro (``clockgen``) of twelve blocks: bias, pfd, lockdet, cp_prop, cp_int, filter, gm,
window, ring, two outbuf instances, div and clkgate. Both outbuf instances hang on the ring's last stage, one
feeding the divider and one driving clk_out through clkgate, so the ring sees equal loads. lockdet reads the
detector's pulse a window after the earlier edge (the phase check of lock); clkgate holds clk_out low while its gate
pin is low, glitch-free, with gate taken into clk_out's own clock domain. The control logic, ``clockgen_ctrl``, is synthesisable
SystemVerilog for sky130_fd_sc_hd.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.71 to 1.89 V (1.8 V ±5 %)
   * - Temperature
     - −40 to 125 °C
   * - Reference
     - 50 MHz
   * - Divide ratio N
     - 8 to 16
   * - Output
     - 400 to 800 MHz, 50 MHz × N
   * - Corner tt
     - typical devices, 1.8 V, 27 °C
   * - Corner ss
     - slow devices, 1.71 V, 125 °C, high resistance and capacitance
   * - Corner ff
     - fast devices, 1.89 V, −40 °C, low resistance and capacitance

The benches feed ref_in through 50 Ω with 0.5 ns edges and load clk_out with a sky130_fd_sc_hd__clkbuf_4
driving 20 fF.

Pins
----

Analog macro ``clockgen``:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V analog supply and ground
   * - ref_in
     - in
     - 50 MHz reference
   * - en
     - in
     - enables the bias and the ring
   * - rst
     - in
     - holds the detector reset, so neither pump fires
   * - preset
     - in
     - ties vint to vmid and vprop to vcm
   * - bypass
     - in
     - shorts the ring's tail filter and precharges vmid, from en until the band search starts
   * - band0 to band5
     - in
     - ring band code, 0 fastest
   * - n0 to n4
     - in
     - divide ratio N
   * - prop0 to prop4
     - in
     - proportional pump code, Ip = code × 14 µA
   * - int0 to int4
     - in
     - integral pump code, Ii = code × 2.5 µA
   * - clk_out
     - out
     - output clock, full swing
   * - div_out
     - out
     - divided clock, to the logic
   * - lo, hi
     - out
     - vint below vth_lo, vint above vth_hi
   * - gate
     - in
     - clk_out runs while high; low holds clk_out low within two clk_out cycles, without a runt pulse
   * - wide
     - out
     - the detector's up or dn pulse still high at the end of a window that its own rise opened, once a cycle
       (lag beyond 0.93 ns or lead beyond 0.87 ns at tt, 0.68 to 1.29 ns over the crossings; lockdet's crossing
       deck on the tree of 7d4f0ad, with the kit cells' schematic netlists, without layout parasitics, which widen
       the zones); low while rst is high

Control logic ``clockgen_ctrl``:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - 50 MHz reference, the logic's clock
   * - rst_n
     - in
     - 1
     - power-on reset, asserted asynchronously and released synchronously
   * - div_clk
     - in
     - 1
     - divided clock (div_out), clocks a Gray counter only
   * - lo, hi, wide
     - in
     - 1 each
     - window comparators and the phase check, asynchronous, synchronised by two flip-flops
   * - psel, penable, pwrite
     - in
     - 1 each
     - APB-style bus on ref_clk
   * - paddr
     - in
     - 5
     - register offset
   * - pwdata
     - in
     - 32
     - write data
   * - prdata
     - out
     - 32
     - read data, combinational from paddr
   * - pready, pslverr
     - out
     - 1 each
     - tied to 1 and 0
   * - en, bypass, preset, pd_rst, clk_gate
     - out
     - 1 each
     - to the macro pins of the same names (pd_rst to rst, clk_gate to gate), each from a flip-flop
   * - band, n, prop_code, int_code
     - out
     - 6, 5, 5, 5
     - to band0 to band5, n0 to n4, prop0 to prop4 and int0 to int4

The analog benches drive the macro's control pins from sources. The logic and the macro have not yet been
simulated together on transistors.

Registers
---------

A write takes effect on the ref_clk edge where psel, penable and pwrite are high. Unmapped offsets and unused
bits read 0.

.. list-table::
   :header-rows: 1

   * - Offset
     - Register
     - Bits
     - Field
     - Access
     - Reset
     - Function
   * - 0x00
     - CTRL
     - 0
     - enable
     - RW
     - 0
     - clearing it returns the logic to idle with en low
   * -
     -
     - 1
     - start
     - W, reads 0
     - 0
     - starts the sequence when written as 1 together with enable = 1; self-clearing
   * -
     -
     - 2
     - auto_recal
     - RW
     - 0
     - a loss of lock or a window event starts a new search; cleared by the logic when a search that lo or hi
       asked for returns the same band, not by a lost-lock search
   * - 0x04
     - DIV
     - 4:0
     - n
     - RW
     - 16
     - N from 8 to 16; another value is refused, N is kept and bad_n is set. A legal write while the logic
       is not idle starts a new search; the divider takes the new N only once the loop is open
   * - 0x08
     - PUMP
     - 4:0
     - prop_code
     - RW
     - 16
     - proportional pump code
   * -
     -
     - 12:8
     - int_code
     - RW
     - 16
     - integral pump code
   * - 0x0C
     - BAND
     - 5:0
     - band
     - RO
     - 0
     - band in use
   * -
     -
     - 8
     - force
     - RW
     - 0
     - use force_band in place of the search
   * -
     -
     - 21:16
     - force_band
     - RW
     - 0
     - band used when force is set
   * - 0x10
     - STATUS
     - 0
     - locked
     - RO
     - 0
     - divided count within ±1 of the reference count and wide low in every cycle, over 131 cycles; once set,
       cleared only by lost lock, a search or a stop
   * -
     -
     - 1
     - lost_lock
     - sticky, write 1 to clear
     - 0
     - while locked, the count difference reached 2 or wide was read in 8 of the last 16 cycles
   * -
     -
     - 2
     - drift
     - sticky, write 1 to clear
     - 0
     - lo or hi seen while locked
   * -
     -
     - 3
     - cal_done
     - RO
     - 0
     - band chosen; cleared by a start and by a new search
   * -
     -
     - 4
     - cal_fail
     - RO
     - 0
     - the chosen band misses the target count by more than 6 of 128; cleared by a start
   * -
     -
     - 5
     - bad_n
     - sticky, write 1 to clear
     - 0
     - a DIV write was refused

Every write to CTRL sets all three of its fields. To change auto_recal while the loop runs, write it with
enable = 1 and start = 0 (0x5 to set it, 0x1 to clear it). Where a sticky bit is set and cleared in the same
cycle, the set wins.

Bring-up
--------

The band search counts for the N in use, so DIV and PUMP are written before a start. The electrical
characteristics hold with prop_code = int_code = N, the setting that keeps the loop's zero fixed over N.

#. Release rst_n with ref_clk running. N, prop_code and int_code reset to 16.
#. Write DIV with N and read STATUS. If bad_n is set, N was refused; clear bad_n by writing 0x20 to STATUS.
#. Write PUMP with N in bits 4:0 and N in bits 12:8 (0x0C0C for N = 12).
#. Write CTRL with 0x3 (enable and start), or 0x7 to start with auto_recal set.
#. Poll STATUS until cal_done. If cal_fail is set, the band search cannot reach the target and preset and rst
   stay held.
#. Poll STATUS until locked, then write 0x2 to clear lost_lock, wait one lock run (131 reference cycles) and
   read STATUS again: the loop is locked when locked is still set and lost_lock clear. The driver does this.
#. Write 0x6 to STATUS to clear lost_lock and drift before monitoring them.

clk_out is held low by clkgate whenever the logic does not read locked, so no trial band of a search reaches
the system; it starts within three clk_out cycles of clk_gate rising, one reference cycle after locked.

clk_out
~~~~~~~

clk_out is clkgate's output. The figures below are from clkgate's crossing deck (``make crossings``, schematic,
run on commit f46e0c4): outbuf driven from ideal 800 MHz sines at the ring's last-stage levels, clk_out loaded by
a sky130_fd_sc_hd__clkbuf_4 with 20 fF on its output, as in the loop bench, and no wire load.

.. list-table::
   :header-rows: 1

   * - crossing
     - duty
     - insertion delay, rise / fall
     - edges 10-90 %, rise / fall
   * - tt, 27 °C, 1.8 V
     - 49.6 %
     - 99.6 / 116.6 ps
     - 33.4 / 29.2 ps
   * - ss, 125 °C, 1.71 V
     - 49.0 %
     - 142.2 / 141.7 ps
     - 47.2 / 35.9 ps
   * - ff, -40 °C, 1.89 V
     - 49.6 %
     - 72.8 / 101.0 ps
     - 26.2 / 26.4 ps
   * - ss, -40 °C, 1.71 V
     - 54.5 %
     - 125.8 / 173.6 ps
     - 37.3 / 34.5 ps
   * - ff, 125 °C, 1.71 V
     - 50.4 %
     - 97.3 / 114.1 ps
     - 38.3 / 33.4 ps
   * - ss, 27 °C, 1.8 V, passives low
     - 50.3 %
     - 121.0 / 141.7 ps
     - 37.8 / 32.7 ps
   * - ff, 27 °C, 1.8 V, passives high
     - 50.1 %
     - 82.8 / 104.3 ps
     - 30.9 / 28.6 ps

The insertion delay runs from the clock at clkgate's input to clk_out at vdd/2 with gate high. At ss, -40 °C
the duty is 54.5 % against the 45 to 55 % limit: the clock at clkgate's input reads 50.6 %, and the gate's
falling delay, 47.8 ps longer than its rising delay, adds 3.9 points. gate enters clkgate on the asynchronous
reset of its first flip-flop, so a rise of gate is a recovery event: a rise near that flip-flop's sampling point
(between 18 ps before and 264 ps after a clk_out rising edge, by corner) may leave it metastable, with one clk_out
period to resolve before the second flip-flop samples it. In the deck's eight phases of gate, 156 ps apart, it
settled with at least 982 ps of that period left; a finer sweep and the flip-flop's settling from a metastable
state were not run.

Sequence after a start
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Phase
     - Reference cycles
     - en
     - bypass
     - preset, rst
     - What the logic does
   * - idle
     -
     - 0
     - 0
     - 1
     - waits for a start
   * - bias
     - 150
     - 1
     - 1
     - 1
     - bias on with the tail filter shorted and vmid precharged
   * - search
     - 6 × (4 + 64)
     - 1
     - 0
     - 1
     - binary search from band 32; each step waits 4 cycles and counts the divided clock over 64
   * - neighbour check
     - 2 × (4 + 128)
     - 1
     - 0
     - 1
     - counts the searched band and its neighbour on the other side of the target over 128 cycles each,
       and keeps the closer
   * - run
     - 131 to locked
     - 1
     - 0
     - 0
     - pumps live; locked after 131 cycles within ±1 and with wide low; clk_gate follows locked
   * - gate off
     - 4
     - 1
     - 0
     - 0
     - entered from run by a start, a DIV write or an auto_recal request: locked and clk_gate fall while the
       loop still runs on its band, then the bias phase follows
   * - hold
     -
     - 1
     - 0
     - 1
     - after cal_fail, until enable is cleared or a new start

A count at or above the target means the band is fast, so the search moves to slower (higher) codes. With
force set, the bias phase is followed directly by run in force_band, and cal_done is set. The analog controls
follow the phase one reference cycle later, each from a flip-flop.

In run, locked is asserted when the divided count since release stays within ±1 of the reference count, and the
synchronised wide stays low in every cycle, for 131 cycles: 128 of both and the three phase samples still in
flight when the run starts. Until locked is first asserted, a difference of 2 restarts both counts from the
present sample, and a wide cycle restarts the run, the count going on. Once locked, lock is lost only on a
persistent condition: a count difference of 2 (a slip, after which both counts restart), or wide in 8 of the
last 16 cycles, a sliding count. Either clears locked, sets lost_lock and closes clk_out's gate; locked returns
after a new clean run. A lone wide cycle, such as a 1 ns reference phase step, leaves locked set and clk_out
running and starts no search. A dead loop reads locked only if its phase stays within lockdet's two clean zones
for 131 cycles. With the zones of the kit cells' schematic netlists (lockdet's crossing deck on the tree of
7d4f0ad) that is within about 0.07 % of its target at tt; the delay cells' layout parasitics widen the zones,
so on the chip a dead loop 0.1 % off may read locked. A synchronised lo or hi sets drift only while locked.
With auto_recal set, a lost lock, or lo or hi while locked, starts a new search through the gate-off and bias
phases, so Cint meets vmid with the tail filter shorted (or reloads force_band when force is set). A search
that lo or hi asked for and that returns the same band clears auto_recal; a lost-lock search does not, so later
drift is still corrected.

Electrical characteristics
--------------------------

Every figure below comes from the clean-clone CI run of commit 9bb13f1 on 25 December (``signoff run`` on
both configurations in ``signoff/``), whose figures the project overview records under "Results". Rows with two figures give −40 / 125 °C at that
corner. The source column names the view behind each figure.

.. list-table::
   :header-rows: 1

   * - Source
     - Meaning
   * - extracted
     - transistors, with the drawn ring's extracted netlist and every other block's schematic with junction
       areas and estimated wire loads
   * - model
     - the discrete-time cyclostationary loop model, with parameters that the same bench measured at that
       corner on those netlists, over N = 8 to 16 and every band that N can use
   * - estimate
     - random jitter from simulated impulse sensitivity functions and device noise, never the jitter of a
       noiseless transient
   * - RTL
     - the logic's self-checking bench and reset test in Icarus

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Run
   * - range_low
     - ≤ 400 MHz
     - 247.9 / 237.9
     - 185.4 / 179.7
     - 338.6 / 325.1
     - extracted, ring bench
     - CI 9bb13f1
   * - range_high
     - ≥ 800 MHz
     - 1301 / 1144
     - 1112 / 977
     - 1545 / 1371
     - extracted, ring bench
     - CI 9bb13f1
   * - band_overlap
     - ≥ 0 MHz
     - 13.5 / 14.8
     - 8.2 / 9.7
     - 19.9 / 21.6
     - extracted, ring bench
     - CI 9bb13f1
   * - ring_alone_high
     - ≥ 800 MHz
     - 1242 / 1093
     - 1061 / 934
     - 1475 / 1309
     - extracted ring alone, ring configuration
     - CI 9bb13f1
   * - drift_margin
     - ≥ 0 mV
     - 141.5
     - 121.6
     - 144.4
     - model, drift bench
     - CI 9bb13f1
   * - drift_lock
     - held
     - held
     - held
     - held
     - model, drift bench
     - CI 9bb13f1
   * - bandwidth_low
     - ≥ 0.6 MHz
     - 1.496
     - 1.631
     - 1.495
     - model, model bench
     - CI 9bb13f1
   * - bandwidth_high
     - ≤ 4 MHz
     - 3.116
     - 3.113
     - 2.923
     - model, model bench
     - CI 9bb13f1
   * - phase_margin
     - ≥ 50°
     - 69.5
     - 69.4
     - 64.9
     - model, model bench
     - CI 9bb13f1
   * - lock_time
     - ≤ 30 µs
     - 21.22
     - 21.70
     - 21.48
     - model, model bench
     - CI 9bb13f1
   * - jitter
     - ≤ 15 ps
     - 19.3, missed
     - 21.4, missed
     - 18.7, missed
     - estimate, jitter bench
     - CI 9bb13f1
   * - jitter_stretch
     - ≤ 12 ps, stretch
     - 19.3
     - 21.4
     - 18.7
     - estimate, jitter bench
     - CI 9bb13f1
   * - lock_tt
     - locked
     - locked, no slip
     - tt only
     - tt only
     - extracted, loop bench
     - CI 9bb13f1
   * - lock
     - locked
     - locked, no slip
     - locked, no slip
     - locked, no slip
     - extracted, loop bench
     - CI 9bb13f1
   * - ref_spur
     - ≤ −32 dBc
     - −53.3
     - −62.9
     - −53.0
     - extracted, loop bench
     - CI 9bb13f1
   * - static_phase_error
     - ≤ 150 ps
     - 48.5
     - 32.0
     - 30.6
     - extracted, loop bench
     - CI 9bb13f1
   * - static_phase_error_mismatch
     - ≤ 150 ps
     - 111.1, worst of 5 samples (46.2, 49.9, 83.3, 46.6, 111.1)
     - tt only
     - tt only
     - extracted, lock_mismatch bench
     - CI 9bb13f1
   * - power
     - ≤ 16 mW at tt
     - 9.47
     - 7.22, not bound
     - 12.41, not bound
     - extracted, loop bench
     - CI 9bb13f1
   * - model_agreement
     - ≤ 20 %
     - 10.49
     - 10.29
     - 11.26
     - model against extracted, loop bench
     - CI 9bb13f1
   * - logic_failures
     - 0
     - 0 of 20 cases
     - tt only
     - tt only
     - RTL, logic bench
     - CI 9bb13f1
   * - logic_cases
     - ≥ 5
     - 20
     - tt only
     - tt only
     - RTL, logic bench
     - CI 9bb13f1
   * - logic_reset_unknowns
     - 0
     - 0
     - tt only
     - tt only
     - RTL in Icarus, logic bench
     - CI 9bb13f1
   * - flow_setup_slack
     - ≥ 0 ns
     - 1.126 (worst of slow and fast)
     - tt only
     - tt only
     - OpenROAD flow, bench flow
     - CI 9bb13f1
   * - flow_hold_slack
     - ≥ 0 ns
     - 0.084 (worst of slow and fast)
     - tt only
     - tt only
     - OpenROAD flow, bench flow
     - CI 9bb13f1
   * - flow_violations
     - 0
     - 0
     - tt only
     - tt only
     - OpenROAD flow, bench flow
     - CI 9bb13f1
   * - flow_derate
     - ≥ 5 %
     - 5
     - tt only
     - tt only
     - OpenROAD flow, bench flow
     - CI 9bb13f1

The lock, spur, static phase error and power rows come from the whole transistor loop at N = 16 (800 MHz),
started from the searched band with preset released at a placed phase error and judged cycle by cycle at the
detector over at least 32 reference cycles once settled. Both static phase error rows are taken between the
detector's internal reference and feedback clocks, after its input stages; at the ref_in and div_out pins it is
larger by the reference stage's extra delay. The mismatch row starts the loop in lock for each of five fixed
seeds at tt. Bandwidth is the closed loop's −3 dB frequency from reference to output. The loop's closed-loop
bandwidth is about 3 MHz at N = 16 (the model bench's greatest bandwidth, at N = 16, is 3.12 MHz at tt). The
thinnest margins are the band overlap at ss (8.2 MHz) and the flow's hold slack (0.084 ns); the lock test's
phase drift reads 2.1, 7.7 and 3.8 ps at tt, ss and ff against 20 ps.

The ring's drawn layout passes DRC in Magic's full rules and the kit's KLayout deck, and LVS matches 184
devices and 23 ports (same CI run).

Plots
-----

All plots are at tt: the lock transient from the same CI run (9bb13f1), the tuning curves from the CI run of dc0f02f (the
ring is unchanged since), the phase noise from the jitter bench alone on commit 4058f86 (19.31 ps, each shared
device booked through both lines),
and the layout, which ``make plots/layout_ring.png`` renders from the ring's GDS. Each
title names the netlist that the plot came from.

.. figure:: ../plots/tuning_tt_cold.png

   Band frequencies at vint = vmid, −40 °C, on the extracted ring (ring bench).

.. figure:: ../plots/tuning_tt_hot.png

   Band frequencies at vint = vmid, 125 °C, on the extracted ring (ring bench).

.. figure:: ../plots/lock_tt.png

   The transistor loop at N = 16 in band 11 from release to lock, then the 1 ns reference step (loop bench).

.. figure:: ../plots/phase_noise_tt.png

   Phase noise at the output by block, an estimate from simulated sensitivities and device noise (jitter
   bench).

.. figure:: ../plots/layout_ring.png

   The ring's layout, eight half stages in a row under their band capacitors, with the control part below
   (enable, replica stage, bias amplifier and tail filter).

Jitter budget
-------------

The jitter row is an estimate from the ring's simulated impulse sensitivity functions and the blocks' device
noise, combined by the loop model over 10 kHz to 100 MHz at 800 MHz, never the jitter of a noiseless transient
(``signoff sim`` of the jitter bench at tt on commit 4058f86, extracted ring and other blocks schematic, N = 16,
band 10; the CI run of 9bb13f1 printed the same figures). The contributions add as a root
sum of squares. The ring's devices are booked by line: a stage's own devices as independent noise at its nodes
through the ISF, and every device on the shared lines through both the tail and the load line, with the phase
between its two paths; the replica's following of the tail line counts on the load line.

.. list-table::
   :header-rows: 1

   * - Source
     - Plan (ps)
     - Estimate at tt (ps)
   * - ring stages' own devices
     - 5
     - 4.6
   * - ring's tail line (ictl diode, tail filter's line, low-gain mirror), the tails' own path, and the bias block
     - 6
     - 2.7 and 6.6
   * - ring's load line (replica tails and amplifier, and the tail line through the replica)
     - (with the bias lines)
     - 15.9
   * - gm
     - 4
     - 6.9
   * - pumps and Rp (cp_prop, cp_int, filter)
     - 3
     - 0.6
   * - reference path and divider (pfd, div, outbuf)
     - 3
     - 0.6
   * - total
     - 10 (limit 15, stretch 12)
     - 19.3, missed

The loop's closed-loop bandwidth is about 3 MHz at N = 16 (the model bench's greatest bandwidth at N = 16 is
3.12 MHz at tt, same CI run), as the plan asks, but the shared bias lines are not yet the plan's 6 dB quieter.
The free-running ring's L(1 MHz) (jitter bench, same run, extracted ring) is −82.4 dBc/Hz at 827 MHz with
6.85 mW in the ring, a figure of merit of −132.3 dB, where a ring reaches −150 dB or better. By the model, a lead-lag
from the replica's vbp to the ring's eight loads (30 kHz, fast share 0.3, 20 pF) with both pumps twice as strong
would give 9.8, 10.9 and 10.1 ps at tt, ss and ff; it is not built (design notes, "Load filter: the model's
design point"). The totals at ss and ff are in the electrical characteristics above.

Power budget
------------

Each block's supply pin was fed through its own zero-volt source in the transistor loop at tt, N = 16, started
in lock in band 11 and averaged over ten reference cycles at 799.97 MHz (``make power-budget``, 22 December,
commit 0317a87 with ``benches/power.tcl`` not yet committed). The ring is its extracted netlist and every other
block its schematic, as in the loop bench. The power of clk_out's load cell is not included.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
     - Share
   * - ring
     - 6.828
     - 75.3 %
   * - gm
     - 0.564
     - 6.2 %
   * - bias
     - 0.418
     - 4.6 %
   * - outbuf to the divider
     - 0.381
     - 4.2 %
   * - outbuf to clk_out
     - 0.345
     - 3.8 %
   * - cp_prop
     - 0.234
     - 2.6 %
   * - cp_int
     - 0.095
     - 1.0 %
   * - div
     - 0.091
     - 1.0 %
   * - window
     - 0.071
     - 0.8 %
   * - pfd
     - 0.037
     - 0.4 %
   * - filter
     - 0.000
     - 0.0 %
   * - total
     - 9.064
     - limit 16 mW

The total agreed with the loop bench's 9.06 mW at tt (CI runs of 9f921ae and 3dd5e11) to within 0.1 %. Both read
the same supply of the same loop in lock in band 11, over 10 reference cycles here and over the settled window
there. That was before the loop was widened; with the larger pumps the loop bench reads 9.36 mW (CI run of
dc0f02f), and this budget was not run again.
The filter draws no supply current; its figure is the 1 TΩ shunt that the loop deck places on every node for
convergence (1.8 pA). The pfd figure includes the squaring stages on both clock inputs, and each outbuf's
figure includes charging its load.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
   * - ring
     - 41 888 µm² drawn (wiring 3 039 fF, extracted)
   * - bias, pfd, cp_prop, cp_int, filter, gm, window, div, outbuf
     - not drawn, area not reported yet
   * - clockgen_ctrl
     - 11 461 µm² of cells (1 163 cells without fill and taps), placed and routed in a 25 525 µm² die

Logic physical design
---------------------

``flow/ctrl.tcl`` takes clockgen_ctrl through the kit's stock OpenROAD flow on sky130_fd_sc_hd, with Yosys
reading the SystemVerilog through slang. It times and repairs the slow corner (ss, 100 °C, 1.60 V) and the fast
one (ff, −40 °C, 1.95 V) in one session, with a 5 % derate, early and late, on cell and net delays. The kit has
no 125 °C view of the cells, and its slow view at 1.60 V is slower than the specification's 1.71 V. ref_clk is
constrained at 20 ns and div_clk at 5 ns, the fastest band at ff divided by 8. The Gray count crosses into
ref_clk within one div_clk period, and lo, hi and rst_n are asynchronous. Bus inputs and outputs are given 30 %
of the reference period on each side, counted from the clock's mean arrival at the registers.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - setup slack, worst
     - 1.300 ns at slow (fast 3.734 ns)
   * - hold slack, worst
     - 0.092 ns at fast (slow 0.245 ns), a removal check inside the Gray counter
   * - violations
     - 0 (routing DRC, antenna, the flow's KLayout DRC, slew, capacitance, fanout, pulse width)
   * - cells
     - 1 163 without fill and taps, 158 of them flip-flops
   * - area
     - 11 461 µm² of cells, 49 % of a 25 525 µm² die

The figures come from the flow bench in the CI run of commit dc0f02f, on one core in
317 CPU seconds. A second reading extracts the routed layout again with the kit's own RC rules for each corner
and times one corner a session. It gives 1.097 ns of setup slack and 0.101 ns of hold slack, so both readings
meet the rows. The hold margin is thin.

Bring-up code
-------------

``sw/clockgen.h`` and ``sw/clockgen.c`` are the driver, plain C that gcc (C99) and g++ (C++11) compile without
warnings. The system supplies three functions of its own, for the bus and for time, so the same driver runs on a
core and in simulation.

.. list-table::
   :header-rows: 1

   * - Function
     - Purpose
   * - ``clockgen_read(offset)``, ``clockgen_write(offset, value)``
     - supplied by the system: one 32-bit access to the register block
   * - ``clockgen_wait_cycles(cycles)``
     - supplied by the system: waits that many reference cycles
   * - ``clockgen_start(n, poll_limit)``
     - clears bad_n, writes N and reads it back, writes prop_code = int_code = N, clears force, starts the
       search with auto_recal kept, then polls STATUS every 16 reference cycles; at the first locked poll it
       clears lost_lock and reads STATUS again 131 cycles later
   * - ``clockgen_status()``, ``clockgen_band()``, ``clockgen_divide()``
     - STATUS, the band in use and N
   * - ``clockgen_clear(bits)``, ``clockgen_auto_recal(on)``, ``clockgen_stop()``
     - clear sticky bits, set or clear auto_recal, return the logic to idle with en low

.. list-table::
   :header-rows: 1

   * - Return of ``clockgen_start``
     - Meaning
   * - ``CLOCKGEN_OK``
     - locked read on two polls a lock run apart, with lost_lock clear at the second
   * - ``CLOCKGEN_BAD_N``
     - the logic refused N (bad_n set, N kept), or N does not fit the five-bit field, which the driver refuses
       itself because the logic would take its low bits
   * - ``CLOCKGEN_CAL_FAIL``
     - the band search could not reach the target; preset and the detector reset stay held
   * - ``CLOCKGEN_TIMEOUT``
     - neither a confirmed lock nor cal_fail within poll_limit polls (a dead loop ends here)

In simulation a bus master on ref_clk (``tb/bus_master.sv``) carries out the driver's accesses through DPI.
The C program runs in a thread of its own and hands one operation at a time through a mailbox, because
Verilator cannot suspend an imported function across clock edges. ``make bringup``, which ``make check`` runs,
builds the driver, its test program (``sw/bringup_test.c``), the bus master and clockgen_ctrl with the logic
bench's model of the analog in Verilator:

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - lock at N = 16
     - ``CLOCKGEN_OK``, band 22, locked 970 reference cycles (19.4 µs) after the start
   * - illegal N (7, 20 and 40)
     - ``CLOCKGEN_BAD_N`` for each, N read back 16
   * - unreachable target at N = 16
     - ``CLOCKGEN_CAL_FAIL``, band 0, 844 reference cycles (16.9 µs) after the start

The same program, bus master and logic also build with ``ngspice vlnggen`` into one d_cosim model with one input
and one output vector, placed in the behavioural loop at tt (``make bringup-behav``). Its results are in the
README.

Known limits
------------

Each item below stands in the project's pending list, and no release is cut while one does.

.. list-table::
   :header-rows: 1

   * - Item
     - Status
   * - jitter
     - Missed at every corner: 19.3 ps at tt, 21.4 ps at ss and 18.7 ps at ff against 15 ps, with each shared
       device booked through both lines (``signoff sim`` of the jitter bench on commit 4058f86; 19.1, 21.2 and
       18.5 ps by the older booking). The ring's shared lines set it, mostly through the replica into the loads,
       with gm and the bias block. Three attempts of this release are recorded in the design notes ("Jitter:
       this release's three attempts"): the 3 MHz loop (kept), six layouts of the ring's lines and gm's gate
       filters (neither kept). The model's design point for the ring's load filter is chosen, not built.
   * - bringup_behav
     - The d_cosim runs of the bring-up code, around the behavioural loop at tt (``make bringup-behav``, both
       plans) and around the transistor loop from power-up (``make bringup-transistor``), start from a steered
       operating point and check vprop and vint at the search's end, the band kept, and clk_out gated until the
       logic opens it. Their results are in the README; a plan that has not finished on the present logic keeps
       this item open. The Verilator run of the same code against the logic bench's model passes its five cases.
   * - loop_step_25ps
     - The loop bench steps 35 ps, 36 points a cycle at 800 MHz, where 50 are asked for. At 25 ps a corner
       would pass the 30 CPU-minutes that one run may take (loop bench runs on commits c7cf3f5 and d6afe60,
       extracted ring: 1445 to 1705 CPU-s for windows that had not settled).
   * - band_step_800
     - The step between the two bands nearest 800 MHz is 5.1 % at tt, −40 °C (bands 11 and 12, ring bench on
       commit 408b89b, extracted ring) against the
       plan's 4 %. Bits 0 and 1 are short of their binary weight; they are not redrawn yet.
   * - clkgate_noise
     - The jitter estimate ends at the feedback path. The timing noise that clkgate adds to clk_out, outside
       the loop, is not estimated.
   * - ci_cpu_budget
     - The whole sign-off run printed 206 CPU-minutes against 180 (CI run of 9bb13f1: 182 for the benches, 24
       for the faults' benches; 72 minutes of wall time), 91 of them the transistor loop bench (1460, 2433 and
       1576 CPU-s at tt, ss and ff). tt and ff keep within the 30 minutes a corner; ss, whose preset error
       wants a 9.7 ns lag against the 2 ns limit, does not. Three attempts at the ss loop are recorded in the
       design notes (the lag unclamped, a 4 ns lag, the specification's two-run form with a phase-driven
       divider); none is kept.

ngspice does not apply the model card's first-order temperature coefficient (tc1) to the body of
res_xhigh_po, which the kit writes as a voltage-dependent expression, so the simulated res_xhigh_po is nearly
flat with temperature while res_high_po drifts by about +0.05 %/K. Every resistor whose ratio matters (the bias
reference, Rp and the gm degeneration) uses the mix that cancels tc1 with the model card's coefficients, about
4.8 parts res_high_po to 1 part res_xhigh_po. In simulation the Vsw/R currents therefore drift about 6 % from
−40 to 125 °C, and the temperature rows (range at both ends, drift_margin and drift_lock) are judged on that
pessimistic drift.
