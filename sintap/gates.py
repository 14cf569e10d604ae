"""The flow's gate netlist as the kit's cells in transistors: 6_final.v -> a SPICE subcircuit.

Writes `sar_gates`, with the pins of the SAR's d_cosim wrapper (benches/sar_cosim.inc):
    CLK EN DEC C4 C3 C2 C1 C0 DONE FAIL VDDL VSS
Each instance of 6_final.v becomes an X line of the kit's cell (sg13g2_stdcell.spice gives the
pin order; the cells' VDD is VDDL). Fill and tap cells, which hold no devices, are skipped; the tie
cell is kept. With --spef, each net gets the routed wire capacitance of the flow's extraction
(6_final.spef, the net's total) as one kit cparasitic to VSS: coupling to other nets is lumped
to VSS too.

    python3 -m sintap.gates NETLIST.v CELLS.spice --spef NET.spef --out build/flow/sar_cal_gates.sp
"""

import argparse
import re
import sys
from pathlib import Path

SUBCKT = "sar_gates"
# wrapper pin -> the module's port bit
PINS = [("CLK", "clk"), ("EN", "en"), ("DEC", "dec"), ("C4", "code[4]"), ("C3", "code[3]"),
        ("C2", "code[2]"), ("C1", "code[1]"), ("C0", "code[0]"), ("DONE", "done"), ("FAIL", "fail")]
SUPPLY = {"VDD": "VDDL", "VSS": "VSS"}
SKIP = re.compile(r"^sg13g2_(fill|tap)\w*$")


class GatesError(ValueError):
    pass


# ---- Verilog (the flow's structural netlist: wires, ports, cell instances) ----------------------

_TOKEN = re.compile(r"\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|\S")


def _tokens(text):
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    for tok in _TOKEN.findall(text):
        yield tok[1:-1] if tok.startswith("\\") else tok


def parse_verilog(text):
    """(module name, {port: (direction, [bits])}, [(cell, instance, {pin: net})]) of one module."""
    toks = list(_tokens(text))
    if toks.count("module") != 1:
        raise GatesError("expected exactly one module in the gate netlist")
    pos = toks.index("module")
    name = toks[pos + 1]
    end = toks.index(";", pos)
    order = [t for t in toks[pos + 2:end] if t not in "(),"]
    ports, insts = {}, []
    i = end + 1

    def expect(tok):
        nonlocal i
        if toks[i] != tok:
            raise GatesError(f"expected '{tok}', found '{toks[i]}' in the gate netlist")
        i += 1

    def net_ref():
        nonlocal i
        base = toks[i]
        i += 1
        if re.match(r"\d+'", base):
            raise GatesError(f"constant {base} on a pin: the flow should tie it with a tie cell")
        if toks[i] == "[":
            bit = toks[i + 1]
            if toks[i + 2] != "]" or not bit.isdigit():
                raise GatesError(f"bus slice {base}[{bit}...] on a pin is not supported")
            i += 3
            return f"{base}[{bit}]"
        return base

    while i < len(toks):
        tok = toks[i]
        if tok == "endmodule":
            break
        if tok in ("input", "output", "inout", "wire"):
            i += 1
            rng = None
            if toks[i] == "[":
                msb, lsb = int(toks[i + 1]), int(toks[i + 3])
                if toks[i + 2] != ":" or toks[i + 4] != "]":
                    raise GatesError("garbled range in the gate netlist")
                rng = (msb, lsb)
                i += 5
            names = []
            while toks[i] != ";":
                if toks[i] != ",":
                    names.append(toks[i])
                i += 1
            i += 1
            if tok != "wire":
                for n in names:
                    bits = [f"{n}[{b}]" for b in _span(*rng)] if rng else [n]
                    ports[n] = (tok, bits)
            continue
        if tok == "assign":
            raise GatesError("assign in the gate netlist is not supported (expected cells only)")
        # a cell instance: CELL NAME ( .PIN(NET), ... );
        cell, inst = tok, toks[i + 1]
        i += 2
        expect("(")
        conns = {}
        while toks[i] != ")":
            if toks[i] == ",":
                i += 1
                continue
            expect(".")
            pin = toks[i]
            i += 1
            expect("(")
            if toks[i] == ")":
                conns[pin] = None
            else:
                conns[pin] = net_ref()
            expect(")")
        i += 1
        expect(";")
        insts.append((cell, inst, conns))
    else:
        raise GatesError("no endmodule in the gate netlist")
    if set(order) != set(ports):
        raise GatesError(f"port list {order} does not match the declarations {sorted(ports)}")
    return name, ports, insts


def _span(msb, lsb):
    step = -1 if msb >= lsb else 1
    return range(msb, lsb + step, step)


# ---- the kit's cells: subcircuit pin orders ----------------------------------------------------

def parse_cells(text):
    """{cell: [pins]} and the set of cells that hold devices, from the kit's stdcell SPICE."""
    pins, devices, cur = {}, set(), None
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            cur = words[1]
            pins[cur] = [w for w in words[2:] if "=" not in w]
        elif key == ".ends":
            cur = None
        elif cur and key[0] in "xmrcd":
            devices.add(cur)
    if not pins:
        raise GatesError("no .subckt in the cells' SPICE")
    return pins, devices


# ---- SPEF: each net's total capacitance --------------------------------------------------------

def parse_spef(text):
    """{net name with SPEF escapes removed: total capacitance in farad}."""
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(PF|FF|NF|F)\s*$", text, re.M)
    if not unit:
        raise GatesError("SPEF has no *C_UNIT line")
    scale = float(unit.group(1)) * {"F": 1.0, "NF": 1e-9, "PF": 1e-12, "FF": 1e-15}[unit.group(2)]
    names = {}
    block = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*(?!\d)|\Z)", text, re.M | re.S)
    if block:
        for line in block.group(1).splitlines():
            m = re.match(r"^(\*\d+)\s+(\S+)\s*$", line)
            if m:
                names[m.group(1)] = m.group(2)
    caps = {}
    for m in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.M):
        ref, cap = m.group(1), m.group(2)
        net = names.get(ref, ref)
        if ref.startswith("*") and ref not in names:
            raise GatesError(f"SPEF net {ref} is not in the name map")
        try:
            value = float(cap) * scale
        except ValueError:
            raise GatesError(f"SPEF net {net}: capacitance '{cap}' is not a number") from None
        if value < 0:
            raise GatesError(f"SPEF net {net}: negative capacitance {cap}")
        caps[net.replace("\\", "")] = value
    if not caps:
        raise GatesError("SPEF has no *D_NET")
    return caps


# ---- the subcircuit ----------------------------------------------------------------------------

def build(verilog, cells_spice, spef=None, source="6_final.v"):
    """The subcircuit's text and a summary {cells, skipped, transistors, wire_c_f}."""
    _, ports, insts = parse_verilog(verilog)
    pins, devices = parse_cells(cells_spice)
    port_bits = {bit: d for d, bits in ports.values() for bit in bits}
    node = {}
    for pin, bit in PINS:
        if bit not in port_bits:
            raise GatesError(f"the gate netlist has no port {bit} for pin {pin}")
        node[bit] = pin
    if set(port_bits) - set(node):
        raise GatesError(f"ports without a wrapper pin: {sorted(set(port_bits) - set(node))}")
    used = {p.lower() for p in list(SUPPLY.values()) + [p for p, _ in PINS]}

    def spice_node(net):
        if net not in node:
            base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)
            cand, k = base, 1
            while cand.lower() in used:
                k += 1
                cand = f"{base}_{k}"
            used.add(cand.lower())
            node[net] = cand
        return node[net]

    lines, skipped, count, drivers = [], 0, {}, set()
    insts_used = set()
    for cell, inst, conns in insts:
        if cell not in pins:
            raise GatesError(f"cell {cell} ({inst}) is not in the kit's SPICE")
        if SKIP.match(cell) or cell not in devices:
            skipped += 1
            continue
        name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", inst)
        while name.lower() in insts_used:
            name += "_"
        insts_used.add(name.lower())
        unknown = set(conns) - set(pins[cell])
        if unknown:
            raise GatesError(f"{inst}: pins {sorted(unknown)} are not pins of {cell}")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif conns.get(pin) is not None:
                nodes.append(spice_node(conns[pin]))
                drivers.add(conns[pin])
            else:
                # an output the flow leaves open (e.g. a tie cell's unused side): its own node
                nodes.append(spice_node(f"{inst}/{pin}"))
        lines.append(f"{name} {' '.join(nodes)} {cell}")
        count[cell] = count.get(cell, 0) + 1
    if not lines:
        raise GatesError("the gate netlist has no cell with devices")
    for bit in node.copy():
        if bit in port_bits and bit not in drivers:
            raise GatesError(f"port {bit} is connected to no cell")
    caps, wire_c = [], 0.0
    if spef is not None:
        spef_caps = parse_spef(spef)
        for net, c in sorted(spef_caps.items()):
            if net not in node:
                raise GatesError(f"SPEF net {net} is not a net of the gate netlist")
            if c > 0:
                caps.append(f"xc_{spice_node(net)} {spice_node(net)} VSS cparasitic c={c:.4e}")
                wire_c += c
    transistors = sum(n * _devices_in(cells_spice, cell) for cell, n in count.items())
    head = [f"* {SUBCKT}: the SAR's gate netlist ({source}) as the kit's cells in transistors",
            f"* generated by sintap/gates.py: {sum(count.values())} cells ({transistors} MOS), "
            f"{skipped} without devices skipped"]
    if spef is not None:
        head.append(f"* routed wire capacitance from the flow's extraction: {len(caps)} nets, "
                    f"{wire_c * 1e15:.1f} fF in all, lumped to VSS")
    text = "\n".join(head + [f".subckt {SUBCKT} {' '.join(p for p, _ in PINS)} VDDL VSS"]
                     + lines + caps + [f".ends {SUBCKT}", ""])
    return text, {"cells": sum(count.values()), "skipped": skipped, "transistors": transistors,
                  "wire_c_f": wire_c, "nets_c": len(caps)}


def _devices_in(text, cell):
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    return sum(1 for line in m.group(0).splitlines()[1:] if line[:1].lower() in "xm")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", type=Path)
    ap.add_argument("cells", type=Path)
    ap.add_argument("--spef", type=Path)
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    try:
        text, info = build(a.netlist.read_text(), a.cells.read_text(),
                           a.spef.read_text() if a.spef else None, source=a.netlist.name)
    except (OSError, GatesError) as err:
        print(f"gates: {err}", file=sys.stderr)
        return 1
    a.out.parent.mkdir(parents=True, exist_ok=True)
    tmp = a.out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(a.out)
    print(f"gates: {a.out}: {info['cells']} cells, {info['transistors']} MOS, {info['skipped']} skipped, "
          f"wire C {info['wire_c_f'] * 1e15:.1f} fF on {info['nets_c']} nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
