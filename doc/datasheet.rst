abelift regulated voltage doubler
=================================

abelift is a regulated voltage doubler for SKY130. It makes a trimmed 3.00 V
rail for loads of 0 to 1 mA from a 1.7 to 1.95 V input, over -20 to 85 C,
with 500 pF of output capacitance on chip. The system provides a 5 MHz clock
and a 1.2 V reference. A low level on en powers the converter down, and a
clocked wake-up reports power-good and ready.

No pass transistor follows the pump. In each half of a cross-coupled doubler
the switch that discharges the flying capacitor into the output is, for its
half period, the output device of a three-stage switchable amplifier. The two
halves take turns every half period, so the loop stays closed and the output
is regulated continuously. The amplifier is stabilised by time-multiplexed
enhanced active-feedback frequency compensation and has no Miller capacitor.
The technique follows H. Lee and P. K. T. Mok, "An SC Voltage Doubler with
Pseudo-Continuous Output Regulation Using a Three-Stage Switchable Opamp",
IEEE Journal of Solid-State Circuits, vol. 42, no. 6, June 2007.

Unless a paragraph names another run, every figure here comes from the
``signoff run signoff/abelift.toml`` of a clean-clone ``.ci/run`` of commit
e3092aa. The plots come from ``make plots`` and ``make plots-model`` runs at
tt and 1.8 V of commit 95f1c02 (the name in each plot's title), whose
converter differs from that of e3092aa in the routing of the amplifier's two
inputs and in the current of the output bleed's comparator. The converter's
benches simulate the amplifier from the netlist that Magic extracts from its
layout (capacitance only) and every other block from its schematic, with
estimated junction areas and wire loads. The model's figures are marked as the
model's.

Block diagram
-------------

.. code-block:: text

                   vin                                                 vout
                    |                                                   ^
   clk --> +--------v--------+   bottom drives   +-------------------+  |  Cout
   en  --> | clockgen        |------------------>| doubler           |--+  500 pF
           | duty correction,|                   | Ml1-4, Mr1-4      |
           | non-overlap,    |---+ side selects  | Mal Ral, Mar Rar  |---> vh (20 pF)
           | level shifters  |   |  (VH domain)  | VH selector       |
           +--------+--------+   |               | Cf1, Cf2 500 pF   |
                    | gated clk  v               +----^---------^----+
           +--------v-----+   +-----------------+     | gl      | gr
           | sequencer    |-->| amplifier       |-----+---------+
           | (SV)         |   | A1 DFC AL2 AR2  |<--- vout (Aa with Cal, Car)
           +--^------+----+   | Aa ffwd adapt.  |<--- fb -------------+
              |      |        +--------^--------+                     |
       pg_raw |      +--> pgood, ready | ssref                +-------+------+
              |              +---------+--------+             | divider      |<-- vout
              |              | softstart, bias  |<-- vref     | trim[3:0]    |
              |              +------------------+             +-------+------+
              |   +------------------+                                | pg taps, fbb
              +---| pgood comparator |<-------------------------------+
                  +------------------+                                |
                                                    +-----------------v----+
                                       vout sink <--| output bleed         |<-- ssref
                                                    | on above 1% high     |
                                                    +----------------------+

en reaches the clock generator and the sequencer through a deglitch filter.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 11 17 60

   * - Pin
     - Direction
     - Level
     - Function
   * - vin
     - supply
     - 1.7 to 1.95 V
     - Input and logic supply.
   * - vss
     - ground
     - 0 V
     -
   * - vout
     - output
     - 3.00 V, 0 to 1 mA
     - Regulated output with 500 pF on chip. No external capacitor is needed.
       While the output stands more than 1.0% above its target (after a load
       release, or held up from outside), an on-chip bleed sinks 95 to
       122 uA from it (a DC sweep of the bleed block alone at the three
       corners, schematic; design notes, "Output sags and pgood falls after
       a release to no load"); it is off at target and in power-down.
   * - vref
     - input
     - 1.2 V
     - Reference. It drives gates and capacitors only; in power-down it
       draws 0.37 nA at ff_hot.
   * - clk
     - input
     - vin logic
     - 5 MHz clock, duty 40 to 60%. The clock generator restores equal half
       periods from it. Its duty filter loads clk with two 200 kohm resistors
       in series to vss, with 3 pF at their midpoint, so the clock source
       supplies 2.32 uA on average at 1.8 V and 50% duty whenever the clock
       runs, in power-down too (a transient of the filter's devices alone at
       tt, schematic; design notes, "Clock pin load in power-down"). The first
       clocks after power-up come up to 0.65 us late while the filter charges
       (design notes, "CI over its CPU budget"), and a clock that keeps running
       through power-down keeps it settled.
   * - en
     - input
     - vin logic
     - Enable, high for operation. A low pulse shorter than 50 ns is ignored
       and one longer than 200 ns powers the converter down, at every corner.
       Between the two, either can happen. A power-down that the filter
       accepts under load lets the load drain the rail until the pump runs
       again, and the converter then wakes up from where the output is. After
       en low for 0.3 us at 1 mA the first bottom-plate edge comes 0.15 to
       0.18 us after en returns and pgood 13.95 to 13.96 us after it, and the
       output falls to 0.19 V at ff_hot (0.36 V at tt, 0.55 V at ss_cold) in
       between (the re-enable deck's restart at 1 mA, at the three corners).
       en must be low while vin rises and until vin is within its operating
       range, because the sequencer has no power-on reset. With en high as
       vin rises the wake-up fails: the sequencer can stay unregulated, or
       report ready without regulating.
   * - trim[3:0]
     - input
     - vin logic
     - Trim code, static. Code 8 is nominal, and each code moves the output by
       0.45 to 0.58%.
   * - pgood
     - output
     - vin logic
     - High once the output has passed 98.5% of its target and the comparator
       has stayed high for 4 clocks. It falls at once when the output falls
       below 97.0%, whether the clock runs or not.
   * - ready
     - output
     - vin logic
     - Wake-up complete, 16 clocks after pgood. It falls only with en.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Input supply vin
     - 1.7
     - 1.8
     - 1.95
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Load current
     - 0
     -
     - 1
     - mA
   * - Reference vref
     -
     - 1.2
     -
     - V
   * - Clock frequency
     -
     - 5
     -
     - MHz
   * - Clock duty (high time over the period)
     - 40
     - 50
     - 60
     - %

The three sign-off corners are tt (1.8 V, 27 C, typical passives), ss_cold
(1.7 V, -20 C, high resistance and capacitance) and ff_hot (1.95 V, 85 C, low
resistance and capacitance). The benches drive clk, en and trim through 1 kohm
with 1 ns edges and vref through 2 kohm.

Wake-up
-------

The sequencer counts the en-gated clock, so the wake-up is set by clock
counts: en to pgood into 3 kohm took 14.05 to 14.66 us over the corners
(ss_cold slowest, where the first clocks come latest while the duty filter
charges) and ready followed about 3.2 us later.

.. list-table::
   :header-rows: 1

   * - State
     - Outputs
     - Leaves when
   * - OFF
     - all low
     - en is high and the reset synchroniser has released (2 clocks)
   * - BIAS
     - bias on, clocks running, output switches off
     - 8 clocks
   * - SOFTSTART
     - the reference ramps from the output's present level
     - 48 clocks
   * - PGOOD
     - reference bypassed; pgood after 8 clocks of settling and 4 clocks of
       the comparator high
     - pgood has been high for 16 clocks
   * - READY
     - ready
     - en falls

A low en returns every state to OFF at once. OFF is reached only through en
low (see the en pin). Because the soft-start capacitor follows the output's
divided level in BIAS, a re-enable ramps from where the output is.

.. image:: wakeup.png
   :width: 640

Trim
----

The production trim chooses one code at 27 C and 1.8 V with 1 mA of load, the
code nearest 3.00 V, and that code is held over temperature and supply. The
untrimmed output error, which the trim takes out, is reported and not bound.
The trim run reads the output at code 8 with the corner's process and
passives and the mismatch draw of the die: -0.013% at tt, +0.001% at ss_cold
and -0.050% at ff_hot, and -0.102 to +0.137% over the 6 fixed-seed mismatch
samples of the regulation bench at tt. Every one of these dice took code 8.
A code moves the output
by 0.45 to 0.58% (the divider's block bench; rows ``trim_step_min`` and
``trim_step_max`` below), so the trimmed output is within about 0.3% of
3.00 V at 27 C before the loop's own error.

Electrical characteristics
--------------------------

Every row of the specification and every row of our own, with its limit and
its worst case over the three corners (and over the fixed-seed mismatch
samples where a row has them). The trim code is found at 27 C for each die and
held. A stretch row is printed and gates nothing. The status is the sign-off
command's own wording: it says "on the schematic" because the converter as a
whole is not drawn, although the amplifier in it is simulated from its
extraction.

.. include:: datasheet_rows.rst

One figure misses its limit:

* ``overdrive_min``: after a bench source, stronger than the output bleed,
  has held the output at 3.297 V at every corner for about 4.7 us at no
  load, a 1 mA load that comes 1 us later pulls the output to 2.350 V at
  ss_cold (2.492 V at tt, 2.601 V at ff_hot) against 2.91 V, and it is back
  within 1% in 1.67 us.
  The first stage cannot act until the load has pulled the output back to
  3.0 V, and its first node must then rise from the first-stage clamp to its
  working level. A system that back-drives vout should expect this dip.

Over a clock duty of 40 to 60% (``make duty`` on commit aca4cd0, the circuit
of 95f1c02, outside CI) the ripple at 1 mA is at most 31.66 mV at tt, ss_cold
and ff_hot, and 39.57 mV at the crossing of ss transistors, 1.7 V and -20 C
with low passives, against 40 mV. The trimmed output stays within 2.9962 to
3.0031 V at 0 and 1 mA over the same runs.

After a release from 1 mA to no load the output overshoots (row
``release_overshoot``) and, while it stands more than 1% high, the bleed takes
it back at about 0.2 V/us, so the amplifier is saturated for a shorter time.
The lowest output at no load until the return is 2.967 V (ff_hot; 2.972 V at
tt and 2.975 V at ss_cold), and pgood stays high (row ``release_pgood``). Without the bleed the output sagged to 2.900 V at ss_cold after the overshoot and pgood fell
(design notes, "Output sags and pgood falls after a release to no load").

Line regulation, load regulation and the output error against load
----------------------------------------------------------------------

From the regulation bench (output after trim, mean over 1 us, at no load from
21 to 22 us and at 1 mA from 25 to 26 us):

.. list-table::
   :header-rows: 1

   * - Corner
     - No load, 1.7 V
     - No load, 1.95 V
     - 1 mA, 1.7 V
     - 1 mA, 1.95 V
   * - tt
     - 3.0008 V
     - 3.0024 V
     - 2.9987 V
     - 3.0006 V
   * - ss_cold
     - 3.0018 V
     - 3.0031 V
     - 2.9996 V
     - 3.0012 V
   * - ff_hot
     - 3.0000 V
     - 3.0020 V
     - 2.9972 V
     - 2.9995 V

The line regulation (the change from 1.7 to 1.95 V) and the load regulation
(the change from no load to 1 mA) follow from these runs. ``make test``
prints them after the sign-off (``abelift/regulation.py``), and the table
below is generated from the same run's values:

.. include:: datasheet_regulation.rst

At most 0.30%/V of line regulation (ff_hot at 1 mA) and 0.092%/mA of load
regulation (ff_hot at 1.7 V). On the 6 fixed-seed mismatch samples at tt and 1.8 V the
output is 3.0000 to 3.0065 V at no load and 2.9969 to 3.0041 V at 1 mA.

The model predicts the output error from the divider's ratio and trim step,
the reference error and the held amplifier's offset and DC loop gain (249 to
509 over the corners and loads), and the ripple from the handover, the late-phase droop and the
step between the halves, each from block runs at the corner:

.. list-table::
   :header-rows: 1

   * - Model at
     - 0 mA
     - 0.25 mA
     - 0.5 mA
     - 1 mA
   * - tt, error
     - +0.073%
     - +0.041%
     - +0.029%
     - +0.016%
   * - tt, ripple
     - 0.6 mV
     - 12.5 mV
     - 13.7 mV
     - 26.9 mV
   * - ss_cold, ripple
     - 0.7 mV
     - 13.3 mV
     - 16.0 mV
     - 29.0 mV
   * - ff_hot, ripple
     - 0.5 mV
     - 11.5 mV
     - 11.6 mV
     - 27.7 mV

Against the model bench's own transistor run at 1 mA (28.7, 28.9 and
29.9 mV), the model's ripple is 6.4, 0.1 and 7.3% low at tt, ss_cold and
ff_hot (row ``model_ripple``, limit 20%). The plot below shows the
transistor figures at 0 and 1 mA with the model's four points.

.. image:: error_ripple.png
   :width: 640

Ripple and load step
--------------------

The ripple is set by the handover between the two halves: for about 8 ns at tt
(3.2 ns of gap and 4.8 ns of settling, from the model bench's block runs)
neither output switch conducts fully while the incoming gate settles, and late
in each phase the switch current falls below the load as the flying capacitor
droops. The model takes the two terms from block runs (handover gap from the
clock generator, settling and late shortfall from an amplifier transient with
the selects toggling) and puts them on the output capacitor measured at the
corner.

.. image:: ripple.png
   :width: 640

The load-step deck steps the load from 0.1 to 1 mA in 100 ns, releases it to
no load 7 us later and brings it back to 1 mA after 10 us at no load. Worst
over the corners: 161.5 mV of undershoot on the step (ff_hot), back within 1%
in 1.17 us (ss_cold), 177.2 mV of overshoot on the release and 204.9 mV of
undershoot on the return (both ff_hot), and no fall of pgood. From a settled
1 mA the deck then releases the load three more times and brings it back
after 1, 2 and 4 us, while the output is still high: the overshoots are at
most 178.1 mV and the returns dip at most 212.7, 194.3 and 197.2 mV below
the output settled before the release (all at ff_hot). The plot
shows the first 41 us.

.. image:: load_step.png
   :width: 640

Loop gain
---------

The loop is measured with one phase's switch state held, loaded by the output
switch and capacitor, broken at vout and at fb, and the lower margin is taken.
The peak near 7 kHz is the bench's 1 H feed of the held top plate resonating
with the flying capacitor, not a part of the loop.

.. image:: loop_gain.png
   :width: 640

Noise
-----

The model estimates the output noise from .noise of the amplifier in each
held phase at 1 mA, integrated from 10 Hz to 10 MHz, with the fully-on thick-oxide
switches (active footer, idle keeper, trim switches), whose kit noise model
gives a negative figure when fully on, replaced by the thermal noise of their
on-resistance. It is an estimate, with no periodic noise analysis of the
switching converter: 219 uV rms at tt, 196 uV rms at ss_cold and 248 uV rms
at ff_hot (worse of the two phases, model bench of the same run). The
switching ripple, about 30 mV peak to peak at 1 mA, is the larger
disturbance.

Layout
------

The amplifier with its compensation capacitors is drawn by
``layout/amplifier.py``: 56,196 um2 (193.5 x 290.4 um), with a common-centroid
input pair whose two inputs are routed as a matched pair, no DRC violation and an LVS match in the ``signoff run
signoff/amplifier.toml`` of the same CI run (SIGNOFF PASS). The flying, output
and VH capacitors (about 0.76 mm2 of MIM at the kit's 2 fF/um2, by calculation)
and the other blocks are not drawn.

.. image:: amplifier_layout.png
   :width: 480

The plots in this document are generated: ``make plots`` and
``make plots-model`` run the benches at tt and ``doc/plots.py`` draws them, and
each names the commit that it was drawn at. The table of rows is generated by
``abelift/datasheet.py`` from the sign-off run's table.
