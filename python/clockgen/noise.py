import argparse
import json
import math
import re
import sys

import numpy as np

from . import isf, measure

NODES = ("p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3")
ISF_COLUMNS = NODES + ("vdd",)
ISF_ROWS = 24
BLOCKS = {"xbias": "bias", "xgm": "gm", "xring": "ring", "xcpp": "cp_prop", "xcpi": "cp_int",
          "xfilter": "filter", "xpfd": "pfd", "xdiv": "div", "xbuf_div": "outbuf", "xbuf_out": "outbuf"}
MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


class NoiseError(ValueError):
    pass


# ngspice ascii raw files

def read_raw(path):
    """Vectors of one plot of an ngspice ascii raw file, real values only."""
    try:
        with open(path) as file:
            lines = file.read().split("\n")
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    names, points, start = [], None, None
    for number, line in enumerate(lines):
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for entry in lines[number + 1:]:
                if entry.startswith("Values:"):
                    break
                fields = entry.split()
                if len(fields) < 2:
                    raise NoiseError(f"{path}: garbled variable line {entry!r}")
                names.append(fields[1])
            start = number + len(names) + 2
            break
    if not names or points is None or start is None:
        raise NoiseError(f"{path}: not an ngspice ascii raw file")
    tokens = " ".join(lines[start:]).split()
    if len(tokens) != points * (len(names) + 1):
        raise NoiseError(f"{path}: {len(tokens)} values where {points} points of {len(names)} vectors need "
                         f"{points * (len(names) + 1)}")
    try:
        table = np.array([float(token) for index, token in enumerate(tokens) if index % (len(names) + 1)])
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number (complex data?)") from None
    table = table.reshape(points, len(names))
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    vectors = {name: table[:, column] for column, name in enumerate(names)}
    missing = [name for name in ("frequency", "onoise_spectrum", "inoise_spectrum") if name not in vectors]
    if missing or points < 2:
        raise NoiseError(f"{path}: not a plot of noise spectral densities (no {', '.join(missing) or 'points'})")
    return vectors


def device_noise(vectors):
    """Per device (instance path of two levels) the output noise power and its flicker part, V^2/Hz.

    ngspice names a MOSFET's contribution onoise.m.PATH.MODEL with .1overf, .id ... parts, and a resistor's
    onoise_r.PATH with _1overf and _thermal parts; the total of each element is the name without a part.
    """
    totals, flicker = {}, {}
    for name, density in vectors.items():
        match = re.match(r"onoise[._]([a-z])\.(.+)$", name)
        if not match:
            continue
        kind, path = match.groups()
        tokens = path.split(".")
        if kind == "m":
            part = tokens[-1] if tokens[-1] in MOS_PARTS else None
            element = tokens[:-1] if part else tokens
            element = element[:-1]  # the model name
        else:
            last = tokens[-1]
            part = "1overf" if last.endswith("_1overf") else "thermal" if last.endswith("_thermal") else None
            element = tokens[:-1] if len(tokens) > 1 else tokens
        key = ".".join(element[:2])
        power = density ** 2
        if part is None:
            totals[key] = totals.get(key, 0) + power
        elif part == "1overf":
            flicker[key] = flicker.get(key, 0) + power
    if not totals:
        raise NoiseError("no device contribution in the noise plot (was pts_per_summary given?)")
    return {key: (totals[key], flicker.get(key, np.zeros_like(totals[key]))) for key in totals}


def block_of(device):
    return BLOCKS.get(device.split(".")[0])


def gain_of(vectors):
    """|output / input| of the noise analysis, from its output and input-referred spectra."""
    return vectors["onoise_spectrum"] / np.maximum(vectors["inoise_spectrum"], 1e-300)


# ring subcircuit

def subckt_elements(netlist, cell):
    try:
        with open(netlist) as file:
            text = file.read()
    except OSError as error:
        raise NoiseError(f"{netlist}: {error.strerror}") from None
    lines, body, ports = [], None, None
    for line in text.replace("\n+", " ").split("\n"):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            body, ports = [], fields[2:]
            continue
        if body is not None:
            if fields[0].lower() == ".ends":
                break
            if fields[0][0] in "*.":
                continue
            body.append(fields)
    if body is None:
        raise NoiseError(f"{netlist}: no subcircuit {cell}")
    elements = []
    for fields in body:
        name = fields[0].lower()
        params = ""
        if name[0] == "x":
            count = next((index for index, token in enumerate(fields) if "=" in token), len(fields))
            model, nodes = fields[count - 1], fields[1:count - 1]
            params = " ".join(fields[count:])
        else:
            model, nodes = name[0], fields[1:3]
        elements.append({"name": name, "nodes": nodes, "model": model, "params": params})
    return ports, elements


def is_device(element):
    """A kit device instance. An extraction's wire capacitors (and any other bare element) are not devices."""
    return element["name"][0] == "x" and element["model"].lower().startswith("sky130_fd_pr__")


def channel(element):
    """Terminals that carry current through a device (a transistor's gate and bulk do not); none for a bare element."""
    if not is_device(element):
        return []
    if "fet" in element["model"]:
        return [element["nodes"][0], element["nodes"][2]]
    return element["nodes"][:2]


def ring_stages(netlist):
    """Each stage's own devices, its tail devices and its loads, by connection in the ring subcircuit.

    A stage is walked from its outputs through device terminals alone, never through a wire capacitor of
    an extraction, and stops at the ring's ports and supplies. So the devices on the shared lines (the ictl
    diode, the tail filter, the replica and the low-gain pair) are never a stage's own.
    """
    ports, elements = subckt_elements(netlist, "ring")
    supplies = {"vdd", "vss"}
    stages = {}
    for k in range(4):
        outputs = {f"p{k}", f"n{k}"}
        if not outputs <= set(ports):
            raise NoiseError(f"the ring has no ports p{k} and n{k}")
        reached, frontier = set(outputs), list(outputs)
        while frontier:
            node = frontier.pop()
            for element in elements:
                terminals = channel(element)
                if node in terminals:
                    for other in terminals:
                        if other not in reached and other not in supplies and other not in ports:
                            reached.add(other)
                            frontier.append(other)
        own = sorted(element["name"] for element in elements if set(channel(element)) & reached)
        # an extracted netlist names drain and source in either order, so a channel is a pair of nodes
        pair = [e for e in elements if "nfet" in e["model"] and set(channel(e)) & outputs
                and e["nodes"][1] in set(ports) - outputs]
        tails = sorted({node for e in pair for node in channel(e) if node not in outputs})
        if len(pair) != 2 or len(tails) != 1:
            raise NoiseError(f"stage {k} of the ring has no differential pair with one tail node")
        tail_devices = [e for e in elements if "fet" in e["model"] and set(channel(e)) == {tails[0], "vss"}]
        loads = [e for e in elements if "pfet" in e["model"] and set(channel(e)) == {f"p{k}", "vdd"}]
        if not tail_devices or len(loads) != 1:
            raise NoiseError(f"stage {k} of the ring has no tail devices or no single load on p{k}")
        stages[k] = {"own": own, "tail_node": tails[0], "tails": tail_devices, "load": loads[0]}
    return ports, stages


def _probe(arguments):
    """Deck lines of the probe devices: copies of stage 0's tail devices and its p0 load, gates on the ring's lines."""
    ports, stages = ring_stages(arguments.netlist)
    stage = stages[0]

    def node(name):  # a port of the ring joins the deck's node of the same name; an inner node its path
        return name if name in ports else f"xring.{name}"

    lines = []
    for index, element in enumerate(stage["tails"]):
        gate = node(element["nodes"][1])
        lines.append(f"xprobe_tail{index} probe_tail{index} {gate} 0 0 {element['model']} {element['params']}")
        lines.append(f"vprobe_tail{index} probe_tail{index} probe_tail{index}_held 0")
        lines.append(f"eprobe_tail{index} probe_tail{index}_held 0 xring.{stage['tail_node']} 0 1")
    sum_terms = "+".join(f"i(vprobe_tail{index})" for index in range(len(stage["tails"])))
    lines.append(f"bprobe_tail probe_tail 0 v={sum_terms}")
    load = stage["load"]
    lines.append(f"xprobe_load probe_load_drain {node(load['nodes'][1])} vdd vdd {load['model']} {load['params']}")
    lines.append(f"vprobe_load probe_load_drain 0 {arguments.level}")
    lines.append("hprobe_load probe_load 0 vprobe_load 1")
    print("\n".join(lines))
    print(f"* load gate {node(load['nodes'][1])}")
    return 0


# kicks and the impulse sensitivity function

def ring_crossings(data):
    """Both crossings of each stage's differential output: eight kinds of edge a cycle."""
    kinds = []
    for k in range(4):
        x = data[f"v(p{k})"] - data[f"v(q{k})"]
        for rising in (True, False):
            kinds.append(measure.edges(data["time"], x, 0.0, rising=rising))
    return kinds


def kick_steps(kinds, kicks, period, settle, knot, t_from=0.0, t_to=math.inf):
    """Timing step of every kick, s (positive: later edges), from one least-squares fit of all crossings.

    Each kind of edge k at its n-th cycle lies at a_k + n T + drift(t) + the sum of the steps of the kicks
    before it. drift is piecewise linear on knots `knot` apart. Edges within `settle` after a kick are left out,
    and those within 20 ps before it, which the kick's own pulse reaches.
    """
    kick_times = np.array([kick[0] for kick in kicks])
    rows, times, kind_index, cycles = [], [], [], []
    for k, edges in enumerate(kinds):
        for n, t in enumerate(edges):
            since = t - kick_times
            if t < t_from or t > t_to:
                continue
            if np.any((since > -20e-12) & (since < settle)):
                continue
            times.append(t)
            kind_index.append(k)
            cycles.append(n)
    times = np.array(times)
    if len(times) < 3 * len(kicks):
        raise NoiseError(f"{len(times)} edges left for {len(kicks)} kicks; the run is too short or the ring stopped")
    start, stop = times.min(), times.max()
    knots = np.arange(start, stop + knot, knot)
    columns = []
    for k in range(len(kinds)):
        columns.append((np.array(kind_index) == k).astype(float))
    for centre in knots:
        columns.append(np.maximum(0, 1 - np.abs(times - centre) / knot))
    for t_kick in kick_times:
        columns.append((times > t_kick).astype(float))
    matrix = np.column_stack(columns)
    target = times - np.array(cycles) * period
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return solution[-len(kicks):], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(reference_edges, kicks):
    """Phase in cycles of each kick after the last reference edge before it."""
    phases = []
    for t_kick, *_ in kicks:
        before = np.flatnonzero(reference_edges < t_kick)
        if len(before) < 2 or before[-1] + 1 >= len(reference_edges):
            raise NoiseError(f"kick at {t_kick:g} s has no reference edges about it")
        last = before[-1]
        local = reference_edges[last] - reference_edges[last - 1]
        phases.append(((t_kick - reference_edges[last]) / local) % 1.0)
    return np.array(phases)


def isf_columns(kicks, steps, phases, rows=ISF_ROWS):
    """ISF table on uniform phases from the kicks of each target.

    A node not kicked follows from the ring's symmetry: stage k lags stage 0 by k/8 of a cycle, so an
    unkicked p_k is p0 a k/8 cycle later, and n_k is p_k half a cycle later.
    """
    grid = np.arange(rows) / rows
    by_target = {}
    for (t_kick, target, amount), step, phase in zip(kicks, steps, phases):
        by_target.setdefault(target, []).append((phase, step / amount))
    columns = {}
    for target, points in by_target.items():
        if len(points) < 8:
            raise NoiseError(f"{target} has {len(points)} kicks; 8 or more are needed")
        points.sort()
        phase, value = np.array(points).T
        columns[target] = np.interp(grid, phase, value, period=1.0)
    for k in range(4):
        if f"p{k}" not in columns and "p0" in columns:
            columns[f"p{k}"] = np.interp(grid - k / 8, grid, columns["p0"], period=1.0)
        if f"n{k}" not in columns and f"p{k}" in columns:
            columns[f"n{k}"] = np.interp(grid - 0.5, grid, columns[f"p{k}"], period=1.0)
    missing = [name for name in ISF_COLUMNS if name not in columns]
    if missing:
        raise NoiseError(f"no kicks for {', '.join(missing)}")
    return grid, columns


def read_kicks(path):
    kicks = []
    try:
        with open(path) as file:
            lines = [line.split() for line in file if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    for fields in lines:
        if len(fields) != 3 or fields[1] not in ISF_COLUMNS:
            raise NoiseError(f"{path}: a kick line must be 'time target amount', not {' '.join(fields)!r}")
        try:
            t, amount = float(fields[0]), float(fields[2])
        except ValueError:
            raise NoiseError(f"{path}: {' '.join(fields)!r} is not a kick") from None
        if not (math.isfinite(t) and math.isfinite(amount)) or amount == 0:
            raise NoiseError(f"{path}: {' '.join(fields)!r} is not a kick")
        kicks.append((t, fields[1], amount))
    if not kicks:
        raise NoiseError(f"{path}: no kicks")
    return sorted(kicks)


def write_isf(path, grid, columns):
    with open(path, "w") as file:
        file.write("phase " + " ".join(ISF_COLUMNS) + "\n")
        for row, phase in enumerate(grid):
            file.write(f"{phase:.6f} " + " ".join(f"{columns[name][row]:.6e}" for name in ISF_COLUMNS) + "\n")


def _isf(arguments):
    data = measure.read_wrdata(arguments.file, ["time"] + [f"v({s}{k})" for s in "pq" for k in range(4)])
    kicks = read_kicks(arguments.kicks)
    kinds = ring_crossings(data)
    steps, fit = kick_steps(kinds, kicks, arguments.period, arguments.settle * arguments.period,
                            arguments.knot, arguments.t_from, arguments.t_to)
    phases = kick_phases(kinds[0], kicks)
    grid, columns = isf_columns(kicks, steps, phases, arguments.rows)
    write_isf(arguments.out, grid, columns)
    print(f"kicks = {len(kicks)}")
    print(f"fit_residual_ps = {fit * 1e12:.6g}")
    for name in ISF_COLUMNS:
        column = columns[name]
        print(f"isf_peak_{name} = {column[np.argmax(np.abs(column))]:.6g}")
        print(f"isf_rms_{name} = {math.sqrt(np.mean(column ** 2)):.6g}")
        print(f"isf_mean_{name} = {np.mean(column):.6g}")
    return 0


# bias levels and edge slopes from a transient

def phase_levels(data, nodes, t_from, t_to, points):
    """Mean level of each node at `points` phases of the cycle after the rising crossing of p0 - n0."""
    t = data["time"]
    reference = measure.edges(t, data["v(p0)"] - data["v(q0)"], 0.0)
    reference = reference[(reference >= t_from) & (reference <= t_to)]
    if len(reference) < 3:
        raise NoiseError(f"fewer than 3 cycles between {t_from:g} and {t_to:g} s")
    period = float(np.mean(np.diff(reference)))
    levels = {}
    for node in nodes:
        for j in range(points):
            at = reference[:-1] + period * j / points
            levels[(node, j)] = float(np.mean(np.interp(at, t, data[node])))
    return period, levels


def crossing_slope(t, v, level, t_from, t_to, rising=True):
    """Mean slope of a signal where it crosses level, V/s, over its rising (or falling) edges in the window."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    inside = (t >= t_from) & (t <= t_to)
    t, v = t[inside], v[inside]
    sign = 1 if rising else -1
    slopes = []
    for k in np.flatnonzero((sign * (v[:-1] - level) < 0) & (sign * (v[1:] - level) >= 0)):
        low, high = max(k - 1, 0), min(k + 2, len(t) - 1)
        slopes.append(abs((v[high] - v[low]) / (t[high] - t[low])))
    if not slopes:
        raise NoiseError(f"no crossing of {level:g} V between {t_from:g} and {t_to:g} s")
    return float(np.median(slopes))


def step_change(t, v, step_at, t_to):
    """Frequency before a step, its settled change (the mean over the window's last third) and the time to 63 %
    of that change, an equivalent first-order lag of the answer (the ring's answer has a delay and two poles)."""
    rising = measure.edges(t, v, (np.min(v) + np.max(v)) / 2)
    before = rising[(rising < step_at)][-5:]
    after = rising[(rising > step_at) & (rising <= t_to)]
    if len(before) < 5 or len(after) < 9:
        raise NoiseError(f"too few edges about the step at {step_at:g} s")
    f_before = 4 / (before[-1] - before[0])
    late = after[after >= t_to - (t_to - step_at) / 3]
    if len(late) < 3:
        raise NoiseError(f"too few edges late after the step at {step_at:g} s")
    change = (len(late) - 1) / (late[-1] - late[0]) - f_before
    if abs(change) < 1e-4 * f_before:
        raise NoiseError(f"the step at {step_at:g} s moved the frequency by {change:.3g} Hz, too little to measure")
    middle = (after[1:] + after[:-1]) / 2 - step_at
    share = (1 / np.diff(after) - f_before) / change
    crossed = np.flatnonzero(share >= 1 - math.exp(-1))
    if not len(crossed):
        raise NoiseError(f"the frequency never reached 63 % of its change after the step at {step_at:g} s")
    k = crossed[0]
    if k == 0:
        lag = middle[0]
    else:
        lag = np.interp(1 - math.exp(-1), share[k - 1:k + 1], middle[k - 1:k + 1])
    return f_before, change, float(lag)


def frequency_sensitivity(t, clock, node, t_from, t_to):
    """Slope of the cycle's frequency against the cycle's mean of node, Hz/V, over a window in which the node
    moves slowly beside the cycle. The ring follows within about a cycle, so the fit takes the node's mean
    over the same cycle or the one before, whichever fits better."""
    rising = measure.edges(t, clock, (np.min(clock) + np.max(clock)) / 2)
    rising = rising[(rising >= t_from) & (rising <= t_to)]
    if len(rising) < 6:
        raise NoiseError(f"fewer than 6 cycles between {t_from:g} and {t_to:g} s")
    f = 1 / np.diff(rising)
    level = np.array([np.mean(node[(t >= a) & (t < b)]) for a, b in zip(rising[:-1], rising[1:])])
    if np.ptp(level) <= 0:
        raise NoiseError("the node did not move in the window")
    best = None
    for lag in (0, 1):
        x, y = level[:len(level) - lag], f[lag:]
        slope, offset = np.polyfit(x, y, 1)
        fit = 1 - np.sum((y - slope * x - offset) ** 2) / np.sum((y - y.mean()) ** 2)
        if best is None or fit > best[1]:
            best = (slope, fit)
    slope, fit = best
    if fit < 0.8:
        raise NoiseError(f"the frequency does not follow the node (r^2 = {fit:.2f})")
    return float(slope), float(fit)


def _sensitivity(arguments):
    data = measure.read_wrdata(arguments.file, ["time", arguments.node, arguments.against])
    slope, fit = frequency_sensitivity(data["time"], data[arguments.node], data[arguments.against],
                                       arguments.t_from, arguments.t_to)
    print(f"hz_per_v = {slope:.6g}")
    print(f"fit = {fit:.4f}")
    return 0


def _steps(arguments):
    data = measure.read_wrdata(arguments.file, ["time", arguments.node])
    t, v = data["time"], data[arguments.node]
    for index, (step_at, t_to) in enumerate(arguments.step):
        f_before, change, lag = step_change(t, v, step_at, t_to)
        print(f"step{index}_before_hz = {f_before:.9g}")
        print(f"step{index}_change_hz = {change:.6g}")
        print(f"step{index}_settle_s = {lag:.6g}")
    return 0


def step_argument(text):
    try:
        at, to = (float(field) for field in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not AT:TO") from None
    if not at < to:
        raise argparse.ArgumentTypeError(f"{text!r}: the window must end after the step")
    return at, to


def _levels(arguments):
    data = measure.read_wrdata(arguments.file, ["time"] + [f"v({s}{k})" for s in "pq" for k in range(4)])
    nodes = [f"v({s}{k})" for s in "pq" for k in range(4)]
    period, levels = phase_levels(data, nodes, arguments.t_from, arguments.t_to, arguments.points)
    print(f"period_s = {period:.9g}")
    for (node, j), level in levels.items():
        print(f"level_{node[2:-1].replace('q', 'n')}_{j} = {level:.6g}")
    t = data["time"]
    for name in arguments.mean:
        if name not in data:
            raise NoiseError(f"{arguments.file}: no column {name}")
        inside = (t >= arguments.t_from) & (t <= arguments.t_to)
        if np.count_nonzero(inside) < 2:
            raise NoiseError(f"{arguments.file}: fewer than 2 points between {arguments.t_from:g} and {arguments.t_to:g} s")
        # over time, so that the solver's short steps about an edge weigh no more than long ones (a supply current)
        mean = np.trapezoid(data[name][inside], t[inside]) / (t[inside][-1] - t[inside][0])
        print(f"mean_{re.sub(r'[^a-z0-9]+', '_', name.lower()).strip('_')} = {mean:.6g}")
    return 0


def _slope(arguments):
    data = measure.read_wrdata(arguments.file, ["time", arguments.node])
    t, v = data["time"], data[arguments.node]
    inside = (t >= arguments.t_from) & (t <= arguments.t_to)
    if not inside.any():
        raise NoiseError(f"no data between {arguments.t_from:g} and {arguments.t_to:g} s")
    level = arguments.level
    if level is None:
        level = (v[inside].min() + v[inside].max()) / 2
    print(f"level_v = {level:.6g}")
    print(f"slope_v_per_s = {crossing_slope(t, v, level, arguments.t_from, arguments.t_to):.6g}")
    return 0


# noise sources for the loop model

def cyclo_weights(spectra, isf_phases):
    """Mean PSD over the cycle and the relative rms at the ISF's phases, from spectra at uniform phases."""
    spectra = np.asarray(spectra, float)
    mean = spectra.mean(axis=0)
    if np.any(mean <= 0):
        return mean, np.ones(len(isf_phases))
    share = np.mean(spectra / mean, axis=1)
    phases = np.arange(len(spectra)) / len(spectra)
    square = np.interp(isf_phases, phases, share, period=1.0)
    square = square / np.mean(square)
    return mean, np.sqrt(square)


def line_weights(tail_file, load_file, line_file, follow_file, both_file, tail_hz_per_a, load_hz_per_v):
    """Frequency per amp of each line at the ring, and the noise plots of the three probe outputs.

    The ring's frequency moves with a stage's tail current and its load current: df = a_t dI_tail + a_l dI_load.
    load_hz_per_v is the slope against the load line's voltage with the tails fixed, so a_l is that over the
    probe load's transconductance (a pfet's current falls as its gate rises). tail_hz_per_a is the step of a
    current into ictl, which the replica follows on the load line, so a_t is what is left of it with the
    following taken off: a_t = (tail_hz_per_a - a_l g_follow) / g_tail. The gains are read at the first
    frequency point, where the lines are settled and their transfers real; the follow's sign is the one that
    matches the combined probe's gain.
    """
    tail, load, line, follow, both = (read_raw(path) for path in (tail_file, load_file, line_file, follow_file,
                                                                  both_file))
    frequency = tail["frequency"]
    for path, vectors in ((load_file, load), (line_file, line), (follow_file, follow), (both_file, both)):
        if len(vectors["frequency"]) != len(frequency) or not np.allclose(vectors["frequency"], frequency):
            raise NoiseError(f"{path}: not on the frequency points of {tail_file}")
    tail_gain, load_gain, line_impedance = gain_of(tail)[0], gain_of(load)[0], gain_of(line)[0]
    follow_size, both_gain = gain_of(follow)[0], gain_of(both)[0]
    load_gm = load_gain / line_impedance
    k_load = -load_hz_per_v / load_gm
    # the combined output is v(probe_load) - v(probe_tail), and the tail probe reads minus the tail current
    candidates = {sign: abs(tail_gain + sign * follow_size) for sign in (1, -1)}
    sign = min(candidates, key=lambda s: abs(candidates[s] - both_gain))
    mismatch = abs(candidates[sign] - both_gain) / (tail_gain + follow_size)
    if mismatch > 0.05:
        raise NoiseError(f"{both_file}: the combined probe's gain {both_gain:.4g} matches neither "
                         f"{candidates[1]:.4g} nor {candidates[-1]:.4g}; the lines' transfers are not real there")
    follow_gain = sign * follow_size
    k_tail = (tail_hz_per_a - k_load * follow_gain) / tail_gain
    figures = {"tail_gain": tail_gain, "load_gm": load_gm, "follow_gain": follow_gain,
               "follow_mismatch": mismatch, "tail_hz_per_a": k_tail, "load_hz_per_a": k_load}
    return frequency, (tail, load, both), (k_tail, k_load), figures


def shared_booking(on_tail, on_load, on_both, k_tail, k_load):
    """One device's noise at the ring as a tail and a load current PSD, A^2/Hz at each frequency point.

    The device reaches both lines from one source, so its frequency noise is |a_l H_load - a_t H_tail|^2 S
    (the tail probe reads minus the tail current). The noise plots give |H_tail|^2 S, |H_load|^2 S and, from
    the probe pair, |H_load - H_tail|^2 S, whose difference from the first two is the cross term. The total is
    shared between the lines in proportion to each path's own part, so a device on one line stays there and
    a device on both is booked mostly to the line with the larger weighted transfer at that point.
    """
    tail_part, load_part = k_tail ** 2 * on_tail, k_load ** 2 * on_load
    total = np.maximum(tail_part + load_part + k_tail * k_load * (on_both - on_tail - on_load), 0)
    scale = np.divide(total, tail_part + load_part, out=np.zeros_like(total), where=tail_part + load_part > 0)
    return scale * on_tail, scale * on_load


def ring_sources(phase_files, tail_file, load_file, line_file, follow_file, both_file, netlist, isf_phases,
                 tail_hz_per_a, load_hz_per_v):
    """Sources of the frozen ring: each node's own stage, and the shared bias as tail or load current.

    phase_files lists one noise plot a phase for p0 (output: the current into p0, held at its level, with every
    ring node held at its level at that phase). Stage k is stage 0 a k/8 cycle later and n_k is p_k half a
    cycle later, so every node has p0's PSD, its cyclostationary weight shifted.
    tail_file: output one stage's tail current (probe copies), input a current into ictl, whose frequency
    sensitivity tail_hz_per_a (Hz/A) the transient measured. load_file: output the current of a probe copy of
    a load, input a current into the load line (vbp); line_file: the same input, output the line's voltage.
    The transient gave the frequency's slope against the line's voltage, load_hz_per_v, with the tails fixed.
    follow_file: input into ictl, output the probe load's current (the replica's following); both_file: input
    into ictl, output v(probe_load) - v(probe_tail), whose device noise holds each device's two paths together.
    A device on the shared lines is booked through both lines (shared_booking).
    """
    _, stages = ring_stages(netlist)
    own = {f"xring.{name}" for name in stages[0]["own"]}
    sources, thermal, flicker, frequency = [], [], [], None
    for path in phase_files:
        vectors = read_raw(path)
        devices = device_noise(vectors)
        if frequency is None:
            frequency = vectors["frequency"]
        mine = [devices[key] for key in devices if key in own]
        if not mine:
            raise NoiseError(f"{path}: none of stage 0's devices is in the noise plot")
        total = sum(power for power, _ in mine)
        slow = sum(part for _, part in mine)
        flicker.append(slow)
        thermal.append(np.maximum(total - slow, 0))
    for k in range(4):
        for side, half in (("p", 0.0), ("n", 0.5)):
            node = f"{side}{k}"
            for label, spectra in (("flicker", flicker), ("thermal", thermal)):
                mean, cyclo = cyclo_weights(spectra, (np.asarray(isf_phases) - k / 8 - half) % 1.0)
                sources.append({"name": f"{node} stage devices, {label}", "block": "ring",
                                "kind": "ring_node_current", "node": node, "freq_hz": list(frequency),
                                "psd": list(mean), "cyclo": list(cyclo)})
    stage_devices = {f"xring.{name}" for stage in stages.values() for name in stage["own"]}
    frequency, plots, (k_tail, k_load), figures = line_weights(tail_file, load_file, line_file, follow_file,
                                                               both_file, tail_hz_per_a, load_hz_per_v)
    on_tail, on_load, on_both = (device_noise(vectors) for vectors in plots)
    zero = np.zeros_like(frequency)
    grouped = {}
    for device in set(on_tail) | set(on_load) | set(on_both):
        block = block_of(device)
        if block is None or block == "outbuf" or device in stage_devices:
            continue
        booked = shared_booking(*(plot.get(device, (zero,))[0] for plot in (on_tail, on_load, on_both)),
                                k_tail, k_load)
        for mode, psd in zip(("tail", "load"), booked):
            grouped[(block, mode)] = grouped.get((block, mode), 0) + psd
    for (block, mode), psd in sorted(grouped.items()):
        if not np.any(psd > 0):
            continue
        words = "into a stage's tail current" if mode == "tail" else "into a stage's load bias (replica)"
        source = {"name": f"{block} {words}", "block": block, "kind": "tail_current", "line": mode,
                  "freq_hz": list(frequency), "psd": list(psd), "hz_per_a": k_tail if mode == "tail" else k_load}
        if mode == "tail":
            # the tails' own path: the replica's following of the tail line is booked on the load line, so a
            # filter on the loads does not reach this share (the model's load_share)
            source["load_share"] = 0.0
        sources.append(source)
    return sources, figures


def grouped_sources(path, kind, label, extra, slope=None):
    """One source a block from a noise plot: its devices' output PSD, or over an edge's slope a timing PSD."""
    vectors = read_raw(path)
    devices = device_noise(vectors)
    scale = np.ones_like(vectors["frequency"])
    if slope is not None:
        if not slope > 0:
            raise NoiseError(f"slope {slope} is not positive")
        scale = scale / slope ** 2
    grouped = {}
    for device, (power, _) in devices.items():
        block = block_of(device)
        if block is not None:
            grouped[block] = grouped.get(block, 0) + power * scale
    if not grouped:
        raise NoiseError(f"{path}: no device of the IP in the noise plot")
    return [dict({"name": f"{block} {label}", "block": block, "kind": kind,
                  "freq_hz": list(vectors["frequency"]), "psd": list(psd)}, **extra)
            for block, psd in sorted(grouped.items())]


def _sources(arguments):
    extra = json.loads(arguments.extra) if arguments.extra else {}
    if arguments.ring:
        phases = isf.read_isf(arguments.isf).phase
        files = [arguments.ring.format(phase=j) for j in range(arguments.phases)]
        sources, figures = ring_sources(files, arguments.tail, arguments.load, arguments.line, arguments.follow,
                                        arguments.both, arguments.netlist, phases, arguments.tail_hz_per_a,
                                        arguments.load_hz_per_v)
        for name, x in figures.items():
            print(f"{name} = {x:.6g}")
    else:
        sources = grouped_sources(arguments.file, arguments.kind, arguments.label, extra, arguments.slope)
    for source in sources:
        if not all(map(math.isfinite, source["psd"])):
            raise NoiseError(f"{source['name']}: PSD not finite")
    with open(arguments.out, "w") as file:
        json.dump(sources, file)
    print(f"sources = {len(sources)}")
    return 0


def set_path(tree, path, text):
    try:
        value = json.loads(text)
    except json.JSONDecodeError:
        value = text
    node = tree
    keys = path.split(".")
    for key in keys[:-1]:
        node = node.setdefault(key, {})
    node[keys[-1]] = value


def _params(arguments):
    params = {}
    for setting in arguments.set:
        if "=" not in setting:
            raise NoiseError(f"--set {setting!r} is not PATH=VALUE")
        set_path(params, *setting.split("=", 1))
    sources = []
    for path in arguments.sources:
        try:
            with open(path) as file:
                sources += json.load(file)
        except (OSError, json.JSONDecodeError) as error:
            raise NoiseError(f"{path}: {error}") from None
    params["noise"] = {"isf_file": arguments.isf, "sources": sources}
    with open(arguments.out, "w") as file:
        json.dump(params, file, indent=1)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clockgen.noise")
    commands = parser.add_subparsers(dest="command", required=True)
    kick = commands.add_parser("isf", help="ISF table from the kicks of one transient")
    kick.add_argument("file")
    kick.add_argument("--kicks", required=True, help="lines 'time target amount' (C, or V s for vdd)")
    kick.add_argument("--period", type=float, required=True, help="ring period, s")
    kick.add_argument("--settle", type=float, default=1.2, help="edges left out after a kick, cycles")
    kick.add_argument("--knot", type=float, default=20e-9, help="knot spacing of the drift fit, s")
    kick.add_argument("--from", dest="t_from", type=float, default=0.0, help="start of the fit, after start-up, s")
    kick.add_argument("--to", dest="t_to", type=float, default=math.inf, help="end of the fit, s")
    kick.add_argument("--rows", type=int, default=ISF_ROWS)
    kick.add_argument("--out", required=True)
    kick.set_defaults(run=_isf)
    levels = commands.add_parser("levels", help="node levels at phases of the cycle and mean levels")
    levels.add_argument("file")
    levels.add_argument("--from", dest="t_from", type=float, required=True)
    levels.add_argument("--to", dest="t_to", type=float, required=True)
    levels.add_argument("--points", type=int, default=8)
    levels.add_argument("--mean", action="append", default=[])
    levels.set_defaults(run=_levels)
    steps = commands.add_parser("steps", help="frequency change after each step of a transient")
    steps.add_argument("file")
    steps.add_argument("--node", required=True)
    steps.add_argument("--step", type=step_argument, action="append", required=True, help="AT:TO, s")
    steps.set_defaults(run=_steps)
    sensitivity = commands.add_parser("sensitivity", help="cycle frequency against a node's level, Hz/V")
    sensitivity.add_argument("file")
    sensitivity.add_argument("--node", required=True, help="the clock")
    sensitivity.add_argument("--against", required=True)
    sensitivity.add_argument("--from", dest="t_from", type=float, required=True)
    sensitivity.add_argument("--to", dest="t_to", type=float, required=True)
    sensitivity.set_defaults(run=_sensitivity)
    slope = commands.add_parser("slope", help="slope of a node's rising edges at a level (mid-swing if none)")
    slope.add_argument("file")
    slope.add_argument("--node", required=True)
    slope.add_argument("--level", type=float)
    slope.add_argument("--from", dest="t_from", type=float, required=True)
    slope.add_argument("--to", dest="t_to", type=float, required=True)
    slope.set_defaults(run=_slope)
    probe = commands.add_parser("probe", help="deck lines of the ring's tail and load probes")
    probe.add_argument("netlist")
    probe.add_argument("--level", type=float, required=True, help="drain level of the load probe, V")
    probe.set_defaults(run=_probe)
    sources = commands.add_parser("sources", help="noise sources of the loop model from noise plots")
    sources.add_argument("file", nargs="?")
    sources.add_argument("--out", required=True)
    sources.add_argument("--kind")
    sources.add_argument("--label", default="")
    sources.add_argument("--extra", help="JSON object of keys for every source")
    sources.add_argument("--slope", type=float, help="edge slope, V/s: the PSD becomes timing, s^2/Hz")
    sources.add_argument("--ring", help="frozen ring plots of p0, a pattern with {phase}")
    sources.add_argument("--phases", type=int, default=8)
    sources.add_argument("--tail")
    sources.add_argument("--load")
    sources.add_argument("--netlist")
    sources.add_argument("--isf")
    sources.add_argument("--tail-hz-per-a", type=float)
    sources.add_argument("--line")
    sources.add_argument("--load-hz-per-v", type=float)
    sources.add_argument("--follow", help="plot of the probe load's current for a current into ictl")
    sources.add_argument("--both", help="plot of v(probe_load) - v(probe_tail) for a current into ictl")
    sources.set_defaults(run=_sources)
    params = commands.add_parser("params", help="params.json with the noise section")
    params.add_argument("--out", required=True)
    params.add_argument("--set", action="append", default=[])
    params.add_argument("--sources", nargs="+", required=True)
    params.add_argument("--isf", required=True)
    params.set_defaults(run=_params)
    arguments = parser.parse_args(argv)
    if arguments.command == "sources":
        needed = ["tail", "load", "line", "follow", "both", "netlist", "isf", "tail_hz_per_a", "load_hz_per_v"] if arguments.ring \
            else ["file", "kind"]
        missing = [name for name in needed if getattr(arguments, name) is None]
        if missing:
            parser.error(f"sources needs --{', --'.join(name.replace('_', '-') for name in missing)}")
    try:
        return arguments.run(arguments)
    except (OSError, ValueError) as error:
        print(f"noise {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
