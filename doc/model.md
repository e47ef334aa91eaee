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
Cs2 holds y1[n], taken at the end of p2 of clock n - 1, plus the stage-2 noise. Cd2 follows
comp1's raw decision v1[n] of this edge, and Cf2 the latched v2[n - 1]:

```
drive2 = cs2_gain y1[n] - cd2_gain v1[n] Vref - cf2_gain v2[n-1] Vref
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
hysteresis, clock jitter, and charge injection. The capacitor ratios are taken free of the
OTAs' finite gain, which the model applies on top of them, so the parameter deck divides its
fitted steps by the same gain factor (below).

## Parameters

Every parameter is a plusarg read at time 0, and the defaults give the ideal modulator with a
-6 dBFS sine. A gain of 200 dB stands for an ideal OTA. measure.model passes all twelve block
parameters by the same names.

| Plusarg | Default | Meaning |
|---|---|---|
| a1 | 0.4 | Cs1/Ci1 |
| gain1_small_db | 200 | OTA1 gain over the small swing, dB |
| gain1_full_db | 200 | OTA1 gain at the full swing, dB |
| settle1_err | 0 | share of the stage-1 step left unsettled at the end of p2 |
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
measure.blockparams.run_parameter_deck, prints the twelve parameters as `name = value`,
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
| a1 | 0.40175 | 0.40131 | 0.40195 |
| gain1_small_db / gain1_full_db | 56.19 / 55.90 | 55.88 / 55.43 | 56.45 / 55.91 |
| cs2_gain / cd2_gain / cf2_gain | 0.6230 / 0.2493 / 0.2494 | 0.6228 / 0.2492 / 0.2491 | 0.6235 / 0.2494 / 0.2496 |
| gain2_small_db / gain2_full_db | 56.00 / 55.88 | 55.78 / 55.54 | 56.04 / 56.12 |
| settle1_err / settle2_err | 6.5e-5 / 9.8e-6 | 1.7e-4 / 4.3e-4 | 3.2e-4 / 1.1e-4 |
| noise1_uv / noise2_uv (estimate) | 245 / 439 | 214 / 382 | 270 / 483 |
| sndr_db | 70.67 | 70.55 | 70.09 |
| sndr_m3_db | 73.65 | 74.51 | 73.79 |
| leak_dbfs | -126.7 | -101.5 | -114.1 |

a1 Cs2/Cf2 is 1.0035, 1.0032 and 1.0040. top_seq's fitted stage2_gain in the clean-clone CI
run at 1eb0728 was 0.9974, 0.9975 and 0.9966, within 0.8% of these. tests/test_blockparams.py
holds the two to 1%, with the figures typed into tests/cases/stage2_gain_runs.toml.

With 30 fixed-seed samples at ss_cold (`--corner ss_cold --samples 30`), sndr_db ranged from
70.33 to 71.65 dB, with OTA1's gain over +/-0.3 V from 54.77 to 56.59 dB and a1 from 0.4008
to 0.4017. The whole command took 84 CPU-seconds a run on average, of which the transistor
deck takes about 65 s and Icarus 10 to 17 s for its three records (model_cpu_s).

With tests/faults/integ2_third_cf2_unit.patch applied to a copy, the deck measured cf2_gain
= 0.3739 at tt, and the model gave 56.2 dB at -6 dBFS and leak_dbfs = -62.2 dBFS.
