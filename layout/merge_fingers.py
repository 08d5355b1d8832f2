#!/usr/bin/env python3
"""Merge the parallel gate fingers of an extracted netlist into one instance each.

Magic extracts every gate finger as its own transistor, which makes the drawn
core some twenty times slower to simulate than its schematic. Fingers of one
type, width and length that share gate, bulk and the pair of drain and source
nets become one instance with m set to their count and the mean junction
areas and perimeters (a finger drawn the other way round gives its drain to
the merged source). The kit's model multiplies such an instance exactly, and
its mismatch scales with m times the gate area. A merge into ng fingers is not
used, because with pre_layout=0 the kit divides the gate fringe by ng. Every
other line is kept as it is. A transistor that already has m, or any parameter
besides its sizes, ng=1 and pre_layout=0, stops the merge with an error.

Usage: merge_fingers.py EXTRACTED.spice > MERGED.spice
"""

import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
KNOWN = {"w", "l", "ad", "as", "pd", "ps", "ng", "pre_layout"}


class MergeError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse(line):
    words = line.split()
    terminals = [w for w in words[1:] if "=" not in w]
    pairs = [w.split("=", 1) for w in words[1:] if "=" in w]
    params = {key.lower(): text for key, text in pairs}
    if len(terminals) != 5:
        raise MergeError(f"transistor without four nets and a model: {line}")
    if len(params) != len(pairs):
        raise MergeError(f"transistor with a parameter given twice: {line}")
    # The merged line sets m itself and writes only the sizes, so anything else would be lost.
    if "m" in params:
        raise MergeError(f"transistor with m= already: {line}")
    if unknown := sorted(set(params) - KNOWN):
        raise MergeError(f"transistor with {', '.join(unknown)}, which the merge does not carry: {line}")
    drain, gate, source, bulk, model = terminals
    try:
        sizes = {key: value(params[key]) for key in ("w", "l", "ad", "as", "pd", "ps")}
    except KeyError as missing:
        raise MergeError(f"transistor without {missing}: {line}") from None
    if value(params.get("ng", "1")) != 1:
        raise MergeError(f"transistor with more than one finger already: {line}")
    if params.get("pre_layout", "0") != "0":
        raise MergeError(f"transistor with pre_layout other than 0: {line}")
    return drain, gate, source, bulk, model, sizes


def merge(lines):
    out, devices, order = [], {}, []
    inside = after_transistor = False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = True
        if head.startswith("+") and after_transistor:
            raise MergeError(f"continued transistor line, which the merge does not read: {line}")
        after_transistor = False
        if inside and head.startswith("x") and len(words) > 5 and any(w in MOS for w in words):
            after_transistor = True
            drain, gate, source, bulk, model, sizes = parse(line)
            key = (model, gate, bulk, frozenset((drain, source)), round(sizes["w"], 12), round(sizes["l"], 12))
            if key not in devices:
                devices[key] = {"name": words[0], "drain": drain, "source": source, "m": 0,
                                "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                order.append(key)
                out.append(key)
            merged = devices[key]
            same = drain == merged["drain"]
            merged["m"] += 1
            merged["ad"] += sizes["ad"] if same else sizes["as"]
            merged["as"] += sizes["as"] if same else sizes["ad"]
            merged["pd"] += sizes["pd"] if same else sizes["ps"]
            merged["ps"] += sizes["ps"] if same else sizes["pd"]
            continue
        if head == ".ends":
            inside = False
        out.append(line)
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, gate, bulk, _, width, length = item
            d = devices[item]
            m = d["m"]
            text.append(f"{d['name']} {d['drain']} {gate} {d['source']} {bulk} {model} w={width * 1e6:.6g}u "
                        f"l={length * 1e6:.6g}u m={m} ad={d['ad'] / m * 1e12:.6g}p as={d['as'] / m * 1e12:.6g}p "
                        f"pd={d['pd'] / m * 1e6:.6g}u ps={d['ps'] / m * 1e6:.6g}u pre_layout=0")
        else:
            text.append(item)
    return text


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{argv[1]}: no subcircuit")
        merged = merge(lines)
        print("* fingers merged by layout/merge_fingers.py")
        print("\n".join(merged))
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
