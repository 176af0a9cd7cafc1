# ==========================================================================
# plot_runs.py : run folders and figures for the plot scripts
# ==========================================================================
import os
import re
import sys

import numpy as np

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)(\s|$)")
CONDITIONS = re.compile(r"^\*\s*run at (\w+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C", re.I)


def fail(message):
    name = os.path.splitext(os.path.basename(sys.argv[0]))[0]
    sys.exit(f"{name}: {message}")


def read_figures(run):
    path = os.path.join(run, "run.log")
    if not os.path.isfile(path):
        fail(f"no run log {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def read_conditions(run):
    """Process, supply and temperature from the first line of the run's deck."""
    path = os.path.join(run, "run.sp")
    if not os.path.isfile(path):
        fail(f"no deck {path}")
    with open(path) as handle:
        match = CONDITIONS.match(handle.readline())
    if not match:
        fail(f"{path} does not start with the run's conditions")
    return match.group(1), float(match.group(2)), float(match.group(3))


def figure(figures, name, run):
    values = figures.get(name)
    if not values:
        fail(f"{run} printed no {name}")
    if len(values) != 1:
        fail(f"{run} printed {name} {len(values)} times")
    return values[0]


def read_wave(path, columns):
    """A single-scale wrdata file, with or without its row of vector names."""
    if not os.path.isfile(path):
        fail(f"no waveform file {path}")
    with open(path) as handle:
        first = handle.readline().split()
    try:
        [float(word) for word in first]
        header = 0
    except ValueError:
        header = 1
    data = np.loadtxt(path, skiprows=header, ndmin=2)
    if data.shape[1] != columns or len(data) < 10:
        fail(f"{path} does not hold time and {columns - 1} signals")
    return data


def find_runs(spec, prefix, field):
    """Run folders whose names start with prefix, keyed by one field of their
    conditions (1 supply, 2 temperature), so that the folder name's number
    format does not matter."""
    if not os.path.isdir(spec):
        fail(f"no folder {spec}")
    runs = {}
    for name in sorted(os.listdir(spec)):
        if name.startswith(prefix):
            run = os.path.join(spec, name)
            key = read_conditions(run)[field]
            if key in runs:
                fail(f"{runs[key]} and {run} ran at the same conditions")
            runs[key] = run
    return runs
