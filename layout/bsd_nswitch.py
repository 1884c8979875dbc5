#!/usr/bin/env python3
# bsd_nswitch layout, IHP SG13G2
# usage: python3 layout/bsd_nswitch.py build/gds/bsd_nswitch.gds
import math
import os
import subprocess
import sys

import gdstk

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KPATH = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout")
GRID = 0.005

# gds layers
ACT, POLY, CONT, NSD, M1, M2, PSD = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (10, 0), (14, 0)
V1, SAL, V2, M3, NW, MIM, TGO = (19, 0), (28, 0), (29, 0), (30, 0), (31, 0), (36, 0), (44, 0)
V3, M4, V4, M5, EXTB, TV1, TM1 = (49, 0), (50, 0), (66, 0), (67, 0), (111, 0), (125, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5, TM1]
# cut size, space in arrays, margin inside both metals
CUTS = {M1: (V1, 0.19, 0.29, 0.05), M2: (V2, 0.19, 0.29, 0.05), M3: (V3, 0.19, 0.29, 0.05),
        M4: (V4, 0.19, 0.29, 0.05), M5: (TV1, 0.42, 0.42, 0.42)}

# device sizes, as in cells/bsd_nswitch.spice
WF = 20.0          # output stack finger
NG = 56
LN, LP = 0.6, 0.5  # buffer lengths
U_CAP = 50.91      # MIM unit: C1 two, C2 three (MIM.g: 75 um square at most)
U_RES = 7.875      # rhigh unit: R1A 8, R1B 8, R2 31 (63, 63, 244.1 um)
U_RM, N_RM = 51.415, 12   # XRM: 12 units, 617.0 um
PCELLS = {
    # name: (pcell, w, l, ng)
    "mn": ("nmosHV", "1120u", "0.6u", "56"),
    "b1n": ("nmosHV", "5u", "0.6u", "1"),
    "b2n": ("nmosHV", "15u", "0.6u", "2"),
    "b3n": ("nmosHV", "45u", "0.6u", "5"),
    "b4n": ("nmosHV", "135u", "0.6u", "14"),
    "b1p": ("pmosHV", "10u", "0.5u", "1"),
    "b2p": ("pmosHV", "30u", "0.5u", "3"),
    "b3p": ("pmosHV", "90u", "0.5u", "9"),
    "b4p": ("pmosHV", "10u", "0.5u", "1"),
    "m5": ("nmosHV", "2u", "1u", "1"),
    "m4": ("pmosHV", "4u", "1u", "1"),
    "runit": ("rhigh", "0.5u", "%gu" % U_RES, "0"),
    "rmunit": ("rhigh", "0.5u", "%gu" % U_RM, "0"),
    "cunit": ("cmim", "%gu" % U_CAP, "%gu" % U_CAP, ""),
    "cr2": ("cmim", "26u", "26u", ""),
}

KSCRIPT = r'''
import pya, sys
ly = pya.Layout()
ly.technology_name = "sg13g2"
out = ly.create_cell("pcells")
for spec in SPECS:
    name, pcell, w, l, ng = spec
    p = {"w": w, "l": l}
    if pcell in ("nmosHV", "pmosHV"):
        p["ng"] = ng
    if pcell == "rhigh":
        p["b"] = "0"
    dev = ly.create_cell(pcell, "SG13_dev", p)
    if dev is None:
        sys.exit("no pcell " + pcell)
    c = ly.create_cell(name)
    c.insert(pya.CellInstArray(dev.cell_index(), pya.Trans()))
    c.flatten(-1, True)
    out.insert(pya.CellInstArray(c.cell_index(), pya.Trans()))
ly.write(OUT)
'''


def pcells(path):
    specs = [(k,) + v for k, v in PCELLS.items()]
    script = path + ".py"
    with open(script, "w") as f:
        f.write("SPECS = %r\nOUT = %r\n" % (specs, path) + KSCRIPT)
    env = dict(os.environ, KLAYOUT_PATH=KPATH)
    subprocess.run(["klayout", "-zz", "-r", script], check=True, env=env)
    return gdstk.read_gds(path)


def fingers(name):
    """finger count and width (um) of a PCELLS entry"""
    ng = int(PCELLS[name][3])
    return ng, float(PCELLS[name][1].rstrip("u")) / ng


def g(v):
    return round(v / GRID) * GRID


class Block:
    def __init__(self, top):
        self.top = top

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((g(x0), g(x1)))
        y0, y1 = sorted((g(y0), g(y1)))
        if x1 > x0 and y1 > y0:
            self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        w, h = x1 - x0 - 2 * margin, y1 - y0 - 2 * margin
        nx = int((w + space + 1e-6) // (size + space))
        ny = int((h + space + 1e-6) // (size + space))
        if nx < 1 or ny < 1:
            raise ValueError("no room for %s cut in %.3f %.3f %.3f %.3f" % (layer, x0, y0, x1, y1))
        sx = g(x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2)
        sy = g(y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2)
        for i in range(nx):
            for j in range(ny):
                cx, cy = sx + i * (size + space), sy + j * (size + space)
                self.rect(layer, cx, cy, cx + size, cy + size)

    def stack(self, lo, hi, x0, y0, x1, y1):
        """metal lo..hi on one rectangle, full via arrays between"""
        i0, i1 = METALS.index(lo), METALS.index(hi)
        for m in METALS[i0:i1 + 1]:
            self.rect(m, x0, y0, x1, y1)
        for m in METALS[i0:i1]:
            v, size, space, margin = CUTS[m]
            self.cuts(v, x0, y0, x1, y1, size, space, margin)

    def ref(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (g(x), g(y))))

    def pin(self, layer, name, x0, y0, x1, y1):
        self.rect((layer[0], 2), x0, y0, x1, y1)
        self.top.add(gdstk.Label(name, (g((x0 + x1) / 2), g((y0 + y1) / 2)), layer=layer[0], texttype=2))

    def contacts_row(self, x0, y0, x1, y1):
        self.cuts(CONT, x0, y0, x1, y1, 0.16, 0.18, 0.07)

    def ptap(self, x0, y0, x1, y1):
        """substrate tie strip: Activ, pSD, contacts every 0.34 um, Metal1"""
        self.rect(ACT, x0, y0, x1, y1)
        self.rect(PSD, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
        self.contacts_row(x0, y0, x1, y1)
        self.rect(M1, x0, y0, x1, y1)

    def ntap(self, x0, y0, x1, y1):
        """well tie strip: N+ Activ in NWell, contacts, Metal1"""
        self.rect(ACT, x0, y0, x1, y1)
        self.contacts_row(x0, y0, x1, y1)
        self.rect(M1, x0, y0, x1, y1)

    def res_row(self, cell, x0, y0, n, length):
        """rhigh units side by side at 1 um pitch, one implant, EXTBlock and SalBlock over all"""
        xs = [x0 + i * 1.0 for i in range(n)]
        for xi in xs:
            self.ref(cell, xi, y0)
        xa, xz = xs[0], xs[-1]
        self.rect(PSD, xa - 0.18, y0 - 0.61, xz + 0.68, y0 + length + 0.61)
        self.rect(NSD, xa - 0.18, y0 - 0.61, xz + 0.68, y0 + length + 0.61)
        self.rect(EXTB, xa - 0.2, y0 - 0.61, xz + 0.7, y0 + length + 0.61)
        self.rect(SAL, xa - 0.2, y0, xz + 0.7, y0 + length)
        return xs

    def mos(self, cell, x0, y0, ng, wf, l, flip=False, s_to=None, d_to=None, straps=(M2, M3),
            gbar=1.0, gl=0.0, gr=0.0):
        """multi-finger MOS: even columns source, odd drain; gate bar above (below when flip)"""
        self.ref(cell, x0, y0)
        pitch = l + 0.38
        top, bot = y0 + wf, y0
        cols = [x0 + 0.15 + i * pitch for i in range(ng + 1)]
        sgn = -1 if flip else 1
        for i, c in enumerate(cols):
            self.rect(M1, c - 0.145, bot, c + 0.145, top)
            self.cuts(V1, c - 0.145, bot, c + 0.145, top, 0.19, 0.29, 0.05)
            src = i % 2 == 0
            to = s_to if src else d_to
            if to is None:
                continue
            ya, yb = (min(bot, to), max(top, to))
            for k, m in enumerate(straps):
                self.rect(m, c - 0.3, ya, c + 0.3, yb)
                if k:
                    self.cuts(CUTS[straps[k - 1]][0], c - 0.3, bot, c + 0.3, top, 0.19, 0.29, 0.05)
        # gate bar
        gx0, gx1 = x0 + 0.34, x0 + 0.34 + (ng - 1) * pitch + l
        edge = top if not flip else bot
        pb0, pb1 = edge + sgn * 0.30, edge + sgn * 0.60
        for i in range(ng):
            gx = x0 + 0.34 + i * pitch
            self.rect(POLY, gx, edge, gx + l, pb0)
            cx = gx + l / 2
            self.rect(CONT, cx - 0.08, pb0 + sgn * 0.07, cx + 0.08, pb0 + sgn * 0.23)
        self.rect(POLY, gx0, pb0, gx1, pb1)
        mb0, mb1 = edge + sgn * 0.32, edge + sgn * (0.32 + gbar)
        self.rect(M1, gx0 - gl, mb0, gx1 + gr, mb1)
        return dict(cols=cols, x1=cols[-1] + 0.15, gbar=(gx0 - gl, min(mb0, mb1), gx1 + gr, max(mb0, mb1)))


def build(out):
    lib_pc = pcells(out.replace(".gds", "_pcells.gds"))
    cells = {c.name: c for c in lib_pc.cells}
    lib = gdstk.Library("bsd_nswitch", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("bsd_nswitch")
    lib.add(top)
    for name in PCELLS:
        lib.add(cells[name])
    b = Block(top)

    # output stack
    # sources down, drains up, one bus between each pair
    # 100 mA peak: VSS and OUT on TopMetal1 8 um (15 mA/um in the kit's LEF) over Metal2-5.
    # A column carries 3.6 mA peak, 1.8 mA at half duty: Metal1 0.29 + Metal2 0.6 + Metal3 0.6
    # hold 2.7 mA. n1, n2 pass one column's current sideways: Metal2+Metal3 3 um.
    pitch = LN + 0.38
    x_end = NG * pitch + 0.30
    ys = [0.0, 25.0, 50.0]
    vss_bus = (-75.0, -8.5, 335.0, -0.5)
    out_bus = (-75.0, 71.5, 56.2, 79.5)
    n1_bus = (0.0, 21.5, x_end, 24.5)
    n2_bus = (-76.1, 46.5, x_end, 49.5)
    for x0, y0, x1, y1 in (n1_bus, n2_bus):
        b.rect(M2, x0, y0, x1, y1)
        b.rect(M3, x0, y0, x1, y1)
        b.cuts(V2, x0, y0, x1, y1, 0.19, 0.29, 0.05)
    b.stack(M2, TM1, *vss_bus)
    b.stack(M2, TM1, *out_bus)
    bus_top = {0: (vss_bus[3], n1_bus[1]), 1: (n1_bus[3], n2_bus[1]), 2: (n2_bus[3], out_bus[1])}
    gates = []
    for k, y0 in enumerate(ys):
        s_to, d_to = bus_top[k]
        gl, gr = (1.6, 0.0) if k < 2 else (0.0, 3.6)
        gates.append(b.mos(cells["mn"], 0.0, y0, NG, WF, LN, s_to=s_to, d_to=d_to, gl=gl, gr=gr))
    b.rect(TGO, -4.0, -2.4, x_end + 2.4, 75.0)
    # substrate ring round the stack, and a tie under each bus (LU.b: 20 um)
    rx = x_end + 1.1
    for y in (-1.6, 22.6, 47.6, 72.6):
        b.ptap(-1.0, y, x_end + 1.0, y + 0.8)
        b.rect(M1, -3.0, y, -1.0, y + 0.8)
        b.rect(ACT, x_end + 1.0, y, rx, y + 0.8)
        b.rect(M1, x_end + 1.0, y, rx, y + 0.8)
    b.ptap(-2.9, -1.6, -2.1, 73.4)
    b.rect(M1, -3.0, -1.6, -2.0, 73.4)
    # right side: Activ whole, contacts and Metal1 broken where MN3's gate leaves
    b.rect(ACT, rx, -1.6, rx + 0.8, 73.4)
    b.rect(PSD, rx - 0.18, -1.78, rx + 0.98, 73.58)
    for y0, y1 in ((-1.6, 69.9), (71.75, 73.4)):
        b.contacts_row(rx, y0, rx + 0.8, y1)
        b.rect(M1, rx, y0, rx + 0.8, y1)
    b.cuts(V1, -1.0, -1.6, x_end + 1.0, -0.8, 0.19, 0.29, 0.05)
    # MN1, MN2 gates leave left on Metal2
    for k in (0, 1):
        gx0, gy0, gx1, gy1 = gates[k]["gbar"]
        b.rect(M2, -1.3, gy0 + 0.1, -0.4, gy1 - 0.1)
        b.cuts(V1, -1.3, gy0 + 0.1, -0.4, gy1 - 0.1, 0.19, 0.22, 0.05)
    # MN3 gate g3 leaves right, down to a stack at (57.6..61, 64..67.4)
    gx0, gy0, gx1, gy1 = gates[2]["gbar"]
    b.rect(M1, 57.6, 64.0, 58.6, gy1)
    b.stack(M1, TM1, 57.6, 64.0, 61.0, 67.4)
    # g3 over the stack to the bias network on Metal5
    b.rect(M5, -62.0, 67.0, 61.0, 69.0)

    # C1, C2: C2 C1 C2 C1 C2
    # one unit size, centroids together; C1 top plate OUT, C2 top plate g3 (PLUS first)
    cpitch = 53.5
    cy0 = 12.5
    b.stack(M5, TM1, 58.5, 5.0, 61.0, 9.0)
    b.rect(TM1, 58.5, 5.0, 61.0, 67.4)                 # g3 up to MN3's gate
    b.rect(TM1, 58.5, 5.0, 64.0 + 4 * cpitch + U_CAP, 9.0)   # g3 rail
    b.rect(TM1, out_bus[2], 71.5, 64.0 + 4 * cpitch + U_CAP, 79.5)  # OUT rail
    for i in range(5):
        cx = 64.0 + i * cpitch
        b.ref(cells["cunit"], cx, cy0)
        xm = cx + U_CAP / 2
        if i % 2:   # C1
            b.rect(TM1, xm - 10, cy0 + U_CAP - 1.0, xm + 10, 71.5)
            b.rect(M5, xm - 10, 5.0, xm + 10, cy0)
            b.cuts(TV1, xm - 10, 5.0, xm + 10, 9.0, 0.42, 0.42, 0.42)
        else:       # C2
            b.rect(TM1, xm - 10, 9.0, xm + 10, cy0 + 1.0)
            b.rect(M5, xm - 10, vss_bus[3], xm + 10, cy0)

    # buffer
    # stages left to right, gate riser in the gap before each
    nbus, pbus, pya = (10.6, 11.6), (13.0, 14.0), 16.0
    vio_bus = (26.5, 28.0)
    # sizes from PCELLS; both rows hold fingers up to 10 um
    stages = []
    for k in range(1, 5):
        nn, wfn = fingers("b%dn" % k)
        pn, wfp = fingers("b%dp" % k)
        if max(wfn, wfp) > 10.0:
            raise ValueError("buffer stage %d: finger over 10 um" % k)
        stages.append(("b%dn" % k, nn, wfn, "b%dp" % k, pn, wfp))
    widths = [max(n * (LN + 0.38), p * (LP + 0.38)) + 0.30 for _, n, _, _, p, _ in stages]
    gap = 2.5
    xb = -7.0 - sum(widths) - gap * len(stages)
    x = xb
    prev = None
    pxs = []
    for (nc, nn, wfn, pc, pn, wfp), wd in zip(stages, widths):
        x += gap
        wn, wp = nn * (LN + 0.38) + 0.30, pn * (LP + 0.38) + 0.30
        n = b.mos(cells[nc], x, 0.0, nn, wfn, LN, s_to=vss_bus[3], d_to=nbus[0], gbar=0.5, gl=1.34)
        p = b.mos(cells[pc], x, pya, pn, wfp, LP, flip=True, s_to=vio_bus[0], d_to=pbus[1], gbar=0.5, gl=1.34)
        pxs.append((x, x + wp))
        for y0, y1, w in ((nbus[0], nbus[1], wn), (pbus[0], pbus[1], wp)):
            b.rect(M2, x - 0.15, y0, x + w + 0.15, y1)
            b.rect(M3, x - 0.15, y0, x + w + 0.15, y1)
        b.rect(M3, x - 0.15, nbus[0], x + max(wn, wp) + 0.15, pbus[1])   # stage output
        # gate riser in the gap
        b.rect(M1, x - 1.0, n["gbar"][1], x - 0.5, p["gbar"][3])
        if prev is not None:
            b.rect(M3, prev, 11.8, x - 0.5, 12.8)
            b.stack(M1, M3, x - 1.0, 11.8, x - 0.5, 12.8)
        else:
            b.rect(M2, x - 3.0, 8.0, x - 0.5, 9.0)
            b.cuts(V1, x - 1.0, 8.0, x - 0.5, 9.0, 0.19, 0.22, 0.05)
            b.pin(M2, "NIN", x - 3.0, 8.0, x - 1.5, 9.0)
        prev = x
        x += wd
    # gn: last stage output to MN1's gate exit
    b.rect(M3, prev, 11.8, -5.0, 12.8)
    b.rect(M3, -6.0, 11.8, -5.0, 21.22)
    g1 = gates[0]["gbar"]
    b.rect(M2, -6.0, g1[1] + 0.1, -0.4, g1[3] - 0.1)
    b.cuts(V2, -6.0, g1[1] + 0.1, -5.0, g1[3] - 0.1, 0.19, 0.22, 0.05)
    # rails, ties, well
    b.rect(M2, xb, vio_bus[0], -7.0, vio_bus[1])
    b.rect(M3, xb, vio_bus[0], -7.0, vio_bus[1])
    b.cuts(V2, xb, vio_bus[0], -7.0, vio_bus[1], 0.19, 0.29, 0.05)
    b.pin(M2, "VIO", xb, vio_bus[0], xb + 2.0, vio_bus[1])
    px0, px1 = pxs[0][0], pxs[-1][1]
    b.ntap(px0, 26.6, px1, 27.4)
    b.cuts(V1, px0, 26.6, px1, 27.4, 0.19, 0.29, 0.05)
    b.rect(NW, px0 - 0.62, pya - 0.62, px1 + 0.62, 27.4 + 0.62)
    b.ptap(xb - 1.0, -1.6, -3.5, -0.8)
    b.rect(ACT, -3.5, -1.6, -2.9, -0.8)
    b.rect(PSD, -3.5, -1.78, -2.9, -0.62)
    b.rect(M1, -3.5, -1.6, -2.9, -0.8)
    b.cuts(V1, xb - 1.0, -1.6, -4.0, -0.8, 0.19, 0.29, 0.05)
    b.rect(TGO, xb - 1.6, -2.4, -3.5, 29.0)

    # M5, M4B, M4A
    yd = 36.0
    m5 = b.mos(cells["m5"], -40.0, yd, 1, 2.0, 1.0, s_to=35.0, d_to=39.5, straps=(M2,), gbar=0.5, gl=1.34)
    m4b = b.mos(cells["m4"], -34.0, yd, 1, 4.0, 1.0, s_to=35.0, d_to=41.5, straps=(M2,), gbar=0.5, gl=1.3)
    m4a = b.mos(cells["m4"], -26.0, yd, 1, 4.0, 1.0, s_to=35.0, d_to=41.5, straps=(M2,), gbar=0.5, gl=1.4)
    for x0, tie in ((-34.0, -31.6), (-26.0, -23.6)):
        b.ntap(tie, yd, tie + 0.8, yd + 4.0)
        b.rect(M1, tie, 34.0, tie + 0.8, yd)
        b.cuts(V1, tie, 34.0, tie + 0.8, 35.0, 0.19, 0.22, 0.05)
        b.rect(NW, x0 - 0.62, yd - 0.62, tie + 0.8 + 0.62, yd + 4.62)
    b.rect(TGO, -41.5, 33.4, -22.3, 43.2)
    # M5: source r2 (down), drain VNB (up), gate n2
    b.rect(M2, -40.3, 29.0, -39.3, 35.0)
    b.rect(M2, -40.3, 34.0, -39.1, 35.0)
    b.stack(M2, TM1, -41.8, 29.0, -39.3, 32.0)
    b.rect(M2, -38.9, 39.5, -36.6, 40.5)
    b.rect(M1, -41.0, m5["gbar"][1], -40.5, 47.4)
    b.cuts(V1, -41.0, 46.6, -40.5, 47.4, 0.19, 0.22, 0.05)
    # M4B: source m (down, with its well), drain VNB (up), gate n2
    b.rect(M2, -34.3, 34.0, -29.0, 35.0)
    b.rect(M2, -37.2, 41.5, -32.0, 42.5)
    b.rect(M1, -35.3, m4b["gbar"][1], -34.8, 47.4)
    b.rect(M1, -35.3, m4b["gbar"][1], -33.5, m4b["gbar"][3])
    b.cuts(V1, -35.3, 46.6, -34.8, 47.4, 0.19, 0.22, 0.05)
    # M4A: source g3 (down, with its well), drain m (up), gate t
    b.rect(M2, -26.3, 34.0, -21.5, 35.0)
    b.rect(M2, -29.6, 41.5, -24.0, 42.5)
    b.stack(M2, M4, -22.5, 34.0, -21.5, 35.0)
    # m
    b.rect(M3, -29.6, 34.0, -29.0, 42.5)
    b.cuts(V2, -29.6, 34.0, -29.0, 35.0, 0.19, 0.22, 0.05)
    b.cuts(V2, -29.6, 41.5, -29.0, 42.5, 0.19, 0.22, 0.05)
    # VNB: MN2 gate exit, M5 and M4B drains, CR2 bottom plate
    g2 = gates[1]["gbar"]
    b.rect(M2, -37.2, g2[1] + 0.1, -0.4, g2[3] - 0.1)
    b.pin(M2, "VNB", -20.0, g2[1] + 0.1, -18.0, g2[3] - 0.1)
    b.rect(M3, -37.2, 32.5, -36.6, g2[3] - 0.1)
    for y0 in (39.5, 41.5, g2[1] + 0.1):
        b.cuts(V2, -37.2, y0, -36.6, y0 + 0.7, 0.19, 0.22, 0.05)
    b.stack(M3, M4, -37.2, 32.5, -36.6, 33.5)
    b.rect(M4, -45.8, 32.5, -36.6, 33.5)
    b.rect(M4, -45.8, 24.5, -44.8, 33.5)
    b.rect(M5, -46.4, 24.0, -44.6, 28.1)
    b.cuts(V4, -45.8, 24.5, -44.8, 27.5, 0.19, 0.29, 0.05)
    # CR2: r2 on top (TM1), VNB below
    b.ref(cells["cr2"], -72.4, 1.5)
    b.rect(TM1, -52.0, 26.0, -39.3, 32.0)
    b.rect(TM1, -52.0, 29.0, -41.8, 32.0)
    # r2 and t on Metal4
    b.rect(M4, -41.8, 30.0, -13.5, 31.0)
    b.rect(M4, -28.2, m4a["gbar"][1], -27.4, 44.5)
    b.stack(M1, M4, -28.2, m4a["gbar"][1], -27.4, m4a["gbar"][1] + 0.8)
    b.rect(M1, -28.2, m4a["gbar"][1], -25.0, m4a["gbar"][3])

    # R1, R2: rhigh units
    # R1 16 units among R2's 31 (k = 31/47), two dummies each end
    rx0, ry0 = -62.0, 56.5
    n_act = 47
    r1_pos = [round((i + 0.5) * n_act / 16 - 0.5) for i in range(16)]
    kinds = ["D", "D"] + ["C"] * n_act + ["D", "D"]
    for pnum in r1_pos:
        kinds[2 + pnum] = "A"
    xs = b.res_row(cells["runit"], rx0, ry0, len(kinds), U_RES)
    head = {"top": (ry0 + U_RES + 0.15, ry0 + U_RES + 0.41), "bot": (ry0 - 0.41, ry0 - 0.15)}
    track_y = {"top": [ry0 + U_RES + 0.9 + 0.6 * k for k in range(4)],
               "bot": [ry0 - 0.9 - 0.6 * k for k in range(4)]}
    # unit j of a chain enters at top when j even
    r1 = [i for i, k in enumerate(kinds) if k == "A"]
    r2 = [i for i, k in enumerate(kinds) if k == "C"]
    links = []   # (side, i_from, i_to, net)
    for chain, name in ((r1, "r1"), (r2, "r2")):
        for j in range(len(chain) - 1):
            side = "bot" if j % 2 == 0 else "top"
            net = "t" if (name == "r1" and j == 7) else name
            links.append((side, chain[j], chain[j + 1], net))
    links.append(("top", r1[-1], r2[0], "g3"))
    # greedy tracks
    used = {"top": [], "bot": []}
    track_of = {}
    for ln in sorted(links, key=lambda l: (l[3] == "g3", min(l[1], l[2]))):
        side, a, z, net = ln
        lo, hi = min(a, z), max(a, z)
        tr = used[side]
        for k in range(len(tr) + 1):
            if k == len(tr):
                tr.append(-10)
            if tr[k] < lo:
                tr[k] = hi
                track_of[ln] = k
                break
    def via1_head(i, side):
        xc = xs[i] + 0.25
        h0, h1 = head[side]
        b.cuts(V1, xc - 0.23, h0, xc + 0.23, h1, 0.19, 0.22, 0.01)
        return xc, h0, h1
    for ln, k in track_of.items():
        side, a, z, net = ln
        ty = track_y[side][k]
        xa_, xz_ = xs[min(a, z)] + 0.25, xs[max(a, z)] + 0.25
        b.rect(M3, xa_ - 0.15, ty - 0.15, xz_ + 0.15, ty + 0.15)
        for i in (a, z):
            xc, h0, h1 = via1_head(i, side)
            y0, y1 = (h0 - 0.05, ty + 0.15) if side == "top" else (ty - 0.15, h1 + 0.05)
            b.rect(M2, xc - 0.15, y0, xc + 0.15, y1)
            b.rect(V2, xc - 0.095, ty - 0.095, xc + 0.095, ty + 0.095)
        if net == "t":
            xm = xs[(a + z) // 2] + 0.75
            b.rect(V3, xm - 0.095, ty - 0.095, xm + 0.095, ty + 0.095)
            b.rect(M4, xm - 0.4, 43.5, xm + 0.4, ty + 0.15)
            b.rect(M4, xm - 0.4, 43.5, -27.4, 44.5)
        if net == "g3":
            b.rect(V3, -22.095, ty - 0.095, -21.905, ty + 0.095)
    # g3 riser from M4A's source to the Metal5 rail, through the g3 track
    b.rect(M4, -22.5, 34.0, -21.5, 69.0)
    b.cuts(V4, -22.5, 67.0, -21.5, 69.0, 0.19, 0.29, 0.05)
    # OUT: first R1 unit, top head, up to the OUT bus
    xc, h0, h1 = via1_head(r1[0], "top")
    b.rect(M2, xc - 0.15, h0 - 0.05, xc + 0.15, out_bus[1] + 0.5)
    # r2: last R2 unit, bottom head, down to the Metal4 riser
    xc, h0, h1 = via1_head(r2[-1], "bot")
    b.rect(M2, xc - 0.15, 50.0, xc + 0.15, h1 + 0.05)
    b.stack(M2, M4, xc - 0.5, 50.0, xc + 0.5, 51.0)
    b.rect(M4, xc - 0.5, 30.0, xc + 0.5, 51.0)
    b.rect(M4, -41.8, 30.0, xc + 0.5, 31.0)
    # dummies shorted to the substrate tie below
    ptap_y = (52.4, 53.2)
    for i, k in enumerate(kinds):
        if k != "D":
            continue
        xc = xs[i] + 0.25
        via1_head(i, "top")
        via1_head(i, "bot")
        b.rect(M2, xc - 0.15, ptap_y[0], xc + 0.15, head["top"][1] + 0.05)
        b.cuts(V1, xc - 0.15, ptap_y[0], xc + 0.15, ptap_y[1], 0.19, 0.22, 0.05)
    b.ptap(xs[0] - 1.0, ptap_y[0], xs[-1] + 1.5, ptap_y[1])
    b.rect(M1, xs[-1] + 1.5, ptap_y[0], -2.0, ptap_y[1])

    # XRM: m to n2, one row left of CR2; an even count puts both ends at the top
    mx0, my0 = -88.0, 8.0
    mxs = b.res_row(cells["rmunit"], mx0, my0, N_RM, U_RM)
    mtop = (my0 + U_RM + 0.15, my0 + U_RM + 0.41)
    mbot = (my0 - 0.41, my0 - 0.15)
    for j in range(N_RM - 1):
        h0, h1 = mbot if j % 2 == 0 else mtop
        b.rect(M1, mxs[j] + 0.02, h0, mxs[j + 1] + 0.48, h1)
    # m: first unit up to Metal4, down and along y 37 to m's Metal3
    x0 = mxs[0]
    b.stack(M1, M4, x0 + 0.02, mtop[0], x0 + 0.48, mtop[0] + 0.5)
    b.rect(M4, x0 + 0.02, 37.0, x0 + 0.48, mtop[0] + 0.5)
    b.rect(M4, x0 + 0.02, 37.0, -29.0, 38.0)
    b.cuts(V3, -29.6, 37.0, -29.0, 38.0, 0.19, 0.22, 0.05)
    # n2: last unit over to the n2 bus on Metal2
    x1 = mxs[-1]
    b.rect(M1, x1 + 0.02, mtop[0], -75.6, mtop[0] + 0.5)
    b.cuts(V1, -76.1, mtop[0], -75.6, mtop[0] + 0.5, 0.19, 0.22, 0.05)
    b.rect(M2, -76.1, n2_bus[1], -75.6, mtop[0] + 0.5)

    # ports
    b.pin(TM1, "OUT", 0.0, out_bus[1], 20.0, out_bus[3])
    b.pin(TM1, "VSS", 0.0, vss_bus[1], 20.0, vss_bus[3])

    lib.write_gds(out)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bsd_nswitch.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    build(out)
