#!/usr/bin/env python3
# ==========================================================================
# plot_release.py : test pulse, sink current and release
# ==========================================================================
"""List the release figures of every testmode run in a folder, and plot the
waveforms that benches/testmode.sp wrote in the run at one temperature.

usage: python3 benches/plot_release.py SPEC_DIR --temp 27 --out FILE.png
"""

import argparse
import os
import re

import numpy as np

from plot_runs import CONDITIONS, fail, read_figures, read_wave

I_RELEASE = 10e-6
PULSE = re.compile(r"^\s*\.param\s+tpulse\s*=\s*([-+0-9.eE]+)(u?)\s*$")
STRESS_END = "let tend_s = 5u + tpulse + 10n"
SUPPLY_RESISTOR = re.compile(r"^\s*\.param\s+rsup\s*=\s*([-+0-9.eE]+)\s*$")


def last_param(lines, pattern, path, name):
    """The last value that the deck gives a parameter: signoff appends its own."""
    found = [match for match in map(pattern.match, lines) if match]
    if not found:
        fail(f"{path} sets no {name}")
    value = float(found[-1].group(1))
    return value * 1e-6 if found[-1].lastindex == 2 and found[-1].group(2) == "u" else value


def read_deck(run):
    """Conditions, the pulse length, the stress end and the supply resistor of a run.

    The stress end is the deck's own: TM back at 0 V, 10 ns after the pulse
    that starts at 5 us. The deck must state it in those words.
    """
    path = os.path.join(run, "run.sp")
    if not os.path.isfile(path):
        fail(f"no deck {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    match = CONDITIONS.match(lines[0]) if lines else None
    if not match:
        fail(f"{path} does not start with the run's conditions")
    if sum(line.strip() == STRESS_END for line in lines) != 1:
        fail(f"{path} does not state its stress end once as '{STRESS_END}'")
    tpulse = last_param(lines, PULSE, path, "tpulse")
    rsup = last_param(lines, SUPPLY_RESISTOR, path, "rsup")
    t_end = 5e-6 + tpulse + 10e-9
    return match.group(1), float(match.group(2)), float(match.group(3)), tpulse, t_end, rsup


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the testmode bench's folder under signoff's spec/")
    parser.add_argument("--temp", type=float, default=27, help="temperature of the run to draw")
    parser.add_argument("--out", required=True)
    parser.add_argument("--netlist", default="extracted", help="words for the title")
    args = parser.parse_args()
    if not os.path.isdir(args.spec):
        fail(f"no folder {args.spec}")

    # figures of every run
    runs = []
    for name in sorted(os.listdir(args.spec)):
        run = os.path.join(args.spec, name)
        process, vdd, temp, tpulse, t_end, rsup = read_deck(run)
        figures = read_figures(run)
        for figure in ("t_release_us", "i_sink_ma", "g1_test_v", "gate_falls", "trig_after_v"):
            if not figures.get(figure):
                fail(f"{run} printed no {figure}")
        # The deck prints t_release_us a second time when the sink is too
        # weak, and that second value is the one it means.
        runs.append(dict(run=run, process=process, vdd=vdd, temp=temp, tpulse=tpulse, t_end=t_end,
                         rsup=rsup,
                         **{figure: values[-1] for figure, values in figures.items()}))
    runs.sort(key=lambda entry: (entry["tpulse"], entry["temp"]))
    drawn = [entry for entry in runs if entry["temp"] == args.temp]
    if len(drawn) != 1:
        fail(f"{len(drawn)} runs in {args.spec} at {args.temp:g} C, not one")

    # table
    print(f"Test pulse and release ({args.netlist})")
    print(f"{'process':8s} {'vdd (V)':>8s} {'temp (C)':>9s} {'rsup':>5s} {'tpulse (us)':>11s} "
          f"{'i_sink_ma':>10s} "
          f"{'t_release_us':>13s} {'g1_test_v':>10s} {'gate_falls':>11s} {'trig_after_v':>13s}")
    for entry in runs:
        print(f"{entry['process']:8s} {entry['vdd']:8.2f} {entry['temp']:9.0f} {entry['rsup']:5g} "
              f"{entry['tpulse'] * 1e6:11g} "
              f"{entry['i_sink_ma']:10.2f} {entry['t_release_us']:13.3f} {entry['g1_test_v']:10.3f} "
              f"{entry['gate_falls']:11.0f} {entry['trig_after_v']:13.4f}")

    entry = drawn[0]
    process, vdd, temp, rsup = entry["process"], entry["vdd"], entry["temp"], entry["rsup"]
    tpulse = entry["tpulse"]
    t_end, t_release = entry["t_end"], entry["t_release_us"]
    t_released = t_end + t_release * 1e-6

    # plot
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = read_wave(os.path.join(entry["run"], "testmode_wave.txt"), 5)
    time_us = data[:, 0] * 1e6
    plot, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    axes[0].plot(time_us, data[:, 1], label="VDD")
    axes[0].plot(time_us, data[:, 2], label="GATE")
    axes[0].plot(time_us, data[:, 4], "--", label="TM")
    axes[0].set_ylabel("V")
    axes[0].set_title(f"sevrail, {tpulse * 1e6:g} us test pulse on TM and release ({args.netlist})\n"
                      f"{process}, {vdd:g} V through {rsup:g} ohm, {temp:g} C", fontsize=9)
    axes[0].legend(fontsize=7, loc="center right")

    # Currents under 1 pA are drawn at 1 pA, so the log scale keeps the idle rail.
    axes[1].semilogy(time_us, np.maximum(np.abs(data[:, 3]), 1e-12), color="C3",
                     label="supply current")
    axes[1].axhline(I_RELEASE, color="grey", linestyle=":", linewidth=1)
    axes[1].text(time_us[-1], I_RELEASE, "10 uA ", ha="right", va="bottom", fontsize=7, color="grey")
    axes[1].set_ylabel("supply current (A)")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=7, loc="upper right")

    for axis in axes:
        axis.axvline(t_end * 1e6, color="grey", linestyle="-.", linewidth=0.8)
        axis.axvline(t_released * 1e6, color="C3", linestyle="-.", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    axes[1].annotate(f"t_release {t_release:.2f} us", (t_released * 1e6, 1e-3),
                     textcoords="offset points", xytext=(4, 0), fontsize=7, color="C3")
    axes[1].set_xlim(4.0, time_us[-1])
    plot.tight_layout()
    plot.savefig(args.out, dpi=100)
    print(f"plot written to {args.out}")


if __name__ == "__main__":
    main()
