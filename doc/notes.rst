Design notes
============

Each note records a failure met while designing, its cause and the fix. Figures
come from schematic simulations of the block or of the whole converter at the
corner named, except in the sequencer and amplifier layout sections, which name
their own.

Power stage
-----------

Dead time spread with the passives
   The bottom-plate dead time is set by a poly resistor into a MIM capacitor.
   With low passives at ff_hot it fell to 1.79 ns (2 ns minimum), and with high
   passives at ss_cold the output-switch gap rose to 5.54 ns (5 ns maximum),
   because the RC moves about 25% each way. The resistor was raised to 36 kohm,
   and the second-stage selects now follow the skew-delayed phase rather than
   the clock edge. Doubler bench: 2.32 ns dead time at ff_hot, 4.38 ns gap at
   ss_cold.

Charge switch conducted backwards at turn-off
   With both bottom plates switching together, Ml1 and Mr1 conducted from the
   flying capacitor back into VIN until Mal saw its own plate a threshold above
   VIN. The rising bottom plate is now released 0.5 to 1.1 ns after the falling
   one, and Ral was cut from 6 to 2.5 kohm so that the gate follows the falling
   plate within that delay. The doubler's no-load input current at tt fell from
   157 to 137 uA.

Phases followed the clock's duty
   The non-overlap latch took its phases from clk's own edges, so a 40 or 60%
   clock gave discharge phases of 80 and 120 ns, and the long one droops about
   45 mV further. At ss_cold_low (ss, 1.7 V, -20 C, low passives) the doubler
   bench gave 118.1 and 117.9 mV of headroom at duty 0.4 and 0.6 (135.7 mV at
   0.5), and the ripple at 1 mA reached 53.9 and 52.2 mV with the extracted
   amplifier. The clock generator now restores equal phases ahead of the latch.
   clk is filtered at half its level by 100 kohm and 3 pF, so x carries a
   near-triangle, and a PMOS-input comparator (10 uA, off in power-down)
   compares x with its mean, taken through two more poles of 100 ns. A triangle
   spends half its period above its mean whatever the duty. At ss_cold_low the
   phases now last 97.0 to 102.3 ns and the headroom is 133.5 to 136.0 mV over
   duty 0.4 to 0.6. At the three corners they last 92.2 to 101.3 ns, shortest at
   ff_hot, where the comparator's rising and falling delays differ most. A first
   filter of 150 ns with a single 200 ns pole for the mean left 94.2 to 106.5 ns
   and 130.4 mV, because its ramps were further from straight and its mean
   carried more ripple. The ripple at ss_cold_low is still 40.2 mV at duty 0.4
   (the attempts below). The whole-circuit figures of this note and the three
   that follow come from ``signoff sim`` with the extracted amplifier, on
   commit 92bde15 and on copies of it with the wider switches and with the
   larger filter (committed as eee9453, then reverted).

First clocks delayed by the duty correction
   The duty filter starts from 0 V with the operating point, and x must come
   within half the triangle's height of its mean before the comparator toggles.
   The benches start the clock 0.2 us before en, so the sequencer's first clock
   came up to 0.65 us later (ss_cold), and in the trim run regulate came at
   2.45 us at tt and 2.85 us at ss_cold, against the load at 2.5 us. The trim
   load now hands over at 3.2 us. pgood comes 14.05 to 14.66 us after en (14.00
   before), and ready up to 18.07 us after en at ss_cold with duty 0.6. The
   filter is passive, so a clock that runs before en keeps it settled and a
   re-enable is not delayed.

Clock pin load in power-down
   The duty filter hangs on clk: two 200 kohm high-resistance poly resistors
   in series to vss, with 3 pF of MIM at their midpoint and the two 100 ns
   poles behind it. A transient of these seven devices alone at tt (5 MHz,
   1.8 V, 50% duty, 1 ns edges, 10 us, mean from 8 to 10 us) gave 2.32 uA
   drawn from the clock source on average, which flows whenever the clock
   runs, also in power-down, where the converter draws 0.029 uA from vin.
   Cause: the filter is passive, so that it stays settled while the clock
   runs before en. No fix yet: a switch in series with clk that opens in
   power-down would stop the current but bring back first clocks up to
   0.65 us late after each wake-up. The datasheet's pin table states the load.

Wider bottom-plate switches raised the ripple
   Doubling Ml4 and Mr4 to 560 um, with their drivers, raised the headroom at
   ss_cold_low by about 4.7 mV (138.2 to 140.7 mV), but the ripple at 1 mA
   there rose from 40.20 and 39.28 mV to 40.58 and 39.87 mV at duty 0.4 and
   0.6. The deepest point is the dip after each handover, which the headroom
   does not set, so the change was not kept.

Larger duty filter delayed the first clocks
   With 4 pF on x and two poles of 130 ns for the mean, the phases at
   ss_cold_low lasted 98.3 to 101.0 ns and the ripple there was 39.47 and
   38.98 mV at duty 0.4 and 0.6. The filter then took longer to settle from
   power-up, so in the trim run regulate came at 3.45 us at ss_cold, after the
   load at 3.2 us, and ready came 18.46 us after en at duty 0.5, against the
   benches' 19 us. The filter is back at 3 pF and 100 ns.

Planted p-well fault no longer caught
   The planted fault that puts the charge switches' p-well on vss pushed the
   deficit past 20 mV only in the 80 ns charge phase of a 40 or 60% clock. With
   equal phases the doubler bench gives 4.7 to 19.3 mV with the fault (worst at
   ss_cold, duty 0.6), against 1.5 to 3.7 mV without it, and at least 169 mV of
   headroom, so neither doubler row fails at tt, ss_cold or ff_hot, and the
   slip is within the specification at those corners. The planted circuit fault
   that is not the model's is now in the power-good comparator
   (``pgood_tap_swap``, the tap-select gates swapped), which the pgood block
   bench catches at every corner: 97.14 to 97.20% rising against 98.2 to
   98.8%, with 130 to 164 edges against 4 (``signoff sim`` on a patched copy).
   Its three runs cost about 26 s of CPU, against about ten minutes for the p-well
   fault on the doubler bench.

Amplifier
---------

Offset from a narrow mirror device
   A first-stage mirror with a W=1 output against a W=2 diode missed its ratio
   by 10% through the narrow-width effect, which gave 7.5 mV of offset and a
   DC loop gain of the wrong sign. The mirror is now built from equal units.

Positive common-mode loop through the adaptive bias
   The adaptive bias closes a loop through A1's tail, the mirror error, the
   first-stage output, the gate and the replica. At 1/1200 of the switch current
   into the bias diode its gain passed one. The share was cut to 1/2400, so the
   tail rises only from 6 to about 8.5 uA at 1 mA.

Phase margin at 1 mA
   A weak-inversion second-stage device (W=4, L=1) let the crossover follow the
   output switch's gm, which gave 40 deg at 4.5 MHz at tt. A strong-inversion
   device with a mirror load gives over 60 deg. Cutting the feedforward
   capacitor later upset the Aa cancellation at ff (42.9 deg), and Cal and Car
   were reduced from 1.7 to 1.4 pF.

Ripple from a slow incoming gate
   With a 1:150 load mirror the second stage slewed the incoming output-switch
   gate with only 6.7 uA at 1 mA, so the gate took most of a 100 ns phase to
   reach its level and the ripple was 64 mV at tt. The mirror is now 1:50, with
   the common-source device and its cascode widened by the same factor.

Slow tail after a load step
   The damping-factor control's fixed 2 Mohm and 4 pF made an 8 us doublet, so
   the output crept by 0.5% after wake-up and was still 1.6% low 6 us after a
   load step. A fixed corner at 160 kHz left 32 deg at no load. The corner now
   follows the load through a replica-biased conductance, about 40 kHz at no
   load and 250 kHz at 1 mA. Its first version (10 uS) loaded the first stage
   and dropped the 1 mA crossover from 3.95 to 1.1 MHz, so it is held under half
   the gm of the damping device, with 2 pF. The reference current's return was
   first mirrored at another drain voltage and left 2.7 mV of offset at ff_hot.
   A matched stack brought that to 0.08 mV.

Output ran away at no load
   The feedforward capacitor from the select complement kicked the incoming gate
   down by a fixed charge at every selection. At no load the switch carries only
   the divider current, so at ff_hot that charge alone raised the output towards
   the top plate (3.57 V at tt with a 0.15 pF kick). The kick is now 0.05 pF,
   and a pulse of about 12 ns at each selection turns on a copy of the second
   stage, 1.5 times its width, whose gate is the first-stage output. Its charge
   therefore follows the load and is small at no load.

Output switch starved at light load at ss_cold
   At ss_cold with a 1.95 V input and no load, the second stage carried only
   about 0.2 uA (a 1:50 mirror of the divider current) and could not bring the
   incoming gate from VH down to the cold PMOS's threshold within a phase, so the
   output crept to 2.96 V and ready never came. A clamp now presets the incoming
   gate for about 50 ns after each selection, through a PMOS follower, to the
   level at which a copy of Ml2 carries 2 uA, so the level tracks the threshold
   and stays under the divider current. Held on for the whole phase, the clamp
   cut the phase margin at ff_hot with no load from 56 to 43 deg. Ten times
   stronger, it left Ml2 at about 16 uA and the output ran up to 3.15 V at
   ss_cold and 3.43 V at ff_hot with no load. After that run-up a 1 mA load made
   the output collapse to 0.5 to 0.9 V through the lock-up of the next note.

Lock-up after an overdrive
   After a 50 uA bench source held the output at 3.3 V at no load, a 1 mA load
   took it to 0.05 V at tt and 0.07 V at ss_cold, where it stayed, enabled. At
   ff_hot it fell to 0.67 V and was still at 2.78 V 6 us later. During the
   overdrive n1 sat at vss and gdfc relaxed to d1. When the load came, n1 rose
   and kicked gdfc to 1.55 V, so xmdfc held n1 at 0.6 V, and xmzr could
   discharge gdfc only at its bias current, which comes from the switch
   replica and was zero with both switches off. A floor on the replica, a
   clamp that holds n1 just below its no-load level, and a mirror image of xmzr
   (xmzq) that pulls a high gdfc back as hard as a low one removed the lock-up.
   The overdrive bench now recovers within 1% in 1.2 to 1.4 us at every corner.
   The same mechanism explains the collapse recorded above for the too-strong
   gate preset.

Narrow bias mirrors kept their current
   Bias mirrors of W=1, L=2 against a W=4, L=2 diode carried the same 23 nA as
   the W=2 devices that they replaced, because of the narrow-width effect. The
   damping conductance doubled, and the no-load phase margin fell from 61.3 to
   45.0 deg at tt and from 55.7 to 40.5 deg at ff_hot. Halving W/L at a constant
   width (W=2, L=4) restored 62.8 and 58.6 deg.

First stage too weak after saturation
   With the clamp and the symmetric conductance the output still dipped to
   2.67 V at tt after the overdrive. A1's 5.6 uA tail could not lift n1 by
   0.45 V while gdfc followed n1 and xmdfc sank the difference. A tail boost
   driven by the output's falling slope (1 pF into a diode, four times that
   into the tail) raised the dip to 2.74 V. As a small-signal derivative path
   it also raised the 1 mA phase margin from 63.8 to 76.2 deg at tt and cut the
   load-step recovery at ss_cold from 2.32 to 1.12 us, while the undershoot
   rose from 125 to 145 mV.

Slope-driven injection into n1 engaged too late
   A path that lifted n1 in proportion to the output's fall above 0.5 V/us was
   meant to start the second stage while the output fell from 3.3 V after the
   overdrive. It engaged only as the output crossed 3.0 V, because its diode
   node lagged the slope during the 100 ns load edge and the tail boost sent
   its extra current to d1 while A1 was still saturated. The dip moved only
   from 2.737 to 2.745 V at tt, so the path was removed. The overdrive dip stays
   open (signoff/pending).

Return step taken before the output had settled
   The first load-release bench brought the 1 mA load back 4 us after the
   release, while the output was still about 75 mV high because only the
   divider discharges it at no load. The loop was then saturated off, and the
   return dipped 338 to 343 mV. Taken 10 us after the release, once the output
   has settled at no load, the same circuit dips 259 to 292 mV (ss_cold worst).

Return step from no load
   With the return taken after settling, the 0 to 1 mA step still dipped 299
   to 325 mV once the first-stage clamp had been moved to a fifth of the
   no-load current (``signoff run``, ss_cold worst). At no load the output
   switch carried only the divider current, so the adaptive bias, the tail and
   the damping corner all sat at their minimum when the load came. A 20 uA sink
   from vout, mirrored from nb and off in power-down, keeps them biased. The
   dip is now 171 to 173 mV at the three corners, and the no-load phase margin
   rose from 58.0 to 66.9 deg (ff_hot worst).

Divider, comparator, bias and soft-start
----------------------------------------

Bias starved at ss_cold
   A high-Vt PMOS mirror of W=4, L=4 needed 1.35 V of Vsg at 2 uA, which put the
   source follower in triode. It is now W=80, L=1, with 70 mV of headroom.

Power-good threshold offset
   A high-Vt load of W=4, L=8 left the input pair's drains unequal and moved the
   threshold by 0.3%. Standard-Vt PMOS (W=4, L=4) replaced it.

Power-good pulse at wake-up
   The comparator's mirror came up after the tap side, so pg_raw pulsed for
   1.3 us. A power-up detector (unit device against a weak PMOS and 2 pF) now
   holds the output low for about 3 us after nb rises.

Power-good chatter
   Hysteresis by steering between two input pairs starved both, because the idle
   tail floated to 0.65 V, and the output chattered at the switch-over. One pair
   with PMOS tap-select switches replaced them. A filter placed after the select
   switch then delayed the hysteresis step and gave four extra edges at tt, and
   the select switch's charge kicked a filtered tap by 15 mV. The taps are now
   unfiltered, so the 18.5 mV hysteresis step at the tap, larger than the
   ripple's 12 mV peak there, reaches the input at once. A slow second-stage
   output lingered at the switching level and toggled on those kicks, so a
   Schmitt trigger follows it.

Late power-good at wake-up
   In the whole converter pg_raw rose about 4.5 us after the tap's mean crossed
   vref, which pushed ready past 19 us at tt. The first-stage output swung rail
   to rail on 0.5 pF and the second-stage output on 1 pF, with 1 uA each, so a
   0.5% step took 5.3 us. A 1.2 Mohm resistor across the first-stage load sets
   its gain to about 40, 0.25 pF there averages the ripple over about 0.4 us, and
   the second-stage capacitor is gone. A 0.5% step now trips in 0.27 to 0.37 us,
   and pgood comes 14.0 us after en at every corner. Filters of 1 Mohm into
   0.5 pF on the taps were tried first and loaded the divider between 100 kHz
   and 1 MHz (ratio error 4.7%).

Kit model limit
   pfet_01v8_hvt at W=0.42 with L of 8, 10 or 20 um fails the model's Pclm check
   in the ss corner. W=0.5, L=8 is used.

Soft-start leakage into vref and slow ramp
   PMOS switches with VIN-level gates conducted from ssref (at VOUT in
   power-down) into vref. Their well now sits at the larger of vref and ssref,
   and their gates are turned off at that well. With the well at the larger of
   VIN and ssref, body effect made tau 4.2 us at ss_cold and the ramp ended 4%
   short. The well is now tied back to vref while ramping or bypassed, which
   gives tau 2.0 us. Tying the follow switch's body to ssref cut its follow error
   at ss_cold from 196 to 61 mV.

Divider ratio not flat
   The comparator's input load upset the feed-forward match of the divider, so
   the lower capacitor was trimmed to W=L=37.5 um.

Re-enable from a stale feedback level
   With en low the divider's bottom switch is open and fb floats up towards
   vout, and the soft-start capacitor, which followed fb in OFF and BIAS,
   charged with it. At ss_cold after 1 us off, fb was still 1.36 V at the end
   of BIAS with vout at 2.97 V, so SOFTSTART ramped down from there and the
   output overshot to 3.14 V (peak 4.60%, error after pgood 2.44%). The lower
   feed-forward capacitor now returns to the switched bottom of the string, so
   the capacitor pair puts fb at its ratio of vout as soon as the bottom switch
   closes, and the soft-start capacitor holds its READY level in OFF and follows
   fb in BIAS alone. The re-enable bench gives at most 0.07% peak and 0.45%
   error over the three corners and both off-times. The divider's ratio now
   moves by 1.27% at 20 MHz at ss_cold (0.93% before), because the bottom
   switch is in series with the capacitor.

Power-good chatter at the cold slow crossing
   At ss, 1.7 V and -20 C with low passives, the comparator's block bench with
   a 0.1 mV/us ramp and 60 mV of ripple gave 6 edges (4 expected). The first
   stage's 0.25 pF let o2 swing from 0.27 to 1.03 V on the ripple, and at the
   rising crossing the tap-select switches kicked the tap 25 mV down, more
   than the 18.5 mV hysteresis step, so pg_raw fell and rose again within
   75 ns. The count also depended on the time step (one edge with a 0.2 ns
   maximum step). With 0.5 pF on the first stage the same run gives 4 edges.
   The bench of the row ramps at 1 mV/us to save time and gave 4 edges at that
   crossing even with 0.25 pF, so the slow ramp was run by hand at the
   crossings and corners.

Trim steps grew towards code 15
   The trim segments sit in the lower leg, so the output follows 1/Rbot and a
   step grows as Rbot shrinks. With a 1.11 kohm unit the steps ran from 0.47%
   at code 0 to 0.61% at code 15 at ss_cold, over the 0.6% that keeps the trim
   within half an LSB of the target. A unit of about 1.05 kohm (L=2.1 um), with
   the main lower resistors lengthened to keep code 8 at 3.00 V, gives 0.45 to
   0.58% at every corner.

Whole converter
---------------

Trim load drove the output negative
   The production trim run first loaded the output with an ideal 1 mA source
   from power-up. At the power-down operating point it pulled VOUT to -4.3 V, and
   the converter never woke. Every current load in the benches is now an
   electronic load that carries its set current above 2.5 V and falls to zero
   below.

Trim load came before regulate
   After the en filter was added, the held-start trim run reported that
   regulate came after the trim load at tt and ss_cold (2.20 us against a load
   at 2.1 us), so every whole-circuit bench at those corners gave no value. The
   filter's delay of 74 to 133 ns moved the sequencer's first edge by one clock
   at tt and ss_cold. The load now hands over at 2.5 us, one and a half clocks
   after the latest regulate.

Power-down operating point at ss_cold
   With the minimum load added, the load-step bench at ss_cold failed its
   operating point after the trim run's reset (gmin and source stepping both
   failed), while a plain op of the same deck converged by source stepping.
   Many nodes float in power-down. rshunt=1e12 in the simulator options lets
   the same deck converge by gmin stepping, and adds about 3 pA to a node at
   3 V. The clean-clone CI run of the same circuit then converged at every
   corner.

Icarus co-simulation stops at the trim's reset
   Every whole-circuit bench runs the production trim at 27 C and then resets
   ngspice for its own run. Icarus's VVP runtime, loaded by d_cosim, runs once
   a process ("This VVP simulation has already run and can not be reused"), and
   ngspice then waited for ever. The sequencer is co-simulated through a
   Verilator library built by ngspice's vlnggen, which starts afresh at each
   reset. Icarus still builds the RTL for the logic's own benches.

Co-simulated sequencer not found
   The d_cosim model's path to the compiled sequencer is written with $ROOT. In
   a file that the sign-off tool reads as a listed cell that name is not
   replaced, and ngspice lowers its case. The sequencer's wrapper is therefore
   not a listed cell. It is read with the top, where the path is replaced.

Simulation time
   The whole converter first took 12.8 s of CPU per simulated microsecond at tt,
   four times the plan's estimate. abstol=1e-10, vntol=1e-5 and chgtol=1e-13
   bring it to about 7 s with the mean output within 0.1 mV over a 6 us
   wake-up. Gear integration was slower than the default trapezoidal rule.

Loop counter lost in a control block
   The pulse search of the deglitch bench first kept its loop counter in a
   vector. A vector belongs to the plot that was current when it was made, so
   after the next tran the counter no longer existed and the loop stopped with
   an error. The search now uses repeat, with its bounds in variables (set), as
   the divider bench does.

Mismatch draw follows the netlist
   The re-enable with the offset forced to each sign was first meant to reuse
   the seeds of the stability bench's extreme samples. A seed draws the devices'
   threshold shifts in the order of the netlist, so the same seed gives the
   amplifier another draw in the whole converter: for seed 1 at tt the input
   pair's shifts are -2.12 and +1.36 mV in the stability deck and -0.49 and
   -1.57 mV in the re-enable deck. ``make offset-sign`` therefore reads the
   shift (delvto) of every amplifier MOSFET from each sample and sets it with
   alter in the re-enable deck.

Deck run outside signoff drew another sample
   A stability deck that signoff wrote gave a loop error of -1.28 mV when
   ngspice ran it alone and 4.29 mV under signoff (tt, sample 1). signoff starts
   ngspice with its own start-up file, found through SPICE_USERINIT_DIR, which
   sets ngbehavior=hsa among other things, and the mismatch expressions draw
   differently without it. ``make offset-sign`` points SPICE_USERINIT_DIR at the
   start-up file that signoff wrote for the same run.

Sequencer
---------

Figures in this section come from ``signoff sim`` runs of the sequencer, flow and
shutdown benches on commit b4dc3d6, and from the gate-level netlist where a note says so.

Clock nets timed without their wiring
   The first flow ran on the sequencer's own vector ports. The clock-tree buffers took
   their names from the clock bit (clkbuf_0_in[0]), and when the routed design's SPEF
   was read back OpenSTA found none of those instances or nets (STA-1648 and STA-1650),
   so the clock nets were timed without wiring. The flow now runs on
   ``flow/sequencer_block.sv``, which only gives the sequencer scalar ports, and the
   SPEF is read without a warning. The hold slack at the fast corner moved from 0.208
   to 0.199 ns.

Empty DRC report after routing
   With no violation left, the detailed router writes an empty DRC report, which can't
   be told from one cut short. The route figure is therefore taken from the router's
   metrics (detailedroute__route__drc_errors) and must agree with the number of
   violations that the report lists.

Gate-level netlist too slow to switch
   A copy of the smoke deck that includes the gate-level sequencer (96 hd cells, 1,223
   transistors) ran at tt with the same edges as the RTL (pgood 13.851 us and ready 17.05 us after en, pgood
   falling 0.51 ns after pg_raw against 0.68 ns), but took 22 CPU minutes for 24 us,
   where d_cosim takes seconds. It is used only in the power-down bench, where en holds
   every register in reset and the clock is gated, so the cells stay still. That bench
   takes 95 s of CPU at ff_hot, against 16 s with d_cosim.

Soft-start node in power-down
   With the gate-level sequencer the power-down operating point left the floating
   soft-start node at 1.198 V, just below vref, where the d_cosim run had found 1.656 V.
   The current drawn from vref rose from 0.0004 to 0.33 nA at ff_hot, against 10 nA.
   The node holds whatever level the operating point finds, and 1.2 V is the level it
   keeps after READY, so the new figure is the more typical one.

CI over its CPU budget
   With the model, the flow and the duty correction, the clean-clone CI run of
   commit 9f2125b took 238 CPU minutes of user time against 200 (31 min 40 s
   on 8 cores), and at ss_cold the overdrive and load-release decks stopped,
   because ready came later than 1 us before their events. From the file times
   of its run folders, the 52 whole-circuit runs took 4.0 to 5.6 CPU minutes
   each, and the trim run is 11 us of each. The duty filter started from 0 V
   in every run, so the first clocks came up to 0.65 us late. Four changes,
   with no case dropped:

   * The fixture starts the duty filter at its level under the bench's clock,
     as a system clock that runs before en leaves it. The startup bench alone
     starts it from 0 V, which gives the longest wake-up.
   * The trim run reads the output from 8 to 9 us. At ss_cold, the slowest,
     the mean over 0.4 us was within 0.03 mV of the 10 to 11 us mean from
     7.5 us on, and within 0.12 mV from 7 us (a probe deck with the trim
     run's waveform at tt, ss_cold and ff_hot).
   * The 40 ns en pulse in READY at 1 mA follows the ripple window in the
     ripple deck, in place of a deck of its own at each corner.
   * The ripple on the 6 mismatch samples is taken in the regulation deck's
     1 mA window (25 to 26 us) of the same samples, in place of 6 runs of the
     ripple deck.

   ``signoff sim`` at ss_cold then gave 2.619 V and 1.58 us for the overdrive
   (unchanged), 153.6 and 180.7 mV for the release and its return, 14.66 us
   to pgood, and a glitch deviation of 0.64 to 0.67% over the three corners.

CI still over its CPU budget
   After that repair the clean-clone CI run of commit 8af03a4 took 202.8 CPU
   minutes of user time (27 min 29 s on 8 cores), 2.8 over. Two more merges,
   again with no case dropped:

   * The release from 1 mA to no load and the return to 1 mA follow the load
     step in the load-step deck (release at 29 us, 7 us after the step,
     return at 39 us), in place of a deck with its own wake-up and trim run
     at each corner.
   * The re-enable deck holds both power-downs in one run: en low for 0.3 us
     at 20 us and for 1 us at 40 us, once the first re-enable has reached
     ready (17.2 us after en returns) and settled. Each power-down is judged
     until the next one starts, so the first has a 19.7 us window and the
     second has 19 us, against 18.7 and 18 us in two runs.

   ``signoff sim`` at tt with the merged decks gave 152.9 mV and 1.16 us for
   the step, 162.8 and 188.3 mV for the release and its return (162.6 and
   188.3 mV from the separate deck in the CI run of 8af03a4), and a re-enable
   error of 0.064 and 0.070% (0.064% for both before), at 5.1 and 5.5 minutes
   a run (user time, one run alone), where the two runs that each replaced
   took 5.0 and 5.1, and 4.7 and 4.9 minutes from their folders' file times
   in the CI run of 8af03a4.

   The clean-clone runs of db34761 and b06f516, which add no simulated time,
   then took 237.4 and 258.5 CPU minutes on the machine of that session,
   where the same re-enable run had taken 322 s in one CI run and 598 s in
   another. On the next session's machine the run of b06f516 took 131.1 CPU
   minutes (17 min 59 s), and the run of 95f1c02, with the output bleed and
   the stiffer overdrive source, 140.9 (19 min 9 s). By the folders' file
   times the sign-off's bench runs, one thread each, summed to 131.9 minutes
   in the first and 141.0 in the second (overdrive 11.3 and 12.4, re-enable
   14.8 and 16.4, regulation 35.7 and 39.1).

   On a later 8-core machine the clean-clone run of 25ddd1e, whose benches are
   those of e3092aa (143.3 CPU minutes on the machine before), took 216.2 CPU
   minutes (30 min 53 s), every bench 1.3 to 1.7 times slower, so CI is over
   its 150 minutes there. The quiescent run at tt took 3.72 CPU minutes alone
   (``signoff sim`` with one core) against 4.5 inside CI. Two simulator levers
   were probed on copies of that run's regulation and ripple decks, with the
   sign-off's start-up file, eight runs at a time:

   * A maximum step of 8 ns in place of 2 ns saved 6% of user time on the
     regulation deck at tt (sample 1), and moved its 1 mA ripple by 0.22 mV.
   * reltol = 2e-3 saved 14% on the regulation deck at tt, but moved the
     ripple deck's 1 mA ripple at ff_hot from 29.50 to 30.23 mV, beyond the
     plan's 0.5 mV tolerance, so it is not kept.

   Neither lever was applied. The remaining CPU is mostly simulated time: each
   whole-circuit run holds the 9 us trim run and a wake-up of about 17 us
   before its own windows.

Output sags and pgood falls after a release to no load
   The load-step plot of the merged deck (``make plots``, tt) shows what the
   release rows do not measure: after the 1 mA to 0 release the output
   overshoots and then, at no load, sags well below target before it settles.
   Read from the load-step waveforms of the clean-clone CI run of 9c2e353 by a
   script: 2.900 V at ss_cold 6.1 us after the release, 2.906 V at tt and
   2.921 V at ff_hot. The same deck at ss_cold run once more with pgood, pg_raw
   and ready written out: pg_raw falls at 35.40 us and pgood at 35.41 us, and
   pgood returns at 37.66 us; ready stays high. In that run the output falls
   through 3.00 V at 32.46 us, at about 46 mV/us, and goes on falling for
   another 2.7 us, so the loop does not stop the fall until 2.7 us after the
   output has passed its target. The likely cause, not traced node by node in a run, is the
   high-side wind-up of the overdrive row over a shorter time: during the
   overshoot the amplifier holds both output switches off and saturates, and
   it needs microseconds to leave saturation. The load-step deck now writes
   pgood out, and the post script prints the lowest output and the falls of
   pgood from the release to the return; row ``release_pgood`` allows none.
   ``signoff sim`` at ss_cold gave 2.900 V and 1 fall.

   Traced with n1 and the gates written out (``signoff sim`` of the load-step
   deck at ss_cold, extracted amplifier, commit b06f516): the release lifts
   the output to 3.144 V, both gates sit near VH, and n1 runs down from its
   no-load level of 0.98 V to 0.655 V in 2 us, until the first-stage clamp
   holds it near 0.76 V. When the output passes 3.00 V, 3.3 us after the
   release, n1 is still 0.22 V below its working level and rises only at
   about 0.06 V/us, against xmdfc, so the switches stay off for another
   2.7 us. On the schematic n1 falls only to 0.83 V and the output to
   2.975 V, so the drawn amplifier deepens the same wind-up.

   Fix, the plan's high-side remedy: an output bleed (cir/bleed.sp). A tap
   fbb, carved as 1.2 k from the top of the divider's lower leg, crosses the
   reference when the output is 1.0% high (``bleed_pct`` of the divider
   bench, 101.0% at all three corners); a comparator in the style of the
   power-good one switches a sink of 100 nb units from vout while fbb is
   above ssref. The output returns to 1% high at about 0.2 V/us, so the
   amplifier is saturated for a fraction of the time. The first cut ran the
   comparator's pair on one nb unit, so each side carried half the second
   stage's current; the comparator then tripped 14 mV low at ff_hot (a DC
   sweep of the block alone), that is at the output's target, and the bleed
   and the loop oscillated by 35 mV at 0.1 mA with the load-step undershoot
   up from 161 to 184 mV. With two units in the tail, as in the power-good
   comparator, the block trips 0.5 mV below the reference at all three
   corners and sinks 95 to 122 uA. ``signoff sim`` of the load-step deck then
   gave a lowest output after the release of 2.984, 2.981 and 2.979 V at
   ss_cold, tt and ff_hot, no fall of pgood, and the other load-step rows
   within 3 mV of the run without the bleed; ripple 28.9 to 29.5 mV. The
   no-load input current at tt rose from 253.7 to 256.7 uA.

   That left the no-load input current 1.7 uA above the 255 uA that the
   wind-up work may reach. The comparator now runs its pair on half an nb
   unit and its second stage on a quarter (W/L = 2/4 and 2/8), which a DC
   sweep of the block alone puts at 2.28 uA less supply current; it trips
   0.5 mV below the reference at tt and ff_hot and 1.5 mV below at ss_cold.
   ``signoff sim`` gave 254.4 uA at tt. The slower comparator lets the
   release overshoot by 177 mV at ff_hot (166 mV before), the output after
   it falls to 2.967 V (2.979 V), the 1 us return dips 212.5 mV (201.0 mV)
   and the overdrive dip at ss_cold is 2.350 V (2.375 V); pgood still
   never falls.

Returns after short gaps with the bleed
   The load-step deck now goes on after its 10 us return: from a settled
   1 mA the load is released and comes back after 1, 2 and 4 us, each 3 us
   after the return before it. ``signoff sim`` of the deck at the three
   corners (commit 411e32f with the deck of the next commit) gave release
   overshoots of 143 to 167 mV and return dips of 187 to 201 mV after 1 us,
   167 to 194 mV after 2 us and 172 to 197 mV after 4 us, all against the
   settled output before the release, and no fall of pgood. The first
   load-release bench, on an earlier circuit without the bleed, had recorded
   338 to 343 mV for a return 4 us after the release.

Overdrive source weaker than the bleed
   The overdrive bench's 50 uA source, read back from the waveforms of the
   CI run of b06f516, never held the output at 3.3 V: it took it from 3.00 to
   3.21 V in the 5 us. With the bleed it would have held the output near
   1% high, a different and milder case. The source now pushes up to 0.5 mA
   and stops at 3.3 V, so it is stronger than the bleed, and the deck prints
   the level held (``held_v``, 3.297 V at every corner). Holding 3.3 V for
   4.7 us winds the amplifier up further than the old ramp did: ``signoff
   sim`` gave an overdrive dip to 2.375 V at ss_cold, 2.526 V at tt and
   2.582 V at ff_hot (2.619, 2.665 and 2.698 V on the old case), with
   recovery in 1.36 to 1.58 us. The row stays open in ``signoff/pending``.

Amplifier layout
----------------

Figures in this section come from the stability bench and the whole-circuit ripple bench
on the extracted amplifier (``signoff sim``, one run a corner, no mismatch), unless a
note says otherwise.

First drawing failed DRC and LVS
   The first GDS had vertices off the 5 nm grid (the mirrored placements were not
   snapped, and Python's round-half-to-even moved alternate contacts of a row, so
   their spacing came to 0.165 um), no npc over the resistor heads' contacts, and
   met3 pads 0.6 um from capm where the kit asks 1.34 um. Every placement and every
   cut centre is now snapped by rounding half up, npc covers each resistor whole,
   and each capacitor's pins stand 1.4 um above its plate.

Phase margin lost to the wiring of n1
   The first extraction cut the worst phase margin from 66.9 deg (schematic, ff_hot,
   no load) to 54.3 deg (ff_hot, 1 mA). Removing the extracted capacitances one net
   at a time showed no single cause, about 3 deg for n1 and 4 deg for gdfc and d1,
   with n1 at 304 fF of wiring, 65 fF of it the bottom plate of Cdfc. Cdfc now has
   its top plate on n1, and every other MIM its bottom plate on the lower-impedance
   node. With the final floorplan the worst margin is 53.8 deg (ff_hot, 1 mA).

Ripple stepped between the two halves
   The first extraction raised the ripple at 1 mA at tt from 25.3 mV (schematic) to
   36.5 mV. Adjacent tracks of the twin nets coupled gl to gr by 37 fF and xal to xar
   by 26 fF. A vss shield between every two signal tracks made it 76.8 mV (next
   note). With empty tracks in place of the shields and the kick circuits in one row,
   it was 43.3 mV. The output then rose by 40 mV while the right switch conducted
   and stayed flat while the left one did, so the two halves regulated at different
   levels. All spines stood at the right, so the two gate lines had other neighbours
   (gl 16.6 fF to vc, gr 14.9 fF to pb), and each handover kicked another bias node.
   The routing is now a mirror image: spines on both sides, each twin at the same
   track height as the other, and no two signal tracks adjacent. The ripple was then
   27.3 mV at tt, 28.0 mV at ss_cold and 27.1 mV at ff_hot.

Grounded shields slowed the kicks
   The selection pulse (0.1 pF into 60 kohm) and the preset window (0.1 pF into
   395 kohm) drove 87 and 84 fF of wiring in the first extraction, across three rows
   to the spines, which by charge sharing takes nearly half of each pulse's height.
   With a vss track between every two signal tracks that wiring all went to ground,
   and the ripple at tt came to 76.8 mV. Each side's pulse and window now sit in one
   row with the switches they drive (about 20 fF each), with their capacitors' top
   plates on the kicked node, and the gaps between signal tracks are left empty.

Overdrive latched at ss_cold
   With the mirrored routing, the whole sign-off on the extracted amplifier failed
   the overdrive recovery at ss_cold: 5.96 us against 5 us, with a low of 2.03 V
   (2.68 V and 1.32 us on the schematic). After the load the output kept a 165 mV
   swing, n1 climbed to 2.0 V and both gates sat near 0.1 V. The clamp's node qc
   had 110 fF of wiring where its own devices give a few fF, coupled 20 fF to pb,
   19 fF to tail, 19 fF to vc and 9 fF to n1, since its PMOS source stood in
   another row. Removing the wiring of qc alone from the extracted netlist restored
   2.64 V and 28 mV of ripple; removing that of pb or vc alone cured the swing but
   not the low. The bias, clamp, tail and boost devices, and the damping network
   with its PMOS bias, are now each in one row, so qc has 28 fF, pb 74 fF and bst
   82 fF. The overdrive bench then gave 2.673, 2.619 and 2.691 V (tt, ss_cold,
   ff_hot) and a recovery of 1.52, 1.62 and 1.51 us, and the ripple 28.7, 29.5 and
   28.8 mV.

Input routing not matched
   The input pair was drawn common-centroid, but in the channel above it inn
   ran next to the row and inp next to a tail track, so the extraction of
   95f1c02 gave inp 23.5 fF to tail and 3.0 fF to vss against 10.1 and
   7.0 fF for inn. The two inputs now run side by side between two tail
   tracks, so each has the other on one side and tail on the other, and
   every coupling matches its twin within 10% or 1 fF (layout notes, "Input
   couplings"). ``make test`` checks that after the sign-off.

Offset samples near their limit after the input routing
   In the clean-clone CI run of 522e2bd, the first with the matched input
   routing, the worst held-loop offset on the fixed-seed samples rose from
   -2.87 to 5.06 mV (tt sample 3, row ``amplifier_offset``) and at no load
   and 1.95 V from 4.47 to 5.94 mV (tt sample 14 of 30), against 6 mV. The
   routing changes only capacitance, which does not enter a DC offset, and
   the worst samples are other samples than before, so a likely cause is
   that the new extraction lists its devices in another order and the same
   seeds then draw other mismatch for each device. That was not checked, and
   the rows are met with little margin.

Model
-----

Figures in this section come from the model bench (``signoff sim``, one run a corner, no
mismatch) with the extracted amplifier, on the commit that took the droop from the settling run
(the one after c18250a), unless a note names another run. The
model's own figures are equations on parameters from block runs, and its transistor ripple is a
whole-converter run of its own. Notes that name a first run describe runs before that commit.

Noise run refused its input source
   ``.noise`` needs an input source with an AC value, and the held-phase deck's reference source
   has none, so ngspice stopped the analysis. The injection source of the loop break at vout,
   which couples through 1e-18 F while the loop is closed, now serves as the input. Only the
   output noise is used.

Footer noise came back as nan
   At tt the two fingers of the active select footer gave -nan as their integrated
   contributions, the kit's negative thermal noise of a fully-on nfet_g5v0d10v5. The bench sums
   every element's integrated contribution itself, without the footer fingers, the idle keeper,
   the trim switch that the code turns on and the divider's enable switch, and adds 4kT gds of
   each through the transfer from a current source across it. In phase 1 at tt ngspice's total
   was 219.4 uV and the total with the switches replaced 219.6 uV (10 Hz to 10 MHz).

Average of an expression in a measure
   ``meas tran ... avg v(vin)-v(bl)`` failed with "no such vector", and the bench stopped. The
   difference is now made a vector with ``let`` first.

Settling run too slow
   The first amplifier transient for the incoming gate's settling ran 5.4 us of load plateaus
   with a 0.2 ns maximum step and took 75 s of CPU at tt. With a 1 ns maximum step and plateaus
   of 1.6 and 0.8 us it took 18.8 s, and the settling time moved from 4.95 to 4.93 ns at 1 mA and
   from 11.1 to 10.3 ns at 0.5 mA.

Select edge lost at the window's start
   The settling measurement first took the select edges inside the last period of each plateau.
   An edge that fell on the window's start was lost, as a unit test with edges on the period
   grid showed. Edges are now taken a quarter period early, so every handover also ends inside
   the run.

Droop taken from the switch's conductance
   The first droop term passed the top plate's fall through the output switch's conductance,
   taken from the held loop's operating points at the first and last top plate of a phase
   (0.33 to 0.40 mS at ff_hot). It gave 24.9 mV at 1 mA and tt against 28.7 mV of transistors
   when taken at the mean top plate alone, and 22.5 mV against 28.8 mV at ff_hot (22.1% low)
   with the two ends. In the settling run the switch current after a handover overshoots to
   about 1.6 mA and falls to about 0.8 mA by the end of the phase at 1 mA, ten times faster than
   0.37 mS across the top plate's 190 mV of droop gives, because the incoming gate also relaxes
   from the overshoot that makes up the handover's charge. The droop term is now the charge by
   which the switch current falls below its mean late in the phase, until the outgoing select
   falls, taken from the same settling run. With the handover term it gives 28.05, 28.39 and
   27.87 mV at tt, ss_cold and ff_hot against 28.74, 29.37 and 28.85 mV of its own transistor
   runs, 2.39, 3.32 and 3.38% low, with 13.8 CPU minutes for the three corners (commit
   1cbfb63, before the clock generator's duty correction). The conductance runs were dropped
   from the held-phase deck.

Block runs after the duty correction
   The clock generator's duty correction makes the phases lag clk by about 50 ns and holds the
   first clocks back while its filter charges. The power run's fixed window for the switch
   resistances then fell across a handover (1111 ohm for the bottom switch and a negative
   output switch at tt), which put the held loop's top plate at 2.39 V at 1 mA and its operating
   point on the gate's rail, with a loop error of -256 mV. The window is now taken back from the
   end of the last left discharge. The settling run's first plateau had not settled either, and
   its select edges then sat on the period grid, where a window that looked for exactly one edge
   in a period lost it at either end (none at 1.15 or 1.35 us at ff_hot). Both runs now start the
   duty filter at its running level, a quarter of vdd, and the measurement takes the last edge
   before a quarter period from the plateau's end. The model then gives 26.89, 28.99 and 27.73 mV
   at tt, ss_cold and ff_hot against 29.04, 29.30 and 30.11 mV of its own transistor runs, 7.40,
   1.06 and 7.91% low.

Settling run latched at ss_cold
   The settling run (clock generator, doubler, amplifier and divider with the loop closed) first
   started with vout, vh and the plates held near their settled levels and every other node
   from the operating point. At ss_cold it swung 167 mV peak to peak at 1 mA, unchanged from 1.4
   to 4 us, with switch current spikes of 8 mA forward and 21 mA backwards after each handover.
   With vout held exactly on target the operating point leaves the first stage at whichever rail
   it finds, and at ss_cold that was the right gate fully on. The flying capacitor then emptied
   into vout each phase, vh fell to 2.8 V, below vout, and the amplifier lacked the headroom to
   turn the switch off again. Starting the output 50 mV high instead put the gate off, and the
   output then fell to 2.7 V and stayed there for microseconds, the high side's wind-up. The run
   now starts n1, gdfc and d1 and the active gate at their levels in the held loop at 1 mA, from
   the held-phase run of the same corner, and regulates at every corner (28 to 30 mV peak to
   peak at 1 mA at ss_cold). The whole converter never starts from such a state, because it
   ramps up through the soft-start.

Runs outside CI
---------------

Figures of the longer runs that CI does not make, with the command that made
them. They were run on commit 47e3db7 with the amplifier's schematic, except
the duty runs and the model-fault run, which use the extracted amplifier, and
the doubler at the crossings after the duty correction. Each of those names its
commit. Misses are recorded as they came.

Crossings of the ranges
   ``make crossings`` ran each block's shortest bench once at ss_cold_low (ss,
   1.7 V, -20 C, low passives), ff_hot_1v7_high (ff, 1.7 V, 85 C, high
   passives) and ss_cold_1v95 (ss, 1.95 V, -20 C), in that order below.

   * Divider: output at trim codes 0, 8 and 15 of 2.8822, 2.9970 and
     3.1122 V; 2.8878, 3.0012 and 3.1144 V; 2.8855, 3.0018 and 3.1181 V. The
     smallest step between neighbouring codes is 0.447% (ff_hot_1v7_high) and
     the largest 0.585% (ss_cold_1v95), inside 0.4 to 0.6%. The power-good
     thresholds are 98.490, 98.509 and 98.496% rising and 96.983, 97.017 and
     96.992% falling.
   * Doubler at duty 0.4, 0.5 and 0.6: the deficit is met everywhere, worst
     13.99 mV at ff_hot_1v7_high and duty 0.6 against 20 mV. The headroom is
     missed at ss_cold_low: 118.13, 135.72 and 117.85 mV against 130 mV. It
     is 166.4, 182.9 and 165.8 mV at ff_hot_1v7_high and 673 to 688 mV at
     ss_cold_1v95. The miss stands in ``signoff/pending``.
   * Power-good on a slow ramp: rising at 98.38% (worst, ss_cold_low), falling
     at 96.81% (ss_cold_low), 4 edges at each crossing, delays of 0.48 to
     0.59 us.
   * Stability: phase margin 68.83 deg at 1 mA and 72.25 deg at 0.1 mA, both
     worst at ss_cold_low; all figures lie between 68.8 and 80.0 deg.
   * Sequencer: the same at all three, pgood at 13.851 us and ready at
     17.051 us after en, pgood falling 0.68 to 0.74 ns after its cause, and
     back 1.5 us after.
   * Whole-circuit ripple at 1 mA and duty 0.5: 34.36 mV at ss_cold_low,
     26.21 mV at ff_hot_1v7_high and 27.39 mV at ss_cold_1v95 against 40 mV,
     each with the production trim at code 8.

Whole-circuit ripple at the ends of the duty range
   ``make duty`` ran the ripple bench at 1 mA with the clock's high time at 40
   and 60% of the period. At ss_cold it gave 37.36 and 37.71 mV, and at
   ss_cold_low 44.08 and 44.33 mV, against 40 mV (34.36 mV at ss_cold_low with
   a 50% clock). The production trim chose code 8 in each run; ready came
   17.0 to 17.2 us after en. The long phase droops further, as the doubler's
   headroom at that crossing shows (118 mV against 130 mV at duty 0.4 and
   0.6). Both misses stand in ``signoff/pending``.

Duty range with the extracted amplifier
   ``make duty`` on commit c9631cc, with the extracted amplifier, gave 39.54 and
   39.39 mV at ss_cold and 53.95 and 52.19 mV at ss_cold_low, at duty 0.4 and 0.6,
   against 40 mV. The production trim chose code 8 in each run. The miss at
   ss_cold_low grew by about 9 mV over the schematic, as the ripple at duty 0.5 grew
   by 2.4 mV at ss_cold, and stands in ``signoff/pending``.

Doubler at the crossings with the duty correction
   The doubler bench of ``make crossings`` ran again on commit 4e6000a, whose
   clock generator corrects the duty. The deficit is at most 7.54 mV
   (ff_hot_1v7_high, duty 0.4). The headroom at ss_cold_low is 133.47, 135.99
   and 134.09 mV at duty 0.4, 0.5 and 0.6, now met, 179.8 to 182.0 mV at
   ff_hot_1v7_high and 686 to 688 mV at ss_cold_1v95. The phases last 94.7 to
   102.3 ns.

Duty range with the duty correction
   ``make duty`` ran its ripple bench on commit 899ba79 and its regulation
   bench on commit c48c2ab, which carry the same circuit, with the extracted
   amplifier. The production trim chose code 8 in every run.

   * Ripple at 1 mA, duty 0.4 and 0.6: 30.19 and 28.73 mV at tt, 29.46 and
     29.47 mV at ss_cold, 31.99 and 28.79 mV at ff_hot, and 40.20 and 39.28 mV
     at ss_cold_low, where duty 0.4 misses 40 mV and stands in
     ``signoff/pending``. Ready came 17.04 to 18.07 us after en.
   * Output after trim, at 1.7 and 1.95 V and duty 0.4 and 0.6: 2.99801 to
     3.00326 V at no load and 2.99638 to 3.00126 V at 1 mA, against 2.91 to
     3.09 V, lowest at ss_cold_low and highest at ss_cold with 1.95 V. At tt,
     ss_cold and ff_hot alone the outputs span 2.99991 to 3.00326 V and
     2.99716 to 3.00126 V. The ripple at no load is 3.06 to 4.81 mV.

   A first run on commit 301f3b8, before the correction, was stopped after the
   regulation bench at tt and ss_cold. The output after trim there was 3.0008
   to 3.0031 V at no load and 2.9985 to 3.0012 V at 1 mA, with 3.86 to 5.09 mV
   of ripple at no load.

Duty range with the output bleed
   ``make duty`` ran again on commit aca4cd0, which carries the circuit of
   95f1c02 with the output bleed. Ripple at 1 mA, duty 0.4 and 0.6: 29.86 and
   28.56 mV at tt, 29.22 and 29.32 mV at ss_cold, 31.66 and 28.74 mV at
   ff_hot, and 39.57 and 38.74 mV at ss_cold_low, so every case now holds
   40 mV. Output after trim at 1.7 and 1.95 V: 2.99780 to 3.00310 V at no
   load and 2.99617 to 3.00122 V at 1 mA, with 3.08 to 4.90 mV of ripple at
   no load. Code 8 in every run. The bleed stays off throughout the ripple
   run at ss_cold_low and duty 0.4 (the same bench run once more with the
   bleed's nodes written out), so it does not clip the ripple. The change
   from 40.20 mV on 899ba79 was not traced to one commit.

Thirty mismatch samples
   ``make mismatch`` ran the regulation and startup benches on 30 fixed-seed
   samples at tt. The trimmed output at 1 mA and 1.8 V has a mean of
   2.99897 V and a sigma of 3.46 mV; the worst sample (11) gives 2.99287 V,
   the samples span 2.9929 to 3.0054 V, and the mean plus or minus 3 sigma is
   2.9886 to 3.0094 V, against 2.91 to 3.09 V. The output error after pgood
   has a mean of 0.696% and a sigma of 0.117%; the worst sample (11 again)
   gives 0.870%, and the mean plus 3 sigma is 1.047%, against 2%. Before trim
   the samples span -0.242 to +0.332% of 3.00 V, and the production trim chose
   code 8 on all but one, which took code 7. pg_raw rose once on every sample.

Production trim from a held start against a full wake-up
   The production trim run starts with the output held at 3.0 V and the
   soft-start node at vref, applies the 1 mA load after regulate and reads the
   output from 10 to 11 us (8 to 9 us since the repair in "CI over its CPU budget"). ``make trim-compare`` compares it with a full
   wake-up: in a copy of the project, ``runs/full_wakeup_trim.patch`` removes
   the two holds from the fixture, applies the 1 mA load from the start and
   moves the trim window to 40 to 41 us. The quiescent bench runs with each at
   tt, ss_cold and ff_hot and on its 6 fixed-seed samples at tt. Both gave
   code 8 in every run. The untrimmed error differed by at most 0.003 percentage points
   (-0.0159 against -0.0130% at tt, the largest), and the row's input current
   by at most 0.04 uA in 213 to 266 uA. The six samples lie between -0.17 and
   +0.04% before trim, so none sat near the half step (about 0.25%) where a
   difference in the trim's reading would change the code; the held start's
   window is the same settled loop, and reads within 0.003 percentage points
   of the full wake-up.

Re-enable with the offset forced to each sign
   ``make offset-sign`` picked samples 23 and 4 of 30 at tt (+4.14 and
   -2.77 mV in the held loop at 1 mA) and ran the no-load re-enable at 1.95 V
   with en low for 1 us. With +4.02 and -2.03 mV of loop error before en fell,
   the highest output was 0.4 and 0.0 mV above the settled output in BIAS and
   1.6 mV (0.052 and 0.053%) above it in SOFTSTART; the die without mismatch
   gave -0.1 and +1.3 mV.

Model with the trim-segment fault
   ``make model-fault`` ran the model bench at tt on the project and on a copy
   with ``tests/faults/trim_segment_units.patch`` applied (five unit resistors
   in the trim2 segment). The model's trim steps went from 0.452 and 0.577% to
   -0.031 and 1.104% (smallest and largest), its trim code from 8 to 9, and
   its output error from +0.073 to +0.054% at no load and from +0.016 to
   -0.003% at 1 mA. The model then stood 11.6% from the transistor ripple,
   against 10.1% without the fault. The divider bench on the same copy gives a
   largest step of 1.097 to 1.110% over the three corners, so the fault fails
   the row trim_step_max.
