import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clockgen import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
PS = 1e-12
T_REF = 20e-9


def times(t_end, step, seed=1):
    # non-uniform steps between 0.5 and 1.5 of step
    steps = step * (0.5 + np.random.default_rng(seed).random(int(2 * t_end / step)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


def clock(t, f, delay=0.0, beta=0.0, f_m=50e6, vdd=1.8):
    # rising crossings of vdd/2 at delay + n/f; beta is a phase modulation at f_m
    phase = 2 * np.pi * f * (t - delay) + beta * np.sin(2 * np.pi * f_m * t)
    return vdd / 2 * (1 + np.tanh(4 * np.sin(phase)))


def write_wrdata(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[n] for n in names]), fmt="% .9e", header=" ".join(names), comments=" ")
    return path


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# reading

def test_reads_ngspice_wrdata():
    data = measure.read_wrdata(CASES / "rc_wrdata.txt", ["time", "v(ref)", "i(vdd)"])
    assert list(data) == ["time", "v(ref)", "v(out)", "i(vdd)"]
    assert len(data["time"]) == 103 and data["time"][-1] == pytest.approx(40e-9)
    assert np.all(data["i(vdd)"] == -1.8e-4)


@pytest.mark.parametrize("case", ["garbled.txt", "ragged.txt", "no_header.txt", "one_row.txt", "not_finite.txt"])
def test_bad_file_raises(case):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / case)


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "absent.txt")


def test_missing_column_raises():
    with pytest.raises(ValueError, match="v\\(fb\\)"):
        measure.read_wrdata(CASES / "rc_wrdata.txt", ["time", "v(fb)"])


# edges

def test_edges_of_a_sine():
    t = times(100e-9, 20 * PS)
    v = np.sin(2 * np.pi * 100e6 * t)
    assert measure.edges(t, v, 0.0) == pytest.approx(np.arange(1, 10) * 10e-9, abs=0.1 * PS)
    assert measure.edges(t, v, 0.0, rising=False) == pytest.approx(np.arange(10) * 10e-9 + 5e-9, abs=0.1 * PS)


def test_edges_of_ngspice_pulse():
    data = measure.read_wrdata(CASES / "rc_wrdata.txt")
    t, v = data["time"], data["v(ref)"]
    assert measure.edges(t, v, 0.9) == pytest.approx([25 * PS, 20.025e-9], abs=0.01 * PS)
    assert measure.edges(t, v, 0.9, rising=False) == pytest.approx([10.025e-9, 30.025e-9], abs=0.01 * PS)


def test_edges_ignore_ringing_inside_the_margin():
    t = np.linspace(0, 40e-9, 40001)
    v = clock(t, 50e6, delay=10e-9)
    ringing = (t > 9.5e-9) & (t < 10.5e-9)
    v[ringing] = 0.9 + 0.1 * np.sin(2 * np.pi * 5e9 * t[ringing])  # crosses 0.9 ten times within the margin, last rising at 10.4 ns
    assert len(measure.edges(t, v, 0.9, margin=0.0)) > 2
    assert measure.edges(t, v, 0.9, margin=0.18) == pytest.approx([10.4e-9, 30e-9], abs=0.5 * PS)


# phase

def test_phase_errors_per_cycle():
    ref = np.arange(50) * T_REF
    phase = measure.phase_errors(ref, ref + 120 * PS)
    assert phase.times == pytest.approx(ref[1:-1])
    assert phase.errors == pytest.approx(np.full(48, 120 * PS), abs=1e-3 * PS)
    assert np.all(phase.counts == 1) and len(phase.slips) == 0


@pytest.mark.parametrize("offset", [120 * PS, -120 * PS])
def test_static_phase_error_sign(offset):
    ref = np.arange(200) * T_REF
    assert measure.static_phase_error(ref, ref + offset, 1e-6, 3e-6) == pytest.approx(offset, abs=1e-3 * PS)


def test_static_phase_error_refuses_a_slip():
    ref = np.arange(200) * T_REF
    with pytest.raises(ValueError, match="slip"):
        measure.static_phase_error(ref, np.arange(210) * T_REF / 1.02, 1e-6, 3e-6)


# lock

def test_clean_pair_locks():
    ref = np.arange(200) * T_REF
    jitter = np.random.default_rng(2).normal(0, 3 * PS, 200)
    for offset in (0.0, 50 * PS):  # zero offset puts fb edges on both sides of the reference edges
        held = measure.lock(ref, ref + offset + jitter, 1e-6, 3e-6, 500 * PS)
        assert held.locked == 1 and held.slips == 0 and held.cycles == 101


@pytest.mark.parametrize("ratio", [1.02, 1 / 1.02])
def test_two_percent_off_reads_unlocked(ratio):
    ref = np.arange(200) * T_REF
    held = measure.lock(ref, np.arange(220) * T_REF / ratio, 0.5e-6, 3.5e-6, 500 * PS)
    assert held.locked == 0 and held.slips >= 2


def test_extra_fb_edge_is_a_slip():
    ref = np.arange(200) * T_REF
    fb = np.sort(np.append(ref + 50 * PS, 2e-6 + T_REF / 2 - PS))
    held = measure.lock(ref, fb, 1e-6, 3e-6, 500 * PS)
    assert held.locked == 0 and held.slips == 1 and held.worst == pytest.approx(50 * PS)


def test_drift_within_tolerance_still_unlocks():
    ref = np.arange(200) * T_REF
    ramp = np.interp(ref, [1e-6, 3e-6], [-400 * PS, 400 * PS])
    held = measure.lock(ref, ref + ramp, 1e-6, 3e-6, 500 * PS)
    assert held.locked == 0 and held.worst < 500 * PS and held.drift == pytest.approx(800 * PS, rel=1e-6)
    assert measure.lock(ref, ref + ramp, 1e-6, 3e-6, 1e-9).locked == 1


# spur

@pytest.mark.parametrize("beta", [0.02, 0.05])
def test_spur_of_phase_modulated_clock(beta):
    t = times(1.6e-6, 10 * PS)
    spur = measure.spur_dbc(t, clock(t, 800e6, beta=beta), 50e6, 0.2e-6, 1.6e-6, f_out=800e6)
    expected = 20 * np.log10(beta / 2)
    assert spur.dbc == pytest.approx(expected, abs=0.5)
    assert spur.lower_dbc == pytest.approx(expected, abs=0.5) and spur.upper_dbc == pytest.approx(expected, abs=0.5)
    assert spur.carrier_hz == pytest.approx(800e6)
    assert abs(spur.dbc - 20 * np.log10(2 * beta / 2)) > 0.5  # the check tells beta from 2 beta


@pytest.mark.parametrize("upper, lower", [(0.0316, 0.01), (0.01, 0.0316)])
def test_spur_takes_the_larger_sideband(upper, lower):
    t = times(1.6e-6, 10 * PS)
    w_c, w_m = 2 * np.pi * 800e6, 2 * np.pi * 50e6
    v = np.cos(w_c * t) + upper * np.cos((w_c + w_m) * t) + lower * np.cos((w_c - w_m) * t)
    spur = measure.spur_dbc(t, v, 50e6, 0.2e-6, 1.6e-6)
    assert spur.upper_dbc == pytest.approx(20 * np.log10(upper), abs=0.1)
    assert spur.lower_dbc == pytest.approx(20 * np.log10(lower), abs=0.1)
    assert spur.dbc == pytest.approx(-30, abs=0.1)


@pytest.mark.parametrize("t_from, t_to", [(0.2e-6, 0.3e-6), (0.5e-6, 0.5e-6), (0.5e-6, 2e-6)])
def test_spur_window_too_short_empty_or_outside_raises(t_from, t_to):
    t = times(1.6e-6, 10 * PS)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, clock(t, 800e6), 50e6, t_from, t_to)


# power and frequency

def test_power_is_time_weighted():
    # dense samples at 2 mA, sparse at 8 mA: a plain sample mean would read near 2 mA
    t = np.concatenate((np.linspace(0, 1e-6, 1001), np.linspace(1e-6, 2e-6, 11)))
    i = np.concatenate((np.full(1001, -2e-3), np.full(11, -8e-3)))
    assert measure.power(t, i, 1.8, 0.5e-6, 1.25e-6) == pytest.approx(1.8 * 4e-3, rel=1e-6)
    assert measure.power(t, -i, 1.8, 0.5e-6, 1.25e-6) == pytest.approx(1.8 * 4e-3, rel=1e-6)


def test_power_of_ngspice_load():
    data = measure.read_wrdata(CASES / "rc_wrdata.txt")
    assert measure.power(data["time"], data["i(vdd)"], 1.8, 5e-9, 35e-9) == pytest.approx(1.8**2 / 10e3, rel=1e-6)


def test_power_window_outside_raises():
    with pytest.raises(ValueError):
        measure.power([0, 1e-6], [-1e-3, -1e-3], 1.8, 0.5e-6, 2e-6)


def test_frequency():
    t = times(200e-9, 20 * PS)
    assert measure.frequency(t, clock(t, 437e6), 10e-9, 190e-9) == pytest.approx(437e6, rel=1e-6)


def test_frequency_of_a_dead_node_raises():
    t = times(200e-9, 20 * PS)
    with pytest.raises(ValueError, match="no clock"):
        measure.frequency(t, 0.9 + 1e-3 * np.sin(2 * np.pi * 437e6 * t), 10e-9, 190e-9)


# command line

def loop_file(path, fb_ratio=1.0):
    t = times(2e-6, 15 * PS)
    return write_wrdata(path, {
        "time": t,
        "v(xdut.xpfd.refclk)": clock(t, 50e6, delay=1e-9),
        "v(xdut.xpfd.fbclk)": clock(t, 50e6 * fb_ratio, delay=1e-9 + 120 * PS),
        "v(clk_out)": clock(t, 800e6, beta=0.02),
        "i(vdd)": -5e-3 * (1 + 0.5 * np.sin(2 * np.pi * 800e6 * t)),
    })


def loop_args(path):
    return ["loop", str(path), "--ref", "v(xdut.xpfd.refclk)", "--fb", "v(xdut.xpfd.fbclk)", "--out", "v(clk_out)",
            "--supply", "i(vdd)", "--vdd", "1.8", "--settle-from", "0.4e-6", "--settle-to", "1.6e-6", "--end", "2e-6"]


def test_cli_loop_locked(tmp_path, capsys):
    assert measure.main(loop_args(loop_file(tmp_path / "loop.txt"))) == 0
    out = figures(capsys.readouterr().out)
    assert list(out) == ["locked", "static_phase_error_ps", "static_phase_error_signed_ps", "ref_spur_dbc",
                         "power_mw", "slips"]
    assert out["locked"] == 1 and out["slips"] == 0
    assert out["static_phase_error_ps"] == pytest.approx(120, abs=0.5)
    assert out["static_phase_error_signed_ps"] == pytest.approx(120, abs=0.5)
    assert out["ref_spur_dbc"] == pytest.approx(-40, abs=0.5)
    assert out["power_mw"] == pytest.approx(9, rel=1e-3)


def test_cli_loop_two_percent_off(tmp_path, capsys):
    assert measure.main(loop_args(loop_file(tmp_path / "loop.txt", fb_ratio=1.02))) != 0
    captured = capsys.readouterr()
    out = figures(captured.out)
    assert out["locked"] == 0 and out["slips"] >= 1
    assert "static_phase_error_ps" not in out and "slip" in captured.err


def test_cli_loop_unlocked_after_a_step(tmp_path, capsys):
    # locked in the settle window, then fb runs 2% fast from 1.7 us: the second window must fail
    t = times(2e-6, 15 * PS)
    fb = np.where(t < 1.7e-6, clock(t, 50e6, delay=1e-9), clock(t, 51e6, delay=1e-9 - 1.7e-6 * 0.02))
    path = write_wrdata(tmp_path / "loop.txt", {
        "time": t, "v(xdut.xpfd.refclk)": clock(t, 50e6, delay=1e-9), "v(xdut.xpfd.fbclk)": fb,
        "v(clk_out)": clock(t, 800e6), "i(vdd)": -5e-3 + 0 * t})
    measure.main(loop_args(path) + ["--relock-from", "1.7e-6"])
    out = figures(capsys.readouterr().out)
    assert out["locked"] == 0
    measure.main(loop_args(loop_file(tmp_path / "clean.txt")) + ["--relock-from", "1.7e-6"])
    assert figures(capsys.readouterr().out)["locked"] == 1


def test_cli_loop_missing_column(tmp_path, capsys):
    args = loop_args(CASES / "rc_wrdata.txt")
    assert measure.main(args) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "no column" in captured.err


def test_cli_missing_file(capsys):
    assert measure.main(["frequency", str(CASES / "absent.txt"), "--node", "v(ref)", "--from", "0", "--to", "1e-9"]) != 0
    assert capsys.readouterr().out == ""


def test_cli_frequency(capsys):
    args = ["frequency", str(CASES / "rc_wrdata.txt"), "--node", "v(ref)", "--from", "0", "--to", "40e-9"]
    assert measure.main(args) == 0
    assert figures(capsys.readouterr().out) == {"frequency_mhz": pytest.approx(50, rel=1e-6)}


def test_cli_bands(tmp_path, capsys):
    # three codes 100 ns apart; each step begins with 30 ns at a wrong frequency
    t = times(300e-9, 10 * PS)
    step = np.minimum((t // 100e-9).astype(int), 2)
    settled = t - 100e-9 * step > 30e-9
    f = np.where(settled, np.array([400e6, 500e6, 650e6])[step], 900e6)
    phase = np.concatenate(([0.0], np.cumsum(np.diff(t) * (f[1:] + f[:-1]) / 2)))
    path = write_wrdata(tmp_path / "bands.txt", {"time": t, "v(p0)": 0.9 + 0.4 * np.tanh(4 * np.sin(2 * np.pi * phase))})
    args = ["bands", str(path), "--node", "v(p0)", "--band-start", "0", "--band-step", "100e-9", "--count", "3",
            "--skip", "40e-9"]
    assert measure.main(args) == 0
    out = figures(capsys.readouterr().out)
    assert out == {"band0_mhz": pytest.approx(400, rel=1e-4), "band1_mhz": pytest.approx(500, rel=1e-4),
                   "band2_mhz": pytest.approx(650, rel=1e-4)}


def test_cli_edges(tmp_path, capsys):
    t = times(100e-9, 20 * PS)
    path = write_wrdata(tmp_path / "clock.txt", {"time": t, "v(fb)": clock(t, 50e6, delay=3e-9)})
    assert measure.main(["edges", str(path), "--node", "v(fb)", "--vdd", "1.8", "--from", "10e-9", "--to", "90e-9"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["edge_count"] == 4
    assert [out[f"edge{k}_s"] for k in range(4)] == pytest.approx([23e-9, 43e-9, 63e-9, 83e-9], abs=1 * PS)
    assert measure.main(["edges", str(path), "--node", "v(fb)", "--vdd", "1.8", "--from", "0", "--to", "2e-9"]) != 0
