# Block-bench rows missed on the current design

The block benches now judge each OTA over the swing that its integrator really makes and
hold both CMFB loops to their start-up time. On the OTA, CMFB and bias of the first cut
(OTA1 at three units, OTA2 at two) these rows missed (schematic, `signoff sim
signoff/biome_cascade.toml BENCH --corner CORNER`):

| Row | Figure | Limit | tt | ss_cold | ff_hot | 85 C, 1.08 V |
|---|---|---|---|---|---|---|
| ota1_gain | integ1_gain.gain_db | >= 55 dB | 57.37 | 55.42 | 53.73 | 43.42 (ss), 45.08 (ff) |
| ota2_gain | integ2_stage.ota2_gain_db | >= 54 dB | 55.49 | 51.69 | 51.24 | not run |
| integ2_cs2_gain | integ2_stage.cs2_gain | 0.99 to 1.01 | 0.9907 | 0.9854 | 0.9858 | not run |
| integ2_cd2_gain | integ2_stage.cd2_gain | 0.396 to 0.404 | 0.3970 | 0.3949 | 0.3957 | not run |
| integ2_cf2_gain | integ2_stage.cf2_gain | 0.396 to 0.404 | 0.3970 | 0.3949 | 0.3957 | not run |
| integ1_cmfb_settle | integ1_loop.cmfb_settle_clk | <= 8 | 18 | 19 | 19 | not run |
| integ2_cmfb_settle | integ2_loop.cmfb_settle_clk | <= 8 | 15 | 16 | 15 | not run |

The last column is the row ota1_gain_hot_low_supply, at the ss and ff corners with 85 C
and 1.08 V.
ota1_gain_mismatch was run for 2 of its 8 samples only (`--samples 2`), which gave 55.04
and 55.23 dB at ss_cold, so it is met there by 0.04 dB.

Cause: the output headroom of the folded cascode (design review F1). At ff_hot the OTA1
gain over +/-0.1 V is 60.5 dB but over +/-0.3 V only 53.7 dB, and OTA2 loses 6 to 8 dB
between +/-0.1 V and +/-0.4 V at ss_cold and ff_hot. The stage-2 charge gains are short by
the same finite gain, while their ratio Cs2/Cf2 stays within 0.35% of 2.5 at every corner.
The CMFB start-up is slow because the 50 fF sense capacitors drive the large sink gates on
CMC (F4).

Fix: none in the benches. The OTA, its CMFB and the bias were then resized for headroom
and a faster common-mode loop (OTA1 at four units, OTA2 at three). With that design the
same benches gave:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1_gain | 55.65 | 55.50 | not run |
| ota1_gain_hot_low_supply | not run | 52.22 | not run |
| ota2_gain | 55.30 | 54.74 | 53.23 |
| integ2_cs2_gain | 0.9893 | 0.9882 | 0.9862 |
| integ2_cd2_gain | 0.3961 | 0.3955 | 0.3954 |
| integ2_cf2_gain | 0.3961 | 0.3955 | 0.3954 |
| integ2_input_ratio | 2.497 | 2.499 | 2.494 |
| integ1_cmfb_settle | 6 | 5 | 6 |
| integ2_cmfb_settle | 6 | 5 | 6 |

Both CMFB rows were then met. The OTA2 gain at ff_hot and the stage-2 charge gains still
missed, by the finite gain of OTA2 over the y2 swing, and so did OTA1 at 85 C and 1.08 V
(52.22 dB with the slow corner's passives, 51.36 dB at tt).

Stage 2 was then scaled to a2 = 0.25 (Ci2 = 400 fF, doc/design_notes.md), which shrinks
the y2 swing to +/-0.25 V, and the OTA output common mode was set by VCMO. integ2_stage's
pattern and rows were scaled to the new Ci2, and integ1_gain's hold before the pattern was
cut from 40 clocks to 14, so that OTA1's offset no longer walks y1 about 25 mV off centre.
`signoff sim signoff/biome_cascade.toml integ1_gain integ2_stage --corner CORNER
--samples 0` on the schematic then gave:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1_gain | 55.99 | 55.59 | 55.20 |
| ota1_gain_hot_low_supply | 49.93 (not a row corner) | 50.12 | 49.97 |
| ota2_gain | 55.96 | 55.61 | 56.18 |
| integ2_cs2_gain (0.625 nominal) | 0.6208 | 0.6206 | 0.6208 |
| integ2_cd2_gain (0.25 nominal) | 0.2486 | 0.2483 | 0.2487 |
| integ2_cf2_gain (0.25 nominal) | 0.2486 | 0.2483 | 0.2487 |
| integ2_input_ratio | 2.498 | 2.499 | 2.497 |

Every row is met except ota1_gain_hot_low_supply (doc/failures/ota-hot-headroom.md).

## Comparator offset

comp_resolve_mismatch misses too. At ss_cold, 8 of 30 fixed-seed samples never resolve
the 5 mV input of one sign (`signoff sim signoff/biome_cascade.toml comp_resolve --corner
ss_cold --samples 30`, schematic). The trip-point search of the same runs puts their
offsets at -6.25, 5.25, 5.25, 6.75, 6.75, 6.75, 6.75 and 8.25 mV (+/-0.25 mV). Every
sample under 5 mV resolves, the slowest in 1.54 ns at 4.75 mV. The 30 offsets spread with
a standard deviation of about 4 mV, so the untrimmed comparator needs an input pair and
latch with roughly half that offset before the row can be met. The comparator was then
resized for a 1.4 mV offset sigma (doc/failures/comparator-offset.md), and all 30 samples
resolve.
