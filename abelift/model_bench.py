"""Model bench: block runs at the corner, the model's figures, and a transistor ripple run to hold
them against.

Run by the sign-off tool as a command bench in the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and the corner's SIGNOFF_ values set. Every deck is written
and run in SIGNOFF_DIR; any failed simulation or missing figure exits non-zero.
"""

import argparse
import json
import math
import os
import sys
import threading
from pathlib import Path

import numpy as np

from . import model, spice
from .measure import MeasureError, checked, crossings, mean, window
from .post import read_waves

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("doubler", "clockgen", "amplifier", "divider", "pgood", "bias", "softstart", "deglitch")
REFERENCE_CODE = 8
NOISE_BAND = (10.0, 10e6)
MISMATCH_COPIES = 16
# settle run: each load is held until its window, the last period of the plateau
PLATEAUS = ((1e-3, 1.4e-6), (500e-6, 2.2e-6), (250e-6, 3.0e-6), (0.0, 3.8e-6))
# amplifier nodes that the settle run starts from, at their held-loop level
SEED_NODES = ("n1", "gdfc", "d1")


class BenchError(RuntimeError):
    pass


# DECK TEXT
def head(title, header, netlist):
    return f"abelift model: {title}\n.include {header}\n.include {netlist}\n"


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def trim_sources(vdd, code, prefix="t"):
    lines = []
    for bit, value in enumerate(bits(code)):
        lines.append(f"v{prefix}{bit} {prefix}{bit}s 0 {value * vdd}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}s {prefix}{bit} 1k")
    return "\n".join(lines)


def top_capacitors():
    """The top's flying and output capacitor lines, renamed for a bench."""
    _, lines = spice.subcircuit((ROOT / "cir/abelift.sp").read_text(), "abelift")
    found = {line.split()[0].lower(): line.split() for line in lines if line.split()}
    try:
        flying, output = found["xcf1"], found["xcout"]
    except KeyError as missing:
        raise BenchError(f"cir/abelift.sp has no capacitor {missing}") from None
    return " ".join(flying[3:]), " ".join(output[3:])


def mim_deck(header, netlist):
    flying, output = top_capacitors()
    return head("flying and output capacitors at the corner", header, netlist) + f"""
vcf cf 0 dc 0 ac 1
xcf cf 0 {flying}
vco co 0 dc 0 ac 1
xco co 0 {output}

.control
set num_threads=1
ac lin 1 1meg 1meg
let flying_pf = 1e12*mag(i(vcf))/(2*pi*1e6)
let output_pf = 1e12*mag(i(vco))/(2*pi*1e6)
print flying_pf output_pf
.endc
.end
"""


def divider_deck(header, netlist, vdd):
    """fb over vout at every trim code, from a 3 V source."""
    cases = []
    for code in range(16):
        cases += [f"alterparam {name} = {value}" for name, value in zip(("b0", "b1", "b2", "b3"), bits(code))]
        cases += ["reset", "op", f"let ratio_code{code} = v(fb)/v(vout)", f"print ratio_code{code}"]
    return head("divider ratio at every trim code", header, netlist) + f"""
.param b0=0 b1=0 b2=0 b3=1
vo vout 0 3.0
ven ens 0 {vdd}
ren ens en 1k
""" + "\n".join(f"vt{bit} t{bit}s 0 {{{vdd}*b{bit}}}\nrt{bit} t{bit}s t{bit} 1k" for bit in range(4)) + """
xdiv vout 0 fb pgr pgf t0 t1 t2 t3 en fbb divider
cfb fb 0 20f    $ amplifier input and line
cpr pgr 0 5f
cpf pgf 0 5f

.control
set num_threads=1
""" + "\n".join(cases) + "\n.endc\n.end\n"


def mismatch_deck(header, netlist, vdd):
    """Copies of the divider at code 8, each with its own mismatch draw."""
    copies = [f"xdiv{index} vout 0 fb{index} pgr{index} pgf{index} t0 t1 t2 t3 en fbb{index} divider"
              for index in range(MISMATCH_COPIES)]
    ratios = " ".join(f"v(fb{index})" for index in range(MISMATCH_COPIES))
    return head("divider ratio mismatch at code 8", header, netlist) + f"""
* Mismatch on for this deck alone, whatever the corner's run draws.
.param MC_MM_SWITCH=1
vo vout 0 3.0
ven ens 0 {vdd}
ren ens en 1k
{trim_sources(vdd, REFERENCE_CODE)}
""" + "\n".join(copies) + f"""

.control
set num_threads=1
op
compose ratios values {ratios}
let ratios = ratios/3.0
let ratio_mean = mean(ratios)
let ratio_sigma = sqrt(mean((ratios - ratio_mean)^2))/ratio_mean
print ratio_mean ratio_sigma
.endc
.end
"""


def reference_deck(header, netlist, vdd, vref):
    """Amplifier's reference input in READY: vref through the bypass switch, with its other loads."""
    return head("reference at the amplifier input in READY", header, netlist) + f"""
vvref vrefs 0 {vref}
rvref vrefs vref 2k
vvin vin 0 {vdd}
vo vout 0 3.0
vbias biass 0 {vdd}
rbias biass bias_en 1k
vrun runs 0 0
rrun runs ss_run 1k
vbyp byps 0 {vdd}
rbyp byps ss_bypass 1k
{trim_sources(vdd, REFERENCE_CODE)}
xdiv vout 0 fb pgr pgf t0 t1 t2 t3 bias_en fbb divider
xss vin 0 vref fb bias_en ss_run ss_bypass ssref softstart
xbias vin 0 vref bias_en nb bias
xpg vin 0 vref pgr pgf nb pg_raw pgood
cwfb fb 0 20f
cwref ssref 0 20f
cwnb nb 0 50f
cpg pg_raw 0 10f

.control
set num_threads=1
tran 2n 3u 0 10n
meas tran ssref avg v(ssref) from=2u to=3u
let reference_error_mv = 1e3*(ssref - {vref})
print reference_error_mv
.endc
.end
"""


def duty_filter_start(instance, vdd):
    """.ic line that starts the clock generator's duty filter at its level under a 50% clock, a
    quarter of vdd, so the block runs' first clocks are not held back while it charges."""
    return ".ic " + " ".join(f"v({instance}.{node})={vdd / 4:.6g}" for node in ("x", "m1", "m"))


def power_deck(header, netlist, vdd, load):
    """Clock generator and doubler with the output switches driven hard, as the doubler bench."""
    deck = (ROOT / "benches/doubler.sp").read_text()
    start, stop = deck.index("* SUPPLY AND INPUTS"), deck.index(".control")
    circuit = deck[start:stop]
    return head("handover gap and switch resistances", header, netlist) + f"""
.param vdd={vdd}
.param iload={load}
.param duty=0.5
{circuit}
{duty_filter_start("xclockgen", vdd)}

.control
set num_threads=1
tran 0.1n 2.05u 0 0.2n
let vhalf = v(vin)[0]/2
let glx = v(gl) - v(vh)/2
let grx = v(gr) - v(vh)/2

* GAP WITH NEITHER OUTPUT SWITCH ON
meas tran tloff when glx=0 rise=last
meas tran tron when grx=0 fall=last
meas tran troff when grx=0 rise=last
meas tran tlon when glx=0 fall=last
let gap_ns = 1e9*max(tron - tloff, tlon - troff)

* CHARGE DEFICIT AT THE END OF THE LEFT CHARGE PHASE
meas tran tendl when v(nl)=vhalf fall=last
meas tran tle find v(tl) at=tendl
meas tran ble find v(bl) at=tendl
let deficit_mv = 1e3*(2*vhalf - tle + ble)

* SWITCH RESISTANCES IN THE MIDDLE OF THE LAST LEFT DISCHARGE
* The phases lag clk, so the window is taken from the discharge's own end, where Ml4 lets go.
let bottomv = v(vin) - v(bl)
let acrossv = v(tl) - v(vout)
meas tran tdisl when v(pl)=vhalf rise=last
let middlefrom = tdisl - 80n
let middleto = tdisl - 20n
meas tran bottom avg bottomv from=$&middlefrom to=$&middleto
meas tran across avg acrossv from=$&middlefrom to=$&middleto
let bottom_ohm = bottom/{load}
let output_ohm = across/{load}
print gap_ns deficit_mv bottom_ohm output_ohm
.endc
.end
"""


def held_circuit():
    """The stability bench's held phase, its loop breaks set by parameters."""
    deck = (ROOT / "benches/stability.sp").read_text()
    start, stop = deck.index("* SUPPLY, REFERENCE AND BIAS"), deck.index(".control")
    return deck[start:stop]


def held_deck(header, netlist, vdd, vref, phase, tops, replaced, temperature):
    """Held loop in one phase: operating point and DC gain at every load, then the noise at 1 mA."""
    groups = sorted({pair for pair, _ in replaced.values()})
    sources = "\n".join(f"irep{index} {low} {high} dc 0 ac {{acrep{index}}}"
                        for index, (low, high) in enumerate(groups))
    params = " ".join(f"acrep{index}=0" for index in range(len(groups))) or ""
    gate = "gl" if phase == 1 else "gr"
    lines = []
    for current in model.LOADS:
        tag = model.name_of(current)
        lines += [f"alterparam iload = {current}", f"alterparam top = {tops[current]}", "reset", "op",
                  f"let drive_{tag} = v(vh) - v({gate})",
                  f"let loop_error_{tag} = v(fbd) - v(ref)",
                  f"let switch_{tag} = i(vsw)",
                  f"print drive_{tag} loop_error_{tag} switch_{tag}",
                  *[f"let {node}_{tag} = v(xamp.{node})" for node in SEED_NODES],
                  "print " + " ".join(f"{node}_{tag}" for node in SEED_NODES),
                  "ac lin 1 1 1",
                  f"let gain_{tag} = real(v({gate})/v(fbi))",
                  f"print gain_{tag}"]
    # loops closed for the noise, at 1 mA
    lines += ["alterparam iload = 1m", f"alterparam top = {tops[1e-3]}",
              "alterparam lv = 1n", "alterparam cv = 1e-18", "alterparam lf = 1n", "alterparam cf = 1e-18",
              "reset", "op"]
    for name, (_, path) in replaced.items():
        lines += [f"let gds_{name} = {path}[gds]", f"print gds_{name}"]
    band = f"dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}"
    lines += [f"noise v(vout) vinjv {band} 1", "print all"]
    for index in range(len(groups)):
        lines += [f"alterparam acrep{index} = 1", "reset", f"ac {band}",
                  f"wrdata transfer{index}.txt mag(v(vout))", f"alterparam acrep{index} = 0"]
    circuit = held_circuit()
    return head(f"held phase {phase}", header, netlist) + f"""
.option sparse
.param vdd={vdd} vref={vref}
.param phase={phase} iload=1m top={tops[1e-3]}
.param left={{2-phase}} right={{phase-1}}
* broken at fb for the DC gain, closed for the noise
.param lv=1n cv=1e-18 lf=1e9 cf=1
{(".param " + params) if params else ""}
{circuit}
* NOISE INJECTION ACROSS THE SWITCHES WHOSE THERMAL NOISE IS REPLACED
{sources}

.control
set num_threads=1
set wr_singlescale
""" + "\n".join(lines) + "\n.endc\n.end\n", groups


def settle_deck(header, netlist, vdd, vref, seed, drive):
    """Clock generator, doubler, amplifier and divider with the loop closed, the load stepped down
    from 1 mA to 0 in plateaus, for the incoming gate's settling and the late shortfall at each load.
    seed holds the amplifier's inner nodes and drive the right gate's drive in the held loop at 1 mA."""
    vh = 2 * vdd - 0.1
    inner = " ".join(f"v(xamp.{node})={seed[node]:.6g}" for node in SEED_NODES)
    steps = [f"0 {PLATEAUS[0][0]:g}"]
    for (current, end), (following, _) in zip(PLATEAUS, PLATEAUS[1:]):
        steps += [f"{end:g} {current:g}", f"{end + 50e-9:g} {following:g}"]
    return head("incoming gate settling with the selects toggling", header, netlist) + f"""
.param vdd={vdd} vref={vref}
vvin vin 0 {vdd}
vvref vrefs 0 {vref}
rvref vrefs ref 2k
vclk clks 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rclk clks clk 1k
ven ens 0 {vdd}
ren ens en 1k
vregulate regulates 0 {vdd}
rregulate regulates regulate 1k
{trim_sources(vdd, REFERENCE_CODE)}
xbias vin 0 ref en nb bias
xclock vin 0 vh clk en regulate pl nl pr nr sell sellb selr selrb clkg clockgen
xpower vin 0 vsw vh tl tr bl br gl gr pl nl pr nr doubler
vsw vsw vout 0
xcf1 tl bl sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=400
xcf2 tr br sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=400
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=400
xcvh vh 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16
xamp vh 0 ref fb vout tl tr gl gr sell sellb selr selrb nb amplifier
xdiv vout 0 fb pgr pgf t0 t1 t2 t3 en fbb divider
cclkg clkg 0 10f
cpr pgr 0 5f
cpf pgf 0 5f
* electronic load: the set current above 2.5 V
vset set 0 pwl({" ".join(steps)})
bload vout 0 i=v(set)*min(1, max(0, v(vout)/2.5))

* WIRE LOADS OF THE TOP
cwbl bl 0 3.4p
cwbr br 0 3.4p
cwgl gl 0 60f
cwgr gr 0 60f
cwfb fb 0 20f
cwref ref 0 20f
cwsell sell 0 30f
cwselr selr 0 30f
cwsellb sellb 0 30f
cwselrb selrb 0 30f
cwnb nb 0 50f

* START AT THE HELD LOOP'S STATE, the right plate discharging
* With vout held on target alone, the first stage starts at whichever rail the operating point
* gives it. At ss_cold that was the right gate fully on, which drew vh below vout, and the
* amplifier then lacked the headroom to turn the switch off again.
.ic v(vout)=3.0 v(vh)={vh:.6g} v(tr)={vh:.6g} v(br)={vdd} v(tl)={vdd} v(bl)=0
.ic {inner} v(gr)={vh - drive:.6g} v(gl)={vh:.6g}
{duty_filter_start("xclock", vdd)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vh) v(sell) v(selr) i(vsw)
tran 0.1n {PLATEAUS[-1][1]:g} 0 1n
wrdata settle.txt v(vout) v(vh) v(sell) v(selr) i(vsw)
.endc
.end
"""


def ripple_deck(header, netlist):
    """benches/ripple.sp with the fixture and the top written out, less the listed cells."""
    drop = {(ROOT / f"cir/{cell}.sp").resolve() for cell in CELLS}
    text = spice.flatten(ROOT / "benches/ripple.sp", drop, {"$ROOT": str(ROOT)})
    return head("transistor ripple at 1 mA after the production trim", header, netlist) + spice.body(text) + "\n.end\n"


# MEASUREMENTS
def settle_times(waves, plateaus=PLATEAUS, period=model.PERIOD):
    """{load: (settling time, late shortfall)} from the last period of each plateau, the means of the
    two handovers. The settling time is the switch current's shortfall from its mean after the
    incoming select's rise, until it first reaches the mean, in seconds of full current. The late
    shortfall is the charge by which the current falls below its mean late in the phase before,
    until the outgoing select falls."""
    time = waves["time"]
    current = waves["i(vsw)"]
    level = 0.5 * float(np.median(waves["v(vh)"]))
    found = {}
    for load, end in plateaus:
        average = mean(time, current, end - period, end)
        if average <= 0:
            raise MeasureError(f"no switch current in the window ending at {end:g} s")
        # the last edge a quarter period before the plateau ends, so that its handover ends inside
        # the plateau; edges may sit on the period grid, so no window edge is allowed to lose one
        stop = end - 0.25 * period
        settles, lates = [], []
        for incoming, outgoing in (("v(sell)", "v(selr)"), ("v(selr)", "v(sell)")):
            edges = [moment for moment in crossings(time, waves[incoming], level, +1) if moment < stop]
            if not edges or edges[-1] < stop - 1.5 * period:
                raise MeasureError(f"no rising edge of {incoming} in the 1.5 periods before {stop:g} s")
            edge = edges[-1]
            falls = [moment for moment in crossings(time, waves[outgoing], level, -1)
                     if edge - period / 2 < moment <= edge + period / 20]
            if not falls:
                raise MeasureError(f"{outgoing} does not fall by its handover at {edge:g} s")
            settles.append(shortfall(time, current, average, edge, edge + period / 2))
            lates.append(late_shortfall(time, current, average, edge - period / 2, falls[-1]))
        found[load] = (sum(settles) / 2, sum(lates) / 2)
    return found


def shortfall(time, current, average, start, stop):
    """Integral of (1 - i/average) from start until i first reaches the average."""
    moments, values = window(*checked(time, current), start, stop)
    reached = np.nonzero(values >= average)[0]
    if len(reached) == 0:
        raise MeasureError(f"the switch current never reaches its mean of {average:g} A after {start:g} s")
    last = reached[0] + 1
    if last < 2:
        return 0.0
    return float(np.trapezoid(1 - values[:last] / average, moments[:last]))


def late_shortfall(time, current, average, start, stop):
    """Charge of (average - i) from the last moment before stop at which i was at its average."""
    moments, values = window(*checked(time, current), start, stop)
    above = np.nonzero(values >= average)[0]
    if len(above) == 0:
        raise MeasureError(f"the switch current stays below its mean of {average:g} A from {start:g} s")
    first = above[-1]
    if first >= len(values) - 1:
        return 0.0
    return float(np.trapezoid(np.clip(average - values[first:], 0, None), moments[first:]))


def transfer(path):
    """(frequency, |H|) columns of a wrdata file of one real vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape[1] < 2 or table.shape[0] < 2 or not np.all(np.isfinite(table[:, :2])):
        raise BenchError(f"{path} holds no frequency and magnitude columns")
    return table[:, 0], table[:, 1]


# NETLIST DEVICES WHOSE NOISE IS REPLACED
def replaced_devices(netlist, phase, code=REFERENCE_CODE):
    """{label: ((node, node), probe)} of the fully-on thick-oxide NMOS switches in the held phase:
    the active select footer, the idle side's keeper, the divider's trim switches that the code
    turns on and its enable switch. Devices are picked by their terminal nets, because the
    extracted amplifier's devices are numbered."""
    active, idle = ("l", "r") if phase == 1 else ("r", "l")
    found = {}
    ports, body = spice.subcircuit(netlist, "amplifier")
    nets = {"vss": "0", "vout": "sense", "vh": "vh"}
    for instance, drain, gate, source, device in spice.mosfets(body):
        if not device.startswith("sky130_fd_pr__nfet_g5v0d10v5"):
            continue
        channel = {drain, source}
        footer = gate == f"sel{active}" and f"ft{active}" in channel
        keeper = gate == f"sel{idle}b" and channel & {f"xa{idle}", f"ka{idle}"}
        if footer or keeper:
            pair = tuple(sorted(nets.get(net, f"xamp.{net}") for net in channel))
            found[f"amp_{instance}"] = (pair, f"@m.xamp.{instance}.m{device}")
    on = {f"trim{bit}" for bit, value in enumerate(bits(code)) if value} | {"en"}
    _, body = spice.subcircuit(netlist, "divider")
    nets = {"vss": "0", "vout": "sense", "fb": "fbd", "en": "en"}
    for instance, drain, gate, source, device in spice.mosfets(body):
        if device.startswith("sky130_fd_pr__nfet_g5v0d10v5") and gate in on:
            pair = tuple(sorted(nets.get(net, f"xdiv.{net}") for net in (drain, source)))
            found[f"div_{instance}"] = (pair, f"@m.xdiv.{instance}.m{device}")
    if not any(name.startswith("amp_") for name in found) or not any(name.startswith("div_") for name in found):
        raise BenchError(f"no footer, keeper or trim switch found for phase {phase}")
    return found


def element(probe):
    """The noise-summary name of a device, from its probe."""
    return probe[1:].lower()


# RUNS
class Runs:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), header, netlist

    def run(self, name, text):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        return folder, spice.run(folder / "run.sp", folder)


def block_results(runs, vdd, vref, temperature, netlist_text):
    results = {"vref": vref}

    _, log = runs.run("mim", mim_deck(runs.header, runs.netlist))
    found = spice.take(spice.figures(log), ["flying_pf", "output_pf"], "mim")
    results["flying"], results["output"] = found["flying_pf"] * 1e-12, found["output_pf"] * 1e-12

    _, log = runs.run("divider", divider_deck(runs.header, runs.netlist, vdd))
    names = [f"ratio_code{code}" for code in range(16)]
    found = spice.take(spice.figures(log), names, "divider")
    results["ratios"] = [found[name] for name in names]

    _, log = runs.run("mismatch", mismatch_deck(runs.header, runs.netlist, vdd))
    results["ratio_sigma"] = spice.take(spice.figures(log), ["ratio_sigma"], "mismatch")["ratio_sigma"]

    _, log = runs.run("reference", reference_deck(runs.header, runs.netlist, vdd, vref))
    results["reference_error"] = spice.take(spice.figures(log), ["reference_error_mv"],
                                            "reference")["reference_error_mv"] * 1e-3

    _, log = runs.run("power", power_deck(runs.header, runs.netlist, vdd, 1e-3))
    power = spice.take(spice.figures(log), ["gap_ns", "deficit_mv", "bottom_ohm", "output_ohm"], "power")
    results["gap"] = power["gap_ns"] * 1e-9
    results["power"] = power

    # top plate in the middle of a discharge phase at each load
    tops = {}
    for current in model.LOADS:
        start = 2 * vdd - power["deficit_mv"] * 1e-3 * current / 1e-3 - current * power["bottom_ohm"]
        tops[current] = start - current * model.PERIOD / 4 / results["flying"]

    held, noise = {}, []
    for phase in (1, 2):
        replaced = replaced_devices(netlist_text, phase)
        text, groups = held_deck(runs.header, runs.netlist, vdd, vref, phase, tops, replaced, temperature)
        folder, log = runs.run(f"held{phase}", text)
        found = spice.figures(log)
        held[phase] = found
        noise.append(phase_noise(folder, log, replaced, groups, temperature))
    results["noise"] = noise
    results["replaced"] = {phase: sorted(replaced_devices(netlist_text, phase)) for phase in (1, 2)}

    names = [f"{node}_1000ua" for node in SEED_NODES] + ["drive_1000ua"]
    seed = spice.take(held[2], names, "held phase 2")
    folder, _ = runs.run("settle", settle_deck(runs.header, runs.netlist, vdd, vref,
                                               {node: seed[f"{node}_1000ua"] for node in SEED_NODES},
                                               seed["drive_1000ua"]))
    try:
        settle = settle_times(read_waves(folder / "settle.txt"))
    except MeasureError as error:
        raise BenchError(f"settle: {error}") from None

    loads = []
    for current in model.LOADS:
        tag = model.name_of(current)
        names = [f"drive_{tag}", f"loop_error_{tag}", f"switch_{tag}", f"gain_{tag}"]
        phases = [spice.take(held[phase], names, f"held phase {phase}") for phase in (1, 2)]
        loads.append({
            "current": current,
            "switch_current": sum(found[f"switch_{tag}"] for found in phases) / 2,
            "loop_error": [found[f"loop_error_{tag}"] for found in phases],
            "drive": [found[f"drive_{tag}"] for found in phases],
            "gain": [found[f"gain_{tag}"] for found in phases],
            "settle": settle[current][0],
            "late_charge": settle[current][1],
        })
    results["loads"] = loads
    return results


def phase_noise(folder, log, replaced, groups, temperature):
    """Integrated output noise of one held phase with the switches' noise replaced by 4kT/Ron."""
    contributions = spice.noise_totals(log)
    found = spice.figures(log)
    substitutes = []
    for name, (pair, probe) in replaced.items():
        gds = spice.take(found, [f"gds_{name}"], folder.name)[f"gds_{name}"]
        frequency, magnitude = transfer(folder / f"transfer{groups.index(pair)}.txt")
        substitutes.append(model.resistor_noise(gds, list(magnitude), list(frequency), temperature))
    return model.replaced_noise(contributions, [element(probe) for _, probe in replaced.values()], substitutes)


def transistor_ripple(runs):
    _, log = runs.run("ripple", ripple_deck(runs.header, runs.netlist))
    return spice.take(spice.figures(log), ["vout_pp_mv", "trim_code", "ready_us"], "ripple")


def ripple_error_pct(predicted, measured):
    """Disagreement of the model with the transistors, as a magnitude in % of the transistors."""
    if not measured > 0 or not math.isfinite(predicted):
        raise BenchError(f"cannot compare a model ripple of {predicted} with a transistor ripple of {measured}")
    return abs(100 * (predicted - measured) / measured)


def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"]),
                float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; the sign-off tool runs this bench") from None
    except ValueError as error:
        raise BenchError(f"a corner value is not a number: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--no-ripple", action="store_true", help="block runs and the model alone")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, vdd, vref, temperature = environment()
        runs = Runs(folder, header, netlist)
        netlist_text = Path(netlist).read_text()

        # the transistor ripple run is the long one, so the block runs go beside it
        ripple = {}

        def transistors():
            try:
                ripple.update(transistor_ripple(runs))
            except spice.SpiceError as error:
                ripple["error"] = error

        thread = threading.Thread(target=transistors)
        if not args.no_ripple:
            thread.start()
        try:
            results = block_results(runs, vdd, vref, temperature, netlist_text)
        finally:
            if not args.no_ripple:
                thread.join()
        if "error" in ripple:
            raise ripple["error"]
        (Path(folder) / "results.json").write_text(json.dumps(results, indent=1))
        parameters = model.Parameters.from_results(results)
        figures = model.predict(parameters)
    except (BenchError, spice.SpiceError, model.ModelError, MeasureError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    print_figures(parameters, results, figures, ripple, temperature)
    return 0


def print_figures(parameters, results, figures, ripple, temperature):
    print("* BLOCK PARAMETERS")
    power = results["power"]
    print(f"reference_error_mv = {1e3 * parameters.reference_error:.6g}")
    print(f"offset_mv = {1e3 * model.loop_error(parameters, 0.0):.6g}")
    print(f"ratio_code8 = {parameters.ratios[8]:.6g}")
    print(f"ratio_sigma_pct = {100 * parameters.ratio_sigma:.6g}")
    print(f"gap_ns = {1e9 * parameters.gap:.6g}")
    print(f"deficit_mv = {power['deficit_mv']:.6g}")
    print(f"bottom_switch_ohm = {power['bottom_ohm']:.6g}")
    print(f"output_switch_ohm = {power['output_ohm']:.6g}")
    print(f"flying_pf = {1e12 * results['flying']:.6g}")
    print(f"output_pf = {1e12 * parameters.output:.6g}")
    for load in parameters.loads:
        tag = model.name_of(load.current)
        print(f"switch_ma_{tag} = {1e3 * load.switch_current:.6g}")
        for phase in (1, 2):
            print(f"loop_error_mv_p{phase}_{tag} = {1e3 * load.loop_error[phase - 1]:.6g}")
            print(f"gain_p{phase}_{tag} = {load.gain[phase - 1]:.6g}")
        print(f"settle_ns_{tag} = {1e9 * load.settle:.6g}")
        print(f"late_charge_pc_{tag} = {1e12 * load.late_charge:.6g}")
    print("* MODEL")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    low, high = NOISE_BAND
    print(f"* noise_estimate_uv is an estimate: output noise integrated from {low:g} Hz to {high:g} Hz, "
          f"worse of the two held phases at 1 mA, from .noise (no periodic noise analysis)")
    print("* TRANSISTORS")
    print(f"trim_code = {ripple['trim_code']:.6g}")
    print(f"ripple_transistor_mv = {ripple['vout_pp_mv']:.6g}")
    print(f"ripple_error_pct = {ripple_error_pct(figures['ripple_mv_1000ua'], ripple['vout_pp_mv']):.6g}")


if __name__ == "__main__":
    sys.exit(main())
