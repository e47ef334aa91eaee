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

The figures below come from `signoff sim crossings/biome_cascade_crossings.toml clkgen_phases --corner ff_cold_hv`, on the schematic. A blank cell was not run. The status is signoff's own, over the corners that ran.

| Row | Limit | Unit | ss_cold_hv | ss_cold_lv | ss_hot_lv | ff_hot_lv | ff_cold_hv | ss_cold_bcs | ff_hot_wcs | ss_hot_lv_capwcs | ff_hot_lv_capwcs | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ota1_gain | >= 55 | dB |  |  |  |  |  |  |  |  |  | not run |
| integ1_settling | <= 25 | ns |  |  |  |  |  |  |  |  |  | not run |
| comp_resolve | <= 5 | ns |  |  |  |  |  |  |  |  |  | not run |
| integ1_pm_dm | >= 60 | deg |  |  |  |  |  |  |  |  |  | not run |
| integ1_pm_cm | >= 45 | deg |  |  |  |  |  |  |  |  |  | not run |
| integ2_pm_dm | >= 60 | deg |  |  |  |  |  |  |  |  |  | not run |
| integ2_pm_cm | >= 45 | deg |  |  |  |  |  |  |  |  |  | not run |
| clock_gap | >= 0.8 | ns |  |  |  |  | 0.8191 |  |  |  |  | met on the schematic |
| clock_gap_max | <= 2 | ns |  |  |  |  | 0.8194 |  |  |  |  | met on the schematic |
| clock_p1d_lag | >= 0.3, <= 0.8 | ns |  |  |  |  | 0.333 |  |  |  |  | met on the schematic |
| clock_p2d_lag | >= 0.3, <= 0.8 | ns |  |  |  |  | 0.3328 |  |  |  |  | met on the schematic |
