# integ1 on steps to the top of y1's range, attempt 1: NMOS headroom

Design: OTA1's NMOS cascodes at 80/3.5 um and sinks at 40/4 um a unit (eight fingers, the
fingers as drawn), the CMC share of the sinks and the bias replicas scaled with them, and
XMN3A at 8 um, which lowers the sink drains by about 45 mV. A DC sweep of one ota_core at
k = 4 with the bias cell gave the low cascode +0.019 V over its saturation voltage at ff_hot
with y1 at +0.38 V, against -0.050 V before.

Run: a copy of the run deck of `signoff sim signoff/biome_cascade.toml integ1_top_step
--corner ff_hot --samples 0 --schematic` with the sizes patched, and `signoff sim
signoff/biome_cascade.toml integ1_gain --corner ss_cold,tt --schematic --samples 0` on a
worktree with the same sizes.

| Figure | Before | Attempt 1 |
|---|---|---|
| integ1_top_step settle_ns, ff_hot, schematic | 33.63 | 27.89 |
| ota1_gain at ss_cold, schematic (dB) | 55.62 | 55.20 |
| ota1_gain at tt, schematic (dB) | 56.01 | 55.92 |
| ota1_gain, ss and tt at 85 C and 1.08 V, schematic (dB) | 52.04, 51.75 | 53.55, 53.55 |

Cause of the miss: the lower sink drain and the wider sinks raise the output conductance at
ss_cold, and the extracted ota1_gain sits 0.38 dB under the schematic's, so the locked row
would fall to about 54.8 dB. Twice as wide cascode and sink rows also do not fit integ1's
area bound as drawn. The cascodes alone twice as wide, with the sink drains kept, gave
36.71 ns.
