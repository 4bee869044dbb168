import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_band_table_follows_the_typical_fit(tmp_path):
    # the logic bench's band table is generated from the committed fit; a refit must regenerate it
    out = tmp_path / "band_table.svh"
    subprocess.run(["tclsh", str(ROOT / "benches" / "band_table.tcl"), str(ROOT / "behav" / "fit_tt.spice"), str(out)],
                   check=True, cwd=ROOT)
    assert out.read_text() == (ROOT / "tb" / "band_table.svh").read_text()


def test_band_table_refuses_a_short_fit(tmp_path):
    fit = tmp_path / "fit.spice"
    lines = (ROOT / "behav" / "fit_tt.spice").read_text().splitlines()
    fit.write_text("\n".join(line for line in lines if not line.startswith("* 63 ")) + "\n")
    result = subprocess.run(["tclsh", str(ROOT / "benches" / "band_table.tcl"), str(fit), str(tmp_path / "out.svh")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "63 bands" in result.stderr
