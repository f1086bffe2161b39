# LOGBIR

LOGBIR is a resistorless square-law bandgap reference on SKY130 for the readout IC of a cooled infrared focal-plane array. Its output Vref stays flat around the centre of a selected temperature range, the cooled range (-40 to 0 C, centre -20 C) or the ambient range (0 to 85 C, centre 40 C). A range pin and a five-bit trim code set the zero-TC point. It runs from 1.62 to 1.98 V and from -40 to 85 C.

## Design

Two diode-connected pnp_05v5_W3p40L3p40 devices D1 and D2 run at a 10:1 current ratio and drive the gates of the NMOS pair M3/M4, which works in weak inversion in an isolated p-well with its body on the common source. A pfet_01v8_lvt mirror of gain G copies M4's current into M2, and the native pair M1/M2, with M2 six times as wide as M1, runs from a tail G times that of M3/M4. An error amplifier holds M2's drain `x` at the mirror's diode node `d4` and drives Vref onto M1's gate, so that

    Vref = VD2 + Vov2 (sqrt(6 r) - 1),    Vov2 = sqrt(2 G I_T / ((1 + r) beta2))

where r = I3/I4 is set by the diode voltage difference and by W3/W4. The trim code switches binary units of M4 off, which trims W3/W4 from 0.44 at code 0 to 0.85 at code 31 and so the gain of the PTAT term. The range pin removes units from both G ratios together. A self-biased, resistorless current reference sets I_T and the diode currents, and a start-up circuit turns it on and then off again.

```
 vdd ─┬──────────────────┬──────────────────────────────────────────┐
  logbir_startup ──► logbir_bias ── pbias, nbias ──► logbir_core (drawn)
      (kick)                                        2:20 pfet_01v8 ──► D2, D1 (pnp_05v5_W3p40L3p40)
  logbir_pins ── cool, trim[4:0] buffered ──►       VD1, VD2 ──► M3 / M4 (trim units), tail I_T
                                                    M4 ──► G mirror (cool) ──► x ◄── M2 ; M1/M2 tail G I_T (cool)
                                      logbir_amp ◄── x, d4 ; logbir_amp ──► vref ──► M1 gate, 1 to 5 pF
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| vref | output | reference voltage, for a high-impedance load of 1 to 5 pF (2 pF nominal) |
| cool | input | 1 selects the cooled range, 0 the ambient range (static CMOS level) |
| trim4 to trim0 | input | trim code, 16 is the untrimmed mid code (static CMOS levels) |

## Results

Every figure below comes from the sign-off run that `.ci/run` made on a clean clone of commit dabe12d on 2026-12-25 (signoff 1.6c), with an empty HOME, in 25.1 minutes while `make records` ran beside it. The tables are copied row for row from that run's `build/signoff/logbir/spec/table.md` and `build/signoff/logbir_core/spec/table.md`. In every row the core is drawn and extracted (capacitance only). The bias, start-up, amplifier and pin buffers stay schematic, which is why the status reads "on the schematic". Both configurations ended SIGNOFF PASS. The stretch row for supply rejection (50 dB at 1 kHz) is missed at 49.93 dB at tt and gates nothing, and it stands on the pending list with the attempts at it, which the design notes record. All three planted faults of the main configuration were caught, in 107 s, and the drawn core's fault in 7 s. The drawn core's DRC is clean in both of the kit's decks and its LVS matches. The core is 254.2 um by 237.89 um (60,412 um2). The model row compares the real-number model with the same transistors in both ranges at codes 0, 16 and 31 and the trimmed code, at 1.62, 1.8 and 1.98 V. The datasheet's characteristics table is generated from the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref untrimmed (mid code), settled after power-up, both ranges | at least 1.1, at most 1.3 | 1.1225 | V | tt cool=1 | 1.1225 | 1.1463 | met on the schematic |
| Vref untrimmed (mid code), settled after power-up, both ranges | at least 1.05, at most 1.35 | 1.0691 | V | fast_hot cool=1 | 1.0691 | 1.1715 | met on the schematic |
| supply current taken from a settled transient | at most 40 | 34.345 | uA | tt cool=0 | 33.683 | 34.345 | met on the schematic |
| 1 when bias and Vref are established after a 10 us supply ramp | at least 1 | 1 |  | tt cool=0 | 1 | 1 | met on the schematic |
| from the start of the 10 us supply ramp to within 0.1% of the final Vref | at most 50 | 39.19 | us | slow_cold cool=1 | 27.32 | 39.19 | met on the schematic |
| after a range change in either direction, to within 0.1% of the new Vref | at most 50 | 4.62 | us | fast_hot | 3.8 | 4.62 | met on the schematic |
| phase margin of the core feedback loop | at least 45 | 77.02 | deg | slow_cold cload=5p cool=0 | 77.02 | 95.83 | met on the schematic |
| largest \|dVref/dT\| within -22 to -18 C after trim | at most 60 | 2.82 | uV/K | slow_cold | 1.06 | 2.82 | met on the schematic |
| largest \|dVref/dT\| within 38 to 42 C after trim | at most 60 | 26.8 | uV/K | slow_cold | 20.84 | 26.8 | met on the schematic |
| Vref max minus min over -40 to 0 C after trim | at most 4 | 0.256 | mV | slow_cold | 0.095 | 0.256 | met on the schematic |
| Vref max minus min over 0 to 85 C after trim | at most 4 | 3.279 | mV | fast_hot | 2.687 | 3.279 | met on the schematic |
| slope_cooled_stretch | at most 30 | 2.82 | uV/K | slow_cold | 1.06 | 2.82 | met on the schematic (stretch) |
| slope_ambient_stretch | at most 30 | 26.8 | uV/K | slow_cold | 20.84 | 26.8 | met on the schematic (stretch) |
| untrimmed Vref at 1.62 V and -40 C, cooled range; 3 sigma within 2% of nominal | at most 0.00666 | 0.0031243 |  | tt temp=-40 vdd=1.62, sigma/mean of 40 samples | 0.0031243 | 0.0031243 | met on the schematic |
| every mismatch sample starts up | at least 1 | 1 |  | tt temp=-40 vdd=1.62 sample 1 | 1 | 1 | met on the schematic |
| psrr | at least 40 | 49.93 | dB | tt cool=0 | 49.93 | 55.28 | met on the schematic |
| psrr_stretch | at least 50 | 49.93 | dB | tt cool=0 | 49.93 | 55.28 | missed on the schematic (stretch) |
| output noise integrated from 10 Hz to 10 kHz by .noise | at most 150 | 102.63 | uV rms | slow_hot cool=0 | 72.23 | 102.63 | met on the schematic |
| largest \|Vref model - Vref transistors\| over each range's temperatures | at most 0.5 | 0.1188 | mV | fast_hot | 0.1024 | 0.1188 | met on the schematic |
| largest excursion of Vref above its final value during the 10 us power-up | at most 100 | 58.38 | mV | fast_hot cool=0 | 0.11 | 58.38 | met on the schematic |
| 1 when bias and Vref are established after a 100 us supply ramp | at least 1 | 1 |  | tt cool=0 | 1 | 1 | met on the schematic |
| from the start of the 100 us supply ramp to within 0.1% of the final Vref, so at most 50 us after the ramp ends | at most 150 | 112.98 | us | slow_cold cool=1 | 101.75 | 112.98 | met on the schematic |
| 1 when the operating point without nodesets matches a settled power-up (1 mV on Vref, 1% on the bias) | at least 1 | 1 |  | tt cool=0 | 1 | 1 | met on the schematic |
| signed Vref step, cooled minus ambient, at code 16 | at least -35, at most -9 | -33.382 | mV | fast_hot | -33.382 | -18.509 | met on the schematic |
| slope change from code 0 to 31 as a share of the PTAT slope at code 16, ambient centre | at least 6, at most 14 | 13.85 | % | fast_hot | 13.15 | 13.85 | met on the schematic |
| slope step of code 1 against code 0 at the ambient centre | at least 2.6, at most 7.8 | 7.21 | uV/K | slow_hot | 6.98 | 7.21 | met on the schematic |
| slope step of code 2 against code 0 at the ambient centre | at least 5.2, at most 15.6 | 14.49 | uV/K | slow_hot | 14.02 | 14.49 | met on the schematic |
| slope step of code 4 against code 0 at the ambient centre | at least 10.4, at most 31.2 | 29.22 | uV/K | slow_hot | 28.28 | 29.22 | met on the schematic |
| slope step of code 8 against code 0 at the ambient centre | at least 20.8, at most 62.4 | 59.44 | uV/K | slow_hot | 57.59 | 59.44 | met on the schematic |
| slope step of code 16 against code 0 at the ambient centre | at least 41.6, at most 124.8 | 123.25 | uV/K | slow_hot | 119.7 | 123.25 | met on the schematic |
| supply rejection at 100 kHz | at least 20 | 25.09 | dB | slow_hot cool=0 | 25.09 | 28.24 | met on the schematic |
| smallest supply rejection from 10 Hz to 10 MHz | at least 6 | 7.51 | dB | slow_hot cool=0 | 7.51 | 11.26 | met on the schematic |
| largest distance of Vref from its new settled value after a 1 us supply step between 1.62 and 1.98 V, either direction | at most 50 | 23.76 | mV | slow_cold | 20.145 | 23.76 | met on the schematic |
| from the start of a 1 us supply step between 1.62 and 1.98 V to within 0.1% of the new Vref, either direction | at most 10 | 6.31 | us | fast_hot | 5.07 | 6.31 | met on the schematic |
| logarithm of D1's current density over D2's at 27 C, from the model's diode block | at least 2.2, at most 2.45 | 2.3502 |  | slow_cold | 2.3445 | 2.3502 | met on the schematic |
| output tail Vds minus vdsat, mid code | at least 0.05 | 0.1169 | V | slow_hot cool=0 | 0.1169 | 0.3202 | met on the schematic |
| input tail Vds minus vdsat, mid code | at least 0.05 | 0.055 | V | slow_hot cool=0 | 0.055 | 0.2623 | met on the schematic |
| Vref max minus min over -40 to 0 C after trim, with 0.5 mV of margin | at most 3.5 | 0.256 | mV | slow_cold | 0.095 | 0.256 | met on the schematic |
| Vref max minus min over 0 to 85 C after trim, with 0.5 mV of margin | at most 3.5 | 3.279 | mV | fast_hot | 2.687 | 3.279 | met on the schematic |
| smaller distance beyond the target of the slopes at codes 0 and 31, cooled centre | at least 20 | 23.21 | uV/K | fast_hot | 23.21 | 102.09 | met on the schematic |
| smaller distance beyond the target of the slopes at codes 0 and 31, ambient centre | at least 20 | 35.12 | uV/K | fast_hot | 35.12 | 125.49 | met on the schematic |
| untrimmed slope at code 16 within 38 to 42 C, ambient range; a third of the trim reserve | at most 6.67 | 6.5214 | uV/K | tt, sigma of 40 samples | 6.5214 | 6.5214 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref untrimmed (mid code), settled after power-up, both ranges, with the core extracted | at least 1.05, at most 1.35 | 1.0691 | V | fast_hot cool=1 | 1.0691 | 1.1715 | met |

## Documents

The [datasheet](doc/datasheet.rst) is the user guide to LOGBIR, with its pins, electrical characteristics, trim procedure, application notes and model.

## Files

| Path | Contents |
|---|---|
| spice/logbir.spice | top level, instances only |
| spice/logbir_core.spice | diodes and their sources, M1 to M4, trim units and their gate drivers, G mirror, tails (drawn) |
| spice/logbir_amp.spice | error amplifier, follower, compensation and power-up hold |
| spice/logbir_pins.spice | range and trim pin buffers |
| spice/logbir_bias.spice | self-biased current reference |
| spice/logbir_startup.spice | start-up |
| layout/ | the core's layout script and its view script |
| bench/ | ngspice benches, the trim search, the model bench with its block decks, and the measurement code |
| model/ | the real-number model of Vref, its self-checking bench, the long records' script and bench, and their record |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing configuration, its generator and its record |
| tests/ | tests of the measurement code, and the planted faults |
| doc/ | datasheet, its characteristics table and plots with their generators, design review, design notes and the layout view |

## Tools

You need ngspice 45, Python 3 with numpy and pytest, Icarus Verilog (`iverilog` and `vvp`, SystemVerilog 2012), GNU make, the SKY130 kit (sky130A) under `PDK_ROOT`, Magic, netgen and KLayout, a Python with the klayout module in `PYTHON_EXE`, and `signoff`, the project's sign-off tool. `signoff` judges every row of the specification over corners and mismatch and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`, which CI prints.

On a fresh machine, draw the core and run the sign-off with

    make gds
    make signoff
    make signoff CONFIG=signoff/logbir_core.toml

and the tests with

    make test

`make sim BENCH=op CORNER=tt` runs one bench at one corner while you design. `make crossings` runs `op`, `startup`, `range_step`, `loop` and `psrr` at the crossings of the specification's ranges outside CI and rewrites `crossings/record.md`. `python3 crossings/record.py 2 --crossings NAME` runs some crossings alone and writes a partial record to `build/signoff/crossings/record.md`, and `--dry-run` prints the command without running it. `make layout-png` redraws the layout view. Outside CI, `make records` runs the model's long records and rewrites `model/record.md`, `make plots` redraws the datasheet's plots (both install matplotlib from `requirements-plots.txt`), and `make characteristics RUN=build/signoff` writes the datasheet's table from a finished sign-off run.
