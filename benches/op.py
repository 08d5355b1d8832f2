#!/usr/bin/env python3
"""Operating point of every signal-path device, on the schematic or the extracted core.

The extracted core renumbers its devices, so each signal device is found by its
drain, gate and source nets, and every finger drawn for it is probed.
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# block instance under xdut, subcircuit, devices: name, type, drain, gate, source
BLOCKS = [
    ("lna", "xlna.xcore", "lna_core", [
        ("xm1", "n", "drain1", "gate", "x"),
        ("xm3", "n", "boost", "g3", "vss"),
        ("xm2b", "n", "tied", "g2b", "vss"),
        ("xm2a", "n", "tied", "g2a", "vss"),
        ("xmc", "n", "out", "vc", "tied"),
        ("xmp", "p", "boost", "pbias", "vp"),
    ]),
    ("vva", "xvva.xcore", "vva_core", [
        (f"{balun}.{name}", "n", drain, gate, source)
        for balun, positive, negative in (("xba", "outp", "outn"), ("xbb", "outn", "outp"))
        for name, drain, gate, source in (
            ("xm4", negative, "in_ac", f"{balun}.tail4"),
            ("xm5", "vdda", "vb", f"{balun}.tail4"),
            ("xm6", positive, "vb", f"{balun}.tail6"),
            ("xm7", "vdda", "in_ac", f"{balun}.tail6"),
            ("xm8", f"{balun}.tail4", f"tail_{balun[-1]}", f"{balun}.tail_source"),
            ("xm9", f"{balun}.tail6", f"tail_{balun[-1]}", f"{balun}.tail_source"),
        )
    ] + [
        ("xmtt", "n", "steer_tail", "mirror_gate", "steer_switch"),
        ("xmqa", "n", "steer_drain_a", "vref_steer", "steer_a"),
        ("xmqb", "n", "steer_drain_b", "vctrl_mix", "steer_b"),
        ("xmaa", "p", "tail_a", "steer_drain_a", "vdp"),
        ("xmbb", "p", "tail_b", "steer_drain_b", "copy_source_b"),
    ]),
    ("buffer", "xbuf", "buffer", [
        ("xfp", "n", "vdda", "gp", "outp"),
        ("xfn", "n", "vdda", "gn", "outn"),
        ("xtp", "n", "outp", "vg", "tsp"),
        ("xtn", "n", "outn", "vg", "tsn"),
    ]),
]
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
# vctrl as a fraction of vdda and the devices that do not count there
# Balun B and its side of the steering are off at vctrl 0. Past the null the
# clamp holds f by taking MQB into triode, so the steering pair counts at the
# null (vdda / 2), and the baluns also far past it.
B_SIDE = ("xbb.", "xmqb", "xmbb")
SETTINGS = [(0.0, B_SIDE), (0.5, ()), (0.85, ("xmqb",))]


class OpError(Exception):
    pass


def norm(net):
    return net.lower().replace(".", "_").replace("/", "_")


def subcircuits(text):
    """Subcircuits of a netlist: name -> (ports, element lines)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = found.setdefault(words[1].lower(), (ports, []))
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            current[1].append(words)
    return found


def flatten(cells, name, prefix="", nets=None):
    """Transistors of a subcircuit, as (path, model, drain, gate, source) with flat net names."""
    ports, elements = cells[name]
    nets = nets or {port.lower(): port.lower() for port in ports}
    devices = []
    for words in elements:
        terminals = [w for w in words[1:] if "=" not in w]
        model = terminals[-1].lower()
        terminals = terminals[:-1]
        local = [nets.get(t.lower(), norm(prefix + t)) for t in terminals]
        path = f"{prefix}{words[0].lower()}"
        if model in MODELS.values():
            devices.append((path, model, local[0], local[1], local[2]))
        elif model in cells:
            inner = {p.lower(): net for p, net in zip(cells[model][0], local)}
            devices += flatten(cells, model, f"{path}.", inner)
    return devices


def find(devices, kind, drain, gate, source):
    want = {norm(drain), norm(source)}
    return [path for path, model, d, g, s in devices
            if model == MODELS[kind] and norm(g) == norm(gate) and {norm(d), norm(s)} == want]


def probes(netlist_text):
    cells = subcircuits(netlist_text)
    plan = []
    for block, instance, cell, table in BLOCKS:
        if cell not in cells:
            raise OpError(f"no subcircuit {cell} in the netlist")
        devices = flatten(cells, cell)
        for name, kind, drain, gate, source in table:
            paths = find(devices, kind, drain, gate, source)
            if not paths:
                raise OpError(f"{block} {name}: no {MODELS[kind]} from {drain} to {source} with gate {gate}")
            plan.append((block, name, kind, [f"{instance}.{path}" for path in paths]))
    return plan


def deck(plan, header, netlist, root, vdd):
    text = [f"LNVGA operating point of the signal devices\n.include {header}\n.include {netlist}\n"
            f".include {root}/design/lnvga.spice",
            f".include {root}/benches/common/fixture.inc\n.include {root}/benches/common/static_on.inc",
            "vsrc src 0 dc 0\nvvc vctrl 0 dc 0\n.control\nset num_threads=1"]
    # the balun tails, read at every setting for f = I_B / (I_A + I_B)
    tails = {}
    for block, name, kind, paths in plan:
        if block == "vva" and name.split(".")[-1] in ("xm8", "xm9"):
            tails.setdefault(name.split(".")[0], []).extend(paths)
    sums = [" + ".join(f"abs(@n.xdut.{path}.n{MODELS['n']}[ids])" for path in tails.get(balun, []))
            for balun in ("xba", "xbb")]
    for fraction, skip in SETTINGS:
        vctrl = round(fraction * vdd, 4)
        text.append(f"alter vvc dc = {vctrl}\nop")
        for block, name, kind, paths in plan:
            if name.startswith(skip):
                continue
            sign = "" if kind == "n" else "abs"
            for index, path in enumerate(paths):
                device = f"@n.xdut.{path}.n{MODELS[kind]}"
                text.append(f"let ov = {sign}({device}[vgs]) - {sign}({device}[vth])\n"
                            f"let sat = {sign}({device}[vds]) - {sign}({device}[vdss])\n"
                            f"let id = abs({device}[ids])\n"
                            f'echo "device {vctrl} {block} {name} {index} $&ov $&sat $&id"')
        if all(sums):
            text.append(f"let tail_a = {sums[0]}\nlet tail_b = {sums[1]}\n"
                        f'echo "tails {fraction} $&tail_a $&tail_b"')
        text.append("destroy all")
    text.append(".endc\n.end\n")
    return "\n".join(text)


def margins(log, plan, settings=SETTINGS):
    """Smallest V_DS - V_dsat of each block in mV, and the device report, from the run log."""
    rows = re.findall(r"^device (\S+) (\S+) (\S+) (\d+) (\S+) (\S+) (\S+)$", log, re.M)
    expected = sum(len(paths) for vctrl, skip in settings
                   for block, name, kind, paths in plan if not name.startswith(skip))
    if len(rows) != expected:
        raise OpError(f"{len(rows)} device lines in the log, {expected} expected")
    worst, report = {}, {}
    for vctrl, block, name, _, overdrive, saturation, current in rows:
        try:
            overdrive, saturation, current = float(overdrive), float(saturation), float(current)
        except ValueError:
            raise OpError(f"unreadable figures for {block} {name}") from None
        if not all(math.isfinite(x) for x in (overdrive, saturation, current)):
            raise OpError(f"no operating point for {block} {name}")
        worst[block] = min(worst.get(block, 1e9), saturation * 1e3)
        key = (vctrl, block, name)
        old = report.get(key, (1e9, 1e9, 0.0))
        report[key] = (min(old[0], overdrive), min(old[1], saturation), old[2] + current)
    return worst, report


def steering(log, settings=SETTINGS):
    """f = I_B / (I_A + I_B) from the balun tails, by vctrl as a fraction of vdda."""
    rows = re.findall(r"^tails (\S+) (\S+) (\S+)$", log, re.M)
    if len(rows) != len(settings):
        raise OpError(f"{len(rows)} tail lines in the log, {len(settings)} expected")
    found = {}
    for fraction, tail_a, tail_b in rows:
        try:
            tail_a, tail_b = float(tail_a), float(tail_b)
        except ValueError:
            raise OpError(f"unreadable tail currents at {fraction} vdda") from None
        if not (math.isfinite(tail_a) and math.isfinite(tail_b)) or tail_a + tail_b <= 0:
            raise OpError(f"no tail currents at {fraction} vdda")
        found[float(fraction)] = tail_b / (tail_a + tail_b)
    return found


def main():
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        plan = probes(Path(netlist).read_text())
        vdd = float(os.environ["SIGNOFF_VDD"])
        text = measure.run_ngspice(work, "op", deck(plan, header, netlist, root, vdd))
        worst, report = margins(text, plan)
        shares = steering(text)
    except (OSError, OpError, measure.MeasureError) as error:
        print(f"op: {error}", file=sys.stderr)
        return 1

    print("vctrl block device: V_GS - V_th (mV), V_DS - V_dsat (mV), I_D (uA)")
    for (vctrl, block, name), (overdrive, saturation, current) in report.items():
        flag = "  below 50 mV" if saturation < 0.05 else ""
        print(f"{vctrl} {block} {name}: {overdrive * 1e3:.1f} {saturation * 1e3:.1f} {current * 1e6:.1f}{flag}")
    for block in ("lna", "vva", "buffer"):
        print(f"{block}_margin_mv = {worst[block]:.3f}")
    print(f"sat_margin_min_mv = {min(worst.values()):.3f}")
    for fraction, name in ((0.0, "steer_f0"), (0.5, "steer_f_null"), (0.85, "steer_f_far")):
        print(f"{name} = {shares[fraction]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
