#!/usr/bin/env python3
# ==========================================================================
# bench.py : model bench, block fits against the transistor HBM
# ==========================================================================
"""Fits the model at one corner from block runs and compares its HBM peak.

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set. Prints figures as `name = number`; exits
non-zero when a simulation or a fit fails.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import runs                                  # noqa: E402
import sevrail_model as model                # noqa: E402

HOLD_TAGS = ("1p32", "2p0", "2p5", "3p0")
WORKERS = min(4, os.cpu_count() or 1)       # ngspice processes at once


# --------------------------------------------------------------------------
# Block results to parameters
# --------------------------------------------------------------------------
def clamp_from(folder, slices=1):
    """The whole clamp: one slice's I(V) times the slice count."""
    data = runs.table(os.path.join(folder, "clamp_iv.txt"), 2)
    volts, amps = model.monotonic_table(data[:, 0], data[:, 1] * slices, "clamp I(V)")
    if amps[-1] < 1.0:
        raise model.FitError(f"clamp table ends at {amps[-1]:.3g} A, under the 1 A of a stress")
    return model.Clamp(volts, amps)


def driver_from(path, start=-1.0, step=0.1, slices=1):
    """Driver table from a nested DC sweep: TRIG inside, GATE outside. One
    slice's sink current times the slice count, since the slices share TRIG
    and HOLD_N."""
    data = runs.table(path, 2)
    restarts = np.nonzero(np.diff(data[:, 0]) < 0)[0]
    if restarts.size == 0:
        raise model.FitError(f"{path}: one sweep only, no GATE steps")
    count = int(restarts[0]) + 1
    if data.shape[0] % count:
        raise model.FitError(f"{path}: {data.shape[0]} rows are not whole sweeps of {count}")
    trig, _ = model.monotonic_table(data[:count, 0], data[:count, 1], path)
    sink = -data[:, 1].reshape(-1, count) * slices
    gate = start + np.arange(sink.shape[0]) * step
    return model.Driver(trig, gate, sink)


def rail_from(folder):
    """Rail table: bias, capacitance (pF), GATE and TRIG couplings, and G1
    at the operating point, which must be the thyristor's reset state."""
    path = os.path.join(folder, "rail_ac.txt")
    if not os.path.exists(path):
        raise runs.RunError(f"missing table {path}")
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 6 or fields[0] != "rail":
                raise runs.RunError(f"{path}: unparsed line {line.strip()!r}")
            row = [float(value) for value in fields[1:]]
            if row[4] > 0.1:
                raise runs.RunError(f"{path}: the operating point at {row[0]:g} V is the "
                                    f"thyristor's set state (G1 {row[4]:.3g} V)")
            rows.append(row[:4])
    data = np.array(rows)
    volts, cap = model.monotonic_table(data[:, 0], data[:, 1] * 1e-12, "rail capacitance")
    if np.any(cap <= 0):
        raise model.FitError("rail capacitance is not positive")
    return model.Rail(volts, cap, data[:, 2], data[:, 3])


LAG_RATES = {"2e6": 2e6, "3e6": 3e6}     # the ramps of model/decks/ramp_lag.sp


def trigger_from(tau_log, set_log, lag_log, clamp, vdd):
    """Power-up ramp paths: the detector's law and the gate's lag law."""
    lags = [runs.figure(lag_log, f"gate_lag_{tag}_v") for tag in LAG_RATES]
    gain_g, tau_g = model.fit_lag(list(LAG_RATES.values()), lags, vdd)
    return model.Trigger(tau_d=runs.figure(tau_log, "tau_ns") * 1e-9,
                         v_set=runs.figure(set_log, "v_set_v"),
                         gain_g=gain_g, tau_g=tau_g, v_on=clamp.v_sg_at(model.FIRING_A))


def print_trigger(trigger, vdd):
    """The ramp figures; a gate lag whose limit b vdd stays under V_on never
    fires the clamp and prints no rate."""
    detector, gate = trigger.detector_rate(vdd), trigger.gate_rate(vdd)
    print(f"gate_gain = {trigger.gain_g:.4g}")
    print(f"tau_g_ns = {trigger.tau_g * 1e9:.4g}")
    print(f"v_on_v = {trigger.v_on:.4g}")
    print(f"gate_lag_limit_v = {trigger.gain_g * vdd:.4g}")
    print(f"detector_rate_vps = {detector:.4g}")
    if math.isfinite(gate):
        print(f"gate_rate_vps = {gate:.4g}")
    print(f"ramp_threshold_vps = {min(detector, gate):.4g}")


def hold_from(text):
    """Hold fit from thyristor_hold: the anode once the feed has closed, and
    the hold from that moment."""
    tags, anode, hold = [], [], []
    for tag in HOLD_TAGS:
        if not re.search(rf"^\s*t_g1_{tag}\s*=", text, re.M):
            continue                         # G1 never fell: no hold to fit
        tags.append(tag)
        anode.append(runs.figure(text, f"v_a_closed_{tag}_v"))
        hold.append(runs.figure(text, f"t_hold_closed_{tag}_ns") * 1e-9)
    return model.fit_hold(anode, hold), tags, anode, hold


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------
def main():
    try:
        header, netlist, work, vdd = runs.signoff_environment()
        level = float(os.environ.get("SIGNOFF_VHBM", "1500"))
        slices = model.slice_count(os.path.join(runs.ROOT, "cells", "sevrail.spice"))
    except (runs.RunError, model.FitError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 2

    def deck(path, name, supply=None, may_fail=(), params=None):
        return runs.run_deck(path, os.path.join(work, name), header, netlist, supply, may_fail,
                             params=params)

    # Block decks at this corner (clamp, driver and gate hold one slice) and
    # the transistor HBM, unpowered and at the corner's supply. The decks are
    # independent, so they run side by side, one ngspice process each, the
    # longest first.
    hbm_fails = ("t_turn_on", "t_moff", "t_set", "t_reset", "t_fall")
    jobs = [
        (os.path.join(runs.BENCHES, "thyristor_hold.sp"), "thyristor_hold", None,
         [f"t_g1_{tag}" for tag in HOLD_TAGS], None),
        (os.path.join(runs.BENCHES, "detect_tau.sp"), "detect_tau", None, (), None),
        (os.path.join(runs.BENCHES, "hbm.sp"), "hbm_0", 0.0, hbm_fails, {"vhbm": level}),
        (os.path.join(runs.BENCHES, "hbm.sp"), f"hbm_{vdd:g}", vdd, hbm_fails, {"vhbm": level}),
    ] + [(os.path.join(runs.DECKS, f"{name}.sp"), name, None, (), None) for name in
         ("feed_level", "rail_ac", "set_level", "ramp_lag", "clamp_iv", "driver", "gate_charge")]
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {job[1]: pool.submit(deck, *job) for job in jobs}
            logs = {name: future.result() for name, future in futures.items()}
        gate_log, set_log, feed_log, lag_log, tau_log, hold_log = (logs[name] for name in (
            "gate_charge", "set_level", "feed_level", "ramp_lag", "detect_tau", "thyristor_hold"))
        (tau_t, v_off), tags, anode, hold = hold_from(hold_log)
        params = model.Parameters(
            tau_d=runs.figure(tau_log, "tau_ns") * 1e-9,
            v_set=runs.figure(set_log, "v_set_v"),
            tau_t=tau_t,
            v_off=v_off,
            c_gate=runs.figure(gate_log, "c_gate_pf") * 1e-12 * slices,
            clamp=clamp_from(os.path.join(work, "clamp_iv"), slices),
            idle=driver_from(os.path.join(work, "driver", "driver_idle.txt"), slices=slices),
            held=driver_from(os.path.join(work, "driver", "driver_held.txt"), slices=slices),
            rail=rail_from(os.path.join(work, "rail_ac")),
            v_feed=runs.figure(feed_log, "v_feed_v"),
        )
        if not (params.tau_d > 0 and params.v_set > 0 and params.v_feed > 0 and params.c_gate > 0):
            raise model.FitError("tau_D, V_set, V_F and C_G must be positive")
        v_0, r_on = params.clamp.on_resistance()
        trigger = trigger_from(tau_log, set_log, lag_log, params.clamp, vdd)

        transistor = {supply: (runs.figure(logs[f"hbm_{supply:g}"], "vpeak_v"),
                               runs.figure(logs[f"hbm_{supply:g}"], "t_hold_ns"))
                      for supply in (0.0, vdd)}
    except (runs.RunError, model.FitError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # fitted parameters
    print(f"slices = {slices}")
    print(f"tau_d_ns = {params.tau_d * 1e9:.4g}")
    print(f"v_set_v = {params.v_set:.4g}")
    print(f"v_feed_v = {params.v_feed:.4g}")
    print_trigger(trigger, vdd)
    print(f"tau_t_ns = {params.tau_t * 1e9:.4g}")
    print(f"v_off_v = {params.v_off:.4g}")
    for tag, volts, seconds in zip(tags, anode, hold):
        fitted = params.hold(volts)
        print(f"hold_fit_err_{tag}_pct = {100 * (fitted - seconds) / seconds:.3g}")
    print(f"hold_at_vdd_ns = {params.hold(max(vdd, 1e-3)) * 1e9:.4g}")
    print(f"c_gate_pf = {params.c_gate * 1e12:.4g}")
    print(f"v_0_v = {v_0:.4g}")
    print(f"r_on_ohm = {r_on:.4g}")
    print(f"v_clamp_1a_v = {params.clamp.voltage(1.0):.4g}")

    # model against transistors
    for supply in (0.0, vdd):
        times, states, hold_end = model.simulate_hbm(params, supply, model.Hbm(volts=level))
        if not np.all(np.isfinite(states)):
            print(f"model bench: the model's HBM at {supply:g} V diverged", file=sys.stderr)
            return 1
        v_model, _ = model.peak(times, states)
        try:
            t_model = model.on_time(params, times, states, hold_end)
        except model.FitError as error:
            print(f"model bench: HBM at {supply:g} V: {error}", file=sys.stderr)
            return 1
        v_tran, t_tran = transistor[supply]
        if t_tran <= 0:
            print(f"model bench: the transistor clamp never turned on at {supply:g} V",
                  file=sys.stderr)
            return 1
        tag = "0" if supply == 0 else re.sub(r"\.", "p", f"{supply:g}")
        print(f"model_vpeak_{tag}_v = {v_model:.4g}")
        print(f"tran_vpeak_{tag}_v = {v_tran:.4g}")
        print(f"model_on_{tag}_ns = {t_model * 1e9:.4g}")
        print(f"tran_on_{tag}_ns = {t_tran:.4g}")
        print(f"model_vpeak_v = {v_model:.4g}")
        print(f"vpeak_err_pct = {100 * abs(v_model - v_tran) / v_tran:.3g}")
        print(f"on_err_{tag}_pct = {100 * (t_model * 1e9 - t_tran) / t_tran:.3g}")
        print(f"on_err_pct = {100 * abs(t_model * 1e9 - t_tran) / t_tran:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
