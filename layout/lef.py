#!/usr/bin/env python3
"""LEF abstract of a drawn block, read from its GDS.

    python3 layout/lef.py build/gds/core.gds core build/lef/core.lef

The macro's size is the bounding box of its drawing, and its shapes keep the drawing's own
coordinates: ORIGIN moves the lower left corner onto the placement point. Each port is the metal under its label in the top cell, merged with the touching shapes of the same layer;
every other shape of the routing metals goes under OBS as drawn.
"""
import argparse
import os
import sys

import gdstk

# routing metals of the ihp-sg13g2 technology LEF: GDS layer -> LEF layer
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
DRAWING, PIN = 0, 2

# port directions; the supplies by name
DIRECTION = {
    "core": {"CP": "INOUT", "CN": "INOUT", "TAIL": "INOUT"},
    "taildac": {"TAIL": "INOUT", "D0": "INPUT", "D1": "INPUT", "D2": "INPUT", "D3": "INPUT", "D4": "INPUT", "EN": "INPUT"},
    "detector": {"CP": "INPUT", "CN": "INPUT", "VREF": "INPUT", "DET": "OUTPUT", "REF": "OUTPUT"},
    "comparator": {"DET": "INPUT", "REF": "INPUT", "CLK": "INPUT", "DONE": "INPUT", "DEC": "OUTPUT"},
    "buffer": {"CP": "INPUT", "CN": "INPUT", "OUTP": "OUTPUT", "OUTN": "OUTPUT"},
}
POWER, GROUND = ("VCC", "VDDL"), ("VSS",)


class LefError(Exception):
    pass


def block_shapes(gds_path, name):
    """The block's flattened polygons on each routing metal, and its labels on those metals."""
    library = gdstk.read_gds(gds_path)
    cells = {c.name: c for c in library.cells}
    if name not in cells:
        raise LefError(f"{gds_path} has no cell {name}")
    cell = cells[name].copy(name + "_flat").flatten()
    shapes = {layer: [] for layer in METALS}
    for polygon in cell.polygons:
        if polygon.layer in METALS and polygon.datatype in (DRAWING, PIN):
            shapes[polygon.layer].append(polygon)
    # ports are labelled in the top cell; labels of placed kit cells are not the block's
    labels = [lb for lb in cells[name].labels if lb.layer in METALS]
    box = cell.bounding_box()
    if box is None:
        raise LefError(f"{name} in {gds_path} is empty")
    return shapes, labels, box


def merged(polygons):
    return gdstk.boolean(polygons, [], "or", precision=1e-4) if polygons else []


def lef_text(name, gds_path):
    shapes, labels, ((x0, y0), (x1, y1)) = block_shapes(gds_path, name)
    layers = {layer: merged(polygons) for layer, polygons in shapes.items()}

    # ports: the merged shape under each label; a port may carry labels on several layers
    ports = {}
    for lb in labels:
        hits = [p for p in layers[lb.layer] if p.contain(lb.origin)]
        if not hits:
            raise LefError(f"{name}: label {lb.text} at {lb.origin} lies on no {METALS[lb.layer]} shape")
        ports.setdefault(lb.text, []).append((lb.layer, hits[0]))
    directions = DIRECTION.get(name, {})
    for port in directions:
        if port not in ports:
            raise LefError(f"{name}: port {port} has no label on metal")

    pin_shapes = {layer: [] for layer in METALS}
    for port_shapes in ports.values():
        for layer, polygon in port_shapes:
            pin_shapes[layer].append(polygon)

    def points(polygon):
        return " ".join(f"{x:.3f} {y:.3f}" for x, y in polygon.points)

    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {name}", "  CLASS BLOCK ;", f"  ORIGIN {-x0:.3f} {-y0:.3f} ;", f"  FOREIGN {name} 0 0 ;",
           f"  SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;", "  SYMMETRY X Y ;"]
    for port in sorted(ports):
        if port in POWER:
            direction, use = "INOUT", "POWER"
        elif port in GROUND:
            direction, use = "INOUT", "GROUND"
        else:
            direction, use = directions.get(port, "INOUT"), "SIGNAL"
        out += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, polygon in ports[port]:
            out += [f"      LAYER {METALS[layer]} ;", f"        POLYGON {points(polygon)} ;"]
        out += ["    END", f"  END {port}"]
    out += ["  OBS"]
    for layer in METALS:
        rest = gdstk.boolean(layers[layer], pin_shapes[layer], "not", precision=1e-4)
        if rest:
            out.append(f"    LAYER {METALS[layer]} ;")
            out += [f"      POLYGON {points(p)} ;" for p in rest]
    out += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEF abstract of a drawn sintap block")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("lef")
    args = parser.parse_args(argv)
    try:
        text = lef_text(args.cell, args.gds)
    except (LefError, OSError) as error:
        sys.exit(f"lef.py: {error}")
    os.makedirs(os.path.dirname(os.path.abspath(args.lef)), exist_ok=True)
    with open(args.lef, "w") as f:
        f.write(text)
    print("lef:", args.lef)


if __name__ == "__main__":
    main()
