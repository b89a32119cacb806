# Output array layout
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"
PCELLS = BUILD / "pcells"

# Mirror reference stacks, kept beside the schematic's XRM* and XRP* sizes
REFERENCE_CASCODE = {"w": "7.5u", "l": "0.45u", "ng": "1"}
REFERENCE_SWITCH = {"w": "1.5u", "l": "0.13u", "ng": "1"}
REFERENCE_SOURCE = {"w": "3u", "l": "0.5u", "ng": "1"}

# Kit PCells of the array, each drawn once
DEVICES = {
    "unit_cascode": ("nmosHV", {"w": "120u", "l": "0.45u", "ng": "12"}),
    "unit_switch": ("nmos", {"w": "24u", "l": "0.13u", "ng": "8"}),
    "unit_source": ("nmos", {"w": "48u", "l": "0.5u", "ng": "16"}),
    "half_cascode": ("nmosHV", {"w": "60u", "l": "0.45u", "ng": "6"}),
    "half_switch": ("nmos", {"w": "12u", "l": "0.13u", "ng": "4"}),
    "half_source": ("nmos", {"w": "24u", "l": "0.5u", "ng": "8"}),
    "zero_cascode": ("nmosHV", {"w": "160u", "l": "0.45u", "ng": "16"}),
    "zero_source": ("nmos", {"w": "200u", "l": "0.5u", "ng": "20"}),
    "reference_cascode": ("nmosHV", REFERENCE_CASCODE),
    "reference_switch": ("nmos", REFERENCE_SWITCH),
    "reference_source": ("nmos", REFERENCE_SOURCE),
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

    def gate(self, side, extend_left=0.0, extend_right=0.0):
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
        self.drawing.rect(METAL[1], self.left - extend_left, middle - 0.13, self.right + extend_right, middle + 0.13)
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


def draw_unit(drawing, devices, x, y, width, prefix, row, reach, group=None):
    """One unit stack (cascode, switch, source) in a slot of the given width; a dummy when group is None."""
    source_width = devices[prefix + "source"].active[2]
    source = Placed(drawing, devices[prefix + "source"], x + (width - source_width) / 2, y + SOURCE_Y)
    switch_width = devices[prefix + "switch"].active[2]
    switch = Placed(drawing, devices[prefix + "switch"], x + (width - switch_width) / 2, y + SWITCH_Y)
    cascode_width = devices[prefix + "cascode"].active[2]
    cascode = Placed(drawing, devices[prefix + "cascode"], x + (width - cascode_width) / 2, y + CASCODE_Y)

    # Tie the source strips down to the tap strip
    for centre in source.centres("S"):
        drawing.rect(METAL[1], centre - 0.08, y + 1.1, centre + 0.08, source.bottom + 0.1)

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

    # Strap the gates
    source_gate = source.gate("top")
    switch_gate = switch.gate("bottom")
    cascode_gate = cascode.gate("bottom")

    # Join the source drains to the switch sources (node S)
    low = source.strap("D", source.top - 0.5)
    high = switch.strap("S", switch.bottom + 0.3)
    node_s = max(low[0], high[0]) + 0.02
    drawing.rect(METAL[2], node_s, source.top - 0.68, node_s + 0.36, switch.bottom + 0.48)

    # Join the switch drains to the cascode sources (node X)
    low = switch.strap("D", switch.top - 0.4)
    high = cascode.strap("S", cascode.bottom + 0.3)
    node_x = min(low[1], high[1]) - 0.38
    drawing.rect(METAL[2], node_x, switch.top - 0.58, node_x + 0.36, cascode.bottom + 0.48)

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

    # Raise the source gate to its mirror track
    bias_x = source.left + (2.6 if prefix == "unit_" else 0.9)
    drawing.via(1, bias_x, source_gate)
    net = "NBM" if group.startswith("M") else "NBP"
    track = y + TRACK_Y[row][net]
    drawing.rect(METAL[2], bias_x - 0.19, source_gate, bias_x + 0.19, track + 0.2)
    drawing.via(2, bias_x, track, top_pad=False)
    reach[(row, net)] = max(reach.get((row, net), 0), bias_x)

    # Tie the cascode gate to the VCAS line
    for fraction in (0.12, 0.78):
        drawing.stack(1, 3, cascode.left + fraction * (cascode.right - cascode.left), cascode_gate)
    reach[(row, "VCAS")] = max(reach.get((row, "VCAS"), 0), cascode.right)

    return {"X": node_x, "S": node_s, "y": y}


def centroids():
    """Centroid of each group's units, in um from the array centre."""
    points = {}
    for (column, row), group in GROUPS.items():
        points.setdefault(group, []).append((column, row))
    for (column, row), groups in HALVES.items():
        for side, group in enumerate(groups):
            points.setdefault(group, []).append((column - 0.25 + 0.5 * side, row))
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
    for row in ROWS:
        _, y = slot(0, row)
        spans = [(left_edge, right_edge)]
        if row == 0.5:
            spans = [(left_edge, centre_left - 0.3), (centre_right + 0.3, right_edge)]
        for x0, x1 in spans:
            draw_pgnd_band(drawing, x0 + 0.1, x1 - 0.1, y)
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
            if not (centre and row == 0.5):
                drawing.via_array(3, x + PGND_STRAP[0], y + PGND_BAND[0], x + PGND_STRAP[1], y + PGND_BAND[1])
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
    draw_centre(drawing, devices, centre_left, slot(0, -0.5)[1], reach)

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
        drawing.label(2, name, x, low - 0.25, x + 0.3, min(low + 0.75, high + 0.25))

    # Write the GDS
    library = gdstk.Library("output_array", unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    path = BUILD / "output_array.gds"
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"wrote {path}: {x1 - x0:.1f} um by {y1 - y0:.1f} um")


def draw_centre(drawing, devices, x, y, reach):
    """Zero cell, its resistor with dummies, and both mirror references in the 3 by 2 slot centre."""

    # Stack the zero cell, cascode below the lv device, on 1 mA straps
    cascode = Placed(drawing, devices["zero_cascode"], x + 3.0, y + 32.5)
    source = Placed(drawing, devices["zero_source"], x + 0.8, y + 46.6)
    cascode_gate = cascode.gate("top", extend_left=cascode.left - x - 1.0)
    source_gate = source.gate("bottom", extend_left=source.left - x - 0.2)
    cascode.strap("D", cascode.bottom + 0.45, height=0.6)
    cascode.strap("S", cascode.top - 0.45, height=0.6)
    source.strap("D", source.bottom + 0.3, height=0.6)
    source.strap("S", source.top - 0.5, height=0.6)
    drawing.rect(METAL[2], x + 8.4, cascode.top - 0.75, x + 9.6, source.bottom + 0.6)

    # Take the cascode drains up to the OUT straps
    for centre in cascode.centres("S")[1:-1]:
        drawing.rect(VIA[2], centre - 0.095, cascode.bottom + 0.355, centre + 0.095, cascode.bottom + 0.545)
    drawing.rect(METAL[3], x + 2.0, y + 32.5, x + 20.6, y + 33.4)
    for offset in (0.0, SLOT_WIDTH):
        drawing.via_array(3, x + offset + OUT_STRAP[0], y + 32.5, x + offset + OUT_STRAP[1], y + 33.4)

    # Drop the gates to the VCZ and ZG tracks of the upper row
    row = y + SLOT_HEIGHT
    tracks = TRACK_Y[0.5]
    drawing.via(1, x + 1.2, cascode_gate)
    drawing.rect(METAL[2], x + 1.01, row + tracks["VCZ"] - 0.2, x + 1.39, cascode_gate)
    drawing.via(2, x + 1.2, row + tracks["VCZ"], top_pad=False)
    drawing.via(1, x + 0.4, source_gate)
    drawing.rect(METAL[2], x + 0.21, row + tracks["ZG"] - 0.2, x + 0.59, source_gate)
    drawing.via(2, x + 0.4, row + tracks["ZG"], top_pad=False)
    reach[(0.5, "VCZ")] = x + 1.2
    reach[(0.5, "ZG")] = x + 0.4

    # Add a tap strip under the cascode
    draw_pgnd_band(drawing, x + 0.3, x + 18.5, row)
    drawing.via_array(3, x + PGND_STRAP[0], row + PGND_BAND[0], x + PGND_STRAP[1], row + PGND_BAND[1])

    # Place the resistor between two dummies, bottom ends on the tap strip
    resistors = [Placed(drawing, devices["resistor"], x + left, y + 2.1) for left in (19.4, 22.4, 25.4)]
    for index, resistor in enumerate(resistors):
        bottom, top = resistor.device.terminals[0], resistor.device.terminals[-1]
        drawing.rect(METAL[1], resistor.x + bottom[0], y + 1.1, resistor.x + bottom[2], resistor.y + bottom[3])
        if index != 1:
            drawing.rect(METAL[1], resistor.x + top[0], resistor.y + top[1], resistor.x + top[2], y + 2 * SLOT_HEIGHT + 0.3)

    # Run ZS from the lv sources to the resistor top and the ZS track
    terminal = resistors[1].y + resistors[1].device.terminals[-1][1] + 0.13
    drawing.rect(METAL[2], source.right, source.top - 0.8, x + 24.2, source.top - 0.2)
    drawing.rect(METAL[2], x + 22.6, source.top - 0.8, x + 24.2, terminal + 0.2)
    for offset in (22.85, 23.4, 23.95):
        drawing.rect(VIA[1], x + offset - 0.095, terminal - 0.095, x + offset + 0.095, terminal + 0.095)
    drawing.rect(METAL[2], x + 22.6, row + tracks["ZS"] - 0.2, x + 23.0, source.top - 0.8)
    drawing.via(2, x + 22.8, row + tracks["ZS"], top_pad=False)
    reach[(0.5, "ZS")] = x + 22.8

    # Place one mirror reference for each segment, right of the resistors
    left = x + 30.0
    for mirror in ("NBM", "NBP"):
        right = draw_reference(drawing, devices, left, y, mirror)
        for name in (mirror, "VCAS"):
            reach[(-0.5, name)] = max(reach.get((-0.5, name), 0), right)
        left = right + 2.0


def draw_reference(drawing, devices, x, y, mirror):
    """Reference stack on the tap strip with its drain on the mirror track; returns its right edge
    and the heights of its mirror and VCAS vias."""
    source = Placed(drawing, devices["reference_source"], x, y + 2.0)
    switch = Placed(drawing, devices["reference_switch"], x, source.top + 2.2)
    cascode = Placed(drawing, devices["reference_cascode"], x, switch.top + 1.3)
    mirror_x = max(source.right, switch.right, cascode.right) + 0.6

    # Tie the source strips down to the tap strip
    for centre in source.centres("S"):
        drawing.rect(METAL[1], centre - 0.08, y + 1.1, centre + 0.08, source.bottom + 0.1)

    # Strap the gates, mirror on the source, VCAS on the switch and cascode
    mirror_gate = source.gate("top", extend_right=mirror_x + 0.38 - source.right)
    switch_gate = switch.gate("bottom", extend_left=0.5)
    cascode_gate = cascode.gate("bottom", extend_left=0.5)
    drawing.rect(METAL[1], x - 0.5, switch_gate - 0.13, x - 0.34, cascode_gate + 0.13)

    # Join RMS and RMX with a Metal2 riser from the lower strap's left end
    for low, low_kind, low_y, high, high_kind, high_y in (
            (source, "D", source.top - 0.4, switch, "S", switch.bottom + 0.3),
            (switch, "D", switch.top - 0.3, cascode, "S", cascode.bottom + 0.3)):
        riser = low.strap(low_kind, low_y)[0]
        upper = high.strap(high_kind, high_y)
        drawing.rect(METAL[2], riser, low_y - 0.18, riser + 0.36, high_y + 0.18)
        drawing.rect(METAL[2], min(riser, upper[0]), high_y - 0.18, max(riser + 0.36, upper[1]), high_y + 0.18)

    # Raise VCAS to its line
    drawing.via(1, x - 0.42, cascode_gate)
    drawing.rect(METAL[2], x - 0.61, cascode_gate, x - 0.23, y + VCAS_Y + 0.2)
    drawing.via(2, x - 0.42, y + VCAS_Y, top_pad=False)

    # Tie the drains to the mirror gate and track
    top = cascode.top - 0.4
    drains = cascode.strap("D", top)
    drawing.rect(METAL[2], drains[0], top - 0.18, mirror_x + 0.38, top + 0.18)
    drawing.via(1, mirror_x + 0.19, mirror_gate)
    drawing.rect(METAL[2], mirror_x, mirror_gate, mirror_x + 0.38, top + 0.18)
    drawing.via(2, mirror_x + 0.19, y + TRACK_Y[-0.5][mirror], top_pad=False)
    return mirror_x + 0.38


if __name__ == "__main__":
    build()
