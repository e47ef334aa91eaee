import math
from pathlib import Path

import numpy as np
import pytest

from measure import topseq
from clirun import assert_measure_fails, run_measure

CASES = Path(__file__).parent / "cases"
PERIOD = 62.5e-9
T0 = 100e-9
VDD = 1.2
VCM = 0.55
VREF = 0.5
EDGE = 100e-12
CLOCKS = 48
TEST_FIRST = 41  # the last 8 clocks give raw words, as in the bench
VG1 = 0.50  # virtual-ground levels
VG2 = 0.47
CLOCK_LAG = 2.4e-9  # P1D and P2D after their CLK edges
DECIDE1 = 0.6e-9
DECIDE2 = 0.8e-9


def sign(value):
    return 1 if value > 0 else -1


def mash(clocks=CLOCKS, a1=0.4, cs2=250e-15, cd2=100e-15, cf2=100e-15, ci2=400e-15, clip=0.45, offset=0.0):
    """Behavioural 1-1 MASH with the circuit's clocking. Index n = 0 is the clock before clock 1."""
    count = clocks + 2
    u = np.linspace(-0.4, 0.4, count)
    y1 = np.zeros(count + 1)
    y2 = np.zeros(count)
    v1 = np.zeros(count, dtype=int)
    v2 = np.zeros(count, dtype=int)
    y1[0], y2[0] = 0.013, -0.021
    v1[0], v2[0] = sign(y1[0]), sign(y2[0])
    y1[1] = y1[0] + a1 * (u[0] - v1[0]) * VREF
    for n in range(1, count):
        v1[n] = sign(y1[n])
        y1[n + 1] = y1[n] + a1 * (u[n] - v1[n]) * VREF
        step = (cs2 * y1[n] - cd2 * v1[n] * VREF - cf2 * v2[n - 1] * VREF) / ci2 + offset
        y2[n] = np.clip(y2[n - 1] + step, -clip, clip)
        v2[n] = sign(y2[n])
    dout = np.zeros(count, dtype=int)
    dout[1:] = (v1[1:] + v2[1:] - v2[:-1] + 3) // 2
    return {"u": u, "y1": y1[:count], "y2": y2, "v1": v1, "v2": v2, "dout": dout}


def start(n):
    return T0 + (n - 1) * PERIOD


def held(values, moves):
    """Analog waveform: values[n] is reached over the interval moves(n) and then held."""
    points = [(0.0, values[0])]
    for n in range(1, len(values)):
        begin, end = moves(n)
        points += [(begin, values[n - 1]), (end, values[n])]
    return points


def logic(bits, change):
    points = [(0.0, bits[0] * VDD)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            points += [(change(n), bits[n - 1] * VDD), (change(n) + EDGE, bits[n] * VDD)]
    return points


def pulses(times, width):
    """Logic pulses of the given width starting at the given times."""
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + EDGE, VDD), (time + width, VDD), (time + width + EDGE, 0.0)]
    return points


def write_record(
    path, sequence, stop_clock=CLOCKS + 1, swap_y2=False, dout_delay=0, cm1=(), cm2=(), vg1=(), vg2=(),
    decide=(DECIDE1, DECIDE2), late=None, silent=None,
    test_first=TEST_FIRST, raw_first="test", raw_delay=0, swap_raw=False, wrong_words=(),
):
    """Write the record that the transistor run would give for the sequence, in wrdata form.

    cm1 and cm2 are (time, volts) points of each output common mode's distance from VCM, and
    vg1 and vg2 those of each virtual-ground common mode from its own level. Each comparator's
    raw decision follows its clock by decide[stage - 1]; late = (stage, clock, seconds) delays
    one decision further, and silent = (stage, clock) leaves one out.
    TEST is high for the words of clocks test_first on (None: never), and the words are raw bits
    from clock raw_first on, which follows TEST unless given. The words of the clocks in
    wrong_words have DOUT0 inverted.
    """
    u, y1, y2 = sequence["u"], sequence["y1"], sequence["y2"]
    count = len(u)
    stop = start(stop_clock + 1)
    clocks = np.arange(count)
    if raw_first == "test":
        raw_first = test_first

    # y1 settles in p2 of the clock before, y2 in p1 of its own clock
    y1_wave = held(y1, lambda n: (start(n - 1) + PERIOD / 2 + 1e-9, start(n - 1) + PERIOD / 2 + 20e-9))
    y2_wave = held(y2, lambda n: (start(n) + 1.5e-9, start(n) + 20e-9))
    u_wave = [(start(n) + PERIOD / 2, u[n]) for n in range(count)]
    bits1 = (sequence["v1"] + 1) // 2
    bits2 = (sequence["v2"] + 1) // 2

    # WORDS
    raw = bits2 * 2 + bits1 if swap_raw else bits1 * 2 + bits2
    raw = np.roll(raw, raw_delay)
    raw_clocks = clocks >= raw_first if raw_first is not None else np.zeros(count, dtype=bool)
    words = np.roll(np.where(raw_clocks, raw, sequence["dout"]), dout_delay)
    words[list(wrong_words)] ^= 1
    test = (clocks >= test_first).astype(int) if test_first is not None else np.zeros(count, dtype=int)

    def side(points, polarity):
        return [(time, VCM + polarity * value / 2) for time, value in points]

    # COMPARATOR CLOCKS AND RAW DECISIONS
    clock_edges = {1: [start(n) + CLOCK_LAG for n in range(count)],
                   2: [start(n) + PERIOD / 2 + CLOCK_LAG for n in range(count)]}
    raw = {}
    for stage, bits in ((1, sequence["v1"]), (2, sequence["v2"])):
        moments = {"dp": [], "dn": []}
        for n, edge in enumerate(clock_edges[stage]):
            if silent == (stage, n):
                continue
            delay = decide[stage - 1] + (late[2] if late and late[:2] == (stage, n) else 0.0)
            moments["dp" if bits[n] > 0 else "dn"].append(edge + delay)
        for name, times in moments.items():
            raw[f"{name}{stage}"] = pulses(times, PERIOD / 2 - decide[stage - 1] - 1e-9)

    signals = {
        "rst_n": [(0.0, 0.0), (T0 - 25e-9, 0.0), (T0 - 25e-9 + EDGE, VDD)],
        "inp": [(time, VCM + value * VREF / 2) for time, value in u_wave],
        "inn": [(time, VCM - value * VREF / 2) for time, value in u_wave],
        "y1p": side(y1_wave, 1),
        "y1n": side(y1_wave, -1),
        "y2p": side(y2_wave, -1 if swap_y2 else 1),
        "y2n": side(y2_wave, 1 if swap_y2 else -1),
        "v1": logic(bits1, lambda n: start(n) + 2e-9),
        "v2": logic(bits2, lambda n: start(n) + PERIOD / 2 + 2e-9),
        "dout1": logic(words >> 1, lambda n: start(n + 1) + 300e-12),
        "dout0": logic(words & 1, lambda n: start(n + 1) + 300e-12),
        "test": logic(test, lambda n: start(n + 1) - 20e-9),
        "g1p": [(0.0, VG1)],
        "g1n": [(0.0, VG1)],
        "g2p": [(0.0, VG2)],
        "g2n": [(0.0, VG2)],
        "p1d": pulses(clock_edges[1], PERIOD / 2 - 1e-9),
        "p2d": pulses(clock_edges[2], PERIOD / 2 - 1e-9),
        **raw,
    }
    common = {"y1p": cm1, "y1n": cm1, "y2p": cm2, "y2n": cm2, "g1p": vg1, "g1n": vg1, "g2p": vg2, "g2n": vg2}
    times = {0.0, stop}
    for points in list(signals.values()) + list(common.values()):
        times.update(time for time, _ in points if 0 <= time <= stop)
    times = np.array(sorted(times))
    columns = [times]
    for name, points in signals.items():
        point_times, values = zip(*sorted(points, key=lambda point: point[0]))
        column = np.interp(times, point_times, values)
        if common.get(name):
            point_times, values = zip(*sorted(common[name]))
            column = column + np.interp(times, point_times, values)
        columns.append(column)
    names = ["time"] + [f"v({name})" for name in signals]
    with open(path, "w") as file:
        file.write(" ".join(f"{name:<17}" for name in names) + "\n")
        for row in np.column_stack(columns):
            file.write(" ".join(f"{value: .10e}" for value in row) + "\n")
    return path


def measure(tmp_path, sequence, last=CLOCKS, **options):
    return topseq.measure(write_record(tmp_path / "seq.dat", sequence, **options), T0, VDD, VCM, last=last)


def level(base, *bumps, width=2e-9):
    """A common-mode distance of base volts with triangular bumps of (time, height)."""
    points = [(0.0, base)]
    for time, height in bumps:
        points += [(time - width, base), (time, base + height), (time + width, base)]
    return points


def phase_end(clock, phase):
    return start(clock) + (0.5 if phase == 1 else 1.0) * PERIOD - 1e-9


def run_cli(*args):
    return run_measure("topseq", *args)


# KNOWN ANSWERS


def test_ideal_mash(tmp_path):
    sequence = mash()
    assert np.ptp(sequence["v2"]) == 2 and np.ptp(sequence["v1"]) == 2
    figures = measure(tmp_path, sequence)
    assert figures["decision_errors"] == 0
    assert figures["stage2_error_pct"] < 1e-6
    assert figures["a1_fit"] == pytest.approx(0.4, rel=1e-6)
    assert figures["stage2_gain"] == pytest.approx(1.0, rel=1e-6)
    assert figures["cd2_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert abs(figures["stage2_offset_mv"]) < 1e-6
    assert figures["dout_errors"] == 0
    assert figures["test_word_errors"] == 0
    assert figures["cm1_settle_mv"] < 1e-6 and figures["cm2_settle_mv"] < 1e-6
    assert figures["cm1_vcm_mv"] < 1e-6 and figures["cm2_vcm_mv"] < 1e-6


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_stage2_offset(tmp_path, offset):
    figures = measure(tmp_path, mash(offset=offset, clip=10))
    assert figures["stage2_offset_mv"] == pytest.approx(offset * 1e3, rel=1e-6)
    assert figures["stage2_gain"] == pytest.approx(1.0, rel=1e-6)
    assert figures["cd2_ratio"] == pytest.approx(1.0, rel=1e-6)
    # 4 mV is 3.2% of Cf2 Vref / Ci2 (125 mV) on every step
    assert figures["stage2_error_pct"] == pytest.approx(3.2, rel=1e-6)


def test_stage2_offset_with_cf2_doubled(tmp_path):
    figures = measure(tmp_path, mash(cf2=200e-15, offset=-3e-3, clip=10))
    assert figures["stage2_offset_mv"] == pytest.approx(-3.0, rel=1e-6)
    assert figures["stage2_gain"] == pytest.approx(0.5, rel=1e-6)
    assert figures["cd2_ratio"] == pytest.approx(0.5, rel=1e-6)


def test_cf2_wrong_sign(tmp_path):
    # y2 runs to its clip and v2 stops toggling, so Cf2 cannot be told from the offset
    sequence = mash(cf2=-100e-15)
    assert np.ptp(sequence["v2"][10:]) == 0
    figures = measure(tmp_path, sequence)
    assert figures["stage2_error_pct"] > 150
    assert math.isnan(figures["stage2_gain"]) and math.isnan(figures["stage2_offset_mv"])


def test_cf2_doubled(tmp_path):
    figures = measure(tmp_path, mash(cf2=200e-15, clip=10))
    assert figures["stage2_error_pct"] == pytest.approx(100, rel=1e-6)
    assert figures["stage2_gain"] == pytest.approx(0.5, rel=1e-6)
    assert figures["cd2_ratio"] == pytest.approx(0.5, rel=1e-6)


def test_cd2_and_a1_off(tmp_path):
    figures = measure(tmp_path, mash(a1=0.44, cd2=110e-15))
    assert figures["a1_fit"] == pytest.approx(0.44, rel=1e-6)
    assert figures["cd2_ratio"] == pytest.approx(1.1, rel=1e-6)
    assert figures["stage2_gain"] == pytest.approx(1.1, rel=1e-6)
    # Cd2 10 fF high is 10% of Cf2 Vref / Ci2 on every step
    assert figures["stage2_error_pct"] == pytest.approx(10, rel=1e-6)


def test_swapped_y2_polarity(tmp_path):
    figures = measure(tmp_path, mash(), swap_y2=True)
    assert figures["decision_errors"] > 30
    assert figures["stage2_error_pct"] > 50


def test_decision_errors_counted_above_margin_only(tmp_path):
    sequence = mash()
    large1 = [n for n in range(2, CLOCKS) if abs(sequence["y1"][n]) > 0.02][:2]
    large2 = [n for n in range(2, CLOCKS) if abs(sequence["y2"][n]) > 0.02][5]
    for n in large1:
        sequence["v1"][n] *= -1
    sequence["v2"][large2] *= -1
    # a wrong decision on 3 mV is within the margin
    sequence["y1"][40] = -0.003 * sequence["v1"][40]
    assert measure(tmp_path, sequence)["decision_errors"] == 3


@pytest.mark.parametrize("first, second", [(3.0, 1.0), (1.0, 3.0)])
def test_worst_stage2_step(tmp_path, first, second):
    sequence = mash()
    sequence["y2"][10] += first / 100 * 0.125
    sequence["y2"][30] += second / 100 * 0.125
    assert measure(tmp_path, sequence)["stage2_error_pct"] == pytest.approx(3.0, rel=1e-6)


def test_dout_one_clock_late(tmp_path):
    assert measure(tmp_path, mash(), dout_delay=1)["dout_errors"] > 10


def test_dout_single_wrong_word(tmp_path):
    sequence = mash()
    sequence["dout"][20] ^= 1
    sequence["dout"][33] ^= 2
    assert measure(tmp_path, sequence)["dout_errors"] == 2


# TEST MODE


def raw_bits(sequence):
    return (sequence["v1"] + 1) + (sequence["v2"] + 1) // 2


def test_raw_words_one_clock_late(tmp_path):
    sequence = mash()
    raw = raw_bits(sequence)
    slips = int(np.sum(raw[TEST_FIRST : CLOCKS + 1] != raw[TEST_FIRST - 1 : CLOCKS]))
    assert slips >= 3
    figures = measure(tmp_path, sequence, raw_delay=1)
    assert figures["test_word_errors"] == slips
    assert figures["dout_errors"] == 0


def test_raw_bits_swapped(tmp_path):
    sequence = mash()
    window = slice(TEST_FIRST, CLOCKS + 1)
    differing = int(np.sum(sequence["v1"][window] != sequence["v2"][window]))
    assert differing >= 2
    figures = measure(tmp_path, sequence, swap_raw=True)
    assert figures["test_word_errors"] == differing
    assert figures["dout_errors"] == 0


def test_test_pin_ignored(tmp_path):
    sequence = mash()
    window = slice(TEST_FIRST, CLOCKS + 1)
    wrong = int(np.sum(sequence["dout"][window] != raw_bits(sequence)[window]))
    assert wrong >= 3
    assert measure(tmp_path, sequence, raw_first=None)["test_word_errors"] == wrong


def test_raw_words_start_one_clock_late(tmp_path):
    sequence = mash()
    assert sequence["dout"][TEST_FIRST] != raw_bits(sequence)[TEST_FIRST]
    figures = measure(tmp_path, sequence, raw_first=TEST_FIRST + 1)
    assert figures["test_word_errors"] == 1
    assert figures["dout_errors"] == 0


# Both forms of the words on either side of the TEST edge differ, so reading TEST one clock
# early or late miscounts.
@pytest.mark.parametrize("test_first", [22, 42])
def test_test_edge_at_other_clocks(tmp_path, test_first):
    sequence = mash()
    for n in (test_first - 1, test_first):
        assert sequence["dout"][n] != raw_bits(sequence)[n]
    figures = measure(tmp_path, sequence, test_first=test_first)
    assert figures["dout_errors"] == 0
    assert figures["test_word_errors"] == 0


@pytest.mark.parametrize("combined, raw", [([20, 33], [44]), ([25], [42, 47])])
def test_word_errors_counted_by_mode(tmp_path, combined, raw):
    figures = measure(tmp_path, mash(), wrong_words=combined + raw)
    assert figures["dout_errors"] == len(combined)
    assert figures["test_word_errors"] == len(raw)


def test_test_never_high(tmp_path):
    figures = measure(tmp_path, mash(), test_first=None)
    assert math.isnan(figures["test_word_errors"])
    assert figures["dout_errors"] == 0


def test_test_high_throughout(tmp_path):
    figures = measure(tmp_path, mash(), test_first=0)
    assert math.isnan(figures["dout_errors"])
    assert figures["test_word_errors"] == 0


def test_raw_words_that_cannot_show_a_swap(tmp_path):
    sequence = mash()
    sequence["v2"][TEST_FIRST:] = sequence["v1"][TEST_FIRST:]
    sequence["dout"][1:] = (sequence["v1"][1:] + sequence["v2"][1:] - sequence["v2"][:-1] + 3) // 2
    assert math.isnan(measure(tmp_path, sequence, swap_raw=True)["test_word_errors"])


# COMMON MODE


def test_common_mode_known_answer(tmp_path):
    cm1 = level(3e-3, (phase_end(5, 2), 80e-3), (phase_end(12, 2), 15e-3))
    cm2 = level(-7e-3, (phase_end(20, 1), -4e-3))
    figures = measure(tmp_path, mash(), cm1=cm1, cm2=cm2)

    # the 80 mV bump falls before clock 8
    assert figures["cm1_settle_mv"] == pytest.approx(15, rel=1e-6)
    assert figures["cm1_vcm_mv"] == pytest.approx(3, rel=1e-6)
    assert figures["cm2_settle_mv"] == pytest.approx(4, rel=1e-6)
    assert figures["cm2_vcm_mv"] == pytest.approx(7, rel=1e-6)


@pytest.mark.parametrize("first, second", [(12e-3, 5e-3), (5e-3, 12e-3)])
def test_common_mode_worst_of_two(tmp_path, first, second):
    cm2 = level(0.0, (phase_end(10, 1), first), (phase_end(25, 2), -second))
    figures = measure(tmp_path, mash(), cm2=cm2)
    assert figures["cm2_settle_mv"] == pytest.approx(12, rel=1e-6)
    assert figures["cm1_settle_mv"] < 1e-6


def test_common_mode_settled_per_phase_end(tmp_path):
    # p2 ends sit 6 mV above VCM and p1 ends on it
    cm1 = level(0.0, *[(phase_end(clock, 2), 6e-3) for clock in range(1, CLOCKS + 1)], width=5e-9)
    figures = measure(tmp_path, mash(), cm1=cm1)
    assert figures["cm1_settle_mv"] < 1e-6
    assert figures["cm1_vcm_mv"] == pytest.approx(6, rel=1e-6)


# COMMON MODE AT EVERY INSTANT
# Bumps in the middle of a phase, which the phase-end figures never see.


def test_excursions_known_answer(tmp_path):
    middle = start(20) + 10e-9
    cm1 = level(0.0, (middle, -37e-3), (start(30) + 40e-9, 21e-3))
    vg2 = level(0.0, (start(25) + PERIOD / 2 + 5e-9, 12e-3))
    figures = measure(tmp_path, mash(), cm1=cm1, vg2=vg2)
    assert figures["cm1_out_excursion_mv"] == pytest.approx(37, rel=1e-6)
    assert figures["cm2_vg_excursion_mv"] == pytest.approx(12, rel=1e-6)
    assert figures["cm1_vg_excursion_mv"] < 1e-6 and figures["cm2_out_excursion_mv"] < 1e-6
    assert figures["cm1_settle_mv"] < 1e-6


@pytest.mark.parametrize("first, second", [(30e-3, 8e-3), (8e-3, 30e-3)])
def test_excursions_worst_of_two(tmp_path, first, second):
    vg1 = level(0.0, (start(12) + 8e-9, first), (start(40) + 45e-9, -second))
    assert measure(tmp_path, mash(), vg1=vg1)["cm1_vg_excursion_mv"] == pytest.approx(30, rel=1e-6)


def test_excursions_from_each_phase_level(tmp_path):
    # p2 sits 6 mV above p1, which is its settled level; only the time point on each phase edge,
    # half way up the 0.1 ns step, is off its level, by 3 mV
    steps = [(0.0, 0.0)]
    for clock in range(0, CLOCKS + 2):
        steps += [(start(clock) + PERIOD / 2 - 0.05e-9, 0.0), (start(clock) + PERIOD / 2 + 0.05e-9, 6e-3),
                  (start(clock + 1) - 0.05e-9, 6e-3), (start(clock + 1) + 0.05e-9, 0.0)]
    figures = measure(tmp_path, mash(), cm2=steps)
    assert figures["cm2_out_excursion_mv"] == pytest.approx(3, rel=1e-3)
    assert figures["cm2_vcm_mv"] == pytest.approx(6, rel=1e-6)


def test_excursion_outside_judged_clocks_ignored(tmp_path):
    cm1 = level(0.0, (start(5) + 10e-9, 80e-3))
    path = write_record(tmp_path / "seq.dat", mash(), cm1=cm1)
    figures = topseq.measure(path, T0, VDD, VCM, first=8, last=CLOCKS)
    assert figures["cm1_out_excursion_mv"] < 1e-6


# RAW DECISION DELAY


def test_decision_delays_known_answer(tmp_path):
    figures = measure(tmp_path, mash())
    assert figures["decide1_ns"] == pytest.approx(DECIDE1 * 1e9, rel=1e-6)
    assert figures["decide2_ns"] == pytest.approx(DECIDE2 * 1e9, rel=1e-6)


@pytest.mark.parametrize("stage, clock", [(1, 15), (2, 31)])
def test_decision_delay_worst_clock(tmp_path, stage, clock):
    figures = measure(tmp_path, mash(), late=(stage, clock, 0.9e-9))
    expected = (DECIDE1, DECIDE2)[stage - 1] + 0.9e-9
    assert figures[f"decide{stage}_ns"] == pytest.approx(expected * 1e9, rel=1e-6)
    other = 3 - stage
    assert figures[f"decide{other}_ns"] == pytest.approx((DECIDE1, DECIDE2)[other - 1] * 1e9, rel=1e-6)


def test_cli_prints_figures(tmp_path):
    path = write_record(tmp_path / "seq.dat", mash())
    result = run_cli(path, "--t0", T0, "--vdd", VDD, "--vcm", VCM)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {
        "decision_errors", "stage2_error_pct", "a1_fit", "stage2_gain", "cd2_ratio", "stage2_offset_mv",
        "dout_errors", "test_word_errors", "cm1_settle_mv", "cm1_vcm_mv", "cm2_settle_mv", "cm2_vcm_mv",
        "cm1_out_excursion_mv", "cm1_vg_excursion_mv", "cm2_out_excursion_mv", "cm2_vg_excursion_mv",
        "decide1_ns", "decide2_ns",
    }
    assert float(lines["stage2_gain"]) == pytest.approx(1.0, rel=1e-5)


# FAILURES


def assert_cli_fails(*args):
    return assert_measure_fails("topseq", *args)


def test_missing_file(tmp_path):
    assert "no such file" in assert_cli_fails(tmp_path / "absent.dat", "--t0", T0, "--vdd", VDD, "--vcm", VCM)


def test_missing_column(tmp_path):
    path = write_record(tmp_path / "seq.dat", mash())
    lines = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(fields[:7] + fields[8:]) for fields in lines) + "\n")
    assert "y2n" in assert_cli_fails(path, "--t0", T0, "--vdd", VDD, "--vcm", VCM)


def drop_column(path, name):
    lines = [line.split() for line in path.read_text().splitlines()]
    index = lines[0].index(f"v({name})")
    path.write_text("\n".join(" ".join(fields[:index] + fields[index + 1 :]) for fields in lines) + "\n")


@pytest.mark.parametrize("name", ["test", "g2n", "p1d", "dn2"])
def test_missing_later_column(tmp_path, name):
    path = write_record(tmp_path / "seq.dat", mash())
    drop_column(path, name)
    assert f"'{name}'" in assert_cli_fails(path, "--t0", T0, "--vdd", VDD, "--vcm", VCM)


@pytest.mark.parametrize("silent", [(1, 20), (2, 33)])
def test_missing_raw_decision_fails(tmp_path, silent):
    path = write_record(tmp_path / "seq.dat", mash(), silent=silent)
    message = assert_cli_fails(path, "--t0", T0, "--vdd", VDD, "--vcm", VCM)
    assert f"comp{silent[0]} makes no raw decision in clock {silent[1]}" in message


def test_garbled_line():
    assert "not finite" in assert_cli_fails(CASES / "topseq_garbled.dat", "--t0", 20e-9, "--vdd", VDD, "--vcm", VCM)


def test_truncated_line(tmp_path):
    path = write_record(tmp_path / "seq.dat", mash())
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    assert_cli_fails(path, "--t0", T0, "--vdd", VDD, "--vcm", VCM)


def test_too_few_clocks(tmp_path):
    path = write_record(tmp_path / "seq.dat", mash(), stop_clock=30)
    assert "too few clocks" in assert_cli_fails(path, "--t0", T0, "--vdd", VDD, "--vcm", VCM)


def test_constant_decisions_print_nan_fit(tmp_path):
    sequence = mash()
    sequence["v1"][:] = 1
    sequence["v2"][:] = 1
    path = write_record(tmp_path / "seq.dat", sequence)
    result = run_cli(path, "--t0", T0, "--vdd", VDD, "--vcm", VCM)
    assert result.returncode == 0 and "singular" in result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["stage2_gain"] == lines["cd2_ratio"] == lines["stage2_offset_mv"] == "nan"
    assert lines["decision_errors"] != "nan"


def test_missing_vcm(tmp_path):
    path = write_record(tmp_path / "seq.dat", mash())
    result = run_cli(path, "--t0", T0, "--vdd", VDD)
    assert result.returncode != 0 and "=" not in result.stdout


def test_vcm_outside_supply(tmp_path):
    path = write_record(tmp_path / "seq.dat", mash())
    assert "VCM" in assert_cli_fails(path, "--t0", T0, "--vdd", VDD, "--vcm", 1.5)


def test_common_mode_window_too_short(tmp_path):
    path = write_record(tmp_path / "seq.dat", mash())
    assert "settled common mode" in assert_cli_fails(path, "--t0", T0, "--vdd", VDD, "--vcm", VCM, "--last", 30)
