"""Gate list of the clock generator, shared by the sheet writer and the timing runs."""

from dataclasses import dataclass, field

PORTS_IN = ["CLK", "PD", "RST", "TZ", "TH", "D", "DB"]
PORTS_OUT = ["P1", "P1B", "P1D", "P1DB", "P1DI", "P1DIB", "P1DM", "P1DMB", "P1DZ", "P1DZB",
             "P1DH", "P1DHB", "P2", "P2B", "P2D", "P2DB", "P2DP", "P2DPB", "P2DN", "P2DNB",
             "STROBE", "R", "RB", "PK", "PKB"]


@dataclass
class Gate:
    kind: str
    out: str
    inputs: list
    wp: float
    wn: float
    note: str
    lp: float = 0.13
    ln: float = 0.13
    extra: dict = field(default_factory=dict)


def inv(out, a, wp, wn, note, lp=0.13, ln=0.13):
    return Gate("inv", out, [a], wp, wn, note, lp, ln)


def nand(out, inputs, wp, wn, note):
    return Gate("nand", out, inputs, wp, wn, note)


def nor(out, inputs, wp, wn, note):
    return Gate("nor", out, inputs, wp, wn, note)


def aoi(out, single, pair, wp, wn, note):
    """out = !(single & (pair[0] | pair[1]))"""
    return Gate("aoi", out, [single] + pair, wp, wn, note)


def oai(out, single, pair, wp, wn, note):
    """out = !(single | (pair[0] & pair[1]))"""
    return Gate("oai", out, [single] + pair, wp, wn, note)


def tg(a, b, gate_n, gate_p, w, note):
    return Gate("tg", b, [a, gate_n, gate_p], w, w, note)


def cap(node, side, note):
    return Gate("cap", node, [], side, side, note)


def flop(prefix, data, out, note):
    """falling-edge master-slave flip-flop: master open while CLK is high"""
    master, master_x, slave = f"{prefix}_m", f"{prefix}_x", f"{prefix}_s"
    return [
        tg(data, master, "CLK", "sclkb", 0.3, note),
        inv(master_x, master, 0.3, 0.15, "master"),
        inv(master, master_x, 0.15, 0.15, "weak keeper, loses to the gate", 1.0, 1.0),
        tg(master_x, slave, "sclkb", "CLK", 0.3, "slave gate"),
        inv(out, slave, 0.6, 0.3, "slave"),
        inv(slave, out, 0.15, 0.15, "weak keeper, loses to the gate", 1.0, 1.0),
    ]


def gates():
    # only the synchroniser sees CLK itself; every other gate takes the clock gated at the pin,
    # so nothing but the synchroniser toggles in power-down
    design = [inv("sclkb", "CLK", 0.6, 0.3, "synchroniser clock complement, light load")]
    design += [
        nand("clkgb", ["CLK", "PKB"], 3.0, 3.0, "clock gate at the pin, held high in power-down"),
        inv("clkg", "clkgb", 6.0, 3.0, "gated clock, drives what CLK drove: the P2 gate, the delay and clkb"),
        inv("clkb", "clkg", 4.0, 2.0, "drives the early-phase gates"),
    ]
    design += flop("sa", "PD", "sync", "PD sampled while CLK is high")
    design += flop("sb", "sync", "park", "second stage, park changes at a CLK fall")
    design += [
        inv("PKB", "park", 4.5, 2.0, "drives every park switch gate"),
        inv("PK", "PKB", 4.5, 2.0, "drives every park switch gate"),

        inv("cdb", "clkg", 0.35, 0.15, "weak, so cdb ramps slowly and sets the delayed-phase lag"),
        cap("cdb", 3.8, "delay capacitor"),
        inv("cd", "cdb", 0.6, 0.3, "restores the delayed clock"),

        nand("fb1", ["P1DB", "P1DIB"], 0.3, 0.6, "high while a delayed phase-1 pmos switch can conduct"),
        nand("fb2", ["P2DB", "P2DPB", "P2DNB"], 0.3, 0.9, "high while a delayed phase-2 pmos switch can conduct"),

        nor("g1", ["fb2", "park", "cdb"], 3.0, 0.5, "delayed phase 1 request"),
        inv("d1b", "g1", 6.0, 3.0, "fans out to the phase-1 output gates"),
        inv("d1", "d1b", 5.0, 2.5, "fans out to the phase-1 output gates"),
        nor("g2", ["fb1", "park", "cd"], 3.0, 0.5, "delayed phase 2 request"),
        inv("d2b", "g2", 6.0, 3.0, "fans out to the phase-2 output gates"),
        inv("d2", "d2b", 5.0, 2.5, "fans out to the phase-2 output gates"),

        nor("P1", ["clkb", "d1b"], 12.0, 4.0, "switch gates at the op-amp inputs and CMFB"),
        inv("clki", "clkb", 2.0, 1.0, "delays the P1B rise past the P1 fall, as P2B follows P2"),
        nand("P1B", ["clki", "d1"], 8.0, 6.0, "CMFB pmos gates"),
        nor("P2", ["clkg", "d2b"], 12.0, 4.0, "switch gates at the op-amp inputs and CMFB"),
        nand("P2B", ["clkb", "d2"], 8.0, 6.0, "CMFB pmos gates"),

        inv("rstb", "RST", 0.6, 0.3, "reset complement for the latches"),
        aoi("armb", "rstb", ["P1", "armed"], 0.6, 0.6, "set by the first phase 1 after RST"),
        inv("armed", "armb", 0.6, 0.3, "latch feedback and reference gating"),
        aoi("enb", "armed", ["P2", "enable"], 0.6, 0.6, "set by the next phase 2"),
        inv("enable", "enb", 0.3, 0.15, "latch feedback"),
        nor("STROBE", ["enb", "clkb", "d1b"], 2.4, 0.6, "comparator clock, rises with P1 once enabled"),

        inv("P2D", "d2b", 1.5, 0.75, "light load, the Cg switch"),
        inv("P2DB", "d2", 1.5, 0.75, "light load, the Cg switch"),
        nand("dpb", ["D", "armed"], 0.6, 0.6, "settles in phase 1, after the decision"),
        inv("dp", "dpb", 0.6, 0.3, "settles in phase 1"),
        nand("dnb", ["DB", "armed"], 0.6, 0.6, "settles in phase 1, after the decision"),
        inv("dn", "dnb", 0.6, 0.3, "settles in phase 1"),
        nor("P2DP", ["dpb", "d2b"], 4.0, 2.0, "nmos reference switches to VREFN"),
        nand("P2DPB", ["d2", "dp"], 6.0, 6.0, "wide pmos reference switches to VREFP"),
        nor("P2DN", ["dnb", "d2b"], 4.0, 2.0, "nmos reference switches to VREFN"),
        nand("P2DNB", ["d2", "dn"], 6.0, 6.0, "wide pmos reference switches to VREFP"),

        inv("P1D", "d1b", 4.5, 2.0, "Cs2 sampling nmos"),
        inv("P1DB", "d1", 4.5, 2.0, "Cs2 sampling pmos"),
        inv("tzb", "TZ", 0.3, 0.15, "static"),
        inv("thb", "TH", 0.3, 0.15, "static"),
        nor("normal", ["TZ", "TH"], 0.6, 0.3, "static, no test input"),
        inv("testing", "normal", 0.3, 0.15, "static"),
        nor("half", ["TZ", "thb"], 0.6, 0.3, "static, TH without TZ"),
        inv("halfb", "half", 0.3, 0.15, "static"),
        nor("P1DI", ["testing", "d1b"], 6.0, 2.0, "input switch nmos, 40 um of gate"),
        nand("P1DIB", ["d1", "normal"], 6.0, 6.0, "input switch pmos, 92 um of gate"),
        nor("P1DM", ["normal", "d1b"], 2.0, 1.0, "test switch, light load"),
        nand("P1DMB", ["d1", "testing"], 2.0, 2.0, "test switch, light load"),
        nor("P1DZ", ["tzb", "d1b"], 2.0, 1.0, "test switch, light load"),
        nand("P1DZB", ["d1", "TZ"], 2.0, 2.0, "test switch, light load"),
        nor("P1DH", ["halfb", "d1b"], 2.0, 1.0, "test switch, light load"),
        nand("P1DHB", ["d1", "half"], 2.0, 2.0, "test switch, light load"),

        nor("R", ["rstb", "park"], 4.0, 2.0, "reset switches, off in power-down"),
        nand("RB", ["RST", "PKB"], 2.0, 2.0, "reset pmos"),
    ]
    return design


def fingers(width):
    return max(1, round(width / 2.0 + 0.49))


def devices(design):
    """(name, kind, drain, gate, source, w, l) for every device, in gate order"""
    rows = []
    counts = {"p": 0, "n": 0, "c": 0}

    def add(kind, drain, gate, source, w, l):
        counts[kind] += 1
        prefix = {"p": "MP", "n": "MN", "c": "C"}[kind]
        rows.append((f"{prefix}{counts[kind]}", kind, drain, gate, source, w, l))

    for g in design:
        out, ins = g.out, g.inputs
        if g.kind == "inv":
            add("p", out, ins[0], "VDD", g.wp, g.lp)
            add("n", out, ins[0], "VSS", g.wn, g.ln)
        elif g.kind == "cap":
            add("c", out, "", "VSS", g.wp, g.wp)
        elif g.kind == "tg":
            a, gate_n, gate_p = ins
            add("n", out, gate_n, a, g.wn, 0.13)
            add("p", out, gate_p, a, g.wp, 0.13)
        elif g.kind == "nand":
            for a in ins:
                add("p", out, a, "VDD", g.wp, 0.13)
            for index, a in enumerate(ins):
                above = out if index == 0 else f"{out.lower()}_n{index - 1}"
                below = "VSS" if index == len(ins) - 1 else f"{out.lower()}_n{index}"
                add("n", above, a, below, g.wn, 0.13)
        elif g.kind == "nor":
            for a in ins:
                add("n", out, a, "VSS", g.wn, 0.13)
            for index, a in enumerate(ins):
                above = "VDD" if index == 0 else f"{out.lower()}_p{index - 1}"
                below = out if index == len(ins) - 1 else f"{out.lower()}_p{index}"
                add("p", below, a, above, g.wp, 0.13)
        elif g.kind == "aoi":
            single, b, c = ins
            middle_n, middle_p = f"{out.lower()}_n0", f"{out.lower()}_p0"
            add("n", out, single, middle_n, g.wn, 0.13)
            add("n", middle_n, b, "VSS", g.wn, 0.13)
            add("n", middle_n, c, "VSS", g.wn, 0.13)
            add("p", out, single, "VDD", g.wp, 0.13)
            add("p", middle_p, b, "VDD", g.wp, 0.13)
            add("p", out, c, middle_p, g.wp, 0.13)
        elif g.kind == "oai":
            single, b, c = ins
            middle_n, middle_p = f"{out.lower()}_n0", f"{out.lower()}_p0"
            add("p", middle_p, single, "VDD", g.wp, 0.13)
            add("p", out, b, middle_p, g.wp, 0.13)
            add("p", out, c, middle_p, g.wp, 0.13)
            add("n", out, single, "VSS", g.wn, 0.13)
            add("n", out, b, middle_n, g.wn, 0.13)
            add("n", middle_n, c, "VSS", g.wn, 0.13)
        else:
            raise ValueError(g.kind)
    return rows


def spice(design):
    lines = [".subckt clockgen VDD VSS " + " ".join(PORTS_IN + PORTS_OUT)]
    for name, kind, drain, gate, source, w, l in devices(design):
        if kind == "c":
            lines.append(f"X{name} {drain} {source} cap_cmim w={w}e-6 l={w}e-6 m=1")
            continue
        model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
        bulk = "VDD" if kind == "p" else "VSS"
        ng = fingers(w)
        lines.append(f"X{name} {drain} {gate} {source} {bulk} {model} w={w:g}u l={l:g}u ng={ng} m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import sys
    text = spice(gates())
    sys.stdout.write(text)
    print(f"* {sum(1 for line in text.splitlines() if line.startswith('X'))} devices", file=sys.stderr)
