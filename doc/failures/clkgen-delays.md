# Clock generator phases out of range

The first clkgen gave a P1D lag of 1.18 ns and a non-overlap gap of 2.34 ns at tt, both
above their ranges (0.3 to 0.8 ns and 0.8 to 2 ns). With shorter delay devices the
crossings still missed: a lag of 0.844 ns at ss, 1.08 V, 85 C and a gap of 0.765 ns at
ff, 1.32 V, -40 C.

Cause: the delay inverters had L = 1 um, and long-channel delays are slowest hot and
fastest cold, so the spread over temperature is large.

Fix: the lag delays use L = 0.45 um and the feedback delays L = 0.65 um, which puts both
crossings inside the ranges (lag 0.760 ns, gap 0.819 ns, from clkgen_phases on the
schematic at those two crossings, run outside CI). The margins there are thin and
are listed in signoff/pending.

## Thin margins at the crossings

With the L = 0.45 and 0.65 um inverters, the gap spread from 0.819 ns (ff, 1.32 V, -40 C)
to 1.887 ns (ss, 1.08 V, 85 C) and the lag from 0.333 to 0.760 ns over the locked corners
and the nine crossings. Both sat within 2% of the windows' geometric centres, so no choice
of length could widen both margins.

Cause: gate delays spread 2.3 to 1 over process, supply and temperature, against windows
of 2.5 and 2.67 to 1. Long-channel inverters are slowest hot and at low supply, and
fastest cold at high supply.

### RC delay with cap_cmim

Design: each delay became an inverter of 2/0.13 um devices charging a cap_cmim through an
rppd resistor, read by a 1:1 inverter whose threshold stays within 0.47 to 0.49 of VDD.
The lag element (22 um of rppd, a 5.5 x 5.5 um cap_cmim) was driven from an, in place of
the two long-channel inverters, and the feedback element (28 um, 6 x 6 um) from PHD.

Run: `signoff sim signoff/biome_cascade.toml clkgen_phases --corner tt,ss_cold,ff_hot -j 2 --samples 0`, schematic.

| Corner | gap_min_ns | gap_max_ns | p1d_lag_ns | p2d_lag_ns |
|---|---|---|---|---|
| tt | 1.759 | 1.760 | 0.6697 | 0.6689 |
| ss_cold | 2.664 | 2.665 | 0.9999 | 0.9997 |
| ff_hot | 1.315 | 1.316 | 0.5133 | 0.5127 |

Cause: the lag spread 1.95 to 1 and the gap 2.03 to 1 between ss_cold and ff_hot alone,
so no choice of R and C would have centred them with more margin than before. The
cap_cmim and rppd corners go together (wcs at ss_cold, bcs at ff_hot), so the RC product
spreads 1.49 to 1 in the same direction as the gates. On top of that the reader is slow on
a slow ramp at ss, 1.08 V and -40 C, where the two thresholds add up to 0.92 V and both
devices are barely on when the input crosses the middle. It took 0.40 ns from its input
crossing to its output at ss_cold against 0.14 ns at ff_hot. Driving the lag element from
the NOR output and a two-stage reader cut that residue but left the lag above 1.9 to 1
over the 12 corners. Those variants were run outside signoff, on the same deck with the
kit's corner libraries and `.option rshunt=1e12`.

Several of these variants found no operating point at ss and -40 C ("Transient op
failed, timestep too small" after gmin and source stepping), which `.option rshunt=1e12`
cured. The cause was not found. The design below found its operating point at every
corner of clkgen_phases, in top_seq at tt, in comp_resolve and integ2_stage at ss_cold and
ff_hot, and in integ1_gain and integ1_settle at ss_cold, but two of its near variants (readers of 3/0.5 um, and a 6 um PMOS in
the feedback reader) did not at ss_cold_hv.

### RC delay with a MOS gate capacitor

Fix: the capacitor is the gate of an sg13_lv_nmos device (2 x 2 um, about 50 fF inverted),
charged from 0 V on the timed edge, so it starts in depletion. Its oxide is thinner at ff
and its threshold lower at ff and hot, so it holds more charge where the gates are fast
and less where they are slow, and it does not follow the cap corner. The readers are 4:1
inverters, whose threshold (0.52 to 0.57 of VDD) falls at ss. The lag element is driven
from the NOR output, in parallel with the an and bn inverters. doc/design_notes.md
describes the design and holds the figures at all 12 corners. Over those corners the gap
spans 1.024 ns (ff_hot) to 1.587 ns (ss_cold) and the lag 0.429 ns (ss_cold_hv) to
0.562 ns (ss_cold), from `signoff sim signoff/biome_cascade.toml clkgen_phases --corner
tt,ss_cold,ff_hot -j 2 --samples 0` and `signoff sim crossings/biome_cascade_crossings.toml
clkgen_phases --corner ss_cold_hv,ss_cold_lv,ss_hot_lv,ff_hot_lv,ff_cold_hv,ss_cold_bcs,ff_hot_wcs,ss_hot_lv_capwcs,ff_hot_lv_capwcs -j 2 --samples 0`,
on the schematic. The supply current rose from 22.3 to 27.2 uA at tt. The slowest edge
fell from 0.201 to 0.158 ns, both at ss_hot_lv. The earlier design's figure there comes
from the same deck run outside signoff.

### Operating point lost at ss and -40 C

The design review of the RC delays (doc/design_review.rst, G1) found that clkgen_phases
found no operating point at ss, -40 C, 1.32 V with res_bcs, and in 5 of 60 mismatch seeds
at ss_cold, with every node voltage NaN after gmin and source stepping. Removing the four
gate capacitors cured it and an ideal resistor in place of rppd did not. A 2-finger gate
capacitor of the same area still failed in 4 of 60 seeds, as did PMOS gate capacitors, so
the cause is not one geometry. The old inverter chains converged in all of those cases.

Fix: every configuration now runs with `rshunt=1e12` among its solver options, which puts
1 TOhm from each node to ground. With it the operating-point deck of that corner
converged, and so did all 60 seeds at ss_cold (operating-point decks by the review's
harness, mos_ss_mismatch and res_wcs_mismatch, -40 C, 1.08 V). 1 TOhm against the 100 fF
to 1 pF of the floating nodes is a time constant of 0.1 s or more. clkgen_phases gave the
same figures at tt, ss_cold and ff_hot to the last digit printed. The circuit itself starts
from a supply ramp with the clock held low at ss and -40 C in both supply cases and in the
failing seeds (G1), so this is a failure of the simulator's DC solution rather than of the
cell.
