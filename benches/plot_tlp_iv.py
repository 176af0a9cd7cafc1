#!/usr/bin/env python3
# ==========================================================================
# plot_tlp_iv.py : TLP I-V of the whole clamp
# ==========================================================================
"""Plot the TLP I-V that benches/tlp_iv.sp prints in each corner's run.

usage: python3 benches/plot_tlp_iv.py SPEC_DIR --corners tt,slow,fast --out FILE.png
"""

import argparse
import os

import numpy as np

from plot_runs import fail, read_figures, read_conditions, figure

LEVELS = ("0p1a", "0p25a", "0p5a", "0p75a", "1a", "1p5a", "2a", "2p5a")
FIT_LEVELS = ("1a", "1p5a", "2a", "2p5a")
V_MARK = 3.3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the bench's folder under signoff's spec/")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--out", required=True)
    parser.add_argument("--netlist", default="extracted", help="words for the title")
    args = parser.parse_args()

    # figures of every corner
    curves = []
    for corner in args.corners.split(","):
        run = os.path.join(args.spec, corner)
        figures = read_figures(run)
        process, vdd, temp = read_conditions(run)
        volts = np.array([figure(figures, f"v_tlp_{level}_v", run) for level in LEVELS])
        amps = np.array([figure(figures, f"i_tlp_{level}_a", run) for level in LEVELS])
        if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(amps)):
            fail(f"{run} printed a value that is not a number")
        if np.any(np.diff(volts) <= 0) or np.any(np.diff(amps) <= 0):
            fail(f"{run}: voltage and current do not rise with the level")

        # current at the mark, no extrapolation
        if not volts[0] <= V_MARK <= volts[-1]:
            fail(f"{run}: {V_MARK} V lies outside {volts[0]:.3f} to {volts[-1]:.3f} V")
        i_mark = float(np.interp(V_MARK, volts, amps))

        # on-resistance over the upper levels
        upper = [LEVELS.index(level) for level in FIT_LEVELS]
        r_on, v_zero = np.polyfit(amps[upper], volts[upper], 1)

        curves.append((corner, process, vdd, temp, volts, amps, i_mark, r_on, v_zero))

    # table
    print(f"TLP I-V, 100 ns, mean over 70 to 90 ns, powered at the corner supply ({args.netlist})")
    print(f"{'corner':8s} {'vdd (V)':>8s} {'temp (C)':>9s} {'level':>6s} {'v_tlp (V)':>10s} {'i_tlp (A)':>10s}")
    for corner, process, vdd, temp, volts, amps, *_ in curves:
        for level, volt, amp in zip(LEVELS, volts, amps):
            print(f"{corner:8s} {vdd:8.2f} {temp:9.0f} {level:>6s} {volt:10.4f} {amp:10.4f}")
    print()
    print(f"{'corner':8s} {'vdd (V)':>8s} {'temp (C)':>9s} {'i_at_3p3_a':>11s} {'r_on_ohm':>9s} {'v0_v':>7s}")
    for corner, process, vdd, temp, volts, amps, i_mark, r_on, v_zero in curves:
        print(f"{corner:8s} {vdd:8.2f} {temp:9.0f} {i_mark:11.3f} {r_on:9.3f} {v_zero:7.3f}")
    print(f"r_on_ohm and v0_v: line V = v0 + r_on*I through the levels {', '.join(FIT_LEVELS)}")

    # plot
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot, axis = plt.subplots(figsize=(6, 4))
    for index, (corner, process, vdd, temp, volts, amps, i_mark, r_on, v_zero) in enumerate(curves):
        color = f"C{index}"
        axis.plot(volts, amps, "os^"[index % 3] + "-", color=color, markersize=4,
                  fillstyle="none" if index else "full",
                  label=f"{corner} ({process}, {vdd:g} V, {temp:g} C): "
                        f"{i_mark:.2f} A at {V_MARK:g} V, R_on {r_on:.2f} ohm")
        axis.plot([V_MARK], [i_mark], "x", color=color, markersize=8)
    axis.axvline(V_MARK, color="grey", linestyle="--", linewidth=1)
    axis.text(V_MARK, 0.05, f" {V_MARK:g} V", color="grey", fontsize=8)
    axis.set_xlabel("rail voltage V(VDD), mean over 70 to 90 ns (V)")
    axis.set_ylabel("TLP current (A)")
    axis.set_title(f"sevrail, 100 ns TLP on the powered rail ({args.netlist})", fontsize=10)
    axis.set_xlim(1.0, None)
    axis.set_ylim(0, None)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    plot.text(0.01, 0.01, "The kit's models carry no snapback or breakdown, "
              "so the curve is an estimate at high current.", fontsize=7, color="dimgrey")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    plot.savefig(args.out, dpi=100)
    print(f"plot written to {args.out}")


if __name__ == "__main__":
    main()
