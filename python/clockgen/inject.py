import argparse
import math
import re
import sys

import numpy as np

from . import isf, measure, noise


class InjectError(ValueError):
    pass


def rising_edges(t, v):
    """Rising crossings of a clock at mid-swing."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    return measure.edges(t, v, (np.min(v) + np.max(v)) / 2)


def window(edges, t_from, t_to, least):
    inside = edges[(edges >= t_from) & (edges <= t_to)]
    if len(inside) < least:
        raise InjectError(f"{len(inside)} edges between {t_from:g} and {t_to:g} s, {least} or more needed")
    return inside


def tone(edges, freq, start, t_from, t_to):
    """Frequency deviation at a drive of A sin(2 pi freq (t - start)), from the edge times.

    A deviation P sin(theta) + Q cos(theta), theta = 2 pi freq (t - start), moves the edges by
    (P cos(theta) - Q sin(theta)) / (2 pi freq f0). The edges are fitted by a quadratic in their count (the mean
    period and the ring's slow drift after start-up) and those two terms, which weighs the timing error of each
    edge once, where cycle frequencies would difference it; a window of a period or more keeps the quadratic
    and the two terms apart. Returns the mean frequency, the deviation's peak, its phase against the
    drive (degrees, positive leading) and the rms of the fit's residual in time.
    """
    edges = window(edges, t_from, t_to, 20)
    theta = 2 * np.pi * freq * (edges - start)
    if np.ptp(theta) < 2 * np.pi:
        raise InjectError(f"the window holds {np.ptp(theta) / (2 * np.pi):.2f} periods of the drive, 1 or more needed")
    k = np.arange(len(edges)) - (len(edges) - 1) / 2
    matrix = np.column_stack([np.ones_like(k), k, k ** 2, np.cos(theta), np.sin(theta)])
    solution, *_ = np.linalg.lstsq(matrix, edges, rcond=None)
    residual = edges - matrix @ solution
    f0 = 1 / solution[1]
    scale = 2 * np.pi * freq * f0
    in_phase, quadrature = solution[3] * scale, -solution[4] * scale
    return {"mean_hz": float(f0), "peak_hz": float(math.hypot(in_phase, quadrature)),
            "phase_deg": float(math.degrees(math.atan2(quadrature, in_phase))),
            "residual_s": float(np.sqrt(np.mean(residual ** 2)))}


def accumulated(edges, spans):
    """rms of the time over n periods about its trend, for each n of spans.

    t[k + n] - t[k] is fitted by a line in k, so that a slow drift of the period is not read as jitter.
    """
    result = {}
    for n in spans:
        if len(edges) < n + 10:
            raise InjectError(f"{len(edges)} edges for spans of {n} periods")
        span = edges[n:] - edges[:-n]
        k = np.arange(len(span))
        slope, offset = np.polyfit(k, span, 1)
        result[n] = float(np.sqrt(np.mean((span - slope * k - offset) ** 2)))
    return result


def held_white_jitter(column, period, sigma, hold):
    """Predicted rms delay a period from a current of samples of rms sigma, each held for hold, into a node of
    ISF column (s/C, on uniform phases): sigma^2 (T / hold) times the mean square of the ISF's integral over a
    hold, over the hold's start. For hold much shorter than the period it is the integral over a cycle of the
    ISF squared times the two-sided density sigma^2 hold."""
    points = 4096
    grid = np.arange(points) / points
    phases = np.arange(len(column)) / len(column)
    values = np.interp(grid, phases, column, period=1.0)
    mean = values.mean()
    # integral of the ISF without its mean, periodic; the mean's part grows linearly
    wave = np.concatenate([[0.0], np.cumsum(values - mean)]) * period / points
    u = grid * period

    def integral(t):
        cycles, rest = np.divmod(t, period)
        return np.interp(rest, np.arange(points + 1) * period / points, wave) + mean * t

    pieces = integral(u + hold) - integral(u)
    return math.sqrt(sigma ** 2 * period / hold * np.mean(pieces ** 2))


def white_jitter(column, period, density):
    """Predicted rms delay a period from white current noise of two-sided density (A^2/Hz) into a node:
    the integral over a cycle of the ISF squared times the density."""
    column = np.asarray(column, float)
    return math.sqrt(density * period * np.mean(column ** 2))


def predicted_delay(t, current, reference, column):
    """Delay of the ring's edges, s (positive later), from a current into a node, by the ISF at each time:
    the integral of ISF(phase) i dt. Each point's current holds back to the point before (a held sample
    changes just after its boundary), and the phase is read after the last reference edge."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    middle = (t[1:] + t[:-1]) / 2
    last = np.searchsorted(reference, middle) - 1
    valid = (last >= 0) & (last + 1 < len(reference))
    last = np.clip(last, 0, len(reference) - 2)
    local = reference[last + 1] - reference[last]
    phase = ((middle - reference[last]) / local) % 1.0
    phases = np.arange(len(column)) / len(column)
    weights = np.interp(phase, phases, column, period=1.0)
    pieces = np.where(valid, weights * current[1:] * np.diff(t), 0.0)
    return np.concatenate([[0.0], np.cumsum(pieces)]), valid


def delay_regression(edges, t, delay, span):
    """Measured against predicted change of the edges' delay over span periods: the regression gain and the
    correlation. The measured delay is each edge's time about a line through all edges."""
    k = np.arange(len(edges))
    slope, offset = np.polyfit(k, edges, 1)
    measured = edges - slope * k - offset
    predicted = np.interp(edges, t, delay)
    x, y = predicted[span:] - predicted[:-span], measured[span:] - measured[:-span]
    x, y = x - x.mean(), y - y.mean()
    gain = float(np.sum(x * y) / np.sum(x * x))
    correlation = float(np.sum(x * y) / math.sqrt(np.sum(x * x) * np.sum(y * y)))
    return gain, correlation


def isf_from_noise(edges, t, current, reference, rows):
    """The node's ISF on rows uniform phases, fitted to the edges' delay under a known current: each edge's time
    is a line in its count plus the sum over the rows of the ISF there times the charge injected near that phase
    so far (the charge shared between the two rows about its phase, as linear interpolation of the ISF shares
    it). Returns the rows' values and the fit's residual rms, s."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    middle = (t[1:] + t[:-1]) / 2
    last = np.searchsorted(reference, middle) - 1
    valid = (last >= 0) & (last + 1 < len(reference))
    last = np.clip(last, 0, len(reference) - 2)
    phase = ((middle - reference[last]) / (reference[last + 1] - reference[last])) % 1.0
    charge = np.where(valid, current[1:] * np.diff(t), 0.0)
    position = phase * rows
    low = np.floor(position).astype(int) % rows
    share = position - np.floor(position)
    by_row = np.zeros((len(middle), rows))
    by_row[np.arange(len(middle)), low] += charge * (1 - share)
    by_row[np.arange(len(middle)), (low + 1) % rows] += charge * share
    cumulative = np.vstack([np.zeros(rows), np.cumsum(by_row, axis=0)])
    at_edges = np.column_stack([np.interp(edges, t, cumulative[:, j]) for j in range(rows)])
    k = np.arange(len(edges))
    # columns scaled to like sizes, so that the solver keeps them all
    scale = 1 / max(np.max(np.abs(at_edges)), 1e-300)
    matrix = np.column_stack([np.ones_like(k), k / len(k), at_edges * scale])
    solution, *_ = np.linalg.lstsq(matrix, edges - edges[0], rcond=None)
    residual = edges - edges[0] - matrix @ solution
    return solution[2:] * scale, float(np.sqrt(np.mean(residual ** 2)))


def pwl_charge(deck, source):
    """Area of a PWL source's waveform in a deck, its charge for a current source."""
    match = re.search(rf"^{re.escape(source)}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", deck, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise InjectError(f"the deck has no PWL source {source}")
    try:
        values = np.array([float(token) for token in match.group(1).split()])
    except ValueError:
        raise InjectError(f"{source}'s PWL points are not numbers") from None
    if len(values) % 2 or len(values) < 4:
        raise InjectError(f"{source}'s PWL has no pairs of points")
    t, v = values[0::2], values[1::2]
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2))


def read_column(path, node):
    table = isf.read_isf(path)
    return np.asarray(table.column(node), float), table.phase


def _tone(arguments):
    data = measure.read_wrdata(arguments.file, ["time", arguments.node])
    edges = rising_edges(data["time"], data[arguments.node])
    for index, (start, t_from, t_to) in enumerate(arguments.window):
        found = tone(edges, arguments.freq, start, t_from, t_to)
        for name, x in found.items():
            print(f"window{index}_{name} = {x:.6g}")
    return 0


def _noise(arguments):
    columns = ["time", arguments.node, arguments.current, arguments.reference_p, arguments.reference_n]
    data = measure.read_wrdata(arguments.file, columns)
    column, phases = read_column(arguments.isf, arguments.target)
    if np.any(np.abs(np.diff(phases) - 1 / len(phases)) > 1e-6) or abs(phases[0]) > 1e-6:
        raise InjectError(f"{arguments.isf}: the ISF's phases are not uniform from 0")
    t = data["time"]
    edges = rising_edges(t, data[arguments.node])
    spans = list(range(1, arguments.spans + 1))
    quiet = window(edges, arguments.quiet_from, arguments.quiet_to, 12)
    noisy = window(edges, arguments.t_from, arguments.t_to, 50)
    floor = accumulated(quiet, [1])[1]
    rms = accumulated(noisy, spans)
    period = float(np.mean(np.diff(noisy)))
    inside = (t >= arguments.t_from) & (t <= arguments.t_to)
    sigma = float(np.std(data[arguments.current][inside]))
    reference = measure.edges(t, data[arguments.reference_p] - data[arguments.reference_n], 0.0)
    delay, valid = predicted_delay(t, data[arguments.current], reference, column)
    gain, correlation = delay_regression(noisy, t, delay, arguments.regression_span)
    fitted, residual = isf_from_noise(noisy, t, data[arguments.current], reference, arguments.rows)
    kicked = np.interp(np.arange(arguments.rows) / arguments.rows, phases, column, period=1.0)
    print(f"period_s = {period:.9g}")
    print(f"cycles = {len(noisy) - 1}")
    print(f"current_rms_a = {sigma:.6g}")
    print(f"quiet_period_jitter_s = {floor:.6g}")
    for n in spans:
        print(f"accumulated{n}_s = {rms[n]:.6g}")
    print(f"predicted_s = {held_white_jitter(column, period, arguments.sigma, arguments.hold):.6g}")
    print(f"predicted_white_s = {white_jitter(column, period, arguments.sigma ** 2 * arguments.hold):.6g}")
    print(f"regression_gain = {gain:.6g}")
    print(f"regression_correlation = {correlation:.6g}")
    print(f"noise_isf_rms = {math.sqrt(np.mean(fitted ** 2)):.6g}")
    print(f"noise_isf_mean = {np.mean(fitted):.6g}")
    print(f"noise_isf_residual_s = {residual:.6g}")
    print(f"kick_isf_rms = {math.sqrt(np.mean(kicked ** 2)):.6g}")
    print(f"kick_isf_mean = {np.mean(kicked):.6g}")
    return 0


def _kicks(arguments):
    try:
        with open(arguments.deck) as file:
            deck = file.read()
    except OSError as error:
        raise InjectError(f"{arguments.deck}: {error.strerror}") from None
    booked = [amount for _, target, amount in noise.read_kicks(arguments.kicks) if target == arguments.target]
    if not booked:
        raise InjectError(f"{arguments.kicks}: no kick of {arguments.target}")
    print(f"kicks = {len(booked)}")
    print(f"booked_c = {np.mean(booked):.6g}")
    print(f"drawn_c = {pwl_charge(deck, arguments.source) / len(booked):.6g}")
    return 0


def window_argument(text):
    try:
        start, t_from, t_to = (float(field) for field in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not START:FROM:TO") from None
    if not start <= t_from < t_to:
        raise argparse.ArgumentTypeError(f"{text!r}: the fit must start at or after the drive and end after it")
    return start, t_from, t_to


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clockgen.inject")
    commands = parser.add_subparsers(dest="command", required=True)
    sine = commands.add_parser("tone", help="frequency deviation at a sine drive, from a clock's edges")
    sine.add_argument("file")
    sine.add_argument("--node", required=True, help="the clock")
    sine.add_argument("--freq", type=float, required=True, help="drive frequency, Hz")
    sine.add_argument("--window", type=window_argument, action="append", required=True,
                      help="START:FROM:TO, s: the drive's zero phase and the fit's window")
    sine.set_defaults(run=_tone)
    white = commands.add_parser("noise", help="period and accumulated jitter at a held white current, "
                                "against the ISF's prediction")
    white.add_argument("file")
    white.add_argument("--node", required=True, help="the clock")
    white.add_argument("--current", required=True, help="the injected current's vector, A")
    white.add_argument("--reference-p", required=True, help="the ring node of the ISF's phase")
    white.add_argument("--reference-n", required=True, help="its complement")
    white.add_argument("--isf", required=True)
    white.add_argument("--target", required=True, help="the ISF column of the node that takes the current")
    white.add_argument("--sigma", type=float, required=True, help="the samples' rms, A")
    white.add_argument("--hold", type=float, required=True, help="each sample's hold, s")
    white.add_argument("--from", dest="t_from", type=float, required=True)
    white.add_argument("--to", dest="t_to", type=float, required=True)
    white.add_argument("--quiet-from", type=float, required=True, help="window before the noise starts, s")
    white.add_argument("--quiet-to", type=float, required=True)
    white.add_argument("--spans", type=int, default=8, help="accumulate over 1 to this many periods")
    white.add_argument("--regression-span", type=int, default=32,
                       help="periods over which the measured and predicted delays are compared")
    white.add_argument("--rows", type=int, default=24, help="phases of the ISF fitted to the noise run")
    white.set_defaults(run=_noise)
    kicks = commands.add_parser("kicks", help="charge of a node's kicks as drawn in the deck and as booked")
    kicks.add_argument("deck")
    kicks.add_argument("--kicks", required=True, help="the kick file, lines 'time target amount'")
    kicks.add_argument("--source", required=True, help="the kicks' current source in the deck")
    kicks.add_argument("--target", required=True)
    kicks.set_defaults(run=_kicks)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (OSError, ValueError) as error:
        print(f"inject {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
