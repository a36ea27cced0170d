import os

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
TEXT = 25
GRID = 0.005

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, cut space, lower enclosure, upper enclosure
CUT_RULES = {
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.1, 0.42),
}
MIN_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144, "TopMetal1": 0.0}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}

# mos geometry of the kit's PCells
CONTACT_STRIP = 0.16
CONTACT_OFFSET = 0.07
GATE_CONTACT_GAP = 0.11
GATE_EXTENSION = 0.18


def open_layout(name):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def layer(cell, name, datatype=None):
    number, default = LAYERS[name]
    return cell.layout().layer(number, default if datatype is None else datatype)


def snap(value):
    return round(value / GRID) * GRID


def box(cell, name, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    cell.shapes(layer(cell, name)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(cell, metal, points, width=None):
    """Manhattan wire through the points, with square ends half a width long."""
    width = width or MIN_WIDTH[metal]
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"{metal} segment {x0},{y0} to {x1},{y1} is not Manhattan")
        box(cell, metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def cut_array(cell, cut, x, y, columns=1, rows=1):
    size, space, _, _ = CUT_RULES[cut]
    pitch = size + space
    width = columns * pitch - space
    height = rows * pitch - space
    for column in range(columns):
        for row in range(rows):
            x0 = x - width / 2 + column * pitch
            y0 = y - height / 2 + row * pitch
            box(cell, cut, x0, y0, x0 + size, y0 + size)
    return width, height


def via(cell, x, y, lower, upper, columns=1, rows=1, stretch="x"):
    """Via stack from metal lower up to metal upper, centred on x, y, with a pad on every metal.
    A pad under the minimum area is lengthened along stretch, or along x on Metal1, where pads sit on gate straps."""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last):
        cut = CUTS[index]
        _, _, below, above = CUT_RULES[cut]
        width, height = cut_array(cell, cut, x, y, columns, rows)
        for metal, enclosure in ((METALS[index], below), (METALS[index + 1], above)):
            half_x = max(width / 2 + enclosure, MIN_WIDTH[metal] / 2)
            half_y = max(height / 2 + enclosure, MIN_WIDTH[metal] / 2)
            if 4 * half_x * half_y < MIN_AREA[metal]:
                if stretch == "x" or metal == "Metal1":
                    half_x = MIN_AREA[metal] / (4 * half_y) + 0.005
                else:
                    half_y = MIN_AREA[metal] / (4 * half_x) + 0.005
            box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def label(cell, metal, x, y, text):
    cell.shapes(layer(cell, metal, TEXT)).insert(pya.DText(text, x, y))


def device(cell, kind, x, y, mirror=False, rotation=0, **params):
    """Place one kit PCell with its origin at x, y; mirror flips it about its own vertical axis."""
    pcell = cell.layout().create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    if pcell is None:
        raise RuntimeError(f"the kit has no PCell {kind}")
    if mirror:
        transform = pya.DCplxTrans(1.0, rotation + 180, True, x, y)
    else:
        transform = pya.DCplxTrans(1.0, rotation, False, x, y)
    return cell.insert(pya.DCellInstArray(pcell.cell_index(), transform))


def tap(cell, kind, x, y, width, length):
    """ptap1 or ntap1 with its lower left corner at x, y; returns its Metal1 centre."""
    device(cell, kind, x, y, w=f"{width}u", l=f"{length}u")
    return x + width / 2, y + length / 2


class Mos:
    """A kit nmos or pmos and the finger strips and gates of its layout, in the top cell's coordinates."""

    def __init__(self, cell, kind, w, l, ng, x, y, mirror=False):
        self.cell, self.kind, self.w, self.l, self.ng = cell, kind, w, l, ng
        self.finger = w / ng
        self.pitch = l + 2 * GATE_CONTACT_GAP + CONTACT_STRIP
        self.width = ng * self.pitch + CONTACT_STRIP + 2 * CONTACT_OFFSET
        self.x, self.y = x, y
        self.bottom, self.top = y, y + self.finger
        self.left, self.right = x, x + self.width
        origin = x + self.width if mirror else x
        device(cell, kind, origin, y, mirror=mirror, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        local = [CONTACT_OFFSET + CONTACT_STRIP / 2 + index * self.pitch for index in range(ng + 1)]
        gates = [CONTACT_OFFSET + CONTACT_STRIP + GATE_CONTACT_GAP + index * self.pitch for index in range(ng)]
        if mirror:
            self.strips = [x + self.width - offset for offset in local]
            self.gates = [(x + self.width - start - l, x + self.width - start) for start in gates]
        else:
            self.strips = [x + offset for offset in local]
            self.gates = [(x + start, x + start + l) for start in gates]

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    def gate_bus(self, side="top"):
        """Poly bar over every gate end on one side with a contact above each gate, strapped in Metal1.
        Returns the y of the Metal1 strap's centre."""
        if side == "top":
            y0 = self.top + GATE_EXTENSION
            y1 = y0 + 0.3
        else:
            y1 = self.bottom - GATE_EXTENSION
            y0 = y1 - 0.3
        centres = [(start + end) / 2 for start, end in self.gates]
        x0 = min(min(start for start, _ in self.gates), min(centres) - 0.15)
        x1 = max(max(end for _, end in self.gates), max(centres) + 0.15)
        box(self.cell, "GatPoly", x0, y0, x1, y1)
        middle = (y0 + y1) / 2
        for start, end in self.gates:
            centre = (start + end) / 2
            box(self.cell, "Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        left = min((start + end) / 2 for start, end in self.gates) - 0.08
        right = max((start + end) / 2 for start, end in self.gates) + 0.08
        box(self.cell, "Metal1", min(left - 0.05, x0), middle - 0.08, max(right + 0.05, x1), middle + 0.08)
        return middle

    def contacts(self, strips, y, metal="Metal2", stretch="y"):
        """Via1, and vias up to metal, on each strip at height y."""
        for x in strips:
            box(self.cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            cut_array(self.cell, "Via1", x, y)
            box(self.cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
            if metal != "Metal2":
                via(self.cell, x, y, "Metal2", metal, stretch=stretch)

    def rail(self, strips, y, metal="Metal2", extend=(0.0, 0.0), width=0.3, stretch="y"):
        """Contacts on each strip at height y and a rail along them; extend lengthens it left and right.
        Returns the rail's ends."""
        self.contacts(strips, y, metal, stretch)
        x0 = min(strips) - 0.15 - extend[0]
        x1 = max(strips) + 0.15 + extend[1]
        shortfall = MIN_AREA[metal] / width - (x1 - x0)
        if shortfall > 0:
            x0, x1 = x0 - shortfall / 2 - GRID, x1 + shortfall / 2 + GRID
        box(self.cell, metal, x0, y - width / 2, x1, y + width / 2)
        return x0, x1


def write(layout, cell, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    print(f"{path}: {cell.name} {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


def output_path(cell_name):
    return os.path.join(os.environ.get("GDS_DIR", "build/gds"), f"{cell_name}.gds")
