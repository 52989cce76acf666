Design review
=============

The plan was reviewed before design work by reviewers with no part in it, who
worked concrete cases through it by hand from the kit's model cards. A second
reading of the plan and the specification added three cases (R2-1 to R2-3).
After the first whole circuit, a reading of the changes to the plan added
DR2-1 to DR2-5, and runs at the corners, on mismatch and at the pins found
CM-1 to CM-6. The fixes for those added a block (the en filter), a first-stage
clamp and a follow state of the soft-start. They were read against the
specification, with simulations of their own, by a reviewer with no part in
them, who found DR3-1 to DR3-3. A review of the drawn and extracted
converter found DR4-1 to DR4-5, and a review of the plan for saturation and
recovery, by hand calculation, found DR5-1 to DR5-5.

Each finding below is covered by a bench or a row of ``signoff/abelift.toml``,
or by the entry of ``signoff/pending`` that names the part still to be built.
Whether a row is met today is shown by ``signoff run`` and by
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Trim taken in a fixed 8 us window still reads the soft-start ramp
       (2.85 V at tt), so the code clamps at 15 and the trimmed output is
       3.105 V. At ss_cold the test windows close before ready.
     - serious
     - Trim and measurement windows open only after ready plus 2 us. The CPU
       budget was recomputed for the longer runs.
     - Production trim in every whole-circuit bench (``benches/trim.inc``),
       which fails the run when regulate comes after the trim load or the
       output still moves in its window, and prints ``trim_code``,
       ``trim_regulate_us`` and ``untrimmed_pct``. Every bench's own window
       opens after ready plus 2 us. Row ``trim_code_typical`` on the startup
       bench.
   * - DR-2
     - The stability bench fed the held top plate through a large resistor,
       which drops 104 V at 1 mA, while a small one shunts Cf out of the loop.
     - serious
     - The active top plate is fed from a source at the phase's mean level
       through a 1 H bench inductor. The bench prints its operating point.
     - ``benches/stability.sp`` (``vout_op``, ``top_op``, ``isw_ma``), rows
       ``phase_margin`` and ``phase_margin_light``.
   * - DR-3
     - At ss_cold, 1.7 V and 1 mA a charge switch with its body at VSS has a
       1.5 V threshold against 1.46 V of drive, and the deficit reaches 0.24 V.
     - serious
     - Charge switches in deep n-well with the p-well at VIN. End-of-charge
       deficit budget 20 mV.
     - ``benches/doubler.sp``, rows ``doubler_deficit`` and
       ``doubler_headroom`` at every corner.
   * - DR-4
     - The 0.1 to 1 mA step starts where the output switch's gm is lowest, so
       a loop sized at 1 mA undershoots 290 to 570 mV.
     - serious
     - Adaptive bias from an output-switch replica, and Aa with Cal or Car as
       a fast path. Effective crossover 1.3 MHz at 0.1 mA.
     - ``benches/load_step.sp`` at every corner (rows ``undershoot`` and
       ``recovery``), row ``phase_margin_light`` at 0.1 mA.
   * - DR-5
     - pgood at 99% of the target sits on the settling tail at ss_cold and
       arrives after 20 us or never, while a die with +0.5% loop error asserts
       pgood 2.2% low. The 1% hysteresis is below the ripple at the tap.
     - serious
     - Every wake-up step is a clock count, pgood follows SOFTSTART, bypass and
       8 clocks of settling, thresholds are 98.5% rising and 97.0% falling,
       and the loop error is bounded to 0.5%.
     - ``benches/startup.sp`` at every corner and on 4 mismatch samples, rows
       ``loop_error`` and ``pg_raw_single_rise``.
   * - DR-6
     - A short power-down in READY restarted soft-start from 0 V while the
       output sagged, so pgood and ready asserted 1.9% and 4.1% low.
     - serious
     - The soft-start capacitor follows fb in BIAS, so a re-enable ramps from
       the present output. In OFF it holds its READY level, because fb floats
       up towards vout there, and the divider's lower feed-forward capacitor
       returns to the switched bottom of the string, so fb is at its ratio of
       vout as soon as the divider is enabled.
     - ``benches/reenable.sp`` with en low for 0.3 us and then, in the same
       run, 1 us at every corner, rows ``reenable_error`` and
       ``reenable_peak``. Off-times of 50 to 200 ns
       fall inside the en filter's band (DR2-3). The sequencer bench
       (``benches/logic/sequencer_tb.sv``, row ``sequencer_bench``) has a warm
       re-enable with pg_raw high from BIAS on.
   * - DR-7
     - At ss, 1.7 V, -20 C with low capacitance the droop across the output
       switch gives 35 mV open loop, and 39 to 43 mV with the gap and the step
       between halves.
     - serious
     - Droop budgeted from the switch's Vsd, gap 5 ns, half-to-half step
       4 mV, and the fast path corrects within the phase.
     - ``benches/ripple.sp`` at every corner (row ``ripple``) and on 6
       fixed-seed mismatch samples at tt (row ``ripple_mismatch``, taken in the
       regulation bench's 1 mA window of those samples). The
       ss/low-capacitance crossing is run outside CI by ``make crossings``.
   * - DR-8
     - With the clock stopped in READY the output falls, but pgood waits for
       four clock edges and stays high.
     - minor
     - pgood falls at once with pg_raw, and only its rise is filtered.
     - ``rtl/sequencer.sv`` (combinational fall). The sequencer bench stops
       the clock in READY at 1 mA and checks that pgood falls with pg_raw
       (row ``sequencer_bench``), and the planted fault
       ``pgood_waits_for_clock``, which makes pgood wait for a clock edge, is
       caught by that row.
   * - DR-9
     - In OFF and BIAS a soft-start resistor held at 0 V draws 6 to 12 uA from
       vref.
     - minor
     - The resistor is open at its vref end in OFF and BIAS.
     - ``benches/shutdown.sp`` prints ``iref_na``, row ``shutdown_vref``.
   * - DR-10
     - Power-down at ff_hot had no budget, and 500 um of 1.8 V PMOS can leak
       over 1 uA.
     - serious
     - Budget of 0.75 uA. Wide devices that are off in power-down are 5 V or
       high-Vt. The sequencer's share comes from its gate-level netlist once the
       flow exists, and is an estimate until then.
     - ``benches/shutdown.sp`` at ff_hot (row ``shutdown_current``), which
       simulates the sequencer's gate-level netlist on the kit's hd cells in
       place of the co-simulated RTL, so the figure includes the cells'
       leakage. The kit's cell netlists give no junction areas, so the cells'
       drain junctions are left out.
   * - R2-1
     - In BIAS the amplifier's reference follows its own feedback, so an
       offset can turn an output switch on and run VOUT towards 2 VIN at no
       load, which pgood (low side only) does not see.
     - serious
     - Both second stages stay deselected, with the output-switch gates at VH,
       until the sequencer asserts ``regulate`` (SOFTSTART on).
     - ``benches/reenable.sp`` prints the highest output after re-enable, and
       the highest in BIAS and in SOFTSTART (row ``reenable_peak`` at every
       corner, 1.95 V at ff_hot). ``make offset-sign`` runs the re-enable at
       1.95 V and tt with the amplifier of the most positive and the most
       negative of 30 offset samples, outside CI. On the schematic of this
       revision (samples 23 and 4, +4.14 and -2.77 mV in the held loop,
       +4.02 and -2.03 mV of loop error before en fell) the highest output
       was at most 0.4 mV above the settled output in BIAS and 1.6 mV
       (0.053%) above it in SOFTSTART, against 1.3 mV for the die without
       mismatch: the output does not run up.
   * - R2-2
     - Breaking the loop only at fb leaves the fast Aa path closed, so the
       margin read there can pass a poorly damped loop.
     - serious
     - The stability bench also breaks the loop at vout, ahead of both the
       divider and Aa's input, and the row takes the lower margin.
     - ``benches/stability.sp`` (``pm_vout``, ``pm_fb``), rows
       ``phase_margin`` and ``phase_margin_light``.
   * - R2-3
     - Trim corrects VOUT but not the amplifier's error at the power-good tap,
       so a die at -2 sigma offset with 0.5% loop error may never assert pgood.
     - serious
     - The amplifier's 3-sigma offset plus finite-gain error is budgeted at
       6 mV at fb.
     - Row ``amplifier_offset`` (6 fixed-seed samples of the held loop at
       every corner) and row ``startup_mismatch``.
   * - DR2-3
     - A re-enable bench with en low for exactly 100 ns sits where a 100 ns
       en filter may ignore the pulse at one corner and graze it at another,
       so a runt can reach the sequencer's reset. Without a filter a low pulse
       of a few tens of ns in READY powers the converter down at once.
     - serious
     - One en filter in the VIN domain (RC and Schmitt trigger) ahead of the
       clock generator and the sequencer. Pulses under 50 ns are ignored and
       pulses over 200 ns act at every corner. The re-enable cases move to 0.3
       and 1 us.
     - ``benches/block/deglitch.sp`` (rows ``deglitch_ignored``,
       ``deglitch_acts`` and ``deglitch_no_runt``) and a 40 ns low pulse in
       READY at 1 mA after the ripple window of ``benches/ripple.sp`` (rows
       ``glitch_output``, ``glitch_pgood`` and ``glitch_ready``), at every
       corner.
   * - DR2-1
     - The model's droop, gap and step terms give about half the transistor
       ripple at ff_hot and tt, because the incoming gate's settling after each
       handover is missing.
     - serious
     - A handover term from an amplifier transient with the selects toggling,
       the gap from a clock generator run and the capacitances from a MIM run
       at the corner.
     - Row ``model_ripple`` at every corner (``abelift/model_bench.py``), and
       the model's own tests (``tests/test_model.py``,
       ``tests/test_model_bench.py``) with known answers. The settling run
       showed that the late part of each phase is as large as the handover
       term, so the droop is the switch current's late shortfall from that run
       (design notes, Model).
   * - DR2-2
     - At a 40/60 clock the long phase droops further, and the headroom falls
       from 185 to about 138 mV.
     - serious
     - The doubler bench and the whole-circuit fixture take a duty parameter
       (clock high time over the period). The clock generator restores equal
       phases: clk is filtered to a near-triangle and compared with its own
       mean ahead of the non-overlap latch.
     - ``benches/doubler.sp`` at duty 0.4, 0.5 and 0.6 at every corner (rows
       ``doubler_deficit`` and ``doubler_headroom``, with the phase's length).
       With equal phases the charge switches' p-well on VSS, once a planted
       fault on the deficit row, stays within 20 mV, so the circuit fault
       moved to the power-good comparator (design notes). ``make duty`` runs the whole-circuit ripple and
       the trimmed output at duty 0.4 and 0.6 at tt, ss_cold, ff_hot and
       ss_cold_low, outside CI. Before the correction the ripple was 39.5 and
       39.4 mV at ss_cold and 54.0 and 52.2 mV at ss_cold_low with the
       extracted amplifier. With it the ripple was at most 32.0 mV at the
       three corners, and 40.2 and 39.3 mV at ss_cold_low against 40 mV. On
       the circuit of 95f1c02 it is at most 31.7 mV at the three corners and
       39.6 and 38.7 mV at ss_cold_low, so every case holds.
   * - DR2-4
     - With the extracted amplifier, the model, the flow and the faults, CI
       would pass the 30 minutes that it aims at.
     - serious
     - The production trim starts from a held state (output held at 3.0 V,
       soft-start node at vref) and reads the output from 8 to 9 us. Faults
       run on short benches, and cases that need the converter in READY at
       1 mA follow the window of a deck that already runs.
     - ``benches/trim.inc`` fails the run when regulate comes after the trim
       load or the output still moves in its window. ``make trim-compare``
       runs the quiescent bench with the held start and with a full wake-up
       (a copy with the holds removed and the window at 40 to 41 us) at tt,
       ss_cold, ff_hot and on 6 fixed-seed samples at tt: code 8 in every
       run, untrimmed errors
       within 0.003 percentage points and input currents within 0.04 uA
       (design notes, runs outside CI). The arrays that the schematic writes
       with m are drawn as a few wide fingers (the preset copy as ten, its
       follower reference as four), and the extracted converter takes 4.9 s of
       CPU per simulated microsecond against 4.1 s on the schematic (amplifier
       layout notes). The CI time of each change is measured with
       ``time .ci/run``.
   * - DR2-5
     - The kit gives negative thermal noise for the fully-on 5 V switches of
       each held phase, so the model's noise reads low.
     - moderate
     - Their contributions are replaced with the thermal noise of their
       on-resistance, and the total is labelled an estimate.
     - The model bench picks those devices by their nets in each held phase
       and adds 4kT gds of each through its own transfer; the noise test on a
       resistor with a flat transfer has a known answer
       (``tests/test_model.py``). Every printed noise figure says that it is
       an estimate from .noise.
   * - CM-1
     - After ready at no load, a bench source held the output at 3.3 V from
       22 to 27 us, and a 1 mA load at 28 us took the output to 0 V at tt and
       ss_cold, where it stayed, enabled. n1 kicked gdfc high through the
       damping-factor-control capacitor, xmdfc held n1 down, and the
       conductance that discharges gdfc was biased from the switch replica,
       which carried no current with both switches off.
     - serious
     - A floor on the replica (xmfl), a first-stage clamp that holds n1 near
       its working level, a mirror image of the damping conductance (xmzq)
       so that a high gdfc is pulled back as hard as a low one, and a tail
       boost driven by the output's falling slope.
     - ``benches/overdrive.sp`` at every corner, whose source is stronger
       than the output bleed and prints the level it held (``held_v``), rows
       ``overdrive_min`` (lowest output after the load, at least 2.91 V) and
       ``overdrive_recovery`` (within 1% of the settled value in 5 us).
       The lock-up is gone and recovery is met, while the dip misses 2.91 V
       and stays in ``signoff/pending`` with its best figure.
   * - CM-2
     - A 1 mA to 0 release overshot by 4.4 to 4.6%, and a return to 1 mA a
       few microseconds later dipped to 2.02 V at ss_cold.
     - serious
     - The fixes of CM-1. The return is taken after the output has settled
       at no load, which is the case that the bench holds. After the
       overshoot the output then sagged to 2.900 V at ss_cold and pgood fell,
       because n1 had wound down to the first-stage clamp; an output bleed
       (cir/bleed.sp) sinks about 100 uA from vout while the output is more
       than 1% high, so the amplifier leaves saturation sooner.
     - ``benches/load_step.sp`` at every corner, after its load step, rows
       ``release_overshoot`` and ``return_undershoot`` (300 mV each), and
       ``release_pgood`` (no fall of pgood from the release to the return).
       The bleed's tap is printed by the divider bench (``bleed_pct``).
   * - CM-3
     - After en low for 1 us at ss_cold the output overshot to 3.14 V
       (``reenable_peak`` 4.60%, ``reenable_error`` 2.44%), because fb
       floated up in OFF and the soft-start capacitor followed it.
     - serious
     - See DR-6.
     - Rows ``reenable_peak`` and ``reenable_error`` as before, at every
       corner.
   * - CM-4
     - The ripple row had no mismatch samples, and fixed-seed samples at tt
       gave 37 to 47 mV against 26 mV without mismatch. Each half's second
       stage regulated on its own diode load, so the loads' threshold
       mismatch stepped the two halves' levels apart.
     - serious
     - One diode load (xmld) serves whichever second stage is selected.
     - Row ``ripple_mismatch`` (6 fixed-seed samples at tt, 40 mV), in the
       regulation bench's 1 mA window.
   * - CM-5
     - The amplifier's offset was run at tt only.
     - minor
     - None needed.
     - Row ``amplifier_offset`` on 6 fixed-seed samples at every corner.
   * - CM-6
     - Nothing had been run where the ranges cross (ss with 1.7 V, -20 C and
       low passives, ff with 1.7 V, 85 C and high passives, ss with 1.95 V
       and -20 C), or on more than 6 mismatch samples.
     - moderate
     - ``make crossings`` and ``make mismatch``, outside CI.
     - Figures in the design notes and the README under runs outside CI. On
       30 samples the output at 1 mA spans 2.9929 to 3.0054 V (sigma
       3.46 mV) and the error after pgood is at most 0.870%. At ss_cold_low the
       doubler's headroom was 118 mV at duty 0.4 and 0.6 against 130 mV, and is
       133.5 mV with the clock generator's duty correction; every other
       crossing figure is met.
   * - DR3-1
     - The first-stage clamp tripped near the second stage's no-load current,
       so on mismatch samples at 1.95 V it engaged at no load and ran the
       output up to 3.19 V.
     - serious
     - The clamp compares n1 through two copies of the second-stage device
       with 0.1 uA from a full-width reference, so it trips at a fifth of the
       no-load current.
     - Row ``amplifier_offset_noload`` (held loop at no load and 1.95 V, 30
       fixed-seed samples at every corner, 6 mV).
   * - DR3-2
     - At ss_cold the soft-start's follow switch had a dead band, and the
       soft-start node stayed 70 mV from fb while following in BIAS.
     - minor
     - The follow switch's well (fwell) is tied to ssref while following.
       The same reading deck then gave 25 mV.
     - Rows ``reenable_peak`` and ``reenable_error``.
   * - DR3-3
     - Three 40 ns low pulses on en, 10 ns apart, add up in the en filter's
       RC and power the converter down at ff and ss with 1.95 V. With 20 ns
       between them they are ignored at ff, tt and ss.
     - minor
     - None. Such a burst holds en low for 120 of 140 ns, so for the filter
       it is one pulse of the band of 50 to 200 ns, where either outcome is
       allowed. The rule of 50 ns is for a single pulse.
     - Rows ``deglitch_ignored`` and ``deglitch_acts`` (single pulses). The
       burst was run on the filter with the clock generator's load, outside
       the benches.
   * - DR4-1
     - A 1 mA load that returned 4 us after a 1 mA to 0 release dipped 338
       to 343 mV, because the output stayed 150 to 175 mV high and the
       amplifier sat saturated off while only the divider and the minimum
       load discharged it. The overdrive row is the same wind-up held longer.
     - serious
     - The output bleed (cir/bleed.sp): about 100 uA from vout while the
       tap fbb, 1% below fb, stands above the reference; its comparator
       runs on 0.75 uA. The overdrive source is stronger than the bleed and
       prints the level it held.
     - Rows ``release_overshoot_1us``, ``_2us``, ``_4us`` and
       ``return_undershoot_1us``, ``_2us``, ``_4us`` on the load-step deck
       at every corner, beside the 10 us rows (met in the clean-clone CI
       run of e3092aa). ``overdrive_min`` stays in
       ``signoff/pending`` with its figure on the stronger source.
   * - DR4-2
     - The input pair is common-centroid but its routing was not: inp
       coupled 23.5 fF to the tail and 3.0 fF to vss, inn 10.1 and 7.0 fF.
     - moderate
     - In the channel above the pair the two inputs run side by side
       between two tail tracks (layout notes, "Input couplings").
     - ``tests/test_input_couplings.py``, which ``make test`` runs on the
       extraction after the sign-off and which fails beyond 10 % or 1 fF.
   * - DR4-3
     - A low pulse on en at 1 mA inside the filter's band drains the rail
       during the restart, a behaviour stated nowhere.
     - moderate
     - The datasheet's pin table gives the filter's band, the restart time
       and the lowest output at 1 mA.
     - The re-enable deck's restart at 1 mA after 0.3 us off, at every
       corner (figures ``restart_pump_us``, ``restart_pgood_us`` and
       ``restart_lowest_v``, printed).
   * - DR4-4
     - The extracted amplifier costs 13 deg of phase margin and 35 mV of
       undershoot, and its area is four times what its devices need.
     - minor
     - Later: a denser floorplan.
     - The extracted rows against the schematic's, in the README.
   * - DR4-5
     - With the output pulled below target (a clock stopped in READY at
       1 mA, or an overload) the amplifier saturates on, and the output
       overshoots by up to 13.5 % when the cause ends.
     - serious
     - Not built yet: a clock-free limit on the second stage's drive.
     - ``signoff/pending`` (``recovery_low_side``), which names the rows
       still to be built.
   * - DR5-1
     - A recovery through the sequencer cannot act while the clock is
       stopped, and the first phase after it shares the flying capacitor
       with Cout through a fully-on switch.
     - serious
     - As DR4-5.
     - ``signoff/pending`` (``recovery_low_side``).
   * - DR5-2
     - The end of an overload is itself a release of more than 1 mA, so 3 %
       cannot hold there.
     - serious
     - Overload rows hold the release's 300 mV, clock stops the
       re-enable's 3 %.
     - ``signoff/pending`` (``recovery_low_side``).
   * - DR5-3
     - pgood's comparator passes part of the load step's dip, with little
       margin at ss_cold, and no row counted its falls.
     - serious
     - A row counting pgood's falls during the 0.1 to 1 mA step.
     - Row ``step_pgood`` at every corner (none in ``signoff sim`` at the
       three corners); on the mismatch samples not yet
       (``signoff/pending``, ``step_pgood_mismatch``).
   * - DR5-4
     - A floor at the second stage's working point would leave the output
       high after a release; a bleed of 50 uA would hold the old overdrive
       source below 3.3 V; a tap above fb would keep a bleed always on.
     - serious
     - The bleed's tap is below fb, 1% high (``bleed_pct`` of the divider
       bench, 101.0% at the three corners), and the overdrive source pushes
       up to 0.5 mA, so the output is held at 3.297 V.
     - Rows ``release_pgood``, the return rows of DR4-1, and the overdrive
       deck's ``held_v``.
   * - DR5-5
     - The new cases cost CPU time.
     - moderate
     - Each case is an event appended to a deck that already runs: the
       short-gap returns after the load-step deck's own return, the restart
       at 1 mA after the re-enable deck's two power-downs.
     - ``time .ci/run`` against 200 CPU minutes, in the README.
