# ==========================================================================
# ngrun.py : run ngspice decks on the kit, parse wrdata
# ==========================================================================
"""Run ngspice batch decks on IHP SG13G2 and read their wrdata files.

Every failure (no kit, ngspice missing or failing, an error line in the log,
a missing or garbled output file) raises TableError; nothing is defaulted.
"""

import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor

MAX_PROCS = 2          # the project's limit on concurrent ngspice runs
RUN_TIMEOUT_S = 600    # one deck

# log lines that mean a run did not do what the deck asked, whatever the rc
_FAIL_PATTERNS = [
    re.compile(p, re.IGNORECASE) for p in (
        r"\berror\b",
        r"timestep too small",
        r"doanalyses",
        r"aborted",
        r"singular matrix",
        r"no such vector",
        r"unknown (subckt|model|device)",
        r"could not find",
        r"can't find",
        r"cannot open",
        r"not found",
        r"gmin stepping failed",
        r"source stepping failed",
        r"no convergence",
    )
]


class TableError(RuntimeError):
    """A table could not be made or read; the message says why."""


KIT = "ihp-sg13g2"


def kit_paths(environ=None):
    """Return (pdk_root, pdk, kit_dir) from $PDK_ROOT.

    $PDK_ROOT may name the folder that holds ihp-sg13g2 (the kit's own
    convention) or the kit folder itself. $PDK is not read: these tables are
    for this kit only, and ngspice is run with PDK=ihp-sg13g2.
    """
    env = os.environ if environ is None else environ
    root = env.get("PDK_ROOT", "").strip()
    if not root:
        raise TableError("PDK_ROOT is not set; export PDK_ROOT (the IHP open PDK root)")
    pdk = KIT
    root = os.path.abspath(root)
    if os.path.isdir(os.path.join(root, "libs.tech", "ngspice")):
        kit = root
        root, pdk = os.path.split(root)
    else:
        kit = os.path.join(root, pdk)
    models = os.path.join(kit, "libs.tech", "ngspice", "models")
    if not os.path.isfile(os.path.join(models, "cornerMOShv.lib")):
        raise TableError("no ngspice models at %s (check PDK_ROOT/PDK)" % models)
    if not os.path.isfile(os.path.join(kit, "libs.tech", "ngspice", ".spiceinit")):
        raise TableError("no .spiceinit in %s/libs.tech/ngspice" % kit)
    return root, pdk, kit


def model_dir(kit):
    return os.path.join(kit, "libs.tech", "ngspice", "models")


def lib_lines(kit, corner):
    """The .lib lines for one MOS corner (resistors and capacitors typical)."""
    if corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise TableError("unknown MOS corner %r" % corner)
    m = model_dir(kit)
    return "\n".join([
        ".lib %s mos_%s" % (os.path.join(m, "cornerMOShv.lib"), corner),
        ".lib %s res_typ" % os.path.join(m, "cornerRES.lib"),
        ".lib %s cap_typ" % os.path.join(m, "cornerCAP.lib"),
    ])


def check_log(text, name="ngspice"):
    """Raise TableError if the ngspice log shows an error."""
    for line in text.splitlines():
        for pat in _FAIL_PATTERNS:
            if pat.search(line):
                raise TableError("%s: ngspice reported: %s" % (name, line.strip()))


def parse_wrdata(path, scale, names, complex_values=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of name -> list of floats, with the scale under `scale`.
    Complex vectors (two columns each, real and imaginary) come back as
    lists of complex numbers. The header must name exactly `scale` and
    `names` in order; every row must hold exactly that many finite numbers.
    """
    names = [n.lower() for n in names]
    if not os.path.isfile(path):
        raise TableError("missing ngspice output %s" % path)
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if not lines:
        raise TableError("%s: empty output" % path)
    header = lines[0].split()
    want = [scale.lower()]
    for n in names:
        want += [n, n] if complex_values else [n]
    if [h.lower() for h in header] != want:
        raise TableError("%s: header %r, expected %r" % (path, header[:8], want[:8]))
    if len(lines) < 2:
        raise TableError("%s: no data rows" % path)
    cols = [[] for _ in want]
    for i, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(want):
            raise TableError("%s:%d: %d columns, expected %d"
                             % (path, i, len(parts), len(want)))
        for c, p in enumerate(parts):
            try:
                v = float(p)
            except ValueError:
                raise TableError("%s:%d: not a number: %r" % (path, i, p)) from None
            if not math.isfinite(v):
                raise TableError("%s:%d: non-finite value %r" % (path, i, p))
            cols[c].append(v)
    out = {scale.lower(): cols[0]}
    if complex_values:
        for k, n in enumerate(names):
            re_, im_ = cols[1 + 2 * k], cols[2 + 2 * k]
            out[n] = [complex(a, b) for a, b in zip(re_, im_)]
    else:
        for k, n in enumerate(names):
            out[n] = cols[1 + k]
    return out


class Job:
    """One deck: its text and the output files it must leave behind."""

    def __init__(self, name, deck, outputs):
        if not re.match(r"^[A-Za-z0-9_.-]+$", name):
            raise TableError("bad job name %r" % name)
        self.name = name
        self.deck = deck
        self.outputs = list(outputs)
        self.dir = None


def _run_one(job, parent, env, ngspice, spiceinit):
    d = os.path.join(parent, job.name)
    os.makedirs(d)
    job.dir = d
    shutil.copy(spiceinit, os.path.join(d, ".spiceinit"))
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(job.deck)
    try:
        p = subprocess.run([ngspice, "-b", "deck.sp"], cwd=d, env=env,
                           stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT_S,
                           text=True, errors="replace")
    except FileNotFoundError:
        raise TableError("cannot run %r (is ngspice on PATH?)" % ngspice) from None
    except subprocess.TimeoutExpired:
        raise TableError("%s: ngspice timed out after %d s" % (job.name, RUN_TIMEOUT_S)) from None
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(p.stdout)
    if p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-8:])
        raise TableError("%s: ngspice exited %d (log %s/ngspice.log):\n%s"
                         % (job.name, p.returncode, d, tail))
    check_log(p.stdout, job.name)
    for o in job.outputs:
        if not os.path.isfile(os.path.join(d, o)):
            raise TableError("%s: ngspice left no %s (log %s/ngspice.log)" % (job.name, o, d))
    return job


def run_jobs(jobs, procs=MAX_PROCS, ngspice=None, workdir=None):
    """Run jobs, at most `procs` (<= 2) ngspice processes at a time.

    Run folders go in a new folder under `workdir` (default: the system
    temporary folder, $TMPDIR). Returns (parent_dir, jobs); each job.dir holds
    its outputs. The caller removes parent_dir with cleanup() once it has read
    them; after a failure it is kept for inspection.
    """
    if procs < 1 or procs > MAX_PROCS:
        raise TableError("procs must be 1..%d" % MAX_PROCS)
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise TableError("duplicate job names")
    root, pdk, kit = kit_paths()
    ngspice = ngspice or os.environ.get("NGSPICE", "ngspice")
    if shutil.which(ngspice) is None:
        raise TableError("ngspice executable %r not found" % ngspice)
    env = dict(os.environ, PDK_ROOT=root, PDK=pdk, OMP_NUM_THREADS="1")
    spiceinit = os.path.join(kit, "libs.tech", "ngspice", ".spiceinit")
    parent = tempfile.mkdtemp(prefix="sevrail-tables-", dir=workdir)
    try:
        ex = ThreadPoolExecutor(max_workers=procs)
        futs = [ex.submit(_run_one, j, parent, env, ngspice, spiceinit) for j in jobs]
        try:
            for f in futs:
                f.result()
        finally:
            ex.shutdown(wait=True, cancel_futures=True)
    except BaseException:
        print("ngrun: run folders kept for inspection in %s" % parent)
        raise
    return parent, jobs


def cleanup(parent):
    if parent and os.path.isdir(parent) and os.path.basename(parent).startswith("sevrail-tables-"):
        shutil.rmtree(parent)
