# Real-number model

rtl/mash_model.sv models the two switched-capacitor stages with `real` state, one update per
clock phase, and drives the combiner RTL (rtl/combiner.sv) unchanged. It is plain behavioural
SystemVerilog for Icarus and is not meant for synthesis. The model takes its block parameters
from the transistor benches of each corner and mismatch sample (measure.blockparams), and
measure/model.py turns its records into the SNDR and leakage figures of the sndr,
sndr_mismatch, sndr_m3_stretch and leakage_stretch rows.

## Equations

Voltages are differential, with Vref = 0.5 V, and the input u is in volts (full scale is
+/-0.5 V). Bits are mapped 1 to +1 and 0 to -1. Each integrator keeps the charge on its
integrating capacitor over that capacitor, q = y (1 + 1/A), which the hold phase holds, so
that its held output is y = q / (1 + 1/A).

Stage 1 integrates in p2 of clock n. Cs1 has sampled u[n] plus the stage-1 noise at the end of
p1, and its bottom plates are driven by the latched v1[n]:

```
drive1 = a1 (u[n] - v1[n] Vref)
y1*    = (q1 + drive1) / (1 + (1 + a1)/A1)           full settling, virtual-ground error y1*/A1
q1    <- q1 + (1 - settle1_err) (y1* (1 + 1/A1) - q1)
```

Stage 2 integrates in p1 of clock n, with the same pairing as the stage-2 steps of top_seq.
comp1 decides on the held y1[n]. Cs2 took y1 at the end of p2 of clock n - 1, before the
output moved into the hold phase by hold1_step times the v1[n - 1] that drove that p2, so Cs2
holds y1[n] - hold1_step v1[n - 1], plus the stage-2 noise. Cd2 follows comp1's raw decision
v1[n] of this edge, and Cf2 the latched v2[n - 1]:

```
drive2 = cs2_gain (y1[n] - hold1_step v1[n-1]) - cd2_gain v1[n] Vref - cf2_gain v2[n-1] Vref
y2*    = (q2 + drive2) / (1 + (1 + cs2_gain + cd2_gain + cf2_gain)/A2)
q2    <- q2 + (1 - settle2_err) (y2* (1 + 1/A2) - q2)
```

Each OTA's 1/A is interpolated linearly in |y| between its small-swing and full-swing figures
and held beyond them. It is taken at q + drive for the step and at q for the held output.

| OTA | Small swing, gain*_small_db | Full swing, gain*_full_db |
|---|---|---|
| OTA1 | abs(y1) <= 0.1 V | abs(y1) = 0.3 V |
| OTA2 | abs(y2) <= 0.06 V | abs(y2) = 0.25 V |

The comparators are ideal sign decisions. v1 = sign(y1) is decided at the rising edge and
appears on the v1 port 2 ns later, and v2 = sign(y2) at the falling edge, also 2 ns later. A
held output of exactly 0 gives a low bit. The combiner registers the word of clock n at the
rising edge that ends it, as on the transistors.

The model leaves out the parasitic capacitance at the summing nodes, comparator offset and
hysteresis, clock jitter, and charge injection other than the hold step of y1. The capacitor ratios are taken free of the
OTAs' finite gain, which the model applies on top of them, so the parameter deck divides its
fitted steps by the same gain factor (below).

## Parameters

Every parameter is a plusarg read at time 0, and the defaults give the ideal modulator with a
-6 dBFS sine. A gain of 200 dB stands for an ideal OTA. measure.model passes all thirteen block
parameters by the same names.

| Plusarg | Default | Meaning |
|---|---|---|
| a1 | 0.4 | Cs1/Ci1 |
| gain1_small_db | 200 | OTA1 gain over the small swing, dB |
| gain1_full_db | 200 | OTA1 gain at the full swing, dB |
| settle1_err | 0 | share of the stage-1 step left unsettled at the end of p2 |
| hold1_step_mv | 0 | move of y1 from the end of p2 into the next hold phase, per unit of the v1 of that p2, mV |
| cs2_gain | 0.625 | Cs2/Ci2 |
| cd2_gain | 0.25 | Cd2/Ci2 |
| cf2_gain | 0.25 | Cf2/Ci2 |
| gain2_small_db | 200 | OTA2 gain over the small swing, dB |
| gain2_full_db | 200 | OTA2 gain at the full swing, dB |
| settle2_err | 0 | share of the stage-2 step left unsettled at the end of p1 |
| noise1_uv | 0 | rms noise per clock referred to u, uV |
| noise2_uv | 0 | rms noise per clock referred to y1, uV |
| seed | 1 | seed of $dist_normal |
| input_dbfs | -6 | sine amplitude, dBFS |
| input_bin | 61 | sine frequency in bins of input_record clocks (about 15 kHz) |
| input_record | 65536 | clocks of the record that input_bin refers to |
| input_dc | none | DC input in full scales, used in place of the sine when given |
| input_file | none | file of one input level a clock in volts, from clock 1, used in place of the sine or DC level |

The model stops with $fatal on a non-positive ratio, a settling error outside [0, 1) or a
negative noise figure. Icarus reads a garbled real plusarg as 0 with only a warning, so
measure.model fails a run that writes anything to stderr.

## Parameter decks

measure/blockparams.py runs two decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so that
integ1 comes from its extracted layout and the rest from the schematics at the corner and
mismatch sample of the run.

benches/model_params.sp drives integ1 and integ2 with clkgen, bias and the comparators as
loads for 11 clocks. Clocks 1 to 4 hold while both CMFB loops settle. integ1 then holds y1 at
-0.1, +0.1, +0.3, +0.1, -0.1 and -0.3 V, and integ2 takes a pattern of y1, comp1's raw
decision and v2 that holds y2 between -0.25 and +0.25 V. From the held levels:

| Parameter | How it is taken |
|---|---|
| gain1_small_db, gain1_full_db | held y1 over held virtual-ground error, over +/-0.1 V and over +/-0.3 V |
| a1 | least-squares fit of the five held stage-1 steps to a1 g (u - v1) Vref - (a1/A) y1, then divided by g = 1/(1 + (1 + a1)/A) |
| cs2_gain, cd2_gain, cf2_gain | least-squares fit of seven stage-2 steps with an offset and the leak of the held level, divided by 1/(1 + (1 + cs2 + cd2 + cf2)/A2) |
| gain2_small_db, gain2_full_db | held y2 over held error, over 62.5 mV near zero and over +/-0.25 V |
| settle1_err, settle2_err | the move of the output in the last 3 ns of each transfer over its step, largest of the steps. For a settling time constant under 4.3 ns this is at least the error left |
| hold1_step_mv | least-squares fit of the move from y1 at the end of p2 to the held y1 of the next clock, over clocks 5 to 11, to the v1 of that p2, the v1 of the new clock, an offset and the level. Only the first coefficient is passed on |

A stage whose output moves more than 0.45 V from its hold level, whose smallest stage-1 step
is under 50 mV, or whose steps leave more than 2 mV rms of the charge equation gives no
parameters, and the bench fails. Other charge gains, such as a third Cf2 unit, are measured
and passed on. The deck runs at reltol 1e-3. The held levels moved by under 0.02 mV against
reltol 1e-4, at half the CPU time.

benches/model_noise.sp holds each OTA core in its charge-transfer network, with the
integrating capacitors across and 1 GOhm noiseless resistors for DC. It runs .noise with the
Sparse solver, since KLU gives wrong .noise results. A B-source stands in for the SC CMFB,
which moves only the output common mode. The deck prints the rms differential noise at the
virtual ground, integrated from 1 kHz to 20 GHz (137 uV for OTA1 and 151 uV for OTA2 at tt).

## Noise

ngspice devices are silent in transient, so the thermal noise of the model is always an
estimate. The parameter deck gives it as rms volts per clock, referred to u for stage 1 and to
y1 for stage 2, and the model adds one seeded Gaussian sample a clock to each
($dist_normal, which draws integers, at a sigma of 10^6 and scaled). Stage 1 takes the kT/C
of Cs1 in both phases and on both sides, 4kT/Cs1, and the virtual-ground noise of OTA1, which
stays on Cs1 as charge when its switches open. Stage 2 takes 4kT/Cs2, the DAC capacitors'
4kT(Cd2 + Cf2)/Cs2^2, and OTA2's virtual-ground noise times (Cs2 + Cd2 + Cf2)/Cs2, all
referred to y1. At tt this gives 245 uV for stage 1 and 439 uV for stage 2. The budget figure for
stage 1 is sqrt(8kT/Cs1) = 288 uV at 300 K and Cs1 = 400 fF, which puts 8kT/Cs1/OSR =
5.2e-9 Vref^2 in band. Stage-2 noise reaches the output with first-order shaping and is
negligible at sqrt(8kT/Cs2) = 364 uV.

## SNDR measurement

measure/sndr.py takes a 65536-clock record of V = 2 DOUT - 3 and a four-term Blackman-Harris
window (periodic). The signal is the tone's bin with 4 bins each side, up to the first null of
the window's main lobe. Bins 0 to 4 hold DC and are left out. The noise and distortion is
every other bin up to 125 kHz (bin 512). The tone must be the largest bin in band, and a record
that is empty, too short for the tone's lobe, or not finite fails. Leaving out the 14 bins
reads white noise about 0.1 dB low.

## The model bench

`python3 -m measure.model` runs in $SIGNOFF_DIR. It calls
measure.blockparams.run_parameter_deck, prints the thirteen parameters as `name = value`,
compiles the model once, and runs three records of 65536 clocks after 16 clocks of start-up:
-6 and -3 dBFS sines at bin 61 and a TEST-mode capture at -6 dBFS. It prints `sndr_db`,
`sndr_m3_db`, `model_cpu_s` (the CPU of iverilog and vvp) and `leak_dbfs` from
measure.leakage. Without the leakage estimator, or on a capture that it refuses, it prints
`leak_dbfs = failed: reason` and exits 1, as it does on any failed parameter deck or run.

`model_dc_mean(params)` runs the model at half-scale DC and returns the mean of V over clocks
65 to 384, counted as in measure/topdc.py from the first rising edge after RST_N is released,
for the model_agreement row of top_dc.

## What was run

The known answers are in tests/test_model.py. Every record is 65536 clocks at -6 dBFS and
seed 1, and the budget case has OTA gains of 55 dB (OTA1) and 54 dB (OTA2) at both swings and
noise of 288 and 364 uV.

| Case | SNDR, dB | In-band noise, Vref^2 |
|---|---|---|
| ideal | 73.65 | 5.41e-9 |
| ideal, cs2_gain 2% high | 72.38 | 7.26e-9 |
| ideal, cd2_gain 2% high | 73.31 | 5.86e-9 |
| ideal, noise1_uv 288 | 69.55 | 1.39e-8 |
| ideal, noise1_uv 1151 | 61.79 | 8.33e-8 |
| budget | 69.87 | 1.29e-8 |
| budget, cs2_gain 2% high | 69.84 | 1.30e-8 |
| budget, cd2_gain 2% high | 70.34 | 1.16e-8 |

- The ideal figure is 73.65 dB against 73.2 dB from E2 alone (6.0e-9 Vref^2 against 0.1256).
- Without noise, a 2% error in cs2_gain costs 1.28 dB, close to the 1.1 dB that a first-order
  shaped leak of white E1 predicts, and the same error in cd2_gain costs 0.35 dB. A noise-free
  record moves by up to 0.5 dB (73.17 to 73.65 dB) when any ratio changes by 1e-4, because the
  bit pattern changes, so 0.35 dB is within that spread.
- With the budgeted noise and gains the 2% error in cs2_gain costs nothing that one record can
  show. Over seeds 1 to 8 the mean SNDR is 69.74 dB (sd 0.43 dB) without the error, 69.89 dB
  with cs2_gain 2% high, 69.79 dB with it 2% low and 69.83 dB with cd2_gain 2% high. The
  architecture's formula, which takes E1 as white, gives 0.5 dB. The test that expects 1 to
  2 dB there is kept as a listed miss.
- Noise at the budgeted level adds 1.65 times 8kT/Cs1/OSR to the noise-free record at seed 1,
  and 0.78 to 1.65 times over seeds 1 to 8, because E2 moves with the noise as well. At four
  times the rms the added noise is 0.94 of 16 times the estimate.
- At half-scale DC the ideal model's mean over clocks 65 to 384 is exactly 0.5, as is the
  budget case's, and -0.5 and 0.25 are returned for those levels.
- The TEST-mode capture of 2000 clocks gives V1 + V2 - z^-1 V2 equal to the combined words of
  the same run in normal mode, clock for clock.

The sweeps over seeds and the changes of 1e-4 were run through measure.model.run_record with
the same parameters, outside the tests.

## Runs on the blocks

`signoff sim signoff/biome_cascade.toml model --corner tt,ss_cold,ff_hot --samples 0` took
its parameters from integ1 (extracted, fingers merged) and integ2 at each corner:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| a1 | 0.40166 | 0.40121 | 0.40196 |
| gain1_small_db / gain1_full_db | 56.22 / 55.94 | 55.85 / 55.43 | 56.53 / 56.62 |
| settle1_err | 9.5e-5 | 1.8e-4 | 4.9e-4 |
| hold1_step_mv | -0.485 | -0.311 | -0.627 |
| cs2_gain / cd2_gain / cf2_gain | 0.6231 / 0.2494 / 0.2494 | 0.6228 / 0.2492 / 0.2490 | 0.6232 / 0.2494 / 0.2495 |
| gain2_small_db / gain2_full_db | 56.10 / 55.99 | 55.85 / 55.59 | 56.08 / 55.81 |
| settle2_err | 1.6e-5 | 4.7e-4 | 2.3e-4 |
| noise1_uv / noise2_uv (estimate) | 245 / 439 | 214 / 382 | 270 / 484 |
| sndr_db | 71.17 | 70.77 | 71.39 |
| sndr_m3_db | 74.18 | 74.34 | 73.18 |
| leak_dbfs | -104.8 | -108.4 | -100.1 |

a1 Cs2/Cf2 is 1.0034, 1.0034 and 1.0039. top_seq's fitted stage2_gain is 0.9973, 0.9975 and
0.9962 at the same corners. The two figures do not measure the same thing, and the
stage2_gain_model row compares the model with top_seq on equal terms (below).
tests/test_blockparams.py still holds the deck's ratio and top_seq's gain to 1%, with the
figures of an older run typed into tests/cases/stage2_gain_runs.toml.

The figures below were taken before the model had the hold step. With 30 fixed-seed samples at ss_cold (`--corner ss_cold --samples 30`), sndr_db ranged from
70.33 to 71.65 dB, with OTA1's gain over +/-0.3 V from 54.77 to 56.59 dB and a1 from 0.4008
to 0.4017. The whole command took 84 CPU-seconds a run on average, of which the transistor
deck takes about 65 s and Icarus 10 to 17 s for its three records (model_cpu_s).

With tests/faults/integ2_third_cf2_unit.patch applied to a copy, the deck measured cf2_gain
= 0.3739 at tt, and the model gave 56.2 dB at -6 dBFS and leak_dbfs = -62.2 dBFS.

## Stage-2 gain against top_seq

The cancellation of E1 rests on a1 Cs2/Cf2 = 1, and top_seq fits that gain on the whole
modulator (stage2_gain). With `--model DIR`, top_seq's post also runs the charge deck
(benches/model_params.sp, without the noise deck) at the same corner and sample, and runs the
model without noise on top_seq's own input: the level that Cs1 takes in each of clocks 1 to
65, read from the transistor record at the end of p1. benches/model_record.sv writes the
model's u, y1, v1, y2 and v2 of every clock, read 10 ns into the phase in which top_seq reads
them. measure/modelseq.py builds the samples of clocks 17 to 64 from that trace and fits them
with measure.topseq.stage_fits, the function that fits the transistors. It prints
model_stage2_gain and stage2_gain_gap_pct = 100 |model - transistors| / transistors. A failed
deck, model run or fit prints nan for both, and a transistor gain that is nan or not positive
prints nan for the gap.

### Why the deck's ratio is not top_seq's gain

The deck's a1 Cs2/Cf2 (1.0034 at tt) and top_seq's stage2_gain (0.9973) differ by 0.6%, for
three reasons. The figures below are at tt, from the runs of the table at the end, and the
model's are those of its record without the hold step.

- The deck gives a1 free of OTA1's finite gain, and the model applies that gain on top. The
  model's fitted a1 is 0.4009, where the deck gives 0.40166.
- top_seq's stage-2 fit has no column for the leak of the held y2 through OTA2's finite gain,
  (1 + cs2_gain + cd2_gain + cf2_gain)/A2 of y2 each clock. Because v2 = sign(y2), the leak is
  taken as Cf2 charge, and the model's fitted Cs2/Cf2 is 2.4938 where the deck gives 2.4982.
- y1 moves between the end of p2, where Cs2 takes it, and the hold phase, where comp1 decides
  on it and top_seq reads it 20 ns into p1. The move follows the v1 that drove that p2, by
  -0.49 mV times v1 at tt. The stage-2 fit reads the held y1 and has no column for the v1 of
  the clock before, so the move goes into the fitted Cs2/Cf2, 2.4891 on the transistors.

The first two are part of the model, which has them once its record goes through the same fit
(model_stage2_gain of 0.9997 at tt before the hold step was added). The third was not: the
model's Cs2 took the held y1 (doc/failures/model-hold-step.md).

### The hold step

The move is measured on the held and end-of-p2 values that the charge deck already prints.
hold1_step_mv is the coefficient of the previous clock's v1 in a fit of y1_held[n] -
y1_end2[n - 1] over clocks 5 to 11. The same fit on the top_seq record (y1 20 ns into p1 less
y1 1 ns before the rising edge, clocks 18 to 64) gives nearly the same figure:

| Corner | hold1_step_mv, charge deck | Same coefficient, top_seq record |
|---|---|---|
| tt | -0.485 | -0.487 |
| ss_cold | -0.311 | -0.281 |
| ff_hot | -0.627 | -0.627 |

The move is not settling. Read 1.0, 1.5 and 2.5 ns before the edge, y1 gives -0.486 to
-0.490 mV at tt, and settle1_err is about 1e-4. It stays on Ci1: on the top_seq record at tt
the steps between held values carry 0.04 mV of the previous clock's v1, and the steps between
end-of-p2 values 0.52 mV. So it is charge that lands on OTA1's virtual ground as p2 ends and
belongs to that clock's DAC charge, inside the a1 that the deck and top_seq fit on held
values, but it lands after Cs2's top plate has opened at the same edge. It depends on which
reference held Cs1's bottom plate in that p2, which points to the channel charge of the
top-plate switches (opened by P2) or the reference switches (opened by P2D). We have not
traced it to one device.

The model's Cs2 therefore takes y1 - hold1_step v1[n - 1] (Equations). Cs2 sees this part of
the DAC charge one clock late, which in band acts like a small error of the Cd2 path. Fitted on
y1 read 1 ns before the edge in place of the held y1, the tt record gives a stage-2 Cs2/Cf2
of 2.4943 in place of 2.4891, within 0.02% of the model's 2.4938.

### Figures

Transistor figures are from integ1's extracted layout and the other blocks' schematics,
model figures from the model on the charge deck of the same corner. All come from
`signoff sim signoff/biome_cascade.toml top_seq --corner tt,ss_cold,ff_hot -j 2`. The column
without the hold step comes from the same post's command with the model as it was before, run
on earlier top_seq records of the same design, whose transistor figures are those of the table.

| Corner | stage2_gain, transistors | model_stage2_gain | stage2_gain_gap_pct | Gap without the hold step |
|---|---|---|---|---|
| tt | 0.99726 | 0.99771 | 0.045 | 0.244 |
| ss_cold | 0.99751 | 0.99814 | 0.063 | 0.197 |
| ff_hot | 0.99623 | 0.99769 | 0.147 | 0.365 |

The row stage2_gain_model holds the gap to 0.5%. With the hold step the model's fitted Cs2/Cf2
at tt is 2.4889, against 2.4891 on the transistors. At ff_hot the hold-phase move on the
top_seq record also carries 1.1 mV per volt of y1, which the model does not take. We have not
checked how much of the 0.147% left there it explains.
