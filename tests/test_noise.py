import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clockgen import noise  # noqa: E402

PERIOD = 1.25e-9


def known_isf(phase):
    # a ring-like ISF: mostly its first harmonic, a small offset and a second harmonic
    return 1e-3 * (np.sin(2 * np.pi * phase) + 0.1 + 0.2 * np.cos(4 * np.pi * phase))


def ring_waveforms(kicks, step=PERIOD / 200, stop=None):
    """Eight ring nodes of an ideal ring whose phase steps by the known ISF at each kick."""
    stop = stop or kicks[-1][0] + 5 * PERIOD
    t = np.arange(0, stop, step)
    delay = np.zeros_like(t)
    for time, target, amount in kicks:
        phase = (time / PERIOD) % 1.0
        if target == "p0":
            shift = known_isf(phase) * amount
        else:
            shift = -0.5 * known_isf(phase) * amount
        delay += np.where(t > time, shift, 0.0)
    data = {"time": t}
    for k in range(4):
        theta = 2 * np.pi * (t - delay) / PERIOD - k * np.pi / 4
        data[f"v(p{k})"] = 1.6 + 0.14 * np.sin(theta)
        data[f"v(q{k})"] = 1.6 - 0.14 * np.sin(theta)
    return data


def kick_plan(targets, count, spacing=2.382):
    kicks, t = [], 10 * PERIOD
    for target in targets:
        for _ in range(count):
            kicks.append((t, target, 2e-15 if target != "vdd" else 1.6e-13))
            t += spacing * PERIOD
    return kicks


def recovered(targets=("p0", "vdd"), count=20):
    kicks = kick_plan(targets, count)
    data = ring_waveforms(kicks)
    kinds = noise.ring_crossings(data)
    steps, fit = noise.kick_steps(kinds, kicks, PERIOD, 1.2 * PERIOD, 10e-9)
    phases = noise.kick_phases(kinds[0], kicks)
    return kicks, steps, phases, fit


def test_kick_steps_give_the_known_isf():
    kicks, steps, phases, fit = recovered()
    assert fit < 1e-14
    for (time, target, amount), step, phase in zip(kicks, steps, phases):
        want = known_isf(phase) * amount if target == "p0" else -0.5 * known_isf(phase) * amount
        assert step == pytest.approx(want, abs=0.02 * 1e-3 * amount)


def test_kick_phase_follows_the_reference_edge():
    kicks, _, phases, _ = recovered()
    # the reference is the rising crossing of p0 - q0, at phase 0 of sin
    for (time, *_), phase in zip(kicks, phases):
        assert phase == pytest.approx((time / PERIOD) % 1.0, abs=1e-3)


def test_isf_table_on_uniform_phases_and_symmetry():
    kicks, steps, phases, _ = recovered()
    # the other p nodes: give them the same kicks so the table is complete
    full = list(kicks)
    full_steps, full_phases = list(steps), list(phases)
    for k in (1, 2, 3):
        for (time, target, amount), step, phase in zip(kicks, steps, phases):
            if target == "p0":
                full.append((time, f"p{k}", amount))
                full_steps.append(step)
                full_phases.append(phase)
    grid, columns = noise.isf_columns(full, np.array(full_steps), np.array(full_phases), rows=24)
    assert len(grid) == 24 and grid[0] == 0
    assert columns["p0"] == pytest.approx(known_isf(grid), abs=5e-5)
    # n0 is p0 half a cycle on; a swapped sign or a missing shift would fail here
    assert columns["n0"] == pytest.approx(known_isf((grid - 0.5) % 1), abs=5e-5)
    assert columns["vdd"] == pytest.approx(-0.5 * known_isf(grid), abs=5e-5)
    # with p0 alone kicked, stage k is p0 k/8 of a cycle later
    only = [(time, target, amount) for time, target, amount in kicks]
    grid, columns = noise.isf_columns(only, steps, phases, rows=24)
    assert columns["p2"] == pytest.approx(known_isf((grid - 0.25) % 1), abs=5e-5)
    assert columns["n2"] == pytest.approx(known_isf((grid - 0.75) % 1), abs=5e-5)


def test_isf_table_fails_without_a_node():
    kicks, steps, phases, _ = recovered(targets=("p0",))
    with pytest.raises(noise.NoiseError, match="no kicks for vdd"):
        noise.isf_columns(kicks, steps, phases)


def test_isf_file_round_trip(tmp_path):
    from clockgen import isf

    grid = np.arange(24) / 24
    columns = {name: known_isf(grid) * (k + 1) for k, name in enumerate(noise.ISF_COLUMNS)}
    path = tmp_path / "isf.txt"
    noise.write_isf(path, grid, columns)
    table = isf.read_isf(path)
    assert table.column("n3") == pytest.approx(8 * known_isf(grid), rel=1e-5)


def write_raw(path, frequency, vectors):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, f in enumerate(frequency):
        lines.append(f" {point}\t{f:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in vectors]
    path.write_text("\n".join(lines) + "\n")


FREQUENCY = np.array([1e4, 1e5, 1e6, 1e7])


def noise_plot(path):
    # densities, V/sqrt(Hz): a pump device with flicker, a bias device, a resistor of the filter, a bench part
    pump = np.array([4e-9, 2e-9, 1e-9, 1e-9])
    pump_flicker = np.array([3e-9, 1e-9, 0.0, 0.0])
    bias = np.array([1e-9, 1e-9, 1e-9, 1e-9])
    resistor = np.array([2e-9, 2e-9, 2e-9, 2e-9])
    bench = np.array([5e-9, 5e-9, 5e-9, 5e-9])
    total = np.sqrt(pump ** 2 + bias ** 2 + resistor ** 2 + bench ** 2)
    vectors = {
        "inoise_spectrum": total / 2.0,
        "onoise_spectrum": total,
        "onoise.m.xcpp.xmp0.msky130_fd_pr__pfet_01v8": pump,
        "onoise.m.xcpp.xmp0.msky130_fd_pr__pfet_01v8.1overf": pump_flicker,
        "onoise.m.xcpp.xmp0.msky130_fd_pr__pfet_01v8.id": np.sqrt(pump ** 2 - pump_flicker ** 2),
        "onoise.m.xbias.xm5.msky130_fd_pr__pfet_01v8": bias,
        "onoise_r.xfilter.xrph.x0.rbody": resistor,
        "onoise_r.xfilter.xrph.x0.rbody_thermal": resistor,
        "onoise.m.xprobe.msky130_fd_pr__nfet_01v8": bench,
    }
    write_raw(path, FREQUENCY, vectors)
    return pump, pump_flicker, bias, resistor


def test_device_noise_by_block(tmp_path):
    path = tmp_path / "plot.raw"
    pump, pump_flicker, bias, resistor = noise_plot(path)
    devices = noise.device_noise(noise.read_raw(path))
    assert devices["xcpp.xmp0"][0] == pytest.approx(pump ** 2)
    assert devices["xcpp.xmp0"][1] == pytest.approx(pump_flicker ** 2)
    assert devices["xfilter.xrph"][0] == pytest.approx(resistor ** 2)
    assert noise.block_of("xprobe") is None


def test_grouped_sources_known_psd(tmp_path):
    path = tmp_path / "plot.raw"
    pump, _, bias, resistor = noise_plot(path)
    sources = {s["block"]: s for s in noise.grouped_sources(path, "pump_current", "on", {"pump": "prop"})}
    assert set(sources) == {"cp_prop", "bias", "filter"}
    assert sources["cp_prop"]["psd"] == pytest.approx(pump ** 2)
    assert sources["bias"]["psd"] == pytest.approx(bias ** 2)
    assert sources["cp_prop"]["pump"] == "prop"
    # timing: the voltage noise over a slope of 1e10 V/s
    timing = {s["block"]: s for s in noise.grouped_sources(path, "ref_timing", "", {}, 1e10)}
    assert timing["filter"]["psd"] == pytest.approx(resistor ** 2 / 1e20)
    with pytest.raises(noise.NoiseError, match="slope"):
        noise.grouped_sources(path, "ref_timing", "", {}, -1e10)


def test_cyclo_weights_known_answer():
    phases = np.arange(8) / 8
    strength = 1 + 0.5 * np.cos(2 * np.pi * phases)  # PSD scale at each phase
    spectra = strength[:, None] * np.array([[4.0, 2.0, 1.0]])
    mean, cyclo = noise.cyclo_weights(spectra, np.arange(24) / 24)
    assert mean == pytest.approx([4.0, 2.0, 1.0])
    assert np.mean(cyclo ** 2) == pytest.approx(1.0)
    assert cyclo[0] ** 2 == pytest.approx(1.5, rel=1e-6)
    assert cyclo[12] ** 2 == pytest.approx(0.5, rel=1e-6)


def test_crossing_slope_of_a_ramp():
    t = np.linspace(0, 10e-9, 10001)
    v = 1.8 * (np.sin(2 * np.pi * t / 2e-9) + 1) / 2
    slope = noise.crossing_slope(t, v, 0.9, 0, 10e-9)
    assert slope == pytest.approx(1.8 / 2 * 2 * np.pi / 2e-9, rel=1e-3)


def test_step_change_of_a_known_lag():
    tau, f0, f1, step_at = 2e-9, 800e6, 808e6, 30e-9
    t = np.arange(0, 50e-9, 5e-12)
    f = np.where(t < step_at, f0, f1 + (f0 - f1) * np.exp(-(t - step_at) / tau))
    phase = np.cumsum(f) * 5e-12
    v = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    before, change, lag = noise.step_change(t, v, step_at, 50e-9)
    assert before == pytest.approx(f0, rel=1e-4)
    # the last third of the window, 13.3 to 20 ns after the step, is settled to 1e-3
    assert change == pytest.approx(f1 - f0, rel=0.01)
    assert lag == pytest.approx(tau, rel=0.15)
    # a falling step: the same lag, the change negative
    before, change, lag = noise.step_change(t, 1.8 - v, step_at, 50e-9)
    assert change == pytest.approx(f1 - f0, rel=0.01)
    f = np.where(t < step_at, f1, f0 + (f1 - f0) * np.exp(-(t - step_at) / tau))
    v = 0.9 + 0.9 * np.sin(2 * np.pi * np.cumsum(f) * 5e-12)
    before, change, lag = noise.step_change(t, v, step_at, 50e-9)
    assert change == pytest.approx(f0 - f1, rel=0.01)
    assert lag == pytest.approx(tau, rel=0.15)


def test_frequency_sensitivity_known_slope():
    # the frequency follows a slowly ringing line with -1e9 Hz/V, one cycle late
    step = 5e-12
    t = np.arange(0, 40e-9, step)
    line = 0.5 + 0.02 * np.exp(-t / 15e-9) * np.sin(2 * np.pi * t / 12e-9)
    late = np.interp(t - 1.25e-9, t, line)
    f = 800e6 - 1e9 * (late - 0.5)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * np.cumsum(f) * step)
    slope, fit = noise.frequency_sensitivity(t, clock, line, 2e-9, 38e-9)
    assert slope == pytest.approx(-1e9, rel=0.05)
    assert fit > 0.95
    with pytest.raises(noise.NoiseError, match="does not follow"):
        noise.frequency_sensitivity(t, clock, np.random.default_rng(1).random(len(t)), 2e-9, 38e-9)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "plot.raw"
    noise_plot(path)
    text = path.read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(noise.NoiseError, match="values where"):
        noise.read_raw(tmp_path / "short.raw")
    (tmp_path / "word.raw").write_text("\n".join(text[:-1] + ["\tnan-ish"]) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "word.raw")
    with pytest.raises(noise.NoiseError, match="not an ngspice"):
        (tmp_path / "empty.raw").write_text("nothing here\n")
        noise.read_raw(tmp_path / "empty.raw")


def test_missing_inputs_fail(tmp_path, capsys):
    assert noise.main(["sources", str(tmp_path / "none.raw"), "--kind", "ref_timing",
                       "--out", str(tmp_path / "out.json")]) == 1
    assert "none.raw" in capsys.readouterr().err
    bad = tmp_path / "kicks.txt"
    bad.write_text("1e-9 p9 2e-15\n")
    with pytest.raises(noise.NoiseError, match="kick line"):
        noise.read_kicks(bad)
    bad.write_text("1e-9 p0 zero\n")
    with pytest.raises(noise.NoiseError):
        noise.read_kicks(bad)


def test_params_merge(tmp_path):
    sources = tmp_path / "sources.json"
    sources.write_text(json.dumps([{"name": "x", "block": "pfd", "kind": "ref_timing",
                                    "freq_hz": [1, 2], "psd": [1e-30, 1e-30]}]))
    out = tmp_path / "params.json"
    assert noise.main(["params", "--out", str(out), "--isf", "isf.txt", "--sources", str(sources),
                       "--set", "pumps.ip_unit_a=6e-6", "--set", "corner=tt",
                       "--set", 'ring.gains=[{"band": 3, "f_hz": 8e8}]']) == 0
    params = json.loads(out.read_text())
    assert params["pumps"]["ip_unit_a"] == 6e-6 and params["corner"] == "tt"
    assert params["ring"]["gains"][0]["band"] == 3
    assert params["noise"]["isf_file"] == "isf.txt" and len(params["noise"]["sources"]) == 1
    assert math.isclose(params["noise"]["sources"][0]["psd"][0], 1e-30)


def _ring_netlist(path, swapped):
    """A ring subcircuit of four stages; with swapped, drain and source written in Magic's either order."""
    lines = [".subckt ring vdd vss ictl vbp p0 p1 p2 p3 n0 n1 n2 n3"]
    for k in range(4):
        inp, inn = (f"n{k - 1}", f"p{k - 1}") if k else ("p3", "n3")
        pair = [(f"p{k}", inp, f"t{k}"), (f"n{k}", inn, f"t{k}")]
        tail = (f"t{k}", "ictl", "vss")
        if swapped:
            pair[1] = (f"t{k}", inn, f"n{k}")
            tail = ("vss", "ictl", f"t{k}")
        for side, (d, g, s) in zip("ab", pair):
            lines.append(f"X{k}{side} {d} {g} {s} vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 mult=8 m=8")
        lines.append(f"X{k}t {tail[0]} {tail[1]} {tail[2]} vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 mult=8 m=8")
        load_p = ("vdd", "vbp", f"p{k}") if swapped else (f"p{k}", "vbp", "vdd")
        lines.append(f"X{k}lp {load_p[0]} {load_p[1]} {load_p[2]} vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35")
        lines.append(f"X{k}ln n{k} vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")


def test_ring_stages_take_drain_and_source_in_either_order(tmp_path):
    for swapped in (False, True):
        path = tmp_path / f"ring_{swapped}.spice"
        _ring_netlist(path, swapped)
        _, stages = noise.ring_stages(str(path))
        assert [stages[k]["tail_node"] for k in range(4)] == ["t0", "t1", "t2", "t3"]
        assert [e["name"] for e in stages[0]["tails"]] == ["x0t"]
        assert stages[0]["load"]["name"] == "x0lp"


def _shared_lines_netlist(path, wires):
    """An extracted-style ring: the replica and the tail line on inner nodes, and with wires, wire capacitors
    that join stage 0's nodes to those lines, as Magic's extraction does."""
    lines = [".subckt ring vdd vss ictl itail p0 p1 p2 p3 n0 n1 n2 n3"]
    for k in range(4):
        inp, inn = (f"n{k - 1}", f"p{k - 1}") if k else ("p3", "n3")
        lines.append(f"X{k}a p{k} {inp} t{k} vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 mult=8 m=8")
        lines.append(f"X{k}b t{k} {inn} n{k} vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 mult=8 m=8")
        lines.append(f"X{k}t vss ictl t{k} vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=16 m=16")
        lines.append(f"X{k}f t{k} tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=16 m=16")
        lines.append(f"X{k}lp vdd vbp p{k} vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 mult=3 m=3")
        lines.append(f"X{k}ln n{k} vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 mult=3 m=3")
        lines.append(f"X{k}r p{k} vdd vss sky130_fd_pr__res_high_po_0p69 l=1.5")
        lines.append(f"X{k}c p{k} bp{k} sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 mult=4 m=4")
        lines.append(f"X{k}s bp{k} band0 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 mult=4 m=4")
    # shared lines: ictl diode, tail filter line, replica tail and amplifier
    lines += ["Xd ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=4 m=4",
              "Xg itail en tail_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
              "Xcf tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6 mult=4 m=4",
              "Xrt trep tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=8 m=8",
              "Xrp vrep vdd trep vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 mult=4 m=4",
              "Xrl vdd vbp vrep vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 mult=2 m=2",
              "Xa vbp amo vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5",
              "Xam amo amm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1"]
    if wires:
        lines += ["C1 p0 tail_gate 0.31f", "C2 t0 vbp 0.12f", "C3 n0 amo 0.05f", "C4 bp0 vrep 0.02f",
                  "C5 t0 trep 0.4f", "C6 p0 vss 2.1f"]
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")


def test_stage_search_never_walks_through_wire_capacitors(tmp_path):
    counts = {}
    for wires in (False, True):
        path = tmp_path / f"ring_wires_{wires}.spice"
        _shared_lines_netlist(path, wires)
        _, stages = noise.ring_stages(str(path))
        counts[wires] = [len(stages[k]["own"]) for k in range(4)]
        own = set(stages[0]["own"])
        assert own == {"x0a", "x0b", "x0t", "x0f", "x0lp", "x0ln", "x0r", "x0c", "x0s"}
        assert not own & {"xd", "xg", "xcf", "xrt", "xrp", "xrl", "xa", "xam"}
        assert not any(name.startswith("c") for name in own)
    # stage k: its pair, both tail devices, two loads, the load resistor, the band capacitor and its switch
    assert counts[False] == counts[True] == [9, 9, 9, 9]


def test_levels_mean_is_over_time(tmp_path, capsys):
    # a supply current of 2 mA for the first quarter of each cycle and 1 mA after, sampled 9 times as densely
    # in the first quarter (as the solver steps about an edge): its mean over time is 1.25 mA, its sample mean 1.75
    data = ring_waveforms([(1.0, "p0", 0.0)], stop=20 * PERIOD)
    t = data["time"]
    phase = (t / PERIOD) % 1.0
    keep = (phase < 0.25) | (np.arange(len(t)) % 9 == 0)
    path = tmp_path / "tuning.dat"
    names = ["time"] + [f"v({s}{k})" for s in "pq" for k in range(4)] + ["i(vring)"]
    columns = [data[name][keep] for name in names[:-1]] + [np.where(phase[keep] < 0.25, 2e-3, 1e-3)]
    rows = [" ".join(f"{x:.12e}" for x in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    assert noise.main(["levels", str(path), "--from", str(4 * PERIOD), "--to", str(16 * PERIOD),
                       "--mean", "i(vring)"]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["mean_i_vring"]) == pytest.approx(1.25e-3, rel=0.03)
    assert noise.main(["levels", str(path), "--from", str(4 * PERIOD), "--to", str(16 * PERIOD),
                       "--mean", "i(vnone)"]) == 1
    assert "no column i(vnone)" in capsys.readouterr().err


CASES = Path(__file__).resolve().parent / "cases"


def _shared_lines_transfers(frequency):
    """The shared-lines deck's tail and load currents for 1 A into vsw, by nodal analysis of its elements."""
    out = []
    for f in frequency:
        s = 2j * np.pi * f
        g_l = 1 / 10e3 + s * 1.59e-12
        y = np.array([[1 / 1e3 + 1 / 1e3 + g_l, -1 / 1e3, -g_l],
                      [-1 / 1e3, 1 / 1e3 + s * 159e-12, 0],
                      [-g_l, 0, g_l + 1 / 1e3]])
        _, v_tg, v_lg = np.linalg.solve(y, np.array([1, 0, 0], complex))
        out.append((1e-3 * v_tg, -2e-3 * v_lg))
    return np.array(out).T


def test_a_device_on_two_lines_is_booked_through_both(tmp_path):
    """One resistor reaches the tail line (larger at 10 kHz) and the load line (larger above a few MHz).

    The deck runs as the jitter bench's ring_noise. The ring's frequency is df = a_t dI_tail + a_l dI_load with
    a_t = a_l = 1e12 Hz/A; the ictl step the bench measures includes the load line's following. The booking must
    give the device's frequency noise |a_t H_tail + a_l H_load|^2 S at every point, and book most of it to the
    line with the larger weighted transfer there, not to the line that is larger at 10 kHz.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    done = subprocess.run(["ngspice", "-b", str(CASES / "shared_lines.cir")], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    plots = {name: str(tmp_path / f"ring_{name}.raw") for name in ("tail", "load", "line", "follow", "both")}
    frequency = noise.read_raw(plots["tail"])["frequency"]
    i_tail, i_load = _shared_lines_transfers(frequency)
    a_tail = a_load = 1e12
    # what the bench's transients would read: the ictl step (the load line following) and the load line's slope
    tail_hz_per_a = a_tail * abs(i_tail[0]) - a_load * abs(i_load[0])
    load_hz_per_v = a_load * -2e-3
    ring = tmp_path / "ring.spice"
    _ring_netlist(ring, False)
    stage = np.full(len(frequency), 1e-12)
    phase_files = []
    for j in range(8):
        path = tmp_path / f"ring_p0_{j}.raw"
        write_raw(path, frequency, {"inoise_spectrum": stage, "onoise_spectrum": stage,
                                    "onoise.m.xring.x0a.msky130_fd_pr__nfet_01v8": stage})
        phase_files.append(str(path))
    sources, figures = noise.ring_sources(
        phase_files, tail_file=plots["tail"], load_file=plots["load"], line_file=plots["line"],
        follow_file=plots["follow"], both_file=plots["both"], netlist=str(ring), isf_phases=np.arange(24) / 24,
        tail_hz_per_a=tail_hz_per_a, load_hz_per_v=load_hz_per_v)
    assert figures["tail_hz_per_a"] == pytest.approx(a_tail, rel=1e-6)
    assert figures["load_hz_per_a"] == pytest.approx(a_load, rel=1e-6)
    assert figures["follow_gain"] == pytest.approx(-abs(i_load[0]), rel=1e-6)
    lines = {s["line"]: s for s in sources if s["kind"] == "tail_current"}
    assert set(lines) == {"tail", "load"} and all(s["block"] == "bias" for s in lines.values())
    booked = {line: s["hz_per_a"] ** 2 * np.array(s["psd"]) for line, s in lines.items()}
    # the device's own PSD, from the tail probe's plot over its transfer there
    device = noise.device_noise(noise.read_raw(plots["tail"]))["xbias.xr1"][0] / np.abs(i_tail) ** 2
    expected = np.abs(a_tail * i_tail + a_load * i_load) ** 2 * device
    assert booked["tail"] + booked["load"] == pytest.approx(expected, rel=1e-6)
    tail_larger = np.abs(a_tail * i_tail) > np.abs(a_load * i_load)
    assert tail_larger[0] and not tail_larger[-1]
    assert np.array_equal(booked["tail"] > booked["load"], tail_larger)
