from pathlib import Path

import pytest

from doc.model_plots import (PlotError, cancellation_ratio, corner_parameters, read_parameters, with_cd2_error,
                             with_ratio_error)
from measure.model import PARAMETERS

CASES = Path(__file__).parent / "cases" / "model_plots"


def test_parameters_of_a_model_run():
    params = read_parameters(CASES / "known.log")
    assert set(params) == set(PARAMETERS)
    assert params["a1"] == 0.40175
    assert params["cs2_gain"] == 0.62295
    assert params["noise2_uv"] == 439.028


def test_corner_folder(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text((CASES / "known.log").read_text())
    assert corner_parameters(tmp_path, "tt")["cf2_gain"] == 0.249391
    with pytest.raises(PlotError, match="no such file"):
        corner_parameters(tmp_path, "ss_cold")


@pytest.mark.parametrize("case, reason", [
    ("missing.log", "no figure for cd2_gain"),
    ("garbled.log", "noise2_uv = 'failed: no .noise line' is not a number"),
    ("twice.log", "a1 is printed twice"),
    ("out_of_range.log", "settle1_err = 1.5 must lie in"),
    ("no_such.log", "no such file"),
])
def test_bad_logs_fail(case, reason):
    with pytest.raises(PlotError, match=reason):
        read_parameters(CASES / case)


@pytest.mark.parametrize("error", [-0.05, -0.02, 0.03])
def test_ratio_error_lands_on_the_product(error):
    params = read_parameters(CASES / "known.log")
    assert cancellation_ratio(params) == pytest.approx(0.40175 * 0.62295 / 0.249391)
    changed = with_ratio_error(params, error)
    assert cancellation_ratio(changed) == pytest.approx(1 + error, rel=1e-12)
    assert changed["cd2_gain"] == params["cd2_gain"] and changed["cf2_gain"] == params["cf2_gain"]


def test_cd2_error_scales_cd2_alone():
    params = read_parameters(CASES / "known.log")
    changed = with_cd2_error(params, -0.04)
    assert changed["cd2_gain"] == pytest.approx(0.96 * 0.249327)
    assert all(changed[name] == params[name] for name in PARAMETERS if name != "cd2_gain")
