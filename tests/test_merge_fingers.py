"""Known answers of scripts/merge_fingers.py on a small netlist in Magic's form."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/merge_fingers_in.spice"


def merged(tmp_path, source=CASE):
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"), str(source), str(out)],
                            capture_output=True, text=True)
    return result, out


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line and line[0] in "XC" and not line.startswith("*")}


def test_parallel_fingers_become_one_with_mean_junctions(tmp_path):
    result, out = merged(tmp_path)
    assert result.returncode == 0, result.stderr
    found = devices(out.read_text())
    # X1 is X0 with drain and source swapped: its areas are swapped before averaging
    words = found["X0"]
    assert words[1:6] == ["Y", "A", "n1", "VSS", "sg13_lv_nmos"]
    assert "m=2" in words
    assert "ad=0.2p" in words and "as=0.5p" in words
    assert "pd=2u" in words and "ps=5u" in words
    assert "X1" not in found
    assert "m=1" in found["X2"]


def test_shorted_devices_dropped_and_mim_units_merged(tmp_path):
    result, out = merged(tmp_path)
    found = devices(out.read_text())
    assert "X3" not in found and "X6" not in found and "Cw2" not in found
    assert found["X4"][-1] == "m=2" and "X5" not in found
    assert found["X7"][1:4] == ["A", "n1", "rppd"]


def test_wiring_capacitors_summed(tmp_path):
    result, out = merged(tmp_path)
    found = devices(out.read_text())
    assert abs(float(found["Cw0"][3]) - 3e-16) < 1e-22
    assert "Cw1" not in found


def test_unparsed_line_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("ad=0.2p pd=2u as=0.4p", "ad=0.2p pd=2u as=zero"))
    result, _ = merged(tmp_path, bad)
    assert result.returncode != 0
