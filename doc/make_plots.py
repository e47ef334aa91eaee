import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import CLOCK_PERIOD, read_record

SIM_RUNS = Path("build/signoff/biome_cascade.sim.top_seq/spec/top_seq")


def top_seq_plot(runs, corner, out, netlist, run):
    record = read_record(str(runs / corner / "top_seq.dat"))
    t0 = 1e-6
    time = (record.time - t0) / CLOCK_PERIOD + 1
    keep = (time > 0) & (time < 66)
    y1 = record.column("y1p") - record.column("y1n")
    y2 = record.column("y2p") - record.column("y2n")
    vin = record.column("inp") - record.column("inn")

    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    axes[0].plot(time[keep], vin[keep], label="vin", color="0.5")
    axes[0].plot(time[keep], y1[keep], label="y1")
    axes[0].set_ylabel("V, differential")
    axes[0].legend(loc="upper left", fontsize=8)
    axes[1].plot(time[keep], y2[keep], label="y2", color="C1")
    axes[1].set_ylabel("V, differential")
    axes[1].set_xlabel("clock")
    for axis in axes:
        axis.axvspan(17, 65, color="0.93", zorder=0)
    axes[1].legend(loc="upper left", fontsize=8)
    figure.suptitle(
        f"Integrator outputs over a slow input ramp (judged clocks shaded), {netlist}, {corner}\n"
        f"run: {run}; drawn by doc/make_plots.py",
        fontsize=8,
    )
    figure.tight_layout()
    caption = (f"Differential outputs of both integrators in top_seq at {corner}, {netlist}, over the slow input "
               f"ramp, with the judged clocks 17 to 64 shaded and TEST high for the last eight. Run: {run}. "
               "Drawn by doc/make_plots.py.")
    figure.savefig(out, dpi=100, metadata={"Title": "Integrator outputs over a slow input ramp", "Description": caption})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the runs in build/signoff.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", type=Path, default=SIM_RUNS, help="folder of the top_seq corner runs")
    parser.add_argument("--netlist", default="integ1 extracted", help="what was simulated, as the title names it")
    parser.add_argument("--run", default="signoff sim signoff/biome_cascade.toml top_seq", help="the run, as the title names it")
    args = parser.parse_args(argv)
    top_seq_plot(args.runs, args.corner, Path("doc") / f"top_seq_{args.corner}.png", args.netlist, args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
