"""Figures of the whole-modulator benches from the records their decks write.

Run by sign-off after each deck, in the project's root, with SIGNOFF_DIR set.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from rinzo import measure, records  # noqa: E402

PERIOD = records.CLOCK_PERIOD_S
RESET_CYCLES = 5
CYCLE0 = RESET_CYCLES * PERIOD


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise ValueError(f"{name} is not set")
    return float(value)


def dc(folder, vdd):
    record = records.read_wrdata(folder / "dc.txt", ["dout", "vind", "vrefd"])
    mid_phase2 = records.cycle_instants(CYCLE0, 160, 0.75)
    bits = records.logic(records.sample(record, "dout", mid_phase2), vdd)[32:]
    vin_fs = records.sample(record, "vind", mid_phase2).mean() / records.sample(record, "vrefd", mid_phase2).mean()
    print(f"error_pct = {abs(measure.dc_error_pct(bits, vin_fs)):.4f}")


def sine(folder, vdd):
    record = records.read_wrdata(folder / "sine.txt", ["dout", "vind", "vrefd"])
    end_phase1 = records.cycle_instants(CYCLE0, 256, 0.5)
    before_edge = records.cycle_instants(CYCLE0, 256, -0.01)
    vin_fs = records.sample(record, "vind", end_phase1) / records.sample(record, "vrefd", end_phase1)
    dout = records.logic(records.sample(record, "dout", before_edge), vdd)
    print(f"error_pct = {measure.sine_error_pct(dout, vin_fs):.4f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("dc", "sine"):
        print("usage: post.py dc|sine", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(".")
        {"dc": dc, "sine": sine}[argv[1]](folder, environment("SIGNOFF_VDD"))
    except ValueError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
