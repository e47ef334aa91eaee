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
| ota1_gain | >= 55 | dB | 57.96 |  |  |  | 58.24 | 55.67 | 56.77 |  |  |  |  |  | met on the schematic |
| integ1_settling | <= 25 | ns |  |  |  |  |  | 16.8 | 16.76 | 20.25 | 17.61 |  |  |  | met on the schematic |
| comp_resolve | <= 5 | ns | 1.49 | 2.056 | 2.096 | 1.347 | 1.016 | 2.058 | 1.07 | 2.096 | 1.347 | 1.489 | 1.016 | 1.186 | met on the schematic |
| integ1_pm_dm | >= 60 | deg | 75.93 | 72.01 | 77.88 | 77.36 | 74.05 | 72.49 | 76.9 | 77.9 | 77.75 | 75.93 | 74.05 | 74.57 | met on the schematic |
| integ1_pm_cm | >= 45 | deg | 81.13 | 84.08 | 84.04 | 83.1 | 78.99 | 83.54 | 80.23 | 84.15 | 82.2 | 81.16 | 78.99 | 81.16 | met on the schematic |
| integ2_pm_dm | >= 60 | deg | 84.55 | 87.01 | 88.74 | 86.06 | 82.97 | 87.46 | 84.91 | 89.12 | 86.35 | 84.55 | 82.97 | 83.35 | met on the schematic |
| integ2_pm_cm | >= 45 | deg | 80.61 | 81.18 | 80.18 | 78.73 | 73.85 | 81.49 | 76.32 | 79.78 | 78.21 | 80.61 | 73.85 | 75.61 | met on the schematic |
| clock_gap | >= 0.8 | ns | 1.104 | 1.521 | 1.464 | 1.224 | 1.026 | 1.456 | 1.165 | 1.464 | 1.224 | 1.047 | 0.9598 | 0.975 | met on the schematic |
| clock_gap_max | <= 2 | ns | 1.104 | 1.521 | 1.464 | 1.225 | 1.026 | 1.456 | 1.166 | 1.464 | 1.225 | 1.047 | 0.9599 | 0.9756 | met on the schematic |
| clock_p1d_lag | >= 0.3, <= 0.8 | ns | 0.4289 | 0.5227 | 0.4888 | 0.4902 | 0.454 | 0.4827 | 0.5255 | 0.4888 | 0.4902 | 0.3944 | 0.4141 | 0.3856 | met on the schematic |
| clock_p2d_lag | >= 0.3, <= 0.8 | ns | 0.4293 | 0.5227 | 0.4886 | 0.4917 | 0.4542 | 0.4827 | 0.5249 | 0.4886 | 0.4917 | 0.3947 | 0.4143 | 0.3851 | met on the schematic |
| integ1_cmfb_settle | <= 8 | clock | 5 | 5 | 5 | 5 | 6 | 5 | 6 | 5 | 6 | 5 | 6 | 6 | met on the schematic |
| integ2_cmfb_settle | <= 8 | clock | 5 | 5 | 5 | 5 | 6 | 5 | 5 | 5 | 5 | 5 | 6 | 6 | met on the schematic |

The run was made at 8429670, where XMN3A of bias was 3.6 um. It went back to 4 um afterwards (doc/design_notes.md), and the crossings were not rerun.
