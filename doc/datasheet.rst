LOGBIR datasheet
================

LOGBIR is a resistorless square-law bandgap reference on SKY130 for the
readout IC of a cooled infrared focal-plane array. Its output Vref is flat
around the centre of the temperature range you select with the ``cool`` pin,
the cooled range (-40 to 0 C, centre -20 C) or the ambient range (0 to 85 C,
centre 40 C). A five-bit trim code sets the zero-TC point within the range.
LOGBIR runs from 1.62 to 1.98 V and from -40 to 85 C, and needs no external
parts.

How it works
------------

Two diode-connected pnp_05v5_W3p40L3p40 devices D1 and D2 run at a 10:1
current ratio and drive the gates of the NMOS pair M3/M4. M3/M4 work in weak
inversion and split their tail current I_T in the ratio r = I3/I4, which the
diode voltage difference and the width ratio W3/W4 set. A mirror of gain G
copies M4's current into M2 of the native output pair M1/M2, whose tail is G
times I_T and in which M2 is six times as wide as M1. An error amplifier holds
M2's drain at the mirror's diode node and drives Vref onto M1's gate, so that

.. math::

   V_\mathrm{ref} = V_\mathrm{D2} + V_\mathrm{ov2}\left(\sqrt{6r} - 1\right),
   \qquad
   V_\mathrm{ov2} = \sqrt{\frac{2 G I_T}{(1 + r)\,\beta_2}}

VD2 falls with temperature. The bias current I_T comes from a self-biased,
resistorless reference and grows roughly as mu Cox (kT/q)^2, so Vov2 grows
about in proportion to absolute temperature and cancels the fall of VD2. The trim code
sets W3/W4, and so r and the gain of the rising term. The range pin removes a
unit from both G ratios together (G is 4 in the ambient range and 3.67 in the
cooled range), which moves the zero-TC point down to the cooled range.

Block diagram
-------------

::

    start-up ──── kick ────► bias ──── pbias, nbias ────► core (drawn)
       │                                                  D1, D2 at 10:1 ──► M3/M4, tail I_T
       │                                                  trim units on M4, G mirror ──► M2
       │                                                  M1/M2, tail G I_T
       │                                                     │ x, d4         ▲ M1 gate
       │                                                     ▼               │
       └──── hold ────────────────────────────────────► error amplifier ──► vref ──► load, 1 to 5 pF

    cool, trim4 to trim0 ──► pin buffers ──► core (range units, trim gate drivers)

The core holds the diodes and their current sources, both pairs, the trim
units and their gate drivers, the G mirror and the tails, and is drawn and
extracted. The bias, start-up, error amplifier and pin buffers are schematic
blocks. The amplifier's compensation uses res_high_po resistors, which set
the loop's zero and gain but not Vref, so the reference itself stays
resistorless.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
   * - vref
     - output
     - reference voltage, for a high-impedance load of 1 to 5 pF (2 pF
       nominal) that takes no DC current
   * - cool
     - input
     - 1 selects the cooled range, 0 the ambient range (static CMOS level)
   * - trim4 to trim0
     - input
     - trim code, trim4 the MSB, code 16 the untrimmed mid code (static CMOS
       levels)

Electrical characteristics
--------------------------

The figures come from the sign-off's benches at four corners. Each bench
loads Vref with 2 pF of MIM capacitance and drives the pins from kit
inverters of standard-cell size, and the untrimmed rows run at code 16.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - Process
     - Supply
     - Temperature
     - Wire resistance and capacitance
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low
   * - slow_hot
     - ss
     - 1.62 V
     - 85 C
     - low

The trim bench sweeps temperature itself at the corner's process and supply,
and the model bench at the corner's process and at 1.62, 1.8 and 1.98 V, so
their rows cover the whole range at every corner.

.. include:: characteristics.rst

Trim procedure
--------------

Each die needs one code for each range, and you pick both on the tester.
``cool`` selects the range, and each range has its own code, which the
integrator stores and applies with the range. Trim the cooled range with
``cool`` at 1 and the ambient range with ``cool`` at 0.

The procedure measures the centre slope, the change of Vref between two
temperatures 2 C either side of the range's centre, divided by 4 K. It aims
the centre slope at a target, which differs between the ranges.

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 18

   * - Range
     - ``cool``
     - Temperatures held
     - Target slope
   * - cooled
     - 1
     - -22 and -18 C
     - 0 uV/K
   * - ambient
     - 0
     - 38 and 42 C
     - +18 uV/K

The ambient target is not zero because the ambient window is asymmetric
about 40 C and the curvature is negative. A centre slope of +18 uV/K centres
the box between 0 and 85 C (Design notes, section "Ambient box").

A set bit raises the centre slope, so a binary search from the MSB finds the
code. For each range:

#. Start from code 0.
#. For each bit from trim4 down to trim0, add the bit to the code kept so far
   and measure the centre slope. Keep the bit unless the centre slope less the
   target is above zero.
#. The search ends on the highest code c whose slope lies at or below the
   target. Set code c and measure it once more. The search never sets code
   0, so this is code 0's only measurement, and for any other code it
   confirms that the code has been written.
#. The slopes of c and c + 1 bracket the target, and the search has measured
   c + 1. Keep whichever code has its slope nearer the target, c on a tie and
   c alone when c is 31.

Each range thus takes six slope measurements, twelve readings of Vref, and a
die takes 24. Each reading must resolve Vref to about 14 uV, half of bit 0's
step over the 4 K. Vref's flicker noise below 10 Hz is larger than that, so
average the slope over several pairs of readings. A noise analysis at code 16
gives 34 to 46 uV rms from 0.1 to 10 Hz at the four corners in both ranges,
and 45 to 61 uV rms from 1 mHz to 10 Hz.

After every code change, wait at least 30 us before you measure. After the
largest code changes, 31 to 0 and 0 to 31, Vref comes within 14 uV of its
final value at most 21 us after the pin edge, at slow_cold in the ambient
range for 31 to 0, and every case is within 0.2 uV at 30 us. A wait of 10 us
is too short, because Vref can still be 1.5 mV from its final value then.

Both sets of figures come from scratch runs on commit 1673cbf with the core
drawn and extracted, at the four corners' process and supply, with 2 pF on
Vref. The noise runs are the noise bench's deck with its sweep moved to
1 mHz to 10 Hz. The transients drive the pins through kit inverters of
standard-cell size with 1 ns edges and change the code at 38 C in the ambient
range and at -22 C in the cooled range.

The trim bench of the sign-off picks its codes by this procedure at every
corner, and the
characteristics table gives the trimmed slopes and boxes it reached, the
reserve of slope beyond the target at codes 0 and 31, and each bit's step.

Application notes
-----------------

Load
  Connect Vref to a high-impedance input of 1 to 5 pF (2 pF nominal) that
  takes no DC current. The Vref loop's phase margin is given at 1 and 5 pF.
  A resistive load or a larger capacitor is outside what the benches cover.

Start-up
  LOGBIR starts by itself when the supply comes up, with no external parts.
  A start-up circuit injects current into the bias until it runs, then turns
  off, and works at DC as well as on a ramp. While it injects, it holds Vref
  low, so that Vref does not follow the bias current's overshoot, and then
  lets Vref rise onto its final value. The table gives the settling time
  after 10 us and 100 us supply ramps and the largest excursion of Vref above
  its final value. Drive the pins from the same supply, so that the range
  and the code are in place as it comes up, as in the benches. Take Vref as
  valid only after the power-up settling time.

Range switching
  When you change ``cool``, Vref steps by the range step in the table and
  settles within the range settling time given there. Apply the new range's
  code with it. When you change ``cool`` and the code together, wait for the
  longer of the range settling time and the wait after a code change that
  the trim procedure gives.

Code changes
  One code changes the centre slope by about one LSB, the step of bit 0 at
  the ambient centre in the table. Because the trimmed term is proportional to absolute
  temperature, a code step also moves Vref, by about the slope step times the
  absolute temperature. Clearing trim4 turns on 16 trim units and pulls
  charge from VD2, so Vref swings away from its new value and settles for
  about 20 us after a code change. The codes are static pins, so in normal
  use this happens only while you trim. An on-chip trim search must keep the
  same wait of 30 us after each code change as the trim procedure. No run of
  the sign-off measures the settling after a code change or the step in Vref
  per code, and the model's ``valid`` flag returns after the range settling
  time, which is shorter than this wait.

Supply and noise
  The table gives the supply current at typical, the rejection of supply
  ripple at 1 kHz and the output noise from 10 Hz to 10 kHz. In the same
  sign-off run the rejection at 100 kHz is at least 25.09 dB and the least
  rejection from 10 Hz to 10 MHz is 7.51 dB, both at slow_hot in the ambient
  range. The error amplifier's first stage and
  its compensation ride on the supply, as the core's mirror nodes do, so
  supply ripple reaches Vref only as the loop's residual error. The
  rejection is flat at the core's floor up to a few kilohertz, falls to its
  least between 1 and 3 MHz, where the loop gain has run out, and recovers
  above. Filter the supply where ripple near 1 MHz, such as clock ripple from
  the readout IC, matters at the 20 dB level.

  A supply step is passed on to Vref for a few microseconds. The table below
  gives the ``supply_step`` bench's figures at each corner. These and the
  rejection figures above come from the sign-off run that ``.ci/run`` made on
  a clean clone of commit 5c4a04b on 2026-12-25, with the core drawn and
  extracted and the other blocks schematic.
  The supply steps between 1.62 and 1.98 V in 1 us, in the ambient range at
  code 16. The excursion is the largest distance of Vref from its new
  settled value, and the settling time runs from the start of the edge to
  within 0.1%.

  ========== ========================== ========================
  Corner     Excursion, up / down (mV)  Settling, up / down (us)
  ========== ========================== ========================
  tt         21.1 / 17.1                5.65 / 5.42
  slow_cold  23.8 / 20.9                5.07 / 4.83
  fast_hot   20.1 / 15.8                6.31 / 6.07
  slow_hot   21.8 / 17.9                5.61 / 5.44
  ========== ========================== ========================

Plots
-----

``make plots`` draws these plots. The transistor plots come from the ``make
plots`` run of 2026-12-25 on commit edab83d, which ran ``signoff sim
signoff/logbir.toml trim psrr noise startup`` at the four corners with the
core drawn and extracted. The plot of Vref against code was drawn alone by
the model plot of ``doc/plots.py``, from the parameter files of the ``make
records`` run of 2026-12-25 on commit 1673cbf that ``model/record.md``
records.

.. figure:: logbir_trimmed_vref.png
   :width: 100%

   Trimmed Vref against temperature in the cooled and the ambient range, at
   every corner, from the ``trim`` bench's trimmed sweeps, each at the code
   that the trim procedure picked there.

.. figure:: logbir_vref_code.png
   :width: 100%

   Vref at each range's centre against the trim code, from the model at each
   corner.

.. figure:: logbir_psrr.png
   :width: 100%

   Supply rejection against frequency from 10 Hz to 10 MHz at code 16, from
   the ``psrr`` bench.

.. figure:: logbir_noise.png
   :width: 100%

   Output noise density of Vref at code 16, from the ``noise`` bench.

.. figure:: logbir_startup.png
   :width: 100%

   Vref during power-up on a 10 us supply ramp at code 16, from the
   ``startup`` bench.

.. figure:: logbir_core_layout.png
   :width: 100%

   Layout of the drawn core, as ``make gds`` draws it and ``make layout-png``
   renders it. Its area is in the characteristics table.

Model
-----

``model/logbir_model.sv`` is a real-number SystemVerilog model of Vref
against temperature, supply, range and code, with noise, the power-up
settling time and the range settling time. It evaluates the equation above
block by block: the diode law of D2, the logarithm of the diodes' current
density ratio, the bias current's law over temperature, supply and the input
tail's drain voltage, the input pair's split in weak to moderate inversion
with the trim units and the drains of M3 and the trim units on the supply,
the G mirror's ratio in each range against M4's current, the output tail, and
the output pair's square law with its mobility and moderate-inversion terms
and M1's drain on the supply. It solves the equations again only when an
input moves.

.. list-table:: Ports
   :header-rows: 1
   :widths: 16 12 14 58

   * - Port
     - Direction
     - Type
     - Function
   * - temperature
     - input
     - real
     - die temperature in C
   * - vdd
     - input
     - real
     - supply in V. Below 1.5 V the model holds Vref at 0 and starts a new
       power-up when the supply returns.
   * - cool
     - input
     - logic
     - range, as the pin
   * - trim
     - input
     - logic [4:0]
     - trim code, as trim4 to trim0
   * - vref
     - output
     - real
     - Vref in V, with noise
   * - valid
     - output
     - logic
     - high once the power-up settling time has passed since power-up and the
       range settling time since the last change of ``cool`` or the code

.. list-table:: Parameters
   :header-rows: 1
   :widths: 18 22 60

   * - Parameter
     - Default
     - Function
   * - PARAMETERS
     - ``"model_parameters.txt"``
     - file of the corner's parameters; the plusarg
       ``+logbir_parameters=FILE`` overrides it
   * - SEED
     - 1
     - seed of the noise
   * - NOISE
     - 1
     - 0 leaves the noise out
   * - STEP_NS
     - 100.0
     - time between output updates, in ns
   * - NOISE_STEPS
     - 200
     - updates between noise draws, which sets the noise bandwidth to 25 kHz
       at the defaults

The model moves Vref toward each new settled value with one time constant.
After power-up it reaches 0.1% of Vref at the power-up settling time, and
after a change of ``cool`` or of the code it reaches 0.1% of the range step
at the range settling time. The dip after a code change is not modelled. The
noise is white noise plus flicker noise, the latter from first-order sections
spaced half a decade apart.

Parameters at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off's model bench derives the parameters at each corner from block
simulations, each biased by the real bias and start-up, never from the whole
circuit's output. It simulates:

- the diodes and the input pair at codes 0, 1, 2, 4, 8, 16 and 31 from -40 to
  85 C in 5 C steps, at 1.62, 1.8 and 1.98 V, which give the diode law and
  its supply slope, the current density ratio, the bias current's law, and
  the pair's slope factor, specific current, trim unit strength and supply
  terms;
- the G mirror in both ranges at codes 0, 16 and 31 and the three supplies,
  with its output held at the diode node's voltage as the error amplifier
  holds it;
- the output pair and its tail in both ranges at eight current ratios that
  span codes 0 to 31 at the corner's supply, and at three of them at each
  other supply;
- the start-up and range-step benches, for the two settling times and the
  range step;
- a noise analysis of the whole circuit at code 16 in the ambient range, to
  which it fits the white and the flicker density.

Each fit is refused if it misses its block by more than the bench's own
bound. The bench writes the parameters to ``model_parameters.txt`` in its run
folder (``build/signoff/logbir/spec/model/CORNER/`` after a sign-off run),
one ``name index value`` line each. It then runs the model's testbench, holds
the model to its own equations and its noise to the transistors' density,
runs the trim procedure on the model at the corner's supply, and compares
the model with the whole circuit over each range at codes 0, 16 and 31 and
the trimmed code, at 1.62, 1.8 and 1.98 V and the corner's own supply. The
largest difference is the model row of the characteristics table.

To derive the parameters at one corner while you work, run
``make sim BENCH=model CORNER=tt``, which writes them under
``build/signoff/logbir.sim.model/spec/model/tt/``.

Long records
~~~~~~~~~~~~

``make records`` uses the model for what is too long for the transistors,
and ``model/record.md`` holds its run of 2026-12-25 with its commands,
figures and misses. It takes each corner's parameters from the model bench,
draws 1,000 dies whose two offsets carry the slope and Vref mismatch that the
transistor mismatch runs measured at tt, trims each die in each range by the
procedure above, and sweeps Vref at every code of both ranges. In that run
every die meets the specification's 60 uV/K and 4 mV and the project's
3.5 mV design box at every corner in both ranges. In the cooled range 15 dies
at slow_cold and 16 at fast_hot trim to code 0 or 31, so their reserve is
used up. The mismatch
there is two offsets and leaves the curvature alone, so read the box shares
as optimistic.

Running the model
~~~~~~~~~~~~~~~~~

The model needs Icarus Verilog with ``-g2012``. To run its self-checking
testbench on a corner's parameters, compile both files and pass the
parameter file and an output file for the testbench's sweeps:

.. code-block:: sh

   iverilog -g2012 -o build/model.vvp model/logbir_model.sv model/logbir_model_tb.sv
   vvp -n build/model.vvp +logbir_parameters=build/signoff/logbir/spec/model/tt/model_parameters.txt \
       +logbir_sweeps=build/model_sweeps.txt

The testbench checks the power-up and range-change timing and the valid flag,
the settled values against the static equation, the noise variance, and runs
the trim procedure in both ranges. It prints its count of checks and
failures, and each range's trimmed code.

In your own testbench, instantiate the model with a corner's parameter file
and drive its real inputs:

.. code-block:: systemverilog

   logbir_model #(.PARAMETERS("model_parameters.txt"), .SEED(3)) reference (
       .temperature(die_temperature), .vdd(supply), .cool(cool), .trim(code),
       .vref(vref), .valid(vref_valid));
