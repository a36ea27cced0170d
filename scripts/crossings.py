"""Each block's shortest bench at the crossings of the specification's ranges.

Writes build/crossings/crossings.rst, a table for doc/crossings.rst, and
exits non-zero when a bench gives no figures at some crossing.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "scripts/crossings.toml"
OUT = ROOT / "build" / "crossings"

BENCHES = ["startup", "ota1_ac", "ota1_noise", "ota1_stb", "ota2_stb", "integ1_step", "dc"]

# name, corner, settings over the corner's own, description
CROSSINGS = [
    ("slow_cold", "slow_cold", [], "ss, -40 C, 1.08 V, passives wcs"),
    ("fast_hot_low", "fast_hot", ["vdd=1.08", "vcm=0.54"], "ff, 85 C, 1.08 V, VCM 0.54 V, passives bcs"),
    ("slow_hot", "slow_cold", ["temp=85"], "ss, 85 C, 1.08 V, passives wcs"),
    ("fast_cold", "fast_hot", ["temp=-40"], "ff, -40 C, 1.32 V, passives bcs"),
    ("slow_fast_passives", "slow_fast_passives", [], "ss, -40 C, 1.08 V, passives bcs"),
    ("fast_slow_passives", "fast_slow_passives", [], "ff, 85 C, 1.32 V, passives wcs"),
]

# the dc bench runs at one input, which the other decks ignore
INPUT = "vin=0.25"

# simulations at once, shared among the benches of a crossing
JOBS = os.environ.get("JOBS", "2")

FIGURE = re.compile(r"([A-Za-z_]\w*)=(\S+?)(?:,\s*|$)")


def run(name, corner, settings):
    command = ["signoff", "sim", "-j", JOBS, "--samples", "0", "--out", str(OUT / name), CONFIG, *BENCHES,
               "--corner", corner, "--at", INPUT]
    for setting in settings:
        command += ["--at", setting]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    return result.stdout


def parse(output):
    """Figures (or the failure text) and missed rows of each bench, from signoff sim's report."""
    figures, missed = {}, {}
    for line in output.splitlines():
        bench = line.split(" ", 1)[0]
        if bench in BENCHES and ": " in line:
            text = line.split(": ", 1)[1].strip()
            pairs = FIGURE.findall(text)
            if pairs and "".join(f"{key}={value}" for key, value in pairs) == re.sub(r",\s*", "", text):
                figures[bench] = ", ".join(f"{key} = {value}" for key, value in pairs)
            else:
                reason = text.split("; see ")[0]
                figures[bench] = "no figures: " + re.sub(r"([*`|\\])", r"\\\1", reason)
        elif line.startswith("row ") and ", met" not in line:
            row = line[4:].split(",", 1)[0]
            missed.setdefault(row, []).append(line[4:].strip())
    return figures, missed


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - bench", "     - crossing", "     - figures"]
    for bench in BENCHES:
        for name, _, _, _ in CROSSINGS:
            lines += [f"   * - {bench}", f"     - {name}", f"     - {results[name][0].get(bench, 'no report')}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - crossing", "     - conditions",
              "     - rows missed"]
    for name, _, _, description in CROSSINGS:
        missed = results[name][1]
        text = "; ".join(line for row in sorted(missed) for line in missed[row]) or "none"
        lines += [f"   * - {name}", f"     - {description}", f"     - {text}"]
    return "\n".join(lines) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    results = {}
    for name, corner, settings, _ in CROSSINGS:
        results[name] = parse(run(name, corner, settings))
    (OUT / "crossings.rst").write_text(table(results))
    print(f"table in {OUT / 'crossings.rst'}")

    failed = [(bench, name) for name, _, _, _ in CROSSINGS for bench in BENCHES
              if not results[name][0].get(bench, "no").count("=")]
    for bench, name in failed:
        print(f"error: {bench} gave no figures at {name}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
