# OTA1 gain under 55 dB in mismatch samples at ss_cold

ota1_gain_mismatch holds integ1_gain's gain_db at 55 dB in each of 8 fixed-seed mismatch
samples at ss_cold. Runs by `signoff sim signoff/biome_cascade.toml integ1_gain --corner
ss_cold --samples 8 -j 3`, with integ1 extracted.

| Design | Nominal | Samples 1 to 8 (dB) | Misses |
|---|---|---|---|
| before the CMFB dummies (CI run named in the README) | 55.39 | two of them 53.67 and 54.52 | 2 |
| CMFB dummies, shield and OTA2 at VCM | 55.33 | 54.94, 53.92, 55.21, 56.11, 54.81, 55.27, 55.36, 55.22 | 3 |
| XMN3A at 3.6 um, since undone | 55.40 | 55.01, 53.99, 55.28, 56.18, 54.88, 55.32, 55.45, 55.27 | 2 |

Cause: the gain over +/-0.1 V follows the sample's input offset. In the second run it rose
from 53.92 dB at -1.22 mV (sample 2) and 54.81 dB at -0.61 mV (sample 5) to 56.96 dB at
+1.09 mV (sample 4), with the other samples, within 0.7 mV of zero, at 55.17 to 55.88 dB.
The 14 clocks of the bench's hold walk y1 off centre by a1 times the offset each clock, so
the held levels sit on one side of the swing, where the sample's gain is lower or higher.
Sample 1 misses over +/-0.3 V (54.94 dB). With 0.3 to 0.4 dB of nominal margin, an offset
of half a millivolt of the wrong sign is enough to miss. The narrower XMN3A, since undone, raised
every sample by 0.05 to 0.09 dB, which brought sample 1 back over the row (55.01 dB) and
left samples 2 and 5 under it. The clock generator's RC delays changed the devices that the
fixed seeds draw for, so the samples of later runs differ from these (the README's results
section has the run of the design as committed).

Fix: none yet. No change was aimed at this row. A larger nominal gain at ss_cold, or a gain
that varies less across the middle of the swing, would serve it.
