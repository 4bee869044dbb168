import copy
import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clockgen import isf, model  # noqa: E402

CASES = Path(__file__).parent / "cases"
PARAMS = CASES / "model_params.json"
PYTHON = Path(__file__).resolve().parents[1] / "python"
BAND_16 = 2  # band of the test file nearest 800 MHz


def approx(expected, rel=1e-6):
    # no absolute tolerance: most figures here are far below pytest's default of 1e-12
    return pytest.approx(expected, rel=rel, abs=0)


def params():
    return json.loads(PARAMS.read_text())


def loop_16():
    return model.loop_at(params(), 16, BAND_16)


def run(command, params_file, *options):
    done = subprocess.run([sys.executable, "-m", "clockgen.model", command, str(params_file), *map(str, options)],
                          capture_output=True, text=True, env={"PYTHONPATH": str(PYTHON), "PATH": "/usr/bin:/bin"})
    return done.returncode, done.stdout, done.stderr


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, number = line.split(" = ")
        result[name] = float(number)
    return result


def write_params(tmp_path, tree, name="params.json"):
    tree = copy.deepcopy(tree)
    if "isf_file" in tree.get("noise", {}):
        tree["noise"]["isf_file"] = str(CASES / tree["noise"]["isf_file"])
    path = tmp_path / name
    path.write_text(json.dumps(tree))
    return path


def without(tree, path):
    tree = copy.deepcopy(tree)
    *parents, last = path.split(".")
    node = tree
    for key in parents:
        node = node[key]
    del node[last]
    return tree


# impulse-invariant transform

def test_pulse_into_rc():
    r, c, period, width = 10e3, 1e-12, 20e-9, 3e-9
    z = np.exp(2j * np.pi * np.array([1e5, 3e6, 2e7]) * period)
    found = model.pulse_transform(np.array([[-1 / (r * c)]]), np.array([1 / c]), np.array([1.0]), period, z, width)
    # v(k T) = R (1 - e^(-w/RC)) e^(-(kT - w)/RC), k >= 1
    tau = r * c
    known = r * (1 - math.exp(-width / tau)) * math.exp(-(period - width) / tau) / (z - math.exp(-period / tau))
    assert np.allclose(found, known, rtol=1e-10, atol=0)


def test_pulse_into_capacitor():
    c, period, width = 37e-12, 20e-9, 1e-9
    z = np.exp(2j * np.pi * np.array([1e4, 1e6, 2.4e7]) * period)
    found = model.pulse_transform(np.array([[0.0]]), np.array([1 / c]), np.array([1.0]), period, z, width)
    assert np.allclose(found, (width / c) / (z - 1), rtol=1e-10, atol=0)  # v(kT) = w / C, k >= 1


def test_impulse_into_rc():
    r, c, period = 13.6e3, 0.5e-12, 20e-9
    z = np.exp(2j * np.pi * np.array([1e5, 1e7]) * period)
    found = model.pulse_transform(np.array([[-1 / (r * c)]]), np.array([1 / c]), np.array([1.0]), period, z)
    pole = math.exp(-period / (r * c))
    assert np.allclose(found, (pole / c) / (z - pole), rtol=1e-10, atol=0)  # v(kT) = e^(-kT/RC) / C


# discrete-time loop against its continuous-time form

def test_divide_by_one_matches_continuous_time():
    base = loop_16()
    f_ref = base.f_ref
    # the same loop gain at N = 1, then both tuning gains scaled until the bandwidth is f_ref / 50
    loop = replace(base, n=1, f_band=f_ref, kv_lo=base.kv_lo / base.n, kv_hi=base.kv_hi / base.n)
    for _ in range(6):
        loop = replace(loop, kv_lo=loop.kv_lo * f_ref / 50 / model.bandwidth(loop),
                       kv_hi=loop.kv_hi * f_ref / 50 / model.bandwidth(loop))
    assert model.bandwidth(loop) == approx(f_ref / 50, rel=1e-3)
    f = np.geomspace(f_ref * 1e-4, 1.25 * f_ref / 50, 200)
    discrete = np.abs(model.reference_transfer(loop, f))
    continuous = np.abs(model.closed_loop_continuous(loop, f))
    assert np.max(np.abs(discrete / continuous - 1)) < 0.02


def test_images_sum_to_the_loop_sampled_once_a_cycle():
    loop = loop_16()
    f = np.geomspace(1e3, 24e6, 60)
    assert np.allclose(model.open_loop(loop, f), model.open_loop_sampled(loop, f), rtol=1e-8, atol=0)


def output_spectrum(loop, cycles, warm_up, reference=None, oscillator=None, charge=None):
    # amplitude spectrum of the output edge delays, the loop stepped once an output cycle and the
    # pump fired on every N-th edge, with tones on the reference, the ring or a pump
    a, _ = model.state_space(loop)
    phi = model.expm(a * loop.t_out)
    b_e, c = model.error_input(loop), model.delay_output(loop)
    n = loop.n
    x = np.zeros(4)
    delays = np.empty(n * cycles)
    for cycle in range(warm_up + cycles):
        for sample in range(n):
            m = cycle * n + sample
            delay = c @ x + (oscillator(m) if oscillator else 0.0)
            if sample == 0:
                x = x + b_e * ((reference(cycle) if reference else 0.0) - delay)
                if charge:
                    x = x + charge(cycle)
            if cycle >= warm_up:
                delays[m - warm_up * n] = delay
            x = phi @ x
    return np.abs(np.fft.fft(delays)) / len(delays) * 2


def test_proportional_pump_tone_through_its_own_transfer():
    loop = model.loop_at(params(), 8, 21)
    cycles, tone, amplitude = 2048, 37, 1e-15
    _, b = model.state_space(loop)
    charge = b[:, 0] * loop.prop_gain
    spectrum = output_spectrum(loop, cycles, 2048,
                               charge=lambda k: charge * amplitude * math.sin(2 * math.pi * tone * k / cycles))
    for line in (tone, cycles - tone, cycles + tone):
        expected = abs(model.injection_transfer(loop, charge, np.array([line * loop.f_ref / cycles]))[0]) * amplitude
        assert spectrum[line] == approx(expected, rel=0.01)


def test_reference_tone_gives_n_minus_1_images():
    loop = model.loop_at(params(), 8, 21)
    n, cycles, tone, amplitude = loop.n, 2048, 37, 1e-12
    spectrum = output_spectrum(loop, cycles, 2048,
                               reference=lambda k: amplitude * math.sin(2 * math.pi * tone * k / cycles))
    tones = {(sign * tone + k * cycles) % (n * cycles) for k in range(n) for sign in (1, -1)}
    # nothing but the tone and its images above 1e-4 of the tone, and the nearest images well above that
    big = set(np.flatnonzero(spectrum > 1e-4 * spectrum.max()).tolist())
    assert {tone, cycles - tone, cycles + tone} <= big <= tones
    lines = np.array(sorted(line for line in tones if line < n * cycles / 2))
    assert len(lines) == n  # the tone and N - 1 images
    expected = np.abs(model.reference_transfer(loop, lines * loop.f_ref / cycles)) * amplitude
    assert np.allclose(spectrum[lines], expected, rtol=0.01, atol=1e-7 * spectrum.max())


def test_oscillator_tone_near_the_reference_aliases_into_band():
    loop = model.loop_at(params(), 8, 21)
    n, cycles, tone, amplitude = loop.n, 2048, 37, 1e-12
    # a ring disturbance at f_ref + f_m reaches the output at f_m, through T(f_m)
    ring_tone = (cycles + tone) / (n * cycles)  # cycles an output sample
    spectrum = output_spectrum(loop, cycles, 2048,
                               oscillator=lambda m: amplitude * math.sin(2 * math.pi * ring_tone * m))
    transfer = model.reference_transfer(loop, np.array([tone, cycles + tone]) * loop.f_ref / cycles)
    assert spectrum[tone] == approx(abs(transfer[0]) * amplitude, rel=0.01)
    assert spectrum[cycles + tone] == approx(abs(1 - transfer[1]) * amplitude, rel=0.01)


# faults the figures must show

def test_reversed_signs_make_the_loop_unstable():
    loop = loop_16()
    assert model.stable(loop) and model.phase_margin(loop) > 50
    for fault in (replace(loop, kv_lo=-loop.kv_lo), replace(loop, ip=-loop.ip),
                  replace(loop, kv_hi=-loop.kv_hi), replace(loop, ii=-loop.ii)):
        assert not model.stable(fault)
    assert model.phase_margin(replace(loop, kv_lo=-loop.kv_lo)) < 0
    assert model.phase_margin(replace(loop, ip=-loop.ip)) < 0


@pytest.mark.parametrize("field", ["ip", "kv_lo", "prop_gain"])
def test_factor_of_two_moves_the_bandwidth_by_two(field):
    loop = loop_16()
    doubled = replace(loop, **{field: 2 * getattr(loop, field)})
    assert 1.8 < model.bandwidth(doubled) / model.bandwidth(loop) < 2.2


def test_bandwidth_and_margin_of_the_plan():
    loop = loop_16()
    # Ip Rp Kv_lo / N sets the crossover of the proportional path
    crossover = loop.prop_gain * loop.ip * loop.rp * loop.kv_lo / loop.n / (2 * math.pi)
    assert 1.0 < model.bandwidth(loop) / crossover < 1.6
    assert 60 < model.phase_margin(loop) < 80


# phase step

def test_step_response_by_fft_and_by_recursion():
    loop = loop_16()
    assert np.allclose(model.step_response(loop, 1e-9, 300), model.step_by_recursion(loop, 1e-9, 300), atol=1e-15)


def test_acquisition_of_a_small_error_follows_the_step_response():
    loop = replace(loop_16(), f_band=800e6)
    initial = 0.4e-9
    _, errors, _ = model.acquisition([loop], [initial / loop.t_ref], 2.6e-10, 0.0, confirm_cycles=100)
    linear = model.step_response(loop, initial, 60)
    assert np.max(np.abs(errors[0, :60] - linear)) < 0.02 * initial


def test_step_and_compare(tmp_path):
    out = tmp_path / "step.txt"
    code, stdout, stderr = run("step", PARAMS, "--n", 16, "--band", BAND_16, "--step-s", 1e-9, "--cycles", 120,
                               "--out", out)
    assert code == 0, stderr
    rows = out.read_text().splitlines()
    assert rows[0] == "cycle error_s" and len(rows) == 121
    cycles, errors = np.loadtxt(out, skiprows=1, unpack=True)
    assert errors[0] == approx(1e-9) and abs(errors[-1]) < 0.02e-9
    # a measured record 25 % larger, with pre-step rows, agrees to 20 %
    measured = tmp_path / "measured.txt"
    lines = [f"{k} 0" for k in range(-5, 0)] + [f"{int(k)} {1.25 * e:.9e}" for k, e in zip(cycles, errors)]
    measured.write_text("cycle error_s\n" + "\n".join(lines) + "\n")
    code, stdout, stderr = run("compare", PARAMS, "--n", 16, "--band", BAND_16, "--step-s", 1e-9,
                               "--measured", measured)
    assert code == 0, stderr
    result = figures(stdout)
    assert result["step_agreement_pct"] == approx(20, rel=1e-4)
    assert result["step_rms_measured_ps"] == approx(1.25 * result["step_rms_model_ps"], rel=1e-4)


def test_compare_refuses_a_garbled_record(tmp_path):
    measured = tmp_path / "measured.txt"
    measured.write_text("cycle error_s\n0 1e-9\n1 x\n")
    code, stdout, stderr = run("compare", PARAMS, "--band", BAND_16, "--step-s", 1e-9, "--measured", measured)
    assert code != 0 and stdout == "" and "not a row" in stderr


# commands on the test file

def test_dynamics():
    code, stdout, stderr = run("dynamics", PARAMS)
    assert code == 0, stderr
    result = figures(stdout)
    assert 0.7 < result["bandwidth_min_mhz"] < result["bandwidth_max_mhz"] < 2.5
    assert result["bandwidth_min_n"] == 8 and result["bandwidth_max_n"] == 16
    assert 55 < result["phase_margin_min_deg"] < 80
    assert result["unstable_cases"] == 0


def test_dynamics_worst_does_not_depend_on_order():
    forward = model.dynamics(params())
    reversed_tree = params()
    reversed_tree["ring"]["bands"].reverse()
    reversed_tree["ring"]["gains"].reverse()
    assert model.dynamics(reversed_tree) == forward


def test_dynamics_counts_an_n_with_no_band(tmp_path):
    tree = params()
    kept = [band for band in tree["ring"]["bands"] if band["f_hz"] > 700e6]
    tree["ring"]["bands"] = kept
    code, stdout, stderr = run("dynamics", write_params(tmp_path, tree))
    assert code == 0, stderr
    result = figures(stdout)
    missing = [n for n in range(8, 17) if not model.usable_bands(tree, n)]
    assert missing and result["n_without_band"] == len(missing) and "no band" in stderr
    assert result["bandwidth_min_n"] not in missing and result["bandwidth_max_n"] not in missing
    assert figures(run("dynamics", PARAMS)[1])["n_without_band"] == 0


def test_dynamics_fails_when_no_n_has_a_band(tmp_path):
    tree = params()
    tree["ring"]["bands"] = [band for band in tree["ring"]["bands"] if band["f_hz"] > 845e6]
    code, stdout, stderr = run("dynamics", write_params(tmp_path, tree))
    assert code != 0 and stdout == "" and "no N has a band" in stderr


def test_lock_time():
    code, stdout, stderr = run("lock_time", PARAMS)
    assert code == 0, stderr
    result = figures(stdout)
    parts = ("lock_bias_us", "lock_search_us", "lock_settle_us", "lock_detect_us")
    assert result["lock_time_us"] == approx(sum(result[part] for part in parts), rel=1e-5)
    assert result["lock_bias_us"] == approx(3.0)  # 150 cycles, longer than the 2.2 us bias settling
    assert result["lock_search_us"] == approx((6 * 68 + 2 * 132) * 0.02)
    assert result["lock_detect_us"] == approx((128 + 3) * 0.02)  # the lock run and the phase samples in flight
    assert 0.5 < result["lock_settle_us"] < 10


def test_drift():
    code, stdout, stderr = run("drift", PARAMS)
    assert code == 0, stderr
    result = figures(stdout)
    assert result["lock_held"] == 1 and 0 < result["margin_mv"] < 300
    assert result["margin_end_c"] in (-40, 125) and 8 <= result["margin_n"] <= 16


def drift_case(span, half_window=0.3):
    # one band for N = 16, f = 800 MHz +/- span over -40 to 125 C, flat Kv, thresholds and hysteresis
    tree = params()
    temperature = tree["temperature"]
    temperature["bands"] = [{"band": BAND_16, "f_hz": [800e6 + span, 800e6, 800e6 - span]}]
    temperature["kv_hi_hz_per_v"] = [4.3e8] * 3
    temperature["vth_lo_v"], temperature["vth_hi_v"] = [0.9 - half_window] * 3, [0.9 + half_window] * 3
    temperature["vmid_v"], temperature["hysteresis_v"] = [0.9] * 3, [0.01] * 3
    return tree


def test_drift_margin_known_answer_and_doubled_temperature_coefficient():
    kv = loop_16().kv_hi
    for span in (15e6, 30e6):
        result = model.drift(drift_case(span), ratios=[16])
        # vint reaches vmid +/- span / Kv_hi at the far end
        assert result["margin_mv"] == approx((0.3 - span / kv - 0.01) * 1e3, rel=1e-6)
    single = model.drift(drift_case(15e6), ratios=[16])["margin_mv"]
    double = model.drift(drift_case(30e6), ratios=[16])["margin_mv"]
    assert double == approx(single - 15e6 / kv * 1e3, rel=1e-6)


def test_drift_doubled_temperature_coefficient_on_the_test_file():
    tree = params()
    base = model.drift(tree)
    for band in tree["temperature"]["bands"]:
        cold, room, hot = band["f_hz"]
        band["f_hz"] = [room + 2 * (cold - room), room, room + 2 * (hot - room)]
    doubled = model.drift(tree)
    # the bands drift 7 % more, about 130 mV of vint at 0.54 Kv_hi per f
    assert 100 < base["margin_mv"] - doubled["margin_mv"] < 200
    assert base["lock_held"] == 1 and doubled["lock_held"] == 0


def test_drift_reports_a_lost_lock():
    kv = loop_16().kv_hi
    result = model.drift(drift_case(30e6, half_window=0.05), ratios=[16])  # 30 MHz at 430 MHz/V needs 70 mV
    assert result["lock_held"] == 0
    assert result["margin_mv"] == approx((0.05 - 30e6 / kv - 0.01) * 1e3, rel=1e-6)


def test_compliance_stops_the_proportional_pump(tmp_path):
    # one loop from a large frequency error: a wide range leaves the linear result, a narrow one holds vprop
    # near its edge and settles later, and a lower edge above vcm fails
    loop = model.loop_at(params(), 16, BAND_16)
    far = replace(loop, f_band=loop.f_band * 1.02)
    free, _, free_peak = model.acquisition([far], [0.5], 2.6e-10, 0.0)
    wide, _, wide_peak = model.acquisition([far], [0.5], 2.6e-10, 0.0, (-10.0, 10.0))
    assert wide[0] == free[0] and wide_peak[0, 0] == free_peak[0, 0]
    edge = 0.25 * free_peak[0, 0]
    held, _, held_peak = model.acquisition([far], [0.5], 2.6e-10, 0.0, (-edge, edge))
    # one step's charge at most past the edge
    step_charge = far.prop_gain * far.ip * far.t_ref / 32 / far.cp
    assert held_peak[0, 0] <= edge + step_charge
    assert held[0] > free[0]

    tree = params()
    tree["pumps"]["prop_compliance_low_v"] = 0.3
    code, stdout, stderr = run("lock_time", write_params(tmp_path, tree))
    assert code != 0 and stdout == "" and "not below vcm" in stderr


@pytest.mark.parametrize("command, key", [
    ("dynamics", "filter.cp_f"), ("dynamics", "ring.settle_s"), ("lock_time", "bias.settle_s"),
    ("lock_time", "logic.guard_cycles"), ("lock_time", "pumps.prop_compliance_high_v"), ("drift", "temperature.hysteresis_v"), ("jitter", "noise.isf_file"), ("jitter", "ring.power_w"),
    ("step", "pumps.prop_charge_gain"), ("jitter", "pumps.ip_unit_a"),
])
def test_missing_key_fails(tmp_path, command, key):
    path = write_params(tmp_path, without(params(), key))
    options = {"step": ["--band", BAND_16, "--step-s", 1e-9, "--cycles", 10, "--out", tmp_path / "out.txt"],
               "jitter": ["--band", BAND_16]}.get(command, [])
    code, stdout, stderr = run(command, path, *options)
    assert code != 0 and stdout == "" and f"missing key {key}" in stderr


def test_non_finite_value_fails(tmp_path):
    text = PARAMS.read_text().replace('"rp_ohm": 13600.0', '"rp_ohm": NaN')
    path = tmp_path / "params.json"
    path.write_text(text)
    code, stdout, stderr = run("dynamics", path)
    assert code != 0 and stdout == "" and "not a finite number" in stderr


# jitter

def jitter_params(tmp_path, change):
    tree = params()
    tree["noise"]["isf_file"] = str(CASES / "model_isf.txt")
    change(tree)
    return write_params(tmp_path, tree)


def test_jitter(tmp_path):
    plot, table = tmp_path / "noise.png", tmp_path / "noise.txt"
    code, stdout, stderr = run("jitter", PARAMS, "--band", BAND_16, "--plot", plot, "--table", table)
    assert code == 0, stderr
    result = figures(stdout)
    parts = [result[f"contribution_{block}_ps"] for block in model.BLOCKS]
    assert result["rms_ps"] == approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-5)
    assert min(parts) > 0 and result["contribution_ring_ps"] == max(parts)
    assert plot.stat().st_size > 10000
    from clockgen import plots
    plots.noise(table, tmp_path / "again.png", "test")
    assert (tmp_path / "again.png").stat().st_size > 10000


def test_jitter_by_line(tmp_path):
    code, stdout, stderr = run("jitter", PARAMS, "--band", BAND_16)
    assert code == 0, stderr
    result = figures(stdout)
    assert result["line_gm_ps"] == approx(result["contribution_gm_ps"], rel=1e-9)
    assert result["line_bias_ps"] == approx(result["contribution_bias_ps"], rel=1e-9)
    # the tail line is the one ring source on it, through the closed loop
    tree = params()
    tree["noise"]["isf_file"] = str(CASES / "model_isf.txt")
    sources = model.read_sources(tree, isf.read_isf(CASES / "model_isf.txt"))
    loop = loop_16()
    f = model.jitter_grid(loop.f_ref)
    for line in ("tail", "load"):
        source = next(s for s in sources if s["block"] == "ring" and s.get("line") == line)
        alone = model.integrated_rms(f, model.output_psd(loop, source, f)) * 1e12
        assert result[f"line_{line}_ps"] == approx(alone, rel=1e-5)
    # stage, tail and load lines and the ring's supply make up the ring's contribution
    supply = next(s for s in sources if s["kind"] == "supply_voltage")
    supply_ps = model.integrated_rms(f, model.output_psd(loop, supply, f)) * 1e12
    ring = math.sqrt(sum(result[f"line_{line}_ps"] ** 2 for line in ("stage", "tail", "load")) + supply_ps ** 2)
    assert result["contribution_ring_ps"] == approx(ring, rel=1e-5)


def test_free_running_phase_noise_and_figure_of_merit():
    # white tail current: L = S_f / offset^2 with S_f = hz_per_a^2 S_i (two-sided: half), whatever f0
    loop = loop_16()
    white = {"block": "ring", "kind": "tail_current", "line": "tail", "hz_per_a": 5e11,
             "freq": np.array([1.0, 1e12]), "psd": np.array([4e-24, 4e-24])}
    level = 10 * math.log10(5e11 ** 2 * 2e-24 / 1e6 ** 2)
    found = model.free_running(loop, [white], 10e-3)
    assert abs(found["free_ring_l_1mhz_dbc_hz"] - level) < 0.01
    # FoM at the band's own frequency (791.5 MHz, not N f_ref) and 10 mW
    assert abs(found["free_ring_fom_db"] - (level - 20 * math.log10(loop.f_band / 1e6) + 10)) < 0.01
    assert abs(found["free_ring_fom_db"] - (-123.01 - 57.97 + 10)) < 0.01
    # the oscillator adds gm's equal source, which the ring alone leaves out; pumps do not move a free ring
    gm = dict(white, block="gm")
    pump = {"block": "cp_int", "kind": "pump_current", "pump": "int", "on_time": 2.6e-10,
            "freq": np.array([1.0, 1e12]), "psd": np.array([1e-18, 1e-18])}
    both = model.free_running(loop, [white, gm, pump], 10e-3)
    assert abs(both["free_ring_l_1mhz_dbc_hz"] - level) < 0.01
    assert abs(both["free_oscillator_l_1mhz_dbc_hz"] - (level + 10 * math.log10(2))) < 0.01


def test_jitter_fails_without_a_line(tmp_path):
    def drop_load(tree):
        tree["noise"]["sources"] = [source for source in tree["noise"]["sources"] if source.get("line") != "load"]
    code, stdout, stderr = run("jitter", jitter_params(tmp_path, drop_load), "--band", BAND_16)
    assert code != 0 and stdout == "" and "no noise source on line load" in stderr

    def unnamed(tree):
        for source in tree["noise"]["sources"]:
            source.pop("line", None)
    code, stdout, stderr = run("jitter", jitter_params(tmp_path, unnamed), "--band", BAND_16)
    assert code != 0 and stdout == "" and "missing key line" in stderr


def test_jitter_fails_without_the_isf_file(tmp_path):
    path = jitter_params(tmp_path, lambda tree: tree["noise"].update(isf_file=str(tmp_path / "none.txt")))
    code, stdout, stderr = run("jitter", path, "--band", BAND_16)
    assert code != 0 and stdout == "" and "none.txt" in stderr


def test_jitter_fails_without_an_isf_column(tmp_path):
    path = jitter_params(tmp_path, lambda tree: tree["noise"].update(isf_file=str(CASES / "model_isf_no_vdd.txt")))
    code, stdout, stderr = run("jitter", path, "--band", BAND_16)
    assert code != 0 and stdout == "" and "no column vdd" in stderr


def test_jitter_fails_without_a_source_in_a_block(tmp_path):
    def drop_gm(tree):
        tree["noise"]["sources"] = [source for source in tree["noise"]["sources"] if source["block"] != "gm"]
    code, stdout, stderr = run("jitter", jitter_params(tmp_path, drop_gm), "--band", BAND_16)
    assert code != 0 and stdout == "" and "no noise source in block gm" in stderr


def test_jitter_fails_on_a_psd_that_is_not_finite(tmp_path):
    text = PARAMS.read_text().replace('"psd": [1e-16,', '"psd": [Infinity,', 1)
    assert "Infinity" in text
    path = tmp_path / "params.json"
    path.write_text(text.replace('"model_isf.txt"', json.dumps(str(CASES / "model_isf.txt"))))
    code, stdout, stderr = run("jitter", path, "--band", BAND_16)
    assert code != 0 and stdout == "" and "not a finite number" in stderr


def test_isf_with_too_few_rows_fails(tmp_path):
    path = tmp_path / "isf.txt"
    path.write_text("\n".join((CASES / "model_isf.txt").read_text().splitlines()[:11]) + "\n")
    with pytest.raises(isf.IsfError, match="10 phase points"):
        isf.read_isf(path)


# injected noise, known answers

def test_white_noise_through_an_isf_keeps_its_energy():
    # P_w = T^2 mean(ISF^2) P for white P, at every frequency
    period = 1.25e-9
    weights = isf.Isf(np.arange(20) / 20, {}).on_cycle(np.sin(2 * np.pi * np.arange(20) / 20) + 0.3)
    f = np.array([1e4, 3e6, 2e8])
    found = isf.cycle_noise_psd(weights, period, lambda g: np.full(np.shape(g), 2e-24), f)
    assert np.allclose(found, period ** 2 * np.mean(weights ** 2) * 2e-24, rtol=1e-9, atol=0)


def test_white_current_over_a_pump_on_time():
    # var q = P t_on over one pulse, spread over f_ref: P_q = P t_on t_ref (two-sided)
    on_time, period = 2.6e-10, 20e-9
    found = isf.pulse_charge_psd(on_time, period, lambda g: np.full(np.shape(g), 3e-22), np.array([1e4, 1e7]), 3e-22)
    assert np.allclose(found, 3e-22 * on_time * period, rtol=1e-6, atol=0)


def node_source(cyclo):
    tree = params()
    source = dict(tree["noise"]["sources"][0], cyclo=list(cyclo))
    tree["noise"]["sources"][0] = source
    return model.read_sources(tree, isf.read_isf(CASES / "model_isf.txt"))[0]


def test_cyclostationary_node_noise():
    loop = loop_16()
    f = np.array([1e4, 1e7])
    steady = model.oscillator_delay_psd(loop, node_source(np.ones(20)), f)
    doubled = model.oscillator_delay_psd(loop, node_source(np.full(20, 2.0)), f)
    assert np.allclose(doubled, 4 * steady, rtol=1e-9, atol=0)
    # the same burst of noise where the node's ISF peaks (phase 0.25) and where it crosses zero
    phase = np.arange(20) / 20
    column = isf.read_isf(CASES / "model_isf.txt").column("p0")
    peak, zero = phase[np.argmax(column)], phase[np.argmin(np.abs(column - column.mean()))]
    at_peak = model.oscillator_delay_psd(loop, node_source(np.exp(-((phase - peak) * 20) ** 2)), f)
    at_zero = model.oscillator_delay_psd(loop, node_source(np.exp(-((phase - zero) * 20) ** 2)), f)
    assert np.all(at_peak > 10 * at_zero)


def test_white_integral_pump_noise_in_band():
    loop = loop_16()
    pump = {"kind": "pump_current", "pump": "int", "on_time": 2.6e-10, "freq": np.array([1.0, 1e12]),
            "psd": np.array([1e-22, 1e-22])}
    f = np.array([1e3])
    _, b = model.state_space(loop)
    charge = b[:, 1] * loop.int_gain
    # in band the loop balances Cint's charge, so the feedback edge moves by q / Ii
    feedback = model.images(loop, lambda g: model.forward(loop, g, charge), f) / (1 + model.open_loop(loop, f))
    assert abs(feedback[0]) * loop.ii == approx(1, rel=1e-3)
    # white charge noise P t_on t_ref through the output's own transfer
    transfer = np.abs(model.injection_transfer(loop, charge, f)[0]) ** 2
    assert model.output_psd(loop, pump, f)[0] == approx(transfer * 0.5e-22 * 2.6e-10 * loop.t_ref, rel=1e-3)


def test_vprop_noise_is_frequency_noise_through_the_ring_lag():
    loop = loop_16()
    source = {"kind": "vprop_voltage", "freq": np.array([1.0, 1e12]), "psd": np.array([2e-16, 2e-16])}
    f = np.array([1e4, 1e8])
    lag = np.abs(1 + 2j * np.pi * f * loop.settle) ** 2
    known = loop.kv_lo ** 2 * 1e-16 / lag / (2 * np.pi * f * loop.n * loop.f_ref) ** 2
    assert np.allclose(model.oscillator_delay_psd(loop, source, f), known, rtol=0.01, atol=0)


def test_tail_current_is_frequency_noise():
    loop = loop_16()
    source = {"kind": "tail_current", "hz_per_a": 5e11, "freq": np.array([1.0, 1e12]), "psd": np.array([4e-24, 4e-24])}
    f = np.array([1e4, 1e5])
    # free-running edge delay: S_t = S_f / (2 pi f f_out)^2, with S_f = hz_per_a^2 S_i (two-sided: half)
    known = (5e11 ** 2 * 2e-24) / (2 * np.pi * f * loop.n * loop.f_ref) ** 2
    assert np.allclose(model.oscillator_delay_psd(loop, source, f), known, rtol=1e-3, atol=0)
    # the same noise as a node current through a constant ISF of t_out hz_per_a
    node = dict(source, kind="ring_node_current", weights=np.full(isf.CYCLE_POINTS, loop.t_out * 5e11))
    assert np.allclose(model.oscillator_delay_psd(loop, node, f), model.oscillator_delay_psd(loop, source, f),
                       rtol=1e-9, atol=0)


def test_in_band_ring_noise_is_its_aliases():
    # at 1 kHz the loop removes the ring's own noise, and what is left is its noise at k f_ref - 1 kHz
    loop = loop_16()
    ring = {"kind": "tail_current", "hz_per_a": 5e11, "freq": np.array([1.0, 1e12]), "psd": np.array([4e-24, 4e-24])}
    f = np.array([1e3])
    aliases = sum(model.oscillator_delay_psd(loop, ring, f - k * loop.f_ref) for k in range(1, loop.n))
    assert model.output_psd(loop, ring, f) == approx(aliases, rel=0.01)


def test_integrated_jitter_and_phase_noise_of_white_timing():
    f = np.geomspace(1e4, 1e8, 801)
    two_sided = np.full(len(f), 0.5e-30)  # one-sided 1e-30 s^2/Hz
    assert model.integrated_rms(f, two_sided) == approx(math.sqrt(1e-30 * (1e8 - 1e4)), rel=1e-9)
    # L = S_phi / 2 = (2 pi f_out)^2 1e-30 / 2
    level = 10 * math.log10((2 * math.pi * 800e6) ** 2 * 1e-30 / 2)
    assert abs(model.single_sideband_dbc(800e6, two_sided)[0] - level) < 1e-9


def test_ring_noise_is_high_passed_and_reference_noise_low_passed():
    loop = loop_16()
    ring = {"kind": "tail_current", "hz_per_a": 5e11, "freq": np.array([1.0, 1e12]), "psd": np.array([4e-24, 4e-24])}
    reference = {"kind": "ref_timing", "freq": np.array([1.0, 25e6]), "psd": np.array([1e-30, 1e-30])}
    low, high = np.array([1e4]), np.array([30e6])
    assert model.output_psd(loop, ring, low) < 1e-3 * model.oscillator_delay_psd(loop, ring, low)
    assert model.output_psd(loop, ring, high) == approx(model.oscillator_delay_psd(loop, ring, high), rel=0.05)
    assert model.output_psd(loop, reference, low) == approx(0.5e-30, rel=1e-3)
    assert model.output_psd(loop, reference, high) < 1e-3 * 0.5e-30


# the ring's loads behind a low-pass (the load filter's pole-zero pair)

SHARES = {"load_share_ictl": 0.8, "load_share_vint": 0.78, "load_share_vprop": 0.75, "hz_per_v_load": -1.2e9}


def filtered(corner_hz, scale=1.0, c_f=20e-12, tree=None):
    tree = copy.deepcopy(params() if tree is None else tree)
    tree["ring"].update(SHARES)
    tree["load_filter"] = {"corner_hz": corner_hz, "c_f": c_f}
    tree["pumps"]["scale"] = scale
    return tree


def crossover(loop):
    # the open loop's first unity-gain crossing
    f = model.dynamics_grid(loop)
    level = np.log(np.abs(model.open_loop(loop, f)))
    k = np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    return model.log_crossing(f, level, k)


def test_no_filter_section_is_todays_loop():
    loop = loop_16()
    assert not loop.filtered and loop.pump_scale == 1.0 and len(model.state_space(loop)[0]) == 4
    unit = copy.deepcopy(params())
    unit["pumps"]["scale"] = 1.0
    assert model.loop_at(unit, 16, BAND_16) == loop


def test_filter_far_above_the_loop_gives_todays_figures(tmp_path):
    # a 10 GHz corner and a capacitor so large that the resistor is silent
    far = filtered(10e9, c_f=1.0)
    assert len(model.state_space(model.loop_at(far, 16, BAND_16))[0]) == 5
    today, moved = model.dynamics(params()), model.dynamics(far)
    for key in ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_min_deg"):
        assert moved[key] == approx(today[key], rel=1e-3)
    assert model.lock_time(far)["lock_time_us"] == approx(model.lock_time(params())["lock_time_us"], rel=1e-3)
    code, stdout, stderr = run("jitter", PARAMS, "--band", BAND_16)
    assert code == 0, stderr
    code, moved_out, stderr = run("jitter", write_params(tmp_path, far), "--band", BAND_16)
    assert code == 0, stderr
    before, after = figures(stdout), figures(moved_out)
    for key in ("rms_ps", "contribution_ring_ps", "line_tail_ps", "line_load_ps", "line_gm_ps"):
        assert after[key] == approx(before[key], rel=1e-3)
    assert after["load_filter_resistor_ps"] < 1e-6


def test_low_corner_leaves_the_tails_share_and_the_pumps_restore_it():
    base = loop_16()
    low = model.loop_at(filtered(30e3), 16, BAND_16)
    tails = 1 - SHARES["load_share_vprop"]
    # above the corner the loop acts through the tails alone; the integral path, steeper, holds the crossover
    # a little higher than the share alone would
    assert tails < crossover(low) / crossover(base) < 1.3 * tails
    restored = model.loop_at(filtered(30e3, scale=1 / tails), 16, BAND_16)
    assert crossover(restored) / crossover(base) == approx(1, rel=0.1)
    assert model.stable(restored) and model.phase_margin(restored) > 45


def test_filter_in_the_discrete_model_against_its_continuous_form():
    base = loop_16()
    loop = replace(model.loop_at(filtered(30e3), 16, BAND_16), n=1, f_band=base.f_ref,
                   kv_lo=base.kv_lo / base.n, kv_hi=base.kv_hi / base.n)
    for _ in range(6):
        loop = replace(loop, kv_lo=loop.kv_lo * loop.f_ref / 50 / model.bandwidth(loop),
                       kv_hi=loop.kv_hi * loop.f_ref / 50 / model.bandwidth(loop))
    f = np.geomspace(loop.f_ref * 1e-4, 1.25 * loop.f_ref / 50, 200)
    discrete = np.abs(model.reference_transfer(loop, f))
    continuous = np.abs(model.closed_loop_continuous(loop, f))
    assert np.max(np.abs(discrete / continuous - 1)) < 0.02


def test_filter_in_the_step_and_the_acquisition():
    loop = replace(model.loop_at(filtered(30e3, scale=4), 16, BAND_16), f_band=800e6)
    assert np.allclose(model.step_response(loop, 1e-9, 300), model.step_by_recursion(loop, 1e-9, 300), atol=1e-15)
    initial = 0.4e-9
    _, errors, _ = model.acquisition([loop], [initial / loop.t_ref], 2.6e-10, 0.0, confirm_cycles=100)
    assert np.max(np.abs(errors[0, :60] - model.step_response(loop, initial, 60))) < 0.02 * initial
    # the pair's slow tail: within 0.1 % of a phase step later than the loop without the filter
    assert model.step_settling(loop, 0.001) > 1.5 * model.step_settling(loop_16(), 0.001)
    assert model.step_settling_times(loop, (0.01, 0.001)) == [model.step_settling(loop), model.step_settling(loop, 0.001)]


def test_load_line_sources_through_the_filter_and_tail_line_through_the_pair():
    loop = model.loop_at(filtered(30e3), 16, BAND_16)
    base = {"kind": "tail_current", "hz_per_a": 5e11, "freq": np.array([1.0, 1e12]), "psd": np.array([4e-24, 4e-24])}
    f = np.array([3e6])
    free = model.oscillator_delay_psd(loop_16(), base, f)
    load = model.oscillator_delay_psd(loop, dict(base, line="load"), f)
    tail = model.oscillator_delay_psd(loop, dict(base, line="tail"), f)
    assert load == approx(free / (1 + (3e6 / 30e3) ** 2), rel=1e-3)
    assert tail == approx(free * abs(1 - 0.8 + 0.8 / (1 + 1j * 3e6 / 30e3)) ** 2, rel=1e-3)
    assert model.oscillator_delay_psd(loop, dict(base, line="tail", load_share=0.0), f) == approx(free, rel=1e-9)


def test_filter_resistor_and_pump_noise_at_scale():
    tree = filtered(30e3, scale=3)
    loop = model.loop_at(tree, 16, BAND_16)
    assert loop.ip == approx(3 * loop_16().ip) and loop.ii == approx(3 * loop_16().ii)
    (resistor,) = model.filter_resistor(tree, loop)
    r = 1 / (2 * math.pi * 30e3 * 20e-12)
    assert resistor["psd"][0] == approx(4 * model.BOLTZMANN * (tree["temp_c"] + 273.15) * r)
    assert resistor["hz_per_a"] == approx(1.2e9)
    pump = {"kind": "pump_current", "pump": "int", "on_time": 2.6e-10, "freq": np.array([1.0, 1e12]),
            "psd": np.array([1e-22, 1e-22])}
    f = np.array([1e5])
    once = replace(loop, pump_scale=1.0)
    assert model.output_psd(loop, pump, f)[0] == approx(3 * model.output_psd(once, pump, f)[0], rel=1e-9)


def test_filter_needs_the_shares(tmp_path):
    tree = without(filtered(30e3), "ring.load_share_vprop")
    code, stdout, stderr = run("dynamics", write_params(tmp_path, tree))
    assert code != 0 and "load_share_vprop" in stderr


def test_lead_lag_is_a_low_pass_of_the_slow_share():
    # a lead-lag keeping fast_share above the corner acts on the loop as a low-pass of the share s (1 - k)
    k = 0.3
    lead_lag = filtered(30e3, scale=2)
    lead_lag["load_filter"]["fast_share"] = k
    slow = filtered(30e3, scale=2)
    for key in ("load_share_vint", "load_share_vprop"):
        slow["ring"][key] = SHARES[key] * (1 - k)
    f = np.geomspace(1e3, 20e6, 50)
    first, second = model.loop_at(lead_lag, 16, BAND_16), model.loop_at(slow, 16, BAND_16)
    assert np.allclose(model.open_loop(first, f), model.open_loop(second, f), rtol=1e-9, atol=0)
    # far above the corner the two resistors give 4kT R k (1 - k) on the gates, far below R1's alone
    sources = model.filter_resistor(lead_lag, first)
    r = 1 / (2 * math.pi * 30e3 * 20e-12)
    kt4 = 4 * model.BOLTZMANN * (lead_lag["temp_c"] + 273.15)
    for at, known in ((1e9, kt4 * r * k * (1 - k)), (10.0, kt4 * r * (1 - k))):
        gates = sum(abs(model.line_gain(first, s, np.array([at]))[0]) ** 2 * s["psd"][0] for s in sources)
        assert gates == approx(known, rel=1e-3)
