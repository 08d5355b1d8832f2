"""lna_core: the combiner around node X, then bias, servo and switch rows below it."""

from kit import GATE_SIDE, TAP, TAP_GAP, Channel, Mos, Size, drop_near, ptap, rppd, split, spread, trunk
from rows import Rows

ROW_GAP = 2.0
WIDE = {"vss": 5.0, "vdda": 4.0, "out": 5.0, "pk2": 3.0, "pk3": 3.0, "x": 0.6, "vp": 1.0, "drain1": 1.0,
        "boost": 1.0}
TRUNK = {"vss": 3.0, "vdda": 3.0, "pk3": 2.0, "out": 2.0}

# Their sources go to a bar and drops rather than to the well or substrate tie,
# because of their current.
STRONG = {"xhdr", "xswd2"}

# Nets that reach node X. The resistors go left of the rows, in the order of the
# combiner above them (M3, M1, M2A, the bias resistors, M2B), and the trunks of
# these nets drop at their combiner device rather than at the left edge, so that
# their buses stay short.
SIGNAL = ("g2b", "g3", "x")
NEAR_RESISTORS = ("xrb3", "xrs1", "xrsen", "xrb2a", "xrd1", "xr3", "xrref", "xrvc", "xrvr", "xrb2b")


def draw(canvas, core, ports):
    def info(name):
        nets, model, params = core[name]
        return {"name": name, "nets": dict(zip("dgsb", nets)), "size": Size(params),
                "kind": "pmos" if "pmos" in model else "nmos"}

    def width_of(net):
        return WIDE.get(net, 0.6)

    channels = []

    # combiner: M3, M1, M2A and M2B with their gates down
    m3, m1, m2a, m2b, mc = (info(name) for name in ("xm3", "xm1", "xm2a", "xm2b", "xmc"))
    x = 6.0
    lower = []
    for item, parts in ((m3, [m3["size"].ng]), (m1, [m1["size"].ng]), (m2a, [m2a["size"].ng]),
                        (m2b, split(m2b["size"].ng, 2))):
        for ng in parts:
            size = item["size"]
            mos = Mos(canvas, "nmos", x, 0.0, size.finger * ng, size.l, ng, gate="bottom")
            lower.append((item, mos))
            x = mos.active.x2 + ROW_GAP
    combiner_right = x
    top = max(mos.active.y2 for _, mos in lower)
    tap_y = top + TAP_GAP
    middle_tap = ptap(canvas, 1.0, tap_y, combiner_right, tap_y + TAP)

    # cascode pieces spread over M2A and M2B
    y_cascode = tap_y + TAP + TAP_GAP
    span_left = lower[2][1].active.x1
    span_right = lower[-1][1].active.x2
    pieces = split(mc["size"].ng, 4)
    widths = [ng * (0.38 + mc["size"].l) + 0.3 for ng in pieces]
    spacing = (span_right - span_left - sum(widths)) / (len(pieces) - 1)
    cascode = []
    x = span_left
    for ng, width in zip(pieces, widths):
        cascode.append(Mos(canvas, "nmos", x, y_cascode, mc["size"].finger * ng, mc["size"].l, ng, gate="top"))
        x += width + spacing

    # channel above the cascode
    upper = Channel(canvas, y_cascode + mc["size"].finger + GATE_SIDE + 0.3, 0.0, 1.0, lazy=True)
    # out keeps 1.5 um from its neighbours, since its drops cross under vc
    upper.bus("vc", width_of("vc"), space=1.5)
    upper.bus("out", width_of("out"), space=1.5)
    upper.bus("pk2", width_of("pk2"))
    channels.append(upper)

    # channel below the combiner for its own nets
    below = Channel(canvas, -GATE_SIDE - 0.3, 0.0, 1.0, step=-1, lazy=True)
    for net in ("g2b", "g2a", "g3", "gate", "boost", "drain1", "x", "vss"):
        below.bus(net, width_of(net))
    channels.append(below)

    # combiner wiring
    tied = []
    for item, mos in lower:
        near, far = mos.halves()
        nets = item["nets"]
        source = mos.hook(mos.sources, *near)
        drain = mos.hook(mos.drains, *far)
        if nets["d"] == "tied":
            tied.append(drain)
        count = max(1, int(source.width / 3.0))
        for x in spread(source.x1 + 0.8, source.x2 - 0.8, count):
            canvas.drop(nets["s"], x, 1.0 if nets["s"] == "vss" else 0.6, source, 2, below[nets["s"]], 4)
        if nets["d"] != "tied":
            for x in spread(drain.x1 + 1.0, drain.x2 - 1.0, max(1, int(drain.width / 4.0))):
                drop_near(canvas, nets["d"], x, 0.6, drain, 2, below[nets["d"]], 4, strict=True)
        drop_near(canvas, nets["g"], mos.gate.xc, 0.4, mos.gate, 1, below[nets["g"]], 4, strict=True)
    canvas.rect("Metal2", tied[0].x1, tied[0].y1, tied[-1].x2, tied[0].y2)
    for mos in cascode:
        near_source, near_gate = mos.halves()
        source = mos.hook(mos.sources, *near_source)
        drain = mos.hook(mos.drains, *near_gate)
        x = source.x1 + 0.8
        while x < source.x2 - 0.5:
            canvas.drop("tied", x, 1.0, source, 2, tied[0], 2)
            x += 2.5
        for x in spread(drain.x1 + 0.8, drain.x2 - 0.8, max(2, int(drain.width / 2.5))):
            drop_near(canvas, "out", x, 1.0, drain, 2, upper["out"], 4)
        drop_near(canvas, "vc", mos.gate.xc, 0.4, mos.gate, 1, upper["vc"], 4)
    drop_near(canvas, "vss", 2.0, 0.6, middle_tap, 1, below["vss"], 4, strict=True)

    # R_d2 above the upper channel, between out and pk2
    size = Size(core["xrd2"][2])
    nets = core["xrd2"][0]
    low, high = rppd(canvas, (span_left + span_right) / 2 - size.w / 2, upper.y + 1.45, size.w, size.l)
    for x in spread(low.x1 + 1.0, low.x2 - 1.0, 6):
        drop_near(canvas, nets[0], x, 1.0, low, 1, upper[nets[0]], 4, strict=True)
    for x in spread(high.x1 + 1.5, high.x2 - 1.5, 5):
        drop_near(canvas, nets[1], x, 1.0, high, 1, upper[nets[1]], 4, strict=True)

    # everything else in rows below, with the resistors beside them
    names = [name for name in core if name not in ("xm3", "xm1", "xm2a", "xm2b", "xmc", "xrd2")]
    names.sort(key=lambda name: NEAR_RESISTORS.index(name) if name in NEAR_RESISTORS else len(NEAR_RESISTORS))
    rows = Rows(canvas, core, names, below.y, 0.0, wide=WIDE, strong=STRONG, apart=SIGNAL,
                resistors_left=True)
    right_edge = max(rows.right_all, combiner_right + 2.0, span_right + 2.0)
    for channel in (upper, below):
        channel.finish(0.0, right_edge)
    rows.finish()
    channels += rows.channels

    # trunks and labels
    holders = {}
    for channel in channels:
        for net, box in channel.buses.items():
            holders.setdefault(net, []).append(box)

    def drops(net, box):
        return [wire.xc for wire, owner in canvas.wires[3] if owner == net and wire.y1 <= box.y2 and box.y1 <= wire.y2]

    for net in SIGNAL:
        others = [x for box in holders[net] if box is not below[net] for x in drops(net, box)]
        if others:
            middle = sum(others) / len(others)
            spot = min(drops(net, below[net]), key=lambda x: abs(x - middle))
            trunk(canvas, net, holders[net], spot, TRUNK.get(net, 0.6))
    start = 3.0
    for net, boxes in holders.items():
        if len(boxes) > 1 and net not in SIGNAL:
            trunk(canvas, net, boxes, start, TRUNK.get(net, 0.6))
            start += 1.5
    for channel in channels:
        channel.trim()
    for net in ports:
        if net not in holders:
            raise ValueError(f"port {net} has no bus")
        box = holders[net][0]
        canvas.label("Metal4", box.x1 + 0.5, box.yc, net)
