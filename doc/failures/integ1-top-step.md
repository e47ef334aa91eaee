# integ1 misses 25 ns on steps to the top of y1's range at ff_hot

integ1_settle times a step from y1 = -0.3 V to 0 and one from -0.2 to +0.2 V. Both end
where OTA1's low output keeps its room, and the row holds at every corner. A DC input near
full scale moves y1 from near zero to near the top of its range at every clock with
v1 = -1. integ1_top_step times that step (0.38 V, from about -0.006 to +0.375 V, for a
0.45 V differential input) in the modulator running at 16 MHz, with P2 of the first such
clock from clock 24 held for 219 ns so that the final value can be read 100 ns into P2. It
gives 19.53, 22.03 and 31.65 ns at tt, ss_cold and ff_hot with integ1 extracted (`signoff
sim signoff/biome_cascade.toml integ1_top_step --corner tt,ss_cold,ff_hot --samples 0`, and
the same in CI), and 33.8 to 37.8 ns at the four crossings at 85 C and 1.08 V on the
schematic (the run that doc/crossings.md names), against 25 ns.

## Cause

At the top of the range the low output sits near 0.37 V. At ff_hot the sinks' drains sit at
0.24 V with 0.21 V of saturation voltage, and the NMOS cascode has 0.13 V against the 0.19 V
it needs, so the low side's output conductance is about four times the high side's (a DC
sweep of one ota_core at k = 4 with the bias cell: 8.3 against 2.3 uS). At 85 C and 1.08 V
the PMOS cascode of the high side is short by a similar amount.

The slow part of the settling is the output common mode reaching y1 through that imbalance.
comp1's reset returns 64 to 109 fC of gate charge to each side of y1 as P1D falls, just
before P2. At ff_hot it lifts the output common mode by about 105 mV, and with Cc alone
sensing the outputs in P2 the common mode comes back over 30 to 60 ns. The low cascode's
gate capacitance in triode also pulls VBNC down by about 6 mV at the step, and VBNC recovers
over about 50 ns. On the schematic at ff_hot y1 is 0.70 mV short 25 ns into P2, against a
0.38 mV band.

Diagnostic runs at ff_hot on the schematic, each a copy of the row's run deck (33.63 ns as
it stands): comp1's inputs driven from y1 by ideal unity buffers gave 24.71 ns; OTA1's VCMO
raised by an ideal 35 mV gave 25.75 ns, but cm1_level already sits at 17 mV of its 20 mV at
ff_hot; VBNC, VBN, or VBP and VBPC driven by ideal buffers from the bias cell each gave a
longer figure (39.6, 55.3, 40.1 ns), since the dip of VBNC lowers the sink drains and gives
the low cascode room.

## Attempts

| Attempt | Change | integ1_top_step at ff_hot | Why it was not kept |
|---|---|---|---|
| 1 | NMOS cascodes and sinks twice as wide, their replicas scaled, XMN3A at 8 um (sink drains about 45 mV lower) | 27.89 ns, schematic | ota1_gain at ss_cold 55.20 dB on the schematic against 55.62 dB, so about 54.8 dB extracted; the rows do not fit integ1's area bound |
| 2 | Cc of OTA1's CMFB at 100 fF and Cs at 200 fF, drawn and extracted | 33.17 ns, extracted | slower than before, and ota1_gain at ss_cold 54.65 dB |
| 3 | comp1's reset kick returned to y1 through 100 fF a side from an inverter on P1DB, in mash_core | 26.53 ns, extracted | with the network in integ1_gain, ota1_gain at ff_hot 54.51 dB (54.79 dB at 80 fF); cm1_level at ss_cold 19.67 of 20 mV |

The records are doc/failures/integ1-top-step/attempt-1.md to attempt-3.md. Attempt 1 with
the cascodes alone twice as wide (sink drains unchanged) gave 36.71 ns.

A lower a1 was tried on patched netlists only (the extracted integ1 with two more Ci1 units
a side, a1 = 1/3, and six Cs2 units in integ2, so that a1 Cs2/Cf2 stays 1). The same input
then steps y1 by 0.32 V to about +0.31 V. The figure was 24.65 ns at ff_hot, 23.00 ns with
attempt 3's network, and 32.35 and 28.14 ns at ss, 85 C and 1.08 V.

## Where it stands

The design is unchanged and the row stays on the pending list, unmet at ff_hot with
31.65 ns, and at the crossings at 85 C and 1.08 V. Attempt 3 also showed that OTA1's held
error at ff_hot over +/-0.3 V comes out about 1.6 dB worse once comp1's common-mode kick is
removed, so the ota1_gain figure at ff_hot owes part of its margin to that kick. What is
left is a larger change, each with its own review: OTA1 at a lower current density in its
output branches, with the gain at ss_cold held by longer devices and integ1 redrawn, or a1
lowered to about 1/3 with Cs2/Cf2 re-ratioed, which keeps y1 within about +/-0.33 V and
gives OTA1 a larger feedback factor.
