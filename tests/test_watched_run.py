import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# ngspice is stood in for by a script first on PATH that prints a log (its initial transient solution as ngspice
# prints it in batch mode) and then either ends or waits to be stopped
STAND_IN = """#!/bin/sh
cat "$STAND_IN_LOG"
if [ -n "$STAND_IN_WAIT" ]; then
    exec sleep 600
fi
"""

HEADER = "Initial Transient Solution\n--------------------------\n\nNode                                   Voltage\n" \
         "----                                   -------\n"
SOUND = "vdd 1.8\nxdut.vmid 0.8985\nxdut.xbias.x 0.4541\n"
FALSE = "vdd 1.8\nxdut.vmid 0.8985\nxdut.xbias.x -14546.7\nxdut.xring.losm 215.082\n"
TAIL = "\n\nSource  Current\n------  -------\n\nvdd#branch  -0.005\n\nTotal analysis time (seconds) = 2.5\n"


def run(tmp_path, table, wait, rails="0.3"):
    for tool in ("tclsh", "stdbuf"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    stand_in = bin_dir / "ngspice"
    stand_in.write_text(STAND_IN)
    stand_in.chmod(0o755)
    log = tmp_path / "printed.txt"
    log.write_text("Doing analysis at TEMP = 27.000000\n\n" + HEADER + table + TAIL)
    script = tmp_path / "watched.tcl"
    script.write_text(f"source {ROOT / 'benches' / 'bench.tcl'}\nset ::dir {tmp_path}\nset ::vdd 1.8\n"
                      f"puts [run_ngspice deck {{* deck}} {{{rails}}}]\n")
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", STAND_IN_LOG=str(log),
               STAND_IN_WAIT="1" if wait else "")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60, env=env)


def test_a_false_root_stops_the_run_at_its_initial_solution(tmp_path):
    # the stand-in would wait 600 s; the run returns because it was stopped, with the CPU it had used
    done = run(tmp_path, FALSE, wait=True)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.strip()) >= 0
    log = (tmp_path / "deck.log").read_text()
    assert "xdut.xring.losm" in log and "Total analysis time" not in log
    assert log.rstrip().endswith("stopped after the initial transient solution, 2 nodes beyond the rails")


def test_a_sound_start_runs_to_its_end(tmp_path):
    done = run(tmp_path, SOUND, wait=False)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.strip()) == 2.5
    assert "stopped" not in (tmp_path / "deck.log").read_text()


def test_an_unwatched_false_root_runs_to_its_end(tmp_path):
    # without rails the run is not watched: the caller's op_off_rails reads the whole log afterwards
    done = run(tmp_path, FALSE, wait=False, rails="")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.strip()) == 2.5
