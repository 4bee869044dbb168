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
    worst: float  # phase error of largest magnitude, signed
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


def lock(ref_edges, fb_edges, t_from, t_to, tolerance, drift_tolerance, min_cycles=32):
    phase = _cycles(ref_edges, fb_edges, t_from, t_to)
    if len(phase.times) < max(min_cycles, 2):
        raise ValueError(f"{len(phase.times)} reference cycles in the lock window; {max(min_cycles, 2)} or more needed")
    slips = len(phase.slips)
    worst = float(phase.errors[np.argmax(np.abs(phase.errors))])
    span = phase.times - phase.times[0]
    drift = float(np.polyfit(span, phase.errors, 1)[0] * span[-1])
    locked = slips == 0 and abs(worst) < tolerance and abs(drift) < drift_tolerance
    return Lock(int(locked), len(phase.times), slips, worst, drift)


def _vint_between(t, vint, ref, k):
    # mean of vint over the middle half of the interval between reference edges k and k + 1, away from the pulses
    quarter = (ref[k + 1] - ref[k]) / 4
    span, values = _window(t, vint, ref[k] + quarter, ref[k + 1] - quarter)
    return np.sum(np.diff(span) * (values[:-1] + values[1:]) / 2) / (span[-1] - span[0])


def charge_balance(t, vint, ref_edges, t_from, t_to, cint_f, ii_a, slope=1.0):
    """Mean phase error less the integral path's balance point, Cint dvint per cycle over Ii and the slope.

    The integral pump's net charge in a cycle is slope Ii (e - e0), so this holds cycle by cycle whether or not
    the loop has settled. vint is averaged over the middle half of the interval before the window's first
    reference edge and after its last, away from the pump pulses.
    """
    ref = np.asarray(ref_edges, float)
    cycles = np.flatnonzero((ref >= t_from) & (ref <= t_to))
    cycles = cycles[(cycles >= 1) & (cycles <= len(ref) - 2)]
    if len(cycles) < 3:
        raise ValueError(f"{len(cycles)} reference cycles for the charge balance between {t_from:g} and {t_to:g} s")
    if not (cint_f > 0 and ii_a > 0):
        raise ValueError("Cint and Ii must be positive")
    if not (math.isfinite(slope) and slope > 0):
        raise ValueError(f"charge slope {slope:g} is not a positive number")
    per_cycle = (_vint_between(t, vint, ref, cycles[-1]) - _vint_between(t, vint, ref, cycles[0] - 1)) / len(cycles)
    return float(cint_f * per_cycle / ii_a / slope)


class Slope(NamedTuple):
    slope: float  # Cint dvint / Ii per second of phase error, cycle by cycle
    cycles: int  # cycles in the fit
    error: float  # standard error of the slope, relative


def charge_slope(t, vint, ref_edges, fb_edges, t_from, t_to, centre, span, cint_f, ii_a, min_cycles=8,
                 max_error=0.05):
    """Slope of the integral path's charge against phase error, fitted cycle by cycle.

    Each cycle's Cint dvint / Ii is fitted by a line against its phase error, over the cycles between t_from
    and t_to whose error lies within span of centre and that have one feedback edge. The pump's charge for a
    given pulse is what the pump bench characterised, but the pulse's width for a given phase error at the
    detector's pins is not 1 s a second, so the slope is read from the loop itself. The fit must leave the
    slope within max_error of itself (one standard error).
    """
    if not (cint_f > 0 and ii_a > 0):
        raise ValueError("Cint and Ii must be positive")
    ref = np.asarray(ref_edges, float)
    phase = phase_errors(ref, fb_edges)
    # phase.times[j] is ref[j + 1]; its pulse moves vint between the intervals before and after that edge
    index = np.arange(1, len(ref) - 1)
    keep = ((phase.times >= t_from) & (phase.times <= t_to) & (phase.counts == 1)
            & (np.abs(phase.errors - centre) <= span))
    chosen = np.flatnonzero(keep)
    if len(chosen) < min_cycles:
        raise ValueError(f"{len(chosen)} cycles within {span * 1e12:.3g} ps of {centre * 1e12:.3g} ps for the charge "
                         f"slope; {min_cycles} or more needed")
    errors = phase.errors[chosen]
    moves = np.array([_vint_between(t, vint, ref, k) - _vint_between(t, vint, ref, k - 1) for k in index[chosen]])
    charge = cint_f * moves / ii_a
    slope, offset = np.polyfit(errors, charge, 1)
    spread = np.sum((errors - errors.mean()) ** 2)
    residual = np.sum((charge - slope * errors - offset) ** 2) / (len(chosen) - 2)
    if not (spread > 0 and slope > 0):
        raise ValueError(f"the integral path's charge falls with the phase error or does not move (slope {slope:.3g})")
    error = float(math.sqrt(residual / spread) / slope)
    if not error <= max_error:
        raise ValueError(f"the charge slope {slope:.3g} is fitted to {100 * error:.3g} % over {len(chosen)} cycles; "
                         f"{100 * max_error:.3g} % or better needed (the phase error spreads too little)")
    return Slope(float(slope), len(chosen), error)


class Settled(NamedTuple):
    lock: Lock
    mean: float  # mean fb - ref over the window
    balance: float  # charge-balance correction, same sign as the mean
    error: float  # static phase error, the phase error at which the integral path is balanced
    error_drift: float  # static phase error read on the window's second half less that on its first


def settled(ref_edges, fb_edges, t, vint, t_from, t_to, cint_f, ii_a, tolerance, drift_tolerance, min_cycles,
            slope=1.0):
    held = lock(ref_edges, fb_edges, t_from, t_to, tolerance, drift_tolerance, min_cycles)
    if held.slips:
        raise ValueError(f"{held.slips} cycle slips in the window; a wrapping phase has no mean")

    def balance_point(start, stop):
        mean = static_phase_error(ref_edges, fb_edges, start, stop)
        balance = charge_balance(t, vint, ref_edges, start, stop, cint_f, ii_a, slope)
        return mean, balance, mean - balance

    mean, balance, error = balance_point(t_from, t_to)
    times = _cycles(ref_edges, fb_edges, t_from, t_to).times
    half = len(times) // 2
    if half < 3:
        raise ValueError(f"{len(times)} reference cycles in the window; 6 or more needed to read the drift of the balance")
    first = balance_point(times[0], times[half - 1])[2]
    second = balance_point(times[half], times[-1])[2]
    return Settled(held, mean, balance, error, second - first)


def step_response(ref_edges, fb_edges, step_at, pre_from, cycles):
    # reference minus feedback, cycle 0 the first reference edge at or after the step, pre-step mean removed
    phase = phase_errors(ref_edges, fb_edges)
    before = (phase.times >= pre_from) & (phase.times < step_at)
    if before.sum() < 2:
        raise ValueError("fewer than 2 reference cycles before the step")
    after = np.flatnonzero(phase.times >= step_at)[:cycles]
    if len(after) < cycles:
        raise ValueError(f"{len(after)} reference cycles after the step; {cycles} asked")
    if np.any(phase.counts[after] != 1) or np.any(phase.counts[before] != 1):
        raise ValueError("cycle slip around the step")
    return -(phase.errors[after] - phase.errors[before].mean())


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


class Spread(NamedTuple):
    rms: float  # rms of each period's deviation from the mean period
    peak: float  # deviation of largest magnitude, signed
    cycles: int


def period_spread(edges_, t_from, t_to):
    """Each period's deviation from the mean period, for the whole periods between t_from and t_to."""
    inside = np.asarray(edges_, float)
    inside = inside[(inside >= t_from) & (inside <= t_to)]
    if len(inside) < 4:
        raise ValueError(f"{len(inside)} edges between {t_from:g} and {t_to:g} s; 4 or more needed for a period spread")
    deviation = np.diff(inside) - np.mean(np.diff(inside))
    return Spread(float(np.sqrt(np.mean(deviation ** 2))), float(deviation[np.argmax(np.abs(deviation))]),
                  len(deviation))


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


def _reporter():
    failures = []

    def report(name, compute):
        try:
            value = compute()
        except ValueError as error:
            failures.append(name)
            print(f"{name}: {error}", file=sys.stderr)
            return None
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
        return value

    return report, failures


def _charge_slope(args, data, ref, fb):
    # a number, or "fit": fitted on the run's cycles from release to the end near the window's mean phase error
    if args.charge_slope != "fit":
        try:
            return float(args.charge_slope)
        except ValueError:
            raise ValueError(f"--charge-slope {args.charge_slope!r} is neither fit nor a number") from None
    centre = static_phase_error(ref, fb, args.settle_from, args.settle_to)
    # the first two cycles after release carry preset's own charge onto vint
    start = args.release + 2 * np.median(np.diff(ref))
    found = charge_slope(data["time"], data[args.vint], ref, fb, start, args.end, centre, args.slope_span,
                         args.cint, args.ii)
    print(f"charge_slope_cycles = {found.cycles}")
    print(f"charge_slope_error_pct = {found.error * 100:.6g}")
    return found.slope


def _settled_figures(args, report, data, ref, fb):
    # the window's figures are printed only where the loop has settled there
    t = data["time"]
    slope = report("charge_slope", lambda: _charge_slope(args, data, ref, fb))
    try:
        if slope is None:
            raise ValueError("no charge slope")
        found = settled(ref, fb, t, data[args.vint], args.settle_from, args.settle_to, args.cint, args.ii,
                        args.tolerance, args.drift_tolerance, args.min_cycles, slope)
    except ValueError as error:
        problem = str(error)
        print(f"window: {problem}", file=sys.stderr)

        def failed():
            raise ValueError(problem)
        return failed
    report("window_cycles", lambda: found.lock.cycles)
    report("window_worst_ps", lambda: found.lock.worst * 1e12)
    report("phase_drift_ps", lambda: found.lock.drift * 1e12)
    report("phase_error_mean_ps", lambda: found.mean * 1e12)
    report("charge_balance_ps", lambda: found.balance * 1e12)
    report("balance_drift_ps", lambda: found.error_drift * 1e12)

    def check():
        if not found.lock.locked:
            raise ValueError(f"not settled: worst {found.lock.worst * 1e12:.3g} ps, drift {found.lock.drift * 1e12:.3g} ps")
        if abs(found.balance) >= args.balance_tolerance:
            raise ValueError(f"not settled: the integral path still corrects {found.balance * 1e12:.3g} ps")
        if abs(found.error_drift) >= args.balance_drift_tolerance:
            raise ValueError(f"the balance point moved {found.error_drift * 1e12:.3g} ps across the window")
        return found

    return check


def _add_settled_options(command):
    command.add_argument("file")
    command.add_argument("--ref", required=True, help="reference clock at the detector")
    command.add_argument("--fb", required=True, help="feedback clock at the detector")
    command.add_argument("--vint", required=True, help="integral path's capacitor voltage")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--release", type=float, required=True, help="release of the detector; no slip from here, s")
    command.add_argument("--settle-from", type=float, required=True)
    command.add_argument("--settle-to", type=float, required=True)
    command.add_argument("--end", type=float, required=True)
    command.add_argument("--cint", type=float, required=True, help="integral capacitor, F")
    command.add_argument("--ii", type=float, required=True, help="integral pump current times its charge gain, A")
    command.add_argument("--tolerance", type=float, default=100e-12, help="largest phase error in the window, s")
    command.add_argument("--drift-tolerance", type=float, default=20e-12, help="largest drift over the window, s")
    command.add_argument("--balance-tolerance", type=float, default=20e-12,
                         help="largest charge-balance correction in the window, s")
    command.add_argument("--balance-drift-tolerance", type=float, default=20e-12,
                         help="largest move of the balance point between the window's halves, s")
    command.add_argument("--min-cycles", type=int, default=32, help="least reference cycles in the window")
    command.add_argument("--charge-slope", required=True,
                         help="integral charge per phase error over Ii: fit (cycle by cycle on the run) or a number")
    command.add_argument("--slope-span", type=float, default=300e-12,
                         help="cycles fitted for the charge slope lie within this of the window's mean phase error, s")


def _edges_of(args, data):
    t = data["time"]
    if not args.release < args.settle_from < args.settle_to <= args.end <= t[-1]:
        raise ValueError("release < settle-from < settle-to <= end <= last time point does not hold")
    level, margin = args.vdd / 2, 0.1 * args.vdd
    return edges(t, data[args.ref], level, margin=margin), edges(t, data[args.fb], level, margin=margin)


def _slips(ref, fb, args):
    return lock(ref, fb, args.release, args.end, np.inf, np.inf, 2).slips


def _balance(args):
    data = read_wrdata(args.file, ["time", args.ref, args.fb, args.vint])
    ref, fb = _edges_of(args, data)
    report, failures = _reporter()
    slips = report("slips", lambda: _slips(ref, fb, args))
    check = _settled_figures(args, report, data, ref, fb)

    def error(signed):
        if slips != 0:
            raise ValueError("the loop slipped")
        found = check()
        return (found.error if signed else abs(found.error)) * 1e12

    report("static_phase_error_ps", lambda: error(False))
    report("static_phase_error_signed_ps", lambda: error(True))
    return 1 if failures else 0


def _loop(args):
    names = ["time", args.ref, args.fb, args.vint, args.out, args.supply]
    data = read_wrdata(args.file, names)
    t = data["time"]
    ref, fb = _edges_of(args, data)
    if args.step_at is not None and not args.settle_to <= args.step_at < args.end:
        raise ValueError("settle-to <= step-at < end does not hold")
    if (args.step_at is None) != (args.step_out is None):
        raise ValueError("step-at and step-out go together")
    report, failures = _reporter()
    settle = (args.settle_from, args.settle_to)
    slips = report("slips", lambda: _slips(ref, fb, args))
    check = _settled_figures(args, report, data, ref, fb)

    def held():
        # lock: the settled window within the tolerances, and no slip from release to the end
        if slips is None:
            raise ValueError("no slip count")
        return int(lock(ref, fb, *settle, args.tolerance, args.drift_tolerance, args.min_cycles).locked and slips == 0)

    def in_lock(compute):
        def figure():
            if not locked:
                raise ValueError("the loop is not in lock in the window")
            return compute()
        return figure

    def error(signed):
        found = check()
        return (found.error if signed else abs(found.error)) * 1e12

    def spur():
        f_ref = frequency(t, data[args.ref], *settle)
        f_out = frequency(t, data[args.out], *settle)
        return spur_dbc(t, data[args.out], f_ref, *settle, f_out=f_out).dbc

    # the reference's own period spread at the detector's pin over the window: the simulator's timing noise
    report("ref_period_rms_ps", lambda: period_spread(ref, *settle).rms * 1e12)
    report("ref_period_peak_ps", lambda: period_spread(ref, *settle).peak * 1e12)
    locked = report("locked", held)
    report("static_phase_error_ps", in_lock(lambda: error(False)))
    report("static_phase_error_signed_ps", in_lock(lambda: error(True)))
    report("ref_spur_dbc", in_lock(spur))
    report("power_mw", in_lock(lambda: power(t, data[args.supply], args.vdd, *settle) * 1e3))
    if args.step_at is not None:
        def step():
            response = step_response(ref, fb, args.step_at, args.settle_from, args.step_cycles)
            with open(args.step_out, "w") as file:
                file.write("cycle error_s\n")
                for cycle, value in enumerate(response):
                    file.write(f"{cycle} {value:.6e}\n")
            return len(response)
        report("step_cycles", step)
    return 1 if failures else 0


class PhaseCheck(NamedTuple):
    samples: np.ndarray  # the logic's sample of each decided window: the first reference edge after it
    offsets: np.ndarray  # fb minus ref of the pair that opened the window, wrapped into half a cycle each side
    levels: np.ndarray  # wide at the sample, as a fraction of the supply


def phase_check(t, wide, vdd, ref_edges, fb_edges, opens, closes, settle=0.5e-9):
    """Each window of the phase check: opened by the detector's pulse (its rise), closed by the window's end,
    which clocks the flip-flop that drives wide. The logic takes wide at the next reference edge at least
    settle after the window closed; the window's pair is the reference and fb edge nearest its opening."""
    ref, fb = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    opens, closes = np.asarray(opens, float), np.asarray(closes, float)
    if len(ref) < 3 or len(fb) < 2 or not len(closes):
        raise ValueError("too few edges for the phase check")
    period = float(np.median(np.diff(ref)))
    samples, offsets, levels = [], [], []
    for close in closes:
        started = opens[opens < close]
        after = ref[ref >= close + settle]
        if not len(started) or not len(after):
            continue
        start = started[-1]
        r = ref[np.argmin(np.abs(ref - start))]
        f = fb[np.argmin(np.abs(fb - start))]
        offset = (f - r + period / 2) % period - period / 2
        samples.append(after[0])
        offsets.append(offset)
        levels.append(np.interp(after[0], t, wide) / vdd)
    if not samples:
        raise ValueError("no window of the phase check was closed before a later reference edge")
    return PhaseCheck(np.array(samples), np.array(offsets), np.array(levels))


def _phase_check(args):
    nodes = [args.ref, args.fb, args.wide, args.opens, args.closes]
    data = read_wrdata(args.file, ["time", *nodes])
    t = data["time"]
    span = (t >= args.t_from) & (t <= args.t_to)

    def rises(node):
        found = edges(t, data[node], args.vdd / 2, margin=0.1 * args.vdd)
        return found[(found >= args.t_from) & (found <= args.t_to)]

    check = phase_check(t[span], data[args.wide][span], args.vdd, rises(args.ref), rises(args.fb),
                        rises(args.opens), rises(args.closes))
    beyond = (check.offsets > args.lag_zone + args.margin) | (-check.offsets > args.lead_zone + args.margin)
    inside = (check.offsets < args.lag_zone - args.margin) & (-check.offsets < args.lead_zone - args.margin)
    wide = check.levels >= 0.5
    undecided = int(np.count_nonzero((check.levels > 0.2) & (check.levels < 0.8)))
    clean_run = longest = 0
    for level in wide:
        clean_run = 0 if level else clean_run + 1
        longest = max(longest, clean_run)
    print(f"samples = {len(check.samples)}")
    print(f"samples_beyond = {int(np.count_nonzero(beyond))}")
    print(f"misses_beyond = {int(np.count_nonzero(beyond & ~wide))}")
    print(f"samples_inside = {int(np.count_nonzero(inside))}")
    print(f"misses_inside = {int(np.count_nonzero(inside & wide))}")
    print(f"undecided = {undecided}")
    print(f"clean_samples = {int(np.count_nonzero(~wide))}")
    print(f"longest_clean_run = {longest}")
    print(f"lag_max_ns = {max(0.0, float(check.offsets.max())) * 1e9:.4g}")
    print(f"lead_max_ns = {max(0.0, float(-check.offsets.min())) * 1e9:.4g}")
    clean = ~wide
    if clean.any():
        print(f"clean_lag_max_ns = {max(0.0, float(check.offsets[clean].max())) * 1e9:.4g}")
        print(f"clean_lead_max_ns = {max(0.0, float(-check.offsets[clean].min())) * 1e9:.4g}")
    if args.table:
        with open(args.table, "w") as table:
            table.write("sample_s offset_s wide\n")
            for row in zip(check.samples, check.offsets, check.levels):
                table.write("%.9e %.6e %.4f\n" % row)
    return 0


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
    if not len(found) and not args.none_allowed:
        raise ValueError(f"no rising edge of {args.node} between {args.t_from:g} and {args.t_to:g} s")
    print(f"edge_count = {len(found)}")
    for k, time in enumerate(found):
        print(f"edge{k}_s = {time:.9g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clockgen.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="lock, static phase error, spur, power and step response of the closed loop")
    _add_settled_options(loop)
    loop.add_argument("--out", required=True, help="output clock")
    loop.add_argument("--supply", required=True, help="current of the supply source")
    loop.add_argument("--step-at", type=float, help="time of the reference phase step, s")
    loop.add_argument("--step-cycles", type=int, default=40, help="reference cycles of the step response")
    loop.add_argument("--step-out", help="file for the step response, cycle and ref - fb in s")
    loop.set_defaults(run=_loop)
    balance = commands.add_parser("balance", help="static phase error of a loop started in lock, by charge balance")
    _add_settled_options(balance)
    balance.set_defaults(run=_balance)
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
    rising.add_argument("--none-allowed", action="store_true", help="print edge_count = 0 where there is no edge")
    rising.set_defaults(run=_edges)
    check = commands.add_parser("phase-check", help="the phase check's level at the logic's sample, window by window")
    check.add_argument("file")
    check.add_argument("--ref", required=True, help="reference at the detector")
    check.add_argument("--fb", required=True, help="divided clock at the detector")
    check.add_argument("--wide", required=True, help="the phase check's output")
    check.add_argument("--opens", required=True, help="the node whose rise opens a window (the detector's pulse)")
    check.add_argument("--closes", required=True, help="the node whose rise ends a window (the flip-flop's clock)")
    check.add_argument("--vdd", type=float, required=True)
    check.add_argument("--from", dest="t_from", type=float, required=True)
    check.add_argument("--to", dest="t_to", type=float, required=True)
    check.add_argument("--lag-zone", type=float, required=True, help="clean zone with fb late, s")
    check.add_argument("--lead-zone", type=float, required=True, help="clean zone with fb early, s")
    check.add_argument("--margin", type=float, default=0.3e-9, help="beyond the zone by this, wide must read set; inside it by this, clean, s")
    check.add_argument("--table", help="file for each sample's time, offset and level")
    check.set_defaults(run=_phase_check)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (OSError, ValueError) as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
