import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw

NETLIST = "build/xschem/sc1.spice"

# device row
ROW_Y = 2.0
TAP_Y = 0.0
TAP_HEIGHT = 0.78
VSS_RAIL_Y = -0.8
VDD_RAIL_Y = -1.8
RAIL_WIDTH = 0.6
EDGE = 1.5
DEVICE_GAP = 1.4
REGION_GAP = 2.4
STUB_OUT = 0.4
STUB_WIDTH = 0.26
# the gate's via stack stands above its strap, clear of the strip contacts on short fingers
GATE_RISE = 0.3

# channel of Metal3 tracks, bottom first
CHANNEL_Y = ROW_Y + 4.0 + 1.2
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
TRACKS = [
    "GB", "P1", "P2", "PK", "R", "RB", "P1D", "P1DB", "P2D", "P2DB",
    "P1DI", "P1DIB", "P1DZ", "P1DZB", "P1DM", "P1DMB", "P1DH", "P1DHB",
    "P2DP", "P2DPB", "P2DN", "P2DNB", "VREFP", "X2", "IN", "GA", "A2P", "A2N", "A1", "BP", "BN",
    "OUTN", "VCMI", "VGN", "VCM", "VGP", "VREFN", "OUTP",
]
SIDED = {"GB", "X2", "IN", "GA", "A1"}

# buses that gather the array's lanes above the channel, bottom first; the virtual grounds
# keep to the ends with a free slot beside them, because their coupling loads the OTA input
COLLECT = ["VGN", None, "A2P", "A2N", "A1P", "A1N", "BP", "BN", "OUTN", "OUTP", None, "VGP"]
COLLECT_GAP = 1.6
DROP_STEP = 1.0

# capacitor array: 0.25 pF units, six by two inside a ring of dummies
UNIT = 12.86
PLATE_MARGIN = 0.6
COLUMN_GAP = 4.4
ROW_GAP = 1.0
ARRAY_GAP = 3.0
COLUMN_PITCH = UNIT + 2 * PLATE_MARGIN + COLUMN_GAP
ROW_PITCH = UNIT + 2 * PLATE_MARGIN + ROW_GAP
CORE = [
    ["XCI1P", "XCI1N", "XCU2N", "XCU2P", "XCI2P", "XCI2N"],
    ["XCI3N", "XCI3P", "XCU1P", "XCU1N", "XCI4N", "XCI4P"],
]
# the dummies' shorted plates join a TopMetal1 ring just outside the array, which drops to the VSS
# rail right of the array: a floating dummy leaves a node that only capacitors reach
RING_OFFSET = 2.6  # inner edge 1.78 um from the MIM, 1.65 um from the PCell's own TopMetal1 (TM1.b: 1.64)
RING_WIDTH = 1.64
RING_DROP_SHIFT = 4.0
ARRAY_COLUMNS, ARRAY_ROWS = 8, 4
# verticals in a column gap, measured from the left plate's edge
BOTTOM_PLATE_LANE = (0.85, 1.75)
TOP_PLATE_LANE = (3.45, 2.5)
LANE_WIDTH = 0.4

# left half, left to right; the right half is its mirror image (P and N exchanged)
PMOS_LEFT = ["XMI1PP", "XMI2PP", "XMRP1P", "XMRP2P", "XMZ1PP", "XMZ2PP", "XMH1P", "XMG1PP", "XMG2PP"]
NMOS_LEFT = ["XMG1PN", "XMG2PN", "XMKG1P", "XCGP", "XMG3P", "XMG4P", "XMKG2P",
             "XMI1PN", "XMI2PN", "XMZ1PN", "XMZ2PN", "XMRN1P", "XMRN2P", "XMKA1P", "XMKA2P",
             "XMB1P", "XMB2P", "XMKBP", "XMRP", "XMKVP", "XMH1N"]
CENTRE = ["XMRON", "XMROP"]
# XMH1P is a pmos and XMH1N an nmos, so each half keeps an empty slot where the other sits


def read_netlist(path):
    devices = {}
    with open(path) as netlist:
        lines = [line.strip() for line in netlist if line.startswith("X")]
    for line in lines:
        words = line.split()
        name = words[0]
        params = dict(word.split("=") for word in words if "=" in word)
        if "cap_cmim" in words:
            devices[name] = {"kind": "cmim", "nets": words[1:3], "w": float(params["w"]) * 1e6}
        else:
            model = next(word for word in words if word.startswith("sg13_lv_"))
            drain, gate, source, _ = words[1:5]
            devices[name] = {
                "kind": "nmos" if model.endswith("nmos") else "pmos",
                "nets": {"d": drain, "g": gate, "s": source},
                "w": float(params["w"].rstrip("u")), "l": float(params["l"].rstrip("u")), "ng": int(params["ng"]),
            }
    return devices


def twin(name):
    if name == "XMRP":
        return "XMRN"
    if name[-2:] in ("PN", "PP"):
        return name[:-2] + "N" + name[-1]
    return name[:-1] + "N"


def track_key(net):
    for key in SIDED:
        if net in (key + "P", key + "N"):
            return key
    return net


def mos_width(device):
    pitch = device["l"] + 2 * draw.GATE_CONTACT_GAP + draw.CONTACT_STRIP
    return device["ng"] * pitch + draw.CONTACT_STRIP + 2 * draw.CONTACT_OFFSET


CG_LEFT = 2.3
CG_RIGHT = 2.4


def slot_width(devices, name):
    if name is None:
        return 0.0
    device = devices[name]
    if device["kind"] == "cmim":
        return CG_LEFT + device["w"] + CG_RIGHT
    return mos_width(device)


class Sc1:
    def __init__(self):
        self.devices = read_netlist(NETLIST)
        self.layout, self.cell = draw.open_layout("sc1")
        self.points = {}
        self.stubs = []
        self.landings = []
        self.placed = []
        self.lanes = {}

    def track_y(self, net):
        return CHANNEL_Y + 0.4 + TRACK_PITCH * TRACKS.index(track_key(net))

    def connect(self, net, x, y, lower, stretch="y"):
        """Metal4 stub from a terminal at x, y up to its net's track."""
        top = self.track_y(net)
        if lower == "Metal5":
            draw.via(self.cell, x, y, "Metal4", "Metal5", stretch=stretch)
        else:
            draw.via(self.cell, x, y, lower, "Metal4", stretch=stretch)
        draw.wire(self.cell, "Metal4", [(x, y), (x, top)], STUB_WIDTH)
        draw.via(self.cell, x, top, "Metal3", "Metal4")
        self.points.setdefault(net, []).append(x)
        self.stubs.append((x, y, top))

    # switches

    def place_mos(self, name, x, mirror):
        device = self.devices[name]
        mos = draw.Mos(self.cell, device["kind"], device["w"], device["l"], device["ng"], x, ROW_Y, mirror=mirror)
        nets = device["nets"]
        if mos.finger >= 0.9:
            source_y, drain_y = ROW_Y + 0.25, mos.top - 0.25
        else:
            source_y = drain_y = ROW_Y + mos.finger / 2
        if device["ng"] == 1 and mos.finger >= 0.9:
            source_y = drain_y = ROW_Y + 0.5
        source_x = mos.left - STUB_OUT if not mirror else mos.right + STUB_OUT
        drain_x = mos.right + STUB_OUT if not mirror else mos.left - STUB_OUT
        for strips, y, stub_x in ((mos.sources, source_y, source_x), (mos.drains, drain_y, drain_x)):
            if stub_x < min(strips):
                extend = (min(strips) - 0.15 - stub_x + 0.145, 0.0)
            else:
                extend = (0.0, stub_x + 0.145 - max(strips) - 0.15)
            mos.rail(strips, y, extend=extend, width=0.24)
        gate_y = mos.gate_bus("top")
        if device["l"] < 0.3:
            for start, end in mos.gates:
                centre = (start + end) / 2
                draw.box(self.cell, "GatPoly", centre - 0.15, gate_y - 0.15, centre + 0.15, gate_y + 0.15)
        if mos.finger < 0.6:
            for x in mos.strips:
                draw.box(self.cell, "Metal1", x - 0.105, ROW_Y - 0.2, x + 0.105, mos.top)
        middle = mos.gates[len(mos.gates) // 2]
        self.connect(nets["s"], source_x, source_y, "Metal2")
        self.connect(nets["d"], drain_x, drain_y, "Metal2")
        gate_x = (middle[0] + middle[1]) / 2
        draw.box(self.cell, "Metal1", gate_x - 0.16, gate_y - 0.08, gate_x + 0.16, gate_y + GATE_RISE)
        self.connect(nets["g"], gate_x, gate_y + GATE_RISE, "Metal1", stretch="x")
        self.placed.append(name)
        return mos

    def place_cg(self, name, x, mirror):
        """Small resonator capacitor; its top plate leaves by TopMetal1 on the outer side and
        its bottom plate by Metal4 on the inner side, so the two terminals stay apart."""
        top_net, bottom_net = self.devices[name]["nets"]
        size = self.devices[name]["w"]
        origin = x + CG_LEFT if not mirror else x + CG_RIGHT
        draw.device(self.cell, "cmim", origin, ROW_Y, w=f"{size}u", l=f"{size}u")
        middle_y = ROW_Y + size / 2
        outer = -1 if not mirror else 1
        edge = origin if not mirror else origin + size
        via_x = edge + outer * (PLATE_MARGIN + 0.5 + 0.31)
        plate_edge = origin + size - 0.075 if not mirror else origin + 0.075
        draw.box(self.cell, "TopMetal1", via_x + outer * 0.63, middle_y - 0.82, plate_edge, middle_y + 0.82)
        draw.box(self.cell, "TopVia1", via_x - 0.21, middle_y - 0.21, via_x + 0.21, middle_y + 0.21)
        draw.box(self.cell, "Metal5", via_x - 0.31, middle_y - 1.2, via_x + 0.31, middle_y + 0.31)
        self.connect(top_net, via_x, middle_y - 0.85, "Metal5")
        inner_x = edge - outer * (size + 0.3)
        self.connect(bottom_net, inner_x, middle_y, "Metal5")
        self.placed.append(name)

    def place(self, name, x, mirror):
        if self.devices[name]["kind"] == "cmim":
            self.place_cg(name, x, mirror)
        else:
            self.place_mos(name, x, mirror)

    def place_half(self, names, x, mirror):
        """Left half from x; the right half lands on the mirror image of each slot."""
        for name in names:
            width = slot_width(self.devices, name)
            if not mirror and name != "XMH1N":
                self.place(name, x, False)
            if mirror and name != "XMH1P":
                self.place(twin(name) if name != "XMH1N" else name, 2 * self.axis - x - width, True)
            x += width + DEVICE_GAP
        return x - DEVICE_GAP

    def row_width(self, names):
        return sum(slot_width(self.devices, name) for name in names) + DEVICE_GAP * (len(names) - 1)

    def region(self, kind, x0, x1):
        if kind == "pmos":
            draw.box(self.cell, "NWell", x0 - 1.0, TAP_Y - 0.6, x1 + 1.0, ROW_Y + 3.0)
            draw.tap(self.cell, "ntap1", x0, TAP_Y, x1 - x0, TAP_HEIGHT)
            rail_y, top_metal = VDD_RAIL_Y, "Metal3"
        else:
            draw.tap(self.cell, "ptap1", x0, TAP_Y, x1 - x0, TAP_HEIGHT)
            rail_y, top_metal = VSS_RAIL_Y, "Metal2"
        count = max(1, int((x1 - x0) / 4.0))
        for index in range(count):
            x = x0 + (x1 - x0) * (index + 0.5) / count
            draw.via(self.cell, x, TAP_Y + TAP_HEIGHT / 2, "Metal1", top_metal, stretch="y")
            draw.wire(self.cell, top_metal, [(x, TAP_Y + TAP_HEIGHT / 2), (x, rail_y)], 0.3)

    def switches(self):
        pmos_width = self.row_width(PMOS_LEFT)
        nmos_width = self.row_width(NMOS_LEFT)
        centre_n, centre_p = CENTRE
        centre_width = slot_width(self.devices, centre_n) + slot_width(self.devices, centre_p) + 2.0
        pmos_x = EDGE
        nmos_x = pmos_x + pmos_width + REGION_GAP
        self.axis = nmos_x + nmos_width + REGION_GAP + centre_width / 2
        self.width = 2 * self.axis

        for mirror in (False, True):
            self.place_half(PMOS_LEFT, pmos_x, mirror)
            self.place_half(NMOS_LEFT, nmos_x, mirror)
        for x0, x1 in ((pmos_x, pmos_x + pmos_width), (nmos_x, nmos_x + nmos_width)):
            kind = "pmos" if x0 == pmos_x else "nmos"
            self.region(kind, x0, x1)
            self.region(kind, 2 * self.axis - x1, 2 * self.axis - x0)

        mos = self.place_mos(centre_n, self.axis - 1.0 - slot_width(self.devices, centre_n), False)
        self.region("nmos", mos.left, mos.right)
        mos = self.place_mos(centre_p, self.axis + 1.0, False)
        self.region("pmos", mos.left, mos.right)

    # capacitor array

    def array(self):
        columns, rows = ARRAY_COLUMNS, ARRAY_ROWS
        self.array_x = self.axis - (columns * COLUMN_PITCH - COLUMN_GAP) / 2 + PLATE_MARGIN
        self.array_y = self.bus_y(COLLECT[-1]) + ARRAY_GAP + PLATE_MARGIN
        for column in range(columns):
            for row in range(rows):
                x = self.array_x + column * COLUMN_PITCH
                y = self.array_y + row * ROW_PITCH
                draw.device(self.cell, "cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")
                if column in (0, columns - 1) or row in (0, rows - 1):
                    self.dummy(x, y, column, row, columns, rows)
                else:
                    self.unit(CORE[row - 1][column - 1], x, y, column)

    def dummy(self, x, y, column, row, columns, rows):
        """Dummy unit with its plates shorted on its outer side."""
        middle = UNIT / 2
        if row == rows - 1 or row == 0:
            sign = 1 if row == rows - 1 else -1
            edge = y + UNIT if sign > 0 else y
            via_x, via_y = x + middle, edge + sign * (PLATE_MARGIN + 0.4)
            draw.box(self.cell, "Metal5", via_x - 1.0, edge, via_x + 1.0, edge + sign * (PLATE_MARGIN + 1.0))
            draw.box(self.cell, "TopMetal1", via_x - 0.82, edge - sign * 0.5, via_x + 0.82, edge + sign * RING_OFFSET)
        else:
            sign = 1 if column == columns - 1 else -1
            edge = x + UNIT if sign > 0 else x
            via_x, via_y = edge + sign * (PLATE_MARGIN + 0.4), y + middle
            draw.box(self.cell, "Metal5", edge, via_y - 1.0, edge + sign * (PLATE_MARGIN + 1.0), via_y + 1.0)
            draw.box(self.cell, "TopMetal1", edge - sign * 0.5, via_y - 0.82, edge + sign * RING_OFFSET, via_y + 0.82)
        draw.box(self.cell, "TopVia1", via_x - 0.21, via_y - 0.21, via_x + 0.21, via_y + 0.21)

    def dummy_ring(self):
        """TopMetal1 ring through every dummy's via, and its drop to the VSS rail."""
        left = self.array_x - RING_OFFSET
        right = self.array_x + (ARRAY_COLUMNS - 1) * COLUMN_PITCH + UNIT + RING_OFFSET
        bottom = self.array_y - RING_OFFSET
        top = self.array_y + (ARRAY_ROWS - 1) * ROW_PITCH + UNIT + RING_OFFSET
        ring = [(left, bottom), (right, bottom), (right, top), (left, top), (left, bottom)]
        draw.wire(self.cell, "TopMetal1", ring, RING_WIDTH)
        # the drop passes right of the N half's resonator capacitor and its TopMetal1
        drop = right + RING_DROP_SHIFT
        draw.wire(self.cell, "TopMetal1", [(right, bottom), (drop, bottom), (drop, VSS_RAIL_Y)], RING_WIDTH)
        draw.via(self.cell, drop, VSS_RAIL_Y, "Metal2", "TopMetal1")

    def unit(self, name, x, y, column):
        """Core unit: in the left half the top plate leaves to the left gap and the bottom plate
        to the right one; the right half is the mirror image."""
        top_net, bottom_net = self.devices[name]["nets"]
        row = 1 if y > self.array_y + ROW_PITCH else 0
        middle_y = y + UNIT / 2
        gap_left = x - PLATE_MARGIN - COLUMN_GAP
        gap_right = x + UNIT + PLATE_MARGIN
        if x < self.axis:
            via_x = gap_left + TOP_PLATE_LANE[row]
            lane_x = gap_right + BOTTOM_PLATE_LANE[row]
            tab = (via_x - 0.63, x + 0.6)
            stub = (gap_right - 0.3, lane_x)
        else:
            via_x = gap_right + COLUMN_GAP - TOP_PLATE_LANE[row]
            lane_x = gap_left + COLUMN_GAP - BOTTOM_PLATE_LANE[row]
            tab = (x + UNIT - 0.6, via_x + 0.63)
            stub = (lane_x, gap_left + COLUMN_GAP + 0.3)

        draw.box(self.cell, "TopMetal1", tab[0], middle_y - 0.82, tab[1], middle_y + 0.82)
        draw.box(self.cell, "TopVia1", via_x - 0.21, middle_y - 0.21, via_x + 0.21, middle_y + 0.21)
        draw.box(self.cell, "Metal5", via_x - 0.31, middle_y - 0.31, via_x + 0.31, middle_y + 0.31)
        self.lane(top_net, via_x, middle_y)
        draw.wire(self.cell, "Metal5", [(stub[0], middle_y), (stub[1], middle_y)], LANE_WIDTH)
        self.lane(bottom_net, lane_x, middle_y)
        self.placed.append(name)

    def bus_y(self, net):
        return self.track_y("OUTP") + COLLECT_GAP + TRACK_PITCH * COLLECT.index(net)

    def lane(self, net, x, y):
        """Metal5 vertical from a unit down to its net's bus."""
        bus = self.bus_y(net)
        draw.wire(self.cell, "Metal5", [(x, y), (x, bus)], LANE_WIDTH)
        draw.via(self.cell, x, bus, "Metal3", "Metal5")
        self.lanes.setdefault(net, []).append(x)

    def clashes(self, x, y):
        return any(abs(stub_x - x) < 0.7 and min(y0, y1) - 0.3 < y < max(y0, y1) + 0.3
                   for stub_x, y0, y1 in self.stubs)

    def drops(self):
        """Each bus drops once to its channel track, outside the array, where no switch stub passes."""
        left = self.array_x - PLATE_MARGIN - 1.0
        right = 2 * self.axis - left
        taken = []
        for net in filter(None, COLLECT):
            step = -DROP_STEP if net.endswith("P") else DROP_STEP
            x = left if step < 0 else right
            track = self.track_y(net)
            while self.clashes(x, track) or any(abs(x - other) < DROP_STEP - 0.01 for other in taken):
                x += step
            taken.append(x)
            bus = self.bus_y(net)
            draw.via(self.cell, x, bus, "Metal3", "Metal5")
            draw.wire(self.cell, "Metal5", [(x, bus), (x, track)], LANE_WIDTH)
            draw.via(self.cell, x, track, "Metal3", "Metal5")
            xs = self.lanes[net] + [x]
            draw.wire(self.cell, "Metal3", [(min(xs), bus), (max(xs), bus)], TRACK_WIDTH)
            self.points.setdefault(net, []).append(x)

    # tracks and ports

    def tracks(self):
        ports = self.ports()
        for net, xs in self.points.items():
            y = self.track_y(net)
            x0, x1 = min(xs), max(xs)
            if net in ports:
                if net.endswith("N") and track_key(net) in SIDED:
                    x1 = self.width - 0.4
                    label_x = x1 - 0.2
                else:
                    x0 = 0.4
                    label_x = x0 + 0.2
                draw.label(self.cell, "Metal3", label_x, y, net)
            draw.wire(self.cell, "Metal3", [(x0, y), (x1, y)], TRACK_WIDTH)
        for net, y, metal in (("VSS", VSS_RAIL_Y, "Metal2"), ("VDD", VDD_RAIL_Y, "Metal3")):
            draw.wire(self.cell, metal, [(0.4, y), (self.width - 0.4, y)], RAIL_WIDTH)
            draw.label(self.cell, metal, 0.6, y, net)

    def ports(self):
        with open(NETLIST) as netlist:
            text = netlist.read().replace("\n+", " ")
        line = next(line for line in text.splitlines() if line.startswith(".subckt"))
        return line.split()[2:]


def main():
    sc1 = Sc1()
    sc1.switches()
    sc1.array()
    sc1.dummy_ring()
    missing = sorted(set(sc1.devices) - set(sc1.placed))
    doubled = sorted(name for name in set(sc1.placed) if sc1.placed.count(name) > 1)
    if missing or doubled:
        raise RuntimeError(f"devices missing {missing}, placed twice {doubled}")
    sc1.drops()
    sc1.tracks()
    draw.write(sc1.layout, sc1.cell, draw.output_path("sc1"))


main()
