#!/usr/bin/env python3
# merge Magic's MOS fingers: one device per model, gate, body, length, drain-source pair;
# drop the nets that touch no device (rhigh bodies), with their capacitors
# usage: python3 tools/merge_fingers.py build/extracted/bsd_nswitch.spice OUT.spice
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOS = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")
TIE = re.compile(r"^Rfloat\d*\s+(\S+)\s+0\s+\S+\s*$")


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?", text.strip().lower())
    if not m:
        raise ValueError("not a number: " + text)
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def drop_islands(lines):
    """nets tied off by signoff (Rfloat) that no device touches: Magic's rhigh bodies.

    Hazard: each holds only 1e15 ohm to ground, a pivot under ngspice's pivtol, which made
    the stage bench's operating point fail (doc/failures.md). The kit's rhigh model carries
    the body's capacitance itself (postsim=0).
    """
    tied = {m.group(1) for m in map(TIE.match, lines) if m}
    used = set()
    for line in lines:
        tok = line.split()
        if tok and tok[0][0] in "XxMm":
            used.update(t for t in tok[1:] if "=" not in t)
    islands = tied - used
    out, cap = [], 0.0
    for line in lines:
        tok = line.split()
        m = TIE.match(line)
        if m and m.group(1) in islands:
            continue
        if tok and tok[0][0] in "Cc" and (tok[1] in islands or tok[2] in islands):
            cap += value(tok[3])
            continue
        out.append(line)
    return out, len(islands), cap


def merge(lines):
    out, groups, order = [], {}, []
    subckt = ends = False
    for k, line in enumerate(lines, 1):
        tok = line.split()
        low = tok[0].lower() if tok else ""
        subckt = subckt or low == ".subckt"
        ends = ends or low == ".ends"
        at = [i for i, t in enumerate(tok) if MOS.match(t)]
        if not low.startswith("x") or not at:
            out.append(line)
            continue
        # a MOS line: four nets, the model, then name=value only
        par = [t.split("=", 1) for t in tok[6:]]
        if at != [5] or any(len(p) != 2 for p in par):
            raise ValueError("line %d: not a MOS line of Magic's form: %s" % (k, line.strip()))
        d, g, s, b, model = tok[1:6]
        par = dict(par)
        if "w" not in par or "l" not in par:
            raise ValueError("line %d: MOS without w or l: %s" % (k, line.strip()))
        key = (model, g, b, value(par["l"]), frozenset((d, s)))
        if key not in groups:
            groups[key] = {"d": d, "s": s, "g": g, "b": b, "model": model, "l": par["l"],
                           "w": 0.0, "ng": 0, "area": {}, "perim": {}, "rest": {}}
            order.append(key)
            out.append(key)
        grp = groups[key]
        grp["w"] += value(par.pop("w"))
        grp["ng"] += int(par.pop("ng", "1"))
        for net, a, p in ((d, "ad", "pd"), (s, "as", "ps")):
            grp["area"][net] = grp["area"].get(net, 0.0) + value(par.pop(a, "0"))
            grp["perim"][net] = grp["perim"].get(net, 0.0) + value(par.pop(p, "0"))
        par.pop("l")
        grp["rest"].update(par)
    merged = []
    for n, item in enumerate(out):
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        grp = groups[item]
        d, s = grp["d"], grp["s"]
        extra = "".join(" %s=%s" % kv for kv in sorted(grp["rest"].items()))
        merged.append("XF%d %s %s %s %s %s w=%.6g l=%s ng=%d ad=%.6g pd=%.6g as=%.6g ps=%.6g%s\n" % (
            n, d, grp["g"], s, grp["b"], grp["model"], grp["w"], grp["l"], grp["ng"],
            grp["area"][d], grp["perim"][d], grp["area"][s], grp["perim"][s], extra))
    if not (subckt and ends and order):
        raise ValueError("no .subckt with MOS devices and .ends")
    return merged, len(order)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    src, dst = sys.argv[1], sys.argv[2]
    try:
        with open(src) as f:
            lines = f.readlines()
        kept, islands, cap = drop_islands(lines)
        merged, n = merge(kept)
    except (OSError, ValueError) as e:
        sys.exit("merge_fingers: %s: %s" % (src, e))
    with open(dst, "w") as f:
        f.writelines(merged)
    fingers = sum(1 for l in lines if len(l.split()) > 5 and MOS.match(l.split()[5]))
    print("%s: %d MOS fingers into %d devices; %d nets with no device, %.0f fF on them, dropped"
          % (dst, fingers, n, islands, cap * 1e15))


if __name__ == "__main__":
    main()
