import math

import numpy as np

COLUMNS = ("p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3", "vdd")
LEAST_ROWS = 20

# uniform points a cycle for the ISF's Fourier sums; harmonics up to half of it
CYCLE_POINTS = 128


class IsfError(ValueError):
    pass


def read_isf(path):
    try:
        with open(path) as file:
            lines = [(number, line.split()) for number, line in enumerate(file, 1) if line.strip()]
    except OSError as error:
        raise IsfError(f"ISF file {path}: {error.strerror}") from None
    if not lines:
        raise IsfError(f"ISF file {path} is empty")
    header = lines[0][1]
    if header[0] != "phase":
        raise IsfError(f"{path}: the header must start with phase (has {' '.join(header)})")
    if len(set(header)) != len(header):
        raise IsfError(f"{path}: a column name appears twice in the header")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise IsfError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(header):
            raise IsfError(f"{path}:{number}: {len(tokens)} columns where the header has {len(header)}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise IsfError(f"{path}:{number}: not a row of numbers") from None
        if not all(map(math.isfinite, values)):
            raise IsfError(f"{path}:{number}: value not finite")
        rows.append(values)
    table = np.array(rows).reshape(-1, len(header))
    phase = table[:, 0]
    if len(phase) and phase[-1] == 1.0 and phase[0] == 0.0:
        table, phase = table[:-1], phase[:-1]  # the cycle's end repeats its start
    if len(phase) < LEAST_ROWS:
        raise IsfError(f"{path}: {len(phase)} phase points, {LEAST_ROWS} or more needed")
    if phase[0] < 0 or phase[-1] >= 1 or np.any(np.diff(phase) <= 0):
        raise IsfError(f"{path}: phases must rise within 0 to 1 cycle")
    return Isf(phase, {name: table[:, header.index(name)] for name in header[1:]})


class Isf:
    def __init__(self, phase, columns):
        self.phase = phase
        self.columns = columns

    def column(self, name):
        if name not in self.columns:
            raise IsfError(f"the ISF file has no column {name}")
        return self.columns[name]

    def on_cycle(self, values):
        # periodic linear interpolation onto CYCLE_POINTS uniform phases
        grid = np.arange(CYCLE_POINTS) / CYCLE_POINTS
        return np.interp(grid, self.phase, values, period=1.0)


def cycle_noise_psd(weights, period, source_psd, f):
    # two-sided PSD of w[m] = integral over cycle m of ISF(t) x(t) dt, x of two-sided PSD source_psd:
    # P_w(f) = sum over l of |W(f - l/T)|^2 P_x(f - l/T), W the transform of one cycle of the ISF
    weights = np.asarray(weights, float)
    points = len(weights)
    tau = np.arange(points) * period / points
    l = np.fft.fftfreq(points, 1.0 / points)
    f = np.asarray(f, float)
    result = np.empty(len(f))
    for start in range(0, len(f), 2048):
        part = f[start:start + 2048]
        # W(f - l/T) for every l at once, a DFT over the cycle of ISF(tau) exp(-j 2 pi f tau)
        shifted = weights[None, :] * np.exp(-2j * np.pi * part[:, None] * tau[None, :])
        harmonics = np.fft.ifft(shifted, axis=1) * period
        offsets = part[:, None] - l[None, :] / period
        result[start:start + 2048] = np.sum(np.abs(harmonics) ** 2 * source_psd(offsets), axis=1)
    return result


def pulse_charge_psd(on_time, period, source_psd, f, last_psd, harmonics=400):
    # two-sided PSD of the charge a cycle of a noise current that flows over the on-time alone:
    # the ISF is 1 over the on-time, |W(f)|^2 = (t_on sinc(f t_on))^2, and the terms past `harmonics`
    # are taken as white at last_psd, from sum over every l of sinc^2 = T / t_on
    f = np.asarray(f, float)
    l = np.arange(-harmonics, harmonics + 1)
    offsets = f[:, None] - l[None, :] / period
    window = np.sinc(offsets * on_time) ** 2
    explicit = on_time ** 2 * np.sum(window * source_psd(offsets), axis=1)
    remainder = np.maximum(period / on_time - window.sum(axis=1), 0.0)
    return explicit + on_time ** 2 * remainder * last_psd


def folded_psd(source_psd, period, f, highest):
    # an edge samples its timing noise once a period: sum over l of P(f - l/T), |f - l/T| up to highest
    f = np.asarray(f, float)
    reach = int(math.ceil(highest * period)) + 1
    l = np.arange(-reach, reach + 1)
    offsets = f[:, None] - l[None, :] / period
    inside = np.abs(offsets) <= highest
    return np.sum(np.where(inside, source_psd(offsets), 0.0), axis=1)


def psd_function(freq_hz, psd):
    # two-sided PSD from one-sided points: log-log between them, the first slope below, held above
    freq = np.asarray(freq_hz, float)
    values = np.asarray(psd, float)
    log_f = np.log(freq)
    log_p = np.log(np.maximum(values, 1e-300))
    slope = (log_p[1] - log_p[0]) / (log_f[1] - log_f[0])

    def two_sided(f):
        magnitude = np.maximum(np.abs(f), 1e-300)
        log_m = np.log(magnitude)
        inside = np.interp(log_m, log_f, log_p)
        below = log_p[0] + slope * (log_m - log_f[0])
        return 0.5 * np.exp(np.where(log_m < log_f[0], below, inside))

    return two_sided
