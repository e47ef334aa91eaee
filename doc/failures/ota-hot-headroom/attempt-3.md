# OTA1 at 85 C and 1.08 V, attempt 3: more cascode current and a supply-tracking VCMO

Design: as attempt 2, with the VBNC branch of bias at 25 uA, a 5% wider folding mirror, the
output common-mode reference VCMO rising by a sixteenth of the supply above 1.08 V, and the
14-clock gain bench.

Run: `signoff sim signoff/biome_cascade.toml integ1_gain --corner ss_cold,ff_hot --at temp=85 --at vdd=1.08`, schematic,
and later with integ1 extracted (50.66 and 50.49 dB over +/-0.3 V).

| Case | gain over +/-0.1 V | gain over +/-0.3 V |
|---|---|---|
| ss, 85 C, 1.08 V | 53.2 dB | 50.1 dB |
| ff, 85 C, 1.08 V | 53.2 dB | 50.0 dB |

Also tried on the gain bench at ff_hot only, and undone: twice as wide sinks with a lower
sink drain voltage (+2 dB at ff_hot, -1.2 dB at ss_cold), twice as wide NMOS cascodes, and a
lower sink drain voltage alone.
