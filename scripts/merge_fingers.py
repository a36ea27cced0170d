#!/usr/bin/env python3
"""Write the project's extracted netlist of a drawn leaf from Magic's.

Usage: merge_fingers.py MAGIC_NETLIST OUT_NETLIST

Magic extracts every finger of a drawn transistor, and every unit of a MIM
array, as its own device, which doubles the cost of a modulator run against
the schematic. This writes the same circuit with parallel devices merged:

- transistors of one model, length and finger width whose gate and bulk are
  on the same nets and whose source and drain are the same pair of nets become
  one instance with m = the count; each area and perimeter is the mean of the
  merged fingers', so the total junction is Magic's;
- MIM units with the same two plates and size become one instance with m;
- wiring capacitors between the same two nets are summed into one;
- devices and capacitors with every terminal on one net (shorted dummies, the
  dummy ring's units tied to VSS) are dropped, since no current can flow in them.

Resistors and every other line are copied as they are. The result is what
signoff simulates through the cell's `extracted` key; signoff matches it
against the schematic and checks that it keeps at least half of Magic's
capacitance.
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(sg13_(lv|hv)_(n|p)mos)$")
NUM = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = NUM.match(text)
    if not match:
        raise ValueError(f"unparsed number {text!r}")
    unit = match.group(2).lower()
    if unit not in SCALE:
        raise ValueError(f"unparsed unit in {text!r}")
    return float(match.group(1)) * SCALE[unit]


def params(words):
    out = OrderedDict()
    for word in words:
        if "=" not in word:
            raise ValueError(f"unparsed parameter {word!r}")
        key, val = word.split("=", 1)
        out[key.lower()] = val
    return out


def merge(lines):
    head, body, tail = [], [], []
    section = head
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            head.append(line)
            section = body
            continue
        if low.startswith(".ends"):
            section = tail
        section.append(line)

    mos = OrderedDict()     # key -> [name, d, g, s, b, model, params, count, sums]
    mim = OrderedDict()     # key -> [name, a, b, params, count]
    caps = OrderedDict()    # (n1, n2) -> [name, total]
    kept = []
    dropped = 0
    for line in body:
        words = line.split()
        if not words or line.startswith("*") or line.startswith("+"):
            if line.startswith("+"):
                raise ValueError("continuation lines are not expected in Magic's netlist")
            kept.append(line)
            continue
        name = words[0]
        kind = name[0].upper()
        if kind == "C":
            n1, n2, val = words[1], words[2], value(words[3])
            if n1 == n2:
                dropped += 1
                continue
            key = tuple(sorted((n1, n2)))
            if key in caps:
                caps[key][1] += val
            else:
                caps[key] = [name, val]
            continue
        if kind == "X" and len(words) > 5 and MOS.match(words[5]):
            d, g, s, b, model = words[1:6]
            par = params(words[6:])
            if d == g == s == b:
                dropped += 1
                continue
            key = (model, g, b, tuple(sorted((d, s))), par.get("w"), par.get("l"), par.get("ng", "1"))
            if "m" in par and par["m"] != "1":
                raise ValueError(f"{name}: m other than 1 in Magic's netlist")
            sums = {k: value(par[k]) for k in ("ad", "as", "pd", "ps") if k in par}
            # keep each net pair in the orientation of the first finger seen
            if key in mos:
                entry = mos[key]
                if (d, s) != (entry[1], entry[3]):
                    sums["ad"], sums["as"] = sums.get("as", 0.0), sums.get("ad", 0.0)
                    sums["pd"], sums["ps"] = sums.get("ps", 0.0), sums.get("pd", 0.0)
                entry[7] += 1
                for k, v in sums.items():
                    entry[8][k] = entry[8].get(k, 0.0) + v
            else:
                mos[key] = [name, d, g, s, b, model, par, 1, sums]
            continue
        if kind == "X" and len(words) > 3 and words[3] == "cap_cmim":
            a, b = words[1], words[2]
            par = params(words[4:])
            if a == b:
                dropped += 1
                continue
            key = (a, b, par.get("w"), par.get("l"))
            if key in mim:
                mim[key][4] += 1
            else:
                mim[key] = [name, a, b, par, 1]
            continue
        kept.append(line)

    out = []
    for name, d, g, s, b, model, par, count, sums in mos.values():
        par = OrderedDict(par)
        for k, total in sums.items():
            unit = "p" if k in ("ad", "as") else "u"
            par[k] = f"{total / count / SCALE[unit]:.6g}{unit}"
        par["m"] = str(count)
        out.append(" ".join([name, d, g, s, b, model] + [f"{k}={v}" for k, v in par.items()]))
    for name, a, b, par, count in mim.values():
        par = OrderedDict(par)
        par["m"] = str(count)
        out.append(" ".join([name, a, b, "cap_cmim"] + [f"{k}={v}" for k, v in par.items()]))
    for (n1, n2), (name, total) in caps.items():
        out.append(f"{name} {n1} {n2} {total:.6g}")
    stats = (f"* merged by scripts/merge_fingers.py from Magic's netlist: {len(mos)} transistors, "
             f"{len(mim)} MIM instances, {len(caps)} wiring capacitors; {dropped} shorted devices dropped")
    return head[:1] + [stats] + head[1:] + kept + out + tail


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    with open(argv[1]) as f:
        lines = f.read().splitlines()
    result = merge(lines)
    with open(argv[2], "w") as f:
        f.write("* generated file: written by scripts/merge_fingers.py, do not edit\n")
        f.write("\n".join(result) + "\n")


if __name__ == "__main__":
    main(sys.argv)
