"""Stretcher core layout: kit PCells in rows, each row wired through a channel of tracks above it."""

import argparse
import os
import sys

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Devices of circuit/stretcher.spice: kind, drain gate source body, w and l in um, m, and the number of
# equal fingers that the device is drawn as. Each finger is one instance in the floorplan below.
DEVICES = {
    "XM1": ("p", "first SENSE tail tail", 8, 0.5, 1, 2),
    "XM2": ("p", "second inverting tail tail", 8, 0.5, 1, 2),
    "XM3": ("p", "tail VBP VDD VDD", 4, 2, 2, 2),
    "XM4": ("n", "first first VSS VSS", 6, 2, 1, 2),
    "XM5": ("n", "second second VSS VSS", 6, 2, 1, 2),
    "XM6": ("n", "pullup first VSS VSS", 6, 2, 1, 2),
    "XM7": ("n", "turn second VSS VSS", 6, 2, 1, 2),
    "XM8": ("p", "turn turn VDD VDD", 16, 2, 1, 2),
    "XM9": ("p", "pullup turn VDD VDD", 16, 2, 1, 2),
    "XM10": ("p", "pulldown turn VDD VDD", 16, 2, 1, 2),
    "XM11": ("n", "pulldown first VSS VSS", 6, 2, 1, 2),
    "XM21": ("n", "pullup VBN VSS VSS", 1, 8, 1, 1),
    "XM12": ("p", "pullup pullup VDD VDD", 2, 1, 2, 2),
    "XM13": ("p", "lift pullup source VDD", 2, 1, 6, 6),
    "XM14": ("p", "source late VDD VDD", 8, 0.5, 1, 2),
    "XM40": ("n", "lift VBN VSS VSS", 1, 8, 3, 3),
    "XM41": ("p", "charge charge lift charge", 2, 0.5, 1, 1),
    "XM15": ("n", "pulldown pulldown VSS VSS", 1, 1, 1, 1),
    "XM16": ("n", "charge pulldown VSS VSS", 4, 1, 1, 4),
    "XM19": ("n", "pulldown TRKB VSS VSS", 1, 0.6, 1, 1),
    "XM22": ("p", "copy pullup VDD VDD", 1, 1, 1, 1),
    "XM23": ("n", "copy copy VSS VSS", 4, 4, 1, 2),
    "XM24": ("n", "DRIVE copy down VSS", 4, 4, 1, 2),
    "XM25": ("n", "down RD VSS VSS", 1, 0.6, 1, 1),
    "XM26": ("n", "turned VBN VSS VSS", 1, 8, 1, 1),
    "XM27": ("p", "turned turned VDD VDD", 4, 8, 4, 4),
    "XM28": ("p", "up turned VDD VDD", 4, 8, 1, 1),
    "XM29": ("p", "DRIVE RDB up VDD", 1, 0.5, 1, 1),
    "XM48": ("p", "OUT RD up VDD", 1, 0.5, 1, 1),
    "XM30": ("n", "inverting WR IN VSS", 2, 0.6, 1, 1),
    "XM31": ("p", "inverting WRB IN VDD", 4, 0.5, 1, 1),
    "XM32": ("n", "inverting late OUT VSS", 2, 0.6, 1, 1),
    "XM33": ("p", "inverting lateb OUT VDD", 4, 0.5, 1, 1),
    "XM34": ("n", "HOLD WR charge VSS", 2, 0.6, 1, 1),
    "XM35": ("p", "HOLD WRB charge VDD", 2, 0.6, 1, 1),
    "XM36": ("n", "charge RD OUT VSS", 1, 0.6, 1, 1),
    "XM37": ("p", "charge RDB OUT VDD", 1, 0.5, 1, 1),
    "XM42": ("n", "HOLD late HOLD VSS", 1, 0.6, 1, 1),
    "XM43": ("p", "HOLD lateb HOLD VDD", 1, 0.6, 1, 1),
    "XM44": ("n", "late WR VSS VSS", 4, 0.6, 1, 1),
    "XM45": ("p", "late WR VDD VDD", 1, 4, 1, 1),
    "XM46": ("n", "lateb late VSS VSS", 1, 0.6, 1, 1),
    "XM47": ("p", "lateb late VDD VDD", 2, 0.5, 1, 1),
    "XM38": ("p", "DRIVE late charge VDD", 1, 0.5, 1, 1),
    "XM39": ("n", "DRIVE lateb charge VSS", 1, 0.6, 1, 1),
}

# Capacitors: top plate, bottom plate, side in um
CAPACITORS = {"XC1": ("HOLD", "VSS", 36.5), "XC2": ("DRIVE", "VSS", 36.5)}

PORTS = "IN HOLD SENSE DRIVE OUT TRK WR RD TRKB WRB RDB VBN VBP VDD VSS".split()

# Floorplan, bottom row first. Items: a device name (its next finger), T a tap, D a dummy of the group's
# dummy size with every terminal on the body net. A ring group sits in a tap ring of its body and a
# substrate ring. Nets in "down" leave the row downwards to a channel of their own, shielded by VSS.
ROWS = [
    {"down": ["HOLD"], "centre": None, "groups": [
        {"kind": "n", "items": "T XM39 XM36 XM34 XM42 T"},
        {"kind": "p", "body": "VDD", "items": "T XM43 XM35 XM37 XM38 T"}]},
    {"shielded": ["SENSE"], "centre": 2, "groups": [
        {"kind": "n", "items": "T XM30 XM32 T"},
        {"kind": "p", "body": "VDD", "items": "T XM31 XM33 T"},
        {"kind": "p", "body": "tail", "ring": True, "dummy": (4, 0.5), "items": "D XM1 XM2 XM2 XM1 D"},
        {"kind": "p", "body": "VDD", "items": "T XM3 XM3 T"}]},
    {"centre": 0, "groups": [
        {"kind": "n", "dummy": (3, 2), "items": "T D XM4 XM5 XM6 XM7 XM11 T XM11 XM7 XM6 XM5 XM4 D T"}]},
    {"centre": None, "groups": [
        {"kind": "p", "body": "VDD", "dummy": (8, 2), "items": "T D XM8 XM9 XM10 XM10 XM9 XM8 D T"},
        {"kind": "n", "dummy": (2, 4), "items": "T D XM23 XM24 XM24 XM23 D T"}]},
    {"centre": None, "groups": [
        {"kind": "p", "body": "VDD", "dummy": (2, 1), "items": "T D XM13 XM13 XM13 XM12 XM22 XM12 XM13 XM13 XM13 D T"},
        {"kind": "n", "dummy": (1, 1), "items": "T D XM16 XM16 XM15 XM16 XM16 D T"}]},
    {"centre": None, "groups": [
        {"kind": "n", "rotate": True, "dummy": (1, 8), "items": "T D XM40 XM21 XM40 XM26 XM40 D T"},
        {"kind": "n", "items": "T XM19 XM25 XM44 XM46 T"},
        {"kind": "p", "body": "VDD", "items": "T XM14 XM14 XM29 XM48 XM45 XM47 T"}]},
    {"centre": None, "groups": [
        {"kind": "p", "body": "VDD", "dummy": (4, 8), "items": "T D XM27 XM27 T XM28 T XM27 XM27 D T"},
        {"kind": "p", "body": "charge", "items": "T XM41 T"}]},
]

# Nets whose trunks run on the left of the rows
LEFT_TRUNKS = "VDD VSS VBN VBP TRKB WR WRB RD RDB late lateb".split()

# Track order in every channel, bottom up: the inputs and the hold side first, the phase lines last
NET_ORDER = ("SENSE HOLD tail first second inverting IN OUT charge lift source pullup pulldown turn copy "
             "turned up down DRIVE VBN VBP late lateb TRKB WR WRB RD RDB VDD VSS").split()

# Layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_PURPOSE, TEXT_PURPOSE = 2, 25

# Rules used for drawing, in um
GAP = 0.6            # between the active areas of neighbouring fingers
GROUP_GAP = 3.5      # between groups, wells of different nets included
RING = 3.5           # from a ring group's edge to its fingers
WELL = 0.62          # NWell beyond thick-oxide p+ active
PITCH = 0.6          # channel and trunk pitch
TRACK = 0.3          # width of channel tracks and trunks
SPUR = 0.2           # width of Metal2 spurs
MARGIN = 1.0         # between a row and its channels
CAP_GAP = 6.0        # between the two capacitors, room for a grounded TopMetal1 shield


def um(value):
    return int(round(value * 1000))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("stretcher")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.index[layer]).insert(db.Box(um(left), um(bottom), um(right), um(top)))

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
            if cell is None:
                raise SystemExit(f"no PCell {name} in SG13_dev")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, child, x, y, rotate=False):
        rotation = 1 if rotate else 0
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, False, um(x), um(y))))

    def via(self, cell, lower, x, y):
        """One cut from Metal{lower} to the metal above, with end caps on both metals."""
        cut = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}[lower]
        self.box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (lower, lower + 1):
            # Metal2 runs vertically in spurs as wide as the cut, so its end caps are above and below
            half_width = 0.1 if metal == 2 else 0.145
            self.box(cell, f"Metal{metal}", x - half_width, y - 0.145, x + half_width, y + 0.145)

    def label(self, layer, net, x, y):
        number = LAYERS[layer][0]
        pin = self.layout.layer(number, PIN_PURPOSE)
        text = self.layout.layer(number, TEXT_PURPOSE)
        self.top.shapes(pin).insert(db.Box(um(x - 0.15), um(y - 0.15), um(x + 0.15), um(y + 0.15)))
        self.top.shapes(text).insert(db.Text(net, db.Trans(um(x), um(y))))


class Row:
    """One row of groups drawn in its own cell, with each terminal's position and net."""

    def __init__(self, drawing, number, spec, fingers):
        self.drawing = drawing
        self.spec = spec
        self.cell = drawing.layout.create_cell(f"row{number}")
        self.terminals = []          # (net, x, y, direction)
        self.down = set(spec.get("down", []))
        x = 0.0
        self.groups = []
        for group in spec["groups"]:
            left = x
            x = self.draw_group(group, x, fingers)
            self.groups.append((left, x))
            x += GROUP_GAP
        self.width = x - GROUP_GAP

    def terminal(self, net, x, y, down_allowed=True):
        direction = -1 if (net in self.down and down_allowed) else 1
        self.terminals.append((net, snap(x), snap(y), direction))

    def draw_group(self, group, x, fingers):
        drawing = self.drawing
        cell = self.cell
        kind = group["kind"]
        body = group.get("body", "VSS")
        rotate = group.get("rotate", False)
        ring = group.get("ring", False)
        start = x
        if ring:
            x += RING
        device_runs = []
        heights = []
        for item in group["items"].split():
            if item == "T":
                tap = drawing.pcell("ntap1" if kind == "p" else "ptap1", w="1u", l="1u")
                x += 0.3
                drawing.place(cell, tap, x, 0)
                self.terminal(body, x + 0.5, 0.5, down_allowed=False)
                x += 1.0 + 0.9
                continue
            if item == "D":
                w, l = group["dummy"]
                nets = [body] * 4
            else:
                device_kind, nets, w, l, m, count = DEVICES[item]
                nets = nets.split()
                if device_kind != kind or nets[3] != body:
                    raise SystemExit(f"{item} is not a {kind} device on {body}")
                fingers[item] = fingers.get(item, 0) + 1
                w = w * m / count
            x = self.draw_device(kind, nets, w, l, x, rotate, device_runs, heights)
            x += GAP
        x -= GAP
        top = max(heights)
        if kind == "p":
            # One implant over each run of p fingers, including the gate contacts above them
            for left, right in device_runs:
                drawing.box(cell, "pSD", left - 0.18, -0.4, right + 0.18, top + 0.3)
        if ring:
            self.draw_rings(body, start + RING - 1.0, -1.0, x + 1.0, top + 1.5)
            x += RING
        elif kind == "p":
            left = start + 0.3 if group["items"].startswith("T") else start
            drawing.box(cell, "NWell", left - WELL, -WELL, x + WELL, top + WELL)
        return x

    def draw_device(self, kind, nets, w, l, x, rotate, device_runs, heights):
        drawing = self.drawing
        cell = self.cell
        drain, gate, source = nets[0], nets[1], nets[2]
        device = drawing.pcell("pmosHV" if kind == "p" else "nmosHV", w=f"{w:g}u", l=f"{l:g}u", ng="1")
        length = l + 0.68
        if rotate:
            drawing.place(cell, device, x + w, 0, rotate=True)
            # Source strip at the bottom, drain strip at the top, gate contact on the right
            drawing.box(cell, "Metal1", x + 0.055, 0.005, x + 0.345, 0.295)
            self.terminal(source, x + 0.2, 0.15)
            drawing.box(cell, "Metal1", x + w - 0.345, length - 0.295, x + w - 0.055, length - 0.005)
            self.terminal(drain, x + w - 0.2, length - 0.15)
            middle = 0.34 + l / 2
            drawing.box(cell, "GatPoly", x + w, middle - 0.15, x + w + 0.53, middle + 0.15)
            drawing.box(cell, "Cont", x + w + 0.30, middle - 0.08, x + w + 0.46, middle + 0.08)
            drawing.box(cell, "Metal1", x + w + 0.225, middle - 0.155, x + w + 0.535, middle + 0.155)
            self.terminal(gate, x + w + 0.38, middle)
            device_runs.append((x, x + w))
            heights.append(length)
            return x + w + 0.53
        drawing.place(cell, device, x, 0)
        # Source strip on the left, drain strip on the right, gate contact above
        for net, centre in ((source, x + 0.15), (drain, x + length - 0.15)):
            if net in self.down:
                drawing.box(cell, "Metal1", centre - 0.145, 0.05, centre + 0.145, 0.44)
                self.terminal(net, centre, 0.245)
            else:
                drawing.box(cell, "Metal1", centre - 0.145, w - 0.44, centre + 0.145, w - 0.05)
                self.terminal(net, centre, w - 0.245)
        centre = x + length / 2
        half = max(l / 2, 0.15)
        drawing.box(cell, "GatPoly", centre - half, w, centre + half, w + 0.53)
        drawing.box(cell, "Cont", centre - 0.08, w + 0.30, centre + 0.08, w + 0.46)
        drawing.box(cell, "Metal1", centre - 0.155, w + 0.225, centre + 0.155, w + 0.535)
        self.terminal(gate, centre, w + 0.38)
        if device_runs and abs(device_runs[-1][1] + GAP - x) < 1e-6:
            device_runs[-1] = (device_runs[-1][0], x + length)
        else:
            device_runs.append((x, x + length))
        heights.append(w + 0.53)
        return x + length

    def draw_rings(self, body, left, bottom, right, top):
        """Tap ring of the well's own net inside the well, substrate ring outside it."""
        drawing = self.drawing
        inner = (left - 0.5, bottom - 0.5, right + 0.5, top + 0.5)
        self.ring(inner, 0.5, pimplant=False)
        drawing.box(self.cell, "NWell", inner[0] - WELL, inner[1] - WELL, inner[2] + WELL, inner[3] + WELL)
        self.terminal(body, inner[0] + 0.25, inner[3] - 0.25, down_allowed=False)
        outer_gap = WELL + 0.8
        outer = (inner[0] - outer_gap - 0.5, inner[1] - outer_gap - 0.5, inner[2] + outer_gap + 0.5,
                 inner[3] + outer_gap + 0.5)
        self.ring(outer, 0.5, pimplant=True)
        self.terminal("VSS", outer[0] + 0.25, outer[3] - 0.25, down_allowed=False)

    def ring(self, outline, width, pimplant):
        drawing = self.drawing
        left, bottom, right, top = outline
        sides = [(left, bottom, right, bottom + width), (left, top - width, right, top),
                 (left, bottom, left + width, top), (right - width, bottom, right, top)]
        for side in sides:
            drawing.box(self.cell, "Activ", *side)
            drawing.box(self.cell, "Metal1", *side)
        if pimplant:
            for side in sides:
                drawing.box(self.cell, "pSD", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
        # Contacts at a 0.5 um pitch along each side, clear of the corners
        half = width / 2
        for y in (bottom + half, top - half):
            count = int((right - left - 2 * width) / 0.5)
            for k in range(count):
                cx = snap(left + width + 0.25 + 0.5 * k)
                drawing.box(self.cell, "Cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
        for x in (left + half, right - half):
            count = int((top - bottom - 2 * width) / 0.5)
            for k in range(count):
                cy = snap(bottom + width + 0.25 + 0.5 * k)
                drawing.box(self.cell, "Cont", x - 0.08, cy - 0.08, x + 0.08, cy + 0.08)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/gds/stretcher.gds")
    arguments = parser.parse_args()
    drawing = Drawing()
    top = drawing.top
    fingers = {}
    rows = [Row(drawing, number, spec, fingers) for number, spec in enumerate(ROWS)]
    for name, (_, _, _, _, _, count) in DEVICES.items():
        if fingers.get(name, 0) != count:
            raise SystemExit(f"{name} is placed {fingers.get(name, 0)} times, not {count}")

    # Capacitors, the hold one on the left, symmetric about the axis of the rows
    side = CAPACITORS["XC1"][2]
    hold_x = -CAP_GAP / 2 - side
    drive_x = CAP_GAP / 2
    for x in (hold_x, drive_x):
        drawing.place(top, drawing.pcell("cmim", w=f"{side}u", l=f"{side}u"), x, 0)
    # Both bottom plates joined on Metal5, and a grounded TopMetal1 strip between the top plates
    drawing.box(top, "Metal5", hold_x - 0.6, -0.6, drive_x + side + 0.6, side + 0.6)
    drawing.box(top, "TopMetal1", -1.0, 0, 1.0, side)
    for k in range(int((side - 2.0) / 2.0) + 1):
        via_y = 1.0 + 2.0 * k
        drawing.box(top, "TopVia1", -0.21, via_y - 0.21, 0.21, via_y + 0.21)

    # Rows stacked above the capacitors, each with its channels
    tracks = {}                       # net -> [y, x of each spur] of every Metal3 track
    vias = []                         # (lower metal, x, y)
    y = side + 0.6 + 4.0
    placed = []
    for number, row in enumerate(rows):
        bbox = row.cell.bbox()
        spec = ROWS[number]
        down_nets = sorted(row.down)
        down_tracks = []
        if down_nets:
            for net in down_nets:
                down_tracks += ["VSS", net]
            down_tracks.append("VSS")
            y += MARGIN
            channel_bottom = y
            y += PITCH * len(down_tracks) + MARGIN
        if spec.get("centre") is not None:
            left, right = row.groups[spec["centre"]]
            offset_x = -(left + right) / 2
        else:
            offset_x = -row.width / 2
        offset_x = snap(offset_x, 0.01)
        offset_y = snap(y - bbox.bottom / 1000, 0.01)
        drawing.place(top, row.cell, offset_x, offset_y)
        placed.append((offset_x, offset_y))
        y = offset_y + bbox.top / 1000 + MARGIN

        up_nets = sorted({net for net, _, _, d in row.terminals if d > 0}, key=NET_ORDER.index)
        up_tracks = []
        for net in up_nets:
            if net in spec.get("shielded", []):
                up_tracks = ["VSS", net, "VSS"] + up_tracks
            else:
                up_tracks.append(net)
        track_y = {}
        for k, net in enumerate(up_tracks):
            track_y.setdefault((net, 1), []).append(snap(y + PITCH * k + PITCH / 2))
        if down_tracks:
            for k, net in enumerate(down_tracks):
                track_y.setdefault((net, -1), []).append(snap(channel_bottom + PITCH * k + PITCH / 2))
        # Spurs on Metal2 from each terminal to its own track
        extents = {}
        for net, tx, ty, direction in row.terminals:
            gx, gy = snap(tx + offset_x), snap(ty + offset_y)
            ty_track = track_y[(net, direction)][0]
            drawing.via(top, 1, gx, gy)
            low, high = sorted((gy, ty_track))
            drawing.box(top, "Metal2", gx - SPUR / 2, low - 0.145, gx + SPUR / 2, high + 0.145)
            drawing.via(top, 2, gx, ty_track)
            extents.setdefault((net, ty_track), []).append(gx)
        # Shield tracks cover the net that they shield
        for net in list(spec.get("shielded", [])) + down_nets:
            for direction in (1, -1):
                if (net, direction) not in track_y:
                    continue
                covered = extents.get((net, track_y[(net, direction)][0]), [])
                for shield_y in track_y[("VSS", direction)]:
                    extents.setdefault(("VSS", shield_y), []).extend([min(covered) - 1.0, max(covered) + 1.0])
        for (net, direction), ys in track_y.items():
            for ty_track in ys:
                xs = extents.get((net, ty_track), [])
                tracks.setdefault(net, []).append([ty_track, xs])
        y += PITCH * len(up_tracks) + MARGIN + 1.0

    # Trunks on Metal4. Supplies, biases and phase lines run on the left, away from the hold node. The
    # drive net runs on the right down to its capacitor. Every other net that spans rows gets a trunk
    # near the middle of its own terminals, because its wire capacitance slows the read loop.
    row_left = min(ox for ox, _ in placed) - 4.0
    row_right = max(ox + row.width for (ox, _), row in zip(placed, rows)) + 4.0
    everything_left = min(row_left, hold_x - 4.0)
    trunk_x = {}
    spans = []                        # (x, low, high) of every trunk drawn so far
    slot = 0
    for net in NET_ORDER:
        if net in LEFT_TRUNKS and net in tracks and (len(tracks[net]) > 1 or net in PORTS):
            trunk_x[net] = snap(everything_left - PITCH * slot, 0.01)
            slot += 1
    trunk_x["DRIVE"] = snap(max(row_right, drive_x + side + 4.0), 0.01)
    sense_y, sense_xs = tracks["SENSE"][0]
    for net, x in trunk_x.items():
        ys = [entry[0] for entry in tracks[net]]
        spans.append((x, min(ys) - 1.0, max(ys) + 1.0))
    local = [net for net in NET_ORDER if net in tracks and net not in trunk_x and len(tracks[net]) > 1]
    for net in local:
        ys = [entry[0] for entry in tracks[net]]
        low, high = min(ys) - 1.0, max(ys) + 1.0
        xs = sorted(x for entry in tracks[net] for x in entry[1])
        target = snap(xs[len(xs) // 2], 0.01)
        for k in range(400):
            x = snap(target + PITCH * ((k + 1) // 2) * (1 if k % 2 else -1), 0.01)
            clash = any(abs(x - other) < PITCH - 1e-6 and low < top and bottom < high
                        for other, bottom, top in spans)
            over_sense = low < sense_y < high and min(sense_xs) - 2.0 < x < max(sense_xs) + 2.0
            if not clash and not over_sense:
                break
        else:
            raise SystemExit(f"no free trunk for {net}")
        trunk_x[net] = x
        spans.append((x, low, high))

    # Tracks on Metal3, out to their trunk where they have one
    for net, entries in tracks.items():
        for track_y_value, xs in entries:
            reach = list(xs)
            if net in trunk_x:
                reach.append(trunk_x[net])
                vias.append((3, trunk_x[net], track_y_value))
            if not reach:
                continue
            drawing.box(top, "Metal3", min(reach) - 0.3, track_y_value - TRACK / 2, max(reach) + 0.3,
                        track_y_value + TRACK / 2)
    for lower, vx, vy in vias:
        drawing.via(top, lower, vx, vy)

    # Capacitor top plates: a TopMetal1 tab out past the bottom plate, down to Metal4
    def tab(x, y, horizontal):
        if horizontal:
            drawing.box(top, "TopMetal1", x - 2.9, y - 0.9, x + 0.63, y + 0.9)
            cx, cy = x, y
        else:
            drawing.box(top, "TopMetal1", x - 0.9, y - 2.9, x + 0.9, y + 0.63)
            cx, cy = x, y
        drawing.box(top, "Metal5", cx - 0.45, cy - 0.45, cx + 0.45, cy + 0.45)
        drawing.box(top, "TopVia1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
        drawing.via(top, 4, cx, cy)
        return cx, cy

    hold_tab_x = snap(hold_x + side - 3.0, 0.01)
    hold_tab = tab(hold_tab_x, side + 2.35, horizontal=False)
    hold_track = tracks["HOLD"][0][0]
    drawing.box(top, "Metal4", hold_tab[0] - TRACK / 2, hold_tab[1] - 0.145, hold_tab[0] + TRACK / 2,
                hold_track + 0.145)
    drawing.via(top, 3, hold_tab[0], hold_track)
    hold_xs = tracks["HOLD"][0][1] + [hold_tab[0]]
    drawing.box(top, "Metal3", min(hold_xs) - 0.3, hold_track - TRACK / 2, max(hold_xs) + 0.3,
                hold_track + TRACK / 2)
    drive_tab = tab(trunk_x["DRIVE"], side / 2, horizontal=True)
    drawing.box(top, "TopMetal1", drive_x + side - 0.5, side / 2 - 0.9, drive_tab[0], side / 2 + 0.9)

    # Trunks, the supply one down to the joined bottom plates
    vss_x = trunk_x["VSS"]
    drawing.box(top, "Metal5", vss_x - 0.6, side / 2 - 1.0, hold_x, side / 2 + 1.0)
    drawing.via(top, 4, vss_x, side / 2)
    for net, x in trunk_x.items():
        ys = [entry[0] for entry in tracks[net]]
        if net == "VSS":
            ys.append(side / 2)
        if net == "DRIVE":
            ys.append(drive_tab[1])
        drawing.box(top, "Metal4", x - TRACK / 2, min(ys) - 0.3, x + TRACK / 2, max(ys) + 0.3)

    # Thick gate oxide over every row
    transistors = top.bbox_per_layer(drawing.index["Activ"])
    drawing.box(top, "ThickGateOx", transistors.left / 1000 - 1.5, transistors.bottom / 1000 - 1.5,
                transistors.right / 1000 + 1.5, transistors.top / 1000 + 1.5)

    # Port labels: on the trunk top, on the track where a net has none, an unused port on a stub
    for net in PORTS:
        if net in trunk_x:
            ys = [entry[0] for entry in tracks[net]]
            drawing.label("Metal4", net, trunk_x[net], max(ys))
        elif net in tracks:
            entry = tracks[net][0]
            drawing.label("Metal3", net, min(entry[1]), entry[0])
        else:
            x = snap(everything_left - PITCH * slot, 0.01)
            slot += 1
            top_y = max(entry[0] for entries in tracks.values() for entry in entries)
            drawing.box(top, "Metal4", x - TRACK / 2, top_y - 2.0, x + TRACK / 2, top_y)
            drawing.label("Metal4", net, x, top_y - 1.0)

    os.makedirs(os.path.dirname(arguments.output) or ".", exist_ok=True)
    drawing.layout.write(arguments.output)
    box = top.bbox()
    print(f"wrote {arguments.output}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")


if __name__ == "__main__":
    main()
