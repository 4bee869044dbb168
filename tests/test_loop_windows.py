import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def tcl(tmp_path, body):
    # the loop bench's procedures, sourced through the driver, which then defines its procedures only
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    script = tmp_path / "windows.tcl"
    script.write_text(f"source {ROOT / 'benches' / 'bench.tcl'}\nsource [file join $::root benches loop.tcl]\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


def number(done):
    assert done.returncode == 0, done.stderr
    return float(done.stdout.strip())


# s^2 + Kp s + Ki with Ki = Kp^2 / 6: real roots (1 -+ 1/sqrt 3) Kp / 2; the response to a unit step of the
# reference, r = A exp(-a t) + B exp(-b t) with r(0) = 1 and r'(0) = -Kp, is most negative at Kp t = 4.5621
@pytest.mark.parametrize("kp", [1e7, 2e7])
def test_overshoot_time_of_real_roots(tmp_path, kp):
    done = tcl(tmp_path, f"puts [overshoot_time {kp} {kp * kp / 6}]")
    assert number(done) == pytest.approx(4.5621 / kp, rel=2e-3)


def test_overshoot_time_of_complex_roots(tmp_path):
    # Ki = Kp^2: r' = 0 where tan(w t) = -sqrt 3, w = Kp sqrt(3) / 2, so Kp t = (2 pi / 3) / (sqrt(3) / 2)
    done = tcl(tmp_path, "puts [overshoot_time 1e7 1e14]")
    assert number(done) == pytest.approx(2 * math.pi / 3 / (math.sqrt(3) / 2) / 1e7, rel=2e-3)


def linear_answer(kp, ki, x, lag, threshold):
    # e = A exp(-a t) + B exp(-b t), e(0) = lag, e'(0) = -(x + Kp lag); last time |e| > threshold, on a fine grid
    a = (kp + math.sqrt(kp * kp - 4 * ki)) / 2
    b = kp - a
    amp_a = (-(x + kp * lag) + b * lag) / (b - a)
    amp_b = lag - amp_a
    times = [k * 0.05e-9 for k in range(200000)]
    return max(t for t in times if abs(amp_a * math.exp(-a * t) + amp_b * math.exp(-b * t)) > threshold)


@pytest.mark.parametrize("x, lag", [(0.004226, -1e-9), (-0.004226, 1e-9), (0.008, -1.5e-9), (-0.008, 1.5e-9)])
def test_linear_settle_known_answer(tmp_path, x, lag):
    # Kp 2e7, Ki = Kp^2 / 6: with the lag at -x / b the slow mode is unexcited and the fast one decays at a; the
    # clamped lag of the last two leaves a slow mode, and settling takes several times longer
    kp, ki = 2e7, 4e14 / 6
    done = tcl(tmp_path, f"puts [linear_settle {kp} {ki} {x} {lag} 5e-12]")
    assert number(done) == pytest.approx(linear_answer(kp, ki, x, lag, 5e-12), rel=0.01)


def test_linear_settle_of_an_unexcited_slow_mode(tmp_path):
    # the fast mode alone: 1 ns falls to 5 ps at ln(200) / a
    a = (1 + 1 / math.sqrt(3)) / 2 * 2e7
    done = tcl(tmp_path, "puts [linear_settle 2e7 [expr {4e14 / 6}] 0.0042265 -1e-9 5e-12]")
    assert number(done) == pytest.approx(math.log(200) / a, rel=0.02)


def test_linear_settle_of_a_loop_with_no_integral_path_fails(tmp_path):
    # a frequency error with no integral path leaves a constant phase error for good
    done = tcl(tmp_path, "puts [linear_settle 2e7 0 0.001 0 5e-12]")
    assert done.returncode == 1 and "not settled" in done.stderr


def test_no_overshoot_fails(tmp_path):
    # with no integral path the response never crosses zero
    done = tcl(tmp_path, "puts [overshoot_time 1e7 0]")
    assert done.returncode == 1 and "no overshoot" in done.stderr


def step_file(tmp_path, values):
    path = tmp_path / "step.txt"
    path.write_text("cycle error_s\n" + "".join(f"{k} {v:.6e}\n" for k, v in enumerate(values)))
    return path


def test_overshoot_cycle_is_the_most_negative(tmp_path):
    values = [1e-9 * (1.366 * math.exp(-0.79 * k / 5) - 0.366 * math.exp(-0.21 * k / 5)) for k in range(40)]
    at = min(range(40), key=lambda k: values[k])
    done = tcl(tmp_path, f"puts [overshoot_cycle {step_file(tmp_path, values)}]")
    assert done.returncode == 0 and done.stdout.split() == [str(at), "40"]


def test_overshoot_cycle_of_a_garbled_file_fails(tmp_path):
    path = step_file(tmp_path, [1e-9, 5e-10])
    path.write_text(path.read_text() + "2 x\n")
    done = tcl(tmp_path, f"puts [overshoot_cycle {path}]")
    assert done.returncode == 1 and "unparsed" in done.stderr
    done = tcl(tmp_path, f"puts [overshoot_cycle {tmp_path / 'absent.txt'}]")
    assert done.returncode == 1 and "cannot read" in done.stderr


def test_netlist_origin(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* The cells of bench loop\n* ring, extracted by the project\n* ring\n.subckt ring a b\n"
                         ".ends\n* bias\n.subckt bias a b\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* The cells of bench loop\n* ring\n.subckt ring a b\n.ends\n* bias\n.subckt bias a b\n.ends\n")
    done = tcl(tmp_path, f"set ::netlist {extracted}\nputs [netlist_origin]")
    assert done.returncode == 0 and done.stdout.strip() == "extracted ring, other blocks schematic"
    done = tcl(tmp_path, f"set ::netlist {schematic}\nputs [netlist_origin]")
    assert done.returncode == 0 and done.stdout.strip() == "schematic"
    done = tcl(tmp_path, f"set ::netlist {tmp_path / 'absent.spice'}\nputs [netlist_origin]")
    assert done.returncode == 1
