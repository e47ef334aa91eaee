import math
from pathlib import Path

import numpy as np
import pytest

from measure import PARAMETERS, RecordError, blockparams

VREF = 0.5


def held_log(a1=0.41, gain1_small=600.0, gain1_full=400.0, cs2=0.63, cd2=0.24, cf2=0.26, gain2=500.0,
             offset1=0.008, offset2=0.02, settle1=2e-4, settle2=1e-4, v2_sign=1, hold1=0.0):
    """A model_params log from the charge equations, with a known answer.

    y1 moves by hold1 times the v1 of each p2 from the end of that p2 into the next hold, so Cs2
    takes the held level less that move.
    """
    def error1(y):
        return y / (gain1_small if abs(y - offset1) < 0.2 else gain1_full)

    first, last = blockparams.FIRST_CLOCK, blockparams.LAST_CLOCK
    g1 = 1 / (1 + (1 + a1) / gain1_small)
    y1 = {first: offset1, first + 1: offset1}
    drive = {first + 1: (0.5 - 1) * VREF, **{c: -v * VREF for c, v in blockparams.STAGE1_V1.items()}}
    for clock in range(first + 1, last):
        y1[clock + 1] = y1[clock] + a1 * g1 * drive[clock] - a1 / gain1_small * y1[clock]

    g2 = 1 / (1 + (1 + cs2 + cd2 + cf2) / gain2)
    def end2(clock):
        return y1.get(clock + 1, y1[clock]) - hold1 * blockparams.HOLD_V1[clock]

    y2 = {first: offset2}
    for clock in range(first + 1, last + 1):
        step = cs2 * end2(clock - 1) - cd2 * blockparams.STAGE2_V1[clock] * VREF \
            - cf2 * v2_sign * blockparams.STAGE2_V2[clock] * VREF
        y2[clock] = y2[clock - 1] + g2 * step - 0.001 * y2[clock - 1]

    lines = []
    for clock in range(first, last + 1):
        step1 = y1.get(clock + 1, y1[clock]) - y1[clock]
        step2 = y2[clock] - y2.get(clock - 1, y2[clock])
        end1 = y2[clock]
        fields = [y1[clock], error1(y1[clock]), end2(clock), end2(clock) - settle1 * step1,
                  y2[clock], y2[clock] / gain2, end1, end1 - settle2 * step2]
        lines.append(f"held {clock - first} " + " ".join(f"{value:.9g}" for value in fields))
    lines.append(f"vref_v = {VREF}")
    return "\n".join(lines) + "\n"


NOISE = "ota1_vg_noise_uv = 100\nota2_vg_noise_uv = 150\n"


def test_known_block_parameters():
    values = blockparams.parameters(held_log(), NOISE, 27.0)
    assert values["a1"] == pytest.approx(0.41, rel=2e-4)
    assert values["gain1_small_db"] == pytest.approx(20 * math.log10(600), abs=0.05)
    assert values["gain1_full_db"] == pytest.approx(20 * math.log10(400), abs=0.05)
    assert values["cs2_gain"] == pytest.approx(0.63, rel=2e-3)
    assert values["cd2_gain"] == pytest.approx(0.24, rel=2e-3)
    assert values["cf2_gain"] == pytest.approx(0.26, rel=2e-3)
    assert values["gain2_small_db"] == pytest.approx(20 * math.log10(500), abs=0.05)
    assert values["settle1_err"] == pytest.approx(2e-4, rel=0.01)
    assert values["settle2_err"] == pytest.approx(1e-4, rel=0.01)
    assert abs(values["hold1_step_mv"]) < 1e-6


@pytest.mark.parametrize("hold1", [-0.5e-3, 0.3e-3])
def test_hold_step(hold1):
    values = blockparams.parameters(held_log(hold1=hold1), NOISE, 27.0)
    assert values["hold1_step_mv"] == pytest.approx(hold1 * 1e3, rel=1e-4)
    assert values["a1"] == pytest.approx(0.41, rel=2e-4)
    assert values["cs2_gain"] == pytest.approx(0.63, rel=2e-3)
    assert values["cf2_gain"] == pytest.approx(0.26, rel=2e-3)


def test_charge_parameters_leave_out_the_noise():
    values = blockparams.charge_parameters(held_log())
    assert set(values) == set(PARAMETERS) - {"noise1_uv", "noise2_uv"}
    assert values == {name: value for name, value in blockparams.parameters(held_log(), NOISE, 27.0).items()
                      if name in values}


@pytest.mark.parametrize("small, full", [(600.0, 300.0), (300.0, 600.0)])
def test_both_gains_in_either_order(small, full):
    values = blockparams.parameters(held_log(gain1_small=small, gain1_full=full), NOISE, 27.0)
    assert values["gain1_small_db"] == pytest.approx(20 * math.log10(small), abs=0.05)
    assert values["gain1_full_db"] == pytest.approx(20 * math.log10(full), abs=0.05)


def test_noise_adds_kt_over_c_and_the_virtual_ground():
    values = blockparams.parameters(held_log(), NOISE, 27.0)
    kt = blockparams.BOLTZMANN * 300.15
    assert values["noise1_uv"] == pytest.approx(math.hypot(math.sqrt(4 * kt / 400e-15) * 1e6, 100), rel=1e-6)
    doubled = blockparams.parameters(held_log(), NOISE.replace("= 100", "= 200"), 27.0)
    assert doubled["noise1_uv"] == pytest.approx(math.hypot(math.sqrt(4 * kt / 400e-15) * 1e6, 200), rel=1e-6)


def test_reversed_cf2_drive_rails_stage2():
    with pytest.raises(RecordError, match="y2_held"):
        blockparams.parameters(held_log(v2_sign=-1), NOISE, 27.0)


def test_dead_stage1_fails():
    text = held_log(a1=1e-4)
    with pytest.raises(RecordError, match="did not take its charge"):
        blockparams.parameters(text, NOISE, 27.0)


def test_third_cf2_unit_is_measured():
    values = blockparams.parameters(held_log(cf2=0.375), NOISE, 27.0)
    assert values["cf2_gain"] == pytest.approx(0.375, rel=2e-3)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("held 3 ", "held 3 x"), "unreadable"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("held 5")), "no held values"),
    (lambda text: text.replace("vref_v", "vref"), "vref_v"),
])
def test_garbled_log_fails(edit, message):
    with pytest.raises(RecordError, match=message):
        blockparams.parameters(edit(held_log()), NOISE, 27.0)


def test_missing_noise_fails():
    with pytest.raises(RecordError, match="ota2_vg_noise_uv"):
        blockparams.parameters(held_log(), "ota1_vg_noise_uv = 100\n", 27.0)


def test_wrong_sign_of_held_error_fails():
    text = held_log()
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("held"):
            fields[3] = str(-float(fields[3]))
        lines.append(" ".join(fields))
    with pytest.raises(RecordError, match="wrong sign"):
        blockparams.parameters("\n".join(lines) + "\n", NOISE, 27.0)


# The model's a1 Cs2/Cf2 and the stage-2 gain fitted on the whole modulator must tell the same
# story at each corner: within 1%, half of the 2% that the stage2_gain row allows.
def test_model_ratio_agrees_with_top_seq_fit():
    import tomllib
    from pathlib import Path

    runs = tomllib.loads((Path(__file__).parent / "cases" / "stage2_gain_runs.toml").read_text())
    assert sorted(runs["top_seq"]) == sorted(runs["model"]) == ["ff_hot", "ss_cold", "tt"]
    for corner, fitted in runs["top_seq"].items():
        deck = runs["model"][corner]
        ratio = deck["a1"] * deck["cs2_gain"] / deck["cf2_gain"]
        assert ratio == pytest.approx(fitted, rel=0.01), corner


# measure.model reaches the deck only through its command, so the import runs one way.
def test_blockparams_does_not_import_the_model():
    import subprocess
    import sys

    result = subprocess.run([sys.executable, "-c", "import sys, measure.blockparams; print('measure.model' in sys.modules)"],
                            capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "False"
