"""Rows of small devices under one channel each, with the rppd resistors beside them.

Every device of a subcircuit that the caller has not drawn goes into a row: NMOS
first, then one well for each PMOS body net. Rows are filled in the order of the
schematic, so a device that is added or resized there is picked up on the next run."""

import math

from kit import (BUS_SPACE, GATE_SIDE, GRID, TAP, TAP_GAP, Channel, Mos, Size, connect, drop_near, ntap, ptap,
                 serpentine, split)

ROW_GAP = 2.0
ROW_LENGTH = 110.0
PART_LENGTH = 28.0
SEGMENT = 40.0
WELL_SPACE = 2.5
APART = 1.5


def device(core, name):
    nets, model, params = core[name]
    return {"name": name, "nets": dict(zip("dgsb", nets)), "size": Size(params),
            "kind": "pmos" if "pmos" in model else "nmos" if "nmos" in model else model}


def length(size, ng):
    return ng * (0.38 + size.l) + 0.3


def segments(l):
    """Fewest straight rppd segments of at most SEGMENT um that split l on the grid."""
    count = max(1, math.ceil(l / SEGMENT - 1e-9))
    while abs(round(l / count / GRID) * GRID - l / count) > 1e-6:
        count += 1
    return count


class Rows:
    def __init__(self, canvas, core, names, top, x_left, wide=None, strong=(), apart=(), resistors_left=False):
        self.canvas, self.core, self.x_left = canvas, core, x_left
        self.wide, self.strong, self.apart = wide or {}, set(strong), set(apart)
        self.channels = []
        items = [device(core, name) for name in names]
        resistors = [item for item in items if item["kind"] == "rppd"]
        block = sum(segments(item["size"].l) * (item["size"].w + 1.0) + 1.5 for item in resistors)
        self.device_left = x_left + 4.0 + block if resistors_left else x_left
        device_left = self.device_left
        nmos = [item for item in items if item["kind"] == "nmos"]
        wells = {}
        for item in items:
            if item["kind"] == "pmos":
                wells.setdefault(item["nets"]["b"], []).append(item)

        # NMOS rows; the first channel also takes the resistor nets
        self.right = x_left
        first, first_tap = True, None
        for entries in self._fill(nmos):
            extra = [net for item in resistors for net in item["nets"].values() if net != "vss"] if first else []
            channel = self._channel(entries, top, extra + ["vss"])
            if first:
                self.resistor_channel, first = channel, False
            placed, y = self._place(entries, channel.y, "nmos")
            tap = ptap(canvas, device_left, y - TAP_GAP - TAP, self._right(placed) + 2.0, y - TAP_GAP)
            if first_tap is None:
                self.first_tap = first_tap = tap
            self._wire(placed, channel, tap)
            drop_near(canvas, "vss", device_left + 1.0, 0.6, tap, 1, channel["vss"], 4, strict=True)
            top = tap.y1 - 0.6

        # one well for each PMOS body net
        for body, group in wells.items():
            top -= WELL_SPACE
            well_top, well_right = None, device_left
            for entries in self._fill(group):
                channel = self._channel(entries, top, [body])
                placed, y = self._place(entries, channel.y, "pmos")
                right = self._right(placed)
                well_right = max(well_right, right)
                if well_top is None:
                    well_top = y + max(item["size"].finger for item, _ in entries) + 0.4
                tap = ntap(canvas, device_left + 1.0, y - TAP_GAP - 1.0, right + 2.5, y - TAP_GAP)
                self._wire(placed, channel, tap)
                drop_near(canvas, body, right + 1.5, 0.6, tap, 1, channel[body], 4, strict=True)
                top = tap.y1 - 0.6
            canvas.rect("NWell", device_left + 0.5, tap.y1 - 0.5, well_right + 3.0, well_top)

        # resistors beside the rows, wired up into the first channel
        x = x_left + 4.0 if resistors_left else self.right + 5.0
        resistor_top = self.resistor_channel.y - 1.5
        for item in resistors:
            size = item["size"]
            count = segments(size.l)
            part = size.l / count
            head, tail = serpentine(canvas, x, resistor_top - 0.45 - part, size.w, size.l, count)
            start_net, end_net = item["nets"]["d"], item["nets"]["g"]
            if count == 1:
                tail = canvas.rect("Metal1", tail.x1, tail.y1, tail.x2 + 0.8, tail.y2)
                canvas.drop(end_net, tail.x2 - 0.2, 0.3, tail, 1, self.resistor_channel[end_net], 4)
            else:
                canvas.drop(end_net, tail.xc, 0.3, tail, 1, self.resistor_channel[end_net], 4)
            canvas.drop(start_net, head.xc, 0.3, head, 1, self.resistor_channel[start_net], 4)
            x += count * (size.w + 1.0) + 1.5
        self.right_all = self.right if resistors_left else x
        self.bottom = top

    def _width(self, net):
        return self.wide.get(net, 0.6)

    def _terminals(self, item):
        nets = dict(item["nets"])
        tap_net = "vss" if item["kind"] == "nmos" else nets["b"]
        tapped = nets["s"] == tap_net and item["name"] not in self.strong
        if tapped:
            nets["s"] = None
        return nets, tapped

    def _bus(self, channel, net):
        """One bus; a net in apart gets APART on both sides instead of BUS_SPACE."""
        if net in self.apart:
            channel.y += channel.step * (APART - BUS_SPACE)
            return channel.bus(net, self._width(net), space=APART)
        return channel.bus(net, self._width(net))

    def _fill(self, items):
        """Split long devices into parts and the parts into rows of about ROW_LENGTH."""
        entries = []
        for item in items:
            count = max(1, math.ceil(length(item["size"], item["size"].ng) / PART_LENGTH - 1e-9))
            entries += [(item, ng) for ng in split(item["size"].ng, count)]
        rows, current, used = [], [], 0.0
        for entry in entries:
            extra = length(entry[0]["size"], entry[1]) + ROW_GAP
            if current and used + extra > ROW_LENGTH:
                rows.append(current)
                current, used = [], 0.0
            current.append(entry)
            used += extra
        if current:
            rows.append(current)
        return rows

    def _channel(self, entries, y, extra):
        channel = Channel(self.canvas, y, 0.0, 1.0, step=-1, lazy=True)
        for item, _ in entries:
            nets, _ = self._terminals(item)
            for key in "dgs":
                if nets[key] is not None and nets[key] not in channel.buses:
                    self._bus(channel, nets[key])
        for net in extra:
            if net not in channel.buses:
                self._bus(channel, net)
        self.channels.append(channel)
        return channel

    def _place(self, entries, y_top, kind):
        tallest = max(item["size"].finger for item, _ in entries)
        y = y_top - GATE_SIDE - tallest
        x = self.device_left + 4.0
        placed = []
        for item, ng in entries:
            size = item["size"]
            mos = Mos(self.canvas, kind, x, y, size.finger * ng, size.l, ng)
            placed.append((item, mos))
            x = mos.active.x2 + ROW_GAP
        return placed, y

    def _right(self, placed):
        right = max(mos.active.x2 for _, mos in placed)
        self.right = max(self.right, right + 3.0)
        return right

    def _wire(self, placed, channel, tap):
        for item, mos in placed:
            nets, tapped = self._terminals(item)
            strong = item["name"] in self.strong
            connect(self.canvas, mos, nets, channel, tap if tapped else None, width=1.0 if strong else 0.6)

    def finish(self):
        for channel in self.channels:
            channel.finish(self.x_left, self.right_all if channel is self.resistor_channel else self.right)
