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
  trunks  left of the array: VSS (Metal3 + Metal4), NB, G4..G0 (Metal3); right: TAIL (Metal3 to
          Metal5). The VSS pin is a Metal5 pad at the VSS trunk's mid-height, so each half of the
          trunk carries half of the array's current. p-taps left and right.
  drivers below the trunks: one column per bit (nand2, inv, then pull-down, pass NMOS, PMOS).
  reservoir cap below the drivers; reference rppd, compensation rppd and PMOS right of TAIL.

Every line that carries more than 0.1 mA at code 31, ff_hot (record line_currents) is sized for the
kit's DC limits with about 15 % to spare; LINES lists them for layout/currents.py.
"""
import os
import subprocess
import sys
import tempfile

import gdstk

from lines import Cuts, Line

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---- layers (IHP SG13G2, sg13g2.lyp) --------------------------------------------------------------
ACTIV, GATPOLY, CONT, NSD, M1, PSD, M2, VIA1, VIA2, M3 = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (14, 0), (10, 0), (19, 0), (29, 0), (30, 0)
VIA3, M4, VIA4, M5, TOPVIA1, TOPMETAL1, NWELL = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0), (31, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2), M5: (67, 2)}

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

    def cuts(self, cut, x0, y0, x1, y1):
        """An array of 0.19 um cuts filling a box (centres), 0.48 um pitch: 0.29 um apart, as an array of
        more than 3 x 3 cuts must be. The metals above and below are drawn by the caller."""
        for x in grid(x0, x1):
            for y in grid(y0, y1):
                self.rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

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


def grid(a, b, pitch=0.48):
    """Cut centres from a to b (both included when b - a is a whole number of pitches), centred."""
    n = int((b - a) / pitch + 1e-6) + 1
    start = round(((a + b) / 2 - (n - 1) * pitch / 2) / 0.005) * 0.005    # the kit's 5 nm grid
    return [round(start + i * pitch, 3) for i in range(n)]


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
        """Via1 at heights ys (0.45 um apart) on the even (source) or odd (drain) strips."""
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
# Metal2 over the actives, row-relative. A row's six live units put 1.67 mA on its VSS bus (1.7 um,
# 0.98 mA/um) and up to 1.66 mA on its TAIL bus (1.2 um, 1.38 mA/um: TAIL's capacitance loads the core).
BUS = {"VSS": (0.2, 1.9), "TAIL": (2.3, 3.5), "NB": (4.4, 5.6)}
STRIP_CUTS = 3               # Via1 cuts on each source and drain strip of a unit, 0.45 apart
TRK_Y0, TRK_P = 10.95, 0.62  # gate tracks: centre of track 0 (0.62 above the gate pad), pitch (0.3 um wide)
# left trunks (x0, x1), and the right trunk TAIL. VSS: 10 mA fed at mid-height, 5 mA a half, on 3 um of
# Metal3 and 3 um of Metal4 (0.83 mA/um). TAIL: 8.6 mA out at its top end, 2 um on each of Metal3 to
# Metal5 (1.43 mA/um): stacked, the upper layers add little to TAIL's capacitance, which loads the
# core. NB: the diode's 1.2 mA (all of VCC's), 1 um.
TRUNK = {"VSS": (-5.4, -2.4), "NB": (-6.8, -5.8), "G4": (-7.6, -7.2), "G3": (-8.4, -8.0), "G2": (-9.2, -8.8),
         "G1": (-10.0, -9.6), "G0": (-10.8, -10.4), "TAIL": (29.6, 31.6)}
TRUNK_LAYERS = {"VSS": ("Metal3", "Metal4"), "TAIL": ("Metal3", "Metal4", "Metal5"), "NB": ("Metal3",)}
PTAP_L, PTAP_R = -1.6, 28.0  # p-tap strips, 1 um wide, along the array
# the VSS pin: a Metal5 pad on the trunk halfway between rows 2 and 3, Via3 and Via4 arrays under it
VSS_PIN = (2.5 * RY + sum(BUS["VSS"]) / 2 - 3.0, 2.5 * RY + sum(BUS["VSS"]) / 2 + 3.0)
TAIL_TAP = (0.9, 4.9)        # row-relative: the TAIL bus's Metal2 pad under the trunk, for more Via2 cuts
REF = (34.0, 50.0)           # the reference rppd's origin; the compensation rppd and PMOS beside it
HEAD_CUTS = (-0.615, -0.205, 0.205, 0.615)    # Via1 cuts along an rppd head, from its centre


def tap_box(name, yb=0.0):
    """Where a row's bus crosses its trunk: the box that its cuts up to the trunk's layers fill."""
    (x0, x1), (a, b) = TRUNK[name], TAIL_TAP if name == "TAIL" else BUS[name]
    return (x0 + 0.2, yb + a + 0.2, x1 - 0.2, yb + b - 0.2)


def tail_exit_box(ytop):
    """The TAIL trunk's top end, where the current leaves for the core: Via3 and Via4 cuts join its layers."""
    x0, x1 = TRUNK["TAIL"]
    return (x0 + 0.2, ytop - 5.0, x1 - 0.2, ytop - 0.2)


def vss_pin_box():
    x0, x1 = TRUNK["VSS"]
    return (x0 + 0.2, VSS_PIN[0] + 0.2, x1 - 0.2, VSS_PIN[1] - 0.2)


def array_top():
    return (NROW - 1) * RY + TRK_Y0 + 6 * TRK_P + 0.15


def count(box):
    return len(grid(box[0], box[2])) * len(grid(box[1], box[3]))


# the sizes that layout/irdrop.py models
TAP_CUTS = {name: count(tap_box(name)) for name in ("VSS", "TAIL", "NB")}
VSS_PINS = (sum(VSS_PIN) / 2,)
PIN_CUTS = {"Via3": count(vss_pin_box()), "Via4": count(vss_pin_box())}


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
    ytop = array_top()
    reach = {}                   # the highest track of each gate net: its trunk goes no further
    for r in range(NROW):
        yb = r * RY
        for c in range(NCOL):
            what = role[r, c]
            m = Mos(top, dummy if what == "D" else unit, c * CX, yb)
            mid = lambda name: yb + sum(BUS[name]) / 2
            # sources (even strips) on VSS; drains (odd) on TAIL, NB (diode) or VSS (dummy)
            dys = [0.45 * (i - (STRIP_CUTS - 1) / 2) for i in range(STRIP_CUTS)]
            m.sd(top, 0, [mid("VSS") + d for d in dys])
            m.sd(top, 1, [{"D": mid("VSS"), "R": mid("NB")}.get(what, mid("TAIL")) + d for d in dys])
            net = {"D": "VSS", "R": "NB"}.get(what, f"G{what}")
            ty = yb + TRK_Y0 + TRK[net] * TRK_P
            sx = (m.g0 + m.g1) / 2
            top.rect(M1, sx - 0.145, m.gy - 0.13, sx + 0.145, ty + 0.145)
            top.v1(sx, ty)
            if what != "D":
                # live strips widened along the fingers: the drain strip carries up to a unit's 0.28 mA
                # (0.81 mA/um on 0.34 um), a source strip half of it (0.46 mA/um on 0.30 um). The
                # source strips grow outwards only, away from the drain (TAIL's capacitance).
                left, drain, right = m.strips
                top.rect(M1, left - 0.22, yb, left + 0.08, yb + m.h)
                top.rect(M1, drain - 0.17, yb, drain + 0.17, yb + m.h)
                top.rect(M1, right - 0.08, yb, right + 0.22, yb + m.h)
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
            if name == "TAIL":
                top.rect(M2, TRUNK[name][0], yb + TAIL_TAP[0], x1, yb + TAIL_TAP[1])
            # onto the trunk: cuts over the whole crossing, up through every layer of the trunk
            top.cuts(VIA2, *tap_box(name, yb))
            if name != "NB":
                top.cuts(VIA3, *tap_box(name, yb))
            if name == "TAIL":
                top.cuts(VIA4, *tap_box(name, yb))
        for name, i in TRK.items():
            if name not in used:
                continue
            ty = yb + TRK_Y0 + i * TRK_P
            x1 = PTAP_R + 1.0 if name == "VSS" else used[name] * CX + 3.1
            top.rect(M2, TRUNK[name][0], ty - 0.15, x1, ty + 0.15)
            for dx in ((-0.25, 0.25) if name == "VSS" else (0,)):
                top.v2(sum(TRUNK[name]) / 2 + dx, ty)
            if name == "VSS":
                top.rect(M2, sum(TRUNK[name]) / 2 - 0.445, ty - 0.195, sum(TRUNK[name]) / 2 + 0.445, ty + 0.195)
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
    nx = sum(TRUNK["NB"]) / 2
    top.rect(TOPMETAL1, nx - 1.0, cy1 - 1.0, nx + 1.0, -35.0)
    top.rect(TOPVIA1, nx - 0.21, -36.01, nx + 0.21, -35.59)
    top.rect(M5, nx - 0.4, -36.2, nx + 0.4, -35.4)
    top.rect(M4, nx - 0.4, -36.2, nx + 0.4, -35.4)
    top.rect(VIA4, nx - 0.195, -35.895, nx - 0.005, -35.705)
    top.rect(VIA3, nx + 0.005, -35.895, nx + 0.195, -35.705)
    top.rect(M3, TRUNK["NB"][0], -36.2, TRUNK["NB"][1], SW_Y)


def draw_reference(top, cells, ytop):
    """Reference rppd (VCC-NB), compensation rppd (VCC-NCS) and PMOS (NCS, gate TAIL, drain NB)."""
    x0, y0 = REF
    rref, rcs = cells["rref"], cells["rcs"]
    top.place(rref, x0, y0)                  # bottom head NB, top head VCC
    top.place(rcs, x0 + 4.0, y0 + 3.1)       # bottom head NCS, top head VCC (tops level)
    # VCC: a Metal2 strap over both top heads, four Via1 cuts on each (all of VCC on 1.7 um at one end)
    yh = y0 + 10.78
    top.rect(M2, x0, yh - 0.8, x0 + 6.0, yh + 0.9)
    for hx in (x0 + 1.0, x0 + 5.0):
        for dx in HEAD_CUTS:
            top.rect(VIA1, hx + dx - 0.095, yh - 0.095, hx + dx + 0.095, yh + 0.095)
    top.label(M2, "VCC", x0 + 2.2, yh - 0.8, x0 + 3.8, yh + 0.9)
    # PMOS in its own n-well, bulk and source on NCS
    px, py = x0 + 4.34, y0 - 6.0
    m = Mos(top, cells["pcs"], px, py)
    top.rect(NWELL, px - 0.6, py - 2.4, px + 2.0, py + 2.9)
    top.place(cells["ntap_cs"], px - 0.2, py - 1.9)
    # NCS: the n-tap and both source strips on a 1.2 um Metal1 bar, up a 1 um bar to the
    # compensation rppd's bottom head; each source strip's leg below the active is 0.72 um wide
    top.rect(M1, px - 0.2, py - 1.9, x0 + 6.9, py - 0.7)
    for i, (a, b) in ((0, (-0.49, 0.23)), (2, (-0.23, 0.49))):
        sx = m.strips[i]
        top.rect(M1, sx + a, py - 0.8, sx + b, py)
        top.rect(M1, sx - 0.08, py - 0.1, sx + 0.08, py + 0.3)
    top.rect(M1, x0 + 5.9, py - 1.9, x0 + 6.9, y0 - 3.0)
    top.rect(M1, x0 + 5.5, y0 - 3.0, x0 + 6.9, y0 + 3.1 - 0.13)
    # NB: a Metal3 riser, 1 um, from the Metal4 line over the array down past the reference rppd's
    # bottom head to the PMOS drain strip
    rx = x0 + 1.0
    dx = m.strips[1]
    top.rect(M1, dx - 0.145, py + 0.2, dx + 0.145, py + 1.85)
    top.rect(M2, dx - 0.195, py + 0.2, dx + 0.195, py + 1.85)
    for i in range(4):
        y = py + 0.35 + 0.41 * i
        top.rect(VIA1, dx - 0.095, y - 0.095, dx + 0.095, y + 0.095)
        top.rect(VIA2, dx - 0.095, y - 0.095, dx + 0.095, y + 0.095)
    top.rect(M3, rx - 0.5, py + 0.2, dx + 0.195, py + 1.85)
    for hx in HEAD_CUTS:
        top.rect(VIA1, rx + hx - 0.095, y0 - 0.375, rx + hx + 0.095, y0 - 0.185)
    top.rect(M2, x0, y0 - 1.6, x0 + 2.0, y0 - 0.05)
    top.cuts(VIA2, x0 + 0.2, y0 - 1.4, x0 + 1.8, y0 - 0.9)
    top.rect(M3, x0, y0 - 1.6, x0 + 2.0, y0 - 0.05)
    top.rect(M3, rx - 0.5, py + 0.2, rx + 0.5, ytop + 1.9)
    top.rect(M4, rx - 0.5, ytop - 0.6, rx + 0.5, ytop + 1.9)
    top.cuts(VIA3, rx - 0.3, ytop - 0.4, rx + 0.3, ytop + 1.7)
    # TAIL to the gate: Metal1 gate pad, Via1, Metal2 to the TAIL trunk
    top.v1(m.g1 - 0.145, m.gy)
    top.rect(M2, TRUNK["TAIL"][0], m.gy - 0.2, m.g1, m.gy + 0.2)
    for dx_ in (-0.6, 0, 0.6):
        top.v2(sum(TRUNK["TAIL"]) / 2 + dx_, m.gy)
    # NB over the array's top in Metal4 (1 um), from the NB trunk
    nx0, nx1 = TRUNK["NB"]
    top.rect(M4, nx0, ytop + 0.9, rx + 0.5, ytop + 1.9)
    top.rect(M4, nx0, ytop - 0.6, nx1, ytop + 1.9)
    top.rect(M3, nx0, 0, nx1, ytop + 1.9)
    top.cuts(VIA3, nx0 + 0.2, ytop - 0.4, nx1 - 0.2, ytop + 1.7)


# ---- heavy lines at code 31, ff_hot (layout/currents.py) ------------------------------------------------
def heavy_lines():
    """LINES: the worst row stands for every row (they are drawn alike); a unit is i_tail_ma / 31, a diode
    unit i_dac_vcc_ma / 5. Rows 0 and 5 hold six bit units each."""
    ytop = array_top()
    unit = "i_tail_ma / 31"
    vx0, vx1 = TRUNK["VSS"]
    tx0, tx1 = TRUNK["TAIL"]
    nx0, nx1 = TRUNK["NB"]
    x0, y0 = REF
    px, py = x0 + 4.34, y0 - 6.0             # the compensation PMOS; its drain strip at px + 0.66
    upper = [v for (r, c), v in assignment().items() if r >= NROW // 2 and v != "D"]
    upper = f"i_tail_ma * {len(upper) - upper.count('R')} / 31 + i_dac_vcc_ma * {upper.count('R')} / 5"
    row3 = 3 * RY
    return [
        # the array: one unit (row 0, column 1), its row's buses, the taps onto the trunks
        Line("unit drain strip above its TAIL taps (every live unit alike)", "Metal1",
             (CX + 0.53, BUS["TAIL"][1] - 0.2, CX + 1.13, 9.9), "y", unit),
        Line("unit source strip above its VSS taps (half a unit; every live unit alike)", "Metal1",
             (CX - 0.3, BUS["VSS"][1] - 0.2, CX + 0.5, 9.9), "y", unit + " / 2"),
        Cuts("unit source strips onto the VSS bus", "Via1", (CX - 0.2, BUS["VSS"][0], CX + 1.8, BUS["VSS"][1]), unit),
        Cuts("unit drain strip onto the TAIL bus", "Via1", (CX + 0.5, BUS["TAIL"][0], CX + 1.2, BUS["TAIL"][1]), unit),
        Line("row VSS bus at the trunk (row 0, six units)", "Metal2",
             (vx1 + 0.2, BUS["VSS"][0] - 0.1, CX - 0.3, BUS["VSS"][1] + 0.1), "x", "i_tail_ma * 6 / 31"),
        Cuts("row VSS bus onto the trunk's Metal3 (row 0)", "Via2", tap_box("VSS"), "i_tail_ma * 6 / 31"),
        Cuts("row VSS bus on up to the trunk's Metal4 (row 0)", "Via3", tap_box("VSS"), "i_tail_ma * 6 / 31"),
        Line("row TAIL bus at the trunk (row 0, six units)", "Metal2",
             (7 * CX - 0.1, BUS["TAIL"][0] - 0.1, tx0 - 0.1, BUS["TAIL"][1] + 0.1), "x", "i_tail_ma * 6 / 31"),
        Cuts("row TAIL bus onto the trunk, Via2 (row 0)", "Via2", tap_box("TAIL"), "i_tail_ma * 6 / 31"),
        Cuts("row TAIL bus on up the trunk, Via3 (row 0)", "Via3", tap_box("TAIL"), "i_tail_ma * 6 / 31"),
        Cuts("row TAIL bus on up the trunk, Via4 (row 0)", "Via4", tap_box("TAIL"), "i_tail_ma * 6 / 31"),
        Line("row NB bus at the trunk (row 3, two diode units)", "Metal2",
             (vx0 - 0.2, row3 + BUS["NB"][0] - 0.1, 3 * CX, row3 + BUS["NB"][1] + 0.1), "x", "i_dac_vcc_ma * 2 / 5"),
        Cuts("row NB bus onto the NB trunk (row 3)", "Via2", tap_box("NB", row3), "i_dac_vcc_ma * 2 / 5"),
        # trunks
        Line("VSS trunk, lower half (rows 0-2 and the drivers) at the pin", "Metal3+Metal4",
             (vx0 - 0.2, BUS["VSS"][1] + 0.1, vx1 + 0.2, VSS_PIN[0] - 0.1), "y",
             f"i_dac_vss_ma - ({upper})"),
        Line("VSS trunk, upper half (rows 3-5) at the pin", "Metal3+Metal4",
             (vx0 - 0.2, VSS_PIN[1] + 0.1, vx1 + 0.2, (NROW - 1) * RY + BUS["VSS"][0] - 0.1), "y", upper),
        Cuts("VSS pin, Via3 under the pad", "Via3", vss_pin_box(), "i_dac_vss_ma"),
        Cuts("VSS pin, Via4 under the pad", "Via4", vss_pin_box(), "i_dac_vss_ma"),
        Line("TAIL trunk (all of the tail at its top end)", "Metal3+Metal4+Metal5",
             (tx0 - 0.3, BUS["TAIL"][1] + 0.1, tx1 + 0.3, ytop), "y", "i_tail_ma"),
        Cuts("TAIL trunk's top end, Via3", "Via3", tail_exit_box(ytop), "i_tail_ma"),
        Cuts("TAIL trunk's top end, Via4", "Via4", tail_exit_box(ytop), "i_tail_ma"),
        Line("NB trunk above the rows (the diode's current)", "Metal3",
             (nx0 - 0.2, 4 * RY + BUS["NB"][1] + 0.1, nx1 + 0.2, ytop - 0.7), "y", "i_dac_vcc_ma"),
        Cuts("NB trunk's top, Via3 to the Metal4 line", "Via3", (nx0, ytop - 0.6, nx1, ytop + 1.9), "i_dac_vcc_ma"),
        Line("NB line over the array (Metal4)", "Metal4", (nx1 + 0.2, ytop + 0.8, x0, ytop + 2.0), "x", "i_dac_vcc_ma"),
        Cuts("NB riser's top, Via3 to the Metal4 line", "Via3", (x0 + 0.5, ytop - 0.6, x0 + 1.5, ytop + 1.9), "i_dac_vcc_ma"),
        # reference: about three quarters of VCC's current through the reference rppd and a quarter through
        # the compensation branch (0.76 and 0.23 mA at tt, ip/taildac.sp), declared as 80 % and 30 %
        Line("VCC strap over the rppd heads (all of VCC at one end)", "Metal2",
             (x0 + 0.1, y0 + 9.9, x0 + 5.9, y0 + 11.8), "x", "i_dac_vcc_ma"),
        Cuts("VCC onto the reference rppd's head (80 % of VCC)", "Via1", (x0, y0 + 10.6, x0 + 2.0, y0 + 11.0), "i_dac_vcc_ma * 0.8"),
        Cuts("VCC onto the compensation rppd's head (30 % of VCC)", "Via1", (x0 + 4.0, y0 + 10.6, x0 + 6.0, y0 + 11.0), "i_dac_vcc_ma * 0.3"),
        Cuts("NB off the reference rppd's head, Via1 (80 % of VCC)", "Via1", (x0, y0 - 0.5, x0 + 2.0, y0 - 0.05), "i_dac_vcc_ma * 0.8"),
        Cuts("NB off the reference rppd's head, Via2 (80 % of VCC)", "Via2", (x0, y0 - 1.6, x0 + 2.0, y0 - 0.8), "i_dac_vcc_ma * 0.8"),
        Line("NB riser above the reference rppd (the diode's current)", "Metal3",
             (x0 + 0.3, y0 + 0.1, x0 + 1.7, ytop - 0.7), "y", "i_dac_vcc_ma"),
        Line("NB riser below the reference rppd (compensation branch, 30 % of VCC)", "Metal3",
             (x0 + 0.3, py + 2.0, x0 + 1.7, y0 - 1.7), "y", "i_dac_vcc_ma * 0.3"),
        Line("NB across from the PMOS drain (compensation branch)", "Metal3",
             (x0 + 1.6, py + 0.1, px + 0.3, py + 1.95), "x", "i_dac_vcc_ma * 0.3"),
        Cuts("PMOS drain, Via1 (compensation branch)", "Via1", (px + 0.46, py + 0.2, px + 0.86, py + 1.85), "i_dac_vcc_ma * 0.3"),
        Cuts("PMOS drain, Via2 (compensation branch)", "Via2", (px + 0.46, py + 0.2, px + 0.86, py + 1.85), "i_dac_vcc_ma * 0.3"),
        Line("NCS bar up to the compensation rppd (compensation branch)", "Metal1",
             (x0 + 5.4, py + 0.1, x0 + 7.0, y0 + 2.5), "y", "i_dac_vcc_ma * 0.3"),
        Line("NCS bar under the PMOS (compensation branch)", "Metal1",
             (px + 0.41, py - 2.0, px + 0.91, py - 0.6), "x", "i_dac_vcc_ma * 0.3"),
        Line("PMOS source leg (half the compensation branch)", "Metal1",
             (px - 0.45, py - 0.6, px + 0.45, py - 0.05), "y", "i_dac_vcc_ma * 0.3 / 2"),
    ]


LINES = heavy_lines()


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
            for layer in (M3, M4, M5):
                top.rect(layer, x0, 0.0, x1, ytop)
        elif name.startswith("G"):
            k = int(name[1])
            top.rect(M3, x0, SW_Y + GLINK + 0.8 * k - 0.2, x1, reach[name])
        else:
            top.rect(M3, x0, SW_Y, x1, ytop)
    for cut in (VIA3, VIA4):
        top.cuts(cut, *tail_exit_box(ytop))
    top.label(M3, "TAIL", *TRUNK["TAIL"][:1], 1.0, TRUNK["TAIL"][1], 2.0)
    # VSS: Metal4 along the rows' buses, the pin on a Metal5 pad at mid-height
    vx0, vx1 = TRUNK["VSS"]
    top.rect(M4, vx0, BUS["VSS"][0], vx1, (NROW - 1) * RY + BUS["VSS"][1])
    top.rect(M5, vx0, VSS_PIN[0], vx1, VSS_PIN[1])
    top.cuts(VIA3, *vss_pin_box())
    top.cuts(VIA4, *vss_pin_box())
    top.label(M5, "VSS", vx0, VSS_PIN[0], vx1, VSS_PIN[1])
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
