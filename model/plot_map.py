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
import math
import os
import re
import sys

TRIGGERED_MA = 1.0         # ramp_quiet's limit
AGREE_FACTOR = 1.5         # a point within this factor of the threshold agrees
LINE = re.compile(r"^(\w+) (\w+) (.*?): (.*)$")


def compare(rate, fired, threshold, factor=AGREE_FACTOR):
    """Whether a transistor ramp agrees with the model's threshold, and by
    what ratio the two differ (1 where the model predicts the ramp). A ramp
    within the factor of the threshold agrees either way."""
    if threshold <= 0 or rate <= 0:
        raise ValueError("rates must be positive")
    if fired == (rate >= threshold):
        return True, 1.0
    ratio = max(rate / threshold, threshold / rate)
    return ratio <= factor, ratio


def read_points(path, bench, names, optional=()):
    """{(corner, temp, vdd, rate): {name: value}} from a signoff sim log.
    Every name must be there; an optional one may be missing, but not
    garbled."""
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
                points[key].update({name: float(values[name]) for name in optional
                                    if name in values})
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

    blocks = read_points(args.trigger_log, "trigger", ("detector_rate_vps", "ramp_threshold_vps"),
                         optional=("gate_rate_vps",))
    ramps = read_points(args.ramp_log, "ramp", ("i_peak_ma",))
    corners = ["tt", "slow", "fast"]
    supplies = sorted({key[2] for key in blocks})
    temps = sorted({key[1] for key in blocks})

    # model threshold at each block point: the detector's and the gate lag's
    threshold = {}
    print("corner  temp  vdd   detector (V/s)  gate lag (V/s)  threshold (V/s)")
    for (corner, temp, vdd, _), values in sorted(blocks.items()):
        threshold[(corner, temp, vdd)] = values["ramp_threshold_vps"]
        gate = values.get("gate_rate_vps", math.inf)
        print(f"{corner:6s} {temp:6.0f} {vdd:5.2f} {values['detector_rate_vps']:14.4g} "
              f"{gate:15.4g} {values['ramp_threshold_vps']:16.4g}")

    # transistor points against the model
    exact, within, total, worst, misses = 0, 0, 0, 1.0, []
    for (corner, temp, vdd, rate), values in sorted(ramps.items()):
        if (corner, temp, vdd) not in threshold:
            raise SystemExit(f"plot_map: no block run at {corner}, {temp} C, {vdd} V")
        fired = values["i_peak_ma"] > TRIGGERED_MA
        agrees, ratio = compare(rate, fired, threshold[(corner, temp, vdd)])
        total += 1
        exact += ratio == 1.0
        within += agrees
        worst = max(worst, ratio)
        if ratio > 1.0:
            misses.append(f"{corner} {temp:.0f} C {vdd} V {rate:.3g} V/s: "
                          f"transistors {values['i_peak_ma']:.3g} mA, model "
                          f"{'fires' if not fired else 'quiet'}, ratio {ratio:.3g}"
                          f"{'' if agrees else ', outside the factor'}")
    print(f"model and transistors agree at {exact} of {total} ramp points, and at "
          f"{within} within a factor of {AGREE_FACTOR:g} of the threshold; worst ratio {worst:.3g}")
    for miss in misses:
        print("  differs: " + miss)

    figure, axes = plt.subplots(1, 3, figsize=(9, 3.6), sharey=True)
    colours = dict(zip(supplies, ["tab:blue", "tab:green", "tab:red"]))
    for axis, corner in zip(axes, corners):
        for vdd in supplies:
            # a threshold past the axis, or none, is drawn at its edge
            line = [min(threshold[(corner, temp, vdd)], 1e9) for temp in temps]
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
                    "(filled: fired over 1 mA, open: quiet), extracted c", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
