# ==========================================================================
# sevrail_lef.py : LEF abstracts of the drawn sevrail cells
# ==========================================================================
"""Writes the LEF abstract of one drawn sevrail cell from its GDS.

Usage: python3 layout/sevrail_lef.py [--cell NAME] [--gds FILE] [--spice FILE] [--out FILE]
"""

import argparse
import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sevrail import GRID, METAL, TEXT  # noqa: E402

LAYERS = {
    "Metal1":    METAL[1],
    "Metal2":    METAL[2],
    "Metal3":    METAL[3],
    "Metal4":    METAL[4],
    "Metal5":    METAL[5],
    "TopMetal1": METAL[6],
    "TopMetal2": METAL[7],
}
TEXT_LEVELS = {TEXT[level]: level for level in TEXT}
LAYER_NAMES = {level: name for name, level in zip(LAYERS, range(1, 8))}

# port, direction, use, for each drawn cell
RAILS = [("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]
PORTS = {
    "sevrail":         RAILS + [("TM", "INPUT", "SIGNAL")],
    "sevrail_slice":   RAILS + [("TRIG", "INPUT", "SIGNAL"), ("HOLD_N", "INPUT", "SIGNAL")],
    "sevrail_trigger": RAILS + [("TM", "INPUT", "SIGNAL"), ("TRIG", "OUTPUT", "SIGNAL"),
                                ("HOLD_N", "OUTPUT", "SIGNAL")],
    "sevrail_sense":   RAILS + [("TRIG", "OUTPUT", "SIGNAL")],
}


class AbstractError(Exception):
    pass


def kit_layers():
    """Routing layer names of the kit's technology LEF."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref",
                        "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    if not os.path.isfile(path):
        raise AbstractError(f"{path}: no technology LEF")
    with open(path) as handle:
        text = handle.read()
    return set(re.findall(r"^LAYER\s+(\S+)\s+TYPE\s+ROUTING\s*;", text, re.MULTILINE))


def netlist_ports(path, top):
    """Ports of the top subcircuit in its netlist."""
    if not os.path.isfile(path):
        raise AbstractError(f"{path}: no such file")
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == top:
                return words[2:]
    raise AbstractError(f"{path}: no .subckt {top}")


def number(value):
    text = f"{round(value / GRID) * GRID:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def shape_line(polygon):
    """RECT for a box, POLYGON otherwise."""
    points = polygon.points.tolist()
    xs = {round(x / GRID) for x, _ in points}
    ys = {round(y / GRID) for _, y in points}
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        (x1, y1), (x2, y2) = polygon.bounding_box()
        return "RECT " + " ".join(number(v) for v in (x1, y1, x2, y2)) + " ;"
    return "POLYGON " + " ".join(f"{number(x)} {number(y)}" for x, y in points) + " ;"


def find_top(path, name):
    if not os.path.isfile(path):
        raise AbstractError(f"{path}: no such file; run make layout first")
    library = gdstk.read_gds(path)
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise AbstractError(f"{path}: no cell {name}")


def port_components(top, metal, ports):
    """The merged metal pieces under each port's labels in the top cell."""
    pins = {}
    for name, _, _ in ports:
        labels = [label for label in top.labels if label.text == name
                  and (label.layer, label.texttype) in TEXT_LEVELS]
        if not labels:
            raise AbstractError(f"{name}: no label on metal in the top cell")
        for label in labels:
            level = TEXT_LEVELS[(label.layer, label.texttype)]
            merged = gdstk.boolean(metal[level], [], "or")
            found = [piece for piece in merged if gdstk.inside([label.origin], [piece])[0]]
            if not found:
                raise AbstractError(f"{name}: label at {label.origin} lies on no "
                                    f"{LAYER_NAMES[level]}")
            pins.setdefault(name, {}).setdefault(level, []).extend(found)

    # a piece under two ports is a short
    owners = {}
    for name, levels in pins.items():
        for level, pieces in levels.items():
            for piece in pieces:
                key = (level, tuple(map(tuple, piece.points.round(4).tolist())))
                if owners.setdefault(key, name) != name:
                    raise AbstractError(f"{name} and {owners[key]} share one piece of "
                                        f"{LAYER_NAMES[level]}")
    return pins


def split(polygons, pieces):
    """Polygons inside the pieces, and the rest."""
    inside, outside = [], []
    for polygon in polygons:
        common = gdstk.boolean(polygon, pieces, "and") if pieces else []
        (inside if sum(p.area() for p in common) > 0 else outside).append(polygon)
    return inside, outside


def unique(lines):
    return list(dict.fromkeys(lines))


def write_lef(name, gds_path, spice_path, out_path):
    if name not in PORTS:
        raise AbstractError(f"{name}: no port list for this cell")
    ports = netlist_ports(spice_path, name)
    if sorted(ports) != sorted(port for port, _, _ in PORTS[name]):
        raise AbstractError(f"{spice_path}: ports {' '.join(ports)} differ from the abstract's")
    names = kit_layers()
    missing = [name for name in LAYERS if name not in names]
    if missing:
        raise AbstractError(f"the technology LEF has no routing layer {', '.join(missing)}")

    top = find_top(gds_path, name)
    (x0, y0), (x1, y1) = top.bounding_box()
    metal = {level: [] for level in range(1, 8)}
    for polygon in top.get_polygons():
        for level, layer in enumerate(LAYERS.values(), start=1):
            if (polygon.layer, polygon.datatype) == layer:
                metal[level].append(polygon)
    pins = port_components(top, metal, PORTS[name])

    # pin shapes, by layer
    pin_lines = {port: {} for port, _, _ in PORTS[name]}
    for level, polygons in metal.items():
        rest = polygons
        for port, _, _ in PORTS[name]:
            pieces = pins[port].get(level, [])
            if not pieces:
                continue
            inside, rest = split(rest, pieces)
            pin_lines[port][level] = unique(shape_line(p) for p in inside)

    # The obstruction covers the whole macro on every metal the layout draws,
    # to keep wires off the rails, which couple to the discharge.
    used = [level for level, polygons in metal.items() if polygons]
    block = "RECT " + " ".join(number(v) for v in (x0, y0, x1, y1)) + " ;"

    # Shapes keep their GDS coordinates, and ORIGIN brings the lower-left
    # corner to the placement point wherever the GDS origin lies.
    lines = [
        f"# {os.path.basename(out_path)} : generated by layout/sevrail_lef.py from {gds_path}",
        "# Never edit by hand: make lef writes it again from the layout.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {number(-x0)} {number(-y0)} ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {number(x1 - x0)} BY {number(y1 - y0)} ;",
        "  SYMMETRY X Y ;",
    ]
    for port, direction, use in PORTS[name]:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for level, shapes in pin_lines[port].items():
            lines.append(f"      LAYER {LAYER_NAMES[level]} ;")
            lines += ["        " + shape for shape in shapes]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for level in used:
        lines += [f"    LAYER {LAYER_NAMES[level]} ;", "      " + block]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines))
    print(f"{out_path}: {number(x1 - x0)} x {number(y1 - y0)} um, whole-block "
          f"obstruction on {' '.join(LAYER_NAMES[level] for level in used)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", default="sevrail", choices=sorted(PORTS))
    parser.add_argument("--gds")
    parser.add_argument("--spice")
    parser.add_argument("--out")
    args = parser.parse_args()
    try:
        write_lef(args.cell, args.gds or f"build/gds/{args.cell}.gds",
                  args.spice or f"cells/{args.cell}.spice", args.out or f"build/lef/{args.cell}.lef")
    except AbstractError as error:
        sys.exit(f"sevrail_lef: {error}")


if __name__ == "__main__":
    main()
