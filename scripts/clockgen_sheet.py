"""Writes xschem/clockgen.sch from the gate list, or checks a netlist of it.

    python3 scripts/clockgen_sheet.py                   writes the sheet
    python3 scripts/clockgen_sheet.py --check NETLIST   compares xschem's netlist with the gate list

Gates stand in one row, signal left to right, VDD rail on top and VSS rail at
the bottom. Every net that joins two gates runs on its own track above the VDD
rail, and only ports carry pins or labels.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from clockgen_cells import PORTS_IN, PORTS_OUT, devices, gates  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "xschem/clockgen.sch"

COLUMN = 240
VDD_Y = 0
VSS_Y = 900
OUT_Y = 450
PMOS_ROWS = [100, 220, 340]
NMOS_ROWS = [540, 660, 780]
TRACK_Y0 = -60
TRACK_PITCH = 20
RAILS = {"VDD", "VSS"}


class Sheet:
    def __init__(self):
        self.wires = []
        self.items = []
        self.labels = 0
        self.taps = {}
        self.rail_taps = {"VDD": [], "VSS": []}

    def wire(self, points, net):
        for (x1, y1), (x2, y2) in zip(points[:-1], points[1:]):
            if (x1, y1) != (x2, y2):
                self.wires.append((x1, y1, x2, y2, net))

    def device(self, row, x, y, note):
        name, kind, drain, gate, source, w, l = row
        if kind == "c":
            self.items.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                              f"{{name={name} model=cap_cmim w={w}e-6 l={w}e-6 m=1 spiceprefix=X}}")
            self.items.append(f"T {{{note}}} {x + 15} {y + 40} 0 0 0.12 0.12 {{}}")
            return
        model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
        fingers = max(1, round(w / 2.0 + 0.49))
        self.items.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} l={l:g}u w={w:g}u ng={fingers} m=1 model={model} spiceprefix=X}}")
        self.labels += 1
        bulk = "VDD" if kind == "p" else "VSS"
        self.items.append(f"C {{lab_pin.sym}} {x + 20} {y} 0 1 {{name=l{self.labels} lab={bulk}}}")
        self.items.append(f"T {{{note}}} {x + 31} {y - 50} 0 0 0.12 0.12 {{}}")

    def tap(self, net, x, y):
        """vertical from the track of net down to (x, y)"""
        self.taps.setdefault(net, []).append((x, y))

    def rail(self, net, x, y):
        rail_y = VDD_Y if net == "VDD" else VSS_Y
        self.wire([(x, y), (x, rail_y)], net)
        self.rail_taps[net].append(x)


def gate_columns(gate):
    return {"inv": 1, "cap": 1, "tg": 3, "nand": len(gate.inputs), "nor": len(gate.inputs),
            "aoi": 3, "oai": 3}[gate.kind]


def draw_gate(sheet, gate, rows, x0, notes):
    """places the devices of one gate from column x0; returns the x of its output"""
    xs = [x0 + COLUMN * column for column in range(gate_columns(gate))]
    right = xs[-1] + 100
    out = gate.out
    out_points = []

    def place(row, x, y, note):
        sheet.device(row, x, y, note)
        return row

    def to_out(x, y):
        sheet.wire([(x, y), (x, OUT_Y)], out)
        out_points.append(x)

    def gate_input(net, x, ys):
        for y in ys:
            sheet.tap(net, x - 20, y)

    if gate.kind == "inv":
        p, n = rows
        place(p, xs[0], PMOS_ROWS[0], notes[0])
        place(n, xs[0], NMOS_ROWS[0], notes[1])
        sheet.rail(p[4], xs[0] + 20, PMOS_ROWS[0] - 30)
        to_out(xs[0] + 20, PMOS_ROWS[0] + 30)
        to_out(xs[0] + 20, NMOS_ROWS[0] - 30)
        sheet.rail(n[4], xs[0] + 20, NMOS_ROWS[0] + 30)
        gate_input(gate.inputs[0], xs[0], [PMOS_ROWS[0], NMOS_ROWS[0]])
    elif gate.kind == "cap":
        (c,) = rows
        place(c, xs[0], NMOS_ROWS[0], notes[0])
        to_out(xs[0], NMOS_ROWS[0] - 30)
        sheet.rail("VSS", xs[0], NMOS_ROWS[0] + 30)
        right = xs[0] + 100
    elif gate.kind == "tg":
        n, p = rows
        signal, gate_n, gate_p = gate.inputs
        place(n, xs[0], NMOS_ROWS[0], notes[0])
        place(p, xs[1], PMOS_ROWS[1], notes[1])
        to_out(xs[0] + 20, NMOS_ROWS[0] - 30)
        to_out(xs[1] + 20, PMOS_ROWS[1] + 30)
        gate_input(gate_n, xs[0], [NMOS_ROWS[0]])
        gate_input(gate_p, xs[1], [PMOS_ROWS[1]])
        lane = xs[2] - 20
        sheet.tap(signal, lane, PMOS_ROWS[1] - 30)
        sheet.tap(signal, lane, NMOS_ROWS[0] + 30)
        sheet.wire([(lane, PMOS_ROWS[1] - 30), (xs[1] + 20, PMOS_ROWS[1] - 30)], signal)
        sheet.wire([(lane, NMOS_ROWS[0] + 30), (xs[0] + 20, NMOS_ROWS[0] + 30)], signal)
    elif gate.kind in ("nand", "nor"):
        k = len(gate.inputs)
        parallel, series = (rows[:k], rows[k:])
        parallel_rows = PMOS_ROWS if gate.kind == "nand" else NMOS_ROWS
        series_rows = NMOS_ROWS if gate.kind == "nand" else PMOS_ROWS
        parallel_y = parallel_rows[0]
        for j, row in enumerate(parallel):
            place(row, xs[j], parallel_y, notes[j])
            if gate.kind == "nand":
                sheet.rail("VDD", xs[j] + 20, parallel_y - 30)
                to_out(xs[j] + 20, parallel_y + 30)
            else:
                to_out(xs[j] + 20, parallel_y - 30)
                sheet.rail("VSS", xs[j] + 20, parallel_y + 30)
        for j, row in enumerate(series):
            y = series_rows[j]
            place(row, xs[j], y, notes[k + j])
            if gate.kind == "nand":
                if j == 0:
                    to_out(xs[0] + 20, y - 30)
                if j == k - 1:
                    sheet.rail("VSS", xs[j] + 20, y + 30)
                else:
                    node = row[4]
                    sheet.wire([(xs[j] + 20, y + 30), (xs[j] + 20, y + 40), (xs[j + 1] + 20, y + 40),
                                (xs[j + 1] + 20, series_rows[j + 1] - 30)], node)
            else:
                if j == 0:
                    sheet.rail("VDD", xs[0] + 20, y - 30)
                if j == k - 1:
                    to_out(xs[j] + 20, y + 30)
                else:
                    node = row[2]
                    sheet.wire([(xs[j] + 20, y + 30), (xs[j] + 20, y + 40), (xs[j + 1] + 20, y + 40),
                                (xs[j + 1] + 20, series_rows[j + 1] - 30)], node)
        for j, net in enumerate(gate.inputs):
            gate_input(net, xs[j], [parallel_y if gate.kind == "nand" else series_rows[j],
                                    series_rows[j] if gate.kind == "nand" else parallel_y])
    elif gate.kind in ("aoi", "oai"):
        single, first, second = gate.inputs
        if gate.kind == "aoi":
            n_single, n_first, n_second, p_single, p_first, p_second = rows
            place(n_single, xs[0], NMOS_ROWS[0], notes[0])
            place(n_first, xs[1], NMOS_ROWS[1], notes[1])
            place(n_second, xs[2], NMOS_ROWS[1], notes[2])
            place(p_single, xs[0], PMOS_ROWS[0], notes[3])
            place(p_first, xs[1], PMOS_ROWS[0], notes[4])
            place(p_second, xs[2], PMOS_ROWS[1], notes[5])
            to_out(xs[0] + 20, NMOS_ROWS[0] - 30)
            middle = n_single[4]
            sheet.wire([(xs[0] + 20, NMOS_ROWS[0] + 30), (xs[0] + 20, NMOS_ROWS[0] + 40),
                        (xs[1] + 20, NMOS_ROWS[0] + 40)], middle)
            sheet.wire([(xs[1] + 20, NMOS_ROWS[0] + 40), (xs[2] + 20, NMOS_ROWS[0] + 40)], middle)
            sheet.wire([(xs[1] + 20, NMOS_ROWS[0] + 40), (xs[1] + 20, NMOS_ROWS[1] - 30)], middle)
            sheet.wire([(xs[2] + 20, NMOS_ROWS[0] + 40), (xs[2] + 20, NMOS_ROWS[1] - 30)], middle)
            sheet.rail("VSS", xs[1] + 20, NMOS_ROWS[1] + 30)
            sheet.rail("VSS", xs[2] + 20, NMOS_ROWS[1] + 30)
            sheet.rail("VDD", xs[0] + 20, PMOS_ROWS[0] - 30)
            to_out(xs[0] + 20, PMOS_ROWS[0] + 30)
            sheet.rail("VDD", xs[1] + 20, PMOS_ROWS[0] - 30)
            sheet.wire([(xs[1] + 20, PMOS_ROWS[0] + 30), (xs[1] + 20, PMOS_ROWS[0] + 40),
                        (xs[2] + 20, PMOS_ROWS[0] + 40), (xs[2] + 20, PMOS_ROWS[1] - 30)], p_first[2])
            to_out(xs[2] + 20, PMOS_ROWS[1] + 30)
            gate_input(single, xs[0], [PMOS_ROWS[0], NMOS_ROWS[0]])
            gate_input(first, xs[1], [PMOS_ROWS[0], NMOS_ROWS[1]])
            gate_input(second, xs[2], [PMOS_ROWS[1], NMOS_ROWS[1]])
        else:
            p_single, p_first, p_second, n_single, n_first, n_second = rows
            place(p_single, xs[0], PMOS_ROWS[0], notes[0])
            place(p_first, xs[1], PMOS_ROWS[1], notes[1])
            place(p_second, xs[2], PMOS_ROWS[1], notes[2])
            place(n_single, xs[0], NMOS_ROWS[0], notes[3])
            place(n_first, xs[1], NMOS_ROWS[0], notes[4])
            place(n_second, xs[2], NMOS_ROWS[1], notes[5])
            sheet.rail("VDD", xs[0] + 20, PMOS_ROWS[0] - 30)
            middle = p_single[2]
            sheet.wire([(xs[0] + 20, PMOS_ROWS[0] + 30), (xs[0] + 20, PMOS_ROWS[0] + 40),
                        (xs[1] + 20, PMOS_ROWS[0] + 40)], middle)
            sheet.wire([(xs[1] + 20, PMOS_ROWS[0] + 40), (xs[2] + 20, PMOS_ROWS[0] + 40)], middle)
            sheet.wire([(xs[1] + 20, PMOS_ROWS[0] + 40), (xs[1] + 20, PMOS_ROWS[1] - 30)], middle)
            sheet.wire([(xs[2] + 20, PMOS_ROWS[0] + 40), (xs[2] + 20, PMOS_ROWS[1] - 30)], middle)
            to_out(xs[1] + 20, PMOS_ROWS[1] + 30)
            to_out(xs[2] + 20, PMOS_ROWS[1] + 30)
            to_out(xs[0] + 20, NMOS_ROWS[0] - 30)
            sheet.rail("VSS", xs[0] + 20, NMOS_ROWS[0] + 30)
            to_out(xs[1] + 20, NMOS_ROWS[0] - 30)
            sheet.wire([(xs[1] + 20, NMOS_ROWS[0] + 30), (xs[1] + 20, NMOS_ROWS[0] + 40),
                        (xs[2] + 20, NMOS_ROWS[0] + 40), (xs[2] + 20, NMOS_ROWS[1] - 30)], n_first[4])
            sheet.rail("VSS", xs[2] + 20, NMOS_ROWS[1] + 30)
            gate_input(single, xs[0], [PMOS_ROWS[0], NMOS_ROWS[0]])
            gate_input(first, xs[1], [PMOS_ROWS[1], NMOS_ROWS[0]])
            gate_input(second, xs[2], [PMOS_ROWS[1], NMOS_ROWS[1]])

    # output bus, split at every drain
    stops = sorted(set(out_points + [right]))
    sheet.wire([(x, OUT_Y) for x in stops], out)
    return right


def device_notes(gate, count):
    """one short sizing reason per device"""
    if gate.kind in ("inv", "cap"):
        return [gate.note] * count
    if gate.kind == "tg":
        return [gate.note, "pmos half, same width"]
    notes = []
    k = len(gate.inputs)
    for index in range(count):
        if index == 0:
            notes.append(gate.note)
        elif gate.kind in ("nand", "nor") and index >= k:
            notes.append(f"stack of {k}, wider")
        else:
            notes.append("as its neighbour")
    return notes


def group_rows(design):
    rows = devices(design)
    sizes = {"inv": lambda g: 2, "cap": lambda g: 1, "tg": lambda g: 2,
             "nand": lambda g: 2 * len(g.inputs), "nor": lambda g: 2 * len(g.inputs),
             "aoi": lambda g: 6, "oai": lambda g: 6}
    grouped, start = [], 0
    for gate in design:
        size = sizes[gate.kind](gate)
        grouped.append(rows[start:start + size])
        start += size
    return grouped


def write_sheet():
    design = gates()
    sheet = Sheet()
    x = 0
    outputs = {}
    for gate, rows in zip(design, group_rows(design)):
        x += 80
        right = draw_gate(sheet, gate, rows, x, device_notes(gate, len(rows)))
        outputs.setdefault(gate.out, []).append(right)
        x = right + 60

    # tracks: every net with taps, or driven at two places, or a port used inside
    nets_on_tracks = sorted(set(sheet.taps) | {net for net, places in outputs.items() if len(places) > 1},
                            key=lambda net: min([tap[0] for tap in sheet.taps.get(net, [])] + outputs.get(net, [])))
    pins = []
    for index, net in enumerate(nets_on_tracks):
        y = TRACK_Y0 - TRACK_PITCH * index
        stops = [tap[0] for tap in sheet.taps.get(net, [])] + outputs.get(net, [])
        columns = {}
        for tap_x, tap_y in sheet.taps.get(net, []):
            columns.setdefault(tap_x, []).append(tap_y)
        for tap_x, tap_ys in columns.items():
            sheet.wire([(tap_x, y)] + [(tap_x, tap_y) for tap_y in sorted(set(tap_ys))], net)
        for out_x in outputs.get(net, []):
            sheet.wire([(out_x, y), (out_x, OUT_Y)], net)
        if net in PORTS_IN:
            stops.append(-200)
            pins.append(("ipin", net, -200, y))
        sheet.wire([(stop, y) for stop in sorted(set(stops))], net)
    for net, places in outputs.items():
        if net in PORTS_OUT:
            pins.append(("opin", net, places[0], OUT_Y))

    # rails, split at every tap
    for net, rail_y in (("VDD", VDD_Y), ("VSS", VSS_Y)):
        stops = sorted(set(sheet.rail_taps[net] + [-200, x]))
        sheet.wire([(stop, rail_y) for stop in stops], net)
        pins.append(("iopin", net, -200, rail_y))

    # xschem orders the subcircuit ports as the pins stand in the file
    order = ["VDD", "VSS"] + PORTS_IN + PORTS_OUT
    pins.sort(key=lambda pin: order.index(pin[1]))
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for x1, y1, x2, y2, net in sheet.wires:
        lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
    for number, (kind, net, pin_x, pin_y) in enumerate(pins, start=1):
        lines.append(f"C {{{kind}.sym}} {pin_x} {pin_y} 0 {1 if kind == 'ipin' or kind == 'iopin' else 0} "
                     f"{{name=p{number} lab={net}}}")
    lines += sheet.items
    top = TRACK_Y0 - TRACK_PITCH * len(nets_on_tracks) - 80
    header = [
        "generated by scripts/clockgen_sheet.py from the gate list in scripts/clockgen_cells.py; edit those and rerun it",
        "delayed phases lag the early ones by the cdb ramp; the next phase starts once every delayed pmos complement is off",
        "early and delayed copies of a phase rise together; TZ and TH must not change while P1D is high",
    ]
    for index, text in enumerate(header):
        lines.append(f"T {{{text}}} -200 {top - 60 * index} 0 0 0.4 0.4 {{}}")
    SHEET.write_text("\n".join(lines) + "\n")
    print(f"wrote {SHEET.relative_to(ROOT)}: {len(devices(design))} devices, {len(nets_on_tracks)} tracks")


def parse_netlist(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        name = fields[0][1:].upper()
        if "cap_cmim" in fields:
            found[name] = ("c", fields[1:3], None)
        else:
            model = fields[5]
            sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
            found[name] = (model, fields[1:5], (sizes["w"], sizes["l"], sizes["ng"]))
    return found


def check(path):
    """every device of the gate list, on the same nets up to renaming of internal ones"""
    design = gates()
    expected = {}
    for name, kind, drain, gate, source, w, l in devices(design):
        if kind == "c":
            expected[name] = ("c", [drain, source], None)
        else:
            model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
            bulk = "VDD" if kind == "p" else "VSS"
            fingers = max(1, round(w / 2.0 + 0.49))
            expected[name] = (model, [drain, gate, source, bulk], (f"{w:g}u", f"{l:g}u", str(fingers)))
    found = parse_netlist(Path(path).read_text())
    problems = []
    if set(found) != set(expected):
        problems.append(f"devices differ: missing {sorted(set(expected) - set(found))}, "
                        f"extra {sorted(set(found) - set(expected))}")
    mapping, reverse = {}, {}
    ports = set(PORTS_IN + PORTS_OUT) | RAILS
    for name in sorted(set(found) & set(expected)):
        model_e, nets_e, size_e = expected[name]
        model_f, nets_f, size_f = found[name]
        if model_e != model_f or size_e != size_f:
            problems.append(f"{name}: {model_f} {size_f} where {model_e} {size_e}")
        for mine, theirs in zip(nets_e, nets_f):
            if mine in ports and mine.upper() != theirs.upper():
                problems.append(f"{name}: port {mine} drawn on {theirs}")
            if mapping.setdefault(mine, theirs.upper()) != theirs.upper():
                problems.append(f"{name}: net {mine} is both {mapping[mine]} and {theirs}")
            if reverse.setdefault(theirs.upper(), mine) != mine:
                problems.append(f"{name}: drawn net {theirs} joins {reverse[theirs.upper()]} and {mine}")
    subckt = re.search(r"^\.subckt clockgen (.*)$", Path(path).read_text(), re.M | re.I)
    if subckt is None:
        problems.append("no .subckt clockgen line")
    else:
        text = Path(path).read_text()
        header = re.search(r"^\.subckt clockgen (.*?)\n(?!\+)", text, re.M | re.S | re.I).group(1)
        drawn = header.replace("\n+", " ").split()
        if [port.upper() for port in drawn] != [port.upper() for port in ["VDD", "VSS"] + PORTS_IN + PORTS_OUT]:
            problems.append(f"ports in another order: {' '.join(drawn)}")
    for problem in problems:
        print(problem)
    print(f"{len(found)} devices, {'matches' if not problems else 'DIFFERS FROM'} the gate list")
    return 1 if problems else 0


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--check":
        sys.exit(check(sys.argv[2]))
    write_sheet()
