import argparse
import math
import sys
from typing import NamedTuple

import numpy as np


class Phase(NamedTuple):
    times: np.ndarray  # reference edge of each cycle
    errors: np.ndarray  # nearest fb edge minus reference edge
    counts: np.ndarray  # fb edges in the cycle's interval

    @property
    def slips(self):
        return np.flatnonzero(self.counts != 1)


class Lock(NamedTuple):
    locked: int
    cycles: int
    slips: int
    worst: float  # largest |phase error|
    drift: float  # phase error change across the window, from a line fit


class Spur(NamedTuple):
    dbc: float
    lower_dbc: float
    upper_dbc: float
    carrier_hz: float


def read_wrdata(path, names=()):
    with open(path) as file:
        lines = [(number, line.split()) for number, line in enumerate(file, 1) if line.strip()]
    if not lines or _numbers(lines[0][1]) is not None:
        raise ValueError(f"{path}: no header line of vector names")
    header, rows = lines[0][1], lines[1:]
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated vector name in the header")
    table = []
    for number, row in rows:
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} columns where the header has {len(header)}")
        table.append(_numbers(row))
        if table[-1] is None:
            raise ValueError(f"{path}:{number}: not a line of finite numbers")
    if len(table) < 2:
        raise ValueError(f"{path}: fewer than 2 rows")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")
    table = np.array(table)
    return {name: table[:, column] for column, name in enumerate(header)}


def _numbers(tokens):
    try:
        values = [float(token) for token in tokens]
    except ValueError:
        return None
    return values if all(map(math.isfinite, values)) else None


def edges(t, v, level, rising=True, margin=None):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not rising:
        v, level = -v, -level
    if margin is None:
        margin = 0.1 * np.ptp(v)
    state = np.where(v > level + margin, 1, np.where(v < level - margin, -1, 0))
    settled = np.flatnonzero(state)
    turns = np.flatnonzero(np.diff(state[settled]) == 2)
    crossings = []
    for low, high in zip(settled[turns], settled[turns + 1]):
        # last sample at or below the level before the signal clears level + margin
        k = low + np.flatnonzero(v[low:high] <= level)[-1]
        crossings.append(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))
    return np.array(crossings)


def phase_errors(ref_edges, fb_edges):
    ref, fb = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if len(ref) < 3 or len(fb) < 1:
        raise ValueError("too few edges for a reference cycle")
    # a cycle's interval runs between the midpoints to the neighbouring reference edges
    bounds = (ref[:-1] + ref[1:]) / 2
    counts = np.diff(np.searchsorted(fb, bounds))
    times = ref[1:-1]
    after = np.searchsorted(fb, times)
    left = fb[np.maximum(after - 1, 0)]
    right = fb[np.minimum(after, len(fb) - 1)]
    nearest = np.where(np.abs(left - times) <= np.abs(right - times), left, right)
    return Phase(times, nearest - times, counts)


def _cycles(ref_edges, fb_edges, t_from, t_to):
    phase = phase_errors(ref_edges, fb_edges)
    inside = (phase.times >= t_from) & (phase.times <= t_to)
    if not inside.any():
        raise ValueError(f"no reference cycle between {t_from:g} and {t_to:g} s")
    return Phase(*(column[inside] for column in phase))


def lock(ref_edges, fb_edges, t_from, t_to, tolerance):
    phase = _cycles(ref_edges, fb_edges, t_from, t_to)
    if len(phase.times) < 2:
        raise ValueError("fewer than 2 reference cycles in the lock window")
    slips = len(phase.slips)
    worst = float(np.max(np.abs(phase.errors)))
    span = phase.times - phase.times[0]
    drift = float(np.polyfit(span, phase.errors, 1)[0] * span[-1])
    locked = slips == 0 and worst < tolerance and abs(drift) < tolerance
    return Lock(int(locked), len(phase.times), slips, worst, drift)


def static_phase_error(ref_edges, fb_edges, t_from, t_to):
    phase = _cycles(ref_edges, fb_edges, t_from, t_to)
    if len(phase.slips):
        raise ValueError(f"{len(phase.slips)} cycle slips in the window; a wrapping phase has no mean")
    return float(np.mean(phase.errors))


def frequency(t, v, t_from, t_to, level=None, min_swing=0.1):
    t, v = _window(t, v, t_from, t_to)
    if np.ptp(v) < min_swing:
        raise ValueError(f"swing {np.ptp(v):.3g} V between {t_from:g} and {t_to:g} s is no clock")
    if level is None:
        level = (v.min() + v.max()) / 2
    rising = edges(t, v, level)
    if len(rising) < 2:
        raise ValueError(f"fewer than 2 rising edges between {t_from:g} and {t_to:g} s")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def spur_dbc(t, v, f_ref, t_from, t_to, f_out=None):
    t, v = np.asarray(t, float), np.asarray(v, float)
    periods = int(np.floor((t_to - t_from) * f_ref * (1 + 1e-9)))
    if periods < 10:
        raise ValueError(f"window of {max(periods, 0)} reference periods; 10 or more needed")
    window_t, _ = _window(t, v, t_from, t_to)
    per_period = int(np.ceil(1 / (f_ref * np.median(np.diff(window_t)))))
    grid = t_from + np.arange(periods * per_period) / (per_period * f_ref)
    x = np.interp(grid, t, v)
    power = np.abs(np.fft.rfft((x - x.mean()) * blackman_harris(len(x)))) ** 2
    # bins are f_ref / periods apart, so the reference sidebands lie `periods` bins off the carrier
    lowest, highest = periods + 4, len(power) - periods - 5
    if f_out is None:
        search = np.arange(lowest, highest + 1)
    else:
        expected = int(round(f_out * periods / f_ref))
        search = np.arange(expected - periods // 2, expected + periods // 2 + 1)
    if search[0] < lowest or search[-1] > highest:
        raise ValueError("carrier or its sidebands fall outside the resampled spectrum")
    carrier = search[np.argmax(power[search])]

    def tone(k):  # power in the window's main lobe around bin k
        return power[k - 4:k + 5].sum()

    lower = 10 * np.log10(tone(carrier - periods) / tone(carrier))
    upper = 10 * np.log10(tone(carrier + periods) / tone(carrier))
    return Spur(float(max(lower, upper)), float(lower), float(upper), carrier * f_ref / periods)


def blackman_harris(n):
    phase = 2 * np.pi * np.arange(n) / n
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def power(t, i_supply, vdd, t_from, t_to):
    t, i = _window(t, i_supply, t_from, t_to)
    charge = np.sum(np.diff(t) * (i[:-1] + i[1:]) / 2)
    return abs(vdd * charge / (t_to - t_from))


def _window(t, v, t_from, t_to):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"window {t_from:g} to {t_to:g} s is empty or outside the data ({t[0]:g} to {t[-1]:g} s)")
    if np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    inside = (t > t_from) & (t < t_to)
    ends = np.interp([t_from, t_to], t, v)
    return (np.concatenate(([t_from], t[inside], [t_to])),
            np.concatenate(([ends[0]], v[inside], [ends[1]])))


def _loop(args):
    data = read_wrdata(args.file, ["time", args.ref, args.fb, args.out, args.supply])
    t = data["time"]
    settle = (args.settle_from, args.settle_to)
    if not args.settle_from < args.settle_to <= args.end <= t[-1]:
        raise ValueError("settle-from < settle-to <= end <= last time point does not hold")
    if args.relock_from is not None and not args.settle_to <= args.relock_from < args.end:
        raise ValueError("settle-to <= relock-from < end does not hold")
    level, margin = args.vdd / 2, 0.1 * args.vdd
    ref = edges(t, data[args.ref], level, margin=margin)
    fb = edges(t, data[args.fb], level, margin=margin)
    failures = 0

    def report(name, compute):
        nonlocal failures
        try:
            value = compute()
        except ValueError as error:
            failures += 1
            print(f"{name}: {error}", file=sys.stderr)
            return
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")

    def locked():
        # lock judged over the settled window and again after the step; no slip from then to the end
        held = lock(ref, fb, *settle, args.tolerance).locked
        if args.relock_from is not None:
            held = held and lock(ref, fb, args.relock_from, args.end, args.tolerance).locked
        return int(held and lock(ref, fb, args.settle_from, args.end, np.inf).slips == 0)

    def spur():
        f_ref = frequency(t, data[args.ref], *settle)
        f_out = frequency(t, data[args.out], *settle)
        return spur_dbc(t, data[args.out], f_ref, *settle, f_out=f_out).dbc

    report("locked", locked)
    report("static_phase_error_ps", lambda: abs(static_phase_error(ref, fb, *settle)) * 1e12)
    report("static_phase_error_signed_ps", lambda: static_phase_error(ref, fb, *settle) * 1e12)
    report("ref_spur_dbc", spur)
    report("power_mw", lambda: power(t, data[args.supply], args.vdd, *settle) * 1e3)
    report("slips", lambda: lock(ref, fb, args.settle_from, args.end, np.inf).slips)
    return 1 if failures else 0


def _frequency(args):
    data = read_wrdata(args.file, ["time", args.node])
    f = frequency(data["time"], data[args.node], args.t_from, args.t_to)
    print(f"frequency_mhz = {f / 1e6:.6g}")
    return 0


def _bands(args):
    data = read_wrdata(args.file, ["time", args.node])
    skip = args.band_step / 2 if args.skip is None else args.skip
    if not 0 <= skip < args.band_step:
        raise ValueError("skip must lie within a band step")
    failures = 0
    for k in range(args.count):
        start = args.band_start + k * args.band_step
        try:
            f = frequency(data["time"], data[args.node], start + skip, start + args.band_step)
        except ValueError as error:
            failures += 1
            print(f"band{k}_mhz: {error}", file=sys.stderr)
            continue
        print(f"band{k}_mhz = {f / 1e6:.6g}")
    return 1 if failures else 0


def _edges(args):
    data = read_wrdata(args.file, ["time", args.node])
    found = edges(data["time"], data[args.node], args.vdd / 2, margin=0.1 * args.vdd)
    found = found[(found >= args.t_from) & (found <= args.t_to)]
    if not len(found):
        raise ValueError(f"no rising edge of {args.node} between {args.t_from:g} and {args.t_to:g} s")
    print(f"edge_count = {len(found)}")
    for k, time in enumerate(found):
        print(f"edge{k}_s = {time:.9g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clockgen.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="lock, static phase error, spur and power of the closed loop")
    loop.add_argument("file")
    loop.add_argument("--ref", required=True, help="reference clock at the detector")
    loop.add_argument("--fb", required=True, help="feedback clock at the detector")
    loop.add_argument("--out", required=True, help="output clock")
    loop.add_argument("--supply", required=True, help="current of the supply source")
    loop.add_argument("--vdd", type=float, required=True)
    loop.add_argument("--settle-from", type=float, required=True)
    loop.add_argument("--settle-to", type=float, required=True)
    loop.add_argument("--end", type=float, required=True)
    loop.add_argument("--relock-from", type=float, help="start of a second lock window after a disturbance, s")
    loop.add_argument("--tolerance", type=float, default=500e-12, help="lock phase tolerance, s")
    loop.set_defaults(run=_loop)
    single = commands.add_parser("frequency", help="mean frequency over whole cycles")
    single.add_argument("file")
    single.add_argument("--node", required=True)
    single.add_argument("--from", dest="t_from", type=float, required=True)
    single.add_argument("--to", dest="t_to", type=float, required=True)
    single.set_defaults(run=_frequency)
    bands = commands.add_parser("bands", help="frequency of each band code stepped in one transient")
    bands.add_argument("file")
    bands.add_argument("--node", required=True)
    bands.add_argument("--band-start", type=float, required=True)
    bands.add_argument("--band-step", type=float, required=True)
    bands.add_argument("--count", type=int, required=True)
    bands.add_argument("--skip", type=float, help="settling skipped in each step, s (half the step)")
    bands.set_defaults(run=_bands)
    rising = commands.add_parser("edges", help="rising edges of a clock at vdd/2")
    rising.add_argument("file")
    rising.add_argument("--node", required=True)
    rising.add_argument("--vdd", type=float, required=True)
    rising.add_argument("--from", dest="t_from", type=float, required=True)
    rising.add_argument("--to", dest="t_to", type=float, required=True)
    rising.set_defaults(run=_edges)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (OSError, ValueError) as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
