import math
import subprocess
import sys
import types
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from measure import model
from measure.model import IDEAL, PARAMETERS, ModelError, check_parameters, compile_model, model_dc_mean, run_record
from measure.sndr import RECORD_CLOCKS, read_words, sndr

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.0
CS1 = 400e-15
CS2 = 250e-15
VREF = 0.5
OSR = 64
BIN = 61

# BUDGET
# Powers in Vref^2, in band. The ideal figure is E2 with second-order shaping against a -6 dBFS
# sine: 0.1256 / 6.05e-9, or 73.2 dB.
SIGNAL_POWER = 10 ** (-6 / 10) / 2
E2_POWER = math.pi**4 / (3 * 5 * OSR**5)
IDEAL_SNDR_DB = 10 * math.log10(SIGNAL_POWER / E2_POWER)
THERMAL1_UV = math.sqrt(8 * BOLTZMANN * TEMPERATURE / CS1) * 1e6  # 288 uV rms
THERMAL2_UV = math.sqrt(8 * BOLTZMANN * TEMPERATURE / CS2) * 1e6
THERMAL_POWER = (THERMAL1_UV * 1e-6 / VREF) ** 2 / OSR  # 5.2e-9

BUDGET = dict(
    IDEAL,
    gain1_small_db=55.0,
    gain1_full_db=55.0,
    gain2_small_db=54.0,
    gain2_full_db=54.0,
    noise1_uv=THERMAL1_UV,
    noise2_uv=THERMAL2_UV,
)


def ratio_error(params, name, share=0.02):
    return dict(params, **{name: params[name] * (1 + share)})


RECORDS = {
    "ideal": IDEAL,
    "ideal_cs2": ratio_error(IDEAL, "cs2_gain"),
    "ideal_cd2": ratio_error(IDEAL, "cd2_gain"),
    "budget": BUDGET,
    "budget_cs2": ratio_error(BUDGET, "cs2_gain"),
    "budget_cd2": ratio_error(BUDGET, "cd2_gain"),
    "noise": dict(IDEAL, noise1_uv=THERMAL1_UV),
    "noise_x4": dict(IDEAL, noise1_uv=4 * THERMAL1_UV),
}


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"))


# The 65536-clock records are made once, four at a time.
@pytest.fixture(scope="module")
def spectra(program):
    def record(item):
        name, params = item
        path = run_record(program, params, program.parent / f"{name}.txt", 17, RECORD_CLOCKS, dbfs=-6.0)
        return name, sndr(read_words(path), BIN)

    with ThreadPoolExecutor(max_workers=4) as pool:
        return dict(pool.map(record, RECORDS.items()))


def cost_db(spectra, base, changed):
    return spectra[base].sndr_db - spectra[changed].sndr_db


# SNDR


def test_ideal_sndr(spectra):
    assert spectra["ideal"].sndr_db == pytest.approx(IDEAL_SNDR_DB, abs=1.0)
    assert spectra["ideal"].signal_power == pytest.approx(SIGNAL_POWER, rel=0.01)


# A 2% error in a1 Cs2/Cf2 leaks E1 with first-order shaping, 1.7e-9 Vref^2 or 1.1 dB on the
# ideal figure, while an error in Cd2 alone leaks it with second-order shaping. A noise-free
# record moves by up to 0.5 dB under a change of 1e-4 in any ratio, which bounds how finely
# these costs can be told apart.
def test_ratio_error_noise_off(spectra):
    assert 1.0 <= cost_db(spectra, "ideal", "ideal_cs2") <= 2.0
    assert cost_db(spectra, "ideal", "ideal_cd2") < 0.5


@pytest.mark.xfail(
    strict=True,
    reason="with the budgeted noise and OTA gains a 2% high cs2_gain costs 0.03 dB at seed 1 "
    "(69.87 to 69.84 dB), and over seeds 1 to 8 the mean is 69.74 dB without the error and "
    "69.89 dB with it (sd 0.43 dB a record), where the white-E1 leak formula gives 0.5 dB",
)
def test_ratio_error_with_budget(spectra):
    assert 1.0 <= cost_db(spectra, "budget", "budget_cs2") <= 2.0


def test_cd2_error_with_budget(spectra):
    assert cost_db(spectra, "budget", "budget_cd2") < 0.5


# At the budgeted level one record gives 0.8 to 1.65 times the estimate over seeds 1 to 8,
# because E2 itself moves with the noise. At four times the rms the thermal part dominates
# and is held to 15%.
def test_thermal_noise(spectra):
    quiet = spectra["ideal"].noise_power
    budgeted = (spectra["noise"].noise_power - quiet) / THERMAL_POWER
    larger = (spectra["noise_x4"].noise_power - quiet) / (16 * THERMAL_POWER)
    assert 0.5 <= budgeted <= 2.0
    assert larger == pytest.approx(1.0, abs=0.15)


# DC MEAN


@pytest.mark.parametrize("level", [0.5, -0.5, 0.25])
def test_dc_mean(level):
    mean = model_dc_mean(IDEAL, level)
    assert abs(mean - level) / 2 * 100 <= 0.6


def test_dc_mean_window(tmp_path):
    assert model_dc_mean(IDEAL, 0.5, 65, 384, directory=tmp_path) == model_dc_mean(IDEAL)
    with pytest.raises(ModelError, match="no window"):
        model_dc_mean(IDEAL, 0.5, 100, 99)


# TEST MODE


def read_capture(path):
    lines = path.read_text().splitlines()
    assert lines[:3] == ["# biome-cascade test capture", "# clock_hz 16000000", f"# clocks {len(lines) - 3}"]
    bits = np.array([[int(field) for field in line.split(" ")] for line in lines[3:]])
    assert set(bits.ravel()) == {0, 1}
    return 2 * bits[:, 0] - 1, 2 * bits[:, 1] - 1


def test_test_mode_latency(program):
    clocks = 2000
    words = run_record(program, BUDGET, program.parent / "normal.txt", 17, clocks, dbfs=-6.0)
    capture = run_record(program, BUDGET, program.parent / "capture.txt", 17, clocks, test=True, dbfs=-6.0)
    v = read_words(words, clocks)
    v1, v2 = read_capture(capture)
    assert len(v1) == clocks

    combined = v1[1:] + v2[1:] - v2[:-1]
    assert np.array_equal(combined, v[1:])
    slipped = v1[2:] + v2[2:] - v2[1:-1]
    assert np.sum(slipped != v[1:-1]) > clocks / 4


# PARAMETERS


@pytest.mark.parametrize(
    "change, message",
    [
        ({"a1": None}, "missing"),
        ({"a2": 0.4}, "unknown"),
        ({"cs2_gain": math.nan}, "not finite"),
        ({"gain1_small_db": "high"}, "not a number"),
        ({"cd2_gain": 0.0}, "positive"),
        ({"settle1_err": 1.0}, r"\[0, 1\)"),
        ({"noise2_uv": -1.0}, "negative"),
    ],
)
def test_parameters_refused(change, message):
    params = dict(IDEAL, **change)
    params = {name: value for name, value in params.items() if value is not None}
    with pytest.raises(ModelError, match=message):
        check_parameters(params)


def test_model_refuses_bad_plusarg(program, tmp_path):
    result = subprocess.run(
        ["vvp", "-n", str(program), "+settle1_err=1.5", "+clocks=4", f"+out={tmp_path / 'x.txt'}"],
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "settling errors" in result.stdout + result.stderr


# COMMAND


def fake_module(name, **attributes):
    module = types.ModuleType(name)
    module.__dict__.update(attributes)
    return module


@pytest.fixture
def deck(monkeypatch):
    deck = fake_module("measure.blockparams", run_parameter_deck=lambda directory: dict(IDEAL))
    monkeypatch.setitem(sys.modules, "measure.blockparams", deck)


def figures_of(output):
    pairs = [line.split(" = ", 1) for line in output.splitlines()]
    return {name: value for name, value in pairs}


def test_command_figures(deck, monkeypatch, tmp_path, capsys, spectra):
    captures = []

    def estimate(path):
        captures.append(path)
        return types.SimpleNamespace(leak_dbfs=-95.5)

    monkeypatch.setitem(sys.modules, "measure.leakage", fake_module("measure.leakage", estimate=estimate))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model.main([]) == 0

    figures = figures_of(capsys.readouterr().out)
    assert list(figures)[: len(PARAMETERS)] == list(PARAMETERS)
    assert float(figures["sndr_db"]) == pytest.approx(spectra["ideal"].sndr_db, abs=1e-3)
    assert float(figures["sndr_m3_db"]) > float(figures["sndr_db"]) + 1
    assert float(figures["leak_dbfs"]) == -95.5
    assert (tmp_path / model.PROGRAM).is_file()
    v1, v2 = read_capture(captures[0])
    assert len(v1) == RECORD_CLOCKS


# The failure paths below stand in a fixed result for the simulations.
@pytest.fixture
def simulated(monkeypatch, tmp_path):
    capture = tmp_path / "test_capture.txt"
    capture.write_text("# biome-cascade test capture\n")
    figures = {"sndr_db": 70.0, "sndr_m3_db": 73.0, "model_cpu_s": 10.0}
    monkeypatch.setattr(model, "measure", lambda params, directory: (dict(figures), capture))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_command_without_leakage_fails(deck, simulated, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "measure.leakage", None)
    assert model.main([]) == 1
    output = capsys.readouterr().out
    assert "sndr_db = 70" in output
    assert output.splitlines()[-1].startswith("leak_dbfs = failed: the leakage estimator cannot be imported")


def test_command_untrusted_capture_fails(deck, simulated, monkeypatch, capsys):
    def estimate(path):
        raise ValueError("the capture is truncated")

    monkeypatch.setitem(sys.modules, "measure.leakage", fake_module("measure.leakage", estimate=estimate))
    assert model.main([]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "leak_dbfs = failed: ValueError: the capture is truncated"


def test_command_nan_leakage_fails(deck, simulated, monkeypatch, capsys):
    estimate = types.SimpleNamespace(leak_dbfs=math.nan)
    monkeypatch.setitem(sys.modules, "measure.leakage", fake_module("measure.leakage", estimate=lambda path: estimate))
    assert model.main([]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("leak_dbfs = failed")


@pytest.mark.parametrize(
    "module",
    [
        None,
        fake_module("measure.blockparams", run_parameter_deck=lambda directory: {"a1": 0.4}),
        fake_module("measure.blockparams", run_parameter_deck=lambda directory: 1 / 0),
    ],
)
def test_command_without_parameters_fails(simulated, monkeypatch, capsys, module):
    monkeypatch.setitem(sys.modules, "measure.blockparams", module)
    assert model.main([]) == 1
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "no block parameters" in output.err


def test_command_without_folder_fails(deck, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_command_simulation_failure_fails(deck, monkeypatch, tmp_path, capsys):
    def broken(params, directory):
        raise ModelError("vvp failed (exit 1)")

    monkeypatch.setattr(model, "measure", broken)
    assert model.main(["--dir", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert "sndr_db" not in output.out
    assert "vvp failed" in output.err


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="iverilog cannot run"):
        compile_model(tmp_path)
