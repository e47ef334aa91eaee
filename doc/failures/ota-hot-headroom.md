# OTA1 gain under 55 dB at 85 C and 1.08 V

The project rows ota1_gain_hot_low_supply hold integ1_gain's gain_db (the lower of the
+/-0.1 V and +/-0.3 V figures) at 55 dB at ss and ff with 85 C and 1.08 V. Neither locked
corner has that case. The rows are still missed, at about 50 dB.

Cause: at 85 C and 1.08 V the folded cascode has too little voltage for every device to
stay saturated over the +/-0.3 V differential swing of y1, and too little intrinsic gain
even at mid-swing. The NMOS devices of this kit have an Early voltage of only 2 to 3.5 V
at 0.25 to 0.3 V across them, whatever their length, so a longer cascode or sink buys
little. The input pair in weak inversion loses about 2.6 dB of gm between -40 C and 85 C
at fixed current. Two reviews of the second cut, each with its own DC sweeps of one OTA
unit, put the gain there at 53 to 54 dB over +/-0.1 V and 51 to 52 dB over +/-0.3 V at
every process corner.

Attempts, each run as `signoff sim signoff/biome_cascade.toml integ1_gain --corner
ss_cold,ff_hot --at temp=85 --at vdd=1.08` on the schematic (gain over +/-0.1 V /
+/-0.3 V, dB):

| Attempt | Design | ss, 85 C, 1.08 V | ff, 85 C, 1.08 V |
|---|---|---|---|
| 1 | first cut | 49.4 / 43.4 | 51.1 / 45.1 |
| 2 | second cut of the OTA (weak-inversion pair, wide PMOS cascodes, folding sources 0.2 V from VDD) | 53.5 / 50.9 | 53.7 / 50.1 |
| 3 | as 2, with the 25 uA VBNC branch, a 5% wider folding mirror, VCMO and the 14-clock gain bench | 53.2 / 50.1 | 53.2 / 50.0 |

Between attempts 2 and 3 we also tried, on the gain bench at ff_hot only, twice as wide
sinks with a lower sink drain voltage (+2 dB at ff_hot, -1.2 dB at ss_cold, so undone),
twice as wide NMOS cascodes (mid-swing up, edge down) and a lower sink drain voltage alone
(down everywhere).

Fix: none that holds. The locked corners are met over both ranges (tt, ss_cold and ff_hot
at 1.2, 1.08 and 1.32 V). The rows stay on the pending list with these figures. What is left
is a larger change: gain boosting of the NMOS cascodes, or a lower a1 with Cs2/Cf2
re-ratioed to shrink the y1 swing, each with its own review. By the plan's SNDR budget the
unshaped E1 leakage at 50 dB is about 8e-9 Vref^2, which with the other terms leaves about
68 dB at -6 dBFS. That is an estimate, not a model result.

What the gain costs the modulator was later run on the real-number model, with the ss_cold
parameters of the model bench but gains of 53.2 dB (OTA1, +/-0.1 V), 50.0 dB (OTA1, +/-0.3 V)
and 53 / 50 dB (OTA2), and the ff_hot noise: 70.0, 69.3 and 69.9 dB at -6 dBFS for noise seeds
1, 2 and 3, against the 60 dB of the sndr row and about 70.5 dB at the locked corners. The
E1 that leaks through the moved NTF1 zero is small against the thermal noise, so the rows are
kept as out of reach, with the records of the three attempts in doc/failures/ota-hot-headroom/
listed in the configuration.

Later changes moved these figures without an attempt aimed at them. With the CMFB charge
dummies, the shield on CMC and OTA2 at VCM (doc/failures/cmfb-startup.md), the gain over
+/-0.3 V at 85 C and 1.08 V with integ1 extracted was 51.18 dB at ss and 51.10 dB at ff, and
with XMN3A at 3.6 um (doc/design_notes.md, since undone) 51.51 and 51.57 dB (`signoff sim
signoff/biome_cascade.toml integ1_gain --corner ss_cold,ff_hot --at temp=85 --at vdd=1.08`;
the run at tt, ss_cold and ff_hot gives the same cases with the locked corners). The rows
stay out of reach.
