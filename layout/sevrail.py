# ==========================================================================
# sevrail.py : layout of the sevrail rail clamp
# ==========================================================================
"""Draws sevrail and its four blocks into one GDS file.

Usage: python3 layout/sevrail.py [--cells DIR] [--out FILE]

Device sizes come from the cell netlists, devices from the kit's PCells.
"""

import argparse
import os
import re
import shutil
import sys
import tempfile

import gdstk

# --------------------------------------------------------------------------
# Layers (IHP SG13G2 GDS numbers)
# --------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, NSD, PSD = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0)
NWELL, TGO = (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# via size, space in arrays, enclosure below and above
VIA_RULES = {
    0: (0.16, 0.20, 0.07, 0.05),     # contact on Activ or GatPoly
    1: (0.19, 0.29, 0.05, 0.05),
    2: (0.19, 0.29, 0.05, 0.05),
    3: (0.19, 0.29, 0.05, 0.05),
    4: (0.19, 0.29, 0.05, 0.05),
    5: (0.42, 0.42, 0.10, 0.42),     # TopVia1, Metal5 to TopMetal1
}

GRID = 0.005
PCELL_NAMES = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV", "rhigh": "rhigh"}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# --------------------------------------------------------------------------
# Cell netlists
# --------------------------------------------------------------------------
class Device:
    """One device line of a cell netlist."""

    def __init__(self, name, nodes, model, params):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params

    def um(self, key, default=None):
        text = self.params.get(key)
        if text is None:
            if default is None:
                raise ValueError(f"{self.name}: no {key}")
            return default
        match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
        if not match:
            raise ValueError(f"{self.name}: cannot read {key}={text}")
        value = float(match.group(1))
        return value if match.group(2) == "u" else value * 1e6

    @property
    def fingers(self):
        return int(self.params.get("ng", "1"))

    @property
    def bends(self):
        return int(self.params.get("b", "0"))


def read_cells(folder):
    """Devices of every subcircuit in folder/*.spice, by subcircuit name."""
    cells = {}
    for file_name in sorted(os.listdir(folder)):
        if not file_name.endswith(".spice"):
            continue
        current = None
        with open(os.path.join(folder, file_name)) as handle:
            for raw in handle:
                line = raw.split(";")[0].strip()
                if not line or line.startswith("*"):
                    continue
                words = line.split()
                head = words[0].lower()
                if head == ".subckt":
                    current = words[1]
                    cells[current] = {"ports": words[2:], "devices": {}}
                elif head == ".ends":
                    current = None
                elif current and head.startswith("x"):
                    params = dict(w.split("=", 1) for w in words if "=" in w)
                    plain = [w for w in words[1:] if "=" not in w]
                    model = plain[-1]
                    if model in PCELL_NAMES:
                        device = Device(words[0], plain[:-1], model, params)
                        cells[current]["devices"][words[0]] = device
                elif current and head[0] in "crlm":
                    raise ValueError(f"{file_name}: {words[0]} has no drawn counterpart")
    return cells


# --------------------------------------------------------------------------
# Kit PCells through KLayout
# --------------------------------------------------------------------------
class PCells:
    """Device cells from the kit's KLayout PCells, turned into gdstk cells."""

    def __init__(self, library):
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
        import klayout.db as db

        # The kit's library writes preprocessed modules under a fixed name in
        # the temporary folder, so builds running side by side (one for each
        # planted fault) race. Each build gets a folder of its own.
        shared = tempfile.tempdir
        tempfile.tempdir = tempfile.mkdtemp(prefix="sevrail_pcells_")
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
        finally:
            shutil.rmtree(tempfile.tempdir, ignore_errors=True)
            tempfile.tempdir = shared

        self.db = db
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.library = library
        self.cache = {}

    def device(self, device):
        """The device cell for one netlist device, with its w, l, ng and b."""
        kind = PCELL_NAMES[device.model]
        if kind == "rhigh":
            params = {"w": f"{device.um('w')}u", "l": f"{device.um('l')}u", "b": str(device.bends)}
        else:
            params = {"w": f"{device.um('w')}u", "l": f"{device.um('l')}u", "ng": str(device.fingers)}
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self._convert(kind, params)
        return self.cache[key]

    def _convert(self, kind, params):
        source = self.layout.create_cell(kind, "SG13_dev", params)
        if source is None:
            raise RuntimeError(f"the kit has no PCell {kind}")
        name = kind + "_" + "_".join(v.replace(".", "p") for _, v in sorted(params.items()))
        cell = gdstk.Cell(name)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for shape in source.each_shape(index):
                if shape.is_text():
                    continue
                polygon = shape.dpolygon
                if polygon is None:
                    continue
                points = [(p.x, p.y) for p in polygon.each_point_hull()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
        self.library.add(cell)
        return cell


# --------------------------------------------------------------------------
# Drawing helpers
# --------------------------------------------------------------------------
def rect(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    if x2 - x1 <= 0 or y2 - y1 <= 0:
        raise ValueError(f"empty box on {layer}")
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def via_array(cell, level, x1, y1, x2, y2):
    """Fills a box with cuts of one via level, inside the enclosures.

    Level 0 is the contact, 1 to 4 are Via1 to Via4 and 5 is TopVia1. The
    array space is used throughout, so any count of rows is legal.
    """
    size, space, below, above = VIA_RULES[level]
    margin = max(below, above)
    pitch = size + space
    nx = int((x2 - x1 - 2 * margin + space) // pitch)
    ny = int((y2 - y1 - 2 * margin + space) // pitch)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for a via{level} in ({x1}, {y1}, {x2}, {y2})")
    layer = CONT if level == 0 else VIA[level]
    x0 = (x1 + x2 - nx * pitch + space) / 2
    y0 = (y1 + y2 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
            cell.add(gdstk.rectangle((x, y), (snap(x + size), snap(y + size)),
                                     layer=layer[0], datatype=layer[1]))
    return nx * ny


def via_column(cell, level, x, y1, y2, space=0.22):
    """One column of cuts centred on x, for strips too narrow for an array."""
    size = VIA_RULES[level][0]
    layer = CONT if level == 0 else VIA[level]
    pitch = size + space
    n = int((y2 - y1 + space) // pitch)
    y0 = (y1 + y2 - n * pitch + space) / 2
    for j in range(n):
        y = snap(y0 + j * pitch)
        cell.add(gdstk.rectangle((snap(x - size / 2), y), (snap(x + size / 2), snap(y + size)),
                                 layer=layer[0], datatype=layer[1]))
    return n


def stack(cell, low, high, x1, y1, x2, y2):
    """Metal from level low to level high over one box, with every via between."""
    for level in range(low, high + 1):
        rect(cell, METAL[level], x1, y1, x2, y2)
    for level in range(low, high):
        via_array(cell, level, x1, y1, x2, y2)


def label(cell, level, x, y, name, port=True, half=0.3):
    """A net name on a metal level, with a pin shape where it is a port."""
    if port:
        rect(cell, PIN[level], x - half, y - half, x + half, y + half)
    layer = TEXT[level]
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def row_pcells(pcells, device, rows):
    """A multi-finger device split into equal rows: the PCell of one row, the
    fingers a row, the finger width and the gate length."""
    fingers = device.fingers
    if fingers % rows:
        raise ValueError(f"{device.name}: {fingers} fingers do not fill {rows} rows")
    per_row = fingers // rows
    finger_w = device.um("w") / fingers
    length = device.um("l")
    row_device = Device(device.name, device.nodes, device.model,
                        {"w": f"{snap(finger_w * per_row)}u", "l": f"{length}u", "ng": str(per_row)})
    return pcells.device(row_device), per_row, finger_w, length


def tie(cell, kind, x1, y1, x2, y2, inset=0.0, inset_y=0.0):
    """A substrate (p) or well (n) tie: Activ, contacts and Metal1.

    The contacts keep inset from the ends, where the tie abuts another.
    """
    rect(cell, ACTIV, x1, y1, x2, y2)
    if kind == "p":
        rect(cell, PSD, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    rect(cell, METAL[1], x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)
    via_array(cell, 0, x1 + inset, y1 + inset_y, x2 - inset, y2 - inset_y)


def ring(cell, kind, x1, y1, x2, y2, width):
    """A closed tie ring whose outer edge is the box given."""
    tie(cell, kind, x1, y1, x2, y1 + width)
    tie(cell, kind, x1, y2 - width, x2, y2)
    tie(cell, kind, x1, y1 + width, x1 + width, y2 - width, inset_y=0.2)
    tie(cell, kind, x2 - width, y1 + width, x2, y2 - width, inset_y=0.2)


# --------------------------------------------------------------------------
# Clamp: PMOS finger array in an n+ ring and a p+ ring
# --------------------------------------------------------------------------
CLAMP_ROWS = 10          # rows of fingers, the PCell once a row
ROW_PITCH = 22.5         # finger width plus gate bar, tie and spaces
BUS_WIDTH = 8.0          # VDD and VSS buses, Metal4 to TopMetal1, on both sides
BUS_GAP = 2.0
SPINE_WIDTH = 10.0       # gate spine, Metal4 to TopMetal1
TIE_WIDTH = 0.7


def draw_clamp(pcells, device):
    """The clamp block. Returns the cell and the places the top level wires to."""
    cell = gdstk.Cell("sevrail_clamp")
    row_cell, per_row, finger_w, length = row_pcells(pcells, device, CLAMP_ROWS)
    pitch = snap(length + 0.38)
    width = snap(per_row * pitch + 0.3)
    strips = [0.15 + i * pitch for i in range(per_row + 1)]
    gates = [0.34 + length / 2 + i * pitch for i in range(per_row)]
    gate_x1, gate_x2 = gates[0] - length / 2, gates[-1] + length / 2
    top_row = (CLAMP_ROWS - 1) * ROW_PITCH
    ring_y1, ring_y2 = -1.62, top_row + finger_w + 1.58
    # bus pairs, VDD outside, so that every strap is fed from both ends
    vss_left = (-4.6 - BUS_WIDTH, -4.6)
    vdd_left = (vss_left[0] - BUS_GAP - BUS_WIDTH, vss_left[0] - BUS_GAP)
    vss_right = (width + 4.6, width + 4.6 + BUS_WIDTH)
    vdd_right = (vss_right[1] + BUS_GAP, vss_right[1] + BUS_GAP + BUS_WIDTH)
    spine = (width / 2 - SPINE_WIDTH / 2, width / 2 + SPINE_WIDTH / 2)

    for row in range(CLAMP_ROWS):
        y = row * ROW_PITCH
        top = y + finger_w
        cell.add(gdstk.Reference(row_cell, (0, y)))

        # source and drain strips
        for i, x in enumerate(strips):
            rect(cell, METAL[1], x - 0.15, y, x + 0.15, top)
            rect(cell, METAL[2], x - 0.15, y, x + 0.15, top)
            via_column(cell, 1, x, y + 0.05, top - 0.05)
            if i % 2:
                via_column(cell, 2, x, y + 0.35, y + finger_w / 2 - 0.45)
            else:
                via_column(cell, 2, x, y + finger_w / 2 + 0.45, top - 0.35)

        # rail straps, drains below and sources above
        vss_strap = (y + 0.3, y + finger_w / 2 - 0.4)
        vdd_strap = (y + finger_w / 2 + 0.4, top - 0.3)
        rect(cell, METAL[3], vss_left[0], vss_strap[0], vss_right[1], vss_strap[1])
        rect(cell, METAL[3], vdd_left[0], vdd_strap[0], vdd_right[1], vdd_strap[1])
        for bus in (vss_left, vss_right):
            via_array(cell, 3, bus[0], vss_strap[0], bus[1], vss_strap[1])
        for bus in (vdd_left, vdd_right):
            via_array(cell, 3, bus[0], vdd_strap[0], bus[1], vdd_strap[1])

        # gate bar, and its straps on Metal2 to Metal4 along the row
        rect(cell, GATPOLY, gate_x1, top + 0.18, gate_x2, top + 0.62)
        for x in gates:
            rect(cell, CONT, x - 0.08, top + 0.32, x + 0.08, top + 0.48)
        rect(cell, METAL[1], gate_x1, top + 0.27, gate_x2, top + 0.53)
        for x in strips[1:-1]:
            rect(cell, VIA[1], x - 0.095, top + 0.31, x + 0.095, top + 0.50)
        rect(cell, METAL[2], gate_x1, top + 0.26, gate_x2, top + 1.86)
        stack(cell, 3, 4, gate_x1, top + 0.40, gate_x2, top + 1.72)
        via_array(cell, 2, gate_x1, top + 0.40, gate_x2, top + 1.72)

        # well tie between rows, part of the n+ ring
        if row < CLAMP_ROWS - 1:
            tie(cell, "n", -0.8, top + 0.88, width + 0.8, top + 0.88 + TIE_WIDTH, inset=0.25)

    # n+ ring, to VDD where the source straps cross it
    ring(cell, "n", -1.5, ring_y1, width + 1.5, ring_y2, TIE_WIDTH)
    for row in range(CLAMP_ROWS):
        y = row * ROW_PITCH + finger_w / 2 + 0.4
        for x in (-1.55, width + 0.75):
            stack(cell, 1, 3, x, y, x + 0.8, y + finger_w / 2 - 0.7)
    rect(cell, NWELL, -2.3, ring_y1 - 0.8, width + 2.3, ring_y2 + 0.8)

    # p+ ring, to VSS where the drain straps cross it
    outer = (-4.1, ring_y1 - 2.6, width + 4.1, ring_y2 + 2.6)
    ring(cell, "p", *outer, 0.8)
    for row in range(CLAMP_ROWS):
        y = row * ROW_PITCH + 0.3
        for x in (-4.15, width + 3.25):
            stack(cell, 1, 3, x, y, x + 0.9, y + finger_w / 2 - 0.7)
    rect(cell, TGO, outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)

    # buses and gate spine
    bus_y1, bus_y2 = 0.3, top_row + finger_w - 0.3
    for x1, x2 in (vdd_left, vss_left, vss_right, vdd_right):
        stack(cell, 4, 6, x1, bus_y1, x2, bus_y2)
    spine_y1 = outer[1] - 0.5
    spine_y2 = top_row + finger_w + 1.72
    stack(cell, 4, 6, spine[0], spine_y1, spine[1], spine_y2)

    places = {
        "vdd_buses": [(x1, bus_y1, x2, bus_y2) for x1, x2 in (vdd_left, vdd_right)],
        "vss_buses": [(x1, bus_y1, x2, bus_y2) for x1, x2 in (vss_left, vss_right)],
        "spine": (spine[0], spine_y1, spine[1], spine_y2),
        "far_gate": (gate_x2 - 0.5, top_row + finger_w + 1.06),
        "bottom": outer[1] - 0.5,
    }
    return cell, places


# --------------------------------------------------------------------------
# Small blocks: guard-ringed device tiles under a channel of Metal3 tracks
# --------------------------------------------------------------------------
# Each device sits in its own tile: the PCell inside a p+ ring (NMOS) or an
# n+ ring in its own n-well (PMOS). Every terminal rises on a Metal2 stub to
# the track of its net. Tracks of the block's ports run out to the trunks
# and buses of the top level.
TILE_GAP = 3.2           # two tiles' wells of different nets stay 1.8 um apart
RING = 0.7
MARGIN = 1.0             # ring to device
STUB = 0.3               # gate, bulk and resistor stubs
STRIP_STUB = 0.5         # source and drain stubs
TRACK = 0.8              # signal track width
RAIL_TRACK = 2.0         # VDD and VSS tracks
GATE_TRACK = 4.0
TRACK_SPACE = 0.8
CAP_ROW_PITCH = 3.0      # gate bar and tie above a capacitor row


class Stub:
    """A wire from a terminal up to its net's track: Metal2, or a Metal4 riser."""

    def __init__(self, net, x, y, width=STUB, level=2):
        self.net, self.x, self.y, self.width, self.level = net, x, y, width, level


def terminals(device):
    names = ("d", "g", "s", "b") if device.model != "rhigh" else ("p", "n", "b")
    return dict(zip(names, device.nodes))


def gate_bar(cell, ox, oy, fingers, length, x1, riser):
    """Gate bar under a row of fingers, strapped on Metal2 and Metal3 out to
    a Metal4 riser whose left edge is x1."""
    pitch = length + 0.38
    x2 = ox + 0.34 + (fingers - 1) * pitch + length
    rect(cell, GATPOLY, ox + 0.34, oy - 0.62, x2, oy - 0.18)
    centres = [ox + 0.34 + length / 2 + i * pitch for i in range(fingers)]
    for x in centres:
        rect(cell, CONT, x - 0.08, oy - 0.48, x + 0.08, oy - 0.32)
    rect(cell, METAL[1], ox + 0.34, oy - 0.53, x2, oy - 0.27)
    taps = [ox + 0.15 + i * pitch for i in range(1, fingers)] or centres
    for x in taps:
        rect(cell, VIA[1], x - 0.095, oy - 0.495, x + 0.095, oy - 0.305)
    rect(cell, METAL[2], x1, oy - 1.0, x2, oy - 0.26)
    stack(cell, 2, 3, x1, oy - 1.0, x2, oy - 0.26)
    via_array(cell, 3, x1, oy - 1.0, x1 + riser, oy - 0.26)


def mos_tile(cell, pcells, device, x0, riser=0.6):
    """One transistor in its ring. Returns width, height and stubs."""
    nets = terminals(device)
    pmos = device.model.endswith("pmos")
    fingers = device.fingers
    finger_w = device.um("w") / fingers
    length = device.um("l")
    pitch = length + 0.38
    active_w = fingers * pitch + 0.3
    left = max(MARGIN, riser + 0.9)
    ox, oy = x0 + RING + left, RING + MARGIN + 0.6
    top = oy + finger_w
    cell.add(gdstk.Reference(pcells.device(device), (ox, oy)))
    stubs = []

    # source and drain strips, even ones to s
    for i in range(fingers + 1):
        x = ox + 0.15 + i * pitch
        rect(cell, METAL[1], x - 0.15, oy, x + 0.15, top)
        via_column(cell, 1, x, oy + 0.05, top - 0.05)
        stubs.append(Stub(nets["s"] if i % 2 == 0 else nets["d"], x, oy, STRIP_STUB))

    # gate bar under the device, riser at its left
    riser_x = ox - 0.4 - riser
    gate_bar(cell, ox, oy, fingers, length, riser_x, riser)
    stubs.append(Stub(nets["g"], riser_x + riser / 2, oy - 1.0, riser, level=4))

    # ring, and the well of a PMOS
    x2 = ox + active_w + MARGIN + RING
    y2 = top + 1.0 + RING
    ring(cell, "n" if pmos else "p", x0, 0, x2, y2, RING)
    if pmos:
        rect(cell, NWELL, x0 - 0.62, -0.62, x2 + 0.62, y2 + 0.62)
    rect(cell, VIA[1], x0 + 0.255, y2 - 0.445, x0 + 0.445, y2 - 0.255)
    stubs.append(Stub(nets["b"], x0 + 0.35, y2 - 0.5))
    return x2 - x0, y2, stubs


def res_tile(cell, pcells, device, x0):
    """One rhigh resistor, its terminals rising from the PCell's pads."""
    nets = terminals(device)
    source = pcells.device(device)
    (bx1, by1), (bx2, by2) = source.bounding_box()
    ox, oy = x0 - bx1 + 0.5, -by1 + 0.5
    cell.add(gdstk.Reference(source, (ox, oy)))
    pads = sorted((p for p in source.polygons if (p.layer, p.datatype) == METAL[1]),
                  key=lambda p: (p.bounding_box()[0][1], p.bounding_box()[0][0]))
    if len(pads) != 2:
        raise RuntimeError(f"{device.name}: expected two terminal pads")
    boxes = [pad.bounding_box() for pad in pads]
    stacked = boxes[0][0][0] < boxes[1][1][0] and boxes[1][0][0] < boxes[0][1][0]
    stubs = []
    for side, (net, ((px1, py1), (px2, py2))) in enumerate(zip((nets["p"], nets["n"]), boxes)):
        x = (px1 + px2) / 2
        if stacked:
            # the lower pad's stub passes the upper pad, so the two keep apart
            if px2 - px1 < 2 * STUB + 0.25:
                raise ValueError(f"{device.name}: pads too narrow for two stubs")
            x = px1 + 0.2 if side == 0 else px2 - 0.2
        x, y = ox + x, oy + (py1 + py2) / 2
        rect(cell, VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        stubs.append(Stub(net, x, y - 0.15))
    return bx2 - bx1 + 1.0, by2 - by1 + 1.0, stubs


def cap_tile(cell, pcells, device, x0, rows, riser=1.0):
    """A MOS capacitor in rows of fingers: the gate on a Metal4 riser at the
    left, drains, sources and body on a Metal2 spine at the right."""
    nets = terminals(device)
    pmos = device.model.endswith("pmos")
    if not nets["d"] == nets["s"] == nets["b"]:
        raise ValueError(f"{device.name}: a capacitor needs d, s and b on one net")
    row_cell, per_row, finger_w, length = row_pcells(pcells, device, rows)
    pitch = length + 0.38
    active_w = per_row * pitch + 0.3
    ox = x0 + RING + riser + 0.9
    riser_x = ox - 0.4 - riser
    plate_x = ox + active_w + 0.6
    x2 = plate_x + 0.3 + MARGIN + RING
    row_pitch = finger_w + CAP_ROW_PITCH

    for row in range(rows):
        oy = RING + MARGIN + 0.6 + row * row_pitch
        top = oy + finger_w
        cell.add(gdstk.Reference(row_cell, (ox, oy)))
        for i in range(per_row + 1):
            x = ox + 0.15 + i * pitch
            rect(cell, METAL[1], x - 0.15, oy, x + 0.15, top)
            via_column(cell, 1, x, oy + 0.4, top - 0.05)
        rect(cell, METAL[2], ox, oy + 0.35, plate_x + 0.3, top)
        gate_bar(cell, ox, oy, per_row, length, riser_x, riser)
        if row < rows - 1:
            tie(cell, "n" if pmos else "p", x0 + RING, top + 0.7, x2 - RING, top + 1.4, inset=0.25)
            rect(cell, VIA[1], plate_x + 0.055, top + 0.955, plate_x + 0.245, top + 1.145)

    first = RING + MARGIN + 0.6
    top = first + (rows - 1) * row_pitch + finger_w
    rect(cell, METAL[2], plate_x, first, plate_x + 0.3, top + 1.0)
    y2 = top + 1.0 + RING
    ring(cell, "n" if pmos else "p", x0, 0, x2, y2, RING)
    if pmos:
        rect(cell, NWELL, x0 - 0.62, -0.62, x2 + 0.62, y2 + 0.62)
    rect(cell, VIA[1], x0 + 0.255, y2 - 0.445, x0 + 0.445, y2 - 0.255)
    stubs = [Stub(nets["s"], plate_x + 0.15, top + 0.5),
             Stub(nets["g"], riser_x + riser / 2, first - 1.0, riser, level=4),
             Stub(nets["b"], x0 + 0.35, y2 - 0.5)]
    return x2 - x0, y2, stubs


def draw_block(name, pcells, block, order, cap_rows, risers, ports, reach):
    """A row of tiles with its channel. reach gives each port track's left end."""
    cell = gdstk.Cell(name)
    devices = block["devices"]
    if sorted(order) != sorted(devices):
        raise ValueError(f"{name}: the tile order does not list every device")
    tiles = []
    for device_name in order:
        device = devices[device_name]
        tile = gdstk.Cell(f"{name}_{device_name}")
        if device.model == "rhigh":
            w, h, new = res_tile(tile, pcells, device, 0.0)
        elif device_name in cap_rows:
            w, h, new = cap_tile(tile, pcells, device, 0.0, cap_rows[device_name],
                                 risers.get(device_name, 1.0))
        else:
            w, h, new = mos_tile(tile, pcells, device, 0.0, risers.get(device_name, 0.6))
        tiles.append((tile, w, h, new))

    # tiles hang from the channel, so that every stub is short
    height = max(h for _, _, h, _ in tiles)
    x, stubs = 0.0, []
    for tile, w, h, new in tiles:
        cell.add(gdstk.Reference(tile, (x, height - h)))
        for stub in new:
            stub.x, stub.y = stub.x + x, stub.y + height - h
        stubs += new
        x += w + TILE_GAP
    width = x - TILE_GAP
    rect(cell, TGO, -1.2, -1.2, width + 1.2, height + 1.2)

    # tracks: GATE next to the tiles, the rails farthest, so that no riser
    # crosses a rail track where the top level ties it to a bus
    inner = sorted({stub.net for stub in stubs} - set(ports))
    nets = ([n for n in ports if n == "GATE"] + inner
            + [n for n in ports if n not in ("GATE", "VSS", "VDD")] + ["VSS", "VDD"])
    tracks, y = {}, height + 2.0
    for net in nets:
        w = {"VDD": RAIL_TRACK, "VSS": RAIL_TRACK, "TRIG": RAIL_TRACK, "GATE": GATE_TRACK}.get(net, TRACK)
        tracks[net] = (y, y + w)
        y += w + TRACK_SPACE
    for net, (y1, y2) in tracks.items():
        ends = list(reach.get(net, ()))
        for stub in stubs:
            if stub.net == net:
                ends += [stub.x - stub.width / 2 - 0.5, stub.x + stub.width / 2 + 0.5]
        if not ends:
            raise ValueError(f"{name}: the track {net} reaches nothing")
        x1, x2 = min(ends), max(ends)
        rect(cell, METAL[3], x1, y1, x2, y2)
    for stub in stubs:
        y1, y2 = tracks[stub.net]
        x1, x2 = stub.x - stub.width / 2, stub.x + stub.width / 2
        rect(cell, METAL[stub.level], x1, stub.y, x2, y2)
        if stub.level == 4:
            via_array(cell, 3, x1, y1, x2, y2)
        else:
            via_column(cell, 2, stub.x, y1 + 0.05, y2 - 0.05)
    return cell, {"width": width, "height": y, "tracks": tracks, "tiles": [t[0] for t in tiles]}


# --------------------------------------------------------------------------
# Top level
# --------------------------------------------------------------------------
BLOCKS = [
    # name, tile order, capacitor rows, gate riser widths
    ("sevrail_driver", ["XMK", "XCG", "XMD", "XCH", "XIHN", "XIHP", "XMU", "XRU"],
     {"XCG": 4}, {"XMK": 2.0, "XCG": 2.0}),
    ("sevrail_detect", ["XCD", "XRD"], {"XCD": 2}, {"XCD": 2.0}),
    ("sevrail_thyristor", ["XMT", "XTPD", "XTIN", "XTIP", "XMS", "XM1", "XB1N", "XB2N",
                           "XB1P", "XB2P", "XM2", "XMR", "XMW", "XWV", "XWA", "XWR", "XCW", "XSP", "XSN", "XRBP", "XRBN",
                           "XCGB", "XSVP", "XSVN", "XFP1", "XFP2", "XFN1", "XFN2", "XCFG",
                           "XCT", "XRP", "XRK"], {"XCT": 2, "XCW": 2, "XCFG": 1}, {}),
]
TRUNKS = {"TRIG": (-4.0, -2.0), "HOLD_N": (-1.4, -0.6)}
BLOCK_GAP = 2.0


def draw_top(cells, pcells, library):
    top = gdstk.Cell("sevrail")
    clamp, places = draw_clamp(pcells, cells["sevrail_clamp"]["devices"]["XMC"])
    library.add(clamp)
    top.add(gdstk.Reference(clamp))
    buses = {"VDD": places["vdd_buses"], "VSS": places["vss_buses"]}
    spine = places["spine"]
    tm_x = min(b[0] for b in buses["VDD"] + buses["VSS"]) - 2.0

    # blocks downwards from the clamp; the kick sits under the gate spine
    reach = {net: (min(b[0] for b in boxes), max(b[2] for b in boxes)) for net, boxes in buses.items()}
    reach["TM"] = (tm_x, tm_x + 1.0)
    reach.update(TRUNKS)
    y_top = places["bottom"] - BLOCK_GAP
    tracks = {}
    for name, order, cap_rows, risers in BLOCKS:
        x0 = 0.0
        if name == "sevrail_driver":
            kick = cells[name]["devices"]["XMK"]
            left = RING + risers["XMK"] + 0.9
            active_w = kick.fingers * (kick.um("l") + 0.38) + 0.3
            x0 = (spine[0] + spine[2]) / 2 - left - active_w / 2
            kick_span = (x0 + left + 1.5, x0 + left + active_w - 1.5)
        local = {net: (a - x0, b - x0) for net, (a, b) in reach.items()}
        ports = cells[name]["ports"]
        block, info = draw_block(name, pcells, cells[name], order, cap_rows, risers, ports, local)
        library.add(block, *info["tiles"])
        y0 = y_top - info["height"]
        top.add(gdstk.Reference(block, (x0, y0)))
        for net, (y1, y2) in info["tracks"].items():
            if net in ports:
                tracks.setdefault(net, []).append((y0 + y1, y0 + y2))
        y_top = y0 - BLOCK_GAP
    bottom = y_top

    # gate spine down to the driver's GATE track, which Metal4 doubles over the kick
    (g1, g2), = tracks["GATE"]
    for level in (4, 5, 6):
        rect(top, METAL[level], spine[0], g2 - 1.0, spine[2], spine[1] + 0.5)
    for level in (4, 5):
        via_array(top, level, spine[0], g2 - 1.0, spine[2], spine[1] - 0.3)
    rect(top, METAL[4], kick_span[0], g1, kick_span[1], g2)
    via_array(top, 3, kick_span[0], g1, kick_span[1], g2)

    # buses carried down over the blocks on Metal5, and the trunks
    for net, boxes in buses.items():
        for x1, y1, x2, y2 in boxes:
            rect(top, METAL[5], x1, bottom, x2, y1 + 1.0)
            for t1, t2 in tracks[net]:
                stack(top, 3, 5, x1, t1, x2, t2)
    for net, (x1, x2) in TRUNKS.items():
        spans = tracks[net]
        rect(top, METAL[4], x1, min(a for a, _ in spans), x2, max(b for _, b in spans))
        for y1, y2 in spans:
            via_array(top, 3, x1, y1, x2, y2)
        label(top, 4, (x1 + x2) / 2, (spans[0][0] + spans[0][1]) / 2, net, port=False)

    # labels: ports on metal, GATE at the far end of the top row
    for net, boxes in buses.items():
        for x1, y1, x2, y2 in boxes:
            label(top, 6, (x1 + x2) / 2, (y1 + y2) / 2, net, half=1.0)
    (t1, t2), = tracks["TM"]
    label(top, 3, tm_x + 0.5, (t1 + t2) / 2, "TM", half=0.35)
    x, y = places["far_gate"]
    label(top, 2, x, y, "GATE", port=False)
    return top


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", default="build/gds/sevrail.gds")
    args = parser.parse_args()

    cells = read_cells(args.cells)
    library = gdstk.Library("sevrail", unit=1e-6, precision=1e-9)
    pcells = PCells(library)
    library.add(draw_top(cells, pcells, library))
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
