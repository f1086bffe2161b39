Design notes
============

Each note records a design failure met while the first cut was built, with
its cause and its fix. The runs are scratch simulations of single blocks
unless a note names a bench.

Core
----

pfet_01v8 G mirror at slow_cold
  With the G mirror in pfet_01v8, the operating point at ss, 1.62 V and
  -40 C put ``x`` at 0.403 V and ``cs12`` at 0.280 V against a Vdsat of 0.30 V
  for M2. M2 worked in triode and Vref read 1.253 V against 1.300 V with the
  fix. The cause is the threshold of pfet_01v8, whose diode needs about
  1.2 V there. The mirror is now pfet_01v8_lvt.

Compensation at ``x``
  A plain MIM capacitor from ``x`` to ground would have needed 20 to 70 pF to
  make ``x`` dominant. A Miller capacitor from ``x`` to the amplifier's
  internal stage gives the same pole with far less area.

Miller zero near crossover
  When the output tail grew, the phase margin fell to 27 to 40 deg because the
  Miller zero moved close to the unity-gain frequency. A 3.9 pF capacitor, a
  3 uA amplifier tail and a wider input pair moved it back out.

Slope falling above 40 C
  In the first cut the output tail's nfet units (Vdsat about 0.26 V at 85 C)
  left saturation as ``cs12`` fell to 0.19 V, so G I_T sagged by 1.6 to 2.9%
  and the ambient box reached 8.6 mV. With an ideal tail in its place the
  ambient curvature went from -6.3 to +0.8 uV/K2. M2 is now twice M1, which
  lowers Vov2 and lifts ``cs12`` to 0.25 V at 85 C.

Trim steps off their binary weight
  Narrow trim units on M3 were weak in weak inversion, so the carries from
  code 7 to 8 and 15 to 16 stepped 7.3 to 7.7 mV against about 2 mV
  elsewhere. Every bit is now 2^k equal units, and on M4 a set bit turns its
  units off, which keeps each step within 10% of its weight.

Power-up slowed by bias load
  Larger tails put more gate area on ``nbias`` and stretched the power-up to
  66 us with the first bias. Native M1/M2 at L 16 keep the tails at 19 units
  for the same Vov2.

Model bins
  pfet_01v8_lvt has no model bin at L 40, so the G mirror stays at L 20. Units
  of W 1 broke the amplifier's input range at slow_cold and units of W 0.5
  left M2 0.1 V of margin, so the mirror uses W 0.7.

Error amplifier output stage
  A native NMOS source follower cannot reach Vref at 1.62 V once its body
  effect is counted, because ``x`` and ``d4`` sit about 0.7 V below the
  supply. The amplifier uses a pfet_01v8_lvt input pair and a pfet_01v8_lvt
  source follower with its n-well on ``vref``.

Range step
  The plan expected a range step of 11 to 17 mV from a diode curvature of
  about -1.2 uV/K2. The first cut simulated -2.6 to -2.8 uV/K2 and needed
  -41.5 mV at tt. Once the output tail stayed saturated, one unit of 16 in
  both G ratios is enough.

Trim codes near the top
  With the final bias the trim search landed on codes 25 and 26 at tt, about
  0.8 of a G unit short of PTAT gain. One more fixed unit in both G ratios
  (G = 4, or 3.75 cooled) moves the codes toward mid scale and lifts Vref
  away from the 1.10 V limit.

Trim span short of the process spread
  With trim units of W 1.4 the span was 8.5%, and the sign-off run before this
  change put the slow_cold codes at 0, where ``slope_cooled`` read 62.7 uV/K.
  At code 16 the untrimmed ambient slope reads +96 uV/K at ss, +24 uV/K at tt
  and -52 uV/K at ff (1.62 to 1.98 V, scratch runs), while VD2's slope moves
  by less than 5 uV/K, so the PTAT term carries the spread. Three sizings
  were tried with ``signoff sim trim`` at every corner. Units of W 2.44
  covered every corner with codes 4 to 28 but put bit 0 at 8.5 uV/K and bit 4
  at 142 uV/K at slow_cold, outside their windows. Units of W 1.93 with M3 at
  103.5 um landed on codes 3 to 31, and M3 units of W 7.3 with trim units of
  W 1.99 on codes 0 to 28. Units of W 1.99 with M3 units of W 7.1 keep every
  bit inside its window and land on codes 1 to 30. That leaves one code to
  spare at each end, not the two codes and three sigma of mismatch that the
  plan asks for.

Ambient box at slow_cold
  The trimmed ambient box is the tightest row at slow_cold. The sign-off run
  of 2026-12-24 reads 3.968 mV against 4 mV, and the trim sizings of the note
  above gave 4.35, 4.014 and 4.125 mV. A scratch sweep at ss and 1.62 V
  splits the curvature into -0.75 uV/K2 from VD2 and -0.93 uV/K2 from the
  PTAT term, whose bend grows toward 85 C. A power law of the measured
  exponent would bend the PTAT term the other way, so the cause lies in the
  pair or the bias current's temperature law and is not found yet.

Bias and start-up
-----------------

Supply sensitivity of 11%/V
  Drain-induced barrier lowering in the wide weak-inversion pair, whose
  drains sat on ``pbias``, moved the current with the supply. An
  nfet_01v8_lvt cascode on the pair gate fixed it. It is lvt because
  ``pbias`` is only 0.31 to 0.34 V at the cold corners.

Feedthrough at 1 kHz
  The cascode's gate-drain overlap carried the supply swing on ``pbias`` into
  ``kick``, and the loop amplified it to 1.5 to 3.2%/V. A 0.5 pF MIM
  capacitor from the supply to the degeneration node cancels it at tt.

Second stable state
  In a supply-ramp transient the degeneration node floated high with the
  triode device off, and the bias never started. The operating-point check
  had not shown it. A small sink on that node removes the state.

Model warnings at ss
  pfet W0.42 L20 gave "Pclm not positive", and pfet W0.5 L2 and nfet W0.42 L1
  gave a negative Eta0. Those devices were resized.

Copy mismatch
  A 2 by 2 copy feeding ``xnref`` left a 3% gap between the currents of
  ``xpref`` and ``xnref``. A single unit like ``xpref`` closes it.

Loop gain of the first bias
  The first bias held its current with a loop gain near 0.75. The loop
  amplified the offset of ``xpref`` about four times, so the current's sigma
  was 5.4% over 20 seeds, its noise was 4.4e-4 of the current, and it took
  76 us to settle at tt.

Flat temperature law
  The first bias used an nfet triode device, whose mobility exponent fades at
  high overdrive, so its current went as about T^0.2. Vref then needed about
  1.29 V for zero TC and carried a large curvature. The second bias uses a
  pfet triode device and a pfet gate diode, and its current goes as about
  T^0.88 at tt.

Bent temperature law
  The second bias went as T^1.08 from -40 to 0 C and as T^0.55 from 40 to
  85 C. Its weak-inversion pair actually ran in moderate inversion, so its
  voltage bent with temperature, and the triode gate diode's overdrive
  exponent fell from 0.97 cold to 0.44 hot. With the core this gave an ambient
  curvature of about -9 uV/K2, a 10 mV box, and a zero-TC Vref below 1.10 V,
  so the trim search ran to code 0 at every corner. Pair units of W10 L20
  and a pfet_01v8_hvt gate diode of W5.5 L20 straighten the law to T^0.65 at
  tt (0.66 cold, 0.59 hot), where the core's curvature nearly vanishes.

Cascode headroom at slow_cold
  The second bias's PMOS cascodes took their gate from a bias referred to
  ground, which fell to 0.14 V at slow_cold and left the cascoded devices out
  of saturation. The supply then reached the current at 6 to 9%/V and the
  whole reference rejected the supply by 34 dB. The cascodes are now
  pfet_01v8_lvt with their gate on a bias that follows the degeneration node,
  which keeps 0.2 V or more across the cascoded devices and gives 45.9 dB.

Slow settling of the bias
  The loop mirror's gate ``kick`` carries about 10,000 um2 of gate, 60 to
  90 pF, driven by a diode of about 5 uS, and the start-up lets go with the
  current still several times its final value. In the sign-off run of
  2026-12-24 Vref takes 124 to 175 us to settle after power-up, so the
  power-up settling row stays open. A twice-current version of
  the loop showed a second, nearly stuck state and was dropped.

Loop gain of the second bias
  With the triode gate diode sourced at the supply, the triode's own
  drain-voltage term pushed the loop gain to about 0.8, and the supply reached
  the current at 10 to 25%/V. Sourcing the gate diode at the degeneration
  node lowered both.

Start-up deadlock
  An nfet cascode bias drawn from the loop itself was dead in the zero-current
  state. The cascodes are nfet_01v8_lvt with their gates on ``kick``, which the
  start-up drives.

Width-dependent copy ratio
  A W 6.75 pfet copy of W 6 units gave a ratio of 1.059 instead of 1.125,
  because the pfet model depends on width. The copy is built from equal units,
  9 against 8.

False operating points
  ngspice returned "Transient op" solutions at -40 C and in some mismatch
  samples. The scratch benches now fail on that note, and settling and
  mismatch figures come from transients.

Benches
-------

Noise analysis stored nothing
  A ``save`` of the output node also limited what ``.noise`` kept. The noise
  deck now runs ``delete all`` before ``.noise``, and its supply carries
  ``ac 1`` because ``.noise`` needs an input source.

Zero-volt operating points
  A supply given only as a PWL is 0 V in ``.op`` and ``.dc``. The trim
  bench's transient check caught it, and every small-signal and trim deck now
  gives the supply a DC value too.

Silent measurements
  A ``meas`` whose window lay past the end of the run printed 0 with no error.
  Every figure is now computed in Python, which fails when a window is not
  covered.

Ringing in long settles
  Trapezoidal integration rang on 5 us steps with a 1 pF load. The long
  settles that give final values use gear integration.

Slow trim sweeps
  Every ``.dc temp`` point fell back to gmin stepping. The trim bench sweeps
  the box in 1 C steps and only the slope window in 0.5 C steps, which took
  its time at tt from 420 s to 160 s.

Seed order
  The model header sets ``.option seed=1`` and the first seed option wins, so
  scratch mismatch decks gave identical samples until their own seed came
  before the header.

Dead operating points at slow_cold
  With the second bias, ngspice's operating-point search fails at slow_cold
  under the kit's settings (``ngbehavior=hsa``) and its fallback lands in the
  zero-current state, so ``.op``, ``.ac``, ``.noise`` and ``.dc`` found Vref
  near 0.15 V while a transient settled at 1.11 V. A guess for Vref alone did
  not fix the cooled range. The loop, psrr and noise benches and every trim
  sweep now settle a power-up first, write its node voltages with
  ``wrnodev``, and solve their operating point from them as ``.nodeset``. Each
  bench still compares its operating point with a settled transient. The
  start-up itself still leaves ngspice's unaided operating point in the wrong
  state at that corner.

Windows shorter than the bias settling
  The second bias takes about 200 us to settle, so the op bench's read-out at
  250 to 300 us and the range step at 150 us came before the final state. The
  op bench now reads 0.9 to 1 ms, the start-up and mismatch records run to
  500 us, and the range steps at 800 and 1000 us.
