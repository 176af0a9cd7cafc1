#!/usr/bin/env python3
# ==========================================================================
# network_rseg.py : largest ring segment meeting network_hbm_peak
# ==========================================================================
"""Bisect the network bench's rseg, each rail's resistance between
neighbouring slices at 27 C, against the far zap's peak row.

usage: python3 benches/network_rseg.py [--config FILE] [--out DIR] [--schematic]
"""

import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib

# corner, temperature (C), supply (V)
CONDITIONS = [
    ("slow", -40, 1.32),
    ("slow", 105, 1.32),
    ("tt",    27, 1.2),
]
ROW = "network_hbm_peak"


class SearchError(Exception):
    pass


# ==========================================================================
# Configuration
# ==========================================================================
def read_row(config):
    """The row's bench, figure and max, and the cells' parasitics, from the
    configuration and the files it includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = list(data.get("spec", []))
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    parasitics = sorted({cell.get("parasitics", "c") for cell in data.get("cell", [])})
    if not parasitics:
        raise SearchError(f"{config}: no drawn cell")

    for row in rows:
        if row.get("name") != ROW:
            continue
        figure = row.get("figure", "")
        if "max" not in row or not re.fullmatch(r"\w+\.\w+", figure):
            raise SearchError(f"{config}: row {ROW} needs a max and a figure BENCH.NAME")
        bench, name = figure.split(".")
        return bench, name, float(row["max"]), "/".join(parasitics)
    raise SearchError(f"{config}: no row {ROW}")


# ==========================================================================
# Simulation
# ==========================================================================
def parse_log(log, bench, figure):
    """The figure at each rseg in the result lines of a signoff sim log."""
    result = re.compile(rf"^{re.escape(bench)} (\S+) (.*?): (.*)$")
    found = {}
    for line in log.splitlines():
        match = result.match(line)
        if not match:
            continue
        settings = dict(word.split("=", 1) for word in match.group(2).split() if "=" in word)
        figures = dict(pair.split("=", 1) for pair in match.group(3).split(", ") if "=" in pair)
        if "rseg" not in settings or figure not in figures:
            continue
        try:
            found[float(settings["rseg"])] = float(figures[figure])
        except ValueError as error:
            raise SearchError(f"unreadable result line: {line}") from error
    return found


def simulate(config, bench, figure, condition, points, out, jobs, schematic):
    """The figure at each rseg, from one signoff sim call."""
    corner, temp, vdd = condition
    values = ",".join(f"{point:g}" for point in points)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
               "-j", str(jobs), "--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}",
               "--at", f"rseg={values}", "--out", out]
    if schematic:
        command.append("--schematic")
    print("  " + " ".join(command), flush=True)
    os.makedirs(out, exist_ok=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=5400)
    except subprocess.TimeoutExpired as error:
        raise SearchError(f"signoff sim timed out: {' '.join(command)}") from error
    log = done.stdout + done.stderr
    with open(os.path.join(out, "sim.log"), "w") as handle:
        handle.write(log)

    # signoff sim exits 1 where the row fails, which the search expects,
    # so every asked point must print its own figure instead
    found = parse_log(log, bench, figure)
    result = {}
    for point in points:
        near = [rseg for rseg in found if abs(rseg - point) < 1e-9]
        if not near:
            tail = "\n".join(log.splitlines()[-15:])
            raise SearchError(f"no {figure} at {corner}, {temp:g} C, {vdd:g} V, "
                              f"rseg = {point:g}; log {out}/sim.log:\n{tail}")
        result[point] = found[near[0]]
    return result


# ==========================================================================
# Search
# ==========================================================================
def bisect(measure, bar, low, high, step, inner):
    """Largest passing and smallest failing rseg, within step, for a figure
    that rises with rseg. measure(points, label) returns {rseg: figure}."""
    points = [low] + [round(low + (high - low) * k / (inner + 1), 4)
                      for k in range(1, inner + 1)] + [high]
    figures = dict(measure(points, "r0"))
    if figures[low] > bar:
        raise SearchError(f"figure {figures[low]:.4f} is over {bar:g} at rseg = {low:g} ohm")
    while all(value <= bar for value in figures.values()):
        if high >= 16:
            raise SearchError(f"still under {bar:g} at rseg = {high:g} ohm")
        high *= 2
        figures |= measure([high], f"up{high:g}")

    # narrow, inner points a round
    round_number = 1
    while True:
        first_fail = min(point for point, value in figures.items() if value > bar)
        passing = [point for point, value in figures.items() if value <= bar]
        below = max(point for point in passing if point < first_fail)
        if any(point > first_fail for point in passing):
            print(f"  note: passes above the first failing rseg {first_fail:g} ohm", flush=True)
        if first_fail - below <= step + 1e-12:
            return below, first_fail, figures
        points = [round(below + (first_fail - below) * k / (inner + 1), 4)
                  for k in range(1, inner + 1)]
        points = [point for point in points if point not in figures]
        if not points:
            raise SearchError(f"no new point between {below:g} and {first_fail:g} ohm")
        figures |= measure(points, f"r{round_number}")
        round_number += 1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/sevrail_network.toml")
    parser.add_argument("--out", default="build/network/rseg")
    parser.add_argument("--low", type=float, default=0.05, help="lowest rseg, ohm")
    parser.add_argument("--high", type=float, default=1.0, help="first upper bound, ohm")
    parser.add_argument("--step", type=float, default=0.02, help="resolution, ohm")
    parser.add_argument("--inner", type=int, default=3, help="new points a round")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args()

    try:
        bench, figure, bar, parasitics = read_row(args.config)
        netlist = "schematic" if args.schematic else f"extracted, {parasitics}"
        print(f"{ROW}: {bench}.{figure} at most {bar:g} V, {args.config}, {netlist}", flush=True)
        runs, results = [], []
        for condition in CONDITIONS:
            corner, temp, vdd = condition
            name = f"{corner}_{temp:g}C_{vdd:g}V"
            print(f"{corner}, {temp:g} C, {vdd:g} V", flush=True)

            def measure(points, label, condition=condition, name=name):
                found = simulate(args.config, bench, figure, condition, points,
                                 os.path.join(args.out, f"{name}_{label}"), args.jobs,
                                 args.schematic)
                for point in points:
                    runs.append((*condition, point, found[point]))
                    print(f"  rseg {point:<8g} {figure} {found[point]:.4f}", flush=True)
                return found

            try:
                results.append((condition, *bisect(measure, bar, args.low, args.high,
                                                   args.step, args.inner)))
            except SearchError as error:
                raise SearchError(f"{name}: {error}") from error
    except (SearchError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"network_rseg: {error}")

    # every run
    with open(os.path.join(args.out, "runs.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp_c", "vdd_v", "rseg_ohm", figure])
        writer.writerows(runs)
    lines = ["", f"{'corner':<7} {'temp_c':>6} {'vdd_v':>6} {'rseg_ohm':>9} {figure:>8}  meets"]
    for corner, temp, vdd, rseg, value in sorted(runs):
        lines.append(f"{corner:<7} {temp:>6g} {vdd:>6g} {rseg:>9.4f} {value:>8.4f}  "
                     f"{'yes' if value <= bar else 'no'}")

    # largest rseg a condition
    lines += ["", f"{'corner':<7} {'temp_c':>6} {'vdd_v':>6} {'rseg_max':>9} {figure:>8} "
                  f"{'rseg_fail':>9} {figure:>8}"]
    for (corner, temp, vdd), below, above, figures in results:
        lines.append(f"{corner:<7} {temp:>6g} {vdd:>6g} {below:>9.4f} {figures[below]:>8.4f} "
                     f"{above:>9.4f} {figures[above]:>8.4f}")
    lines.append(f"rseg at 27 C, {args.config}, {netlist}")
    with open(os.path.join(args.out, "table.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
