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

## Results

The figures below come from `make crossings`, on the schematic. A blank cell was not run. The status is signoff's own, over the corners that ran.

| Row | Limit | Unit | ss_cold_hv | ss_cold_lv | ss_hot_lv | ff_hot_lv | ff_cold_hv | ss_cold_bcs | ff_hot_wcs | ss_hot_lv_capwcs | ff_hot_lv_capwcs | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ota1_gain | >= 55 | dB | 57.87 |  |  |  | 58.12 | 55.59 | 55.76 |  |  | met on the schematic |
| integ1_settling | <= 25 | ns |  |  |  |  |  | 16.68 | 16.32 | 19.99 | 17.25 | met on the schematic |
| comp_resolve | <= 5 | ns | 1.487 | 2.045 | 2.095 | 1.34 | 1.015 | 2.045 | 1.064 | 2.095 | 1.34 | met on the schematic |
| integ1_pm_dm | >= 60 | deg | 75.88 | 71.94 | 77.76 | 77.26 | 74 | 72.42 | 76.8 | 77.78 | 77.66 | met on the schematic |
| integ1_pm_cm | >= 45 | deg | 80.84 | 83.96 | 83.97 | 82.59 | 79.29 | 83.41 | 79.8 | 84.07 | 81.69 | met on the schematic |
| integ2_pm_dm | >= 60 | deg | 84.56 | 86.94 | 88.67 | 85.99 | 82.9 | 87.4 | 84.74 | 89.05 | 86.28 | met on the schematic |
| integ2_pm_cm | >= 45 | deg | 80.99 | 81.15 | 79.46 | 78.15 | 74.41 | 81.45 | 75.87 | 79.06 | 77.62 | met on the schematic |
| clock_gap | >= 0.8 | ns | 1.043 | 1.588 | 1.887 | 1.355 | 0.8191 | 1.588 | 1.031 | 1.887 | 1.355 | met on the schematic |
| clock_gap_max | <= 2 | ns | 1.043 | 1.589 | 1.887 | 1.355 | 0.8194 | 1.589 | 1.031 | 1.887 | 1.355 | met on the schematic |
| clock_p1d_lag | >= 0.3, <= 0.8 | ns | 0.4083 | 0.6247 | 0.7604 | 0.5574 | 0.333 | 0.6247 | 0.4253 | 0.7604 | 0.5574 | met on the schematic |
| clock_p2d_lag | >= 0.3, <= 0.8 | ns | 0.4084 | 0.6244 | 0.7601 | 0.5579 | 0.3328 | 0.6244 | 0.4251 | 0.7601 | 0.5579 | met on the schematic |
| integ1_cmfb_settle | <= 8 | clock | 5 | 5 | 5 | 5 | 6 | 5 | 6 | 5 | 6 | met on the schematic |
| integ2_cmfb_settle | <= 8 | clock | 5 | 5 | 5 | 6 | 6 | 5 | 6 | 5 | 6 | met on the schematic |

The rows integ1_cmfb_settle, integ1_pm_cm, integ1_pm_dm, integ2_cmfb_settle, integ2_pm_cm, integ2_pm_dm come from a later run, `signoff sim crossings/biome_cascade_crossings.toml integ1_loop integ2_loop -j 4 --out build/signoff/biome_cascade_crossings_loops`.
