# integ1_settle passed a step that did not happen

The first integ1_settle timed one centred step (y1 from -0.2 to +0.2 V) and took the
last exit from the 0.1% band as the later of two measures, one for each edge of the band.
Both measures were allowed to fail, and a failed one kept the start of the window. A y1
that never moved (a reversed DAC, an OTA at a rail) then printed a settling time near
zero and met the row. On a clean run the far-edge measure failed too, because y1 settles
from below without overshoot.

Fix:

- The last exit is the last zero crossing of |y1 - final| - band. It exists in every
  record where the step happened, so a missing crossing fails the run.
- A step under 80% of its charge equation a1 (u - v1) Vref fails the run, and the rows
  integ1_step_edge and integ1_step_centre hold each step within 3% of it.
- A second step starts from y1 = -0.3 V with a -6 dBFS input, which lifts one output to
  0.73 V at every corner. settle_ns is the worse of the two steps.
- The start value is read at the CLK edge. At the P2 edge, the P1-to-P2 transition (the P1
  switches opening and comp1's reset) had already added 7 to 12 mV to the step.

Figures from the schematic, `signoff sim signoff/biome_cascade.toml integ1_settle
--corner tt,ss_cold,ff_hot`:

| Corner | step_edge_mv | settle_edge_ns | step_centre_mv | settle_centre_ns |
|---|---|---|---|---|
| tt | 299.3 | 14.8 | 399.1 | 15.6 |
| ss_cold | 299.1 | 20.1 | 399.0 | 20.0 |
| ff_hot | 299.0 | 14.9 | 398.6 | 19.9 |

These are on the first cut (OTA1 at three units). With OTA1 at four units the deck gave
299.0 mV in 14.0 ns and 398.6 mV in 14.5 ns at tt, and 298.9 mV in 18.1 ns and 398.5 mV
in 17.9 ns at ss_cold.

At ff_hot the centred step ends in a slow tail close to the band, so its time depends on
what came before. In copies of the deck it took 18.2 ns after a 230 ns stretch of the edge
step's P2 and 20.5 ns with four ordinary clocks between the two steps, against 19.9 ns in
the committed deck. The original single-step deck, with 40 start-up clocks and a 200 ns
window, gave 16.7 ns there.
