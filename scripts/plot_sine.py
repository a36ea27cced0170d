"""Decimated output of the sine bench against its input, as a small PNG.

Usage: python3 scripts/plot_sine.py RECORD PNG, where RECORD is the sine.txt
that the sine deck writes in its run folder.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from rinzo import measure, records  # noqa: E402

DELAY = 3


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    record = records.read_wrdata(argv[1], ["dout", "vind", "vrefd"])
    vdd = float(np.max(record["dout"]))
    bits, vin = records.sine_pairs(record, vdd, records.FIRST_CYCLE_S, 256)
    dout = 2 * bits - 1

    decimated_out = measure.sinc_decimate(dout[DELAY:])
    decimated_in = measure.sinc_decimate(vin[:256 - DELAY])
    cycles = np.arange(256)
    outputs = (np.arange(decimated_out.size) + 1) * measure.DECIMATION - 1

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(cycles, vin, color="0.7", label="input")
    axes.plot(outputs + DELAY, decimated_in, "o", mfc="none", color="0.3", label="input, sinc3 / 16")
    axes.plot(outputs + DELAY, decimated_out, "x", color="C0", label="DOUT, sinc3 / 16")
    axes.axvspan(0, (measure.DROPPED_OUTPUTS * measure.DECIMATION) + DELAY, color="0.93")
    axes.set_xlabel("clock cycle after reset")
    axes.set_ylabel("full scale")
    axes.set_ylim(-0.7, 0.7)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(argv[2])
    print(f"error_pct = {measure.sine_error_pct(dout, vin):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
