#!/usr/bin/env python3
# ==========================================================================
# plot_cdm.py : CDM turn-on, rail peak and gate margin
# ==========================================================================
"""Plot the CDM waveforms that benches/cdm.sp writes, and list its figures.

usage: python3 benches/plot_cdm.py SPEC_DIR --corners tt,slow,fast --vdds 0,1.32
           --plot slow:0,slow:1.32 --out FILE.png
"""

import argparse
import os

import numpy as np

from plot_runs import fail, read_figures, read_conditions, figure, read_wave, find_runs

T_STEP = 5e-6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the bench's folder under signoff's spec/")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--vdds", default="0,1.32")
    parser.add_argument("--plot", default="slow:0,slow:1.32", help="runs to draw, corner:vdd")
    parser.add_argument("--out", required=True)
    parser.add_argument("--netlist", default="extracted", help="words for the title")
    args = parser.parse_args()

    # figures of every run
    runs = {}
    for corner in args.corners.split(","):
        found = find_runs(args.spec, f"{corner}_vdd_", 1)
        for vdd in args.vdds.split(","):
            run = found.get(float(vdd))
            if run is None:
                fail(f"no run of {corner} at {vdd} V in {args.spec}")
            figures = read_figures(run)
            process, run_vdd, temp = read_conditions(run)
            runs[(corner, float(vdd))] = dict(
                corner=corner, process=process, vdd=run_vdd, temp=temp, run=run,
                vpeak=figure(figures, "vpeak_v", run),
                t_on=figure(figures, "t_on_ps", run),
                vtp=figure(figures, "vtp_v", run),
                v_on=figure(figures, "v_at_on_v", run))

    # table
    print(f"CDM, 3 V step in 100 ps through 10 ohm ({args.netlist})")
    print(f"{'corner':8s} {'vdd (V)':>8s} {'temp (C)':>9s} {'vpeak_v':>8s} {'t_on_ps':>8s} "
          f"{'v_at_on_v':>10s} {'vtp_v':>7s}")
    for entry in runs.values():
        print(f"{entry['corner']:8s} {entry['vdd']:8.2f} {entry['temp']:9.0f} {entry['vpeak']:8.3f} "
              f"{entry['t_on']:8.0f} {entry['v_on']:10.3f} {entry['vtp']:7.3f}")

    # plot
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top = 0.0
    for index, name in enumerate(args.plot.split(",")):
        corner, _, vdd = name.partition(":")
        try:
            entry = runs[(corner, float(vdd))]
        except (KeyError, ValueError):
            fail(f"run {name} to draw is not among the runs listed")
        data = read_wave(os.path.join(entry["run"], "cdm_wave.txt"), 3)
        color = f"C{index}"
        time_ns = (data[:, 0] - T_STEP) * 1e9
        supply = f"{entry['vdd']:g} V" if entry["vdd"] > 0 else "unpowered"
        label = f"{entry['corner']}, {supply}, {entry['temp']:g} C"
        axes[0].plot(time_ns, data[:, 1], color=color, label=f"VDD, {label}")
        axes[0].plot(time_ns, data[:, 2], "--", color=color, label=f"GATE, {label}")
        peak = np.argmax(np.where(data[:, 0] >= T_STEP, data[:, 1], -np.inf))
        axes[0].plot([time_ns[peak]], [entry["vpeak"]], "v", color=color, markersize=6)
        axes[0].annotate(f"{entry['vpeak']:.2f} V", (time_ns[peak], entry["vpeak"]),
                         textcoords="offset points", xytext=(6, 2), fontsize=7, color=color)
        axes[1].plot(time_ns, data[:, 1] - data[:, 2], color=color, label=f"VDD - GATE, {label}")
        axes[1].axhline(entry["vtp"], color=color, linestyle=":", linewidth=1)
        for axis in axes:
            axis.axvline(entry["t_on"] * 1e-3, color=color, linestyle="-.", linewidth=0.8)
        axes[1].annotate(f"t_on {entry['t_on']:.0f} ps", (entry["t_on"] * 1e-3, entry["vtp"]),
                         textcoords="offset points", xytext=(4, -12 - 10 * index), fontsize=7,
                         color=color)
        top = max(top, entry["vpeak"])

    axes[0].set_ylim(-0.1, top * 1.12)
    axes[0].set_ylabel("V")
    axes[0].set_title(f"sevrail, CDM 3 V step, 100 ps, 10 ohm ({args.netlist})", fontsize=10)
    axes[0].legend(fontsize=7, loc="lower right")
    axes[1].set_ylabel("VDD - GATE (V)")
    axes[1].legend(fontsize=7, loc="lower right", title="dotted: |Vtp|", title_fontsize=7)
    axes[1].set_xlabel("time from the CDM step (ns)")
    axes[1].set_xlim(-0.1, 2.0)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    plot.tight_layout()
    plot.savefig(args.out, dpi=100)
    print(f"plot written to {args.out}")


if __name__ == "__main__":
    main()
