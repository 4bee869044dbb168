import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clockgen import inject  # noqa: E402

PERIOD = 1.25e-9


def known_isf(rows=24):
    phase = np.arange(rows) / rows
    return 1e3 * (np.sin(2 * np.pi * phase) + 0.05 + 0.2 * np.cos(4 * np.pi * phase))


def modulated_edges(peak, freq, start, lag=0.0, stop=600e-9, drift=0.0):
    """Edges of a clock whose frequency is f0 + peak sin(2 pi freq (t - start) - lag) from start, and drifts
    by drift Hz/s."""
    f0 = 1 / PERIOD
    t = np.arange(0, stop, PERIOD / 400)
    theta = 2 * np.pi * freq * (t - start) - lag
    deviation = np.where(t > start, peak * np.sin(theta), 0.0) + drift * t
    phase = np.concatenate([[0.0], np.cumsum((f0 + deviation[1:]) * np.diff(t))])
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


def test_tone_gives_the_peak_and_lag():
    # a drift of 1 MHz over the window, which a line alone would read into the tone
    edges = modulated_edges(5e6, 4e6, 30e-9, lag=math.radians(10), drift=1e6 / 345e-9)
    found = inject.tone(edges, 4e6, 30e-9, 60e-9, 405e-9)
    assert found["peak_hz"] == pytest.approx(5e6, rel=2e-3)
    assert found["phase_deg"] == pytest.approx(-10, abs=0.3)
    # the mean at the window's middle, 232.5 ns
    assert found["mean_hz"] == pytest.approx(1 / PERIOD + 1e6 * 232.5 / 345, rel=1e-5)


def test_tone_refuses_a_short_window():
    edges = modulated_edges(5e6, 4e6, 30e-9)
    with pytest.raises(inject.InjectError):
        inject.tone(edges, 4e6, 30e-9, 60e-9, 150e-9)


def white_edges(per_period, cycles=4000, seed=3):
    # each period's delay independent of rms per_period, half of it landing in the next period
    rng = np.random.default_rng(seed)
    w = rng.normal(0, per_period, cycles)
    spread = 0.5 * w + 0.5 * np.concatenate([[0.0], w[:-1]])
    return np.arange(cycles) * PERIOD + np.cumsum(spread)


def test_accumulated_jitter_reads_through_a_spread_delay():
    edges = white_edges(2e-12)
    rms = inject.accumulated(edges, range(1, 9))
    assert rms[8] / math.sqrt(8) == pytest.approx(2e-12, rel=0.06)
    # the spread makes adjacent periods correlate, so the period jitter alone reads low
    assert rms[1] < 0.85 * 2e-12


def test_held_samples_give_the_white_prediction_when_short():
    column = known_isf()
    short = inject.held_white_jitter(column, PERIOD, 1e-5, PERIOD / 400)
    assert short == pytest.approx(inject.white_jitter(column, PERIOD, 1e-10 * PERIOD / 400), rel=1e-3)
    # a hold of half a period over a sine ISF: the hold's integral has 2 / pi of the white rms
    sine = 1e3 * np.sin(2 * np.pi * np.arange(96) / 96)
    half = inject.held_white_jitter(sine, PERIOD, 1e-5, PERIOD / 2)
    assert half == pytest.approx(2 / np.pi * inject.white_jitter(sine, PERIOD, 1e-10 * PERIOD / 2), rel=2e-3)


def test_predicted_delay_follows_the_isf():
    column = known_isf()
    t = np.arange(0, 40 * PERIOD, PERIOD / 200)
    reference = np.arange(0, 41) * PERIOD
    current = np.full_like(t, 1e-6)
    delay, valid = inject.predicted_delay(t, current, reference, column)
    assert valid[len(t) // 2]
    # a steady current gives the ISF's mean times the current a unit time
    rate = (delay[-400] - delay[400]) / (t[-400] - t[400])
    assert rate == pytest.approx(np.mean(column) * 1e-6, rel=0.02)


def test_regression_of_a_known_delay():
    rng = np.random.default_rng(5)
    t = np.arange(0, 300 * PERIOD, PERIOD / 50)
    delay = np.cumsum(rng.normal(0, 1e-14, len(t)))
    edges = np.arange(1, 299) * PERIOD
    edges = edges + 0.8 * np.interp(edges, t, delay)
    gain, correlation = inject.delay_regression(edges, t, delay, 8)
    assert gain == pytest.approx(0.8, rel=1e-3)
    assert correlation > 0.999


def test_tone_command_prints_each_window(tmp_path, capsys):
    edges = modulated_edges(2e6, 4e6, 30e-9, stop=790e-9)
    t = np.arange(0, edges[-1], PERIOD / 50)
    # a clock that rises through mid-swing at each edge
    phase = np.interp(t, edges, np.arange(len(edges)), left=np.nan, right=np.nan)
    inside = np.isfinite(phase)
    t, v = t[inside], 0.9 - 0.9 * np.cos(2 * np.pi * phase[inside] - np.pi / 2)
    path = tmp_path / "tone.dat"
    np.savetxt(path, np.column_stack([t, v]), header="time v(clk_out)", comments="")
    assert inject.main(["tone", str(path), "--node", "v(clk_out)", "--freq", "4e6",
                        "--window", "30e-9:60e-9:405e-9", "--window", "405e-9:435e-9:780e-9"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["window0_peak_hz"]) == pytest.approx(2e6, rel=0.01)
    assert float(lines["window1_peak_hz"]) == pytest.approx(2e6, rel=0.01)


def test_noise_command_on_a_ring_of_known_isf(tmp_path, capsys):
    # an ideal ring whose edges move by the known ISF times a held white current into p0
    column = known_isf()
    rows = len(column)
    isf_path = tmp_path / "isf.txt"
    with open(isf_path, "w") as file:
        file.write("phase p0 n0 p1 n1 p2 n2 p3 n3 vdd\n")
        for row in range(rows):
            file.write(f"{row / rows:.6f} " + " ".join(f"{column[row]:.6e}" for _ in range(8)) + " 0\n")
    step, hold, sigma, start = PERIOD / 200, PERIOD / 25, 8e-6, 20 * PERIOD
    t = np.arange(0, 420 * PERIOD, step)
    rng = np.random.default_rng(11)
    samples = rng.normal(0, sigma, int(t[-1] / hold) + 2)
    current = np.where(t > start, samples[np.ceil(t / hold - 1e-9).astype(int)], 0.0)
    phase = (t / PERIOD) % 1.0
    weights = np.interp(phase, np.arange(rows) / rows, column, period=1.0)
    delay = np.concatenate([[0.0], np.cumsum(weights[1:] * current[1:] * step)])
    theta = 2 * np.pi * (t - delay) / PERIOD
    table = np.column_stack([t, 0.9 + 0.9 * np.sin(theta), 1.6 + 0.14 * np.sin(theta),
                             1.6 - 0.14 * np.sin(theta), current])
    path = tmp_path / "noise.dat"
    np.savetxt(path, table, header="time v(clk_out) v(p0) v(q0) v(noise)", comments="")
    assert inject.main(["noise", str(path), "--node", "v(clk_out)", "--current", "v(noise)",
                        "--reference-p", "v(p0)", "--reference-n", "v(q0)", "--isf", str(isf_path),
                        "--target", "p0", "--sigma", str(sigma), "--hold", str(hold), "--from", str(start),
                        "--to", str(t[-1]), "--quiet-from", "2e-9", "--quiet-to", str(start), "--rows", "24"]) == 0
    lines = {name: float(x) for name, x in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert lines["quiet_period_jitter_s"] < 1e-15
    assert lines["accumulated4_s"] / 2 == pytest.approx(lines["predicted_s"], rel=0.15)
    assert lines["accumulated1_s"] == pytest.approx(lines["predicted_s"], rel=0.15)
    assert lines["regression_gain"] == pytest.approx(1.0, rel=0.02)
    assert lines["noise_isf_rms"] == pytest.approx(lines["kick_isf_rms"], rel=0.02)
    assert lines["noise_isf_mean"] == pytest.approx(lines["kick_isf_mean"], abs=0.02 * lines["kick_isf_rms"])


def test_kick_charge_as_drawn(tmp_path, capsys):
    # two trapezoids of 0.1875 mA, 2 ps ramps and 8 ps flat: 1.875 fC each, booked as 1.5 fC
    deck = tmp_path / "kicks.sp"
    deck.write_text("* kicks\nikick_p0 0 p0 pwl(0 0 1e-9 0 1.002e-9 0.0001875 1.010e-9 0.0001875 1.012e-9 0 "
                    "2e-9 0 2.002e-9 0.0001875 2.010e-9 0.0001875 2.012e-9 0)\n.end\n")
    kicks = tmp_path / "kicks.txt"
    kicks.write_text("1.006e-9 p0 1.5e-15\n2.006e-9 p0 1.5e-15\n3e-9 vdd 4e-13\n")
    assert inject.main(["kicks", str(deck), "--kicks", str(kicks), "--source", "ikick_p0", "--target", "p0"]) == 0
    lines = {name: float(x) for name, x in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert lines["kicks"] == 2
    assert lines["booked_c"] == pytest.approx(1.5e-15)
    assert lines["drawn_c"] == pytest.approx(1.875e-15)
