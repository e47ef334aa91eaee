import math
import sys
from pathlib import Path

import numpy as np

from measure import RecordError, blockparams, model

VREF = 0.5
LEVELS = "model_seq_levels.txt"
TRACE = "model_seq_trace.txt"
WORDS = "model_seq_words.txt"
TRACE_FIELDS = ("clock", "u", "y1", "v1", "y2", "v2")
FIGURES = ("model_stage2_gain", "stage2_gain_gap_pct")


# INPUT
# Cs1 takes the input at the end of p1, where measure.topseq reads it: t[n] + period / 2.
def input_levels(record, t0, period, clocks):
    times = t0 + (np.arange(1, clocks + 1) - 0.5) * period
    return record.value_at("inp", times) - record.value_at("inn", times)


def write_levels(path, levels):
    Path(path).write_text("".join(f"{level:.9e}\n" for level in levels))
    return path


# TRACE
def read_trace(path, clocks):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != list(TRACE_FIELDS):
        raise RecordError(f"{path}: the header is not '{' '.join(TRACE_FIELDS)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(row) != len(TRACE_FIELDS) or not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number}: unreadable line '{line.strip()}'")
        rows.append(row)
    data = np.array(rows).reshape(-1, len(TRACE_FIELDS))
    if len(data) != clocks or not np.array_equal(data[:, 0], np.arange(1, clocks + 1)):
        raise RecordError(f"{path}: {len(data)} clocks where clocks 1 to {clocks} are expected")
    trace = dict(zip(TRACE_FIELDS, data.T))
    for name in ("v1", "v2"):
        if not np.all(np.abs(trace[name]) == 1):
            raise RecordError(f"{path}: {name} is not a decision of +1 or -1")
    return trace


# The samples carry what measure.topseq.sample_clocks gives its stage fits, u in full scales.
def model_samples(trace, first, last):
    if first < 1 or last > len(trace["clock"]) or last - first < 4:
        raise RecordError(f"clocks {first} to {last} are not inside the model's {len(trace['clock'])}")
    window = slice(first - 1, last)
    samples = {name: trace[name][window] for name in TRACE_FIELDS}
    samples["u"] = samples["u"] / VREF
    samples["v1"] = samples["v1"].astype(int)
    samples["v2"] = samples["v2"].astype(int)
    return samples


def run_model(params, levels, directory, first, last):
    directory = Path(directory)
    program = model.compile_model(directory)
    clocks = len(levels) - 1
    model.run_record(program, params, directory / WORDS, 1, clocks,
                     levels=write_levels(directory / LEVELS, levels), trace=directory / TRACE)
    return model_samples(read_trace(directory / TRACE, clocks + 1), first, last)


# MODEL AGAINST TRANSISTORS
# The model runs on top_seq's own input from the charge deck of the same corner and sample,
# without noise, since the transistors are silent in transient. Its record is fitted by the same
# function as the transistors' (fits, measure.topseq.stage_fits). A failed deck, run or fit, or
# a transistor gain that is not positive, gives nan for both figures.
def stage2_gain_gap(record, t0, period, first, last, transistor_gain, fits, directory):
    try:
        params = dict(blockparams.run_charge_deck(directory), noise1_uv=0.0, noise2_uv=0.0)
        levels = input_levels(record, t0, period, last + 1)
        gain = float(fits(run_model(params, levels, directory, first, last))["stage2_gain"])
    except (RecordError, model.ModelError) as failure:
        print(f"topseq: model: {failure}; {' and '.join(FIGURES)} are nan", file=sys.stderr)
        return dict.fromkeys(FIGURES, math.nan)
    if not transistor_gain > 0:
        print(f"topseq: the transistors' stage2_gain is {transistor_gain}; stage2_gain_gap_pct is nan",
              file=sys.stderr)
        return {"model_stage2_gain": gain, "stage2_gain_gap_pct": math.nan}
    return {"model_stage2_gain": gain, "stage2_gain_gap_pct": 100 * abs(gain - transistor_gain) / transistor_gain}
