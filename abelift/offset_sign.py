"""Re-enable at no load and 1.95 V with the amplifier's offset forced to each sign.

The held loop of the stability bench is run on fixed-seed mismatch samples at tt, and the two
samples with the most positive and the most negative loop error are kept. A seed draws its
mismatch in the order of the netlist's devices, so the same seed gives the amplifier another draw
in the whole converter. The threshold shift (delvto) of every amplifier MOSFET is therefore read
from each kept sample and set on the same devices of the re-enable deck that signoff writes at
tt and 1.95 V, and the rest of the converter stays nominal.
"""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from argparse import Namespace
from pathlib import Path

from . import post, runlog
from .measure import MeasureError, mean

CONFIG = "signoff/abelift.toml"
AMPLIFIER = Path("cir/amplifier.sp")
DEVICE = re.compile(r"^(xm\w+)\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_g5v0d10v5)\b", re.M)
PRINTED = re.compile(r"^\s*(@m\.\S+\[delvto\])\s*=\s*(\S+)", re.M)
SAMPLE = re.compile(r"^tt sample (\d+)$")
EN_FALLS = 40e-6  # the re-enable deck's second power-down, en low for 1 us
NO_LOAD_END = 60e-6  # the deck's 1 mA load, ahead of its restart case


class SampleError(RuntimeError):
    pass


# SAMPLES
def offsets(values_csv):
    """{sample: loop error in mV} of the amplifier_offset rows that signoff wrote."""
    found = {}
    with open(values_csv, newline="") as table:
        for row in csv.DictReader(table):
            match = SAMPLE.match(row.get("where", ""))
            if row.get("row") == "amplifier_offset" and match:
                try:
                    found[int(match[1])] = float(row["value"])
                except ValueError:
                    raise SampleError(f"{values_csv}: sample {match[1]} has no number: {row['value']!r}") from None
    if len(found) < 2:
        raise SampleError(f"{values_csv} holds {len(found)} amplifier_offset samples, two or more are needed")
    return found


def extremes(found):
    """The samples with the most positive and the most negative loop error."""
    highest = max(found, key=found.get)
    lowest = min(found, key=found.get)
    if found[highest] <= 0 or found[lowest] >= 0:
        raise SampleError("the samples do not give the loop error both signs")
    return highest, lowest


# DECKS
def devices(netlist):
    """(instance, model) of every thick-oxide MOSFET of a subcircuit's text."""
    found = DEVICE.findall(netlist)
    if not found:
        raise SampleError("no g5v0d10v5 MOSFET in the amplifier's netlist")
    return found


def probe(instance, model, path):
    return f"@m.{path}{instance}.m{model}[delvto]"


def with_control(deck, lines):
    start, stop = deck.index(".control"), deck.index(".endc")
    return deck[:start] + "\n".join([".control", *lines]) + "\n" + deck[stop:]


def with_alters(deck, alters):
    """The deck with alter lines after the first reset of its control block."""
    start = deck.index(".control")
    reset = re.compile(r"^reset\s*$", re.M).search(deck, start)
    if reset is None:
        raise SampleError("the deck's control block has no reset")
    return deck[:reset.end()] + "\n" + "\n".join(alters) + deck[reset.end():]


def printed(log):
    return {name: float(value) for name, value in PRINTED.findall(log)}


def ngspice(folder, deck, init):
    """Start ngspice on a deck that signoff wrote, with the start-up file that signoff wrote beside it."""
    log = folder / (Path(deck).stem + ".log")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(Path(init).resolve()))
    with log.open("w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=env,
                                   stdout=output, stderr=subprocess.STDOUT)
    return process, log


def finished(process, log):
    code = process.wait()
    text = log.read_text()
    if code != 0 or re.search(r"^\s*(Error|Fatal)\b", text, re.M):
        raise SampleError(f"ngspice failed, see {log}")
    return text


def signoff(*words):
    subprocess.run(["signoff", "sim", CONFIG, *words], check=True)


def one(pattern):
    found = sorted(Path().glob(pattern))
    if len(found) != 1:
        raise SampleError(f"{len(found)} folders match {pattern}")
    return found[0]


# RE-ENABLE
def reenable_figures(folder):
    waves = post.read_waves(folder / "waves.txt")
    figures = post.reenable(waves, Namespace(off=[EN_FALLS], end=NO_LOAD_END, restart=None))
    figures["settled_v"] = mean(waves["time"], waves["v(vout)"], EN_FALLS - 1e-6, EN_FALLS)
    figures["loop_error_mv"] = runlog.figure(folder, "loop_error_mv")
    return figures


def table(rows):
    lines = ["| run | held loop, mV | before en fell, mV | settled, V | highest in BIAS | highest in SOFTSTART |",
             "|---|---|---|---|---|---|"]
    for name, held, figures in rows:
        settled = figures["settled_v"]
        peaks = [f"{figures[key] * settled * 10:+.1f} mV ({figures[key]:+.3f}%)"
                 for key in ("bias_peak_pct", "softstart_peak_pct")]
        lines.append(f"| {name} | {held} | {figures['loop_error_mv']:+.2f} | {settled:.4f} | {peaks[0]} | {peaks[1]} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--out", default="build/offset_sign")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        # HELD LOOP ON THE SAMPLES
        signoff("stability", "--corner", "tt", "--samples", str(args.samples), "-j", "2", "--out", str(out / "stability"))
        found = offsets(out / "stability/spec/values.csv")
        chosen = extremes(found)
        amplifier = devices(AMPLIFIER.read_text())

        # THRESHOLD SHIFTS OF THE KEPT SAMPLES
        shifts = {}
        for sample in chosen:
            folder = one(f"{out}/stability/spec/stability/tt_sample_{sample}")
            deck = with_control((folder / "run.sp").read_text(),
                                ["op", *(f"print {probe(name, model, 'xamp.')}" for name, model in amplifier)])
            (folder / "shifts.sp").write_text(deck)
            values = printed(finished(*ngspice(folder, "shifts.sp", out / "stability/spice")))
            try:
                shifts[sample] = {name: values[probe(name, model, "xamp.")] for name, model in amplifier}
            except KeyError as missing:
                raise SampleError(f"sample {sample}: no shift printed for {missing}") from None

        # NOMINAL RE-ENABLE, THEN THE SAME DECK WITH EACH SAMPLE'S SHIFTS
        signoff("reenable", "--corner", "tt", "--at", "vdd=1.95", "--out", str(out / "reenable"))
        nominal = one(f"{out}/reenable/spec/reenable/tt_*")
        runs = []
        for sample in chosen:
            folder = out / f"sample_{sample}"
            shutil.rmtree(folder, ignore_errors=True)
            shutil.copytree(nominal, folder)
            for stale in ("waves.txt", "run.log", "post.log"):
                (folder / stale).unlink(missing_ok=True)
            alters = [f"alter {probe(name, model, 'xdut.xamp.')} = {shifts[sample][name]:.10g}"
                      for name, model in amplifier]
            (folder / "run.sp").write_text(with_alters((nominal / "run.sp").read_text(), alters))
            runs.append((sample, folder, *ngspice(folder, "run.sp", out / "reenable/spice")))
        for _, _, process, log in runs:
            finished(process, log)
    except (SampleError, MeasureError, subprocess.CalledProcessError) as error:
        print(f"error: offset-sign: {error}", file=sys.stderr)
        return 1

    rows = [("nominal", "", reenable_figures(nominal))]
    rows += [(f"sample {sample}", f"{found[sample]:+.2f}", reenable_figures(folder)) for sample, folder, _, _ in runs]
    print(f"Re-enable at no load, tt, 1.95 V, 27 C, en low for 1 us; amplifier shifts of {len(chosen)} of "
          f"{len(found)} samples. Highest output against the settled output before en fell.")
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
