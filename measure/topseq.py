import argparse
import math
import sys

import numpy as np

from measure import CLOCK_PERIOD, RecordError, check_clock_span, check_reset_release, fit, read_record, run_cli

CS2 = 250e-15
CD2 = 100e-15
CF2 = 100e-15
CI2 = 400e-15
VREF = 0.5
DECISION_MARGIN = 5e-3  # |y| below this is not judged
# The held outputs are read 20 ns into the phase. The CMFB's switched capacitors connect
# across the outputs as the hold phase starts, and the output dips and recovers within
# about 15 ns. The value read is the one the comparator decided on, because the hold
# restores it.
DECIDE_DELAY = 20e-9
# Output common modes are read at both phase ends, from clock 8 on. The settled value of a phase
# end is its mean over the last 16 judged clocks.
STARTUP_CLOCKS = 8
SETTLED_CLOCKS = 16
PHASE_END = 1e-9  # sampled this long before the edge that ends the phase

COLUMNS = ("inp", "inn", "y1p", "y1n", "y2p", "y2n", "v1", "v2", "dout1", "dout0", "test")
# Virtual grounds, comparator clocks and raw decisions, for the figures read at every instant
INSTANT_COLUMNS = ("g1p", "g1n", "g2p", "g2n", "p1d", "p2d", "dp1", "dn1", "dp2", "dn2")


def sign(values):
    return np.where(np.asarray(values) > 0, 1, -1)


# SAMPLING
# Clock n (n = 1, 2, ...) starts at the rising CLK edge t[n] = t0 + (n - 1) * period, where t0 is
# the first rising edge after RST_N is released. Within clock n:
#   y1[n]  is held by OTA1 in p1 and decided by comp1 at its start: read at t[n] + delay
#   v1[n]  is comp1's SR-latch output, stable over the falling edge: read at t[n] + period / 2
#   u[n]   is sampled by Cs1 up to the end of p1: read at t[n] + period / 2
#   y2[n]  is held by OTA2 in p2 and decided by comp2 at its start: read at t[n] + period / 2 + delay
#   v2[n]  is comp2's SR-latch output, stable over the next rising edge: read at t[n + 1]
#   dout[n], the word of the pair (v1[n], v2[n]), is registered at t[n + 1]: read at t[n + 1] + period / 2
#   test[n] selects that word's form at the same edge: read at t[n + 1]
def sample_clocks(record, t0, period, vdd, first, last, delay=DECIDE_DELAY):
    for name in COLUMNS:
        record.column(name)
    clocks = np.arange(first, last + 1)
    start = t0 + (clocks - 1) * period
    check_clock_span(record, t0, period, first, last, start[0], start[-1] + 1.5 * period)

    def differential(positive, negative, times):
        return record.value_at(positive, times) - record.value_at(negative, times)

    half = start + 0.5 * period
    return {
        "clock": clocks,
        "y1": differential("y1p", "y1n", start + delay),
        "v1": 2 * record.logic_at("v1", half, vdd) - 1,
        "u": differential("inp", "inn", half) / VREF,
        "y2": differential("y2p", "y2n", half + delay),
        "v2": 2 * record.logic_at("v2", start + period, vdd) - 1,
        "dout": 2 * record.logic_at("dout1", start + 1.5 * period, vdd)
        + record.logic_at("dout0", start + 1.5 * period, vdd),
        "test": record.logic_at("test", start + period, vdd).astype(bool),
    }


def decision_errors(samples):
    count = 0
    for y, v in ((samples["y1"], samples["v1"]), (samples["y2"], samples["v2"])):
        judged = np.abs(y) > DECISION_MARGIN
        count += int(np.sum(judged & (v != sign(y))))
    return count


# STEPS
# Stage 1 moves in p2 of clock n: y1[n + 1] - y1[n] = a1 (u[n] - v1[n]) Vref.
# Stage 2 moves in p1 of clock n, from the y1[n] that Cs2 took at the end of p2 of clock n - 1,
# Cd2 driven by comp1's raw decision v1[n] and Cf2 by the latched v2[n - 1]:
#   y2[n] - y2[n - 1] = (Cs2 y1[n] - Cd2 v1[n] Vref - Cf2 v2[n - 1] Vref) / Ci2
def stage1_steps(samples):
    step = np.diff(samples["y1"])
    drive = (samples["u"][:-1] - samples["v1"][:-1]) * VREF
    return step, drive


def stage2_steps(samples):
    step = np.diff(samples["y2"])
    y1 = samples["y1"][1:]
    v1 = samples["v1"][1:]
    v2 = samples["v2"][:-1]
    return step, y1, v1, v2


def stage2_error_pct(samples):
    step, y1, v1, v2 = stage2_steps(samples)
    expected = (CS2 * y1 - CD2 * v1 * VREF - CF2 * v2 * VREF) / CI2
    return float(np.max(np.abs(step - expected))) / (CF2 * VREF / CI2) * 100


# A stage 2 that stops toggling (railed, or fed back with the wrong sign) leaves v2 constant,
# which the offset column cannot be told from. Its fit figures then print as nan, so that
# their rows fail while the decision and step figures still print.
def stage_fits(samples):
    step1, drive1 = stage1_steps(samples)
    (a1,) = fit([drive1], step1, "stage-1")
    step2, y1, v1, v2 = stage2_steps(samples)
    try:
        gs, gd, gf, offset = fit([y1, -v1 * VREF, -v2 * VREF, np.ones_like(y1)], step2, "stage-2")
        if abs(gf) < 1e-12:
            raise RecordError("the stage-2 fit found no Cf2 feedback")
    except RecordError as failure:
        print(f"topseq: {failure}; the stage-2 fit figures are nan", file=sys.stderr)
        return {"a1_fit": float(a1), "stage2_gain": math.nan, "cd2_ratio": math.nan, "stage2_offset_mv": math.nan}
    return {
        "a1_fit": float(a1),
        "stage2_gain": float(a1 * gs / gf),
        "cd2_ratio": float(gd / gf),
        "stage2_offset_mv": float(offset) * 1e3,
    }


# COMMON MODE
# The largest distance of each phase end's common mode from its settled value over clocks
# STARTUP_CLOCKS to last, and the larger distance of the two settled values from VCM.
def common_mode(record, t0, period, vcm, last, first=STARTUP_CLOCKS, settled=SETTLED_CLOCKS):
    if last - first + 1 < 2 * settled:
        raise RecordError(f"clocks {first} to {last} are too few to find a settled common mode")
    clocks = np.arange(first, last + 1)
    start = t0 + (clocks - 1) * period
    check_clock_span(record, t0, period, first, last, start[0], start[-1] + period)
    figures = {}
    for stage in (1, 2):
        level = 0.5 * (record.column(f"y{stage}p") + record.column(f"y{stage}n"))
        finals = settled_phase_levels(record, level, t0, period, last, settled)
        drift = distance = 0.0
        for end, final in zip((start + 0.5 * period - PHASE_END, start + period - PHASE_END), finals):
            drift = max(drift, float(np.max(np.abs(np.interp(end, record.time, level) - final))))
            distance = max(distance, abs(final - vcm))
        figures[f"cm{stage}_settle_mv"] = drift * 1e3
        figures[f"cm{stage}_vcm_mv"] = distance * 1e3
    return figures


# COMMON MODE AT EVERY INSTANT
# Each output and virtual-ground common mode is compared, at every time point of the judged
# clocks, with its settled level in the same phase: the mean of that phase's end over the last
# SETTLED_CLOCKS judged clocks. A time point belongs to p1 in the first half of its clock.
def settled_phase_levels(record, level, t0, period, last, settled=SETTLED_CLOCKS):
    clocks = np.arange(last - settled + 1, last + 1)
    start = t0 + (clocks - 1) * period
    return tuple(
        float(np.mean(np.interp(end, record.time, level)))
        for end in (start + 0.5 * period - PHASE_END, start + period - PHASE_END)
    )


def common_mode_excursions(record, t0, period, first, last, settled=SETTLED_CLOCKS):
    if last - first + 1 < settled:
        raise RecordError(f"clocks {first} to {last} are too few to find a settled common mode")
    begin = t0 + (first - 1) * period
    end = t0 + last * period
    check_clock_span(record, t0, period, first, last, begin, end)
    inside = (record.time >= begin) & (record.time <= end)
    in_p1 = np.mod(record.time[inside] - t0, period) < 0.5 * period
    figures = {}
    for stage in (1, 2):
        for kind, node in (("out", "y"), ("vg", "g")):
            level = 0.5 * (record.column(f"{node}{stage}p") + record.column(f"{node}{stage}n"))
            settled_p1, settled_p2 = settled_phase_levels(record, level, t0, period, last, settled)
            reference = np.where(in_p1, settled_p1, settled_p2)
            figures[f"cm{stage}_{kind}_excursion_mv"] = float(np.max(np.abs(level[inside] - reference))) * 1e3
    return figures


# RAW DECISION DELAY
# From the comparator clock's rise to the first rise of DP or DN, both at half the supply, in
# every judged clock: comp1 on P1D in the first half of the clock, comp2 on P2D in the second.
def rising_crossing(record, name, level, begin, end):
    """First time in [begin, end] at which the column rises through level, or None."""
    values = record.column(name)
    time = record.time
    crossing = np.nonzero((values[:-1] < level) & (values[1:] >= level) & (time[1:] >= begin) & (time[:-1] <= end))[0]
    for index in crossing:
        moment = time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
        if begin <= moment <= end:
            return float(moment)
    return None


def decision_delays(record, t0, period, vdd, first, last):
    half = 0.5 * vdd
    figures = {}
    for stage, clock, offset in ((1, "p1d", 0.0), (2, "p2d", 0.5)):
        worst = 0.0
        for number in range(first, last + 1):
            begin = t0 + (number - 1 + offset) * period
            end = begin + 0.5 * period
            edge = rising_crossing(record, clock, half, begin, end)
            if edge is None:
                raise RecordError(f"{record.path}: {clock.upper()} does not rise in clock {number}")
            decisions = [rising_crossing(record, f"{side}{stage}", half, edge, end) for side in ("dp", "dn")]
            decisions = [moment for moment in decisions if moment is not None]
            if not decisions:
                raise RecordError(f"{record.path}: comp{stage} makes no raw decision in clock {number}")
            worst = max(worst, min(decisions) - edge)
        figures[f"decide{stage}_ns"] = worst * 1e9
    return figures


# WORDS
# With TEST low the word is (V + 3)/2 = (v1[n] + v2[n] - v2[n - 1] + 3)/2, which needs the clock
# before, so the first judged clock gives no combined word. With TEST high it is {V1, V2}, that is
# DOUT1 = v1[n] and DOUT0 = v2[n] at the same latency. A mode with no judged word prints nan.
def dout_errors(samples):
    v1 = samples["v1"][1:]
    v2 = samples["v2"][1:]
    v2_previous = samples["v2"][:-1]
    expected = (v1 + v2 - v2_previous + 3) // 2
    normal = ~samples["test"][1:]
    if not normal.any():
        print("topseq: no combined word is judged, TEST is high throughout; dout_errors is nan", file=sys.stderr)
        return math.nan
    return int(np.sum(samples["dout"][1:][normal] != expected[normal]))


# A word of v1 = v2 reads the same with DOUT1 and DOUT0 swapped, so the raw words must hold at
# least one pair that differs before they count.
def raw_word_errors(samples):
    test = samples["test"]
    if not test.any():
        print("topseq: TEST is never high at a judged edge; test_word_errors is nan", file=sys.stderr)
        return math.nan
    v1 = samples["v1"][test]
    v2 = samples["v2"][test]
    if not np.any(v1 != v2):
        print("topseq: v1 equals v2 in every TEST clock, so swapped bits cannot show; test_word_errors is nan",
              file=sys.stderr)
        return math.nan
    expected = (v1 + 1) + (v2 + 1) // 2
    return int(np.sum(samples["dout"][test] != expected))


def measure(path, t0, vdd, vcm, period=CLOCK_PERIOD, first=1, last=48, delay=DECIDE_DELAY, model_directory=None):
    if last - first < 4:
        raise RecordError("at least five clocks are needed")
    if not np.isfinite(vcm) or not 0 < vcm < vdd:
        raise RecordError(f"VCM of {vcm} V is not inside the supply")
    record = read_record(path)
    check_reset_release(record, t0, period, vdd)
    samples = sample_clocks(record, t0, period, vdd, first, last, delay)
    figures = {
        "decision_errors": decision_errors(samples),
        "stage2_error_pct": stage2_error_pct(samples),
    }
    figures.update(stage_fits(samples))
    if model_directory is not None:
        from measure import modelseq

        figures.update(modelseq.stage2_gain_gap(record, t0, period, first, last, figures["stage2_gain"],
                                                stage_fits, model_directory))
    figures["dout_errors"] = dout_errors(samples)
    figures["test_word_errors"] = raw_word_errors(samples)
    figures.update(common_mode(record, t0, period, vcm, last))
    figures.update(common_mode_excursions(record, t0, period, first, last))
    figures.update(decision_delays(record, t0, period, vdd, first, last))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.topseq",
        description="Decisions, stage-2 charge steps, combined and TEST-mode words from a top_seq record.",
    )
    parser.add_argument("file", help="wrdata record with time, " + ", ".join(COLUMNS + INSTANT_COLUMNS))
    parser.add_argument("--t0", type=float, required=True, help="first rising CLK edge after RST_N release, s")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage, V")
    parser.add_argument("--vcm", type=float, required=True, help="common-mode reference, V")
    parser.add_argument("--period", type=float, default=CLOCK_PERIOD, help="clock period, s")
    parser.add_argument("--first", type=int, default=1, help="first clock judged")
    parser.add_argument("--last", type=int, default=48, help="last clock judged")
    parser.add_argument("--delay", type=float, default=DECIDE_DELAY, help="y1, y2 sampled this long after the edge, s")
    parser.add_argument("--model", metavar="DIR", help="run the model's charge deck and the model on the same input "
                        "in DIR, and print its stage2_gain and the gap to the transistors'")
    args = parser.parse_args(argv)
    return run_cli(
        "topseq",
        lambda: measure(args.file, args.t0, args.vdd, args.vcm, args.period, args.first, args.last, args.delay,
                        args.model),
    )


if __name__ == "__main__":
    sys.exit(main())
