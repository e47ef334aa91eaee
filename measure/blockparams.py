import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import PARAMETERS, RecordError, fit

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model_params.sp"
NOISE_DECK = ROOT / "benches" / "model_noise.sp"
COMMON = ROOT / "benches" / "bench_common.inc"
BOLTZMANN = 1.380649e-23
CS1 = 400e-15
CS2 = 250e-15
CD2 = 100e-15
CF2 = 100e-15

# The deck holds clocks 4 to 11 (index k = clock - 4). Stage 1 is held at -0.1, +0.1, +0.3,
# +0.1, -0.1 and -0.3 V in clocks 6 to 11, after the step that clock 5 makes. comp1's raw
# decision and v2 of each clock from 5 to 11 are the deck's, and so is y2 (+0.25, -0.0625,
# -0.25, +0.1875, +0.25, -0.0625, 0 V).
FIRST_CLOCK = 4
LAST_CLOCK = 11
STAGE1_LEVELS = {6: -0.1, 7: 0.1, 8: 0.3, 9: 0.1, 10: -0.1, 11: -0.3}
STAGE1_V1 = {6: -1, 7: -1, 8: 1, 9: 1, 10: 1}
HOLD_V1 = {4: 1, 5: 1, **STAGE1_V1, 11: 1}  # v1 of clocks 4 to 11
STAGE2_V1 = {5: -1, 6: 1, 7: 1, 8: -1, 9: -1, 10: 1, 11: -1}
STAGE2_V2 = {5: -1, 6: 1, 7: 1, 8: -1, 9: 1, 10: 1, 11: -1}
HELD_FIELDS = ("y1_held", "e1_held", "y1_end2", "y1_back2", "y2_held", "e2_held", "y2_end1", "y2_back1")
SWING_LIMIT = 0.45  # V from the hold level, differential
FIT_RESIDUAL = 2e-3  # V rms
STEP_LEAST = 0.05  # V, a quarter of the 0.2 V stage-1 step

def read_held(text):
    held = {}
    for line in text.splitlines():
        if not line.startswith("held "):
            continue
        fields = line.split()
        if len(fields) != 2 + len(HELD_FIELDS):
            raise RecordError(f"model_params: unreadable line '{line}'")
        try:
            clock = FIRST_CLOCK + int(fields[1])
            held[clock] = dict(zip(HELD_FIELDS, (float(field) for field in fields[2:])))
        except ValueError as failure:
            raise RecordError(f"model_params: unreadable line '{line}'") from failure
    missing = [clock for clock in range(FIRST_CLOCK, LAST_CLOCK + 1) if clock not in held]
    if missing:
        raise RecordError(f"model_params: no held values for clocks {missing}")
    vref = re.search(r"^vref_v = (\S+)", text, re.MULTILINE)
    if not vref:
        raise RecordError("model_params: no vref_v line")
    return held, float(vref.group(1))


def gain_db(levels, errors, what):
    move = levels[0] - levels[1]
    error = errors[0] - errors[1]
    if error == 0 or move / error <= 0:
        raise RecordError(f"model_params: the held error of {what} has the wrong sign or none")
    return 20 * math.log10(move / error)


# A stage whose output rails, or whose steps the charge equation does not describe, has no
# parameters to give. A stage with other charge gains still has, so the levels themselves
# are not held to their aims.
def check_swing(held, field):
    start = held[FIRST_CLOCK][field]
    for clock in range(FIRST_CLOCK, LAST_CLOCK + 1):
        if abs(held[clock][field] - start) > SWING_LIMIT:
            raise RecordError(f"model_params: {field} of clock {clock} is "
                              f"{(held[clock][field] - start) * 1000:.1f} mV from clock {FIRST_CLOCK}")


def charge_fit(columns, step, what):
    coefficients = fit(columns, step, what)
    residual = float(np.sqrt(np.mean((np.column_stack(columns) @ coefficients - step) ** 2)))
    if residual > FIT_RESIDUAL:
        raise RecordError(f"model_params: the {what} steps leave {residual * 1000:.2f} mV rms of the charge equation")
    return coefficients


# STAGE 1
# A held step is a1 g (u - v1) Vref - (a1/A) y, with g = 1/(1 + (1 + a1)/A), so a1 is fitted
# together with the leak of the held level and then freed of g.
def stage1(held, vref):
    check_swing(held, "y1_held")
    y = {clock: held[clock]["y1_held"] for clock in STAGE1_LEVELS}
    e = {clock: held[clock]["e1_held"] for clock in STAGE1_LEVELS}
    small = gain_db([y[7] + y[9], y[6] + y[10]], [e[7] + e[9], e[6] + e[10]], "OTA1 over +/-0.1 V")
    full = gain_db([y[8], y[11]], [e[8], e[11]], "OTA1 over +/-0.3 V")

    clocks = sorted(STAGE1_V1)
    drive = np.array([-STAGE1_V1[clock] * vref for clock in clocks])
    level = np.array([y[clock] for clock in clocks])
    step = np.array([y[clock + 1] - y[clock] for clock in clocks])
    if np.min(np.abs(step)) < STEP_LEAST:
        raise RecordError(f"model_params: a stage-1 step is {np.min(np.abs(step)) * 1000:.1f} mV, "
                          f"so integ1 did not take its charge")
    a1_effective, _ = charge_fit([drive, level], step, "stage-1")
    gain = 10 ** (small / 20)
    a1 = a1_effective * (1 + (1 + a1_effective) / gain)

    settle = max(abs(held[clock]["y1_end2"] - held[clock]["y1_back2"]) / abs(y[clock + 1] - y[clock])
                 for clock in clocks)
    return {"a1": a1, "gain1_small_db": small, "gain1_full_db": full, "settle1_err": settle,
            "hold1_step_mv": hold_step(held)}


# y1 moves from the value that Cs2 takes at the end of p2 of clock n - 1 to the value held in
# p1 of clock n by a step that follows the v1 of that p2. The fit also takes comp1's own v1 of
# clock n, an offset and the level, and only the first is passed on.
def hold_step(held):
    clocks = range(FIRST_CLOCK + 1, LAST_CLOCK + 1)
    move = np.array([held[clock]["y1_held"] - held[clock - 1]["y1_end2"] for clock in clocks])
    columns = [np.array([HOLD_V1[clock - 1] for clock in clocks], dtype=float),
               np.array([HOLD_V1[clock] for clock in clocks], dtype=float),
               np.ones(len(move)),
               np.array([held[clock]["y1_held"] for clock in clocks])]
    step, _, _, _ = charge_fit(columns, move, "hold-phase")
    return step * 1e3


# STAGE 2
# Stage 2 moves in P1 of clock n by (Cs2 y1 - Cd2 v1 Vref - Cf2 v2 Vref)/Ci2 with the y1 that
# Cs2 took at the end of the P2 before. The fit takes the three charge gains, an offset and
# the leak of the held level, and frees the gains of OTA2's finite gain as in stage 1.
def stage2(held, vref):
    check_swing(held, "y2_held")
    y2 = {clock: held[clock]["y2_held"] for clock in range(FIRST_CLOCK, LAST_CLOCK + 1)}
    e2 = {clock: held[clock]["e2_held"] for clock in range(FIRST_CLOCK, LAST_CLOCK + 1)}
    small = gain_db([y2[11], y2[10]], [e2[11], e2[10]], "OTA2 over 62.5 mV")
    full = gain_db([y2[9], y2[7]], [e2[9], e2[7]], "OTA2 over +/-0.25 V")

    clocks = sorted(STAGE2_V1)
    y1 = np.array([held[clock - 1]["y1_end2"] for clock in clocks])
    v1 = np.array([STAGE2_V1[clock] * vref for clock in clocks])
    v2 = np.array([STAGE2_V2[clock] * vref for clock in clocks])
    level = np.array([y2[clock - 1] for clock in clocks])
    step = np.array([y2[clock] - y2[clock - 1] for clock in clocks])
    travel = max(y2.values()) - min(y2.values())
    if travel < STEP_LEAST * 5:
        raise RecordError(f"model_params: y2 travels {travel * 1000:.1f} mV, so integ2 did not take its charge")
    cs2, cd2, cf2, _, _ = charge_fit([y1, -v1, -v2, np.ones_like(y1), level], step, "stage-2")
    gain = 10 ** (small / 20)
    correction = 1 + (1 + cs2 + cd2 + cf2) / gain

    large = [clock for clock in clocks if abs(y2[clock] - y2[clock - 1]) > 0.1]
    if not large:
        raise RecordError("model_params: no stage-2 step exceeds 0.1 V, so its settling cannot be taken")
    settle = max(abs(held[clock]["y2_end1"] - held[clock]["y2_back1"]) / abs(y2[clock] - y2[clock - 1])
                 for clock in large)
    return {"cs2_gain": cs2 * correction, "cd2_gain": cd2 * correction, "cf2_gain": cf2 * correction,
            "gain2_small_db": small, "gain2_full_db": full, "settle2_err": settle}


# NOISE ESTIMATE
# Per clock and referred to each stage's input: kT/C of the sampling capacitors in both phases
# and on both sides, and the OTA's noise at the virtual ground when the switches open. Stage 2
# refers its DAC capacitors' kT/C and the charge of its virtual ground to y1 through Cs2.
def noise_estimate(text, temp_c):
    values = {}
    for name in ("ota1_vg_noise_uv", "ota2_vg_noise_uv"):
        match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
        if not match:
            raise RecordError(f"model_noise: no {name} line")
        values[name] = float(match.group(1)) * 1e-6
        if not 0 < values[name] < 1e-2:
            raise RecordError(f"model_noise: {name} is {values[name]} V")
    kt = BOLTZMANN * (temp_c + 273.15)
    stage1 = 4 * kt / CS1 + values["ota1_vg_noise_uv"] ** 2
    stage2 = (4 * kt / CS2 + 4 * kt * (CD2 + CF2) / CS2**2
              + (values["ota2_vg_noise_uv"] * (CS2 + CD2 + CF2) / CS2) ** 2)
    return {"noise1_uv": math.sqrt(stage1) * 1e6, "noise2_uv": math.sqrt(stage2) * 1e6}


def charge_parameters(text):
    held, vref = read_held(text)
    if not 0.45 < vref < 0.55:
        raise RecordError(f"model_params: VREFP - VREFN is {vref} V")
    result = {}
    result.update(stage1(held, vref))
    result.update(stage2(held, vref))
    return result


def parameters(text, noise_text, temp_c):
    result = charge_parameters(text)
    result.update(noise_estimate(noise_text, temp_c))
    return result


# A bench's post step is given SIGNOFF_HEADER, but only a command finds the file there. The
# deck that the post follows starts with the same header, up to its cells, so it is taken from there.
def header_file(directory):
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise RecordError("model_params: SIGNOFF_HEADER is not set (run under signoff)")
    header = Path(header)
    if header.is_file():
        return header
    deck = Path(directory) / "run.sp"
    if not deck.is_file():
        raise RecordError(f"model_params: neither {header} nor {deck} exists")
    lines = deck.read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise RecordError(f"model_params: {deck} has no '.include cells.spice' line")
    kept = lines[:lines.index(".include cells.spice")]
    if not any(line.startswith(".lib") for line in kept):
        raise RecordError(f"model_params: {deck} has no model library ahead of its cells")
    header = Path(directory) / "model_header.spice"
    header.write_text("\n".join(kept) + "\n")
    return header


def write_deck(directory, source):
    header = header_file(directory)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise RecordError(f"model_params: SIGNOFF_NETLIST ({netlist}) is not a file (run under signoff)")
    lines = source.read_text().splitlines()
    body = "\n".join(lines[1:]).replace(".include bench_common.inc", f".include {COMMON}")
    deck = Path(directory) / source.name
    deck.write_text(f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n")
    return deck


def run_deck(directory, source):
    deck = write_deck(directory, source)
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^Error|simulation\(s\) aborted|doAnalyses: TRAN", text, re.MULTILINE):
        raise RecordError(f"{source.stem}: ngspice failed (exit {status}), see {log}")
    return text


def run_parameter_deck(directory):
    directory = Path(directory)
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise RecordError("model_params: SIGNOFF_TEMP is not set")
    text = run_deck(directory, DECK)
    noise_text = run_deck(directory, NOISE_DECK)
    return parameters(text, noise_text, float(temp))


# Every parameter but the noise, for a comparison with transistors in transient, which are silent.
def run_charge_deck(directory):
    return charge_parameters(run_deck(Path(directory), DECK))


def main():
    parser = argparse.ArgumentParser(description="Block parameters of integ1 and integ2 for the model")
    parser.add_argument("--log", type=Path, help="read an existing model_params log in place of running it")
    parser.add_argument("--noise-log", type=Path, help="and this model_noise log")
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args()
    try:
        if args.log:
            if not args.noise_log:
                raise RecordError("--log needs --noise-log")
            values = parameters(args.log.read_text(errors="replace"), args.noise_log.read_text(errors="replace"),
                                args.temp)
        else:
            values = run_parameter_deck(os.environ.get("SIGNOFF_DIR", "."))
    except (OSError, RecordError) as failure:
        print(f"blockparams: {failure}", file=sys.stderr)
        for name in PARAMETERS:
            print(f"{name} = failed")
        sys.exit(1)
    for name in PARAMETERS:
        print(f"{name} = {values[name]:.6g}")


if __name__ == "__main__":
    main()
