# OTA1 at 85 C and 1.08 V, attempt 2: the second cut of the OTA

Design: the input pair in weak inversion (56/0.6 um, 30 uA tail a unit), wide PMOS
cascodes, folding sources 0.2 V from VDD, OTA1 at four units.

Run: `signoff sim signoff/biome_cascade.toml integ1_gain --corner ss_cold,ff_hot --at temp=85 --at vdd=1.08`, schematic.

| Case | gain over +/-0.1 V | gain over +/-0.3 V |
|---|---|---|
| ss, 85 C, 1.08 V | 53.5 dB | 50.9 dB |
| ff, 85 C, 1.08 V | 53.7 dB | 50.1 dB |

Cause: the NMOS cascodes and sinks have an Early voltage of only 2 to 3.5 V at 0.25 to
0.3 V across them, and the weak-inversion pair loses about 2.6 dB of gm from -40 C to 85 C.
