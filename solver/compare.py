import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure import CLOCK_PERIOD, read_record
from measure.topdc import mean_current

COUNTERS = {
    "points": r"Accepted timepoints\s*=\s*(\d+)",
    "rejected": r"Rejected timepoints\s*=\s*(\d+)",
    "iterations": r"Transient iterations\s*=\s*(\d+)",
    "cpu_s": r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)",
}


def counters(log):
    text = Path(log).read_text(errors="replace")
    found = {}
    for name, pattern in COUNTERS.items():
        match = re.findall(pattern, text)
        if not match:
            raise SystemExit(f"{log}: no '{name}' in the log, so rusage did not run")
        found[name] = float(match[-1])
    if "Reducing trtol" in text:
        found["trtol"] = 1
    else:
        found["trtol"] = 7
    return found


def decisions(record, t0, period, vdd, clocks):
    start = t0 + (np.arange(1, clocks + 1) - 1) * period
    found = {
        "dout": 2 * record.logic_at("dout1", start[1:] + 0.5 * period, vdd)
        + record.logic_at("dout0", start[1:] + 0.5 * period, vdd),
    }
    if record.has("v1") and record.has("v2"):
        found["v1"] = record.logic_at("v1", start + 0.5 * period, vdd)
        found["v2"] = record.logic_at("v2", start + period - 2e-9, vdd)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare two top_dc64 runs over their shared clocks.")
    parser.add_argument("reference", help="run folder of the reference settings")
    parser.add_argument("other", help="run folder of the settings under test")
    parser.add_argument("--t0", type=float, default=1e-6)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--clocks", type=int, default=64)
    parser.add_argument("--record", default="top_dc64.dat", help="wrdata file in each run folder")
    args = parser.parse_args(argv)

    period = CLOCK_PERIOD
    runs = []
    for folder in (args.reference, args.other):
        record = read_record(Path(folder) / args.record)
        figures = counters(Path(folder) / "run.log")
        periods = record.time[-1] / period
        figures["points_per_clock"] = figures["points"] / periods
        figures["iterations_per_point"] = figures["iterations"] / figures["points"]
        figures["current_ua"] = -1e6 * mean_current(record, "isupply", args.t0, args.t0 + args.clocks * period)
        figures.update(decisions(record, args.t0, period, args.vdd, args.clocks))
        runs.append(figures)

    reference, other = runs
    for name in ("points_per_clock", "iterations_per_point", "rejected", "cpu_s", "trtol", "current_ua"):
        print(f"{name:<22} {reference[name]:>12.5g} {other[name]:>12.5g}")
    print(f"{'current difference %':<22} {100 * (other['current_ua'] / reference['current_ua'] - 1):>12.4f}")
    for name in ("v1", "v2", "dout"):
        if name not in reference or name not in other:
            continue
        differ = np.flatnonzero(reference[name] != other[name])
        first = f", first at clock {differ[0] + 1}" if differ.size else ""
        print(f"{name} words that differ: {differ.size} of {reference[name].size}{first}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
