"""vva_core: both baluns in one common-centroid array, their bias, steering pair and loads."""

from kit import GAP, GATE_SIDE, TAP, TAP_GAP, Channel, Mos, Size, drop_near, ptap, row, rppd, split, trunk
from rows import Rows
import steer

COLUMN_GAP = 1.2
CLEAR = 0.4
SIGNAL_SPACE = 1.5
TAIL_BUS = 0.5
BLOCK_SIDE = 2.0


def dummy(canvas, kind, x, y, finger, l, gate, far_tap, tap_column):
    """Two dummy fingers tied to the substrate tie: strips into the far tap strip, gate to the tap column."""
    device = Mos(canvas, kind, x, y, finger * 2, l, 2, gate=gate)
    for strip in device.strips:
        if far_tap.yc > device.active.yc:
            canvas.rect("Metal1", strip.x1, strip.y1, strip.x2, far_tap.y1 + 0.1)
        else:
            canvas.rect("Metal1", strip.x1, far_tap.y2 - 0.1, strip.x2, strip.y2)
    bar = device.gate
    canvas.rect("Metal1", min(bar.x1, tap_column.x1), bar.y1, max(bar.x2, tap_column.x2), bar.y2)
    return device


def draw(canvas, balun, core, ports):
    """Draw vva_core; balun and core are the instance tables of the two subcircuits."""
    m4, m5, m6, m7 = (Size(balun[name][2]) for name in ("xm4", "xm5", "xm6", "xm7"))
    m8, m9, ms = (Size(balun[name][2]) for name in ("xm8", "xm9", "xms"))
    pair_finger, pair_l = m4.finger, m4.l
    for size in (m5, m6, m7):
        if size.finger != pair_finger or size.l != pair_l:
            raise ValueError("M4 to M7 must share finger width and length")
    if m8.finger != m9.finger or m8.l != m9.l:
        raise ValueError("M8 and M9 must share finger width and length")
    tail_finger, tail_l = m8.finger, m8.l

    # finger counts per PCell
    parts = {
        "4": (split(m5.ng, 6), split(m4.ng, 4)),
        "6": (split(m7.ng, 6), split(m6.ng, 4)),
    }
    tail_parts = {"4": split(m8.ng, 2), "6": split(m9.ng, 2)}
    switch_parts = split(ms.ng, 4)

    upper = ["A4", "B6", "A6", "B4"]
    lower = ["B4", "A6", "B6", "A4"]
    seen = {}

    def nets(pair):
        balun_name, kind = pair[0], pair[1]
        if kind == "4":
            out = "outn" if balun_name == "A" else "outp"
            inner_gate, outer_gate = "in_ac", "vb"
        else:
            out = "outp" if balun_name == "A" else "outn"
            inner_gate, outer_gate = "vb", "in_ac"
        return {
            "outer": ("vdda", outer_gate), "inner": (out, inner_gate),
            "tail": f"tail{kind}_{balun_name}", "source": f"ts_{balun_name}",
            "bias": "tail_a" if balun_name == "A" else "tail_b",
        }

    def slice_parts(pair):
        count = seen.get(pair, 0)
        seen[pair] = count + 1
        outer, inner = parts[pair[1]]
        return [outer[3 * count], inner[2 * count], outer[3 * count + 1], inner[2 * count + 1], outer[3 * count + 2]], \
            tail_parts[pair[1]][count]

    switches_used = {"A": 0, "B": 0}

    def switch_part(balun_name):
        count = switches_used[balun_name]
        switches_used[balun_name] = count + 1
        return switch_parts[count]

    # column pitch from the widest of slice, tail unit and switch pair
    def width(ng, l):
        return ng * (0.38 + l) + 0.3

    slice_width = max(sum(width(ng, pair_l) for ng in outer[:3]) + sum(width(ng, pair_l) for ng in inner[:2])
                      for outer, inner in parts.values()) + 4 * GAP
    tail_width = max(width(max(counts), tail_l) for counts in tail_parts.values())
    switch_width = 2 * width(max(switch_parts), ms.l) + GAP
    pitch = max(slice_width, tail_width, switch_width) + COLUMN_GAP

    dummy_width = {"pair": width(2, pair_l), "tail": width(2, tail_l), "switch": width(2, ms.l)}
    left_tap = 0.0
    first = left_tap + TAP + TAP_GAP + max(dummy_width.values()) + GAP
    columns = [first + i * pitch for i in range(4)]
    last = columns[-1] + pitch - COLUMN_GAP
    right_tap = last + GAP + max(dummy_width.values()) + TAP_GAP

    # rows, bottom up
    y_pair2 = 0.0
    y_t1 = y_pair2 + pair_finger + TAP_GAP
    y_tail2 = y_t1 + TAP + TAP_GAP
    y_gate_t2 = y_tail2 + tail_finger + GATE_SIDE
    y_t2 = y_gate_t2 + TAP_GAP
    # The tail buses only tie the two units of each tail node together and carry
    # little current, so they are narrow.
    c3 = Channel(canvas, y_t2, left_tap, right_tap + TAP, lazy=True)
    tail_nets = ("tail4_A", "tail6_A", "tail4_B", "tail6_B")
    for net in tail_nets:
        c3.bus(net, TAIL_BUS)
    c3.bus("ts_A", 2.0)
    c3.bus("ts_B", 2.0)
    c3.bus("tail_a", 0.8)
    c3.bus("tail_b", 0.8)
    c3.finish(left_tap, right_tap + TAP)
    y_ms = max(c3.y, y_t2 + TAP + TAP_GAP)
    y_t3 = y_ms + ms.finger + GATE_SIDE + TAP_GAP
    c2 = Channel(canvas, y_ms + ms.finger + GATE_SIDE, left_tap, right_tap + TAP, lazy=True)
    c2.bus("tail_enable", 0.8)
    c2.bus("vss", 8.0)
    c2.bus("ts_A", 2.0)
    c2.bus("ts_B", 2.0)
    c2.bus("tail_a", 0.8)
    c2.bus("tail_b", 0.8)
    for net in tail_nets:
        c2.bus(net, TAIL_BUS)
    c2.finish(left_tap, right_tap + TAP)
    y_tail1 = max(c2.y, y_t3 + TAP + TAP_GAP) + GATE_SIDE
    y_t4 = y_tail1 + tail_finger + TAP_GAP
    y_pair1 = y_t4 + TAP + TAP_GAP
    y_t5 = y_pair1 + pair_finger + GATE_SIDE + TAP_GAP
    y_t0 = y_pair2 - GATE_SIDE - TAP_GAP - TAP

    # substrate ties: strips between rows and a column at each end
    taps = {}
    for name, y in (("t0", y_t0), ("t1", y_t1), ("t2", y_t2), ("t3", y_t3), ("t4", y_t4), ("t5", y_t5)):
        taps[name] = ptap(canvas, left_tap + TAP, y, right_tap, y + TAP)
    tap_left = ptap(canvas, left_tap, y_t0, left_tap + TAP, y_t5 + TAP)
    tap_right = ptap(canvas, right_tap, y_t0, right_tap + TAP, y_t5 + TAP)
    for tap in taps.values():
        canvas.rect("Metal1", tap_left.x1, tap.y1, tap_right.x2, tap.y2)

    # dummies at the row ends
    rows = (("pair", "nmos", y_pair2, pair_finger, pair_l, "bottom", taps["t1"]),
            ("tail", "nmos", y_tail2, tail_finger, tail_l, "top", taps["t1"]),
            ("switch", "nmos", y_ms, ms.finger, ms.l, "top", taps["t2"]),
            ("tail", "nmos", y_tail1, tail_finger, tail_l, "bottom", taps["t4"]),
            ("pair", "nmos", y_pair1, pair_finger, pair_l, "top", taps["t4"]))
    for key, kind, y, finger, l, gate, far in rows:
        dummy(canvas, kind, columns[0] - GAP - dummy_width[key], y, finger, l, gate, far, tap_left)
        dummy(canvas, kind, last + GAP, y, finger, l, gate, far, tap_right)

    # channels above and below the pair rows
    # The input is kept apart from both outputs by vb, and each output has one inner
    # and one outer place in the two channels, so that their loads match. Both
    # channels start clear of the tap strips. Gaps of 1.5 um gave the outputs less
    # capacitance than 1.0 or 3.0 um, where the longer drops cost more than the side
    # coupling saved. The upper output buses carry the load current of both rows,
    # the lower ones half of it.
    c1 = Channel(canvas, y_t5 + TAP + CLEAR, left_tap, right_tap + TAP, lazy=True)
    for net, bus_width in (("in_ac", 0.6), ("vb", 0.6), ("outn", 1.5), ("vdda", 6.0), ("outp", 1.5)):
        c1.bus(net, bus_width, space=SIGNAL_SPACE)
    c4 = Channel(canvas, y_t0 - CLEAR, left_tap, right_tap + TAP, step=-1, lazy=True)
    for net, bus_width in (("in_ac", 0.6), ("vb", 0.6), ("outp", 1.0), ("vdda", 6.0), ("outn", 1.0)):
        c4.bus(net, bus_width, space=SIGNAL_SPACE)
    for channel in (c1, c4):
        channel.finish(left_tap, right_tap + TAP)

    # pair slices and their tail units
    def pair_slice(x, y, pair, gate, channel, tail_y, tail_gate, tail_channel):
        slice_ng, tail_ng = slice_parts(pair)
        role = nets(pair)
        devices = row(canvas, "nmos", x, y, slice_ng, pair_finger, pair_l, gate)
        lower_span, upper_span = devices[0].halves()
        source_span, drain_span = (lower_span, upper_span) if gate == "top" else (upper_span, lower_span)
        for device in devices:
            device.hook(device.sources, *source_span, bar=False)
        source_bar = canvas.rect("Metal2", devices[0].sources[0].x1 - 0.05, source_span[0],
                                 devices[-1].sources[-1].x2 + 0.05, source_span[1])
        for index, device in enumerate(devices):
            drain_net, gate_net = role["outer"] if index % 2 == 0 else role["inner"]
            bar = device.hook(device.drains, *drain_span)
            for x in (bar.x1 + 0.8, bar.x2 - 0.8):
                canvas.drop(drain_net, x, 0.8, bar, 2, channel[drain_net], 4)
            canvas.drop(gate_net, device.gate.xc, 0.4, device.gate, 1, channel[gate_net], 4)

        # tail unit centred under the slice
        size = m8 if pair[1] == "4" else m9
        tail_x = (devices[0].active.x1 + devices[-1].active.x2) / 2 - width(tail_ng, tail_l) / 2
        tail = Mos(canvas, "nmos", tail_x, tail_y, tail_finger * tail_ng, size.l, tail_ng, gate=tail_gate)
        lower_span, upper_span = tail.halves()
        near_span, far_span = (upper_span, lower_span) if tail_gate == "top" else (lower_span, upper_span)
        tail_drain = tail.hook(tail.drains, *far_span)
        tail_source = tail.hook(tail.sources, *near_span)
        x = max(tail_drain.x1, source_bar.x1) + 1.0
        while x < min(tail_drain.x2, source_bar.x2) - 1.0:
            canvas.drop(role["tail"], x, 1.0, source_bar, 2, tail_drain, 2)
            x += 3.0
        return devices, tail, tail_source, tail_drain, role

    units = []
    for i in range(4):
        units.append(("upper",) + pair_slice(columns[i], y_pair1, upper[i], "top", c1, y_tail1, "bottom", c2))
        units.append(("lower",) + pair_slice(columns[i], y_pair2, lower[i], "bottom", c4, y_tail2, "top", c3))

    # switches between the tail rows, one for each tail unit of the column
    shared_drops = {}
    for i in range(4):
        x = columns[i] + (pitch - COLUMN_GAP - switch_width) / 2
        for balun_name in (upper[i][0], lower[i][0]):
            ng = switch_part(balun_name)
            device = Mos(canvas, "nmos", x, y_ms, ms.finger * ng, ms.l, ng, gate="top")
            source_span, drain_span = device.halves()
            source_bar = device.hook(device.sources, *source_span)
            drain_bar = device.hook(device.drains, *drain_span)
            net = f"ts_{balun_name}"
            for dx in (1.0, -1.0):
                canvas.drop("vss", (source_bar.x1 if dx > 0 else source_bar.x2) + dx, 1.0, source_bar, 2, c2["vss"], 4)
            for dx in (-2.0, 2.0):
                canvas.drop(net, drain_bar.xc + dx, 1.0, drain_bar, 2, c2[net], 4)
            shared_drops.setdefault(i, [drain_bar.xc - 2.0, drain_bar.xc + 2.0])
            canvas.drop("tail_enable", device.gate.xc, 0.4, device.gate, 1, c2["tail_enable"], 4)
            x = device.active.x2 + GAP

    # tail sources and gates into their channels
    # The upper tail units reach channel 2 only over their own balun's switch, to stay
    # clear of the other balun's switch drains.
    for index, (where, devices, tail, tail_source, tail_drain, role) in enumerate(units):
        channel = c2 if where == "upper" else c3
        net = role["source"]
        spots = (tail_source.x1 + 1.5, tail_source.xc - 3.0, tail_source.xc + 3.0, tail_source.x2 - 1.5)
        if where == "upper":
            spots = shared_drops[index // 2]
        for x in spots:
            canvas.drop(net, x, 1.0, tail_source, 2, channel[net], 4)
        canvas.drop(role["bias"], tail.gate.xc, 0.4, tail.gate, 1, channel[role["bias"]], 4)

    # The upper and lower halves of each tail node meet through both channels.
    for where, devices, tail, tail_source, tail_drain, role in units:
        channel = c2 if where == "upper" else c3
        for x in (tail_drain.x1 + 2.0, tail_drain.xc, tail_drain.x2 - 2.0):
            drop_near(canvas, role["tail"], x, 0.6, tail_drain, 2, channel[role["tail"]], 4, tries=40, strict=True)

    # loads above channel 1, symmetric about the middle of the array
    middle = (left_tap + right_tap + TAP) / 2
    load_y = c1.y + 1.0
    for name, net, x in (("xrln", "outn", middle - 2.0), ("xrlp", "outp", middle + 2.0)):
        size = Size(core[name][2])
        x = x - size.w if net == "outn" else x
        low, high = rppd(canvas, x, load_y, size.w, size.l)
        for spot in (low.x1 + 1.0, low.xc, low.x2 - 1.0):
            drop_near(canvas, net, spot, 1.0, low, 1, c1[net], 4, strict=True)
        for spot in (high.x1 + 2.5, high.x2 - 2.5):
            drop_near(canvas, "vdda", spot, 1.0, high, 1, c1["vdda"], 4, strict=True)

    # substrate ties into the vss bus at both ends of channel 2
    for x in (left_tap + TAP + 1.0, right_tap - 1.0):
        drop_near(canvas, "vss", x, 0.6, taps["t3"], 1, c2["vss"], 4)

    # steering block, then the remaining bias devices and switches in rows
    block = steer.draw(canvas, core, c4.y, left_tap + BLOCK_SIDE, right_tap + TAP - BLOCK_SIDE)
    block.join()
    names = [name for name in core if name not in ("xba", "xbb", "xrlp", "xrln") and name not in block.drawn]
    bias = Rows(canvas, core, names, block.y, left_tap, wide={"vdda": 1.0, "vss": 1.0, "vdp": 1.0})
    # The column stops short of both tie strips, because at some lengths its end
    # contacts came closer than 0.18 um to theirs when it abutted them.
    ptap(canvas, tap_left.x1 - 0.09, bias.first_tap.y2 + 0.5, tap_left.x2 + 0.09, tap_left.y1 - 0.5)
    canvas.rect("Metal1", tap_left.x1, bias.first_tap.y1, tap_left.x2, tap_left.y1 + 1.0)

    # trunks between the channels
    # The input trunks run inside vb, 2 um clear of it, and away from vdda.
    for edge, side in ((left_tap + 2.0, 1), (right_tap - 1.2, -1)):
        trunk(canvas, "vdda", [c1["vdda"], c4["vdda"]], edge, 3.0, step=0.8 * side)
        trunk(canvas, "vb", [c1["vb"], c4["vb"]], edge + 3.5 * side, step=0.8 * side)
        trunk(canvas, "in_ac", [c1["in_ac"], c4["in_ac"]], edge + 6.1 * side, step=0.8 * side)
    # One trunk per output carries the lower row's half of its current.
    for x, net in ((middle - 45.0, "outn"), (middle + 45.0, "outp")):
        trunk(canvas, net, [c1[net], c4[net]], x, 1.5)
    for i, net in enumerate(("ts_A", "ts_B", "tail_a", "tail_b") + tail_nets):
        for x in columns:
            trunk(canvas, net, [c2[net], c3[net]], x + 8.0 + 2.0 * i)
    bias.finish()
    array = [c1, c2, c3, c4]
    holders = {}
    for channel in array + block.channels + bias.channels:
        for net, box in channel.buses.items():
            holders.setdefault(net, []).append((channel, box))
    x = left_tap + 8.0
    # A bias net joins only the lowest channel that holds it in the array and in the
    # steering block, so that its trunk does not run up over the whole array.
    for net, held in holders.items():
        if len(held) > 1 and any(channel in bias.channels for channel, _ in held):
            boxes = [box for channel, box in held if channel in bias.channels]
            for group in (array, block.channels):
                above = [box for channel, box in held if channel in group]
                if above:
                    boxes.append(min(above, key=lambda box: box.y1))
            trunk(canvas, net, boxes, x, 1.0 if net in ("vdda", "vss") else 0.6)
            x += 2.5
    for channel in array + block.channels + bias.channels:
        channel.trim()

    # port labels, on the array's bus where there is one
    for net in ports:
        if net not in holders:
            raise ValueError(f"port {net} has no bus")
        channel, bus = holders[net][0]
        canvas.label("Metal4", bus.x1 + (1.0 if channel in array else 0.5), bus.yc, net)
