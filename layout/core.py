# core: the drawing of sintap's quasi-capacitively tapped npn13G2 pair (ip/core.sp), IHP SG13G2.
#
# Floorplan (um; x = 0 is the axis of symmetry, P side left, N side its mirror image):
#
#   y 78  ---------------- ptap ring (VSS) ---------------------------------------------
#   y 50..76   CVB 1 pF (VB over VSS), centred; R1 (VCC-VB) at the right edge; VB bus on Metal2
#   y 27..48   CAP | CAN   600 fF, top plate (TopMetal1) = base, bottom (Metal5) = VSS
#   y  9..25   CBP | CBN   400 fF, top plate = base, bottom = the OPPOSITE collector
#   y  4..8    crossing: CP on Metal4 (to CBN), CN on Metal3 (to CBP)
#   y 2.4..5.2 collector feeds on Metal3: CP pin at the left edge, CN at the right, mirrored
#   y -3..4    QP | QN     npn13G2 Nx=8, mirrored, emitters joined on Metal2+Metal3 at x = 0 (TAIL)
#   y -6.5     TAIL pin, bottom edge, x = 0: the tail DAC (layout/taildac.py) abuts below.
#   outer columns: RB (10 k rppd, base to VB), base risers (Metal2 to TopMetal1), R2 (VB-VSS, left).
#
# Devices come from the kit: npn13G2 and the rppd/cmim from the SG13_dev KLayout PCells (one at a
# time, layout/pcell.py). The npn13G2 PCell at Nx = 8 passes the kit's deck as long as its own
# texts stay in the cell: the deck knows the device by the 'npn13G2' text on TRANS and the 'E'
# text on the emitter's Metal2 pin, and without them flags nSDB.e and CntB.h1 inside it.
# sg13g2_pr.gds holds only the Nx = 1 cell, which is the PCell's Nx = 1 shape for shape.
import os
import subprocess
import tempfile

import gdstk

from lines import Cuts, Line

# ---- layers (IHP SG13G2 layer map) ----------------------------------------------------------
ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = [V1, V2, V3, V4]           # VIAS[i] joins METALS[i] and METALS[i + 1]

# ---- the block's outline and the tail DAC's place -------------------------------------------
XMAX = 32.0                       # block spans x -32 .. 32
YMIN, YMAX = -6.5, 78.0
TAIL_PIN = (0.0, YMIN)            # the DAC's TAIL output lands here, from below (y < YMIN):
TAIL_PIN_WIDTH = 5.2              # Metal2, x -2.6 .. 2.6; the DAC is drawn in its own cell and placed
                                  # with its top edge on the core's bottom edge (y = YMIN)

# ---- the VB divider's resistors: R1 (VCC to VB) at the right edge, R2 (VB to VSS) at the left ----
R1X, R1Y = 28.0, 51.2
R2X, R2Y = -29.0, -1.3

# ---- heavy lines (layout/currents.py): code 31 at ff_hot -----------------------------------------
# Each emitter carries half the tail. The Via2 along the emitter straps and over the TAIL link are
# declared for the whole current, as if all of it came through Metal3; about half does.
LINES = [
    Line("CP collector feed", "Metal3", (-XMAX + 0.1, 2.3, -17.1, 5.3), "x", "i_cp_ma"),
    Line("CN collector feed", "Metal3", (17.1, 2.3, XMAX - 0.1, 5.3), "x", "i_cn_ma"),
    Cuts("CP collector pad Via2", "Via2", (-17.0, 2.4, -6.0, 5.2), "i_cp_ma"),
    Cuts("CN collector pad Via2", "Via2", (6.0, 2.4, 17.0, 5.2), "i_cn_ma"),
    Cuts("CP collector pad Via1", "Via1", (-17.0, 2.4, -6.0, 5.2), "i_cp_ma"),
    Cuts("CN collector pad Via1", "Via1", (6.0, 2.4, 17.0, 5.2), "i_cn_ma"),
    Line("CP collector Metal1, pad down to QP", "Metal1", (-18.7, 1.5, -3.95, 2.35), "y", "i_cp_ma"),
    Line("CN collector Metal1, pad down to QN", "Metal1", (3.95, 1.5, 18.7, 2.35), "y", "i_cn_ma"),
    Cuts("QP emitter strap Via2", "Via2", (-18.7, -0.8, -2.65, 0.8), "i_tail_ma / 2"),
    Cuts("QN emitter strap Via2", "Via2", (2.65, -0.8, 18.7, 0.8), "i_tail_ma / 2"),
    Line("QP emitter join", "Metal2+Metal3", (-3.9, -1.0, -2.65, 1.0), "x", "i_tail_ma / 2"),
    Line("QN emitter join", "Metal2+Metal3", (2.65, -1.0, 3.9, 1.0), "x", "i_tail_ma / 2"),
    Cuts("TAIL link Via2, both straps down", "Via2", (-2.6, -0.8, 2.6, 0.8), "i_tail_ma"),
    Line("TAIL link to the pin", "Metal2", (-2.6, YMIN, 2.6, -0.8), "y", "i_tail_ma"),
    # the VB divider takes about 0.1 mA, all of the core's VCC pin but the bases' few uA
    Line("VCC strap to R1", "Metal2", (R1X + 0.1, R1Y + 7.0, XMAX - 0.1, R1Y + 8.0), "x", "i_core_vcc_ma"),
    Cuts("R1 top head Via1", "Via1", (R1X, R1Y + 7.0, R1X + 1.0, R1Y + 8.0), "i_core_vcc_ma"),
    Cuts("R1 bottom head Via1 onto the VB bus", "Via1", (R1X, 49.6, R1X + 1.0, 50.6), "i_core_vcc_ma"),
    Line("VB bus, R1 to R2", "Metal2", (R2X + 0.1, 49.6, R1X - 0.1, 50.6), "x", "i_core_vcc_ma"),
    Cuts("R2 top head Via1", "Via1", (R2X, 49.6, R2X + 1.0, 50.6), "i_core_vcc_ma"),
    Line("R2 bottom head to the ring", "Metal1", (R2X + 0.1, YMIN + 0.8, R2X + 0.9, R2Y - 0.13), "y", "i_core_vcc_ma"),
]

# ---- device sizes: exactly ip/core.sp's --------------------------------------------------------
PCELLS = {
    "core_npn8": ("npn13G2", "Nx=8"),               # XQP, XQN
    "core_cb":   ("cmim", "w=16.33u;l=16.33u"),     # XCBP, XCBN 400 fF
    "core_ca":   ("cmim", "w=20u;l=20u"),           # XCAP, XCAN 600 fF
    "core_cvb":  ("cmim", "w=25.8u;l=25.8u"),       # XCVB 1 pF
    "core_rb":   ("rppd", "w=0.5u;l=19u;b=0"),      # XRBP, XRBN 10 k, one straight bar
    "core_r1":   ("rppd", "w=1u;l=6.8u;b=0"),       # XR1 1.8 k
    "core_r2":   ("rppd", "w=1u;l=50.6u;b=0"),      # XR2 13.2 k, one straight bar (no bends: LVS w)
}


def kit_pcell(kind, name, params, out, strip_labels=False):
    """One kit PCell (kind, params as layout/pcell.py takes them), drawn by KLayout into out unless
    out exists already, and read back as a gdstk cell named name. The npn keeps its 'npn13G2' and
    'E' texts, by which the kit's deck knows the device, and drops the C/B and area texts, which
    would name two nets alike once two transistors are flattened together; strip_labels drops
    every other PCell's texts too."""
    if not os.path.exists(out):
        pdk = os.environ.get("SINTAP_INSTALLED_PDK_ROOT") or os.environ.get("PDK_ROOT")
        if not pdk or not os.path.isdir(os.path.join(pdk, "ihp-sg13g2")):
            raise SystemExit(f"{name}: PDK_ROOT ({pdk!r}) holds no ihp-sg13g2 kit")
        env = dict(os.environ, KLAYOUT_PATH=f"{pdk}/ihp-sg13g2/libs.tech/klayout")
        here = os.path.dirname(os.path.abspath(__file__))
        tmp = out[:-4] + ".tmp.gds"
        subprocess.run(["klayout", "-zz", "-r", os.path.join(here, "pcell.py"), "-rd", f"cell={kind}",
                        "-rd", f"name={name}", "-rd", f"out={tmp}", "-rd", f"params={params}"],
                       env=env, check=True)
        os.replace(tmp, out)
    cell = [c for c in gdstk.read_gds(out).cells if c.name == name][0]
    if kind == "npn13G2" or strip_labels:
        keep = ("npn13G2", "E") if kind == "npn13G2" else ()
        cell.remove(*[t for t in cell.labels if t.text not in keep])
    return cell


def pcell(name, work):
    """One of the core's PCells, drawn into work/NAME.gds."""
    kind, params = PCELLS[name]
    return kit_pcell(kind, name, params, os.path.join(work, name + ".gds"))


# ---- drawing helpers ----------------------------------------------------------------------------
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via_array(cell, layer, x0, y0, x1, y1, size, space, margin):
    """Square cuts of `size` at pitch size+space, filling the box less `margin` on every side."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1)
    sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
    sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = round(sx + i * pitch, 3), round(sy + j * pitch, 3)
            rect(cell, layer, x, y, round(x + size, 3), round(y + size, 3))


def stack(cell, x0, y0, x1, y1, lo, hi):
    """Metal pads on Metal(lo)..Metal(hi) over one box, joined by via arrays (0.19 cuts at the
    array pitch 0.48 of V1.b1/Vn.b1, 0.06 in from every pad edge: endcap 0.05 all round)."""
    for m in range(lo, hi + 1):
        rect(cell, METALS[m - 1], x0, y0, x1, y1)
    for m in range(lo, hi):
        via_array(cell, VIAS[m - 1], x0, y0, x1, y1, 0.19, 0.29, 0.06)


def topvia(cell, xc, yc, tm1_box):
    """Metal5 -> TopMetal1: one 0.42 TopVia1, Metal5 pad 1.0 (TV1.c 0.1), TopMetal1 box given."""
    rect(cell, M5, xc - 0.5, yc - 0.5, xc + 0.5, yc + 0.5)
    rect(cell, TV1, xc - 0.21, yc - 0.21, xc + 0.21, yc + 0.21)
    rect(cell, TM1, *tm1_box)


def ptap_strip(cell, x0, y0, x1, y1):
    """Substrate tie: Activ in pSD (0.03 over, pSD.c1), a row of 0.16 contacts at 0.36 pitch
    (Cnt.b 0.18; LU.d1: no Activ over 6 um from a contact), Metal1 over the whole strip."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    rect(cell, M1, x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        via_array(cell, CONT, x0 + 0.3, y0, x1 - 0.3, y1, 0.16, 0.2, 0.12)
    else:
        via_array(cell, CONT, x0, y0 + 0.3, x1, y1 - 0.3, 0.16, 0.2, 0.12)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=25))


# ---- the core -----------------------------------------------------------------------------------
def draw(out_gds_path):
    work = tempfile.mkdtemp(prefix="pcells_", dir=os.path.dirname(os.path.abspath(out_gds_path)))
    cells = {n: pcell(n, work) for n in PCELLS}
    top = gdstk.Cell("core")

    # One side, drawn for P (x < 0); N is the same drawing mirrored about x = 0 (matched pair,
    # matched and mirrored taps, RB, risers). Only the crossing and the bias are drawn in the top.
    s = gdstk.Cell("core_side")
    # Q: npn13G2 Nx=8, emitters at x0 + 1.85 k (k = 0..7); pSD spans x0-3.35 .. x0+16.3.
    # x0 = -17.8 leaves 3 um between the pair for the emitters' Metal2 join (TAIL).
    QX = -17.8
    s.add(gdstk.Reference(cells["core_npn8"], (QX, 0)))
    # emitter Metal2 bar (QX-0.925 .. QX+13.875) carried to the axis: TAIL. A Metal3 strap over the
    # bar and the join, tied to it by Via2 along its length (drawn in the top, centred on the axis),
    # 4.3 mA at code 31, ff_hot: 1.555 um Metal2 + 1.555 um Metal3 at the join, 99 Via2 a side
    rect(s, M2, QX + 13.8, -0.785, 0.0, 0.77)
    rect(s, M3, QX - 0.925, -0.785, 0.0, 0.77)
    # collector: the device's Metal1 bar (y 1.02..1.46) widened up out of the device to y 5.3,
    # then Metal1..Metal3 pads along it (the CP/CN crossing starts here) and the feed out to the
    # pin at the edge. 4.3 mA at code 31, ff_hot: 2.8 um Metal3, 138 cuts a via level
    rect(s, M1, QX - 0.925, 1.02, QX + 13.875, 5.3)
    stack(s, QX + 0.8, 2.4, QX + 11.8, 5.2, 1, 3)
    rect(s, M3, -XMAX, 2.4, QX + 0.8, 5.2)
    # base: the device's Metal1 bar (y -1.26..-1.02) carried out to the RB head and the riser;
    # 15 um of 0.24 um Metal1 (~60 squares, ~5 ohm) fed from one end would add ~2 ohm to the
    # pair's rb (distributed, R/3) and so to the 2 n^2 rb G_TK noise term: a Metal3 strap from the
    # riser feeds the bar's inner end too (~0.5 ohm, R/12)
    rect(s, M1, -26.1, -1.26, -2.9, -1.02)
    rect(s, M1, -3.7, -2.0, -2.9, -1.02)
    stack(s, -3.7, -2.0, -2.9, -1.3, 1, 3)     # Metal2 pad 0.5 um below the emitters' Metal2
    rect(s, M3, -24.6, -1.9, -2.9, -1.4)
    # RB 10 k: straight rppd bar, bottom head on the base bar, top head at y ~18.5 on VB
    RBX, RBY = -26.0, -0.8
    s.add(gdstk.Reference(cells["core_rb"], (RBX, RBY)))
    rect(s, M1, RBX - 0.1, -1.26, RBX + 0.6, RBY - 0.13)        # bottom head onto the base bar
    rect(s, M1, RBX - 0.1, RBY + 19.13, RBX + 0.6, RBY + 20.0)  # top head, widened for one via
    via_array(s, V1, RBX - 0.1, RBY + 19.3, RBX + 0.6, RBY + 20.0, 0.19, 0.29, 0.06)
    rect(s, M2, -26.4, RBY + 19.2, -25.1, 50.6)                 # VB down to RB on Metal2
    # base riser: Metal1 pad on the base bar -> Metal2 column -> Metal5 -> TopVia1 -> TopMetal1
    stack(s, -24.6, -1.9, -23.6, -0.7, 1, 3)
    rect(s, M2, -24.6, -1.9, -23.6, 11.0)
    stack(s, -24.6, 10.0, -23.6, 11.0, 2, 5)
    # base strap on TopMetal1 (1.64 min width; 1.875 um from the CA MIM, MIM.e 0.6), arms into
    # both top plates: CB's and CA's top plates are the base
    topvia(s, -24.1, 10.5, (-25.4, 9.6, -23.2, 46.0))
    # CB 400 fF: MIM at y 9.0 .. 25.33, centred on the transistor (x -19.49 .. -3.16)
    CBX, CBY = QX + 6.475 - 16.33 / 2, 9.0
    s.add(gdstk.Reference(cells["core_cb"], (CBX, CBY)))
    rect(s, TM1, -25.4, 15.0, CBX + 2.0, 18.0)
    # CA 600 fF: MIM at y 27.73 .. 47.73 (Metal5 plates 1.2 um apart), x -21.325 .. -1.325
    CAX, CAY = QX + 6.475 - 10.0, 27.73
    s.add(gdstk.Reference(cells["core_ca"], (CAX, CAY)))
    rect(s, TM1, -25.4, 35.0, CAX + 2.0, 38.0)
    # CA bottom plate to VSS: a Metal5 arm to the ring at the side, down to Metal1
    rect(s, M5, -XMAX + 0.1, 37.0, CAX - 0.3, 39.0)
    stack(s, -XMAX + 0.1, 37.0, -XMAX + 0.7, 39.0, 1, 5)
    # CB bottom plate tab (Metal5) down to the crossing, at x -14 .. -6
    rect(s, M5, -14.0, 6.5, -6.0, CBY - 0.3)

    top.add(gdstk.Reference(s))                                                     # P side
    top.add(gdstk.Reference(s, rotation=3.141592653589793, x_reflection=True))     # N: x -> -x

    # ---- the crossing: each CB's bottom plate from the opposite collector --------------------------
    # Only the taps' displacement current flows here (no DC): the collectors' DC comes in through
    # the feeds from the edges, drawn with the side.
    # CP: QP's collector pads up to Metal4, a Metal4 bus at y 4.2..5.2 to under CBN's tab (x 6..14),
    # Via4 up into the tab.
    stack(top, QX + 0.8, 4.2, QX + 11.8, 5.2, 3, 4)
    rect(top, M4, QX + 0.8, 4.2, 14.0, 5.2)
    stack(top, 6.0, 4.2, 14.0, 5.2, 4, 5)
    rect(top, M5, 6.0, 4.2, 14.0, 6.5)
    # CN: QN's collector pads (Metal3) up a Metal3 column at x 16..17 to a Metal3 bus at y 6.5..7.5
    # to under CBP's tab (x -14..-6), then Via3, Via4 into the tab.
    rect(top, M3, 16.0, 4.2, 17.0, 7.5)
    rect(top, M3, -14.0, 6.5, 17.0, 7.5)
    stack(top, -14.0, 6.5, -6.0, 7.5, 3, 5)

    # ---- TAIL: the emitters' join, down on Metal2 to the bottom edge ---------------------------------
    # 8.6 mA at code 31, ff_hot: 5.2 um Metal2, and 33 Via2 where the emitters' Metal3 straps come down
    rect(top, M2, -TAIL_PIN_WIDTH / 2, YMIN, TAIL_PIN_WIDTH / 2, 0.77)
    # Via2 under both straps and the join, one array centred on the axis (rows inside y -0.785..0.77)
    via_array(top, V2, QX - 0.8, -0.775, -QX + 0.8, 0.765, 0.19, 0.29, 0.06)

    # ---- VB divider and its cap -------------------------------------------------------------------
    # VB bus on Metal2 at y 49.6..50.6 joins R2's top, R1's bottom, both RB columns and CVB.
    rect(top, M2, -29.1, 49.6, 29.1, 50.6)
    # R2 13.2 k (VB to VSS): straight bar up the left edge, x -29 .. -28, y -1.3 .. 49.3
    top.add(gdstk.Reference(cells["core_r2"], (R2X, R2Y)))
    rect(top, M1, R2X + 0.02, R2Y + 50.73, R2X + 0.98, 50.55)     # top head up over the via
    via_array(top, V1, R2X, 49.65, R2X + 1.0, 50.55, 0.19, 0.29, 0.06)
    rect(top, M1, R2X + 0.1, YMIN + 0.4, R2X + 0.9, R2Y - 0.13)   # bottom head to the ring (VSS)
    # R1 1.8 k (VCC to VB): x 28 .. 29, y 51.2 .. 58; bottom head down onto the VB bus
    top.add(gdstk.Reference(cells["core_r1"], (R1X, R1Y)))
    rect(top, M1, R1X + 0.02, 49.65, R1X + 0.98, R1Y - 0.13)
    via_array(top, V1, R1X, 49.65, R1X + 1.0, 50.55, 0.19, 0.29, 0.06)
    rect(top, M1, R1X + 0.02, R1Y + 6.93, R1X + 0.98, R1Y + 7.9)
    via_array(top, V1, R1X, R1Y + 7.1, R1X + 1.0, R1Y + 7.9, 0.19, 0.29, 0.06)
    rect(top, M2, R1X, R1Y + 7.0, XMAX, R1Y + 8.0)                # VCC out to the right edge
    # CVB 1 pF: MIM x -12.9 .. 12.9, y 50.1 .. 75.9; top plate (VB) to the bus through TopVia1
    CVX, CVY = -12.9, 50.1
    top.add(gdstk.Reference(cells["core_cvb"], (CVX, CVY)))
    stack(top, 14.5, 49.6, 15.5, 50.6, 2, 5)
    topvia(top, 15.0, 50.1, (13.7, 49.4, 16.3, 52.4))
    rect(top, TM1, 12.0, 50.4, 16.3, 52.4)
    # bottom plate (VSS) to the top ring
    rect(top, M5, -5.0, 76.0, 5.0, YMAX - 0.1)
    stack(top, -5.0, YMAX - 0.7, 5.0, YMAX - 0.1, 1, 5)

    # ---- substrate ring (VSS) ---------------------------------------------------------------------
    W = 0.8
    ptap_strip(top, -XMAX, YMIN, XMAX, YMIN + W)
    ptap_strip(top, -XMAX, YMAX - W, XMAX, YMAX)
    ptap_strip(top, -XMAX, YMIN + W + 0.4, -XMAX + W, YMAX - W - 0.4)
    ptap_strip(top, XMAX - W, YMIN + W + 0.4, XMAX, YMAX - W - 0.4)
    rect(top, M1, -XMAX, YMIN, -XMAX + W, YMAX)                   # Metal1 closes the corners
    rect(top, M1, XMAX - W, YMIN, XMAX, YMAX)

    # ---- ports, labelled on metal in the top cell ---------------------------------------------------
    label(top, "CP", M3, -XMAX + 0.3, 3.8)
    label(top, "CN", M3, XMAX - 0.3, 3.8)
    label(top, "TAIL", M2, 0.0, YMIN + 0.1)
    label(top, "VCC", M2, XMAX - 0.3, R1Y + 7.5)
    label(top, "VSS", M1, -XMAX + 0.4, 20.0)

    lib = gdstk.Library("core", unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    lib.write_gds(out_gds_path)
    for f in os.listdir(work):
        os.remove(os.path.join(work, f))
    os.rmdir(work)
    return out_gds_path
