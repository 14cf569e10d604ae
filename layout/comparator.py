#!/usr/bin/env python3
"""Layout of the comparator (ip/comparator.sp, subckt comparator), drawn with gdstk.

    python3 layout/comparator.py build/gds/comparator.gds

The block is mirror-symmetric about x = 0: the DET side (XM1, XM3, XM5, XR1, XR3, NOR of Q) on the
left, the REF side on the right. MOS come from the kit's KLayout PCells, the or2 and the inverter
from the kit's standard-cell GDS (layout/taildac.py's helpers).

Floorplan (um, bottom up):
  y -2.8       DET and REF pins side by side (Metal3), the detector sits below
  y 0..3       input pair, one finger of 3 um each, D A B B A D (A = XM1, B = XM2), gates below
  y 4..6       tail XMT in the centre, latch PMOS XM3/XM4, NOR PMOS; VDDL on Metal2 over the row
  y 6..10      channel: each P gate and the N gate above it are one poly line; Metal2 tracks for
               PD/PR, ODD, ORR, Q, QB; the reset gates run down in poly to the tail's gate bar (CKI)
  y 10.2..11.2 NMOS: reset XR1..XR4, latch XM5/XM6, NOR NMOS; VSS on Metal2 over the row
  y 12..16     or2 (CLK, DONE -> CKI) and inverter (QB -> DEC); CLK, DONE and DEC pins on top
  edges        VDDL and VSS straps on Metal3, both sides
"""
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from taildac import CONT, GATPOLY, M1, M2, M3, NWELL, PSD, Top, pcell, stdcell  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---- outline and rows ---------------------------------------------------------------------------
X_VDDL, X_VSS = 8.05, 8.85        # strap centres (both sides), 0.5 um wide
XMAX = 9.1
YMIN, YMAX = -2.8, 16.4
PAIR_Y = 0.0                      # pair actives 0..3
ROWB_TOP = 6.0                    # PMOS row, actives' tops
ROWC_BOT = 10.2                   # NMOS row, actives' bottoms
STD_Y = 12.0                      # standard-cell row, VSS rail
TAP_X = 6.4                       # n-taps and p-taps, 1 um wide, both sides

# channel tracks (Metal2, 0.3 um wide); the left half's net first, the right half's mirror second
TRACK = {"PD": 6.8, "PR": 6.8, "Q": 7.5, "ODD": 8.2, "ORR": 8.9, "QB": 9.6}
MIRROR = {"PD": "PR", "ODD": "ORR", "ORR": "ODD", "Q": "QB", "QB": "Q", "LQ1": "LQ2"}
PAIR_TRACK = {"TS": 0.45, "PD": 1.15, "PR": 1.85, "TS2": 2.55}   # over the pair's actives
REF_Y, DET_Y = -1.1, -1.9                          # gate tracks below the pair

# single-finger columns of the left half: centre x, PMOS (row B) and NMOS (row C) devices
XR3_X, XR1_X, XM_X, NOR1_X, NOR2_X = -0.6, -1.8, -3.0, -4.2, -5.4
STRIP = 0.255                     # a single finger's source/drain strip from its centre


class Side:
    """Coordinates of one half: s = 1 draws the left (DET) half as listed, s = -1 its mirror."""

    def __init__(self, top, s):
        self.top, self.s = top, s

    def net(self, name):
        return name if self.s > 0 else MIRROR.get(name, name)

    def x(self, x):
        return self.s * x

    def rect(self, layer, x0, y0, x1, y1):
        self.top.rect(layer, self.x(x0), y0, self.x(x1), y1)

    def v1(self, x, y):
        self.top.v1(self.x(x), y)

    def v2(self, x, y):
        self.top.v2(self.x(x), y)

    def place(self, cell, xc, y, width):
        """A PCell whose active is `width` wide, centred at xc; mirrored on the right half."""
        if self.s > 0:
            self.top.cell.add(gdstk.Reference(cell, (xc - width / 2, y)))
        else:
            self.top.cell.add(gdstk.Reference(cell, (-xc + width / 2, y), rotation=math.pi, x_reflection=True))


def strip(side, x, y0, y1):
    """A source/drain strip's Metal1 carried on (0.16 um wide)."""
    side.rect(M1, x - 0.08, y0, x + 0.08, y1)


def gate_tap(side, xc, y, toward):
    """A poly stub off a vertical gate at xc, with a contact, Metal1 and Via1 up to a Metal2 track at y.
    toward = +1 puts it on the side of larger x (of the left half)."""
    x1 = xc + toward * 0.5
    side.rect(GATPOLY, xc, y - 0.15, x1, y + 0.15)
    cx = xc + toward * 0.3
    side.rect(CONT, cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
    side.rect(M1, cx - 0.155, y - 0.155, cx + 0.155, y + 0.155)      # 0.096 um2 (M1.d)
    side.v1(cx, y)


# ---- the input pair -------------------------------------------------------------------------------
def draw_pair(top, finger):
    """D A B B A D at 2 um pitch: A = XM1 (DET, drain PD), B = XM2 (REF, drain PR), D dummies on VDDL.
    A's drains face B's, so that PD and PR each have the other beside them and TS across their own
    gate (drawn the other way, PD alone sat next to TS: 0.3 fF more, and several mV of offset).
    Gate bars below the actives."""
    half = 0.54                                       # half the active's width (l 0.4 um)
    for xc, role in ((-5, "D"), (-3, "A"), (-1, "B"), (1, "B"), (3, "A"), (5, "D")):
        top.cell.add(gdstk.Reference(finger, (xc - half, PAIR_Y)))
        o = 1 if xc > 0 else -1                       # outward
        outer, inner = xc + o * 0.39, xc - o * 0.39
        # gate bar: poly, two contacts, Metal1
        top.rect(GATPOLY, xc - 0.4, PAIR_Y - 0.48, xc + 0.4, PAIR_Y - 0.18)
        for cx in (xc - 0.18, xc + 0.18):
            top.rect(CONT, cx - 0.08, PAIR_Y - 0.41, cx + 0.08, PAIR_Y - 0.25)
        top.rect(M1, xc - 0.4, PAIR_Y - 0.46, xc + 0.4, PAIR_Y - 0.2)
        if role == "D":
            # strips, gate and the n-tap all on VDDL
            top.rect(M1, outer - 0.08, PAIR_Y - 0.46, outer + 0.08, PAIR_Y + 3.4)
            top.rect(M1, inner - 0.08, PAIR_Y, inner + 0.08, PAIR_Y + 3.4)
            top.rect(M1, min(inner, outer) - 0.08, PAIR_Y + 3.14, max(inner, outer) + 0.08, PAIR_Y + 3.4)
            top.rect(M1, xc, PAIR_Y - 0.46, outer, PAIR_Y - 0.2)
            top.rect(M1, outer, PAIR_Y + 1.35, o * (TAP_X + 0.5), PAIR_Y + 1.65)
            continue
        source, drain = (outer, inner) if role == "A" else (inner, outer)
        top.v1(source, PAIR_TRACK["TS"])
        top.v1(source, PAIR_TRACK["TS2"])
        top.v1(drain, PAIR_TRACK["PD" if role == "A" else "PR"])
        gy = DET_Y if role == "A" else REF_Y
        top.rect(M1, xc - 0.145, gy, xc + 0.145, PAIR_Y - 0.3)
        top.v1(xc, gy)
    # TS above and below PD and PR, so that each couples to TS alike
    for name in ("TS", "TS2"):
        top.rect(M2, -3.74, PAIR_TRACK[name] - 0.2, 3.74, PAIR_TRACK[name] + 0.2)
    for name in ("PD", "PR"):
        top.rect(M2, -3.45, PAIR_TRACK[name] - 0.2, 3.45, PAIR_TRACK[name] + 0.2)
    # DET and REF tracks of one length (equal load behind the filters)
    top.rect(M2, -3.15, DET_Y - 0.15, 3.15, DET_Y + 0.15)
    top.rect(M2, -3.15, REF_Y - 0.15, 3.15, REF_Y + 0.15)
    # pins: DET and REF side by side at the bottom edge
    for name, x, y in (("DET", -0.3, DET_Y), ("REF", 0.3, REF_Y)):
        top.v2(x, y)
        top.rect(M3, x - 0.15, YMIN, x + 0.15, y)
        top.label(M3, name, x - 0.15, YMIN, x + 0.15, YMIN + 0.4)


# ---- the tail -----------------------------------------------------------------------------------
def draw_tail(top, tail):
    """XMT: 4 fingers of 2 um, sources on VDDL, drains (TS) down to the pair on Metal3 at x = 0.
    Its gate bar runs on to +-1.87 um, where the reset gates come down in poly: all of it is CKI."""
    y0 = ROWB_TOP - 2.0
    top.place(tail, -1.17, y0)
    strips = [-1.02, -0.51, 0.0, 0.51, 1.02]
    for i, x in enumerate(strips):
        if i % 2:
            top.v1(x, y0 + 0.5)
        else:
            top.v1(x, ROWB_TOP - 0.5)
    top.rect(M2, -0.7, y0 + 0.3, 0.7, y0 + 0.7)
    top.v2(0.0, y0 + 0.5)
    top.rect(M3, -0.15, PAIR_TRACK["TS"], 0.15, y0 + 0.5)
    top.v2(0.0, PAIR_TRACK["TS"])
    top.v2(0.0, PAIR_TRACK["TS2"])
    # gate bar (CKI), contacts under the Metal1 pad in the middle, Via1/Via2 up to the CKI riser
    gy = ROWB_TOP + 0.33
    top.rect(GATPOLY, -1.87, ROWB_TOP + 0.18, 1.87, ROWB_TOP + 0.48)
    for i in range(4):
        cx = -0.54 + i * 0.36
        top.rect(CONT, cx - 0.08, gy - 0.08, cx + 0.08, gy + 0.08)
    top.rect(M1, -0.83, gy - 0.13, 0.83, gy + 0.13)
    top.v1(0.0, gy)
    top.v2(0.0, gy)


# ---- one half: latch, reset and NOR columns -------------------------------------------------------
def draw_half(side, cells):
    """P devices in row B (tops at ROWB_TOP), N devices in row C (bottoms at ROWC_BOT)."""
    yb, yc = ROWB_TOP, ROWC_BOT
    w = 0.81                                          # single finger, l 0.13 um

    # reset switches: XR3 (ODD) and XR1 (PD); drains outer, gates down to the tail's gate bar
    for xc, drain in ((XR3_X, "ODD"), (XR1_X, "PD")):
        side.place(cells["reset"], xc, yc, w)
        y = TRACK[side.net(drain)]
        strip(side, xc - STRIP, y, yc)
        side.v1(xc - STRIP, y)
        side.v1(xc + STRIP, yc + 0.25)
        side.rect(GATPOLY, xc - 0.065, yb + 0.3, xc + 0.065, yc - 0.18)

    # latch column: XM3 (P, 2 um) under XM5 (N, 1 um); gate ORR, drains ODD (inner strips)
    side.place(cells["latch_p"], XM_X, yb - 2.0, w)
    side.place(cells["latch_n"], XM_X, yc, w)
    side.rect(GATPOLY, XM_X - 0.065, yb + 0.18, XM_X + 0.065, yc - 0.18)
    gate_tap(side, XM_X, TRACK[side.net("ORR")], -1)
    strip(side, XM_X + STRIP, yb, yc)
    side.v1(XM_X + STRIP, TRACK[side.net("ODD")])
    side.v1(XM_X - STRIP, yc + 0.25)                  # XM5 source
    # PD: riser from the pair's PD track through XM3's source to the channel's PD track
    px = XM_X - STRIP
    side.v1(px, yb - 1.5)
    side.v2(px, yb - 1.5)
    ya, yp = PAIR_TRACK[side.net("PD")], TRACK["PD"]
    side.v2(px, ya)
    side.v2(px, yp)
    side.rect(M3, px - 0.15, ya, px + 0.15, yp)
    side.rect(M2, px, yp - 0.15, XR1_X - STRIP, yp + 0.15)

    # NOR of Q: XLP1 (gate ODD) over XLN1, XLP2 (gate QB) over XLN2
    for xc in (NOR1_X, NOR2_X):
        side.place(cells["nor_p"], xc, yb - 1.0, w)
        side.place(cells["nor_n"], xc, yc, w)
        side.rect(GATPOLY, xc - 0.065, yb + 0.18, xc + 0.065, yc - 0.18)
        side.v1(xc + STRIP, yc + 0.25)                # NMOS sources (inner) on VSS
    gate_tap(side, NOR1_X, TRACK[side.net("ODD")], 1)
    gate_tap(side, NOR2_X, TRACK[side.net("QB")], 1)
    side.v1(NOR1_X + STRIP, yb - 0.5)                 # XLP1 source on VDDL
    # LQ1: XLP1 drain to XLP2 source, below the row
    strip(side, NOR1_X - STRIP, yb - 1.45, yb - 1.0)
    strip(side, NOR2_X + STRIP, yb - 1.45, yb - 1.0)
    side.rect(M1, NOR2_X + STRIP - 0.08, yb - 1.45, NOR1_X - STRIP + 0.08, yb - 1.2)
    # Q: XLN1 drain, and XLP2 drain joined to XLN2 drain (outer strips)
    yq = TRACK[side.net("Q")]
    strip(side, NOR1_X - STRIP, yq, yc)
    side.v1(NOR1_X - STRIP, yq)
    strip(side, NOR2_X - STRIP, yb, yc)
    side.v1(NOR2_X - STRIP, yq)


def draw_tracks(top):
    """The channel's cross-coupled tracks, each from its own side's drains to the other side's gates."""
    g = 0.3                                           # gate taps sit 0.3 um off their gate
    for name, x0, x1 in (("ODD", NOR1_X + g, -(XM_X - g)), ("ORR", XM_X - g, -(NOR1_X + g)),
                         ("Q", NOR2_X - STRIP, -(NOR2_X + g)), ("QB", NOR2_X + g, -(NOR2_X - STRIP))):
        y = TRACK[name]
        top.rect(M2, x0, y - 0.15, x1, y + 0.15)


# ---- wells, taps, supplies --------------------------------------------------------------------------
def draw_supplies(top, cells):
    top.rect(NWELL, -TAP_X - 1.24, PAIR_Y - 0.8, TAP_X + 1.24, ROWB_TOP + 0.6)
    # one pSD over each PMOS row: the PCells' own are closer than pSD.b allows
    top.rect(PSD, -5.92, PAIR_Y - 0.3, 5.92, PAIR_Y + 3.3)
    top.rect(PSD, -5.985, ROWB_TOP - 2.3, 5.985, ROWB_TOP + 0.3)
    for s in (1, -1):
        xt = s * (TAP_X + 0.5)
        top.cell.add(gdstk.Reference(cells["ntap"], (s * TAP_X - (1.0 if s < 0 else 0.0), PAIR_Y)))
        top.cell.add(gdstk.Reference(cells["ptap"], (s * TAP_X - (1.0 if s < 0 else 0.0), ROWC_BOT - 0.2)))
        for y in (PAIR_Y + 0.5, PAIR_Y + 3.0, ROWB_TOP - 0.5):
            top.v1(xt, y)
            top.rect(M2, xt, y - 0.2, s * X_VDDL, y + 0.2)
            top.v2(s * X_VDDL, y)
        top.v1(xt, ROWC_BOT + 0.25)
        # straps
        top.rect(M3, s * (X_VDDL - 0.25), YMIN, s * (X_VDDL + 0.25), YMAX)
        top.rect(M3, s * (X_VSS - 0.25), YMIN, s * (X_VSS + 0.25), YMAX)
        # rails of the standard cells
        for x, y in ((X_VSS, STD_Y), (X_VDDL, STD_Y + 3.78)):
            top.v1(s * x, y)
            top.v2(s * x, y)
        top.v2(s * X_VSS, ROWC_BOT + 0.25)
    # row B's VDDL and row C's VSS on Metal2 over the actives
    top.rect(M2, -X_VDDL, ROWB_TOP - 0.65, X_VDDL, ROWB_TOP - 0.35)
    top.rect(M2, -X_VSS, ROWC_BOT + 0.1, X_VSS, ROWC_BOT + 0.4)
    top.rect(M1, -X_VSS - 0.15, STD_Y - 0.22, X_VSS + 0.15, STD_Y + 0.22)
    top.rect(M1, -X_VDDL - 0.15, STD_Y + 3.56, X_VDDL + 0.15, STD_Y + 4.0)
    top.label(M3, "VDDL", -X_VDDL - 0.25, YMIN, -X_VDDL + 0.25, YMIN + 0.5)
    top.label(M3, "VSS", -X_VSS - 0.25, YMIN, -X_VSS + 0.25, YMIN + 0.5)


# ---- the or2 and the inverter ------------------------------------------------------------------------
OR2_X, INV_X = -1.975, 0.425      # the or2's X sits over x = 0, where CKI rises; the inverter abuts it


def draw_logic(top):
    or2, inv = stdcell("sg13g2_or2_1"), stdcell("sg13g2_inv_1")
    top.place(or2, OR2_X, STD_Y)
    top.place(inv, INV_X, STD_Y)
    # CKI: the tail's gate bar up to the or2's X
    y = STD_Y + 2.81
    top.rect(M3, -0.15, ROWB_TOP + 0.33, 0.15, y)
    top.v1(OR2_X + 1.975, y)
    top.v2(OR2_X + 1.975, y)
    # QB up to the inverter's A
    qx, qy = INV_X + 0.465, STD_Y + 1.685
    top.v2(qx, TRACK["QB"])
    top.rect(M3, qx - 0.15, TRACK["QB"], qx + 0.15, qy)
    top.v1(qx, qy)
    top.v2(qx, qy)
    # CLK (or2 A, moved left on Metal2), DONE (or2 B) and DEC (inverter Y) up to the top edge
    ax, ay = OR2_X + 1.05, STD_Y + 1.765
    top.v1(ax, ay)
    cx = OR2_X - 0.4
    top.rect(M2, cx, ay - 0.15, ax, ay + 0.15)
    bx, by = OR2_X + 0.96, STD_Y + 2.45
    top.v1(bx, by)
    dx, dy = INV_X + 0.97, STD_Y + 2.8
    top.v1(dx, dy)
    for name, x, y in (("CLK", cx, ay), ("DONE", bx, by), ("DEC", dx, dy)):
        top.v2(x, y)
        top.rect(M3, x - 0.15, y, x + 0.15, YMAX)
        top.label(M3, name, x - 0.15, YMAX - 0.4, x + 0.15, YMAX)


def draw(out_gds_path):
    cache = os.path.join(ROOT, "build", "gds", "pcells")
    cells = {
        "pair": pcell("pmos", "comparator_pair", {"w": "3u", "l": "0.4u", "ng": 1}, cache),
        "tail": pcell("pmos", "comparator_tail", {"w": "8u", "l": "0.13u", "ng": 4}, cache),
        "latch_p": pcell("pmos", "comparator_latch_p", {"w": "2u", "l": "0.13u", "ng": 1}, cache),
        "latch_n": pcell("nmos", "comparator_latch_n", {"w": "1u", "l": "0.13u", "ng": 1}, cache),
        "reset": pcell("nmos", "comparator_reset", {"w": "0.5u", "l": "0.13u", "ng": 1}, cache),
        "nor_p": pcell("pmos", "comparator_nor_p", {"w": "1u", "l": "0.13u", "ng": 1}, cache),
        "nor_n": pcell("nmos", "comparator_nor_n", {"w": "0.5u", "l": "0.13u", "ng": 1}, cache),
        "ntap": pcell("ntap1", "comparator_ntap", {"w": "1u", "l": "6u"}, cache),
        "ptap": pcell("ptap1", "comparator_ptap", {"w": "1u", "l": "1.4u"}, cache),
    }
    top = Top("comparator")
    draw_pair(top, cells["pair"])
    draw_tail(top, cells["tail"])
    for s in (1, -1):
        draw_half(Side(top, s), cells)
    draw_tracks(top)
    draw_supplies(top, cells)
    draw_logic(top)
    lib = gdstk.Library("comparator", unit=1e-6, precision=1e-9)
    lib.add(top.cell, *top.cell.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(out_gds_path)), exist_ok=True)
    lib.write_gds(out_gds_path)
    return out_gds_path


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "comparator.gds"))
