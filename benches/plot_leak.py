#!/usr/bin/env python3
# ==========================================================================
# plot_leak.py : standby leakage against temperature
# ==========================================================================
"""Plot i_leak_na from a leak sweep over temperature at each corner.

usage: python3 benches/plot_leak.py SPEC_DIR --corners tt,slow,fast
           --temps=-40,0,27,50,85,105 --out FILE.png
"""

import argparse

from plot_runs import fail, read_figures, read_conditions, find_runs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the bench's folder under signoff's spec/")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--temps", default="-40,0,27,50,85,105")
    parser.add_argument("--out", required=True)
    parser.add_argument("--netlist", default="extracted", help="words for the title")
    args = parser.parse_args()
    temps = args.temps.split(",")

    # one current a corner and temperature
    curves = []
    for corner in args.corners.split(","):
        runs = find_runs(args.spec, f"{corner}_temp_", 2)
        currents = []
        supplies = set()
        for temp in temps:
            run = runs.get(float(temp))
            if run is None:
                fail(f"no run of {corner} at {temp} C in {args.spec}")
            process, vdd, run_temp = read_conditions(run)
            values = read_figures(run).get("i_leak_na")
            if not values or len(values) != 1:
                fail(f"{run} printed i_leak_na {len(values or [])} times, not once")
            if not values[0] > 0:
                fail(f"{run}: i_leak_na = {values[0]} cannot go on a log scale")
            currents.append(values[0])
            supplies.add(vdd)
        if len(supplies) != 1:
            fail(f"{corner} ran at more than one supply: {sorted(supplies)}")
        curves.append((corner, process, supplies.pop(), currents))

    # table
    print(f"Standby leakage i_leak_na (nA) at each corner's own supply ({args.netlist})")
    print(f"{'corner':14s}" + "".join(f"{temp + ' C':>11s}" for temp in temps))
    for corner, process, vdd, currents in curves:
        name = f"{corner} ({vdd:g} V)"
        print(f"{name:14s}" + "".join(f"{current:11.4g}" for current in currents))

    # plot
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot, axis = plt.subplots(figsize=(6, 4))
    degrees = [float(temp) for temp in temps]
    for index, (corner, process, vdd, currents) in enumerate(curves):
        axis.semilogy(degrees, currents, "o-", color=f"C{index}", markersize=4,
                      label=f"{corner} ({process}, {vdd:g} V)")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("supply current (nA)")
    axis.set_title(f"sevrail, standby leakage after power-up ({args.netlist})", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    plot.tight_layout()
    plot.savefig(args.out, dpi=100)
    print(f"plot written to {args.out}")


if __name__ == "__main__":
    main()
