# LOGBIR crossing record

Written by `crossings/record.py` (`make crossings`) on 2026-12-25. Do not edit it by hand.
It ran `signoff sim crossings/logbir_crossings.toml op startup range_step loop psrr` at every crossing below, on the netlists that
signoff/logbir.toml names, with the core drawn and extracted where it has its layout key.
Each bench runs at every parameter its rows name, so `loop` runs at both loads (cload) in both ranges.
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
| cross_ss_hot_res_low | cool=0 | 1.1715 | 39.827 | 0.2774 | 0.2155 | 0.8686 | 0.8699 | 0.6392 | 0.5664 | 0.3906 | 0.1169 | 0.055 |
| cross_ss_hot_res_low | cool=1 | 1.1404 | 39.05 | 0.2829 | 0.2155 | 0.8693 | 0.8699 | 0.6392 | 0.5664 | 0.3929 | 0.1224 | 0.055 |
| cross_ff_hot | cool=0 | 1.1134 | 34.677 | 0.3242 | 0.2638 | 1.0356 | 1.0411 | 0.6431 | 0.5705 | 0.5236 | 0.1747 | 0.1143 |
| cross_ff_hot | cool=1 | 1.08 | 33.995 | 0.3277 | 0.2638 | 1.0364 | 1.0411 | 0.6431 | 0.5705 | 0.5254 | 0.1782 | 0.1143 |
| cross_ff_cold | cool=0 | 1.1185 | 26.064 | 0.4511 | 0.3982 | 0.8966 | 0.8967 | 0.8479 | 0.8009 | 0.3195 | 0.3621 | 0.3092 |
| cross_ff_cold | cool=1 | 1.1025 | 25.56 | 0.4545 | 0.3982 | 0.897 | 0.8967 | 0.8479 | 0.8009 | 0.3208 | 0.3655 | 0.3092 |
| cross_sf_cold | cool=0 | 1.132 | 27.328 | 0.4638 | 0.3994 | 0.6926 | 0.6877 | 0.8442 | 0.7973 | 0.0991 | 0.3719 | 0.3075 |
| cross_sf_cold | cool=1 | 1.1154 | 26.795 | 0.4674 | 0.3994 | 0.693 | 0.6877 | 0.8442 | 0.7973 | 0.1006 | 0.3755 | 0.3075 |
| cross_sf_hot | cool=0 | 1.1287 | 35.664 | 0.3359 | 0.2643 | 0.8373 | 0.8381 | 0.6382 | 0.5657 | 0.3102 | 0.1828 | 0.1113 |
| cross_sf_hot | cool=1 | 1.1004 | 34.957 | 0.3412 | 0.2643 | 0.8379 | 0.8381 | 0.6382 | 0.5657 | 0.3123 | 0.1881 | 0.1113 |
| cross_fs_cold | cool=0 | 1.1329 | 28.028 | 0.3966 | 0.352 | 0.9407 | 0.941 | 0.8483 | 0.8013 | 0.4144 | 0.3052 | 0.2606 |
| cross_fs_cold | cool=1 | 1.1155 | 27.493 | 0.4001 | 0.352 | 0.9411 | 0.941 | 0.8483 | 0.8013 | 0.4159 | 0.3087 | 0.2606 |
| cross_fs_hot | cool=0 | 1.136 | 36.837 | 0.2678 | 0.2156 | 1.0762 | 1.0824 | 0.6422 | 0.5695 | 0.6159 | 0.1144 | 0.0622 |
| cross_fs_hot | cool=1 | 1.0984 | 36.121 | 0.2707 | 0.2156 | 1.0773 | 1.0825 | 0.6422 | 0.5695 | 0.6178 | 0.1173 | 0.0622 |
| cross_ss_cold_high_supply | cool=0 | 1.1604 | 31.913 | 0.4076 | 0.3549 | 1.086 | 1.082 | 0.8467 | 0.7996 | 0.5406 | 0.3105 | 0.2577 |
| cross_ss_cold_high_supply | cool=1 | 1.142 | 31.31 | 0.4114 | 0.3549 | 1.0864 | 1.082 | 0.8467 | 0.7996 | 0.5422 | 0.3143 | 0.2577 |

## startup

| Crossing | Parameters | started | settle_us | peak_mv | residual_pct |
|---|---|---|---|---|---|
| cross_ss_hot_res_low | cool=0 | 1 | 38.2 | 0.11 | 0.001071 |
| cross_ss_hot_res_low | cool=1 | 1 | 38.31 | 0.1 | 0.001071 |
| cross_ff_hot | cool=0 | 1 | 32.32 | 0.24 | 0.002148 |
| cross_ff_hot | cool=1 | 1 | 32.49 | 0.22 | 0.002148 |
| cross_ff_cold | cool=0 | 1 | 24.86 | 0.71 | 0.000295 |
| cross_ff_cold | cool=1 | 1 | 25.1 | 0.65 | 0.000295 |
| cross_sf_cold | cool=0 | 1 | 34 | 0.12 | 0.000292 |
| cross_sf_cold | cool=1 | 1 | 34.06 | 0.12 | 0.000292 |
| cross_sf_hot | cool=0 | 1 | 42.88 | 0.11 | 0.002727 |
| cross_sf_hot | cool=1 | 1 | 43 | 0.11 | 0.002727 |
| cross_fs_cold | cool=0 | 1 | 22.74 | 0.18 | 0.000244 |
| cross_fs_cold | cool=1 | 1 | 22.81 | 0.17 | 0.000244 |
| cross_fs_hot | cool=0 | 1 | 27.57 | 0.31 | 0.000978 |
| cross_fs_hot | cool=1 | 1 | 27.76 | 0.27 | 0.000978 |
| cross_ss_cold_high_supply | cool=0 | 1 | 20.75 | 0.16 | 0.000309 |
| cross_ss_cold_high_supply | cool=1 | 1 | 20.77 | 0.16 | 0.000309 |

## range_step

| Crossing | Parameters | settle_us | step_mv | settle_cooled_us | settle_ambient_us |
|---|---|---|---|---|---|
| cross_ss_hot_res_low |  | 2.18 | -31.041 | 2.18 | 1.89 |
| cross_ff_hot |  | 2.17 | -33.427 | 2.17 | 2.01 |
| cross_ff_cold |  | 1.74 | -16.05 | 1.74 | 1.56 |
| cross_sf_cold |  | 2.51 | -16.66 | 1.7 | 2.51 |
| cross_sf_hot |  | 2.28 | -28.366 | 2.28 | 2 |
| cross_fs_cold |  | 1.73 | -17.453 | 1.73 | 1.57 |
| cross_fs_hot |  | 2.05 | -37.617 | 2.05 | 1.91 |
| cross_ss_cold_high_supply |  | 2.69 | -18.45 | 1.54 | 2.69 |

## loop

| Crossing | Parameters | pm_deg | ugf_khz |
|---|---|---|---|
| cross_ss_hot_res_low | cload=1p cool=0 | 63.59 | 318.8 |
| cross_ss_hot_res_low | cload=1p cool=1 | 65.38 | 305.56 |
| cross_ss_hot_res_low | cload=5p cool=0 | 58.83 | 317.06 |
| cross_ss_hot_res_low | cload=5p cool=1 | 60.8 | 304.08 |
| cross_ff_hot | cload=1p cool=0 | 60.97 | 252.9 |
| cross_ff_hot | cload=1p cool=1 | 62.72 | 241.49 |
| cross_ff_hot | cload=5p cool=0 | 55.48 | 250.83 |
| cross_ff_hot | cload=5p cool=1 | 57.44 | 239.74 |
| cross_ff_cold | cload=1p cool=0 | 52.48 | 334.7 |
| cross_ff_cold | cload=1p cool=1 | 54.78 | 316.41 |
| cross_ff_cold | cload=5p cool=0 | 45.42 | 328.41 |
| cross_ff_cold | cload=5p cool=1 | 48.02 | 311.23 |
| cross_sf_cold | cload=1p cool=0 | 53.72 | 374.53 |
| cross_sf_cold | cload=1p cool=1 | 55.96 | 354.84 |
| cross_sf_cold | cload=5p cool=0 | 47.14 | 368.66 |
| cross_sf_cold | cload=5p cool=1 | 49.65 | 349.97 |
| cross_sf_hot | cload=1p cool=0 | 61.89 | 284.58 |
| cross_sf_hot | cload=1p cool=1 | 63.71 | 271.19 |
| cross_sf_hot | cload=5p cool=0 | 56.74 | 282.58 |
| cross_sf_hot | cload=5p cool=1 | 58.78 | 269.52 |
| cross_fs_cold | cload=1p cool=0 | 55.43 | 365.61 |
| cross_fs_cold | cload=1p cool=1 | 57.59 | 346.42 |
| cross_fs_cold | cload=5p cool=0 | 48.87 | 360.03 |
| cross_fs_cold | cload=5p cool=1 | 51.3 | 341.8 |
| cross_fs_hot | cload=1p cool=0 | 62.51 | 271.97 |
| cross_fs_hot | cload=1p cool=1 | 64.18 | 261.68 |
| cross_fs_hot | cload=5p cool=0 | 57.38 | 270.2 |
| cross_fs_hot | cload=5p cool=1 | 59.22 | 260.14 |
| cross_ss_cold_high_supply | cload=1p cool=0 | 56.75 | 428.77 |
| cross_ss_cold_high_supply | cload=1p cool=1 | 58.85 | 407.26 |
| cross_ss_cold_high_supply | cload=5p cool=0 | 50.73 | 423.51 |
| cross_ss_cold_high_supply | cload=5p cool=1 | 53.09 | 402.87 |

## psrr

| Crossing | Parameters | psrr_1k_db | psrr_100k_db | psrr_min_db | psrr_min_khz |
|---|---|---|---|---|---|
| cross_ss_hot_res_low | cool=0 | 46.14 | 8.5 | -3.83 | 1000 |
| cross_ss_hot_res_low | cool=1 | 45.96 | 8.12 | -3.39 | 1000 |
| cross_ff_hot | cool=0 | 44.22 | 6.78 | -4.57 | 794.3 |
| cross_ff_hot | cool=1 | 44.01 | 6.36 | -4.14 | 794.3 |
| cross_ff_cold | cool=0 | 45.15 | 8.08 | -6.6 | 891.3 |
| cross_ff_cold | cool=1 | 45.04 | 7.69 | -5.89 | 891.3 |
| cross_sf_cold | cool=0 | 47.35 | 8.95 | -6.22 | 1000 |
| cross_sf_cold | cool=1 | 47.08 | 8.57 | -5.52 | 1000 |
| cross_sf_hot | cool=0 | 45.18 | 7.62 | -4.31 | 891.3 |
| cross_sf_hot | cool=1 | 45 | 7.21 | -3.82 | 891.3 |
| cross_fs_cold | cool=0 | 45.81 | 8.94 | -5.82 | 1000 |
| cross_fs_cold | cool=1 | 45.71 | 8.54 | -5.18 | 1000 |
| cross_fs_hot | cool=0 | 45.01 | 7.48 | -4.13 | 794.3 |
| cross_fs_hot | cool=1 | 44.7 | 7.07 | -3.8 | 794.3 |
| cross_ss_cold_high_supply | cool=0 | 45.63 | 9.92 | -5.5 | 1258.9 |
| cross_ss_cold_high_supply | cool=1 | 45.66 | 9.56 | -4.86 | 1258.9 |

## Rows

Each row's verdict over all the crossings, as signoff printed it.

- function_typical, missed on the schematic: 1.079998 V (at least 1.1, at most 1.3) at cross_ff_hot cool=1; 16 values from 1.08 to 1.1715, 2 outside
- function, met on the schematic: 1.079998 V (at least 1.05, at most 1.35) at cross_ff_hot cool=1; 16 values from 1.08 to 1.1715
- supply_current, met on the schematic: 39.827 uA (at most 40) at cross_ss_hot_res_low cool=0; 16 values from 25.56 to 39.827
- startup, met on the schematic: 1 (at least 1) at cross_ss_hot_res_low cool=0; 16 values from 1 to 1
- settle_powerup, met on the schematic: 43 us (at most 50) at cross_sf_hot cool=1; 16 values from 20.75 to 43
- settle_range, met on the schematic: 2.69 us (at most 50) at cross_ss_cold_high_supply; 8 values from 1.73 to 2.69
- stability, met on the schematic: 45.42 deg (at least 45) at cross_ff_cold cload=5p cool=0; 32 values from 45.42 to 65.38
- psrr, met on the schematic: 44.01 dB (at least 40) at cross_ff_hot cool=1; 16 values from 44.01 to 47.35
- psrr_stretch, missed on the schematic: 44.01 dB (at least 50) at cross_ff_hot cool=1; 16 values from 44.01 to 47.35, 16 outside
- startup_peak, met on the schematic: 0.71 mV (at most 100) at cross_ff_cold cool=0; 16 values from 0.1 to 0.71
- range_step_size, missed on the schematic: -37.617 mV (at least -35, at most -9) at cross_fs_hot; 8 values from -37.617 to -16.05, 1 outside
- psrr_100k, missed on the schematic: 6.36 dB (at least 20) at cross_ff_hot cool=1; 16 values from 6.36 to 9.92, 16 outside
- psrr_min, missed on the schematic: -6.6 dB (at least 6) at cross_ff_cold cool=0; 16 values from -6.6 to -3.39, 16 outside
- tail12_margin, met on the schematic: 0.1144 V (at least 0.05) at cross_fs_hot cool=0; 16 values from 0.1144 to 0.3755
- tail34_margin, met on the schematic: 0.055 V (at least 0.05) at cross_ss_hot_res_low cool=0; 16 values from 0.055 to 0.3092

## Values

| Row | Where | Value | Unit |
|---|---|---|---|
| function_typical | cross_ss_hot_res_low cool=0 | 1.171486 | V |
| function_typical | cross_ss_hot_res_low cool=1 | 1.140446 | V |
| function_typical | cross_ff_hot cool=0 | 1.113425 | V |
| function_typical | cross_ff_hot cool=1 | 1.079998 | V |
| function_typical | cross_ff_cold cool=0 | 1.118526 | V |
| function_typical | cross_ff_cold cool=1 | 1.102476 | V |
| function_typical | cross_sf_cold cool=0 | 1.132042 | V |
| function_typical | cross_sf_cold cool=1 | 1.115382 | V |
| function_typical | cross_sf_hot cool=0 | 1.128719 | V |
| function_typical | cross_sf_hot cool=1 | 1.100354 | V |
| function_typical | cross_fs_cold cool=0 | 1.132944 | V |
| function_typical | cross_fs_cold cool=1 | 1.115492 | V |
| function_typical | cross_fs_hot cool=0 | 1.136017 | V |
| function_typical | cross_fs_hot cool=1 | 1.098399 | V |
| function_typical | cross_ss_cold_high_supply cool=0 | 1.16041 | V |
| function_typical | cross_ss_cold_high_supply cool=1 | 1.141959 | V |
| function | cross_ss_hot_res_low cool=0 | 1.171486 | V |
| function | cross_ss_hot_res_low cool=1 | 1.140446 | V |
| function | cross_ff_hot cool=0 | 1.113425 | V |
| function | cross_ff_hot cool=1 | 1.079998 | V |
| function | cross_ff_cold cool=0 | 1.118526 | V |
| function | cross_ff_cold cool=1 | 1.102476 | V |
| function | cross_sf_cold cool=0 | 1.132042 | V |
| function | cross_sf_cold cool=1 | 1.115382 | V |
| function | cross_sf_hot cool=0 | 1.128719 | V |
| function | cross_sf_hot cool=1 | 1.100354 | V |
| function | cross_fs_cold cool=0 | 1.132944 | V |
| function | cross_fs_cold cool=1 | 1.115492 | V |
| function | cross_fs_hot cool=0 | 1.136017 | V |
| function | cross_fs_hot cool=1 | 1.098399 | V |
| function | cross_ss_cold_high_supply cool=0 | 1.16041 | V |
| function | cross_ss_cold_high_supply cool=1 | 1.141959 | V |
| supply_current | cross_ss_hot_res_low cool=0 | 39.827 | uA |
| supply_current | cross_ss_hot_res_low cool=1 | 39.05 | uA |
| supply_current | cross_ff_hot cool=0 | 34.677 | uA |
| supply_current | cross_ff_hot cool=1 | 33.995 | uA |
| supply_current | cross_ff_cold cool=0 | 26.064 | uA |
| supply_current | cross_ff_cold cool=1 | 25.56 | uA |
| supply_current | cross_sf_cold cool=0 | 27.328 | uA |
| supply_current | cross_sf_cold cool=1 | 26.795 | uA |
| supply_current | cross_sf_hot cool=0 | 35.664 | uA |
| supply_current | cross_sf_hot cool=1 | 34.957 | uA |
| supply_current | cross_fs_cold cool=0 | 28.028 | uA |
| supply_current | cross_fs_cold cool=1 | 27.493 | uA |
| supply_current | cross_fs_hot cool=0 | 36.837 | uA |
| supply_current | cross_fs_hot cool=1 | 36.121 | uA |
| supply_current | cross_ss_cold_high_supply cool=0 | 31.913 | uA |
| supply_current | cross_ss_cold_high_supply cool=1 | 31.31 | uA |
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
| settle_powerup | cross_ss_hot_res_low cool=0 | 38.2 | us |
| settle_powerup | cross_ss_hot_res_low cool=1 | 38.31 | us |
| settle_powerup | cross_ff_hot cool=0 | 32.32 | us |
| settle_powerup | cross_ff_hot cool=1 | 32.49 | us |
| settle_powerup | cross_ff_cold cool=0 | 24.86 | us |
| settle_powerup | cross_ff_cold cool=1 | 25.1 | us |
| settle_powerup | cross_sf_cold cool=0 | 34.0 | us |
| settle_powerup | cross_sf_cold cool=1 | 34.06 | us |
| settle_powerup | cross_sf_hot cool=0 | 42.88 | us |
| settle_powerup | cross_sf_hot cool=1 | 43.0 | us |
| settle_powerup | cross_fs_cold cool=0 | 22.74 | us |
| settle_powerup | cross_fs_cold cool=1 | 22.81 | us |
| settle_powerup | cross_fs_hot cool=0 | 27.57 | us |
| settle_powerup | cross_fs_hot cool=1 | 27.76 | us |
| settle_powerup | cross_ss_cold_high_supply cool=0 | 20.75 | us |
| settle_powerup | cross_ss_cold_high_supply cool=1 | 20.77 | us |
| settle_range | cross_ss_hot_res_low | 2.18 | us |
| settle_range | cross_ff_hot | 2.17 | us |
| settle_range | cross_ff_cold | 1.74 | us |
| settle_range | cross_sf_cold | 2.51 | us |
| settle_range | cross_sf_hot | 2.28 | us |
| settle_range | cross_fs_cold | 1.73 | us |
| settle_range | cross_fs_hot | 2.05 | us |
| settle_range | cross_ss_cold_high_supply | 2.69 | us |
| stability | cross_ss_hot_res_low cload=1p cool=0 | 63.59 | deg |
| stability | cross_ss_hot_res_low cload=1p cool=1 | 65.38 | deg |
| stability | cross_ss_hot_res_low cload=5p cool=0 | 58.83 | deg |
| stability | cross_ss_hot_res_low cload=5p cool=1 | 60.8 | deg |
| stability | cross_ff_hot cload=1p cool=0 | 60.97 | deg |
| stability | cross_ff_hot cload=1p cool=1 | 62.72 | deg |
| stability | cross_ff_hot cload=5p cool=0 | 55.48 | deg |
| stability | cross_ff_hot cload=5p cool=1 | 57.44 | deg |
| stability | cross_ff_cold cload=1p cool=0 | 52.48 | deg |
| stability | cross_ff_cold cload=1p cool=1 | 54.78 | deg |
| stability | cross_ff_cold cload=5p cool=0 | 45.42 | deg |
| stability | cross_ff_cold cload=5p cool=1 | 48.02 | deg |
| stability | cross_sf_cold cload=1p cool=0 | 53.72 | deg |
| stability | cross_sf_cold cload=1p cool=1 | 55.96 | deg |
| stability | cross_sf_cold cload=5p cool=0 | 47.14 | deg |
| stability | cross_sf_cold cload=5p cool=1 | 49.65 | deg |
| stability | cross_sf_hot cload=1p cool=0 | 61.89 | deg |
| stability | cross_sf_hot cload=1p cool=1 | 63.71 | deg |
| stability | cross_sf_hot cload=5p cool=0 | 56.74 | deg |
| stability | cross_sf_hot cload=5p cool=1 | 58.78 | deg |
| stability | cross_fs_cold cload=1p cool=0 | 55.43 | deg |
| stability | cross_fs_cold cload=1p cool=1 | 57.59 | deg |
| stability | cross_fs_cold cload=5p cool=0 | 48.87 | deg |
| stability | cross_fs_cold cload=5p cool=1 | 51.3 | deg |
| stability | cross_fs_hot cload=1p cool=0 | 62.51 | deg |
| stability | cross_fs_hot cload=1p cool=1 | 64.18 | deg |
| stability | cross_fs_hot cload=5p cool=0 | 57.38 | deg |
| stability | cross_fs_hot cload=5p cool=1 | 59.22 | deg |
| stability | cross_ss_cold_high_supply cload=1p cool=0 | 56.75 | deg |
| stability | cross_ss_cold_high_supply cload=1p cool=1 | 58.85 | deg |
| stability | cross_ss_cold_high_supply cload=5p cool=0 | 50.73 | deg |
| stability | cross_ss_cold_high_supply cload=5p cool=1 | 53.09 | deg |
| psrr | cross_ss_hot_res_low cool=0 | 46.14 | dB |
| psrr | cross_ss_hot_res_low cool=1 | 45.96 | dB |
| psrr | cross_ff_hot cool=0 | 44.22 | dB |
| psrr | cross_ff_hot cool=1 | 44.01 | dB |
| psrr | cross_ff_cold cool=0 | 45.15 | dB |
| psrr | cross_ff_cold cool=1 | 45.04 | dB |
| psrr | cross_sf_cold cool=0 | 47.35 | dB |
| psrr | cross_sf_cold cool=1 | 47.08 | dB |
| psrr | cross_sf_hot cool=0 | 45.18 | dB |
| psrr | cross_sf_hot cool=1 | 45.0 | dB |
| psrr | cross_fs_cold cool=0 | 45.81 | dB |
| psrr | cross_fs_cold cool=1 | 45.71 | dB |
| psrr | cross_fs_hot cool=0 | 45.01 | dB |
| psrr | cross_fs_hot cool=1 | 44.7 | dB |
| psrr | cross_ss_cold_high_supply cool=0 | 45.63 | dB |
| psrr | cross_ss_cold_high_supply cool=1 | 45.66 | dB |
| psrr_stretch | cross_ss_hot_res_low cool=0 | 46.14 | dB |
| psrr_stretch | cross_ss_hot_res_low cool=1 | 45.96 | dB |
| psrr_stretch | cross_ff_hot cool=0 | 44.22 | dB |
| psrr_stretch | cross_ff_hot cool=1 | 44.01 | dB |
| psrr_stretch | cross_ff_cold cool=0 | 45.15 | dB |
| psrr_stretch | cross_ff_cold cool=1 | 45.04 | dB |
| psrr_stretch | cross_sf_cold cool=0 | 47.35 | dB |
| psrr_stretch | cross_sf_cold cool=1 | 47.08 | dB |
| psrr_stretch | cross_sf_hot cool=0 | 45.18 | dB |
| psrr_stretch | cross_sf_hot cool=1 | 45.0 | dB |
| psrr_stretch | cross_fs_cold cool=0 | 45.81 | dB |
| psrr_stretch | cross_fs_cold cool=1 | 45.71 | dB |
| psrr_stretch | cross_fs_hot cool=0 | 45.01 | dB |
| psrr_stretch | cross_fs_hot cool=1 | 44.7 | dB |
| psrr_stretch | cross_ss_cold_high_supply cool=0 | 45.63 | dB |
| psrr_stretch | cross_ss_cold_high_supply cool=1 | 45.66 | dB |
| startup_peak | cross_ss_hot_res_low cool=0 | 0.11 | mV |
| startup_peak | cross_ss_hot_res_low cool=1 | 0.1 | mV |
| startup_peak | cross_ff_hot cool=0 | 0.24 | mV |
| startup_peak | cross_ff_hot cool=1 | 0.22 | mV |
| startup_peak | cross_ff_cold cool=0 | 0.71 | mV |
| startup_peak | cross_ff_cold cool=1 | 0.65 | mV |
| startup_peak | cross_sf_cold cool=0 | 0.12 | mV |
| startup_peak | cross_sf_cold cool=1 | 0.12 | mV |
| startup_peak | cross_sf_hot cool=0 | 0.11 | mV |
| startup_peak | cross_sf_hot cool=1 | 0.11 | mV |
| startup_peak | cross_fs_cold cool=0 | 0.18 | mV |
| startup_peak | cross_fs_cold cool=1 | 0.17 | mV |
| startup_peak | cross_fs_hot cool=0 | 0.31 | mV |
| startup_peak | cross_fs_hot cool=1 | 0.27 | mV |
| startup_peak | cross_ss_cold_high_supply cool=0 | 0.16 | mV |
| startup_peak | cross_ss_cold_high_supply cool=1 | 0.16 | mV |
| range_step_size | cross_ss_hot_res_low | -31.041 | mV |
| range_step_size | cross_ff_hot | -33.427 | mV |
| range_step_size | cross_ff_cold | -16.05 | mV |
| range_step_size | cross_sf_cold | -16.66 | mV |
| range_step_size | cross_sf_hot | -28.366 | mV |
| range_step_size | cross_fs_cold | -17.453 | mV |
| range_step_size | cross_fs_hot | -37.617 | mV |
| range_step_size | cross_ss_cold_high_supply | -18.45 | mV |
| psrr_100k | cross_ss_hot_res_low cool=0 | 8.5 | dB |
| psrr_100k | cross_ss_hot_res_low cool=1 | 8.12 | dB |
| psrr_100k | cross_ff_hot cool=0 | 6.78 | dB |
| psrr_100k | cross_ff_hot cool=1 | 6.36 | dB |
| psrr_100k | cross_ff_cold cool=0 | 8.08 | dB |
| psrr_100k | cross_ff_cold cool=1 | 7.69 | dB |
| psrr_100k | cross_sf_cold cool=0 | 8.95 | dB |
| psrr_100k | cross_sf_cold cool=1 | 8.57 | dB |
| psrr_100k | cross_sf_hot cool=0 | 7.62 | dB |
| psrr_100k | cross_sf_hot cool=1 | 7.21 | dB |
| psrr_100k | cross_fs_cold cool=0 | 8.94 | dB |
| psrr_100k | cross_fs_cold cool=1 | 8.54 | dB |
| psrr_100k | cross_fs_hot cool=0 | 7.48 | dB |
| psrr_100k | cross_fs_hot cool=1 | 7.07 | dB |
| psrr_100k | cross_ss_cold_high_supply cool=0 | 9.92 | dB |
| psrr_100k | cross_ss_cold_high_supply cool=1 | 9.56 | dB |
| psrr_min | cross_ss_hot_res_low cool=0 | -3.83 | dB |
| psrr_min | cross_ss_hot_res_low cool=1 | -3.39 | dB |
| psrr_min | cross_ff_hot cool=0 | -4.57 | dB |
| psrr_min | cross_ff_hot cool=1 | -4.14 | dB |
| psrr_min | cross_ff_cold cool=0 | -6.6 | dB |
| psrr_min | cross_ff_cold cool=1 | -5.89 | dB |
| psrr_min | cross_sf_cold cool=0 | -6.22 | dB |
| psrr_min | cross_sf_cold cool=1 | -5.52 | dB |
| psrr_min | cross_sf_hot cool=0 | -4.31 | dB |
| psrr_min | cross_sf_hot cool=1 | -3.82 | dB |
| psrr_min | cross_fs_cold cool=0 | -5.82 | dB |
| psrr_min | cross_fs_cold cool=1 | -5.18 | dB |
| psrr_min | cross_fs_hot cool=0 | -4.13 | dB |
| psrr_min | cross_fs_hot cool=1 | -3.8 | dB |
| psrr_min | cross_ss_cold_high_supply cool=0 | -5.5 | dB |
| psrr_min | cross_ss_cold_high_supply cool=1 | -4.86 | dB |
| tail12_margin | cross_ss_hot_res_low cool=0 | 0.1169 | V |
| tail12_margin | cross_ss_hot_res_low cool=1 | 0.1224 | V |
| tail12_margin | cross_ff_hot cool=0 | 0.1747 | V |
| tail12_margin | cross_ff_hot cool=1 | 0.1782 | V |
| tail12_margin | cross_ff_cold cool=0 | 0.3621 | V |
| tail12_margin | cross_ff_cold cool=1 | 0.3655 | V |
| tail12_margin | cross_sf_cold cool=0 | 0.3719 | V |
| tail12_margin | cross_sf_cold cool=1 | 0.3755 | V |
| tail12_margin | cross_sf_hot cool=0 | 0.1828 | V |
| tail12_margin | cross_sf_hot cool=1 | 0.1881 | V |
| tail12_margin | cross_fs_cold cool=0 | 0.3052 | V |
| tail12_margin | cross_fs_cold cool=1 | 0.3087 | V |
| tail12_margin | cross_fs_hot cool=0 | 0.1144 | V |
| tail12_margin | cross_fs_hot cool=1 | 0.1173 | V |
| tail12_margin | cross_ss_cold_high_supply cool=0 | 0.3105 | V |
| tail12_margin | cross_ss_cold_high_supply cool=1 | 0.3143 | V |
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
