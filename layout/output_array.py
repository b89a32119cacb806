# Output array layout
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"
PCELLS = BUILD / "pcells"
SCHEMATIC = ROOT / "circuits" / "output_array.sp"


def schematic_size(name):
    """Width in um, length and finger count of one device of the array's schematic."""
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0] == name:
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            return float(values["w"].rstrip("u")), values["l"], int(values["ng"])
    sys.exit(f"{SCHEMATIC}: no device {name}")


def piece(name, count):
    """PCell parameters of one of count equal pieces of a schematic device."""
    width, length, fingers = schematic_size(name)
    if fingers % count:
        sys.exit(f"{name} has {fingers} fingers, which do not split into {count} equal pieces")
    return {"w": f"{width / count:g}u", "l": length, "ng": str(fingers // count)}


# Kit PCells of the array, each drawn once
# The main reference is drawn as two parts, each a quarter unit that is always on (XRM*) beside a
# half unit that SPH switches (XRF*); the pre-emphasis reference (XRP*) as four half units. Each
# zero half holds a quarter of XZN under each of its two columns, with half of the OUT switch and
# cascode (XZSO, XZCO) over one and half of the dump pair (XZSD, XZCD) over the other. The zero
# cell and its steering pair take their sizes from the schematic, so a change of finger count
# there needs no edit here.
DEVICES = {
    "unit_cascode": ("nmosHV", {"w": "120u", "l": "0.45u", "ng": "12"}),
    "unit_switch": ("nmos", {"w": "24u", "l": "0.13u", "ng": "8"}),
    "unit_source": ("nmos", {"w": "48u", "l": "0.5u", "ng": "16"}),
    "half_cascode": ("nmosHV", {"w": "60u", "l": "0.45u", "ng": "6"}),
    "half_switch": ("nmos", {"w": "12u", "l": "0.13u", "ng": "4"}),
    "half_source": ("nmos", {"w": "24u", "l": "0.5u", "ng": "8"}),
    "quarter_cascode": ("nmosHV", {"w": "30u", "l": "0.45u", "ng": "3"}),
    "quarter_switch": ("nmos", {"w": "6u", "l": "0.13u", "ng": "2"}),
    "quarter_source": ("nmos", {"w": "12u", "l": "0.5u", "ng": "4"}),
    "out_source": ("nmos", piece("XZN", 4)),
    "out_switch": ("nmos", piece("XZSO", 2)),
    "out_cascode": ("nmosHV", piece("XZCO", 2)),
    "dump_source": ("nmos", piece("XZN", 4)),
    "dump_switch": ("nmos", piece("XZSD", 2)),
    "dump_cascode": ("nmosHV", piece("XZCD", 2)),
    "resistor": ("rsil", {"w": "2u", "l": "56.4u"}),
}

# Layers (number, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

# Slot grid: 9 by 4 active slots inside a ring of dummy slots
# Column 0 is widened by GAP for the zero cell's steering pair, whose two 12.5 um switch halves
# side by side in each centre row need two and a half slots more. Outside the centre it holds seven
# half slots, the split LSB units at its ends and dummies between them.
SLOT_WIDTH = 15.6
SLOT_HEIGHT = 30.0
GAP = 2.5 * SLOT_WIDTH
COLUMNS = range(-5, 6)
ROWS = (-2.5, -1.5, -0.5, 0.5, 1.5, 2.5)
ACTIVE_ROWS = (-1.5, -0.5, 0.5, 1.5)
ORIGIN_X = 20.0
ORIGIN_Y = 14.0
MIDDLE = ORIGIN_X + 5.5 * SLOT_WIDTH + GAP / 2

# Group of each active slot, columns -4 to 4; C is the centre and H the slot of the split LSB units
FLOORPLAN = {
    1.5: "P3 M3 P2 M1 H P1 P2 M3 P3",
    0.5: "M3 P3 M2 C C C M2 P3 M3",
    -0.5: "M3 P3 M2 C C C M2 P3 M3",
    -1.5: "P3 M3 P2 P1 H M1 P2 M3 P3",
}
SLOTS = {(column, row): name for row, line in FLOORPLAN.items() for column, name in zip(range(-4, 5), line.split())}
GROUPS = {slot: name for slot, name in SLOTS.items() if name not in ("C", "H")}
CENTRE = {slot for slot, name in SLOTS.items() if name == "C"}
HALVES = {(0, 1.5): ("M0", "P0"), (0, -1.5): ("P0", "M0")}
HALF_SLOTS = round((SLOT_WIDTH + GAP) / (SLOT_WIDTH / 2))
GATE_TRACK = {"M3": "MG3", "M2": "MG2", "M1": "MG1", "M0": "MG0", "P3": "PG3", "P2": "PG2", "P1": "PG1", "P0": "PG0"}

# Horizontal Metal3 tracks of each active row (centre heights above the slot bottom); the PGND
# track shields the mirror lines from the switched gate lines
OUTER_TRACKS = {"NBM": 5.8, "NBP": 6.45, "PGND": 7.2, "MG3": 8.0, "MG1": 8.65, "MG0": 9.3,
                "PG0": 9.95, "PG1": 10.6, "PG2": 11.25, "PG3": 11.9}
INNER_TRACKS = {"NBM": 5.8, "NBP": 6.45, "PGND": 7.2, "MG3": 8.1, "MG2": 9.0, "PG3": 9.9,
                "VCZ": 10.8, "ZG": 11.4, "ZS": 12.0}
TRACK_Y = {1.5: OUTER_TRACKS, -1.5: OUTER_TRACKS, 0.5: INNER_TRACKS, -0.5: INNER_TRACKS}
VCAS_Y = 17.05
CONNECTORS = ["VCZ", "ZG", "ZS", "NBM", "NBP", "VCAS", "MG3", "MG2", "MG1", "MG0", "PG0", "PG1", "PG2", "PG3"]
CONNECTOR_PITCH = 1.2

# Heights inside a slot
SOURCE_Y = 1.7
SWITCH_Y = 13.1
CASCODE_Y = 17.4
OUT_BAND = (26.3, 28.5)
PGND_BAND = (0.0, 1.4)

# Vertical Metal4 straps inside each slot, and those of column 0 from the middle
OUT_STRAP = (2.0, 5.0)
PGND_STRAP = (10.6, 13.6)
MIDDLE_STRAPS = {"OUT": -21.0, "PGND": 18.0}
STRAP_WIDTH = 3.0
LSB_LINES = {("M0", "X"): -2.2, ("M0", "S"): -1.2, ("P0", "X"): -0.2, ("P0", "S"): 0.8}
LSB_PADS = {("M0", "X"): 16.4, ("P0", "X"): 15.79, ("M0", "S"): 12.64, ("P0", "S"): 13.29}

# Centre parts of the upper centre row, by the middle of each in um from the array's middle line;
# the lower row holds each at the opposite offset. RP is a pre-emphasis reference half unit,
# RM and RF the always-on and the switched parts of the main reference, ZB and ZA the dump and
# OUT columns of a zero half. The resistor column sits between them.
RP_OFFSETS = (-39.0, 39.0)
RM_OFFSETS = {"RF": (-23.4, SLOT_WIDTH / 2), "RM": (-17.3, 4.4)}
ZERO_LEFT = 5.3
RESISTOR_LEFTS = (-4.0, -1.0, 2.0)

# The upper centre row's tap strip stops this far either side of the middle, so that its pSD stands
# 0.31 um clear of the EXTBlock that the rsil PCell draws around its body
BAND_GAP = 4.55

# Joins of the parts' inner nodes between the centre rows: a Metal3 line in each row at the node's
# own height and one Metal4 column (centre offset, 0.4 um wide) between the rows. The S risers
# are taken down and the X risers up to reach these heights, clear of the tracks and of VCAS.
JOIN_Y = {"RPS": 3.35, "RMS": 3.95, "RFS": 4.55, "ZM": 5.15,
          "RPX": 18.0, "RMX": 18.6, "RFX": 19.2, "ZXO": 19.8, "ZXD": 20.4}
JOIN_X = {"RPS": -37.0, "RPX": -36.2, "RMS": -13.4, "RMX": -12.6, "RFS": -11.8, "RFX": -11.0,
          "ZM": 3.0, "ZXO": 3.8, "ZXD": 4.6}

# Reference current feeds: a 1 um Metal5 line from the port at the left edge, 0.7 um above a
# PGND band, and a 0.8 um Metal4 stub down to each part's drain strap (stub centres by side)
FEED_Y = {"NBM": 0.7, "NBP": 30.7}
FEED_STUB = {("NBM", -1): -25.9, ("NBM", 1): 25.9, ("NBP", -1): -42.3, ("NBP", 1): 42.3}
ZS_LINE = (1.7, 2.3)

# Static and steering controls on Metal5 lines of their own in each centre row (heights above
# the row's bottom), each dropping on a Metal4 line to its gate straps; VDD also feeds the dump
# drains through a Metal4 pad. SPH runs between ZO and ZD, so the static line separates the
# steering pair's complementary gates. Each drop is given by its first via on the gate strap and
# its Metal4 line, in um from the middle, placed clear of the straps, the joins and the risers.
CONTROL_Y = {"ZO": 21.0, "SPH": 22.0, "ZD": 23.0, "VDD": 27.0}
CONTROL_WIDTH = {"ZO": 0.5, "ZD": 0.5, "SPH": 0.5, "VDD": 1.0}
CONTROL_DROPS = {(0.5, "SPH"): (-21.45, -22.35), (0.5, "VDD"): (-16.8, -15.9), (0.5, "ZD"): (7.1, 8.0),
                 (0.5, "ZO"): (20.6, 21.5), (-0.5, "SPH"): (24.1, 25.0), (-0.5, "VDD"): (15.6, 14.7),
                 (-0.5, "ZD"): (-7.4, -6.5), (-0.5, "ZO"): (-23.1, -24.0)}
VDD_PADS = {0.5: (11.0, 12.2), -0.5: (-10.5, -9.6)}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """Top cell with rectangle, via and label helpers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, level, x, y, top_pad=True):
        """One via from metal level to level + 1, with pads that meet the enclosure rules."""
        half = 0.095
        self.rect(VIA[level], x - half, y - half, x + half, y + half)
        if level == 1:
            self.rect(METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        else:
            self.rect(METAL[level], x - 0.19, y - 0.2, x + 0.19, y + 0.2)
        if top_pad:
            self.rect(METAL[level + 1], x - 0.19, y - 0.2, x + 0.19, y + 0.2)

    def via_array(self, level, x0, y0, x1, y1):
        """Vias filling a rectangle that both metals already cover, 0.06 inside its edges."""
        pitch = 0.48
        columns = max(1, int((x1 - x0 - 0.12 - 0.19) / pitch) + 1)
        rows = max(1, int((y1 - y0 - 0.12 - 0.19) / pitch) + 1)
        start_x = (x0 + x1) / 2 - (columns - 1) * pitch / 2
        start_y = (y0 + y1) / 2 - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                x = start_x + i * pitch
                y = start_y + j * pitch
                self.rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def stack(self, bottom, top, x, y, direction=1):
        """Vias from metal bottom up to metal top, stepped sideways so that no two are stacked;
        returns the x of the last via."""
        pitch = 0.45 * direction
        for step, level in enumerate(range(bottom, top)):
            self.via(level, x + pitch * step, y)
            if step:
                self.rect(METAL[level], x + pitch * (step - 1) - 0.19 * direction, y - 0.2, x + pitch * step + 0.19 * direction, y + 0.2)
        return x + pitch * (top - bottom - 1)

    def label(self, level, name, x0, y0, x1, y1):
        self.rect(PIN[level], x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=TEXT[level][0], texttype=TEXT[level][1]))


class Device:
    """A kit PCell read back from its GDS, with its strips and gate fingers."""

    def __init__(self, key):
        pcell, parameters = DEVICES[key]
        path = PCELLS / f"{key}.gds"
        text = ",".join(f"{name}={value}" for name, value in parameters.items())
        stamp = PCELLS / f"{key}.params"
        if not path.exists() or not stamp.exists() or stamp.read_text() != f"{pcell} {text}":
            make_pcell(key, pcell, text, path)
            stamp.write_text(f"{pcell} {text}")
        library = gdstk.read_gds(str(path))
        self.cell = next(cell for cell in library.cells if cell.name == key)
        for pin in (PIN[1], (5, 2)):
            self.cell.filter([pin], remove=True)
        self.cell.remove(*self.cell.labels)
        boxes = {}
        for polygon in self.cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
        self.active = max(boxes.get(ACTIV, [(0, 0, 0, 0)]), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        height = self.active[3] - self.active[1]
        self.strips = sorted(box for box in boxes.get(METAL[1], []) if abs(box[3] - box[1] - height) < 1e-3)
        self.fingers = sorted(boxes.get(POLY, []))
        self.terminals = sorted(boxes.get(METAL[1], []), key=lambda box: box[1])


def make_pcell(key, pcell, text, path):
    """Run one kit PCell through KLayout, one at a time."""
    PCELLS.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    command = ["klayout", "-zz", "-rd", f"pcell={pcell}", "-rd", f"params={text}", "-rd", f"name={key}",
               "-rd", f"out={path}", "-r", str(ROOT / "layout" / "pcell.py")]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not path.exists():
        sys.exit(f"PCell {key} failed:\n{result.stdout}{result.stderr}")
    print(result.stdout.strip())


class Placed:
    """A device placed at an offset, with helpers for its straps."""

    def __init__(self, drawing, device, x, y):
        self.drawing = drawing
        self.device = device
        self.x = x
        self.y = y
        drawing.cell.add(gdstk.Reference(device.cell, (snap(x), snap(y))))
        ax0, ay0, ax1, ay1 = device.active
        self.left, self.bottom, self.right, self.top = x + ax0, y + ay0, x + ax1, y + ay1

    def centres(self, kind):
        """Centres of the source (even) or drain (odd) strips, or of all strips."""
        strips = self.device.strips
        chosen = {"S": strips[0::2], "D": strips[1::2], "all": strips}[kind]
        return [self.x + (box[0] + box[2]) / 2 for box in chosen]

    def strap(self, kind, y, height=0.36):
        """Metal2 strap centred at y, with a via on every strip of the kind."""
        centres = self.centres(kind)
        for x in centres:
            self.drawing.rect(VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            self.drawing.rect(METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.drawing.rect(METAL[2], min(centres) - 0.15, y - height / 2, max(centres) + 0.15, y + height / 2)
        return min(centres) - 0.15, max(centres) + 0.15

    def gate(self, side, extend_left=0.0):
        """Poly strap over the finger ends, a contact per finger and a Metal1 strap; returns its centre height."""
        if side == "top":
            poly0, poly1 = self.top + 0.10, self.top + 0.60
        else:
            poly0, poly1 = self.bottom - 0.60, self.bottom - 0.10
        fingers = [(self.x + box[0], self.x + box[2]) for box in self.device.fingers]
        first = min(fingers[0][0], (fingers[0][0] + fingers[0][1]) / 2 - 0.15)
        last = max(fingers[-1][1], (fingers[-1][0] + fingers[-1][1]) / 2 + 0.15)
        self.drawing.rect(POLY, first, poly0, last, poly1)
        middle = (poly0 + poly1) / 2
        for x0, x1 in fingers:
            centre = (x0 + x1) / 2
            self.drawing.rect(CONT, centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        self.drawing.rect(METAL[1], self.left - extend_left, middle - 0.13, self.right, middle + 0.13)
        return middle


def draw_pgnd_band(drawing, x0, x1, y):
    """Substrate tap strip with its Metal1 to Metal3 band along a row bottom."""
    drawing.rect(ACTIV, x0, y + 0.3, x1, y + 1.1)
    drawing.rect(PSD, x0 - 0.03, y + 0.27, x1 + 0.03, y + 1.13)
    count = int((x1 - x0 - 0.3) / 0.36)
    start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
    for i in range(count):
        drawing.rect(CONT, start + i * 0.36 - 0.08, y + 0.62, start + i * 0.36 + 0.08, y + 0.78)
    drawing.rect(METAL[1], x0, y + 0.2, x1, y + 1.2)
    drawing.rect(METAL[2], x0, y + 0.1, x1, y + 1.3)
    drawing.rect(METAL[3], x0, y + PGND_BAND[0], x1, y + PGND_BAND[1])
    for i in range(int((x1 - x0 - 0.6) / 0.96)):
        x = x0 + 0.4 + i * 0.96
        drawing.rect(VIA[1], x - 0.095, y + 0.605, x + 0.095, y + 0.795)
        drawing.rect(VIA[2], x + 0.385, y + 0.605, x + 0.575, y + 0.795)


def place_stack(drawing, devices, x, y, width, prefix, tie=True):
    """Source, switch and cascode of one stack centred in a slot, with the source strips tied to the tap strip."""
    source_width = devices[prefix + "source"].active[2]
    source = Placed(drawing, devices[prefix + "source"], x + (width - source_width) / 2, y + SOURCE_Y)
    switch_width = devices[prefix + "switch"].active[2]
    switch = Placed(drawing, devices[prefix + "switch"], x + (width - switch_width) / 2, y + SWITCH_Y)
    cascode_width = devices[prefix + "cascode"].active[2]
    cascode = Placed(drawing, devices[prefix + "cascode"], x + (width - cascode_width) / 2, y + CASCODE_Y)

    # Tie the source strips down to the tap strip
    if tie:
        for centre in source.centres("S"):
            drawing.rect(METAL[1], centre - 0.08, y + 1.1, centre + 0.08, source.bottom + 0.1)
    return source, switch, cascode


def join_stack(drawing, source, switch, cascode):
    """Risers of node S (source drains to switch sources) and node X (switch drains to cascode
    sources); returns their left edges."""
    low = source.strap("D", source.top - 0.5)
    high = switch.strap("S", switch.bottom + 0.3)
    node_s = max(low[0], high[0]) + 0.02
    drawing.rect(METAL[2], node_s, source.top - 0.68, node_s + 0.36, switch.bottom + 0.48)

    low = switch.strap("D", switch.top - 0.4)
    high = cascode.strap("S", cascode.bottom + 0.3)
    node_x = min(low[1], high[1]) - 0.38
    drawing.rect(METAL[2], node_x, switch.top - 0.58, node_x + 0.36, cascode.bottom + 0.48)
    return node_s, node_x


def raise_bias(drawing, source_gate, x, y, row, reach, net):
    """Metal2 riser from the source gate strap to its mirror track."""
    drawing.via(1, x, source_gate)
    track = y + TRACK_Y[row][net]
    drawing.rect(METAL[2], x - 0.19, source_gate, x + 0.19, track + 0.2)
    drawing.via(2, x, track, top_pad=False)
    reach[(row, net)] = max(reach.get((row, net), 0), x)


def tie_cascode_gate(drawing, cascode, cascode_gate, row, reach, fractions=(0.12, 0.78)):
    """Cascode gate strap up to the VCAS line at the given fractions of its width."""
    for fraction in fractions:
        drawing.stack(1, 3, cascode.left + fraction * (cascode.right - cascode.left), cascode_gate)
    reach[(row, "VCAS")] = max(reach.get((row, "VCAS"), 0), cascode.right)


def draw_unit(drawing, devices, x, y, width, prefix, row, reach, group=None):
    """One unit stack (cascode, switch, source) in a slot of the given width; a dummy when group is None."""
    source, switch, cascode = place_stack(drawing, devices, x, y, width, prefix)

    if group is None:
        bar = (x + 0.1, x + 0.46)
        source_gate = source.gate("top", extend_left=source.left - bar[0])
        switch_gate = switch.gate("bottom", extend_left=switch.left - bar[0])
        cascode_gate = cascode.gate("bottom", extend_left=cascode.left - bar[0])
        for height in (source_gate, switch_gate, cascode_gate):
            drawing.via(1, bar[0] + 0.18, height)
        for placed, height in ((source, source.top - 0.5), (switch, switch.top - 0.4), (cascode, cascode.top - 0.45)):
            placed.strap("all", height)
            drawing.rect(METAL[2], bar[0], height - 0.18, placed.left, height + 0.18)
        drawing.rect(METAL[2], bar[0], y + 0.1, bar[1], cascode.top - 0.27)
        return None

    # Strap the gates and join the stack
    source_gate = source.gate("top")
    switch_gate = switch.gate("bottom")
    cascode_gate = cascode.gate("bottom")
    node_s, node_x = join_stack(drawing, source, switch, cascode)

    # Take the drains up to the OUT band
    cascode.strap("D", cascode.top - 0.45)
    for centre in cascode.centres("S")[1:-1]:
        drawing.rect(VIA[2], centre - 0.095, cascode.top - 0.545, centre + 0.095, cascode.top - 0.355)

    # Drop the switch gate to its group track
    gate_x = switch.left + 0.45 * (switch.right - switch.left)
    if prefix == "half_":
        gate_x = switch.right - 0.6
    drawing.via(1, gate_x, switch_gate)
    net = GATE_TRACK[group]
    track = y + TRACK_Y[row][net]
    drawing.rect(METAL[2], gate_x - 0.19, track - 0.2, gate_x + 0.19, switch_gate)
    drawing.via(2, gate_x, track, top_pad=False)
    reach[(row, net)] = max(reach.get((row, net), 0), gate_x)

    # Raise the source gate to its mirror track and tie the cascode gate to VCAS
    bias_x = source.left + (2.6 if prefix == "unit_" else 0.9)
    raise_bias(drawing, source_gate, bias_x, y, row, reach, "NBM" if group.startswith("M") else "NBP")
    tie_cascode_gate(drawing, cascode, cascode_gate, row, reach)

    return {"X": node_x, "S": node_s, "y": y}


def draw_reference_part(drawing, devices, x, y, width, prefix, row, reach, mirror, tie):
    """One part of the pre-emphasis reference: a unit-like stack with both upper gates on VCAS, the
    source gate on its mirror track and the drains on a strap for the current feed. Only the tied
    part joins its drains to its gate, so the feed current never flows in the mirror tracks."""
    source, switch, cascode = place_stack(drawing, devices, x, y, width, prefix)

    # Hold the switch and cascode gates on VCAS through a Metal1 bar at the left
    bar = cascode.left - 0.5
    source_gate = source.gate("top")
    switch_gate = switch.gate("bottom", extend_left=switch.left - bar)
    cascode_gate = cascode.gate("bottom", extend_left=cascode.left - bar)
    drawing.rect(METAL[1], bar, switch_gate - 0.13, bar + 0.16, cascode_gate + 0.13)
    tie_cascode_gate(drawing, cascode, cascode_gate, row, reach)
    node_s, node_x = join_stack(drawing, source, switch, cascode)
    raise_bias(drawing, source_gate, source.left + 0.9, y, row, reach, mirror)

    # Strap the drains, and on the tied part run them down to the source gate
    drain_y = cascode.top - 0.45
    drains = cascode.strap("D", drain_y)
    if tie:
        tie_drains(drawing, source, source_gate, drains, drain_y)
    inner = [centre for centre in cascode.centres("S") if drains[0] < centre < drains[1]]
    return {"S": (node_s + 0.18, source.top - 0.68), "X": (node_x + 0.18, cascode.bottom + 0.48),
            "drain_y": drain_y, "drains": drains, "vias": inner}


def tie_drains(drawing, source, source_gate, drains, drain_y):
    """Run a part's drain strap down its right side to its source gate."""
    riser = source.right - 0.77
    drawing.rect(METAL[2], drains[1] - 0.1, drain_y - 0.18, riser + 0.38, drain_y + 0.18)
    drawing.rect(METAL[2], riser, source_gate - 0.2, riser + 0.38, drain_y + 0.18)
    drawing.via(1, riser + 0.19, source_gate)


def draw_main_part(drawing, devices, x, y, width, prefix, row, reach, tie):
    """One stack of the main reference: cascode on VCAS, source gate on NBM, drains on a strap for
    the feed and the switch gate left for its control line. Returns its nodes and switch."""
    source, switch, cascode = place_stack(drawing, devices, x, y, width, prefix)
    source_gate = source.gate("top")
    switch.gate("bottom")
    cascode_gate = cascode.gate("bottom")

    # Tie the cascode gate to VCAS clear of the X riser on a narrow cascode
    fractions = (0.12, 0.78) if prefix == "half_" else (0.07,)
    tie_cascode_gate(drawing, cascode, cascode_gate, row, reach, fractions)
    node_s, node_x = join_stack(drawing, source, switch, cascode)
    raise_bias(drawing, source_gate, source.left + (0.9 if prefix == "half_" else 0.4), y, row, reach, "NBM")

    # Strap the drains, and on the tied part run them down to the source gate
    drain_y = cascode.top - 0.45
    drains = cascode.strap("D", drain_y)
    if tie:
        tie_drains(drawing, source, source_gate, drains, drain_y)
    inner = [centre for centre in cascode.centres("S") if drains[0] < centre < drains[1]]
    return {"S": (node_s + 0.18, source.top - 0.68), "X": (node_x + 0.18, cascode.bottom + 0.48),
            "drain_y": drain_y, "drains": drains, "vias": inner, "switch": switch}


def zero_column_width(devices, kind):
    """Width of a zero half's column: its widest device and room for the risers beside it."""
    return max(devices[kind + part].active[2] for part in ("source", "switch", "cascode")) + 0.94


def draw_zero_column(drawing, devices, x, y, width, kind, row, reach):
    """One column of a zero half: a quarter of XZN (ZG, source at ZS) under half of a steering
    switch and its hv cascode on VCZ. Returns its nodes and devices."""
    source, switch, cascode = place_stack(drawing, devices, x, y, width, kind, tie=False)
    source_gate = source.gate("top")
    switch.gate("bottom")
    cascode_gate = cascode.gate("bottom")

    # Strap ZS for a quarter of the cell's current and join the stack
    zs = source.strap("S", source.bottom + 0.3, height=0.6)
    node_m, node_x = join_stack(drawing, source, switch, cascode)
    for centre in cascode.centres("S")[1:-1]:
        drawing.rect(VIA[2], centre - 0.095, cascode.top - 0.545, centre + 0.095, cascode.top - 0.355)

    # Drop the source gate to ZG beside the drain strap
    gate_x = source.left + 0.3
    drawing.via(1, gate_x, source_gate)
    track = y + TRACK_Y[row]["ZG"]
    drawing.rect(METAL[2], gate_x - 0.19, track - 0.2, gate_x + 0.19, source_gate)
    drawing.via(2, gate_x, track, top_pad=False)
    reach[(row, "ZG")] = max(reach.get((row, "ZG"), 0), gate_x)

    # Strap the drains for half of the cell's current
    drain_y = cascode.top - 0.45
    drains = cascode.strap("D", drain_y, height=0.6)
    return {"M": (node_m + 0.18, source.top - 0.68), "X": (node_x + 0.18, cascode.bottom + 0.48),
            "zs": zs, "drains": drains, "drain_y": drain_y, "switch": switch, "cascode": cascode,
            "cascode_gate": cascode_gate}


def draw_zero_half(drawing, devices, middle, y, row, reach, pad):
    """Zero half: the dump column beside the resistor and the OUT column outside it, mirrored in
    the lower row. VCZ reaches both cascodes at the OUT column's outer side."""
    side = 1 if row > 0 else -1
    width_dump = zero_column_width(devices, "dump_")
    width_out = zero_column_width(devices, "out_")
    near = middle + side * ZERO_LEFT
    far = near + side * (width_dump + width_out)
    dump_left = near if side > 0 else near - width_dump
    out_left = dump_left + width_dump if side > 0 else far
    dump = draw_zero_column(drawing, devices, dump_left, y, width_dump, "dump_", row, reach)
    out = draw_zero_column(drawing, devices, out_left, y, width_out, "out_", row, reach)

    # Join the cascode gates and drop them to VCZ outside the OUT column's switch
    switch = out["switch"]
    riser = switch.right + 0.42 if side > 0 else switch.left - 0.42
    gate = out["cascode_gate"]
    ends = [riser, dump["cascode"].left, dump["cascode"].right, out["cascode"].left, out["cascode"].right]
    drawing.rect(METAL[1], min(ends) - 0.15, gate - 0.13, max(ends) + 0.15, gate + 0.13)
    drawing.via(1, riser, gate)
    track = y + TRACK_Y[row]["VCZ"]
    drawing.rect(METAL[2], riser - 0.19, track - 0.2, riser + 0.19, gate)
    drawing.via(2, riser, track, top_pad=False)
    reach[(row, "VCZ")] = max(reach.get((row, "VCZ"), 0), riser)

    # Run the OUT column's drains to the OUT strap it crosses
    strap = next(x for x, kind in strap_positions() if kind == "OUT" and out_left <= x + STRAP_WIDTH / 2 <= out_left + width_out)
    band = (out["drain_y"] - 0.65, out["drain_y"] + 1.55)
    drawing.rect(METAL[3], min(out["drains"][0], strap), band[0], max(out["drains"][1], strap + STRAP_WIDTH), band[1])
    drawing.via_array(3, strap, band[0], strap + STRAP_WIDTH, band[1])

    # Feed the dump drains from the VDD line over them
    low = dump["drain_y"] - 1.65
    drawing.rect(METAL[3], dump["drains"][0], low, dump["drains"][1], dump["drain_y"] + 0.5)
    drawing.rect(METAL[4], pad[0], low, pad[1], y + CONTROL_Y["VDD"] + 0.5)
    drawing.via_array(3, pad[0], low, pad[1], low + 0.9)
    drawing.via_array(4, pad[0], y + CONTROL_Y["VDD"] - 0.5, pad[1], y + CONTROL_Y["VDD"] + 0.5)

    zs = (min(dump["zs"][0], out["zs"][0]), max(dump["zs"][1], out["zs"][1]))
    drawing.rect(METAL[2], zs[0], y + 1.7, zs[1], y + 2.3)
    return {"zs": zs, "ZM": [dump["M"], out["M"]], "ZXO": [out["X"]], "ZXD": [dump["X"]],
            "ZO": out["switch"], "ZD": dump["switch"]}


def drop_control(drawing, switch, via_x, metal4_x, line_y):
    """Metal4 drop from a control line to a switch's gate strap, with the strap extended to the
    first via where that lies beside the switch."""
    gate = switch.bottom - 0.35
    drawing.rect(METAL[1], min(switch.left, via_x - 0.15), gate - 0.13, max(switch.right, via_x + 0.15), gate + 0.13)
    direction = 1 if metal4_x > via_x else -1
    last = drawing.stack(1, 4, via_x, gate, direction)
    if abs(last - metal4_x) > 1e-6:
        sys.exit(f"control drop at {metal4_x:.2f} does not meet its stack at {last:.2f}")
    drawing.rect(METAL[4], metal4_x - 0.19, gate - 0.2, metal4_x + 0.19, line_y + 0.25)
    drawing.via(4, metal4_x, line_y)


def join_rows(drawing, middle, bottoms, nodes):
    """Join each inner node of the centre parts between the rows: risers taken to the node's
    height, a Metal3 line along each row and a Metal4 column between the rows."""
    for name, height in JOIN_Y.items():
        column = middle + JOIN_X[name]
        ends = []
        for row, bottom in bottoms.items():
            line = bottom + height
            risers = nodes[(row, name)]
            for x, start in risers:
                drawing.rect(METAL[2], x - 0.18, min(line - 0.2, start), x + 0.18, max(line + 0.2, start))
                drawing.rect(VIA[2], x - 0.095, line - 0.095, x + 0.095, line + 0.095)
            xs = [x for x, _ in risers] + [column]
            drawing.rect(METAL[3], min(xs) - 0.25, line - 0.19, max(xs) + 0.25, line + 0.19)
            drawing.rect(VIA[3], column - 0.095, line - 0.095, column + 0.095, line + 0.095)
            ends.append(line)
        drawing.rect(METAL[4], column - 0.2, min(ends) - 0.19, column + 0.2, max(ends) + 0.19)


def draw_feed_stub(drawing, part, stub, feed):
    """Metal4 stub from a reference part's drain strap to its Metal5 feed."""
    drain = part["drain_y"]
    vias = sorted((x for x in part["vias"] if abs(x - stub - 0.4) > 0.6), key=lambda x: abs(x - stub - 0.4))[:2]
    drawing.rect(METAL[3], min(vias + [stub]) - 0.25, drain - 0.5, max(vias + [stub + 0.8]) + 0.25, drain + 0.5)
    for x in vias:
        drawing.rect(VIA[2], x - 0.095, drain - 0.095, x + 0.095, drain + 0.095)
    drawing.via_array(3, stub, drain - 0.5, stub + 0.8, drain + 0.5)
    low, high = sorted((drain, feed))
    drawing.rect(METAL[4], stub, low - 0.5, stub + 0.8, high + 0.5)
    drawing.via_array(4, stub, feed - 0.5, stub + 0.8, feed + 0.5)


def draw_centre(drawing, devices, middle, y, reach):
    """Reference parts, zero halves and the resistor with its dummies in the widened centre; y is
    the bottom of the lower centre row. Returns the right end of each reference feed and the
    control drops."""
    bottoms = {0.5: y + SLOT_HEIGHT, -0.5: y}
    nodes = {}
    controls = {}

    def add(row, name, riser):
        nodes.setdefault((row, name), []).append(riser)

    # Place the pre-emphasis reference halves, the first one tied
    feeds = {}
    rp_parts = []
    for row in (0.5, -0.5):
        for offset in RP_OFFSETS:
            part = draw_reference_part(drawing, devices, middle + offset - SLOT_WIDTH / 4, bottoms[row], SLOT_WIDTH / 2,
                                       "half_", row, reach, "NBP", tie=not rp_parts)
            rp_parts.append((row, offset, part))
            add(row, "RPS", part["S"])
            add(row, "RPX", part["X"])

    # Place the main reference, each part an always-on quarter unit beside a switched half unit
    for row in (0.5, -0.5):
        side = 1 if row > 0 else -1
        parts = {}
        for name, (offset, width) in RM_OFFSETS.items():
            centre = middle + side * offset
            prefix = "half_" if name == "RF" else "quarter_"
            parts[name] = draw_main_part(drawing, devices, centre - width / 2, bottoms[row], width, prefix, row, reach,
                                         tie=(row > 0 and name == "RF"))
            add(row, name + "S", parts[name]["S"])
            add(row, name + "X", parts[name]["X"])
        low, high = sorted((parts["RF"]["drains"][1], parts["RM"]["drains"][0])) if side > 0 else \
            sorted((parts["RM"]["drains"][1], parts["RF"]["drains"][0]))
        drain_y = parts["RF"]["drain_y"]
        drawing.rect(METAL[2], low - 0.1, drain_y - 0.18, high + 0.1, drain_y + 0.18)
        stub = middle + FEED_STUB[("NBM", -side)] - 0.4
        draw_feed_stub(drawing, parts["RF"], stub, y + SLOT_HEIGHT + FEED_Y["NBM"])
        feeds["NBM"] = max(feeds.get("NBM", 0), stub + 0.8)
        controls[(row, "SPH")] = (parts["RF"]["switch"], middle + CONTROL_DROPS[(row, "SPH")][0], middle + CONTROL_DROPS[(row, "SPH")][1])
        controls[(row, "VDD")] = (parts["RM"]["switch"], middle + CONTROL_DROPS[(row, "VDD")][0], middle + CONTROL_DROPS[(row, "VDD")][1])

    # Feed each pre-emphasis half from a stub on its side
    for side in (-1, 1):
        stub = middle + FEED_STUB[("NBP", side)] - 0.4
        lower = next(part for row, offset, part in rp_parts if row < 0 and offset * side > 0)
        upper = next(part for row, offset, part in rp_parts if row > 0 and offset * side > 0)
        draw_feed_stub(drawing, lower, stub, y + SLOT_HEIGHT + FEED_Y["NBP"])
        drain = upper["drain_y"]
        vias = sorted((x for x in upper["vias"] if abs(x - stub - 0.4) > 0.6), key=lambda x: abs(x - stub - 0.4))[:2]
        drawing.rect(METAL[3], min(vias + [stub]) - 0.25, drain - 0.5, max(vias + [stub + 0.8]) + 0.25, drain + 0.5)
        for x in vias:
            drawing.rect(VIA[2], x - 0.095, drain - 0.095, x + 0.095, drain + 0.095)
        drawing.via_array(3, stub, drain - 0.5, stub + 0.8, drain + 0.5)
        feeds["NBP"] = max(feeds.get("NBP", 0), stub + 0.8)

    # Place the zero halves with their steering pairs
    zero = {}
    for row in (0.5, -0.5):
        pad = [middle + x for x in VDD_PADS[row]]
        zero[row] = draw_zero_half(drawing, devices, middle, bottoms[row], row, reach, pad)
        for name in ("ZM", "ZXO", "ZXD"):
            for riser in zero[row][name]:
                add(row, name, riser)
        for name in ("ZO", "ZD"):
            controls[(row, name)] = (zero[row][name], middle + CONTROL_DROPS[(row, name)][0], middle + CONTROL_DROPS[(row, name)][1])

    # Join the inner nodes between the rows
    join_rows(drawing, middle, bottoms, nodes)

    # Place the resistor between two dummies; the dummies and the resistor's top end go to PGND
    resistors = [Placed(drawing, devices["resistor"], middle + left, y + 2.1) for left in RESISTOR_LEFTS]
    top_band = y + 2 * SLOT_HEIGHT
    for index, resistor in enumerate(resistors):
        bottom, top = resistor.device.terminals[0], resistor.device.terminals[-1]
        if index != 1:
            drawing.rect(METAL[1], resistor.x + bottom[0], y + 1.1, resistor.x + bottom[2], resistor.y + bottom[3])
        drawing.rect(METAL[1], resistor.x + top[0], resistor.y + top[1], resistor.x + top[2], top_band + 0.3)

    # Carry the resistor's 1 mA into the Metal2 band with three Via1
    middle_top = resistors[1]
    drawing.rect(METAL[2], middle_top.x + 0.02, top_band - 0.65, middle_top.x + 1.98, top_band + 0.3)
    for offset in (0.59, 1.0, 1.41):
        drawing.rect(VIA[1], middle_top.x + offset - 0.095, top_band - 0.445, middle_top.x + offset + 0.095, top_band - 0.255)

    # Run ZS from both zero halves to the resistor's bottom end, the upper one down a Metal4 line
    terminal = y + 2.1 + (resistors[1].device.terminals[0][1] + resistors[1].device.terminals[0][3]) / 2
    upper, lower = zero[0.5], zero[-0.5]
    drawing.rect(METAL[2], lower["zs"][0], y + 1.7, middle + 3.7, y + 2.3)
    drawing.rect(METAL[2], middle + 2.6, y + SLOT_HEIGHT + 1.7, upper["zs"][1], y + SLOT_HEIGHT + 2.3)
    for offset in (-0.42, 0.0, 0.42):
        drawing.rect(VIA[1], middle + offset - 0.095, terminal - 0.095, middle + offset + 0.095, terminal + 0.095)
    for base, pad in ((y, (1.7, 2.9)), (y + SLOT_HEIGHT, (1.4, 2.6))):
        drawing.rect(METAL[3], middle + 1.55, base + pad[0], middle + 3.75, base + pad[1])
        drawing.via_array(2, middle + 2.6, base + 1.7, middle + 3.7, base + 2.3)
        drawing.via_array(3, middle + ZS_LINE[0], base + pad[0], middle + ZS_LINE[1], base + pad[1])
    drawing.rect(METAL[4], middle + ZS_LINE[0], y + 1.7, middle + ZS_LINE[1], y + SLOT_HEIGHT + 2.6)

    # Sense ZS at the resistor's end
    track = y + TRACK_Y[-0.5]["ZS"]
    drawing.rect(METAL[2], middle - 0.18, y + 1.7, middle + 0.18, track + 0.2)
    drawing.via(2, middle, track, top_pad=False)
    reach[(-0.5, "ZS")] = middle

    # Drop each control line to its gates
    for (row, name), (switch, via_x, metal4_x) in controls.items():
        drop_control(drawing, switch, via_x, metal4_x, bottoms[row] + CONTROL_Y[name])
    return feeds, {key: value[2] for key, value in controls.items()}
def column_left(column):
    """Left edge of a slot column; column 0 spans its own slot and the gap."""
    x = ORIGIN_X + (column + 5) * SLOT_WIDTH
    return x + GAP if column > 0 else x


def strap_positions():
    """Left edges of the vertical OUT and PGND straps, with their nets."""
    straps = []
    for column in COLUMNS:
        if column == 0:
            straps += [(MIDDLE + MIDDLE_STRAPS["OUT"], "OUT"), (MIDDLE + MIDDLE_STRAPS["PGND"], "PGND")]
        else:
            x = column_left(column)
            straps += [(x + OUT_STRAP[0], "OUT"), (x + PGND_STRAP[0], "PGND")]
    return straps


def centroids(devices):
    """Centroid of each group's units and of each centre element's parts, in um from the array centre."""
    points = {}
    for (column, row), group in GROUPS.items():
        points.setdefault(group, []).append((column_left(column) + SLOT_WIDTH / 2 - MIDDLE, row))
    for (column, row), groups in HALVES.items():
        first = column_left(0) + SLOT_WIDTH / 4 - MIDDLE
        last = column_left(0) + SLOT_WIDTH + GAP - SLOT_WIDTH / 4 - MIDDLE
        points.setdefault(groups[0], []).append((first, row))
        points.setdefault(groups[1], []).append((last, row))
    for row in (0.5, -0.5):
        side = 1 if row > 0 else -1
        for offset in RP_OFFSETS:
            points.setdefault("RP", []).append((offset, row))
        for name, (offset, _) in RM_OFFSETS.items():
            points.setdefault(name, []).append((side * offset, row))
        dump = zero_column_width(devices, "dump_")
        out = zero_column_width(devices, "out_")
        points.setdefault("ZB", []).append((side * (ZERO_LEFT + dump / 2), row))
        points.setdefault("ZA", []).append((side * (ZERO_LEFT + dump + out / 2), row))
    return {group: (sum(x for x, _ in units) / len(units), SLOT_HEIGHT * sum(y for _, y in units) / len(units), len(units))
            for group, units in sorted(points.items())}


def build():
    BUILD.mkdir(parents=True, exist_ok=True)

    # Make the PCells and report each group's centroid
    devices = {key: Device(key) for key in DEVICES}
    for group, (x, y, count) in centroids(devices).items():
        print(f"group {group}: {count} placements, centroid at ({x:+.2f}, {y:+.2f}) um from the array centre")

    # Draw the top cell
    drawing = Drawing("output_array")
    print("placing units")

    def slot(column, row):
        return column_left(column), ORIGIN_Y + (row + 2.5) * SLOT_HEIGHT

    left_edge = ORIGIN_X
    right_edge = column_left(COLUMNS[-1]) + SLOT_WIDTH
    top_edge = ORIGIN_Y + len(ROWS) * SLOT_HEIGHT

    # Place units, dummies and split LSB halves; column 0 holds half slots outside the centre
    lsb_nodes = {}
    reach = {}
    for row in ROWS:
        for column in COLUMNS:
            if (column, row) in CENTRE:
                continue
            x, y = slot(column, row)
            if column == 0:
                groups = HALVES.get((column, row), (None, None))
                for index in range(HALF_SLOTS):
                    group = groups[0] if index == 0 else groups[1] if index == HALF_SLOTS - 1 else None
                    nodes = draw_unit(drawing, devices, x + index * SLOT_WIDTH / 2, y, SLOT_WIDTH / 2, "half_", row, reach, group)
                    if group:
                        lsb_nodes.setdefault(group, []).append(nodes)
            else:
                draw_unit(drawing, devices, x, y, SLOT_WIDTH, "unit_", row, reach, GROUPS.get((column, row)))

    # Draw the tap strip and bands of each row
    print("drawing bands and straps")
    centre_left = slot(-1, -0.5)[0]
    centre_right = slot(1, -0.5)[0] + SLOT_WIDTH
    bands = {}
    for row in ROWS:
        _, y = slot(0, row)
        bands[row] = [(left_edge + 0.1, right_edge - 0.1)]
        if row == 0.5:
            bands[row] = [(left_edge + 0.1, MIDDLE - BAND_GAP), (MIDDLE + BAND_GAP, right_edge - 0.1)]
        for x0, x1 in bands[row]:
            draw_pgnd_band(drawing, x0, x1, y)
    # The row bands sit at each row's bottom, so the top row's cascodes reach 26.3 um above the
    # last of them; a band along the top edge keeps every part of their active area within the
    # kit's 20 um of a substrate tie (rule LU.b)
    top_band = (left_edge + 0.1, right_edge - 0.1)
    draw_pgnd_band(drawing, *top_band, top_edge)
    out_bands = {}
    for row in ACTIVE_ROWS:
        _, y = slot(0, row)
        out_bands[row] = [(left_edge, right_edge)]
        if row in (-0.5, 0.5):
            out_bands[row] = [(left_edge, centre_left - 0.3), (centre_right + 0.3, right_edge)]
        for x0, x1 in out_bands[row]:
            drawing.rect(METAL[3], x0 + 0.1, y + OUT_BAND[0], x1 - 0.1, y + OUT_BAND[1])

    # Run OUT and PGND up Metal4 straps to Metal5 trunks
    # The full 18.2 mA at the kit's 2 mA/um for Metal2 to Metal5 needs 9.1 um, so each trunk is
    # 10 um of Metal5. A 3 um strap carries one column, at most about 2.4 mA.
    out_trunk = (top_edge + 2.0, top_edge + 12.0)
    pgnd_trunk = (ORIGIN_Y - 12.0, ORIGIN_Y - 2.0)
    _, lowest = slot(0, ACTIVE_ROWS[0])
    for x, kind in strap_positions():
        if kind == "OUT":
            drawing.rect(METAL[4], x, lowest + OUT_BAND[0], x + STRAP_WIDTH, out_trunk[1])
            drawing.via_array(4, x, out_trunk[0], x + STRAP_WIDTH, out_trunk[1])
            for row, spans in out_bands.items():
                _, y = slot(0, row)
                if any(x0 <= x and x + STRAP_WIDTH <= x1 for x0, x1 in spans):
                    drawing.via_array(3, x, y + OUT_BAND[0], x + STRAP_WIDTH, y + OUT_BAND[1])
        else:
            drawing.rect(METAL[4], x, pgnd_trunk[0], x + STRAP_WIDTH, top_edge + PGND_BAND[1])
            drawing.via_array(4, x, pgnd_trunk[0], x + STRAP_WIDTH, pgnd_trunk[1])
            spans = [(slot(0, row)[1], span) for row in ROWS for span in bands[row]] + [(top_edge, top_band)]
            for y, (x0, x1) in spans:
                low, high = max(x0, x), min(x1, x + STRAP_WIDTH)
                if high - low > 0.5:
                    drawing.via_array(3, low, y + PGND_BAND[0], high, y + PGND_BAND[1])
    drawing.rect(METAL[5], left_edge, out_trunk[0], right_edge, out_trunk[1])
    drawing.rect(METAL[5], left_edge, pgnd_trunk[0], right_edge, pgnd_trunk[1])
    drawing.label(5, "OUT", left_edge, out_trunk[0], left_edge + 10.0, out_trunk[1])
    drawing.label(5, "PGND", left_edge, pgnd_trunk[0], left_edge + 10.0, pgnd_trunk[1])

    # Join the split LSB halves across the centre on Metal4
    for (group, node), offset in LSB_LINES.items():
        line = MIDDLE + offset
        ends = []
        for nodes in lsb_nodes[group]:
            node_x = nodes[node]
            height = nodes["y"] + LSB_PADS[(group, node)]
            drawing.rect(METAL[3], min(node_x, line) - 0.05, height - 0.19, max(node_x + 0.36, line + 0.4) + 0.05, height + 0.19)
            drawing.rect(VIA[2], node_x + 0.085, height - 0.095, node_x + 0.275, height + 0.095)
            drawing.rect(VIA[3], line + 0.105, height - 0.095, line + 0.295, height + 0.095)
            ends.append(height)
        drawing.rect(METAL[4], line, min(ends) - 0.25, line + 0.4, max(ends) + 0.25)

    # Fill the centre
    print("drawing the centre")
    lower_centre = slot(0, -0.5)[1]
    feeds, drops = draw_centre(drawing, devices, MIDDLE, lower_centre, reach)

    # Run each track from its connector to the last unit that uses it, and the PGND shields
    print("drawing tracks")
    connector_x = {name: left_edge - 1.0 - CONNECTOR_PITCH * (len(CONNECTORS) - index) for index, name in enumerate(CONNECTORS)}
    connector_span = {}
    for (row, name), last in sorted(reach.items()):
        _, y = slot(0, row)
        height = y + (VCAS_Y if name == "VCAS" else TRACK_Y[row][name])
        half = 0.15 if name == "VCAS" else 0.12
        drawing.rect(METAL[3], connector_x[name] - 0.1, height - half, last + 0.4, height + half)
        drawing.rect(VIA[2], connector_x[name] + 0.055, height - 0.095, connector_x[name] + 0.245, height + 0.095)
        low, high = connector_span.get(name, (height, height))
        connector_span[name] = (min(low, height), max(high, height))
    for row in ACTIVE_ROWS:
        _, y = slot(0, row)
        height = y + TRACK_Y[row]["PGND"]
        drawing.rect(METAL[3], left_edge + 0.1, height - 0.2, right_edge - 0.1, height + 0.2)
        for x, kind in strap_positions():
            if kind == "PGND":
                drawing.via_array(3, x, height - 0.2, x + STRAP_WIDTH, height + 0.2)

    # Join the rows with connectors, labelled at their lower ends
    for name, x in connector_x.items():
        low, high = connector_span[name]
        drawing.rect(METAL[2], x, low - 0.25, x + 0.3, high + 0.25)
        if name not in feeds:
            drawing.label(2, name, x, low - 0.25, x + 0.3, min(low + 0.75, high + 0.25))

    # Bring each reference current in on its own Metal5 feed, labelled at the left edge
    # The mirror tracks meet the feed only at one reference part's drain, so no DC flows in them and
    # every unit gate sits at the reference's own gate voltage.
    feed_left = min(connector_x.values())
    for name, right in feeds.items():
        height = slot(0, 0.5)[1] + FEED_Y[name]
        drawing.rect(METAL[5], feed_left, height - 0.5, right, height + 0.5)
        drawing.label(5, name, feed_left, height - 0.5, feed_left + 2.0, height + 0.5)

    # Run each control on a Metal5 line along both centre rows, joined at the left edge on Metal4
    for index, name in enumerate(CONTROL_Y):
        x = feed_left + 0.6 + CONNECTOR_PITCH * index
        half = CONTROL_WIDTH[name] / 2
        heights = []
        for row in (0.5, -0.5):
            height = slot(0, row)[1] + CONTROL_Y[name]
            right = max(MIDDLE + VDD_PADS[row][1] if name == "VDD" else 0, drops[(row, name)] + 0.25)
            drawing.rect(METAL[5], x - 0.4, height - half, right, height + half)
            drawing.via_array(4, x - 0.4, height - half, x + 0.4, height + half)
            heights.append(height)
        drawing.rect(METAL[4], x - 0.4, min(heights) - half, x + 0.4, max(heights) + half)
        drawing.label(5, name, x - 0.4, heights[0] - half, x + 1.6, heights[0] + half)

    # Write the GDS
    library = gdstk.Library("output_array", unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    path = BUILD / "output_array.gds"
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"wrote {path}: {x1 - x0:.1f} um by {y1 - y0:.1f} um")


if __name__ == "__main__":
    build()
