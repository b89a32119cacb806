# Output array layout
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"
PCELLS = BUILD / "pcells"

# Kit PCells of the array, each drawn once
# The main reference (XRM*) is drawn as two parts of three quarters of a unit, the pre-emphasis
# reference (XRP*) as four half units and the zero cell (XZC, XZN) as two halves, so that each sits
# point-symmetric about the centre. Their inner nodes are joined, so LVS sees the schematic's stacks.
DEVICES = {
    "unit_cascode": ("nmosHV", {"w": "120u", "l": "0.45u", "ng": "12"}),
    "unit_switch": ("nmos", {"w": "24u", "l": "0.13u", "ng": "8"}),
    "unit_source": ("nmos", {"w": "48u", "l": "0.5u", "ng": "16"}),
    "half_cascode": ("nmosHV", {"w": "60u", "l": "0.45u", "ng": "6"}),
    "half_switch": ("nmos", {"w": "12u", "l": "0.13u", "ng": "4"}),
    "half_source": ("nmos", {"w": "24u", "l": "0.5u", "ng": "8"}),
    "main_cascode": ("nmosHV", {"w": "90u", "l": "0.45u", "ng": "9"}),
    "main_switch": ("nmos", {"w": "18u", "l": "0.13u", "ng": "6"}),
    "main_source": ("nmos", {"w": "36u", "l": "0.5u", "ng": "12"}),
    "zero_cascode": ("nmosHV", {"w": "80u", "l": "0.45u", "ng": "8"}),
    "zero_source": ("nmos", {"w": "100u", "l": "0.5u", "ng": "10"}),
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
SLOT_WIDTH = 15.6
SLOT_HEIGHT = 30.0
COLUMNS = range(-5, 6)
ROWS = (-2.5, -1.5, -0.5, 0.5, 1.5, 2.5)
ACTIVE_ROWS = (-1.5, -0.5, 0.5, 1.5)
ORIGIN_X = 20.0
ORIGIN_Y = 14.0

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

# Vertical Metal4 straps inside each slot
OUT_STRAP = (2.0, 5.0)
PGND_STRAP = (10.6, 13.6)
LSB_LINES = {("M0", "X"): 5.6, ("M0", "S"): 6.6, ("P0", "X"): 7.6, ("P0", "S"): 8.6}
LSB_PADS = {("M0", "X"): 16.4, ("P0", "X"): 15.79, ("M0", "S"): 12.64, ("P0", "S"): 13.29}

# Centre parts, each with its middle in um from the array's middle line: RM a main reference part,
# RP a pre-emphasis reference half unit, Z a zero cell half; the resistor column sits between them
CENTRE_PARTS = [
    ("RP", 0.5, -19.5), ("RM", 0.5, -10.05), ("Z", 0.5, 9.9), ("RP", 0.5, 19.5),
    ("RP", -0.5, -19.5), ("Z", -0.5, -9.9), ("RM", -0.5, 10.05), ("RP", -0.5, 19.5),
]
PART_WIDTH = {"RP": 7.8, "RM": 11.4}
PART_PREFIX = {"RP": "half_", "RM": "main_"}
PART_MIRROR = {"RP": "NBP", "RM": "NBM"}
RESISTOR_LEFTS = (-4.0, -1.0, 2.0)

# The upper centre row's tap strip stops this far either side of the middle, so that its pSD stands
# 0.31 um clear of the EXTBlock that the rsil PCell draws around its body
BAND_GAP = 4.55

# Joins of the parts' inner nodes: a Metal3 line in each centre row at the given height and one
# Metal4 column (left edge, 0.4 um wide) between the rows, clear of the OUT, PGND and LSB straps
JOIN_Y = {("RM", "S"): 12.64, ("RP", "S"): 13.29, ("Z", "D"): 14.5, ("RP", "X"): 15.79, ("RM", "X"): 16.4}
JOIN_X = {("RM", "S"): -9.45, ("RM", "X"): -8.65, ("RP", "S"): -22.95, ("RP", "X"): -22.15, ("Z", "D"): 8.25}

# Reference current feeds: a 1 um Metal5 line from the port at the left edge, 0.7 um above a
# PGND band, and a 0.8 um Metal4 stub down to each part's drain strap (stub left edges by side)
FEED_Y = {"NBM": 0.7, "NBP": 30.7}
FEED_STUB = {("NBM", -1): -7.35, ("NBM", 1): 6.55, ("NBP", -1): -17.95, ("NBP", 1): 17.15}
ZS_LINE = (1.7, 2.3)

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

    def stack(self, bottom, top, x, y):
        """Vias from metal bottom up to metal top, stepped sideways so that no two are stacked."""
        for step, level in enumerate(range(bottom, top)):
            self.via(level, x + 0.45 * step, y)
            if step:
                self.rect(METAL[level], x + 0.45 * (step - 1) - 0.19, y - 0.2, x + 0.45 * step + 0.19, y + 0.2)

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


def place_stack(drawing, devices, x, y, width, prefix):
    """Source, switch and cascode of one stack centred in a slot, with the source strips tied to the tap strip."""
    source_width = devices[prefix + "source"].active[2]
    source = Placed(drawing, devices[prefix + "source"], x + (width - source_width) / 2, y + SOURCE_Y)
    switch_width = devices[prefix + "switch"].active[2]
    switch = Placed(drawing, devices[prefix + "switch"], x + (width - switch_width) / 2, y + SWITCH_Y)
    cascode_width = devices[prefix + "cascode"].active[2]
    cascode = Placed(drawing, devices[prefix + "cascode"], x + (width - cascode_width) / 2, y + CASCODE_Y)

    # Tie the source strips down to the tap strip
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


def tie_cascode_gate(drawing, cascode, cascode_gate, row, reach):
    """Cascode gate strap up to the VCAS line at two points."""
    for fraction in (0.12, 0.78):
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
    """One part of a mirror reference: a unit-like stack with both upper gates on VCAS, the source
    gate on its mirror track and the drains on a strap for the current feed. Only the tied part joins
    its drains to its gate, so the feed current never flows in the mirror tracks."""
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
        riser = source.right - 0.77
        drawing.rect(METAL[2], drains[1] - 0.1, drain_y - 0.18, riser + 0.38, drain_y + 0.18)
        drawing.rect(METAL[2], riser, source_gate - 0.2, riser + 0.38, drain_y + 0.18)
        drawing.via(1, riser + 0.19, source_gate)
    inner = [centre for centre in cascode.centres("S") if drains[0] < centre < drains[1]]
    return {"S": node_s + 0.18, "X": node_x + 0.18, "drain_y": drain_y, "vias": inner}


def draw_zero_half(drawing, devices, middle, y, row, reach):
    """Half of the zero cell as a stack: lv source (ZG) at the bottom, hv cascode (VCZ) at the top."""
    source_device, cascode_device = devices["zero_source"], devices["zero_cascode"]
    source = Placed(drawing, source_device, middle - source_device.active[2] / 2, y + SOURCE_Y)
    cascode = Placed(drawing, cascode_device, middle - cascode_device.active[2] / 2, y + CASCODE_Y)
    left_strip, right_strip = source.centres("S")[0], source.centres("S")[-1]

    # Strap ZS, ZD and OUT for 0.5 mA
    source_gate = source.gate("top")
    cascode_gate = cascode.gate("bottom", extend_left=cascode.left - left_strip + 0.2)
    zs = source.strap("S", source.bottom + 0.3, height=0.6)
    source.strap("D", source.top - 0.5, height=0.6)
    cascode.strap("S", cascode.bottom + 0.3, height=0.6)
    drains = cascode.strap("D", cascode.top - 0.45, height=0.6)
    drawing.rect(METAL[2], middle - 0.6, source.top - 0.8, middle + 0.6, cascode.bottom + 0.6)
    for centre in cascode.centres("S")[1:-1]:
        drawing.rect(VIA[2], centre - 0.095, cascode.top - 0.545, centre + 0.095, cascode.top - 0.355)

    # Drop the cascode gate to VCZ over the left strip and raise ZG over the right one
    tracks = TRACK_Y[row]
    drawing.via(1, left_strip, cascode_gate)
    drawing.rect(METAL[2], left_strip - 0.19, y + tracks["VCZ"] - 0.2, left_strip + 0.19, cascode_gate)
    drawing.via(2, left_strip, y + tracks["VCZ"], top_pad=False)
    drawing.via(1, right_strip, source_gate)
    drawing.rect(METAL[2], right_strip - 0.19, y + tracks["ZG"] - 0.2, right_strip + 0.19, source_gate)
    drawing.via(2, right_strip, y + tracks["ZG"], top_pad=False)
    reach[(row, "VCZ")] = max(reach.get((row, "VCZ"), 0), left_strip)
    reach[(row, "ZG")] = max(reach.get((row, "ZG"), 0), right_strip)
    return {"D": middle, "zs": zs, "drains": drains, "out_y": cascode.top - 0.45}


def centroids():
    """Centroid of each group's units and of each centre element's parts, in um from the array centre."""
    points = {}
    for (column, row), group in GROUPS.items():
        points.setdefault(group, []).append((column, row))
    for (column, row), groups in HALVES.items():
        for side, group in enumerate(groups):
            points.setdefault(group, []).append((column - 0.25 + 0.5 * side, row))
    for kind, row, offset in CENTRE_PARTS:
        points.setdefault(kind, []).append((offset / SLOT_WIDTH, row))
    return {group: (SLOT_WIDTH * sum(x for x, _ in units) / len(units), SLOT_HEIGHT * sum(y for _, y in units) / len(units),
                    len(units)) for group, units in sorted(points.items())}


def build():
    BUILD.mkdir(parents=True, exist_ok=True)

    # Report each group's centroid
    for group, (x, y, count) in centroids().items():
        print(f"group {group}: {count} placements, centroid at ({x:+.2f}, {y:+.2f}) um from the array centre")

    # Make the PCells and the top cell
    devices = {key: Device(key) for key in DEVICES}
    drawing = Drawing("output_array")
    print("placing units")

    def slot(column, row):
        return ORIGIN_X + (column + 5) * SLOT_WIDTH, ORIGIN_Y + (row + 2.5) * SLOT_HEIGHT

    left_edge = ORIGIN_X
    right_edge = ORIGIN_X + len(COLUMNS) * SLOT_WIDTH
    top_edge = ORIGIN_Y + len(ROWS) * SLOT_HEIGHT

    # Place units, dummies and split LSB halves
    lsb_nodes = {}
    reach = {}
    for row in ROWS:
        for column in COLUMNS:
            if (column, row) in CENTRE:
                continue
            x, y = slot(column, row)
            if (column, row) in HALVES:
                for side, group in enumerate(HALVES[(column, row)]):
                    nodes = draw_unit(drawing, devices, x + side * SLOT_WIDTH / 2, y, SLOT_WIDTH / 2, "half_", row, reach, group)
                    lsb_nodes.setdefault(group, []).append(nodes)
            else:
                draw_unit(drawing, devices, x, y, SLOT_WIDTH, "unit_", row, reach, GROUPS.get((column, row)))

    # Draw the tap strip and bands of each row
    print("drawing bands and straps")
    centre_left, _ = slot(-1, -0.5)
    centre_right = centre_left + 3 * SLOT_WIDTH
    middle = centre_left + 1.5 * SLOT_WIDTH
    bands = {}
    for row in ROWS:
        _, y = slot(0, row)
        bands[row] = [(left_edge + 0.1, right_edge - 0.1)]
        if row == 0.5:
            bands[row] = [(left_edge + 0.1, middle - BAND_GAP), (middle + BAND_GAP, right_edge - 0.1)]
        for x0, x1 in bands[row]:
            draw_pgnd_band(drawing, x0, x1, y)
        if row in ACTIVE_ROWS:
            spans = [(left_edge, right_edge)]
            if row in (-0.5, 0.5):
                spans = [(left_edge, centre_left - 0.3), (centre_right + 0.3, right_edge)]
            for x0, x1 in spans:
                drawing.rect(METAL[3], x0 + 0.1, y + OUT_BAND[0], x1 - 0.1, y + OUT_BAND[1])

    # Run OUT and PGND up Metal4 straps to Metal5 trunks
    # The full 18.2 mA at the kit's 2 mA/um for Metal2 to Metal5 needs 9.1 um, so each trunk is
    # 10 um of Metal5. A 3 um strap carries one column, at most about 2.4 mA.
    out_trunk = (top_edge + 2.0, top_edge + 12.0)
    pgnd_trunk = (ORIGIN_Y - 12.0, ORIGIN_Y - 2.0)
    for column in COLUMNS:
        x, _ = slot(column, 0)
        _, lowest = slot(0, ACTIVE_ROWS[0])
        drawing.rect(METAL[4], x + OUT_STRAP[0], lowest + OUT_BAND[0], x + OUT_STRAP[1], out_trunk[1])
        drawing.via_array(4, x + OUT_STRAP[0], out_trunk[0], x + OUT_STRAP[1], out_trunk[1])
        _, highest = slot(0, ROWS[-1])
        drawing.rect(METAL[4], x + PGND_STRAP[0], pgnd_trunk[0], x + PGND_STRAP[1], highest + PGND_BAND[1])
        drawing.via_array(4, x + PGND_STRAP[0], pgnd_trunk[0], x + PGND_STRAP[1], pgnd_trunk[1])
        for row in ROWS:
            _, y = slot(column, row)
            centre = (column, row) in CENTRE
            if row in ACTIVE_ROWS and not centre:
                drawing.via_array(3, x + OUT_STRAP[0], y + OUT_BAND[0], x + OUT_STRAP[1], y + OUT_BAND[1])
            for x0, x1 in bands[row]:
                low, high = max(x0, x + PGND_STRAP[0]), min(x1, x + PGND_STRAP[1])
                if high - low > 0.5:
                    drawing.via_array(3, low, y + PGND_BAND[0], high, y + PGND_BAND[1])
    drawing.rect(METAL[5], left_edge, out_trunk[0], right_edge, out_trunk[1])
    drawing.rect(METAL[5], left_edge, pgnd_trunk[0], right_edge, pgnd_trunk[1])
    drawing.label(5, "OUT", left_edge, out_trunk[0], left_edge + 10.0, out_trunk[1])
    drawing.label(5, "PGND", left_edge, pgnd_trunk[0], left_edge + 10.0, pgnd_trunk[1])

    # Join the split LSB halves across the centre on Metal4
    x, _ = slot(0, 0)
    for (group, node), offset in LSB_LINES.items():
        line = x + offset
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
    feeds = draw_centre(drawing, devices, middle, slot(0, -0.5)[1], reach)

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
        for column in COLUMNS:
            x, _ = slot(column, row)
            drawing.via_array(3, x + PGND_STRAP[0], height - 0.2, x + PGND_STRAP[1], height + 0.2)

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

    # Write the GDS
    library = gdstk.Library("output_array", unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    path = BUILD / "output_array.gds"
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"wrote {path}: {x1 - x0:.1f} um by {y1 - y0:.1f} um")


def draw_centre(drawing, devices, middle, y, reach):
    """Reference parts, zero cell halves and the resistor with its dummies in the 3 by 2 slot centre;
    y is the bottom of the lower centre row. Returns the right end of each reference feed."""
    bottoms = {0.5: y + SLOT_HEIGHT, -0.5: y}

    # Place the parts
    parts = []
    tied = set()
    for kind, row, offset in CENTRE_PARTS:
        if kind == "Z":
            part = draw_zero_half(drawing, devices, middle + offset, bottoms[row], row, reach)
        else:
            left = middle + offset - PART_WIDTH[kind] / 2
            part = draw_reference_part(drawing, devices, left, bottoms[row], PART_WIDTH[kind], PART_PREFIX[kind],
                                       row, reach, PART_MIRROR[kind], tie=kind not in tied)
            tied.add(kind)
        parts.append((kind, row, offset, part))

    # Join the inner nodes of each reference and of the zero cell
    for (kind, node), height in JOIN_Y.items():
        column = middle + JOIN_X[(kind, node)] + 0.2
        ends = []
        for row, bottom in bottoms.items():
            risers = [part[node] for part_kind, part_row, _, part in parts if part_kind == kind and part_row == row]
            line = bottom + height
            drawing.rect(METAL[3], min(risers + [column]) - 0.25, line - 0.19, max(risers + [column]) + 0.25, line + 0.19)
            for x in risers:
                drawing.rect(VIA[2], x - 0.095, line - 0.095, x + 0.095, line + 0.095)
            drawing.rect(VIA[3], column - 0.095, line - 0.095, column + 0.095, line + 0.095)
            ends.append(line)
        drawing.rect(METAL[4], column - 0.2, min(ends) - 0.19, column + 0.2, max(ends) + 0.19)

    # Feed each reference part's drains from a Metal4 stub
    feeds = {}
    for kind, row, offset, part in parts:
        if kind == "Z":
            continue
        mirror = PART_MIRROR[kind]
        stub = middle + FEED_STUB[(mirror, 1 if offset > 0 else -1)]
        feed = y + SLOT_HEIGHT + FEED_Y[mirror]
        drain = part["drain_y"]
        vias = sorted((x for x in part["vias"] if abs(x - stub - 0.4) > 0.6), key=lambda x: abs(x - stub - 0.4))[:2]
        drawing.rect(METAL[3], min(vias + [stub]) - 0.25, drain - 0.5, max(vias + [stub + 0.8]) + 0.25, drain + 0.5)
        for x in vias:
            drawing.rect(VIA[2], x - 0.095, drain - 0.095, x + 0.095, drain + 0.095)
        drawing.via_array(3, stub, drain - 0.5, stub + 0.8, drain + 0.5)
        low, high = sorted((drain, feed))
        drawing.rect(METAL[4], stub, low - 0.5, stub + 0.8, high + 0.5)
        drawing.via_array(4, stub, feed - 0.5, stub + 0.8, feed + 0.5)
        feeds[mirror] = max(feeds.get(mirror, 0), stub + 0.8)

    # Take each zero half's drains to the OUT strap of its column
    for kind, row, offset, part in parts:
        if kind != "Z":
            continue
        column = round((offset + SLOT_WIDTH / 2 - (OUT_STRAP[0] + OUT_STRAP[1]) / 2) / SLOT_WIDTH)
        strap = middle - SLOT_WIDTH / 2 + OUT_STRAP[0] + SLOT_WIDTH * column
        band = (part["out_y"] - 0.65, part["out_y"] + 1.55)
        drawing.rect(METAL[3], min(part["drains"][0], strap), band[0], max(part["drains"][1], strap + 3.0), band[1])
        drawing.via_array(3, strap, band[0], strap + 3.0, band[1])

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
    upper, lower = [part for kind, _, _, part in parts if kind == "Z"]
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
    return feeds


if __name__ == "__main__":
    build()
