# ==========================================================================
# runs.py : ngspice runs of block decks for the model
# ==========================================================================
"""Runs a deck with signoff's corner header and netlist, and reads its output.

The header and the netlist come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
A deck's own `.include ../cells/...` lines are dropped, as signoff drops them,
and its other includes are made absolute.
"""

import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
BENCHES = os.path.join(ROOT, "benches")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(RuntimeError):
    """A simulation that failed, or whose output is missing or garbled."""


def signoff_environment():
    """Header, netlist, run folder and supply that signoff gives a command."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise RunError(f"signoff's environment is incomplete ({error})") from error


def extracted_cells(netlist):
    """Names of the subcircuits that signoff's netlist holds as extracted."""
    with open(netlist) as handle:
        text = handle.read()
    return set(re.findall(r"^\*\s*(\w+), extracted by", text, re.M))


def read_inlined(path):
    """A deck's lines with its own includes (not the cells) read in place."""
    folder = os.path.dirname(os.path.abspath(path))
    with open(path) as handle:
        lines = handle.read().splitlines()
    out = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            target = match.group(1)
            if "cells/" in target:
                continue
            target = os.path.normpath(os.path.join(folder, target))
            if not os.path.exists(target):
                raise RunError(f"{path} includes missing {target}")
            out.extend(read_inlined(target))
            continue
        out.append(line)
    return out


def deck_text(path, header, netlist, vdd=None, params=None):
    """The deck at path, ready to run: title, corner header, netlist, body.

    Parameters other than vdd replace the deck's own default, which must be
    there. Inner nets of an extracted instance are named as signoff names
    them (v(xdut.xthy.g1) becomes v(xdut.xthy_g1)).
    """
    lines = read_inlined(path)
    with open(header) as handle:
        head = handle.read().splitlines()
    if vdd is not None:
        if not any(re.match(r"\.param\s+vdd\s*=", line, re.I) for line in head):
            raise RunError(f"{header} sets no vdd")
        head = [f".param vdd={vdd}" if re.match(r"\.param\s+vdd\s*=", line, re.I) else line
                for line in head]
    for name, value in (params or {}).items():
        default = re.compile(rf"\.param\s+{re.escape(name)}\s*=", re.I)
        places = [n for n, line in enumerate(lines) if default.match(line)]
        if len(places) != 1:
            raise RunError(f"{path} has {len(places)} defaults of the parameter {name}")
        lines[places[0]] = f".param {name} = {value}"
    flat = extracted_cells(netlist)
    flat = {name.lower() for name in flat}
    instances = [line.split()[0] for line in lines
                 if line[:1] in ("x", "X") and line.split()[-1].lower() in flat]
    body = []
    for line in lines[1:]:
        for name in instances:
            line = re.sub(rf"\b({name})\.(\w+(?:\.\w+)+)",
                          lambda m: m.group(1) + "." + m.group(2).replace(".", "_"), line, flags=re.I)
        body.append(line)
    return "\n".join([lines[0]] + head + [f".include {netlist}"] + body) + "\n"


def run_deck(path, folder, header, netlist, vdd=None, may_fail=(), timeout=1800, params=None):
    """Runs one deck in its own folder and returns the log text. A measure
    that fails is an error unless its name is in may_fail."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(path, header, netlist, vdd, params))
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise RunError(f"{path} timed out after {timeout} s") from error
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise RunError(f"{path} exited {result.returncode}, see {log}")
    for line in text.splitlines():
        lower = line.strip().lower()
        measure = re.match(r"(?:error: measure\s+(\w+)\b|meas\w*\s+\w+\s+(\w+)\b.*failed!$)", lower)
        if measure:
            if (measure.group(1) or measure.group(2)) in may_fail:
                continue
            raise RunError(f"{path}: {line.strip()} ({log})")
        if lower.startswith("error") or "aborted" in lower or "failed" in lower:
            raise RunError(f"{path}: {line.strip()} ({log})")
    return text


def figure(text, name):
    """The value printed as `name = number` (echo or meas) in a log."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})", text, re.M)
    if len(values) != 1:
        raise RunError(f"figure {name}: {len(values)} values in the log")
    return float(values[0])


def table(path, columns):
    """A wrdata file with the given number of columns, as an array."""
    if not os.path.exists(path):
        raise RunError(f"missing table {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RunError(f"garbled table {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise RunError(f"table {path} has shape {data.shape}, {columns} columns expected")
    return data
