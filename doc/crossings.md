# Block benches at the corner crossings

Each block's shortest bench is run once at the crossings of process, supply, temperature
and passives that the specification's ranges allow, outside CI, and held to the limits of
the specification's block rows and the project's clock rows. The corners below add to the
locked tt, ss_cold and ff_hot of signoff/biome_cascade.toml. Passives are typical at the
supply and temperature crossings, so that none of them repeats a locked corner.

The configuration is crossings/biome_cascade_crossings.toml, and `make crossings` runs all of it.

| Corner | MOS | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | -40 C | typ |
| ss_cold_lv | ss | 1.08 V | -40 C | typ |
| ss_hot_lv | ss | 1.08 V | 85 C | typ |
| ff_hot_lv | ff | 1.08 V | 85 C | typ |
| ff_cold_hv | ff | 1.32 V | -40 C | typ |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |
| ss_hot_lv_capwcs | ss | 1.08 V | 85 C | res typ, cap wcs, hbt typ |
| ff_hot_lv_capwcs | ff | 1.08 V | 85 C | res typ, cap wcs, hbt typ |
| ss_cold_hv_resbcs | ss | 1.32 V | -40 C | res bcs, cap typ, hbt typ |
| ff_cold_hv_resbcs | ff | 1.32 V | -40 C | res bcs, cap typ, hbt typ |
| fs_cold_hv_resbcs | fs | 1.32 V | -40 C | res bcs, cap typ, hbt typ |

## Results

The figures below come from `make crossings`, on the schematic. A blank cell was not run. The status is signoff's own, over the corners that ran.

| Row | Limit | Unit | ss_cold_hv | ss_cold_lv | ss_hot_lv | ff_hot_lv | ff_cold_hv | ss_cold_bcs | ff_hot_wcs | ss_hot_lv_capwcs | ff_hot_lv_capwcs | ss_cold_hv_resbcs | ff_cold_hv_resbcs | fs_cold_hv_resbcs | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ota1_gain | >= 55 | dB | 57.85 |  |  |  | 58.12 | 55.63 | 56.58 |  |  |  |  |  | met on the schematic |
| integ1_settling | <= 25 | ns |  |  |  |  |  | 16.57 | 16.56 | 19.85 | 17.17 |  |  |  | met on the schematic |
| integ1_settling_top | <= 25 | ns |  |  | 37.84 | 34.81 |  |  |  | 37.04 | 33.8 |  |  |  | missed on the schematic |
| comp_resolve | <= 5 | ns | 1.502 | 2.076 | 2.119 | 1.355 | 1.023 | 2.076 | 1.071 | 2.119 | 1.355 | 1.502 | 1.023 | 1.19 | met on the schematic |
| integ1_pm_dm | >= 60 | deg | 70.44 | 66.82 | 71.79 | 72.13 | 69.03 | 67.36 | 71.81 | 71.49 | 72.13 | 70.44 | 69.03 | 69.48 | met on the schematic |
| integ1_pm_cm | >= 45 | deg | 73.89 | 75.84 | 77.52 | 76.8 | 76.58 | 74.58 | 76.79 | 78.22 | 77.35 | 73.88 | 76.58 | 75.79 | met on the schematic |
| integ2_pm_dm | >= 60 | deg | 80.98 | 79.79 | 83.93 | 82.69 | 79.57 | 80.75 | 81.63 | 83.68 | 82.64 | 80.98 | 79.57 | 79.95 | met on the schematic |
| integ2_pm_cm | >= 45 | deg | 79.66 | 80.53 | 80.88 | 81.52 | 78.14 | 79.83 | 79.39 | 81.1 | 80.85 | 79.66 | 78.14 | 79.44 | met on the schematic |
| clock_gap | >= 0.8 | ns | 1.104 | 1.521 | 1.464 | 1.224 | 1.026 | 1.456 | 1.165 | 1.464 | 1.224 | 1.047 | 0.9598 | 0.975 | met on the schematic |
| clock_gap_max | <= 2 | ns | 1.104 | 1.521 | 1.464 | 1.225 | 1.026 | 1.456 | 1.166 | 1.464 | 1.225 | 1.047 | 0.9599 | 0.9756 | met on the schematic |
| clock_p1d_lag | >= 0.3, <= 0.8 | ns | 0.4289 | 0.5227 | 0.4888 | 0.4902 | 0.454 | 0.4827 | 0.5255 | 0.4888 | 0.4902 | 0.3944 | 0.4141 | 0.3856 | met on the schematic |
| clock_p2d_lag | >= 0.3, <= 0.8 | ns | 0.4293 | 0.5227 | 0.4886 | 0.4917 | 0.4542 | 0.4827 | 0.5249 | 0.4886 | 0.4917 | 0.3947 | 0.4143 | 0.3851 | met on the schematic |
| integ1_cmfb_settle | <= 8 | clock | 5 | 4 | 5 | 5 | 6 | 4 | 5 | 5 | 5 | 5 | 6 | 6 | met on the schematic |
| integ2_cmfb_settle | <= 8 | clock | 5 | 5 | 5 | 5 | 6 | 5 | 5 | 5 | 5 | 5 | 6 | 5 | met on the schematic |

The row integ1_settling_top comes from a later run, `signoff sim crossings/biome_cascade_crossings.toml integ1_top_step --corner ss_hot_lv,ff_hot_lv,ss_hot_lv_capwcs,ff_hot_lv_capwcs --samples 0`.

The run was made on the design as committed at 374771c, with the CMFB on 50 fF units and the comparator without neutraliser. The comparator row comes from comp_offset, its short bench, which holds the comparator alone with its real output loads; comp_resolve, which runs it inside the modulator, is held at the three locked corners only. The row integ1_settling_top was run on the design as committed at 6dfcd16, whose cells differ from those of 374771c in comments only.
