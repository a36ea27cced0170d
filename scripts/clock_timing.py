"""Phase timing of the clock generator inside the running modulator, at the three corners.

For every CLK edge between 1.0 and 1.6 us of a dc run (vin = 0.25 FS) it prints
the worst case over the edges of:
  early_off_ns      CLK edge to the early phase and its complement fully off (10% / 90%)
  lag_ns            early phase to delayed phase, at half supply
  bottom_plate_ns   early phase fully off to the first delayed switch starting to turn off
  non_overlap_ns    last delayed switch fully off to the first switch of the next phase starting to turn on
  settle_ns         CLK edge to the last phase edge crossing 10% or 90%
Run with JOBS simulations at once (default 2).
"""

import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from rinzo import records  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27, 1.2, 0.6),
    "slow_cold": ("mos_ss", "res_wcs", "cap_wcs", -40, 1.08, 0.54),
    "fast_hot": ("mos_ff", "res_bcs", "cap_bcs", 85, 1.32, 0.66),
}
CELLS = ["bias", "ota1", "ota2", "cmfb", "sc1", "sc2", "comparator", "clockgen"]
PHASE1_EARLY = ["p1", "p1b"]
PHASE1_LATE = ["p1d", "p1db", "p1di", "p1dib", "p1dm", "p1dmb", "p1dz", "p1dzb", "p1dh", "p1dhb"]
PHASE2_EARLY = ["p2", "p2b"]
PHASE2_LATE = ["p2d", "p2db", "p2dp", "p2dpb", "p2dn", "p2dnb"]
NAMES = PHASE1_EARLY + PHASE1_LATE + PHASE2_EARLY + PHASE2_LATE + ["strobe", "clk"]


def deck(corner, stop_us, tz=0, th=0):
    mos, res, cap, temp, vdd, vcm = CORNERS[corner]
    cells = "".join((ROOT / "build/xschem" / f"{cell}.spice").read_text() for cell in CELLS)
    saved = " ".join(f"v(xdut.{name})" if name != "clk" else "v(clk)" for name in NAMES)
    return f"""clock generator timing, {corner}
.lib {MODELS}/models/cornerMOSlv.lib {mos}
.lib {MODELS}/models/cornerRES.lib {res}
.lib {MODELS}/models/cornerCAP.lib {cap}
.temp {temp}
.param vdd={vdd} vcm={vcm} vref=0.5 vin=0.25
.option method=gear reltol=1e-4
{cells}
.include {ROOT}/spice/integ1.spice
.include {ROOT}/spice/integ2.spice
.include {ROOT}/spice/rinzo.spice
.include {ROOT}/benches/modulator_frame.inc
vinp inp0 0 pwl(0 0 20n {{vcm+vin*vref/2}})
vinn inn0 0 pwl(0 0 20n {{vcm-vin*vref/2}})
vrst rst0 0 pwl(0 0 20n {{vdd}} 775n {{vdd}} 775.1n 0)
vpd pd0 0 0
vtz tz0 0 {tz * vdd}
vth th0 0 {th * vdd}
.control
save {saved}
tran 1n {stop_us}u uic
set wr_singlescale
set wr_vecnames
wrdata timing.txt {saved}
rusage time
.endc
.end
"""


def crossing(time, wave, level, rising, start, stop):
    window = (time >= start) & (time <= stop)
    t, v = time[window], wave[window]
    above = v > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    for index in changes:
        if above[index + 1] == rising:
            t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def edge_report(record, vdd, edge, off_early, off_late, turning_on):
    """times after one CLK edge, or None where a phase did not switch"""
    time = record["time"]
    stop = edge + 20e-9
    low, mid, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd

    def off(name, level):
        complement = name.endswith("b")
        return crossing(time, record[name], level if not complement else vdd - level, complement, edge, stop)

    def on(name, level):
        complement = name.endswith("b")
        return crossing(time, record[name], level if not complement else vdd - level, not complement, edge, stop)

    early_full = [off(name, low) for name in off_early]
    late_start = [off(name, high) for name in off_late]
    late_full = [off(name, low) for name in off_late]
    late_mid = [off(name, mid) for name in off_late if not name.endswith("b")]
    early_mid = [off(name, mid) for name in off_early if not name.endswith("b")]
    next_start = [on(name, low) for name in turning_on]
    next_full = [on(name, high) for name in turning_on]
    keep = lambda values: [value for value in values if value is not None]  # noqa: E731
    early_full, late_start, late_full = keep(early_full), keep(late_start), keep(late_full)
    late_mid, early_mid, next_start, next_full = keep(late_mid), keep(early_mid), keep(next_start), keep(next_full)
    return {
        "early_off_ns": (max(early_full) - edge) * 1e9,
        "lag_ns": (min(late_mid) - max(early_mid)) * 1e9,
        "bottom_plate_ns": (min(late_start) - max(early_full)) * 1e9,
        "non_overlap_ns": (min(next_start) - max(late_full)) * 1e9,
        "settle_ns": (max(late_full + next_full) - edge) * 1e9,
    }


def run(corner, folder, stop_us=1.6, tz=0, th=0):
    folder.mkdir(parents=True, exist_ok=True)
    pdk = MODELS / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {pdk / name}\n" for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]))
    (folder / "timing.sp").write_text(deck(corner, stop_us, tz, th))
    result = subprocess.run(["ngspice", "-b", "timing.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "timing.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "timing.txt").exists():
        raise SystemExit(f"{corner}: ngspice failed, see {folder}/timing.log")
    record = records.read_wrdata(folder / "timing.txt", NAMES)
    vdd = CORNERS[corner][4]
    rows = []
    for cycle in range(10, int(stop_us * 10) - 1):
        rise, fall = cycle * 100e-9, cycle * 100e-9 + 50e-9
        rows.append(edge_report(record, vdd, fall, PHASE1_EARLY, PHASE1_LATE,
                                PHASE2_EARLY + PHASE2_LATE))
        rows.append(edge_report(record, vdd, rise, PHASE2_EARLY, PHASE2_LATE,
                                PHASE1_EARLY + PHASE1_LATE + ["strobe"]))
    worst = {
        "early_off_ns": max(row["early_off_ns"] for row in rows),
        "lag_fall_ns": min(row["lag_ns"] for row in rows[0::2]),
        "lag_rise_ns": min(row["lag_ns"] for row in rows[1::2]),
        "overlap_fall_ns": min(row["non_overlap_ns"] for row in rows[0::2]),
        "overlap_rise_ns": min(row["non_overlap_ns"] for row in rows[1::2]),
        "lag_min_ns": min(row["lag_ns"] for row in rows),
        "lag_max_ns": max(row["lag_ns"] for row in rows),
        "bottom_plate_ns": min(row["bottom_plate_ns"] for row in rows),
        "non_overlap_ns": min(row["non_overlap_ns"] for row in rows),
        "settle_ns": max(row["settle_ns"] for row in rows),
    }
    return corner, worst, len(record["time"])


def main():
    jobs = int(os.environ.get("JOBS", "2"))
    corners = sys.argv[1:] or list(CORNERS)
    base = ROOT / "build/clock_timing"
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda corner: run(corner, base / corner), corners))
    for corner, worst, points in results:
        figures = "  ".join(f"{key} {value:.3f}" for key, value in worst.items())
        print(f"{corner:10s} {figures}  points {points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
