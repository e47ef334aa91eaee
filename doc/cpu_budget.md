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
| top_dc | gear | 2e-3 | 7 (xtrtol) | 2 ns | 386 |
| top_seq | gear | 1e-4 | 7 (xtrtol) | 0.5 ns | 66 |

top_seq keeps the project's reltol of 1e-4, because its stage-2 check is tight (below).

## top_dc against the project's default settings

The reference is the [spice] options of signoff/biome_cascade.toml alone (gear, reltol
1e-4), where ngspice forces trtol to 1. The decks are copies of benches/top_dc.sp cut to 64
clocks, which also record v1 and v2 (solver/top_dc64_*.sp, configured in
solver/solver.toml). Every figure is from the schematic. Each run was made by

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
with a copy of the deck without xtrtol (solver/top_seq_default.sp, by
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
