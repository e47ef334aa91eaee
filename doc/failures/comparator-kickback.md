# Comparator kickback on the integrator common modes

The StrongARM input pair (XM1, XM2, 40/0.6 um in four fingers) took 64 to 109 fC of
common-mode charge from each input when it evaluated and gave it back when it reset. In the
whole modulator this moved each integrator's output common mode by 90 to 250 mV at every
phase edge, with the virtual grounds following, and it took about 10 ns to recover.

The comparator now carries a switched neutraliser on each input. While the clock is high,
each input sees a capacitor to a drive node (nx) that rises as the pair takes its charge and
falls as the pair gives it back. In reset the neutraliser is cut off from the inputs, so it
adds only its switches to the load that OTA1 settles. The residual kick is within 6 fC at
every corner, and the largest charge held at any instant is 17 fC, for about 0.5 ns.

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

## Fix

Each input has a transmission gate (XS1P and XS1Q for INP) to a node MP, and MP carries a
55 fF cmim and a 13/0.6 um PMOS to nx. MP and MN are shorted by XS2 in reset, so both restart
from the input common mode and keep no decision. The phases come from CLK inside the cell:

| Signal | Rises | Falls |
|---|---|---|
| g1, input switches closed | with CLK | with ckd, about 1 ns after CLK at ss_cold |
| nx, neutraliser drive | after g1, about 0.5 ns after CLK at ss_cold | with CLK |
| g2, MP to MN short | after g1 has fallen | with CLK |

So nx moves only while the switches are closed. The cmim gives charge in proportion to VDD
and the PMOS in proportion to its overdrive, and their sizes were fitted so that the sum
follows the pair from ss_cold to ff_hot. The input pair is now 40/0.65 um, for the offset
(note "Comparator offset too large for a 5 mV input"), and the neutraliser was sized for it.

Two limits set the rest:

- Near 0.55 V both halves of each switch are close to threshold at ss_cold, so MP ends each
  phase some tens of mV from the input. That charge is part of what the sizes were fitted to.
- nx rises after the pair has drawn most of its charge, so up to 17 fC is held for about
  0.5 ns at each evaluation. A drive in step with the pair held under 9 fC, but the switches'
  mismatch then acted while the pair integrated and the offset sigma rose from 1.2 to 1.6 mV
  (note "Comparator offset too large for a 5 mV input", section "Short bench and the
  kickback neutraliser").

## Results

All figures are from the schematic, made with
`signoff sim signoff/biome_cascade.toml comp_offset --corner tt,ss_cold,ff_hot --samples 0 -j 2`.
The earlier comparator was run by the same command in a copy of the tree with the previous
cells/comp.spice. Kicks are per input, positive when the comparator takes charge from its
source. The peak is the largest charge held at any instant within 11 ns of the edge.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| kick_eval_fc | 85.8 | -4.3 | 64.2 | -1.5 | 108.6 | -0.7 |
| kick_reset_fc | -85.8 | 5.4 | -64.2 | 5.3 | -108.5 | 1.7 |
| kick_eval_peak_fc | 85.9 | 13.7 | 64.2 | 16.6 | 108.7 | 11.4 |
| kick_reset_peak_fc | 85.8 | 12.0 | 64.2 | 10.8 | 108.4 | 10.8 |
| cin_reset_ff | 57.2 | 65.8 | 56.6 | 65.2 | 58.2 | 66.3 |
| cin_eval_ff | 270 | 462 | 260 | 443 | 281 | 474 |
| decide_ns | 1.012 | 1.056 | 1.497 | 1.573 | 0.783 | 0.789 |
| resolve_ns | 1.381 | 1.420 | 2.057 | 2.123 | 1.066 | 1.225 |
| glitch_v | 0.31 | 0.34 | 0.04 | 0.03 | 0.62 | 0.72 |
| static_ua | 0.13 | 0.18 | 0.10 | 0.15 | 0.17 | 0.26 |
| supply_ua | 6.90 | 12.21 | 5.14 | 9.43 | 9.51 | 16.05 |
| comp_offset_mv | 0.11 | -0.11 | -0.06 | -0.07 | 0.12 | 0.12 |

glitch_v is the highest level reached by the losing raw output during a decision. Both
comparators leave it low by the end of the phase, and the Cd2 charge follows the final level.
The neutraliser's drive costs 4 to 7 uA of supply current at 16 MHz, and the clock pin loads
P1D with 24 to 28 fF against 7 fF. One comp_offset run at ss_cold takes 7 to 10 s of CPU, against 3 to 6 s with the earlier
comparator.

The locked row comp_resolve, from
`signoff sim signoff/biome_cascade.toml comp_resolve --corner tt,ss_cold,ff_hot --samples 0 -j 2`
(schematic), gave 1.419, 2.118 and 1.224 ns at tt, ss_cold and ff_hot against 5.

integ1_settle with the new comparator, from
`signoff sim signoff/biome_cascade.toml integ1_settle --corner ss_cold --samples 0 -j 1`
(integ1 extracted), gave settle_ns = 22.964 ns against 22.755 ns before, so the row's 25 ns
holds but the settling is slower. The reset load is 9 fF higher, which the copies above put
at about 0.06 ns. The larger part comes with the kick itself. The 60 fF capacitors to P1D,
which remove most of the common-mode step that the earlier comparator put on y1 at the start
of p2, settled 0.14 ns later than the same capacitors to VSS. So that step shortened the
settling at ss_cold, and only a reset load well below 57 fF, as the gated pair gave, would
win the time back.
