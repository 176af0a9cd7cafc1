#!/usr/bin/env python3
# ==========================================================================
# bus_resistance.py : largest pad-to-clamp bus resistance meeting hbm_peak
# ==========================================================================
"""Bisect the hbm bench's rbus on the drawn clamp at each condition.

usage: python3 benches/bus_resistance.py [--config FILE] [--out DIR]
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
    ("tt",    27, 0.0),
    ("tt",    27, 1.2),
]
ROW    = "hbm_peak"
FIGURE = "vpeak_v"
RESULT = re.compile(r"^hbm (\S+) (\S+(?: \S+)*): (.*)$")


class SearchError(Exception):
    pass


def read_config(config):
    """The row's max, from the configuration and the files it includes, and
    the netlist's parasitics."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    cells = [cell for cell in data.get("cell", []) if cell.get("name") == "sevrail"]
    if not cells:
        raise SearchError(f"{config}: no cell sevrail")
    parasitics = cells[0].get("parasitics", "c")
    rows = list(data.get("spec", []))
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == ROW and "max" in row:
            return float(row["max"]), parasitics
    raise SearchError(f"{config}: no row {ROW} with a max")


def layout_commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise SearchError("git rev-parse failed")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "layout", "cells"],
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes in layout/ or cells/" if changed else "")


def simulate(config, condition, points, out, jobs):
    """vpeak_v at each rbus, from one signoff sim call."""
    corner, temp, vdd = condition
    values = ",".join(f"{point:g}" for point in points)
    command = ["signoff", "sim", config, "hbm", "--corner", corner, "--samples", "0",
               "-j", str(jobs), "--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}",
               "--at", f"rbus={values}", "--out", out]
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
    found = {}
    for line in log.splitlines():
        match = RESULT.match(line)
        if not match:
            continue
        settings = dict(word.split("=", 1) for word in match.group(2).split() if "=" in word)
        figures = dict(pair.split("=", 1) for pair in match.group(3).split(", ") if "=" in pair)
        if "rbus" in settings and FIGURE in figures:
            found[float(settings["rbus"])] = float(figures[FIGURE])
    result = {}
    for point in points:
        near = [rbus for rbus in found if abs(rbus - point) < 1e-9]
        if not near:
            tail = "\n".join(log.splitlines()[-15:])
            raise SearchError(f"no {FIGURE} at {corner}, {temp:g} C, {vdd:g} V, "
                              f"rbus = {point:g}; log {out}/sim.log:\n{tail}")
        result[point] = found[near[0]]
    return result


def search(config, condition, bar, out, high, step, inner, jobs, runs):
    """Largest passing and smallest failing rbus, within step."""
    corner, temp, vdd = condition
    name = f"{corner}_{temp:g}C_{vdd:g}V"

    def measure(points, label):
        figures = simulate(config, condition, points, os.path.join(out, f"{name}_{label}"), jobs)
        for point in points:
            runs.append((corner, temp, vdd, point, figures[point]))
            print(f"  rbus {point:<8g} vpeak {figures[point]:.4f} V", flush=True)
        return figures

    # bracket: 0 must pass and high must fail
    points = [0.0] + [round(high * k / (inner + 1), 4) for k in range(1, inner + 1)] + [high]
    figures = measure(points, "r0")
    if figures[0.0] > bar:
        raise SearchError(f"{name}: {FIGURE} {figures[0.0]:.4f} V is over {bar:g} V with no bus")
    while all(value <= bar for value in figures.values()):
        if high >= 16:
            raise SearchError(f"{name}: still under {bar:g} V at rbus = {high:g} ohm")
        high *= 2
        figures |= measure([high], f"up{high:g}")

    # narrow, inner points a round
    passing = [point for point, value in figures.items() if value <= bar]
    failing = [point for point, value in figures.items() if value > bar]
    round_number = 1
    while True:
        first_fail = min(failing)
        low = max(point for point in passing if point < first_fail)
        if [point for point in passing if point > first_fail]:
            print(f"  note: passes above the first failing rbus {first_fail:g} ohm", flush=True)
        if first_fail - low <= step + 1e-12:
            return low, first_fail, figures
        points = [round(low + (first_fail - low) * k / (inner + 1), 4) for k in range(1, inner + 1)]
        points = [point for point in points if point not in figures]
        if not points:
            raise SearchError(f"{name}: no new point between {low:g} and {first_fail:g} ohm")
        new = measure(points, f"r{round_number}")
        figures |= new
        passing += [point for point, value in new.items() if value <= bar]
        failing += [point for point, value in new.items() if value > bar]
        round_number += 1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/sevrail_layout.toml")
    parser.add_argument("--out", default="build/rbus")
    parser.add_argument("--high", type=float, default=1.0, help="first upper bound, ohm")
    parser.add_argument("--step", type=float, default=0.02, help="resolution, ohm")
    parser.add_argument("--inner", type=int, default=3, help="new points a round")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    try:
        bar, parasitics = read_config(args.config)
        commit = layout_commit()
        print(f"{ROW}: {FIGURE} at most {bar:g} V, {args.config}, parasitics {parasitics}, "
              f"layout at commit {commit}")
        runs, results = [], []
        for condition in CONDITIONS:
            print(f"{condition[0]}, {condition[1]:g} C, {condition[2]:g} V", flush=True)
            results.append((condition, *search(args.config, condition, bar, args.out, args.high,
                                               args.step, args.inner, args.jobs, runs)))
    except (SearchError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"bus_resistance: {error}")

    # every run
    with open(os.path.join(args.out, "runs.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp_c", "vdd_v", "rbus_ohm", FIGURE])
        writer.writerows(runs)
    lines = ["", f"{'corner':<7} {'temp_c':>6} {'vdd_v':>6} {'rbus_ohm':>9} {FIGURE:>8}  meets"]
    for corner, temp, vdd, rbus, value in sorted(runs):
        lines.append(f"{corner:<7} {temp:>6g} {vdd:>6g} {rbus:>9.4f} {value:>8.4f}  "
                     f"{'yes' if value <= bar else 'no'}")

    # largest rbus a condition
    lines += ["", f"{'corner':<7} {'temp_c':>6} {'vdd_v':>6} {'rbus_max':>9} {FIGURE:>8} "
                  f"{'rbus_fail':>9} {FIGURE:>8}"]
    for (corner, temp, vdd), low, high, figures in results:
        lines.append(f"{corner:<7} {temp:>6g} {vdd:>6g} {low:>9.4f} {figures[low]:>8.4f} "
                     f"{high:>9.4f} {figures[high]:>8.4f}")
    lines.append(f"layout at commit {commit}, {args.config}, parasitics {parasitics}")
    with open(os.path.join(args.out, "table.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
