"""Time of each simulation of a sign-off run, summed per bench.

    python3 scripts/run_cost.py build/signoff/rinzo

For every run folder under SPEC the time from the writing of its cells
(cells.spice) to its last written file is taken as that run's time. Each
ngspice run has one thread (the selftest bench runs two at once), so on a
machine with a free core for every running simulation this is close to its
CPU time; where simulations share cores it is more. The whole run's CPU time
is measured around `signoff run`, not here.
"""

import sys
from collections import defaultdict
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    spec = Path(sys.argv[1]) / "spec"
    runs = sorted(path.parent for path in spec.glob("*/*/cells.spice"))
    if not runs:
        sys.exit(f"no simulation under {spec}")
    seconds, counts = defaultdict(float), defaultdict(int)
    for run in runs:
        last = max(path.stat().st_mtime for path in run.iterdir())
        bench = run.parent.name
        seconds[bench] += last - (run / "cells.spice").stat().st_mtime
        counts[bench] += 1
    print("| bench | simulations | seconds |")
    print("|---|---|---|")
    for bench in sorted(seconds, key=seconds.get, reverse=True):
        print(f"| {bench} | {counts[bench]} | {seconds[bench]:,.0f} |")
    print(f"| all | {sum(counts.values())} | {sum(seconds.values()):,.0f} |")


main()
