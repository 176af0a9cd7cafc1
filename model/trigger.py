#!/usr/bin/env python3
# ==========================================================================
# trigger.py : power-up ramp threshold at one point, for the map
# ==========================================================================
"""Runs the block decks at signoff's corner and point, fits the detector
and gate-lag laws, and prints the model's threshold ramp rate."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bench                                 # noqa: E402
import runs                                  # noqa: E402
import sevrail_model as model                # noqa: E402


def main():
    try:
        header, netlist, work, vdd = runs.signoff_environment()
    except runs.RunError as error:
        print(f"trigger: {error}", file=sys.stderr)
        return 2

    def deck(folder, name):
        return runs.run_deck(os.path.join(folder, f"{name}.sp"), os.path.join(work, name),
                             header, netlist)

    try:
        tau_log = deck(runs.BENCHES, "detect_tau")
        set_log = deck(runs.DECKS, "set_level")
        deck(runs.DECKS, "clamp_iv")
        lag_log = deck(runs.DECKS, "ramp_lag")
        slices = model.slice_count(os.path.join(runs.ROOT, "cells", "sevrail.spice"))
        clamp = bench.clamp_from(os.path.join(work, "clamp_iv"), slices)
        trigger = bench.trigger_from(tau_log, set_log, lag_log, clamp, vdd)
    except (runs.RunError, model.FitError) as error:
        print(f"trigger: {error}", file=sys.stderr)
        return 1
    print(f"tau_d_ns = {trigger.tau_d * 1e9:.4g}")
    print(f"v_set_v = {trigger.v_set:.4g}")
    bench.print_trigger(trigger, vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
