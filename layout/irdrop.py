#!/usr/bin/env python3
"""The tail DAC's IR drop along VSS and TAIL, from its drawing, and the bit weights' spread it leaves.

    python3 layout/irdrop.py [--layout layout/taildac.py] [--unit-ma 0.277] [--gm-id 11.4] [--gds-id 0.59]
"""
import argparse
import importlib.util
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from currents import CurrentsError, read_tech, tech_lef_path  # noqa: E402
SHEETS = ("Metal2", "Metal3", "Metal4", "Metal5")
CUTS = ("Via1", "Via2", "Via3", "Via4")

# A drawing from before design review R38 names none of the sizes below: as it drew them, one
# Metal3 trunk each, 2 x 2 and 3 x 2 Via2 cuts onto them, two Via1 cuts a strip, the VSS pin on the
# trunk at its foot (its label at y 1 to 2 um), no via stack.
BEFORE_R38 = {"TRUNK_LAYERS": {"VSS": ("Metal3",), "TAIL": ("Metal3",)}, "TAP_CUTS": {"VSS": 4, "TAIL": 6},
              "STRIP_CUTS": 2, "VSS_PINS": (1.5,), "PIN_CUTS": {}}


class IrDropError(Exception):
    pass


# ---- the kit's resistances -------------------------------------------------------------------------
def read_resistances(path):
    """{layer: ohm}: RESISTANCE RPERSQ of the routing layers Metal2..Metal5, RESISTANCE (a cut) of
    Via1..Via4, from the LAYER sections of a technology LEF."""
    try:
        tech = read_tech(path)
    except CurrentsError as error:
        raise IrDropError(str(error)) from None
    values = {n: tech[n]["rpersq"] for n in SHEETS if "rpersq" in tech.get(n, {})}
    values.update({n: tech[n]["rcut"] for n in CUTS if "rcut" in tech.get(n, {})})
    missing = [n for n in SHEETS + CUTS if n not in values]
    if missing:
        raise IrDropError(f"{path}: no RESISTANCE for {', '.join(missing)}")
    wrong = [n for n, ohm in values.items() if ohm <= 0]
    if wrong:
        raise IrDropError(f"{path}: RESISTANCE of {', '.join(wrong)} is not positive")
    return values


# ---- the ladder --------------------------------------------------------------------------------------
def solve(count, resistors, sinks, grounds):
    """Node voltages (mV) of a resistor network: resistors (a, b, ohm) between nodes 0..count-1,
    a current (mA) leaving the network into each node of sinks, and the nodes in grounds held at 0."""
    g = np.zeros((count, count))
    for a, b, ohm in resistors:
        g[a, a] += 1 / ohm
        g[b, b] += 1 / ohm
        g[a, b] -= 1 / ohm
        g[b, a] -= 1 / ohm
    current = np.zeros(count)
    for node, ma in sinks.items():
        current[node] += ma
    free = [n for n in range(count) if n not in set(grounds)]
    volts = np.zeros(count)
    volts[free] = np.linalg.solve(g[np.ix_(free, free)], current[free])
    return volts


def network(layout, net, ohms, units, unit_ma):
    """The rise (mV) at each unit's source (net VSS) or the drop at its drain (TAIL), {(row, column): mV}."""
    size = lambda name: getattr(layout, name, BEFORE_R38[name])
    layers = size("TRUNK_LAYERS")[net]
    (x0, x1), (a, b) = layout.TRUNK[net], layout.BUS[net]
    trunk = 1 / sum((x1 - x0) / ohms[layer] for layer in layers)        # ohm an um along the trunk
    tap = 0.0 if "Metal2" in layers else ohms["Via2"] / size("TAP_CUTS")[net]
    strip = ohms["Via1"] / (size("STRIP_CUTS") * (2 if net == "VSS" else 1))
    if net == "VSS":
        pins = size("VSS_PINS")
        stack = sum(ohms[layer] / count for layer, count in size("PIN_CUTS").items())
    else:
        pins, stack = [(layout.NROW - 1) * layout.RY + layout.TRK_Y0 + len(layout.TRK) * layout.TRK_P], 0.0
    resistors, sinks, at, grounds = [], {}, {}, [0]                    # node 0: the pins' far side
    count = 1

    def new():
        nonlocal count
        count += 1
        return count - 1

    # the trunk: the pins and the rows' taps in order along y
    points = sorted([(y, "pin") for y in pins] + [(r * layout.RY + (a + b) / 2, r) for r in range(layout.NROW)],
                    key=lambda p: p[0])
    taps, last, last_y = {}, None, None
    for y, what in points:
        if last is not None and y - last_y < 1e-6:
            here = last
        else:
            here = new()
            if last is not None:
                resistors.append((last, here, trunk * (y - last_y)))
        if what != "pin":
            taps[what] = here
        elif stack > 0:
            resistors.append((here, 0, stack))
        else:
            grounds.append(here)
        last, last_y = here, y

    # each row's bus from the trunk's centre past every column, and the units on it
    centre = (x0 + x1) / 2
    for r in range(layout.NROW):
        last, last_x = taps[r], centre
        if tap > 0:
            last = new()
            resistors.append((taps[r], last, tap))
        for c in sorted(range(layout.NCOL), key=lambda c: abs(c * layout.CX - centre)):
            x = c * layout.CX + 0.83                                   # the unit's drain strip
            here = new()
            resistors.append((last, here, ohms["Metal2"] * abs(x - last_x) / (b - a)))
            last, last_x = here, x
            if (r, c) in units:
                at[r, c] = new()
                resistors.append((here, at[r, c], strip))
                sinks[at[r, c]] = unit_ma
    volts = solve(count, resistors, sinks, grounds)
    return {rc: float(volts[n]) for rc, n in at.items()}


def weights(layout, ohms, code, unit_ma, gm_id, gds_id):
    """Each bit's weight error (%) at a code, against the pin and against the diode; the largest
    VSS rise and TAIL drop (mV)."""
    role = layout.assignment()
    bits = {rc: v for rc, v in role.items() if v not in ("D", "R") and code >> v & 1}
    diode = [rc for rc, v in role.items() if v == "R"]
    rise = network(layout, "VSS", ohms, set(bits) | set(diode), unit_ma)
    drop = network(layout, "TAIL", ohms, set(bits), unit_ma)
    reference = sum(rise[rc] for rc in diode) / len(diode)
    rows = {}
    for k in range(5):
        mine = [rc for rc, v in bits.items() if v == k]
        if not mine:
            continue
        error = lambda offset: -100 * sum(gm_id * (rise[rc] - offset) + gds_id * drop[rc] for rc in mine) / 1000 / len(mine)
        rows[k] = (len(mine), error(0.0), error(reference))
    return rows, max(rise.values()), max(drop.values()), reference


def load(path):
    spec = importlib.util.spec_from_file_location("taildac_under_test", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--layout", default=os.path.join(HERE, "taildac.py"), help="the layout script (default: layout/taildac.py)")
    parser.add_argument("--unit-ma", type=float, default=0.277, help="one unit's current, mA (default: ff_hot)")
    parser.add_argument("--gm-id", type=float, default=11.4, help="the unit's gm/Id, 1/V (ip/taildac.sp)")
    parser.add_argument("--gds-id", type=float, default=0.59, help="the unit's gds/Id, 1/V (ip/taildac.sp)")
    parser.add_argument("--lef", help="the technology LEF (default: the kit's)")
    args = parser.parse_args(argv)
    try:
        ohms = read_resistances(args.lef or tech_lef_path())
        layout = load(args.layout)
        print(f"{os.path.relpath(args.layout)}: unit {args.unit_ma} mA, gm/Id {args.gm_id} /V, gds/Id {args.gds_id} /V")
        for code in (16, 31):
            rows, rise, drop, reference = weights(layout, ohms, code, args.unit_ma, args.gm_id, args.gds_id)
            print(f"code {code}: VSS rises up to {rise:.2f} mV (the diode's sources {reference:.2f} mV), "
                  f"TAIL drops up to {drop:.2f} mV")
            print("  bit  units  weight error (%)  against the diode (%)")
            for k, (count, own, relative) in sorted(rows.items(), reverse=True):
                print(f"  {k:<3}  {count:<5}  {own:<+16.2f}  {relative:+.2f}")
    except (IrDropError, CurrentsError, OSError, AttributeError) as error:
        print(f"irdrop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
