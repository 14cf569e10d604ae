# buffer: the drawing of sintap's output followers (ip/buffer.sp), IHP SG13G2.
#
# Floorplan (um; x = 0 is the axis of symmetry, P side left, N side its mirror image):
#
#   y 32.5..33.3  ptap ring; OUTP (left) and OUTN (right) leave at the top edge on Metal2
#   y 19.0..31.7  CNB 200 fF, centred, bottom plate (Metal5) up to the ring
#   y 17.3..18.3  RREF, one straight rppd bar across the block: NB head left, VCC head right
#   y 13.8..15.5  VSS bus on Metal4, edge to edge, a pin at each end, over the sources' via stacks
#   y 12.6..13.6  the sinks' drain buses (Metal2)
#   y 11.6..16.1  MSP | MREF | MSN, the reference diode on the axis; NB on the gate bar
#   y  9.8..10.6  ptap strip under the sinks
#   y  6.0..7.5   VCC bus on Metal3 over the collectors, edge to edge, a pin at each end
#   y  2.2..9.3   QP | QN, npn13G2 Nx = 2
#   y  0..0.8     ptap ring; CP (left) and CN (right) enter at the bottom edge on Metal2
#
# Each follower's emitter rises on Metal2 into its sink's drain bus, which runs out to the side
# and up to the top edge. The sources come up through Via1..Via3 into the VSS bus. The ring and the
# ptap strip carry no supply current: they meet VSS once, on the axis under the bus, so that no
# Metal1 loop runs in parallel with it.
import math
import os
import tempfile

import gdstk

from core import ACTIV, CONT, M1, M2, M3, M4, M5, V1, V2, V3, kit_pcell, ptap_strip, rect, stack, topvia
from lines import Cuts, Line

GATPOLY = (5, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2)}

# ---- outline ----------------------------------------------------------------------------------------
XMAX = 21.0
YMIN, YMAX = 0.0, 33.3
RING = 0.8

# ---- device sizes: exactly ip/buffer.sp's -----------------------------------------------------------
PCELLS = {
    "buffer_npn2": ("npn13G2", "Nx=2"),                  # XQP, XQN
    "buffer_sink": ("nmos", "w=28u;l=0.5u;ng=7"),        # XMSP, XMSN
    "buffer_ref":  ("nmos", "w=4u;l=0.5u;ng=1"),         # XMREF
    "buffer_rref": ("rppd", "w=1u;l=34u;b=0"),           # XRREF
    "buffer_cnb":  ("cmim", "w=11.5u;l=11.5u"),          # XCNB
}

# ---- placement --------------------------------------------------------------------------------------
QX, QY = -6.2, 5.5          # QP's first emitter; its pSD spans x -9.55 .. -1.0
XE = QX + 0.925             # centre of QP's two emitters: the CP feed and the emitter riser
SX, SY = -8.55, 11.6        # MSP's active (6.46 x 4), 1.5 um from MREF's
RX = -0.59                  # MREF's active, centred on the axis
GY = SY + 4.33              # centre line of the gate bars (NB)
DRAIN = (12.6, 13.6)        # the sinks' drain buses (Metal2)
SOURCE = (13.85, 15.5)      # the sources' via stacks, between the drain bus and the gate bar
VSS_Y = (13.8, 15.5)        # VSS bus on Metal4
OUT_X = (-19.4, -18.8)      # OUTP's column to the top edge
VCC_Y = (6.04, 7.44)        # VCC bus on Metal3 over the collectors
PTAP_Y = (9.8, 10.6)
RREF_Y = 17.3
CNB_Y = 19.6

# the PCells' Metal1 strips (0.88 pitch at l = 0.5 um), source and drain alternating from the left
SINK_STRIPS = [round(SX + 0.15 + 0.88 * k, 3) for k in range(8)]
REF_STRIPS = [round(RX + 0.15, 3), round(RX + 1.03, 3)]
COLLECTOR_PADS = ((QX - 0.85, QX + 0.25), (QX + 1.6, QX + 2.7))   # either side of the riser

# ---- heavy lines (layout/currents.py): code 31 at ff_hot ---------------------------------------------
# The supplies are the buffer's own: the followers draw 7 parts of 15 each and the reference one
# (mirror 1:7:7). A follower's collector and its sink are declared at half the supply, a little
# over their share. Inner strips of the 7-finger sinks serve two fingers each, outer strips one;
# a sink's sources and drains are numbered from the block's edge.
FOLLOWER = "i_buf_vcc_ma / 2"
SINK = "i_buf_vss_ma / 2"
REFERENCE = "i_buf_vcc_ma / 15"


def mirrored(box, side):
    x0, y0, x1, y1 = box
    return box if side == "P" else (round(-x1, 3), y0, round(-x0, 3), y1)


def heavy_lines():
    lines = [
        Line("VCC bus, either pin feeding the whole buffer", "Metal3", (-XMAX, VCC_Y[0], XMAX, VCC_Y[1]),
             "x", "i_buf_vcc_ma"),
        Line("VSS bus, either pin taking the whole buffer", "Metal4", (-XMAX, VSS_Y[0], XMAX, VSS_Y[1]),
             "x", "i_buf_vss_ma"),
        Line("VCC column up to the RREF head", "Metal3", (17.0, VCC_Y[1], 17.8, 16.35), "y", REFERENCE),
        Cuts("RREF VCC head Via1", "Via1", (17.2, 16.35, 17.8, 17.15), REFERENCE),
        Cuts("RREF VCC head Via2", "Via2", (17.2, 16.35, 17.8, 17.15), REFERENCE),
        Line("RREF VCC head pad", "Metal1", (17.13, 16.35, 17.8, RREF_Y), "y", REFERENCE),
        Line("NB down from the RREF head", "Metal1", (-17.43, GY + 0.13, -17.13, RREF_Y), "y", REFERENCE),
        Line("NB gate bar to the reference drain", "Metal1", (-17.1, GY - 0.13, REF_STRIPS[1], GY + 0.13),
             "x", REFERENCE),
        Line("MREF drain up to the gate bar", "Metal1",
             (REF_STRIPS[1] - 0.15, SY + 4.0, REF_STRIPS[1] + 0.15, GY - 0.13), "y", REFERENCE),
        Line("MREF source pad", "Metal1", (REF_STRIPS[0] - 0.32, SOURCE[0], REF_STRIPS[0] + 0.32, SOURCE[1]),
             "y", REFERENCE),
    ]
    for via in ("Via1", "Via2", "Via3"):
        lines.append(Cuts(f"MREF source {via}", via,
                          (REF_STRIPS[0] - 0.32, SOURCE[0], REF_STRIPS[0] + 0.32, SOURCE[1]), REFERENCE))
    for side, follower, sink, out in (("P", "QP", "MSP", "OUTP"), ("N", "QN", "MSN", "OUTN")):
        pads = (COLLECTOR_PADS[0][0], QY + 1.02, COLLECTOR_PADS[1][1], QY + 1.46)
        lines += [
            Cuts(f"{follower} collector Via1", "Via1", mirrored(pads, side), FOLLOWER),
            Cuts(f"{follower} collector Via2", "Via2", mirrored(pads, side), FOLLOWER),
            Line(f"{out} emitter riser", "Metal2", mirrored((XE - 0.4, QY + 0.8, XE + 0.4, DRAIN[0]), side),
                 "y", SINK),
            Line(f"{sink} drain bus, outer side of the riser, 4 of 7 fingers", "Metal2",
                 mirrored((SINK_STRIPS[1] - 0.2, DRAIN[0], XE - 0.4, DRAIN[1]), side), "x",
                 f"{SINK} * 4 / 7"),
            Line(f"{sink} drain bus, inner side of the riser, 3 of 7 fingers", "Metal2",
                 mirrored((XE + 0.4, DRAIN[0], SINK_STRIPS[7] + 0.2, DRAIN[1]), side), "x",
                 f"{SINK} * 3 / 7"),
        ]
        for k, x in enumerate(SINK_STRIPS):
            share = f"{SINK} * {1 if k in (0, 7) else 2} / 7"
            fingers = "one finger" if k in (0, 7) else "two fingers"
            if k % 2:
                box = mirrored((x - 0.145, DRAIN[0] + 0.13, x + 0.145, DRAIN[1] - 0.13), side)
                lines.append(Cuts(f"{sink} drain {k // 2 + 1} Via1, {fingers}", "Via1", box, share))
                continue
            box = mirrored((x - 0.32, SOURCE[0], x + 0.32, SOURCE[1]), side)
            lines.append(Line(f"{sink} source {k // 2 + 1} pad, {fingers}", "Metal1", box, "y", share))
            for via in ("Via1", "Via2", "Via3"):
                lines.append(Cuts(f"{sink} source {k // 2 + 1} {via}, {fingers}", via, box, share))
    return lines


LINES = heavy_lines()


def pcell(name, work):
    """One of the buffer's PCells, drawn into work/NAME.gds, its texts dropped but the npn's own."""
    kind, params = PCELLS[name]
    return kit_pcell(kind, name, params, os.path.join(work, name + ".gds"), strip_labels=True)


def pin(cell, text, layer, x0, y0, x1, y1):
    # the text on the pin purpose for Magic and on texttype 25 for the kit's KLayout LVS
    rect(cell, PIN[layer], x0, y0, x1, y1)
    for texttype in (PIN[layer][1], 25):
        cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=texttype))


def mos(cell, device, x, y):
    """Place a MOS PCell with its active's lower left at (x, y) and draw its gate bar on top.
    Returns the Metal1 strips' x centres, source/drain alternating from the left."""
    cell.add(gdstk.Reference(device, (x, y)))
    boxes = [p.bounding_box() for p in device.polygons]
    height = max(b[1][1] for b, p in zip(boxes, device.polygons) if (p.layer, p.datatype) == ACTIV)
    gates = sorted(b for b, p in zip(boxes, device.polygons) if (p.layer, p.datatype) == GATPOLY)
    strips = sorted({round(x + (b[0][0] + b[1][0]) / 2, 3) for b, p in zip(boxes, device.polygons)
                     if (p.layer, p.datatype) == M1 and b[1][1] - b[0][1] >= height - 1e-6})
    g0, g1 = x + gates[0][0][0], x + gates[-1][1][0]
    rect(cell, GATPOLY, g0, y + height + 0.18, g1, y + height + 0.48)
    n = max(1, int((g1 - g0 - 0.14 + 0.18) // 0.36))
    c0 = (g0 + g1) / 2 - (n * 0.16 + (n - 1) * 0.2) / 2
    for i in range(n):
        rect(cell, CONT, c0 + i * 0.36, GY - 0.08, c0 + i * 0.36 + 0.16, GY + 0.08)
    rect(cell, M1, g0, GY - 0.13, g1, GY + 0.13)
    return strips


def cut_column(cell, layer, xc, y0, y1):
    """Two columns of 0.19 cuts at 0.41 pitch (V*.b 0.22; no V*.b1 under four columns), centred."""
    rows = int((y1 - y0 - 0.1 - 0.19) / 0.41 + 1e-9) + 1
    yb = (y0 + y1) / 2 - ((rows - 1) * 0.41 + 0.19) / 2
    for j in range(rows):
        for x in (xc - 0.3, xc + 0.11):
            y = round(yb + j * 0.41, 3)
            rect(cell, layer, round(x, 3), y, round(x + 0.19, 3), round(y + 0.19, 3))


def source_stack(cell, xc):
    """A source strip up to the VSS bus: Metal1..Metal3 pads 0.64 wide over the strip's top,
    Via1..Via3 two columns of four."""
    for metal in (M1, M2, M3):
        rect(cell, metal, xc - 0.32, SOURCE[0], xc + 0.32, SOURCE[1])
    for via in (V1, V2, V3):
        cut_column(cell, via, xc, SOURCE[0], SOURCE[1])


def draw(out_gds_path):
    work = tempfile.mkdtemp(prefix="pcells_", dir=os.path.dirname(os.path.abspath(out_gds_path)))
    cells = {n: pcell(n, work) for n in PCELLS}
    top = gdstk.Cell("buffer")

    # ---- one side, drawn for P; N is its mirror image about x = 0 ---------------------------------
    s = gdstk.Cell("buffer_side")

    # follower
    s.add(gdstk.Reference(cells["buffer_npn2"], (QX, QY)))
    # base: a Metal1 tab under the base bar's middle, Via1, Metal2 down to the bottom edge (CP)
    rect(s, M1, XE - 0.2, QY - 1.95, XE + 0.2, QY - 1.02)
    rect(s, V1, XE - 0.095, QY - 1.845, XE + 0.095, QY - 1.655)
    rect(s, M2, XE - 0.4, YMIN, XE + 0.4, QY - 1.45)
    # collector: Via1 and Via2 on the collector bar, either side of the emitter riser, up to VCC
    # 1.05 mA at code 31, ff_hot: 6 cuts a via level, 0.18 mA a cut
    for x0, x1 in COLLECTOR_PADS:
        rect(s, M2, x0, QY + 1.02, x1, QY + 1.46)
        for xc in ((x0 + x1) / 2 - 0.41, (x0 + x1) / 2, (x0 + x1) / 2 + 0.41):
            rect(s, V1, xc - 0.095, QY + 1.145, xc + 0.095, QY + 1.335)
            rect(s, V2, xc - 0.095, QY + 1.145, xc + 0.095, QY + 1.335)
    # emitter riser: from the device's emitter bar (Metal2) up into the drain bus
    # 1.05 mA at code 31, ff_hot: 0.8 um Metal2, 1.3 mA/um
    rect(s, M2, XE - 0.4, QY, XE + 0.4, DRAIN[1])

    # sink: drains (odd strips) down to the drain bus, sources (even) up to the VSS bus
    strips = mos(s, cells["buffer_sink"], SX, SY)
    assert strips == SINK_STRIPS, strips
    for i, xs in enumerate(strips):
        if i % 2 == 0:
            source_stack(s, xs)
        else:
            rect(s, M1, xs - 0.145, DRAIN[0] + 0.13, xs + 0.145, DRAIN[1] - 0.13)
            for yv in (DRAIN[0] + 0.275, DRAIN[1] - 0.275):
                rect(s, V1, xs - 0.095, yv - 0.095, xs + 0.095, yv + 0.095)
    rect(s, M2, OUT_X[0], DRAIN[0], strips[-1] + 0.3, DRAIN[1])
    # out to the top edge (OUTP)
    rect(s, M2, OUT_X[0], DRAIN[0], OUT_X[1], YMAX)

    top.add(gdstk.Reference(s))
    top.add(gdstk.Reference(s, rotation=math.pi, x_reflection=True))

    # ---- reference diode on the axis: source up to the VSS bus, drain up to the gate bar --------------
    ref = mos(top, cells["buffer_ref"], RX, SY)
    assert ref == REF_STRIPS, ref
    source_stack(top, ref[0])
    rect(top, M1, ref[1] - 0.15, SY + 3.9, ref[1] + 0.15, GY)     # 0.14 mA: 0.3 um Metal1

    # ---- NB: the gate bar from the rppd's left head across all three gates ----------------------------
    rect(top, M1, -17.43, GY - 0.13, -SX - 0.34, GY + 0.13)
    rect(top, M1, -17.43, GY - 0.13, -17.13, RREF_Y + 0.45)
    # up to the cap's top plate: Metal1..Metal5 on the axis, TopVia1, a TopMetal1 tab into the plate
    stack(top, -0.5, GY - 0.13, 0.5, GY + 0.87, 1, 5)
    topvia(top, 0.0, GY + 0.37, (-0.9, GY - 0.5, 0.9, CNB_Y + 0.2))

    # ---- RREF: straight rppd bar across the block, turned a quarter; heads at x -17.3 and 17.3 -------
    top.add(gdstk.Reference(cells["buffer_rref"], (17.0, RREF_Y), rotation=math.pi / 2))
    # VCC head: Metal1 pad below it, Via1 and Via2 onto a Metal3 column down to the VCC bus
    rect(top, M1, 17.13, 16.35, 17.8, RREF_Y + 0.15)
    rect(top, M2, 17.05, 16.35, 17.8, 17.15)
    for yv in (16.55, 16.96):
        rect(top, V1, 17.37, yv - 0.095, 17.56, yv + 0.095)
        rect(top, V2, 17.37, yv - 0.095, 17.56, yv + 0.095)
    rect(top, M3, 17.0, VCC_Y[0], 17.8, 17.15)
    # its mirror image over OUTP's drain bus, so that both outputs see the same crossing
    rect(top, M3, -17.8, VCC_Y[0], -17.0, 17.15)

    # ---- CNB 200 fF: top plate NB (above), bottom plate up to the top ring ----------------------------
    top.add(gdstk.Reference(cells["buffer_cnb"], (-5.75, CNB_Y)))
    rect(top, M5, -2.0, CNB_Y + 11.5, 2.0, YMAX - 0.1)
    stack(top, -2.0, YMAX - RING + 0.05, 2.0, YMAX - 0.1, 1, 5)

    # ---- supplies ---------------------------------------------------------------------------------------
    # Both buses are sized for the whole buffer at either pin, 2.1 mA at code 31, ff_hot:
    # VCC 1.4 um Metal3, 1.5 mA/um; VSS 1.7 um Metal4, 1.2 mA/um
    rect(top, M3, -XMAX, VCC_Y[0], XMAX, VCC_Y[1])
    rect(top, M4, -XMAX, VSS_Y[0], XMAX, VSS_Y[1])
    # the ring's one tie to VSS: a Metal4 tab down from the bus to the ptap strip on the axis
    rect(top, M4, -0.5, PTAP_Y[0], 0.5, VSS_Y[0])
    stack(top, -0.5, PTAP_Y[0], 0.5, PTAP_Y[1], 1, 4)

    # ---- substrate: ring and the sinks' strip ---------------------------------------------------------
    # The ring's Activ stays 0.03 inside the outline, so that its pSD does not grow the block.
    e = 0.03
    ptap_strip(top, -XMAX + e, YMIN + e, XMAX - e, YMIN + RING)
    ptap_strip(top, -XMAX + e, YMAX - RING, XMAX - e, YMAX - e)
    ptap_strip(top, -XMAX + e, YMIN + RING + 0.4, -XMAX + RING, YMAX - RING - 0.4)
    ptap_strip(top, XMAX - RING, YMIN + RING + 0.4, XMAX - e, YMAX - RING - 0.4)
    rect(top, M1, -XMAX, YMIN, XMAX, YMIN + RING)
    rect(top, M1, -XMAX, YMAX - RING, XMAX, YMAX)
    rect(top, M1, -XMAX, YMIN, -XMAX + RING, YMAX)
    rect(top, M1, XMAX - RING, YMIN, XMAX, YMAX)
    ptap_strip(top, -XMAX + RING + 0.4, PTAP_Y[0], XMAX - RING - 0.4, PTAP_Y[1])
    rect(top, M1, -XMAX, PTAP_Y[0], XMAX, PTAP_Y[1])

    # ---- ports --------------------------------------------------------------------------------------------
    pin(top, "CP", M2, XE - 0.4, YMIN, XE + 0.4, YMIN + 0.4)
    pin(top, "CN", M2, -XE - 0.4, YMIN, -XE + 0.4, YMIN + 0.4)
    pin(top, "OUTP", M2, OUT_X[0], YMAX - 0.4, OUT_X[1], YMAX)
    pin(top, "OUTN", M2, -OUT_X[1], YMAX - 0.4, -OUT_X[0], YMAX)
    for x0, x1 in ((-XMAX, -XMAX + 0.4), (XMAX - 0.4, XMAX)):
        pin(top, "VCC", M3, x0, VCC_Y[0], x1, VCC_Y[1])
        pin(top, "VSS", M4, x0, VSS_Y[0], x1, VSS_Y[1])

    lib = gdstk.Library("buffer", unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    lib.write_gds(out_gds_path)
    for f in os.listdir(work):
        os.remove(os.path.join(work, f))
    os.rmdir(work)
    return out_gds_path
