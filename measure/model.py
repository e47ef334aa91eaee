import argparse
import importlib
import math
import os
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from measure import PARAMETERS
from measure.sndr import RECORD_CLOCKS, SpectrumError, read_words, sndr

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("benches/model_record.sv", "rtl/mash_model.sv", "rtl/combiner.sv")
PROGRAM = "mash_model.vvp"

# 200 dB stands for an ideal OTA.
IDEAL = {
    "a1": 0.4,
    "gain1_small_db": 200.0,
    "gain1_full_db": 200.0,
    "settle1_err": 0.0,
    "hold1_step_mv": 0.0,
    "cs2_gain": 0.625,
    "cd2_gain": 0.25,
    "cf2_gain": 0.25,
    "gain2_small_db": 200.0,
    "gain2_full_db": 200.0,
    "settle2_err": 0.0,
    "noise1_uv": 0.0,
    "noise2_uv": 0.0,
}

SIGNAL_BIN = 61
STARTUP_CLOCKS = 16
NOISE_SEED = 1
SINE_LEVELS = {"sndr_db": -6.0, "sndr_m3_db": -3.0}
TEST_LEVEL = -6.0


class ModelError(Exception):
    pass


# PARAMETERS
def check_parameters(params):
    missing = [name for name in PARAMETERS if name not in params]
    extra = sorted(set(params) - set(PARAMETERS))
    if missing or extra:
        raise ModelError(f"block parameters: missing {missing}, unknown {extra}")
    checked = {}
    for name in PARAMETERS:
        try:
            value = float(params[name])
        except (TypeError, ValueError):
            raise ModelError(f"block parameter {name} = {params[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"block parameter {name} = {value} is not finite")
        checked[name] = value
    for name in ("a1", "cs2_gain", "cd2_gain", "cf2_gain"):
        if checked[name] <= 0:
            raise ModelError(f"block parameter {name} = {checked[name]} must be positive")
    for name in ("settle1_err", "settle2_err"):
        if not 0 <= checked[name] < 1:
            raise ModelError(f"block parameter {name} = {checked[name]} must lie in [0, 1)")
    for name in ("noise1_uv", "noise2_uv"):
        if checked[name] < 0:
            raise ModelError(f"block parameter {name} = {checked[name]} must not be negative")
    return checked


# ICARUS
def call(command):
    try:
        return subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"{command[0]} cannot run: {error}") from None


def compile_model(directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    program = directory / PROGRAM
    result = call(["iverilog", "-g2012", "-o", str(program), *(str(ROOT / source) for source in SOURCES)])
    if result.returncode != 0 or not program.is_file():
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return program


# Icarus takes a garbled real plusarg as 0 with only a warning, so anything on stderr fails the run.
# levels is a file of one input level a clock in volts, and trace a file for the states of every clock.
def run_record(program, params, path, first, clocks, test=False, dbfs=None, dc=None, seed=NOISE_SEED,
               levels=None, trace=None):
    params = check_parameters(params)
    arguments = [f"+{name}={value!r}" for name, value in params.items()]
    arguments += [f"+seed={seed}", f"+first={first}", f"+clocks={clocks}", f"+test={int(test)}", f"+out={path}"]
    if levels is not None:
        arguments.append(f"+input_file={levels}")
    elif dc is not None:
        arguments.append(f"+input_dc={float(dc)!r}")
    elif dbfs is not None:
        arguments += [f"+input_dbfs={float(dbfs)!r}", f"+input_bin={SIGNAL_BIN}", f"+input_record={RECORD_CLOCKS}"]
    else:
        raise ModelError("run_record needs a sine level, a DC level or a file of levels")
    if trace is not None:
        Path(trace).unlink(missing_ok=True)
        arguments.append(f"+trace={trace}")

    path = Path(path)
    path.unlink(missing_ok=True)
    result = call(["vvp", "-n", str(program), *arguments])
    if result.returncode != 0 or result.stderr.strip():
        reason = result.stderr.strip() or " ".join(result.stdout.split()[-24:])
        raise ModelError(f"vvp failed (exit {result.returncode}): {reason}")
    if not path.is_file():
        raise ModelError(f"vvp wrote no record {path}")
    return path


def sine_sndr(program, params, directory, dbfs, seed=NOISE_SEED):
    path = Path(directory) / f"sine_{-dbfs:g}dbfs.txt"
    run_record(program, params, path, STARTUP_CLOCKS + 1, RECORD_CLOCKS, dbfs=dbfs, seed=seed)
    return sndr(read_words(path, RECORD_CLOCKS), SIGNAL_BIN)


def capture_test_mode(program, params, directory, seed=NOISE_SEED):
    path = Path(directory) / "test_capture.txt"
    return run_record(program, params, path, STARTUP_CLOCKS + 1, RECORD_CLOCKS, test=True, dbfs=TEST_LEVEL, seed=seed)


# DC MEAN
# Clocks are counted as in measure.topdc: clock 1 starts at the first rising edge after RST_N
# is released, and V is the word of each clock from first to last.
def model_dc_mean(params, level=0.5, first=65, last=384, directory=None):
    if last < first:
        raise ModelError(f"clocks {first} to {last} are no window")
    with tempfile.TemporaryDirectory() as scratch:
        directory = Path(directory or scratch)
        program = compile_model(directory)
        path = run_record(program, params, directory / "dc_mean.txt", first, last - first + 1, dc=level)
        values = read_words(path, last - first + 1)
    return float(np.mean(values))


# SIGNOFF COMMAND
def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(params, directory):
    """The model's SNDR figures and the path of its TEST-mode capture."""
    start = children_cpu_seconds()
    program = compile_model(directory)
    figures = {name: sine_sndr(program, params, directory, level).sndr_db for name, level in SINE_LEVELS.items()}
    capture = capture_test_mode(program, params, directory)
    figures["model_cpu_s"] = children_cpu_seconds() - start
    return figures, capture


def leakage_figure(capture):
    """leak_dbfs from the TEST-mode capture, or the reason that there is none."""
    try:
        leakage = importlib.import_module("measure.leakage")
    except ImportError as error:
        return None, f"the leakage estimator cannot be imported ({error})"
    try:
        value = float(leakage.estimate(capture).leak_dbfs)
    except Exception as error:
        return None, f"{type(error).__name__}: {error}"
    if not math.isfinite(value):
        return None, f"the estimate is {value}"
    return value, None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.model",
        description="Block parameters from the transistor deck, then the model's SNDR and E1 leakage.",
    )
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("model: error: no run folder, set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 1
    directory = Path(args.dir)

    # The deck's module may be absent or fail in any way, and either fails the bench.
    try:
        blockparams = importlib.import_module("measure.blockparams")
        params = check_parameters(blockparams.run_parameter_deck(directory))
    except Exception as error:
        print(f"model: error: no block parameters: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name in PARAMETERS:
        print(f"{name} = {params[name]:.6g}")

    try:
        figures, capture = measure(params, directory)
    except (ModelError, SpectrumError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    leak, reason = leakage_figure(capture)
    if leak is None:
        print(f"leak_dbfs = failed: {reason}")
        return 1
    print(f"leak_dbfs = {leak:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
