"""CPU time of one whole-modulator cycle at tt, from two runs of the dc deck.

The deck is run for 20 and for 60 cycles after reset in build/cycle_cost/,
and the difference of the two CPU times over 40 cycles is printed, so the
start-up and reset cycles cancel. One thread, as in sign-off.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
HEADER = f""".lib {MODELS}/models/cornerMOSlv.lib mos_tt
.lib {MODELS}/models/cornerRES.lib res_typ
.lib {MODELS}/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vcm=0.6 vref=0.5 vin=0.25
.option method=gear reltol=1e-4
"""


def cells():
    text = []
    for cell in ["bias", "ota1", "ota2", "cmfb", "sc1", "sc2", "comparator", "clockgen"]:
        text.append((ROOT / "build/xschem" / f"{cell}.spice").read_text())
    return "\n".join(text)


def cpu_seconds(folder, cycles):
    deck = (ROOT / "benches/dc.sp").read_text()
    deck = re.sub(r"^tran (\S+) \S+ uic$", rf"tran \1 {0.8 + cycles * 0.1:.1f}u uic\nrusage time", deck, flags=re.M)
    deck = re.sub(r"^wrdata .*$", "", deck, flags=re.M)
    deck = deck.replace(".include spice/", f".include {ROOT}/spice/").replace(".include benches/", f".include {ROOT}/benches/")
    lines = deck.splitlines()
    text = "\n".join([lines[0], HEADER, cells()] + lines[1:]) + "\n"
    path = folder / f"cost_{cycles}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    found = re.search(r"Total analysis time \(seconds\) = ([\d.]+)", result.stdout)
    if result.returncode != 0 or not found:
        raise SystemExit(f"ngspice failed for {cycles} cycles; see {path}")
    return float(found.group(1))


def main():
    folder = ROOT / "build/cycle_cost"
    folder.mkdir(parents=True, exist_ok=True)
    pdk = MODELS / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {pdk / name}\n" for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]))
    short, long = cpu_seconds(folder, 20), cpu_seconds(folder, 60)
    print(f"cpu_s_per_cycle = {(long - short) / 40:.3f}")
    print(f"cpu_s_20_cycles = {short:.1f}")
    print(f"cpu_s_60_cycles = {long:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
