Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked
concrete cases by hand with the kit's model numbers, and a second reading of
the plan added two more cases. Each finding below gives the failing case, its
severity, the fix in the design, and the bench or run that shows the fix. The
figures quoted as fixes come from the runs named in the last column.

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
       bit now turns its M4 units off. This changes the plan and has not been
       reviewed yet.
     - Review pending. With units of W 1.99, W3/W4 runs from 0.85 at code 0
       to 1.69 at code 31. ``signoff sim trim`` at slow_cold gives bit steps
       of 7.23, 14.5, 29.15, 58.96 and 120.91 uV/K.
     - ``trim`` prints each bit's step; project rows ``trim_bit*``
