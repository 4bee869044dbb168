import argparse
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import isf

DIVIDE_RATIOS = range(8, 17)
BLOCKS = ("ring", "bias", "gm", "cp_prop", "cp_int", "filter", "pfd", "div", "outbuf")
OSCILLATOR_KINDS = ("ring_node_current", "tail_current", "vprop_voltage", "vint_voltage", "supply_voltage")
REFERENCE_KINDS = ("ref_timing", "div_timing")
KINDS = OSCILLATOR_KINDS + REFERENCE_KINDS + ("pump_current",)
LARGEST_CODE = 31
SETTLED_ERROR_S = 100e-12
JITTER_BAND_HZ = (10e3, 100e6)
FREE_OFFSET_HZ = 1e6
# lines of the estimate: the ring's stage devices, its own devices on the tail and load lines, gm and the bias block
LINES = ("stage", "tail", "load", "gm", "bias")
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


# parameters

def value(tree, path, where="params"):
    node = tree
    keys = path.split(".")
    for depth, key in enumerate(keys):
        if not isinstance(node, dict) or key not in node:
            raise ModelError(f"{where}: missing key {'.'.join(keys[:depth + 1])}")
        node = node[key]
    return node


def finite(x):
    return not isinstance(x, bool) and isinstance(x, (int, float)) and math.isfinite(x)


def number(tree, path, where="params"):
    x = value(tree, path, where)
    if not finite(x):
        raise ModelError(f"{where}: {path} is not a finite number")
    return float(x)


def positive(tree, path, where="params"):
    x = number(tree, path, where)
    if x <= 0:
        raise ModelError(f"{where}: {path} must be positive")
    return x


def numbers(tree, path, where="params", length=None):
    x = value(tree, path, where)
    if not isinstance(x, list) or not x:
        raise ModelError(f"{where}: {path} is not a list of numbers")
    if length is not None and len(x) != length:
        raise ModelError(f"{where}: {path} has {len(x)} values where {length} are needed")
    if not all(map(finite, x)):
        raise ModelError(f"{where}: {path} holds a value that is not a finite number")
    return np.array(x, float)


def read_params(path):
    try:
        with open(path) as file:
            params = json.load(file)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(params, dict):
        raise ModelError(f"{path}: not a JSON object")
    return params


def band_table(params):
    table = {}
    for index, entry in enumerate(value(params, "ring.bands")):
        where = f"params: ring.bands[{index}]"
        table[int(number(entry, "band", where))] = positive(entry, "f_hz", where)
    if not table:
        raise ModelError("params: ring.bands is empty")
    return table


def gains_per_hz(params, f):
    # Kv_hi / f and Kv_lo / f at f, interpolated between the measured bands and held beyond them
    points = []
    for index, entry in enumerate(value(params, "ring.gains")):
        where = f"params: ring.gains[{index}]"
        f_gain = positive(entry, "f_hz", where)
        points.append((f_gain, number(entry, "kv_hi_hz_per_v", where) / f_gain,
                       number(entry, "kv_lo_hz_per_v", where) / f_gain))
    if not points:
        raise ModelError("params: ring.gains is empty")
    f_gain, hi, lo = (np.array(column) for column in zip(*sorted(points)))
    return float(np.interp(f, f_gain, hi)), float(np.interp(f, f_gain, lo))


def usable_bands(params, n):
    # f_band (1 - r) <= N f_ref <= f_band (1 + r)
    target = n * positive(params, "f_ref_hz")
    residual = positive(params, "accepted_residual")
    return sorted(band for band, f in band_table(params).items()
                  if f * (1 - residual) <= target <= f * (1 + residual))


def ratios_with_bands(params, ratios):
    # an N with no usable band is left out of the loop figures and counted, so the range gap stays visible
    kept = [n for n in ratios if usable_bands(params, n)]
    missing = [n for n in ratios if n not in kept]
    if missing:
        print(f"model: no band within the accepted residual for N = {', '.join(map(str, missing))}", file=sys.stderr)
    if not kept:
        raise ModelError("no N has a band within the accepted residual")
    return kept, len(missing)


def pump_code(params, key, n):
    code = round(positive(params, f"codes.{key}") * n)
    if not 1 <= code <= LARGEST_CODE:
        raise ModelError(f"params: codes.{key} gives code {code} at N = {n}, outside 1 to {LARGEST_CODE}")
    return code


@dataclass(frozen=True)
class Loop:
    f_ref: float
    n: int
    ip: float  # proportional pump, A
    ii: float  # integral pump, A
    prop_gain: float  # share of the proportional charge that reaches Rp || Cp
    int_gain: float  # share of the integral charge that reaches Cint
    rp: float
    cp: float
    cint: float
    kv_lo: float  # Hz/V of vprop
    kv_hi: float  # Hz/V of vint, gm included
    settle: float  # ring frequency lag, s
    f_band: float  # free-running at vmid and vcm
    # The ring's loads behind a low-pass from the replica's vbp (the plan's load filter): a control's frequency
    # change comes through the tails at once and through the loads, the share load_lo of Kv_lo and load_hi of
    # Kv_hi, over the filter's pole at load_corner Hz. An infinite corner is no filter, as today's ring has.
    load_corner: float = math.inf
    load_lo: float = 0.0
    load_hi: float = 0.0
    load_ictl: float = 0.0  # the loads' share of a change on the tail (ictl) line, for that line's sources
    load_fast: float = 0.0  # the filter's gain above its corner: R2 / (R1 + R2) of a lead-lag, 0 for a low-pass
    pump_scale: float = 1.0  # both pumps' current over their coded current; their noise power scales with it

    @property
    def filtered(self):
        return math.isfinite(self.load_corner)

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def t_out(self):
        return self.t_ref / self.n


def load_share(params, control):
    x = number(params, f"ring.load_share_{control}")
    if not 0 <= x <= 1:
        raise ModelError(f"params: ring.load_share_{control} is {x:g}, outside 0 to 1")
    return x


def load_filter(params):
    # the section load_filter (corner_hz, c_f) puts the loads behind the low-pass; without it there is no filter
    # A source on the tail line moves ictl, and the replica turns a change of ictl into a change of vbp. The
    # jitter bench's two-line booking puts that following on the load line and marks its tail-line sources with
    # load_share 0, which line_gain takes first; the measured ictl share below serves only sources without it
    # (params written before that booking). load_filter.tail_share overrides it.
    if "load_filter" not in params:
        return {"corner": math.inf, "lo": 0.0, "hi": 0.0, "ictl": 0.0, "fast": 0.0}
    tail = number(params, "load_filter.tail_share") if "tail_share" in value(params, "load_filter") \
        else load_share(params, "ictl")
    if not 0 <= tail <= 1:
        raise ModelError(f"params: load_filter.tail_share is {tail:g}, outside 0 to 1")
    positive(params, "load_filter.c_f")
    # a resistor in series with the capacitor (a lead-lag) keeps the share fast_share of the line above the corner
    fast = number(params, "load_filter.fast_share") if "fast_share" in value(params, "load_filter") else 0.0
    if not 0 <= fast < 1:
        raise ModelError(f"params: load_filter.fast_share is {fast:g}, outside 0 to 1")
    return {"corner": positive(params, "load_filter.corner_hz"), "lo": load_share(params, "vprop"),
            "hi": load_share(params, "vint"), "ictl": tail, "fast": fast}


def pump_scale(params):
    return positive(params, "pumps.scale") if "scale" in value(params, "pumps") else 1.0


def loop_at(params, n, band):
    bands = band_table(params)
    if band not in bands:
        raise ModelError(f"params: no band {band} in ring.bands")
    f_band = bands[band]
    hi_per_hz, lo_per_hz = gains_per_hz(params, f_band)
    pair, scale = load_filter(params), pump_scale(params)
    return Loop(
        f_ref=positive(params, "f_ref_hz"), n=n,
        ip=pump_code(params, "prop_per_n", n) * positive(params, "pumps.ip_unit_a") * scale,
        ii=pump_code(params, "int_per_n", n) * positive(params, "pumps.ii_unit_a") * scale,
        prop_gain=positive(params, "pumps.prop_charge_gain"), int_gain=positive(params, "pumps.int_charge_gain"),
        rp=positive(params, "filter.rp_ohm"), cp=positive(params, "filter.cp_f"),
        cint=positive(params, "filter.cint_f"),
        kv_lo=lo_per_hz * f_band, kv_hi=hi_per_hz * f_band,
        settle=positive(params, "ring.settle_s"), f_band=f_band,
        load_corner=pair["corner"], load_lo=pair["lo"], load_hi=pair["hi"], load_ictl=pair["ictl"], load_fast=pair["fast"],
        pump_scale=scale)


def load_line(loop, f):
    # the loads' filter, from the replica's vbp to the loads' gates: a low-pass, or a lead-lag that keeps load_fast
    return loop.load_fast + (1 - loop.load_fast) / (1 + 1j * np.asarray(f, float) / loop.load_corner)


def pair(loop, share, f):
    # a control's frequency change at f over its static change: the tails' share at once and the loads' through
    # the low-pass, a pole at the corner and a zero at corner / (1 - share)
    return 1 - share + share * load_line(loop, f)


# filter and oscillator

def state_space(loop):
    # x = (vprop - vcm, vint - vmid, ring frequency offset / f_ref, ring phase offset in cycles)
    # u = (current into Rp || Cp, current into Cint)
    # The frequency is in units of f_ref so that every rate in A is near 1/t_ref, which keeps the
    # matrix exponential well scaled. With the load filter a state joins ahead of the frequency (the
    # phase stays last, the frequency next to last), so that A stays lower triangular.
    tau_p = loop.rp * loop.cp
    if not loop.filtered:
        a = np.array([
            [-1 / tau_p, 0, 0, 0],  # Cp dvp/dt = ip - vp / Rp
            [0, 0, 0, 0],  # Cint dvi/dt = ii
            [loop.kv_lo / (loop.f_ref * loop.settle), loop.kv_hi / (loop.f_ref * loop.settle), -1 / loop.settle, 0],
            [0, 0, loop.f_ref, 0],  # dphi/dt = f_ref nu
        ])  # settle dnu/dt = (Kv_lo vp + Kv_hi vi) / f_ref - nu
        b = np.array([[1 / loop.cp, 0], [0, 1 / loop.cint], [0, 0], [0, 0]])
        return a, b
    # x = (vprop - vcm, vint - vmid, the loads' share of the frequency / f_ref, frequency / f_ref, phase)
    # the slow shares s_lo, s_hi: the loads' shares less the part a lead-lag keeps fast
    tau_f = 1 / (2 * math.pi * loop.load_corner)
    lo, hi = loop.kv_lo / loop.f_ref, loop.kv_hi / loop.f_ref
    s_lo, s_hi = loop.load_lo * (1 - loop.load_fast), loop.load_hi * (1 - loop.load_fast)
    a = np.array([
        [-1 / tau_p, 0, 0, 0, 0],
        [0, 0, 0, 0, 0],
        # tau_f dw/dt = (s_lo Kv_lo vp + s_hi Kv_hi vi) / f_ref - w
        [s_lo * lo / tau_f, s_hi * hi / tau_f, -1 / tau_f, 0, 0],
        # settle dnu/dt = ((1 - s_lo) Kv_lo vp + (1 - s_hi) Kv_hi vi) / f_ref + w - nu
        [(1 - s_lo) * lo / loop.settle, (1 - s_hi) * hi / loop.settle, 1 / loop.settle, -1 / loop.settle, 0],
        [0, 0, 0, loop.f_ref, 0],
    ])
    b = np.array([[1 / loop.cp, 0], [0, 1 / loop.cint], [0, 0], [0, 0], [0, 0]])
    return a, b


def error_input(loop):
    # state jump per second of e = t_ref - t_fb; e > 0 fires DN, so the charge is -I e
    _, b = state_space(loop)
    return b @ np.array([-loop.prop_gain * loop.ip, -loop.int_gain * loop.ii])


def delay_output(loop):
    # an edge led by phi cycles comes phi t_out early
    c = np.zeros(5 if loop.filtered else 4)
    c[-1] = -loop.t_out
    return c


def expm(m):
    # scaling and squaring of a Taylor series
    norm = float(np.max(np.sum(np.abs(m), axis=1)))
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0 else 0
    scaled = m / 2.0 ** squarings
    total = term = np.eye(len(m))
    for k in range(1, 18):
        term = term @ scaled / k
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def discretise(a, b, period, width=0.0):
    # Phi = e^(A T), and the state at T from a unit input held over [0, width]: e^(A (T - w)) int_0^w e^(A s) b ds
    # width 0 is a unit impulse at the start: Phi b
    phi = expm(a * period)
    if width == 0:
        return phi, phi @ b
    if not 0 < width <= period:
        raise ModelError(f"pulse width {width:g} s outside 0 to the period {period:g} s")
    states = len(a)
    columns = b.reshape(states, -1)
    augmented = np.zeros((states + columns.shape[1],) * 2)
    augmented[:states, :states] = a
    augmented[:states, states:] = columns
    pulse = expm(augmented * width)[:states, states:]
    return phi, (expm(a * (period - width)) @ pulse).reshape(b.shape)


def pulse_transform(a, b, c, period, z, width=0.0):
    # impulse-invariant transform of one pulse a period, sampled just before each pulse:
    # H(z) = sum over k >= 1 of y(k T) z^-k = c (zI - Phi)^-1 Gamma
    phi, gamma = discretise(a, np.asarray(b, float), period, width)
    z = np.asarray(z, complex)
    if np.any(np.triu(phi, 1)):
        flat = z.reshape(-1)
        solved = np.linalg.solve(flat[:, None, None] * np.eye(len(phi)) - phi,
                                 np.broadcast_to(gamma, (len(flat), len(gamma)))[..., None])[..., 0]
        return (solved @ np.asarray(c, float)).reshape(z.shape)
    # a lower-triangular Phi is solved by forward substitution, exact near z = 1
    states = []
    for i in range(len(phi)):
        states.append((gamma[i] + sum(phi[i, j] * states[j] for j in range(i))) / (z - phi[i, i]))
    return sum(weight * state for weight, state in zip(np.asarray(c, float), states))


# discrete-time loop

def forward(loop, f, b=None):
    # H: output edge delay per second of phase error, one sample an output cycle, since the pump
    # fires on every N-th output edge; b replaces the error's input for an injected charge
    a, _ = state_space(loop)
    z = np.exp(2j * np.pi * np.asarray(f, float) * loop.t_out)
    return pulse_transform(a, error_input(loop) if b is None else b, delay_output(loop), loop.t_out, z)


def images(loop, transfer, f):
    # down-sampler by N: (1/N) sum over k = 0 .. N-1 of X(f - k f_ref)
    f = np.asarray(f, float)
    return sum(transfer(f - k * loop.f_ref) for k in range(loop.n)) / loop.n


def open_loop(loop, f):
    # G: feedback edge delay per second of phase error, once a reference cycle
    return images(loop, lambda shifted: forward(loop, shifted), f)


def open_loop_sampled(loop, f):
    # G sampled once a reference cycle directly; equal to open_loop (tests)
    a, _ = state_space(loop)
    z = np.exp(2j * np.pi * np.asarray(f, float) * loop.t_ref)
    return pulse_transform(a, error_input(loop), delay_output(loop), loop.t_ref, z)


def reference_transfer(loop, f):
    # T = H / (N (1 + G)): output delay per reference delay, images of the reference included;
    # the ring's own delay reaches f through 1 - T from f and through T from f - k f_ref, k = 1 .. N-1
    return forward(loop, f) / (loop.n * (1 + open_loop(loop, f)))


def injection_transfer(loop, b, f):
    # output delay per coulomb injected through b once a reference cycle:
    # Y = (H_q - H G_q / (1 + G)) Q / N, H_q its forward transfer and G_q its images
    h_q = forward(loop, f, b)
    g_q = images(loop, lambda shifted: forward(loop, shifted, b), f)
    return (h_q - forward(loop, f) * g_q / (1 + open_loop(loop, f))) / loop.n


def closed_loop_matrix(loop):
    # x[n+1] = Phi (x[n] + b_e e[n]), e[n] = -c x[n] with the reference still
    a, _ = state_space(loop)
    return expm(a * loop.t_ref) @ (np.eye(len(a)) - np.outer(error_input(loop), delay_output(loop)))


def open_loop_continuous(loop, f):
    # continuous-time LTI form (tests):
    # L(s) = (Kv_lo Ip Rp / (1 + s Rp Cp) + Kv_hi Ii / (s Cint)) / (N s (1 + s settle))
    # each path through the load filter's pair when there is one
    s = 2j * np.pi * np.asarray(f, float)
    proportional = loop.kv_lo * loop.prop_gain * loop.ip * loop.rp / (1 + s * loop.rp * loop.cp)
    integral = loop.kv_hi * loop.int_gain * loop.ii / (s * loop.cint)
    if loop.filtered:
        proportional, integral = proportional * pair(loop, loop.load_lo, f), integral * pair(loop, loop.load_hi, f)
    return (proportional + integral) / (loop.n * s * (1 + s * loop.settle))


def closed_loop_continuous(loop, f):
    gain = open_loop_continuous(loop, f)
    return gain / (1 + gain)


# dynamics

def dynamics_grid(loop, points=800):
    return np.geomspace(loop.f_ref * 1e-5, loop.f_ref / 2, points)


def log_crossing(f, level, k):
    # where level, sampled at f[k] and f[k + 1], crosses 0, interpolated in log f
    share = level[k] / (level[k] - level[k + 1])
    return float(np.exp(np.log(f[k]) + share * (np.log(f[k + 1]) - np.log(f[k]))))


def bandwidth(loop, f=None):
    # first fall of |T| through -3 dB (T = 1 at low frequency)
    f = dynamics_grid(loop) if f is None else f
    level = 20 * np.log10(np.abs(reference_transfer(loop, f))) + 10 * math.log10(2)
    below = np.flatnonzero(level < 0)
    if not len(below) or below[0] == 0:
        raise ModelError(f"N = {loop.n}: no -3 dB point between {f[0]:g} and {f[-1]:g} Hz")
    return log_crossing(f, level, below[0] - 1)


def phase_margin(loop, f=None):
    # least 180 + arg G over the unity-gain crossings, arg G taken in (-360, 0]
    f = dynamics_grid(loop) if f is None else f
    level = np.log(np.abs(open_loop(loop, f)))
    crossings = np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:]))
    if not len(crossings):
        raise ModelError(f"N = {loop.n}: the open loop does not cross unity gain between {f[0]:g} and {f[-1]:g} Hz")
    margins = []
    for k in crossings:
        phase = math.degrees(np.angle(open_loop(loop, np.array([log_crossing(f, level, k)]))[0]))
        margins.append(180 + (phase - 360 if phase > 0 else phase))
    return min(margins)


def stable(loop):
    return bool(np.max(np.abs(np.linalg.eigvals(closed_loop_matrix(loop)))) < 1)


def dynamics(params, ratios=DIVIDE_RATIOS):
    cases = []
    ratios, missing = ratios_with_bands(params, ratios)
    for n in ratios:
        for band in usable_bands(params, n):
            loop = loop_at(params, n, band)
            cases.append((n, band, bandwidth(loop), phase_margin(loop), stable(loop)))
    low = min(cases, key=lambda case: (case[2], case[0], case[1]))
    high = max(cases, key=lambda case: (case[2], -case[0], -case[1]))
    margin = min(cases, key=lambda case: (case[3], case[0], case[1]))
    return {
        "bandwidth_min_mhz": low[2] / 1e6, "bandwidth_min_n": low[0], "bandwidth_min_band": low[1],
        "bandwidth_max_mhz": high[2] / 1e6, "bandwidth_max_n": high[0], "bandwidth_max_band": high[1],
        "phase_margin_min_deg": margin[3], "phase_margin_min_n": margin[0], "phase_margin_min_band": margin[1],
        "cases": len(cases), "unstable_cases": sum(not case[4] for case in cases), "n_without_band": missing,
    }


# phase step

def step_response(loop, step, cycles, points=16384):
    # e[n] = t_ref - t_fb, the reference delayed by step from cycle 0: E(z) = step z / (z - 1) / (1 + G(z)),
    # inverted by an FFT round the unit circle; E(1) = 0 because a type II loop leaves no mean error
    if cycles > points // 4:
        raise ModelError(f"{cycles} cycles is too long a response for {points} points")
    f = np.arange(1, points) * loop.f_ref / points
    z = np.exp(2j * np.pi * f * loop.t_ref)
    error = np.zeros(points, complex)
    error[1:] = step * z / (z - 1) / (1 + open_loop(loop, f))
    return np.real(np.fft.ifft(error))[:cycles]


def step_settling_times(loop, shares, cycles=16384):
    # times from a reference phase step after which |t_ref - t_fb| stays within each share of the step: with the
    # load filter, the slow tail of its pole-zero pair
    response = np.abs(step_response(loop, 1.0, cycles, points=4 * cycles))
    times = []
    for share in shares:
        outside = np.flatnonzero(response > share)
        if len(outside) and outside[-1] >= cycles - 64:
            raise ModelError(f"N = {loop.n}: a phase step is not within {share:g} of itself after {cycles} cycles")
        times.append(((outside[-1] + 1) if len(outside) else 0) * loop.t_ref)
    return times


def step_settling(loop, share=0.01, cycles=16384):
    return step_settling_times(loop, (share,), cycles)[0]


def step_by_recursion(loop, step, cycles):
    # the same response stepped once a reference cycle (tests)
    a, _ = state_space(loop)
    phi = expm(a * loop.t_ref)
    b_e, c = error_input(loop), delay_output(loop)
    x = np.zeros(len(a))
    errors = []
    for _ in range(cycles):
        errors.append(step - c @ x)
        x = phi @ (x + b_e * errors[-1])
    return np.array(errors)


def read_sequence(path):
    try:
        with open(path) as file:
            lines = [(number, line.split()) for number, line in enumerate(file, 1) if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    if lines and lines[0][1] == ["cycle", "error_s"]:
        lines = lines[1:]
    cycles, errors = [], []
    for number, tokens in lines:
        try:
            cycle, error = map(float, tokens)
        except ValueError:
            cycle = error = math.nan
        if not (math.isfinite(cycle) and math.isfinite(error) and cycle == int(cycle)):
            raise ModelError(f"{path}:{number}: not a row 'cycle error_s' of an integer and a finite number")
        cycles.append(int(cycle))
        errors.append(error)
    if len(cycles) < 2:
        raise ModelError(f"{path}: fewer than 2 rows")
    if len(set(cycles)) != len(cycles):
        raise ModelError(f"{path}: a cycle appears twice")
    return np.array(cycles), np.array(errors)


def step_agreement(loop, step, cycles, measured):
    # 100 rms(model - measured) / rms(measured) over the measured cycles, the model 0 before the step
    last = int(cycles.max())
    if last < 0:
        raise ModelError("no measured cycle at or after the step")
    response = step_response(loop, step, last + 1, points=max(16384, 8 * (last + 1)))
    model = np.where(cycles >= 0, response[np.maximum(cycles, 0)], 0.0)
    rms_measured = math.sqrt(np.mean(measured ** 2))
    if rms_measured == 0:
        raise ModelError("the measured response is zero")
    return {
        "step_agreement_pct": 100 * math.sqrt(np.mean((model - measured) ** 2)) / rms_measured,
        "step_rms_measured_ps": rms_measured * 1e12,
        "step_rms_model_ps": math.sqrt(np.mean(model ** 2)) * 1e12,
    }


# acquisition from release

def nearest_errors(edges, feedback):
    # t_ref - t_fb for each reference edge, with the nearest feedback edge
    feedback = np.asarray(feedback)
    if len(feedback) < 2:
        return np.full(len(edges), np.inf)
    after = np.clip(np.searchsorted(feedback, edges), 1, len(feedback) - 1)
    early, late = feedback[after - 1], feedback[after]
    return edges - np.where(np.abs(early - edges) <= np.abs(late - edges), early, late)


def on_time(since, until, start, stop):
    # overlap of [since, until] with [start, stop]; nan since is off
    overlap = np.minimum(until, stop) - np.maximum(np.nan_to_num(since), start)
    return np.where(np.isnan(since), 0.0, np.maximum(overlap, 0.0))


def acquisition(loops, phases, reset_delay, mismatch, compliance=(-np.inf, np.inf), steps_per_cycle=32,
                confirm_cycles=200, largest_cycles=3000, chunk_cycles=100):
    # Each run starts at release: vint at vmid, vprop at vcm, the ring at its band's frequency, the divider
    # at phases[run] of a cycle and the detector reset. The state steps exactly over t_ref / steps_per_cycle,
    # and a pump's charge in a step is its current times its on-time there, so the tristate detector, its
    # reset delay and its frequency detection are kept. The proportional pump delivers nothing that would
    # take vprop - vcm past compliance = (low, high) from where it starts the step. Returns the time from
    # release after which |t_ref - t_fb| stays within SETTLED_ERROR_S.
    runs = len(loops)
    t_ref = loops[0].t_ref
    dt = t_ref / steps_per_cycle
    steps = [discretise(*state_space(loop), dt, dt) for loop in loops]
    transition = np.array([phi for phi, _ in steps])
    inputs = np.array([psi for _, psi in steps])  # per ampere of mean current over the step
    ip = np.array([loop.prop_gain * loop.ip for loop in loops])
    ii = np.array([loop.int_gain * loop.ii for loop in loops])
    n = np.array([loop.n for loop in loops], float)
    f_free = np.array([loop.f_band for loop in loops])
    phase0 = np.asarray(phases, float)

    def divider_phase(t, states):
        # in reference cycles; a feedback edge at each integer
        return phase0 + (f_free * t + states[:, -1]) / n

    x = np.zeros((runs, len(transition[0])))
    up_since, down_since, reset_at = np.full(runs, np.nan), np.full(runs, np.nan), np.full(runs, np.inf)
    theta = phase0.copy()
    feedback = [[] for _ in range(runs)]
    peak = np.zeros((runs, 2))  # largest |vprop - vcm| and |vint - vmid|
    step = 0
    for cycles in range(chunk_cycles, largest_cycles + 1, chunk_cycles):
        for step in range(step, cycles * steps_per_cycle):
            start, stop = step * dt, (step + 1) * dt
            if step % steps_per_cycle == 0 and step:
                up_since = np.where(np.isnan(up_since), start, up_since)
            free = np.einsum("rij,rj->ri", transition, x)
            theta_next = divider_phase(stop, free)
            crossed = np.floor(theta_next) > np.floor(theta)
            if crossed.any():
                t_fb = start + dt * (np.ceil(theta) - theta) / (theta_next - theta)
                for run in np.flatnonzero(crossed):
                    feedback[run].append(t_fb[run])
                down_since = np.where(crossed & np.isnan(down_since), t_fb, down_since)
            both = ~np.isnan(up_since) & ~np.isnan(down_since) & np.isinf(reset_at)
            reset_at = np.where(both, np.fmax(up_since, down_since) + reset_delay, reset_at)
            up = on_time(up_since, reset_at, start, stop) / dt
            down = on_time(down_since, reset_at, start, stop) / dt
            # proportional pump within its output range; integral pump: Iup = Ii (1 + m/2), Idn = Ii (1 - m/2)
            prop_up = np.where(x[:, 0] < compliance[1], up, 0.0)
            prop_down = np.where(x[:, 0] > compliance[0], down, 0.0)
            currents = np.stack([ip * (prop_up - prop_down),
                                 ii * ((1 + mismatch / 2) * up - (1 - mismatch / 2) * down)], axis=1)
            x = free + np.einsum("rij,rj->ri", inputs, currents)
            peak = np.maximum(peak, np.abs(x[:, :2]))
            cleared = reset_at <= stop
            up_since[cleared], down_since[cleared], reset_at[cleared] = np.nan, np.nan, np.inf
            theta = divider_phase(stop, x)
        step = cycles * steps_per_cycle
        if cycles <= confirm_cycles:
            continue
        # the last reference edge may still wait for its feedback edge
        edges = np.arange(1, cycles) * t_ref
        errors = np.array([nearest_errors(edges, times) for times in feedback])
        outside = np.abs(errors) > SETTLED_ERROR_S
        if not outside[:, -confirm_cycles:].any():
            last = np.array([np.flatnonzero(row)[-1] + 1 if row.any() else 0 for row in outside])
            return (last + 1) * t_ref, errors, peak
    raise ModelError(f"the loop did not settle within {largest_cycles} reference cycles from release")


def lock_time(params, ratios=DIVIDE_RATIOS, phase_count=12, largest_cycles=3000):
    t_ref = 1 / positive(params, "f_ref_hz")
    logic = {key: number(params, f"logic.{key}") for key in
             ("bias_cycles", "search_steps", "count_cycles", "neighbour_cycles", "lock_cycles", "phase_latency",
              "guard_cycles")}
    # the sequencer waits bias_cycles, and the search cannot start before the bias has settled
    bias_settle = positive(params, "bias.settle_s")
    bias = max(bias_settle, logic["bias_cycles"] * t_ref)
    if bias_settle > logic["bias_cycles"] * t_ref:
        print(f"model lock_time: the bias settles in {bias_settle:g} s, after the sequencer's "
              f"{logic['bias_cycles'] * t_ref:g} s wait", file=sys.stderr)
    search = (logic["search_steps"] * (logic["count_cycles"] + logic["guard_cycles"])
              + 2 * (logic["neighbour_cycles"] + logic["guard_cycles"])) * t_ref
    # the lock run: lock_cycles of clean count and phase, plus the phase samples in flight when it starts; the
    # settle time ends well inside the phase check's window (SETTLED_ERROR_S), so the run starts no later
    detect = (logic["lock_cycles"] + logic["phase_latency"]) * t_ref

    # every band the search accepts, from every divider phase
    loops, phases, labels = [], [], []
    ratios, missing = ratios_with_bands(params, ratios)
    for n in ratios:
        for band in usable_bands(params, n):
            loop = loop_at(params, n, band)
            for k in range(phase_count):
                loops.append(loop)
                phases.append((k + 0.5) / phase_count)
                labels.append((n, band))
    compliance = (number(params, "pumps.prop_compliance_low_v"), positive(params, "pumps.prop_compliance_high_v"))
    if compliance[0] >= 0:
        raise ModelError(f"params: pumps.prop_compliance_low_v is {compliance[0]:g} V, not below vcm")
    settle, _, peak = acquisition(loops, phases, positive(params, "pumps.reset_delay_s"),
                                  number(params, "pumps.up_down_mismatch"), compliance, largest_cycles=largest_cycles)
    worst = int(np.argmax(settle))
    return {
        "lock_time_us": (bias + search + settle[worst] + detect) * 1e6,
        "lock_bias_us": bias * 1e6, "lock_search_us": search * 1e6,
        "lock_settle_us": settle[worst] * 1e6, "lock_detect_us": detect * 1e6,
        "lock_time_n": labels[worst][0], "lock_time_band": labels[worst][1], "lock_time_phase": phases[worst],
        # how far the pumps' outputs move while settling; vprop stops at the pump's compliance
        "lock_vprop_peak_mv": float(peak[:, 0].max()) * 1e3, "lock_vint_peak_mv": float(peak[:, 1].max()) * 1e3,
        "lock_n_without_band": missing,
    }


# temperature drift

def drift(params, ratios=DIVIDE_RATIOS, ends=(-40.0, 125.0), step_c=1.0):
    # Quasi-static ramp with the band held from the starting end: vint = vmid + (N f_ref - f_band(T)) / Kv_hi(T),
    # Kv_hi(T) = Kv_hi of the band at the corner times kv_hi(T) / kv_hi(temp_c). The margin is the least of
    # vint - vth_lo and vth_hi - vint, less the comparators' hysteresis.
    f_ref = positive(params, "f_ref_hz")
    vdd = positive(params, "vdd_v")
    residual = positive(params, "accepted_residual")
    temps = numbers(params, "temperature.temps_c")
    if len(temps) < 2 or np.any(np.diff(temps) <= 0):
        raise ModelError("params: temperature.temps_c must rise and hold two or more points")
    if temps[0] > min(ends) or temps[-1] < max(ends):
        raise ModelError(f"params: temperature.temps_c does not cover {min(ends):g} to {max(ends):g} C")
    curves = {key: numbers(params, f"temperature.{key}", length=len(temps))
              for key in ("kv_hi_hz_per_v", "vth_lo_v", "vth_hi_v", "vmid_v", "hysteresis_v")}
    band_curves = {}
    for index, entry in enumerate(value(params, "temperature.bands")):
        where = f"params: temperature.bands[{index}]"
        band_curves[int(number(entry, "band", where))] = numbers(entry, "f_hz", where, length=len(temps))
    if not band_curves:
        raise ModelError("params: temperature.bands is empty")
    kv_corner = float(np.interp(number(params, "temp_c"), temps, curves["kv_hi_hz_per_v"]))
    ramp = np.union1d(np.arange(min(ends), max(ends) + step_c / 2, step_c),
                      temps[(temps >= min(ends)) & (temps <= max(ends))])

    def at(curve, t):
        return np.interp(t, temps, curve)

    worst, held, missing = None, True, set()
    for n in ratios:
        target = n * f_ref
        for end in ends:
            # the search picks the band nearest N f_ref at vmid at the starting end
            band = min(band_curves, key=lambda k: (abs(at(band_curves[k], end) - target), k))
            if abs(at(band_curves[band], end) - target) > residual * target:
                print(f"model drift: N = {n} has no band within the accepted residual at {end:g} C", file=sys.stderr)
                missing.add(n)
                continue
            kv = loop_at(params, n, band).kv_hi * at(curves["kv_hi_hz_per_v"], ramp) / kv_corner
            vint = at(curves["vmid_v"], ramp) + (target - at(band_curves[band], ramp)) / kv
            margin = np.minimum(vint - at(curves["vth_lo_v"], ramp), at(curves["vth_hi_v"], ramp) - vint) \
                - at(curves["hysteresis_v"], ramp)
            held = held and bool(np.all(margin > 0) and np.all((vint > 0) & (vint < vdd)))
            k = int(np.argmin(margin))
            if worst is None or margin[k] < worst[0]:
                worst = (float(margin[k]), n, end, band, float(ramp[k]))
    if worst is None:
        raise ModelError("no N has a band within the accepted residual at either end")
    return {
        "n_without_band": len(missing),
        "margin_mv": worst[0] * 1e3, "lock_held": int(held), "margin_n": worst[1], "margin_end_c": worst[2],
        "margin_band": worst[3], "margin_temp_c": worst[4],
    }


# phase noise

def jitter_grid(f_ref, points=801):
    f = np.geomspace(*JITTER_BAND_HZ, points)
    # at a multiple of f_ref the aliased terms are 0 * inf, so such a point is moved aside
    multiple = np.abs(f / f_ref - np.round(f / f_ref)) < 1e-9
    return np.where(multiple & (f > f_ref / 2), f * (1 - 1e-4), f)


def read_sources(params, isf_table):
    sources = []
    for index, entry in enumerate(value(params, "noise.sources")):
        where = f"params: noise.sources[{index}]"
        name, block, kind = (value(entry, key, where) for key in ("name", "block", "kind"))
        if block not in BLOCKS:
            raise ModelError(f"{where}: block {block!r} is not one of {', '.join(BLOCKS)}")
        if kind not in KINDS:
            raise ModelError(f"{where}: kind {kind!r} is not one of {', '.join(KINDS)}")
        freq = numbers(entry, "freq_hz", where)
        psd = numbers(entry, "psd", where, length=len(freq))
        if len(freq) < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
            raise ModelError(f"{where}: freq_hz must rise from above 0 and hold two or more points")
        if np.any(psd < 0):
            raise ModelError(f"{where}: psd is negative")
        source = {"name": str(name), "block": block, "kind": kind, "freq": freq, "psd": psd, "where": where}
        if kind in ("ring_node_current", "supply_voltage"):
            column = isf_table.column(value(entry, "node", where) if kind == "ring_node_current" else "vdd")
            cyclo = numbers(entry, "cyclo", where, length=len(column)) if "cyclo" in entry else 1.0
            source["weights"] = isf_table.on_cycle(column * cyclo)
        elif kind == "tail_current":
            source["hz_per_a"] = number(entry, "hz_per_a", where)
            if block == "ring" or "line" in entry:
                source["line"] = value(entry, "line", where)
                if source["line"] not in ("tail", "load"):
                    raise ModelError(f"{where}: line must be tail or load")
            if "load_share" in entry:
                # a tail-line source that also moves the loads through the replica, by this share
                source["load_share"] = number(entry, "load_share", where)
                if not 0 <= source["load_share"] <= 1:
                    raise ModelError(f"{where}: load_share must lie in 0 to 1")
        elif kind == "pump_current":
            source["pump"] = value(entry, "pump", where)
            if source["pump"] not in ("prop", "int"):
                raise ModelError(f"{where}: pump must be prop or int")
            source["on_time"] = positive(entry, "on_time_s", where)
        sources.append(source)
    missing = [block for block in BLOCKS if not any(source["block"] == block for source in sources)]
    if missing:
        raise ModelError(f"params: no noise source in block {', '.join(missing)}")
    return sources


def line_gain(loop, source, f):
    # a shared line's source at the ring: a load-line source through the loads' low-pass, a tail-line source
    # through the pair at the ictl share (or the share it carries); a source on neither line at once
    if not loop.filtered:
        return np.ones(np.shape(f))
    if source.get("shunt"):
        # a lead-lag's series resistor R2 to the gates: R1 / (R1 + R2 + 1 / sC) of its noise
        x = 1j * np.asarray(f, float) / loop.load_corner
        return (1 - loop.load_fast) * x / (1 + x)
    if source.get("line") == "load":
        return load_line(loop, f)
    if source.get("line") == "tail":
        return pair(loop, source.get("load_share", loop.load_ictl), f)
    return np.ones(np.shape(f))


def filter_resistor(params, loop):
    # the load filter's resistors, R1 + R2 = 1 / (2 pi corner C) and R2 = load_fast (R1 + R2): their thermal
    # noise on the loads' gates, R1's through the filter's own transfer, at the ring's slope against the load line
    if not loop.filtered:
        return []
    r = 1 / (2 * math.pi * loop.load_corner * positive(params, "load_filter.c_f"))
    kt4 = 4 * BOLTZMANN * (number(params, "temp_c") + 273.15)
    sources = []
    for name, part, shunt in (("series", 1 - loop.load_fast, False), ("shunt", loop.load_fast, True)):
        if part > 0:
            sources.append({"name": f"load filter {name} resistor, thermal", "block": "ring", "kind": "tail_current",
                            "line": "load", "freq": np.array([1.0, 1e10]), "psd": np.array([kt4 * part * r] * 2),
                            "hz_per_a": abs(number(params, "ring.hz_per_v_load")), "where": "load_filter.c_f",
                            "resistor": True, "shunt": shunt})
    return sources


def oscillator_delay_psd(loop, source, f):
    # two-sided PSD of the free-running ring's edge delay: w[m] = integral over output cycle m of ISF(t) x(t) dt
    # accumulates, P_n = P_w / |1 - z^-1|^2; a frequency source has the constant ISF t_out (s per Hz s)
    psd = isf.psd_function(source["freq"], source["psd"])
    kind = source["kind"]
    if kind in ("ring_node_current", "supply_voltage"):
        weights, source_psd = source["weights"], psd
    else:
        weights = np.full(isf.CYCLE_POINTS, loop.t_out)
        if kind == "tail_current":
            def source_psd(g):
                return source["hz_per_a"] ** 2 * np.abs(line_gain(loop, source, g)) ** 2 * psd(g)
        else:
            kv, share = (loop.kv_lo, loop.load_lo) if kind == "vprop_voltage" else (loop.kv_hi, loop.load_hi)

            def source_psd(g):
                gain = kv / (1 + 2j * np.pi * g * loop.settle)
                if loop.filtered:
                    gain = gain * pair(loop, share, g)
                return np.abs(gain) ** 2 * psd(g)
    cycle = isf.cycle_noise_psd(weights, loop.t_out, source_psd, f)
    return cycle / np.abs(1 - np.exp(-2j * np.pi * f * loop.t_out)) ** 2


def output_psd(loop, source, f):
    # two-sided PSD of the output edge delay from one source, the loop closed
    kind = source["kind"]
    if kind in OSCILLATOR_KINDS:
        # Y = (1 - T) Phi_n(f) - T sum over k = 1 .. N-1 of Phi_n(f - k f_ref)
        transfer = reference_transfer(loop, f)
        aliased = sum(oscillator_delay_psd(loop, source, f - k * loop.f_ref) for k in range(1, loop.n))
        return np.abs(1 - transfer) ** 2 * oscillator_delay_psd(loop, source, f) + np.abs(transfer) ** 2 * aliased
    psd = isf.psd_function(source["freq"], source["psd"])
    if kind in REFERENCE_KINDS:
        # an edge samples its timing noise once a reference cycle; a feedback edge enters through -T
        sampled = isf.folded_psd(psd, loop.t_ref, f, source["freq"][-1])
        return np.abs(reference_transfer(loop, f)) ** 2 * sampled
    _, b = state_space(loop)
    column, gain = (0, loop.prop_gain) if source["pump"] == "prop" else (1, loop.int_gain)
    # a pump made stronger by more units in parallel: its noise power grows with its current
    charge = loop.pump_scale * isf.pulse_charge_psd(source["on_time"], loop.t_ref, psd, f, source["psd"][-1] / 2)
    return np.abs(injection_transfer(loop, b[:, column] * gain, f)) ** 2 * charge


def integrated_rms(f, density):
    # sqrt of the integral of the one-sided S = 2 P
    one_sided = 2 * np.asarray(density)
    return math.sqrt(np.sum(np.diff(f) * (one_sided[1:] + one_sided[:-1]) / 2))


def single_sideband_dbc(f_out, density):
    # L = S_phi / 2 with S_phi = (2 pi f_out)^2 2 P
    return 10 * np.log10((2 * np.pi * f_out) ** 2 * np.asarray(density) + 1e-300)


def line_of(source):
    if source["block"] in ("gm", "bias"):
        return source["block"]
    if source["block"] == "ring":
        return "stage" if source["kind"] == "ring_node_current" else source.get("line")
    return None


def free_running(loop, sources, power, offset=FREE_OFFSET_HZ):
    """L(offset) in dBc/Hz and the figure of merit of the ring free-running at its band, no loop.

    ring: the ring's own sources (stage devices and its devices on the tail and load lines); oscillator: every
    source that moves the oscillator (the ring, gm, the bias block and the filter's vprop).
    FoM = L - 20 log10(f0 / offset) + 10 log10(P / 1 mW), P the ring's supply power.
    """
    free = replace(loop, f_ref=loop.f_band / loop.n)  # t_out is the band's own period
    at = np.array([float(offset)])
    figures = {}
    for name, chosen in (("ring", lambda s: s["block"] == "ring"), ("oscillator", lambda s: True)):
        density = sum(oscillator_delay_psd(free, source, at) for source in sources
                      if source["kind"] in OSCILLATOR_KINDS and chosen(source))
        level = float(single_sideband_dbc(loop.f_band, density)[0])
        figures[f"free_{name}_l_1mhz_dbc_hz"] = level
        figures[f"free_{name}_fom_db"] = level - 20 * math.log10(loop.f_band / offset) + 10 * math.log10(power / 1e-3)
    return figures


def jitter(params, band, n=16, folder="."):
    isf_table = isf.read_isf(Path(folder) / str(value(params, "noise.isf_file")))
    sources = read_sources(params, isf_table)
    power = positive(params, "ring.power_w")
    loop = loop_at(params, n, band)
    sources = sources + filter_resistor(params, loop)
    f = jitter_grid(loop.f_ref)
    by_block = {block: np.zeros(len(f)) for block in BLOCKS}
    by_line = {line: np.zeros(len(f)) for line in LINES}
    resistor = np.zeros(len(f))
    for source in sources:
        density = output_psd(loop, source, f)
        if not np.all(np.isfinite(density)):
            raise ModelError(f"{source['where']} ({source['name']}): output PSD not finite")
        by_block[source["block"]] += density
        if line_of(source) in by_line:
            by_line[line_of(source)] += density
        if source.get("resistor"):
            resistor += density
    missing = [line for line in LINES if not any(line_of(source) == line for source in sources)]
    if missing:
        raise ModelError(f"params: no noise source on line {', '.join(missing)}")
    total = sum(by_block.values())
    figures = {"rms_ps": integrated_rms(f, total) * 1e12}
    for block in BLOCKS:
        figures[f"contribution_{block}_ps"] = integrated_rms(f, by_block[block]) * 1e12
    for line in LINES:
        figures[f"line_{line}_ps"] = integrated_rms(f, by_line[line]) * 1e12
    if loop.filtered:
        figures["load_filter_resistor_ps"] = integrated_rms(f, resistor) * 1e12
    figures["ring_power_mw"] = power * 1e3
    figures.update(free_running(loop, sources, power))
    curves = {block: single_sideband_dbc(n * loop.f_ref, density) for block, density in by_block.items()}
    curves["total"] = single_sideband_dbc(n * loop.f_ref, total)
    return figures, f, curves


# command line

def show(figures):
    for name, x in figures.items():
        if not finite(x if not isinstance(x, np.generic) else x.item()):
            raise ModelError(f"{name} is not finite")
    for name, x in figures.items():
        print(f"{name} = {int(x)}" if isinstance(x, (int, np.integer)) else f"{name} = {x:.6g}")


def _dynamics(params, args):
    show(dynamics(params, args.n or DIVIDE_RATIOS))


def _step(params, args):
    response = step_response(loop_at(params, args.n, args.band), args.step_s, args.cycles)
    with open(args.out, "w") as file:
        file.write("cycle error_s\n")
        file.writelines(f"{cycle} {error:.9e}\n" for cycle, error in enumerate(response))
    show({"step_cycles": args.cycles, "step_first_error_ps": response[0] * 1e12})


def _compare(params, args):
    cycles, measured = read_sequence(args.measured)
    show(step_agreement(loop_at(params, args.n, args.band), args.step_s, cycles, measured))


def _lock_time(params, args):
    show(lock_time(params))


def _drift(params, args):
    show(drift(params))


def _jitter(params, args):
    figures, f, curves = jitter(params, args.band, args.n, Path(args.params).parent)
    show(figures)
    if args.table:
        with open(args.table, "w") as file:
            file.write("offset_hz " + " ".join(curves) + "\n")
            for k, offset in enumerate(f):
                file.write(f"{offset:.6e} " + " ".join(f"{level[k]:.3f}" for level in curves.values()) + "\n")
    if args.plot:
        from . import plots
        source = f"{args.source}, " if args.source else ""
        plots.phase_noise(f, curves, args.plot, f"phase noise by block, {source}N = {args.n}, band {args.band}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clockgen.model")
    commands = parser.add_subparsers(dest="command", required=True)
    dynamics_command = commands.add_parser("dynamics", help="bandwidth and phase margin over every N and usable band")
    dynamics_command.add_argument("--n", type=int, action="append", help="one N (repeatable); 8 to 16 if absent")
    dynamics_command.set_defaults(run=_dynamics)
    step = commands.add_parser("step", help="phase error after a reference phase step")
    compare = commands.add_parser("compare", help="agreement with a measured step response")
    for command in (step, compare):
        command.add_argument("--n", type=int, default=16)
        command.add_argument("--band", type=int, required=True)
        command.add_argument("--step-s", type=float, required=True)
    step.add_argument("--cycles", type=int, required=True)
    step.add_argument("--out", required=True)
    step.set_defaults(run=_step)
    compare.add_argument("--measured", required=True)
    compare.set_defaults(run=_compare)
    commands.add_parser("lock_time", help="power-up to lock, worst over N").set_defaults(run=_lock_time)
    commands.add_parser("drift", help="window margin over the temperature ramps").set_defaults(run=_drift)
    noise = commands.add_parser("jitter", help="rms jitter and its contribution by block")
    noise.add_argument("--band", type=int, required=True)
    noise.add_argument("--n", type=int, default=16)
    noise.add_argument("--plot", help="PNG of L(f) by block")
    noise.add_argument("--table", help="text table of L(f) by block, dBc/Hz")
    noise.add_argument("--source", default="", help="the netlist and corner the parameters came from, for the plot's title")
    noise.set_defaults(run=_jitter)
    for command in commands.choices.values():
        command.add_argument("params")
    args = parser.parse_args(argv)
    try:
        args.run(read_params(args.params), args)
    except (ModelError, isf.IsfError, np.linalg.LinAlgError) as error:
        print(f"model {args.command}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"model {args.command}: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
