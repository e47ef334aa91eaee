import argparse
import sys

import numpy as np

from measure import CLOCK_PERIOD, RecordError, check_clock_span, check_reset_release, read_record, run_cli

FIRST_CLOCK = 65
LAST_CLOCK = 384
TARGET_MEAN = 0.5


# Clock k (k = 1, 2, ...) starts at the rising CLK edge t0 + (k - 1) * period, where t0 is the
# first rising edge after RST_N is released. The combiner registers the word of clock k at edge
# k + 1, so it is read in the middle of clock k + 1.
def dout_sample_times(t0, period, clocks):
    return t0 + np.asarray(clocks) * period + 0.5 * period


def combined_output(record, t0, period, vdd, first=FIRST_CLOCK, last=LAST_CLOCK):
    """V = 2 * DOUT - 3 for clocks first to last."""
    clocks = np.arange(first, last + 1)
    times = dout_sample_times(t0, period, clocks)
    check_clock_span(record, t0, period, first, last, times[0], times[-1])
    word = 2 * record.logic_at("dout1", times, vdd) + record.logic_at("dout0", times, vdd)
    return 2 * word - 3


def mean_error_pct(values):
    """Error of the mean in percent of the 2 Vref full-scale range (V spans -2 to 2 for -Vref to Vref)."""
    return abs(float(np.mean(values)) - TARGET_MEAN) / 2 * 100


def supply_column(record, name=None):
    if name is not None:
        record.column(name)
        return name
    currents = [column for column in record.names if column.startswith("i(") or column.endswith("#branch")]
    if len(currents) > 1:
        raise RecordError(f"{record.path}: several current columns {currents}, choose one with --supply")
    return currents[0] if currents else None


def mean_current(record, column, start, stop):
    """Time average over [start, stop], exact for the piecewise-linear record."""
    if start < record.time[0] or stop > record.time[-1]:
        raise RecordError(f"{record.path}: the power window is not inside the record")
    inside = (record.time > start) & (record.time < stop)
    times = np.concatenate(([start], record.time[inside], [stop]))
    current = np.interp(times, record.time, record.column(column))
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times)) / (stop - start))


# MODEL AGAINST TRANSISTORS
# The model runs at the same corner and sample from its own parameter decks, on the same DC
# level and window, and the gap between the two means is in percent of the full-scale range.
def model_gap_pct(transistor_mean, directory):
    from measure import blockparams, model

    params = blockparams.run_parameter_deck(directory)
    try:
        model_mean = model.model_dc_mean(params, level=TARGET_MEAN, first=FIRST_CLOCK, last=LAST_CLOCK)
    except model.ModelError as failure:
        raise RecordError(f"model: {failure}") from failure
    return {"model_mean": model_mean, "model_gap_pct": abs(model_mean - transistor_mean) / 2 * 100}


def measure(path, t0, vdd, period=CLOCK_PERIOD, supply=None, model_directory=None):
    record = read_record(path)
    check_reset_release(record, t0, period, vdd)
    values = combined_output(record, t0, period, vdd)
    figures = {"mean_error_pct": mean_error_pct(values)}
    if model_directory is not None:
        figures["transistor_mean"] = float(np.mean(values))
        figures.update(model_gap_pct(figures["transistor_mean"], model_directory))

    # Power over clocks 65 to 384. The sign of a source current depends on how the source is
    # connected, so the magnitude of the mean is taken.
    column = supply_column(record, supply)
    if column is not None:
        start = t0 + (FIRST_CLOCK - 1) * period
        stop = t0 + LAST_CLOCK * period
        figures["power_mw"] = vdd * abs(mean_current(record, column, start, stop)) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.topdc", description="Half-scale DC mean and supply power from a top_dc record.")
    parser.add_argument("file", help="wrdata record with time, dout1, dout0 and optionally a supply current")
    parser.add_argument("--t0", type=float, required=True, help="first rising CLK edge after RST_N release, s")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage, V")
    parser.add_argument("--period", type=float, default=CLOCK_PERIOD, help="clock period, s")
    parser.add_argument("--supply", help="supply current column, e.g. i(vsupply)")
    parser.add_argument("--model", metavar="DIR", help="run the model's parameter decks and the model in DIR, "
                        "and print its gap to the transistors")
    args = parser.parse_args(argv)
    return run_cli("topdc", lambda: measure(args.file, args.t0, args.vdd, args.period, args.supply, args.model))


if __name__ == "__main__":
    sys.exit(main())
