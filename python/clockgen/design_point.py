"""The load filter's design point by the model: the loads' corner and the pumps' scale swept at each corner.

python3 -m clockgen.design_point --model tt=PARAMS ... --jitter tt=PARAMS ... --out TABLE

For each corner it takes the model bench's params (every band's frequency and the loop) and the jitter bench's
params (the noise sources at the band nearest 800 MHz, the ring's slope against its load line and the loads'
share of each control step), puts the ring's eight loads behind a low-pass at each corner frequency with the
pumps' current scaled, and gives jitter at N = 16 in the jitter bench's band, the least and greatest bandwidth
and least phase margin over every N and usable band, the lock time, and the pair's settling: the time after a
reference phase step at which the phase error stays within 1 % of the step, and within 0.1 %, worst over every
N and usable band.
"""

import argparse
import copy
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import model

CORNERS = ("tt", "ss", "ff")
FILTER_HZ = (10e3, 30e3, 50e3, 100e3, 300e3)
SCALES = (1, 2, 3, 4, 5)
# the filter's MIM capacitor, returned to vdd; the resistor is 1 / (2 pi corner C)
CAPACITOR_F = 20e-12
JITTER_N = 16
# the targets of the choice: the stretch jitter, the dynamics row with margin, the specification's lock time
JITTER_PS = 12.0
BANDWIDTH_MHZ = (0.7, 3.6)
MARGIN_DEG = 50.0
LOCK_US = 30.0
# the acquisition's longest run, reference cycles (120 us); a loop slower than that is reported as not settled
LOCK_CYCLES = 6000
# the pair's settling: a phase step's error within 1 % of the step, and within 0.1 %, where the slow tail shows
SETTLED_SHARES = (0.01, 0.001)


def with_filter(params, shares, corner_hz, scale, tail_share=None, fast=0.0, capacitor=CAPACITOR_F):
    tree = copy.deepcopy(params)
    tree["pumps"]["scale"] = scale
    if corner_hz is None:
        return tree
    tree["ring"].update(shares)
    tree["load_filter"] = {"corner_hz": corner_hz, "c_f": capacitor, "fast_share": fast}
    if tail_share is not None:
        tree["load_filter"]["tail_share"] = tail_share
    return tree


def jitter_band(params):
    gains = model.value(params, "ring.gains")
    if len(gains) != 1:
        raise model.ModelError("the jitter bench's params hold one band's gains")
    return int(model.number(gains[0], "band"))


def point(job):
    corner, loop_params, noise_params, folder, corner_hz, scale, fast, capacitor = job
    shares = {key: model.number(noise_params, f"ring.{key}") for key in
              ("load_share_ictl", "load_share_vint", "load_share_vprop", "hz_per_v_load")}
    loop_tree = with_filter(loop_params, shares, corner_hz, scale, fast=fast, capacitor=capacitor)
    noise_tree = with_filter(noise_params, shares, corner_hz, scale, fast=fast, capacitor=capacitor)
    row = {"corner": corner, "filter_khz": None if corner_hz is None else corner_hz / 1e3, "scale": scale}
    band = jitter_band(noise_params)
    figures, _, _ = model.jitter(noise_tree, band, JITTER_N, folder)
    row["jitter_ps"] = figures["rms_ps"]
    if corner_hz is not None:
        # the tail line's sources taken unfiltered, a bound in case they move the loads by less than ictl did
        unfiltered, _, _ = model.jitter(with_filter(noise_params, shares, corner_hz, scale, 0.0, fast, capacitor), band,
                                        JITTER_N, folder)
        row["jitter_tail_unfiltered_ps"] = unfiltered["rms_ps"]
        row["resistor_ps"] = figures["load_filter_resistor_ps"]
    dynamics = model.dynamics(loop_tree)
    row.update(bandwidth_min_mhz=dynamics["bandwidth_min_mhz"], bandwidth_max_mhz=dynamics["bandwidth_max_mhz"],
               margin_deg=dynamics["phase_margin_min_deg"], unstable=dynamics["unstable_cases"])
    try:
        row["lock_us"] = model.lock_time(loop_tree, largest_cycles=LOCK_CYCLES)["lock_time_us"]
    except model.ModelError:
        row["lock_us"] = math.inf
    settling = [0.0, 0.0]
    ratios, _ = model.ratios_with_bands(loop_tree, model.DIVIDE_RATIOS)
    for n in ratios:
        for band in model.usable_bands(loop_tree, n):
            try:
                times = model.step_settling_times(model.loop_at(loop_tree, n, band), SETTLED_SHARES, cycles=8192)
            except model.ModelError:
                times = [math.inf] * len(SETTLED_SHARES)
            settling = [max(old, new) for old, new in zip(settling, times)]
    row["settling_us"], row["settling_fine_us"] = (time * 1e6 for time in settling)
    return row


def meets(row):
    return (row["jitter_ps"] <= JITTER_PS and BANDWIDTH_MHZ[0] <= row["bandwidth_min_mhz"]
            and row["bandwidth_max_mhz"] <= BANDWIDTH_MHZ[1] and row["margin_deg"] >= MARGIN_DEG
            and row["unstable"] == 0 and row["lock_us"] < LOCK_US)


def cell(x, digits=1):
    if x is None:
        return "none"
    if math.isinf(x):
        return "no lock"
    return f"{x:.{digits}f}"


def table(rows, corner):
    head = ("filter, kHz", "pumps", "jitter, ps", "tail line unfiltered, ps", "resistor, ps", "bandwidth, MHz",
            "margin, °", "lock, µs", "1 %, µs", "0.1 %, µs")
    lines = []
    for row in rows:
        if row["corner"] != corner:
            continue
        lines.append((cell(row["filter_khz"], 0), f"×{row['scale']:g}", cell(row["jitter_ps"]),
                      cell(row.get("jitter_tail_unfiltered_ps")), cell(row.get("resistor_ps"), 2),
                      f"{row['bandwidth_min_mhz']:.2f} to {row['bandwidth_max_mhz']:.2f}",
                      cell(row["margin_deg"]) + ("" if row["unstable"] == 0 else f" ({row['unstable']} unstable)"),
                      cell(row["lock_us"]), cell(row["settling_us"], 2),
                      cell(row["settling_fine_us"], 2)))
    widths = [max(len(text) for text in column) for column in zip(head, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    out += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return out


def choose(rows):
    # among the points that meet every target at every corner, the least worst-corner jitter, then the weaker pumps
    points = {}
    for row in rows:
        if row["filter_khz"] is not None:
            points.setdefault((row["filter_khz"], row["scale"]), []).append(row)
    good = [key for key, group in points.items() if len(group) == len(CORNERS) and all(map(meets, group))]
    if not good:
        return None
    return min(good, key=lambda key: (max(row["jitter_ps"] for row in points[key]), key[1], key[0]))


def pairs(values, what):
    found = {}
    for text in values:
        corner, _, path = text.partition("=")
        if corner not in CORNERS or not path:
            raise SystemExit(f"design_point: --{what} {text!r} is not CORNER=PATH with CORNER one of tt, ss, ff")
        found[corner] = Path(path)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise SystemExit(f"design_point: no --{what} params for {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clockgen.design_point")
    parser.add_argument("--model", action="append", required=True, help="CORNER=params.json of the model bench")
    parser.add_argument("--jitter", action="append", required=True, help="CORNER=params.json of the jitter bench")
    parser.add_argument("--out", required=True, help="the table, reStructuredText")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--filters", type=float, nargs="+", default=FILTER_HZ, help="the corners swept, Hz")
    parser.add_argument("--scales", type=float, nargs="+", default=SCALES, help="the pumps' scales swept")
    parser.add_argument("--fast", type=float, default=0.0,
                        help="the filter's gain above its corner, R2 / (R1 + R2) of a lead-lag; 0 for the low-pass")
    parser.add_argument("--cap", type=float, default=CAPACITOR_F, help="the filter's capacitor, F")
    args = parser.parse_args(argv)
    loops, noises = pairs(args.model, "model"), pairs(args.jitter, "jitter")
    jobs = []
    try:
        for corner in CORNERS:
            loop_params, noise_params = model.read_params(loops[corner]), model.read_params(noises[corner])
            folder = noises[corner].parent
            jobs.append((corner, loop_params, noise_params, folder, None, 1, 0.0, args.cap))
            for corner_hz in args.filters:
                for scale in args.scales:
                    jobs.append((corner, loop_params, noise_params, folder, corner_hz, scale, args.fast, args.cap))
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            rows = list(pool.map(point, jobs))
    except (model.ModelError, OSError) as error:
        print(f"design_point: {error}", file=sys.stderr)
        return 1
    text = [".. Generated by python3 -m clockgen.design_point (make design-point) from the model with the params of",
            ".. " + ", ".join(f"{corner}: {loops[corner]} and {noises[corner]}" for corner in CORNERS) + ".",
            f".. The filter's capacitor {args.cap * 1e12:g} pF, its gain above the corner {args.fast:g}. "
            "Do not edit; run it again.", ""]
    for corner in CORNERS:
        text += [f"{corner}:", ""] + table(rows, corner) + [""]
    chosen = choose(rows)
    if chosen is None:
        text.append("No point meets every target at every corner.")
    else:
        group = [row for row in rows if (row["filter_khz"], row["scale"]) == chosen]
        text.append(f"Chosen: corner {chosen[0]:.0f} kHz, pumps ×{chosen[1]:g}; jitter "
                    + ", ".join(f"{row['corner']} {row['jitter_ps']:.1f}" for row in group) + " ps.")
    Path(args.out).write_text("\n".join(text) + "\n")
    print("\n".join(text))
    for row in rows:
        print(" ".join(f"{key}={value}" for key, value in row.items()), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
