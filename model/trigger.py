#!/usr/bin/env python3
# ==========================================================================
# trigger.py : detector and set level at one point, for the map
# ==========================================================================
"""Runs the detector and set-level decks at signoff's corner and point and
prints tau_D, V_set and the model's threshold ramp rate."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import runs                                  # noqa: E402
import sevrail_model as model                # noqa: E402


def main():
    try:
        header, netlist, work, vdd = runs.signoff_environment()
    except runs.RunError as error:
        print(f"trigger: {error}", file=sys.stderr)
        return 2
    try:
        tau_log = runs.run_deck(os.path.join(runs.BENCHES, "detect_tau.sp"),
                                os.path.join(work, "detect_tau"), header, netlist)
        set_log = runs.run_deck(os.path.join(runs.DECKS, "set_level.sp"),
                                os.path.join(work, "set_level"), header, netlist)
        tau_d = runs.figure(tau_log, "tau_ns") * 1e-9
        v_set = runs.figure(set_log, "v_set_v")
        rate = model.ramp_threshold(tau_d, v_set, vdd)
    except (runs.RunError, model.FitError) as error:
        print(f"trigger: {error}", file=sys.stderr)
        return 1
    print(f"tau_d_ns = {tau_d * 1e9:.4g}")
    print(f"v_set_v = {v_set:.4g}")
    print(f"ramp_threshold_vps = {rate:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
