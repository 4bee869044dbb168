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
yet), at N = 16 and 800 MHz unless stated. The runs are the project's own benches, `ring` and `loop`, run by
`signoff sim signoff/clockgen.toml BENCH --corner tt`, the same benches that `signoff run` judges in CI.

| Figure | Value | Limit | Bench and run | Source |
|---|---|---|---|---|
| Lock | @LOCK@ | locked | `loop`, tt | schematic |
| Static phase error | @SPE@ ps | ≤ 150 ps | `loop`, tt, over 0.4 µs before the reference step | schematic |
| Reference spur | @SPUR@ dBc | ≤ −32 dBc | `loop`, tt, same window | schematic |
| Power of the analog core | @POWER@ mW | ≤ 16 mW | `loop`, tt, same window | schematic |
| Lowest frequency, band 63 at vth_lo | @FLOW@ MHz | ≤ 400 MHz | `ring`, tt at −40 and 125 °C | schematic |
| Highest frequency, band 0 at vth_hi | @FHIGH@ MHz | ≥ 800 MHz | `ring`, tt at −40 and 125 °C | schematic |
| Least band overlap | @OVERLAP@ MHz | ≥ 0 | `ring`, tt at −40 and 125 °C | schematic |
| Kv_hi, Kv_lo at the 800 MHz band | @KV@ MHz/V | | `ring`, tt at −40 and 125 °C | schematic |
| CPU time of the loop run | @CPU@ s | 30 min a corner | `loop`, tt | ngspice |

The slow and fast corners are run by CI and their figures are in `build/signoff/clockgen/report.json` after
`make check`. Rows that miss there are listed in `signoff/pending` with their reason.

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
