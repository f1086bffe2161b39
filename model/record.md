# LOGBIR long records from the model

Written by `model/records.py` (`make records`) on 2026-12-24 at commit e51427e. Do not edit it by hand.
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
| tt | figures | 0.0778 | 16, 17 | 16, 17 | build/records/model/spec/model/tt/model_parameters.txt |
| slow_cold | figures | 0.2652 | 5, 6 | 5, 6 | build/records/model/spec/model/slow_cold/model_parameters.txt |
| fast_hot | figures | 0.1691 | 28, 27 | 28, 27 | build/records/model/spec/model/fast_hot/model_parameters.txt |
| slow_hot | figures | 0.2394 | 9, 9 | 9, 9 | build/records/model/spec/model/slow_hot/model_parameters.txt |

## Mismatch

signoff keeps only each sampled row's statistic in `spec/values.csv`. Each sample's own figure is in its run folder, `spec/slope_mismatch/tt_sample_N/command.log` (slope_uvk) and `spec/mismatch/tt_temp_-40_vdd_1.62_sample_N/post.log` (vref) under build/records/mismatch. The sigmas below are sample sigmas of those 40 figures, and each equals the statistic of its row (`slope_mismatch`, `spread`) in `spec/values.csv` to a part in a million.

Sample N of both benches runs with ngspice seed N, so each pair of figures comes from one draw of the devices, and the samples also give the correlation of the slope with Vref. In the model the slope moves only with pair_offset (by a per volt) and Vref moves with both (by b per volt of pair_offset and 1 per volt of output_offset). The run takes a and b from the model at tt as central differences of 1 mV, and maps the samples' covariance of slope and Vref back through [[a, 0], [b, 1]] to the covariance of the two offsets. The dies then carry the measured slope sigma, Vref sigma/mean and correlation at tt. Independent offsets cannot do this here, because a pair offset that gives the slope sigma alone moves Vref by 8.942 mV rms, more than the 3.509 mV rms measured, so the output offset leans against it.

| Figure | Transistors | Model, 1,000 dies | Unit |
|---|---|---|---|
| untrimmed ambient-centre slope sigma, code 16 | 6.518 | 6.553 | uV/K |
| untrimmed Vref sigma/mean at -40 C, 1.62 V, cooled, code 16 | 0.003124 | 0.003060 | |
| mean Vref there | 1.124433 | 1.123157 | V |
| correlation of slope and Vref | +0.643 | +0.652 | |

| Model sensitivity or sigma | Value | Unit |
|---|---|---|
| a, slope per pair offset | 2.2933 | uV/K per mV |
| b, Vref per pair offset | 3.1460 | mV per mV |
| sigma of pair_offset | 2.8423 | mV |
| sigma of output_offset | 7.2038 | mV |
| correlation of the two offsets | -0.928 | |

The dies are drawn with numpy's default generator from seed 20261224, the same 1,000 dies at every corner.

## Trimmed dies

Each die is trimmed by the trim procedure of the model bench at the corner's supply: an MSB-first search on the chord slope over the centre plus and minus 2 C, less a target of 0 uV/K (cooled) or +18 uV/K (ambient), then the nearer of the two bracketing codes. The slope is the largest |dVref/dT| between neighbouring points 0.5 C apart within the centre plus and minus 2 C, and the box is Vref max minus min over the range in 1 C steps. The limits are 60 uV/K and 4 mV from the specification and 3.5 mV from the project's design rows.

| Corner | Range | Slope within 60 uV/K (%) | Box within 4 mV (%) | Box within 3.5 mV (%) | Both limits (%) | Median slope (uV/K) | Worst slope (uV/K, die) | Median box (mV) | Worst box (mV, die) | Codes | Dies at code 0 or 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | cooled | 100.0 | 100.0 | 100.0 | 100.0 | 1.97 | 3.80 (die 567) | 0.091 | 0.224 (die 543) | 12 to 21, median 16 | 0 |
| tt | ambient | 100.0 | 100.0 | 99.9 | 100.0 | 23.30 | 27.36 (die 989) | 3.237 | 3.532 (die 593) | 14 to 19, median 17 | 0 |
| slow_cold | cooled | 100.0 | 100.0 | 100.0 | 100.0 | 2.34 | 4.00 (die 475) | 0.132 | 0.217 (die 475) | 0 to 11, median 4 | 15 |
| slow_cold | ambient | 100.0 | 100.0 | 100.0 | 100.0 | 23.14 | 26.87 (die 367) | 3.174 | 3.436 (die 967) | 3 to 9, median 6 | 0 |
| fast_hot | cooled | 100.0 | 100.0 | 100.0 | 100.0 | 2.97 | 11.97 (die 608) | 0.186 | 0.519 (die 608) | 25 to 31, median 28 | 16 |
| fast_hot | ambient | 100.0 | 100.0 | 96.4 | 100.0 | 23.59 | 27.93 (die 593) | 3.268 | 3.525 (die 966) | 26 to 29, median 27 | 0 |
| slow_hot | cooled | 100.0 | 100.0 | 100.0 | 100.0 | 2.40 | 4.13 (die 440) | 0.140 | 0.220 (die 102) | 4 to 14, median 9 | 0 |
| slow_hot | ambient | 100.0 | 100.0 | 100.0 | 100.0 | 22.90 | 26.68 (die 799) | 3.020 | 3.266 (die 818) | 7 to 12, median 9 | 0 |

### Trimmed codes

How many dies trim to each code.

| Corner | Range | Dies by code |
|---|---|---|
| tt | cooled | 12: 15, 13: 54, 14: 149, 15: 213, 16: 226, 17: 212, 18: 104, 19: 20, 20: 6, 21: 1 |
| tt | ambient | 14: 1, 15: 82, 16: 351, 17: 425, 18: 131, 19: 10 |
| slow_cold | cooled | 0: 15, 1: 28, 2: 101, 3: 169, 4: 192, 5: 182, 6: 182, 7: 100, 8: 18, 9: 10, 10: 2, 11: 1 |
| slow_cold | ambient | 3: 11, 4: 92, 5: 298, 6: 359, 7: 213, 8: 24, 9: 3 |
| fast_hot | cooled | 25: 18, 26: 100, 27: 243, 28: 276, 29: 255, 30: 92, 31: 16 |
| fast_hot | ambient | 26: 144, 27: 522, 28: 321, 29: 13 |
| slow_hot | cooled | 4: 2, 5: 15, 6: 65, 7: 136, 8: 195, 9: 214, 10: 212, 11: 117, 12: 31, 13: 10, 14: 3 |
| slow_hot | ambient | 7: 21, 8: 197, 9: 374, 10: 330, 11: 71, 12: 7 |

### Misses

| Corner | Range | Dies missing a limit of the specification | Dies over 3.5 mV |
|---|---|---|---|
| tt | ambient | 0 | 1 |
| fast_hot | ambient | 0 | 36 |

## Vref at every code

Vref at the range's centre and the chord slope over the centre plus and minus 2 C, from the model without mismatch at each corner's supply. The plot `model/record_codes.png` shows every curve.

### Cooled range, -40 to 0 C

| Code | tt Vref (V) | tt slope (uV/K) | slow_cold Vref (V) | slow_cold slope (uV/K) | fast_hot Vref (V) | fast_hot slope (uV/K) | slow_hot Vref (V) | slow_hot slope (uV/K) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.09719 | -102.39 | 1.12502 | -28.29 | 1.06731 | -195.70 | 1.11795 | -56.55 |
| 1 | 1.09870 | -96.37 | 1.12654 | -22.23 | 1.06880 | -189.62 | 1.11947 | -50.48 |
| 2 | 1.10022 | -90.31 | 1.12807 | -16.11 | 1.07030 | -183.49 | 1.12100 | -44.36 |
| 3 | 1.10176 | -84.19 | 1.12962 | -9.94 | 1.07182 | -177.30 | 1.12255 | -38.18 |
| 4 | 1.10332 | -78.01 | 1.13118 | -3.71 | 1.07335 | -171.05 | 1.12411 | -31.95 |
| 5 | 1.10489 | -71.77 | 1.13276 | +2.57 | 1.07490 | -164.75 | 1.12569 | -25.66 |
| 6 | 1.10647 | -65.48 | 1.13435 | +8.92 | 1.07647 | -158.39 | 1.12728 | -19.31 |
| 7 | 1.10808 | -59.13 | 1.13596 | +15.32 | 1.07805 | -151.96 | 1.12889 | -12.90 |
| 8 | 1.10970 | -52.72 | 1.13759 | +21.78 | 1.07966 | -145.48 | 1.13052 | -6.44 |
| 9 | 1.11134 | -46.24 | 1.13923 | +28.30 | 1.08128 | -138.93 | 1.13216 | +0.09 |
| 10 | 1.11299 | -39.70 | 1.14089 | +34.89 | 1.08291 | -132.32 | 1.13382 | +6.68 |
| 11 | 1.11467 | -33.10 | 1.14256 | +41.54 | 1.08457 | -125.64 | 1.13549 | +13.34 |
| 12 | 1.11636 | -26.43 | 1.14426 | +48.25 | 1.08624 | -118.90 | 1.13719 | +20.06 |
| 13 | 1.11807 | -19.70 | 1.14597 | +55.03 | 1.08794 | -112.08 | 1.13890 | +26.84 |
| 14 | 1.11980 | -12.90 | 1.14770 | +61.88 | 1.08966 | -105.20 | 1.14063 | +33.70 |
| 15 | 1.12155 | -6.02 | 1.14944 | +68.80 | 1.09139 | -98.25 | 1.14238 | +40.62 |
| 16 | 1.12332 | +0.92 | 1.15121 | +75.80 | 1.09315 | -91.22 | 1.14415 | +47.62 |
| 17 | 1.12511 | +7.94 | 1.15300 | +82.86 | 1.09493 | -84.12 | 1.14594 | +54.69 |
| 18 | 1.12692 | +15.03 | 1.15481 | +90.00 | 1.09673 | -76.94 | 1.14775 | +61.83 |
| 19 | 1.12876 | +22.20 | 1.15664 | +97.21 | 1.09855 | -69.68 | 1.14958 | +69.05 |
| 20 | 1.13061 | +29.45 | 1.15849 | +104.51 | 1.10040 | -62.35 | 1.15143 | +76.35 |
| 21 | 1.13249 | +36.78 | 1.16036 | +111.88 | 1.10227 | -54.93 | 1.15330 | +83.72 |
| 22 | 1.13440 | +44.19 | 1.16225 | +119.33 | 1.10416 | -47.43 | 1.15519 | +91.18 |
| 23 | 1.13632 | +51.69 | 1.16417 | +126.87 | 1.10608 | -39.84 | 1.15711 | +98.72 |
| 24 | 1.13827 | +59.27 | 1.16611 | +134.49 | 1.10803 | -32.17 | 1.15905 | +106.35 |
| 25 | 1.14025 | +66.94 | 1.16807 | +142.20 | 1.11000 | -24.40 | 1.16102 | +114.07 |
| 26 | 1.14225 | +74.71 | 1.17006 | +150.01 | 1.11200 | -16.54 | 1.16300 | +121.87 |
| 27 | 1.14428 | +82.56 | 1.17207 | +157.90 | 1.11403 | -8.58 | 1.16502 | +129.77 |
| 28 | 1.14634 | +90.51 | 1.17411 | +165.89 | 1.11609 | -0.53 | 1.16706 | +137.76 |
| 29 | 1.14843 | +98.56 | 1.17618 | +173.98 | 1.11818 | +7.62 | 1.16913 | +145.85 |
| 30 | 1.15054 | +106.71 | 1.17827 | +182.16 | 1.12030 | +15.88 | 1.17122 | +154.04 |
| 31 | 1.15269 | +114.97 | 1.18039 | +190.45 | 1.12245 | +24.24 | 1.17334 | +162.34 |

### Ambient range, 0 to 85 C

| Code | tt Vref (V) | tt slope (uV/K) | slow_cold Vref (V) | slow_cold slope (uV/K) | fast_hot Vref (V) | fast_hot slope (uV/K) | slow_hot Vref (V) | slow_hot slope (uV/K) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.11248 | -107.11 | 1.14634 | -23.84 | 1.07619 | -196.31 | 1.13755 | -49.96 |
| 1 | 1.11446 | -100.15 | 1.14833 | -16.80 | 1.07814 | -189.42 | 1.13954 | -42.92 |
| 2 | 1.11645 | -93.12 | 1.15034 | -9.70 | 1.08011 | -182.47 | 1.14155 | -35.83 |
| 3 | 1.11847 | -86.03 | 1.15236 | -2.54 | 1.08210 | -175.45 | 1.14358 | -28.67 |
| 4 | 1.12051 | -78.88 | 1.15441 | +4.69 | 1.08411 | -168.37 | 1.14563 | -21.44 |
| 5 | 1.12256 | -71.66 | 1.15648 | +11.98 | 1.08614 | -161.22 | 1.14770 | -14.16 |
| 6 | 1.12464 | -64.37 | 1.15857 | +19.34 | 1.08819 | -154.01 | 1.14978 | -6.81 |
| 7 | 1.12674 | -57.02 | 1.16067 | +26.76 | 1.09026 | -146.73 | 1.15189 | +0.61 |
| 8 | 1.12886 | -49.59 | 1.16280 | +34.26 | 1.09235 | -139.37 | 1.15402 | +8.10 |
| 9 | 1.13100 | -42.10 | 1.16495 | +41.82 | 1.09447 | -131.95 | 1.15617 | +15.66 |
| 10 | 1.13316 | -34.54 | 1.16712 | +49.45 | 1.09661 | -124.45 | 1.15834 | +23.28 |
| 11 | 1.13535 | -26.90 | 1.16931 | +57.15 | 1.09877 | -116.88 | 1.16054 | +30.98 |
| 12 | 1.13756 | -19.18 | 1.17153 | +64.93 | 1.10096 | -109.23 | 1.16275 | +38.75 |
| 13 | 1.13979 | -11.39 | 1.17377 | +72.79 | 1.10317 | -101.51 | 1.16499 | +46.60 |
| 14 | 1.14205 | -3.52 | 1.17603 | +80.72 | 1.10541 | -93.70 | 1.16726 | +54.53 |
| 15 | 1.14433 | +4.43 | 1.17832 | +88.73 | 1.10768 | -85.81 | 1.16954 | +62.53 |
| 16 | 1.14664 | +12.46 | 1.18063 | +96.82 | 1.10997 | -77.84 | 1.17186 | +70.61 |
| 17 | 1.14898 | +20.57 | 1.18296 | +104.99 | 1.11228 | -69.79 | 1.17419 | +78.77 |
| 18 | 1.15134 | +28.77 | 1.18532 | +113.25 | 1.11463 | -61.65 | 1.17656 | +87.02 |
| 19 | 1.15373 | +37.06 | 1.18771 | +121.59 | 1.11700 | -53.41 | 1.17894 | +95.36 |
| 20 | 1.15615 | +45.44 | 1.19013 | +130.02 | 1.11941 | -45.09 | 1.18136 | +103.78 |
| 21 | 1.15859 | +53.91 | 1.19257 | +138.54 | 1.12184 | -36.67 | 1.18381 | +112.29 |
| 22 | 1.16107 | +62.48 | 1.19504 | +147.15 | 1.12430 | -28.16 | 1.18628 | +120.89 |
| 23 | 1.16358 | +71.14 | 1.19754 | +155.86 | 1.12680 | -19.54 | 1.18878 | +129.59 |
| 24 | 1.16611 | +79.90 | 1.20007 | +164.66 | 1.12933 | -10.83 | 1.19131 | +138.38 |
| 25 | 1.16868 | +88.76 | 1.20263 | +173.57 | 1.13189 | -2.01 | 1.19387 | +147.27 |
| 26 | 1.17129 | +97.73 | 1.20522 | +182.57 | 1.13448 | +6.92 | 1.19646 | +156.26 |
| 27 | 1.17392 | +106.81 | 1.20785 | +191.68 | 1.13712 | +15.96 | 1.19909 | +165.36 |
| 28 | 1.17660 | +115.99 | 1.21050 | +200.89 | 1.13978 | +25.11 | 1.20175 | +174.56 |
| 29 | 1.17930 | +125.29 | 1.21319 | +210.22 | 1.14249 | +34.38 | 1.20444 | +183.88 |
| 30 | 1.18205 | +134.71 | 1.21592 | +219.66 | 1.14523 | +43.77 | 1.20717 | +193.30 |
| 31 | 1.18483 | +144.25 | 1.21868 | +229.21 | 1.14802 | +53.28 | 1.20993 | +202.84 |

## Failures

- none
