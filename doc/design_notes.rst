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
  Miller zero moved close to the unity-gain frequency. A larger Miller
  capacitor, a 3 uA amplifier tail and a wider input pair moved it back out.

Phase margin with the wide M2
  With M2 at six times M1 the phase margin at slow_cold and 5 pF fell to
  51 deg. The Miller capacitor is now 5.6 pF, which holds the unity-gain
  frequency near 330 kHz.

Slope falling above 40 C
  In the first cut the output tail's nfet units left saturation as ``cs12``
  fell to 0.19 V at 85 C, so G I_T sagged by 1.6 to 2.9% and the ambient box
  reached 8.6 mV. With an ideal tail in its place the ambient curvature went
  from -6.3 to +0.8 uV/K2. Widening M2 against M1 lowers Vov2 and lifts
  ``cs12``.

Tail sag that corrected curvature
  Raising ``cs34`` alone made the ambient curvature worse. Wider M3 and M4
  went from -2.9 to -3.9 uV/K2 at tt, and their bodies on ``cs34`` to
  -3.5 uV/K2. The input tail's sag at 85 C raises M1/M2's current ratio and
  bends the PTAT term up, while the output tail's sag bends it down. Scratch
  runs with an ideal input tail gave -4.1 uV/K2 and with an ideal output tail
  -2.0 uV/K2. Both tails are now stiff. The pair's bodies on ``cs34``, in an
  isolated p-well, and two diode source units on D2 lift ``cs34``, and M2 at
  six times M1 lifts ``cs12``. The curvature is now -2.3 to -2.6 uV/K2.

Tail margin and width
  A tail unit's gate is on ``nbias``, so a wider unit carries more current at
  the same vdsat. The tails' margins come from their source nodes, not from
  their widths.

M2 near triode at sf and -40 C
  With M2 at six times M1 and the lower W3/W4, I4 and the G mirror's Vsg
  rose, ``cs12`` rose too, and M2 kept 3.5 mV of margin in a scratch run at
  sf, 1.62 V and -40 C. G mirror units of W 1.5 leave M2 and the amplifier
  tail about 100 mV each there.

Model bins
  pfet_01v8_lvt has no model bin at L 40, so the G mirror stays at L 20.

Trim steps off their binary weight
  Narrow trim units on M3 were weak in weak inversion, so the carries from
  code 7 to 8 and 15 to 16 stepped 7.3 to 7.7 mV against about 2 mV
  elsewhere. Every bit is now 2^k equal units, and on M4 a set bit turns its
  units off, which keeps each step within 10% of its weight.

Error amplifier output stage
  A native NMOS source follower cannot reach Vref at 1.62 V once its body
  effect is counted, because ``x`` and ``d4`` sit about 0.7 V below the
  supply. The amplifier uses a pfet_01v8_lvt input pair and a pfet_01v8_lvt
  source follower with its n-well on ``vref``.

Range step
  The plan expected a range step of 11 to 17 mV from a diode curvature of
  about -1.2 uV/K2. The first cut simulated -2.6 to -2.8 uV/K2 and needed
  -41.5 mV at tt. Once the output tail stayed saturated, one unit of 16 in
  both G ratios was enough, until the bias changes for power-up moved the
  cooled codes (next two notes).

Cooled codes at the end of the range
  With one range unit of 16, the cooled range trimmed 2 to 6 codes below the
  ambient one, and its slope at code 0 was -6.4 uV/K at slow_cold, so its
  reserve was 6.36 uV/K against 20. The cooled trim spans about 220 uV/K and
  the process spread takes 165 of it, which leaves at most about 27 uV/K at
  each end. The range pin now switches 4/3 of a unit (8.3% of G) in both G
  ratios, and the cooled codes centre like the ambient ones. A share of 1.5
  units would leave fast_hot near 18 uV/K. Stacks of units gave 0.47 to 0.54
  of a unit with bias and temperature, so they were not used.

Wide units off their width ratio
  Wide range units of exactly 4/3 width (pfet W 2, nfet W 2.67) raised the
  ambient slope by about 24 uV/K at slow_cold and 18 uV/K at fast_hot at every
  code, because the nfet carries about 4% more current per width at W 2.67
  and the pfet 1 to 6% less at W 2, and the output pair's current ratio
  follows the difference. Units of W 2.04 (mirror) and W 2.58 (tail) carry
  4/3 of a unit's current, and the ambient reserves came back within
  3.5 uV/K of their old figures (``signoff sim ... trim`` at the four corners).

Range step at the fs crossing
  With the 4/3 share the range step at code 16 reads -33.381 mV at fast_hot
  and -37.617 mV at the fs crossing at 1.62 V and 85 C (``make crossings``,
  2026-12-24), outside the project window of -35 to -9 mV that was set
  around the first design. Between the two built shares, one unit and 4/3,
  the cooled reserve at slow_cold and the step at the fs crossing move
  roughly in proportion. By that interpolation a share of about 1.23 units
  keeps the reserve at 20 uV/K and one of about 1.24 keeps the step inside
  the window, which leaves no margin for either, so the miss is listed as
  pending.

Trim reserve short of the process spread
  The first cut's search landed on codes 1 and 30 at slow_cold and fast_hot,
  one code from the ends, because the PTAT gain rested on the weak-inversion
  pair's ratio and moved by about 220 uV/K from ss to ff. Scratch sweeps of
  codes 0 and 31 at slow_cold and fast_hot gave these cooled reserves. With
  the bodies on ``cs34``, two D2 source units and M2 at two times M1 they
  were 22.6 and 11.8 uV/K. M2 at three times M1 gave 52.4 and -8.1 uV/K with
  M3 units of W 7.1, and 15.2 and 19.6 uV/K with W 7.57. M2 at six times M1
  with M3 units of W 5.7 gave 19.4 and 23.5 uV/K. Carrying more of the PTAT
  gain on M2/M1's width ratio narrows its process spread. Pair units 1.25
  times wider, trim units of W 2.37 and M3 units of W 6.67 now give the
  reserve rows at every corner.

Trim bits out of their windows
  Trim units of W 2.49 put bit 4 at 126.96 uV/K at slow_hot and the span at
  14.34% at fast_hot, outside their windows. Units of W 2.37, with M3 at
  W 6.67 to re-centre the codes, bring both back inside.

Ambient box
  The first cut's ambient box at slow_cold read 3.968 mV against 4 mV,
  because the trimmed slope landed anywhere in one LSB and the tails' sag
  bent the PTAT term. The ambient search now aims at +18 uV/K, the mean of
  the centre slopes that gave the least box in scratch sweeps at the four
  corners (14.9 to 21.1 uV/K), and takes the nearer bracketing code.

Drawn core
----------

Diode ring contacts
  The first contacts on the diode's collector and base rings ran into the
  ring corners, where contacts from two sides overlapped, and both DRC decks
  failed (KLayout's ct.1 and ct.2, Magic's mcon.1 and mcon.2). Each side's
  row of contacts now stops short of the corners.

Guard-ring ties
  The first layout tied each row's guard rings only at its left end through
  li1, several kilohms along a 180 um row. A met2 strap with contacts in every
  gap between units now ties the rings along the whole row.

Layout fault
  The first planted layout fault wired a bit 1 unit to gate 0. Once the
  script checked its own pattern counts, that slip stopped the build before
  LVS. The fault now exchanges the gate nets of trim bits 3 and 4, which only
  LVS can see.

Wire load
  The extracted core carries about 3 pF of wiring (``d4`` alone 643 fF)
  against about 100 fF of estimates in the first cut's schematic. Range
  settling at fast_hot slowed from 1.24 to 2.38 us and the slow_cold phase
  margin fell by 2 deg, both inside their limits.

Supply path
-----------

The runs in this section are ``signoff sim`` runs of the ``psrr``, ``loop``,
``op``, ``startup`` and ``supply_step`` benches on the extracted core, with
the amplifier changed in a scratch copy of the tree, unless a note says
otherwise. The notes from "Amplifier referred to the supply, five-transistor
transconductor" on describe the amplifier now in the design. The earlier
ones record attempts that are not in it.

Rejection floor at low frequency
  The rejection at 10 Hz is 50.0 dB at tt, 51.3 dB at fast_hot, 53.7 dB at
  slow_cold and 55.3 dB at slow_hot, so curing the feed-through above a few
  hundred hertz alone leaves about 50 dB at 1 kHz at tt. An AC run on the
  schematic core at tt with the supply split by group gave these shares of
  dVref/dVdd: the G mirror's supply alone, which moves ``x``, ``d4`` and the
  drains of M2 and M4, -22 mV/V; M3's drain alone +15 mV/V; M1's drain
  alone -0.9 mV/V; the bias, the pbias sources, the amplifier and the pins
  +5.2 mV/V; in all -3.05 mV/V. M3 and M4 work in weak inversion with their
  drains about 1.5 V and 0.6 V above ``cs34``, so their output conductances
  differ and their current ratio moves with the supply. The bias current
  moves by about 2%/V. The floor is a partial cancellation of these terms.
  A better bias alone would lower it, and the drains of M3 and M4 need equal
  voltages, or cascodes, first.

Cancelling capacitor on the amplifier's mirror
  A second 5.6 pF capacitor from ``d4`` into the amplifier's mirror diode
  was meant to cancel the current that the Miller capacitor carries into
  ``amp_stage``. It gave 41.2 dB at 1 kHz at tt, worse than before, because
  the error comes from the current drawn out of ``x``, which the core can
  supply only through a Vref error, not from the current into
  ``amp_stage``.

Amplifier referred to the supply, diode load
  An amplifier with an nfet_01v8_lvt input pair, ``x`` on the output side
  and a pfet_01v8_lvt mirror load puts ``amp_stage`` on the supply like
  ``x``, so the Miller capacitor carries no supply current. A
  pfet_01v8_lvt transconductor from ``amp_stage``, an nfet mirror and a
  2 uA pull-up then drive the follower's gate, which had an nfet_01v8_lvt
  diode to ground. pfet_01v8 loads left the input pair in triode, since
  their Vsg is 1.29 V at 1.5 uA. With lvt loads and a W1 L10 transconductor,
  tt gave 49.1 dB at 1 kHz, 21.2 dB at 100 kHz, at least 12.3 dB up to
  10 MHz and 59 to 67 deg, and fast_hot 50.2 dB and 71 to 76 deg. slow_cold
  oscillated with Vref swinging from 0.70 to 1.56 V. The follower's gate
  must sit at Vref less the follower's Vsg, which falls as the pfet
  threshold rises, while the diode's voltage rises with the nfet threshold,
  so at slow_cold the diode carried tens of nanoamperes and the conversion
  gain soared.

Amplifier referred to the supply, resistor load
  The same amplifier with a 500 kOhm res_high_po load on the follower's
  gate, and a W2.5 L10 transconductor so that it reaches its current at
  slow_cold, gave 40 to 49 deg at tt with a unity-gain frequency of 530 kHz,
  61 kHz at fast_hot and 2 MHz with -15 deg at slow_cold, which still
  oscillated. The pull-up and the resistor set the transconductor's current
  from 33 nA to about 1 uA over the corners, and its transconductance with
  it.

Amplifier referred to the supply, degenerated transconductor
  A source resistor on the transconductor sets its transconductance near
  1/R_s, so the gain to the follower's gate rests on a resistor ratio.
  With a resistor to ground as the gate's load, the gain, the pull-up and
  the resistor conflict. The resistor must carry the gate's 0.5 to 0.9 V,
  the transconductor's largest current (at 1.62 V, about 0.57 V over R_s)
  must exceed the pull-up, and the gain is the resistor ratio, so a gain
  near 1 leaves the largest current below the pull-up. A build with
  R_s = 1.6 MOhm, a 400 kOhm load and a 4:1 mirror latched with Vref at the
  supply at tt. With the load made a 600 kOhm resistor in series with
  4.4 pF, which carries no DC current, the loop puts the gate wherever the
  follower needs it. That build met 56.6 to 61.7 deg at 229 to 253 kHz,
  29.3 to 34.3 dB at 100 kHz and 17.6 to 18.9 dB at least up to 10 MHz at tt
  and slow_cold, with 50.0 dB at 1 kHz at tt. It peaked 654 to 677 mV at
  power-up at tt. The pbias pull-up follows the bias current's overshoot
  after start-up (3.4 uA against 0.5 uA at tt), while the degenerated
  transconductor sinks at most 0.87 uA, so the gate rises as soon as the
  hold lets go. Clearing the hold only when both ``nbias`` and the
  transconductor's mirror run left 615 mV. An undegenerated transconductor
  sinks enough but made the loop ring at tt. These builds are the fourth and
  fifth recorded attempts.

M3 drain on a diode
  With M3's drain moved from the supply onto a pfet_01v8_lvt diode of about
  the G mirror diode's current density, so that M3 and M4 see equal drain
  voltages, the rejection at 10 Hz rose to 52.5 dB at tt, 52.2 dB at
  fast_hot, 82.2 dB at slow_cold and 60.7 dB at slow_hot (schematic core).
  The trim moved, and slow_cold trimmed at codes 1 and 3 with a cooled
  reserve of 7.64 uV/K against 20 (``trim`` bench, schematic core). Moving
  M1's drain onto the same diode as well broke the operating point at the
  slow corners. Neither change is in the design.

M3 drain on a diode, re-centred
  A second build moved M3's drains onto nine pfet_01v8_lvt units of W 1.5
  L 20, the G mirror diode's own unit, which carry I3 at about the density
  at which the mirror diode's four units carry I4, and narrowed M3's units
  from W 6.67 to 6.52 to re-centre the trim. On the schematic core with the
  amplifier of commit 97f115d, the rejection at 10 Hz rose to 53.8 dB at tt,
  53.3 dB at fast_hot, 68.1 dB at slow_cold and 64.4 dB at slow_hot, and
  every trim row held, with cooled reserves of 22.6 to 100.9 uV/K. The
  model bench's fit of the input pair then missed its block by 0.06%
  against its own bound of 0.05%, because the pair's slope factor bends
  more with temperature once M3's drain moves with it, so the model row was
  not measured. ``slope_mismatch`` read 7.60 uV/K against 6.67 on the
  schematic core, against 7.02 before, the untrimmed Vref fell to 1.0548 V
  at fast_hot in the cooled range against 1.05, and the input tail's margin
  fell to 51.3 mV at slow_hot against 50. The build was then drawn, with
  the nine units in the G mirror's rows, and the drawn core passed its DRC
  and LVS. With the core extracted and the amplifier of this design, the
  rejection at 1 kHz read 52.9 to 61.2 dB at the four corners, 23.0 to
  25.6 dB at 100 kHz and at least 7.8 dB up to 10 MHz, so
  ``psrr_stretch`` was met. A model pair law in inverse temperature, in
  place of the cubic in temperature, brought the model bench's fit within
  its bound at every corner on the schematic core, with ``model_agreement``
  0.36 mV at worst. ``slope_mismatch`` read 7.99 uV/K with 40 samples
  against 6.67, however, and 160 samples gave 8.16 uV/K against 7.67 uV/K
  for the design's own core. The diode adds about 6% to the slope's spread,
  and the row then misses, so the build is the sixth recorded attempt on the
  rejection floor and is not in the design.

Amplifier referred to the supply, five-transistor transconductor
  The amplifier in the design keeps the supply-referred first stage of the
  earlier builds and turns the second stage into a five-transistor
  transconductor. A pbias-tailed pfet_01v8_lvt pair, each side degenerated
  by 770 kOhm, compares ``amp_stage`` with the first stage's mirror node
  ``amp_mirror``, and an nfet mirror takes the difference into the
  follower's gate ``fgate``. Both halves come from one tail, so the gate's
  drive is bounded alike in both directions and follows the bias current's
  overshoot in both alike, which cured the earlier builds' pull-up. The
  gate's load is 2 MOhm in series with 1 pF. The loop is type 2 with a zero
  near 80 kHz, and the mirror half of the first stage carries a fast part of
  the error that sets most of the phase margin. At the four corners it gave
  77 to 96 deg, 25 to 28 dB at 100 kHz, at least 7.5 dB up to 10 MHz, and
  20 to 24 mV on a 1 us supply step. The rejection at 1 kHz is then the
  core's floor, 49.93 dB at tt. This is the seventh recorded attempt and the
  one built.

Slow tail of the PI load
  With 0.9 MOhm and 8 pF on ``fgate``, the zero sat at 22 kHz, and the
  10 us power-up settled only at 49.7 us at tt against 50, on a tail of
  about 6.6 us. Lower loads with more capacitance peaked 130 to 176 mV at
  power-up at tt. 2 MOhm and 1 pF settle it at 27 to 39 us at the corners.

Windup at the fs crossing
  At fs, 1.62 V and 85 C the 10 us power-up peaked 210 to 242 mV
  (crossing record). After the hold clears, ``nbias`` overshoots, the
  mirror node drops at once, while ``amp_stage`` follows slowly behind the
  Miller capacitor, so the transconductor sees up to 0.67 V and drives
  ``fgate`` high. Two pfet_01v8_lvt diodes of W 4 L 0.5 between
  ``amp_stage`` and ``amp_mirror`` bound the first stage's swing and bring
  the peak to 27 to 28 mV. Diodes of W 1 L 1 left 156 mV.

Filtered or replica reference for the transconductor
  Feeding the transconductor's reference side from ``amp_mirror`` through
  2 MOhm with 0.5 pF to the supply, or from a replica of the balanced first
  stage with 1 to 4 pF to the supply, was meant to slow the reference like
  ``amp_stage``. The phase margin fell to 10 to 34 deg, because the mirror
  node carries half of the error at full speed. Neither is in the design.

Clamp across the load resistor and a late release
  Antiparallel pfet_01v8_lvt diodes across the 2 MOhm raised the 10 us
  power-up peak to 140 mV at tt and 299 mV at fast_hot. Clearing the hold
  only once the start-up's timer had fallen raised it to 198 to 420 mV and
  the settling to 54 to 94 us, since the loop then starts from Vref near
  0.3 V with both integrators empty. Neither is in the design.

Balance of ``x`` and ``d4``
  ``x`` carries the Miller capacitor and M2's drain and ``d4`` only the G
  mirror's gates, so above 100 kHz they follow the supply unequally. The
  supply step moved Vref by about 40 mV at tt with nothing on ``d4``, 23 to
  27 mV with 0.35 pF, 20 to 24 mV with 0.45 pF and 28 to 34 mV with 0.6 pF at
  the corners, so 0.45 pF sits at the bottom of the curve. The amplifier's
  wiring on ``x`` and ``d4`` must match within about 0.15 pF once it is
  drawn.

Slope spread with more samples
  ``slope_mismatch`` meets its row with 6.52 uV/K from its 40 samples, but
  the same bench with 160 samples at tt gave 7.67 uV/K on this design's
  extracted core (``signoff sim signoff/logbir.toml slope_mismatch --corner
  tt --samples 160``). The trim reserve of 20 uV/K is then 2.6 rather than
  3 sigma of the untrimmed slope, and the row's margin comes from the draw
  of its 40 samples. Any change to the core that reorders the devices draws
  a new set, so this row is the first to watch.

Slow power-up at the fs crossing
  On the 100 us ramp Vref peaks 314 to 317 mV above its final value at fs,
  1.62 V and -40 C, against 167 to 169 mV with the amplifier of commit
  97f115d and 23 to 51 mV at the four corners (``startup_slow`` in the sign-off run of
  commit 5c4a04b). The hold
  clears while the supply is still at 1.44 V and the bias overshoots, and
  the transconductor's proportional path passes the first stage's error at
  once. No row holds this peak yet.

Bias and start-up
-----------------

Supply sensitivity of 11%/V
  Drain-induced barrier lowering in the wide weak-inversion pair, whose
  drains sat on ``pbias``, moved the current with the supply. An
  nfet_01v8_lvt cascode on the pair gate fixed it. It is lvt because
  ``pbias`` is only 0.31 to 0.34 V at the cold corners.

Feedthrough at 1 kHz
  The cascode's gate-drain overlap carried the supply swing on ``pbias`` into
  ``kick``, and the loop amplified it to 1.5 to 3.2%/V. The bias has no
  capacitor from the supply to the degeneration node. The supply rejection
  row is met without one.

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
  so the trim search ran to code 0 at every corner. Pair units of W/L 0.5
  (then W10 L20, now W6 L12) and a pfet_01v8_hvt gate diode of W5.5 L20
  straighten the law to T^0.65 at tt (0.66 cold, 0.59 hot), where the core's
  curvature nearly vanishes.

Cascode headroom at slow_cold
  The second bias's PMOS cascodes took their gate from a bias referred to
  ground, which fell to 0.14 V at slow_cold and left the cascoded devices out
  of saturation. The supply then reached the current at 6 to 9%/V and the
  whole reference rejected the supply by 34 dB. The cascodes are now
  pfet_01v8_lvt with their gate on a bias that follows the degeneration node,
  which keeps 0.2 V or more across the cascoded devices and gives 45.9 dB.

Slow settling of the bias
  The loop mirror's gate ``kick`` carried about 10,000 um2 of gate and the
  pair's gate ``pair_gate`` about 7,200 um2, so the loop had two slow poles.
  The start-up let go with the current several times its final value, and
  in the sign-off run of 2026-12-24 before this change Vref took 124 to
  175 us to settle after power-up. Shortening the mirror alone to one string
  of 4 W8 L20 units per branch gave 69 to 87 us, and shrinking it further
  alone made the loop ring. The mirror (W4 L10) and the pair (W6 L12) now
  shrink together at their old W/L, which takes the loop's time constant at
  tt from 8.6 to about 3 us and moves I_B by less than 1%.

Fast ``kick``
  With an ideal unity buffer on ``kick`` and 0.5 to 2 pF left there, the
  bias loop oscillated, because the pair's positive gain of up to 8 outran
  the degeneration. A native follower on ``kick`` rang and relaxed. Neither
  is in the design.

Start-up by the pair gate
  Injecting by pulling ``pair_gate`` down deadlocked, because the cascode
  bias sink is gated by ``kick`` and the cascodes stayed shut. A release
  sensed on ``pbias`` limited itself, because ``pbias`` carries the injected
  current too. The start-up now senses the current of one ``nbias`` unit
  against a fixed current and drives ``kick``.

Vref at the supply during power-up
  The bias current still overshoots 2.6 to 6.4 times its final value at
  power-up, and Vref followed it to the supply. Three causes were found in
  turn. While ``vd2`` charges, M4 carries nothing, ``d4`` floats above the
  amplifier's input range and the follower drives Vref up, so the amplifier
  now floors the G mirror diode current. ``pbias`` wakes before the tails,
  with ``amp_stage`` already high, so the amplifier holds ``amp_stage`` low
  until ``pbias`` runs and bounds ``x`` below ``d4``. Those two left 84 to
  288 mV. A ``ready`` hold from the start-up then lifted ``x`` above ``d4``
  until the bias had come back (next notes). Capping the injection instead
  cut the overshoot but made the peak worse (308 to 460 mV), because the
  large bias nodes then slewed slowly and the amplifier wound up.

Release of the power-up hold
  A hold on ``amp_stage`` that ended with the injection, plus about 3 us,
  still let Vref peak 200 to 315 mV, because the bias current needs about
  7 us to come back from its overshoot. Holding ``amp_stage`` longer wound
  the amplifier up, because M2 pulled ``x`` 0.6 V below ``d4``. The hold then
  lifted ``x`` above ``d4`` through a W1 L1 pfet (W1 L4 let go at tt), timed
  by a 0.72 pF capacitor that the start-up empties and a copy of I_FIX
  refilled at 0.03 to 0.045 V/us. A release 1.25 times faster made the core
  loop slew and ring by 459 mV at tt. The floor under ``x`` below replaced
  this hold.

Start-up relaxing at ff and cold
  The first release point, I_B equal to I_FIX, sat at 0.6 to 0.8 of the final
  current at the corners' own temperatures, but I_FIX rises and I_B falls
  toward the cold end. At ff, 1.98 V and -20 C the start-up and the bias
  relaxed against each other, Vref moved by 98 mV with a period of about
  6 us, and the trim bench's transient check at fast_hot failed in the CI
  run of 2026-12-24. Two sense units on ``nbias`` now release at I_FIX/2.

Fading hold on ``x``
  The ``ready`` hold was a current into ``x`` that faded with a slow timer,
  so nothing regulated ``x`` while it faded. Cold and at a high overdrive
  (ff at 1.62 V and ss at 1.98 V, both at -40 C, and ff at 1.98 V from -40
  to -20 C), M2's surplus less the hold passed the amplifier's tail current,
  ``x`` fell to the clamp 0.5 V below ``d4`` with ``amp_stage`` at ground,
  and Vref slewed through the range where M1 is off and peaked 400 to
  515 mV. An nfet_01v8_lvt follower from a falling timer ``hold`` now sets a
  floor under ``x``, so ``x`` meets ``d4`` at the timer's rate and Vref
  climbs in step. Those cases now peak under 1 mV.

Timer sink on ``nbias``
  Emptying the timer through a long nfet on ``nbias`` kicked the bias with
  that nfet's gate charge when the timer reached ground. Vref dipped 1.5 mV
  at 55 to 70 us and settling took up to 61.6 us. The sink now copies I_FIX
  through its own diode, three W1 L16 units in series.

Floor at fs
  At fs and 1.62 V a W2 L0.5 follower needed 0.58 V of Vgs during the bias
  overshoot, so the floor sat below ``d4`` and Vref peaked 243 mV. A W10
  L0.25 follower works within 0.1 V of its threshold and holds ``x`` above
  ``d4`` there. Its body sits on ``x``, which needs an isolated p-well once
  the amplifier is drawn.

Cascode on the gate-diode copy
  ``xgate_source_cascode`` had 66 mV across it at slow_cold, because
  ``triode_gate`` sits only 0.27 V above vss there. It is removed, and the
  copy alone keeps I_B within 0.4% of the cascoded value.

Bias mismatch and the slope
  Smaller bias units raised the untrimmed spread from 0.00251 to 0.00423
  sigma/mean and the untrimmed slope's mismatch sigma at tt. On 24 seeds the
  slope moves about 6.9 uV/K per 1% of the bias current, whose sigma was
  0.86% before the shrink. The core adds about 4.3 uV/K.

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

Model
-----

Block operating points
  Each block sweep solved its first operating point from scratch after a
  ``reset`` and fell back to gmin stepping, about 10 s a sweep. The model
  bench settles the bias once at -40 C, seeds every block deck from it, and
  changes codes and ranges with ``alter`` on the pin sources, which took the
  input pair's seven codes from about 70 s to 20 s.

Trim units off their width
  The pair's current ratio missed the width ratio by up to 10% across the
  codes, because the narrow trim units (W 2.37) carry only 0.74 to 0.77 of a
  fixed unit's current per width, and M4 leaves weak inversion as units turn
  off. The model takes the split from the EKV interpolation, with the slope
  factor, the specific current and the trim units' strength fitted at each
  temperature, which meets the block within 0.04%.

Square law of the native pair
  A plain square law for M1/M2 missed the output block by 2.5 to 4 mV, and
  an EKV form with one slope factor by 2 to 3.5 mV. The difference Vov1 - Vov2
  now carries an offset, a mobility term and a moderate-inversion term beside
  the square-law term, fitted over every temperature and current ratio of
  each range. It meets the block within about 30 uV.

Diode current law
  The diode law with a power-law current missed D2's voltage by 73 uV,
  because the bias current is not a pure power of temperature. The diode
  block now measures D2's own current, and the law takes it as a term.

Range switches leaking
  With ``cool`` high, the G mirror's ratio rises from 3.656 at -40 C to 3.763
  at 85 C at fast_hot (``signoff sim signoff/logbir.toml model``, 2026-12-24),
  because the range unit's off switches leak. The cooled range ends at 0 C,
  where the rise is small, and the model takes G as a law of temperature and
  of M4's current.

Correlated die offsets
  The long records draw each die as two offsets, one at the input pair and
  one at Vref. An input-pair offset large enough for the measured slope sigma
  moved Vref by 8.88 mV rms against 3.51 mV measured at tt. The 40 mismatch
  samples of the slope and Vref benches share their seeds, so the records
  take the two offsets' covariance from the samples' own covariance (the
  offsets correlate at -0.93, ``model/record.md``).

Supply and code paths
  Compared at the supply's ends and at codes 0 and 31, the model missed the
  transistors by up to 2.81 mV (slow_hot parameters at 1.98 V, ambient range,
  code 0, 75 C), and by up to 0.58 mV at the corner's own supply at code 31
  and 85 C. Its bench had compared it only at the corner's own supply, at
  code 16 and the trimmed code. Block sweeps at 1.62, 1.8 and 1.98 V found
  the paths. In weak inversion the L 16 pair units gain 13 to 21%/V of drain
  voltage (a scratch DC run at tt gives 21%/V at W 2.37 and 15%/V at W 8.75
  at 0.6 V, 13%/V at W 8.75 at 1.5 V). M3's drain sits on the supply and M4's
  at ``d4``, so the split falls by 1.5 to 5.0%/V of supply, most at code 0,
  where the narrow trim units carry the largest share of M4. M1's drain moves
  the output pair's difference by 0.3 to 0.7 mV/V. At the corner's own supply
  the model had taken I_T and G at code 16, but I_T moves by up to 0.11% with
  the code at 85 C at slow_hot, because the input tail's drain ``cs34``
  follows M4's gate-source voltage, and G moves by 0.07% with M4's current.
  The blocks now run at the three supplies, the G mirror at codes 0, 16 and
  31, and the model carries each path as a term of its block. The model
  bench compares it at codes 0, 16 and 31 and the trimmed code at the three
  supplies, and gives 0.102 to 0.119 mV at the four corners (``signoff sim
  signoff/logbir.toml model`` at the four corners on commit d2585d7). The
  same parameters meet scratch circuit sweeps at codes 5, 7 and 24 and at
  1.7 and 1.9 V within 0.1 mV. Without mismatch the model's trim procedure
  now picks the codes of the ``trim`` bench at slow_cold and slow_hot, where
  it had picked one code off.

Model bench hang
  The model bench waited two update steps of 20 us less than the power-up
  time of 35 us, a negative delay that Icarus took as a very long wait. The
  model now updates every 100 ns and draws its noise every 200 steps.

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
  With the second bias, ngspice's operating-point search failed at slow_cold
  under the kit's settings (``ngbehavior=hsa``) and its fallback landed in
  the zero-current state. The loop, psrr and noise benches and every trim
  sweep settle a power-up first, write its node voltages with ``wrnodev``,
  and solve their operating point from them as ``.nodeset``. Since the
  start-up senses the bias current at DC, the unaided operating point lands
  live at every corner, which the ``op_live`` row holds.

Sawtooth in the trim sweeps
  At reltol 1e-4 a DC temperature sweep held its solution until it snapped,
  so the box sweeps carried a 20 to 30 uV sawtooth. The sweeps and the
  small-signal runs now use reltol 1e-6 and vntol 1e-9, and the trim bench
  fails a sweep whose residual from a smooth fit steps by more than 3 uV. A
  degree-4 fit flagged the bend of the ambient curve near 85 C as a 2.26 uV
  step at tt, so the box sweeps are fitted with degree 6.

Faults in a drawn block
  A fault that patches only the schematic of a drawn block changes nothing
  on the extracted core, or breaks the LVS match. ``swapped_diodes`` swaps
  the pair's gate nets in both the schematic and the layout script.

Windows shorter than the bias settling
  The second bias takes about 200 us to settle, so the op bench's read-out at
  250 to 300 us and the range step at 150 us came before the final state. The
  op bench now reads 0.9 to 1 ms, the start-up and mismatch records run to
  500 us, and the range steps at 800 and 1000 us.
