"""Time of each simulation of a sign-off run, summed per bench.

    python3 scripts/run_cost.py build/signoff/rinzo

For every run folder under SPEC the time from the deck's writing (run.sp) to
the last line of its log (run.log) is taken as that simulation's time. Each
ngspice run has one thread, so on a machine with a free core for every
running simulation this is its CPU time; where simulations share cores it is
more. The whole run's CPU time is measured around `signoff run`, not here.
"""

import sys
from collections import defaultdict
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    spec = Path(sys.argv[1]) / "spec"
    runs = sorted(path.parent for path in spec.glob("*/*/run.sp"))
    if not runs:
        sys.exit(f"no simulation under {spec}")
    seconds, counts = defaultdict(float), defaultdict(int)
    for run in runs:
        log = run / "run.log"
        if not log.exists():
            sys.exit(f"{run} has no run.log")
        bench = run.parent.name
        seconds[bench] += log.stat().st_mtime - (run / "run.sp").stat().st_mtime
        counts[bench] += 1
    print("| bench | simulations | seconds |")
    print("|---|---|---|")
    for bench in sorted(seconds, key=seconds.get, reverse=True):
        print(f"| {bench} | {counts[bench]} | {seconds[bench]:,.0f} |")
    print(f"| all | {sum(counts.values())} | {sum(seconds.values()):,.0f} |")


main()
