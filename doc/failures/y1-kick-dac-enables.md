# comp1 decided on a kick from integ1's DAC enables

comp_resolve at ff_hot stopped with "no decision of the right sign in step 0". In step A,
y1 is held at +5.86 mV in clock 28, one clock after y1 = -0.3 V with v1 = -1, but it was
-1.42 mV when P1D crossed half the supply and comp1 decided. Between the fall of P2 and the
rise of P1, y1 stepped by about -9 mV and OTA1 had only partly restored it by P1D. The same
step appeared in every clock, with the sign of the previous v1 (-4 to -10 mV after v1 = -1,
+4 to +10 mV after v1 = +1), and was smaller at tt and ss_cold, where step A still
resolved with 0.68 and 3.85 mV at the edge.

## Cause

In integ1's layout the enable of each VREFN switch (enpn on the P side, ennn on the N side)
runs beside the y1 output of its own side, with 4.03 fF to Y1P and 4.37 fF to Y1N. The
enables of the VREFP switches couple only 0.26 fF. After v1 = -1, enpn falls by the whole
supply about 0.2 ns after P2D, so its charge lands on Y1P alone. The bottom-plate buses add
a smaller part. Each sits beside its own output with about 27 fF and beside the other with
7.5 fF, and when their switches open onto the floating Cs1 they move by -37 mV (bp, NMOS
switch) and +60 mV (bn, PMOS switch).

The timing of clkgen is not the cause. At ff_hot P2 and P2B cross half the supply 0.44 ns
before P2D and 0.62 ns before the enables. The Cs2 bottom plates on y1 (integ2's XSYP and
XSYN) move by the same +45 mV on both sides, so they give only common mode.

The charges below come from a copy of the ff_hot run deck of comp_resolve (`signoff sim
signoff/biome_cascade.toml comp_resolve --corner ff_hot --samples 0`), stopped 25 ns into
clock 28 and saving integ1's internal nets, extracted layout. Each is the coupling
capacitance of the extracted netlist times the change of voltage across it from 0.5 to
1.4 ns after the rising CLK edge, with v1 = -1 from the clock before.

| Coupling | C (fF) | Charge (fC) |
|---|---|---|
| enpn to Y1P | 4.03 | -4.65 |
| ennpb to Y1N | 0.26 | +0.30 |
| bp to Y1P | 27.40 | -0.76 |
| bn to Y1P | 7.50 | +0.53 |
| bp to Y1N | 7.43 | -0.27 |
| bn to Y1N | 27.58 | +1.69 |
| Y1P less Y1N | | -6.63 |

Y1P fell by 9.7 mV and Y1N by 0.8 mV. With those eight couplings set to zero in the same
deck, the step at 1.4 ns fell from -8.91 to -1.95 mV and y1 at comp1's edge rose from
-1.42 to +2.29 mV, against 5.56 mV held.

## Fix

integ1's layout is left as drawn. mash_core now returns the charge at the level above, with
one NAND gate a side on P2D and the latched decision (the same function as integ1's own
VREFP enables). Each gate drives Y1P or Y1N through a cap_cmim of 5.4 or 5.9 fF. The P-side
capacitor returns the charge of the table (6.2 to 6.6 fC from 1.4 ns to P1D) and the N-side
one the mirrored charge after v1 = +1 (6.9 fC), both at ff_hot, where cap_cmim is 10% low.

A dummy VREFP switch on each gate's output, added so that the gate would rise with integ1's
enables, made the cancellation overshoot in comp_resolve at ss_cold (1.16 mV against 0.70 mV
uncorrected) and at tt (0.77 mV), so it was taken out again.

A cleaner fix is inside integ1. enpn and ennn would be rerouted away from both outputs, or
beside both equally, and the bottom-plate buses would be shielded from y1. The layout would
then need to be redrawn and extracted again.

## Figures

comp_resolve, `signoff sim signoff/biome_cascade.toml comp_resolve --corner CORNER --samples 0`,
integ1 extracted and the other blocks from their schematics. The held value is read 20 ns
into the phase and the edge value where P1D crosses half the supply (mV).

| Corner | Step | Held, before | Edge, before | Held, after | Edge, after |
|---|---|---|---|---|---|
| ff_hot | A | 5.86 | -1.42 (wrong decision) | 5.56 | 2.05 |
| ff_hot | B | | | -5.50 | -8.25 |
| tt | A | 5.56 | 0.68 | 5.56 | 3.29 |
| tt | B | -5.50 | -5.08 | -5.50 | -7.86 |
| ss_cold | A | 5.56 | 3.85 | 5.56 | 5.01 |
| ss_cold | B | -5.43 | -5.74 | -5.43 | -6.92 |

The ff_hot values before the fix come from the probe deck above (clocks 28 and 18), since the
bench stops at the failed step. Steps C and D are unchanged within 0.02 mV at tt and ss_cold.

Half the difference of the two steps' edge errors (edge less held) is the part that follows
the previous v1, and half their sum is the part that does not.

| Corner | Part with v1, before | Part with v1, after | Part without v1, after |
|---|---|---|---|
| ff_hot | 4.17 | 0.38 | -3.13 |
| tt | 2.65 | -0.04 | -2.31 |
| ss_cold | 0.70 | -0.47 | -1.02 |

| Corner | resolve_ns, before | resolve_ns, after |
|---|---|---|
| ff_hot | failed | 1.161 |
| tt | 1.368 | 1.336 |
| ss_cold | 1.911 | 1.929 |

## Left open

- The fix depends on the extracted coupling of integ1. If integ1 is drawn again, the two
  capacitors must be sized again from its extraction.
- The part without v1 (about -3 mV at ff_hot) arises at the rising edge of P1 and moves both
  steps the same way. It is present with the eight couplings removed, so it is not from this
  kick, and it leaves step A 2.05 mV at the edge at ff_hot.
- The enables also couple to the virtual grounds (ennpb to gp 0.23 fF, enpn to gn 0.13 fF,
  mirrored for v1 = +1). The +0.30 and -0.17 fC this gives after v1 = -1 stay on Ci1 and
  shift y1 by +0.47 mV with Ci1 at 1 pF, estimated from the same probe deck. This is the
  likely source of the shift with the previous v1 that the model's charge deck sees after
  Cs2's top plate opens. It acts as a 0.24% change of the DAC level, and only integ1's layout
  can remove it.
