# ==========================================================================
# measure.py : crossings, thresholds, gm/ID and delays from waveforms
# ==========================================================================
"""Measurement functions for the hv device tables.

Pure functions on sampled waveforms; no ngspice here. Each raises
MeasureError when its input is garbled or the asked-for event is absent.
"""

import math

import numpy as np


class MeasureError(ValueError):
    """A measurement could not be made from the given waveform."""


EDGES = ("rise", "fall")


def _xy(x, y, strict=True, min_len=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or x.shape != y.shape:
        raise MeasureError("x and y must be 1-D and of equal length")
    if len(x) < min_len:
        raise MeasureError("need at least %d points, got %d" % (min_len, len(x)))
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite value in waveform")
    dx = np.diff(x)
    if strict and np.any(dx <= 0):
        raise MeasureError("x must be strictly increasing")
    if not strict and np.any(dx < 0):
        raise MeasureError("x must be non-decreasing")
    return x, y


def crossing(x, y, level, edge, start=None, log=False):
    """First x (>= start) where y crosses `level` on a `edge` ('rise'/'fall').

    Linear interpolation between samples, or in log(y) if log is true (for
    currents spanning decades). Raises MeasureError if there is none.
    """
    if edge not in EDGES:
        raise MeasureError("edge must be 'rise' or 'fall', got %r" % (edge,))
    x, y = _xy(x, y, strict=False)
    level = float(level)
    if not math.isfinite(level):
        raise MeasureError("non-finite level")
    if log:
        if level <= 0 or np.any(y <= 0):
            raise MeasureError("log crossing needs positive values and level")
        y = np.log(y)
        level = math.log(level)
    y0, y1 = y[:-1], y[1:]
    if edge == "rise":
        hit = (y0 < level) & (y1 >= level)
    else:
        hit = (y0 > level) & (y1 <= level)
    idx = np.nonzero(hit)[0]
    for i in idx:
        if x[i + 1] == x[i]:
            xc = x[i]
        else:
            xc = x[i] + (level - y0[i]) * (x[i + 1] - x[i]) / (y1[i] - y0[i])
        if start is None or xc >= start:
            return float(xc)
    raise MeasureError("no %s crossing of %g%s" % (
        edge, math.exp(level) if log else level,
        "" if start is None else " after %g" % start))


def vth_constant_current(vgs, id_abs, i_crit):
    """V_GS where |I_D| first rises through i_crit (log interpolation)."""
    vgs, id_abs = _xy(vgs, id_abs)
    if i_crit <= 0:
        raise MeasureError("criterion current must be positive")
    if np.any(id_abs <= 0):
        raise MeasureError("|I_D| must be positive over the sweep")
    if not id_abs[0] < i_crit < id_abs[-1]:
        raise MeasureError("criterion %g A outside the swept %g..%g A"
                           % (i_crit, id_abs[0], id_abs[-1]))
    return crossing(vgs, id_abs, i_crit, "rise", log=True)


def gm_over_id(vgs, id_abs):
    """gm/I_D = d ln|I_D| / dV_GS, second-order differences (1/V)."""
    vgs, id_abs = _xy(vgs, id_abs, min_len=3)
    if np.any(id_abs <= 0):
        raise MeasureError("|I_D| must be positive for gm/I_D")
    return np.gradient(np.log(id_abs), vgs, edge_order=2)


def sample(x, y, x0, tol=1e-9):
    """y at x0 by linear interpolation; x0 must lie inside the sweep."""
    x, y = _xy(x, y)
    if not (x[0] - tol <= x0 <= x[-1] + tol):
        raise MeasureError("%g outside the sweep %g..%g" % (x0, x[0], x[-1]))
    return float(np.interp(min(max(x0, x[0]), x[-1]), x, y))


def delay(t, vin, vout, level, in_edge, start=0.0, inverting=True):
    """Delay from vin crossing `level` on in_edge to vout's answering edge.

    The output edge is the opposite one for an inverting stage. The output
    must switch before the input's next (opposite) edge, else MeasureError.
    """
    if in_edge not in EDGES:
        raise MeasureError("in_edge must be 'rise' or 'fall', got %r" % (in_edge,))
    t, vin = _xy(t, vin, strict=False)
    _, vout = _xy(t, vout, strict=False)
    other = "fall" if in_edge == "rise" else "rise"
    out_edge = other if inverting else in_edge
    t_in = crossing(t, vin, level, in_edge, start=start)
    try:
        t_next = crossing(t, vin, level, other, start=t_in)
    except MeasureError:
        t_next = math.inf
    t_out = crossing(t, vout, level, out_edge, start=t_in)
    if t_out >= t_next:
        raise MeasureError("output did not %s before the input's next edge" % out_edge)
    return t_out - t_in


def settled(t, v, t_at, target, tol):
    """Raise MeasureError unless v(t_at) is within tol of target."""
    val = sample(t, v, t_at)
    if abs(val - target) > tol:
        raise MeasureError("not settled at t=%g: %g, expected %g +- %g"
                           % (t_at, val, target, tol))
    return val


def worst(rows, key, mode):
    """The row whose rows[i][key] is largest (mode 'max') or smallest ('min')."""
    if mode not in ("max", "min"):
        raise MeasureError("mode must be 'max' or 'min'")
    rows = list(rows)
    if not rows:
        raise MeasureError("no rows to pick a worst case from")
    best = None
    for r in rows:
        if key not in r:
            raise MeasureError("row lacks %r" % (key,))
        v = float(r[key])
        if not math.isfinite(v):
            raise MeasureError("non-finite %s in %r" % (key, r))
        if best is None or (v > float(best[key]) if mode == "max" else v < float(best[key])):
            best = r
    return best
