# LOGBIR long records from the model

Written by `model/records.py` (`make records`) on 2026-12-25 at commit 1673cbf. Do not edit it by hand.
Every figure below comes from that one run.

## Commands

The run made these simulations, each on the netlists that signoff/logbir.toml names, with the core drawn and extracted.

| Command | Exit |
|---|---|
| `signoff sim signoff/logbir.toml model --corner tt,slow_cold,fast_hot,slow_hot -j 3 --out build/records/model` | 0 |
| `signoff sim signoff/logbir.toml slope_mismatch mismatch --corner tt -j 3 --out build/records/mismatch` | 0 |

It then compiled the model with its records bench in Icarus Verilog (`iverilog -g2012 model/logbir_model.sv model/logbir_records_tb.sv`) and ran it with `vvp` once for every code and once for the dies, at each corner that has a parameter file.

## Parameter files

The model bench printed its largest difference from the transistors and the codes that its own trim procedure chose without mismatch. The records bench's codes come from the same parameter file, and the two should agree.

| Corner | Model bench | Model against transistors (mV) | Codes, model bench (cooled, ambient) | Codes, records bench (cooled, ambient) | Parameter file |
|---|---|---|---|---|---|
| tt | figures | 0.11 | 16, 17 | 16, 17 | build/records/model/spec/model/tt/model_parameters.txt |
| slow_cold | figures | 0.1024 | 4, 7 | 4, 7 | build/records/model/spec/model/slow_cold/model_parameters.txt |
| fast_hot | figures | 0.1188 | 28, 27 | 28, 27 | build/records/model/spec/model/fast_hot/model_parameters.txt |
| slow_hot | figures | 0.1041 | 9, 10 | 9, 10 | build/records/model/spec/model/slow_hot/model_parameters.txt |

## Mismatch

signoff keeps only each sampled row's statistic in `spec/values.csv`. Each sample's own figure is in its run folder, `spec/slope_mismatch/tt_sample_N/command.log` (slope_uvk) and `spec/mismatch/tt_temp_-40_vdd_1.62_sample_N/post.log` (vref) under build/records/mismatch. The sigmas below are sample sigmas of those 40 figures, and each equals the statistic of its row (`slope_mismatch`, `spread`) in `spec/values.csv` to a part in a million.

Sample N of both benches runs with ngspice seed N, so each pair of figures comes from one draw of the devices, and the samples also give the correlation of the slope with Vref. In the model the slope moves only with pair_offset (by a per volt) and Vref moves with both (by b per volt of pair_offset and 1 per volt of output_offset). The run takes a and b from the model at tt as central differences of 1 mV, and maps the samples' covariance of slope and Vref back through [[a, 0], [b, 1]] to the covariance of the two offsets. The dies then carry the measured slope sigma, Vref sigma/mean and correlation at tt. Independent offsets cannot do this here, because a pair offset that gives the slope sigma alone moves Vref by 8.879 mV rms, more than the 3.512 mV rms measured, so the output offset leans against it.

| Figure | Transistors | Model, 1,000 dies | Unit |
|---|---|---|---|
| untrimmed ambient-centre slope sigma, code 16 | 6.521 | 6.561 | uV/K |
| untrimmed Vref sigma/mean at -40 C, 1.62 V, cooled, code 16 | 0.003124 | 0.003060 | |
| mean Vref there | 1.124425 | 1.123898 | V |
| correlation of slope and Vref | +0.644 | +0.652 | |

| Model sensitivity or sigma | Value | Unit |
|---|---|---|
| a, slope per pair offset | 2.3122 | uV/K per mV |
| b, Vref per pair offset | 3.1480 | mV per mV |
| sigma of pair_offset | 2.8205 | mV |
| sigma of output_offset | 7.1434 | mV |
| correlation of the two offsets | -0.927 | |

The dies are drawn with numpy's default generator from seed 20261224, the same 1,000 dies at every corner.

## Trimmed dies

Each die is trimmed by the trim procedure of the model bench at the corner's supply: an MSB-first search on the chord slope over the centre plus and minus 2 C, less a target of 0 uV/K (cooled) or +18 uV/K (ambient), then the nearer of the two bracketing codes. The slope is the largest |dVref/dT| between neighbouring points 0.5 C apart within the centre plus and minus 2 C, and the box is Vref max minus min over the range in 1 C steps. The limits are 60 uV/K and 4 mV from the specification and 3.5 mV from the project's design rows.

| Corner | Range | Slope within 60 uV/K (%) | Box within 4 mV (%) | Box within 3.5 mV (%) | Both limits (%) | Median slope (uV/K) | Worst slope (uV/K, die) | Median box (mV) | Worst box (mV, die) | Codes | Dies at code 0 or 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | cooled | 100.0 | 100.0 | 100.0 | 100.0 | 2.25 | 4.41 (die 172) | 0.173 | 0.330 (die 375) | 12 to 20, median 16 | 0 |
| tt | ambient | 100.0 | 100.0 | 100.0 | 100.0 | 23.34 | 27.55 (die 112) | 2.979 | 3.356 (die 88) | 15 to 20, median 17 | 0 |
| slow_cold | cooled | 100.0 | 100.0 | 100.0 | 100.0 | 1.99 | 4.39 (die 608) | 0.176 | 0.326 (die 461) | 0 to 10, median 4 | 15 |
| slow_cold | ambient | 100.0 | 100.0 | 100.0 | 100.0 | 23.48 | 27.50 (die 218) | 2.892 | 3.296 (die 15) | 4 to 10, median 7 | 0 |
| fast_hot | cooled | 100.0 | 100.0 | 100.0 | 100.0 | 2.77 | 9.94 (die 608) | 0.181 | 0.536 (die 608) | 25 to 31, median 28 | 16 |
| fast_hot | ambient | 100.0 | 100.0 | 100.0 | 100.0 | 23.54 | 27.95 (die 589) | 3.110 | 3.420 (die 440) | 26 to 30, median 27 | 0 |
| slow_hot | cooled | 100.0 | 100.0 | 100.0 | 100.0 | 2.17 | 4.14 (die 193) | 0.176 | 0.324 (die 735) | 4 to 13, median 9 | 0 |
| slow_hot | ambient | 100.0 | 100.0 | 100.0 | 100.0 | 23.34 | 27.32 (die 525) | 2.760 | 3.040 (die 475) | 8 to 13, median 10 | 0 |

### Trimmed codes

How many dies trim to each code.

| Corner | Range | Dies by code |
|---|---|---|
| tt | cooled | 12: 15, 13: 54, 14: 167, 15: 222, 16: 241, 17: 217, 18: 69, 19: 12, 20: 3 |
| tt | ambient | 15: 18, 16: 244, 17: 427, 18: 285, 19: 25, 20: 1 |
| slow_cold | cooled | 0: 15, 1: 36, 2: 105, 3: 183, 4: 210, 5: 208, 6: 164, 7: 63, 8: 12, 9: 3, 10: 1 |
| slow_cold | ambient | 4: 9, 5: 93, 6: 320, 7: 386, 8: 173, 9: 18, 10: 1 |
| fast_hot | cooled | 25: 10, 26: 59, 27: 234, 28: 287, 29: 279, 30: 115, 31: 16 |
| fast_hot | ambient | 26: 82, 27: 484, 28: 406, 29: 27, 30: 1 |
| slow_hot | cooled | 4: 5, 5: 15, 6: 71, 7: 163, 8: 204, 9: 228, 10: 214, 11: 83, 12: 14, 13: 3 |
| slow_hot | ambient | 8: 15, 9: 175, 10: 400, 11: 347, 12: 59, 13: 4 |

### Misses

No die misses the specification's limits or the 3.5 mV design rows at any corner run.

## Vref at every code

Vref at the range's centre and the chord slope over the centre plus and minus 2 C, from the model without mismatch at each corner's supply. The plot `model/record_codes.png` shows every curve.

### Cooled range, -40 to 0 C

| Code | tt Vref (V) | tt slope (uV/K) | slow_cold Vref (V) | slow_cold slope (uV/K) | fast_hot Vref (V) | fast_hot slope (uV/K) | slow_hot Vref (V) | slow_hot slope (uV/K) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.09706 | -102.19 | 1.12479 | -27.22 | 1.06720 | -193.98 | 1.11769 | -55.50 |
| 1 | 1.09858 | -96.11 | 1.12631 | -21.09 | 1.06869 | -188.01 | 1.11922 | -49.37 |
| 2 | 1.10011 | -89.99 | 1.12785 | -14.91 | 1.07020 | -181.98 | 1.12076 | -43.19 |
| 3 | 1.10165 | -83.80 | 1.12941 | -8.67 | 1.07172 | -175.89 | 1.12232 | -36.95 |
| 4 | 1.10322 | -77.57 | 1.13098 | -2.37 | 1.07326 | -169.75 | 1.12389 | -30.66 |
| 5 | 1.10479 | -71.27 | 1.13256 | +3.98 | 1.07482 | -163.56 | 1.12548 | -24.31 |
| 6 | 1.10639 | -64.92 | 1.13416 | +10.39 | 1.07639 | -157.30 | 1.12708 | -17.90 |
| 7 | 1.10800 | -58.52 | 1.13578 | +16.85 | 1.07798 | -150.99 | 1.12870 | -11.44 |
| 8 | 1.10963 | -52.05 | 1.13741 | +23.38 | 1.07959 | -144.61 | 1.13033 | -4.91 |
| 9 | 1.11127 | -45.52 | 1.13906 | +29.96 | 1.08121 | -138.18 | 1.13198 | +1.67 |
| 10 | 1.11293 | -38.93 | 1.14073 | +36.60 | 1.08285 | -131.68 | 1.13365 | +8.32 |
| 11 | 1.11461 | -32.28 | 1.14241 | +43.31 | 1.08451 | -125.11 | 1.13533 | +15.03 |
| 12 | 1.11631 | -25.57 | 1.14411 | +50.08 | 1.08620 | -118.48 | 1.13703 | +21.81 |
| 13 | 1.11803 | -18.79 | 1.14583 | +56.91 | 1.08790 | -111.79 | 1.13875 | +28.65 |
| 14 | 1.11977 | -11.95 | 1.14757 | +63.81 | 1.08962 | -105.02 | 1.14049 | +35.55 |
| 15 | 1.12152 | -5.04 | 1.14933 | +70.78 | 1.09136 | -98.19 | 1.14225 | +42.53 |
| 16 | 1.12330 | +1.95 | 1.15110 | +77.81 | 1.09312 | -91.28 | 1.14403 | +49.57 |
| 17 | 1.12510 | +9.00 | 1.15290 | +84.92 | 1.09491 | -84.30 | 1.14582 | +56.69 |
| 18 | 1.12692 | +16.12 | 1.15471 | +92.09 | 1.09671 | -77.25 | 1.14764 | +63.87 |
| 19 | 1.12876 | +23.31 | 1.15655 | +99.34 | 1.09854 | -70.12 | 1.14948 | +71.13 |
| 20 | 1.13062 | +30.59 | 1.15841 | +106.66 | 1.10039 | -62.91 | 1.15134 | +78.47 |
| 21 | 1.13251 | +37.93 | 1.16028 | +114.05 | 1.10227 | -55.62 | 1.15322 | +85.87 |
| 22 | 1.13442 | +45.36 | 1.16219 | +121.53 | 1.10417 | -48.24 | 1.15512 | +93.36 |
| 23 | 1.13635 | +52.86 | 1.16411 | +129.08 | 1.10610 | -40.79 | 1.15704 | +100.93 |
| 24 | 1.13831 | +60.45 | 1.16606 | +136.71 | 1.10805 | -33.24 | 1.15899 | +108.57 |
| 25 | 1.14029 | +68.12 | 1.16803 | +144.42 | 1.11003 | -25.61 | 1.16096 | +116.30 |
| 26 | 1.14230 | +75.88 | 1.17002 | +152.21 | 1.11204 | -17.89 | 1.16296 | +124.12 |
| 27 | 1.14434 | +83.72 | 1.17204 | +160.10 | 1.11407 | -10.07 | 1.16498 | +132.02 |
| 28 | 1.14640 | +91.65 | 1.17409 | +168.07 | 1.11614 | -2.16 | 1.16703 | +140.01 |
| 29 | 1.14849 | +99.68 | 1.17616 | +176.12 | 1.11823 | +5.85 | 1.16911 | +148.09 |
| 30 | 1.15062 | +107.80 | 1.17826 | +184.27 | 1.12036 | +13.97 | 1.17121 | +156.26 |
| 31 | 1.15277 | +116.02 | 1.18039 | +192.52 | 1.12252 | +22.18 | 1.17334 | +164.52 |

### Ambient range, 0 to 85 C

| Code | tt Vref (V) | tt slope (uV/K) | slow_cold Vref (V) | slow_cold slope (uV/K) | fast_hot Vref (V) | fast_hot slope (uV/K) | slow_hot Vref (V) | slow_hot slope (uV/K) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.11232 | -112.53 | 1.14613 | -31.73 | 1.07595 | -200.73 | 1.13735 | -59.80 |
| 1 | 1.11431 | -105.44 | 1.14814 | -24.54 | 1.07791 | -193.73 | 1.13935 | -52.57 |
| 2 | 1.11632 | -98.30 | 1.15016 | -17.28 | 1.07989 | -186.67 | 1.14138 | -45.29 |
| 3 | 1.11835 | -91.09 | 1.15220 | -9.97 | 1.08189 | -179.55 | 1.14342 | -37.94 |
| 4 | 1.12040 | -83.82 | 1.15426 | -2.58 | 1.08392 | -172.37 | 1.14548 | -30.53 |
| 5 | 1.12247 | -76.49 | 1.15634 | +4.86 | 1.08596 | -165.12 | 1.14756 | -23.05 |
| 6 | 1.12456 | -69.08 | 1.15844 | +12.38 | 1.08802 | -157.80 | 1.14966 | -15.50 |
| 7 | 1.12667 | -61.61 | 1.16056 | +19.96 | 1.09011 | -150.42 | 1.15178 | -7.89 |
| 8 | 1.12880 | -54.08 | 1.16270 | +27.61 | 1.09221 | -142.97 | 1.15393 | -0.21 |
| 9 | 1.13095 | -46.47 | 1.16487 | +35.33 | 1.09434 | -135.45 | 1.15609 | +7.54 |
| 10 | 1.13313 | -38.79 | 1.16705 | +43.12 | 1.09650 | -127.86 | 1.15828 | +15.36 |
| 11 | 1.13533 | -31.03 | 1.16926 | +50.99 | 1.09867 | -120.19 | 1.16048 | +23.26 |
| 12 | 1.13755 | -23.20 | 1.17148 | +58.93 | 1.10087 | -112.45 | 1.16271 | +31.23 |
| 13 | 1.13979 | -15.29 | 1.17374 | +66.94 | 1.10310 | -104.63 | 1.16497 | +39.28 |
| 14 | 1.14206 | -7.31 | 1.17601 | +75.04 | 1.10535 | -96.73 | 1.16724 | +47.41 |
| 15 | 1.14436 | +0.76 | 1.17831 | +83.22 | 1.10763 | -88.75 | 1.16954 | +55.62 |
| 16 | 1.14668 | +8.91 | 1.18063 | +91.47 | 1.10993 | -80.69 | 1.17187 | +63.91 |
| 17 | 1.14903 | +17.14 | 1.18298 | +99.82 | 1.11226 | -72.54 | 1.17422 | +72.28 |
| 18 | 1.15140 | +25.46 | 1.18536 | +108.24 | 1.11462 | -64.31 | 1.17659 | +80.74 |
| 19 | 1.15380 | +33.87 | 1.18776 | +116.76 | 1.11701 | -55.98 | 1.17900 | +89.29 |
| 20 | 1.15623 | +42.36 | 1.19019 | +125.36 | 1.11942 | -47.57 | 1.18143 | +97.92 |
| 21 | 1.15869 | +50.96 | 1.19264 | +134.06 | 1.12187 | -39.06 | 1.18388 | +106.65 |
| 22 | 1.16118 | +59.64 | 1.19513 | +142.85 | 1.12435 | -30.46 | 1.18637 | +115.47 |
| 23 | 1.16370 | +68.43 | 1.19764 | +151.74 | 1.12686 | -21.76 | 1.18888 | +124.39 |
| 24 | 1.16625 | +77.32 | 1.20018 | +160.73 | 1.12940 | -12.95 | 1.19143 | +133.41 |
| 25 | 1.16883 | +86.31 | 1.20275 | +169.82 | 1.13197 | -4.04 | 1.19400 | +142.52 |
| 26 | 1.17144 | +95.41 | 1.20536 | +179.01 | 1.13458 | +4.97 | 1.19661 | +151.75 |
| 27 | 1.17409 | +104.61 | 1.20799 | +188.32 | 1.13723 | +14.10 | 1.19924 | +161.08 |
| 28 | 1.17677 | +113.93 | 1.21066 | +197.73 | 1.13991 | +23.34 | 1.20191 | +170.52 |
| 29 | 1.17949 | +123.37 | 1.21336 | +207.25 | 1.14263 | +32.70 | 1.20462 | +180.07 |
| 30 | 1.18225 | +132.92 | 1.21610 | +216.90 | 1.14539 | +42.18 | 1.20736 | +189.74 |
| 31 | 1.18504 | +142.60 | 1.21887 | +226.66 | 1.14819 | +51.79 | 1.21013 | +199.53 |

## Failures

- none
