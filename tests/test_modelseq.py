import math

import numpy as np
import pytest

from measure import RecordError, blockparams, modelseq, read_record, topseq
from measure.model import IDEAL, ModelError, compile_model, run_record
from test_topseq import CLOCKS, PERIOD, T0, VCM, VDD, VREF, mash, write_record

FIRST = 17
LAST = CLOCKS
CHARGE = {name: value for name, value in IDEAL.items() if name not in ("noise1_uv", "noise2_uv")}


@pytest.fixture
def record(tmp_path):
    return read_record(write_record(tmp_path / "seq.dat", mash()))


@pytest.fixture
def deck(monkeypatch):
    def use(**changes):
        monkeypatch.setattr(blockparams, "run_charge_deck", lambda directory: dict(CHARGE, **changes))

    use()
    return use


def gap(record, directory, transistor_gain=1.0, fits=topseq.stage_fits):
    return modelseq.stage2_gain_gap(record, T0, PERIOD, FIRST, LAST, transistor_gain, fits, directory)


def model_samples(record, directory, **changes):
    params = dict(IDEAL, **changes)
    levels = modelseq.input_levels(record, T0, PERIOD, LAST + 1)
    return modelseq.run_model(params, levels, directory, FIRST, LAST)


# KNOWN ANSWERS


def test_ideal_model_against_known_gains(record, deck, tmp_path):
    figures = gap(record, tmp_path, transistor_gain=0.98)
    assert figures["model_stage2_gain"] == pytest.approx(1.0, rel=1e-6)
    # relative to the transistors' gain: 2 / 0.98
    assert figures["stage2_gain_gap_pct"] == pytest.approx(2.0408163, rel=1e-6)
    assert gap(record, tmp_path, transistor_gain=1.02)["stage2_gain_gap_pct"] == pytest.approx(1.9607843, rel=1e-6)


@pytest.mark.parametrize("changes, gain", [
    ({"a1": 0.44}, 1.1),
    ({"cf2_gain": 0.5}, 0.5),
    ({"cs2_gain": 0.6, "cd2_gain": 0.26}, 0.96),
])
def test_model_gain_follows_its_parameters(record, deck, tmp_path, changes, gain):
    deck(**changes)
    assert gap(record, tmp_path)["model_stage2_gain"] == pytest.approx(gain, rel=1e-6)


# The model's samples pair the clocks as measure.topseq pairs the transistors': every stage-2
# step meets its charge equation, and u is the record's input in full scales.
def test_samples_follow_the_topseq_pairing(record, tmp_path):
    samples = model_samples(record, tmp_path)
    assert list(samples["clock"]) == list(range(FIRST, LAST + 1))
    assert np.ptp(samples["v1"]) == 2 and np.ptp(samples["v2"]) == 2
    assert topseq.stage2_error_pct(samples) < 1e-6
    transistors = topseq.sample_clocks(record, T0, PERIOD, VDD, FIRST, LAST)
    assert samples["u"] == pytest.approx(transistors["u"], abs=1e-9)
    assert np.max(np.abs(samples["u"])) > 0.3


# Cs2 takes the held y1 less the hold step times the v1 of the p2 before.
@pytest.mark.parametrize("hold", [-0.5, 0.8])
def test_cs2_takes_y1_before_the_hold_step(record, tmp_path, hold):
    samples = model_samples(record, tmp_path, hold1_step_mv=hold)
    step, y1, v1, v2 = topseq.stage2_steps(samples)
    v1_before = samples["v1"][:-1]
    expected = 0.625 * (y1 - hold * 1e-3 * v1_before) - 0.25 * v1 * VREF - 0.25 * v2 * VREF
    assert np.max(np.abs(step - expected)) < 1e-9
    assert np.min(np.abs(step - expected - 0.625 * hold * 1e-3 * v1_before)) > 0.9 * 0.625 * abs(hold) * 1e-3


def test_topseq_measure_with_model(record, deck, tmp_path):
    figures = topseq.measure(record.path, T0, VDD, VCM, last=LAST, model_directory=tmp_path)
    assert figures["stage2_gain"] == pytest.approx(1.0, rel=1e-6)
    assert figures["model_stage2_gain"] == pytest.approx(1.0, rel=1e-6)
    assert figures["stage2_gain_gap_pct"] < 1e-4
    names = list(figures)
    assert names.index("model_stage2_gain") == names.index("stage2_gain_gap_pct") - 1


# FAILURES


def assert_nan(figures, both=True):
    assert math.isnan(figures["stage2_gain_gap_pct"])
    assert math.isnan(figures["model_stage2_gain"]) == both


def test_failed_deck(record, monkeypatch, tmp_path, capsys):
    def broken(directory):
        raise RecordError("model_params: ngspice failed (exit 1)")

    monkeypatch.setattr(blockparams, "run_charge_deck", broken)
    assert_nan(gap(record, tmp_path))
    assert "ngspice failed" in capsys.readouterr().err


def test_refused_parameters(record, deck, tmp_path, capsys):
    deck(cs2_gain=-0.625)
    assert_nan(gap(record, tmp_path))
    assert "positive" in capsys.readouterr().err


def test_missing_input_column(tmp_path, deck):
    path = write_record(tmp_path / "seq.dat", mash())
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index("v(inp)")
    path.write_text("\n".join(" ".join(fields[:column] + fields[column + 1:]) for fields in lines) + "\n")
    assert_nan(gap(read_record(path), tmp_path))


def test_record_too_short_for_the_model(tmp_path, deck):
    record = read_record(write_record(tmp_path / "seq.dat", mash(), stop_clock=30))
    assert_nan(gap(record, tmp_path))


def test_failed_fit(record, deck, tmp_path):
    def singular(samples):
        raise RecordError("the stage-1 fit is singular")

    assert_nan(gap(record, tmp_path, fits=singular))


def test_nan_fit(record, deck, tmp_path):
    assert_nan(gap(record, tmp_path, fits=lambda samples: {"stage2_gain": math.nan}))


@pytest.mark.parametrize("transistor_gain", [math.nan, 0.0, -0.98])
def test_transistor_gain_not_positive(record, deck, tmp_path, transistor_gain):
    figures = gap(record, tmp_path, transistor_gain=transistor_gain)
    assert_nan(figures, both=False)
    assert figures["model_stage2_gain"] == pytest.approx(1.0, rel=1e-6)


def test_cli_without_signoff_prints_nan(record, monkeypatch, capsys, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    arguments = [str(record.path), "--t0", str(T0), "--vdd", str(VDD), "--vcm", str(VCM), "--last", str(LAST)]
    assert topseq.main(arguments + ["--model", str(tmp_path)]) == 0
    output = capsys.readouterr()
    lines = dict(line.split(" = ") for line in output.out.splitlines())
    assert lines["model_stage2_gain"] == lines["stage2_gain_gap_pct"] == "nan"
    assert float(lines["stage2_gain"]) == pytest.approx(1.0, rel=1e-5)
    assert "SIGNOFF_HEADER" in output.err


# TRACE AND LEVELS


def write_trace(path, rows, header="clock u y1 v1 y2 v2"):
    path.write_text(header + "\n" + "".join(" ".join(map(str, row)) + "\n" for row in rows))
    return path


TRACE = [(clock, 0.1, 0.01 * clock, 1 - 2 * (clock % 2), -0.02, 1) for clock in range(1, 7)]


def test_trace_read_back(tmp_path):
    trace = modelseq.read_trace(write_trace(tmp_path / "trace.txt", TRACE), 6)
    assert list(trace["clock"]) == [1, 2, 3, 4, 5, 6]
    assert trace["y1"][3] == pytest.approx(0.04)
    samples = modelseq.model_samples(trace, 2, 6)
    assert samples["u"] == pytest.approx([0.2] * 5)
    assert list(samples["v1"]) == [1, -1, 1, -1, 1]


@pytest.mark.parametrize("rows, header, message", [
    (TRACE, "clock u y1 v1 y2", "header"),
    (TRACE[:3] + [(4, 0.1, "x", 1, 0.0, 1)] + TRACE[4:], "clock u y1 v1 y2 v2", "not a number"),
    (TRACE[:3] + [(4, 0.1, 0.0, 1, 0.0)] + TRACE[4:], "clock u y1 v1 y2 v2", "unreadable"),
    (TRACE[:3] + [(4, 0.1, "nan", 1, 0.0, 1)] + TRACE[4:], "clock u y1 v1 y2 v2", "unreadable"),
    (TRACE[:5], "clock u y1 v1 y2 v2", "5 clocks"),
    (TRACE[:2] + TRACE[3:] + TRACE[2:3], "clock u y1 v1 y2 v2", "clocks 1 to 6"),
    (TRACE[:3] + [(4, 0.1, 0.0, 0, 0.0, 1)] + TRACE[4:], "clock u y1 v1 y2 v2", "v1 is not a decision"),
])
def test_garbled_trace_fails(tmp_path, rows, header, message):
    with pytest.raises(RecordError, match=message):
        modelseq.read_trace(write_trace(tmp_path / "trace.txt", rows, header), 6)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        modelseq.read_trace(tmp_path / "absent.txt", 6)


def test_window_outside_the_trace(tmp_path):
    trace = modelseq.read_trace(write_trace(tmp_path / "trace.txt", TRACE), 6)
    with pytest.raises(RecordError, match="not inside"):
        modelseq.model_samples(trace, 2, 7)


@pytest.mark.parametrize("levels", ["0.1\n0.1\n", "0.1\nabc\n0.1\n0.1\n0.1\n0.1\n"])
def test_short_or_garbled_levels_fail(tmp_path, levels):
    program = compile_model(tmp_path)
    (tmp_path / "levels.txt").write_text(levels)
    with pytest.raises(ModelError, match="holds no level"):
        run_record(program, IDEAL, tmp_path / "words.txt", 1, 5, levels=tmp_path / "levels.txt")


def test_absent_levels_fail(tmp_path):
    program = compile_model(tmp_path)
    with pytest.raises(ModelError, match="cannot read"):
        run_record(program, IDEAL, tmp_path / "words.txt", 1, 5, levels=tmp_path / "absent.txt")
