import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.model import (NOISE_SEED, PARAMETERS, SIGNAL_BIN, STARTUP_CLOCKS, ModelError, check_parameters,
                           compile_model, run_record)
from measure.sndr import BAND_HZ, CLOCK_HZ, RECORD_CLOCKS, SpectrumError, power_spectrum, read_words, sndr

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path("build/signoff/biome_cascade/spec/model")
WORK = Path("build/model_plots")

SPECTRUM_LEVEL = -6.0
LEVELS = tuple(float(level) for level in range(-60, 1, 3))
LEVEL_CORNERS = ("tt", "ss_cold")
RATIO_ERRORS = tuple(round(0.01 * step, 2) for step in range(-5, 6))
FULL_SCALE_POWER = 0.5  # a full-scale sine has amplitude 1 in units of V = 2 DOUT - 3
SNDR_ROW_DB = 60.0
DPI = 100


class PlotError(Exception):
    pass


# BLOCK PARAMETERS
def read_parameters(path):
    """The twelve block parameters that the model bench printed as `name = value`."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match[1] not in PARAMETERS:
            continue
        name, text = match[1], match[2]
        if name in values:
            raise PlotError(f"{path}:{number}: {name} is printed twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise PlotError(f"{path}:{number}: {name} = '{text}' is not a number") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise PlotError(f"{path}: no figure for {', '.join(missing)}")
    try:
        return check_parameters(values)
    except ModelError as error:
        raise PlotError(f"{path}: {error}") from None


def corner_parameters(runs, corner):
    return read_parameters(Path(runs) / corner / "command.log")


def cancellation_ratio(params):
    return params["a1"] * params["cs2_gain"] / params["cf2_gain"]


# cs2_gain is scaled so that a1 Cs2/Cf2 lands on 1 + error, whatever the corner's own ratio.
def with_ratio_error(params, error):
    return dict(params, cs2_gain=params["cs2_gain"] * (1 + error) / cancellation_ratio(params))


def with_cd2_error(params, error):
    return dict(params, cd2_gain=params["cd2_gain"] * (1 + error))


# RECORDS
class Records:
    """65536-clock sine records of the model, each parameter set and level run once."""

    def __init__(self, work, jobs):
        self.work = Path(work)
        self.jobs = jobs
        self.wanted = {}
        self.results = {}

    def want(self, params, dbfs):
        key = (tuple(params[name] for name in PARAMETERS), float(dbfs))
        self.wanted.setdefault(key, (params, float(dbfs)))
        return key

    def run(self):
        self.work.mkdir(parents=True, exist_ok=True)
        program = compile_model(self.work)
        keys = [key for key in self.wanted if key not in self.results]

        def record(numbered):
            number, key = numbered
            params, dbfs = self.wanted[key]
            path = self.work / f"record_{number}.txt"
            run_record(program, params, path, STARTUP_CLOCKS + 1, RECORD_CLOCKS, dbfs=dbfs)
            values = read_words(path, RECORD_CLOCKS)
            try:
                return key, values, sndr(values, SIGNAL_BIN).sndr_db, None
            except SpectrumError as error:
                return key, values, None, str(error)

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for key, values, sndr_db, failure in pool.map(record, enumerate(keys)):
                self.results[key] = (values, sndr_db, failure)

    def sndr_db(self, key):
        return self.results[key][1]

    def failure(self, key):
        return self.results[key][2]

    def values(self, key):
        return self.results[key][0]


# PLOTS
def save(figure, path, title, caption, run):
    caption += f" Block parameters from {run}. Drawn by doc/model_plots.py."
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Title": title.replace("\n", " "), "Description": caption})
    plt.close(figure)


def failed_points(records, keys, xs):
    return [(x, records.failure(key)) for key, x in zip(keys, xs) if records.sndr_db(key) is None]


def spectrum_plot(records, key, run, path):
    values = records.values(key)
    power = power_spectrum(values) / FULL_SCALE_POWER
    frequency = np.arange(power.size) * CLOCK_HZ / values.size
    keep = frequency > 0

    figure, axis = plt.subplots(figsize=(7, 3.8))
    axis.semilogx(frequency[keep], 10 * np.log10(np.maximum(power[keep], 1e-20)), linewidth=0.4)
    axis.axvline(BAND_HZ, color="C3", linestyle="--", linewidth=0.8, label="band edge, 125 kHz")
    axis.set_xlim(frequency[1], CLOCK_HZ / 2)
    axis.set_ylim(-180, 5)
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("power per bin, dBFS")
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(loc="lower right", fontsize=8)
    sndr_db = records.sndr_db(key)
    figure_text = "no SNDR" if sndr_db is None else f"SNDR {sndr_db:.2f} dB"
    title = (f"Output spectrum at {SPECTRUM_LEVEL:g} dBFS, {figure_text} (model, tt, {RECORD_CLOCKS} clocks, "
             f"Blackman-Harris)\nblock parameters from: {run}")
    caption = (f"Output spectrum of the model at {SPECTRUM_LEVEL:g} dBFS, tt, {RECORD_CLOCKS} clocks under a "
               f"four-term Blackman-Harris window, {figure_text}.")
    save(figure, path, title, caption, run)
    return sndr_db


def level_plot(records, keys, run, path):
    figure, axis = plt.subplots(figsize=(7, 3.8))
    failures = []
    for corner, corner_keys in keys.items():
        points = [(level, records.sndr_db(key)) for level, key in zip(LEVELS, corner_keys)]
        axis.plot([level for level, value in points if value is not None],
                  [value for level, value in points if value is not None], marker="o", markersize=3, label=corner)
        failures += [f"{corner} at {level:g} dBFS: {reason}"
                     for level, reason in failed_points(records, corner_keys, LEVELS)]
    axis.axvline(SPECTRUM_LEVEL, color="0.6", linestyle=":", linewidth=0.8)
    axis.axhline(SNDR_ROW_DB, color="C3", linestyle="--", linewidth=0.8, label="sndr row at -6 dBFS, 60 dB")
    axis.set_xlabel("input level, dBFS")
    axis.set_ylabel("SNDR over 125 kHz, dB")
    axis.set_xticks(np.arange(-60, 1, 6))
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", fontsize=8)
    title = f"SNDR against input level (model, {' and '.join(keys)})\nblock parameters from: {run}"
    caption = (f"SNDR of the model against input level, {LEVELS[0]:g} to {LEVELS[-1]:g} dBFS in steps of 3 dB, "
               f"{' and '.join(keys)}, one {RECORD_CLOCKS}-clock record a point.")
    caption += failure_text(failures)
    save(figure, path, title, caption, run)
    return failures


def ratio_plot(records, cs2_keys, cd2_keys, measured_error, run, path):
    percent = [100 * error for error in RATIO_ERRORS]
    figure, axis = plt.subplots(figsize=(7, 3.8))
    failures = []
    for keys, label in ((cs2_keys, "cs2_gain scaled: error of a1 Cs2/Cf2 from 1"),
                        (cd2_keys, "cd2_gain scaled alone: error of cd2_gain from tt")):
        points = [(x, records.sndr_db(key)) for x, key in zip(percent, keys)]
        axis.plot([x for x, value in points if value is not None], [value for x, value in points if value is not None],
                  marker="o", markersize=3, label=label)
        failures += [f"{label.split(':')[0]} at {x:+g}%: {reason}" for x, reason in failed_points(records, keys, percent)]
    axis.axvline(100 * measured_error, color="0.6", linestyle=":", linewidth=0.8,
                 label=f"tt as measured, a1 Cs2/Cf2 = {1 + measured_error:.4f}")
    axis.axhline(SNDR_ROW_DB, color="C3", linestyle="--", linewidth=0.8, label="sndr row, 60 dB")
    axis.set_xlabel("ratio error, %")
    axis.set_ylabel("SNDR at -6 dBFS, dB")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower center", fontsize=7)
    title = f"SNDR at {SPECTRUM_LEVEL:g} dBFS against the stage-2 charge ratios (model, tt)\nblock parameters from: {run}"
    caption = (f"SNDR of the model at {SPECTRUM_LEVEL:g} dBFS, tt, against the "
               f"error of a1 Cs2/Cf2 from 1 ({100 * RATIO_ERRORS[0]:g}% to {100 * RATIO_ERRORS[-1]:+g}%, cs2_gain scaled), "
               f"which leaks first-order shaped E1, and against an error of cd2_gain alone. Each point is one "
               f"{RECORD_CLOCKS}-clock record at noise seed {NOISE_SEED}, so points scatter by a few tenths of a dB.")
    caption += failure_text(failures)
    save(figure, path, title, caption, run)
    return failures


def failure_text(failures):
    if not failures:
        return ""
    return " No SNDR for " + "; ".join(failures) + "."


def point_text(records, key):
    value = records.sndr_db(key)
    return f"{value:.2f} dB" if value is not None else f"failed, {records.failure(key)}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m doc.model_plots",
        description="Draw the model's spectrum and SNDR sweeps from the block parameters that a run of the model "
                    "bench printed.",
    )
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="folder of the model bench's corner folders (default %(default)s)")
    parser.add_argument("--run", required=True, help="the run that printed the parameters, as the titles name it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNG files")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the model records (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=2, help="Icarus runs at once")
    args = parser.parse_args(argv)

    try:
        params = {corner: corner_parameters(args.runs, corner) for corner in LEVEL_CORNERS}
    except PlotError as error:
        print(f"model_plots: error: {error}", file=sys.stderr)
        return 1

    records = Records(args.work, max(1, args.jobs))
    level_keys = {corner: [records.want(params[corner], level) for level in LEVELS] for corner in LEVEL_CORNERS}
    spectrum_key = records.want(params["tt"], SPECTRUM_LEVEL)
    cs2_keys = [records.want(with_ratio_error(params["tt"], error), SPECTRUM_LEVEL) for error in RATIO_ERRORS]
    cd2_keys = [records.want(with_cd2_error(params["tt"], error), SPECTRUM_LEVEL) for error in RATIO_ERRORS]
    try:
        records.run()
    except (ModelError, SpectrumError) as error:
        print(f"model_plots: error: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    sndr_db = spectrum_plot(records, spectrum_key, args.run, args.out / "model_spectrum_tt.png")
    failures = level_plot(records, level_keys, args.run, args.out / "model_sndr_level.png")
    failures += ratio_plot(records, cs2_keys, cd2_keys, cancellation_ratio(params["tt"]) - 1, args.run,
                           args.out / "model_sndr_ratio.png")

    print(f"spectrum_sndr_db = {sndr_db:.6g}" if sndr_db is not None else "spectrum_sndr_db = failed")
    for corner, keys in level_keys.items():
        for level, key in zip(LEVELS, keys):
            print(f"{corner} {level:g} dBFS: {point_text(records, key)}")
    for name, keys in (("cs2_gain", cs2_keys), ("cd2_gain", cd2_keys)):
        for error, key in zip(RATIO_ERRORS, keys):
            print(f"{name} {100 * error:+g}%: {point_text(records, key)}")
    if sndr_db is None or failures:
        print("model_plots: error: some points have no SNDR (named in the captions)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
