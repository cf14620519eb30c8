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
TAP = 1000           # tap strip width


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

    def build(self, drawing):
        cell = drawing.pcell("pmosHV" if self.kind == "pmos" else "nmosHV",
                             {"w": f"{self.w}u", "l": f"{self.l}u", "ng": "1"})
        stripes = sorted(drawing.shapes_of(cell, "Metal1"), key=lambda box: box.left)
        gate = drawing.shapes_of(cell, "GatPoly")[0]
        active = db.Box()
        for box in drawing.shapes_of(cell, "Activ"):
            active += box
        self.cell, self.stripes, self.gate, self.active = cell, stripes, gate, active
        self.width = active.width()
        self.height = active.height()

    def draw(self, drawing, x, y):
        """Places the finger with its Activ corner at (x, y); returns the terminal points to route."""
        drawing.place(self.cell, x - self.active.left, y - self.active.bottom)
        dx, dy = x - self.active.left, y - self.active.bottom
        points = []

        # source and drain up from the stripe tops
        for stripe, terminal in zip(self.stripes, ("s", "d")):
            cx = dx + stripe.center().x
            cy = dy + stripe.top - PAD // 2 - 40
            drawing.box("Metal1", cx - PAD // 2, cy - PAD // 2, cx + PAD // 2, dy + stripe.top)
            drawing.stack(cx, cy, 1, 3)
            points.append((terminal, self.nets[terminal], cx, cy, "up"))

        # gate down through a poly pad below the finger
        gx0, gx1 = dx + self.gate.left, dx + self.gate.right
        gc = (gx0 + gx1) // 2
        half = max(150, (gx1 - gx0) // 2)
        bottom = dy + self.gate.bottom
        drawing.box("GatPoly", gx0, bottom - 450, gx1, bottom + 10)
        drawing.box("GatPoly", gc - half, bottom - 760, gc + half, bottom - 440)
        cy = bottom - 600
        drawing.square("Cont", gc, cy, 160)
        drawing.stack(gc, cy, 1, 3)
        points.append(("g", self.nets["g"], gc, cy, "down"))
        return points


def units_of(devices, name, count, prefix=None):
    device = devices[name]
    fingers = device["m"] * count
    width = device["w"] / count
    return [Unit(f"{prefix or name}_{index}", device["kind"], round(width, 3), device["l"],
                 device["d"], device["g"], device["s"], device["b"]) for index in range(fingers)]


def dummy(kind, w, l, net):
    return Unit("dummy", kind, w, l, net, net, net, net)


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
    """Fingers side by side, a gate channel below them and a source-drain channel above."""

    def __init__(self, name, kind, units, well=None, tap=None, x0=0, rings=False, axis=None):
        self.name, self.kind, self.units, self.x0, self.rings, self.axis = name, kind, units, x0, rings, axis
        self.margin = 4000 if rings else 0
        self.well = well or ("VDD" if kind == "pmos" else None)
        self.tap = tap or (self.well if kind == "pmos" else "VSS")

    def nets(self, side):
        found = []
        for unit in self.units:
            terminals = ["g"] if side == "down" else ["s", "d"]
            for terminal in terminals:
                if unit.nets[terminal] not in found:
                    found.append(unit.nets[terminal])
        if side == "up":
            for net in [self.tap] + (["VSS"] if self.rings else []):
                if net not in found:
                    found.append(net)
        return found


class Core:
    def __init__(self, ports, devices):
        self.ports, self.devices = ports, devices
        self.drawing = Layout()
        self.tracks = {}      # (channel, net) -> (y, x_min, x_max)
        self.channels = []    # names in order
        self.order = {}       # channel -> net order
        self.fixed = {}       # net -> column x chosen by hand
        self.row_end = {}     # channel -> right end of its row

    def track(self, channel, net, x):
        y, low, high = self.tracks[(channel, net)]
        self.tracks[(channel, net)] = (y, min(low, x), max(high, x))

    def build_row(self, row, y):
        """Draws one row from height y upward; returns the height of its top."""
        drawing = self.drawing
        for unit in row.units:
            unit.build(drawing)
        height = max(unit.height for unit in row.units)

        # gate channel
        gate_nets = self.order.get(row.name + ".g") or row.nets("down")
        channel = row.name + ".g"
        self.channels.append(channel)
        for index, net in enumerate(gate_nets):
            self.tracks[(channel, net)] = (y + 600 + index * PITCH, 10 ** 9, -10 ** 9)
        active_y = y + 600 + len(gate_nets) * PITCH + 1200 + row.margin

        # fingers
        x = row.x0
        points = []
        for unit in row.units:
            points += [(channel if side == "down" else row.name + ".sd", net, px, py, side)
                       for _, net, px, py, side in unit.draw(drawing, x, active_y)]
            unit.x = x
            x += unit.width + GAP
        row.x1 = x - GAP
        self.row_end[row.name + ".g"] = self.row_end[row.name + ".sd"] = row.x1
        top = active_y + height

        # well, thick oxide and tap strip, or guard rings
        tap_y = top + 900 + row.margin
        if row.rings:
            inner = db.Box(row.x0 - 1000, active_y - 1600, row.x1 + 1000, top + 700)
            well = self.ring(inner, TAP, "n", row.tap)
            drawing.box("NWell", well.left - 620, well.bottom - 620, well.right + 620, well.top + 620)
            guard = self.ring(well.enlarged(1500, 1500), TAP, "p", "VSS")
            drawing.box("ThickGateOx", guard.left - 620, guard.bottom - 620, guard.right + 620, guard.top + 620)
            for box, net in ((well, row.tap), (guard, "VSS")):
                ring_x = box.left + TAP // 2 + 200 if net == "VSS" else box.left + TAP // 2
                drawing.stack(ring_x, box.top - TAP // 2, 1, 3)
                points.append((row.name + ".sd", net, ring_x, box.top - TAP // 2, "up"))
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
        sd_nets = self.order.get(row.name + ".sd") or row.nets("up")
        channel = row.name + ".sd"
        self.channels.append(channel)
        base = tap_y + TAP + 900
        for index, net in enumerate(sd_nets):
            self.tracks[(channel, net)] = (base + index * PITCH, 10 ** 9, -10 ** 9)

        # drops from the terminals to their tracks
        for channel, net, px, py, side in points:
            ty = self.tracks[(channel, net)][0]
            drawing.box("Metal3", px - DROP // 2, min(py, ty) - PAD // 2, px + DROP // 2, max(py, ty) + PAD // 2)
            drawing.square("Via2", px, ty, VIA)
            self.track(channel, net, px)
        return base + len(sd_nets) * PITCH + 600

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
        left = min(self.fixed.values(), default=0) - COLUMN_PITCH
        right = -10 ** 9
        for net in sorted((net for net in nets if net not in self.fixed), key=lambda net: (needed(net), net)):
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

    # branch mirrors
    row_a = matched(["XM4", "XM5", "XM6", "XM7", "XM11"], 2, "VSS")

    # VBN units that set the write and read balance, XM21 and XM26 ABBA inside XM40
    row_b = matched(["XM40", "XM21", "XM26"], 1, "VSS")

    # read mirror with its switch beside it, so the node between them stays small
    row_c = matched(["XM23", "XM24"], {"XM23": 2, "XM24": 1}, "VSS") + fingers("XM25")

    # NMOS switches and the pull-down, the hold side first
    row_d = []
    for name in ["XM42", "XM34", "XM16", "XM15", "XM19", "XM36", "XM30", "XM32", "XM39", "XM44", "XM46"]:
        row_d += fingers(name)

    # second-branch mirror and tail source
    row_e = matched(["XM8", "XM9", "XM10"], 2, "VDD") + fingers("XM3")

    # pull-up mirror with XM22 at its centre, the read reference with its switch, and the pull-up's own
    # supply switch and clamp, so the pull-up, lift and source nodes stay within this row
    row_f = matched(["XM13", "XM12", "XM22"], 1, "VDD") + fingers("XM14") + \
        matched(["XM27", "XM28"], 1, "VDD") + fingers("XM29") + fingers("XM48")

    # PMOS switches, the hold side first
    row_g = []
    for name in ["XM43", "XM35", "XM37", "XM31", "XM33", "XM38", "XM45", "XM47"]:
        row_g += fingers(name)

    # input pair, ABBA with dummies, in its own well
    row_i = matched(["XM1", "XM2"], 2, "tail")

    # one-way diode in its own well on the charge node
    row_h = fingers("XM41")

    # A transistor named in no row above is a switch added to the schematic. It goes at the end of the
    # pull-up row (PMOS) or the NMOS switch row, next to the switches it most likely joins.
    for name, device in devices.items():
        if device["kind"] != "cap" and name not in placed:
            (row_f if device["kind"] == "pmos" else row_d).extend(fingers(name))

    # Rows follow the signal: read stage, VBN units, pull-up, diode, second branch, first branch, pair, then
    # the switch rows under the capacitors, so the hold node stays within the top-left corner.
    axis = 15000
    rows = [Row("c", "nmos", row_c), Row("b", "nmos", row_b), Row("f", "pmos", row_f),
            Row("h", "pmos", row_h, well="charge", tap="charge", rings=True),
            Row("e", "pmos", row_e), Row("a", "nmos", row_a),
            Row("i", "pmos", row_i, well="tail", tap="tail", rings=True, axis=axis),
            Row("d", "nmos", row_d), Row("g", "pmos", row_g)]

    # The hold track is the lowest of its channel, between the tap strip and the supply track, and runs
    # left to its own column, away from every phase line. The pair's gate tracks have tail between them.
    for row in rows:
        nets = row.nets("up")
        if "HOLD" in nets:
            nets.remove("HOLD")
            nets.remove(row.tap)
            core.order[row.name + ".sd"] = ["HOLD", row.tap] + nets
    core.order["i.g"] = ["SENSE", "tail", "inverting"]
    nets = rows[2].nets("up")
    core.order["f.sd"] = ["VDD", "lift", "source"] + [net for net in nets if net not in ("VDD", "lift", "source")]
    core.fixed["HOLD"] = -4000
    core.fixed["SENSE"] = -5000

    y = 0
    for row in rows:
        if row.axis is not None:
            for unit in row.units:
                unit.build(core.drawing)
            row.x0 = row.axis - (sum(unit.width for unit in row.units) + GAP * (len(row.units) - 1)) // 2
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
