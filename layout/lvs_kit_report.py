"""Helpers of layout/lvs_kit.sh (the kit's KLayout LVS), on KLayout's own Python module.

  python3 layout/lvs_kit_report.py xref RUN.lvsdb
      the comparison's cross-reference: each circuit pair with its status, and under it every net,
      device, subcircuit and pin pair that is not a match (layout side | schematic side).
  python3 layout/lvs_kit_report.py relabel IN.gds OUT.gds CELL
      a copy of IN.gds whose top cell carries each pin-purpose text (layer/2) also on the text
      purpose (layer/25), the only texts from which the kit's deck names nets
      (rule_decks/layers_definitions.lvs: labels(8, 25), labels(10, 25), ...). No shape changes.
      For a diagnostic run only: the recorded result is always the drawn layout's.
"""
import sys

import klayout.db as db

PIN, TEXT = 2, 25


def _name(obj):
    if obj is None:
        return "-"
    return obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name


def _device(dev):
    if dev is None:
        return "-"
    cls = dev.device_class()
    params = " ".join(f"{p.name}={dev.parameter(p.name):g}" for p in cls.parameter_definitions()
                      if p.is_primary)
    return f"{dev.expanded_name()} {cls.name} {params}"


def xref(path):
    lvs = db.LayoutVsSchematic()
    lvs.read(path)
    xr = lvs.xref()
    if xr is None:
        print("no cross-reference in", path)
        return
    for cp in xr.each_circuit_pair():
        print(f"circuit {_name(cp.first())} | {_name(cp.second())}: {cp.status()}")
        for p in xr.each_net_pair(cp):
            if str(p.status()) != "Match":
                print(f"  net {_name(p.first())} | {_name(p.second())}: {p.status()}")
        for p in xr.each_device_pair(cp):
            if str(p.status()) != "Match":
                print(f"  device {_device(p.first())} | {_device(p.second())}: {p.status()}")
        for p in xr.each_subcircuit_pair(cp):
            if str(p.status()) != "Match":
                print(f"  subcircuit {_name(p.first())} | {_name(p.second())}: {p.status()}")
        for p in xr.each_pin_pair(cp):
            if str(p.status()) != "Match":
                print(f"  pin {_name(p.first())} | {_name(p.second())}: {p.status()}")


def relabel(src, dst, cell):
    layout = db.Layout()
    layout.read(src)
    top = layout.cell(cell)
    added = []
    for li in list(layout.layer_indexes()):
        info = layout.get_info(li)
        if info.datatype != PIN:
            continue
        texts = [s.text for s in top.shapes(li).each() if s.is_text()]
        if not texts:
            continue
        target = top.shapes(layout.layer(info.layer, TEXT))
        for t in texts:
            target.insert(t)
            added.append(f"{t.string} ({info.layer}/{PIN} -> {info.layer}/{TEXT})")
    layout.write(dst)
    print("texts copied to the text purpose:", ", ".join(added) if added else "none")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "xref":
        xref(sys.argv[2])
    elif len(sys.argv) == 5 and sys.argv[1] == "relabel":
        relabel(*sys.argv[2:])
    else:
        sys.exit(__doc__)
