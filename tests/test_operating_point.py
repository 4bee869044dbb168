import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# The driver sourced by itself defines its procedures only. ngspice is stood in for by a procedure that keeps the
# deck and writes a log holding the planted operating point, as op_lines makes ngspice echo it, and the initial
# transient solution as ngspice prints it in batch mode: table2 for a deck with gmin steps of 2, table3 for one
# with steps of 3, none at all when the table is "none". Each run's deck name is appended to runs.txt.
HARNESS = r"""
source [file join {root} benches bench.tcl]
source [file join $::root benches loop.tcl]
set ::dir {dir}
set ::vdd 1.8
set ::corner tt
set ::env(SIGNOFF_TEMP) 27
set ::header header.spice
set ::netlist cells.spice
proc deck_head {{title}} {{ return "* $title\n" }}
proc run_ngspice {{name deck {{rails ""}}}} {{
    set handle [open [file join $::dir $name.sp] w]
    puts $handle $deck
    close $handle
    set handle [open [file join $::dir runs.txt] a]
    puts $handle $name
    close $handle
    set table [expr {{[string first gminfactor=3 $deck] >= 0 ? $::table3 : $::table2}}]
    set handle [open [file join $::dir $name.log] w]
    puts $handle "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    if {{$table ne "none"}} {{
        puts $handle "Initial Transient Solution\n--------------------------\n\nNode                                   Voltage"
        puts $handle "----                                   -------"
        foreach {{node value}} $table {{
            puts $handle [format "%-38s %s" $node $value]
        }}
        puts $handle "\nSource  Current\n------  -------\n\nvdd#branch  -0.005"
    }}
    dict for {{label value}} $::planted {{
        puts $handle "value op_$label = $value"
    }}
    close $handle
    return 1.0
}}
set ::planted {{{planted}}}
set ::table2 {{{table2}}}
set ::table3 {{{table3}}}
{call}
puts "passed the operating-point check"
"""

START = "loop_deck transistor 11 {name start stop 100e-9 release 100e-9}"
IN_LOCK = "loop_deck transistor 11 {name lock stop 400e-9 release 40e-9 vint 0.93 vprop 0.9}"
TRUE = "vmid 0.8985 vcm 0.8984 vint 0.8985 vprop 0.8984"
# an initial solution within the rails, and one on the false root that lock_mismatch's sample 1 met at tt
SOUND = "vdd 1.8 rst 1.8 xdut.vmid 0.8985 xdut.xbias.x 0.4541 xdut.xring.losm 0.3131"
FALSE = "vdd 1.8 rst 1.8 xdut.vmid 0.8985 xdut.xbias.x -14546.7 xdut.xring.losm 215.082"


def run(tmp_path, planted, call=START, table2=SOUND, table3=SOUND):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    script = tmp_path / "harness.tcl"
    script.write_text(HARNESS.format(root=ROOT, dir=tmp_path, planted=planted, call=call, table2=table2,
                                     table3=table3))
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


def test_false_root_fails_naming_the_nodes(tmp_path):
    # the false root of the kit's resistor expression that gmin stepping once found in the loop deck
    done = run(tmp_path, "vmid -1.07 vcm 0.8984 vint -1.04 vprop 0.8984")
    assert done.returncode == 1 and "passed" not in done.stdout
    assert "start started from a false operating point" in done.stderr
    assert "vmid at -1.07 V against its design 0.9 V" in done.stderr
    assert "vint at -1.04 V against its design 0.9 V" in done.stderr
    assert "vcm" not in done.stderr and "vprop" not in done.stderr


def test_true_point_passes_and_the_deck_has_its_nodesets(tmp_path):
    done = run(tmp_path, TRUE)
    assert done.returncode == 0, done.stderr
    assert "passed the operating-point check" in done.stdout
    deck = (tmp_path / "start.sp").read_text()
    assert ".nodeset v(xdut.vmid)={vdd/2} v(xdut.vcm)={vdd/2} v(xdut.vint)={vdd/2} v(xdut.vprop)={vdd/2}" in deck
    for label, vector in [("vmid", "v(xdut.vmid)"), ("vcm", "v(xdut.vcm)"), ("vint", "v(xdut.vint)"),
                          ("vprop", "v(xdut.vprop)")]:
        assert f"let op_{label} = {vector}[0]\necho value op_{label} = $&op_{label}\n" in deck
    assert ".tran 35p 100e-9 0 35p" in deck


@pytest.mark.parametrize("off", [0.035, -0.035])
def test_a_level_just_past_the_tolerance_fails_either_way(tmp_path, off):
    done = run(tmp_path, f"vmid 0.8985 vcm {0.9 + off:.4f} vint 0.8985 vprop 0.8984")
    assert done.returncode == 1 and f"vcm at {0.9 + off:.4g} V against its design 0.9 V" in done.stderr
    assert run(tmp_path, f"vmid 0.8985 vcm {0.9 + off / 2:.4f} vint 0.8985 vprop 0.8984").returncode == 0


def test_started_in_lock_checks_against_its_own_start(tmp_path):
    # vint's design value is the start the bench gave; vprop on the false root of Rp above the supply
    assert run(tmp_path, "vmid 0.8985 vcm 0.8984 vint 0.93 vprop 0.8984", IN_LOCK).returncode == 0
    done = run(tmp_path, "vmid 0.8985 vcm 0.8984 vint 0.93 vprop 2.69", IN_LOCK)
    assert done.returncode == 1 and "vprop at 2.69 V against its design 0.9 V" in done.stderr
    done = run(tmp_path, TRUE, IN_LOCK)
    assert done.returncode == 1 and "vint at 0.8985 V against its design 0.93 V" in done.stderr


@pytest.mark.parametrize("planted", ["vmid 0.8985 vcm 0.8984 vint 0.8985",
                                     "vmid 0.8985 vcm 0.8984 vint 0.8985 vprop nan",
                                     "vmid 0.8985 vcm 0.8984 vint 0.8985 vprop 0.89.84"])
def test_missing_or_garbled_value_fails(tmp_path, planted):
    done = run(tmp_path, planted)
    assert done.returncode == 1 and "gave no operating-point value of vprop" in done.stderr


def test_oscillator_deck_checks_before_it_measures(tmp_path):
    # the band curve's deck fails on its operating point, not on a later measurement
    done = run(tmp_path, "vmid -1.07 vcm 0.8984", "band_curve {0 8 16}")
    assert done.returncode == 1
    assert "bands started from a false operating point: vmid at -1.07 V" in done.stderr
    assert "measurement" not in done.stderr


def test_a_false_root_runs_again_with_gmin_steps_of_3(tmp_path):
    done = run(tmp_path, TRUE, table2=FALSE)
    assert done.returncode == 0, done.stderr
    assert "start started on a false root (xdut.xbias.x -14546.7 V and 1 more); run again with gmin steps of 3" \
        in done.stderr
    assert (tmp_path / "runs.txt").read_text().split() == ["start", "start"]
    assert "gminfactor=3" in (tmp_path / "start.sp").read_text()


def test_a_sound_start_runs_once_with_gmin_steps_of_2(tmp_path):
    done = run(tmp_path, TRUE, table3=FALSE)
    assert done.returncode == 0, done.stderr
    assert "false root" not in done.stderr
    assert (tmp_path / "runs.txt").read_text().split() == ["start"]
    assert "gminfactor=2" in (tmp_path / "start.sp").read_text()


def test_a_false_root_on_both_runs_fails(tmp_path):
    done = run(tmp_path, TRUE, table2=FALSE, table3=FALSE)
    assert done.returncode == 1 and "passed" not in done.stdout
    assert "start started on a false root: xdut.xbias.x -14546.7 V and 1 more nodes beyond the rails" in done.stderr


def test_a_log_without_an_initial_solution_fails(tmp_path):
    done = run(tmp_path, TRUE, table2="none")
    assert done.returncode == 1 and "holds no initial transient solution" in done.stderr
