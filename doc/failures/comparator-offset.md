# Comparator offset too large for a 5 mV input

The comparator is a StrongARM latch with an NMOS input pair (XM1, XM2), a cross-coupled
NMOS pair (XM3, XM4) and PMOS load (XM5, XM6), followed by the DP/DN inverters and a NAND
SR latch. Its offset is untrimmed, so comp_resolve_mismatch asks every one of 30 fixed-seed
samples at ss_cold to resolve a 5 mV input of either sign within 5 ns. The row was first run on
comp_resolve and now runs on the short bench benches/comp_offset.sp (section "Short bench and the kickback neutraliser").

## Symptom

With an 8/0.4 um input pair and 1.5/0.2 um latch devices, 8 of 30 samples never resolved
one sign. The trip-point search put their offsets at -6.25, 5.25, 5.25, 6.75, 6.75, 6.75,
6.75 and 8.25 mV, and the 30 offsets spread with a standard deviation of about 4 mV
(doc/failures/block-bench-gain-misses.md, not rerun here).

## Cause

The kit gives a threshold mismatch of 3.9 mV um for the lv NMOS and 2.2 mV um for the lv
PMOS, per device. The input pair's 3.2 um2 alone gives 3.1 mV for the pair, and the
0.3 um2 latch devices add the rest.

We measured how much of each latch device's threshold error reaches the input. A source in
series with one gate was added to a copy of the nominal ss_cold deck, and the bench's trip
point was read with ngspice directly. These runs used the intermediate sizing below (input
pair 40/0.6 um, latch devices 3/0.4 um), and the search moves in 0.5 mV steps:

| Device | Gate step | Trip-point shift | Share at the input |
|---|---|---|---|
| XM3 (NMOS latch) | 10 mV | -2.0 mV | 0.2 |
| XM5 (PMOS latch) | 10 mV | none | under 0.05 |
| XR1 (ON reset) | 10 and 50 mV | 0.5 mV for both | at most 0.01 |
| XR3 (SN reset) | 50 mV | none | under 0.01 |

So the input pair and the NMOS latch pair set the offset, and the PMOS pair and the reset
devices can stay small.

## Fix

Both pairs that matter were given more area, and the topology is unchanged:

- XM1, XM2: 40/0.6 um in four 10 um fingers (24 um2, 1.1 mV for the pair). The wider pair
  also runs nearer weak inversion, which helps suppress the latch offset.
- XM3, XM4: 6/0.8 um in two fingers (4.8 um2, 2.5 mV for the pair, about 0.5 mV at the
  input).
- XM5, XM6: 3/0.4 um (2.8 mV for the pair, under 0.15 mV at the input).

The expected input-referred sigma is 1.25 mV. An intermediate step with the NMOS latch
at 3/0.4 um met the row but gave 1.85 mV, with a worst resolve time of 2.06 ns.

## Results

All figures are on the schematic. The 30-sample row was run with
`signoff sim signoff/biome_cascade.toml comp_resolve --corner ss_cold --samples 30 -j 2`:

| | Before | After |
|---|---|---|
| Samples that resolve both signs | 22 of 30 | 30 of 30 |
| Worst resolve_ns | no decision | 2.17 ns |
| Offset range | -6.25 to 8.25 mV | -2.25 to 2.75 mV |
| Offset standard deviation | about 4 mV | 1.38 mV |

One comp_resolve run at ss_cold takes 38 s of CPU time, so the 30-sample row costs about
20 CPU minutes. The sample mean is +0.49 mV, while the nominal deck gives -0.25 mV (the resolution of the
search is 0.25 mV).

The corners were run with
`signoff sim signoff/biome_cascade.toml comp_resolve --corner tt,ss_cold,ff_hot --samples 0 -j 2`.
The figures before the change come from the same command without `--samples 0`, stopped
once the three corners were done:

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| resolve_ns | 0.821 | 1.376 | 1.303 | 2.045 | 0.608 | 1.064 |
| kickback_mv | 122 | 193 | 137 | 141 | 155 | 240 |
| kickback_fc | 14.2 | 81.4 | 10.9 | 60.7 | 17.6 | 102 |
| kickback_diff_fc | 0.13 | 0.83 | 0.13 | 0.79 | 0.14 | 0.81 |
| comp_current_ua | 2.30 | 6.88 | 1.89 | 5.12 | 2.85 | 9.49 |

## Load on the first integrator

The common-mode kickback charge grows about sixfold with the input pair's gate area, while
the differential part stays under 1 fC. The first integrator carries the comparator on its
output in integ1_settle, which was run at the two corners with
`signoff sim signoff/biome_cascade.toml integ1_settle --corner ss_cold,ff_hot --samples 0 -j 2`
on both comparators (the earlier one from an export of the previous commit):

| Figure | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| settle_ns | 18.13 | 18.93 | 14.68 | 15.57 |
| kick_edge_mv | 30.2 | 40.2 | 17.8 | 72.0 |
| kick_centre_mv | 81.0 | 88.0 | 69.1 | 91.4 |

Settling is 0.8 to 0.9 ns slower, and integ1_settling (25 ns) and both step rows stay
met. The kick on y1 at the comparator edge grows most at ff_hot (17.8 to 72.0 mV).
integ1_settle was not run at tt, and top_seq, which reads y1 and y2 10 ns into each hold
phase, was not run with this comparator.

## Short bench and the kickback neutraliser

The 30 samples now run on benches/comp_offset.sp, which drives the comparator through the same
5 kOhm and 20 fF a side and prints each sample's trip point (comp_offset_mv, from an
eight-step search that ends within 0.125 mV) beside its resolve time. Its samples draw their
mismatch for the comparator alone, so they differ from those of comp_resolve, where clkgen is
in the netlist too. The earlier comparator gives 1.215 mV on them against 1.38 mV on
comp_resolve's.

The kickback neutraliser (note "Comparator kickback on the integrator common modes") sits
behind switches on the inputs, and the latch is unchanged. The input pair was lengthened from
40/0.6 to 40/0.65 um (26 um2, 1.08 mV for the pair), because with the 0.6 um pair the
neutralised comparator gave 1.266 mV on these samples. All figures are on the schematic, from
`signoff sim signoff/biome_cascade.toml comp_offset --corner ss_cold --samples 30 -j 2`, the
earlier comparator from the same command in a copy of the tree with the previous
cells/comp.spice:

| | Before | After |
|---|---|---|
| Samples that resolve both signs | 30 of 30 | 30 of 30 |
| resolve_ns over the samples | 2.048 to 2.177 ns | 2.119 to 2.238 ns |
| Offset mean | +0.17 mV | +0.17 mV |
| Offset standard deviation | 1.215 mV | 1.236 mV |
| Offset range | -1.63 to 2.37 mV | -1.63 to 2.37 mV |

The sigma is 0.014 mV inside the 1.25 mV target. With the 0.6 um pair the
neutralised comparator put nine of the 30 samples one search step (0.25 mV) from the earlier
comparator's trip point, which is most of the 0.05 mV that it gave up. A sigma this close to
the limit depends on those steps, so a finer last step or a larger pair would be needed for a
real margin.

With no mismatch the trip point is within the search's 0.125 mV of zero at every corner
(comp_systematic_offset holds it within 0.5 mV at tt), so the neutraliser and its phases add no
measurable asymmetry.

A neutraliser drive that rose in step with the pair, about 0.3 ns after the clock at
ss_cold, gave a sigma of 1.614 mV and offsets from -2.88 to 3.62 mV on the same samples
(0.6 um pair). Its switches are near threshold at 0.55 V, so their mismatch sets how fast each
side's charge arrives, and while the pair integrates that difference reads as input. The
drive now rises about 0.5 ns after the clock, once the pair has drawn most of its charge.

### Second cut of the neutraliser

The second cut replaces the capacitor and PMOS with an NMOS dummy, closes the input switches
only after the latch has decided (note "Comparator neutraliser switches inside the decision
window"), and reshapes the input pair to 32/0.8 um (25.6 um2, 1.09 mV for the pair) for a
lower reset load. The bench now holds its step to 0.05 ns. From
`signoff sim signoff/biome_cascade.toml comp_offset --corner ss_cold --samples 30 -j 2`, on
the schematic:

| | Second cut |
|---|---|
| Samples that resolve both signs | 30 of 30 |
| resolve_ns over the samples | 2.122 to 2.274 ns |
| Offset mean | +0.27 mV |
| Offset standard deviation | 1.228 mV |
| Offset range | -1.88 to 2.60 mV |

The first cut was not rerun on the 0.05 ns bench. The kit draws each sample's mismatch in
netlist order, so a cell with other devices gets other draws for the same seeds, and the
samples of the two cuts cannot be compared one by one. The sigma is 0.022 mV inside the
target, and the standard error of a sigma from 30 samples is about 13%, so the margin is not
established. Pair area remains the lever, at the cost of reset load.

One comp_offset run at ss_cold takes 7 to 10 s of CPU, so the 30-sample row costs about
4 CPU-minutes against about 20 on comp_resolve.

### The comparator in the design

Neither cut of the neutraliser is in the design (note "Comparator kickback on the integrator
common modes", section "Why neither cut is in the design"), so the cell is again the
StrongARM with its 40/0.6 um pair, and the 30-sample row and comp_systematic_offset run it on
comp_offset with the 0.05 ns step. Its figures on that bench are those of the CI run named in
the README.
