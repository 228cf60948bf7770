#!/usr/bin/env python3
"""Merges the fingers of Magic's extraction into multi-finger devices, for simulation.

Magic writes one MOS device per gate finger (a 72-finger pair becomes 72 devices), which triples
the device count of the drawn blocks and the CPU time of every macro bench. The kit's MOS model
takes a device's total width w and its finger count ng, so the fingers of one transistor (same
model, same L, the same gate and bulk nets, and the same two diffusion nets in either order) are
one device of w = sum of the fingers' widths and ng = their count. Magic gives each net's whole
diffusion area and perimeter to one of the fingers on it (the others get 0), so the merged device's
ad/pd and as/ps are the sums over its fingers of the areas and perimeters on its drain net and on
its source net. A device with all four terminals on one net (a shorted dummy) carries nothing and is
left out, as LVS leaves it out. Every other line (capacitances, resistors, MIM capacitors, the
subcircuit's header) is kept as Magic wrote it.

Run: python3 layout/merge_fingers.py build/extracted/CELL.spice build/extracted/merged/CELL.spice
"""
import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(ValueError):
    """The netlist is not one that this merge can read."""


def number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not m:
        raise MergeError(f"not a number: {text!r}")
    return float(m[1]) * _UNITS.get(m[2], 1.0)


def _mos(line):
    """(name, d, g, s, b, model, params) of a MOS line, or None for any other line."""
    w = line.split()
    if len(w) < 6 or not w[0].upper().startswith("X") or w[5].lower() not in MOS:
        return None
    params = {}
    for tok in w[6:]:
        if "=" not in tok:
            raise MergeError(f"unexpected token {tok!r} in {line!r}")
        k, v = tok.split("=", 1)
        params[k.lower()] = v
    for k in ("w", "l"):
        if k not in params:
            raise MergeError(f"no {k}= in {line!r}")
    return w[0], w[1], w[2], w[3], w[4], w[5].lower(), params


def merge(text):
    """The merged netlist text (see the module's docstring)."""
    out, groups, order = [], {}, []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+"):
            raise MergeError("continuation lines are not expected in Magic's netlist")
        dev = _mos(raw)
        if dev is None:
            if raw.strip().lower().startswith(".ends"):
                out.append(("MERGED", None))
            out.append(("LINE", raw))
            continue
        name, d, g, s, b, model, p = dev
        if d == g == s == b:
            continue                                   # a shorted dummy
        if int(float(p.get("ng", "1"))) != 1 or "m" in p:
            raise MergeError(f"{name}: expected single fingers without m=, found {raw!r}")
        key = (model, p["l"], g, b, frozenset((d, s)), p.get("pre_layout"))
        if key not in groups:
            groups[key] = {"d": d, "s": s, "w": 0.0, "ng": 0, "area": {}, "perim": {}, "name": name}
            order.append(key)
        grp = groups[key]
        grp["w"] += number(p["w"])
        grp["ng"] += 1
        for net, a, pe in ((d, "ad", "pd"), (s, "as", "ps")):
            grp["area"][net] = grp["area"].get(net, 0.0) + number(p.get(a, "0"))
            grp["perim"][net] = grp["perim"].get(net, 0.0) + number(p.get(pe, "0"))
    if not any(kind == "MERGED" for kind, _ in out):
        raise MergeError("no .ends line")
    merged = []
    for n, key in enumerate(order):
        model, l, g, b, _, pre = key
        grp = groups[key]
        d, s = grp["d"], grp["s"]
        ad, pd = grp["area"][d], grp["perim"][d]
        a_s, ps = (grp["area"][s], grp["perim"][s]) if s != d else (0.0, 0.0)
        extra = f" pre_layout={pre}" if pre is not None else ""
        merged.append(f"XM{n} {d} {g} {s} {b} {model} w={grp['w'] * 1e6:.6g}u l={l} ng={grp['ng']} "
                      f"ad={ad * 1e12:.6g}p pd={pd * 1e6:.6g}u as={a_s * 1e12:.6g}p ps={ps * 1e6:.6g}u{extra}")
    lines = []
    for kind, raw in out:
        if kind == "MERGED":
            lines += merged
        else:
            lines.append(raw)
    head = ["* Merged by layout/merge_fingers.py from Magic's extraction: one device per transistor",
            "* (its fingers' widths and diffusion areas summed), shorted dummies left out."]
    return "\n".join(head + lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    src, dst = Path(argv[1]), Path(argv[2])
    try:
        text = merge(src.read_text())
    except (OSError, MergeError) as exc:
        print(f"merge_fingers: {exc}", file=sys.stderr)
        return 1
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
