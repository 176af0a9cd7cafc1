# ==========================================================================
# lu_b.py : farthest N+ Activ from a substrate tie, LU.b
# ==========================================================================
"""Measures, in each GDS given, how far the farthest part of any N+ Activ outside NWell lies from a substrate tie."""

import argparse
import math
import os
import sys

import klayout.db as db

# --------------------------------------------------------------------------
# Layers and rule (IHP SG13G2)
# --------------------------------------------------------------------------
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
LIMIT = 20.0             # um, LU.b
SIDES = 128              # disc inscribed in the radius, so a reach is never overstated
RESOLUTION = 0.01        # um, bisection stop


def regions(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, one expected")

    def layer(number):
        index = layout.find_layer(*number)
        if index is None:
            return db.Region()
        return db.Region(tops[0].begin_shapes_rec(index))

    activ, psd, nwell, cont = (layer(number) for number in (ACTIV, PSD, NWELL, CONT))
    n_plus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(cont)
    return tops[0].name, layout.dbu, n_plus, ties


def disc(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def covered(n_plus, ties, radius):
    return (n_plus - ties.minkowski_sum(disc(radius))).is_empty()


def farthest(path):
    """The cell's name and its farthest N+ part from a tie, in um."""
    name, dbu, n_plus, ties = regions(path)
    if n_plus.is_empty():
        raise ValueError(f"{path}: no N+ Activ outside NWell, nothing to measure")
    if ties.is_empty():
        raise ValueError(f"{path}: N+ Activ outside NWell but no contacted substrate tie")
    low, high = 0, int(round(2 * LIMIT / dbu))
    if not covered(n_plus, ties, high):
        return name, math.inf
    step = int(round(RESOLUTION / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if covered(n_plus, ties, middle):
            high = middle
        else:
            low = middle
    return name, high * dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = 0
    for path in args.gds:
        try:
            name, distance = farthest(path)
        except ValueError as error:
            print(f"lu_b: {error}", file=sys.stderr)
            failed = 1
            continue
        verdict = "meets" if distance <= LIMIT else "breaks"
        shown = f"{distance:.2f} um" if math.isfinite(distance) else f"over {2 * LIMIT:.0f} um"
        print(f"{name}: farthest N+ Activ from a substrate tie {shown}, {verdict} LU.b ({LIMIT:.0f} um)")
        failed |= distance > LIMIT
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())
