Amplifier layout
================

The amplifier and its compensation capacitors are drawn by ``layout/amplifier.py``, a
klayout.db script that ``make`` runs to write ``build/layout/amplifier.gds``. The script
draws its own thick-oxide MOSFETs, MIM capacitors and high-resistance poly resistors from
the kit's layers, because the kit's KLayout PCells need gdsfactory. signoff checks the
GDS with the kit's KLayout deck and Magic's rules, matches it to ``cir/amplifier.sp`` with
netgen, and extracts capacitance only. Every whole-circuit bench and the stability bench
simulate that extracted netlist. The estimated wire loads left in ``cir/abelift.sp`` and
the stability bench are those of the lines between blocks (the gate lines to the output
switches, the selects, the feedback and reference lines and the bias line), which stay
until the top is drawn.

.. image:: amplifier_layout.png
   :width: 600

The picture is drawn from the GDS by ``doc/plot_layout.py`` (``make doc/amplifier_layout.png``).

Floorplan
---------

Devices stand in rows, each row in tap rings, and each row has a routing channel above
it. Every pin rises on a met2 stub to its net's met3 track in the channel. A net that
reaches more than one channel, or is a port, continues on met2 spines at the sides. From
the bottom:

#. NMOS mirror and damping units (W/L = 2/8), with dummies.
#. Second-stage NMOS, AL2 on the left and AR2 mirrored on the right.
#. Bias, first-stage clamp, tail and boost, as an NMOS and a PMOS array with the boost
   capacitor (1 pF).
#. The input pair in its own n-well on the tail.
#. Preset window and selection pulse of each side: the 0.1 pF capacitors, their
   resistors (fourteen and two 30 um segments of res_high_po, 0.35 um wide) and the
   switches they drive.
#. The damping network, as an NMOS and a PMOS array, with Cdfc (2 pF).
#. Second-stage PMOS (select switches, SL1 and SL2, preset clamps, replicas) on both
   sides of the shared diode load.
#. Gate-preset reference: the current sink, the follower reference and the copy of the
   output switch (ten 30 um fingers), with the 0.5 pF filter.
#. Cal and Car side by side at the centre, with the feedforward capacitors outside them.

A high-impedance node is kept within one row wherever its devices allow, since a track
that reaches the spines runs the width of the block: pb, qc and bst in row 3, the damping
network's nodes in row 6, the kicked nodes of each side in row 5 and vf and vpre in rows
7 and 8.

Matching
--------

* The input pair is eight units of W/L = 10/4, four a side, in the order ABBAABBA with
  a dummy at each end and an n-tap guard ring on the tail.
* The mirror row holds the four diode units, the three output units and the damping unit
  in the order D A B A C B A B A D (A diode, B output, C damping, D dummy).
* Cal and Car sit side by side with the same neighbours, and AL2, AR2 and their kick
  circuits are mirror images about one centre line.
* The routing is mirrored too. A net of one half and its twin on the other take the same
  track height in each channel and mirrored spines, and a net of both halves gets a spine
  on each side, so the gate lines gl and gr see the same neighbours. No two signal tracks
  are neighbours: a quiet net or an empty track lies between them.
* The two inputs run side by side in the channel above the pair, between two tail tracks,
  so each has the other input on one side and tail on the other. The pins rise to the
  lower tail track, and the upper one is joined to it at the tail spines only.
* Each MIM capacitor has its met3 bottom plate on its lower-impedance node (vout, the
  selects, vh, gdfc), so n1, the cascode nodes and the kicked nodes carry only the top
  plate.

Arrays that the schematic writes with m are drawn as a few wide fingers (the preset copy
as ten fingers of 30 um, its follower reference as four of 10 um, the two-unit tail as
two fingers), which LVS merges to the same total width. Where the layout splits a device
into units (the input pair, the window and pulse resistors), the schematic repeats the
unit.

Input couplings
~~~~~~~~~~~~~~~

An input's coupling to a net is the sum of the capacitors between the two in Magic's
extraction. Each coupling of inp must match its twin on inn within 10 % of the larger or
1 fF, whichever is larger. The twin of inp's coupling to its own drain d1 is inn's to n1,
and the other drains pair the same way. ``tests/test_input_couplings.py`` checks this on
the sign-off's extraction in ``make test``.

Before the change, inn had the row below it and inp had tail above it, so inp took more
than twice the coupling to tail and inn more than twice that to vss. The table gives the
couplings in fF from the extracted layout of two runs of ``signoff run
signoff/amplifier.toml``, of commit 95f1c02 (before) and of commit db75bdb (between the
tail tracks).

.. list-table::
   :header-rows: 1

   * - Coupling to
     - inp, before
     - inn, before
     - inp, after
     - inn, after
   * - tail
     - 23.50
     - 10.12
     - 23.49
     - 23.27
   * - vss
     - 2.98
     - 7.01
     - 3.16
     - 2.77
   * - the other input
     - 15.41
     - 15.41
     - 14.90
     - 14.90
   * - own drain (d1 for inp, n1 for inn)
     - 4.75
     - 4.55
     - 5.02
     - 4.76
   * - other drain (n1 for inp, d1 for inn)
     - 0.23
     - 0.26
     - 0.27
     - 0.22

The second tail track adds 0.8 um to the block's height. It raises tail's wiring
capacitance from 212 to 230 fF (13 fF of it to inn and 4 fF to vss). Of the other nets,
n1 gains 0.7 fF, d1 0.9 fF and vss 1.3 fF, and none moves by more.

Results
-------

The figures below come from the drawn layout and its extracted netlist, in the
``signoff run signoff/amplifier.toml`` of commit db75bdb.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area (signoff, bounding box)
     - 56,196 um2 (193.5 x 290.4 um)
   * - DRC (KLayout deck and Magic), LVS
     - no violation, 117 devices and 14 ports match
   * - extracted wiring capacitance (Magic, capacitance only)
     - 2,457 fF over 552 capacitors
   * - phase margin of the held loop, phase 1 and 2, 0 and 1 mA, worst
     - 53.7 deg at ff_hot, 1 mA
   * - planted fault ``input_pair_slip``
     - caught by LVS

On the schematic the worst phase margin was 66.9 deg, in the clean-clone CI run of commit
c9631cc. The extracted converter takes 4.9 s of CPU per simulated microsecond, against
4.1 s with the amplifier's schematic. The two CPU times come from the ripple deck at tt
(33 us simulated, one ngspice thread, idle machine), run alone under ``/usr/bin/time`` on
the layout of commit c9631cc, which had one track fewer.
