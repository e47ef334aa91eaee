# Simulation time of the whole-modulator runs

The whole modulator (clkgen, bias, two integrators, two comparators and the combiner in
Icarus through d_cosim) has about 260 transistors and 80 MIM capacitors on the schematic.
Before the long runs we timed top_dc cut to 16 clocks at ss_cold, one ngspice thread each,
on this 8-core machine with other simulations running beside it. The deck was
benches/top_dc.sp with `nclocks` set to 16, run by `signoff sim ... --corner ss_cold`, on
the first cut (OTA1 at two units, OTA2 at one).

| Solver setting | Time points a clock | CPU for the ramp and 16 clocks |
|---|---|---|
| gear, reltol 1e-4 (project default) | 863 | 231 s |
| gear, reltol 1e-3 | 404 | 122 s |
| trap, reltol 1e-3 | 296 | 108 s |
| gear, reltol 1e-3, maximum step 2 ns | 383 | 135 s |

The ramp alone takes about 1,000 points. A point costs about 16 ms, roughly 60 us a
transistor, which is more than twice the 25 us that the plan assumed, because the switched
nets need several Newton iterations a point.

At reltol 1e-4 the 386 clocks of top_dc would take about 90 minutes at ss_cold. We run
top_dc at reltol 1e-3 with gear. The whole run then took 2,475 s of CPU at ss_cold and
2,374 s at ff_hot (OTA1 at three units, OTA2 at one), and 54 minutes of wall time at
ss_cold with nine simulations sharing the eight cores. The bench is given 90 minutes, not
the 60 of the plan, so that a loaded machine cannot void the four top_dc rows. The mean of V over 320 clocks carries a 2% limit, far
coarser than the solver error. Trap was 11% faster again but is the integration method
that stopped with 'timestep too small' on SG13G2 switches, so it was not taken.

top_seq stays at reltol 1e-4, because its stage-2 check is tight. At tt it took 720 s
at 1e-4 and 398 s at 1e-3, and the largest stage-2 step error moved from 0.71% to 1.05%
of Cf2 Vref/Ci2 between the two, which is too large a share of the 2% limit.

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
