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
        held = measure.lock(ref, ref + offset + jitter, 1e-6, 3e-6, 100 * PS, 20 * PS)
        assert held.locked == 1 and held.slips == 0 and held.cycles == 101


@pytest.mark.parametrize("ratio", [1.02, 1 / 1.02])
def test_two_percent_off_reads_unlocked(ratio):
    ref = np.arange(200) * T_REF
    held = measure.lock(ref, np.arange(220) * T_REF / ratio, 0.5e-6, 3.5e-6, 100 * PS, 20 * PS)
    assert held.locked == 0 and held.slips >= 2


def test_extra_fb_edge_is_a_slip():
    ref = np.arange(200) * T_REF
    fb = np.sort(np.append(ref + 50 * PS, 2e-6 + T_REF / 2 - PS))
    held = measure.lock(ref, fb, 1e-6, 3e-6, 100 * PS, 20 * PS)
    assert held.locked == 0 and held.slips == 1 and held.worst == pytest.approx(50 * PS)


def test_drift_within_tolerance_still_unlocks():
    # 30 ps of drift, every cycle well inside 100 ps
    ref = np.arange(200) * T_REF
    ramp = np.interp(ref, [1e-6, 3e-6], [-15 * PS, 15 * PS])
    held = measure.lock(ref, ref + ramp, 1e-6, 3e-6, 100 * PS, 20 * PS)
    assert held.locked == 0 and abs(held.worst) < 100 * PS and held.drift == pytest.approx(30 * PS, rel=1e-6)
    assert measure.lock(ref, ref + ramp, 1e-6, 3e-6, 100 * PS, 40 * PS).locked == 1


def test_one_cycle_past_the_tolerance_unlocks():
    ref = np.arange(200) * T_REF
    fb = ref + 20 * PS
    fb[120] += 90 * PS
    held = measure.lock(ref, fb, 1e-6, 3e-6, 100 * PS, 20 * PS)
    assert held.locked == 0 and held.worst == pytest.approx(110 * PS)


@pytest.mark.parametrize("first, second", [(-130 * PS, 80 * PS), (80 * PS, -130 * PS)])
def test_lock_worst_is_the_largest_magnitude_in_either_order(first, second):
    ref = np.arange(200) * T_REF
    fb = ref.copy()
    fb[70], fb[130] = fb[70] + first, fb[130] + second
    assert measure.lock(ref, fb, 1e-6, 3e-6, 100 * PS, 20 * PS).worst == pytest.approx(-130 * PS)


def test_short_lock_window_raises():
    ref = np.arange(200) * T_REF
    with pytest.raises(ValueError, match="32 or more"):
        measure.lock(ref, ref, 1e-6, 1.6e-6, 100 * PS, 20 * PS)
    assert measure.lock(ref, ref, 1e-6, 1.66e-6, 100 * PS, 20 * PS).cycles == 34


# charge balance

CINT, II = 37e-12, 20e-6


def integral_path(ref, error, balance, step=20 * PS, v0=0.9, slope=1.0, scatter=0.0, seed=7):
    # vint of a pump of Ii onto Cint: each cycle moves it by slope Ii (e - e0) / Cint, over the cycle's pulse,
    # with a per-cycle scatter of that many seconds of phase error
    t = times(ref[-1] + T_REF, step)
    noise = np.random.default_rng(seed).normal(0, scatter, len(ref)) if scatter else 0.0
    jumps = np.concatenate(([0.0], np.cumsum(II * (slope * (error - balance) + noise) / CINT)))
    k = np.clip(np.searchsorted(ref, t, side="right") - 1, 0, len(ref) - 1)
    into = np.clip((t - ref[k]) / 1e-9, 0, 1)  # charge lands over 1 ns after the reference edge
    vint = v0 + jumps[k] + (jumps[k + 1] - jumps[k]) * into
    return t, vint


def test_charge_balance_of_a_known_ramp():
    ref = np.arange(200) * T_REF
    error = np.full(200, 45 * PS)
    t, vint = integral_path(ref, error, balance=30 * PS)
    # 15 ps a cycle of net pump time: 8.1 uV a cycle on 37 pF
    assert measure.charge_balance(t, vint, ref, 1e-6, 3e-6, CINT, II) == pytest.approx(15 * PS, rel=1e-3)
    assert measure.charge_balance(t, vint, ref, 1e-6, 3e-6, CINT, 2 * II) == pytest.approx(7.5 * PS, rel=1e-3)
    falling = measure.charge_balance(t, 1.8 - vint, ref, 1e-6, 3e-6, CINT, II)
    assert falling == pytest.approx(-15 * PS, rel=1e-3)


def test_settled_loop_gives_the_balance_point():
    ref = np.arange(200) * T_REF
    jitter = np.random.default_rng(3).normal(0, 2 * PS, 200)
    error = 40 * PS + jitter
    t, vint = integral_path(ref, error, balance=32 * PS)
    found = measure.settled(ref, ref + error, t, vint, 1e-6, 3e-6, CINT, II, 100 * PS, 20 * PS, 32)
    assert found.lock.locked == 1 and found.mean == pytest.approx(40 * PS, abs=0.5 * PS)
    assert found.balance == pytest.approx(8 * PS, abs=0.2 * PS)
    assert found.error == pytest.approx(32 * PS, abs=0.5 * PS)
    assert found.error_drift == pytest.approx(0, abs=0.5 * PS)


def slow_tail(ref, e0=30 * PS, amplitude=300 * PS, tau=0.5e-6):
    # a type-II loop's slow mode: the integral path still charging while the phase error decays
    return e0 + amplitude * np.exp(-ref / tau)


def test_slowly_settling_loop_is_not_settled():
    # from 2.6 us the tail is 1.6 ps; from 1.0 us it is 41 ps and drifts 35 ps over 1.3 us
    ref = np.arange(200) * T_REF
    error = slow_tail(ref)
    t, vint = integral_path(ref, error, balance=30 * PS)
    late = measure.settled(ref, ref + error, t, vint, 2.6e-6, 3.9e-6, CINT, II, 100 * PS, 20 * PS, 32)
    assert late.lock.locked == 1 and late.error == pytest.approx(30 * PS, abs=0.5 * PS)
    early = measure.settled(ref, ref + error, t, vint, 1.0e-6, 2.3e-6, CINT, II, 100 * PS, 20 * PS, 32)
    assert early.lock.locked == 0 and early.lock.drift < -20 * PS
    assert early.balance > 10 * PS  # the integral path is still correcting
    assert early.error == pytest.approx(30 * PS, abs=0.5 * PS)  # the balance point reads right all the same


def test_moving_integral_path_with_flat_phase_is_caught(tmp_path, capsys):
    # phase flat at 60 ps, but vint still ramps as if 25 ps from balance: not settled
    ref = np.arange(200) * T_REF
    error = np.full(200, 60 * PS)
    t, vint = integral_path(ref, error, balance=35 * PS)
    path = write_wrdata(tmp_path / "flat.txt", {
        "time": t, "v(ref)": clock(t, 50e6), "v(fb)": clock(t, 50e6, delay=60 * PS),
        "v(vint)": np.interp(t, t, vint)})
    assert measure.main(balance_args(path)) != 0
    out = figures(capsys.readouterr().out)
    assert out["phase_drift_ps"] == pytest.approx(0, abs=1)
    assert out["charge_balance_ps"] == pytest.approx(25, abs=0.5)
    assert "static_phase_error_ps" not in out


def test_balance_point_moving_across_the_window_is_caught(tmp_path, capsys):
    # vint moved by more than the pump in the window's second half, as a start-up transient would
    ref = np.arange(200) * T_REF
    error = np.full(200, 40 * PS)
    balance = np.where(ref < 2e-6, 30 * PS, 0.0)
    t, vint = integral_path(ref, error, balance=balance)
    found = measure.settled(ref, ref + error, t, vint, 1e-6, 3e-6, CINT, II, 100 * PS, 20 * PS, 32)
    assert found.error_drift == pytest.approx(-30 * PS, abs=1 * PS)
    path = write_wrdata(tmp_path / "moving.txt", {
        "time": t, "v(ref)": clock(t, 50e6), "v(fb)": clock(t, 50e6, delay=40 * PS), "v(vint)": vint})
    assert measure.main(balance_args(path) + ["--balance-tolerance", "50e-12"]) != 0
    out = figures(capsys.readouterr().out)
    assert out["balance_drift_ps"] == pytest.approx(-30, abs=1)
    assert "static_phase_error_ps" not in out


def settling_errors(count, e0=30 * PS, amplitude=400 * PS, tau=5, seed=4):
    # a phase error decaying onto e0 over a few cycles, with 2 ps of the simulator's timing noise
    noise = np.random.default_rng(seed).normal(0, 2 * PS, count)
    return e0 + amplitude * np.exp(-np.arange(count) / tau) + noise


@pytest.mark.parametrize("slope", [1.45, 2.9])
def test_charge_slope_of_a_known_pump(slope):
    # Cint dvint / Ii = slope (e - e0), with e settling from 430 ps onto 30 ps; the fit tells 1.45 from 2.9
    ref = np.arange(200) * T_REF
    error = settling_errors(200)
    t, vint = integral_path(ref, error, balance=30 * PS, slope=slope, scatter=5 * PS)
    found = measure.charge_slope(t, vint, ref, ref + error, 0.1e-6, 3.9e-6, 30 * PS, 500 * PS, CINT, II)
    assert found.slope == pytest.approx(slope, rel=0.02)
    assert found.cycles >= 150 and found.error < 0.05


def test_charge_slope_of_a_falling_path_raises():
    ref = np.arange(200) * T_REF
    error = settling_errors(200)
    t, vint = integral_path(ref, error, balance=30 * PS, slope=1.45)
    with pytest.raises(ValueError, match="falls"):
        measure.charge_slope(t, 1.8 - vint, ref, ref + error, 0.1e-6, 3.9e-6, 30 * PS, 500 * PS, CINT, II)


def test_charge_slope_needs_a_spread_and_cycles():
    ref = np.arange(200) * T_REF
    # as in the loop: 2 ps of timing noise on the phase, 20 ps of scatter in each cycle's move of vint
    flat = np.full(200, 30 * PS) + np.random.default_rng(5).normal(0, 2 * PS, 200)
    t, vint = integral_path(ref, flat, balance=30 * PS, slope=1.45, scatter=20 * PS)
    with pytest.raises(ValueError, match="spreads too little"):
        measure.charge_slope(t, vint, ref, ref + flat, 0.1e-6, 3.9e-6, 30 * PS, 500 * PS, CINT, II)
    error = settling_errors(200)
    t, vint = integral_path(ref, error, balance=30 * PS, slope=1.45)
    with pytest.raises(ValueError, match="8 or more"):
        measure.charge_slope(t, vint, ref, ref + error, 0.1e-6, 0.2e-6, 30 * PS, 500 * PS, CINT, II)


@pytest.mark.parametrize("offset", [40 * PS, -40 * PS])
def test_static_error_takes_the_slope(offset):
    # window mean at offset, balance 12 ps nearer zero; with slope 1.5 the correction is 12 ps, read as 1 it is 18
    ref = np.arange(200) * T_REF
    error = np.full(200, offset) + np.random.default_rng(6).normal(0, 2 * PS, 200)
    balance = offset - np.sign(offset) * 12 * PS
    t, vint = integral_path(ref, error, balance=balance, slope=1.5)
    right = measure.settled(ref, ref + error, t, vint, 1e-6, 3e-6, CINT, II, 100 * PS, 20 * PS, 32, slope=1.5)
    assert right.error == pytest.approx(balance, abs=0.5 * PS)
    assert right.balance == pytest.approx(np.sign(offset) * 12 * PS, abs=0.3 * PS)
    wrong = measure.settled(ref, ref + error, t, vint, 1e-6, 3e-6, CINT, II, 100 * PS, 20 * PS, 32)
    assert wrong.balance == pytest.approx(np.sign(offset) * 18 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("slope", [0.0, -1.0, float("nan")])
def test_charge_balance_refuses_a_bad_slope(slope):
    ref = np.arange(200) * T_REF
    t, vint = integral_path(ref, np.full(200, 40 * PS), balance=30 * PS)
    with pytest.raises(ValueError, match="slope"):
        measure.charge_balance(t, vint, ref, 1e-6, 3e-6, CINT, II, slope)


def balance_args(path, settle=("1.0e-6", "3.0e-6")):
    return ["balance", str(path), "--ref", "v(ref)", "--fb", "v(fb)", "--vint", "v(vint)", "--vdd", "1.8",
            "--release", "0.1e-6", "--settle-from", settle[0], "--settle-to", settle[1], "--end", "3.9e-6",
            "--cint", str(CINT), "--ii", str(II), "--charge-slope", "1"]


@pytest.mark.parametrize("offset", [35 * PS, -35 * PS])
def test_cli_balance_signs(tmp_path, capsys, offset):
    t = times(4e-6, 25 * PS)
    ref_edges = np.arange(201) * T_REF
    t_int, vint = integral_path(ref_edges, np.full(201, offset), balance=offset)
    path = write_wrdata(tmp_path / "balance.txt", {
        "time": t, "v(ref)": clock(t, 50e6), "v(fb)": clock(t, 50e6, delay=offset),
        "v(vint)": np.interp(t, t_int, vint)})
    assert measure.main(balance_args(path)) == 0
    out = figures(capsys.readouterr().out)
    assert out["slips"] == 0 and out["charge_balance_ps"] == pytest.approx(0, abs=0.2)
    assert out["static_phase_error_signed_ps"] == pytest.approx(offset / PS, abs=0.5)
    assert out["static_phase_error_ps"] == pytest.approx(35, abs=0.5)


def test_cli_balance_of_a_slipping_loop_fails(tmp_path, capsys):
    t = times(4e-6, 25 * PS)
    path = write_wrdata(tmp_path / "slip.txt", {
        "time": t, "v(ref)": clock(t, 50e6), "v(fb)": clock(t, 51e6), "v(vint)": 0.9 + 0 * t})
    assert measure.main(balance_args(path)) != 0
    out = figures(capsys.readouterr().out)
    assert out["slips"] >= 2 and "static_phase_error_ps" not in out


def test_cli_balance_missing_vint(tmp_path, capsys):
    assert measure.main(balance_args(CASES / "rc_wrdata.txt")) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "no column" in captured.err


# step response

def test_step_response_sign_and_shape():
    # ref delayed 1 ns from cycle 100; fb follows with a 5-cycle time constant from 40 ps of offset
    ref = np.arange(200) * T_REF
    delay = np.where(np.arange(200) >= 100, 1e-9, 0.0)
    follow = np.where(np.arange(200) >= 100, 1e-9 * (1 - np.exp(-(np.arange(200) - 100) / 5)), 0.0)
    response = measure.step_response(ref + delay, ref + 40 * PS + follow, ref[100] - PS, 1e-6, 20)
    expected = 1e-9 * np.exp(-np.arange(20) / 5)
    assert response == pytest.approx(expected, abs=1e-3 * PS)


def test_step_response_too_few_cycles_raises():
    ref = np.arange(200) * T_REF
    with pytest.raises(ValueError, match="after the step"):
        measure.step_response(ref, ref, 3.5e-6, 1e-6, 40)


# reference period spread

@pytest.mark.parametrize("late, early", [(11 * PS, -7 * PS), (-11 * PS, 7 * PS)])
def test_period_spread_known_answer_either_sign(late, early):
    # edges 20 ns apart with edge 60 late by `late` and edge 120 by `early`: periods 59, 60 and 119, 120 move
    ref = np.arange(200) * T_REF
    ref[60] += late
    ref[120] += early
    spread = measure.period_spread(ref, 0.5e-6, 3.5e-6)
    deviations = np.array([late, -late, early, -early])
    assert spread.cycles == 150
    assert spread.rms == pytest.approx(np.sqrt(np.sum(deviations ** 2) / 150), rel=1e-3)
    assert abs(spread.peak) == pytest.approx(11 * PS, rel=1e-3)
    assert spread.peak in (pytest.approx(late, rel=1e-3), pytest.approx(-late, rel=1e-3))


def test_period_spread_of_a_clean_reference_is_zero():
    ref = 1e-9 + np.arange(200) * T_REF
    spread = measure.period_spread(ref, 0.5e-6, 3.5e-6)
    assert spread.rms == pytest.approx(0, abs=1e-6 * PS) and spread.peak == pytest.approx(0, abs=1e-6 * PS)


def test_period_spread_too_few_edges_raises():
    with pytest.raises(ValueError, match="4 or more"):
        measure.period_spread(np.arange(200) * T_REF, 1e-6, 1.05e-6)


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

def loop_file(path, fb_ratio=1.0, offset=60 * PS):
    t = times(4e-6, 15 * PS)
    ref_edges = 1e-9 + np.arange(201) * T_REF
    t_int, vint = integral_path(ref_edges, np.full(201, offset), balance=offset - 5 * PS)
    return write_wrdata(path, {
        "time": t,
        "v(xdut.xpfd.refclk)": clock(t, 50e6, delay=1e-9),
        "v(xdut.xpfd.fbclk)": clock(t, 50e6 * fb_ratio, delay=1e-9 + offset),
        "v(xdut.vint)": np.interp(t, t_int, vint),
        "v(clk_out)": clock(t, 800e6, beta=0.02),
        "i(vdd)": -5e-3 * (1 + 0.5 * np.sin(2 * np.pi * 800e6 * t)),
    })


def loop_args(path, slope="1"):
    return ["loop", str(path), "--ref", "v(xdut.xpfd.refclk)", "--fb", "v(xdut.xpfd.fbclk)", "--vint", "v(xdut.vint)",
            "--out", "v(clk_out)", "--supply", "i(vdd)", "--vdd", "1.8", "--release", "0.1e-6",
            "--settle-from", "2.0e-6", "--settle-to", "3.0e-6", "--end", "4e-6", "--cint", str(CINT), "--ii", str(II),
            "--charge-slope", slope]


def test_cli_loop_locked(tmp_path, capsys):
    assert measure.main(loop_args(loop_file(tmp_path / "loop.txt"))) == 0
    out = figures(capsys.readouterr().out)
    assert list(out) == ["slips", "charge_slope", "window_cycles", "window_worst_ps", "phase_drift_ps",
                         "phase_error_mean_ps", "charge_balance_ps", "balance_drift_ps", "ref_period_rms_ps",
                         "ref_period_peak_ps", "locked", "static_phase_error_ps", "static_phase_error_signed_ps",
                         "ref_spur_dbc", "power_mw"]
    assert out["charge_slope"] == 1
    assert out["ref_period_rms_ps"] == pytest.approx(0, abs=0.05)
    assert out["locked"] == 1 and out["slips"] == 0 and out["window_cycles"] == 50
    assert out["phase_error_mean_ps"] == pytest.approx(60, abs=0.5)
    assert out["charge_balance_ps"] == pytest.approx(5, abs=0.2)
    assert out["balance_drift_ps"] == pytest.approx(0, abs=0.2)
    assert out["static_phase_error_ps"] == pytest.approx(55, abs=0.5)
    assert out["static_phase_error_signed_ps"] == pytest.approx(55, abs=0.5)
    assert out["ref_spur_dbc"] == pytest.approx(-40, abs=0.5)
    assert out["power_mw"] == pytest.approx(9, rel=1e-3)


def settling_loop_file(path, slope):
    # the loop settling from 430 ps onto 60 ps, its integral path at `slope`, balanced at 55 ps
    t = times(4e-6, 15 * PS)
    ref_edges = 1e-9 + np.arange(201) * T_REF
    error = settling_errors(201, e0=60 * PS)
    t_int, vint = integral_path(ref_edges, error, balance=55 * PS, slope=slope, scatter=5 * PS)
    fb = np.interp(t, ref_edges, ref_edges + error)
    # fb's edges follow the per-cycle error: a clock whose phase is ref's less the error
    phase = 2 * np.pi * 50e6 * (t - (fb - np.interp(t, ref_edges, ref_edges)) - 1e-9)
    return write_wrdata(path, {
        "time": t,
        "v(xdut.xpfd.refclk)": clock(t, 50e6, delay=1e-9),
        "v(xdut.xpfd.fbclk)": 0.9 * (1 + np.tanh(4 * np.sin(phase))),
        "v(xdut.vint)": np.interp(t, t_int, vint),
        "v(clk_out)": clock(t, 800e6, beta=0.02),
        "i(vdd)": -5e-3 + 0 * t,
    })


@pytest.mark.parametrize("slope", [1.45, 2.9])
def test_cli_loop_fits_the_charge_slope(tmp_path, capsys, slope):
    assert measure.main(loop_args(settling_loop_file(tmp_path / "loop.txt", slope), slope="fit")) == 0
    out = figures(capsys.readouterr().out)
    assert out["charge_slope"] == pytest.approx(slope, rel=0.03)
    assert out["charge_slope_cycles"] > 100 and out["charge_slope_error_pct"] < 5
    assert out["charge_balance_ps"] == pytest.approx(5, abs=0.5)
    assert out["static_phase_error_signed_ps"] == pytest.approx(55, abs=1)


def test_cli_loop_fit_of_a_flat_run_fails(tmp_path, capsys):
    # constant phase error: no spread to fit, so no static phase error is printed
    assert measure.main(loop_args(loop_file(tmp_path / "loop.txt"), slope="fit")) != 0
    captured = capsys.readouterr()
    assert "static_phase_error_ps" not in figures(captured.out) and "slope" in captured.err


def test_cli_loop_garbled_slope_fails(tmp_path, capsys):
    assert measure.main(loop_args(loop_file(tmp_path / "loop.txt"), slope="one")) != 0
    captured = capsys.readouterr()
    assert "static_phase_error_ps" not in figures(captured.out) and "neither fit nor a number" in captured.err


def test_cli_loop_leading_feedback(tmp_path, capsys):
    assert measure.main(loop_args(loop_file(tmp_path / "loop.txt", offset=-60 * PS))) == 0
    out = figures(capsys.readouterr().out)
    assert out["static_phase_error_signed_ps"] == pytest.approx(-65, abs=0.5)
    assert out["static_phase_error_ps"] == pytest.approx(65, abs=0.5)


def test_cli_loop_two_percent_off(tmp_path, capsys):
    assert measure.main(loop_args(loop_file(tmp_path / "loop.txt", fb_ratio=1.02))) != 0
    captured = capsys.readouterr()
    out = figures(captured.out)
    assert out["locked"] == 0 and out["slips"] >= 1
    for name in ("static_phase_error_ps", "ref_spur_dbc", "power_mw"):
        assert name not in out
    assert "slip" in captured.err


def test_cli_loop_slip_after_the_window(tmp_path, capsys):
    # settled in the window, then fb runs 4% fast from 3.3 us: the slip fails the lock
    t = times(4e-6, 15 * PS)
    fb = np.where(t < 3.3e-6, clock(t, 50e6, delay=1e-9), clock(t, 52e6, delay=1e-9 - 3.3e-6 * 0.04))
    path = write_wrdata(tmp_path / "loop.txt", {
        "time": t, "v(xdut.xpfd.refclk)": clock(t, 50e6, delay=1e-9), "v(xdut.xpfd.fbclk)": fb,
        "v(xdut.vint)": 0.9 + 0 * t, "v(clk_out)": clock(t, 800e6), "i(vdd)": -5e-3 + 0 * t})
    measure.main(loop_args(path))
    out = figures(capsys.readouterr().out)
    assert out["locked"] == 0 and out["slips"] >= 1


def test_cli_loop_step_file(tmp_path, capsys):
    t = times(4e-6, 15 * PS)
    ref = clock(t, 50e6, delay=1e-9) 
    stepped = clock(t, 50e6, delay=2e-9)
    path = write_wrdata(tmp_path / "loop.txt", {
        "time": t, "v(xdut.xpfd.refclk)": np.where(t < 3.1e-6, ref, stepped),
        "v(xdut.xpfd.fbclk)": clock(t, 50e6, delay=1e-9 + 30 * PS),
        "v(xdut.vint)": 0.9 + 0 * t, "v(clk_out)": clock(t, 800e6, beta=0.02), "i(vdd)": -5e-3 + 0 * t})
    step = tmp_path / "step.txt"
    assert measure.main(loop_args(path) + ["--step-at", "3.1e-6", "--step-cycles", "30", "--step-out", str(step)]) == 0
    assert figures(capsys.readouterr().out)["step_cycles"] == 30
    rows = np.loadtxt(step, skiprows=1)
    assert rows[:, 0] == pytest.approx(np.arange(30))
    assert rows[:, 1] == pytest.approx(np.full(30, 1e-9), abs=0.5 * PS)  # ref late by 1 ns: ref - fb rises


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


def test_cli_edges_none_allowed(tmp_path, capsys):
    # a gated clock or a clean phase check has no edge in its window: counted as 0 only when asked
    t = times(100e-9, 20 * PS)
    path = write_wrdata(tmp_path / "clock.txt", {"time": t, "v(fb)": clock(t, 50e6, delay=3e-9)})
    assert measure.main(["edges", str(path), "--node", "v(fb)", "--vdd", "1.8", "--from", "0", "--to", "2e-9",
                         "--none-allowed"]) == 0
    assert figures(capsys.readouterr().out)["edge_count"] == 0


# the phase check read at the logic's sample


def pulses(t, rises, widths, vdd=1.8):
    # high from each rise for its width
    v = np.zeros_like(t)
    for rise, width in zip(rises, np.broadcast_to(widths, len(rises))):
        v[(t >= rise) & (t < rise + width)] = vdd
    return v


def dead_loop(tmp_path, offset_per_cycle, blind=None, cycles=220, zone=0.9e-9, chain=2.2e-9, stuck=False):
    # a reference at 20 ns and fb walking by offset_per_cycle a cycle; the window opens at the earlier edge,
    # closes a chain later, and wide follows |offset| > zone there unless the offset lies in blind
    t = np.arange(0, cycles * T_REF, 20 * PS)
    ref = 5e-9 + T_REF * np.arange(cycles)
    offsets = (np.arange(cycles) * offset_per_cycle + T_REF / 2) % T_REF - T_REF / 2
    fb = ref + offsets
    opens = np.minimum(ref, fb)
    closes = opens + chain
    levels = np.abs(offsets) > zone
    if blind is not None:
        levels &= ~((offsets > blind[0]) & (offsets < blind[1]))
    if stuck:
        levels[:] = True
    wide = np.zeros_like(t)
    for k, close in enumerate(closes):
        wide[t >= close + 0.1e-9] = 1.8 if levels[k] else 0.0
    columns = {"time": t, "ref": pulses(t, ref, 3e-9), "fb": pulses(t, np.sort(fb), 3e-9),
               "wide": wide, "pulse": pulses(t, opens, 1e-9), "window": pulses(t, closes, 1e-9)}
    path = write_wrdata(tmp_path / "dead.txt", columns)
    return ["phase-check", str(path), "--ref", "ref", "--fb", "fb", "--wide", "wide", "--opens", "pulse",
            "--closes", "window", "--vdd", "1.8", "--from", "0", "--to", str(cycles * T_REF),
            "--lag-zone", "0.9e-9", "--lead-zone", "0.9e-9"]


@pytest.mark.parametrize("walk", [0.2e-9, -0.2e-9])
def test_phase_check_of_a_walking_dead_loop(tmp_path, capsys, walk):
    assert measure.main(dead_loop(tmp_path, walk)) == 0
    found = figures(capsys.readouterr().out)
    assert found["misses_beyond"] == 0 and found["undecided"] == 0
    assert found["samples_inside"] >= 5 and found["misses_inside"] == 0
    assert found["samples"] > 200 and found["samples_beyond"] > 150
    assert found["lag_max_ns"] > 9.5 and found["lead_max_ns"] > 9.5
    assert found["longest_clean_run"] <= 10
    assert found["clean_lag_max_ns"] <= 0.9 and found["clean_lead_max_ns"] <= 0.9


def test_phase_check_finds_a_blind_stretch(tmp_path, capsys):
    # the fault of one window from the OR of ref and fb: lags of 10 to 18 ns read clean
    assert measure.main(dead_loop(tmp_path, 0.2e-9, blind=(-10e-9, -2e-9))) == 0
    found = figures(capsys.readouterr().out)
    assert found["misses_beyond"] >= 35
    assert found["clean_lead_max_ns"] > 9


def test_phase_check_without_windows_fails(tmp_path, capsys):
    arguments = dead_loop(tmp_path, 0.2e-9, cycles=3)
    assert measure.main(arguments[:-4] + ["--lag-zone", "0.9e-9", "--lead-zone", "0.9e-9", "--from", "1"]) == 1


def test_phase_check_finds_a_false_alarm(tmp_path, capsys):
    # wide stuck set: every sample well inside the zone reads wide
    assert measure.main(dead_loop(tmp_path, 0.2e-9, stuck=True)) == 0
    found = figures(capsys.readouterr().out)
    assert found["misses_beyond"] == 0
    assert found["misses_inside"] == found["samples_inside"] >= 5
