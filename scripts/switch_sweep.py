#!/usr/bin/env python3
"""Threshold against length and switch on-resistance of sg13_lv devices at slow_cold."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "switch_sweep"

VDD = 1.08
VCM = 0.54
TEMP = -40
PROCESS = "mos_ss"

THRESHOLD_LENGTHS = [0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0]
SWITCH_LENGTHS = [0.13, 0.3, 0.5, 1.0]
WIDTH = 1.0
VDS_LINEAR = 0.05
VCMI = 0.345  # bias cell output at slow_cold
DELTA = 0.005

LIMITS = [
    ("input and reference", 0.25, 1500.0),
    ("Cs2 sampling", 0.35, 3000.0),
]
# Switches are built from 1 um fingers. Wide single fingers have a higher threshold, which
# near mid-rail makes them far worse than the per-um figure, so widths scale by finger count.
FINGER = 1.0
FINGERS_MAX = 40

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {PDK}/osdi/psp103.osdi
osdi {PDK}/osdi/psp103_nqs.osdi
osdi {PDK}/osdi/r3_cmc.osdi
osdi {PDK}/osdi/mosvar.osdi
"""


def header(title):
    return (f"* {title}\n"
            f".lib {PDK}/models/cornerMOSlv.lib {PROCESS}\n"
            f".temp {TEMP}\n"
            ".option reltol=1e-4\n")


def run(name, deck):
    path = WORK / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(result.stdout + result.stderr)
    data = WORK / f"{name}.data"
    if result.returncode != 0 or not data.exists():
        sys.exit(f"ngspice failed on {path}, see {name}.log")
    return np.loadtxt(data)


def columns(table, count):
    # wrdata repeats the sweep variable before every vector
    return table[:, 0], table[:, 1::2][:, :count]


def thresholds(kind):
    """Gate voltage at which |Id| = 100 nA x W/L, drain at 50 mV, source and bulk at the rail."""
    lines = [header(f"{kind} threshold against length")]
    if kind == "nmos":
        lines.append("vg g 0 0")
        for index, length in enumerate(THRESHOLD_LENGTHS):
            lines.append(f"vd{index} d{index} 0 {VDS_LINEAR}")
            lines.append(f"xm{index} d{index} g 0 0 sg13_lv_nmos w={WIDTH}u l={length}u ng=1 m=1")
    else:
        lines.append(f"vdd vdd 0 {VDD}")
        lines.append("vg g 0 0")
        for index, length in enumerate(THRESHOLD_LENGTHS):
            lines.append(f"vd{index} d{index} 0 {VDD - VDS_LINEAR}")
            lines.append(f"xm{index} d{index} g vdd vdd sg13_lv_pmos w={WIDTH}u l={length}u ng=1 m=1")
    currents = " ".join(f"i(vd{index})" for index in range(len(THRESHOLD_LENGTHS)))
    lines += [".control", f"dc vg 0 {VDD} 1m", f"wrdata {kind}_vth.data {currents}", ".endc", ".end"]
    gate, current = columns(run(f"{kind}_vth", "\n".join(lines) + "\n"), len(THRESHOLD_LENGTHS))

    overdrive = gate if kind == "nmos" else VDD - gate
    values = []
    for index, length in enumerate(THRESHOLD_LENGTHS):
        target = 100e-9 * WIDTH / length
        magnitude = np.abs(current[:, index])
        order = np.argsort(overdrive)
        values.append(float(np.interp(target, magnitude[order], overdrive[order])))
    return values


def conductance(kind):
    """Conductance per um of width of one switch device, gate at its on rail, against channel voltage."""
    lines = [header(f"{kind} switch conductance")]
    lines += [f"vdd vdd 0 {VDD}", "vin a 0 0", f"vdelta b a {DELTA}"]
    for index, length in enumerate(SWITCH_LENGTHS):
        lines.append(f"vp{index} b c{index} 0")
        if kind == "nmos":
            lines.append(f"xm{index} c{index} vdd a 0 sg13_lv_nmos w={WIDTH}u l={length}u ng=1 m=1")
        else:
            lines.append(f"xm{index} c{index} 0 a vdd sg13_lv_pmos w={WIDTH}u l={length}u ng=1 m=1")
    currents = " ".join(f"i(vp{index})" for index in range(len(SWITCH_LENGTHS)))
    lines += [".control", f"dc vin 0 {VDD - DELTA:.3f} 5m", f"wrdata {kind}_ron.data {currents}",
              ".endc", ".end"]
    voltage, current = columns(run(f"{kind}_ron", "\n".join(lines) + "\n"), len(SWITCH_LENGTHS))
    return voltage + DELTA / 2, np.abs(current) / DELTA / WIDTH


def gate_resistance(voltage, gn, gp, wn, wp, span):
    inside = np.abs(voltage - VCM) <= span + 1e-9
    return 1.0 / np.min(wn * gn[inside] + wp * gp[inside])


def smallest_gate(voltage, gn, gp, span, limit):
    """Pair of widths (NMOS, PMOS) with the least total width that meets the limit."""
    widths = FINGER * np.arange(FINGERS_MAX + 1)
    best = None
    for wn in widths:
        for wp in widths:
            if wn + wp == 0 or (best and wn + wp >= best[0] + best[1]):
                continue
            if gate_resistance(voltage, gn, gp, wn, wp, span) <= limit:
                best = (wn, wp)
    return best


def smallest_single(voltage, g, level, limit):
    widths = FINGER * np.arange(1, FINGERS_MAX + 1)
    conductance_at = float(np.interp(level, voltage, g))
    for width in widths:
        if 1.0 / (width * conductance_at) <= limit:
            return width
    return None


def verify(length, wn, wp, span):
    """Direct simulation of the chosen gate over the span, as a check on the width scaling."""
    lines = [header(f"transmission gate L = {length} um"), f"vdd vdd 0 {VDD}", "vin a 0 0",
             f"vdelta b a {DELTA}", "vp b c 0"]
    if wn > 0:
        lines.append(f"xn c vdd a 0 sg13_lv_nmos w={wn}u l={length}u ng={round(wn / FINGER)} m=1")
    if wp > 0:
        lines.append(f"xp c 0 a vdd sg13_lv_pmos w={wp}u l={length}u ng={round(wp / FINGER)} m=1")
    name = f"gate_{str(length).replace('.', 'p')}_{span * 100:.0f}"
    lines += [".control", f"dc vin {VCM - span:.3f} {VCM + span - DELTA:.3f} 5m", f"wrdata {name}.data i(vp)",
              ".endc", ".end"]
    _, current = columns(run(name, "\n".join(lines) + "\n"), 1)
    return float(np.max(DELTA / np.abs(current)))


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text(SPICEINIT)

    print(f"slow_cold: {PROCESS}, VDD = {VDD} V, {TEMP} C, VCM = {VCM} V, W = {WIDTH} um")
    print()
    print(f"threshold, |Id| = 100 nA x W/L at |Vds| = {VDS_LINEAR * 1000:.0f} mV")
    print("| L (um) | NMOS Vth (V) | PMOS Vth (V) |")
    print("|---|---|---|")
    for length, vn, vp in zip(THRESHOLD_LENGTHS, thresholds("nmos"), thresholds("pmos")):
        print(f"| {length:g} | {vn:.3f} | {vp:.3f} |")

    voltage, gn = conductance("nmos")
    _, gp = conductance("pmos")
    print()
    print("switch resistance per device at W = 1 um (kohm), gate at the on rail")
    points = [VCM - 0.35, VCM - 0.25, VCM, VCM + 0.25, VCM + 0.35]
    print("| L (um) | device | " + " | ".join(f"{point:.2f} V" for point in points) + " |")
    print("|---|---|" + "---|" * len(points))
    for index, length in enumerate(SWITCH_LENGTHS):
        for name, g in (("NMOS", gn), ("PMOS", gp)):
            cells = []
            for point in points:
                value = 1e-3 / float(np.interp(point, voltage, g[:, index]))
                cells.append(f"{value:.1f}" if value < 1000 else "off")
            print(f"| {length:g} | {name} | " + " | ".join(cells) + " |")

    print()
    print(f"smallest transmission gate (widths in um, {FINGER:g} um fingers), worst resistance from a direct run")
    print("| L (um) | switch | span | limit (kohm) | NMOS W | PMOS W | worst (kohm) |")
    print("|---|---|---|---|---|---|---|")
    for index, length in enumerate(SWITCH_LENGTHS):
        for name, span, limit in LIMITS:
            pair = smallest_gate(voltage, gn[:, index], gp[:, index], span, limit)
            if pair is None:
                print(f"| {length:g} | {name} | +-{span} V | {limit / 1e3:g} | - | - "
                      f"| not met below {FINGERS_MAX * FINGER:g} um |")
                continue
            worst = verify(length, pair[0], pair[1], span)
            flag = "" if worst <= limit * 1.005 else " (over)"
            print(f"| {length:g} | {name} | +-{span} V | {limit / 1e3:g} | {pair[0]:g} | {pair[1]:g} "
                  f"| {worst / 1e3:.2f}{flag} |")

    print()
    print(f"single-device switches below 1.5 kohm (widths in um, {FINGER:g} um fingers)")
    cases = [
        ("NMOS to VREFN", gn, VCM - 0.25),
        ("PMOS to VREFP", gp, VCM + 0.25),
        ("NMOS to VCMI", gn, VCMI),
    ]
    print("| L (um) | " + " | ".join(f"{name} ({level:.3f} V)" for name, _, level in cases) + " |")
    print("|---|" + "---|" * len(cases))
    for index, length in enumerate(SWITCH_LENGTHS):
        cells = []
        for _, g, level in cases:
            width = smallest_single(voltage, g[:, index], level, 1500.0)
            cells.append(f"{width:g}" if width else "-")
        print(f"| {length:g} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
