import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from draw import Mos, box, device, label, open_layout, output_path, tap, via, wire, write  # noqa: E402

# floorplan, um; the cell is mirrored about x = 0, the A half (OUTP) on the left
NMOS_Y = 0.0
PMOS_Y = 6.4
CAP_Y = 13.3
CAP_SIDE = 8.11
CAP_GAP = 0.8

# distance from the axis to each gate's p-channel device; its n-channel device lines up with the outer strips
GATE_COLUMNS = {"2": 1.2, "4": 4.2, "3": 7.2, "1": 10.2}
KILL_COLUMNS = {"net2": 13.2, "net1": 15.0, "out": 16.8}

TRACKS = {"vcm": 2.6, "net1": 3.2, "out": 3.8, "net2": 4.4, "cmc": 5.0, "vbcm": 5.6}
CLOCK_TRACKS = {"P1": -1.0, "P2": -1.6, "PK": -2.2, "P1B": 8.4, "P2B": 9.0}

# transmission gates: outer pair of strips, inner strip, clock phase
GATES = {"1": ("out", "net1", "1"), "2": ("cmc", "net2", "1"), "3": ("vcm", "net1", "2"), "4": ("net2", "vbcm", "2")}

layout, top = open_layout("cmfb")
names = {-1: {"out": "OUTP", "net1": "net1", "net2": "net2"}, 1: {"out": "OUTN", "net1": "net3", "net2": "net4"}}
points = {}


def place(kind, w, l, ng, inner, y, side):
    width = ng * (l + 0.38) + 0.3
    if side < 0:
        return Mos(top, kind, w, l, ng, -inner - width, y)
    return Mos(top, kind, w, l, ng, inner, y, mirror=True)


def connect(net, side, x):
    key = names[side].get(net, net.upper())
    points.setdefault((key, TRACKS[net]), []).append(x)


clock_points = {}

# switches
for side in (-1, 1):
    for name, inner in GATE_COLUMNS.items():
        outer_net, inner_net, phase = GATES[name]
        pmos = place("pmos", 2, 0.5, 2, inner, PMOS_Y, side)
        nmos = place("nmos", 1, 0.5, 1, inner + 0.88, NMOS_Y, side)
        pmos_strap = pmos.gate_bus("top")
        nmos_strap = nmos.gate_bus("bottom")
        for x in nmos.strips:
            box(top, "Metal1", x - 0.08, nmos.top, x + 0.08, PMOS_Y)
        inner_strip = pmos.strips[2]
        box(top, "Metal1", inner_strip - 0.08, TRACKS[outer_net], inner_strip + 0.08, PMOS_Y)
        for x, net in ((pmos.strips[0], outer_net), (pmos.strips[1], inner_net), (inner_strip, outer_net)):
            pmos.contacts([x], TRACKS[net])
            connect(net, side, x)
        nmos_gate = sum(nmos.gates[0]) / 2
        pmos_gate = sum(pmos.gates[0]) / 2
        clock_points.setdefault(f"P{phase}", []).append(nmos_gate)
        clock_points.setdefault(f"P{phase}B", []).append(pmos_gate)
        box(top, "Metal1", nmos_gate - 0.08, CLOCK_TRACKS[f"P{phase}"], nmos_gate + 0.08, nmos_strap)
        via(top, nmos_gate, CLOCK_TRACKS[f"P{phase}"], "Metal1", "Metal2")
        box(top, "Metal1", pmos_gate - 0.08, pmos_strap, pmos_gate + 0.08, CLOCK_TRACKS[f"P{phase}B"])
        via(top, pmos_gate, CLOCK_TRACKS[f"P{phase}B"], "Metal1", "Metal2")

    # reset switches to VCM
    for net, inner in KILL_COLUMNS.items():
        width = 2 if net == "out" else 0.5
        kill = place("nmos", width, 0.3, 1, inner, NMOS_Y, side)
        strap = kill.gate_bus("bottom")
        for x, strip_net in ((kill.strips[0], net), (kill.strips[1], "vcm")):
            box(top, "Metal1", x - 0.08, kill.top, x + 0.08, TRACKS[strip_net])
            kill.contacts([x], TRACKS[strip_net])
            connect(strip_net, side, x)
        gate = sum(kill.gates[0]) / 2
        clock_points.setdefault("PK", []).append(gate)
        box(top, "Metal1", gate - 0.08, CLOCK_TRACKS["PK"], gate + 0.08, strap)
        via(top, gate, CLOCK_TRACKS["PK"], "Metal1", "Metal2")

# CMC reset switch on the axis
common_kill = Mos(top, "nmos", 1, 0.3, 1, -0.49, NMOS_Y)
strap = common_kill.gate_bus("bottom")
for x, net in ((common_kill.strips[0], "cmc"), (common_kill.strips[1], "vcm")):
    box(top, "Metal1", x - 0.08, common_kill.top, x + 0.08, TRACKS[net])
    common_kill.contacts([x], TRACKS[net])
    connect(net, 1, x)
clock_points["PK"].append(0.0)
box(top, "Metal1", -0.08, CLOCK_TRACKS["PK"], 0.08, strap)
via(top, 0.0, CLOCK_TRACKS["PK"], "Metal1", "Metal2")

# capacitors: CRA CSA | CSB CRB, the two CMC plates abutting on the axis
cap_x = {"CS": 0.6, "CR": 0.6 + CAP_SIDE + 1.2 + CAP_GAP}
island_y = CAP_Y - 0.9
for side in (-1, 1):
    for name, inner in cap_x.items():
        x0 = inner if side > 0 else -inner - CAP_SIDE
        device(top, "cmim", x0, CAP_Y + 0.6, w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    # top plates through TopVia1 islands below the capacitors: OUTP on CS, net1 on CR
    for net, x in (("out", side * 5.0), ("net1", side * 15.0)):
        box(top, "Metal5", x - 0.31, island_y - 0.31, x + 0.31, island_y + 0.31)
        box(top, "TopVia1", x - 0.21, island_y - 0.21, x + 0.21, island_y + 0.21)
        box(top, "TopMetal1", x - 1.0, island_y - 0.65, x + 1.0, CAP_Y + 2.0)
        via(top, x, island_y, "Metal3", "Metal5")
        via(top, x, TRACKS[net], "Metal2", "Metal3")
        wire(top, "Metal3", [(x, TRACKS[net]), (x, island_y)])
        connect(net, side, x)
    x = side * 12.0
    via(top, x, CAP_Y + 1.0, "Metal3", "Metal5")
    via(top, x, TRACKS["net2"], "Metal2", "Metal3")
    wire(top, "Metal3", [(x, TRACKS["net2"]), (x, CAP_Y + 1.0)])
    connect("net2", side, x)
via(top, 0.0, CAP_Y + 1.0, "Metal3", "Metal5")
via(top, 0.0, TRACKS["cmc"], "Metal2", "Metal3")
wire(top, "Metal3", [(0.0, TRACKS["cmc"]), (0.0, CAP_Y + 1.0)])
connect("cmc", 1, 0.0)

# signal and clock tracks
for (net, y), xs in points.items():
    wire(top, "Metal2", [(min(xs) - 0.15, y), (max(xs) + 0.15, y)], 0.3)
for net, xs in clock_points.items():
    wire(top, "Metal2", [(min(xs) - 0.15, CLOCK_TRACKS[net]), (max(xs) + 0.15, CLOCK_TRACKS[net])], 0.3)
    label(top, "Metal2", min(xs), CLOCK_TRACKS[net], net)
for net, text, x in (("out", "OUTP", -5.0), ("out", "OUTN", 5.0), ("cmc", "CMC", 0.0), ("vcm", "VCM", 0.0),
                     ("vbcm", "VBCM", 0.0)):
    label(top, "Metal2", x, TRACKS[net], text)

# PKB drives nothing here; its label sits on a metal piece of its own
box(top, "Metal2", -0.5, CLOCK_TRACKS["PK"] - 0.75, 0.5, CLOCK_TRACKS["PK"] - 0.45)
label(top, "Metal2", 0.0, CLOCK_TRACKS["PK"] - 0.6, "PKB")

# substrate and well ties
tap(top, "ptap1", -18.2, NMOS_Y - 4.0, 36.4, 1.0)
label(top, "Metal1", 0.0, NMOS_Y - 3.5, "VSS")
box(top, "NWell", -13.8, PMOS_Y - 0.5, 13.8, PMOS_Y + 5.5)
tap(top, "ntap1", -12.5, PMOS_Y + 3.2, 25.0, 1.0)
label(top, "Metal1", 0.0, PMOS_Y + 3.7, "VDD")

write(layout, top, output_path("cmfb"))
