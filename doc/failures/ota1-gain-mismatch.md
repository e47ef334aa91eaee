# OTA1 gain under 55 dB in mismatch samples at ss_cold

ota1_gain_mismatch holds integ1_gain's gain_db at 55 dB in each of 8 fixed-seed mismatch
samples at ss_cold. Runs by `signoff sim signoff/biome_cascade.toml integ1_gain --corner
ss_cold --samples 8 -j 3`, with integ1 extracted.

| Design | Nominal | Samples 1 to 8 (dB) | Misses |
|---|---|---|---|
| before the CMFB dummies (CI run named in the README) | 55.39 | two of them 53.67 and 54.52 | 2 |
| CMFB dummies, shield and OTA2 at VCM | 55.33 | 54.94, 53.92, 55.21, 56.11, 54.81, 55.27, 55.36, 55.22 | 3 |
| XMN3A at 3.6 um, since undone | 55.40 | 55.01, 53.99, 55.28, 56.18, 54.88, 55.32, 55.45, 55.27 | 2 |

The cause first given here was that the gain over +/-0.1 V follows the sample's input offset,
which walks y1 off centre during the bench's hold. It does not hold. The design as committed
at 2f95051 was run again with `signoff sim signoff/biome_cascade.toml integ1_gain --corner
ss_cold --samples 8 -j 2` (integ1 extracted), with the figures of the clean-clone CI run to
the digits printed:

| Sample | Offset (mV) | Gain over +/-0.1 V (dB) | Gain over +/-0.3 V (dB) | gain_db |
|---|---|---|---|---|
| nominal | +0.02 | 55.33 | 55.68 | 55.33 |
| 1 | -0.97 | 56.70 | 56.85 | 56.70 |
| 2 | +0.72 | 55.40 | 55.32 | 55.32 |
| 3 | +0.76 | 56.54 | 54.35 | 54.35 |
| 4 | -0.26 | 53.64 | 55.06 | 53.64 |
| 5 | +0.42 | 55.62 | 55.55 | 55.55 |
| 6 | -0.51 | 54.93 | 55.27 | 54.93 |
| 7 | -0.05 | 54.80 | 54.78 | 54.78 |
| 8 | +1.05 | 55.38 | 54.80 | 54.80 |

The largest offset of either sign gives the highest gain (sample 1) or a middling one
(sample 8), and the lowest gain comes with an offset of a quarter of a millivolt (sample 4).
A rerun of the nominal case and samples 1 to 4 at reltol 1e-4, recorded with finding G3 of the
design review, gave the same gains within 0.01 dB, so the spread is not the solver's. What the figures do show is that each sample's gain changes with the part of the
swing it is read over, by up to 2.2 dB and in either direction (samples 3 and 4), while the
nominal device changes by 0.35 dB. The gain is set by output devices that sit at the edge of
saturation at ss_cold, 1.08 V, so a few millivolts of threshold mismatch in the cascodes,
folding sources or sinks move it at one end of the swing or the other. The nominal ss_cold
gain leaves 0.33 dB for that, which five of the eight samples use up.

Fix: none yet. No change was aimed at this row. A gain with margin at every point of the
swing, which regulated cascodes give, would serve it.
