# Simulation time of the whole-modulator runs

The whole modulator (clkgen, bias, two integrators, two comparators and the combiner in
Icarus through d_cosim) has about 260 transistors and 80 MIM capacitors on the schematic.
Nearly all of its simulation time is PSP evaluation. In the top_dc runs below the matrix
load takes about 87% of the analysis time and the factor about 7%.

Any XSPICE device in a deck (here the combiner's d_cosim and its bridges) makes ngspice
force trtol to 1 for the whole run, and `.option trtol` is then ignored. The log says
"Reducing trtol to 1 for xspice 'A' devices". `set xtrtol=7` in .control restores the
default, and the log then says "Override trtol to 7". This nearly halves the time points
of both whole-modulator benches.

| Bench | Integration | reltol | trtol | Maximum step | Clocks |
|---|---|---|---|---|---|
| top_dc | gear | 3e-3 | 7 (xtrtol) | 2 ns | 386 |
| top_seq | gear | 1e-3 | 7 (xtrtol) | 0.5 ns | 66 |

top_dc ran at reltol 2e-3 until the fourth round, and top_seq kept the project's reltol of
1e-4 until its stage-2 figures were compared at 1e-3 (below).

## top_dc against the project's default settings

The reference is the [spice] options of signoff/biome_cascade.toml alone (gear, reltol
1e-4), where ngspice forces trtol to 1. The decks are copies of benches/top_dc.sp cut to 64
clocks, which also record v1 and v2 (solver/top_dc64_*.sp, configured in
solver/solver.toml). These copies and their comparison script have since left the tree and
can still be read at commit 2f95051. Every figure is from the schematic. Each run was made by

```
signoff sim solver/solver.toml BENCH --corner CORNER -j 1 --out build/solver/BENCH_CORNER
python3 -m solver.compare build/solver/top_dc64_default_CORNER/spec/top_dc64_default/CORNER \
    build/solver/BENCH_CORNER/spec/BENCH/CORNER --vdd VDD
```

with BENCH one of the five decks below. A clock here is 62.5 ns of simulated time, and each
run covers 80 of them (the 1 us supply ramp and clocks 1 to 64). Iterations a point are
ngspice's transient iterations, those of rejected points included, over its accepted points.
CPU is ngspice's total analysis time from `rusage all`. The supply current is the mean over
clocks 1 to 64. v1 is read in the middle of each clock and v2 2 ns before its end.

| Corner | Deck | Settings | Points a clock | Iterations a point | CPU | Mean supply current | v1, v2 decisions that differ (of 64) |
|---|---|---|---|---|---|---|---|
| ss_cold | top_dc64_default | reltol 1e-4, trtol 1, 1 ns | 706 | 4.44 | 861 s | 352.98 uA | reference |
| ss_cold | top_dc64_default_xtrtol | reltol 1e-4, trtol 7, 1 ns | 379 | 4.94 | 440 s | 352.98 uA (0.001%) | 0, 0 |
| ss_cold | top_dc64_xtrtol | reltol 1e-3, trtol 7, 1 ns | 177 | 4.89 | 250 s | 353.07 uA (+0.027%) | 0, 19 from clock 1 |
| ss_cold | top_dc64_step2 | reltol 1e-3, trtol 7, 2 ns | 151 | 5.37 | 216 s | 353.04 uA (+0.016%) | 0, 2 from clock 40 |
| ss_cold | top_dc64_reltol2m (chosen) | reltol 2e-3, trtol 7, 2 ns | 115 | 5.38 | 201 s | 353.02 uA (+0.011%) | 0, 2 from clock 40 |
| ff_hot | top_dc64_default | reltol 1e-4, trtol 1, 1 ns | 700 | 4.34 | 807 s | 444.70 uA | reference |
| ff_hot | top_dc64_step2 | reltol 1e-3, trtol 7, 2 ns | 161 | 5.48 | 199 s | 445.44 uA (+0.167%) | 0, 0 |
| ff_hot | top_dc64_reltol2m (chosen) | reltol 2e-3, trtol 7, 2 ns | 117 | 5.58 | 153 s | 446.18 uA (+0.333%) | 0, 12 from clock 28 |

We read these as follows:
- xtrtol alone nearly halves the points and, at ss_cold, leaves every decision and the
  current as they were.
- v1 agrees in every run. Its period-4 pattern at half scale is set by the input.
- comp2's SR latch powers up in a state that numerical noise chooses, because y2 is at 0
  during the supply ramp. With reltol 1e-3 and a 1 ns step it came up the other way at
  ss_cold, so every v2 decision after it belongs to another, equally valid trajectory. With a
  2 ns step it came up as in the reference at both corners.
- From there v2 follows the reference until the loop's own chaotic divergence parts them,
  which any change of solver setting starts somewhere: at clock 40 at ss_cold, and at
  clock 28 at ff_hot with reltol 2e-3. With reltol 1e-3 and a 2 ns step all 64 clocks agreed
  at ff_hot.
- The mean supply current stays within 0.34% of the reference at both corners.

No setting that is faster than xtrtol alone keeps every v2 decision of the reference over
64 clocks at both corners, and xtrtol alone would take about 37 CPU-minutes at ss_cold
(scaled from its 64-clock run). top_dc judges the mean of V and the supply current, so we
take reltol 2e-3 with the 2 ns step for the 20 CPU-minute budget. The CPU seconds above were taken on a machine running about eight
simulations on eight cores, and they vary by about 10% with its load. The iteration counts
do not.

## Long runs

The committed top_dc (386 clocks) was run at ss_cold with three settings by
`signoff sim signoff/biome_cascade.toml top_dc --corner ss_cold -j 1 --out build/solver/RUN`,
with the bench's reltol and maximum step as in the table:

| Run | reltol, maximum step | Points a clock | Iterations | CPU | mean_error_pct | power_mw |
|---|---|---|---|---|---|---|
| top_dc_ss_cold | 1e-3, 1 ns | 199 | 403,698 | 1,276 s | 0.3125 | 0.3848 |
| top_dc_step2_ss_cold | 1e-3, 2 ns | 175 | 383,320 | 1,365 s | 0 | 0.3847 |
| top_dc_reltol2m_ss_cold (the bench) | 2e-3, 2 ns | 131 | 289,143 | 778 s | 0 | 0.3847 |

The runs at 1 ns and 2 ns start from the two power-up states of comp2, and their DOUT words
differ in 186 of 385 clocks. Their DC means are 0.3125% and 0, and the clean-clone CI run
named in the README (reltol 1e-3, trtol forced to 1) gave 0 at ss_cold. The mean of V over
320 clocks moves in steps of 0.3125% of full scale (one word changed by 2), and divergent
trajectories move it by a step, far inside the 2% limit. The bench's own run at reltol 2e-3
follows the 2 ns run at 1e-3 word for word up to clock 143, and its mean current over 386
clocks is 0.011% lower. At 778 s it leaves room for the extracted integ1 within the 20 CPU-minute
budget at ss_cold.

## top_seq

top_seq judges every stage-2 step against its charge equation within 2% of Cf2 Vref/Ci2,
so it keeps reltol at 1e-4 and takes only xtrtol. The runs were made by
`signoff sim signoff/biome_cascade.toml top_seq --corner CORNER -j 1`, and at ss_cold also
with a copy of the deck without xtrtol (solver/top_seq_default.sp at commit 2f95051, by
`signoff sim solver/solver.toml top_seq_default --corner ss_cold -j 1`). A run covers 82
clocks (the ramp and 66 clocks).

| Corner | Settings | Points a clock | Iterations a point | CPU | stage2_error_pct | stage2_gain |
|---|---|---|---|---|---|---|
| ss_cold | reltol 1e-4, trtol 1 | 760 | 4.29 | 783 s | 2.650 | 0.9959 |
| ss_cold | reltol 1e-4, trtol 7 (the bench) | 433 | 4.61 | 540 s | 2.640 | 0.9959 |
| tt | reltol 1e-4, trtol 7 (the bench) | 440 | 4.47 | 632 s | 1.050 | 0.9943 |
| ff_hot | reltol 1e-4, trtol 7 (the bench) | 442 | 4.42 | 560 s | 1.213 | 0.9929 |

xtrtol takes 39% of the Newton iterations away and moves the stage-2 figures by 0.01
points at most, against 1.05, 2.65 and 1.206 (and gains of 0.9944, 0.9956 and 0.993) in
the clean-clone CI run named in the README.

## First cut

Before xtrtol was known, top_dc cut to 16 clocks was timed at ss_cold on the first cut
(OTA1 at two units, OTA2 at one), by `signoff sim ... --corner ss_cold` with `nclocks` set
to 16. It gave 863 points a clock and 231 s at reltol 1e-4, 404 points and 122 s at 1e-3,
and 296 points and 108 s with trap at 1e-3. Trap is the integration method that stopped with
'timestep too small' on SG13G2 switches, so it was not taken. top_dc went to reltol 1e-3 on
those runs, with 90 minutes allowed for it.

## Block benches

The block benches were timed at tt with `time signoff sim signoff/biome_cascade.toml
BENCH --corner tt`, one ngspice thread each, on the schematic of the first cut (OTA1 at
three units, OTA2 at two), with other simulations sharing the machine. The times are user
CPU and include loading the kit. With OTA1 at four units a run of integ1_gain took about
400 s at tt.

| Bench | Simulated | CPU at tt | Runs in a whole sign-off |
|---|---|---|---|
| integ1_gain | 49 clocks | 317 s | 3 corners, 2 hot low-supply crossings, 8 samples |
| integ1_settle | 28 clocks and two 130 ns stretched phases | 308 s | 3 corners |
| comp_resolve | 3 clocks and a 6-step trip-point search | 33 s | 3 corners, 30 samples |
| integ1_loop | 40 clocks, an .op and four .ac | 30 s | 3 corners |
| integ2_loop | 40 clocks, an .op and four .ac | 31 s | 3 corners |
| integ2_stage | 21 clocks | 139 s | 3 corners |

The 31 comp_resolve runs at ss_cold took 855 s of CPU together. integ1_gain is the
costliest block bench. Its 13 runs come to about an hour of CPU, most of it in the 40
start-up clocks that let the CMFB settle on the current OTA.

## CI with integ1 extracted

`bash .ci/run` on a clean clone of main with an empty HOME (commit 634417e) took 63.7
minutes of wall time and 348 CPU-minutes of user time on this 8-core machine. The crossing
runs (make crossings) shared the machine for its first 25 minutes. signoff stops the
configurations at the first that fails, and that run failed biome_cascade on rows that are
now on the pending list, so signoff/integ1.toml was not part of it. It was run by itself
afterwards (`signoff run signoff/integ1.toml`). The wall time of the runs, summed over each
bench as .ci/bench_times.py printed them (each run is one ngspice thread):

| Bench | Runs | Sum of wall times |
|---|---|---|
| top_dc | 3 | 8,182 s (CPU 2,646 to 2,772 s a run) |
| integ1_gain | 13 (3 corners, 2 hot low-supply cases, 8 samples) | 6,602 s |
| top_seq | 3 | 3,842 s (CPU about 1,275 s a run) |
| integ1_settle | 3 | 3,299 s |
| comp_resolve | 33 (3 corners, 30 samples) | 1,741 s |
| integ2_stage | 3 | 542 s |
| integ1_loop, integ2_loop | 6 | 409 s |
| clkgen_phases | 3 | 77 s |

integ1 extracted is what costs most. Its netlist carries 569 parasitic capacitors, and
top_dc at ss_cold took 2,646 CPU-seconds against 778 s on the schematic, against a budget
of 20 CPU-minutes. top_seq and integ1_settle grew by about the same factor. The run is
therefore well over both of the budgets that we set ourselves (45 minutes on 8 cores, 150
CPU-minutes in all). A machine with 2 cores would not finish it within CI's 120 minutes.
What is left to try: fewer extracted pieces (merging the capacitors of each net), a
looser tolerance for top_dc where integ1 is extracted, and integ1_gain's mismatch
samples on a shorter pattern.

## Merged fingers, shorter holds and the model

Three changes took the largest costs down after that run. Each was timed at tt by
`time signoff sim signoff/biome_cascade.toml BENCH --corner tt --samples 0`, with four to
six other simulations sharing the machine, so the CPU seconds carry about 10% of noise.

- integ1 is simulated from Magic's extraction with the fingers of each transistor merged
  into one device (layout/reduce_extracted.py, doc/integ1_layout.md): 61 PSP instances in
  place of 312, with every wiring capacitor kept.
- integ1_gain runs at reltol 1e-3. Its held levels move by under 0.02 mV.
- integ1_settle holds 10 clocks in place of 24 before its steps. Both CMFB loops settle by
  clock 6 (integ1_cmfb_settle).

| Bench, tt | Before | After | Figure before, after |
|---|---|---|---|
| integ1_gain (fingers merged) | 590 s | 210 s | gain_db 55.846, 55.846 dB |
| integ1_gain (and reltol 1e-3) | 210 s | 93 s | gain_db 55.846, 55.845 dB |
| integ1_settle (fingers merged) | 1,118 s | 397 s | settle_ns 18.75, 18.753 ns |
| integ1_settle (and 10 hold clocks) | 397 s | 238 s | settle_ns 18.753, 18.685 ns |
| top_dc (fingers merged), analysis time | 2,700 s | 1,287 s | mean_error_pct 0.3125, 0.3125; power_mw 0.835, 0.835 |

top_dc's post step now also runs the model's parameter decks and the model at half-scale
DC for model_gap_pct, which took 87 CPU-seconds at tt. The model bench, which runs 33 times
(three corners and 30 samples at ss_cold), took 84 CPU-seconds a run on average over the
31 runs of `signoff sim signoff/biome_cascade.toml model --corner ss_cold --samples 30 -j 4`
(43.3 CPU-minutes in all): about 65 s in the transistor parameter deck, 1 s in the noise
deck and 10 to 17 s in Icarus for its three 65536-clock records.

## CI with the model

`bash .ci/run` on a clean clone of main with an empty HOME (commit 86bc55f) took 46.5
minutes of wall time and 241 CPU-minutes of user time on this 8-core machine. For its first
15 minutes one more top_dc run (the reltol 1e-3 copy of doc/failures/top-dc-timestep.md)
shared the machine. Both configurations ran, signoff/biome_cascade.toml to SIGNOFF OPEN and
signoff/integ1.toml to SIGNOFF PASS. The runs, summed over each bench as .ci/bench_times.py
printed them:

| Bench | Runs | Sum of wall times |
|---|---|---|
| top_dc | 3 | 3,738 s (CPU 1,194 s at ss_cold, 1,242 s at tt, 1,296 s at ff_hot), and 225 s in the post steps with the model |
| model | 33 (3 corners, 30 samples) | 3,005 s |
| top_seq | 3 | 2,051 s (CPU 678 to 684 s a run) |
| integ1_gain | 13 | 1,569 s |
| comp_resolve | 33 | 1,246 s |
| integ1_settle | 3, and 1 in signoff/integ1.toml | 1,144 s |
| integ2_stage | 3 | 514 s |
| faults | 3 in this configuration, 1 in signoff/integ1.toml | 499 s and 10 s |

top_dc now meets its own budget of 20 CPU-minutes at ss_cold with integ1 extracted. The run
as a whole does not meet the CI budget of 45 minutes and 180 CPU-minutes. The model takes the
47 CPU-minutes that the plan allowed for it, and the transistor benches the rest. What is
left to try: top_seq at a looser tolerance with its stage-2 figures compared against this
run, comp_resolve with a larger time step away from its decisions, and a shorter hold in the
model's parameter deck.

## top_seq at reltol 1e-3, comp_resolve with a longer step

After that run, top_seq was run at reltol 1e-3 at the three corners, and comp_resolve with a
0.5 ns maximum step in place of 0.1 ns, both from copies of the decks by
`signoff sim ... --corner tt,ss_cold,ff_hot --samples 0 -j 3`. The reference is the CI run at
86bc55f (reltol 1e-4 and 0.1 ns).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| stage2_error_pct, 1e-4 / 1e-3 | 1.370 / 1.384 | 1.403 / 1.413 | 1.297 / 1.302 |
| stage2_gain, 1e-4 / 1e-3 | 0.99736 / 0.99739 | 0.99746 / 0.99748 | 0.99659 / 0.99651 |
| decision_errors, dout_errors, test_word_errors | 0, 0, 0 both | 0, 0, 0 both | 0, 0, 0 both |
| cm1_vcm_mv, 1e-4 / 1e-3 | 13.75 / 13.64 | 1.10 / 1.03 | 26.10 / 25.64 |
| resolve_ns, 0.1 ns / 0.5 ns | 1.376 / 1.376 | 2.045 / 2.047 | 1.064 / 1.064 |

top_seq took about 330 CPU-seconds a run at reltol 1e-3 against about 680 s, and
comp_resolve about 32 s against 37 to 42 s. Both decks now use these settings.

## CI after those changes

`bash .ci/run` on a clean clone of main with an empty HOME (commit 4740320), on a machine
with nothing else running, took 37.7 minutes of wall time and 213 CPU-minutes of user time.
Both configurations ran, signoff/biome_cascade.toml to SIGNOFF OPEN (spec in 1,687 s, faults
in 285 s) and signoff/integ1.toml to SIGNOFF PASS.

| Bench | Runs | Sum of wall times |
|---|---|---|
| top_dc | 3 | 3,798 s (CPU 1,155 s at ss_cold, 1,161 s at tt, 1,275 s at ff_hot, and 207 s in the post steps) |
| model | 33 (3 corners, 30 samples) | 2,957 s |
| integ1_gain | 13 | 1,371 s |
| comp_resolve | 33 | 1,008 s |
| top_seq | 3 | 939 s |
| integ1_settle | 3, and 1 in signoff/integ1.toml | 868 s and 202 s |
| integ2_stage | 3 | 466 s |
| faults | 3 in this configuration, 1 in signoff/integ1.toml | 447 s and 9 s |

The wall time is now within the 45 minutes, and a 2-core machine would need about 107 of
CI's 120 minutes. The 213 CPU-minutes are still over the 180 that the plan allows with the
model. The model takes 49 of them, close to the 50 that the plan gives it. What is left to
try is a shorter hold in the model's parameter deck and in integ1_gain, whose 13 runs hold
14 clocks before their pattern.

The same run on a clean clone at a496292, whose changes to the measurement code gave the same
figures, took 43.7 minutes and 224 CPU-minutes with the same verdicts, so a whole CI run
varies by about 5% in CPU and 15% in wall time on this machine.

## Fourth round: the model's hold and the trials that did not hold

We looked for about 45 CPU-minutes in the model's parameter deck, integ1_gain, comp_resolve
and top_dc. Every run below was made on this checkout's design, one ngspice thread a run, with
other projects' simulations sharing the machine, so the CPU seconds carry 10 to 20% of noise.
The time points (accepted and rejected) and Newton iterations that ngspice printed do not, and
we judge the cost by them where the seconds disagree.

Variants were screened by running `ngspice -b` on copies of the decks that signoff had written
into the run folders of the reference runs, with signoff's start-up file
(SPICE_USERINIT_DIR=build/runs/NAME/spice, PDK=ihp-sg13g2) and one setting changed. The
parameter decks' figures were read by `python3 -m measure.blockparams --log LOG --noise-log
NOISE --temp T`. Only the kept change was then run through `signoff sim`.

### Model parameter deck: four hold clocks in place of six (kept)

benches/model_params.sp now holds clocks 1 to 4 in place of 1 to 6 before its pattern, so it
runs 11 clocks in place of 13. The pattern itself, the solver settings and every measurement
are as before, and measure/blockparams.py reads clocks 4 to 11 in place of 6 to 13. The
reference runs were made by

```
signoff sim signoff/biome_cascade.toml model --corner tt,ss_cold,ff_hot -j 2 --out build/runs/model_old --samples 0
signoff sim signoff/biome_cascade.toml model --corner tt,ss_cold,ff_hot -j 1 --out build/runs/model_new --samples 0
```

at the parent commit and with the change. The parameter deck alone, in the screening runs:

| Parameter deck | Hold clocks | reltol | Points tt, ss_cold | Iterations tt, ss_cold | CPU tt, ss_cold |
|---|---|---|---|---|---|
| before | 6 | 1e-3 | 4,277, 4,018 | 17,176, 15,843 | 67.7 s, 64.5 s |
| kept | 4 | 1e-3 | 3,758, 3,537 | 15,069, 13,911 | 54.6 s, 54.2 s |
| tried | 6 | 2e-3 | 3,277, 3,148 | 12,867, 12,650 | 49.0 s, 58.9 s |
| tried | 4 | 2e-3 | 2,899, 2,794 | 11,441, 11,086 | 45.2 s, 47.5 s |
| tried | 2 | 1e-3 | 3,215, 3,025 | 12,733, 11,883 | 43.0 s, 36.6 s |

The noise deck (benches/model_noise.sp) takes 1.1 CPU-seconds and was left alone.

The kept deck saves 12% of the parameter deck's iterations, about 8 CPU-seconds a run. The
whole model bench took 246 CPU-seconds of user time at the three corners against 258 s
before (/usr/bin/time on the two commands above), a difference inside the machine's noise,
since Icarus alone varied between 12 and 17 s a run.

To tell the hold's own effect from the solver's, ff_hot was also run at reltol 1e-4, the
project's setting, with both holds:

| Parameter at ff_hot | 1e-4, 6 hold | 1e-4, 4 hold | 1e-3, 6 hold (before) | 1e-3, 4 hold (kept) | 2e-3, 6 hold | 2e-3, 4 hold |
|---|---|---|---|---|---|---|
| a1 | 0.401992 | 0.401996 | 0.401948 | 0.401956 | 0.401748 | 0.401770 |
| gain1_small_db | 56.445 | 56.451 | 56.448 | 56.454 | 56.437 | 56.444 |
| gain1_full_db | 55.897 | 55.913 | 55.906 | 55.937 | 55.778 | 55.796 |
| cs2_gain | 0.623072 | 0.623078 | 0.623496 | 0.623067 | 0.623207 | 0.623010 |
| cd2_gain | 0.249444 | 0.249437 | 0.249348 | 0.249445 | 0.249197 | 0.249260 |
| cf2_gain | 0.249497 | 0.249516 | 0.249626 | 0.249529 | 0.249431 | 0.249370 |
| gain2_small_db | 56.038 | 56.098 | 56.044 | 56.093 | 56.034 | 56.097 |
| gain2_full_db | 56.130 | 56.115 | 56.120 | 56.107 | 56.167 | 56.142 |

We read these as follows:
- At reltol 1e-4 the shorter hold moves the charge gains by 0.008% at most, a1 by 0.001%,
  OTA1's gains by 0.016 dB and OTA2's small-swing gain by 0.06 dB.
- reltol 1e-3 on its own puts the bench's charge gains up to 0.07% off the 1e-4 figures, more
  than the hold does. The kept deck is closer to them than the old one.
- reltol 2e-3 moves a1 by 0.06% and gain1_full_db by 0.12 dB at ff_hot, so it was dropped,
  although it would have saved a further 20% of the iterations.
- Two hold clocks moved cf2_gain at ss_cold by 0.11% against six at 1e-3. The integrator
  CMFB loops settle by clock 5 or 6, so we kept four clocks and did not pursue two.

The figures of the two bench runs at the corners, before and after:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| a1 | 0.40175 / 0.40175 | 0.40131 / 0.40131 | 0.40195 / 0.40196 |
| gain1_small_db | 56.19 / 56.20 | 55.88 / 55.86 | 56.45 / 56.45 |
| gain1_full_db | 55.90 / 55.90 | 55.43 / 55.42 | 55.91 / 55.94 |
| settle1_err | 6.49e-05 / 6.49e-05 | 0.00017 / 0.00017 | 0.00032 / 0.00033 |
| cs2_gain | 0.62295 / 0.62296 | 0.62275 / 0.62279 | 0.62350 / 0.62307 |
| cd2_gain | 0.24933 / 0.24933 | 0.24917 / 0.24917 | 0.24935 / 0.24945 |
| cf2_gain | 0.24939 / 0.24939 | 0.24912 / 0.24912 | 0.24963 / 0.24953 |
| gain2_small_db | 56.00 / 56.03 | 55.78 / 55.80 | 56.04 / 56.09 |
| gain2_full_db | 55.88 / 55.90 | 55.54 / 55.54 | 56.12 / 56.11 |
| settle2_err | 9.84e-06 / 9.14e-06 | 0.000428 / 0.000419 | 0.000114 / 0.00011 |
| sndr_db | 70.67 / 70.33 | 70.55 / 70.53 | 70.09 / 70.84 |
| sndr_m3_db | 73.65 / 74.15 | 74.51 / 74.49 | 73.79 / 73.11 |
| leak_dbfs | -126.7 / -108.2 | -101.5 / -97.4 | -114.1 / -96.9 |

The model's SNDR and leakage figures move more than the parameters would suggest, because
any change of a parameter, however small, changes the model's bit trajectory and the
realisation of its noise. With the old parameters at tt, adding 1e-4 dB to gain1_small_db
moved sndr_db by 0.04 dB and leak_dbfs by 1.6 dB. We therefore ran the model on both
parameter sets of each corner with the noise seeds 1 to 8 (measure.model.sine_sndr and
capture_test_mode with their seed argument):

| Corner | sndr_db before, seeds 1 to 8 | Mean | sndr_db kept | Mean | leak_dbfs before | leak_dbfs kept |
|---|---|---|---|---|---|---|
| tt | 70.06 to 71.23 | 70.55 | 70.29 to 71.03 | 70.61 | -132.8 to -95.7 | -131.5 to -97.7 |
| ss_cold | 70.54 to 71.77 | 70.99 | 70.54 to 71.77 | 70.98 | -129.5 to -95.1 | -107.0 to -95.2 |
| ff_hot | 69.90 to 70.95 | 70.24 | 69.58 to 70.84 | 70.23 | -118.3 to -93.0 | -118.7 to -94.1 |

The seed alone spreads sndr_db over about 1 dB and leak_dbfs over 12 to 37 dB, and the mean
SNDR agrees within 0.06 dB at every corner. The 0.75 dB that sndr_db moved at ff_hot with
seed 1, and the leakage figures, moved with the noise of the figure, not with the deck.

Four mismatch samples at ss_cold were run with the kept deck by
`signoff sim signoff/biome_cascade.toml model --corner ss_cold --samples 4 -j 1 --out build/runs/model_new_mc`,
and the old deck was run on the same sample folders by hand, with the model on its
parameters:

| Sample | a1 | gain1_small_db | gain1_full_db | cs2_gain | cf2_gain | sndr_db | leak_dbfs |
|---|---|---|---|---|---|---|---|
| 1 | 0.40148 / 0.40150 | 55.48 / 55.48 | 54.92 / 54.92 | 0.62227 / 0.62232 | 0.24915 / 0.24916 | 70.33 / 71.22 | -95.5 / -97.4 |
| 2 | 0.40170 / 0.40170 | 55.80 / 55.82 | 55.34 / 55.29 | 0.62223 / 0.62218 | 0.24882 / 0.24876 | 70.40 / 70.88 | -95.9 / -110.3 |
| 3 | 0.40140 / 0.40141 | 56.89 / 56.84 | 56.57 / 56.57 | 0.62181 / 0.62192 | 0.24878 / 0.24884 | 71.32 / 71.69 | -103.7 / -116.1 |
| 4 | 0.40115 / 0.40117 | 56.00 / 55.98 | 55.57 / 55.56 | 0.62224 / 0.62226 | 0.24918 / 0.24918 | 71.25 / 70.44 | -102.7 / -96.6 |

In the samples the deck moved a1 by 0.004% at most, the charge gains by 0.03% and OTA1's
gains by 0.06 dB. sndr_db stayed within 70.3 to 71.7 dB (70.33 to 71.65 over the 30 samples of the CI run), and
moved by as much as the noise seed moves it.

### integ1_gain: shorter hold and shorter idle (dropped)

integ1_gain holds 14 clocks and starts its first clock 0.5 us after the ramps. The screening
runs changed the number of hold clocks (the step clocks and the pattern moving with it) and
the start of clock 1, on copies of the run decks of
`signoff sim signoff/biome_cascade.toml integ1_gain -j 2 --out build/runs/gain_old`:

| Hold clocks, clock 1 at | Points tt, ss_cold | CPU tt, ss_cold | gain_01_db tt, ss_cold | gain_03_db tt, ss_cold |
|---|---|---|---|---|
| 14, 1 us (the bench) | 9,391, 9,081 | 89.7 s, 101.1 s | 55.845, 55.387 | 55.970, 55.654 |
| 6, 1 us | 6,936, 6,731 | 81.9 s, 68.2 s | 55.809, 55.321 | 55.915, 55.560 |
| 6, 0.6 us | 6,137, 5,934 | 65.4 s, 69.6 s | 55.809, 55.338 | 55.915, 55.544 |
| 8, 0.6 us | 6,734, 6,551 | 66.7 s, 70.1 s | 55.790, 55.316 | 55.939, 55.583 |
| 14, 0.6 us | 8,586, 8,285 | 78.7 s, 78.6 s | 55.845, 55.390 | 55.971, 55.648 |
| 14, 0.6 us, 1 ns maximum step | 6,736, 6,500 | 66.9 s, 71.8 s | 55.849, 55.400 | 55.971, 55.649 |

A hold of 6 or 8 clocks moved the gains by 0.04 to 0.1 dB at both corners, against the
0.3 dB by which ota1_gain is met at ff_hot, so no shorter hold was taken. The 1 ns maximum
step raised gain_01_db at ss_cold by 0.014 dB, over ten times the move that the third round
accepted, and was dropped as well.

Starting clock 1 at 0.6 us, as the model's deck does, kept the corner figures, so it was run
on all 13 cases by the same command with `-j 1 --out build/runs/gain_new`:

| Run | gain_01_db | gain_03_db | gain_db | ota1_offset_mv |
|---|---|---|---|---|
| ff_hot | 56.079 / 56.079 | 55.297 / 55.296 | 55.297 / 55.296 | 0.002 / 0.002 |
| ff_hot_temp_85_vdd_1.08 | 52.872 / 52.872 | 50.514 / 50.514 | 50.514 / 50.514 | -0.001 / -0.001 |
| ss_cold | 55.386 / 55.390 | 55.654 / 55.648 | 55.386 / 55.390 | 0.018 / 0.018 |
| ss_cold_sample_1 | 54.525 / 54.522 | 54.861 / 54.861 | 54.525 / 54.522 | 1.000 / 1.000 |
| ss_cold_sample_2 | 55.977 / 55.985 | 55.712 / 55.695 | 55.712 / 55.695 | 0.199 / 0.200 |
| ss_cold_sample_3 | 55.421 / 55.424 | 55.825 / 55.817 | 55.421 / 55.424 | -1.369 / -1.369 |
| ss_cold_sample_4 | 56.476 / 56.478 | 56.261 / 56.257 | 56.261 / 56.257 | 0.364 / 0.364 |
| ss_cold_sample_5 | 53.673 / 53.757 | 55.216 / 55.136 | 53.673 / 53.757 | -0.360 / -0.354 |
| ss_cold_sample_6 | 55.377 / 55.297 | 55.481 / 55.488 | 55.377 / 55.297 | 0.551 / 0.550 |
| ss_cold_sample_7 | 55.521 / 55.487 | 55.186 / 55.189 | 55.186 / 55.189 | -0.224 / -0.225 |
| ss_cold_sample_8 | 55.361 / 55.364 | 55.487 / 55.483 | 55.361 / 55.364 | -0.362 / -0.362 |
| ss_cold_temp_85_vdd_1.08 | 52.682 / 52.682 | 50.691 / 50.670 | 50.691 / 50.670 | -0.002 / -0.002 |
| tt | 55.845 / 55.845 | 55.970 / 55.971 | 55.845 / 55.845 | 0.008 / 0.008 |

The corners and hot low-supply cases stayed within 0.006 dB, except gain_03_db of the
ss_cold hot low-supply case (0.021 dB). Mismatch samples 5 and 6 moved by 0.08 dB, one up and
one down, although nothing but the idle stretch before clock 1 had changed. At reltol 1e-3
the held error of a mismatch sample thus carries about 0.08 dB of numerical scatter, which
is worth knowing when reading ota1_gain_mismatch. The cut saves 9% of the time points, about
2 CPU-minutes over the 13 runs (the user time of the two commands, 1,200 s and 1,245 s, is
inside the machine's noise), and it moves two mismatch figures by more than that. We left
integ1_gain as it was.

### comp_resolve: window and tolerance (dropped)

The 320 ns of comp_resolve hold no idle stretch. The trip-point search takes its last step
from 312.2 to 317.2 ns and reads the trip point at 319 ns, and the current is averaged over
125 ns from 5 ns before the clock-2 decision, up to about 195 ns, just ahead of the fast
clock at 200 ns. Only the tolerance was left to try. It was screened at the three corners on
copies of the run decks of
`signoff sim signoff/biome_cascade.toml comp_resolve --corner tt,ss_cold,ff_hot -j 1 --out build/runs/comp_old --samples 0`
(92 CPU-seconds for the three runs), with `.option reltol` added:

| reltol | Accepted points tt | CPU tt, ss_cold, ff_hot | resolve_ns tt, ss_cold, ff_hot | comp_current_ua tt, ss_cold, ff_hot |
|---|---|---|---|---|
| 1e-4 (the bench) | 4,134 | 28.9 s, 26.8 s, 24.5 s | 1.3760, 2.0474, 1.0641 | 6.892, 5.137, 9.506 |
| 3e-4 | 3,027 | 22.1 s, 19.7 s, 21.5 s | 1.3682, 2.0269, 1.0544 | 6.842, 5.117, 9.399 |
| 1e-3 | 2,065 | 15.2 s, 14.5 s, 16.4 s | 1.2853, 1.9952, 1.0361 | 6.676, 5.114, 9.215 |

A looser tolerance shortens the resolve time, by 0.02 ns at ss_cold with 3e-4 and 0.09 ns at
tt with 1e-3, against the 0.003 ns that the 0.5 ns step was allowed, and lowers the current
by up to 1.1% and 3%. Neither was taken.

### top_dc at reltol 3e-3 (dropped after a CI run)

top_dc was run at reltol 4e-3 and then 3e-3, with the 1 TOhm shunt and the 2 ns maximum step
as before, by

```
signoff sim signoff/biome_cascade.toml top_dc --corner tt,ss_cold,ff_hot -j 1 --out build/runs/topdc_r4 --samples 0
signoff sim signoff/biome_cascade.toml top_dc --corner ff_hot -j 1 --out build/runs/topdc_r3_ff --samples 0
signoff sim signoff/biome_cascade.toml top_dc --corner tt,ss_cold -j 1 --out build/runs/topdc_r3 --samples 0
```

At 4e-3 ff_hot stopped on 'timestep too small' in clock 153 (doc/failures/top-dc-reltol4m.md).
At 3e-3 every corner ran all 386 clocks. The reference is the CI run named in the README
(reltol 2e-3, commit 4740320, the same design), and at ff_hot also a run of the 2e-3 deck by
hand beside the 3e-3 runs, since the CI run gives no power there. CPU is ngspice's analysis
time. The post steps, which now run the shorter parameter deck, come on top.

| Corner | reltol | Accepted points | Iterations | CPU | mean_error_pct | model_gap_pct | power_mw |
|---|---|---|---|---|---|---|---|
| tt | 2e-3 (CI) | | | 1,161 s | 0.3125 | 0.3125 | 0.8349 |
| tt | 3e-3 | 44,649 | 233,184 | 819 s | 0.3125 | 0.3125 | 0.8351 |
| tt | 4e-3 | 38,791 | 197,180 | 734 s | 0 | 0 | 0.8354 |
| ss_cold | 2e-3 (CI) | | | 1,155 s | 0 | 0 | 0.662 (doc/failures/top-dc-timestep.md) |
| ss_cold | 3e-3 | 44,988 | 244,131 | 876 s | 0.3125 | 0.3125 | 0.6618 |
| ss_cold | 4e-3 | 38,921 | 213,242 | 754 s | 0 | 0 | 0.6619 |
| ff_hot | 2e-3 (CI) | | | 1,275 s | 0 | 0 | |
| ff_hot | 2e-3 (by hand) | 54,842 | 323,095 | 1,151 s | 0 | | 1.0179 |
| ff_hot | 3e-3 | 44,961 | 265,508 | 958 s | 0 | 0 | 1.0185 |
| ff_hot | 4e-3 | | | 355 s, stopped | | | |

The DC means move by one step of 0.3125% at most, as divergent trajectories of the loop do at
any setting (Long runs, above), and the supply power by 0.07% at most. At ff_hot, where both
settings ran under the same load, 3e-3 takes 18% fewer iterations and 17% less CPU than 2e-3.
Against the unloaded CI run the three corners took 2,653 CPU-seconds in place of 3,591.
Note that ff_hot draws 1.02 mW, above the 1 mW of the power row, which the specification
holds at tt only. `signoff sim --corner ff_hot` judges the row there all the same.

4e-3 stopped at one corner, and 2e-3 stopped once before the shunt was added, so 3e-3 sits
close to where this deck stops converging. A stop in CI would show as a top_dc run without
figures, never as a passing figure.

It did. The clean-clone CI run at 876f0a0, on the design with clkgen's RC delays and the
CMFB charge dummies, stopped top_dc at ss_cold on 'Timestep too small' at 6.285 us, so
dc_mean and model_agreement gave no value there and the run ended in error. The deck is
back at reltol 2e-3 (doc/failures/top-dc-reltol4m.md).

### Estimate for CI

The estimate below was made while both cuts stood. With top_dc back at 2e-3 only the model's
cut is left, about 5 CPU-minutes.

| Bench | Runs | Before | Saved |
|---|---|---|---|
| top_dc | 3 | 3,591 s of analysis in the CI run at 4740320 | 650 s by the iterations at ff_hot (18%), 940 s by the seconds against CI |
| model | 33, and 3 in top_dc's post steps | about 65 s a run in the parameter deck | about 8 s a run (12% of its iterations), 290 s in all |

The CI runs at 4740320 and a496292 took 213 and 224 CPU-minutes, so the next clean-clone run
should take about 192 to 208, still over the 180 of the budget. This estimate has not been
checked by a whole CI run. The cuts that were tried and dropped would have given about 2
CPU-minutes in integ1_gain (idle stretch), 6 in comp_resolve (reltol 3e-4) and 6 more in the
model (reltol 2e-3), and none held its figures. What is left to try: the model's own Icarus
records (10 to 17 s a run, 33 runs), the idle 0.5 us before clock 1 in integ1_settle and
top_seq, and a reltol 1e-4 reference for integ1_gain's mismatch samples before anything else
is cut there.

## CI after the fourth round

`bash .ci/run` on a clean clone of main with an empty HOME (commit 7f2fcbe, top_dc back at
reltol 2e-3, the model's parameter deck with four hold clocks), on a machine with nothing
else running, took 31.4 minutes of wall time and 182 CPU-minutes of user time. Both
configurations ran, signoff/biome_cascade.toml to SIGNOFF OPEN (spec in 1,413 s, faults in
214 s) and signoff/integ1.toml to SIGNOFF PASS. The run before it, at 876f0a0 with top_dc at
3e-3, stopped top_dc at ss_cold (above) and took 37.5 minutes with other simulations on the
machine.

| Bench | Runs | Sum of wall times |
|---|---|---|
| top_dc | 3 | 3,302 s (CPU 991 s at tt, 1,031 s at ss_cold, 1,107 s at ff_hot, and 167 s in the post steps) |
| model | 33 (3 corners, 30 samples) | 2,304 s |
| integ1_gain | 13 | 1,222 s |
| comp_resolve | 33 | 991 s |
| top_seq | 3 | 797 s |
| integ1_settle | 3 | 764 s |
| integ2_stage | 3 | 430 s |
| faults | 3 in this configuration | 815 s |

The 182 CPU-minutes are 2 over the 180 of the budget, and a 2-core machine would need about
91 of CI's 120 minutes. The model took 38 CPU-minutes against 49 in the run at 4740320, 11 less,
where its shorter hold accounts for about 5. Both runs had the machine to themselves, and we
have not found what else moved. top_dc took 11% less CPU than at 4740320 with the same settings, on the
new design.

## The model in top_seq's post

For the stage2_gain_model row, top_seq's post runs the charge deck (benches/model_params.sp)
at its corner and sample and then the model on top_seq's input. It leaves out the noise deck,
since the model runs without noise against transistors that are silent in transient. At
ss_cold the post took 36 and 46 CPU-seconds in two runs, the second with about 14 simulations
sharing the 8 cores. The deck alone, timed beside the second, took 46 s, and the model's
compile, run and fit take 0.3 s. top_seq's own simulation took 200 s and
228 s of ngspice analysis time in the same two runs. The times come from /usr/bin/time on the
post's command and on ngspice with the deck, run on copies of the folders of
`signoff sim signoff/biome_cascade.toml top_seq --corner ss_cold`.

Over the three corners the post adds about 2 CPU-minutes to CI, which puts the last run's 182
at about 184 against the budget of 180. Benches share no results, so the deck runs once more
beside top_dc's post and the model bench, and it is the cheapest run that measures the
parameters of the same corner. A looser copy of it (reltol 2e-3, 7 to 9 s less a run) would
save under half a CPU-minute, and the deck's own figures moved at that tolerance (fourth round,
above), so none was made.

## Comparator mismatch on its own bench

comp_resolve_mismatch now takes its 30 samples from benches/comp_offset.sp, which simulates
the comparator alone with its output loads and a clock driver, not clkgen and the switch
loads. One run at ss_cold took 7 to 10 s of ngspice user time, with other simulations on the
machine, against 32 to 38 s for comp_resolve. comp_resolve keeps its three corners. The 33 comp_offset runs
cost about 5 CPU-minutes, where comp_resolve's 30 samples cost 15 to 19. No CI run has
been made with the change.

## comp_resolve in the modulator

comp_resolve now runs both comparators in mash_core over 40 clocks, so it costs about what a
short top_seq does. With the project's reltol of 1e-4 one run took 383 s at tt and 373 s at
ss_cold (ngspice analysis time, `signoff sim signoff/biome_cascade.toml comp_resolve --corner
tt,ss_cold,ff_hot --samples 0 -j 3`, with other simulations on the machine). A copy of the
same run decks at reltol 1e-3 took 148 s and 124 s, with every held value within 0.03 mV and
every resolve time within 0.04 ns of the 1e-4 figures, so the bench sets reltol 1e-3. Its three
corners then cost about 7 CPU-minutes, against the 2 of the comparator-alone bench it
replaces, and the 30 mismatch samples moved to comp_offset (above).

## The run of d32c43a

bash .ci/run on a clean clone with an empty HOME took 22.6 minutes on 8 cores and 132 minutes
of user CPU (the shell's `time`, which counts every simulation and the Python steps), with the
CMFB on 50 fF units, comp_resolve in the modulator at reltol 1e-3, the 30 comparator samples
on comp_offset and the model in top_seq's post. The budget of 45 minutes and 180 CPU-minutes
is met with about 48 CPU-minutes to spare, so the ci_budget item left signoff/pending. The
machine also ran one reviewer's small decks and leftover simulations for part of the run. A
second clean-clone run at 1d411f6, whose commits since d32c43a touched only documents, the
datasheet script and comments, took 14.7 minutes and 81 CPU-minutes on a quiet machine and
wrote the same values.csv. The previous run, at
7f2fcbe, took 31.4 minutes and 182 CPU-minutes, and the saving comes mostly from the 30
comparator samples (about 4 CPU-minutes on comp_offset against 17 on the old comp_resolve)
and comp_resolve's tolerance.

## The run of f52a770

bash .ci/run on a clean clone with an empty HOME took 18.3 minutes on 8 cores (from its start
to the exit of the shell), with nothing else running on the machine. The run times that
.ci/bench_times.py prints add up to 6,124 s for signoff/biome_cascade.toml and 126 s for
signoff/integ1.toml, about 104 minutes; the shell's user time was not taken, so the Python
steps outside the runs are not in that figure. integ1_top_step, new in this run, took 202 to
204 CPU-seconds at each corner.
