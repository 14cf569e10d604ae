#!/usr/bin/env python3
"""Layout of the tail DAC (ip/taildac.sp, subckt taildac), drawn with gdstk.

    python3 layout/taildac.py build/gds/taildac.gds [--png doc/plots/taildac_layout.png]

Devices come from the kit: MOS, rppd and cap_cmim from the KLayout PCells of library SG13_dev (run
one at a time through klayout with KLAYOUT_PATH at the kit's klayout folder, cached under
build/gds/pcells/), sg13g2_nand2_1 and sg13g2_inv_1 from the kit's standard-cell GDS. Wiring by
hand, Metal1 to Metal3 (Metal4/5 and TopMetal1 only to reach the reservoir cap).

Floorplan (um, origin at the lower left unit of the array):
  array   8 x 6 units (nmos w 20 um, 2 fingers of 10 um, l 0.3 um) at 3.5 x 15.4 pitch: 36 live units,
          31 bit units and the 5 units of the reference diode, placed in mirror quads about the centre
          (common centroid in x and y), between 12 dummies (one finger of 10 um, all terminals on VSS)
          at the row ends, across the gates, where the poly and active neighbourhood matters. Few
          wide fingers: Magic extracts every finger as a device, and each one costs the whole-circuit
          benches simulation time (4 fingers a unit and a ring of 28 dummies gave 334 devices).
          A row: VSS, TAIL, NB buses in Metal2 over the actives, then seven Metal2 gate tracks
          (VSS, NB, G0..G4) above; each unit's gate bar rises in Metal1 to its track.
  trunks  Metal3, left of the array: VSS, NB, G4..G0; right: TAIL. p-taps left and right.
  drivers below the trunks: one column per bit (nand2, inv, then pull-down, pass NMOS, PMOS).
  reservoir cap below the drivers; reference rppd, compensation rppd and PMOS right of TAIL.
"""
import os
import subprocess
import sys
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---- layers (IHP SG13G2, sg13g2.lyp) --------------------------------------------------------------
ACTIV, GATPOLY, CONT, NSD, M1, PSD, M2, VIA1, VIA2, M3 = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (14, 0), (10, 0), (19, 0), (29, 0), (30, 0)
VIA3, M4, VIA4, M5, TOPVIA1, TOPMETAL1, NWELL = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0), (31, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}

# ---- PCells from the kit ------------------------------------------------------------------------------
PCELL_SCRIPT = r'''
import pya
params = dict(kv.split("=", 1) for kv in params.split(";") if kv)
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("pcell: library SG13_dev not found; KLAYOUT_PATH must be the kit's klayout folder")
pcell = layout.create_cell(cell, "SG13_dev", params)
if pcell is None:
    raise SystemExit("pcell: %s %s gave no cell" % (cell, params))
top = layout.create_cell(name)
top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
'''


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, "ihp-sg13g2")):
        raise SystemExit(f"taildac.py: PDK_ROOT ({root!r}) holds no ihp-sg13g2 kit")
    return root


def pcell(kind, name, params, cache):
    """One SG13_dev PCell as a flat gdstk cell named NAME, its labels dropped (ports are the top's)."""
    os.makedirs(cache, exist_ok=True)
    key = kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
    path = os.path.join(cache, key + ".gds")
    if not os.path.exists(path):
        env = dict(os.environ, KLAYOUT_PATH=os.path.join(pdk_root(), "ihp-sg13g2", "libs.tech", "klayout"))
        with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as f:
            f.write(PCELL_SCRIPT)
        try:
            subprocess.run(["klayout", "-zz", "-r", f.name, "-rd", f"cell={kind}", "-rd", f"name={key}",
                            "-rd", f"out={path[:-4]}.tmp.gds", "-rd", "params=" + ";".join(f"{k}={v}" for k, v in params.items())],
                           env=env, check=True, stdout=subprocess.DEVNULL)
        finally:
            os.unlink(f.name)
        os.replace(path[:-4] + ".tmp.gds", path)
    src = gdstk.read_gds(path).top_level()[0]
    cell = gdstk.Cell(name)
    cell.add(*[p.copy() for p in src.polygons])
    return cell


def stdcell(name):
    lib = gdstk.read_gds(os.path.join(pdk_root(), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
    return {c.name: c for c in lib.cells}[name]


# ---- drawing helpers ----------------------------------------------------------------------------------
class Top:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))

    def via(self, lower, cut, upper, x, y, lo=0.29, up=0.39):
        """A 0.19 um cut with square pads on the layers below and above (min areas met)."""
        self.rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(lower, x - lo / 2, y - lo / 2, x + lo / 2, y + lo / 2)
        self.rect(upper, x - up / 2, y - up / 2, x + up / 2, y + up / 2)

    def v1(self, x, y):
        self.via(M1, VIA1, M2, x, y)

    def v2(self, x, y):
        self.via(M2, VIA2, M3, x, y, 0.39, 0.39)

    def v3(self, x, y):
        self.via(M3, VIA3, M4, x, y, 0.39, 0.39)

    def v4(self, x, y):
        self.via(M4, VIA4, M5, x, y, 0.39, 0.39)

    def stack(self, x, y, top):
        """Metal1 up to Metal`top` at one point."""
        self.v1(x, y)
        if top >= 3:
            self.v2(x, y)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (x, y)))

    def label(self, layer, text, x0, y0, x1, y1):
        pin = PIN[layer]
        self.rect(pin, x0, y0, x1, y1)
        # the text on the pin purpose (Magic reads it) and on the text purpose (25), the only one the
        # kit's KLayout LVS reads (design notes 27)
        for texttype in (pin[1], 25):
            self.cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=pin[0], texttype=texttype))


class Mos:
    """A placed MOS PCell: its source/drain strips (Metal1 x centres) and a gate bar on top."""

    def __init__(self, top, cell, x, y):
        self.x, self.y = x, y
        top.place(cell, x, y)
        act = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ACTIV]
        self.h = max(b[1][1] for b in act)  # active height (the device's active starts at y = 0)
        self.w = max(b[1][0] for b in act)
        poly = sorted(p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == GATPOLY)
        strips = sorted({round((b[0][0] + b[1][0]) / 2, 3) for b in (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == M1)
                         if b[1][1] - b[0][1] >= self.h - 1e-6})
        self.strips = [x + s for s in strips]
        # gate bar: poly across the fingers' tops, contacts, a Metal1 pad over it
        g0, g1 = poly[0][0][0], poly[-1][1][0]
        if g1 - g0 < 0.44:
            c = (g0 + g1) / 2
            g0, g1 = c - 0.22, c + 0.22
        self.gy = y + self.h + 0.33  # the gate pad's centre line
        top.rect(GATPOLY, x + g0, y + self.h + 0.18, x + g1, y + self.h + 0.48)
        n = max(1, int((g1 - g0 - 0.14 + 0.18) // 0.36))
        span = n * 0.16 + (n - 1) * 0.2
        c0 = x + (g0 + g1) / 2 - span / 2
        for i in range(n):
            top.rect(CONT, c0 + i * 0.36, self.gy - 0.08, c0 + i * 0.36 + 0.16, self.gy + 0.08)
        self.g0, self.g1 = x + g0, x + g1
        top.rect(M1, self.g0, self.gy - 0.13, self.g1, self.gy + 0.13)

    def sd(self, top, which, ys):
        """Via1 at heights ys (0.45 um apart at most two) on the even (source) or odd (drain) strips."""
        ys = [ys] if isinstance(ys, (int, float)) else list(ys)
        for i, sx in enumerate(self.strips):
            if i % 2 == which:
                top.rect(M1, sx - 0.145, min(ys) - 0.145, sx + 0.145, max(ys) + 0.145)
                for y in ys:
                    top.rect(VIA1, sx - 0.095, y - 0.095, sx + 0.095, y + 0.095)


# ---- the array -------------------------------------------------------------------------------------
CX, RY = 3.5, 15.4           # unit pitch (a unit: 2 fingers of 10 um, active 10 um high)
NCOL, NROW = 8, 6            # dummies only at the row ends (columns 0 and 7), across the gates
TRK = {"VSS": 0, "NB": 1, "G0": 2, "G1": 3, "G2": 4, "G3": 5, "G4": 6}
BUS = {"VSS": (0.25, 1.25), "TAIL": (2.0, 3.0), "NB": (3.75, 4.75)}   # Metal2 over the actives, row-relative
TRK_Y0, TRK_P = 10.95, 0.62  # gate tracks: centre of track 0 (0.62 above the gate pad), pitch (0.3 um wide)
# left trunks (Metal3, x0, x1); the right trunk TAIL
TRUNK = {"VSS": (-3.4, -2.4), "NB": (-4.2, -3.8), "G4": (-5.0, -4.6), "G3": (-5.8, -5.4), "G2": (-6.6, -6.2),
         "G1": (-7.4, -7.0), "G0": (-8.2, -7.8), "TAIL": (29.6, 31.6)}
PTAP_L, PTAP_R = -1.6, 28.0  # p-tap strips, 1 um wide, along the array


def assignment():
    """Role of every array position: 'D' dummy, 'R' reference diode, or a bit number."""
    role = {}
    for r in range(NROW):
        for c in range(NCOL):
            role[r, c] = "D"
    # mirror quads of the live 6 x 6 (columns 1..6), (i, j) in 0..2 each standing for (i, j), (5-i, j), (i, 5-j), (5-i, 5-j)
    quads = {(0, 0): 2, (0, 1): 4, (1, 0): 4, (0, 2): 4, (2, 0): 4, (1, 2): 3, (2, 1): 3}
    for (i, j), b in quads.items():
        for ii, jj in ((i, j), (5 - i, j), (i, 5 - j), (5 - i, 5 - j)):
            role[ii, jj + 1] = b
    # the centre quad: three diode units and bit 0; the quad (1, 1): two diode units and bit 1
    for (ii, jj), v in {(2, 2): "R", (3, 3): "R", (3, 2): "R", (2, 3): 0, (1, 1): "R", (4, 4): "R", (4, 1): 1, (1, 4): 1}.items():
        role[ii, jj + 1] = v
    return role


def draw_array(top, unit, dummy):
    role = assignment()
    ytop = (NROW - 1) * RY + TRK_Y0 + 6 * TRK_P + 0.15
    reach = {}                   # the highest track of each gate net: its trunk goes no further
    for r in range(NROW):
        yb = r * RY
        for c in range(NCOL):
            what = role[r, c]
            m = Mos(top, dummy if what == "D" else unit, c * CX, yb)
            mid = lambda name: yb + sum(BUS[name]) / 2
            # sources (even strips) on VSS; drains (odd) on TAIL, NB (diode) or VSS (dummy)
            dys = (-0.225, 0.225)
            m.sd(top, 0, [mid("VSS") + d for d in dys])
            m.sd(top, 1, [{"D": mid("VSS"), "R": mid("NB")}.get(what, mid("TAIL")) + d for d in dys])
            net = {"D": "VSS", "R": "NB"}.get(what, f"G{what}")
            ty = yb + TRK_Y0 + TRK[net] * TRK_P
            sx = (m.g0 + m.g1) / 2
            top.rect(M1, sx - 0.145, m.gy - 0.13, sx + 0.145, ty + 0.145)
            top.v1(sx, ty)
        # row buses and tracks, each out to its trunk; a gate track, the NB bus and the TAIL bus only
        # where a unit of the row uses them, and only as far as the last such unit (wiring capacitance)
        used = {}
        for c in range(NCOL):
            what = role[r, c]
            net = {"D": "VSS", "R": "NB"}.get(what, f"G{what}")
            used[net] = max(used.get(net, -1), c)
            drain = {"D": "VSS", "R": "NB"}.get(what, "TAIL")
            used["bus" + drain] = max(used.get("bus" + drain, -1), c)
        used["VSS"] = NCOL - 1          # the VSS track reaches both p-taps in every row
        used["busVSS"] = NCOL - 1
        for name, (a, b) in BUS.items():
            if "bus" + name not in used:
                continue
            x0 = TRUNK[name][0] if name != "TAIL" else -0.2
            x1 = PTAP_R + 1.0 if name == "VSS" else TRUNK["TAIL"][1] if name == "TAIL" else used["busNB"] * CX + 3.1
            top.rect(M2, x0, yb + a, x1, yb + b)
            tx = sum(TRUNK[name]) / 2
            for dx in ((-0.6, 0, 0.6) if name == "TAIL" else (-0.25, 0.25) if name == "VSS" else (0,)):
                for dy in (-0.225, 0.225):
                    top.v2(tx + dx, yb + (a + b) / 2 + dy)
        for name, i in TRK.items():
            if name not in used:
                continue
            ty = yb + TRK_Y0 + i * TRK_P
            x1 = PTAP_R + 1.0 if name == "VSS" else used[name] * CX + 3.1
            top.rect(M2, TRUNK[name][0], ty - 0.15, x1, ty + 0.15)
            top.v2(sum(TRUNK[name]) / 2, ty)
            reach[name] = max(reach.get(name, -1e9), ty + 0.2)
        # p-taps: Via1 from the VSS bus and VSS track onto the strips' Metal1
        for px in (PTAP_L + 0.5, PTAP_R + 0.5):
            for dy in (-0.225, 0.225):
                top.v1(px, yb + sum(BUS["VSS"]) / 2 + dy)
            top.v1(px, yb + TRK_Y0)
    return ytop, reach


# ---- the switch drivers: one column per bit -------------------------------------------------------
SW_Y = -34.0                 # base of the driver block (the standard cells' VSS rail)
COLW = {4: 9.6, 3: 5.4, 2: 4.4, 1: 4.4, 0: 4.4}
ROWS = {"PD": 6.0, "TN": 12.0, "TP": 21.0}    # active bottoms, block-relative
LINE = (0.45, 1.55)          # Metal2 line centres over a device row (source line, drain line), 0.5 um wide
GLINK = 28.6                 # Metal2 links to the G trunks start here (one a bit, 0.8 um apart)


def draw_drivers(top, cells, x_right):
    nand, inv = stdcell("sg13g2_nand2_1"), stdcell("sg13g2_inv_1")
    ys = SW_Y
    xs = {}
    x = x_right
    for k in range(5):
        x -= COLW[k]
        xs[k] = x
    xl = xs[4] - 1.0     # the block's left edge: VDDL strap
    # standard-cell row: rails joined across the columns, one n-well
    top.rect(M1, xl - 0.3, ys - 0.22, x_right, ys + 0.22)
    top.rect(M1, xl - 0.3, ys + 3.56, x_right, ys + 4.0)
    top.rect(NWELL, xs[4] - 0.24, ys + 1.75, x_right, ys + 4.17)
    for k in range(5):
        x0 = xs[k]
        top.place(nand, x0, ys)
        top.place(inv, x0 + 1.92, ys)
        # Dk on nand A, EN on nand B (Metal3 line along the row), OFF: nand Y -> inv A, ON: inv Y
        top.v1(x0 + 1.435, ys + 1.685)
        top.label(M2, f"D{k}", x0 + 1.29, ys + 1.54, x0 + 1.58, ys + 1.83)
        top.v1(x0 + 0.475, ys + 1.685)
        top.v2(x0 + 0.475, ys + 1.685)
        top.rect(VIA1, x0 + 0.865, ys + 2.305, x0 + 1.055, ys + 2.495)
        top.rect(M2, x0 + 0.86, ys + 2.25, x0 + 2.49, ys + 2.55)
        top.rect(M2, x0 + 2.29, ys + 1.49, x0 + 2.49, ys + 2.55)
        top.rect(VIA1, x0 + 2.295, ys + 1.59, x0 + 2.485, ys + 1.78)
        top.v2(x0 + 0.96, ys + 2.4)
        top.rect(VIA1, x0 + 2.795, ys + 2.905, x0 + 2.985, ys + 3.095)
        top.v2(x0 + 2.89, ys + 3.0)
    top.rect(M3, xl - 0.3, ys + 1.535, x_right, ys + 1.835)
    top.label(M3, "EN", xl - 0.3, ys + 1.535, xl + 0.2, ys + 1.835)
    # VSS rail: Metal2 along it, out to the VSS trunk
    top.rect(M2, xl - 0.3, ys - 0.2, TRUNK["VSS"][1], ys + 0.2)
    for k in range(5):
        for dx in (0.3, 3.0):
            top.v1(xs[k] + dx, ys)
    for dx in (-0.25, 0.25):
        top.v2(sum(TRUNK["VSS"]) / 2 + dx, ys)
    # devices
    for k in range(5):
        x0 = xs[k]
        xo, xn, xg = x0 + 0.96, x0 + 2.89, x0 + 1.92
        devs = {"PD": cells[f"pd{k}"], "TN": cells[f"tn{k}"], "TP": cells[f"tp{k}"]}
        gys = {}
        for row, cell in devs.items():
            m = Mos(top, cell, x0 + 0.2, ys + ROWS[row])
            gx = xn if row == "TN" else xo
            top.rect(M1, min(m.g0, gx - 0.145), m.gy - 0.13, max(m.g1, gx + 0.145), m.gy + 0.13)
            top.v1(gx, m.gy)
            top.v2(gx, m.gy)
            m.sd(top, 0, ys + ROWS[row] + LINE[0])
            m.sd(top, 1, ys + ROWS[row] + LINE[1])
            # the drain line: this column only, out to x_G
            yl = ys + ROWS[row] + LINE[1]
            top.rect(M2, x0 + 0.1, yl - 0.25, max(x0 + 0.2 + m.w + 0.1, xg + 0.3), yl + 0.25)
            top.v2(xg, yl)
            gys[row] = m.gy
        # Metal3: OFF up to the PMOS gate, ON up to the pass gate, G from the drains up to its link
        top.rect(M3, xo - 0.15, ys + 2.4, xo + 0.15, gys["TP"])
        top.rect(M3, xn - 0.15, ys + 3.0, xn + 0.15, gys["TN"])
        yk = ys + GLINK + 0.8 * k
        top.rect(M3, xg - 0.15, ys + ROWS["PD"] + LINE[1], xg + 0.15, yk)
        top.v2(xg, yk)
        tx = sum(TRUNK[f"G{k}"]) / 2
        top.rect(M2, xg - 0.15, yk - 0.15, tx, yk + 0.15)
        top.v2(tx, yk)
    # source lines across the block: VSS (pull-downs), NB (pass NMOS and PMOS)
    for row, net in (("PD", "VSS"), ("TN", "NB"), ("TP", "NB")):
        yl = ys + ROWS[row] + LINE[0]
        top.rect(M2, xs[4], yl - 0.25, TRUNK[net][1], yl + 0.25)
        top.v2(sum(TRUNK[net]) / 2, yl)
    # the PMOS n-well (VDDL) with an n-tap along it
    ntap = cells["ntap_sw"]
    top.rect(NWELL, xs[4] - 0.2, ys + ROWS["TP"] - 0.6, x_right - 0.3, ys + 27.9)
    top.place(ntap, xs[4] + 0.2, ys + 26.6)
    # VDDL strap on the left: standard-cell VDD rail and the n-tap
    top.rect(M3, xl - 0.3, ys + 3.78, xl + 0.3, ys + 27.1)
    top.v1(xl, ys + 3.78)
    top.v2(xl, ys + 3.78)
    top.rect(M1, xl - 0.2, ys + 26.63, xs[4] + 0.6, ys + 27.57)
    top.v1(xl, ys + 27.1)
    top.v2(xl, ys + 27.1)
    top.label(M3, "VDDL", xl - 0.3, ys + 10.0, xl + 0.3, ys + 10.6)
    return xs


# ---- reservoir cap, reference and compensation ---------------------------------------------------
def draw_cap(top, cres):
    """cap_cmim 57.7 um square: Metal5 bottom plate on VSS, TopMetal1 top plate on NB."""
    cx0, cy1 = -40.0, -38.3
    top.place(cres, cx0, cy1 - 57.7)
    # VSS: a Metal5 tab up from the plate to the VSS trunk's foot, Via4/Via3 there
    top.rect(M5, -3.0, cy1, -2.4, -36.2)
    top.rect(M4, -3.0, -37.5, -2.4, -36.2)
    top.rect(M3, TRUNK["VSS"][0], -37.5, TRUNK["VSS"][1], SW_Y)
    for y in (-37.2, -36.55):
        top.rect(VIA4, -2.795, y - 0.095, -2.605, y + 0.095)
        top.rect(VIA3, -2.795, y - 0.095, -2.605, y + 0.095)
    # NB: a TopMetal1 tab off the top plate, TopVia1 onto a Metal5 island, Via4/Via3 to the NB trunk
    top.rect(TOPMETAL1, -5.0, cy1 - 1.0, -3.0, -35.0)
    top.rect(TOPVIA1, -4.21, -36.01, -3.79, -35.59)
    top.rect(M5, -4.4, -36.2, -3.6, -35.4)
    top.rect(M4, -4.4, -36.2, -3.6, -35.4)
    top.rect(VIA4, -4.195, -35.895, -4.005, -35.705)
    top.rect(VIA3, -3.995, -35.895, -3.805, -35.705)
    top.rect(M3, TRUNK["NB"][0], -36.2, TRUNK["NB"][1], SW_Y)


def draw_reference(top, cells, ytop):
    """Reference rppd (VCC-NB), compensation rppd (VCC-NCS) and PMOS (NCS, gate TAIL, drain NB)."""
    x0, y0 = 34.0, 50.0
    rref, rcs = cells["rref"], cells["rcs"]
    top.place(rref, x0, y0)                  # bottom head NB, top head VCC
    top.place(rcs, x0 + 4.0, y0 + 3.1)       # bottom head NCS, top head VCC (tops level)
    ytop_r = y0 + 10.78
    top.rect(M1, x0 + 0.02, ytop_r - 0.15, x0 + 5.98, ytop_r + 0.15)   # joins both top heads: VCC
    top.label(M1, "VCC", x0 + 2.2, ytop_r - 0.15, x0 + 3.8, ytop_r + 0.15)
    # PMOS in its own n-well, bulk and source on NCS
    px, py = x0 + 4.34, y0 - 6.0
    m = Mos(top, cells["pcs"], px, py)
    top.rect(NWELL, px - 0.6, py - 2.4, px + 2.0, py + 2.9)
    top.place(cells["ntap_cs"], px - 0.2, py - 1.9)
    # NCS: both source strips and the n-tap, up to the compensation rppd's bottom head
    top.rect(M1, px - 0.2, py - 1.9, px + 1.33, py - 0.9)            # n-tap Metal1 widened
    for i in (0, 2):
        sx = m.strips[i]
        top.rect(M1, sx - 0.08, py - 1.0, sx + 0.08, py)
    top.rect(M1, px + 1.05, py - 1.0, x0 + 6.2, py - 0.7)            # over to the rppd's column
    top.rect(M1, x0 + 5.9, py - 1.0, x0 + 6.2, y0 + 3.1 - 0.13)
    # NB: a Metal3 riser from the Metal4 line over the array down past the reference rppd's bottom
    # head (Via1/Via2) to the PMOS drain strip (Via1/Via2, Metal3 across)
    rx = x0 + 1.0
    dx = m.strips[1]
    top.v1(dx, py + 1.0)
    top.v2(dx, py + 1.0)
    top.rect(M3, rx - 0.15, py + 0.85, dx + 0.15, py + 1.15)
    top.v1(rx, y0 - 0.28)
    top.v2(rx, y0 - 0.28)
    top.rect(M3, rx - 0.15, py + 0.85, rx + 0.15, ytop + 1.6)
    top.v3(rx, ytop + 1.4)
    # TAIL to the gate: Metal1 gate pad, Via1, Metal2 to the TAIL trunk
    top.v1(m.g1 - 0.145, m.gy)
    top.rect(M2, TRUNK["TAIL"][0], m.gy - 0.2, m.g1, m.gy + 0.2)
    for dx_ in (-0.6, 0, 0.6):
        top.v2(sum(TRUNK["TAIL"]) / 2 + dx_, m.gy)
    # NB over the array's top in Metal4, from the NB trunk
    top.rect(M4, TRUNK["NB"][0], ytop + 1.2, x0 + 1.2, ytop + 1.6)
    top.rect(M3, TRUNK["NB"][0], 0, TRUNK["NB"][1], ytop + 1.6)
    top.v3(sum(TRUNK["NB"]) / 2, ytop + 1.4)


def draw(out_gds_path):
    cache = os.path.join(ROOT, "build", "gds", "pcells")
    cells = {
        "unit": pcell("nmos", "taildac_unit", {"w": "20u", "l": "0.3u", "ng": 2}, cache),
        "dummy": pcell("nmos", "taildac_dummy", {"w": "10u", "l": "0.3u", "ng": 1}, cache),
        "rref": pcell("rppd", "taildac_rref", {"w": "2u", "l": "10.5u", "b": 0}, cache),
        "rcs": pcell("rppd", "taildac_rcs", {"w": "2u", "l": "7.4u", "b": 0}, cache),
        "pcs": pcell("pmos", "taildac_pcs", {"w": "4u", "l": "0.13u", "ng": 2}, cache),
        "cres": pcell("cmim", "taildac_cres", {"w": "57.7u", "l": "57.7u"}, cache),
        "ptap": pcell("ptap1", "taildac_ptap", {"w": "1u", "l": "92u"}, cache),
        "ntap_sw": pcell("ntap1", "taildac_ntap_sw", {"w": "22u", "l": "1u"}, cache),
        "ntap_cs": pcell("ntap1", "taildac_ntap_cs", {"w": "1.5u", "l": "1u"}, cache),
    }
    for k in range(5):
        u = 2 ** k
        cells[f"tn{k}"] = pcell("nmos", f"taildac_tn{k}", {"w": f"{6 * u}u", "l": "0.13u", "ng": u}, cache)
        wp, ng = {0: (2, 1), 1: (2, 1), 2: (2, 1), 3: (4, 1), 4: (8, 2)}[k]
        cells[f"tp{k}"] = pcell("pmos", f"taildac_tp{k}", {"w": f"{wp}u", "l": "0.13u", "ng": ng}, cache)
        cells[f"pd{k}"] = pcell("nmos", f"taildac_pd{k}", {"w": f"{wp}u", "l": "0.13u", "ng": ng}, cache)
    top = Top("taildac")
    ytop, reach = draw_array(top, cells["unit"], cells["dummy"])
    top.place(cells["ptap"], PTAP_L, 0.0)
    top.place(cells["ptap"], PTAP_R, 0.0)
    # trunks
    for name, (x0, x1) in TRUNK.items():
        if name == "TAIL":
            top.rect(M3, x0, 0.0, x1, ytop)
        elif name.startswith("G"):
            k = int(name[1])
            top.rect(M3, x0, SW_Y + GLINK + 0.8 * k - 0.2, x1, reach[name])
        else:
            top.rect(M3, x0, SW_Y, x1, ytop)
    top.label(M3, "TAIL", *TRUNK["TAIL"][:1], 1.0, TRUNK["TAIL"][1], 2.0)
    top.label(M3, "VSS", TRUNK["VSS"][0], 1.0, TRUNK["VSS"][1], 2.0)
    draw_drivers(top, cells, TRUNK["G0"][0] - 1.0)
    draw_cap(top, cells["cres"])
    draw_reference(top, cells, ytop)
    lib = gdstk.Library("taildac", unit=1e-6, precision=1e-9)
    lib.add(top.cell, *top.cell.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(out_gds_path)), exist_ok=True)
    lib.write_gds(out_gds_path)
    return out_gds_path


def plot(gds, png):
    """A small picture of the layout: one colour a layer, flattened."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    cell = gdstk.read_gds(gds).top_level()[0].copy("flat").flatten()
    colours = {ACTIV: "#2ca02c", GATPOLY: "#d62728", (128, 0): "#e377c2", M1: "#1f77b4", M2: "#9467bd", M3: "#ff7f0e",
               NWELL: "#bcbd22", M5: "#7f7f7f", TOPMETAL1: "#8c564b"}
    fig, ax = plt.subplots(figsize=(6, 6), dpi=110)
    for layer, colour in colours.items():
        polys = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=0.35 if layer in (M5, TOPMETAL1, NWELL) else 0.6))
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title("taildac (layout/taildac.py): 8 x 6 unit array, Metal3 trunks, drivers (lower left),\n"
                 "5 pF reservoir cap_cmim (bottom), reference and compensation rppd and PMOS (right)", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    args = sys.argv[1:]
    out = args[0] if args and not args[0].startswith("--") else os.path.join("build", "gds", "taildac.gds")
    draw(out)
    if "--png" in args:
        plot(out, args[args.index("--png") + 1])
