# nonstationary-clockgen

A 400 to 800 MHz clock generator for a system on chip in SKY130, at 1.8 V ±5% from −40 to 125 °C. It is a
dual-path charge-pump PLL that multiplies a 50 MHz reference by an integer N from 8 to 16. A proportional pump
drives the ring's low-gain input through Rp, so phase error moves the frequency at once, and a matching integral
pump charges a MIM capacitor whose voltage reaches the ring's high-gain input through a source-degenerated
transconductor. Capacitor bands set the ring's range, so its current is only lightly starved.

```
ref_in ─ square ─┐        ┌─ cp_prop ─ vprop (Rp ∥ Cp to vcm) ─────────┐ low gain
                 ├─ pfd ──┤                                            ring ─ outbuf ─ clk_out
        fb ──────┘   rst  └─ cp_int ── vint (Cint) ─ gm ─ ictl ────────┘ high gain
        │                                └─ window ─ lo, hi              │
        └──────────────── div (÷N, 2/3 cells) ─ outbuf ──────────────────┘
bias: Vsw/R currents (ring tail filtered), vcm, vmid, window thresholds
```

This release holds the first loop: every analog block as first-cut transistors, closed and locked at the
typical corner. The register block, the band-search logic, the loop model, the ring layout, the bring-up code
and the datasheet are not built yet. `signoff/pending` lists each of them, and every row that is not met.

## Results

Every figure comes from the schematic (transistors with junction areas and estimated wire loads, no layout
yet). The runs are the project's own benches, `ring` and `loop`, run by
`signoff sim signoff/clockgen.toml BENCH --corner tt`, the same benches that `signoff run` judges in CI.

The transistor loop, `loop` bench at tt (N = 16, reference stepped by 1 ns at 2 µs, run to 2.8 µs):

| Figure | Value | Limit | Window |
|---|---|---|---|
| Lock | locked, no slip | locked | 1.6 to 2.0 µs and 2.45 to 2.8 µs, no slip from 1.6 µs |
| Static phase error | 18.6 (fb leads) ps | ≤ 150 ps | 1.6 to 1.98 µs |
| Reference spur | −54.6 dBc | ≤ −32 dBc | 1.6 to 1.98 µs |
| Power of the analog core | 8.34 mW | ≤ 16 mW | 1.6 to 1.98 µs |
| CPU time of the bench | 1037 (band search, two runs to release, the loop) s | 30 min a corner | |

The ring, `ring` bench at tt, with bias, gm, both outbufs and the divider as loads:

| Figure | −40 °C | 125 °C | Limit |
|---|---|---|---|
| Lowest frequency (band 63 at vth_lo) | 389.1 MHz | 356.2 MHz | ≤ 400 MHz |
| Highest frequency (band 0 at vth_hi) | 1950 MHz | 1637 MHz | ≥ 800 MHz |
| Least band overlap | 132.3 MHz | 114.0 MHz | ≥ 0 |
| Band nearest 800 MHz at vmid | 31 | 27 | |
| Kv_hi, Kv_lo at that band | 361, 99 MHz/V | 345, 106 MHz/V | |
| CPU time of the bench | 773 s | 726 s | |

The behavioural loop (`make behav-loop`, tt) runs the same schedule with the Verilog-A ring and the XSPICE
divider fitted at tt and every other block on transistors. It locked with no slip at band 29, with a static
phase error of 1.4 ps (fb lagging), a spur of −58.9 dBc and 7.28 mW, in 741 CPU-seconds.

The same bench locks with no slip at every corner in CI. At ff (1.89 V, −40 °C) the static phase error is
25.3 ps and the spur −56.8 dBc, in 1392 CPU-seconds. At ss (1.71 V, 125 °C) the spur is −57.3 dBc, but the loop
is still on the integral path's slow tail before the step, so its static phase error reads 236 ps; that row is
listed in `signoff/pending`. All corners' figures are in `build/signoff/clockgen/report.json` after
`make check`.

Plots, made by `make` at tt: tuning curves of the ring bench at both temperature ends
(`plots/tuning_tt_cold.png`, `plots/tuning_tt_hot.png`), the lock transient of the transistor loop
(`plots/lock_tt.png`) and of the behavioural loop (`plots/lock_behavioural_tt.png`).

## Interface

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply and ground |
| ref_in | in | 50 MHz reference |
| en | in | enables the bias and the ring |
| rst | in | holds the detector reset, so neither pump fires |
| preset | in | ties vint to vmid and vprop to vcm |
| band0 to band5 | in | ring band code, 0 fastest |
| n0 to n4 | in | divide ratio N |
| prop0 to prop4 | in | proportional pump code, Ip = code × 6 µA |
| int0 to int4 | in | integral pump code, Ii = code × 1.25 µA |
| clk_out | out | output clock, full swing |
| div_out | out | divided clock, to the logic |
| lo, hi | out | vint below vth_lo, above vth_hi |

The register block will drive the codes, rst and preset. Until it exists the benches drive them as static
levels.

## Sources

| Path | Contents |
|---|---|
| `xschem/` | one schematic for each analog block: bias, pfd, cp_prop, cp_int, filter, gm, ring, window, div, outbuf |
| `spice/clockgen.spice` | the loop, which only instantiates blocks |
| `spice/clockgen_behav.spice`, `behav/` | the behavioural loop: Verilog-A ring (OpenVAF) and XSPICE divider |
| `benches/bench.tcl` | the bench driver for `ring`, `loop` and the behavioural loop |
| `python/clockgen/` | measurements (edges, lock, static phase error, spur, power) and plots |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the specification's limits (an unchanged copy) and the pending list |
| `doc/design_review.rst` | findings of the plan's design review and what covers each |
| `doc/design_notes.rst` | design failures met, with cause and fix |

## Building and checking

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice 45 with XSPICE and OSDI, xschem, OpenVAF, Tcl,
Python 3 with numpy, matplotlib and pytest, and `signoff`, the sign-off command installed on this machine. Only
a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists every schematic, compiles the Verilog-A ring, runs the ring and loop benches at tt and writes their plots |
| `make check` | builds the views, runs the tests, then `signoff run` on every configuration in `signoff/` |
| `make behav-loop` | the behavioural loop at tt (ring and divider behavioural, every other block on transistors) |

`.ci/run` installs what these need and runs `make check`, then prints the pending list.
