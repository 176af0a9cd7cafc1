#!/usr/bin/env python3
# ==========================================================================
# plot_hbm.py : HBM rail, gate and thyristor state plot
# ==========================================================================
"""Plot the waveforms that benches/hbm.sp writes into its run folders.

usage: python3 benches/plot_hbm.py RUN_DIR [RUN_DIR ...] --out FILE.png
"""

import argparse
import os
import sys

import numpy as np


def read_wave(path):
    """Columns of a single-scale wrdata file: time, VDD, GATE, G1."""
    if not os.path.isfile(path):
        sys.exit(f"plot_hbm: no waveform file {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 10:
        sys.exit(f"plot_hbm: {path} does not hold time and three signals")
    return data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--netlist", default="extracted", help="words for the title")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for index, run in enumerate(args.runs):
        data = read_wave(os.path.join(run, "hbm_wave.txt"))
        label = os.path.basename(os.path.normpath(run))
        color = f"C{index}"
        time_us = (data[:, 0] - 5e-6) * 1e6
        axes[0].plot(time_us, data[:, 1], color=color, label=f"VDD, {label}")
        axes[0].plot(time_us, data[:, 2], "--", color=color, label=f"GATE, {label}")
        axes[1].plot(time_us, data[:, 3], color=color, label=f"G1, {label}")

    axes[0].set_ylabel("V")
    axes[0].set_title(f"sevrail, 1.5 kV HBM on VDD ({args.netlist})")
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("thyristor state G1 (V)")
    axes[1].legend(fontsize=7)
    axes[1].set_xlabel("time from the HBM step (us)")
    axes[1].set_xlim(-0.1, 3.0)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"plot written to {args.out}")


if __name__ == "__main__":
    main()
