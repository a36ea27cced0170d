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

BLOCK_BENCHES = ["startup", "ota1_ac", "ota1_noise", "ota1_stb", "ota2_stb", "integ1_step"]
BENCHES = BLOCK_BENCHES + ["dc"]

# corners of scripts/crossings.toml, or of the limits file it includes
CROSSINGS = [
    ("slow_cold", "ss, -40 C, 1.08 V, VCM 0.54 V, passives wcs"),
    ("fast_hot_low", "ff, 85 C, 1.08 V, VCM 0.54 V, passives bcs"),
    ("slow_hot", "ss, 85 C, 1.08 V, VCM 0.54 V, passives wcs"),
    ("fast_cold", "ff, -40 C, 1.32 V, VCM 0.66 V, passives bcs"),
    ("slow_fast_passives", "ss, -40 C, 1.08 V, VCM 0.54 V, passives bcs"),
    ("fast_slow_passives", "ff, 85 C, 1.32 V, VCM 0.66 V, passives wcs"),
]

# simulations at once
JOBS = os.environ.get("JOBS", "2")

FIGURE = re.compile(r"([A-Za-z_]\w*)=(\S+?)(?:,\s*|$)")


def simulate(name, benches, settings):
    corners = ",".join(corner for corner, _ in CROSSINGS)
    command = ["signoff", "sim", "-j", JOBS, "--samples", "0", "--out", str(OUT / name), CONFIG, *benches,
               "--corner", corners, *settings]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    return result.stdout + result.stderr


def parse(output):
    """Figures (or the failure text) by bench and corner, and the report lines of rows not met."""
    figures, missed = {}, []
    corners = {corner for corner, _ in CROSSINGS}
    for line in output.splitlines():
        words = line.split(" ")
        if len(words) > 2 and words[0] in BENCHES and words[1].rstrip(":") in corners and ": " in line:
            text = line.split(": ", 1)[1].strip()
            pairs = FIGURE.findall(text)
            if pairs and "".join(f"{key}={value}" for key, value in pairs) == re.sub(r",\s*", "", text):
                figures[words[0], words[1].rstrip(":")] = ", ".join(f"{key} = {value}" for key, value in pairs)
            else:
                reason = text.split("; see ")[0]
                figures[words[0], words[1].rstrip(":")] = "no figures: " + re.sub(r"([*`|\\])", r"\\\1", reason)
        elif line.startswith("row ") and ", met" not in line:
            missed.append(line[4:].strip())
    return figures, missed


def table(figures, missed):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - bench", "     - crossing", "     - figures"]
    for bench in BENCHES:
        for corner, _ in CROSSINGS:
            lines += [f"   * - {bench}", f"     - {corner}", f"     - {figures.get((bench, corner), 'no report')}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - crossing", "     - conditions"]
    for corner, description in CROSSINGS:
        lines += [f"   * - {corner}", f"     - {description}"]
    lines += ["", "Rows not met:", ""]
    lines += [f"- {line}" for line in missed] or ["- none"]
    return "\n".join(lines) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    figures, missed = {}, []
    for name, benches, settings in (("blocks", BLOCK_BENCHES, []), ("dc", ["dc"], ["--at", "vin=0.25"])):
        found, rows = parse(simulate(name, benches, settings))
        figures.update(found)
        missed += rows
    (OUT / "crossings.rst").write_text(table(figures, missed))
    print(f"table in {OUT / 'crossings.rst'}")

    failed = [(bench, corner) for bench in BENCHES for corner, _ in CROSSINGS
              if figures.get((bench, corner), "no report").startswith("no ")]
    for bench, corner in failed:
        print(f"error: {bench} gave no figures at {corner}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
