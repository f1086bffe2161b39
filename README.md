# LOGBIR

LOGBIR is a resistorless square-law bandgap reference on SKY130 for the readout IC of a cooled infrared focal-plane array. Its output Vref stays flat around the centre of a selected temperature range, the cooled range (-40 to 0 C, centre -20 C) or the ambient range (0 to 85 C, centre 40 C). A range pin and a five-bit trim code set the zero-TC point. It runs from 1.62 to 1.98 V and from -40 to 85 C.

## Design

Two diode-connected pnp_05v5_W3p40L3p40 devices D1 and D2 run at a 10:1 current ratio and drive the gates of the NMOS pair M3/M4, which works in weak inversion with W3 about twice W4. A pfet_01v8_lvt mirror of gain G copies M4's current into M2, and the native pair M1/M2 runs in strong inversion from a tail G times that of M3/M4. An error amplifier holds M2's drain `x` at the mirror's diode node `d4` and drives Vref onto M1's gate, so that

    Vref = VD2 + Vov2 (sqrt(r) - 1),    Vov2 = sqrt(2 G I_T / ((1 + r) beta2))

where r = I3/I4 is set by the diode voltage difference and by W3/W4. The trim code switches binary units of M3, which trims W3/W4 and so the gain of the PTAT term. The range pin removes units from both G ratios together. A self-biased, resistorless current reference sets I_T and the diode currents, and a start-up circuit turns it on and then off again.

```
 vdd ─┬────────────────┬─────────────────────────────────────────────┐
  logbir_startup ──► logbir_bias ── pbias, nbias ──►  logbir_core
      (kick)                                        1:10 pfet_01v8 ──► D1, D2 (pnp_05v5_W3p40L3p40)
                                                    VD1, VD2 ──► M3 (trim[4:0]) / M4, tail I_T
                                                    M4 ──► G mirror (cool) ──► x ◄── M2 ; M1/M2 tail G I_T (cool)
                                                    x, d4 ──► error amplifier ──► vref ──► M1 gate, 1 to 5 pF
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

RESULTS

## Files

| Path | Contents |
|---|---|
| spice/logbir.spice | top level, instances only |
| spice/logbir_core.spice | diodes, pairs, trim units, G mirror, tails, error amplifier |
| spice/logbir_bias.spice | self-biased current reference |
| spice/logbir_startup.spice | start-up |
| bench/ | ngspice benches, the trim search and the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code |
| doc/ | design review and design notes |

## Tools

You need ngspice 45, Python 3 with numpy and pytest, GNU make, the SKY130 kit (sky130A) under `PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` judges every row of the specification over corners and mismatch and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`, which CI prints.

On a fresh machine, run the sign-off with

    make signoff

and the tests with

    make test

`make sim BENCH=op CORNER=tt` runs one bench at one corner while you design.
