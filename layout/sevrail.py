# ==========================================================================
# sevrail.py : layout of the sevrail rail clamp
# ==========================================================================
"""Draws the sevrail clamp into one GDS file, with device sizes from the cell
netlists and devices from the kit's PCells: layout/sevrail.py [--cells DIR] [--out FILE]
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
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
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

    def um(self, key):
        match = re.fullmatch(r"([0-9.eE+-]+)(u?)", self.params.get(key, ""))
        if not match:
            raise ValueError(f"{self.name}: cannot read {key}")
        return float(match.group(1)) * (1.0 if match.group(2) else 1e6)

    @property
    def fingers(self):
        return int(self.params.get("ng", "1"))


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

        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.library = library
        self.cache = {}

    def device(self, device):
        """The device cell for one netlist device, with its w, l, ng and b."""
        kind = PCELL_NAMES[device.model]
        params = {"w": f"{device.um('w')}u", "l": f"{device.um('l')}u"}
        params["b" if kind == "rhigh" else "ng"] = device.params.get("b", "0") if kind == "rhigh" else str(device.fingers)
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
                if shape.is_text() or shape.dpolygon is None:
                    continue
                points = [(p.x, p.y) for p in shape.dpolygon.each_point_hull()]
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
    """Fills a box with cuts of one level (0 contact, 1 to 4 Via1 to Via4, 5 TopVia1)."""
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


def part(device, fingers):
    """Some of a device's fingers, drawn as one PCell."""
    finger_w = device.um("w") / device.fingers
    return Device(device.name, device.nodes, device.model,
                  {"w": f"{snap(finger_w * fingers)}u", "l": device.params["l"], "ng": str(fingers)})


def tie(cell, kind, x1, y1, x2, y2, inset=0.0, inset_y=0.0):
    """A substrate (p) or well (n) tie; contacts keep inset from abutting ends."""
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
# Clamp: PMOS finger array, its rails in stripes over the rows
# --------------------------------------------------------------------------
CLAMP_ROWS = 3           # rows of fingers, the PCell once a row
ROW_PITCH = 22.5         # finger width plus gate bar, tie and spaces
STRIPES = 4              # rail stripes on each side of the spine, VDD first
STRIPE_GAP = 3.0
SPINE_WIDTH = 8.0        # gate spine, Metal4 to TopMetal1
TIE_WIDTH = 0.7


def draw_clamp(pcells, device):
    """The clamp array. Returns the cell and the places the top level wires to."""
    cell = gdstk.Cell("sevrail_clamp")
    if device.fingers % CLAMP_ROWS:
        raise ValueError(f"{device.name}: {device.fingers} fingers do not fill {CLAMP_ROWS} rows")
    per_row = device.fingers // CLAMP_ROWS
    row_cell = pcells.device(part(device, per_row))
    finger_w, length = device.um("w") / device.fingers, device.um("l")
    pitch = snap(length + 0.38)
    width = snap(per_row * pitch + 0.3)
    strips = [0.15 + i * pitch for i in range(per_row + 1)]
    gates = [0.34 + length / 2 + i * pitch for i in range(per_row)]
    gate_x1, gate_x2 = gates[0] - length / 2, gates[-1] + length / 2
    top_row = (CLAMP_ROWS - 1) * ROW_PITCH
    ring_y1, ring_y2 = -1.62, top_row + finger_w + 1.58
    spine = (width / 2 - SPINE_WIDTH / 2, width / 2 + SPINE_WIDTH / 2)
    stripe_w = (spine[0] - STRIPES * STRIPE_GAP) / STRIPES
    starts = [(("VDD", "VSS")[i % 2], i * (stripe_w + STRIPE_GAP)) for i in range(STRIPES)]
    stripes = [(net, x, x + stripe_w) for net, x in starts] + [(net, width - x - stripe_w, width - x) for net, x in starts]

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

        # rail straps, drains below and sources above, onto the stripes
        straps = {"VSS": (y + 0.3, y + finger_w / 2 - 0.4), "VDD": (y + finger_w / 2 + 0.4, top - 0.3)}
        rect(cell, METAL[3], -4.15, straps["VSS"][0], width + 4.15, straps["VSS"][1])
        rect(cell, METAL[3], -1.55, straps["VDD"][0], width + 1.55, straps["VDD"][1])
        # Via3 in a 4 um patch: full arrays made the rc netlist five times larger
        for net, x1, x2 in stripes:
            via_array(cell, 3, (x1 + x2) / 2 - 2.0, straps[net][0], (x1 + x2) / 2 + 2.0, straps[net][1])

        # gate bar, strapped on Metal2 and Metal3 along the row
        rect(cell, GATPOLY, gate_x1, top + 0.18, gate_x2, top + 0.62)
        for x in gates:
            rect(cell, CONT, x - 0.08, top + 0.32, x + 0.08, top + 0.48)
        rect(cell, METAL[1], gate_x1, top + 0.27, gate_x2, top + 0.53)
        for x in strips[1:-1]:
            rect(cell, VIA[1], x - 0.095, top + 0.31, x + 0.095, top + 0.50)
        rect(cell, METAL[2], gate_x1, top + 0.26, gate_x2, top + 1.86)
        stack(cell, 2, 3, gate_x1, top + 0.40, gate_x2, top + 1.72)
        via_array(cell, 3, spine[0], top + 0.40, spine[1], top + 1.72)

        # well tie between rows, part of the n+ ring
        if row < CLAMP_ROWS - 1:
            tie(cell, "n", -0.8, top + 0.88, width + 0.8, top + 0.88 + TIE_WIDTH, inset=0.25)

    # n+ ring to VDD and p+ ring to VSS, where the straps cross them
    outer = (-4.1, ring_y1 - 2.6, width + 4.1, ring_y2 + 2.6)
    ring(cell, "n", -1.5, ring_y1, width + 1.5, ring_y2, TIE_WIDTH)
    ring(cell, "p", *outer, 0.8)
    rect(cell, NWELL, -2.3, ring_y1 - 0.8, width + 2.3, ring_y2 + 0.8)
    for row in range(CLAMP_ROWS):
        y = row * ROW_PITCH
        for x, size in ((-1.55, 0.8), (width + 0.75, 0.8), (-4.15, 0.9), (width + 3.25, 0.9)):
            y1 = y + 0.3 if size > 0.8 else y + finger_w / 2 + 0.4
            stack(cell, 1, 3, x, y1, x + size, y1 + finger_w / 2 - 0.7)

    # Metal4 of the stripes over the rows; Metal5 and TopMetal1 run on at the top level
    for net, x1, x2 in stripes:
        rect(cell, METAL[4], x1, 0.3, x2, top_row + finger_w - 0.3)
        via_array(cell, 4, x1, 0.3, x2, top_row + finger_w - 0.3)
    stack(cell, 4, 5, spine[0], outer[1], spine[1], top_row + finger_w + 1.72)

    return cell, {"stripes": stripes, "spine": spine, "outer": outer, "rows": (0.3, top_row + finger_w - 0.3),
                  "bar": top_row + finger_w / 2 + 0.4,
                  "far_gate": (gate_x2 - 0.5, top_row + finger_w + 1.06)}


# --------------------------------------------------------------------------
# Shelves: devices side by side in shared rings, terminals on stubs
# --------------------------------------------------------------------------
# A shelf is drawn with its gate bars below the fingers and every terminal
# rising on a stub to a track above it; the top level mirrors the shelf over
# the capacitor band. Strips on the ring's own net reach the ring on Metal1.
RING = 0.7
OY = 2.3                 # ring, margin and gate bar below the fingers
GROUP_GAP = 3.2          # two groups' wells of different nets stay 1.8 um apart
DEVICE_GAP = 0.5         # last strip to the next device's gate riser
STRIP_STUB = 0.5
RISERS = {"XMK": 2.0, "XCG": 2.0, "XCD": 2.0, "XCT": 1.0, "XMT": 1.0, "XCW": 1.0}


class Stub:
    """A wire from a terminal to its net's track: Metal2, or a Metal4 riser."""

    def __init__(self, net, x, y, width=0.3, level=2):
        self.net, self.x, self.y, self.width, self.level = net, x, y, width, level
        self.pad = 0.74 if level == 4 else 0.0      # a riser starts at its gate pad

    def moved(self, dx, y0, sign):
        y = y0 + self.y if sign > 0 else y0 - self.y - self.pad
        return Stub(self.net, self.x + dx, y, self.width, self.level)


def terminals(device):
    names = ("d", "g", "s", "b") if device.model != "rhigh" else ("p", "n", "b")
    return dict(zip(names, device.nodes))


def gate_bar(cell, ox, oy, fingers, length, x1, riser, along=True):
    """Gate bar under a row of fingers, out to a Metal4 riser whose left
    edge is x1. Along Metal2 and Metal3, or on a wide Metal1 alone, so that
    tracks and stubs may cross it."""
    pitch = length + 0.38
    x2 = ox + 0.34 + (fingers - 1) * pitch + length
    rect(cell, GATPOLY, ox + 0.34, oy - 0.62, x2, oy - 0.18)
    centres = [ox + 0.34 + length / 2 + i * pitch for i in range(fingers)]
    for x in centres:
        rect(cell, CONT, x - 0.08, oy - 0.48, x + 0.08, oy - 0.32)
    if along:
        rect(cell, METAL[1], ox + 0.34, oy - 0.53, x2, oy - 0.27)
        taps = [ox + 0.15 + i * pitch for i in range(1, fingers)] or centres
        for x in taps:
            rect(cell, VIA[1], x - 0.095, oy - 0.495, x + 0.095, oy - 0.305)
        stack(cell, 2, 3, x1, oy - 1.0, x2, oy - 0.26)
    else:
        rect(cell, METAL[1], x1, oy - 1.0, x2, oy - 0.27)
        stack(cell, 1, 3, x1, oy - 1.0, x1 + riser, oy - 0.26)
    via_array(cell, 3, x1, oy - 1.0, x1 + riser, oy - 0.26)


def draw_mos(cell, pcells, device, riser_x, oy, reach, body, along=True):
    """One device with its gate bar below. Strips on the body net run up by
    reach to the tie above. Returns the right edge of its Activ and its stubs."""
    nets = terminals(device)
    fingers = device.fingers
    finger_w = device.um("w") / fingers
    length = device.um("l")
    pitch = length + 0.38
    riser = RISERS.get(device.name, 0.6)
    ox = riser_x + riser + 0.4
    top = oy + finger_w
    cell.add(gdstk.Reference(pcells.device(device), (ox, oy)))
    stubs = []
    for i in range(fingers + 1):
        x = ox + 0.15 + i * pitch
        net = nets["s"] if i % 2 == 0 else nets["d"]
        if net == body:
            rect(cell, METAL[1], x - 0.15, oy, x + 0.15, top + reach)
            continue
        rect(cell, METAL[1], x - 0.15, oy, x + 0.15, top)
        rect(cell, METAL[2], x - STRIP_STUB / 2, oy, x + STRIP_STUB / 2, top)
        via_column(cell, 1, x, oy + 0.05, top - 0.05)
        stubs.append(Stub(net, x, oy, STRIP_STUB))
    gate_bar(cell, ox, oy, fingers, length, riser_x, riser, along)
    stubs.append(Stub(nets["g"], riser_x + riser / 2, oy - 1.0, riser, level=4))
    return ox + fingers * pitch + 0.3, stubs


def draw_shelf(name, pcells, devices, groups, tied, avoid):
    """Groups of devices in a row, each group in one ring on its body net."""
    cell = gdstk.Cell(name)
    height = max(devices[d].um("w") / devices[d].fingers for _, names in groups for d in names)
    y2 = OY + height + 1.0 + RING
    x, stubs, rings = 0.0, [], []
    for body, names in groups:
        pmos = devices[names[0]].model.endswith("pmos")
        cursor = x + RING + 0.5
        for device_name in names:
            device = devices[device_name]
            # risers keep clear of risers; Metal2 strips of the band's gate pads
            riser = RISERS.get(device_name, 0.6)
            span = riser + 0.4 + device.fingers * (device.um("l") + 0.38) + 0.3
            strips = {device.nodes[0], device.nodes[2]} - {body}
            for x1, x2, pad in sorted(avoid):
                reach = span if pad and strips else riser
                if cursor < x2 + 0.3 and cursor + reach > x1 - 0.3:
                    cursor = x2 + 0.3
            reach = height - device.um("w") / device.fingers + 1.0
            right, new = draw_mos(cell, pcells, device, cursor, OY, reach, body)
            stubs += new
            cursor = right + DEVICE_GAP
        x2 = cursor - DEVICE_GAP + 1.0 + RING
        ring(cell, "n" if pmos else "p", x, 0, x2, y2, RING)
        if pmos:
            rect(cell, NWELL, x - 0.62, -0.62, x2 + 0.62, y2 + 0.62)
        if body != tied:
            rect(cell, VIA[1], x + 0.255, y2 - 0.445, x + 0.445, y2 - 0.255)
            stubs.append(Stub(body, x + 0.35, y2 - 0.5))
        rings.append((body, x, x2))
        x = x2 + GROUP_GAP
    return cell, {"width": x - GROUP_GAP, "height": y2, "stubs": stubs, "rings": rings}


def shelf_groups(devices, order, bodies):
    """The shelf's devices in their order, grouped by body net in the order given."""
    groups = {body: [] for body in bodies}
    for name in order:
        groups.setdefault(devices[name].nodes[3], []).append(name)
    return [(body, names) for body, names in groups.items() if names]


# --------------------------------------------------------------------------
# Capacitor band: NMOS capacitors and the kick under the tracks
# --------------------------------------------------------------------------
# Two rows of 20 um fingers in one p+ ring. Gate bars run on Metal1 alone,
# so every track of the clamp crosses the band on Metal3.
BAND_ROWS = [  # bottom row first: device, fingers
    [("XCW", 4), ("XCG", 16), ("XCT", 12)],
    [("XCG", 12), ("XMK", 40), ("XCG", 12)],
]


def draw_band(pcells, devices, kick_centre):
    cell = gdstk.Cell("sevrail_band")
    stubs, rows, width = [], [], 0.0
    for index, row in enumerate(BAND_ROWS):
        oy = OY + index * 23.0
        cursor = RING + 1.5
        for name, fingers in row:
            device = devices[name]
            if name == "XMK":
                cursor = max(cursor, kick_centre - (fingers * (device.um("l") + 0.38) + 0.3) / 2 - 2.4)
            reach = 21.0 - device.um("w") / device.fingers
            right, new = draw_mos(cell, pcells, part(device, fingers), cursor, oy, reach, "VSS", along=False)
            stubs += new
            if name == "XCG":
                # second riser at the far end halves the Metal1 gate strap
                stack(cell, 1, 3, right - 0.6, oy - 1.0, right + 0.7, oy - 0.26)
                via_array(cell, 3, right - 0.3, oy - 1.0, right + 0.7, oy - 0.26)
                stubs.append(Stub("GATE", right + 0.2, oy - 1.0, 1.0, level=4))
                right += 0.7
            cursor = right + DEVICE_GAP + 0.5
        rows.append((oy - 1.0, oy - 0.26))
        width = max(width, cursor)
    width = width - DEVICE_GAP - 0.5 + 1.0 + RING
    y2 = OY + 23.0 + 20.0 + 1.0 + RING
    ring(cell, "p", 0, 0, width, y2, RING)
    tie(cell, "p", RING, OY + 20.7, width - RING, OY + 21.4, inset=0.25)
    return cell, {"width": width, "height": y2, "stubs": stubs, "gate_rows": rows}


# --------------------------------------------------------------------------
# Top level
# --------------------------------------------------------------------------
# The VDD shelf hangs mirrored under the clamp, the band follows, and the
# logic shelf sits at the bottom; the resistors stand beside the clamp. Every
# terminal meets its track over the band, on Metal2 stubs and Metal4 risers.
UPPER = ["XCD", "XMT", "XMU", "XIHP", "XB2P", "XB1P", "XTIP", "XSVP"]
LOWER = ["XMR", "XWV", "XWA", "XSP", "XCGB", "XFP1", "XFP2", "XMW", "XRBP", "XWR", "XM2",
         "XMD", "XTPD", "XTIN", "XIHN", "XSN", "XSVN", "XFN1", "XFN2", "XRBN", "XM1", "XMS",
         "XB1N", "XB2N", "XCFG", "XCH"]
RESISTORS = [("XRP", 0, 0.0, (None, None)), ("XRD", 0, 0.0, (1.5, None)),  # column, shift, stub
             ("XRK", 1, 0.0, (None, None)), ("XRU", 1, 3.0, (0.2, 0.76))]    # offsets on the pads
TRACKS = [("PU", 0.6), ("GATE", 2.0), (None, 0), ("TRIG", 1.0), ("HOLD_N", 0.6), ("H", 0.6), ("KB", 0.6),
          ("K", 0.6), ("TMN", 0.6), ("TM", 0.6), ("GBV", 0.6), ("G1", 0.6), ("A", 0.6), ("W", 0.6),
          ("FG", 0.6), ("GB", 0.6), ("FX", 0.6), ("RB", 0.6), ("VDD", 1.0), ("VSS", 0.6)]   # top to bottom; None skips
                                                                               # to below the kick's gate
SPACE = 0.6
GAP = 1.2                # between a ring and the next block's well or ring


def draw_resistors(top, pcells, devices, x0, y0):
    """The resistors in two columns upwards; VSS pads run on Metal1 to the clamp's p+ ring."""
    stubs, tops, column_x = [], [y0, y0], [x0 + 1.5, x0 + 6.0]
    for name, column, shift, offsets in RESISTORS:
        device = devices[name]
        source = pcells.device(device)
        (bx1, by1), (bx2, by2) = source.bounding_box()
        ox, oy = column_x[column] + shift - bx1, tops[column] - by1
        top.add(gdstk.Reference(source, (ox, oy)))
        tops[column] += by2 - by1 + 1.0
        pads = sorted((p.bounding_box() for p in source.polygons if (p.layer, p.datatype) == METAL[1]),
                      key=lambda box: (round(box[0][1]), box[0][0]))
        for net, ((px1, py1), (px2, py2)), offset in zip(terminals(device).values(), pads, offsets):
            y = oy + (py1 + py2) / 2
            if net == "VSS":
                rect(top, METAL[1], x0 - 0.8, oy + py1, ox + px2, oy + py2)
                continue
            x = ox + (px1 + px2) / 2 if offset is None else ox + px1 + offset
            rect(top, VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            rect(top, METAL[1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            stubs.append(Stub(net, x, y + 0.15))
    return stubs, max(column_x[1] + 7.5, x0 + 14.0)


def check_spacing(boxes, level):
    """Two nets' wires on one level must not touch."""
    ordered = sorted(boxes)
    for i, (ax1, ay1, ax2, ay2, net_a) in enumerate(ordered):
        for bx1, by1, bx2, by2, net_b in ordered[i + 1:]:
            if bx1 >= ax2 + 0.25:
                break
            if net_a != net_b and by1 < ay2 + 0.25 and ay1 < by2 + 0.25:
                raise ValueError(f"Metal{level}: {net_a} at ({ax1:.2f}, {ay1:.2f}, {ax2:.2f}, {ay2:.2f})"
                                 f" meets {net_b} at ({bx1:.2f}, {by1:.2f}, {bx2:.2f}, {by2:.2f})")


def draw_top(cells, pcells, library):
    top = gdstk.Cell("sevrail")
    devices = {}
    for cell in cells.values():
        devices.update(cell["devices"])
    clamp, places = draw_clamp(pcells, devices["XMC"])
    library.add(clamp)
    top.add(gdstk.Reference(clamp))
    outer, spine, left = places["outer"], places["spine"], places["outer"][0]

    # the band's risers cross it whole, so the shelves keep their own clear
    band, info = draw_band(pcells, devices, (spine[0] + spine[1]) / 2 - left)
    risers = [s for s in info["stubs"] if s.level == 4]
    avoid = [(s.x - s.width / 2 - 0.62, s.x + s.width / 2 - 0.62, True) for s in risers]

    # VDD shelf, mirrored, so its terminals face the band below
    upper, up = draw_shelf("sevrail_vdd_shelf", pcells, devices, shelf_groups(devices, UPPER, ["VDD"]),
                           "VDD", avoid)
    y_upper = outer[1] - GAP - 0.62
    top.add(gdstk.Reference(upper, (left + 0.62, y_upper), x_reflection=True))
    stubs = [s.moved(left + 0.62, y_upper, -1) for s in up["stubs"]]

    # capacitor band
    y_band = y_upper - up["height"] - 0.62 - GAP - info["height"]
    top.add(gdstk.Reference(band, (left, y_band)))
    stubs += [s.moved(left, y_band, 1) for s in info["stubs"]]

    # logic shelf
    lower, low = draw_shelf("sevrail_logic_shelf", pcells, devices,
                            shelf_groups(devices, LOWER, ["W", "A", "VSS"]), "VSS",
                            avoid + [(s.x - s.width / 2, s.x + s.width / 2, False) for s in up["stubs"] if s.level == 4])
    y_lower = y_band - GAP - 0.62 - low["height"]
    top.add(gdstk.Reference(lower, (left + 0.62, y_lower)))
    stubs += [s.moved(left + 0.62, y_lower, 1) for s in low["stubs"]]
    library.add(upper, band, lower)

    # resistors beside the clamp
    new, right = draw_resistors(top, pcells, devices, outer[2], outer[1] + 0.2)
    stubs += new
    bottom = y_lower - 0.62

    # tracks over the band, clear of its gate bars
    keep_out = [(y_band + a - 0.3, y_band + b + 0.3) for a, b in info["gate_rows"]]
    y, tracks = y_band + info["height"] - RING - 0.3, {}
    for net, width in TRACKS:
        if net is None:
            y = min(y, keep_out[1][0])
            continue
        for a, b in keep_out:
            if y - width < b and y > a:
                y = a
        tracks[net] = (y - width, y)
        y -= width + SPACE
    if y < y_band + RING:
        raise ValueError("the tracks do not fit over the band")
    m2 = [(left + s.x - s.width / 2, y_band + s.y, left + s.x + s.width / 2, y_band + s.y + s.pad, s.net)
          for s in risers]
    m4 = []
    for net, (y1, y2) in tracks.items():
        ends = [x for s in stubs if s.net == net for x in (s.x - s.width / 2 - 0.3, s.x + s.width / 2 + 0.3)]
        ends += [left - 0.5] if net == "TM" else []
        ends += [x for n, x1, x2 in places["stripes"] if ends and n == net for x in (x1, x2)]
        if ends:
            rect(top, METAL[3], min(ends), y1, max(ends), y2)
    drawn = [(spine[0], tracks["GATE"][0], spine[1], tracks["GATE"][1])]
    for stub in stubs:
        y1, y2 = tracks[stub.net]
        x1, x2 = stub.x - stub.width / 2, stub.x + stub.width / 2
        low_y, high_y = (stub.y, y2) if stub.y < y1 else (y1, stub.y + stub.pad)
        rect(top, METAL[stub.level], x1, low_y, x2, high_y)
        (m4 if stub.level == 4 else m2).append((x1, low_y, x2, high_y, stub.net))
        if stub.level == 4:
            if not any(a < x2 and x1 < b and c < y2 and y1 < d for a, c, b, d in drawn):
                via_array(top, 3, x1, y1, x2, y2)
                drawn.append((x1, y1, x2, y2))
        else:
            via_column(top, 2, stub.x, y1 + 0.05, y2 - 0.05)

    # gate spine from the clamp down to the GATE track over the kick
    g1, g2 = tracks["GATE"]
    for level in (4, 5):
        rect(top, METAL[level], spine[0], g1, spine[1], outer[1] + 0.5)
    via_array(top, 4, spine[0], g1, spine[1], outer[1] - 0.3)
    via_array(top, 3, spine[0], g1, spine[1], g2)
    m4.append((spine[0], g1, spine[1], outer[1], "GATE"))

    # rails: stripes on Metal5 and TopMetal1, tied to the rings' outer edges and
    # the VDD track; TopMetal1 combs join them, VDD over the clamp's top row
    # and VSS over the logic shelf, and carry the pins
    y_top, vss_ring = places["rows"][1], next((x1, x2) for body, x1, x2 in low["rings"] if body == "VSS")
    bars = {"VDD": (places["bar"], outer[3]), "VSS": (bottom, y_lower + low["height"] + 0.62)}
    span = max(x2 for _, _, x2 in places["stripes"])
    for net, (y1, y2) in bars.items():
        rect(top, METAL[6], 0.0, y1, span, y2)
        label(top, 6, span / 2, (y1 + y2) / 2, net, half=1.0)
    for net, x1, x2 in places["stripes"]:
        y1, y2 = (bars["VSS"][1] + 2.0, y_top) if net == "VDD" else (bottom, bars["VDD"][0] - 2.0)
        rect(top, METAL[5], x1, bottom, x2, y_top)
        rect(top, METAL[6], x1, y1, x2, outer[3] if net == "VDD" else y2)
        via_array(top, 5, x1, y1, x2, y2)
        if any(s.net == net for s in stubs):
            y1, y2 = tracks[net]
            free = [x for x in (x1 + 0.5 * i for i in range(int((x2 - x1) / 0.5) - 4))
                    if all(b[2] < x - 0.3 or b[0] > x + 2.3 or b[3] < y1 - 0.3 or b[1] > y2 + 0.3 for b in m4)]
            if not free:
                raise ValueError(f"no room for the {net} track's via stack in {x1:.2f}..{x2:.2f}")
            stack(top, 3, 5, free[0], y1, free[0] + 2.0, y2)
            m4.append((free[0], y1, free[0] + 2.0, y2, net))
        if net == "VDD":
            stack(top, 1, 5, x1, y_upper - RING, x2, y_upper)
        else:
            a, b = max(x1, left + 0.62 + vss_ring[0]), min(x2, left + 0.62 + vss_ring[1])
            if b - a > 1.0:
                stack(top, 1, 5, a, y_lower, b, y_lower + RING)
            if x2 < spine[1] + 25.0:
                stack(top, 1, 5, x1, y_band + info["height"] - RING, x2, y_band + info["height"])
                m2.append((x1, y_band + info["height"] - RING, x2, y_band + info["height"], "VSS"))
    check_spacing(m2, 2)
    check_spacing(m4, 4)

    # thick-oxide marker over the whole macro, ports and the far gate
    rect(top, TGO, left - 0.5, bottom - 0.5, right + 0.5, outer[3] + 0.5)
    t1, t2 = tracks["TM"]
    label(top, 3, left, (t1 + t2) / 2, "TM", half=0.25)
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
