"""merge -- Magic's flat extraction with its parallel MOS devices merged, for the simulations.

    python3 layout/merge.py build/extracted/taildac.spice build/extracted/taildac_merged.spice

Magic writes each drawn finger of the tail DAC as its own device: 162 MOS instances, of which 84
are the units' fingers between the same three nets (TAIL, one bit's gate line, VSS). Every row
that holds the DAC then evaluates each finger on every time step, and the whole-circuit run
doubles in time. Devices of one kit model, one W and L, on the same gate, bulk and (unordered)
drain/source nets are the same device in parallel, so this writes them as one instance with
m = their count; the kit's MOS subcircuits pass m to the model as mult, and scale their mismatch
by 1/sqrt(m), so one draw of an m-device stands for m independent fingers. Drain and source are
put in one order (the nets sorted), each finger's junction areas and perimeters go with its own
drain or source, and the merged device carries their mean. A device whose four terminals are one
net (a shorted dummy) carries no current and is dropped. Every other line, each extracted
capacitance and resistor among them, is copied unchanged. This is Magic's "ext2spice merge" done
on its flat netlist; the signoff run still matches the result against the schematic.

A line that can't be read (a MOS instance without its four nets and W and L, a continuation line
inside an instance, a missing .subckt) is an error, never a guess.
"""
from __future__ import annotations

import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREA_KEYS = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(Exception):
    pass


def number(text: str) -> float:
    """A SPICE number with its scale suffix (1.9p, 10.38u, 0.33925n)."""
    low = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if low.endswith(suffix):
            return float(low[: -len(suffix)]) * SUFFIX[suffix]
    return float(low)


def parse_mos(line: str, lineno: int):
    """(name, d, g, s, b, model, params) of a MOS instance line, params in their order."""
    words = line.split()
    if len(words) < 6:
        raise MergeError(f"line {lineno}: a MOS instance needs four nets and a model: {line!r}")
    name, d, g, s, b, model = words[:6]
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"line {lineno}: unreadable parameter {word!r} in {line!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"line {lineno}: MOS instance without {key}: {line!r}")
    return name, d, g, s, b, model, params


def merge(text: str) -> tuple[str, dict]:
    """The netlist with parallel MOS devices merged; and counts of what was done."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt line: not a flat extracted netlist")
    groups: "OrderedDict[tuple, dict]" = OrderedDict()
    out: list[str] = []
    counts = {"mos_in": 0, "mos_out": 0, "dropped": 0}
    last_was_mos = False
    for lineno, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0].startswith("+") and last_was_mos:
            raise MergeError(f"line {lineno}: continuation of a MOS instance is not handled")
        if words and not words[0].startswith("*"):
            last_was_mos = False
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS_MODELS:
            last_was_mos = True
            name, d, g, s, b, model, params = parse_mos(line, lineno)
            counts["mos_in"] += 1
            if d == g == s == b:
                counts["dropped"] += 1
                continue
            mult = float(params.pop("m", "1"))
            if mult != int(mult) or mult < 1:
                raise MergeError(f"line {lineno}: m={mult} is not a whole count")
            swap = s < d
            if swap:
                d, s = s, d
                for a, b_ in (("ad", "as"), ("pd", "ps")):
                    if (a in params) != (b_ in params):
                        raise MergeError(f"line {lineno}: {a} without {b_} (or the reverse): {line!r}")
                    if a in params:
                        params[a], params[b_] = params[b_], params[a]
            rest = tuple((k, v) for k, v in params.items() if k not in AREA_KEYS)
            key = (model, d, g, s, b, rest)
            group = groups.get(key)
            if group is None:
                group = {"name": name, "m": 0, "sums": {k: 0.0 for k in AREA_KEYS},
                         "has": [k for k in AREA_KEYS if k in params]}
                groups[key] = group
                out.append(("MOS", key))
            group["m"] += int(mult)
            for k in AREA_KEYS:
                if k in params:
                    group["sums"][k] += number(params[k]) * mult
            continue
        out.append(line)
    text_out = []
    for item in out:
        if isinstance(item, tuple):
            model, d, g, s, b, rest = item[1]
            group = groups[item[1]]
            m = group["m"]
            words = [group["name"], d, g, s, b, model]
            words += [f"{k}={v}" for k, v in rest]
            words += [f"{k}={group['sums'][k] / m:.6g}" for k in group["has"]]
            words.append(f"m={m}")
            text_out.append(" ".join(words))
            counts["mos_out"] += 1
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", counts


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: python3 layout/merge.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source) as handle:
            text = handle.read()
        merged, counts = merge(text)
    except (OSError, MergeError, ValueError) as error:
        print(f"merge: {source}: {error}", file=sys.stderr)
        return 1
    header = (f"* Generated by layout/merge.py from {source} (do not edit): parallel MOS devices merged"
              f" with m, shorted dummies dropped; {counts['mos_in']} MOS instances in,"
              f" {counts['mos_out']} out, {counts['dropped']} dropped\n")
    with open(target, "w") as handle:
        handle.write(header + merged)
    print(f"merge: {target}: {counts['mos_in']} MOS instances -> {counts['mos_out']}"
          f" ({counts['dropped']} shorted dummies dropped)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
