"""Stretcher core layout: places IHP SG13G2 PCells in rows and draws the wires between them."""

import os
import sys

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, PDK)
sys.path.insert(0, os.path.join(PDK, "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuit", "stretcher.spice")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

# Geometry in nm
VIA = 190            # Via1 to Via3 size
PAD = 290            # metal pad around a via
TRACK = 300          # channel track width
PITCH = 800          # channel track pitch
DROP = 290           # vertical Metal3 width
COLUMN_PITCH = 1000  # Metal4 column pitch
GAP = 1000           # Activ to Activ inside a row
TURNED_GAP = 1500    # Activ to Activ after a unit turned on its side, whose gate pad stands out to the right
TAP = 1000           # tap strip width
RING = 5500          # Activ of a ringed unit to the next Activ
SPACE = 210          # Metal2 and Metal3 spacing


def um(value):
    return int(round(value * 1000))


def parse_schematic(path):
    """Transistors and capacitors of the stretcher subcircuit, with their nets and sizes."""
    devices = {}
    ports = []
    for line in open(path):
        line = line.split("$")[0].strip()
        if line.startswith(".subckt"):
            ports = line.split()[2:]
        if not line.startswith("X"):
            continue
        fields = line.split()
        name = fields[0]
        params = dict(field.split("=") for field in fields if "=" in field)
        nets = [field for field in fields[1:] if "=" not in field]
        if nets[-1].startswith("sg13_hv"):
            drain, gate, source, bulk, model = nets
            devices[name] = {"kind": "pmos" if "pmos" in model else "nmos", "d": drain, "g": gate, "s": source,
                             "b": bulk, "w": float(params["w"].rstrip("u")), "l": float(params["l"].rstrip("u")),
                             "m": int(params.get("m", 1))}
        elif nets[-1] == "cap_cmim":
            devices[name] = {"kind": "cap", "top": nets[0], "bottom": nets[1],
                             "w": float(params["w"].rstrip("u")), "l": float(params["l"].rstrip("u"))}
        else:
            raise ValueError(f"{name}: no drawing for model {nets[-1]}")
    return ports, devices


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("stretcher")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def shapes_of(self, cell, layer):
        boxes = []
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            boxes.append(iterator.shape().bbox().transformed(iterator.trans()))
            iterator.next()
        return boxes

    def stack(self, x, y, low, high):
        """Vias and pads from metal `low` up to metal `high` (1 to 5) at one point."""
        for level in range(low, high + 1):
            tall = 340 if level == 1 else 520
            self.box(f"Metal{level}", x - PAD // 2, y - tall // 2, x + PAD // 2, y + tall // 2)
            if level < high:
                self.square(f"Via{level}", x, y, VIA)

    def label(self, metal, x, y, text, size=PAD):
        self.square(f"{metal}.pin", x, y, size)
        self.top.shapes(self.index[f"{metal}.text"]).insert(db.Text(text, db.Trans(x, y)))


class Unit:
    """One transistor finger drawn by the kit's PCell, with its three terminals brought out."""

    def __init__(self, name, kind, w, l, d, g, s, b):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.nets = {"d": d, "g": g, "s": s, "b": b}
        self.sides = {"s": "up", "d": "up", "g": "down"}
        self.turned = False   # on its side, source at the bottom and drain at the top
        self.ring = None      # net of its own well, inside a tap ring and a substrate ring
        self.tied = False     # gate strapped to the drain

    def build(self, drawing):
        cell = drawing.pcell("pmosHV" if self.kind == "pmos" else "nmosHV",
                             {"w": f"{self.w}u", "l": f"{self.l}u", "ng": "1"})
        stripes = sorted(drawing.shapes_of(cell, "Metal1"), key=lambda box: box.left)
        gate = drawing.shapes_of(cell, "GatPoly")[0]
        active = db.Box()
        for box in drawing.shapes_of(cell, "Activ"):
            active += box
        self.cell, self.stripes, self.gate, self.active = cell, stripes, gate, active
        if self.turned:
            self.width, self.height = active.height(), active.width()
            self.lead, self.trail = 0, TURNED_GAP
        else:
            self.width, self.height = active.width(), active.height()
            self.lead, self.trail = (RING, RING) if self.ring else (0, GAP)

    def draw(self, drawing, x, y):
        """Places the finger with its Activ corner at (x, y); returns the terminal points to route.

        The shapes are drawn upright and then turned with the finger, so a turned finger has its source and
        drain pads at the left ends of horizontal stripes and its gate pad at its right side.
        """
        if self.turned:
            place = db.Trans(1, False, x + self.active.top, y - self.active.left)
        else:
            place = db.Trans(x - self.active.left, y - self.active.bottom)
        drawing.top.insert(db.CellInstArray(self.cell.cell_index(), place))
        shapes = []

        def stack(cx, cy, low, high):
            for level in range(low, high + 1):
                tall = 340 if level == 1 else 520
                shapes.append((f"Metal{level}", db.Box(cx - PAD // 2, cy - tall // 2, cx + PAD // 2, cy + tall // 2)))
                if level < high:
                    shapes.append((f"Via{level}", db.Box(cx - VIA // 2, cy - VIA // 2, cx + VIA // 2, cy + VIA // 2)))

        # source and drain from the stripe ends on the side they are routed to
        gx0, gx1 = self.gate.left, self.gate.right
        gc = (gx0 + gx1) // 2
        local = []
        side = self.active.right + 600
        for stripe, terminal in zip(self.stripes, ("s", "d")):
            cx = stripe.center().x
            if self.tied and terminal == "d":
                # A diode's drain rises at its gate strap, away from the source's drop. Each femtofarad
                # between lift and charge takes about 0.4 mV off a full-scale hold as lift falls after the peak.
                cy = stripe.top - PAD // 2 - 40
                shapes.append(("Metal1", db.Box(stripe.left, cy - PAD // 2, side + PAD // 2, stripe.top)))
                cx = side
            elif self.turned or self.sides[terminal] == "up":
                cy = stripe.top - PAD // 2 - 40
                shapes.append(("Metal1", db.Box(cx - PAD // 2, cy - PAD // 2, cx + PAD // 2, stripe.top)))
            else:
                # A drop down passes the gate's pad, so on a short gate it moves out by up to 80 nm
                outward = 1 if cx > gc else -1
                cx = gc + outward * max(abs(cx - gc), PAD + SPACE + 20)
                cy = stripe.bottom + PAD // 2 + 40
                shapes.append(("Metal1", db.Box(min(cx - PAD // 2, stripe.left), stripe.bottom,
                                                max(cx + PAD // 2, stripe.right), cy + PAD // 2)))
            stack(cx, cy, 1, 3)
            local.append((terminal, cx, cy))

        # gate through a poly pad below the finger
        half = max(150, (gx1 - gx0) // 2)
        bottom = self.gate.bottom
        shapes.append(("GatPoly", db.Box(gx0, bottom - 450, gx1, bottom + 10)))
        shapes.append(("GatPoly", db.Box(gc - half, bottom - 760, gc + half, bottom - 440)))
        cy = bottom - 600
        shapes.append(("Cont", db.Box(gc - 80, cy - 80, gc + 80, cy + 80)))
        stack(gc, cy, 1, 3)
        if self.tied:
            # Metal2 strap round the drain side, so a diode needs no track for its gate
            _, dx, dy = local[1]
            shapes.append(("Metal2", db.Box(gc - PAD // 2, cy - PAD // 2, side + PAD // 2, cy + PAD // 2)))
            shapes.append(("Metal2", db.Box(side - PAD // 2, cy - PAD // 2, side + PAD // 2, dy + PAD // 2)))
            shapes.append(("Metal2", db.Box(dx - PAD // 2, dy - PAD // 2, side + PAD // 2, dy + PAD // 2)))
        else:
            local.append(("g", gc, cy))

        for layer, box in shapes:
            drawing.top.shapes(drawing.index[layer]).insert(box.transformed(place))
        points = []
        for terminal, cx, cy in local:
            point = place * db.Point(cx, cy)
            points.append((terminal, self.nets[terminal], point.x, point.y, self.sides[terminal]))
        return points


def units_of(devices, name, count, prefix=None):
    device = devices[name]
    fingers = device["m"] * count
    width = device["w"] / count
    return [Unit(f"{prefix or name}_{index}", device["kind"], round(width, 3), device["l"],
                 device["d"], device["g"], device["s"], device["b"]) for index in range(fingers)]


def dummy(kind, w, l, net):
    return Unit("dummy", kind, w, l, net, net, net, net)


def turn(units):
    """Stands the fingers on their sides, each with its drain up and its source and gate down."""
    for unit in units:
        unit.turned = True
        unit.sides = {"s": "down", "d": "up", "g": "down"}
    return units


def route(units, **sides):
    """Sends the given terminals of every finger to the channel on that side, for example d="down"."""
    for unit in units:
        unit.sides.update(sides)
    return units


def interleave(groups, order):
    """Fingers in the order of the letters in `order`, one from its group for each letter."""
    queues = {key: list(units) for key, units in groups.items()}
    placed = [queues[key].pop(0) for key in order]
    left = [key for key, units in queues.items() if units]
    if left:
        raise ValueError(f"fingers of {', '.join(left)} left out of the order")
    return placed


def centroid(groups, names):
    """A mirror-symmetric order of the groups' fingers, outermost name first, so every group is centred."""
    half = []
    for name in names:
        half += [name] * (len(groups[name]) // 2)
    middle = [name for name in names if len(groups[name]) % 2]
    if len(middle) > 1:
        raise ValueError(f"{', '.join(middle)} all have odd finger counts and cannot share one centre")
    return interleave(groups, half + middle + half[::-1])


class Row:
    """Fingers side by side, a gate channel below them and a source-drain channel above.

    A row that shares the channel below takes the source-drain channel of the row under it as its gate
    channel, so the two rows route their common nets on one track each.
    """

    def __init__(self, name, kind, units, well=None, tap=None, x0=0, rings=False, axis=None, shared=False):
        self.name, self.kind, self.units, self.x0, self.rings, self.axis = name, kind, units, x0, rings, axis
        self.shared = shared
        self.margin = 4000 if rings else 0
        self.well = well or ("VDD" if kind == "pmos" else None)
        self.tap = tap or (self.well if kind == "pmos" else "VSS")

    def nets(self, side):
        found = []
        for unit in self.units:
            for terminal in ("s", "d", "g"):
                if unit.sides[terminal] != side or (terminal == "g" and unit.tied):
                    continue
                if unit.nets[terminal] not in found:
                    found.append(unit.nets[terminal])
            if unit.ring and side == "up":
                found += [net for net in (unit.ring, "VSS") if net not in found]
        if side == "up":
            for net in [self.tap] + (["VSS"] if self.rings else []):
                if net not in found:
                    found.append(net)
        return found

    def offsets(self):
        """Activ left edge of each built finger from the row's start."""
        x, found = 0, []
        for unit in self.units:
            x += unit.lead
            found.append(x)
            x += unit.width + unit.trail
        return found

    def centre(self, units):
        """Middle of the given fingers from the row's start."""
        offsets = dict(zip(map(id, self.units), self.offsets()))
        left = min(offsets[id(unit)] for unit in units)
        right = max(offsets[id(unit)] + unit.width for unit in units)
        return (left + right) // 2


class Crowded(ValueError):
    """Two nets' drops into a shared channel too close; the row whose drops came second must move."""

    def __init__(self, row, message):
        super().__init__(message)
        self.row = row


class Core:
    def __init__(self, ports, devices):
        self.ports, self.devices = ports, devices
        self.drawing = Layout()
        self.tracks = {}      # (channel, net) -> (y, x_min, x_max)
        self.channels = []    # names in order
        self.order = {}       # channel -> net order
        self.fixed = {}       # net -> column x chosen by hand
        self.row_end = {}     # channel -> right end of its rows
        self.metal3 = []      # (box, net) of every drop
        self.local = []       # nets whose column stands over the rows, near their terminals

    def track(self, channel, net, x):
        y, low, high = self.tracks[(channel, net)]
        self.tracks[(channel, net)] = (y, min(low, x), max(high, x))

    def build_row(self, row, y):
        """Draws one row from height y upward; returns the height of its top."""
        drawing = self.drawing
        for unit in row.units:
            unit.build(drawing)
        height = max(unit.height for unit in row.units)

        # gate channel, or the channel of the row below
        if row.shared:
            channel = self.channels[-1]
            active_y = y + 600 + row.margin
        else:
            channel = row.name + ".g"
            self.channels.append(channel)
            gate_nets = self.order.get(channel) or row.nets("down")
            self.add_tracks(channel, gate_nets, y + 600)
            active_y = y + 600 + len(gate_nets) * PITCH + 1200 + row.margin
        gate_channel = channel

        # fingers, with a tap ring and a substrate ring round any finger in its own well
        points = []
        for unit, offset in zip(row.units, row.offsets()):
            unit.x = x = row.x0 + offset
            points += [(gate_channel if side == "down" else row.name + ".sd", net, px, py, side)
                       for _, net, px, py, side in unit.draw(drawing, x, active_y)]
            if unit.ring:
                inner = db.Box(x - 1000, active_y - 1600, x + unit.width + 1000, active_y + unit.height + 700)
                points += self.rings(row, inner, unit.ring)
        last = row.units[-1]
        row.x1 = last.x + last.width
        self.row_end[row.name + ".sd"] = row.x1
        self.row_end[gate_channel] = max(self.row_end.get(gate_channel, row.x1), row.x1)
        top = active_y + height

        # well, thick oxide and tap strip, or guard rings
        tap_y = top + 900 + row.margin
        if row.rings:
            inner = db.Box(row.x0 - 1000, active_y - 1600, row.x1 + 1000, top + 700)
            points += self.rings(row, inner, row.tap)
        elif row.kind == "pmos":
            drawing.box("NWell", row.x0 - 2120, active_y - 620, row.x1 + 620, tap_y + TAP + 620)
            drawing.box("Activ", row.x0 - 1500, tap_y, row.x1, tap_y + TAP)
        else:
            drawing.box("Activ", row.x0 - 1500, tap_y, row.x1, tap_y + TAP)
            drawing.box("pSD", row.x0 - 1530, tap_y - 30, row.x1 + 30, tap_y + TAP + 30)
        if not row.rings:
            drawing.box("ThickGateOx", row.x0 - 2120, active_y - 620, row.x1 + 620, tap_y + TAP + 620)
            drawing.box("Metal1", row.x0 - 1500, tap_y + 80, row.x1, tap_y + TAP - 80)
            for cx in range(row.x0 - 1200, row.x1 - 200, 700):
                drawing.square("Cont", cx, tap_y + TAP // 2, 160)
            tap_x = row.x0 - 1000
            drawing.stack(tap_x, tap_y + TAP // 2, 1, 3)
            points.append((row.name + ".sd", row.tap, tap_x, tap_y + TAP // 2, "up"))

        # source-drain channel
        channel = row.name + ".sd"
        self.channels.append(channel)
        sd_nets = self.order.get(channel) or row.nets("up")
        base = tap_y + TAP + 900
        self.add_tracks(channel, sd_nets, base)

        # drops from the terminals to their tracks, to the row's own track of a net where it has one
        for channel, net, px, py, side in points:
            key = (channel, f"{net}@{row.name}")
            if key not in self.tracks:
                key = (channel, net)
            if key not in self.tracks:
                raise ValueError(f"{net} of row {row.name} has no track in channel {channel}")
            ty = self.tracks[key][0]
            self.drop(net, db.Box(px - DROP // 2, min(py, ty) - PAD // 2, px + DROP // 2, max(py, ty) + PAD // 2),
                      row.name)
            drawing.square("Via2", px, ty, VIA)
            self.track(*key, px)
        if row.shared:
            self.risers(gate_channel)
        return base + len(sd_nets) * PITCH + 600

    def risers(self, channel):
        """Joins each row's own track of a net in a shared channel to the net's common track, by one Metal3
        riser where it keeps clear of every drop."""
        for (name, own), (y, low, high) in list(self.tracks.items()):
            if name != channel or "@" not in own:
                continue
            net = own.split("@")[0]
            common_y, common_low, common_high = self.tracks[(channel, net)]
            target = (max(low, common_low) + min(high, common_high)) // 20 * 10
            for step in range(0, 60000, 50):
                found = None
                for x in (target + step, target - step):
                    box = db.Box(x - DROP // 2, min(y, common_y) - PAD // 2, x + DROP // 2, max(y, common_y) + PAD // 2)
                    if self.clear(net, box):
                        found = box
                        break
                if found:
                    break
            else:
                raise ValueError(f"no room for a riser of {net} in channel {channel}")
            x = found.center().x
            self.metal3.append((found, net))
            self.drawing.box("Metal3", found.left, found.bottom, found.right, found.top)
            for track_y in (y, common_y):
                self.drawing.square("Via2", x, track_y, VIA)
            self.track(channel, own, x)
            self.track(channel, net, x)

    def clear(self, net, box):
        """Whether Metal3 at box keeps its spacing from all other Metal3. Two drops of one net at one x merge
        cleanly; at any other distance they keep the spacing of Metal3 and so also of their vias."""
        for other, other_net in self.metal3:
            if other_net == net and other.left == box.left:
                continue
            if other.enlarged(SPACE - 1, SPACE - 1).overlaps(box):
                return False
        return True

    def add_tracks(self, channel, nets, y):
        """Tracks at the channel's pitch from height y; an empty name leaves its place free."""
        for index, net in enumerate(nets):
            if net:
                self.tracks[(channel, net)] = (y + index * PITCH, 10 ** 9, -10 ** 9)

    def drop(self, net, box, row):
        """Metal3 that must keep its spacing from all other Metal3 where two rows share a channel."""
        if not self.clear(net, box):
            raise Crowded(row, f"Metal3 of {net} at {box} comes too close to other Metal3")
        self.metal3.append((box, net))
        self.drawing.box("Metal3", box.left, box.bottom, box.right, box.top)

    def rings(self, row, inner, tap):
        """An n-tap ring on the well's net round inner and a grounded substrate ring round that; returns the
        points of both on the row's source-drain channel."""
        drawing = self.drawing
        well = self.ring(inner, TAP, "n", tap)
        drawing.box("NWell", well.left - 620, well.bottom - 620, well.right + 620, well.top + 620)
        guard = self.ring(well.enlarged(1500, 1500), TAP, "p", "VSS")
        drawing.box("ThickGateOx", guard.left - 620, guard.bottom - 620, guard.right + 620, guard.top + 620)
        points = []
        for box, net in ((well, tap), (guard, "VSS")):
            ring_x = box.left + TAP // 2 + 200 if net == "VSS" else box.left + TAP // 2
            drawing.stack(ring_x, box.top - TAP // 2, 1, 3)
            points.append((row.name + ".sd", net, ring_x, box.top - TAP // 2, "up"))
        return points

    def columns(self, x_start, extra):
        """Metal4 columns join the tracks of nets that reach several channels, ports, or the caps."""
        drawing = self.drawing
        nets = []
        for (channel, net) in self.tracks:
            channels = [c for (c, n) in self.tracks if n == net]
            if (len(channels) > 1 or net in self.ports or net in extra) and net not in nets:
                nets.append(net)
        # A column stands left of every row, where no terminal drops, or just right of the rows whose channels
        # it joins, whichever side is nearer the net's terminals, so the tracks stay short.
        def needed(net):
            ends = [self.row_end[c] for (c, n) in self.tracks if n == net]
            return max(ends) + 3000 if ends else x_start

        def centre(net):
            spans = [(low + high) / 2 for (c, n), (_, low, high) in self.tracks.items() if n == net and low <= high]
            return sum(spans) / len(spans) if spans else x_start

        self.column_x = dict(self.fixed)
        for net in self.local:
            if net in nets and net not in self.fixed:
                self.column_x[net] = self.local_column(net)
        left = min(self.fixed.values(), default=0) - COLUMN_PITCH
        right = -10 ** 9
        for net in sorted((net for net in nets if net not in self.column_x), key=lambda net: (needed(net), net)):
            if centre(net) - left < needed(net) - centre(net):
                self.column_x[net] = left
                left -= COLUMN_PITCH
            else:
                right = max(needed(net), right + COLUMN_PITCH)
                self.column_x[net] = right
        for (channel, net), (y, low, high) in self.tracks.items():
            if low > high:
                low = high = self.column_x.get(net, 0)
            if net in self.column_x:
                low, high = min(low, self.column_x[net]), max(high, self.column_x[net])
                drawing.stack(self.column_x[net], y, 2, 4)
            drawing.box("Metal2", low - PAD // 2, y - TRACK // 2, high + PAD // 2, y + TRACK // 2)
        self.column_span = {}
        for net, x in self.column_x.items():
            ys = [y for (c, n), (y, _, _) in self.tracks.items() if n == net]
            self.column_span[net] = [min(ys), max(ys)]

    def local_column(self, net):
        """The x nearest the middle of the net's tracks where a column's vias keep clear of all other Metal3
        and of the other columns over the rows."""
        spans = [(y, low, high) for (c, n), (y, low, high) in self.tracks.items() if n == net and low <= high]
        low, high = max(span[1] for span in spans), min(span[2] for span in spans)
        target = (low + high) // 20 * 10
        ys = [span[0] for span in spans]
        for step in range(0, 60000, 50):
            for x in (target + step, target - step):
                pads = [db.Box(x - PAD // 2, y - 260, x + PAD // 2, y + 260) for y in ys]
                if any(other.enlarged(SPACE - 1, SPACE - 1).overlaps(pad) for pad in pads for other, _ in self.metal3):
                    continue
                if any(abs(x - self.column_x[other]) < COLUMN_PITCH for other in self.local if other in self.column_x):
                    continue
                self.metal3 += [(pad, net) for pad in pads]
                return x
        raise ValueError(f"no room for a column of {net} over the rows")

    def reach(self, net, y):
        """Extends a column to height y and returns its x."""
        span = self.column_span[net]
        span[0], span[1] = min(span[0], y), max(span[1], y)
        return self.column_x[net]

    def finish_columns(self):
        for net, x in self.column_x.items():
            low, high = self.column_span[net]
            self.drawing.box("Metal4", x - PAD // 2, low - PAD // 2, x + PAD // 2, high + PAD // 2)
            if net in self.ports:
                self.drawing.label("Metal4", x, high, net)

    def ring(self, box, width, kind, net):
        """A closed tap ring of the given width around box; returns a point on its Metal1."""
        drawing = self.drawing
        outer = box.enlarged(width, width)
        sides = [db.Box(outer.left, outer.bottom, outer.right, box.bottom),
                 db.Box(outer.left, box.top, outer.right, outer.top),
                 db.Box(outer.left, box.bottom, box.left, box.top),
                 db.Box(box.right, box.bottom, outer.right, box.top)]
        metal = [db.Box(outer.left, outer.bottom, outer.right, box.bottom),
                 db.Box(outer.left, box.top, outer.right, outer.top),
                 db.Box(outer.left, outer.bottom, box.left, outer.top),
                 db.Box(box.right, outer.bottom, outer.right, outer.top)]
        for side in metal:
            drawing.box("Metal1", side.left + 80, side.bottom + 80, side.right - 80, side.top - 80)
            if kind == "p":
                drawing.box("pSD", side.left - 30, side.bottom - 30, side.right + 30, side.top + 30)
        for side in sides:
            drawing.box("Activ", side.left, side.bottom, side.right, side.top)
            for cx in range(side.left + 300, side.right - 200, 700):
                for cy in range(side.bottom + 300, side.top - 200, 700):
                    drawing.square("Cont", cx, cy, 160)
        return outer

    def capacitor(self, name, x, y, tab_x, tab_depth, ground_x):
        """cap_cmim with its lower-left MIM corner at (x, y); top plate brought down to a Metal3 stub."""
        drawing = self.drawing
        device = self.devices[name]
        cell = drawing.pcell("cmim", {"w": f"{device['w']}u", "l": f"{device['l']}u"})
        drawing.place(cell, x, y)

        # top plate down through a TopMetal1 tab and a Metal5 island
        tx = x + tab_x
        drawing.box("TopMetal1", tx - 1000, y - tab_depth - 800, tx + 1000, y + 500)
        drawing.box("Metal5", tx - 800, y - tab_depth - 800, tx + 800, y - tab_depth + 800)
        drawing.square("TopVia1", tx, y - tab_depth, 420)
        drawing.stack(tx, y - tab_depth, 3, 5)
        top = (tx, y - tab_depth)

        # bottom plate down through a Metal5 tab
        gx = x + ground_x
        drawing.box("Metal5", gx - 800, y - 7300 - 800, gx + 800, y - 500)
        drawing.stack(gx, y - 7300, 3, 5)
        return top, (gx, y - 7300)

    def wire(self, net, x, y):
        """Metal3 from a stub at (x, y) to the net's column."""
        column = self.reach(net, y)
        self.drawing.box("Metal3", min(x, column) - PAD // 2, y - PAD // 2, max(x, column) + PAD // 2, y + PAD // 2)
        self.drawing.stack(column, y, 3, 4)


def build(path):
    """Draws the core, moving a row that shares a channel right in 200 nm steps until its drops clear the
    drops of the row below."""
    nudges = {}
    for attempt in range(100):
        try:
            return draw(path, nudges)
        except Crowded as crowded:
            nudges[crowded.row] = nudges.get(crowded.row, 0) + 200
    raise ValueError(f"drops still crowded after moving rows by {nudges}")


def draw(path, nudges):
    ports, devices = parse_schematic(SCHEMATIC)
    core = Core(ports, devices)

    placed = set()

    def fingers(name, count=1):
        if name in placed:
            raise ValueError(f"{name} is placed twice")
        placed.add(name)
        return units_of(devices, name, count)

    def matched(names, split, net):
        """Equal fingers of every name in a common-centroid order, with a dummy of the same size at each end.

        `split` gives the fingers per multiplier of each name. Where more than one name would have an odd
        finger count, every finger is halved again, so the fingers stay equal and the order keeps one centre.
        """
        split = {name: split[name] if isinstance(split, dict) else split for name in names}
        if sum(devices[name]["m"] * split[name] % 2 for name in names) > 1:
            split = {name: 2 * count for name, count in split.items()}
        groups = {name: fingers(name, split[name]) for name in names}
        sizes = {(unit.w, unit.l) for units in groups.values() for unit in units}
        if len(sizes) > 1:
            raise ValueError(f"fingers of {', '.join(names)} differ in size: {sorted(sizes)}")
        unit = groups[names[0]][0]
        return [dummy(unit.kind, unit.w, unit.l, net)] + centroid(groups, names) + [dummy(unit.kind, unit.w, unit.l, net)]

    def named(units, *names):
        return [unit for unit in units if unit.name.rsplit("_", 1)[0] in names]

    def dummies(units):
        return [unit for unit in units if unit.name == "dummy"]

    # read mirror with its switches beside it, so the node between them stays small
    row_c = matched(["XM23", "XM24"], {"XM23": 2, "XM24": 1}, "VSS") + fingers("XM25") + fingers("XM51")

    # VBN units that set the write and read balance, XM21 and XM26 mirrored round XM40 on one centre, all
    # stood on their sides so that XM40's drains sit close together. The one-way diode goes beside them in
    # its own well on the charge node, and the source node's clamp beyond it, clear of the pull-up row's drops.
    diode = fingers("XM41")
    diode[0].ring, diode[0].tied = "charge", True
    units = turn(matched(["XM26", "XM21", "XM40"], 1, "VSS"))
    row_b = fingers("XM49") + diode + units
    vbn = units

    # pull-up mirror with XM22 at its centre, the read reference with its switch, and the pull-up's own
    # supply switch. The lift, source and pull-up nodes drop to the channel under the row, which the VBN
    # row shares, so they stay within that channel.
    units = matched(["XM13", "XM12", "XM22"], 1, "VDD")
    route(named(units, "XM13"), s="down", d="down")
    route(named(units, "XM12"), d="down")
    route(dummies(units), g="up")
    pull_up = units
    reference = matched(["XM27", "XM28"], 1, "VDD")
    route(named(reference, "XM27"), d="down")
    route(dummies(reference), g="up")
    row_f = units + route(fingers("XM14"), d="down") + reference + fingers("XM29") + fingers("XM48")

    # second-branch mirror and tail source
    row_e = matched(["XM8", "XM9", "XM10"], 2, "VDD") + fingers("XM3")

    # pull-down devices beside the branch mirrors, whose pull-up and pull-down copies drop to the channel
    # under the row, which the second-branch row shares
    units = matched(["XM4", "XM5", "XM6", "XM7", "XM11"], 2, "VSS")
    route(named(units, "XM6", "XM11"), d="down")
    route(dummies(units), g="up")
    branch = units
    row_a = fingers("XM16") + route(fingers("XM19"), d="down") + route(fingers("XM15"), d="down") + units

    # NMOS switches, the hold side first
    row_d = []
    for name in ["XM42", "XM34", "XM36", "XM30", "XM32", "XM39", "XM44", "XM46"]:
        row_d += fingers(name)

    # PMOS switches, the hold side first
    row_g = []
    for name in ["XM43", "XM35", "XM37", "XM31", "XM33", "XM38", "XM45", "XM47"]:
        row_g += fingers(name)

    # input pair, ABBA with dummies, in its own well
    row_i = matched(["XM1", "XM2"], 2, "tail")

    # A transistor named in no row above is a switch added to the schematic. It goes at the end of the
    # pull-up row (PMOS) or the NMOS switch row, next to the switches it most likely joins.
    for name, device in devices.items():
        if device["kind"] != "cap" and name not in placed:
            (row_f if device["kind"] == "pmos" else row_d).extend(fingers(name))

    # Rows follow the signal: read stage, VBN units with the diode, pull-up, second branch, first branch with
    # the pull-down, pair, then the switch rows under the capacitors, so the hold node stays within the
    # top-left corner.
    axis = 15000
    rows = [Row("c", "nmos", row_c), Row("b", "nmos", row_b), Row("f", "pmos", row_f, shared=True),
            Row("e", "pmos", row_e), Row("a", "nmos", row_a, shared=True),
            Row("i", "pmos", row_i, well="tail", tap="tail", rings=True, axis=axis),
            Row("d", "nmos", row_d), Row("g", "pmos", row_g)]
    by_name = {row.name: row for row in rows}

    # The pull-up mirror, the VBN units, the second-branch mirror, the branch mirrors and the read mirror
    # share one vertical axis, so the loop nodes between them run straight up.
    for row in rows:
        for unit in row.units:
            unit.build(core.drawing)
    groups = {"c": by_name["c"].units[:5], "b": vbn, "f": pull_up, "e": by_name["e"].units[:8], "a": branch}
    centres = {name: by_name[name].centre(units) for name, units in groups.items()}
    middle = max(centres.values()) + 2000
    for name, centre in centres.items():
        by_name[name].x0 = (middle - centre) // 10 * 10 + nudges.get(name, 0)

    # Shared channels: the lower row's nets at the bottom, the upper row's at the top, and the loop nodes
    # with a free place on each side, since much of their wiring is coupling to the next track. A loop node
    # with many drops from both rows gets a track at each edge (lift@b is the VBN row's own), so every drop
    # stays short, and one riser joins the two.
    def arrange(channel, preferred, rows_below_and_above):
        nets = []
        for row, side in rows_below_and_above:
            nets += [net for net in row.nets(side) if net not in nets]
        missing = [net for net in nets if net not in preferred]
        core.order[channel] = [net for net in preferred if not net or net.split("@")[0] in nets] + missing

    arrange("b.sd", ["lift@b", "", "VSS", "charge", "pullup@b", "turned", "late", "RDB", "RD", "source", "",
                     "pullup", "", "lift"],
            [(by_name["b"], "up"), (by_name["f"], "down")])
    arrange("e.sd", ["VDD", "tail", "turn", "", "pullup", "", "pulldown", "", "first", "second", "TRKB"],
            [(by_name["e"], "up"), (by_name["a"], "down")])
    core.local = ["pullup", "charge"]

    # The hold track is the lowest of its channel, between the tap strip and the supply track, and runs
    # left to its own column, away from every phase line. The pair's gate tracks have tail between them.
    for row in rows:
        nets = row.nets("up")
        if "HOLD" in nets:
            nets.remove("HOLD")
            nets.remove(row.tap)
            core.order[row.name + ".sd"] = ["HOLD", row.tap] + nets
    core.order["i.g"] = ["SENSE", "tail", "inverting"]
    core.fixed["HOLD"] = -4000
    core.fixed["SENSE"] = -5000

    y = 0
    for row in rows:
        if row.axis is not None:
            for unit in row.units:
                unit.build(core.drawing)
            row.x0 = row.axis - row.centre(row.units)
        y = core.build_row(row, y)
    right = max(row.x1 for row in rows) + 4000

    # capacitors side by side over the pair, symmetric about its axis
    cap = um(devices["XC1"]["w"])
    cap_y = y + 9000
    hold, hold_ground = core.capacitor("XC1", axis - 3000 - cap, cap_y, 2000 + core.fixed["HOLD"] - (axis - 3000 - cap),
                                       3700, cap - 4000)
    drive, drive_ground = core.capacitor("XC2", axis + 3000, cap_y, 4000, 5500, cap - 4000)

    core.columns(right, ["HOLD", "DRIVE", "VSS"])
    core.wire("HOLD", *hold)
    core.wire("DRIVE", *drive)
    core.wire("VSS", *hold_ground)
    core.wire("VSS", *drive_ground)
    core.finish_columns()

    # ports with no device in this core (TRK) get a labelled stub each
    x = right + len(core.column_x) * COLUMN_PITCH
    for net in core.ports:
        if net not in core.column_x:
            core.drawing.box("Metal4", x - PAD // 2, 0, x + PAD // 2, 3000)
            core.drawing.label("Metal4", x, 1500, net)
            x += COLUMN_PITCH

    os.makedirs(os.path.dirname(path), exist_ok=True)
    core.drawing.layout.write(path)
    return core


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "stretcher.gds"))
