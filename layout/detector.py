# detector: the drawing of sintap's replica-referenced peak detector (ip/detector.sp), IHP SG13G2.
#
# Floorplan (um; x = 0 is the axis of symmetry, the CP feed left and the CN feed its mirror image):
#
#   y 226..236  ladder: 41 unit rhigh segments, the top leg's 7 in the middle (VREF in at unit 17)
#   y 192..224  CCP | CBR | CDB | CCN; CP pin on the left edge, CN on the right (TopMetal1)
#   y 181..192  RBP, RBR, RBN; VDB on Metal3 across, VREF down on Metal4 to RBR
#   y 179..181  base tracks BP, BN, BR (Metal2)
#   y 171..178  the follower row: D P N R N P R R N P R P N D (bases up), centroids on x = 0
#   y 165..170  VCC strap (collectors), DETH and REFH buses
#   y 135..163  CH | CHR, alike; RFD/CFD and RFR/CFR at the right, DET and REF out to the right edge
#   y 116..130  sinks D A B N B A D (A MSD, B MSR, N MNR), PMOS mirror and QR0 at the left
#   y   2..114  XCBI 18 pF; XRR and XRSU up the left side
#
# Three cells, each in its own GDS: detector_hold (the sinks and all above them), detector_bias
# (MNR, the PMOS mirror, QR0, XRR, XRSU and XCBI) and detector, which places both at the origin and
# adds VBN's riser from the bias's line to the sinks' gate track. MNR sits among the sinks, so the
# halves overlap there. Each half has its own part of the substrate ring and its own pins; shapes
# that both need (the sink row's VSS bus and p-taps, the VSS line) are drawn in each.
#
# Every device is a kit PCell drawn by KLayout (layout/pcell.py, one at a time). The npn13G2
# keeps its 'npn13G2' and 'E' texts, which the kit's deck needs to know the device (layout/core.py).
import os

import gdstk

from core import kit_pcell, rect, stack, topvia, ptap_strip, via_array
from lines import Line

# ---- layers (IHP SG13G2 layer map) ----------------------------------------------------------
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)

XMAX = 64.0                       # block spans x -64 .. 64, y 0 .. YMAX
RING = 0.8                        # substrate ring (VSS) width

# ---- device sizes: exactly ip/detector.sp's ----------------------------------------------------
PCELLS = {
    "det_npn":   ("npn13G2", "Nx=1"),                 # followers, replica, QR0, row dummies
    "det_cbi":   ("cmim", "w=27.5u;l=110u"),          # XCBI 18 pF, four in parallel (MIM.g)
    "det_cdb":   ("cmim", "w=30u;l=30u"),             # XCDB
    "det_cc":    ("cmim", "w=26u;l=26u"),             # XCCP, XCCN, XCBR
    "det_ch":    ("cmim", "w=25.8u;l=25.8u"),         # XCH, XCHR
    "det_cf":    ("cmim", "w=9u;l=9u"),               # XCFD, XCFR
    "det_rl":    ("rhigh", "w=2u;l=8.115u;b=0"),      # ladder unit: 7 in XRLT, 34 in XRLB
    "det_rb":    ("rhigh", "w=0.5u;l=7.5u;b=0"),      # XRBP, XRBN, XRBR
    "det_rsu":   ("rhigh", "w=0.5u;l=34u;b=0"),       # XRSU
    "det_rf":    ("rppd", "w=1u;l=30u;b=0"),          # XRFD, XRFR
    "det_rr":    ("rppd", "w=1u;l=76u;b=0"),          # XRR
    "det_sink":  ("nmos", "w=8u;l=2u;ng=1"),          # one finger of XMSD, XMSR; row dummies
    "det_mnr":   ("nmos", "w=16u;l=2u;ng=2"),         # XMNR
    "det_pm":    ("pmos", "w=8u;l=2u;ng=2"),          # XMPW, XMPA
    "det_pmc":   ("pmos", "w=0.5u;l=2u;ng=1"),        # XMPC
    "det_ntap":  ("ntap1", "w=17u;l=1u"),             # the PMOS well's tie
}


def pcell(name, cache):
    """One of the detector's PCells, drawn into the cache once for its parameters, its texts dropped
    but the npn's own."""
    kind, params = PCELLS[name]
    out = os.path.join(cache, f"{name}_{kind}_{params}.gds".replace(";", "_").replace("=", ""))
    return kit_pcell(kind, name, params, out, strip_labels=True)


def place(cell, sub, x, y, flip=False):
    """A subcell at (x, y); flip mirrors it about its own x axis (y -> -y)."""
    cell.add(gdstk.Reference(sub, (x, y), x_reflection=flip))


def pin(cell, text, layer, x0, y0, x1, y1):
    """A port: its shape on the layer's pin purpose, the text on the pin and text purposes."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, (layer[0], 2), x0, y0, x1, y1)
    for texttype in (2, 25):
        cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=texttype))


def via1(cell, x, y):
    stack(cell, x - 0.2, y - 0.2, x + 0.2, y + 0.2, 1, 2)


def via12(cell, x, y):
    stack(cell, x - 0.2, y - 0.2, x + 0.2, y + 0.2, 1, 3)


def gate_bar(cell, x0, y0, g0, g1, h):
    """Poly across a MOS's fingers above its active (height h), contacts and a Metal1 pad on it.
    g0, g1: the fingers' outer poly edges, relative to the device's origin (x0, y0)."""
    rect(cell, GATPOLY, x0 + g0, y0 + h + 0.18, x0 + g1, y0 + h + 0.48)
    n = max(1, int((g1 - g0 - 0.14 + 0.18) // 0.36))
    span = n * 0.16 + (n - 1) * 0.2
    c0 = x0 + (g0 + g1) / 2 - span / 2
    for i in range(n):
        rect(cell, CONT, c0 + i * 0.36, y0 + h + 0.25, c0 + i * 0.36 + 0.16, y0 + h + 0.41)
    rect(cell, M1, x0 + g0, y0 + h + 0.2, x0 + g1, y0 + h + 0.46)
    return y0 + h + 0.33


def strip_via(cell, x, y):
    """Via1 on a MOS source/drain strip (Metal1 0.16 wide) at height y: the strip widened there."""
    rect(cell, M1, x - 0.145, y - 0.2, x + 0.145, y + 0.2)
    rect(cell, V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ---- cap_cmim plates: the PCell puts the MIM at (0, 0) .. (w, w), Metal5 0.6 out, TopMetal1 0.4 in
def cap(cell, sub, x, y):
    place(cell, sub, x, y)


def top_tab(cell, xc, y_plate, y_via, up=True):
    """A TopMetal1 tab from a cap's top plate (edge at y_plate) out to a TopVia1 at (xc, y_via),
    on a 1 um Metal5 island: returns the island's box."""
    y0, y1 = (y_plate - 0.6, y_via + 1.0) if up else (y_via - 1.0, y_plate + 0.6)
    topvia(cell, xc, y_via, (xc - 1.0, y0, xc + 1.0, y1))
    return (xc - 0.5, y_via - 0.5, xc + 0.5, y_via + 0.5)


# ---- the ladder ----------------------------------------------------------------------------------
CAP_Y = 194.5                                   # the feed caps' MIM bottom edge
LAD_X0, LAD_P, LAD_Y = -57.5, 2.9, CAP_Y + 34.0  # unit k at x LAD_X0 + k LAD_P, body y LAD_Y .. + 8.115
LAD_L = 8.115
YMAX = LAD_Y + 13.0
JUMP_Y = LAD_Y + 9.8                            # Metal2, unit 40 to unit 16
VREF_Y = LAD_Y + 10.75                          # Metal3, VREF in from the left edge


def ladder_path():
    """Units in series order from VREF to VSS: the top leg (7), the bottom leg's right part, a
    jump, and its left part (34 in all)."""
    return list(range(17, 41)) + list(range(16, -1, -1))


def draw_ladder(hold, cells):
    for k in range(41):
        place(hold, cells["det_rl"], LAD_X0 + k * LAD_P, LAD_Y)
    head = {"bot": (LAD_Y - 0.41, LAD_Y - 0.15), "top": (LAD_Y + LAD_L + 0.15, LAD_Y + LAD_L + 0.41)}
    # each unit enters at one head and leaves at the other; the first (17) enters at the top
    side, ends = "top", []
    for k in ladder_path():
        out = "bot" if side == "top" else "top"
        ends.append((k, side, out))
        side = out
    for (k, _, o), (k2, _, _) in zip(ends, ends[1:]):
        if abs(k - k2) == 1:
            y0, y1 = head[o]
            xa, xb = sorted((LAD_X0 + k * LAD_P, LAD_X0 + k2 * LAD_P))
            rect(hold, M1, xa + 0.02, y0, xb + 1.98, y1)
    # the jump: unit 40's exit to unit 16's entry, both at the top
    assert [e for e in ends if e[0] == 40][0][2] == "top" and [e for e in ends if e[0] == 16][0][1] == "top"
    for k in (40, 16):
        xc = LAD_X0 + k * LAD_P + 1.0
        rect(hold, M1, xc - 0.5, head["top"][0], xc + 0.5, JUMP_Y + 0.2)
        via1(hold, xc, JUMP_Y)
    rect(hold, M2, LAD_X0 + 16 * LAD_P + 0.8, JUMP_Y - 0.2, LAD_X0 + 40 * LAD_P + 1.2, JUMP_Y + 0.2)
    # VSS end: unit 0 leaves at its bottom head, left along it to the ring
    assert ends[-1] == (0, "top", "bot")
    rect(hold, M1, -XMAX + RING - 0.1, head["bot"][0], LAD_X0 + 1.98, head["bot"][1])
    # VREF in at unit 17's top head; VDB out at the bottom link 23 -> 24
    assert ends[0] == (17, "top", "bot") and [e for e in ends if e[0] == 23][0][2] == "bot"
    xv = LAD_X0 + 17 * LAD_P + 1.0
    rect(hold, M1, xv - 0.5, head["top"][0], xv + 0.5, LAD_Y + LAD_L + 1.0)
    via12(hold, xv, LAD_Y + LAD_L + 0.8)
    rect(hold, M3, xv - 0.2, LAD_Y + LAD_L + 0.6, xv + 0.2, VREF_Y + 0.25)
    xd = LAD_X0 + 23.5 * LAD_P + 1.0
    return xv, xd


# ---- the follower row ------------------------------------------------------------------------------
ROW_Y = 175.0
ROW_P = 7.1                                     # pSD 0.4 apart (pSD.b)
# P at 1 5 9 11, N at 2 4 8 12 (P's mirror image), R at 3 6 7 10: each group's centroid at 6.5
ROW = "DPNRNPRRNPRPND"
# base tracks (Metal2, 0.3 wide): BR between BP and BN and as long as they are, so that the two
# see the same neighbour and not each other (antiphase, their coupling would count twice)
TRACK = {"P": 179.2, "R": 180.5, "N": 181.8}
BASE_END = 42.0                                 # BP's and BN's risers, at -42 and +42
VCC_STRAP = (169.4, 170.4)
DETH_Y, REFH_Y = 167.3, 165.7                  # emitter buses, Metal2, 0.4 wide


def row_x(k):
    return (k - 6.5) * ROW_P


def draw_row(hold, cells):
    for k, what in enumerate(ROW):
        x = row_x(k)
        place(hold, cells["det_npn"], x, ROW_Y, flip=True)
        # base bar (y +1.02 .. +1.26 once flipped), collector bar (-1.25 .. -1.02), emitter Metal2
        yb, yc = ROW_Y + 1.02, ROW_Y - 1.25
        rect(hold, M3, x - 0.6, ROW_Y - 0.6, x + 0.6, ROW_Y + 0.6)
        via_array(hold, V2, x - 0.6, ROW_Y - 0.6, x + 0.6, ROW_Y + 0.6, 0.19, 0.29, 0.06)
        if what == "D":
            # dummy: base, collector and emitter on VSS through a Metal1 loop on the row's outer side
            s = -1 if k == 0 else 1
            xl = x + s * 4.1
            rect(hold, M1, x - 0.25, yb, x + 0.25, ROW_Y + 2.8)
            rect(hold, M1, min(x, xl), ROW_Y + 2.4, max(x, xl), ROW_Y + 2.8)
            rect(hold, M1, x - 0.25, ROW_Y - 3.0, x + 0.25, yc + 0.23)
            rect(hold, M1, min(x, xl), ROW_Y - 3.0, max(x, xl), ROW_Y - 2.6)
            rect(hold, M1, xl - 0.25, ROW_Y - 3.0, xl + 0.25, ROW_Y + 2.8)
            rect(hold, M3, min(x, xl) - 0.2, ROW_Y - 0.2, max(x, xl) + 0.2, ROW_Y + 0.2)
            via12(hold, xl, ROW_Y)
            rect(hold, M1, min(xl, s * XMAX), ROW_Y - 0.25, max(xl, s * XMAX), ROW_Y + 0.25)
            continue
        ty = TRACK[what]
        rect(hold, M1, x - 0.25, yb, x + 0.25, ty + 0.2)
        via1(hold, x, ty)
        rect(hold, M1, x - 0.6, VCC_STRAP[0], x + 0.6, yc + 0.23)
        # emitter down on Metal3 to DETH (P, N) or REFH (R)
        ey = REFH_Y if what == "R" else DETH_Y
        rect(hold, M3, x - 0.3, ey - 0.2, x + 0.3, ROW_Y)
        stack(hold, x - 0.3, ey - 0.2, x + 0.3, ey + 0.2, 2, 3)
    rect(hold, M2, -BASE_END - 0.2, TRACK["P"] - 0.15, row_x(11) + 0.2, TRACK["P"] + 0.15)
    rect(hold, M2, row_x(2) - 0.2, TRACK["N"] - 0.15, BASE_END + 0.2, TRACK["N"] + 0.15)
    rect(hold, M2, -BASE_END + 0.6, TRACK["R"] - 0.15, BASE_END - 0.6, TRACK["R"] + 0.15)
    rect(hold, M1, -62.8, VCC_STRAP[0], row_x(12) + 0.6, VCC_STRAP[1])
    rect(hold, M2, row_x(1) - 0.3, DETH_Y - 0.2, row_x(12) + 0.3, DETH_Y + 0.2)
    rect(hold, M2, row_x(3) - 0.3, REFH_Y - 0.2, 37.0, REFH_Y + 0.2)


# ---- the feeds: CCP, CCN with RBP, RBN (mirror images), CBR with RBR, CDB -------------------------
RB_Y = 183.0                                    # base resistors' body bottom
VDB_Y = RB_Y + 9.25                             # VDB line, Metal3


def draw_feeds(hold, cells, xv, xd):
    cap(hold, cells["det_cc"], -60.0, CAP_Y)    # CCP: top plate CP, bottom plate BP
    cap(hold, cells["det_cc"], 34.0, CAP_Y)     # CCN
    cap(hold, cells["det_cc"], -29.4, CAP_Y)    # CBR: top plate BR, bottom VSS
    cap(hold, cells["det_cdb"], -0.6, CAP_Y)    # CDB: top plate VDB, bottom VSS
    pin(hold, "CP", TM1, -XMAX, CAP_Y + 11.5, -59.0, CAP_Y + 14.5)
    pin(hold, "CN", TM1, 59.0, CAP_Y + 11.5, XMAX, CAP_Y + 14.5)
    for s in (-1, 1):
        # BP (BN): a 0.4 um Metal2 riser from the track's end, up a stack into the bottom plate
        xr = s * BASE_END
        ty = TRACK["P" if s < 0 else "N"]
        rect(hold, M2, xr - 0.2, ty - 0.15, xr + 0.2, RB_Y + 8.5)
        stack(hold, xr - 0.3, RB_Y + 7.9, xr + 0.3, RB_Y + 8.5, 2, 5)
        rect(hold, M5, xr - 0.3, RB_Y + 7.9, xr + 0.3, CAP_Y)
        # RBP (RBN): bottom head to the riser, top head to VDB
        xb = s * (BASE_END + 2.5) - 0.25
        place(hold, cells["det_rb"], xb, RB_Y)
        rect(hold, M1, min(xb, xr), RB_Y - 0.41, max(xb + 0.5, xr), RB_Y - 0.15)
        rect(hold, M1, xr - 0.2, RB_Y - 0.5, xr + 0.2, RB_Y - 0.15)
        via1(hold, xr, RB_Y - 0.3)
        rect(hold, M1, xb, RB_Y + 7.65, xb + 0.5, VDB_Y + 0.25)
        via12(hold, xb + 0.25, VDB_Y)
    rect(hold, M3, -BASE_END - 2.9, VDB_Y - 0.25, BASE_END + 2.9, VDB_Y + 0.25)
    # RBR: bottom head down to BR's track, top head up a stack to VREF (Metal4 from the ladder)
    xr = xv - 0.25
    place(hold, cells["det_rb"], xr, RB_Y)
    rect(hold, M1, xr, TRACK["R"] - 0.2, xr + 0.5, RB_Y - 0.15)
    via1(hold, xv, TRACK["R"])
    rect(hold, M1, xr, RB_Y + 7.65, xr + 0.5, RB_Y + 8.5)
    stack(hold, xv - 0.25, RB_Y + 7.9, xv + 0.25, RB_Y + 8.5, 1, 4)
    rect(hold, M4, xv - 0.25, RB_Y + 7.9, xv + 0.25, VREF_Y + 0.25)
    via_array(hold, V3, xv - 0.25, VREF_Y - 0.25, xv + 0.25, VREF_Y + 0.25, 0.19, 0.29, 0.06)
    pin(hold, "VREF", M3, -XMAX, VREF_Y - 0.25, xv + 0.25, VREF_Y + 0.25)
    # CBR's top plate: a tab down to an island, Metal4 down to BR's track
    isl = top_tab(hold, -20.0, CAP_Y + 0.4, CAP_Y - 2.0, up=False)
    stack(hold, *isl, 4, 5)
    rect(hold, M4, -20.5, TRACK["R"] - 0.2, -19.5, CAP_Y - 2.0)
    stack(hold, -20.5, TRACK["R"] - 0.2, -19.5, TRACK["R"] + 0.4, 2, 4)
    # CDB's top plate: a tab up to an island under the ladder's tap, and down to the VDB line
    isl = top_tab(hold, xd, CAP_Y + 30.0 - 0.4, CAP_Y + 32.1, up=True)
    stack(hold, *isl, 1, 5)
    rect(hold, M1, xd - 0.5, CAP_Y + 32.1, xd + 0.5, LAD_Y - 0.15)
    rect(hold, M3, xd - 0.25, VDB_Y - 0.25, xd + 0.25, CAP_Y + 32.1)
    # CBR's and CDB's bottom plates to the top ring
    for xa in (-24.0, 20.0):
        rect(hold, M5, xa - 1.0, CAP_Y + 26.0, xa + 1.0, YMAX - 0.1)
        stack(hold, xa - 1.0, YMAX - 0.7, xa + 1.0, YMAX - 0.1, 1, 5)


# ---- hold caps and filters ----------------------------------------------------------------------
CH_Y = 136.0
VSS_LINE = (131.5, 132.3)                      # Metal2 across the block, ring to ring
DET_Y, REF_Y = 133.0, 133.9                    # DET and REF out to the right edge, Metal2
DETH_X, REFH_X = -14.5, 14.1                   # DETH and REFH risers (Metal3)


def draw_hold(hold, cells):
    cap(hold, cells["det_ch"], -27.2, CH_Y)     # CH
    cap(hold, cells["det_ch"], 1.4, CH_Y)       # CHR: CH moved by 28.6
    for dx, xr, yb in ((0.0, DETH_X, DETH_Y), (28.6, REFH_X, REFH_Y)):
        xc = -14.5 + dx
        isl = top_tab(hold, xc, CH_Y + 25.8 - 0.4, CH_Y + 28.4, up=True)
        stack(hold, *isl, 3, 5)
        rect(hold, M3, xr - 0.2, 122.3, xr + 0.2, yb + 0.2)
        stack(hold, xr - 0.2, yb - 0.2, xr + 0.2, yb + 0.2, 2, 3)
        # bottom plate down to the VSS line
        xa = -20.0 + dx
        rect(hold, M5, xa - 0.6, VSS_LINE[0], xa + 0.6, CH_Y)
        stack(hold, xa - 0.6, VSS_LINE[0], xa + 0.6, VSS_LINE[1], 2, 5)
    # filters: RFD and RFR side by side (rppd bars), CFD and CFR side by side, each pair alike
    for dx, bus_y, out_y, name in ((0.0, DETH_Y, DET_Y, "DET"), (3.0, REFH_Y, REF_Y, "REF")):
        xr = 33.0 + dx
        place(hold, cells["det_rf"], xr, 134.6)
        rect(hold, M1, xr + 0.02, 134.6 + 30.13, xr + 0.98, bus_y + 0.3)
        via1(hold, xr + 0.5, bus_y)
        rect(hold, M1, xr + 0.02, out_y - 0.3, xr + 0.98, 134.6 - 0.13)
        via1(hold, xr + 0.5, out_y)
        pin(hold, name, M2, xr + 0.3, out_y - 0.2, XMAX, out_y + 0.2)
    for dx, out_y in ((0.0, DET_Y), (11.5, REF_Y)):
        xm = 40.5 + dx
        cap(hold, cells["det_cf"], xm, 137.0)
        isl = top_tab(hold, xm + 4.5, 137.4, 135.2, up=False)
        stack(hold, *isl, 3, 5)
        rect(hold, M3, xm + 4.3, out_y - 0.2, xm + 4.7, 135.2)
        stack(hold, xm + 4.3, out_y - 0.2, xm + 4.7, out_y + 0.2, 2, 3)
        rect(hold, M5, xm + 0.5, VSS_LINE[0], xm + 1.5, 137.0)
        stack(hold, xm + 0.5, VSS_LINE[0], xm + 1.5, VSS_LINE[1], 2, 5)


# ---- the sink row ----------------------------------------------------------------------------------
SINK_Y = 120.0
SINKS = [("D", -12.97), ("A", -9.49), ("B", -6.01), ("N", -2.53), ("B", 3.33), ("A", 6.81), ("D", 10.29)]
SBUS = {"VSS": 120.7, "A": 122.5, "B": 124.3, "WB": 126.1}     # Metal2 over the sink row
VBN_TRACK = 129.2
VBN_LINE = 116.8                                # Metal3, XRSU to the sinks' gate track
XB_LINE = 118.2                                 # Metal2, XRR, QR0's base, MPA's drain
PVCC = 120.25                                   # Metal2, the PMOS sources


def sink_strips(what, x):
    return [x + 0.15, x + 2.53] + ([x + 4.91] if what == "N" else [])


def draw_sinks(hold, cells):
    """The sinks of DETH and REFH and the row's dummies; MNR's place is left to detector_bias."""
    for what, x in SINKS:
        if what == "N":
            continue
        place(hold, cells["det_sink"], x, SINK_Y)
        strips = sink_strips(what, x)
        gy = gate_bar(hold, x, SINK_Y, 0.34, 2.34, 8.0)
        if what == "D":
            for sx in strips:
                strip_via(hold, sx, SBUS["VSS"])
            rect(hold, M1, x + 0.07, SINK_Y + 7.8, x + 0.6, gy + 0.13)
            continue
        strip_via(hold, strips[0], SBUS["VSS"])
        strip_via(hold, strips[1], SBUS[what])
        xg = x + (2.34 + 0.34) / 2
        rect(hold, M1, xg - 0.2, gy - 0.13, xg + 0.2, VBN_TRACK + 0.2)
        via1(hold, xg, VBN_TRACK)
    rect(hold, M2, DETH_X - 0.2, SBUS["A"] - 0.3, 9.6, SBUS["A"] + 0.3)
    rect(hold, M2, -6.3, SBUS["B"] - 0.3, REFH_X + 0.2, SBUS["B"] + 0.3)
    stack(hold, DETH_X - 0.2, SBUS["A"] - 0.2, DETH_X + 0.2, SBUS["A"] + 0.2, 2, 3)
    stack(hold, REFH_X - 0.2, SBUS["B"] - 0.2, REFH_X + 0.2, SBUS["B"] + 0.2, 2, 3)

    # the gate track, MNR's gate included once the halves are placed together
    rect(hold, M2, -17.8, VBN_TRACK - 0.2, 12.0, VBN_TRACK + 0.2)
    pin(hold, "VBN", M2, -17.8, VBN_TRACK - 0.2, -15.8, VBN_TRACK + 0.2)


def draw_sink_vss(cell):
    """The sink row's VSS bus, p-taps and VSS line, drawn in both halves: MNR's sources and the
    sinks' share them."""
    rect(cell, M2, -14.5, SBUS["VSS"] - 0.3, 14.5, SBUS["VSS"] + 0.3)
    for s in (-1, 1):
        xp = s * 14.0
        ptap_strip(cell, xp - 0.4, SINK_Y, xp + 0.4, SINK_Y + 8.0)
        via1(cell, xp, SBUS["VSS"])
        xs = s * 16.2
        rect(cell, M2, min(xp, xs), SBUS["VSS"] - 0.3, max(xp, xs), SBUS["VSS"] + 0.3)
        rect(cell, M3, xs - 0.2, SBUS["VSS"] - 0.2, xs + 0.2, VSS_LINE[1])
        stack(cell, xs - 0.2, SBUS["VSS"] - 0.2, xs + 0.2, SBUS["VSS"] + 0.2, 2, 3)
        stack(cell, xs - 0.2, VSS_LINE[0], xs + 0.2, VSS_LINE[1], 2, 3)
    rect(cell, M2, -XMAX + 0.1, VSS_LINE[0], XMAX - 0.1, VSS_LINE[1])
    for s in (-1, 1):
        stack(cell, s * (XMAX - 0.4) - 0.3, VSS_LINE[0], s * (XMAX - 0.4) + 0.3, VSS_LINE[1], 1, 2)


# ---- the bias: MNR, the PMOS mirror, QR0, XRR, XRSU and XCBI ---------------------------------------
def draw_bias(bias, cells):
    # MNR in the sink row: gate on VBG, a pad over the sinks' gate track
    x = dict(SINKS)["N"]
    place(bias, cells["det_mnr"], x, SINK_Y)
    strips = sink_strips("N", x)
    gy = gate_bar(bias, x, SINK_Y, 0.34, 4.72, 8.0)
    strip_via(bias, strips[0], SBUS["VSS"])
    strip_via(bias, strips[2], SBUS["VSS"])
    strip_via(bias, strips[1], SBUS["WB"])
    xg = x + (4.72 + 0.34) / 2
    rect(bias, M1, xg - 0.2, gy - 0.13, xg + 0.2, VBN_TRACK + 0.2)
    via1(bias, xg, VBN_TRACK)
    pin(bias, "VBG", M2, xg - 1.0, VBN_TRACK - 0.2, xg + 1.0, VBN_TRACK + 0.2)

    # VBN line: XRSU, QR0's collector, MPC's drain and XCBI to the sinks' side
    rect(bias, M3, -58.45, VBN_LINE - 0.2, -17.6, VBN_LINE + 0.2)
    pin(bias, "VBN", M3, -19.6, VBN_LINE - 0.2, -17.6, VBN_LINE + 0.2)

    # ---- PMOS mirror: MPC, MPW, MPA in one well, sources on VCC, gates on WB
    pms = [("MPC", -50.0, 122.5, cells["det_pmc"], 0.5), ("MPW", -44.0, SINK_Y, cells["det_pm"], 4.0),
           ("MPA", -38.0, SINK_Y, cells["det_pm"], 4.0)]
    rect(bias, NWELL, -50.6, 118.9, -31.9, 128.6)
    place(bias, cells["det_ntap"], -50.0, 127.0)
    for name, x, y, dev, h in pms:
        place(bias, dev, x, y)
        g1 = 2.34 if name == "MPC" else 4.72
        gy = gate_bar(bias, x, y, 0.34, g1, h)
        xg = x + 1.0
        rect(bias, M1, xg - 0.2, gy - 0.13, xg + 0.2, SBUS["WB"] + 0.2)
        via1(bias, xg, SBUS["WB"])
        strips = [x + 0.15, x + 2.53] + ([] if name == "MPC" else [x + 4.91])
        if name == "MPC":
            # source up to the VCC bus below on Metal2, drain down on Metal3 to VBN
            strip_via(bias, strips[0], y + 0.25)
            rect(bias, M2, strips[0] - 0.2, PVCC - 0.2, strips[0] + 0.2, y + 0.25)
            rect(bias, M1, strips[1] - 0.145, y + 0.05, strips[1] + 0.145, y + 0.45)
            stack(bias, strips[1] - 0.2, y + 0.05, strips[1] + 0.2, y + 0.45, 1, 3)
            rect(bias, M3, strips[1] - 0.2, VBN_LINE - 0.2, strips[1] + 0.2, y + 0.45)
            continue
        strip_via(bias, strips[0], PVCC)
        strip_via(bias, strips[2], PVCC)
        if name == "MPW":
            rect(bias, M1, strips[1] - 0.08, y + 3.8, strips[1] + 0.08, gy)
        else:
            strip_via(bias, strips[1], y + 2.0)
            stack(bias, strips[1] - 0.2, y + 1.8, strips[1] + 0.2, y + 2.2, 2, 3)
            rect(bias, M3, strips[1] - 0.2, XB_LINE - 0.2, strips[1] + 0.2, y + 2.2)
            stack(bias, strips[1] - 0.2, XB_LINE - 0.2, strips[1] + 0.2, XB_LINE + 0.2, 2, 3)
    rect(bias, M2, -50.0, SBUS["WB"] - 0.2, 0.2, SBUS["WB"] + 0.2)
    rect(bias, M2, -62.8, PVCC - 0.2, -33.0, PVCC + 0.2)
    # the well's tie to VCC: Metal3 down at the cluster's right end
    rect(bias, M1, -33.5, 127.16, -32.7, 127.84)
    stack(bias, -33.5, 127.1, -32.7, 127.9, 1, 3)
    rect(bias, M3, -33.3, PVCC - 0.2, -32.9, 127.9)
    stack(bias, -33.3, PVCC - 0.2, -32.9, PVCC + 0.2, 2, 3)

    # ---- QR0: collector VBN, base XB, emitter VSS
    qx, qy = -56.5, 124.0
    place(bias, cells["det_npn"], qx, qy)
    rect(bias, M1, qx - 0.25, XB_LINE - 0.2, qx + 0.25, qy - 1.02)
    via1(bias, qx, XB_LINE)
    rect(bias, M1, qx - 0.6, qy + 1.02, qx + 0.6, qy + 2.5)
    rect(bias, M1, qx - 0.6, qy + 2.0, -51.9, qy + 2.5)
    via12(bias, -52.1, qy + 2.25)
    rect(bias, M3, -52.3, VBN_LINE - 0.2, -51.9, qy + 2.45)
    rect(bias, M2, -XMAX + 0.4, qy - 0.3, qx, qy + 0.3)
    via1(bias, -XMAX + 0.4, qy)

    # ---- XRR (XB to VSS) and XRSU (VCC to VBN) up the left side, the VCC trunk up to the VSS line
    place(bias, cells["det_rr"], -61.0, 40.0)
    rect(bias, M1, -XMAX + RING, 39.4, -60.02, 40.0 - 0.13)
    rect(bias, M1, -60.98, 116.13, -60.02, XB_LINE + 0.2)
    via1(bias, -60.5, XB_LINE)
    rect(bias, M2, -60.75, XB_LINE - 0.2, -34.8, XB_LINE + 0.2)
    place(bias, cells["det_rsu"], -58.5, 80.0)
    rect(bias, M1, -58.48, 114.15, -58.02, VBN_LINE + 0.2)
    via12(bias, -58.25, VBN_LINE)
    rect(bias, M1, -58.48, 79.0, -58.02, 80.0 - 0.15)
    via1(bias, -58.25, 79.2)
    rect(bias, M2, -62.8, 79.0, -58.05, 79.4)
    rect(bias, M3, -62.8, 79.0, -62.2, VSS_LINE[1])
    stack(bias, -62.8, 79.0, -62.2, 79.4, 2, 3)
    stack(bias, -62.8, PVCC - 0.2, -62.2, PVCC + 0.2, 2, 3)
    pin(bias, "VCC", M3, -XMAX, 100.0, -62.2, 101.0)

    # ---- XCBI: bottom plate to the bottom ring, top plate up a tab into the VBN line
    # four strips of 27.5 x 110 um: one MIM may not pass 5625 um^2. Their bottom plates merge;
    # a TopMetal1 bar joins the top plates.
    for i in range(4):
        cap(bias, cells["det_cbi"], -56.5 + i * 28.5, 3.0)
    rect(bias, TM1, -56.1, 111.6, 56.1, 114.0)
    rect(bias, M5, -5.0, 0.1, 5.0, 3.0)
    stack(bias, -5.0, 0.1, 5.0, 0.7, 1, 5)
    isl = top_tab(bias, -38.0, 114.0, VBN_LINE, up=True)
    stack(bias, *isl, 3, 5)


# ---- substrate ring (VSS) ------------------------------------------------------------------------------
# The bias has the bottom and the sides up to the VSS line, the hold the rest. The side strips'
# diffusion is cut at the line's middle, so that the two halves' contact rows never overlap.
RING_CUT = (VSS_LINE[0] + VSS_LINE[1]) / 2


def draw_ring(cell, lower):
    if lower:
        ptap_strip(cell, -XMAX, 0.0, XMAX, RING)
        y0, y1, m0, m1 = RING + 0.4, RING_CUT, 0.0, VSS_LINE[1]
    else:
        ptap_strip(cell, -XMAX, YMAX - RING, XMAX, YMAX)
        y0, y1, m0, m1 = RING_CUT, YMAX - RING - 0.4, VSS_LINE[0], YMAX
    for x0 in (-XMAX, XMAX - RING):
        ptap_strip(cell, x0, y0, x0 + RING, y1)
        rect(cell, M1, x0, m0, x0 + RING, m1)


def copy_pins(top, half, names):
    """The half's pins of these names, drawn again in the top cell."""
    for label in half.labels:
        if label.text in names and label.texttype == 2:
            x, y = label.origin
            for polygon in half.polygons:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                if polygon.layer == label.layer and polygon.datatype == 2 and x0 <= x <= x1 and y0 <= y <= y1:
                    pin(top, label.text, (label.layer, 0), x0, y0, x1, y1)


def write(cell, path):
    lib = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    lib.add(cell, *cell.dependencies(True))
    lib.write_gds(path)
    return path


def draw(out_gds_path):
    """detector.gds, and detector_hold.gds and detector_bias.gds beside it."""
    folder = os.path.dirname(os.path.abspath(out_gds_path))
    cache = os.path.join(folder, "pcells_detector")
    os.makedirs(cache, exist_ok=True)
    cells = {n: pcell(n, cache) for n in PCELLS}

    hold = gdstk.Cell("detector_hold")
    xv, xd = draw_ladder(hold, cells)
    draw_row(hold, cells)
    draw_feeds(hold, cells, xv, xd)
    draw_hold(hold, cells)
    draw_sinks(hold, cells)
    draw_sink_vss(hold)
    draw_ring(hold, lower=False)
    # VCC: the collectors' strap down a Metal3 trunk, which meets the bias's at the VSS line
    rect(hold, M3, -62.8, VSS_LINE[0], -62.2, VCC_STRAP[1])
    stack(hold, -62.8, VCC_STRAP[0], -62.2, VCC_STRAP[1], 1, 3)
    pin(hold, "VCC", M3, -XMAX, 150.0, -62.2, 151.0)
    pin(hold, "VSS", M1, -XMAX, 200.0, -XMAX + RING, 202.0)

    bias = gdstk.Cell("detector_bias")
    draw_bias(bias, cells)
    draw_sink_vss(bias)
    draw_ring(bias, lower=True)
    pin(bias, "VSS", M1, -XMAX, 60.0, -XMAX + RING, 62.0)

    # the detector: both halves, VBN's riser from the bias's line to the gate track (MNR's VBG pad
    # lies on that track), and the block's pins
    top = gdstk.Cell("detector")
    place(top, hold, 0.0, 0.0)
    place(top, bias, 0.0, 0.0)
    rect(top, M3, -18.0, VBN_LINE - 0.2, -17.6, VBN_TRACK + 0.2)
    stack(top, -18.0, VBN_TRACK - 0.2, -17.6, VBN_TRACK + 0.2, 2, 3)
    copy_pins(top, hold, ("CP", "CN", "VREF", "DET", "REF", "VCC"))
    copy_pins(top, bias, ("VSS",))

    base = os.path.splitext(out_gds_path)[0]
    return [write(top, out_gds_path), write(hold, base + "_hold.gds"), write(bias, base + "_bias.gds")]


# ---- heavy lines: the supply feeds (layout/currents.py) ------------------------------------------------
# The detector draws about 0.17 mA from each supply; every branch inside carries less than 0.1 mA.

LINES = [
    Line("VCC trunk, both pins", "Metal3", (-62.8, 79.2, -62.2, VCC_STRAP[1] - 0.2), "y", "i_det_vcc_ma"),
    Line("VCC strap over the collectors", "Metal1", (-62.0, VCC_STRAP[0], row_x(12), VCC_STRAP[1]), "x", "i_det_vcc_ma"),
    Line("VSS line, ring to ring", "Metal2", (-XMAX + 0.2, VSS_LINE[0], XMAX - 0.2, VSS_LINE[1]), "x", "i_det_vss_ma"),
]
