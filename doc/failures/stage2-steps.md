# Stage-2 steps short of their charge equation at ss_cold

top_seq checks every stage-2 step against (Cs2 y1 - Cd2 v1 Vref - Cf2 v2 Vref)/Ci2, within
2% of Cf2 Vref/Ci2 (4 mV). At tt it held, but ss_cold and ff_hot missed.

Cause: two things. The first judged clocks fell inside the start-up, while the bias and
the CMFB loops were still settling (up to 19 clocks at ss_cold), which gave errors up to
35%. After start-up, the steps that move y2 towards the edge of its range came out up to
1.7% short at ss_cold. A look at y2 in P1 put incomplete settling of OTA2 (one unit,
40 uA tail) near 0.3% and its finite gain with the 450 fF of input capacitors on the
virtual ground near 0.5%; the rest was not traced.

Attempts, each run as top_seq at ss_cold on the schematic:

| Attempt | Change | stage2_error_pct | worst step after start-up |
|---|---|---|---|
| 1 | OTA2 one unit, clocks 2 to 48 judged | 34.6 | 3.6% |
| 2 | 16 start-up clocks, clocks 17 to 64 judged, OTA2 two units | 2.65 | 2.65% |
| 3 | as 2, with the integ2 virtual-ground switches doubled | 2.59 | 2.59% |

Attempt 2 was kept after the third, since doubling the switches gained 0.06 points at
ss_cold and lost 0.3 at ff_hot. The worst steps all had v1 = v2 = +1 and drove y2 towards
-0.3 V, where OTA2's gain was lowest at 1.08 V.

Fix: the second cut of the OTA (doc/design_notes.md) at three units for OTA2, and Ci2 at
400 fF a side, so that a2 = 0.25 and y2 stays within +/-0.25 V where OTA2 keeps its gain.
The step unit Cf2 Vref/Ci2 is now 125 mV, so the row allows 2.5 mV. A fit of the ss_cold
steps with the new Ci2 put all three charge gains 1.1 to 1.3% low at 10 ns into the hold
phase and the fit residual at 0.25%: the held outputs had not recovered from the dip that
the CMFB's Cs causes when it connects at the start of the hold phase. Read 15, 20 and 25 ns
into the phase, the same record gave 1.31%, 1.23% and 1.23%, so top_seq now reads the held
outputs at 20 ns. On the schematic, `signoff sim signoff/biome_cascade.toml top_seq
--corner ss_cold,ff_hot` gave 1.195% at ss_cold and 1.252% at ff_hot.
