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
| cross_ss_hot_res_low | cool=0 | 1.1715 | 40.089 | 0.2774 | 0.2155 | 0.8699 | 0.8699 | 0.6392 | 0.5664 | 0.3918 | 0.1169 | 0.055 |
| cross_ss_hot_res_low | cool=1 | 1.1404 | 39.314 | 0.2829 | 0.2155 | 0.8699 | 0.8699 | 0.6392 | 0.5664 | 0.3935 | 0.1224 | 0.055 |
| cross_ff_hot | cool=0 | 1.1135 | 34.998 | 0.3242 | 0.2638 | 1.0403 | 1.0412 | 0.6431 | 0.5705 | 0.5284 | 0.1748 | 0.1143 |
| cross_ff_hot | cool=1 | 1.0801 | 34.317 | 0.3277 | 0.2638 | 1.0404 | 1.0412 | 0.6431 | 0.5705 | 0.5295 | 0.1782 | 0.1143 |
| cross_ff_cold | cool=0 | 1.1185 | 26.278 | 0.4511 | 0.3982 | 0.8966 | 0.8967 | 0.8479 | 0.8009 | 0.3194 | 0.3621 | 0.3092 |
| cross_ff_cold | cool=1 | 1.1025 | 25.774 | 0.4545 | 0.3982 | 0.8966 | 0.8967 | 0.8479 | 0.8009 | 0.3204 | 0.3655 | 0.3092 |
| cross_sf_cold | cool=0 | 1.132 | 27.525 | 0.4638 | 0.3994 | 0.6878 | 0.6877 | 0.8442 | 0.7973 | 0.0943 | 0.3719 | 0.3075 |
| cross_sf_cold | cool=1 | 1.1154 | 26.993 | 0.4674 | 0.3994 | 0.6878 | 0.6877 | 0.8442 | 0.7973 | 0.0954 | 0.3755 | 0.3075 |
| cross_sf_hot | cool=0 | 1.1287 | 35.99 | 0.3359 | 0.2643 | 0.8381 | 0.8381 | 0.6382 | 0.5657 | 0.311 | 0.1828 | 0.1113 |
| cross_sf_hot | cool=1 | 1.1004 | 35.285 | 0.3412 | 0.2643 | 0.8381 | 0.8381 | 0.6382 | 0.5657 | 0.3125 | 0.1881 | 0.1113 |
| cross_fs_cold | cool=0 | 1.1329 | 28.153 | 0.3966 | 0.352 | 0.941 | 0.941 | 0.8483 | 0.8013 | 0.4147 | 0.3052 | 0.2606 |
| cross_fs_cold | cool=1 | 1.1155 | 27.619 | 0.4001 | 0.352 | 0.941 | 0.941 | 0.8483 | 0.8013 | 0.4157 | 0.3087 | 0.2606 |
| cross_fs_hot | cool=0 | 1.1362 | 37.087 | 0.2678 | 0.2156 | 1.0799 | 1.0825 | 0.6422 | 0.5695 | 0.6197 | 0.1144 | 0.0622 |
| cross_fs_hot | cool=1 | 1.0985 | 36.375 | 0.2708 | 0.2156 | 1.0805 | 1.0825 | 0.6422 | 0.5695 | 0.621 | 0.1173 | 0.0622 |
| cross_ss_cold_high_supply | cool=0 | 1.1604 | 32.089 | 0.4076 | 0.3549 | 1.082 | 1.082 | 0.8467 | 0.7996 | 0.5366 | 0.3105 | 0.2577 |
| cross_ss_cold_high_supply | cool=1 | 1.1419 | 31.486 | 0.4114 | 0.3549 | 1.082 | 1.082 | 0.8467 | 0.7996 | 0.5378 | 0.3143 | 0.2577 |

## startup

| Crossing | Parameters | started | settle_us | peak_mv | residual_pct |
|---|---|---|---|---|---|
| cross_ss_hot_res_low | cool=0 | 1 | 36.89 | 0.11 | 0.001071 |
| cross_ss_hot_res_low | cool=1 | 1 | 36.97 | 0.11 | 0.001071 |
| cross_ff_hot | cool=0 | 1 | 37.45 | 22.98 | 0.002148 |
| cross_ff_hot | cool=1 | 1 | 37.5 | 22.61 | 0.002148 |
| cross_ff_cold | cool=0 | 1 | 34 | 41.8 | 0.000295 |
| cross_ff_cold | cool=1 | 1 | 34.11 | 41.97 | 0.000295 |
| cross_sf_cold | cool=0 | 1 | 38.53 | 25.04 | 0.000292 |
| cross_sf_cold | cool=1 | 1 | 38.62 | 24.98 | 0.000292 |
| cross_sf_hot | cool=0 | 1 | 38.72 | 0.27 | 0.002727 |
| cross_sf_hot | cool=1 | 1 | 38.38 | 0.3 | 0.002727 |
| cross_fs_cold | cool=0 | 1 | 28.47 | 43.27 | 0.000244 |
| cross_fs_cold | cool=1 | 1 | 28.56 | 43.82 | 0.000244 |
| cross_fs_hot | cool=0 | 1 | 31.85 | 27.75 | 0.000978 |
| cross_fs_hot | cool=1 | 1 | 31.74 | 27.09 | 0.000978 |
| cross_ss_cold_high_supply | cool=0 | 1 | 24.16 | 39.52 | 0.00031 |
| cross_ss_cold_high_supply | cool=1 | 1 | 24.21 | 39.08 | 0.000309 |

## range_step

| Crossing | Parameters | settle_us | step_mv | settle_cooled_us | settle_ambient_us |
|---|---|---|---|---|---|
| cross_ss_hot_res_low |  | 3.9 | -31.043 | 3.74 | 3.9 |
| cross_ff_hot |  | 5.59 | -33.428 | 5.59 | 5.54 |
| cross_ff_cold |  | 4.12 | -16.051 | 3.87 | 4.12 |
| cross_sf_cold |  | 3.85 | -16.661 | 3.61 | 3.85 |
| cross_sf_hot |  | 4.6 | -28.368 | 4.45 | 4.6 |
| cross_fs_cold |  | 3.85 | -17.454 | 3.61 | 3.85 |
| cross_fs_hot |  | 5.25 | -37.633 | 5.25 | 5.21 |
| cross_ss_cold_high_supply |  | 3.61 | -18.451 | 3.42 | 3.61 |

## loop

| Crossing | Parameters | pm_deg | ugf_khz |
|---|---|---|---|
| cross_ss_hot_res_low | cload=1p cool=0 | 92.04 | 671.68 |
| cross_ss_hot_res_low | cload=1p cool=1 | 92.56 | 641.76 |
| cross_ss_hot_res_low | cload=5p cool=0 | 80.5 | 669.98 |
| cross_ss_hot_res_low | cload=5p cool=1 | 81.61 | 641.15 |
| cross_ff_hot | cload=1p cool=0 | 93.56 | 472.09 |
| cross_ff_hot | cload=1p cool=1 | 94.08 | 457.14 |
| cross_ff_hot | cload=5p cool=0 | 81.75 | 470.84 |
| cross_ff_hot | cload=5p cool=1 | 82.68 | 456.44 |
| cross_ff_cold | cload=1p cool=0 | 95.13 | 657.19 |
| cross_ff_cold | cload=1p cool=1 | 95.68 | 621.44 |
| cross_ff_cold | cload=5p cool=0 | 78.81 | 635.3 |
| cross_ff_cold | cload=5p cool=1 | 80.19 | 604.16 |
| cross_sf_cold | cload=1p cool=0 | 89.02 | 661.54 |
| cross_sf_cold | cload=1p cool=1 | 89.5 | 630.48 |
| cross_sf_cold | cload=5p cool=0 | 75.45 | 650.49 |
| cross_sf_cold | cload=5p cool=1 | 76.57 | 621.56 |
| cross_sf_hot | cload=1p cool=0 | 91.35 | 569.94 |
| cross_sf_hot | cload=1p cool=1 | 91.72 | 542.29 |
| cross_sf_hot | cload=5p cool=0 | 79.49 | 567.94 |
| cross_sf_hot | cload=5p cool=1 | 80.49 | 541.24 |
| cross_fs_cold | cload=1p cool=0 | 98.63 | 818.51 |
| cross_fs_cold | cload=1p cool=1 | 99.32 | 766.31 |
| cross_fs_cold | cload=5p cool=0 | 81.64 | 784.86 |
| cross_fs_cold | cload=5p cool=1 | 83.29 | 740.97 |
| cross_fs_hot | cload=1p cool=0 | 90.54 | 418.62 |
| cross_fs_hot | cload=1p cool=1 | 92.12 | 428.52 |
| cross_fs_hot | cload=5p cool=0 | 81.78 | 419.25 |
| cross_fs_hot | cload=5p cool=1 | 83.12 | 429.33 |
| cross_ss_cold_high_supply | cload=1p cool=0 | 93.23 | 842.78 |
| cross_ss_cold_high_supply | cload=1p cool=1 | 93.61 | 797.9 |
| cross_ss_cold_high_supply | cload=5p cool=0 | 79.52 | 829.03 |
| cross_ss_cold_high_supply | cload=5p cool=1 | 80.65 | 787.28 |

## psrr

| Crossing | Parameters | psrr_1k_db | psrr_100k_db | psrr_min_db | psrr_min_khz |
|---|---|---|---|---|---|
| cross_ss_hot_res_low | cool=0 | 54.94 | 25.09 | 7.51 | 2818.4 |
| cross_ss_hot_res_low | cool=1 | 55.28 | 25.29 | 8.58 | 2818.4 |
| cross_ff_hot | cool=0 | 51.39 | 27.37 | 10.36 | 1584.9 |
| cross_ff_hot | cool=1 | 51.66 | 28.69 | 11.45 | 1584.9 |
| cross_ff_cold | cool=0 | 50.61 | 26.79 | 9.93 | 1584.9 |
| cross_ff_cold | cool=1 | 50.91 | 27.58 | 11.07 | 1584.9 |
| cross_sf_cold | cool=0 | 65.19 | 24.88 | 10.27 | 1778.3 |
| cross_sf_cold | cool=1 | 64.69 | 25.12 | 11.43 | 1778.3 |
| cross_sf_hot | cool=0 | 53.72 | 25.34 | 9.7 | 1778.3 |
| cross_sf_hot | cool=1 | 54.08 | 26.05 | 10.87 | 1778.3 |
| cross_fs_cold | cool=0 | 50.96 | 26.76 | 8.28 | 2511.9 |
| cross_fs_cold | cool=1 | 51.24 | 27.15 | 9.29 | 2511.9 |
| cross_fs_hot | cool=0 | 53.02 | 27.37 | 9.78 | 2238.7 |
| cross_fs_hot | cool=1 | 52.63 | 27.73 | 10.23 | 2238.7 |
| cross_ss_cold_high_supply | cool=0 | 48.63 | 26.63 | 9.07 | 2818.4 |
| cross_ss_cold_high_supply | cool=1 | 48.97 | 26.73 | 10.17 | 2818.4 |

## Rows

Each row's verdict over all the crossings, as signoff printed it.

- function_typical, missed on the schematic: 1.080074 V (at least 1.1, at most 1.3) at cross_ff_hot cool=1; 16 values from 1.0801 to 1.1715, 2 outside
- function, met on the schematic: 1.080074 V (at least 1.05, at most 1.35) at cross_ff_hot cool=1; 16 values from 1.0801 to 1.1715
- supply_current, missed on the schematic: 40.089 uA (at most 40) at cross_ss_hot_res_low cool=0; 16 values from 25.774 to 40.089, 1 outside
- startup, met on the schematic: 1 (at least 1) at cross_ss_hot_res_low cool=0; 16 values from 1 to 1
- settle_powerup, met on the schematic: 38.72 us (at most 50) at cross_sf_hot cool=0; 16 values from 24.16 to 38.72
- settle_range, met on the schematic: 5.59 us (at most 50) at cross_ff_hot; 8 values from 3.61 to 5.59
- stability, met on the schematic: 75.45 deg (at least 45) at cross_sf_cold cload=5p cool=0; 32 values from 75.45 to 99.32
- psrr, met on the schematic: 48.63 dB (at least 40) at cross_ss_cold_high_supply cool=0; 16 values from 48.63 to 65.19
- psrr_stretch, missed on the schematic: 48.63 dB (at least 50) at cross_ss_cold_high_supply cool=0; 16 values from 48.63 to 65.19, 2 outside
- startup_peak, met on the schematic: 43.82 mV (at most 100) at cross_fs_cold cool=1; 16 values from 0.11 to 43.82
- range_step_size, missed on the schematic: -37.633 mV (at least -35, at most -9) at cross_fs_hot; 8 values from -37.633 to -16.051, 1 outside
- psrr_100k, met on the schematic: 24.88 dB (at least 20) at cross_sf_cold cool=0; 16 values from 24.88 to 28.69
- psrr_min, met on the schematic: 7.51 dB (at least 6) at cross_ss_hot_res_low cool=0; 16 values from 7.51 to 11.45
- tail12_margin, met on the schematic: 0.1144 V (at least 0.05) at cross_fs_hot cool=0; 16 values from 0.1144 to 0.3755
- tail34_margin, met on the schematic: 0.055 V (at least 0.05) at cross_ss_hot_res_low cool=0; 16 values from 0.055 to 0.3092

## Values

| Row | Where | Value | Unit |
|---|---|---|---|
| function_typical | cross_ss_hot_res_low cool=0 | 1.171491 | V |
| function_typical | cross_ss_hot_res_low cool=1 | 1.140448 | V |
| function_typical | cross_ff_hot cool=0 | 1.113502 | V |
| function_typical | cross_ff_hot cool=1 | 1.080074 | V |
| function_typical | cross_ff_cold cool=0 | 1.118526 | V |
| function_typical | cross_ff_cold cool=1 | 1.102475 | V |
| function_typical | cross_sf_cold cool=0 | 1.132012 | V |
| function_typical | cross_sf_cold cool=1 | 1.115351 | V |
| function_typical | cross_sf_hot cool=0 | 1.128722 | V |
| function_typical | cross_sf_hot cool=1 | 1.100354 | V |
| function_typical | cross_fs_cold cool=0 | 1.132945 | V |
| function_typical | cross_fs_cold cool=1 | 1.115491 | V |
| function_typical | cross_fs_hot cool=0 | 1.136173 | V |
| function_typical | cross_fs_hot cool=1 | 1.09854 | V |
| function_typical | cross_ss_cold_high_supply cool=0 | 1.160398 | V |
| function_typical | cross_ss_cold_high_supply cool=1 | 1.141947 | V |
| function | cross_ss_hot_res_low cool=0 | 1.171491 | V |
| function | cross_ss_hot_res_low cool=1 | 1.140448 | V |
| function | cross_ff_hot cool=0 | 1.113502 | V |
| function | cross_ff_hot cool=1 | 1.080074 | V |
| function | cross_ff_cold cool=0 | 1.118526 | V |
| function | cross_ff_cold cool=1 | 1.102475 | V |
| function | cross_sf_cold cool=0 | 1.132012 | V |
| function | cross_sf_cold cool=1 | 1.115351 | V |
| function | cross_sf_hot cool=0 | 1.128722 | V |
| function | cross_sf_hot cool=1 | 1.100354 | V |
| function | cross_fs_cold cool=0 | 1.132945 | V |
| function | cross_fs_cold cool=1 | 1.115491 | V |
| function | cross_fs_hot cool=0 | 1.136173 | V |
| function | cross_fs_hot cool=1 | 1.09854 | V |
| function | cross_ss_cold_high_supply cool=0 | 1.160398 | V |
| function | cross_ss_cold_high_supply cool=1 | 1.141947 | V |
| supply_current | cross_ss_hot_res_low cool=0 | 40.089 | uA |
| supply_current | cross_ss_hot_res_low cool=1 | 39.314 | uA |
| supply_current | cross_ff_hot cool=0 | 34.998 | uA |
| supply_current | cross_ff_hot cool=1 | 34.317 | uA |
| supply_current | cross_ff_cold cool=0 | 26.278 | uA |
| supply_current | cross_ff_cold cool=1 | 25.774 | uA |
| supply_current | cross_sf_cold cool=0 | 27.525 | uA |
| supply_current | cross_sf_cold cool=1 | 26.993 | uA |
| supply_current | cross_sf_hot cool=0 | 35.99 | uA |
| supply_current | cross_sf_hot cool=1 | 35.285 | uA |
| supply_current | cross_fs_cold cool=0 | 28.153 | uA |
| supply_current | cross_fs_cold cool=1 | 27.619 | uA |
| supply_current | cross_fs_hot cool=0 | 37.087 | uA |
| supply_current | cross_fs_hot cool=1 | 36.375 | uA |
| supply_current | cross_ss_cold_high_supply cool=0 | 32.089 | uA |
| supply_current | cross_ss_cold_high_supply cool=1 | 31.486 | uA |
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
| settle_powerup | cross_ss_hot_res_low cool=0 | 36.89 | us |
| settle_powerup | cross_ss_hot_res_low cool=1 | 36.97 | us |
| settle_powerup | cross_ff_hot cool=0 | 37.45 | us |
| settle_powerup | cross_ff_hot cool=1 | 37.5 | us |
| settle_powerup | cross_ff_cold cool=0 | 34.0 | us |
| settle_powerup | cross_ff_cold cool=1 | 34.11 | us |
| settle_powerup | cross_sf_cold cool=0 | 38.53 | us |
| settle_powerup | cross_sf_cold cool=1 | 38.62 | us |
| settle_powerup | cross_sf_hot cool=0 | 38.72 | us |
| settle_powerup | cross_sf_hot cool=1 | 38.38 | us |
| settle_powerup | cross_fs_cold cool=0 | 28.47 | us |
| settle_powerup | cross_fs_cold cool=1 | 28.56 | us |
| settle_powerup | cross_fs_hot cool=0 | 31.85 | us |
| settle_powerup | cross_fs_hot cool=1 | 31.74 | us |
| settle_powerup | cross_ss_cold_high_supply cool=0 | 24.16 | us |
| settle_powerup | cross_ss_cold_high_supply cool=1 | 24.21 | us |
| settle_range | cross_ss_hot_res_low | 3.9 | us |
| settle_range | cross_ff_hot | 5.59 | us |
| settle_range | cross_ff_cold | 4.12 | us |
| settle_range | cross_sf_cold | 3.85 | us |
| settle_range | cross_sf_hot | 4.6 | us |
| settle_range | cross_fs_cold | 3.85 | us |
| settle_range | cross_fs_hot | 5.25 | us |
| settle_range | cross_ss_cold_high_supply | 3.61 | us |
| stability | cross_ss_hot_res_low cload=1p cool=0 | 92.04 | deg |
| stability | cross_ss_hot_res_low cload=1p cool=1 | 92.56 | deg |
| stability | cross_ss_hot_res_low cload=5p cool=0 | 80.5 | deg |
| stability | cross_ss_hot_res_low cload=5p cool=1 | 81.61 | deg |
| stability | cross_ff_hot cload=1p cool=0 | 93.56 | deg |
| stability | cross_ff_hot cload=1p cool=1 | 94.08 | deg |
| stability | cross_ff_hot cload=5p cool=0 | 81.75 | deg |
| stability | cross_ff_hot cload=5p cool=1 | 82.68 | deg |
| stability | cross_ff_cold cload=1p cool=0 | 95.13 | deg |
| stability | cross_ff_cold cload=1p cool=1 | 95.68 | deg |
| stability | cross_ff_cold cload=5p cool=0 | 78.81 | deg |
| stability | cross_ff_cold cload=5p cool=1 | 80.19 | deg |
| stability | cross_sf_cold cload=1p cool=0 | 89.02 | deg |
| stability | cross_sf_cold cload=1p cool=1 | 89.5 | deg |
| stability | cross_sf_cold cload=5p cool=0 | 75.45 | deg |
| stability | cross_sf_cold cload=5p cool=1 | 76.57 | deg |
| stability | cross_sf_hot cload=1p cool=0 | 91.35 | deg |
| stability | cross_sf_hot cload=1p cool=1 | 91.72 | deg |
| stability | cross_sf_hot cload=5p cool=0 | 79.49 | deg |
| stability | cross_sf_hot cload=5p cool=1 | 80.49 | deg |
| stability | cross_fs_cold cload=1p cool=0 | 98.63 | deg |
| stability | cross_fs_cold cload=1p cool=1 | 99.32 | deg |
| stability | cross_fs_cold cload=5p cool=0 | 81.64 | deg |
| stability | cross_fs_cold cload=5p cool=1 | 83.29 | deg |
| stability | cross_fs_hot cload=1p cool=0 | 90.54 | deg |
| stability | cross_fs_hot cload=1p cool=1 | 92.12 | deg |
| stability | cross_fs_hot cload=5p cool=0 | 81.78 | deg |
| stability | cross_fs_hot cload=5p cool=1 | 83.12 | deg |
| stability | cross_ss_cold_high_supply cload=1p cool=0 | 93.23 | deg |
| stability | cross_ss_cold_high_supply cload=1p cool=1 | 93.61 | deg |
| stability | cross_ss_cold_high_supply cload=5p cool=0 | 79.52 | deg |
| stability | cross_ss_cold_high_supply cload=5p cool=1 | 80.65 | deg |
| psrr | cross_ss_hot_res_low cool=0 | 54.94 | dB |
| psrr | cross_ss_hot_res_low cool=1 | 55.28 | dB |
| psrr | cross_ff_hot cool=0 | 51.39 | dB |
| psrr | cross_ff_hot cool=1 | 51.66 | dB |
| psrr | cross_ff_cold cool=0 | 50.61 | dB |
| psrr | cross_ff_cold cool=1 | 50.91 | dB |
| psrr | cross_sf_cold cool=0 | 65.19 | dB |
| psrr | cross_sf_cold cool=1 | 64.69 | dB |
| psrr | cross_sf_hot cool=0 | 53.72 | dB |
| psrr | cross_sf_hot cool=1 | 54.08 | dB |
| psrr | cross_fs_cold cool=0 | 50.96 | dB |
| psrr | cross_fs_cold cool=1 | 51.24 | dB |
| psrr | cross_fs_hot cool=0 | 53.02 | dB |
| psrr | cross_fs_hot cool=1 | 52.63 | dB |
| psrr | cross_ss_cold_high_supply cool=0 | 48.63 | dB |
| psrr | cross_ss_cold_high_supply cool=1 | 48.97 | dB |
| psrr_stretch | cross_ss_hot_res_low cool=0 | 54.94 | dB |
| psrr_stretch | cross_ss_hot_res_low cool=1 | 55.28 | dB |
| psrr_stretch | cross_ff_hot cool=0 | 51.39 | dB |
| psrr_stretch | cross_ff_hot cool=1 | 51.66 | dB |
| psrr_stretch | cross_ff_cold cool=0 | 50.61 | dB |
| psrr_stretch | cross_ff_cold cool=1 | 50.91 | dB |
| psrr_stretch | cross_sf_cold cool=0 | 65.19 | dB |
| psrr_stretch | cross_sf_cold cool=1 | 64.69 | dB |
| psrr_stretch | cross_sf_hot cool=0 | 53.72 | dB |
| psrr_stretch | cross_sf_hot cool=1 | 54.08 | dB |
| psrr_stretch | cross_fs_cold cool=0 | 50.96 | dB |
| psrr_stretch | cross_fs_cold cool=1 | 51.24 | dB |
| psrr_stretch | cross_fs_hot cool=0 | 53.02 | dB |
| psrr_stretch | cross_fs_hot cool=1 | 52.63 | dB |
| psrr_stretch | cross_ss_cold_high_supply cool=0 | 48.63 | dB |
| psrr_stretch | cross_ss_cold_high_supply cool=1 | 48.97 | dB |
| startup_peak | cross_ss_hot_res_low cool=0 | 0.11 | mV |
| startup_peak | cross_ss_hot_res_low cool=1 | 0.11 | mV |
| startup_peak | cross_ff_hot cool=0 | 22.98 | mV |
| startup_peak | cross_ff_hot cool=1 | 22.61 | mV |
| startup_peak | cross_ff_cold cool=0 | 41.8 | mV |
| startup_peak | cross_ff_cold cool=1 | 41.97 | mV |
| startup_peak | cross_sf_cold cool=0 | 25.04 | mV |
| startup_peak | cross_sf_cold cool=1 | 24.98 | mV |
| startup_peak | cross_sf_hot cool=0 | 0.27 | mV |
| startup_peak | cross_sf_hot cool=1 | 0.3 | mV |
| startup_peak | cross_fs_cold cool=0 | 43.27 | mV |
| startup_peak | cross_fs_cold cool=1 | 43.82 | mV |
| startup_peak | cross_fs_hot cool=0 | 27.75 | mV |
| startup_peak | cross_fs_hot cool=1 | 27.09 | mV |
| startup_peak | cross_ss_cold_high_supply cool=0 | 39.52 | mV |
| startup_peak | cross_ss_cold_high_supply cool=1 | 39.08 | mV |
| range_step_size | cross_ss_hot_res_low | -31.043 | mV |
| range_step_size | cross_ff_hot | -33.428 | mV |
| range_step_size | cross_ff_cold | -16.051 | mV |
| range_step_size | cross_sf_cold | -16.661 | mV |
| range_step_size | cross_sf_hot | -28.368 | mV |
| range_step_size | cross_fs_cold | -17.454 | mV |
| range_step_size | cross_fs_hot | -37.633 | mV |
| range_step_size | cross_ss_cold_high_supply | -18.451 | mV |
| psrr_100k | cross_ss_hot_res_low cool=0 | 25.09 | dB |
| psrr_100k | cross_ss_hot_res_low cool=1 | 25.29 | dB |
| psrr_100k | cross_ff_hot cool=0 | 27.37 | dB |
| psrr_100k | cross_ff_hot cool=1 | 28.69 | dB |
| psrr_100k | cross_ff_cold cool=0 | 26.79 | dB |
| psrr_100k | cross_ff_cold cool=1 | 27.58 | dB |
| psrr_100k | cross_sf_cold cool=0 | 24.88 | dB |
| psrr_100k | cross_sf_cold cool=1 | 25.12 | dB |
| psrr_100k | cross_sf_hot cool=0 | 25.34 | dB |
| psrr_100k | cross_sf_hot cool=1 | 26.05 | dB |
| psrr_100k | cross_fs_cold cool=0 | 26.76 | dB |
| psrr_100k | cross_fs_cold cool=1 | 27.15 | dB |
| psrr_100k | cross_fs_hot cool=0 | 27.37 | dB |
| psrr_100k | cross_fs_hot cool=1 | 27.73 | dB |
| psrr_100k | cross_ss_cold_high_supply cool=0 | 26.63 | dB |
| psrr_100k | cross_ss_cold_high_supply cool=1 | 26.73 | dB |
| psrr_min | cross_ss_hot_res_low cool=0 | 7.51 | dB |
| psrr_min | cross_ss_hot_res_low cool=1 | 8.58 | dB |
| psrr_min | cross_ff_hot cool=0 | 10.36 | dB |
| psrr_min | cross_ff_hot cool=1 | 11.45 | dB |
| psrr_min | cross_ff_cold cool=0 | 9.93 | dB |
| psrr_min | cross_ff_cold cool=1 | 11.07 | dB |
| psrr_min | cross_sf_cold cool=0 | 10.27 | dB |
| psrr_min | cross_sf_cold cool=1 | 11.43 | dB |
| psrr_min | cross_sf_hot cool=0 | 9.7 | dB |
| psrr_min | cross_sf_hot cool=1 | 10.87 | dB |
| psrr_min | cross_fs_cold cool=0 | 8.28 | dB |
| psrr_min | cross_fs_cold cool=1 | 9.29 | dB |
| psrr_min | cross_fs_hot cool=0 | 9.78 | dB |
| psrr_min | cross_fs_hot cool=1 | 10.23 | dB |
| psrr_min | cross_ss_cold_high_supply cool=0 | 9.07 | dB |
| psrr_min | cross_ss_cold_high_supply cool=1 | 10.17 | dB |
| tail12_margin | cross_ss_hot_res_low cool=0 | 0.1169 | V |
| tail12_margin | cross_ss_hot_res_low cool=1 | 0.1224 | V |
| tail12_margin | cross_ff_hot cool=0 | 0.1748 | V |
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
