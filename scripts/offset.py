"""Mean and sigma of OTA1's input-referred offset over 30 fixed-seed mismatch samples at tt."""

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "offset"
SAMPLES = 30

# 0.5% of full scale at the modulator input, which Cs1 carries 1:1 to OTA1's input
ALLOWED_MV = 2.5


def main():
    command = ["signoff", "sim", "-j", os.environ.get("JOBS", "2"), "--samples", str(SAMPLES), "--out", str(OUT),
               "scripts/offset.toml", "ota1_offset", "--corner", "tt"]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")

    try:
        with open(OUT / "spec" / "values.csv") as handle:
            values = [float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "ota1_offset"]
    except (OSError, KeyError, ValueError) as error:
        print(f"error: no offset figures: {error}", file=sys.stderr)
        return 1
    if len(values) != SAMPLES or not all(math.isfinite(value) for value in values):
        print(f"error: expected {SAMPLES} finite offsets, got {len(values)}", file=sys.stderr)
        return 1

    offsets = np.array(values)
    print(f"mean_mv = {offsets.mean():.3f}")
    print(f"sigma_mv = {offsets.std(ddof=1):.3f}")
    print(f"worst_mv = {offsets[np.argmax(np.abs(offsets))]:.3f}")
    print(f"outside = {int(np.sum(np.abs(offsets) > ALLOWED_MV))} of {SAMPLES} beyond {ALLOWED_MV} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
