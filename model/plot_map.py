#!/usr/bin/env python3
# ==========================================================================
# plot_map.py : trigger map, model against transistor ramps
# ==========================================================================
"""Draws the model's trigger threshold over ramp rate, supply and temperature,
with the transistor ramp runs of `make sweeps` on it, and prints how often
the two agree.

Usage: plot_map.py TRIGGER_LOG RAMP_LOG --out PNG
"""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sevrail_model as model                # noqa: E402

TRIGGERED_MA = 1.0         # ramp_quiet's limit: a set thyristor draws tens of mA
LINE = re.compile(r"^(\w+) (\w+) (.*?): (.*)$")


def read_points(path, bench, names):
    """{(corner, temp, vdd, rate): {name: value}} from a signoff sim log."""
    if not os.path.exists(path):
        raise SystemExit(f"plot_map: missing log {path}")
    points = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if not match or match.group(1) != bench:
                continue
            where = dict(item.split("=") for item in match.group(3).split())
            values = {}
            for item in match.group(4).split(", "):
                key, _, value = item.partition("=")
                values[key] = value
            try:
                key = (match.group(2), float(where["temp"]), float(where["vdd"]),
                       float(where.get("rate", "nan")))
                points[key] = {name: float(values[name]) for name in names}
            except (KeyError, ValueError) as error:
                raise SystemExit(f"plot_map: unparsed line in {path}: {line.strip()} ({error})")
    if not points:
        raise SystemExit(f"plot_map: no {bench} figures in {path}")
    return points


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trigger_log")
    parser.add_argument("ramp_log")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    blocks = read_points(args.trigger_log, "trigger", ("tau_d_ns", "v_set_v"))
    ramps = read_points(args.ramp_log, "ramp", ("i_peak_ma",))
    corners = ["tt", "slow", "fast"]
    supplies = sorted({key[2] for key in blocks})
    temps = sorted({key[1] for key in blocks})
    rates = np.logspace(5, 9, 81)

    # model threshold at each block point; a map of rate, supply, temperature
    threshold = {}
    for (corner, temp, vdd, _), values in blocks.items():
        threshold[(corner, temp, vdd)] = model.ramp_threshold(
            values["tau_d_ns"] * 1e-9, values["v_set_v"], vdd)
    print("corner  temp  vdd   model threshold (V/s)  model triggers at")
    for key in sorted(threshold):
        fires = [r for r in rates if r >= threshold[key]]
        first = f"{fires[0]:.3g}" if fires else "none up to 1e9"
        print(f"{key[0]:6s} {key[1]:6.0f} {key[2]:5.2f} {threshold[key]:12.4g}  {first}")

    # transistor points against the model
    agree, total, misses = 0, 0, []
    for (corner, temp, vdd, rate), values in sorted(ramps.items()):
        if (corner, temp, vdd) not in threshold:
            raise SystemExit(f"plot_map: no block run at {corner}, {temp} C, {vdd} V")
        transistor = values["i_peak_ma"] > TRIGGERED_MA
        predicted = rate >= threshold[(corner, temp, vdd)]
        total += 1
        if transistor == predicted:
            agree += 1
        else:
            misses.append(f"{corner} {temp:.0f} C {vdd} V {rate:.3g} V/s: "
                          f"transistors {values['i_peak_ma']:.3g} mA, model "
                          f"{'sets' if predicted else 'quiet'}")
    print(f"model and transistors agree at {agree} of {total} ramp points")
    for miss in misses:
        print("  differs: " + miss)

    figure, axes = plt.subplots(1, 3, figsize=(9, 3.6), sharey=True)
    colours = dict(zip(supplies, ["tab:blue", "tab:green", "tab:red"]))
    for axis, corner in zip(axes, corners):
        for vdd in supplies:
            line = [threshold[(corner, temp, vdd)] for temp in temps]
            axis.plot(line, temps, color=colours[vdd], label=f"model, {vdd:g} V")
            for (c, temp, v, rate), values in ramps.items():
                if c != corner or v != vdd:
                    continue
                fired = values["i_peak_ma"] > TRIGGERED_MA
                y = temp + (vdd - 1.2) * 40
                axis.plot(rate, y, "o", color=colours[vdd], ms=4,
                          markerfacecolor=colours[vdd] if fired else "none")
        axis.axvline(1e6, color="grey", ls=":", lw=1)
        axis.set_xscale("log")
        axis.set_xlim(1e5, 1e9)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("ramp rate (V/s)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("temperature (C)", fontsize=8)
    axes[0].legend(fontsize=6, loc="lower left")
    figure.suptitle("Trigger map: model threshold (lines), transistor ramps "
                    "(filled: set, open: quiet), extracted c", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
