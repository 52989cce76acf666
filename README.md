# abelift

abelift is a regulated voltage doubler for SKY130. It makes a trimmed 3.00 V
rail for loads up to 1 mA from a 1.7 to 1.95 V input, over -20 to 85 C, with
bounded ripple, a power-down state and a clocked wake-up. The clock (5 MHz) and
the 1.2 V reference come from the system.

Regulation is pseudo-continuous, so no pass transistor follows the pump. In
each half of a cross-coupled doubler the switch that discharges the flying
capacitor into the output is, for its half period, the output device of a
three-stage switchable amplifier. The two halves take turns every half period,
so the loop stays closed. The clock generator restores equal half periods from
a clock of 40 to 60% duty. The amplifier is stabilised by time-multiplexed
enhanced active-feedback frequency compensation (AFFC) and has no Miller
capacitor. The technique follows H. Lee and P. K. T. Mok, "An SC Voltage
Doubler with Pseudo-Continuous Output Regulation Using a Three-Stage Switchable
Opamp", IEEE Journal of Solid-State Circuits, vol. 42, no. 6, June 2007.

```
                vin                                                 vout
                 |                                                   ^
clk --> +--------v--------+   bottom drives   +-------------------+  |  Cout
en  --> | clockgen        |------------------>| doubler           |--+  500 pF
        | non-overlap,    |                   | Ml1-4, Mr1-4      |
        | level shifters  |---+ side selects  | Mal Ral, Mar Rar  |---> vh (20 pF)
        +--------+--------+   |  (VH domain)  | VH selector       |
                 | gated clk  |               | Cf1, Cf2 500 pF   |
                 |            v               +----^---------^----+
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
```

## Results

Every figure below comes from the `signoff run signoff/abelift.toml` of a
clean-clone `.ci/run` of commit e3092aa, whose last line is SIGNOFF OPEN: every
row is met except `overdrive_min`, which `signoff/pending` lists. The amplifier
is simulated from the netlist that Magic extracts from its layout (capacitance
only); the other blocks are simulated from their SPICE netlists, with estimated
junction areas and wire loads. The last column names the amplifier's source:
"extracted" for every whole-circuit bench and the stability bench, "none" where
the bench has no amplifier. "Worst" is the worst case over the corners tt,
ss_cold and ff_hot, and over the mismatch samples where a row has them. The
trim code is found at 27 C and 1.8 V for each die and held. The datasheet
(`doc/datasheet.rst`) lists every row of that run, from a table that
`abelift/datasheet.py` generates from the run's own table.

| row | limit | worst | where | amplifier |
|---|---|---|---|---|
| output at 1 mA after wake-up (function) | 2.91 to 3.09 V | 2.9996 V | ff_hot | extracted |
| output after trim, no load, 1.7 and 1.95 V | 2.91 to 3.09 V | 3.0031 V | ss_cold, 1.95 V | extracted |
| output after trim, 1 mA, 1.7 and 1.95 V | 2.91 to 3.09 V | 2.9972 V | ff_hot, 1.7 V | extracted |
| output after trim, 1 mA, 6 mismatch samples | 2.91 to 3.09 V | 3.0041 V | tt sample 1 | extracted |
| ripple at 1 mA | 40 mV p-p | 29.5 mV | ff_hot | extracted |
| undershoot, 0.1 to 1 mA in 100 ns | 300 mV | 161.5 mV | ff_hot | extracted |
| recovery to within 1% | 5 us (stretch 2 us) | 1.17 us | ss_cold | extracted |
| ripple at 1 mA, 6 mismatch samples (own row) | 40 mV p-p | 32.4 mV | tt sample 6 | extracted |
| phase margin, held phase, 0 and 1 mA | 45 deg | 53.7 deg | ff_hot, 1 mA | extracted |
| phase margin at 0.1 mA (own row) | 45 deg | 55.9 deg | ff_hot | extracted |
| enable to power-good into 3 kohm | 20 us | 14.66 us | ss_cold | extracted |
| output error after power-good | 2% | 0.68% (0.68% on mismatch samples) | ss_cold (tt sample 4) | extracted |
| power-down input current, with the sequencer's gate-level cells | 2 uA | 0.0292 uA | ff_hot | extracted |
| no-load input current | 500 uA | 254.4 uA | tt | extracted |
| efficiency at 1.8 V, 1 mA (stretch) | 70% | 72.0% | tt | extracted |
| model against transistors, ripple at 1 mA | 20% | 7.3% | ff_hot | extracted |
| amplifier offset at fb, 6 samples a corner (own row) | 6 mV | 5.06 mV | tt sample 3 | extracted |
| amplifier offset at no load and 1.95 V, 30 samples a corner (own row) | 6 mV | 5.94 mV | tt sample 14 | extracted |
| re-enable after en low for 0.3 us, then 1 us, in one run (own rows) | 2% error, 3% peak | 0.095% and 0.098% | ss_cold, ff_hot | extracted |
| 40 ns low pulse on en in READY at 1 mA (own rows) | 1% output, no fall of pgood or ready | 0.67%, none | ss_cold | extracted |
| en filter: longest low pulse ignored, shortest that acts (own rows) | 50 ns, 200 ns | 72.5 ns, 133.4 ns | ff_hot, ss_cold | none |
| lowest output under 1 mA after a bench source held it at 3.3 V at no load (own row) | 2.91 V | 2.350 V, missed | ss_cold | extracted |
| recovery after that overdrive (own row) | 5 us | 1.67 us | ss_cold | extracted |
| overshoot of a 1 mA to 0 release, undershoot of the return, after the load step (own rows) | 300 mV | 177.2 mV, 204.9 mV | ff_hot | extracted |
| releases from a settled 1 mA with the load back after 1, 2 and 4 us: overshoot, and dip below the output before the release (own rows) | 300 mV | 178.1 mV; 212.7, 194.3, 197.2 mV | ff_hot | extracted |
| falls of pgood during the 0.1 to 1 mA step (own row) | 0 | 0 | every corner | extracted |
| falls of pgood at no load after that release, until the return (own row) | 0 | 0 (lowest output 2.979 V) | ff_hot | extracted |
| doubler deficit and headroom at duty 0.4 to 0.6 (own rows) | 20 mV, 130 mV | 3.7 mV, 184.5 mV | ss_cold, duty 0.6 | none |
| sequencer bench failures (wake-up counts, en low in each state, en back within a clock, clock stopped in READY, pg_raw high from BIAS, pg_raw chatter) | 0 | 0 | Verilator | none |
| unknown outputs after reset | 0 | 0 | Icarus | none |
| routing and antenna violations | 0 | 0, 0 | OpenROAD, sky130hd | none |
| setup and hold slack at the slow corner (ss, -40 C, 1.60 V), 5% derate | 0 ns | 118.79 ns, 0.671 ns | routed design | none |
| setup and hold slack at the fast corner (ff, -40 C, 1.95 V), 5% derate | 0 ns | 119.62 ns, 0.199 ns | routed design | none |

Every whole-circuit bench co-simulates the sequencer as RTL (d_cosim with a
Verilator library), which draws no current, except the shutdown bench, which
simulates the sequencer's gate-level netlist on the kit's hd cells, so its
power-down figure includes the cells' leakage, apart from their drain
junctions, which the kit's cell netlists leave without areas. The extracted
amplifier costs some margin against the same rows on its schematic
(clean-clone CI run of 2b91e13, the amplifier unchanged until 47e3db7): the
phase margin falls from 66.9 to 53.8 deg, the ripple rises from 27.1 to
29.5 mV, the load-step undershoot from 138 to 173 mV and the return
undershoot from 173 to 218 mV, all worst over the corners.

Rows of the specification that are not met are listed in `signoff/pending`,
which CI prints, as are the misses of the runs outside CI and the parts not
built yet. That `.ci/run` took 21 min 44 s on 8 cores and 151.7 CPU minutes
of user time, against the budget of 200. By the folders' file times its bench
runs, one thread each, took 151.9 minutes: regulation 41.7 (12 runs),
startup 22.5 (7), re-enable 21.5 (3, with the restart at 1 mA), load step
19.3 (3, with the short-gap returns), overdrive 10.7, model 10.6, ripple
9.8, and 15.8 for the rest. On the same machine the run of b06f516, before
the output bleed and the new cases, took 131.1 CPU minutes. On another
machine that run had taken 258.5 CPU minutes, and the same re-enable run has
taken 322 s in one run and 598 s in another, so a slower machine can put the
same benches over the budget.

## Layout

The amplifier and its compensation capacitors are drawn by `layout/amplifier.py`, a
klayout.db script that `make` runs. signoff checks the GDS with the kit's KLayout
deck and Magic, matches it to `cir/amplifier.sp` with netgen and extracts its
capacitance, and every whole-circuit bench and the stability bench simulate the
extracted netlist. On the drawn layout and its extraction, the
`signoff run signoff/amplifier.toml` of the clean-clone `.ci/run` of commit
e3092aa gives an area of 56,196 um2 (193.5 x 290.4 um), no DRC violation, an
LVS match and a phase margin of 53.7 deg (SIGNOFF PASS); the wiring
capacitance, 2,457 fF, is from a sign-off run of commit db75bdb, whose layout
is the same. The two inputs are routed as a matched pair, and `make test`
checks their couplings in the extraction. The floorplan, matching and results are in `doc/layout.rst`, and the
failures met while drawing it in `doc/notes.rst`.

![Amplifier layout](doc/amplifier_layout.png)

## Sequencer

`rtl/sequencer.sv` runs the wake-up on counts of the gated clock. Every
whole-circuit bench co-simulates it through `cir/sequencer.sp`, except the
shutdown bench, which includes `cir/sequencer_gates.sp`, the netlist that `make`
synthesises with Yosys on the hd cells and writes with `abelift/gatelevel.py`.
Both keep the output buffers of `cir/sequencer_outputs.sp`.

The `sequencer` bench builds a self-checking Verilator testbench
(`benches/logic/sequencer_tb.sv`) around a model of the output and of the
power-good comparator (`benches/logic/analog_model.sv`), which makes pg_raw from
the sequencer's outputs with the 98.5 and 97.0% thresholds. A reference of the
state table is compared with every output 1 ns after each clock edge, each move
of en or pg_raw, and every 10 ns, and each wake-up is also checked by its clock
counts. The same bench runs an Icarus reset test (`benches/logic/sequencer_reset.sv`)
that counts x or z on any output from the first low on en.

The `flow` bench runs the stock OpenROAD flow on sky130hd (`flow/config.mk`,
`flow/constraint.sdc`) on scalar ports (`flow/sequencer_block.sv`), with slow
and fast corners and timing repaired after the clock tree. `flow/report.tcl`
then times the routed design at each corner with that corner's Liberty alone
and the 5% derate, and `abelift/flow.py` reads the router's metrics and those
reports.

## Files

| path | contents |
|---|---|
| `cir/` | one SPICE subcircuit a block, and the top `abelift.sp` |
| `rtl/sequencer.sv` | wake-up sequencer, co-simulated in ngspice through d_cosim and a Verilator library that ngspice's vlnggen builds; Icarus builds it for the reset test |
| `benches/logic/` | the sequencer's self-checking Verilator bench, its model of the output and comparator, and the Icarus reset test |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints, post-tree repair, timing report and the script that runs them |
| `layout/amplifier.py` | the amplifier's layout, drawn with klayout.db into `build/layout/amplifier.gds` |
| `benches/` | ngspice testbenches: whole circuit, stability, doubler, and block benches in `block/` |
| `tests/` | unit tests of the measurements, and the planted faults in `faults/` |
| `abelift/` | Python measurements that the benches' post scripts use, the model of output error and ripple with its bench, the flow's report reader, the gate-level netlist writer, and the datasheet's generated tables of rows and of line and load regulation |
| `signoff/` | sign-off configurations (the converter, and the amplifier alone), the locked limits and the list of open items |
| `doc/` | the datasheet with its generated table of rows, design review, design notes, the amplifier layout and its picture with the script that draws it, and the datasheet's plots with `plots.py` |

## Commands

The typical wake-up (trim at 27 C, then wake-up into 3 kohm) with its figures:

    make wake

The re-enable at no load and 1.95 V with the amplifier's offset forced to each
sign (the most positive and most negative of 30 samples of the held loop at
tt), outside CI:

    make offset-sign

The amplifier's GDS, and the layout picture from it:

    make build/layout/amplifier.gds
    make doc/amplifier_layout.png

The sequencer's bench and reset test, and its OpenROAD flow (1 to 3 minutes),
each in `build/`:

    make sequencer-bench
    make sequencer-flow

The model bench at tt, on the project and on a copy with the trim-segment fault
applied, with the model's trim code, trim steps and output error of each,
outside CI:

    make model-fault

The tests, as CI runs them (build from source, unit tests of the measurements,
then the whole sign-off, then the check of the input pair's couplings in the
amplifier's extraction and the line and load regulation from the sign-off's
output runs):

    make test

Four longer runs are kept out of CI, and each prints every figure and keeps
its runs in `build/`:

    make crossings
    make mismatch
    make duty
    make trim-compare

`make crossings` runs each block's shortest bench (doubler, stability, divider,
pgood, sequencer and the whole-circuit ripple) at three crossings of the
specification's ranges. They are the corners of `runs/crossings.toml`, which
includes the sign-off configuration and adds them. `make mismatch` runs the
trimmed output at 1 mA (regulation bench) and the error after power-good
(startup bench) on 30 fixed-seed samples at tt, and prints their worst, mean
and mean plus or minus 3 sigma through the rows of `runs/mismatch.toml`. It
takes about 60 whole-circuit runs. `make duty` runs the whole-circuit ripple
at 1 mA and the trimmed output at no load and 1 mA (regulation bench, at 1.7 and
1.95 V) with the clock's high time at 40 and 60% of the period, at tt, ss_cold,
ff_hot and the crossing ss_cold_low, which is 24 whole-circuit runs. `make trim-compare` runs the quiescent bench with the
production trim from its held start and from a full wake-up (a copy of the
project with `runs/full_wakeup_trim.patch` applied), at tt, ss_cold, ff_hot and
on 6 fixed-seed samples at tt, and prints the trim code, the untrimmed error
and the input current of each pair.

### Figures of the runs outside CI

All from simulations of commit 47e3db7, with the amplifier's schematic, except
the doubler's crossing rows, the `make duty` rows and the `make model-fault` row,
which name their commit. The doubler bench has no amplifier, and `make duty` and
`make model-fault` simulate the extracted one. Commits 899ba79 and c48c2ab carry
the same circuit, with the clock generator's duty correction. The design notes
(runs outside CI) hold every figure.

| run | figure | limit | result |
|---|---|---|---|
| `make mismatch`, regulation bench, 30 samples at tt | output at 1 mA after trim: mean, sigma, worst | 2.91 to 3.09 V | 2.99897 V, 3.46 mV, 2.99287 V (sample 11) |
| `make mismatch`, startup bench, 30 samples at tt | error after pgood: mean, sigma, worst | 2% | 0.696%, 0.117%, 0.870% (sample 11) |
| `make crossings`, divider | trim step, smallest and largest | 0.4 to 0.6% | 0.447% (ff_hot_1v7_high), 0.585% (ss_cold_1v95) |
| `make crossings`, doubler, commit 4e6000a | deficit, worst | 20 mV | 7.54 mV (ff_hot_1v7_high, duty 0.4) |
| `make crossings`, doubler, commit 4e6000a | headroom, worst | 130 mV | 133.47 mV at ss_cold_low, duty 0.4 (135.99 mV at duty 0.5) |
| `make crossings`, pgood | rising and falling thresholds, edges | 98.2 to 98.8%, 96.7 to 97.3%, 4 | 98.38%, 96.81%, 4 (ss_cold_low) |
| `make crossings`, stability | phase margin at 1 and 0.1 mA, worst | 45 deg | 68.83 deg, 72.25 deg (ss_cold_low) |
| `make crossings`, ripple | ripple at 1 mA, worst | 40 mV | 34.36 mV (ss_cold_low) |
| `make offset-sign`, re-enable at no load and 1.95 V, samples 23 and 4 of 30 at tt | highest output above the settled one in BIAS, in SOFTSTART | no run-up | 0.4 and 0.0 mV; 1.6 mV (0.053%) |
| `make trim-compare`, quiescent bench, tt, ss_cold, ff_hot and 6 samples at tt | trim code, untrimmed error and input current: held start against full wake-up | same code | code 8 in all 10 pairs of runs; within 0.003 percentage points and 0.04 uA |
| `make duty`, ripple, commit 47e3db7 | ripple at 1 mA, duty 0.4 and 0.6 | 40 mV | 37.36 and 37.71 mV at ss_cold; 44.08 and 44.33 mV at ss_cold_low, missed |
| `make duty`, ripple, commit c9631cc | ripple at 1 mA, duty 0.4 and 0.6 | 40 mV | 39.54 and 39.39 mV at ss_cold; 53.95 and 52.19 mV at ss_cold_low, missed |
| `make duty`, ripple, commit 899ba79 | ripple at 1 mA, duty 0.4 and 0.6 | 40 mV | 30.19 and 28.73 mV at tt; 29.46 and 29.47 mV at ss_cold; 31.99 and 28.79 mV at ff_hot; 40.20 mV (missed) and 39.28 mV at ss_cold_low |
| `make duty`, ripple, commit aca4cd0 (the circuit of 95f1c02, with the output bleed) | ripple at 1 mA, duty 0.4 and 0.6 | 40 mV | 29.86 and 28.56 mV at tt; 29.22 and 29.32 mV at ss_cold; 31.66 and 28.74 mV at ff_hot; 39.57 and 38.74 mV at ss_cold_low |
| `make duty`, regulation, commit aca4cd0 | output after trim at no load and 1 mA, 1.7 and 1.95 V, duty 0.4 and 0.6 | 2.91 to 3.09 V | 2.99780 to 3.00310 V at no load, 2.99617 to 3.00122 V at 1 mA (ss_cold_low lowest), with 3.08 to 4.90 mV of ripple at no load |
| `make duty`, regulation, commit c48c2ab | output after trim at no load and 1 mA, 1.7 and 1.95 V, duty 0.4 and 0.6 | 2.91 to 3.09 V | 2.99801 to 3.00326 V at no load, 2.99638 to 3.00126 V at 1 mA (ss_cold_low lowest), with 3.06 to 4.81 mV of ripple at no load |
| `make model-fault`, model bench at tt, extracted amplifier (commit c18250a) | model's trim steps and code, error at 0 and 1 mA: without and with the trim-segment fault | steps 0.4 to 0.6% | 0.452 to 0.577%, code 8, +0.073 and +0.016%; -0.031 to 1.104%, code 9, +0.054 and -0.003% |

## Plots

The datasheet's plots are drawn by `doc/plots.py` from runs at tt that `make plots`
starts (wake-up, ripple at 1 mA, load step, loop gain in each held phase, and
output error and ripple at 0 and 1 mA). The PNGs in `doc/` are generated and are
committed with the script, and each names the commit it was made from. `make
plots-model` then runs the model bench at tt and adds the model's output error
and ripple against load to the error and ripple plot. The datasheet,
`doc/datasheet.rst`, shows them; its table of rows, `doc/datasheet_rows.rst`,
is generated by `abelift/datasheet.py` from the `spec/table.md` of a sign-off
run:

    python3 -m abelift.datasheet --table build/signoff/abelift/spec/table.md \
      --run "the run, as the datasheet names it" --out doc/datasheet_rows.rst

    make plots
    make plots-model

## Sign-off

The project needs the `signoff` command, which runs the benches at the three
corners and on mismatch samples and holds each figure to its limit. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, with its best figure and the reason.
The limits are kept in `signoff/abelift.limits.toml`, an exact copy of the
project's locked limits.
