"""vva_core's steering side under the balun array, every device and wire at a written place."""

from kit import GAP, GATE_SIDE, TAP, TAP_GAP, Channel, Mos, Size, join, ntap, ptap, rppd, serpentine, snap, split

BUS = 0.6
DROP = 0.4
GATE_DROP = 0.3
NTAP = 1.0
MARGIN = 1.5
ROW_SPACE = 0.8
WELL_SPACE = 2.5
LONE_GAP = 2.0
UNIT_PITCH = 1.5
GROUP_GAP = 2.5
VIA_PAD = 0.3

# unit order of each matched row, mirrored so that every device has the row's centroid
LOADS = ["xmda2", "xmdb2", "xmbb", "xmaa", "xmaa", "xmbb", "xmdb2", "xmda2"] * 2
CLAMP = ["xmjd", "xmjb", "xmjc", "xmjc", "xmjb", "xmjd"] * 2
PAIR = ["xmjr", "xmjr"] + ["xmqa", "xmqb", "xmqb", "xmqa"] * 2 + ["xmjr", "xmjr"]
TAILS = ["xmtt", "xmj", "xmtt"]
PRECHARGE_SOURCE = ["xmpq"] * 5
REPLICAS = ["xmrq", "xmrk"]

# divider chains left to right, each with the net at its first head and that head's side
DIVIDERS = [
    (["xra1", "xra2", "xrb3", "xrb2", "xrb1"], "vctrl", "bottom"),
    ([f"xrf{k}" for k in range(1, 13)], "ref_top", "top"),
    ([f"xrm{k}" for k in range(1, 7)], "vctrl_mix", "top"),
]
DEGENERATION = ["xrj", "xrsa", "xrsb"]
KEEPER_SEGMENTS = 3

# Metal5 joins between the block's own channels, at x from the middle of the block
JOINS = {
    "steer_drain_a": -30.0, "steer_drain_b": -28.0,
    "steer_source_b": 20.0, "copy_source_b": 22.0,
    "vdp": 40.0,
    "pj_bias": 30.0,
    "vref_steer": -24.0, "vctrl_mix": -22.0,
    "steer_a": 4.0, "steer_b": 6.0, "j_source": 8.0,
    "vss": 50.0,
}


def width(ng, l):
    return ng * (l + 0.38) + 0.3


def pattern(core, order):
    """(name, fingers) for each unit of a matched row, each device split evenly over its units."""
    sizes = {name: Size(core[name][2]) for name in order}
    first = sizes[order[0]]
    for name, size in sizes.items():
        if size.finger != first.finger or size.l != first.l:
            raise ValueError(f"{name} does not match {order[0]} in finger width and length")
    parts = {name: split(size.ng, order.count(name)) for name, size in sizes.items()}
    used = dict.fromkeys(sizes, 0)
    units = []
    for name in order:
        units.append((name, parts[name][used[name]]))
        used[name] += 1
    return units


def nets_of(core, names, body):
    """Bus nets of some devices in the order they first appear (drain, gate, source), the body last."""
    nets = []
    for name in names:
        drain, gate, source = core[name][0][:3]
        for net in (drain, gate, source):
            if net not in nets and net != body:
                nets.append(net)
    return nets + [body]


class Block:
    def __init__(self, canvas, core, top, left, right):
        self.canvas, self.core = canvas, core
        self.y, self.left, self.right = top, left, right
        self.middle = (left + right) / 2
        self.channels = []
        self.drawn = set()
        self.resistor_left = None

    def channel(self, nets):
        channel = Channel(self.canvas, self.y, self.left, self.right, step=-1, lazy=True)
        for net in nets:
            channel.bus(net, BUS)
        self.channels.append(channel)
        return channel

    def mos_row(self, kind, channel, units, end=None):
        """Units (name, fingers) left to right about the middle, or ending at x = end, gates up into channel.

        A unit named ("dummy", name) is two shorted fingers of that device."""
        canvas = self.canvas
        body = "vdp" if kind == "pmos" else "vss"
        entries = []
        for name, ng in units:
            size = Size(self.core[name[1] if isinstance(name, tuple) else name][2])
            entries.append((None if isinstance(name, tuple) else name, ng, size))
        gaps = [LONE_GAP if 1 in (left[1], right[1]) else GAP for left, right in zip(entries, entries[1:])]
        total = sum(width(ng, size.l) for _, ng, size in entries) + sum(gaps)
        x = snap(self.middle - total / 2 if end is None else end - total)
        tallest = max(size.finger for _, _, size in entries)
        y = channel.y - GATE_SIDE - tallest

        placed = []
        for index, (name, ng, size) in enumerate(entries):
            placed.append((name, Mos(canvas, kind, x, y, size.finger * ng, size.l, ng)))
            if index < len(gaps):
                x = placed[-1][1].active.x2 + gaps[index]
        # pSD is closed over the gaps, which are narrower than its spacing
        if kind == "pmos":
            for (_, left), (_, right) in zip(placed, placed[1:]):
                top = min(left.active.y2, right.active.y2)
                canvas.rect("pSD", left.active.x2, y - 0.3, right.active.x1, top + 0.3)

        # a lone finger's drop sits beside it, so the tap strip reaches further
        x1 = placed[0][1].active.x1 - MARGIN - (LONE_GAP if placed[0][1].ng == 1 else 0)
        x2 = placed[-1][1].active.x2 + MARGIN + (LONE_GAP if placed[-1][1].ng == 1 else 0)
        if kind == "pmos":
            tap = ntap(canvas, x1, y - TAP_GAP - NTAP, x2, y - TAP_GAP)
        else:
            tap = ptap(canvas, x1, y - TAP_GAP - TAP, x2, y - TAP_GAP)

        for name, mos in placed:
            if name is None:
                self.dummy(mos, tap)
            else:
                self.wire(mos, self.core[name][0][:3], channel, tap, body)
                self.drawn.add(name)
        for x in (tap.x1 + 0.6, tap.x2 - 0.6):
            self.drop(body, x, DROP, tap, 1, channel[body])
        self.y = min(self.y, tap.y1 - ROW_SPACE)
        return placed, tap

    def dummy(self, mos, tap):
        """Every strip into the tap strip, and the gate to the left strip."""
        canvas = self.canvas
        for strip in mos.strips:
            canvas.rect("Metal1", strip.x1, tap.y2 - 0.1, strip.x2, strip.y1 + 0.01)
        edge, gate = mos.strips[0], mos.gate
        canvas.rect("Metal1", edge.x1, edge.y2 - 0.01, edge.x2, gate.y2)
        canvas.rect("Metal1", edge.x1, gate.y1, gate.x2, gate.y2)

    def wire(self, mos, nets, channel, tap, body):
        """Sources over the lower half, drains over the upper half, one drop each and one for the gate."""
        canvas = self.canvas
        drain, gate, source = nets
        lower, upper = mos.halves()
        drops = []
        if source == body:
            for strip in mos.sources:
                canvas.rect("Metal1", strip.x1, tap.y2 - 0.1, strip.x2, strip.y1 + 0.01)
        else:
            bar = self.bar(mos.hook(mos.sources, *lower))
            if mos.ng == 1:
                bar = canvas.rect("Metal2", bar.x1 - 1.0, bar.y1, bar.x2, bar.y2)
                drops.append((source, bar, bar.x1 + 0.3))
            else:
                drops.append((source, bar, bar.x1 + 0.45))
        bar = self.bar(mos.hook(mos.drains, *upper))
        if mos.ng == 1:
            bar = canvas.rect("Metal2", bar.x1, bar.y1, bar.x2 + 1.0, bar.y2)
        drops.append((drain, bar, bar.x2 - 0.3))
        for net, start, x in drops:
            self.drop(net, x, DROP, start, 2, channel[net])
        self.drop(gate, mos.gate.xc, GATE_DROP, mos.gate, 1, channel[gate])

    def bar(self, bar):
        """A Metal2 bar at least as high as a via with its end caps, so that no via pad stands out of it."""
        if bar.height >= VIA_PAD:
            return bar
        return self.canvas.rect("Metal2", bar.x1, bar.yc - VIA_PAD / 2, bar.x2, bar.yc + VIA_PAD / 2)

    def drop(self, net, x, width, start, level, bus):
        """A Metal3 drop from start up or down to a bus.

        A drop that would land beside another of its net on the same bus takes that
        drop's x where its start allows, because two of them a few tenths apart leave
        a Metal3 notch and Via3 closer than their spacing."""
        for wire, owner in self.canvas.wires.get(3, []):
            if owner == net and wire.y1 <= bus.y2 and bus.y1 <= wire.y2 and abs(wire.xc - x) < 1.0 \
                    and start.x1 <= wire.xc - width / 2 and wire.xc + width / 2 <= start.x2:
                x = wire.xc
                break
        return self.canvas.drop(net, x, width, start, level, bus, 4)

    def join(self):
        """Join each net that runs in more than one of the block's channels at its written place."""
        held = {}
        for channel in self.channels:
            for net, box in channel.buses.items():
                held.setdefault(net, []).append(box)
        for net, boxes in held.items():
            if len(boxes) > 1:
                if net not in JOINS:
                    raise ValueError(f"{net} runs in {len(boxes)} channels of the steering block and has no join")
                join(self.canvas, net, boxes, self.middle + JOINS[net])

    def resistor(self, name, x, y):
        """One rppd from the schematic with its body from y upwards: (bottom head, top head)."""
        size = Size(self.core[name][2])
        self.drawn.add(name)
        return rppd(self.canvas, x, y, size.w, size.l)

    def resistor_row(self, upper, lower_nets):
        """Resistors with their top heads wired up into upper and their bottom heads down into a new channel."""
        canvas, core = self.canvas, self.core
        keeper = Size(core["xrtk"][2])
        replica = Size(core["xrtq"][2])
        degeneration = [Size(core[name][2]) for name in DEGENERATION]
        unit = Size(core[DIVIDERS[0][0][0]][2])
        for chain, _, _ in DIVIDERS:
            for name in chain:
                size = Size(core[name][2])
                if (size.w, size.l) != (unit.w, unit.l):
                    raise ValueError(f"divider unit {name} differs from {DIVIDERS[0][0][0]}")
        if any((size.w, size.l) != (degeneration[0].w, degeneration[0].l) for size in degeneration):
            raise ValueError("XRSA, XRSB and XRJ must be equal")
        segment = keeper.l / KEEPER_SEGMENTS
        tallest = max(unit.l, replica.l, degeneration[0].l, segment)
        units = sum(len(chain) for chain, _, _ in DIVIDERS) + 2
        total = (units * UNIT_PITCH + GROUP_GAP + len(DEGENERATION) * (degeneration[0].w + 1.0) + GROUP_GAP
                 + replica.w + GROUP_GAP + KEEPER_SEGMENTS * (keeper.w + 1.0))
        x = snap(self.middle - total / 2)
        y = snap(upper.y - 0.3 - 0.43 - tallest)
        self.resistor_left = x - 0.9
        top, bottom = [], []

        # dividers: equal units at one pitch, a tied dummy at each end
        heads = [rppd(canvas, x + index * UNIT_PITCH, y, unit.w, unit.l) for index in range(units)]
        for (low, high), side in ((heads[0], -1), (heads[-1], 1)):
            edge = low.x1 - 0.9 if side < 0 else low.x2 + 0.6
            canvas.rect("Metal1", edge, low.y1, edge + 0.3, high.y2)
            for head in (low, high):
                canvas.rect("Metal1", min(edge, head.x1), head.y1, max(edge + 0.3, head.x2), head.y2)
            top.append(("vss", high))
        users = {}
        for name, (nets, model, _) in core.items():
            terminals = nets[:2] if model == "rppd" else nets[:3] if model.startswith("sg13") else nets
            for net in terminals:
                users.setdefault(net, set()).add(name)
        index = 1
        for chain, start, side in DIVIDERS:
            net = start
            for position, name in enumerate(chain):
                self.drawn.add(name)
                low, high = heads[index]
                here = {"bottom": low, "top": high}
                nets = core[name][0][:2]
                if net not in nets:
                    raise ValueError(f"{name} does not continue its chain at {net}")
                other = nets[1] if nets[0] == net else nets[0]
                if position == 0 or users[net] - set(chain):
                    (top if side == "top" else bottom).append((net, here[side]))
                far = "top" if side == "bottom" else "bottom"
                if position + 1 < len(chain):
                    following = heads[index + 1][1 if far == "top" else 0]
                    strap = canvas.rect("Metal1", here[far].x1, here[far].y1, following.x2, here[far].y2)
                    canvas.label("Metal1", strap.xc, strap.yc, other)
                else:
                    (top if far == "top" else bottom).append((other, here[far]))
                net, side = other, far
                index += 1
        x += units * UNIT_PITCH + GROUP_GAP - UNIT_PITCH + unit.w

        # degeneration, side by side
        for name in DEGENERATION:
            nets = core[name][0]
            low, high = self.resistor(name, x, y)
            bottom.append((nets[0], low))
            top.append((nets[1], high))
            x += degeneration[0].w + 1.0
        x += GROUP_GAP - 1.0

        # precharge replica tail, then the standby keeper from keeper_tail at the bottom to vss at the top
        nets = core["xrtq"][0]
        low, high = self.resistor("xrtq", x, y)
        bottom.append((nets[0], low))
        top.append((nets[1], high))
        x += replica.w + GROUP_GAP
        nets = core["xrtk"][0]
        first, last = serpentine(canvas, x, y, keeper.w, keeper.l, KEEPER_SEGMENTS)
        self.drawn.add("xrtk")
        bottom.append((nets[0], first))
        top.append((nets[1], last))

        # heads into the channels
        self.y = min(head.y1 for _, head in bottom) - 0.6
        lower = self.channel(lower_nets)
        for net, head in top:
            self.drop(net, head.xc, GATE_DROP, head, 1, upper[net])
        for net, head in bottom:
            self.drop(net, head.xc, GATE_DROP, head, 1, lower[net])
        return lower


def dummies(units):
    """A row's units with a dummy of the end device at each end."""
    return [(("dummy", units[0][0]), 2)] + units + [(("dummy", units[-1][0]), 2)]


def draw(canvas, core, top, left, right):
    """The steering block from y = top downwards between left and right; returns the Block."""
    block = Block(canvas, core, top, left, right)

    # PMOS loads and copies, clamp mirror and precharge source, in one well on vdp
    channel = block.channel(nets_of(core, LOADS, "vdp"))
    placed, _ = block.mos_row("pmos", channel, dummies(pattern(core, LOADS)))
    well_top = max(mos.active.y2 for _, mos in placed) + 1.0
    channel = block.channel(nets_of(core, CLAMP, "vdp"))
    block.mos_row("pmos", channel, dummies(pattern(core, CLAMP)))
    channel = block.channel(nets_of(core, PRECHARGE_SOURCE[:1], "vdp"))
    parts = split(Size(core["xmpq"][2]).ng, len(PRECHARGE_SOURCE))
    _, tap = block.mos_row("pmos", channel, list(zip(PRECHARGE_SOURCE, parts)))
    canvas.rect("NWell", left + 0.5, tap.y1 - 0.5, right - 0.5, well_top)
    block.y = tap.y1 - 0.5 - WELL_SPACE

    # steering pair with the clamp replica at both ends
    channel = block.channel(nets_of(core, PAIR, "vss"))
    block.mos_row("nmos", channel, dummies(pattern(core, PAIR)))

    # resistors, then the tail mirror and the vb replicas
    # The resistors' lower heads take the upper buses of the channel under them and
    # the tail row the lower ones, so that drops from above and below meet only on
    # the buses they share.
    upper = block.channel(["steer_a", "steer_b", "j_source", "precharge_switch", "vctrl_mix", "vref_steer", "mix_top", "ref_top",
                           "vss"])
    heads = ["vctrl", "vctrl_mix", "vref_steer", "steer_tail", "j_drain", "precharge_tail", "keeper_tail"]
    lower = block.resistor_row(upper, heads + [net for net in nets_of(core, TAILS + REPLICAS, "vss")
                                               if net not in heads])
    # MTT is split about MJ, so that the clamp copy and I_T share one centroid.
    replicas = [(name, Size(core[name][2]).ng) for name in REPLICAS]
    block.mos_row("nmos", lower, dummies(pattern(core, TAILS)) + replicas)
    return block
