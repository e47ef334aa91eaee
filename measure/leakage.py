import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import RecordError, run_cli

TITLE = "# biome-cascade test capture"
CLOCK_HZ = 16e6
BAND_HZ = 125e3
FULL_SCALE_POWER = 0.5  # sine of amplitude 1 Vref
# The band must hold at least 128 bins (a bin width of 976.6 Hz at 16 MS/s, so 16384 clocks),
# because the window's main lobe takes 4 bins beside DC and beside every signal bin, and the
# fit's weights are smoothed over 17 bins.
LEAST_BAND_BINS = 128
LEAST_CLOCKS = int(LEAST_BAND_BINS * CLOCK_HZ / BAND_HZ)

MAIN_LOBE = 4  # bins each side of a Blackman-Harris peak
# A bin whose V1 power is over 16 times that of (1 - z^-1) V2 holds input, because E1 alone
# gives 1/g^2 there, under 16 for any g above 1/4.
SIGNAL_RATIO = 16.0
SMOOTH_BINS = 8  # half width of the residual spectrum's moving average
REWEIGHTS = 2
LEAST_USED_SHARE = 0.5  # of the in-band E1 power, in the bins that the fit keeps
LARGEST_RESIDUAL = 0.05  # of the kept bins' (1 - z^-1) V2 power, after the fit

DATA_LINE = re.compile(r"[01] [01]")


class CaptureError(RecordError):
    pass


@dataclass
class Leakage:
    gain: float  # g, the E1 gain of V2
    coefficient: float  # 1 - g, the share of (1 - z^-1) E1 left in V
    gain_error: float  # g - 1
    leak_dbfs: float
    clocks: int
    bins_used: int
    bins_in_band: int
    residual_share: float

    def figures(self):
        return {
            "leak_coefficient": self.coefficient,
            "gain_error": self.gain_error,
            "leak_dbfs": self.leak_dbfs,
        }


# CAPTURE
def read_header(path, lines):
    if not lines or lines[0].rstrip() != TITLE:
        raise CaptureError(f"{path}: the first line must be '{TITLE}'")
    fields = {}
    count = 1
    while count < len(lines) and lines[count].startswith("#"):
        words = lines[count][1:].split()
        count += 1
        if not words or words[0] not in ("clock_hz", "clocks"):
            continue
        if len(words) != 2:
            raise CaptureError(f"{path}:{count}: '{lines[count - 1]}' is not a 'key value' header line")
        if words[0] in fields:
            raise CaptureError(f"{path}:{count}: '{words[0]}' is given twice")
        fields[words[0]] = (words[1], count)
    for key in ("clock_hz", "clocks"):
        if key not in fields:
            raise CaptureError(f"{path}: the header has no '{key}' line")

    text, number = fields["clock_hz"]
    try:
        clock_hz = float(text)
    except ValueError:
        raise CaptureError(f"{path}:{number}: clock_hz '{text}' is not a number") from None
    if clock_hz != CLOCK_HZ:
        raise CaptureError(f"{path}:{number}: clock_hz is {text}, and the estimator holds only {CLOCK_HZ:.0f}")

    text, number = fields["clocks"]
    if not text.isdigit() or int(text) == 0:
        raise CaptureError(f"{path}:{number}: clocks '{text}' is not a positive whole number")
    return int(text), count


def read_capture(path):
    """V1 and V2 as +1 and -1, one pair a clock."""
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    clocks, first = read_header(path, lines)

    data = lines[first:]
    if data and data[0] in ("0", "1"):
        raise CaptureError(f"{path}:{first + 1}: the record has one column, and DOUT1 and DOUT0 are both needed")
    for offset, line in enumerate(data):
        if not DATA_LINE.fullmatch(line):
            cut = ""
            if offset == len(data) - 1 and not text.endswith("\n"):
                cut = ", and the file stops inside it, so it is truncated"
            raise CaptureError(
                f"{path}:{first + offset + 1}: '{line[:40]}' is not two bits (DOUT1 DOUT0) separated by a space{cut}"
            )
    if len(data) < clocks:
        raise CaptureError(f"{path}: truncated, {len(data)} data lines where the header gives {clocks} clocks")
    if len(data) > clocks:
        raise CaptureError(f"{path}: {len(data)} data lines, more than the {clocks} clocks that the header gives")

    bits = np.array([(line[0] == "1", line[2] == "1") for line in data], dtype=int)
    for column, name in ((0, "V1 (DOUT1)"), (1, "V2 (DOUT0)")):
        if np.all(bits[:, column] == bits[0, column]):
            raise CaptureError(f"{path}: {name} is {bits[0, column]} on every clock")
    if clocks < LEAST_CLOCKS:
        raise CaptureError(
            f"{path}: {clocks} clocks are too few for the band, at least {LEAST_CLOCKS} "
            f"({LEAST_BAND_BINS} bins up to {BAND_HZ / 1e3:.0f} kHz) are needed"
        )
    return 2 * bits[:, 0] - 1, 2 * bits[:, 1] - 1


# SPECTRA
def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def smooth(values, half_width):
    kernel = np.ones(2 * half_width + 1)
    return np.convolve(values, kernel, mode="same") / np.convolve(np.ones_like(values), kernel, mode="same")


# ESTIMATE
# D = (1 - z^-1) V2 = -g (1 - z^-1) E1 + (1 - z^-1)^2 E2, and V1 = z^-1 U + (1 - z^-1) E1.
# Outside the input's bins V1 is (1 - z^-1) E1 itself, so D is regressed on V1 there. The
# regressor then carries no E2, and g has none of the attenuation that fitting V1 on D would give.
def estimate_from_bits(v1, v2, path="capture"):
    clocks = len(v1)
    window = blackman_harris(clocks)
    difference = np.zeros(clocks)
    difference[1:] = np.diff(v2)
    top = int(clocks * BAND_HZ / CLOCK_HZ)
    a = np.fft.rfft(window * v1)[: top + 1]
    d = np.fft.rfft(window * difference)[: top + 1]
    power_a = np.abs(a) ** 2
    power_d = np.abs(d) ** 2

    band = np.zeros(top + 1, dtype=bool)
    band[MAIN_LOBE:] = True
    if not np.any(power_d[band] > 0):
        raise CaptureError(f"{path}: V2 has no in-band content, so it carries no E1")

    # INPUT BINS
    # The input (and any distortion of it) is in V1 alone, so its bins stand out in the ratio.
    ratio = power_a / np.maximum(power_d, np.finfo(float).tiny)
    marked = band & (ratio > SIGNAL_RATIO)
    kept = band.copy()
    for bin_index in np.flatnonzero(marked):
        kept[max(bin_index - MAIN_LOBE, 0) : bin_index + MAIN_LOBE + 1] = False
    used_share = power_d[kept].sum() / power_d[band].sum()
    if used_share < LEAST_USED_SHARE:
        raise CaptureError(
            f"{path}: V1 is over {10 * math.log10(SIGNAL_RATIO):.0f} dB above (1 - z^-1) V2 in bins that hold "
            f"{1 - used_share:.0%} of its in-band power, so V2 carries too little E1 or the columns are swapped"
        )

    # WEIGHTED FIT
    # E2 is tonal, so the bins are weighted by the smoothed residual spectrum and refitted.
    weight = np.ones(top + 1)
    for _ in range(REWEIGHTS + 1):
        gain = -np.sum(weight[kept] * np.real(np.conj(a[kept]) * d[kept])) / np.sum(weight[kept] * power_a[kept])
        residual = np.abs(d + gain * a) ** 2
        weight = 1 / np.maximum(smooth(residual, SMOOTH_BINS), np.finfo(float).tiny)

    residual_share = float(residual[kept].sum() / power_d[kept].sum())
    if not math.isfinite(gain) or residual_share > LARGEST_RESIDUAL:
        raise CaptureError(
            f"{path}: {residual_share:.1%} of the in-band power of (1 - z^-1) V2 is left after the fit, "
            f"against at most {LARGEST_RESIDUAL:.0%}, so too little of it is E1 (an idle or DC input, "
            "or V2 not taken from the same modulator as V1)"
        )

    # LEAKED E1
    # The leak (1 - g)(1 - z^-1) E1 is (1/g - 1) D in band, where D is nearly all E1.
    band_power = 2 * power_d.sum() / (clocks * np.sum(window**2))
    leak_power = (1 / gain - 1) ** 2 * band_power
    leak_dbfs = 10 * math.log10(leak_power / FULL_SCALE_POWER) if leak_power > 0 else -math.inf
    return Leakage(
        gain=float(gain),
        coefficient=float(1 - gain),
        gain_error=float(gain - 1),
        leak_dbfs=leak_dbfs,
        clocks=clocks,
        bins_used=int(kept.sum()),
        bins_in_band=int(band.sum()),
        residual_share=residual_share,
    )


def estimate(path):
    v1, v2 = read_capture(path)
    return estimate_from_bits(v1, v2, path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.leakage",
        description="E1 leakage of the MASH cancellation from a TEST-mode capture of V1 and V2.",
    )
    parser.add_argument("file", help="capture with the biome-cascade test capture header")
    args = parser.parse_args(argv)
    return run_cli("leakage", lambda: estimate(args.file).figures())


if __name__ == "__main__":
    sys.exit(main())
