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

## Rows

Each row's verdict over all the crossings, as signoff printed it.

- function_typical, missed on the schematic: 1.079998 V (at least 1.1, at most 1.3) at cross_ff_hot cool=1; 16 values from 1.08 to 1.1715, 2 outside
- function, met on the schematic: 1.079998 V (at least 1.05, at most 1.35) at cross_ff_hot cool=1; 16 values from 1.08 to 1.1715
- supply_current, met on the schematic: 39.827 uA (at most 40) at cross_ss_hot_res_low cool=0; 16 values from 25.56 to 39.827
- startup, met on the schematic: 1 (at least 1) at cross_ss_hot_res_low cool=0; 16 values from 1 to 1
- settle_powerup, met on the schematic: 43 us (at most 50) at cross_sf_hot cool=1; 16 values from 20.75 to 43
- settle_range, met on the schematic: 2.69 us (at most 50) at cross_ss_cold_high_supply; 8 values from 1.73 to 2.69
- startup_peak, met on the schematic: 0.71 mV (at most 100) at cross_ff_cold cool=0; 16 values from 0.1 to 0.71
- range_step_size, missed on the schematic: -37.617 mV (at least -35, at most -9) at cross_fs_hot; 8 values from -37.617 to -16.05, 1 outside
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
