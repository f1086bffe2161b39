# LOGBIR crossing record

Written by `crossings/record.py` (`make crossings`) on 2026-12-24. Do not edit it by hand.
It ran `signoff sim crossings/logbir_crossings.toml op startup range_step` at every crossing below, on the netlists that
signoff/logbir.toml names, with the core drawn and extracted where it has its layout key.
Rows whose limits hold only at the typical corner are shown here for information.
signoff sim exited 1, which is not zero when a row misses or a run fails.

## Crossings

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| cross_ss_hot_res_low | ss | 1.62 | 85 | low |
| cross_ff_hot | ff | 1.62 | 85 | high |
| cross_ff_cold | ff | 1.62 | -40 | high |
| cross_sf_cold | sf | 1.62 | -40 | nominal |
| cross_sf_hot | sf | 1.62 | 85 | nominal |
| cross_fs_cold | fs | 1.62 | -40 | nominal |
| cross_fs_hot | fs | 1.62 | 85 | nominal |
| cross_ss_cold_high_supply | ss | 1.98 | -40 | low |

## op

| Crossing | Parameters | vref | idd_ua | cs12 | cs34 | x | d4 | vd1 | vd2 | vds2_margin | tail12_margin | tail34_margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cross_ss_hot_res_low | cool=0 | 1.1701 | 39.638 | 0.2775 | 0.2155 | 0.8687 | 0.8699 | 0.6392 | 0.5664 | 0.3906 | 0.1169 | 0.055 |
| cross_ss_hot_res_low | cool=1 | 1.1472 | 39.062 | 0.2815 | 0.2155 | 0.8692 | 0.8699 | 0.6392 | 0.5664 | 0.3924 | 0.121 | 0.055 |
| cross_ff_hot | cool=0 | 1.114 | 34.493 | 0.324 | 0.2638 | 1.0355 | 1.0411 | 0.6431 | 0.5705 | 0.5236 | 0.1745 | 0.1143 |
| cross_ff_hot | cool=1 | 1.0884 | 33.975 | 0.3265 | 0.2638 | 1.0362 | 1.0411 | 0.6431 | 0.5705 | 0.5249 | 0.177 | 0.1143 |
| cross_ff_cold | cool=0 | 1.1191 | 25.81 | 0.4509 | 0.3982 | 0.8966 | 0.8967 | 0.8479 | 0.8009 | 0.3194 | 0.3619 | 0.3092 |
| cross_ff_cold | cool=1 | 1.107 | 25.427 | 0.4535 | 0.3982 | 0.8969 | 0.8967 | 0.8479 | 0.8009 | 0.3204 | 0.3645 | 0.3092 |
| cross_sf_cold | cool=0 | 1.1332 | 27.112 | 0.4639 | 0.3994 | 0.6926 | 0.6877 | 0.8442 | 0.7973 | 0.0991 | 0.3719 | 0.3075 |
| cross_sf_cold | cool=1 | 1.1205 | 26.707 | 0.4665 | 0.3994 | 0.6929 | 0.6877 | 0.8442 | 0.7973 | 0.1002 | 0.3746 | 0.3075 |
| cross_sf_hot | cool=0 | 1.1298 | 35.496 | 0.3358 | 0.2643 | 0.8373 | 0.8381 | 0.6382 | 0.5657 | 0.3102 | 0.1828 | 0.1113 |
| cross_sf_hot | cool=1 | 1.1084 | 34.962 | 0.3398 | 0.2643 | 0.8378 | 0.8381 | 0.6382 | 0.5657 | 0.3118 | 0.1867 | 0.1113 |
| cross_fs_cold | cool=0 | 1.1314 | 27.765 | 0.3965 | 0.352 | 0.9408 | 0.941 | 0.8483 | 0.8013 | 0.4144 | 0.305 | 0.2606 |
| cross_fs_cold | cool=1 | 1.1187 | 27.369 | 0.3991 | 0.352 | 0.9411 | 0.941 | 0.8483 | 0.8013 | 0.4155 | 0.3077 | 0.2606 |
| cross_fs_hot | cool=0 | 1.1341 | 36.636 | 0.2677 | 0.2156 | 1.0763 | 1.0824 | 0.6422 | 0.5695 | 0.6159 | 0.1142 | 0.0622 |
| cross_fs_hot | cool=1 | 1.1059 | 36.105 | 0.2697 | 0.2156 | 1.0771 | 1.0825 | 0.6422 | 0.5695 | 0.6173 | 0.1163 | 0.0622 |
| cross_ss_cold_high_supply | cool=0 | 1.1595 | 31.458 | 0.4077 | 0.3549 | 1.086 | 1.082 | 0.8467 | 0.7996 | 0.5406 | 0.3105 | 0.2577 |
| cross_ss_cold_high_supply | cool=1 | 1.1459 | 31.01 | 0.4105 | 0.3549 | 1.0863 | 1.082 | 0.8467 | 0.7996 | 0.5418 | 0.3134 | 0.2577 |

## startup

| Crossing | Parameters | started | settle_us | peak_mv | residual_pct |
|---|---|---|---|---|---|
| cross_ss_hot_res_low | cool=0 | 1 | 44.48 | 0.06 | 0.001069 |
| cross_ss_hot_res_low | cool=1 | 1 | 44.58 | 0.06 | 0.001069 |
| cross_ff_hot | cool=0 | 1 | 46.12 | 0.06 | 0.002148 |
| cross_ff_hot | cool=1 | 1 | 46.24 | 0.06 | 0.002148 |
| cross_ff_cold | cool=0 | 1 | 35.18 | 489.61 | 0.000283 |
| cross_ff_cold | cool=1 | 1 | 34.81 | 399.55 | 0.000283 |
| cross_sf_cold | cool=0 | 1 | 33.67 | 5.74 | 0.000279 |
| cross_sf_cold | cool=1 | 1 | 33.75 | 0.06 | 0.000279 |
| cross_sf_hot | cool=0 | 1 | 42.81 | 0.08 | 0.002727 |
| cross_sf_hot | cool=1 | 1 | 42.92 | 0.08 | 0.002727 |
| cross_fs_cold | cool=0 | 1 | 36.14 | 0.03 | 0.000236 |
| cross_fs_cold | cool=1 | 1 | 36.21 | 0.03 | 0.000236 |
| cross_fs_hot | cool=0 | 1 | 48.52 | 0.05 | 0.000974 |
| cross_fs_hot | cool=1 | 1 | 48.63 | 0.04 | 0.000974 |
| cross_ss_cold_high_supply | cool=0 | 1 | 26.4 | 514.53 | 0.0003 |
| cross_ss_cold_high_supply | cool=1 | 1 | 26.5 | 486.94 | 0.0003 |

## range_step

| Crossing | Parameters | settle_us | step_mv | settle_cooled_us | settle_ambient_us |
|---|---|---|---|---|---|
| cross_ss_hot_res_low |  | 2.08 | -22.897 | 2.08 | 1.84 |
| cross_ff_hot |  | 2.09 | -25.607 | 2.09 | 1.97 |
| cross_ff_cold |  | 2.76 | -12.117 | 1.71 | 2.76 |
| cross_sf_cold |  | 2.74 | -12.708 | 1.68 | 2.74 |
| cross_sf_hot |  | 2.19 | -21.439 | 2.19 | 1.94 |
| cross_fs_cold |  | 1.69 | -12.736 | 1.69 | 1.55 |
| cross_fs_hot |  | 1.99 | -28.177 | 1.99 | 1.9 |
| cross_ss_cold_high_supply |  | 2.82 | -13.556 | 1.53 | 2.82 |

## Rows

Each row's verdict over all the crossings, as signoff printed it.

- function_typical, missed on the schematic: 1.088405 V (at least 1.1, at most 1.3) at cross_ff_hot cool=1; 16 values from 1.0884 to 1.1701, 1 outside
- function, met on the schematic: 1.088405 V (at least 1.05, at most 1.35) at cross_ff_hot cool=1; 16 values from 1.0884 to 1.1701
- supply_current, met on the schematic: 39.638 uA (at most 40) at cross_ss_hot_res_low cool=0; 16 values from 25.427 to 39.638
- startup, met on the schematic: 1 (at least 1) at cross_ss_hot_res_low cool=0; 16 values from 1 to 1
- settle_powerup, met on the schematic: 48.63 us (at most 50) at cross_fs_hot cool=1; 16 values from 26.4 to 48.63
- settle_range, met on the schematic: 2.82 us (at most 50) at cross_ss_cold_high_supply; 8 values from 1.69 to 2.82
- startup_peak, missed on the schematic: 514.53 mV (at most 100) at cross_ss_cold_high_supply cool=0; 16 values from 0.03 to 514.53, 4 outside
- range_step_size, met on the schematic: -12.117 mV (at least -35, at most -9) at cross_ff_cold; 8 values from -28.177 to -12.117
- tail12_margin, met on the schematic: 0.1142 V (at least 0.05) at cross_fs_hot cool=0; 16 values from 0.1142 to 0.3746
- tail34_margin, met on the schematic: 0.055 V (at least 0.05) at cross_ss_hot_res_low cool=0; 16 values from 0.055 to 0.3092

## Values

| Row | Where | Value | Unit |
|---|---|---|---|
| function_typical | cross_ss_hot_res_low cool=0 | 1.170054 | V |
| function_typical | cross_ss_hot_res_low cool=1 | 1.147157 | V |
| function_typical | cross_ff_hot cool=0 | 1.114012 | V |
| function_typical | cross_ff_hot cool=1 | 1.088405 | V |
| function_typical | cross_ff_cold cool=0 | 1.11908 | V |
| function_typical | cross_ff_cold cool=1 | 1.106964 | V |
| function_typical | cross_sf_cold cool=0 | 1.133239 | V |
| function_typical | cross_sf_cold cool=1 | 1.120531 | V |
| function_typical | cross_sf_hot cool=0 | 1.129798 | V |
| function_typical | cross_sf_hot cool=1 | 1.10836 | V |
| function_typical | cross_fs_cold cool=0 | 1.131446 | V |
| function_typical | cross_fs_cold cool=1 | 1.118711 | V |
| function_typical | cross_fs_hot cool=0 | 1.134127 | V |
| function_typical | cross_fs_hot cool=1 | 1.10595 | V |
| function_typical | cross_ss_cold_high_supply cool=0 | 1.159477 | V |
| function_typical | cross_ss_cold_high_supply cool=1 | 1.145921 | V |
| function | cross_ss_hot_res_low cool=0 | 1.170054 | V |
| function | cross_ss_hot_res_low cool=1 | 1.147157 | V |
| function | cross_ff_hot cool=0 | 1.114012 | V |
| function | cross_ff_hot cool=1 | 1.088405 | V |
| function | cross_ff_cold cool=0 | 1.11908 | V |
| function | cross_ff_cold cool=1 | 1.106964 | V |
| function | cross_sf_cold cool=0 | 1.133239 | V |
| function | cross_sf_cold cool=1 | 1.120531 | V |
| function | cross_sf_hot cool=0 | 1.129798 | V |
| function | cross_sf_hot cool=1 | 1.10836 | V |
| function | cross_fs_cold cool=0 | 1.131446 | V |
| function | cross_fs_cold cool=1 | 1.118711 | V |
| function | cross_fs_hot cool=0 | 1.134127 | V |
| function | cross_fs_hot cool=1 | 1.10595 | V |
| function | cross_ss_cold_high_supply cool=0 | 1.159477 | V |
| function | cross_ss_cold_high_supply cool=1 | 1.145921 | V |
| supply_current | cross_ss_hot_res_low cool=0 | 39.638 | uA |
| supply_current | cross_ss_hot_res_low cool=1 | 39.062 | uA |
| supply_current | cross_ff_hot cool=0 | 34.493 | uA |
| supply_current | cross_ff_hot cool=1 | 33.975 | uA |
| supply_current | cross_ff_cold cool=0 | 25.81 | uA |
| supply_current | cross_ff_cold cool=1 | 25.427 | uA |
| supply_current | cross_sf_cold cool=0 | 27.112 | uA |
| supply_current | cross_sf_cold cool=1 | 26.707 | uA |
| supply_current | cross_sf_hot cool=0 | 35.496 | uA |
| supply_current | cross_sf_hot cool=1 | 34.962 | uA |
| supply_current | cross_fs_cold cool=0 | 27.765 | uA |
| supply_current | cross_fs_cold cool=1 | 27.369 | uA |
| supply_current | cross_fs_hot cool=0 | 36.636 | uA |
| supply_current | cross_fs_hot cool=1 | 36.105 | uA |
| supply_current | cross_ss_cold_high_supply cool=0 | 31.458 | uA |
| supply_current | cross_ss_cold_high_supply cool=1 | 31.01 | uA |
| startup | cross_ss_hot_res_low cool=0 | 1.0 |  |
| startup | cross_ss_hot_res_low cool=1 | 1.0 |  |
| startup | cross_ff_hot cool=0 | 1.0 |  |
| startup | cross_ff_hot cool=1 | 1.0 |  |
| startup | cross_ff_cold cool=0 | 1.0 |  |
| startup | cross_ff_cold cool=1 | 1.0 |  |
| startup | cross_sf_cold cool=0 | 1.0 |  |
| startup | cross_sf_cold cool=1 | 1.0 |  |
| startup | cross_sf_hot cool=0 | 1.0 |  |
| startup | cross_sf_hot cool=1 | 1.0 |  |
| startup | cross_fs_cold cool=0 | 1.0 |  |
| startup | cross_fs_cold cool=1 | 1.0 |  |
| startup | cross_fs_hot cool=0 | 1.0 |  |
| startup | cross_fs_hot cool=1 | 1.0 |  |
| startup | cross_ss_cold_high_supply cool=0 | 1.0 |  |
| startup | cross_ss_cold_high_supply cool=1 | 1.0 |  |
| settle_powerup | cross_ss_hot_res_low cool=0 | 44.48 | us |
| settle_powerup | cross_ss_hot_res_low cool=1 | 44.58 | us |
| settle_powerup | cross_ff_hot cool=0 | 46.12 | us |
| settle_powerup | cross_ff_hot cool=1 | 46.24 | us |
| settle_powerup | cross_ff_cold cool=0 | 35.18 | us |
| settle_powerup | cross_ff_cold cool=1 | 34.81 | us |
| settle_powerup | cross_sf_cold cool=0 | 33.67 | us |
| settle_powerup | cross_sf_cold cool=1 | 33.75 | us |
| settle_powerup | cross_sf_hot cool=0 | 42.81 | us |
| settle_powerup | cross_sf_hot cool=1 | 42.92 | us |
| settle_powerup | cross_fs_cold cool=0 | 36.14 | us |
| settle_powerup | cross_fs_cold cool=1 | 36.21 | us |
| settle_powerup | cross_fs_hot cool=0 | 48.52 | us |
| settle_powerup | cross_fs_hot cool=1 | 48.63 | us |
| settle_powerup | cross_ss_cold_high_supply cool=0 | 26.4 | us |
| settle_powerup | cross_ss_cold_high_supply cool=1 | 26.5 | us |
| settle_range | cross_ss_hot_res_low | 2.08 | us |
| settle_range | cross_ff_hot | 2.09 | us |
| settle_range | cross_ff_cold | 2.76 | us |
| settle_range | cross_sf_cold | 2.74 | us |
| settle_range | cross_sf_hot | 2.19 | us |
| settle_range | cross_fs_cold | 1.69 | us |
| settle_range | cross_fs_hot | 1.99 | us |
| settle_range | cross_ss_cold_high_supply | 2.82 | us |
| startup_peak | cross_ss_hot_res_low cool=0 | 0.06 | mV |
| startup_peak | cross_ss_hot_res_low cool=1 | 0.06 | mV |
| startup_peak | cross_ff_hot cool=0 | 0.06 | mV |
| startup_peak | cross_ff_hot cool=1 | 0.06 | mV |
| startup_peak | cross_ff_cold cool=0 | 489.61 | mV |
| startup_peak | cross_ff_cold cool=1 | 399.55 | mV |
| startup_peak | cross_sf_cold cool=0 | 5.74 | mV |
| startup_peak | cross_sf_cold cool=1 | 0.06 | mV |
| startup_peak | cross_sf_hot cool=0 | 0.08 | mV |
| startup_peak | cross_sf_hot cool=1 | 0.08 | mV |
| startup_peak | cross_fs_cold cool=0 | 0.03 | mV |
| startup_peak | cross_fs_cold cool=1 | 0.03 | mV |
| startup_peak | cross_fs_hot cool=0 | 0.05 | mV |
| startup_peak | cross_fs_hot cool=1 | 0.04 | mV |
| startup_peak | cross_ss_cold_high_supply cool=0 | 514.53 | mV |
| startup_peak | cross_ss_cold_high_supply cool=1 | 486.94 | mV |
| range_step_size | cross_ss_hot_res_low | -22.897 | mV |
| range_step_size | cross_ff_hot | -25.607 | mV |
| range_step_size | cross_ff_cold | -12.117 | mV |
| range_step_size | cross_sf_cold | -12.708 | mV |
| range_step_size | cross_sf_hot | -21.439 | mV |
| range_step_size | cross_fs_cold | -12.736 | mV |
| range_step_size | cross_fs_hot | -28.177 | mV |
| range_step_size | cross_ss_cold_high_supply | -13.556 | mV |
| tail12_margin | cross_ss_hot_res_low cool=0 | 0.1169 | V |
| tail12_margin | cross_ss_hot_res_low cool=1 | 0.121 | V |
| tail12_margin | cross_ff_hot cool=0 | 0.1745 | V |
| tail12_margin | cross_ff_hot cool=1 | 0.177 | V |
| tail12_margin | cross_ff_cold cool=0 | 0.3619 | V |
| tail12_margin | cross_ff_cold cool=1 | 0.3645 | V |
| tail12_margin | cross_sf_cold cool=0 | 0.3719 | V |
| tail12_margin | cross_sf_cold cool=1 | 0.3746 | V |
| tail12_margin | cross_sf_hot cool=0 | 0.1828 | V |
| tail12_margin | cross_sf_hot cool=1 | 0.1867 | V |
| tail12_margin | cross_fs_cold cool=0 | 0.305 | V |
| tail12_margin | cross_fs_cold cool=1 | 0.3077 | V |
| tail12_margin | cross_fs_hot cool=0 | 0.1142 | V |
| tail12_margin | cross_fs_hot cool=1 | 0.1163 | V |
| tail12_margin | cross_ss_cold_high_supply cool=0 | 0.3105 | V |
| tail12_margin | cross_ss_cold_high_supply cool=1 | 0.3134 | V |
| tail34_margin | cross_ss_hot_res_low cool=0 | 0.055 | V |
| tail34_margin | cross_ss_hot_res_low cool=1 | 0.055 | V |
| tail34_margin | cross_ff_hot cool=0 | 0.1143 | V |
| tail34_margin | cross_ff_hot cool=1 | 0.1143 | V |
| tail34_margin | cross_ff_cold cool=0 | 0.3092 | V |
| tail34_margin | cross_ff_cold cool=1 | 0.3092 | V |
| tail34_margin | cross_sf_cold cool=0 | 0.3075 | V |
| tail34_margin | cross_sf_cold cool=1 | 0.3075 | V |
| tail34_margin | cross_sf_hot cool=0 | 0.1113 | V |
| tail34_margin | cross_sf_hot cool=1 | 0.1113 | V |
| tail34_margin | cross_fs_cold cool=0 | 0.2606 | V |
| tail34_margin | cross_fs_cold cool=1 | 0.2606 | V |
| tail34_margin | cross_fs_hot cool=0 | 0.0622 | V |
| tail34_margin | cross_fs_hot cool=1 | 0.0622 | V |
| tail34_margin | cross_ss_cold_high_supply cool=0 | 0.2577 | V |
| tail34_margin | cross_ss_cold_high_supply cool=1 | 0.2577 | V |
