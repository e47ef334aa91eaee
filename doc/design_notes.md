# Design notes

These notes record the design decisions that changed after the first cut. The plan that
the project started from stands where nothing here replaces it.

## OTA, second cut

The first OTA lost its gain at the edges of the swing at 1.08 V, because its PMOS cascode
was left with 0.13 V when an output sat at 0.70 V. Its folding sources also carried less
than the tail, so on a full slew one cascode branch cut off. The topology is unchanged: a
fully differential folded cascode with NMOS inputs, PMOS folding sources and cascodes,
NMOS cascodes and sinks, and switched-capacitor CMFB on part of the sinks. Every device is
one unit repeated k times.

| Device | Size (one unit) | Current | Why |
|---|---|---|---|
| tail M0 | 15.92/1 um, 8 fingers | 30 uA | mirrors the 10 uA bias diode |
| input M1, M2 | 56/0.6 um, 8 fingers | 15 uA each | weak inversion, gm/Id near 20 |
| folding sources M3, M4 | 18/0.7 um, 6 fingers | about 40 uA | at least 1.2 times the tail at every corner and crossing, so the far branch keeps current on a full slew |
| PMOS cascodes M5, M6 | 36/0.5 um, 4 fingers | about 25 uA | 0.3 uA/sq for a low saturation voltage, short for the folding pole |
| NMOS cascodes M7, M8 | 40/3.5 um, 4 fingers | 23 uA | long for gain, wide for headroom |
| sinks M9, M11 (VBN) | 20/4 um, 4 fingers | about 19 uA | long for output resistance |
| sinks M10, M12 (CMC) | 2.6/1 um, 2 fingers | about 4.5 uA | small gate load for the CMFB |

OTA1 has four units (120 uA tail) and OTA2 three (90 uA tail). The fixed 20 fF output
capacitors of the first cut are gone, because the larger CMFB capacitors now load the
outputs in the hold phase.

The bias sets the folding sources about 0.2 V from VDD and the sinks about 0.19 V above
ground at ss_cold (below), so that at 1.08 V an output can move from about 0.40 to 0.70 V with
every device saturated. Note that the NMOS devices of this kit have an Early voltage of
only 2 to 3.5 V at 0.25 to 0.3 V across them, whatever their length, so long NMOS devices
buy little gain where the headroom is short.

## CMFB

Each sense capacitor Cc is 50 fF and each switched capacitor Cs is 2 x 50 fF, so a
common-mode error falls to a third every clock. The CMC node drives only the short sink
devices, about 120 fF of gate in OTA1, so the sense divider is about 0.45. The first cut
drove half of each long sink from 50 fF, a divider of about 4%. The switches are
transmission gates of 1/0.3 um and 2/0.25 um. The first cut's minimum devices were close to
threshold near VCM at ss_cold and did not recharge Cs within a phase, and these still
recharge 100 fF within about 2 ns there. Until the change described under CMFB at the start
of the hold phase, Cc and Cs were 100 fF units with switches of twice the width.

A small share of the sink on CMC makes the output common mode sensitive to any error of
the sink reference: CMC must move a long way to correct a small current error, and the
output common mode follows CMC. The bias therefore builds its reference from half an OTA
unit at zero input: half a folding source, half an input device with its gate at VCM on a
quarter of the tail, half a cascode and both parts of the sink with their gates on VBN.
The finger widths are equal, and every node of the replica sits where its twin in the OTA
does except the cascode drains, which sit at VBN rather than at the output common mode. The
sink drains of the OTA therefore sit 3 to 27 mV above the replica's from ss_cold to ff_hot,
which the other differences happen to balance: CMC sits 3 to 3.5 mV above VBN at tt and
ss_cold and within 0.4 mV of it at ff_hot. The bias cell takes VCM for this.

OTA1's CMFB does not hold the outputs at VCM itself but at VCMO, which three rhigh
resistors set to VCM at 1.08 V and raise by a sixteenth of the supply above that (8 mV
at 1.2 V, 16 mV at 1.32 V). At ff_hot the NMOS cascode and sink need about 0.4 V below the
low output, which VCM leaves them only at the edge of the +/-0.3 V swing, while the PMOS
side has 0.1 V to spare. At 1.08 V the two sides are balanced, so VCMO stays at VCM. The
divider draws about 4 uA. OTA2 holds its outputs at VCM (below). The shift stays within the 20 mV that the common-mode rows
allow around VCM.

## CMFB at the start of the hold phase

While CKB is high, Cs takes VCMO - VBN on both sides, so it carries no differential
voltage when CKA connects it across OUT and CMC at the start of the hold phase. CMC is a
virtual ground for the differential signal, so each Cs must take Cs y/2 of charge from
its output before it matches Cc. The output holds about 0.75 pF in the hold phase (Ci1 in
series with the virtual ground, Cc, the drains and the wiring), and 200 fF pulled y1 by
about a fifth at once. OTA1 restores the held value within about 15 ns, but comp1 decides
on P1D, 0.45 ns after P1 rises. The next stage never sees the dip, because Cs2 samples y1
at the end of P2. top_seq judges the held values, so it reads them 20 ns into their phase.

Both capacitors are now 50 fF units. The first charge step halves, and the half-width
switches (about 12 kOhm at ss_cold) spread it over about 1 ns, so less of it has happened
at the decision edge. The common-mode correction depends only on Cs/Cc. The common-mode
loop holds CMC where the sinks need it, so the charge that Cs brings sets the voltage
across Cc, and the error left after each clock is Cc/(Cc + Cs), a third, as before. The
gate load on CMC sets how fast the loop gets there within the phase, not the fraction.
Start-up therefore takes no more clocks than before.

The channel charge that the switches and the dummy leave on CMC scales with their width,
and its effect on the output common mode with 1/Cc, so the switches and the dummy were
halved with the capacitors. In the copy of top_seq with quiet comparators (below) integ1's
levels at ff_hot moved from 10.8 and 9.7 mV above VCM (hold, integrating) to 9.5 and
8.5 mV. With the comparators of that time cm1_level at ff_hot rose from 12.7 to 17.0 mV,
so the rise came with their kickback. With the neutralised comparator it is 9.8 mV
(below). The hold-phase load
is 150 fF a side in place of 300 fF, so the hold network crosses over higher and its phase
margin falls by about 5 degrees. OTA2's CMFB (ota_cmfb_vcm) has the same capacitors and
switches.

We tried Cs equal to Cc and two banks that take turns on the outputs. Both missed
(failure notes "Smaller CMFB capacitors: start-up and phase levels" and "Two CMFB banks
raised the common-mode excursions").

The figures below compare the design before and after the change. The loop benches hold no
integ1, so their rows are schematic, and every other row has integ1 extracted. The
common-mode figures come from a copy of top_seq kept outside the repository. In it, ideal
unity buffers (E-sources) drive both comparators' inputs from the integrator outputs, so
that the comparators' kickback cannot show, and the virtual grounds and P1D and P2D are
saved. It was run by `signoff sim` at each corner with `--samples 0`. An excursion is the
largest distance, at any time point of clocks 17 to 64, of a common mode from its settled
level in the same phase, as measure.topseq computes it for top_seq. The decision gain is
the slope of y at the rising edge of P1D (y1) or P2D (y2) against y 20 ns into the same
phase, fitted over the clocks with |y| above 20 mV.

| Figure | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cm1_out_excursion_mv, buffered | extracted | 22.9 / 25.0 | 16.3 / 17.7 | 26.9 / 28.1 |
| cm1_vg_excursion_mv, buffered | extracted | 35.3 / 36.2 | 27.9 / 28.6 | 39.8 / 40.5 |
| cm2_out_excursion_mv, buffered | extracted | 9.1 / 9.2 | 11.4 / 9.3 | 14.5 / 14.4 |
| cm2_vg_excursion_mv, buffered | extracted | 11.8 / 12.1 | 10.4 / 10.4 | 14.2 / 14.0 |
| y1 decision gain, buffered | extracted | 0.896 / 0.938 | 0.947 / 0.972 | 0.876 / 0.923 |
| y2 decision gain, buffered | extracted | 0.824 / 0.894 | 0.911 / 0.951 | 0.792 / 0.875 |
| integ1_cmfb_settle (clock) | schematic | 6 / 5 | 5 / 4 | 5 / 5 |
| integ2_cmfb_settle (clock) | schematic | 5 / 5 | 5 / 5 | 5 / 5 |
| cm1_startup (mV) | extracted | 0.56 / 1.29 | 0.97 / 1.54 | 2.01 / 2.43 |
| cm2_startup (mV) | extracted | 0.71 / 0.77 | 0.62 / 0.97 | 1.06 / 1.08 |
| cm1_level (mV) | extracted | 6.4 / 8.1 | 6.4 / 2.3 | 12.7 / 17.0 |
| cm2_level (mV) | extracted | 2.5 / 4.5 | 9.0 / 9.2 | 3.3 / 2.5 |
| integ1_pm_dm (deg) | schematic | 76.4 / 71.0 | 71.6 / 66.4 | 76.0 / 71.7 |
| integ1_pm_cm (deg) | schematic | 81.4 / 76.9 | 84.3 / 76.9 | 81.9 / 75.7 |
| integ2_pm_dm (deg) | schematic | 85.2 / 81.7 | 86.4 / 78.9 | 84.6 / 81.9 |
| integ2_pm_cm (deg) | schematic | 76.3 / 79.6 | 80.9 / 81.1 | 76.9 / 81.1 |
| ota1_gain (dB) | extracted | 55.83 / 55.76 | 55.33 / 55.24 | 55.85 / 56.12 |
| integ1_settling (ns) | extracted | 18.79 / 18.00 | 22.75 / 22.32 | 19.95 / 18.16 |
| stage2_steps (%) | extracted | 1.33 / 1.35 | 1.46 / 1.43 | 1.18 / 1.16 |
| stage2_gain | extracted | 0.9973 / 0.9975 | 0.9975 / 0.9980 | 0.9962 / 0.9966 |

Each cell gives the figure before and after the change. The figures before the change
of the rows come from the clean-clone run named in the README, and the buffered ones from
the copy of top_seq on the design before the change. The others come from
`signoff sim signoff/biome_cascade.toml BENCH --corner tt,ss_cold,ff_hot --samples 0` on
the committed design (with the copy of top_seq for the buffered rows). top_seq had no
decision, DOUT or TEST-word errors at any corner, and integ2_stage's rows moved by under
0.001 in ratio and 0.12 dB.

top_seq itself, with the comparators before the kickback neutraliser, gave after the
change cm1_out_excursion_mv 108, 77 and 140, cm1_vg_excursion_mv 74, 55 and 92,
cm2_out_excursion_mv 201, 146 and 260 and cm2_vg_excursion_mv 125, 99 and 153 at tt,
ss_cold and ff_hot, all from the comparators' kickback, against 111, 75, 197 and 123 mV
before the change at tt. The table's top_seq rows come from those runs.

With the neutralised comparator, `signoff sim signoff/biome_cascade.toml top_seq --corner
tt,ss_cold,ff_hot --samples 0` gives:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cm1_out_excursion_mv | 58.7 / 60.5 | 53.3 | 55.5 / 56.9 |
| cm1_vg_excursion_mv | 42.6 / 44.4 | 39.6 | 39.2 / 40.7 |
| cm2_out_excursion_mv | 89.5 / 93.4 | 85.8 | 100.4 / 101.4 |
| cm2_vg_excursion_mv | 59.7 / 62.6 | 59.9 | 63.2 / 63.7 |
| decide1_ns | 0.837 / 0.835 | 1.301 | 0.668 / 0.669 |
| decide2_ns | 0.565 / 0.570 | 1.036 | 0.462 / 0.466 |
| stage2_gain_gap_pct | 0.061 / 0.058 | 0.070 | 0.045 / 0.060 |
| cm1_level (mV) | 6.96 / 6.36 | 7.42 | 10.65 / 9.76 |
| cm2_level (mV) | 1.32 / 2.48 | 8.08 | 4.84 / 3.60 |
| cm1_startup (mV) | 0.50 / 1.41 | 2.20 | 1.88 / 2.69 |
| cm2_startup (mV) | 0.64 / 0.88 | 0.93 | 1.23 / 0.91 |
| stage2_steps (%) | 1.37 / 1.36 | 1.37 | 1.42 / 1.38 |
| stage2_gain | 0.9971 / 0.9974 | 0.9973 | 0.9966 / 0.9969 |

The cells give the figure before and after the CMFB change, and ss_cold after it only.
There were no decision, DOUT or TEST-word errors. cm1_out and both of integ2's excursions
stay above the 40 mV of the common-mode budget at every corner, cm1_vg sits at about 40 mV,
and none moves by more than 4 mV with the CMFB.

With the neutralised comparator in integ1_gain and integ1_settle, `signoff sim
signoff/biome_cascade.toml integ1_gain integ1_settle --corner tt,ss_cold,ff_hot --samples
0` gives ota1_gain 55.72, 55.01 and 54.63 dB at tt, ss_cold and ff_hot, and
integ1_settling 18.33, 22.60 and 19.02 ns. With the 100 fF CMFB and the same
comparator, ota1_gain is 55.22 dB at ss_cold and 54.40 dB at ff_hot (the figure over
+/-0.3 V), and integ1_settling 22.96 ns at ss_cold. ota1_gain therefore misses at ff_hot
with either CMFB once the neutralised comparator is in, and holds 0.01 dB at ss_cold with
the 50 fF CMFB.

With the earlier comparator, ota1_gain at ss_cold fell from 55.33 to 55.24 dB on the
extracted netlist, which leaves 0.24 dB. On the schematic it is unchanged (55.60 and 55.62 dB, `signoff sim
signoff/biome_cascade.toml integ1_gain --corner ss_cold --samples 0 --schematic`), and the
couplings on integ1's signal nets in the extraction moved by under 1 fF, so the cause of
the 0.09 dB was not found.

With quiet comparators the largest excursions of integ1 come at the start of P2 and grow
with the y1 step, from the DAC's bottom plates, not from the CMFB (failure note "integ1
common mode dips at the start of the integrating phase"). They miss the 10 mV aimed for at
every corner. The part at the start of the hold phase, which the CMFB sets, fell from about
8.5 to 6.5 mV at the output and from 6.2 to 4.7 mV at the virtual ground at tt.

## CMFB charge on CMC

In the integrating phase CMC floats, and any charge that lands on it moves the output
common mode by that charge over Cc, about 10 mV a femtocoulomb at 50 fF. The first layout lost up to
15 mV there at ff_hot (doc/failures/cmfb-startup.md), from the NMOS channel charge that
XSA2 and XSA4 leave on CMC as they open, and from the P2DB gate track, which ran beside the
CMC track of the capacitor row.

- OTA1's CMFB (ota_cmfb) has one NMOS dummy of 0.35/0.3 um on CMC for XSA2 and XSA4
  together, with its gate on CKB. It forms its channel from CMC as the integrating phase
  starts and so takes back the charge that the switches left. It is a third of the
  half-size dummy of a plain NMOS switch for each of the two 1 um switches, because the off
  PMOS of the gate already returns part of the charge through its overlap. With the 2 um
  switches there was a 0.35 um dummy for each. The dummy's charge scales with the same NMOS overdrive as the
  switch's, so the correction is largest at ff_hot, where the switch charge is.
- A VSS track at the top of the CMFB capacitor row shields CMC from the switch rows.
- OTA2 has its own CMFB (ota_cmfb_vcm), which holds its outputs at VCM, with no dummies. Its
  switches see no wiring coupling, and their charge moves its integrating-phase level by
  -8 to +7 mV from ss_cold to ff_hot around its hold level, which dummies would only shift
  down. OTA2 swings over +/-0.25 V, so it keeps its gain at ff_hot without VCMO's lift
  (ota2_gain 56.02, 55.18 and 56.77 dB at tt, ss_cold and ff_hot, against 55.70, 55.09 and
  56.30 dB before).

With integ1 extracted and XMN3A at 3.6 um (Bias currents, below, since returned to 4 um),
`signoff sim signoff/biome_cascade.toml top_seq --corner tt,ss_cold,ff_hot` gave:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cm1_vcm_mv, hold / integrating phase end (mV) | 6.3 / 3.8 | -1.8 / -6.2 | 8.6 / 11.1 |
| cm2_vcm_mv, hold / integrating phase end (mV) | 0.1 / -2.5 | -1.8 / -9.3 | -3.5 / 3.4 |
| stage2_error_pct | 1.32 | 1.45 | 0.98 |
| stage2_gain | 0.9973 | 0.9976 | 0.9956 |

OTA2's divider is gone, so top_dc at tt gives 0.830 mW against 0.835 mW, with a mean error
and a model gap of 0% of full scale (`signoff sim signoff/biome_cascade.toml top_dc --corner
tt`).

## Stage-2 scaling

Ci2 is 400 fF a side (eight 50 fF units), not 250 fF, so a2 = Cf2/Ci2 = 0.25 and y2 stays
within about +/-0.25 V differential, where the first cut let it reach +/-0.4 V. Cs2 = 250 fF
and Cd2 = Cf2 = 100 fF are unchanged, so a1 Cs2/Cf2 = 1 still holds and the cancellation
of E1 is untouched. Only the sign of y2 reaches the logic, so its scale is free. We made
the change because OTA2 uses the OTA1 unit, whose gain falls steeply beyond about 0.15 V a
side at 1.08 V, and the stage-2 steps that drove y2 towards its edge came out short
(stage2_steps missed at ss_cold). The larger Ci2 also raises the integrating-phase
feedback factor of OTA2 from about 0.34 to 0.45. The stage-2 step unit Cf2 Vref/Ci2 is
now 125 mV, so the 2% step row is 2.5 mV.

## Bias currents

The VBNC branch runs at 25 uA, because VBNC drives about 13 pF of NMOS cascode gate in the
two OTAs and must settle within the supply ramp for the common mode to settle by clock 8.
The folding-source mirror is 5% wide of nominal, so the folding current stays at least
1.2 times the tail hot at 1.08 V.

The triode device XMN3A under the VBNC diode sets the sink drain voltage, and stays at 4 um.
We tried 3.6 um. It gives
the sinks 0.193, 0.225 and 0.259 V at ss_cold, tt and ff_hot, 12 to 17 mV more than at 4 um,
and OTA1 gains 0.06, 0.14 and 0.53 dB (integ1_gain: 55.40, 55.97 and 56.37 dB against
55.33, 55.83 and 55.84 dB). The gain over +/-0.3 V rose at 85 C and 1.08 V as well, from
51.0 to 51.4 dB at tt, 51.2 to 51.5 dB at ss and 51.1 to 51.6 dB at ff. At 4.4 um the
ss_cold gain fell to 55.22 dB. The cost is settling at ff_hot: the centre step of
integ1_settle took 23.88 ns against 19.90 ns at 4 um (18.79 and 22.62 ns at tt and ss_cold,
against 18.69 and 22.59 ns), which leaves 1.1 ns of the 25 ns row. The review of the change
(doc/design_review.rst, H1) scaled that onto the hot crossings with larger capacitors and
found them at or over the row, for 0.07 dB at ss_cold that changes no verdict, so XMN3A went
back to 4 um. The README's results table has the figures of the design as committed.

## Figures

The README's results table holds every row at the three locked corners, from the CI run
that it names, with integ1 extracted. The runs below were made on the schematic while the
second cut was designed, each by `signoff sim signoff/biome_cascade.toml BENCH --corner
CORNER`, on the design as committed with this note unless the row says otherwise.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| gain over +/-0.1 V / +/-0.3 V (dB) | 56.28 / 55.99 | 56.04 / 55.59 | 56.54 / 55.20 | integ1_gain |
| same, at 85 C and 1.08 V (dB) | 53.10 / 49.93 | 53.16 / 50.12 | 53.19 / 49.97 | integ1_gain |
| OTA2 gain over +/-0.06 V / +/-0.25 V (dB) | 56.17 / 55.96 | 55.87 / 55.61 | 56.43 / 56.18 | integ2_stage |
| Cs2/Ci2, Cd2/Ci2 | 0.6208, 0.2486 | 0.6206, 0.2483 | 0.6208, 0.2487 | integ2_stage |
| DM / CM phase margin, OTA1 (deg) | | 70.4 / 72.9 | 74.5 / 82.5 | integ1_loop, with twice as wide sinks and before VCMO |
| cmfb_settle_clk, OTA1 | | 5 | 4 | integ1_loop, with twice as wide sinks and before VCMO |
| stage2_error_pct | | 1.195 | 1.252 | top_seq, VCMO at a sixth of the supply |

The comparator was resized afterwards for a smaller offset (doc/failures/comparator-offset.md).

## Clock generator delays

The delayed phases and the feedback to the other NOR are now timed by an RC element,
clkgen_delay, in place of the chains of long-channel inverters. An inverter of 2/0.13 um
devices charges the gate of an NMOS capacitor (2 x 2 um, about 50 fF when inverted)
through an rppd resistor 0.5 um wide, and an inverter with a 4:1 PMOS to NMOS width ratio
reads the capacitor node. The timed edge is the input falling, so the capacitor node rises
from 0 V and the output falls. The cross-coupled NORs, the drivers and the feedback taken
after the delayed-phase driver are kept.

| Element | Input | rppd length | R at tt | Sets |
|---|---|---|---|---|
| XD | NOR output A | 17.3 um | 8.9 kOhm | the fall of PHD after PH |
| XF | PHD | 11.6 um | 6.0 kOhm | the release of the other NOR after PHD falls |

XD is driven from A, not from an. It runs in parallel with the an and bn inverters of the
main phase, so their two gate delays come off the lag, while XD's own charging inverter
and reader add two.

For one element the delay is

    t = t_charge + R * integral from 0 to VM of C(v) / (VDD - v) dv + t_read

which for a constant C is R C ln(VDD / (VDD - VM)), about 0.8 R C with the reader's
threshold VM near 0.55 VDD. The 4:1 reader switches at 0.52 to 0.57 of VDD over the 12
corners, so the supply drops out of the RC term, and its threshold is lowest at ss and cold,
where it shortens the delay.

Why the spread is smaller:

- The rppd sheet resistance moves by 10% either way at its corners and by 170 ppm/K,
  against the 2.3 to 1 of the gate delays.
- A cap_cmim capacitor was tried first and gave a wider spread than the inverter chains
  (doc/failures/clkgen-delays.md). Its corners move with the resistor's, and at the locked
  corners with the gates as well: ss_cold has both at wcs and ff_hot both at bcs, so the RC
  product alone spreads 1.49 to 1 in the same direction as the gate delays.
- The MOS gate capacitor does not follow the cap corner. Its oxide is 4% thicker at ss and
  4% thinner at ff, and below its threshold it is in depletion and holds little charge
  (8 fF at 0.2 V at ss_cold, 17 fF at tt and 32 fF at ff_hot). At ss and cold the node
  spends more of its rise in depletion, so the effective capacitance is smallest where the
  gates are slowest. At ss_cold it works against the wcs resistor, and at ff_hot against
  the bcs one.
- The reader's gate adds about 8 fF below its threshold and more near it, through the
  Miller effect. It is a MOS capacitance as well and moves the same way. The resistor's
  own capacitance to the substrate is about 1 fF.

The lag now spreads 1.31 to 1 over the 12 corners, and the supply at ss and -40 C moves it
most (0.429 ns at 1.32 V, 0.523 ns at 1.08 V). The gap also holds the other phase's NOR,
its an and bn inverters and its driver, which nothing compensates, and spreads 1.55 to 1.
The geometric means of the extremes, 0.491 ns for the lag and 1.275 ns for the gap, lie
within 1.2% of the windows' geometric centres (0.49 and 1.26 ns). The review of the change (doc/design_review.rst, G2)
found the extremes outside those corners, at 1.32 V, -40 C and res_bcs: a lag of 0.386 ns at
fs and a gap of 0.960 ns at ff, which make the spreads 1.46 and 1.65 to 1 and put the centres
5% and 2% low. Those corners are now crossings (doc/crossings.md).

The supply current is 27.2 uA at tt, against 22.3 uA with the inverter chains, and the
slowest edge at every corner is faster than before (0.158 ns at worst, against 0.201 ns).
The four elements hold 58 um of rppd and 16 um2 of gate in all.

The figures below are from the schematic. The locked corners were run by
`signoff sim signoff/biome_cascade.toml clkgen_phases --corner tt,ss_cold,ff_hot -j 2`
and the crossings by `signoff sim crossings/biome_cascade_crossings.toml clkgen_phases
--corner ss_cold_hv,ss_cold_lv,ss_hot_lv,ff_hot_lv,ff_cold_hv,ss_cold_bcs,ff_hot_wcs,ss_hot_lv_capwcs,ff_hot_lv_capwcs -j 2`,
both with `--samples 0`. The capwcs crossings repeat ss_hot_lv and ff_hot_lv exactly,
because clkgen no longer holds a cap_cmim.

| Corner | gap_min_ns | gap_max_ns | p1d_lag_ns | p2d_lag_ns | edge_max_ns | clkgen_current_ua |
|---|---|---|---|---|---|---|
| tt | 1.162 | 1.163 | 0.4525 | 0.4531 | 0.108 | 27.2 |
| ss_cold | 1.587 | 1.587 | 0.5624 | 0.5624 | 0.146 | 23.3 |
| ff_hot | 1.024 | 1.024 | 0.4403 | 0.4397 | 0.087 | 34.0 |
| ss_cold_hv | 1.104 | 1.104 | 0.4289 | 0.4293 | 0.100 | 29.1 |
| ss_cold_lv | 1.521 | 1.521 | 0.5227 | 0.5227 | 0.145 | 23.3 |
| ss_hot_lv | 1.464 | 1.464 | 0.4888 | 0.4886 | 0.158 | 23.4 |
| ff_hot_lv | 1.224 | 1.225 | 0.4902 | 0.4917 | 0.109 | 26.0 |
| ff_cold_hv | 1.026 | 1.026 | 0.4540 | 0.4542 | 0.076 | 32.2 |
| ss_cold_bcs | 1.456 | 1.456 | 0.4827 | 0.4827 | 0.145 | 23.3 |
| ff_hot_wcs | 1.165 | 1.166 | 0.5255 | 0.5249 | 0.088 | 34.7 |
| ss_hot_lv_capwcs | 1.464 | 1.464 | 0.4888 | 0.4886 | 0.158 | 23.4 |
| ff_hot_lv_capwcs | 1.224 | 1.225 | 0.4902 | 0.4917 | 0.109 | 26.0 |
| limit | at least 0.8 | at most 2 | 0.3 to 0.8 | 0.3 to 0.8 | | |

The whole modulator was run with these phases at tt only, by `signoff sim
signoff/biome_cascade.toml top_seq --corner tt --samples 0` with integ1 extracted. It gave
no decision, DOUT or TEST-word errors, a stage-2 step error of 1.382% and a stage-2 gain of
0.9974. The output common modes settled within 0.84 and 0.87 mV from clock 8 and sat
13.56 and 11.90 mV from VCM (integ1, integ2). top_seq was not run at ss_cold or ff_hot.

The other benches that hold clkgen were run once each with the new phases, by `signoff sim
signoff/biome_cascade.toml BENCH --corner C --samples 0`. All their rows were met except
the open ota1_gain_hot_low_supply.

| Bench | Corners | Figures |
|---|---|---|
| comp_resolve | ss_cold, ff_hot | resolve_ns 2.056, 1.067 |
| integ2_stage | ss_cold, ff_hot | cs2_gain 0.6205, 0.6212; cd2_gain 0.24825, 0.24876; cf2_gain 0.24826, 0.24876; ota2_gain 55.08, 56.30 dB |
| integ1_settle | ss_cold | settle_ns 22.73; step_edge_mv 300.6; step_centre_mv 400.6 |
| integ1_gain | ss_cold | gain_db 55.38; at 85 C and 1.08 V, 50.61 (the open row) |

The model bench and top_dc were not run.
