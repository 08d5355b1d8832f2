#!/usr/bin/env python3
"""Write the ac bench's nodeset list: benches/common/starts.inc and the start_nets lines of benches/ac.sp.

Every named net of the whole circuit goes in, from the top level's schematic and
the cells as the ac bench simulates them (the core extracted), except the nets
that a source drives and the nets that the extraction names after their place.
Run by `make starts` after the core's layout changes.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import op  # noqa: E402

TOP_FILES = ["design/lnvga.spice", "design/lna.spice", "design/vva.spice"]
SCHEMATIC_CELLS = ["buffer", "bias", "detector", "mux", "coil"]
EXTRACTED_CELLS = ["lna_core", "vva_core"]
# the fixture's nets in the order of common/fixture.inc, without the source nodes
FIXTURE_NETS = ["vdda_w", "vdda", "vddd_w", "vddd", "vss", "vss_w", "rf_in", "out_p", "out_n", "test"]
# nets that Magic names after their place, which move with every layout change
PLACE_NAME = re.compile(r"^(net_|a_\d|\$)")
# the steering dividers' inner nodes, which the resistors settle at once; a
# planted fault that moves a tap renames them, and a nodeset on a missing net
# stops ngspice
DIVIDER_NODE = re.compile(r"^(ref_\d+|mix_[abc]\d+)$")
PER_LINE = 6


class StartError(Exception):
    pass


def nets(cells, name, prefix, mapping):
    """Internal nets of a subcircuit and everything below it, in netlist order, with flat names."""
    ports, elements = cells[name]
    found = []
    for words in elements:
        terminals = [w for w in words[1:] if "=" not in w]
        model = terminals[-1].lower()
        for terminal in terminals[:-1]:
            net = terminal.lower()
            if net in mapping or net == "0" or PLACE_NAME.match(net) or DIVIDER_NODE.match(net):
                continue
            flat = f"{prefix}{net}"
            if flat not in found:
                found.append(flat)
        if model in cells:
            inner = {p.lower(): mapping.get(t.lower(), f"{prefix}{t.lower()}")
                     for p, t in zip(cells[model][0], terminals[:-1])}
            for flat in nets(cells, model, f"{prefix}{words[0].lower()}.", inner):
                if flat not in found:
                    found.append(flat)
    return found


def start_nets(root=ROOT, schematic=()):
    text = []
    for path in TOP_FILES:
        text.append((root / path).read_text())
    for cell in SCHEMATIC_CELLS + [cell for cell in EXTRACTED_CELLS if cell in schematic]:
        text.append((root / "design" / f"{cell}.spice").read_text())
    for cell in [cell for cell in EXTRACTED_CELLS if cell not in schematic]:
        path = root / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise StartError(f"{path} is missing; run make extract")
        text.append(path.read_text())
    # inline comments, which op.subcircuits leaves on the element lines
    lines = [re.split(r"\s[$;]", line)[0] for line in "\n".join(text).splitlines() if not line.startswith("*")]
    cells = op.subcircuits("\n".join(lines))
    if "lnvga" not in cells:
        raise StartError("no subcircuit lnvga")
    ports = [p.lower() for p in cells["lnvga"][0]]
    # the top level's ports are the fixture's nets under their own names
    mapping = {port: port for port in ports}
    inner = nets(cells, "lnvga", "xdut.", mapping)
    return FIXTURE_NETS + inner


def deck_lines(names):
    lines = []
    for start in range(0, len(names), PER_LINE):
        words = " ".join(names[start:start + PER_LINE])
        lines.append(f"set start_nets = ( {words} )" if start == 0 else f"set start_nets = ( $start_nets {words} )")
    return lines


def starts_text(names, header):
    params = [f"ns{k}=0" for k in range(1, len(names) + 1)]
    lines = header[:]
    lines.append(".param " + " ".join(params[:14]))
    for start in range(14, len(params), 13):
        lines.append("+ " + " ".join(params[start:start + 13]))
    sets = [f"v({name})={{ns{k}}}" for k, name in enumerate(names, 1)]
    lines.append(".nodeset " + " ".join(sets[:4]))
    for start in range(4, len(sets), 4):
        lines.append("+ " + " ".join(sets[start:start + 4]))
    return "\n".join(lines) + "\n"


def main(arguments):
    # --schematic CELL takes a core cell from its schematic, for a run of a configuration without its layout
    schematic = [arguments[i + 1] for i, word in enumerate(arguments[:-1]) if word == "--schematic"]
    try:
        names = start_nets(schematic=schematic)
    except (OSError, StartError) as error:
        print(f"start_nets: {error}", file=sys.stderr)
        return 1
    starts = ROOT / "benches/common/starts.inc"
    header = [line for line in starts.read_text().splitlines() if line.startswith("*")]
    starts.write_text(starts_text(names, header))
    deck = ROOT / "benches/ac.sp"
    old = deck.read_text().splitlines()
    first = next(i for i, line in enumerate(old) if line.startswith("set start_nets"))
    last = max(i for i, line in enumerate(old) if line.startswith("set start_nets"))
    deck.write_text("\n".join(old[:first] + deck_lines(names) + old[last + 1:]) + "\n")
    print(f"{len(names)} nets")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
