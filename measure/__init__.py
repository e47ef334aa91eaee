import math
import re
import sys
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 62.5e-9

# Block parameters of the real-number model, in the order that the parameter decks print them.
# Both measure.blockparams and measure.model take them from here, so that neither imports the other.
PARAMETERS = (
    "a1",
    "gain1_small_db",
    "gain1_full_db",
    "settle1_err",
    "hold1_step_mv",
    "cs2_gain",
    "cd2_gain",
    "cf2_gain",
    "gain2_small_db",
    "gain2_full_db",
    "settle2_err",
    "noise1_uv",
    "noise2_uv",
)


class RecordError(Exception):
    pass


class Record:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data
        self.time = data[:, 0]

    def has(self, name):
        return name in self.names

    def column(self, name):
        if name not in self.names:
            raise RecordError(f"{self.path}: no column '{name}' (columns: {', '.join(self.names)})")
        return self.data[:, self.names.index(name)]

    def value_at(self, name, times):
        times = np.asarray(times, dtype=float)
        if times.size and (times.min() < self.time[0] or times.max() > self.time[-1]):
            raise RecordError(
                f"{self.path}: sample time outside the record "
                f"({self.time[0]:.4g} s to {self.time[-1]:.4g} s)"
            )
        return np.interp(times, self.time, self.column(name))

    def logic_at(self, name, times, vdd):
        """Logic levels at the given times, refusing anything between 20% and 80% of vdd."""
        values = self.value_at(name, times)
        undefined = (values > 0.2 * vdd) & (values < 0.8 * vdd)
        if undefined.any():
            first = int(np.argmax(undefined))
            raise RecordError(
                f"{self.path}: '{name}' is not a logic level at t = {times[first]:.6g} s "
                f"({values[first]:.3f} V with vdd = {vdd} V)"
            )
        return (values > 0.5 * vdd).astype(int)


def column_name(label):
    label = label.strip().lower()
    match = re.fullmatch(r"v\(([^,()]+)\)", label)
    return match.group(1) if match else label


def read_record(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise RecordError(f"{path}: empty file")

    names = [column_name(label) for label in lines[0].split()]
    if not names or names[0] != "time":
        raise RecordError(f"{path}: the first header field must be 'time' (set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise RecordError(f"{path}: repeated columns {repeated} (set wr_singlescale)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields where {len(names)} are expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two data lines")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        number = int(np.argmax(np.diff(data[:, 0]) < 0)) + 3
        raise RecordError(f"{path}:{number}: time runs backwards")
    return Record(path, names, data)


def check_reset_release(record, t0, period, vdd):
    """Where RST_N was recorded, it must rise within the clock before t0."""
    if not record.has("rst_n"):
        return
    start = max(t0 - period, record.time[0])
    times = np.linspace(start, t0, 65)
    levels = record.logic_at("rst_n", times[-1:], vdd)
    if levels[0] != 1:
        raise RecordError(f"{record.path}: RST_N is not released at t0 = {t0:.6g} s")
    if t0 - period >= record.time[0]:
        values = record.value_at("rst_n", times)
        if values.min() > 0.5 * vdd:
            raise RecordError(
                f"{record.path}: RST_N was already high one clock before t0 = {t0:.6g} s, "
                "so t0 is not the first rising edge after its release"
            )


def check_clock_span(record, t0, period, first, last, earliest, latest):
    """Fail unless the record covers the times that clocks first to last are read at."""
    if latest > record.time[-1]:
        complete = int(np.floor((record.time[-1] - t0) / period - 0.5))
        raise RecordError(
            f"{record.path}: too few clocks, the record ends after clock {max(complete, 0)} "
            f"and clock {last} is needed"
        )
    if earliest < record.time[0]:
        raise RecordError(f"{record.path}: the record starts after clock {first}")


def fit(columns, target, what):
    """Least-squares coefficients of target over the columns, refusing a run that leaves one term unexercised."""
    matrix = np.column_stack(columns)
    singular = np.linalg.svd(matrix, compute_uv=False)
    if singular[-1] <= 1e-6 * singular[0]:
        raise RecordError(f"the {what} fit is singular: the run does not exercise every term")
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return coefficients


def run_cli(program, compute):
    """Print figures only when every one of them was computed."""
    try:
        figures = compute()
    except RecordError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
