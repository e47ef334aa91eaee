# OTA1 at 85 C and 1.08 V, attempt 1: the first cut

Design: the first-cut folded cascode of cells/ota.spice, sized to the plan's first-cut
targets.

Run: `signoff sim signoff/biome_cascade.toml integ1_gain --corner ss_cold,ff_hot --at temp=85 --at vdd=1.08`, schematic.

| Case | gain over +/-0.1 V | gain over +/-0.3 V |
|---|---|---|
| ss, 85 C, 1.08 V | 49.4 dB | 43.4 dB |
| ff, 85 C, 1.08 V | 51.1 dB | 45.1 dB |

Cause: the PMOS cascode had 0.13 V across it at an output of 0.70 V, so the gain fell away
over the swing of y1.
