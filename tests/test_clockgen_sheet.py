import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_clockgen_netlist_matches_gate_list():
    netlist = ROOT / "build/xschem/clockgen.spice"
    assert netlist.exists(), "build the netlists first (make netlists)"
    result = subprocess.run([sys.executable, str(ROOT / "scripts/clockgen_sheet.py"), "--check", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
