Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked
concrete cases by hand with the kit's model numbers, and a second reading of
the plan added two more cases. The first cut was then reviewed as built, from
its netlists and the waveforms of its sign-off run, which gave rows 17 to 23.
Rows 24 to 30 record where the design departs from the specification or the
plan, or changes it. Rows 31 and 32 come from a review of the landed design on
cases that no bench named. Row 33 comes from a review of the chosen fix for
row 31, which read its netlist and ran its benches at the corners and the
crossings before it went into the design. Row 34 comes from runs made while
the fix for the rejection floor was tried. Row 35 comes from a check of the
model away from the corner's own supply and codes. Each finding below gives the failing case, its severity, the fix in the
design, and the bench or run that shows the fix. The figures quoted as fixes
come from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30 16

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - blocker
     - With all four pair devices in strong inversion and AG near 86, M1's
       overdrive is 9.3 times M3's while M1's gate sits at Vref. The M1/M2
       common source then falls below ground at 85 C for any supply.
     - M1/M2 are native nfet_05v0_nvt in strong inversion and M3/M4 run in
       weak inversion, with W3/W4 set by the trim code (row 16). The
       specification's "all four in strong inversion" is not met, by this
       analysis.
     - ``op`` prints ``cs12`` and ``cs34`` at every corner
   * - 2
     - blocker
     - With AG = 86 and M3/M4 in weak inversion, Vref lands at 0.73 to 0.90 V.
     - Size from Vref = VD2 + Vov2 (sqrt(r) - 1) with a bias current that
       follows mu Cox (kT/q)^2.
     - ``function_typical`` and ``function`` rows
   * - 3
     - blocker
     - Trim units on both M3 and M4 move the gain by only about 0.5% in weak
       inversion, far short of the process spread of the slope.
     - The binary units sit on one side of the pair only, so the code trims
       k = W3/W4, a pure gain trim. They now sit on M4 (row 16).
     - ``trim`` prints ``span_pct``, each bit's step and the codes; project
       rows ``trim_span`` and ``trim_bit*``
   * - 4
     - blocker
     - Two high-impedance nodes (``x`` and ``vref``) give about 14 deg of
       phase margin at 1 pF, or 0.35 ms of settling with ``x`` dominant.
     - The error amplifier has a low-impedance output stage, so ``x`` is the
       dominant pole.
     - ``stability`` at 1 and 5 pF, ``settle_powerup``, ``settle_range``
   * - 5
     - serious
     - A G mirror on M3 forms I2 by subtraction and needs 0.16% matching.
     - The G mirror copies M4 into M2, so the mirrored leg is the small one.
     - ``spread`` over 40 seeds
   * - 6
     - serious
     - Vref follows the bias current at about 0.28 V per unit, so supply
       sensitivity, start-up residual and process shift of the bias reach
       the output.
     - The bias holds 0.6%/V or better, the start-up residual stays below
       0.1%, and the trim span covers the process shift.
     - ``psrr`` rows, ``startup`` prints ``residual_pct``, ``trim`` codes at
       every corner
   * - 7
     - serious
     - The noise budget left out the tails and mirrors, and one small tail
       alone can give 95 to 164 uV rms.
     - Tails and bias are sized by flicker noise first.
     - ``noise`` row, with the five largest contributors printed
   * - 8
     - serious
     - A trim inverter PMOS with its n-well on vdd stays off at slow_cold.
     - pfet_01v8_lvt with its source and n-well on the gate voltage of the
       device it switches, VD2 since the trim units moved to M4.
     - ``trim`` span at slow_cold
   * - 9
     - serious
     - A dead ``cool`` switch leaves ``range_step`` reading 0 us, and every
       other row can still pass.
     - ``range_step`` prints the signed step, and a project row holds it to
       a window around its designed value.
     - project row ``range_step_size`` at every corner
   * - 10
     - serious
     - The crossing runs left out the worst start-up residual and the lowest
       diode voltage with the highest threshold.
     - Crossings at 1.62 V: ss with low resistance at 85 C, ff at 85 C, and
       sf and fs at -40 C and 85 C.
     - crossing runs (listed as pending until recorded)
   * - 11
     - serious
     - The small pnp needs a gain near 6.8 and adds 3.2 mV of saturation
       current mismatch at the output.
     - D1 and D2 are pnp_05v5_W3p40L3p40.
     - ``spread``, ``op``
   * - 12
     - minor
     - One whole unit of G = 8 is 12.5%, twice the range step needed.
     - G = 4 is built from 16 output units on a 4-unit diode, so the range
       unit is one sixteenth of G (6.3%).
     - ``range_step`` ``step_mv``, ``trim`` codes of both ranges at tt
   * - 13
     - minor
     - A settle time measured against the last sample of its own window can
       pass a circuit that still drifts.
     - Final values come from a separate long settle.
     - ``startup``, ``range_step``; measurement tests
   * - 14
     - blocker
     - A pfet_01v8 G mirror needs about 1.2 V of Vsg at 1.62 V and -40 C.
       Simulated at slow_cold, ``x`` sits at 0.40 V, only 0.12 V above M2's
       source against a Vdsat of 0.30 V, so M2 leaves saturation and Vref
       falls by 47 mV.
     - The G mirror is pfet_01v8_lvt.
     - ``op`` prints ``x``, ``d4`` and ``vds2_margin`` at slow_cold
   * - 15
     - serious
     - A dead range pin or a dead trim unit passes every locked row, because
       the trim search absorbs the error.
     - Project rows hold the signed range step, the trim span and each bit's
       own step to windows around their designed values.
     - project rows ``range_step_size``, ``trim_span``, ``trim_bit*``
   * - 16
     - change
     - The trim units were moved from M3 to M4 after the review, because unit
       devices on M3 left the low bits 28% above their binary weight. A set
       bit now turns its M4 units off. This changed the plan.
     - The second review found the trim units on M4 sound (an on unit sees
       exactly ``vd2``, an off unit sits at 0 V). The units are now W 2.37
       (row 25).
     - ``trim`` prints each bit's step; project rows ``trim_bit*``
   * - 17
     - blocker
     - Power-up settling took 124 to 175 us against 50 at every corner. The
       bias loop had two slow nodes, ``kick`` (64 mirror units, about 85 pF)
       and ``pair_gate`` (36 pair units of W10 L20), and the start-up
       overcharged ``kick``, so the bias current peaked at 3 to 9 times its
       final value and Vref was pulled to the supply.
     - The loop mirror is one string of 4 W4 L10 units per branch and the
       pair units are W6 L12, both at their old W/L, which shortens the
       loop's time constant from 8.6 to about 3 us at tt. The start-up injects
       only the shortfall of the bias current below a fixed current. The
       amplifier holds ``amp_stage`` low until ``pbias`` runs, floors the
       G mirror diode current while ``vd2`` charges, and bounds ``x`` below
       ``d4``. The start-up holds a ``ready`` net low while it injects, and
       ``ready`` lifts ``x`` above ``d4`` until the bias has come back from
       its overshoot, so Vref stays low meanwhile.
     - ``settle_powerup`` at every corner; ``startup`` prints ``peak_mv``,
       held by the project row ``startup_peak``
   * - 18
     - serious
     - The start-up's pull-up faded near 0.1% of the final bias current at
       slow_cold, so a slow ramp or a DC solution could leave the bias near
       its dead state. ngspice's own operating point landed dead at
       slow_cold.
     - The start-up compares the bias current in one ``nbias`` unit with a
       fixed current from a string of long nfets, and injects until the bias
       reaches 0.3 to 0.4 of its final value, at DC as in a transient.
     - project rows ``startup_slow_ramp`` and ``settle_slow_ramp`` (100 us
       ramp) and ``op_live`` (operating point without nodesets) at every
       corner
   * - 19
     - serious
     - The slow_cold ambient box read 3.968 mV against 4, because the search
       kept the highest code with a negative centre difference and the
       trimmed slope landed anywhere in one LSB.
     - The ambient search aims at a centre slope of +18 uV/K, the slope that
       centres the box over 0 to 85 C, and takes the nearer of the two
       bracketing codes. The cooled search aims at zero.
     - project rows ``box_cooled_design`` and ``box_ambient_design`` (3.5 mV)
       at every corner; ``trim`` prints the landing slope
   * - 20
     - serious
     - DC sweeps at reltol 1e-4 held their solution until it snapped, so the
       box sweeps carried a 20 to 30 uV sawtooth and codes were chosen on
       differences of 2 uV.
     - The trim sweeps and the loop, psrr and noise runs use reltol 1e-6 and
       vntol 1e-9. The ``trim`` bench fails a sweep whose residual from a
       smooth fit steps by more than 3 uV and prints the largest step.
     - measurement tests with a smooth and a stepped record
       (``tests/cases/sweep_smooth.txt``, ``sweep_stepped.txt``)
   * - 21
     - serious
     - Both tails sat at the edge of saturation when hot (``cs12`` 0.265 V at
       fast_hot against a Vdsat of 0.26 V, ``cs34`` 16 mV above Vdsat at
       slow_hot), and their sag bent the PTAT term.
     - M2 is six times M1, which lifts ``cs12``. M3, M4 and the trim units sit
       in an isolated p-well with their bodies on ``cs34``, and the diode
       sources are 2 and 20 units, which lift ``cs34``.
     - ``op`` prints both margins from bench replicas; project rows
       ``tail12_margin`` and ``tail34_margin`` (50 mV) at every corner; the
       crossing record
   * - 22
     - minor
     - Clearing bit 4 turns on 16 units and pulls charge out of ``vd2``, so
       Vref settles for about 20 us after a code change.
     - None needed for static pins. The trim procedure and an on-chip trim
       search must wait at least 30 us after each code change. A wait of
       10 us is too short.
     - scratch transients of codes 31 to 0 and 0 to 31 at the four corners
       (datasheet, Trim procedure); no sign-off bench measures it, and the
       model does not model it
   * - 23
     - minor
     - ``xgate_source_cascode`` had 66 mV across it at slow_cold.
     - The cascode is removed. ``triode_gate`` sits only 0.27 V above vss at
       slow_cold, and the copy alone keeps I_B within 0.4% of the cascoded
       value.
     - ``op_live`` and ``psrr`` at every corner
   * - 24
     - departure
     - The specification names nfet_01v8 and pfet_01v8 for the bias. The bias
       also uses pfet_01v8_hvt for its gate diode and the ``nbias`` copy,
       pfet_01v8_lvt for its cascodes, and nfet_01v8_lvt for the copies'
       cascodes.
     - The hvt gate diode's threshold sits about 60 mV above the triode
       device's, and that nearly constant offset pulls the current's law to
       about T^0.65, where the core's curvature nearly vanishes. The lvt
       cascodes, with their n-wells on their sources and their bias following
       the degeneration node, keep 0.2 V or more across the cascoded devices
       at slow_cold, where pfet_01v8 thresholds left no room. The nfet lvt
       cascodes leave the copies about 0.2 V of drain voltage at slow_cold.
     - ``psrr``, ``op_live`` and ``startup`` at every corner; the trimmed
       ``box`` rows
   * - 25
     - change
     - The trim could not reach 20 uV/K beyond zero at both ends of the code
       range at slow_cold and fast_hot, because the PTAT gain rested on the
       weak-inversion pair's ratio, whose process spread was about
       220 uV/K.
     - M2 is six times M1 and W3/W4 runs from 0.44 at code 0 to 0.85 at
       code 31, so more of the PTAT gain rests on the width ratio of M1/M2.
       The bit windows are unchanged.
     - project rows ``reserve_cooled`` and ``reserve_ambient`` (20 uV/K) at
       every corner; project row ``slope_mismatch`` prints the sigma of the
       untrimmed slope over 40 seeds at tt
   * - 26
     - departure
     - The plan draws D1 and D2 in a common-centroid array. Each diode is a
       single pnp_05v5_W3p40L3p40, so they cannot share a centroid.
     - They are drawn side by side between dummies. Splitting each diode in
       two would halve its current density, lower both diode voltages by
       about 18 mV and cost the input tail the margin it needs at slow_hot,
       or else double the diode currents again.
     - ``spread`` over 40 seeds, with the core drawn
   * - 27
     - change
     - The plan's ``logbir_core`` held the error amplifier, its follower and
       compensation, and the pin buffers, which a drawn gain stage does not
       need.
     - They are now the schematic leaves ``logbir_amp`` and ``logbir_pins``.
       ``logbir_core`` holds the diodes and their sources, the pairs, the
       trim units and their gate drivers, the G mirror and the tails, and is
       drawn by ``layout/logbir_core.py``.
     - ``signoff/logbir_core.toml`` (DRC, LVS, ``core_function``), and every
       row of ``signoff/logbir.toml`` on the extracted core
   * - 28
     - change
     - The plan switches one output unit of 16 in both G ratios with
       ``cool``. After the bias changes for power-up, the cooled range
       trimmed 2 to 6 codes below the ambient one and its reserve at
       slow_cold was 6.36 uV/K.
     - The range pin switches 4/3 of a unit (8.3% of G), built as wide units
       sized for 4/3 of a unit's current (W 2.04 in the mirror, W 2.58 in the
       tail). The ambient G is unchanged.
     - project rows ``reserve_cooled`` and ``range_step_size`` at every
       corner
   * - 29
     - change
     - The start-up's ``ready`` hold faded a current into ``x``, and cold
       cases at a high overdrive that no corner names peaked 400 to 515 mV.
     - A follower from the start-up's timer ``hold`` sets a falling floor
       under ``x``, and the timer empties through a copy of I_FIX.
     - ``startup`` at the corners and the crossing corners
       ``cross_ff_cold`` and ``cross_ss_cold_high_supply``, and at fast_hot
       from -40 to -20 C
   * - 30
     - departure
     - The plan's model is Vref = VD2 + Vov2 (sqrt(r) - 1) + S (vdd - 1.8),
       with the square law. The square law misses the native output pair by
       2.5 to 4 mV, and the trim units do not scale with width.
     - The model keeps that equation's terms and adds an EKV interpolation
       for the M3/M4 split with the trim units' own strength, and mobility
       and moderate-inversion terms for M1/M2. Supply enters through each
       block that carries it (row 35). Every term is fitted to its own block
       at the corner, none to the whole circuit's output.
     - project row ``diode_ratio`` and locked row ``model_agreement``
   * - 31
     - serious
     - Vref follows the supply above a few hundred hertz. The rejection is
       45.0 to 46.1 dB at 1 kHz, 7.9 to 8.5 dB at 100 kHz, and Vref gains on
       the supply by up to 5.2 dB near 1 MHz. A 1 us supply step between
       1.62 and 1.98 V moves Vref by 204 to 522 mV. ``x`` follows the supply
       through the G mirror, and the Miller capacitor from ``x`` to the
       ground-referred ``amp_stage`` draws a current out of ``x`` that the
       core can supply only through a Vref error.
     - The compensation is referred to the supply. A regulated or filtered
       rail for the core and the amplifier was rejected by analysis, since
       at 1.62 V and slow_cold the G mirror needs a Vsg of 0.90 V, ``x`` sits
       at 0.73 V and M2 keeps 0.18 V, which leaves no room for a pass device,
       and a rail for the amplifier alone leaves the current out of ``x``.
       The first stage now has an nfet_01v8_lvt pair with a pfet_01v8_lvt
       load on the supply, so ``amp_stage`` follows the supply like ``x``
       and the Miller capacitor carries no supply current. A degenerated
       five-transistor transconductor with a 2 MOhm and 1 pF load drives the
       follower, and 0.45 pF on ``d4`` matches its capacitance to ``x``'s.
       The low-frequency floor of the core is unchanged, so
       ``psrr_stretch`` stays on the pending list, and the M3 drain diode
       that would raise it is recorded in the design notes.
     - ``psrr`` to 10 MHz with project rows ``psrr_100k`` and ``psrr_min``,
       ``supply_step`` with project rows ``supply_step_excursion`` and
       ``supply_step_settle``, and the stretch row ``psrr_stretch``, at every
       corner, and ``psrr`` at every crossing in the crossing record
   * - 32
     - minor
     - The loop's phase margin was run only at the four corners. At ff,
       1.62 V, -40 C and 5 pF it reads 45.09 deg at code 0 and 45.42 deg at
       code 16, with no wiring in the amplifier.
     - The crossing record runs ``loop`` at 1 and 5 pF and ``psrr`` at every
       crossing, beside ``op``, ``startup`` and ``range_step``. With the
       amplifier of row 31 the least phase margin over the crossings is
       75.45 deg, at ``cross_sf_cold`` with 5 pF in the ambient range (crossing
       record of 2026-12-25).
     - ``make crossings`` (the crossing record)
   * - 33
     - serious
     - The review of row 31's amplifier before it was built found four
       cases. At fs, 1.62 V and 85 C the 10 us power-up peaked 210 to 242 mV,
       because ``amp_stage`` wound up while the bias overshot. The
       transconductor's tail runs in triode at every corner. The supply step
       moves by about 75 mV per pF of difference between the capacitances of
       ``x`` and ``d4``. On the 100 us ramp Vref peaked up to 318 mV at fs,
       1.62 V and -40 C.
     - Two pfet_01v8_lvt diodes bound the first stage's swing, and the peak
       at fs, 1.62 V and 85 C is 27 to 28 mV. The source resistors set the
       transconductance, so the triode tail stays, and the netlist says so.
       The balance on ``d4`` sits at the bottom of the step's curve, with a
       wiring budget of 0.15 pF for the drawn amplifier. The slow-ramp peak
       is still 314 to 317 mV at that crossing, and no row holds it yet.
     - ``startup`` at every crossing in the crossing record,
       ``supply_step`` at every corner, ``startup_slow`` at the crossings
       (``signoff sim crossings/logbir_crossings.toml startup_slow``)
   * - 34
     - serious
     - ``slope_mismatch`` meets its row with 6.52 uV/K from 40 samples, but
       160 samples at tt give 7.67 uV/K against 6.67, so the trim reserve of
       20 uV/K is 2.6 sigma of the untrimmed slope. A diode on M3's drain,
       which met ``psrr_stretch``, raised the 40-sample figure to 7.99 uV/K.
     - Not fixed. The M3 drain diode is not in the design, and the row
       stays met at its own 40 samples. The finding is on the pending list.
     - ``signoff sim signoff/logbir.toml slope_mismatch --corner tt
       --samples 160`` on this design and on the diode build
   * - 35
     - serious
     - The model missed by 2.81 mV at the supply's ends and 0.58 mV at code
       31, where no bench compared it.
     - Blocks run at three supplies. The model adds the pair and tail drains
       and G against I4.
     - ``model``
