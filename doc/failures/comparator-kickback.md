# Comparator kickback on the integrator common modes

The StrongARM input pair (XM1, XM2, 40/0.6 um in four fingers) took 64 to 109 fC of
common-mode charge from each input when it evaluated and gave it back when it reset. In the
whole modulator this moved each integrator's output common mode by 90 to 250 mV at every
phase edge, with the virtual grounds following, and it took about 10 ns to recover.

Two cuts of a switched neutraliser were built and neither is in the design. The second, an
NMOS dummy of the pair's type reached through a transmission gate, brought the net kick per
input within 4.5 fC at the three locked corners and four corner crossings. Both cuts, however,
cost OTA1 its gain at ff_hot in integ1_gain, where comp1 sits on y1: 54.63 dB with the first
and 54.37 dB with the second, against the locked 55 dB and 56.12 dB with the plain StrongARM
(integ1 extracted, `signoff sim signoff/biome_cascade.toml integ1_gain --corner
tt,ss_cold,ff_hot --samples 0`). The comparator is therefore the StrongARM of the third cut
again, and the common-mode rows stay open (signoff/pending).

## Cause

In reset the pair's drains (SN, SP) sit at VDD and its common source floats up to 0.37 V
(ss_cold), 0.50 V (tt) or 0.61 V (ff_hot), so the pair is barely on. At the end of an
evaluation its source and both drains are at VSS and it is strongly inverted. The gate charge
between those two states is drawn from the inputs.

We split it by applying the two states to one XM1 with ideal sources, gate at 0.55 V, first
moving only the drain down to the reset source level and then source and drain together to
VSS:

| Piece | ss_cold | tt | ff_hot |
|---|---|---|---|
| Drain overlap (drain from VDD to the source level) | 12.3 fC | 12.3 fC | 12.5 fC |
| Channel (source and drain to VSS) | 52.6 fC | 74.5 fC | 97.2 fC |
| Sum | 64.9 fC | 86.8 fC | 109.7 fC |
| Comparator, kick_eval_fc | 64.2 fC | 85.8 fC | 108.6 fC |

So the channel is 80 to 90% of the kick, and it follows the pair's overdrive rather than
VDD. An AC analysis of the same device puts its gate capacitance at 60 fF in the reset state
and 274 fF at the end of an evaluation (tt).

## Options tried

The comparator figures in this section are from the schematic, on benches/comp_offset.sp run
through ngspice with the kit's corner libraries. The settling figures come from copies of the
integ1_settle deck written by `signoff sim signoff/biome_cascade.toml integ1_settle --corner
ss_cold`, with integ1 extracted, the other blocks from their schematics and the named change.

- Raised tail. The tail was returned to an ideal source at VL instead of VSS, so the pair
  ends less inverted. At VL = 0.1 V the kick fell to 60 fC (tt) and 40 fC (ss_cold), but
  decide_ns grew from 1.50 to 2.33 ns at ss_cold, because the latch regenerates through the
  same tail. At 0.2 V ss_cold took 6.4 ns and at 0.3 V it did not decide.
- Capacitor from each input to P1D. A fixed capacitor gives C VDD, which grows 22% from
  ss_cold to ff_hot while the kick grows 69%, so the best single value leaves about
  12 fC at both ends. Its load in reset is worse: with 60 fF from each of Y1P and Y1N to P1D
  integ1_settle gave 23.27 ns at ss_cold, and 23.13 ns with the same capacitors to VSS,
  against 22.76 ns.
- PMOS with its gate on the input and source and drain on a rising node. It is not off in
  reset: a 10/0.6 um device loads the input with 18.9 fF (depletion and overlap) and gives
  14.5, 25.6 and 38.2 fC at ss_cold, tt and ff_hot, so it is no lighter than a capacitor at
  ss_cold. Its charge spreads over the corners more than the pair's does, which is why one
  sits behind the switches beside a capacitor.
- NMOS dummy whose channel vanishes at evaluation. It follows the pair within 5% over corners
  (22.5, 28.3 and 34.5 fC per 10/0.6 um), but it is inverted in reset, so the input carries
  its whole gate capacitance while OTA1 settles.
- Gated pair. With the pair's gates behind the neutraliser switches the reset load fell to
  6.4 fF and integ1_settle to 22.24 ns at ss_cold. At ss_cold, however, a switch at 0.55 V
  on a 1.08 V supply is nearly off (note "Comparator with its pair behind the input switches
  decided late at ss_cold").
- Split tail. One tail device per side lowered the reset load from 63 to 50 fF but raised
  the offset (note "Split comparator tail raised the offset").

- Capacitor and PMOS on a VDD drive, behind switches (the first cut of the neutraliser). A
  55 fF cmim and a 13/0.6 um PMOS from each switched node to a drive that swings by VDD.
  It met 6 fC at the locked corners, but the cmim's charge follows VDD, about 115 fC/V
  against the pair's 17 fC/V, so the crossings at 85 C, 1.08 V (ff) and -40 C, 1.32 V (ss)
  were left with +18 and -24 fC. Its 4/0.13 um gates also settled MP only to within 114 mV
  of the input at ss_cold, and that error was part of the fit.
- NMOS dummy with the switches closed at the clock edge. The neutraliser below, with its
  switches closing as CLK rises so that the dummy's charge arrives while the pair takes its
  own. The kick was within 2.8 fC and the largest held charge within 9.5 fC at all seven
  corners, but the offset sigma rose to 1.74 mV and one of 30 samples did not resolve
  (note "Comparator neutraliser switches inside the decision window").

## Second cut of the neutraliser

Each input has a transmission gate sized as sw_tg (XS1P, 4/0.3 um NMOS, and XS1Q, 8/0.25 um
PMOS) to a node MP. MP is the gate of XCNP, a 22/1.25 um NMOS whose source and drain are the
drive node nx. MP and MN are shorted by XS2 while the switches are open. The phases come
from CLK inside the cell:

| Signal | Rises | Falls |
|---|---|---|
| g1, input switches closed | with ge, about 2.2 ns after CLK at ss_cold | with ckd, about 2.2 ns after CLK at ss_cold |
| nx, dummy drive | with g1 | with CLK, in two steps |
| g2, MP to MN short | after g1 has fallen | with CLK |

In reset nx is at VSS and the dummy is inverted, with the input level held on MP. When nx
rises the channel goes and its charge, Cox W L (VMP - Vt), flows out to the input, which is the
charge that the pair drew. At reset nx falls quickly through a diode-connected NMOS to about
one threshold, and XDRN then takes it to VSS over about 1 ns, while the pair gives its charge
back. The switches stay closed until MP has settled to the input, so the next evaluation
starts with no step between them.

The sizes were set by these findings:

- The dummy takes charge only while nx is below VMP - Vt, so the drive's edges set when the
  charge moves and its swing above that level adds only overlap charge.
- That overlap charge follows VDD. A 38/0.65 um dummy still left the kick 15 to 23 fC/V
  steeper with supply than the pair (+7.8 fC at ff, 85 C, 1.08 V). At 22/1.25 um the
  channel area is about the same and the overlap is 40% lower.
- If MP is left off the input when the switches open, the next closure dumps the dummy's
  inverted capacitance (about 250 fF) times that step. With the switches opened 1.2 ns into
  reset, MP stayed 130 to 170 mV low and the dummy returned under half of the kick (note
  "Comparator dummy left below the input in reset").
- The input pair is now 32/0.8 um (25.6 um2). At 40/0.65 um, with switches of sw_tg's size,
  the reset load was 70 to 73 fF, above the first cut.

## Results

All figures are from the schematic. The locked corners were run with
`signoff sim signoff/biome_cascade.toml comp_offset --corner tt,ss_cold,ff_hot --samples 0`
and the crossings with `signoff sim crossings/biome_cascade_crossings.toml comp_offset
--corner ff_hot_lv,ss_cold_hv,ss_hot_lv,ff_cold_hv --samples 0`. The crossings keep typical
passives. The first cut was run by the same commands in a copy of the tree with its
cells/comp.spice and the present bench, which holds the step to 0.05 ns. Each cell gives
first cut / now. Kicks are per input and positive when the comparator takes charge from its
source. The peak is the largest charge held at any instant within 11 ns of the edge.

| Figure | tt | ss_cold | ff_hot | ff 85 C 1.08 V | ss -40 C 1.32 V | ss 85 C 1.08 V | ff -40 C 1.32 V |
|---|---|---|---|---|---|---|---|
| kick_eval_fc | -4.3 / -1.4 | -1.5 / 3.6 | -0.7 / -0.9 | 18.4 / 1.2 | -23.9 / -3.3 | 6.2 / 1.6 | -12.0 / -2.4 |
| kick_reset_fc | 5.2 / 3.4 | 5.2 / -1.5 | 1.5 / 3.0 | -18.3 / 1.8 | 25.2 / 4.4 | -5.1 / 1.7 | 13.0 / 3.8 |
| kick_eval_peak_fc | 13.7 / 52.1 | 16.6 / 44.7 | 11.4 / 56.6 | 18.4 / 68.1 | 23.9 / 35.0 | 19.3 / 61.5 | 12.0 / 41.1 |
| kick_reset_peak_fc | 12.0 / 4.1 | 10.7 / 2.4 | 10.8 / 3.9 | 18.3 / 2.7 | 26.3 / 5.0 | 9.0 / 2.3 | 14.8 / 4.4 |
| cin_reset_ff | 68.9 / 65.4 | 68.3 / 65.0 | 69.5 / 65.9 | 70.4 / 66.8 | 67.4 / 64.1 | 68.4 / 65.3 | 69.6 / 65.7 |
| cin_eval_ff | 466 / 391 | 447 / 373 | 478 / 406 | 477 / 407 | 455 / 371 | 437 / 371 | 494 / 413 |
| decide_ns | 1.06 / 1.10 | 1.58 / 1.57 | 0.79 / 0.97 | 1.06 / 1.09 | 1.02 / 1.19 | 1.65 / 1.65 | 0.71 / 0.83 |
| resolve_ns | 1.43 / 1.47 | 2.13 / 2.14 | 1.23 / 1.23 | 1.46 / 1.49 | 1.35 / 1.53 | 2.22 / 2.23 | 0.95 / 1.07 |
| glitch_v | 0.35 / 0.20 | 0.03 / 0.04 | 0.73 / 0.21 | 0.51 / 0.29 | 0.21 / 0.07 | 0.20 / 0.16 | 0.45 / 0.13 |
| supply_ua | 12.2 / 15.0 | 9.4 / 11.4 | 16.0 / 20.4 | 12.9 / 16.9 | 11.8 / 13.7 | 10.6 / 13.3 | 13.9 / 17.0 |
| static_ua | 0.19 / 0.17 | 0.15 / 0.13 | 0.27 / 0.28 | 0.26 / 0.26 | 0.15 / 0.12 | 0.23 / 0.22 | 0.15 / 0.13 |
| clock_load_ff | 26.0 / 24.0 | 23.7 / 22.6 | 28.0 / 25.4 | 27.4 / 25.0 | 24.9 / 23.2 | 24.3 / 22.8 | 27.7 / 25.3 |
| comp_offset_mv | 0.01 / -0.01 | 0.05 / -0.06 | 0.12 / 0.04 | -0.07 / -0.01 | -0.01 / -0.06 | 0.00 / 0.06 | 0.12 / 0.12 |

The net kick now follows the pair over supply as well as process and temperature. The reset
edge holds at most 5 fC, because nx ramps through the dummy's threshold as the pair gives its
charge back. The evaluation edge holds the whole kick of the pair, 35 to 68 fC, for about
2 ns, because the switches wait for the decision. The 10 fC aim for the peak is not met.

glitch_v is the highest level reached by the losing raw output during a decision. It is now
at most 0.29 V, against VDD/2 of 0.54 V or more, because the switches and nx stay still until
the latch has decided and the DP/DN inverters' NMOS is 1.5 um wide. supply_ua is the average
over two 16 MHz clocks, and static_ua the current with the clock stopped in reset.

integ1_settle, from `signoff sim signoff/biome_cascade.toml integ1_settle --corner ss_cold
--samples 0 -j 1` (integ1 extracted, the other blocks from their schematics), gave
settle_ns = 22.87 ns, against 22.96 ns with the first cut and 22.755 ns with the comparator
before it. The 22.75 ns target is not met. The reset load is 3 to 4 fF lower than the first
cut's, but the charge held at evaluation moves y1 more (kick_centre_mv 80.8 mV). With the
switches closed at the clock edge, which held under 10 fC but failed the offset, the same
run gave 22.69 ns. Closing them 0.4 ns earlier (ge from a 0.5/1.5 um inverter, which still
kept the switch mismatch out of the trip point) gave 22.87 ns again, so the held charge is
what costs the time, not how long it is held. At 0.5/1.2 um the switch mismatch reached the
trip point again (0.24 mV for a 10 mV gate shift).

## Why neither cut is in the design

integ1_gain reads OTA1's gain from the virtual-ground error held 30 ns into P1, while comp1
evaluates. Each cut connects its neutraliser to y1 inside that phase (the first at the clock
edge, the second after the decision), which takes a share of the differential y1 and leaves
OTA1 restoring it through the rest of the phase. With the second cut the gain over
+/-0.3 V read 53.76, 54.15 and 54.37 dB with the error taken 20, 25 and 30 ns into P1 at
ff_hot, so the held error was still moving when it was read, and the locked row missed. The
plain StrongARM gave 56.88 dB at 30 ns (and 60.40 dB at 25 ns, so that reading moves too,
the other way). These three readings come from copies of the run decks of the command above
with the sample time changed.

A neutraliser that keeps the held y1 untouched through P1, for example one that is
connected only around the two clock edges and holds its node at the input level otherwise,
is the next attempt. The offset rules the timing of any switch on the input (note
"Comparator neutraliser switches inside the decision window").
