import atexit
import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
os.environ.setdefault("KLAYOUT_PATH", KIT)

# The kit's PCell library writes each preprocessed module under one fixed name in the temp folder
# and deletes it once loaded, so two scripts loading it at once can delete each other's file.
# Each run therefore loads it through a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="tumra-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

TRACK = 0.3   # Metal2 track and Metal3 column width
PITCH = 0.6   # track and column pitch
PAD = 0.4     # via landing on either metal
STUB = 0.16   # Metal1 stub width, as the PCell's source and drain strips
SHIELD = "shield"  # a vss track or column between two nets


class Device:
    def __init__(self, name, instance, layout):
        self.name = name
        self.instance = instance
        trans = instance.dcplx_trans
        cell = instance.cell

        def shapes(layer):
            index = layout.find_layer(*LAYERS[layer])
            region = db.Region(cell.begin_shapes_rec(index))
            return sorted((polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each_merged()),
                          key=lambda item: (item.left, item.bottom))

        box = instance.dbbox()
        self.left, self.right = box.left, box.right
        self.active = shapes("Activ")
        self.strips = shapes("Metal1")
        self.gates = shapes("GatPoly")
        self.bottom = min(item.bottom for item in self.active) if self.active else box.bottom
        self.top = max(item.top for item in self.active) if self.active else box.top


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.text = {layer: self.layout.layer(*number) for layer, number in TEXT.items()}

    # SHAPES

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def line(self, layer, x1, y1, x2, y2, width):
        half = width / 2
        if x1 == x2:
            self.box(layer, x1 - half, y1, x2 + half, y2)
        elif y1 == y2:
            self.box(layer, x1, y1 - half, x2, y2 + half)
        else:
            raise ValueError(f"{layer} line ({x1}, {y1}) to ({x2}, {y2}) is not straight")

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    # Landings on tracks and columns are as wide as the line, so that two of them side by side leave no notch.
    def via1(self, x, y):
        self.square("Metal1", x, y, PAD)
        self.square("Via1", x, y, 0.19)
        self.box("Metal2", x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2)

    def via2(self, x, y):
        self.box("Metal2", x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2)
        self.square("Via2", x, y, 0.19)
        self.box("Metal3", x - TRACK / 2, y - PAD / 2, x + TRACK / 2, y + PAD / 2)

    def via3(self, x, y):
        self.box("Metal3", x - TRACK / 2, y - PAD / 2, x + TRACK / 2, y + PAD / 2)
        self.square("Via3", x, y, 0.19)
        self.box("Metal4", x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2)

    def stack(self, x, y):
        """Metal1 up to Metal3, as on a tap strip under a column."""
        self.via1(x, y)
        self.via2(x, y)
        self.square("Metal2", x, y, PAD)  # M2.d area

    def label(self, layer, text, x, y):
        self.top.shapes(self.text[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # KIT CELLS

    def device(self, name, pcell, params, x, y, rotation=0):
        """Place a PCell with its left edge at x and its active area (or its outline) from y up."""
        cell = self.layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        placed = self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, 0, 0)))
        device = Device(name, placed, self.layout)
        placed.transform(db.DTrans(x - device.left, y - device.bottom))
        return Device(name, placed, self.layout)

    def cell(self, pcell, params, x, y):
        """Place a kit cell by its origin."""
        cell = self.layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        return self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def tap(self, pcell, x1, x2, y, height):
        cell = self.layout.create_cell(pcell, "SG13_dev", {"w": f"{x2 - x1:.3f}u", "l": f"{height}u"})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x1, y)))

    def gate_contact(self, device, side, x):
        """Join the fingers by a poly bar beyond the active area and contact it at x."""
        # The bar starts at the PCell's 0.18 um end cap, and the contact sits 0.26 um off the active area,
        # clear of the 0.14 um that a contact on poly must keep from Activ.
        first, last = device.gates[0], device.gates[-1]
        if side == "up":
            edge, sign = device.top, 1
        else:
            edge, sign = device.bottom, -1
        self.box("GatPoly", first.left, edge + sign * 0.18, last.right, edge + sign * 0.50)
        centre = edge + sign * 0.34
        self.square("Cont", x, centre, 0.16)
        self.square("Metal1", x, centre, 0.30)
        return centre

    def save(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


class Channel:
    """Metal2 tracks beside a row, one for each net, nearest the row first, with a tap beyond them.
    A net of None leaves its track empty, and SHIELD makes it a vss shield."""

    def __init__(self, sheet, nets, first, direction, tap):
        self.sheet = sheet
        heights = [first + direction * PITCH * number for number in range(len(nets))]
        self.y = {net: y for net, y in zip(nets, heights) if net != SHIELD}
        self.span = {net: [] for net in self.y}
        self.shields = [y for net, y in zip(nets, heights) if net == SHIELD]
        self.tap = tap

    def connect(self, net, x, y):
        if net in self.y:
            track = self.y[net]
            self.sheet.line("Metal1", x, y, x, track, STUB)
            self.sheet.via1(x, track)
            self.span[net].append(x)
        elif self.tap and net == self.tap[0]:
            self.sheet.line("Metal1", x, y, x, self.tap[1], STUB)
        else:
            raise KeyError(f"net {net} has no track in this channel")

    def draw(self):
        for net, xs in self.span.items():
            if xs:
                self.sheet.line("Metal2", min(xs) - PAD / 2, self.y[net], max(xs) + PAD / 2, self.y[net], TRACK)


class Stack:
    """Rows of devices between tap strips, built upwards from y."""

    def __init__(self, sheet, y):
        self.sheet = sheet
        self.y = y
        self.tap_net = None
        self.channels = []
        self.devices = {}

    def tap(self, pcell, net, x1, x2, height):
        self.sheet.tap(pcell, x1, x2, self.y, height)
        self.tap_net = (net, self.y + height / 2)
        self.y += height
        return self.tap_net[1]

    def row(self, entries, below, above, x=0.0, gap=0.2):
        """MOS entries: (name, pcell, w, l, ng, nets of the strips from the left, gate net).
        Other entries: (name, pcell, parameters, rotation, "net:side ..." for the Metal1 pads by x)."""
        bottom = self.y + 0.6 + PITCH * max(len(below) - 1, 0) + 0.9
        channel = Channel(self.sheet, below, bottom - 0.9, -1, self.tap_net)
        placed = []
        for entry in entries:
            if len(entry) == 7:
                name, pcell, w, l, ng, strips, gate = entry
                device = self.sheet.device(name, pcell, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, bottom)
                pins = [(net, "down") for net in strips.split()]
            else:
                name, pcell, params, rotation, pads = entry
                device = self.sheet.device(name, pcell, params, x, bottom, rotation)
                pins = [tuple(item.split(":")) for item in pads.split()]
                gate = None
            placed.append((device, pins, gate))
            self.devices[name] = device
            x = device.right + gap
        top = max(device.top for device, _, _ in placed)
        gates = Channel(self.sheet, above, top + 1.2, 1, None)
        for device, pins, gate in placed:
            if len(pins) != len(device.strips):
                raise ValueError(f"{device.name} has {len(device.strips)} Metal1 pieces, {len(pins)} nets given")
            for strip, (net, side) in zip(device.strips, pins):
                if side == "down":
                    channel.connect(net, strip.center().x, strip.bottom)
                else:
                    gates.connect(net, strip.center().x, strip.top)
            if gate is None:
                continue
            middle = device.gates[(len(device.gates) - 1) // 2].center().x
            if gate == self.tap_net[0]:
                channel.connect(gate, middle, self.sheet.gate_contact(device, "down", middle))
            else:
                gates.connect(gate, middle, self.sheet.gate_contact(device, "up", middle))
        self.channels += [channel, gates]
        self.y = top + 1.2 + PITCH * max(len(above) - 1, 0) + 0.6
        return channel, gates

    def draw(self):
        for channel in self.channels:
            channel.draw()


def columns(sheet, channels, places, ends=None):
    """A Metal3 column for every net that has tracks in more than one channel.
    ends: further heights by net that a column must reach, where the caller draws its own via."""
    ends = ends or {}
    tracks = {}
    for channel in channels:
        for net, xs in channel.span.items():
            if xs:
                tracks.setdefault(net, []).append((channel.y[net], min(xs), max(xs)))
    for net in ends:
        tracks.setdefault(net, [])
    for net, items in tracks.items():
        if len(items) + len(ends.get(net, [])) < 2:
            continue
        if net not in places:
            raise KeyError(f"net {net} spans {len(items)} channels and has no column")
        x = places[net]
        for y, low, high in items:
            # A track whose only pin sits under its column is no longer than the landing, which is below the
            # Metal2 minimum area (M2.d), so it runs on to the right.
            left, right = min(low, x) - PAD / 2, max(high, x) + PAD / 2
            sheet.line("Metal2", left, y, max(right, left + 0.6), y, TRACK)
            sheet.via2(x, y)
        heights = [item[0] for item in items] + list(ends.get(net, []))
        sheet.line("Metal3", x, min(heights), x, max(heights), TRACK)
    return tracks


def shields(sheet, channels, places, tracks, ends, vss, columns, taps):
    """vss shields in the channels and between the columns, each as long as its neighbours within two pitches.
    Shield tracks reach the vss column at x = vss. Shield columns stand at the x in columns and land on
    the vss tap strips at the heights in taps."""
    spans = {}
    for net, items in tracks.items():
        heights = [y for y, _, _ in items] + list(ends.get(net, []))
        if len(heights) > 1 and net in places:
            spans[net] = (min(heights), max(heights))

    for channel in channels:
        for y in channel.shields:
            xs = [vss]
            for net, track in channel.y.items():
                if abs(track - y) < 2 * PITCH + 0.001 and channel.span.get(net):
                    xs += channel.span[net] + ([places[net]] if net in spans else [])
            sheet.line("Metal2", min(xs) - PAD / 2, y, max(xs) + PAD / 2, y, TRACK)
            sheet.via2(vss, y)

    for x in columns:
        reach = [spans[net] for net in spans if abs(places[net] - x) < 2 * PITCH + 0.001]
        if not reach:
            continue
        low, high = min(item[0] for item in reach), max(item[1] for item in reach)
        landings = [y for y in taps if low <= y <= high]
        if not landings:
            landings = [min(taps, key=lambda y: min(abs(y - low), abs(y - high)))]
        for y in landings:
            sheet.stack(x, y)
        sheet.line("Metal3", x, min(landings + [low]), x, max(landings + [high]), TRACK)


def tap_column(sheet, x, tap, tracks):
    """A Metal3 column at x from a tap strip centred at y = tap up to the given tracks of the tap's net."""
    for y, low, high in tracks:
        sheet.line("Metal2", min(low, x) - PAD / 2, y, max(high, x) + PAD / 2, y, TRACK)
        sheet.via2(x, y)
    # A stacked landing alone is below the Metal2 minimum area (M2.d), so it is drawn square.
    sheet.via1(x, tap)
    sheet.via2(x, tap)
    sheet.square("Metal2", x, tap, PAD)
    ends = [tap] + [y for y, _, _ in tracks]
    sheet.line("Metal3", x, min(ends), x, max(ends), TRACK)
