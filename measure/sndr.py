import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal.windows import blackmanharris

CLOCK_HZ = 16e6
BAND_HZ = 125e3
RECORD_CLOCKS = 65536
# A coherent tone under the four-term Blackman-Harris window fills bins up to 3 away, and its
# first null is 4 away. Those 4 bins each side belong to the tone, and bins 0 to 4 to DC.
LOBE_BINS = 4


class SpectrumError(Exception):
    pass


@dataclass
class Sndr:
    sndr_db: float
    signal_power: float  # in the square of the record's unit
    noise_power: float   # in band, tone and DC bins left out
    band_bins: int


def read_words(path, clocks=RECORD_CLOCKS):
    """V = 2 DOUT - 3 from a file of one DOUT word (0 to 3) a line."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) != clocks:
        raise SpectrumError(f"{path}: {len(lines)} words where {clocks} are expected")
    words = np.empty(clocks, dtype=int)
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text not in ("0", "1", "2", "3"):
            raise SpectrumError(f"{path}:{number}: '{line}' is not a DOUT word")
        words[number - 1] = int(text)
    return 2 * words - 3


def band_bins(length, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    return int(np.floor(length * band_hz / clock_hz))


def power_spectrum(values):
    """One-sided power per bin, scaled so that a sine of amplitude A sums to A^2/2 over its lobe."""
    window = blackmanharris(len(values), sym=False)
    spectrum = np.abs(np.fft.rfft(values * window)) ** 2
    return spectrum * 2 / (len(values) * np.sum(window**2))


def sndr(values, signal_bin, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise SpectrumError("the record is empty")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds values that are not finite")
    top = band_bins(values.size, clock_hz, band_hz)
    if signal_bin - LOBE_BINS <= LOBE_BINS or signal_bin + LOBE_BINS > top:
        raise SpectrumError(
            f"bin {signal_bin} and its main lobe do not fit between the DC bins and the band edge "
            f"(bin {top} for {values.size} clocks)"
        )

    power = power_spectrum(values)
    tone = np.arange(signal_bin - LOBE_BINS, signal_bin + LOBE_BINS + 1)
    inside = np.zeros(power.size, dtype=bool)
    inside[LOBE_BINS + 1 : top + 1] = True
    peak = LOBE_BINS + 1 + int(np.argmax(power[LOBE_BINS + 1 : top + 1]))
    if peak != signal_bin:
        raise SpectrumError(f"no tone at bin {signal_bin}: the largest in-band bin is {peak}")
    inside[tone] = False

    signal = float(np.sum(power[tone]))
    noise = float(np.sum(power[inside]))
    if noise <= 0:
        raise SpectrumError("the band holds no noise, so the SNDR is not defined")
    return Sndr(10 * np.log10(signal / noise), signal, noise, top)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.sndr",
        description="SNDR over 0 to 125 kHz of a record of DOUT words at 16 MS/s.",
    )
    parser.add_argument("file", help="one DOUT word (0 to 3) a line")
    parser.add_argument("--bin", type=int, required=True, help="bin of the input tone")
    parser.add_argument("--clocks", type=int, default=RECORD_CLOCKS, help="words in the record")
    args = parser.parse_args(argv)
    try:
        result = sndr(read_words(args.file, args.clocks), args.bin)
    except SpectrumError as error:
        print(f"sndr: error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
