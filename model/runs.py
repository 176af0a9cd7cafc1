# ==========================================================================
# runs.py : ngspice runs of block decks for the model
# ==========================================================================
"""Runs a deck with signoff's corner header and netlist, and reads its output.

The header and the netlist come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
A deck's own `.include ../cells/...` lines are dropped where the netlist
supplies their cells, as signoff drops them, and its other includes are read
in place.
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


def subcircuits(lines):
    """Instances of each subcircuit in lines, {cell: {instance: cell}}, all
    lower case; the lines outside any subcircuit come under the key None."""
    cells, current = {None: {}}, None
    for line in lines:
        words = line.split(";", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1].lower()
            cells[current] = {}
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            if plain:
                cells[current][head] = plain[-1].lower()
    return cells


def read_inlined(path, supplied=()):
    """A deck's lines with its own includes read in place. A cells/ file
    whose subcircuits signoff's netlist supplies is dropped, as signoff
    drops it; one that the netlist lacks is read in."""
    folder = os.path.dirname(os.path.abspath(path))
    with open(path) as handle:
        lines = handle.read().splitlines()
    out = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            target = os.path.normpath(os.path.join(folder, match.group(1)))
            if not os.path.exists(target):
                raise RunError(f"{path} includes missing {target}")
            if "cells/" in match.group(1):
                with open(target) as handle:
                    defined = set(subcircuits(handle.read().splitlines())) - {None}
                if defined and defined <= set(supplied):
                    continue
            out.extend(read_inlined(target, supplied))
            continue
        out.append(line)
    return out


def probe_names(line, cells, flat):
    """Inner nets of an extracted instance as signoff names them: below the
    first instance whose cell is extracted, the path's dots become
    underscores (v(xdut.xtrg.xthy.g1) becomes v(xdut.xtrg.xthy_g1))."""
    def rename(match):
        parts = match.group(0).split(".")
        scope = cells.get(None, {})
        for index, part in enumerate(parts[:-1]):
            cell = scope.get(part.lower())
            if cell is None:
                break
            if cell in flat:
                return ".".join(parts[:index + 1]) + "." + "_".join(parts[index + 1:])
            scope = cells.get(cell, {})
        return match.group(0)
    return re.sub(r"(?<![\w.])x\w+(?:\.\w+)+", rename, line, flags=re.I)


def deck_text(path, header, netlist, vdd=None, params=None):
    """The deck at path, ready to run: title, corner header, netlist, body.

    Parameters other than vdd replace the deck's own default, which must be
    there. Inner nets of an extracted instance are named as signoff names
    them.
    """
    with open(netlist) as handle:
        supplied = set(subcircuits(handle.read().splitlines())) - {None}
    lines = read_inlined(path, supplied)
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
    flat = {name.lower() for name in extracted_cells(netlist)}
    cells = subcircuits(lines[1:])
    body = [probe_names(line, cells, flat) for line in lines[1:]]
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
