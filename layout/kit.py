"""Drawing helpers for the SG13G2 core cells: layers, vias, PCells and MOS rows."""

import math
import re

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

VIA = 0.19
VIA_SPACE = 0.22
VIA_SPACE_ARRAY = 0.29
VIA_MARGIN = 0.05
CONT = 0.16
CONT_SPACE = 0.18
MIN_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144}
GRID = 0.005

GAP = 0.6
TAP = 0.8
TAP_GAP = 0.6
BUS_SPACE = 0.5
GATE_SIDE = 0.55


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


def si(text):
    """SPICE number with an optional scale suffix, in SI units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.strip().lower())
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read_subckt(path, name):
    """Instance lines of one subcircuit: {instance name: (nets, model, {param: value})}."""
    lines, inside, devices = [], False, {}
    for raw in open(path):
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            if inside:
                ports = words[2:]
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or words[0][0].lower() not in "xmr":
            continue
        params = {key.lower(): value for key, value in (word.split("=") for word in words if "=" in word)}
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = (plain[:-1], plain[-1], params)
    return ports, devices


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def xc(self):
        return (self.x1 + self.x2) / 2

    @property
    def yc(self):
        return (self.y1 + self.y2) / 2

    def __repr__(self):
        return f"Box({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


class Canvas:
    """One cell of the layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.wires = {}

    def claim(self, level, box, net, space=None, strict=False):
        """Note a wire of one net on a metal level; stop on a clash with another net (with any wire if strict)."""
        for other, owner in self.wires.setdefault(level, []):
            gap = space or (0.3 if max(min(box.width, box.height), min(other.width, other.height)) > 0.39 else 0.25)
            if (strict or owner != net) and other.x1 < box.x2 + gap and box.x1 < other.x2 + gap \
                    and other.y1 < box.y2 + gap and box.y1 < other.y2 + gap:
                raise ValueError(f"{net} at {box} runs into {owner} at {other} on {METALS[level - 1]}")
        self.wires[level].append((box, net))

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose if purpose else datatype)

    def rect(self, name, x1, y1, x2, y2, purpose=0):
        box = Box(x1, y1, x2, y2)
        self.cell.shapes(self.layer(name, purpose)).insert(
            db.DBox(snap(box.x1), snap(box.y1), snap(box.x2), snap(box.y2)))
        return box

    def box(self, name, box, purpose=0):
        return self.rect(name, box.x1, box.y1, box.x2, box.y2, purpose)

    def pcell(self, name, x, y, **params):
        """Place one kit PCell with its origin at (x, y)."""
        values = {key: str(value) for key, value in params.items()}
        cell = self.layout.create_cell(name, "SG13_dev", values)
        if cell is None:
            raise ValueError(f"no PCell {name}")
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def label(self, metal, x, y, text):
        """Port label on a metal that is already drawn there."""
        self.cell.shapes(self.layer(metal, 25)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def via_array(self, level, box, margin=VIA_MARGIN):
        """Vias of one level (1 for Via1) over a box, with both metals drawn over the box.

        The box is grown where it is too small for one via with its end caps or for
        the metal minimum area."""
        lower, upper, cut = METALS[level - 1], METALS[level], VIAS[level - 1]
        box = _fit(box, VIA + 2 * margin, MIN_AREA[lower])
        count_x = max(1, int((box.width - 2 * margin + VIA_SPACE) / (VIA + VIA_SPACE) + 1e-6))
        count_y = max(1, int((box.height - 2 * margin + VIA_SPACE) / (VIA + VIA_SPACE) + 1e-6))
        space = VIA_SPACE
        if count_x > 3 and count_y > 3:
            space = VIA_SPACE_ARRAY
            count_x = max(1, int((box.width - 2 * margin + space) / (VIA + space) + 1e-6))
            count_y = max(1, int((box.height - 2 * margin + space) / (VIA + space) + 1e-6))
        span_x = count_x * VIA + (count_x - 1) * space
        span_y = count_y * VIA + (count_y - 1) * space
        x0 = snap_down(box.xc - span_x / 2)
        y0 = snap_down(box.yc - span_y / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = x0 + i * (VIA + space)
                y = y0 + j * (VIA + space)
                self.rect(cut, x, y, x + VIA, y + VIA)
        self.box(lower, box)
        self.box(upper, box)
        return box

    def stack(self, low, high, box):
        """Vias from metal number low to metal number high over one box, in either order."""
        low, high = min(low, high), max(low, high)
        for level in range(low, high):
            self.via_array(level, box)

    def drop(self, net, x, width, start, start_level, end, end_level, level=3):
        """Straight vertical wire at x between two boxes on the given metals, with via stacks at both ends."""
        wire = Box(x - width / 2, min(start.y1, end.y1), x + width / 2, max(start.y2, end.y2))
        self.claim(level, wire, net)
        self.box(METALS[level - 1], wire)
        for box, metal in ((start, start_level), (end, end_level)):
            if metal != level:
                self.stack(metal, level, Box(wire.x1, box.y1, wire.x2, box.y2))
        return wire

    def free(self, level, box, net, strict=False):
        """True where a wire of net could go without a clash."""
        try:
            saved = list(self.wires.get(level, []))
            self.claim(level, box, net, strict=strict)
        except ValueError:
            return False
        self.wires[level] = saved
        return True

    def poly_contacts(self, box):
        """Contacts in one row along a poly box, with Metal1 over them."""
        # one grid step on each side is kept for the snap of the first contact
        count = max(1, int((box.width - 2 * (0.07 + GRID) + CONT_SPACE) / (CONT + CONT_SPACE) + 1e-6))
        span = count * CONT + (count - 1) * CONT_SPACE
        x0 = snap_down(box.xc - span / 2)
        y0 = snap_down(box.yc - CONT / 2)
        for i in range(count):
            x = x0 + i * (CONT + CONT_SPACE)
            self.rect("Cont", x, y0, x + CONT, y0 + CONT)


def _fit(box, minimum, area):
    if box.width < minimum:
        box = Box(box.xc - minimum / 2, box.y1, box.xc + minimum / 2, box.y2)
    if box.height < minimum:
        box = Box(box.x1, box.yc - minimum / 2, box.x2, box.yc + minimum / 2)
    if box.width * box.height < area:
        if box.width >= box.height:
            grow = area / box.height - box.width
            box = Box(box.x1 - grow / 2, box.y1, box.x2 + grow / 2, box.y2)
        else:
            grow = area / box.width - box.height
            box = Box(box.x1, box.y1 - grow / 2, box.x2, box.y2 + grow / 2)
    return Box(snap_down(box.x1), snap_down(box.y1), snap_up(box.x2), snap_up(box.y2))


def um(value):
    """Length in um as a PCell parameter string."""
    return f"{round(value, 4):g}u"


class Mos:
    """One sg13_lv_nmos or sg13_lv_pmos PCell with its gate strap.

    Strips are the Metal1 source and drain columns, from left to right; even ones
    are sources. The gate fingers are joined by a poly bar above the active area
    (below it with gate="bottom") with a Metal1 bar over its contacts."""

    GATE_GAP = 0.22
    GATE_BAR = 0.30

    def __init__(self, canvas, kind, x, y, w, l, ng, gate="top"):
        self.canvas, self.kind, self.w, self.l, self.ng = canvas, kind, w, l, ng
        cell = canvas.pcell(kind, x, y, w=um(w), l=um(l), ng=ng)
        metal, poly, active = canvas.layer("Metal1"), canvas.layer("GatPoly"), canvas.layer("Activ")
        strips = {}
        for shape in cell.each_shape(metal):
            box = shape.dbbox()
            strips[round(box.left, 3)] = Box(box.left + x, box.bottom + y, box.right + x, box.top + y)
        self.strips = [strips[key] for key in sorted(strips)]
        fingers = {}
        for shape in cell.each_shape(poly):
            box = shape.dbbox()
            fingers[round(box.left, 3)] = Box(box.left + x, box.bottom + y, box.right + x, box.top + y)
        self.fingers = [fingers[key] for key in sorted(fingers)]
        boxes = [shape.dbbox() for shape in cell.each_shape(active)]
        big = max(boxes, key=lambda box: box.area())
        self.active = Box(big.left + x, big.bottom + y, big.right + x, big.top + y)
        frame = cell.dbbox()
        self.frame = Box(frame.left + x, frame.bottom + y, frame.right + x, frame.top + y)
        self.finger_width = self.active.height
        self.gate = self._gate(gate)

    def _gate(self, side):
        first, last = self.fingers[0], self.fingers[-1]
        if side == "top":
            y1 = self.active.y2 + self.GATE_GAP
        else:
            y1 = self.active.y1 - self.GATE_GAP - self.GATE_BAR
        bar = Box(first.x1, y1, last.x2, y1 + self.GATE_BAR)
        if bar.width < 0.3:
            bar = Box(bar.xc - 0.15, bar.y1, bar.xc + 0.15, bar.y2)
        canvas = self.canvas
        canvas.box("GatPoly", bar)
        for finger in self.fingers:
            if side == "top":
                canvas.rect("GatPoly", finger.x1, finger.y2 - 0.01, finger.x2, bar.y1 + 0.01)
            else:
                canvas.rect("GatPoly", finger.x1, bar.y2 - 0.01, finger.x2, finger.y1 + 0.01)
        canvas.poly_contacts(bar)
        metal = Box(bar.x1, bar.yc - 0.13, bar.x2, bar.yc + 0.13)
        if metal.width < 0.36:
            metal = Box(metal.xc - 0.18, metal.y1, metal.xc + 0.18, metal.y2)
        canvas.box("Metal1", metal)
        return metal

    def halves(self):
        """The lower and upper via spans (y1, y2) of the strips, for two bars on one device."""
        active = self.active
        return (active.y1 + 0.1, active.yc - 0.2), (active.yc + 0.2, active.y2 - 0.1)

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    def hook(self, strips, y1, y2, bar=True):
        """Via1 columns on the given strips between y1 and y2, and a Metal2 bar over them."""
        for strip in strips:
            _via_column(self.canvas, Box(strip.xc - 0.105, y1, strip.xc + 0.105, y2))
        if not bar:
            return None
        left = min(strip.x1 for strip in strips) - 0.05
        right = max(strip.x2 for strip in strips) + 0.05
        return self.canvas.rect("Metal2", left, y1, right, y2)


def _via_column(canvas, box):
    """Via1 in one column over a Metal1 strip, with 0.01 um side and 0.05 um end enclosure."""
    count = max(1, int((box.height - 0.1 + VIA_SPACE) / (VIA + VIA_SPACE) + 1e-6))
    span = count * VIA + (count - 1) * VIA_SPACE
    y0 = snap_down(box.yc - span / 2)
    x0 = snap_down(box.xc - VIA / 2)
    for j in range(count):
        y = y0 + j * (VIA + VIA_SPACE)
        canvas.rect("Via1", x0, y, x0 + VIA, y + VIA)
    canvas.rect("Metal1", x0 - 0.01, y0 - 0.05, x0 + VIA + 0.01, y0 + span + 0.05)
    canvas.rect("Metal2", x0 - 0.005, y0 - 0.05, x0 + VIA + 0.005, y0 + span + 0.05)


def ptap(canvas, x1, y1, x2, y2):
    """Substrate tie over a box, with Metal1 over all of it."""
    canvas.pcell("ptap1", x1, y1, w=um(x2 - x1), l=um(y2 - y1))
    return canvas.rect("Metal1", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)


def ntap(canvas, x1, y1, x2, y2):
    """N-well tie over a box (at least 1 um on each side), with Metal1 over all of it."""
    canvas.pcell("ntap1", x1, y1, w=um(x2 - x1), l=um(y2 - y1))
    return canvas.rect("Metal1", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)


def rppd(canvas, x, y, w, l):
    """One rppd PCell with its body from (x, y) upwards: (lower head, upper head) on Metal1."""
    cell = canvas.pcell("rppd", x, y, w=um(w), l=um(l), b=0)
    heads = sorted((shape.dbbox() for shape in cell.each_shape(canvas.layer("Metal1"))), key=lambda box: box.bottom)
    return tuple(Box(box.left + x, box.bottom + y, box.right + x, box.top + y) for box in (heads[0], heads[-1]))


def serpentine(canvas, x, y, w, l, segments, pitch=None):
    """rppd of total length l as vertical segments in series, left to right: (first head, last head)."""
    pitch = pitch or w + 1.0
    part = l / segments
    if abs(round(part / GRID) * GRID - part) > 1e-6:
        raise ValueError(f"rppd of {l} um does not split into {segments} segments on the grid")
    heads = [rppd(canvas, x + i * pitch, y, w, part) for i in range(segments)]
    for i in range(segments - 1):
        side = 1 if i % 2 == 0 else 0
        left, right = heads[i][side], heads[i + 1][side]
        canvas.rect("Metal1", left.x1, left.y1, right.x2, left.y2)
    last_side = 1 if segments % 2 == 1 else 0
    return heads[0][0], heads[-1][last_side]


def split(total, parts):
    """Finger counts of one device drawn as several PCells, as even as possible."""
    base, extra = divmod(total, parts)
    counts = [base] * parts
    for i in range(extra):
        counts[(i * parts) // max(extra, 1)] += 1
    return counts


class Size:
    def __init__(self, params):
        self.w = si(params["w"]) * 1e6
        self.l = si(params["l"]) * 1e6
        self.ng = int(params.get("ng", "1"))
        self.finger = round(self.w / self.ng, 4)


class Channel:
    """Horizontal Metal4 buses, stacked from y upwards (or downwards with step -1).

    A lazy channel draws its buses only in finish(), once its length is known."""

    def __init__(self, canvas, y, x1, x2, step=1, lazy=False):
        self.canvas, self.y, self.x1, self.x2, self.step, self.lazy = canvas, y, x1, x2, step, lazy
        self.buses = {}

    def bus(self, net, width, x1=None, x2=None, key=None, space=BUS_SPACE):
        x1 = self.x1 if x1 is None else x1
        x2 = self.x2 if x2 is None else x2
        if self.step > 0:
            box = Box(x1, self.y, x2, self.y + width)
            self.y += width + space
        else:
            box = Box(x1, self.y - width, x2, self.y)
            self.y -= width + space
        self.buses[key or net] = box
        if not self.lazy:
            self.canvas.claim(4, box, net, space=0.4)
            self.canvas.box("Metal4", box)
        return box

    def finish(self, x1, x2):
        """Give the buses their length; they are drawn by trim()."""
        for net, box in self.buses.items():
            box.x1, box.x2 = x1, x2
            self.canvas.claim(4, box, net, space=0.4)

    def trim(self):
        """Draw each bus only as far as the drops and trunks that land on it, to keep its capacitance low."""
        for net, box in self.buses.items():
            ends = [wire for level in (3, 5) for wire, owner in self.canvas.wires.get(level, [])
                    if owner == net and wire.y1 <= box.y2 and box.y1 <= wire.y2
                    and box.x1 <= wire.xc <= box.x2]
            if ends:
                box.x1 = max(box.x1, min(wire.x1 for wire in ends) - 0.5)
                box.x2 = min(box.x2, max(wire.x2 for wire in ends) + 0.5)
            self.canvas.box("Metal4", box)

    def __getitem__(self, net):
        return self.buses[net]


def row(canvas, kind, x, y, parts, finger, l, gate):
    """PCells side by side from x: parts is a list of finger counts; returns the Mos list."""
    devices = []
    for ng in parts:
        device = Mos(canvas, kind, x, y, finger * ng, l, ng, gate=gate)
        devices.append(device)
        x = device.active.x2 + GAP
    return devices



def spread(x1, x2, count):
    if count == 1:
        return [(x1 + x2) / 2]
    return [x1 + (x2 - x1) * i / (count - 1) for i in range(count)]


def drop_near(canvas, net, x, width, start, start_level, end, end_level, step=0.2, tries=25, strict=False,
               reach=1.0):
    """A drop at x, or at the nearest free place along the start box, which is drawn longer to meet it."""
    for i in range(tries):
        for sign in ((1,) if i == 0 else (1, -1)):
            spot = x + sign * i * step
            if spot - width / 2 < start.x1 - reach or spot + width / 2 > start.x2 + reach:
                continue
            wire = Box(spot - width / 2, min(start.y1, end.y1), spot + width / 2, max(start.y2, end.y2))
            if canvas.free(3, wire, net, strict=strict):
                if wire.x1 < start.x1 or wire.x2 > start.x2:
                    canvas.rect(METALS[start_level - 1], min(start.x1, wire.x1), start.y1,
                                max(start.x2, wire.x2), start.y2)
                return canvas.drop(net, spot, width, start, start_level, end, end_level)
    raise ValueError(f"no room for a drop of {net} near x = {x:.2f}")


def connect(canvas, device, nets, channel, tap=None, width=0.6):
    """Wire one Mos (gate on top) into the channel above it.

    nets maps "d", "g" and "s" to net names. With tap given (a Metal1 box below the
    device), the sources run down into it instead; a terminal whose net is None is
    left to the caller."""
    active = device.active
    small = device.finger_width < 1.5
    if tap is not None:
        for strip in device.sources:
            canvas.rect("Metal1", strip.x1, tap.y2 - 0.1, strip.x2, strip.y1 + 0.01)
    drains, sources = None, None
    if small:
        span = (active.y1 + 0.05, active.y2 - 0.05)
        for terminal, strips, shift in (("d", device.drains, 0.2), ("s", device.sources, -0.2)):
            if nets.get(terminal) is None or (terminal == "s" and tap is not None):
                continue
            device.hook(strips, *span, bar=False)
            for strip in strips:
                region = Box(strip.xc - 0.105, span[0], strip.xc + 0.105, span[1])
                drop_near(canvas, nets[terminal], strip.xc + shift, 0.3, region, 2, channel[nets[terminal]], 4,
                           tries=30, strict=True)
        drop_near(canvas, nets["g"], device.gate.xc, 0.3, device.gate, 1, channel[nets["g"]], 4,
                   tries=40, reach=1.2, strict=True)
        return None, None
    if tap is not None or nets.get("s") is None:
        drain_span = (active.y1 + 0.1, active.y2 - 0.1)
    else:
        source_span, drain_span = device.halves()
        sources = device.hook(device.sources, *source_span)
    if nets.get("d") is not None:
        drains = device.hook(device.drains, *drain_span)
        count = max(1, int(drains.width / 5.0) + 1)
        inner = 0.4 if drains.width > 1.2 else 0.0
        for x in spread(drains.x1 + inner + width / 2 if inner else drains.xc,
                         drains.x2 - inner - width / 2 if inner else drains.xc, count):
            drop_near(canvas, nets["d"], x, width, drains, 2, channel[nets["d"]], 4, strict=True)
    if sources is not None:
        count = max(1, int(sources.width / 5.0) + 1)
        for x in spread(sources.x1 + 1.2, sources.x2 - 1.2, count) if sources.width > 3 else [sources.x1 + 0.4]:
            drop_near(canvas, nets["s"], x, width, sources, 2, channel[nets["s"]], 4, strict=True)
    if nets.get("g") is not None:
        drop_near(canvas, nets["g"], device.gate.xc, 0.3, device.gate, 1, channel[nets["g"]], 4,
                   tries=40, reach=1.2, strict=True)
    return drains, sources


def trunk(canvas, net, buses, x, width=0.6, step=0.8, tries=40):
    """Join buses of one net (Metal4) with one Metal5 wire at x or the nearest free place to its right."""
    low = min(buses, key=lambda box: box.y1)
    high = max(buses, key=lambda box: box.y2)
    for i in range(tries):
        spot = x + i * step
        wire = Box(spot - width / 2, low.y1, spot + width / 2, high.y2)
        if all(box.x1 <= wire.x1 and wire.x2 <= box.x2 for box in buses) and canvas.free(5, wire, net, strict=True):
            canvas.claim(5, wire, net)
            canvas.box("Metal5", wire)
            for box in buses:
                canvas.via_array(4, Box(wire.x1, box.y1, wire.x2, box.y2))
            return wire
    raise ValueError(f"no room for a trunk of {net} near x = {x:.2f}")


def join(canvas, net, buses, x, width=0.6):
    """Join buses of one net (Metal4) with one Metal5 wire at exactly x."""
    low = min(buses, key=lambda box: box.y1)
    high = max(buses, key=lambda box: box.y2)
    wire = Box(x - width / 2, low.y1, x + width / 2, high.y2)
    for box in buses:
        if not (box.x1 <= wire.x1 and wire.x2 <= box.x2):
            raise ValueError(f"{net} at x = {x:.2f} is off its bus at {box}")
    canvas.claim(5, wire, net)
    canvas.box("Metal5", wire)
    for box in buses:
        canvas.via_array(4, Box(wire.x1, box.y1, wire.x2, box.y2))
    return wire
