# ==========================================================================
# sevrail.py : layout of the sevrail slice, trigger, sense and macro
# ==========================================================================
"""Draws sevrail_slice, sevrail_trigger, sevrail_sense and the macro sevrail from the cell netlists into four GDS files."""

import argparse
import os
import shutil
import sys
import tempfile

import gdstk

# --------------------------------------------------------------------------
# Layers (IHP SG13G2 GDS numbers)
# --------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2), 7: (134, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25), 7: (134, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}

# via size, space in arrays, and the larger enclosure: contact, Via1 to Via4, TopVia1, TopVia2
VIA_RULES = {0: (0.16, 0.20, 0.07), 1: (0.19, 0.29, 0.05), 2: (0.19, 0.29, 0.05),
             3: (0.19, 0.29, 0.05), 4: (0.19, 0.29, 0.05), 5: (0.42, 0.42, 0.42),
             6: (0.90, 1.06, 0.50)}
GRID = 0.005
EDGE_RING = 0.5          # p+ ring on a cell outline
TGO_INSET = 0.77         # thick-oxide edge inside it, 0.27 um off its Activ (TGO.b)
PCELL_NAMES = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV", "rhigh": "rhigh"}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# --------------------------------------------------------------------------
# Cell netlists and the kit's PCells
# --------------------------------------------------------------------------
class Device:
    """One device line of a cell netlist."""
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params
        self.fingers = int(params.get("ng", "1"))
        self.terminals = dict(zip(("p", "n", "b") if model == "rhigh" else ("d", "g", "s", "b"), nodes))

    def um(self, key):
        value = self.params[key]
        return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


def read_cells(folder):
    """Devices and block instances of every subcircuit in folder/*.spice."""
    cells, current = {}, None
    for file_name in sorted(name for name in os.listdir(folder) if name.endswith(".spice")):
        with open(os.path.join(folder, file_name)) as handle:
            for words in (raw.split(";")[0].split() for raw in handle):
                head = words[0].lower() if words else "*"
                if head == ".subckt":
                    current = cells[words[1]] = {"ports": words[2:], "devices": {}, "blocks": []}
                elif head == ".ends":
                    current = None
                elif current is not None and head.startswith("x"):
                    params = dict(w.split("=", 1) for w in words if "=" in w)
                    plain = [w for w in words[1:] if "=" not in w]
                    if plain[-1] in PCELL_NAMES:
                        current["devices"][words[0]] = Device(words[0], plain[:-1], plain[-1], params)
                    else:
                        current["blocks"].append((plain[-1], plain[:-1]))
                elif current is not None and head[0] in "crlm":
                    raise ValueError(f"{file_name}: {words[0]} has no drawn counterpart")
    return cells


def block_devices(cells, name):
    """The devices of a drawn cell's blocks, whose ports keep their names one level up."""
    blocks = [cells[block] for block, nets in cells[name]["blocks"] if nets == cells[block]["ports"]]
    devices = {key: device for block in blocks for key, device in block["devices"].items()}
    if len(blocks) < len(cells[name]["blocks"]) or len(devices) < sum(len(b["devices"]) for b in blocks):
        raise ValueError(f"{name}: a block is wired to other nets than its port names, or two share a device name")
    return devices


class PCells:
    """Device cells from the kit's PCells as gdstk cells, and the fingers placed of each device."""
    def __init__(self):
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
        import klayout.db as db

        # The kit's library writes preprocessed modules under a fixed name in the temporary
        # folder, so builds side by side (one for each planted fault) race. Each gets its own.
        shared = tempfile.tempdir
        tempfile.tempdir = tempfile.mkdtemp(prefix="sevrail_pcells_")
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
        finally:
            shutil.rmtree(tempfile.tempdir, ignore_errors=True)
            tempfile.tempdir = shared

        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.cache, self.placed = {}, {}

    def device(self, device):
        """The device cell for one netlist device, with its w, l, ng and b."""
        kind = PCELL_NAMES[device.model]
        params = {"w": f"{device.um('w')}u", "l": f"{device.um('l')}u"}
        params.update({"b": device.params.get("b", "0")} if kind == "rhigh" else {"ng": str(device.fingers)})
        name = kind + "_" + "_".join(v.replace(".", "p") for _, v in sorted(params.items()))
        if name not in self.cache:
            source, self.cache[name] = self.layout.create_cell(kind, "SG13_dev", params), gdstk.Cell(name)
            for index, info in ((i, self.layout.get_info(i)) for i in self.layout.layer_indexes()):
                for shape in source.each_shape(index):
                    if not shape.is_text() and shape.dpolygon is not None:
                        points = [(p.x, p.y) for p in shape.dpolygon.each_point_hull()]
                        self.cache[name].add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
        return self.cache[name]

    def place(self, cell, device, x, y, rotation=0.0):
        """A reference to the device's PCell, counted against its netlist line."""
        reference = gdstk.Reference(self.device(device), (x, y), rotation=rotation)
        cell.add(reference)
        fingers, width = self.placed.get(device.name, (0, 0.0))
        self.placed[device.name] = fingers + device.fingers, width + device.um("w")
        return reference

    def check(self, name, devices):
        """Every device of the cell drawn exactly once, in all its fingers and width."""
        for key in sorted(set(devices) | set(self.placed)):
            fingers, width = self.placed.get(key, (0, 0.0))
            device = devices.get(key)
            if not device or fingers != device.fingers or abs(width - device.um("w")) > 1e-3:
                raise ValueError(f"{name}: {key} drawn as {fingers} fingers, {width:.3f} um, "
                                 f"not as in its netlist")
        self.placed = {}


# --------------------------------------------------------------------------
# Drawing helpers
# --------------------------------------------------------------------------
def rect(cell, layer, x1, y1, x2, y2):
    (x1, x2), (y1, y2) = sorted((snap(x1), snap(x2))), sorted((snap(y1), snap(y2)))
    if x2 - x1 <= 0 or y2 - y1 <= 0:
        raise ValueError(f"empty box on {layer}")
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def via_array(cell, level, x1, y1, x2, y2):
    """Fills a box with cuts of one level (0 contact, 1 to 4 Via1 to Via4, 5 TopVia1, 6 TopVia2)."""
    (size, space, margin), layer = VIA_RULES[level], CONT if level == 0 else VIA[level]
    pitch = size + space
    nx, ny = (int((b - a - 2 * margin + space) // pitch) for a, b in ((x1, x2), (y1, y2)))
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for a via{level} in ({x1}, {y1}, {x2}, {y2})")
    x0, y0 = snap((x1 + x2 - nx * pitch + space) / 2), snap((y1 + y2 - ny * pitch + space) / 2)
    for x, y in ((snap(x0 + i * pitch), snap(y0 + j * pitch)) for i in range(nx) for j in range(ny)):
        cell.add(gdstk.rectangle((x, y), (snap(x + size), snap(y + size)), layer=layer[0], datatype=layer[1]))


def via_column(cell, level, x, y1, y2):
    """One column of cuts centred on x, for a strip 0.3 um wide."""
    via_array(cell, level, x - 0.15, y1 - 0.05, x + 0.15, y2 + 0.05)


def stack(cell, low, high, x1, y1, x2, y2):
    for level in range(low, high + 1):
        rect(cell, METAL[level], x1, y1, x2, y2)
    for level in range(low, high):
        via_array(cell, level, x1, y1, x2, y2)


def label(cell, level, x, y, name, port=True, half=0.3):
    if port:
        rect(cell, PIN[level], x - half, y - half, x + half, y + half)
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=TEXT[level][0], texttype=TEXT[level][1]))


def part(device, fingers):
    """Some of a device's fingers, drawn as one PCell."""
    width = snap(device.um("w") / device.fingers * fingers)
    return Device(device.name, device.nodes, device.model,
                  {"w": f"{width}u", "l": device.params["l"], "ng": str(fingers)})


def tie(cell, kind, x1, y1, x2, y2, inset=0.0, inset_y=0.0, flush=False):
    """A substrate (p) or well (n) tie; on an outline (flush) pSD.c1's 0.03 um of implant alone."""
    for layer, grow in ((ACTIV, 0.0), (PSD, 0.03 if flush else 0.18), (METAL[1], 0.0 if flush else 0.05)):
        if layer != PSD or kind == "p":
            rect(cell, layer, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    via_array(cell, 0, x1 + inset, y1 + inset_y, x2 - inset, y2 - inset_y)


def ring(cell, kind, x1, y1, x2, y2, width, flush=False):
    """A tie ring inside the box; on an outline its corners keep off a neighbour's contacts."""
    inset = 0.6 if flush else 0.0
    tie(cell, kind, x1, y1, x2, y1 + width, inset=inset, flush=flush)
    tie(cell, kind, x1, y2 - width, x2, y2, inset=inset, flush=flush)
    tie(cell, kind, x1, y1 + width, x1 + width, y2 - width, inset_y=0.2, flush=flush)
    tie(cell, kind, x2 - width, y1 + width, x2, y2 - width, inset_y=0.2, flush=flush)


def rails(cell, stripes, width, height, low=None):
    """Rail stripes on Metal5 and TopMetal1, on Metal4 too over low; cuts keep off the outline."""
    for net, x1, x2 in stripes:
        a, b = max(x1, 0.6), min(x2, width - 0.6)
        for level in (5, 6):
            rect(cell, METAL[level], x1, 0, x2, height)
        via_array(cell, 5, a, 0.6, b, height - 0.6)
        if low:
            rect(cell, METAL[4], x1, low[0], x2, low[1])
            via_array(cell, 4, a, low[0], b, low[1])
        for y1, y2 in ((0, 1.2), (height - 1.2, height)) if net == "VSS" else ():
            rect(cell, METAL[1], x1, y1, x2, y2)
            stack(cell, 1, 5, a, max(y1, 0.55), b, min(y2, height - 0.55))


# TopMetal2 over the macro: a pin bar on each of two opposite edges, VDD below
# and VSS above, with fingers over its rail's stripes
BAR = 10.0
BAR_GAP = 3.0            # a finger's end to the other rail's bar
WIDE_SPACE = 5.0         # TM2.bR, beside lines over 5 um wide along more than 50 um


def straps(cell, stripes, width, height):
    """TopMetal2 fingers on TopVia2 over the stripes, each rail's joined by its bar."""
    def inset(net, gaps):
        return max([0.0] + [(WIDE_SPACE - gap) / 2 for other, gap in gaps if other != net and 0 <= gap < WIDE_SPACE])

    for net, x1, x2 in stripes:
        left, right = inset(net, [(n, x1 - b) for n, a, b in stripes]), inset(net, [(n, a - x2) for n, a, b in stripes])
        y1, y2 = (0, height - BAR - BAR_GAP) if net == "VDD" else (BAR + BAR_GAP, height)
        rect(cell, METAL[7], x1 + left, y1, x2 - right, y2)
        via_array(cell, 6, x1 + left, y1, x2 - right, y2)

    # The extraction keeps one label of a connected pin and puts the port
    # node there, so each bar gets one label, at its middle.
    for net, (y1, y2) in {"VDD": (0, BAR), "VSS": (height - BAR, height)}.items():
        rect(cell, METAL[7], 0, y1, width, y2)
        rect(cell, PIN[7], 0, y1, width, y2)
        label(cell, 7, width / 2, (y1 + y2) / 2, net, port=False)


# --------------------------------------------------------------------------
# Slice: clamp rows in one n-well over the driver band, in one p+ ring
# --------------------------------------------------------------------------
# The driver band holds C_G in two halves either side of the kick, and the
# hold path, C_H and R_U above the kick; its gate bars face the n-well, in
# the 0.62 um that NW.d1 keeps. The clamp's lower row is shorter, and its
# spare end holds XIHP and XMU in the same well.
LOWER_ROW = 76           # clamp fingers in the lower row, the rest above
NW_GAP = 0.35            # outline ring to the n-well
NW_EDGE = 0.62           # NW.c1, NW.d1 and NW.e1
ROW_GAP = 0.8            # between the two rows, their shared gate bar
TIE = 0.36
BAND_GAP = 0.36          # between the driver band's devices
SPINE = 4.0              # gate spine, Metal4 and Metal5
LINKS = {"TRIG": 15.0, "HOLD_N": 18.0}   # where the macro's Metal4 feeds enter
SEAM = 0.3               # slice ring to trigger ring, whose contacts lie on other grids


def strips(cell, x0, y1, y2, pitch, count, nets, reach, m2=None, via2=None):
    """Metal1 over strips, on to reach[net]; Metal2 over m2 where no reach or Via2 over via2[net]."""
    for i in range(count + 1):
        x, net = x0 + 0.15 + i * pitch, nets[i % 2]
        rect(cell, METAL[1], x - 0.15, min(y1, reach.get(net, y1)), x + 0.15, max(y2, reach.get(net, y2)))
        if net in reach and net not in (via2 or {}):
            continue
        low, high = m2 or (y1, y2)
        rect(cell, METAL[2], x - 0.15, low, x + 0.15, high)
        via_column(cell, 1, x, low + 0.05, high - 0.05)
        if net in (via2 or {}):
            via_column(cell, 2, x, via2[net][0] + 0.05, via2[net][1] - 0.05)


def poly_bar(cell, x1, x2, y, contacts, metal=True):
    """A gate bar 0.44 um high from y, contacted at the x given."""
    rect(cell, GATPOLY, x1, y, x2, y + 0.44)
    for x in contacts:
        rect(cell, CONT, x - 0.08, y + 0.14, x + 0.08, y + 0.30)
    if metal:
        rect(cell, METAL[1], x1 + 0.05, y + 0.09, x2 - 0.05, y + 0.35)


def riser(cell, x, y, track, high, width=0.3):
    """Via1 at (x, y), a Metal2 stub from there to a track, and Via2 onto it."""
    rect(cell, METAL[1], x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    rect(cell, VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, METAL[2], x - width / 2, min(track[0], y - 0.15), x + width / 2, max(track[1], high))
    via_array(cell, 2, x - width / 2, track[0], x + width / 2, track[1])


def draw_slice(pcells, devices):
    cell = gdstk.Cell("sevrail_slice")
    clamp, kick, cap = devices["XMC"], devices["XMK"], devices["XCG"]
    finger, length = clamp.um("w") / clamp.fingers, clamp.um("l")
    pitch, upper = length + 0.38, clamp.fingers - LOWER_ROW
    x0 = EDGE_RING + NW_GAP + NW_EDGE
    width = snap(2 * x0 + upper * pitch + 0.3)
    band_x, y_band = TGO_INSET + 0.27, TGO_INSET + 0.52     # the NMOS PCells' thick oxide is 0.52 um deep
    y_top, kick_top = y_band + cap.um("w") / cap.fingers, y_band + kick.um("w") / kick.fingers
    y_tie1 = y_top + 2 * NW_EDGE
    y_row1, y_row2 = y_tie1 + TIE + 0.45, y_tie1 + TIE + 0.45 + finger + ROW_GAP
    y_tie2 = y_row2 + finger + 0.45
    height = snap(y_tie2 + TIE + NW_EDGE + NW_GAP + EDGE_RING)
    tracks = {"GATE": (kick_top - 6.4, kick_top - 4.4), "TRIG": (kick_top + 0.16, kick_top + 0.76),
              "H": (kick_top + 2.21, kick_top + 2.81), "PU": (kick_top + 3.26, kick_top + 3.86),
              "HOLD_N": (y_tie1 - 0.12, y_tie1 + 0.48)}

    # clamp rows, sources reaching the ties, one gate bar between the rows
    straps = []
    for count, y, reach, m2 in ((LOWER_ROW, y_row1, y_tie1, (y_row1, y_row1 + finger - 0.5)),
                                (upper, y_row2, y_tie2 + TIE, (y_row2 + 0.5, y_row2 + finger))):
        pcells.place(cell, part(clamp, count), x0, y)
        middle = y + finger / 2
        spans = {"VSS": (y + 0.3, middle - 0.25), "VDD": (middle + 0.25, m2[1])} if y == y_row1 else \
            {"VDD": (m2[0], middle - 0.25), "VSS": (middle + 0.25, y + finger - 0.3)}
        strips(cell, x0, y, y + finger, pitch, count, ("VDD", "VSS"), {"VDD": reach}, m2, spans)
        for net, (y1, y2) in spans.items():
            rect(cell, METAL[3], x0, y1, x0 + count * pitch + 0.3, y2)
            straps.append((net, x0, y1, x0 + count * pitch + 0.3, y2))
    gates = [x0 + 0.34 + length / 2 + i * pitch for i in range(upper)]
    gate_zone = (y_row1 + finger - 0.25, y_row2 + 0.25)
    poly_bar(cell, gates[0] - length / 2, gates[-1] + length / 2, y_row1 + finger + 0.18, gates)
    for x in (x0 + 0.15 + i * pitch for i in range(1, upper)):
        rect(cell, VIA[1], x - 0.095, y_row1 + finger + 0.305, x + 0.095, y_row1 + finger + 0.495)
    stack(cell, 2, 3, gates[0] - length / 2, gate_zone[0], gates[-1] + length / 2, gate_zone[1])
    for y in (y_tie1, y_tie2):
        tie(cell, "n", x0, y, width - x0, y + TIE, inset=0.25)
    rect(cell, NWELL, x0 - NW_EDGE, y_top + NW_EDGE, width - x0 + NW_EDGE, y_tie2 + TIE + NW_EDGE)

    # driver band: C_G halves either side of the kick, sources on the ring
    half, x = cap.fingers // 2, band_x
    for device in (part(cap, half), kick, part(cap, cap.fingers - half)):
        count, device_pitch, top = device.fingers, device.um("l") + 0.38, y_band + device.um("w") / device.fingers
        pcells.place(cell, device, x, y_band)
        centres = [x + 0.34 + device.um("l") / 2 + i * device_pitch for i in range(count)]
        if device is kick:
            taps = [x + 0.15 + i * device_pitch for i in range(1, count)]
            strips(cell, x, y_band, top, device_pitch, count, ("VSS", "GATE"), {"VSS": 0.25},
                   via2={"GATE": tracks["GATE"]})
            poly_bar(cell, centres[0] - 0.3, centres[-1] + 0.3, top + 0.18, centres)
            for tap in taps:
                rect(cell, VIA[1], tap - 0.095, top + 0.305, tap + 0.095, top + 0.495)
            stack(cell, 2, 3, taps[0] - 0.2, top + 0.23, taps[-1] + 0.2, top + 0.71)
        else:
            strips(cell, x, y_band, top, device_pitch, count, ("VSS", "VSS"), {"VSS": 0.25})
            poly_bar(cell, centres[0] - 2.5, centres[-1] + 2.5, top + 0.18, centres)
            for stub in (centres[1], centres[3]) if x == band_x else (centres[0], centres[2]):
                riser(cell, stub, top + 0.4, tracks["GATE"], top + 0.55, width=1.0)
        x_cap, x = x, x + count * device_pitch + 0.3 + BAND_GAP
    spine = (width / 2 - SPINE / 2, width / 2 + SPINE / 2)

    # R_U folded above the kick, its GATE end under the spine
    ru_x, ru_y = spine[0] + 0.35 - 5.92, kick_top + 1.565
    pcells.place(cell, devices["XRU"], ru_x, ru_y + 0.295)
    riser(cell, ru_x + 0.5, ru_y, tracks["PU"], ru_y)
    stack(cell, 1, 4, ru_x + 6.0, ru_y - 0.2, ru_x + 6.8, ru_y + 0.2)

    # hold pull-down, the hold inverter's NMOS and C_H beside R_U, their
    # sources on a Metal1 bar to C_G
    y_small = y_top - 5.0
    for device, x in ((devices["XMD"], ru_x + 7.5), (devices["XIHN"], ru_x + 9.2), (devices["XCH"], ru_x + 10.9)):
        h, drain, net = device.um("w"), x + 0.53 + device.um("l"), device.terminals["d"]
        pcells.place(cell, device, x, y_small)
        rect(cell, METAL[1], x, y_small - 0.7, x + 0.3, y_small + h)
        rect(cell, METAL[1], drain - 0.15, y_small - (0.7 if net == "VSS" else 0), drain + 0.15, y_small + h)
        if net != "VSS":
            rect(cell, METAL[2], drain - 0.15, y_small if net == "GATE" else tracks["H"][0], drain + 0.15, y_small + h)
            via_column(cell, 1, drain, y_small + 0.05, y_small + h - 0.05)
            levels, (y1, y2) = ((2, 3), (y_small + 2.5, y_small + h - 0.3)) if net == "GATE" else ((2,), tracks["H"])
            rect(cell, METAL[3], drain - 0.15, y1 - 0.1, drain + 0.15, y2 + 0.1)
            for level in levels:
                via_column(cell, level, drain, y1 + 0.05, y2 - 0.05)
        if device.name == "XIHN":
            gate = x + 0.34 + device.um("l") / 2
            poly_bar(cell, gate - 0.3, gate + 0.3, y_small + h + 0.18, [gate], metal=False)
            riser(cell, gate, y_small + h + 0.4, tracks["HOLD_N"], y_small + h + 0.4)
    rect(cell, METAL[1], ru_x + 7.5, y_small - 0.7, x_cap + 0.3, y_small - 0.4)

    # substrate ties inside the band
    # The tops of C_G's 20 um fingers lie up to 20.8 um from the outline
    # ring, past LU.b's 20 um, so a tie column beside R_U and a tie strip
    # under the hold devices' source bar cover the middle of the band.
    cap_edge = band_x + half * (cap.um("l") + 0.38) + 0.3
    tie(cell, "p", cap_edge + 0.41, kick_top + 1.1, cap_edge + 1.01, y_top - 0.4)
    rect(cell, METAL[1], cap_edge - 0.3, y_small, cap_edge + 0.5, y_small + 1.0)
    tie(cell, "p", ru_x + 7.8, y_small - 1.9, x_cap - 0.46, y_small - 1.3)
    rect(cell, METAL[1], ru_x + 7.75, y_small - 1.95, x_cap - 0.41, y_small - 0.4)
    h_gates = [ru_x + 7.84 + devices["XMD"].um("l") / 2] + [ru_x + 11.74 + i for i in range(5)]
    poly_bar(cell, h_gates[0] - 0.3, ru_x + 11.24 + devices["XCH"].um("l"), y_top + 0.18, h_gates)
    riser(cell, h_gates[-1] - 1.5, y_top + 0.4, tracks["H"], y_top + 0.55)

    # XIHP and XMU at the lower row's spare end, gates out to the right
    x_end = x0 + LOWER_ROW * pitch + 0.3
    for name, x, gate_net in (("XIHP", x_end + 0.95, "HOLD_N"), ("XMU", x_end + 3.55, "H")):
        device = devices[name]
        h, drain, pad = device.um("w"), x + 0.53 + device.um("l"), x + 1.98
        pcells.place(cell, device, x, y_row1)
        rect(cell, METAL[1], x, y_tie1, x + 0.3, y_row1 + h)
        rect(cell, METAL[1], drain - 0.15, y_row1, drain + 0.15, y_row1 + h)
        riser(cell, drain, y_row1 + h - 0.2, tracks[device.terminals["d"]], y_row1 + h)
        poly_bar(cell, x + 0.34, pad + 0.23, y_row1 + h + 0.18, [pad], metal=False)
        riser(cell, pad, y_row1 + h + 0.4, tracks[gate_net], y_row1 + h + 0.53)

    # tracks, the spine to the rows' gate bar, and the rails
    for net, (y1, y2) in tracks.items():
        x1, x2 = {"GATE": (band_x + 1.0, width - band_x - 1.0), "H": (ru_x + 9.0, x_end + 6.0),
                  "PU": (ru_x + 0.2, x_end + 5.0)}.get(net, (0, width))
        rect(cell, METAL[3], x1, y1, x2, y2)
    for level in (4, 5):
        rect(cell, METAL[level], spine[0], tracks["GATE"][0], spine[1], gate_zone[1])
    for y1, y2 in (tracks["GATE"], gate_zone):
        via_array(cell, 3, spine[0], y1, spine[1], y2)
    via_array(cell, 4, spine[0], tracks["GATE"][0], spine[1], gate_zone[1])
    stripes = [("VSS", 0, 10.0), ("VDD", 13.0, spine[0] - 2.0),
               ("VDD", spine[1] + 2.0, width - 13.0), ("VSS", width - 10.0, width)]
    rails(cell, stripes, width, height, (y_row1 + 0.3, y_row2 + finger - 0.3))
    for net, x1, y1, x2, y2 in straps:
        for lo, hi in ((max(x1, a, (a + b) / 2 - 2.0), min(x2, b, (a + b) / 2 + 2.0))
                       for stripe_net, a, b in stripes if stripe_net == net):
            if hi - lo > 1.0:
                via_array(cell, 3, lo, y1, hi, y2)
    ring(cell, "p", 0.03, 0.03, width - 0.03, height - 0.03, EDGE_RING - 0.06, flush=True)
    rect(cell, TGO, TGO_INSET, TGO_INSET, width - TGO_INSET, height - TGO_INSET)

    # ports, and the clamp finger farthest from the kick
    for net, x, y in (("VSS", 5.0, height / 2), ("VDD", sum(stripes[1][1:]) / 2, height / 2)):
        label(cell, 6, x, y, net, half=1.0)
    for net in ("TRIG", "HOLD_N"):
        label(cell, 3, 2.0, sum(tracks[net]) / 2, net, half=0.25)
    label(cell, 2, gates[-1], sum(gate_zone) / 2, "GATE", port=False)
    pcells.check("sevrail_slice", devices)
    return cell, dict(width=width, height=height, stripes=stripes, tracks=tracks, gate=(gates[-1], sum(gate_zone) / 2))


# --------------------------------------------------------------------------
# Trigger: VDD shelf, capacitor band and logic shelf under one set of tracks
# --------------------------------------------------------------------------
# A shelf has its gate bars below the fingers and its terminals on stubs; the
# VDD shelf hangs mirrored over the capacitor band and the logic shelf sits
# below, so every terminal meets its track over the band. The band's gate bars
# run on Metal1 alone, so that every track crosses it on Metal3.
RING = 0.7
OY = 2.3                 # ring, margin and gate bar below the fingers
GROUP_GAP = 3.2          # two groups' wells of different nets stay 1.8 um apart
DEVICE_GAP = 0.5         # last strip to the next device's gate riser
STRIP_STUB = 0.5
RISERS = {"XCD": 2.0, "XCT": 1.0, "XMT": 1.0, "XCW": 1.0}


class Stub:
    """A wire from a terminal to its net's track: Metal2, or a Metal4 riser."""
    def __init__(self, net, x, y, width=0.3, level=2, pad=None):
        self.net, self.x, self.y, self.width, self.level = net, x, y, width, level
        self.pad = pad if pad is not None else 0.74 if level == 4 else 0.0   # a riser starts at its gate pad

    def moved(self, dx, y0, sign):
        return Stub(self.net, self.x + dx, y0 + self.y if sign > 0 else y0 - self.y - self.pad, self.width,
                    self.level, self.pad)


def draw_mos(cell, pcells, device, riser_x, oy, reach, body, along=True):
    """One device, gate bar below, body strips up by reach; its Activ's right edge and its stubs."""
    nets, fingers, length = device.terminals, device.fingers, device.um("l")
    pitch, riser = length + 0.38, RISERS.get(device.name, 0.6)
    ox, top, stubs = riser_x + riser + 0.4, oy + device.um("w") / fingers, []
    pcells.place(cell, device, ox, oy)
    for i in range(fingers + 1):
        x, net = ox + 0.15 + i * pitch, nets["s"] if i % 2 == 0 else nets["d"]
        if net == body:
            rect(cell, METAL[1], x - 0.15, oy, x + 0.15, top + reach)
            continue
        rect(cell, METAL[1], x - 0.15, oy, x + 0.15, top)
        rect(cell, METAL[2], x - STRIP_STUB / 2, oy, x + STRIP_STUB / 2, top)
        via_column(cell, 1, x, oy + 0.05, top - 0.05)
        stubs.append(Stub(net, x, oy, STRIP_STUB))

    # gate bar to the riser, along Metal2 and Metal3, or on Metal1 alone so that tracks cross it
    x2 = ox + 0.34 + (fingers - 1) * pitch + length
    centres = [ox + 0.34 + length / 2 + i * pitch for i in range(fingers)]
    poly_bar(cell, ox + 0.34, x2, oy - 0.62, centres, metal=False)
    if along:
        rect(cell, METAL[1], ox + 0.34, oy - 0.53, x2, oy - 0.27)
        for x in [ox + 0.15 + i * pitch for i in range(1, fingers)] or centres:
            rect(cell, VIA[1], x - 0.095, oy - 0.495, x + 0.095, oy - 0.305)
        stack(cell, 2, 3, riser_x, oy - 1.0, x2, oy - 0.26)
    else:
        rect(cell, METAL[1], riser_x, oy - 1.0, x2, oy - 0.27)
        stack(cell, 1, 3, riser_x, oy - 1.0, riser_x + riser, oy - 0.26)
    via_array(cell, 3, riser_x, oy - 1.0, riser_x + riser, oy - 0.26)
    stubs.append(Stub(nets["g"], riser_x + riser / 2, oy - 1.0, riser, level=4))
    return ox + fingers * pitch + 0.3, stubs


def draw_shelf(name, pcells, devices, order, bodies, tied, avoid):
    """The devices in a row, grouped by body net in the order given, each group in one ring."""
    cell, groups = gdstk.Cell(name), {body: [] for body in bodies}
    for device_name in order:
        groups.setdefault(devices[device_name].nodes[3], []).append(device_name)
    groups = [(body, names) for body, names in groups.items() if names]
    height = max(devices[d].um("w") / devices[d].fingers for _, names in groups for d in names)
    y2 = OY + height + 1.0 + RING
    x, stubs, rings = 0.0, [], []
    for body, names in groups:
        pmos, cursor = devices[names[0]].model.endswith("pmos"), x + RING + 0.5
        for device in (devices[name] for name in names):
            # risers keep clear of risers, stubs of the others' stubs
            riser = RISERS.get(device.name, 0.6)
            span = riser + 0.4 + device.fingers * (device.um("l") + 0.38) + 0.3
            for x1, x2, pad in sorted(avoid):
                reach = span if pad and {device.nodes[0], device.nodes[2]} - {body} else riser
                cursor = x2 + 0.3 if cursor < x2 + 0.3 and cursor + reach > x1 - 0.3 else cursor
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
        rings, x = rings + [(body, x, x2)], x2 + GROUP_GAP
    return cell, {"width": x - GROUP_GAP, "height": y2, "stubs": stubs, "rings": rings}


BAND_ROW = ["XCW", "XCT"]      # strips reach the band's top ring, however tall
RESISTORS = [("XRK", 2.2), ("XRP", 11.0), ("XRD", 17.0)]    # height in the band; XRK needs 40 um


def draw_band(pcells, devices):
    cell = gdstk.Cell("sevrail_band")
    stubs, cursor = [], RING + 1.5
    for device in (devices[name] for name in BAND_ROW):
        right, new = draw_mos(cell, pcells, device, cursor, OY, 21 - device.um("w") / device.fingers, "VSS", False)
        stubs, cursor = stubs + new, right + DEVICE_GAP + 0.5
    width, height = cursor + 40.0 + 3.5 + RING, OY + 20.0 + 1.0 + RING
    ring(cell, "p", 0, 0, width, height, RING)

    # turned resistors: VSS ends on Metal1 to C_T's last strip, the others
    # rise as stubs at the band's right end, past the logic shelf
    for name, y in RESISTORS:
        reference = pcells.place(cell, devices[name], 0, 0, rotation=1.5707963267948966)
        (bx1, by1), (bx2, by2) = reference.bounding_box()
        reference.origin, middle = (width - RING - 3.5 - bx2, OY + y - by1), width - RING - 3.5 - (bx2 - bx1) / 2
        pads = sorted((p.bounding_box() for p in reference.get_polygons(layer=8, datatype=0)),
                      key=lambda box: tuple(box[0]))
        for net, ((px1, py1), (px2, py2)) in zip(devices[name].terminals.values(), pads[::-1]):
            if px1 < middle:
                rect(cell, METAL[1], cursor - DEVICE_GAP - 0.8, py1, px2, py2)
                continue
            x = width - RING - 3.0 + 0.7 * sum(stub.level == 2 for stub in stubs)
            rect(cell, METAL[1], px1, py1, x + 0.15, py2)
            rect(cell, VIA[1], x - 0.095, (py1 + py2) / 2 - 0.095, x + 0.095, (py1 + py2) / 2 + 0.095)
            stubs.append(Stub(net, x, (py1 + py2) / 2 - 0.15, pad=0.3))
    return cell, {"width": width, "height": height, "stubs": stubs, "gate_row": (OY - 1.0, OY - 0.26)}


UPPER = ["XCD", "XMT", "XB2P", "XCHN", "XB1P", "XTIP", "XSVP"]
LOWER = ["XMR", "XWV", "XWA", "XSP", "XCGB", "XFP1", "XFP2", "XMW", "XRBP", "XWR", "XM2",
         "XTPD", "XTIN", "XSN", "XSVN", "XFN1", "XFN2", "XRBN", "XM1", "XMS", "XB1N", "XB2N", "XCFG"]
TRACKS = [("TRIG", 1.0), ("HOLD_N", 0.6), ("KB", 0.6), ("K", 0.6), ("TMN", 0.6), ("TM", 0.6),
          ("GBV", 0.6), ("G1", 0.6), ("A", 0.6), ("W", 0.6), ("FG", 0.6), ("GB", 0.6), ("FX", 0.6),
          ("RB", 0.6), ("VDD", 1.0), ("VSS", 0.6)]          # top to bottom
SPACE = 0.5
GAP = 1.2                # between a ring and the next block's well or ring
MARGIN = 1.6             # outline ring to a shelf's well or ring


def draw_trigger(pcells, devices, pair_stripes, pair_width):
    top = gdstk.Cell("sevrail_trigger")
    band, info = draw_band(pcells, devices)
    avoid = [(s.x - s.width / 2 - 0.62, s.x + s.width / 2 - 0.62, True) for s in info["stubs"]]
    upper, up = draw_shelf("sevrail_vdd_shelf", pcells, devices, UPPER, ["VDD"], "VDD", avoid)
    # Only the VDD shelf's stubs to tracks below TRIG can meet the logic shelf's.
    avoid += [(s.x - s.width / 2, s.x + s.width / 2, s.level == 2) for s in up["stubs"] if s.net != "TRIG"]
    lower, low = draw_shelf("sevrail_logic_shelf", pcells, devices, LOWER, ["W", "A", "VSS"], "VSS", avoid)
    inner = max(up["width"] + 1.24, info["width"], low["width"] + 1.24)
    width = max(snap(inner + 2 * MARGIN), pair_width)
    left = snap((width - inner) / 2)
    height = snap(2 * MARGIN + 4 * 0.62 + 2 * GAP + up["height"] + info["height"] + low["height"])

    # rows from the top down: VDD shelf (mirrored), band, logic shelf
    y_upper = height - MARGIN - 0.62
    y_band = y_upper - up["height"] - 0.62 - GAP - info["height"]
    y_lower = y_band - GAP - 0.62 - low["height"]
    stubs = []
    for shelf, shelf_info, x, y, sign in ((upper, up, left + 0.62, y_upper, -1), (band, info, left, y_band, 1),
                                          (lower, low, left + 0.62, y_lower, 1)):
        top.add(gdstk.Reference(shelf, (x, y), x_reflection=sign < 0))
        stubs += [s.moved(x, y, sign) for s in shelf_info["stubs"]]

    # tracks over the band, clear of its gate bars
    a, b = (y_band + y for y in info["gate_row"])
    y, tracks = y_band + info["height"] - RING - 0.3, {}
    for net, track_width in TRACKS:
        y = a - 0.3 if y - track_width < b + 0.3 and y > a - 0.3 else y
        tracks[net] = (y - track_width, y)
        y -= track_width + SPACE
    if y < y_band + RING:
        raise ValueError("the tracks do not fit over the band")
    stripes = [(net, x1 + (width - pair_width) / 2, x2 + (width - pair_width) / 2) for net, x1, x2 in pair_stripes]
    for net, (y1, y2) in tracks.items():
        ends = [x for s in stubs if s.net == net for x in (s.x - s.width / 2 - 0.3, s.x + s.width / 2 + 0.3)]
        ends += [x for n, x1, x2 in stripes if ends and n == net for x in (x1, x2)]
        ends += [0.0, width] if net in ("TRIG", "HOLD_N", "TM") else []
        if ends:
            rect(top, METAL[3], min(ends), y1, max(ends), y2)
    m4, drawn = [], []
    for stub in stubs:
        y1, y2 = tracks[stub.net]
        x1, x2 = stub.x - stub.width / 2, stub.x + stub.width / 2
        low_y, high_y = (stub.y, y2) if stub.y < y1 else (y1, stub.y + stub.pad)
        rect(top, METAL[stub.level], x1, low_y, x2, high_y)
        m4 += [(x1, low_y, x2, high_y, stub.net)] if stub.level == 4 else []
        if stub.level == 2:
            via_column(top, 2, stub.x, y1 + 0.05, y2 - 0.05)
        elif not any(a < x2 and x1 < b and c < y2 and y1 < d for a, c, b, d in drawn):
            via_array(top, 3, x1, y1, x2, y2)
            drawn.append((x1, y1, x2, y2))

    # rails: the stripes tied to the VDD and VSS tracks and to the shelves' rings
    vss_ring = [(left + 0.62 + x1, left + 0.62 + x2) for body, x1, x2 in low["rings"] if body == "VSS"][0]
    for net, x1, x2 in stripes:
        y1, y2 = tracks[net]
        free = [x for x in (x1 + 0.5 * i for i in range(int((x2 - x1) / 0.5) - 4))
                if all(q[2] < x - 0.3 or q[0] > x + 2.3 or q[3] < y1 - 0.3 or q[1] > y2 + 0.3 for q in m4)]
        if not free:
            raise ValueError(f"no room for the {net} track's via stack in {x1:.2f}..{x2:.2f}")
        patches = [(free[0], free[0] + 2.0, y1, y2, 3)]
        a, b, y1, y2 = (x1, x2, y_upper - RING, y_upper) if net == "VDD" else \
            (max(x1, vss_ring[0]), min(x2, vss_ring[1]), y_lower, y_lower + RING)
        a, b = max(a, (a + b) / 2 - 2.0), min(b, (a + b) / 2 + 2.0)
        patches += [(a, b, y1, y2, 1)] if b - a > 1.0 else []
        for a, b, y1, y2, level in patches:
            stack(top, level, 5, a, y1, b, y2)
            m4.append((a, y1, b, y2, net))

    # the band's ring joins the logic shelf's VSS ring on Metal1
    b = min(vss_ring[1], left + info["width"])
    for x in (vss_ring[0] + 1.0, (vss_ring[0] + b) / 2, b - 3.0):
        rect(top, METAL[1], x, y_lower + low["height"] - RING, x + 2.0, y_band + RING)

    # outline, rails and ports
    rails(top, stripes, width, height)
    ring(top, "p", 0.03, 0.03, width - 0.03, height - 0.03, EDGE_RING - 0.06, flush=True)
    rect(top, TGO, TGO_INSET, TGO_INSET, width - TGO_INSET, height - TGO_INSET)
    for net in ("TM", "TRIG", "HOLD_N"):
        label(top, 3, 1.0, sum(tracks[net]) / 2, net, half=0.25)
    for net in ("VDD", "VSS"):
        label(top, 6, sum(next(s for s in stripes if s[0] == net)[1:]) / 2, height / 2, net, half=1.0)
    pcells.check("sevrail_trigger", devices)
    return top, {"width": width, "height": height, "tracks": tracks, "m4": m4, "stripes": stripes}


# --------------------------------------------------------------------------
# Sense: R_S and the inverter's NMOS beside one n-well of PMOS
# --------------------------------------------------------------------------
# The PMOS stand in one row inside an n+ ring, gate bars below as on a
# shelf, and their drain stubs and gate risers meet Metal3 tracks over the
# upper ends of the fingers. R_S and XSIN lie in the substrate between the
# outline ring and the well, their VSS ends on Metal1 to the outline ring.
# The stripes keep the x of a slice's left stripes, so that a sense cell
# placed above or below a slice continues its rails.
SENSE_WELL = ["XSIP", "XSPU", "XSC"]
SENSE_TRACKS = [("TRIG", 1.0), ("SN", 0.6), ("SD", 0.6)]      # top to bottom
SUBSTRATE_GAP = 0.6      # outline ring to R_S, R_S to the NMOS's riser
STRIPE_END = 2.0         # a stripe stops short of an outline it does not share


def draw_sense(pcells, devices, slice_stripes):
    cell = gdstk.Cell("sevrail_sense")
    tall = max(devices[name].um("w") / devices[name].fingers for name in SENSE_WELL)

    # A gate or drain on a rail, as a planted fault draws it, gets a track of
    # its own above the others, where no riser of another net reaches.
    stubbed = {net for device in devices.values() if device.model != "rhigh" for net in
               {device.terminals["g"]} | {device.terminals["d"], device.terminals["s"]} - {device.terminals["b"]}}
    sense_tracks = [(net, 0.6) for net in sorted(stubbed & {"VDD", "VSS"})] + SENSE_TRACKS
    span = sum(width for _, width in sense_tracks) + SPACE * (len(sense_tracks) - 1)
    y_ring = EDGE_RING + NW_GAP + NW_EDGE
    oy = y_ring + OY
    y_tie = oy + max(tall + 1.0, span + 0.9)      # the n ring's top side; the tracks clear the gate bars

    # R_S turned so that an end faces the tracks
    resistor = pcells.place(cell, devices["XSR"], 0, 0)
    (bx1, by1), (bx2, by2) = resistor.bounding_box()
    if max(p.bounding_box()[1][1] for p in resistor.get_polygons(layer=8, datatype=0)) < (by1 + by2) / 2:
        resistor.rotation = 3.141592653589793
        (bx1, by1), (bx2, by2) = resistor.bounding_box()
    resistor.origin = (EDGE_RING + SUBSTRATE_GAP - bx1, y_ring - by1)
    res_right, res_top = EDGE_RING + SUBSTRATE_GAP + bx2 - bx1, y_ring + by2 - by1
    height = snap(max(y_tie + RING, res_top) + NW_EDGE + NW_GAP + EDGE_RING)

    # inverter NMOS, its source up to the outline ring
    nmos = devices["XSIN"]
    reach = height - EDGE_RING / 2 - oy - nmos.um("w") / nmos.fingers
    right, stubs = draw_mos(cell, pcells, nmos, res_right + SUBSTRATE_GAP, oy, reach, "VSS")

    # PMOS in one n+ ring, body strips up to its top side
    x_ring = right + 2 * NW_EDGE
    cursor = x_ring + RING + 0.5
    for device in (devices[name] for name in SENSE_WELL):
        right, new = draw_mos(cell, pcells, device, cursor, oy, y_tie - oy - device.um("w") / device.fingers, "VDD")
        stubs, cursor = stubs + new, right + DEVICE_GAP
    x_end = right + 1.0 + RING
    ring(cell, "n", x_ring, y_ring, x_end, y_tie + RING, RING)
    rect(cell, NWELL, x_ring - NW_EDGE, y_ring - NW_EDGE, x_end + NW_EDGE, y_tie + RING + NW_EDGE)
    width = snap(x_end + NW_EDGE + NW_GAP + EDGE_RING)
    stripes = [(net, x1, min(x2, width - STRIPE_END)) for net, x1, x2 in slice_stripes if x1 < width - STRIPE_END - 2.0]
    if [net for net, _, _ in stripes][:2] != ["VSS", "VDD"]:
        raise ValueError(f"sevrail_sense: {width:.2f} um leaves no room for a VDD stripe")

    # R_S ends: the highest rises to its track, VSS runs to the nearer outline side
    if devices["XSR"].terminals["n"] != "VSS":
        raise ValueError("sevrail_sense: R_S must end on VSS")
    ends = [p.bounding_box() for p in resistor.get_polygons(layer=8, datatype=0)]
    highest = max(box[1][1] for box in ends)
    rising = max((box for box in ends if box[1][1] > highest - 0.1), key=lambda box: box[0][0])
    (sx1, sy1), (sx2, sy2) = rising
    (vx1, vy1), (vx2, vy2) = next(box for box in ends if box != rising)
    x, y = (sx1 + sx2) / 2, (sy1 + sy2) / 2
    rect(cell, VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    stubs.append(Stub(devices["XSR"].terminals["p"], x, y - 0.15, pad=0.3))
    if vy1 + vy2 > height:
        rect(cell, METAL[1], vx1, vy1, vx2, height - EDGE_RING / 2)
    else:
        rect(cell, METAL[1], vx1, EDGE_RING / 2, vx2, vy2)

    # tracks over the fingers, TRIG across the whole width, a rail's track up to its stripe
    y, tracks = y_tie - 0.3, {}
    for net, track_width in sense_tracks:
        tracks[net] = (y - track_width, y)
        y -= track_width + SPACE
    for net, (y1, y2) in tracks.items():
        ends = [x for s in stubs if s.net == net for x in (s.x - s.width / 2 - 0.3, s.x + s.width / 2 + 0.3)]
        for a, b in ((max(x1, 0.6), min(x2, width - 0.6)) for n, x1, x2 in stripes[:2] if n == net):
            risers = [(s.x - s.width / 2 - 0.3, s.x + s.width / 2 + 0.3) for s in stubs if s.level == 4]
            free = [x for x in (a + 0.5 * i for i in range(int((b - a - 2.0) / 0.5) + 1))
                    if all(right < x or left > x + 2.0 for left, right in risers)]
            if not free:
                raise ValueError(f"sevrail_sense: no room for the {net} track's via stack")
            stack(cell, 3, 5, free[0], y1, free[0] + 2.0, y2)
            ends += [free[0], free[0] + 2.0]
        rect(cell, METAL[3], 0 if net == "TRIG" else min(ends), y1, width if net == "TRIG" else max(ends), y2)
    for stub in stubs:
        y1, y2 = tracks[stub.net]
        x1, x2 = stub.x - stub.width / 2, stub.x + stub.width / 2
        low_y, high_y = (stub.y, y2) if stub.y < y1 else (y1, stub.y + stub.pad)
        rect(cell, METAL[stub.level], x1, low_y, x2, high_y)
        if stub.level == 2:
            via_column(cell, 2, stub.x, y1 + 0.05, y2 - 0.05)
        else:
            via_array(cell, 3, x1, y1, x2, y2)

    # rails: a slice's stripes, VDD down to the n ring's lower side
    for net, x1, x2 in stripes:
        a, b = max(x1, x_ring + RING), min(x2, x_end - RING)
        if net == "VDD" and b - a < 1.0:
            raise ValueError(f"sevrail_sense: the VDD stripe at {x1:.2f} um misses the n ring")
        if net == "VDD":
            stack(cell, 1, 5, max(a, (a + b) / 2 - 2.0), y_ring, min(b, (a + b) / 2 + 2.0), y_ring + RING)
    rails(cell, stripes, width, height)
    ring(cell, "p", 0.03, 0.03, width - 0.03, height - 0.03, EDGE_RING - 0.06, flush=True)
    rect(cell, TGO, TGO_INSET, TGO_INSET, width - TGO_INSET, height - TGO_INSET)

    # ports
    label(cell, 3, 1.0, sum(tracks["TRIG"]) / 2, "TRIG", half=0.25)
    for net in ("VDD", "VSS"):
        label(cell, 6, sum(next(s for s in stripes if s[0] == net)[1:]) / 2, height / 2, net, half=1.0)
    pcells.check("sevrail_sense", devices)
    return cell


# --------------------------------------------------------------------------
# Macro: the trigger between two mirrored pairs of slices, and main
# --------------------------------------------------------------------------
def draw_macro(slice_cell, piece, trigger, info):
    top = gdstk.Cell("sevrail")
    width, height, (gate_x, gate_y) = piece["width"], piece["height"], piece["gate"]
    dx = (info["width"] - (2 * width - EDGE_RING)) / 2
    y_trigger, y_upper = height + SEAM, height + info["height"] + 2 * SEAM
    top.add(gdstk.Reference(trigger, (0, y_trigger)))
    blocked = [(x1, y1 + y_trigger, x2, y2 + y_trigger, net) for x1, y1, x2, y2, net in info["m4"]]

    # bands face the trigger, mirrored neighbours share a ring, and each far gate is named (the macro extracts flat)
    for oy, sy in ((height, -1), (y_upper, 1)):
        for ox, sx in ((dx + width, -1), (dx + width - EDGE_RING, 1)):
            top.add(gdstk.Reference(slice_cell, (ox, oy), rotation=3.141592653589793 * (sx < 0),
                                    x_reflection=sx != sy))
            label(top, 2, ox + sx * gate_x, oy + sy * gate_y, f"xs{len(top.references) - 1}_gate", port=False)

            # TRIG and HOLD_N on Metal4 from the trigger's tracks to the slice's
            for net, x_link in LINKS.items():
                a, b = sorted(oy + sy * y for y in piece["tracks"][net])
                c, d = (y_trigger + y for y in info["tracks"][net])
                y1, y2 = min(a, c), max(b, d)
                for x in (ox + sx * (x_link + 0.5 * (i // 2) * (-1) ** i) for i in range(40)):
                    if all(q[2] < x - 0.8 or q[0] > x + 0.8 or q[3] < y1 or q[1] > y2 for q in blocked):
                        break
                else:
                    raise ValueError(f"no free Metal4 for the {net} feed at {ox:.2f}")
                rect(top, METAL[4], x - 0.5, y1, x + 0.5, y2)
                blocked.append((x - 1.0, y1, x + 1.0, y2, net))
                for y1, y2 in ((a, b), (c, d)):
                    via_array(top, 3, x - 0.5, y1, x + 0.5, y2)

    # stripes across the seams, and one implant over each
    for y in (y_trigger, y_upper - SEAM):
        rect(top, PSD, 0, y - SEAM - 0.3, info["width"], y + 0.3)
        for level, (net, x1, x2) in ((level, s) for level in (5, 6) for s in info["stripes"]):
            rect(top, METAL[level], x1, y - SEAM - 1.0, x2, y + 1.0)

    # rails strapped on TopMetal2, and the ports
    straps(top, info["stripes"], info["width"], y_upper + height)
    label(top, 3, 1.0, y_trigger + sum(info["tracks"]["TM"]) / 2, "TM", half=0.25)
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()

    cells, pcells = read_cells(args.cells), PCells()
    slice_cell, piece = draw_slice(pcells, block_devices(cells, "sevrail_slice"))

    # two slices' stripes, the shared VSS stripe as one
    width, stripes = piece["width"], piece["stripes"]
    shifted = [(net, width - EDGE_RING + x1, width - EDGE_RING + x2) for net, x1, x2 in stripes]
    pair = stripes[:-1] + [("VSS", stripes[-1][1], shifted[0][2])] + shifted[1:]
    trigger, info = draw_trigger(pcells, block_devices(cells, "sevrail_trigger"), pair, 2 * width - EDGE_RING)
    macro = draw_macro(slice_cell, piece, trigger, info)
    sense = draw_sense(pcells, cells["sevrail_sense"]["devices"], stripes)

    os.makedirs(args.out, exist_ok=True)
    for cell in (slice_cell, trigger, macro, sense):
        library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(os.path.join(args.out, cell.name + ".gds"))
        (x1, y1), (x2, y2) = cell.bounding_box()
        print(f"{cell.name}: {x2 - x1:.2f} x {y2 - y1:.2f} um, {(x2 - x1) * (y2 - y1):,.0f} um2")


if __name__ == "__main__":
    main()
