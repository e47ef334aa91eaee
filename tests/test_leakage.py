import functools
import importlib.util
import math
from pathlib import Path

import pytest

from measure import leakage
from measure.leakage import CaptureError
from clirun import assert_measure_fails, run_measure

CASES = Path(__file__).parent / "cases"
BAD = CASES / "leakage"
CLOCKS = 65536
CAPTURE_SEED = 1
COEFFICIENT_TOLERANCE = 0.005  # a factor of 2 on 1.5% is 0.75% away
NORMALISATION_TOLERANCE_DB = 0.5  # a factor of 2 in power is 3 dB


def load_generator():
    spec = importlib.util.spec_from_file_location("leakage_stream", CASES / "leakage_stream.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stream = load_generator()


@functools.lru_cache(maxsize=None)
def modulated(leak, clocks=CLOCKS, amplitude=0.5):
    return stream.modulate(clocks, leak, CAPTURE_SEED, amplitude)


def capture(tmp_path, leak, clocks=CLOCKS, amplitude=0.5, name="capture.cap"):
    v1, v2, _ = modulated(leak, clocks, amplitude)
    return stream.write_capture(tmp_path / name, v1, v2, note=f"leak {leak}, seed {CAPTURE_SEED}")


# KNOWN ANSWERS


@pytest.mark.parametrize("leak", [0.03, -0.015, -0.03, 0.015])
def test_known_leakage(tmp_path, leak):
    result = leakage.estimate(capture(tmp_path, leak))
    _, _, e1 = modulated(leak)
    assert result.coefficient == pytest.approx(leak, abs=COEFFICIENT_TOLERANCE)
    assert result.gain_error == pytest.approx(-leak, abs=COEFFICIENT_TOLERANCE)
    assert result.leak_dbfs == pytest.approx(stream.leak_dbfs(e1, result.coefficient), abs=NORMALISATION_TOLERANCE_DB)


@pytest.mark.parametrize("first, second", [(0.03, -0.015), (-0.015, 0.03)])
def test_two_leakages_in_both_orders(tmp_path, first, second):
    paths = [capture(tmp_path, leak, name=f"{index}.cap") for index, leak in enumerate((first, second))]
    results = [leakage.estimate(path) for path in paths]
    for result, leak in zip(results, (first, second)):
        assert result.coefficient == pytest.approx(leak, abs=COEFFICIENT_TOLERANCE)
    # stage 1 does not see the leak, so both carry the same E1 and twice the coefficient is 6 dB
    louder = 1 if abs(first) > abs(second) else -1
    assert louder * (results[0].leak_dbfs - results[1].leak_dbfs) == pytest.approx(20 * math.log10(2), abs=1.5)


def test_no_leakage(tmp_path):
    result = leakage.estimate(capture(tmp_path, 0.0))
    assert abs(result.coefficient) < COEFFICIENT_TOLERANCE
    assert result.leak_dbfs < -100


def test_cli_prints_figures(tmp_path):
    result = run_measure("leakage", capture(tmp_path, 0.03))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(lines) == ["leak_coefficient", "gain_error", "leak_dbfs"]
    assert float(lines["leak_coefficient"]) == pytest.approx(0.03, abs=COEFFICIENT_TOLERANCE)
    assert float(lines["gain_error"]) == pytest.approx(-float(lines["leak_coefficient"]), rel=1e-5)
    assert -90 < float(lines["leak_dbfs"]) < -80


# FAILURES


@pytest.mark.parametrize(
    "name, message",
    [
        ("no_title.cap", "first line must be"),
        ("no_clocks.cap", "no 'clocks' line"),
        ("unparsed_clocks.cap", "clocks '8.5' is not a positive whole number"),
        ("clock_rate.cap", "clock_hz is 8000000"),
        ("truncated.cap", "truncated, 8 data lines where the header gives 16"),
        ("extra_lines.cap", "more than the 6 clocks"),
        ("garbled.cap", ":8: '1 2' is not two bits"),
        ("one_column.cap", "one column"),
        ("constant_v1.cap", "V1 (DOUT1) is 1 on every clock"),
        ("constant_v2.cap", "V2 (DOUT0) is 0 on every clock"),
    ],
)
def test_bad_capture(name, message):
    with pytest.raises(CaptureError) as failure:
        leakage.estimate(BAD / name)
    assert message in str(failure.value)
    assert message in assert_measure_fails("leakage", BAD / name)


def test_missing_file(tmp_path):
    assert "no such file" in assert_measure_fails("leakage", tmp_path / "absent.cap")


def test_cut_inside_a_line(tmp_path):
    path = capture(tmp_path, 0.03)
    lines = path.read_text().splitlines()
    half = len(lines) // 2
    path.write_text("\n".join(lines[:half]) + "\n" + lines[half][0])
    assert "stops inside it, so it is truncated" in assert_measure_fails("leakage", path)


def test_cut_at_a_line_end(tmp_path):
    path = capture(tmp_path, 0.03)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) - 100]))
    assert "truncated" in assert_measure_fails("leakage", path)


def test_too_short_for_the_band(tmp_path):
    path = capture(tmp_path, 0.03, clocks=leakage.LEAST_CLOCKS // 2)
    assert "too few for the band, at least 16384" in assert_measure_fails("leakage", path)


def test_idle_input(tmp_path):
    assert "too little of it is E1" in assert_measure_fails("leakage", capture(tmp_path, 0.03, amplitude=0.0))


def test_swapped_columns(tmp_path):
    v1, v2, _ = modulated(0.03)
    path = stream.write_capture(tmp_path / "swapped.cap", v2, v1)
    assert "swapped" in assert_measure_fails("leakage", path)
