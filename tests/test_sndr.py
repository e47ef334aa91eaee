import numpy as np
import pytest

from measure.sndr import SpectrumError, read_words, sndr
from clirun import assert_measure_fails, run_measure

CLOCKS = 65536
BIN = 61
AMPLITUDE = 0.5
OSR = 64


def sine(amplitude=AMPLITUDE, signal_bin=BIN, phase=0.3):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(CLOCKS) / CLOCKS + phase)


def white(sigma, seed):
    return sigma * np.random.default_rng(seed).standard_normal(CLOCKS)


def sigma_for(snr_db, amplitude=AMPLITUDE):
    """White noise over the whole Nyquist band whose in-band share gives snr_db."""
    return np.sqrt(amplitude**2 / 2 * OSR * 10 ** (-snr_db / 10))


def write_words(path, words):
    path.write_text("".join(f"{word}\n" for word in words))
    return path


# KNOWN ANSWERS


# One record's noise estimate spreads by about 0.3 dB, so the noise powers of eight are averaged.
def test_sine_in_white_noise():
    sigma = sigma_for(60.0)
    results = [sndr(sine() + white(sigma, seed), BIN) for seed in range(1, 9)]
    noise = np.mean([result.noise_power for result in results])
    assert results[0].signal_power == pytest.approx(AMPLITUDE**2 / 2, rel=0.01)
    assert 10 * np.log10(AMPLITUDE**2 / 2 / noise) == pytest.approx(60.0, abs=0.3)


def test_noise_doubled_costs_6_db():
    noise = white(sigma_for(60.0), 3)
    once = sndr(sine() + noise, BIN).sndr_db
    twice = sndr(sine() + 2 * noise, BIN).sndr_db
    assert once - twice == pytest.approx(6.02, abs=0.05)


def test_harmonic_counts_as_distortion():
    third = sine(AMPLITUDE * 10 ** (-50 / 20), 3 * BIN)
    result = sndr(sine() + third + white(sigma_for(90.0), 5), BIN)
    assert result.sndr_db == pytest.approx(50.0, abs=0.1)


def test_dc_and_out_of_band_left_out():
    noisy = sine() + white(sigma_for(60.0), 4)
    base = sndr(noisy, BIN).sndr_db
    offset = sndr(noisy + 0.2, BIN).sndr_db
    beyond = sndr(noisy + sine(0.3, 3000), BIN).sndr_db
    assert offset == pytest.approx(base, abs=0.01)
    assert beyond == pytest.approx(base, abs=0.01)


def test_smaller_tone_lower_sndr():
    noise = white(sigma_for(60.0), 6)
    full = sndr(sine() + noise, BIN).sndr_db
    tenth = sndr(sine(AMPLITUDE / 10) + noise, BIN).sndr_db
    assert full - tenth == pytest.approx(20.0, abs=0.05)


# REFUSED RECORDS


@pytest.mark.parametrize("signal_bin", [BIN + 1, BIN - 1, 40])
def test_wrong_bin_fails(signal_bin):
    with pytest.raises(SpectrumError, match="no tone"):
        sndr(sine() + white(sigma_for(60.0), 2), signal_bin)


def test_empty_record_fails():
    with pytest.raises(SpectrumError, match="empty"):
        sndr([], BIN)


def test_record_without_tone_fails():
    with pytest.raises(SpectrumError, match="no tone"):
        sndr(white(0.01, 7), BIN)


@pytest.mark.parametrize("signal_bin", [4, 8, 509, 600])
def test_bin_outside_band_fails(signal_bin):
    with pytest.raises(SpectrumError, match="do not fit"):
        sndr(sine(signal_bin=signal_bin), signal_bin)


def test_short_record_fails():
    with pytest.raises(SpectrumError, match="do not fit"):
        sndr(sine()[:4096], BIN)


def test_value_not_finite_fails():
    values = sine()
    values[100] = np.nan
    with pytest.raises(SpectrumError, match="not finite"):
        sndr(values, BIN)


# WORD FILES


def test_words_read_as_v(tmp_path):
    path = write_words(tmp_path / "words.txt", [0, 1, 2, 3])
    assert list(read_words(path, 4)) == [-3, -1, 1, 3]


@pytest.mark.parametrize(
    "lines, message",
    [
        (["0", "1", "2"], "3 words where 4"),
        (["0", "1", "2", "3", "1"], "5 words where 4"),
        (["0", "1", "4", "3"], "not a DOUT word"),
        (["0", "1 0", "2", "3"], "not a DOUT word"),
        (["0", "", "2", "3"], "not a DOUT word"),
    ],
)
def test_bad_word_file_fails(tmp_path, lines, message):
    path = tmp_path / "words.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpectrumError, match=message):
        read_words(path, 4)


def test_missing_word_file_fails(tmp_path):
    with pytest.raises(SpectrumError, match="no such file"):
        read_words(tmp_path / "none.txt", 4)


# COMMAND LINE


def test_cli_figure(tmp_path):
    words = np.where(sine() + white(0.5, 8) > 0, 3, 0)
    path = write_words(tmp_path / "words.txt", words)
    result = run_measure("sndr", path, "--bin", BIN)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("sndr_db = ")


def test_cli_garbled_fails(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("0\n1\nx\n" * 10)
    assert "not a DOUT word" in assert_measure_fails("sndr", path, "--bin", BIN, "--clocks", 30)
