"""Figures of the whole-circuit benches from the waveforms that their decks write.

Run by the sign-off tool after each deck, in the project's root, with the run's
folder in SIGNOFF_DIR. Prints one 'name = value' line a figure and exits non-zero
when a waveform is missing or garbled or a figure can't be taken.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .measure import (MeasureError, checked, count_edges, first_crossing, highest, mean, settling_time, undershoot,
                      window, worst_error)

TARGET = 3.0


def read_waves(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"{path} has no header line of vector names starting with {scale}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not rows or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names of the header")
    table = np.array(rows)
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def vector(waves, name):
    if name not in waves:
        raise MeasureError(f"the waveform file has no vector {name}")
    return waves[name]


def logic_level(waves):
    """Half the input supply, the switching level of the VIN-domain logic."""
    return 0.5 * float(np.median(vector(waves, "v(vin)")))


def startup(waves, args):
    time, vout = waves["time"], vector(waves, "v(vout)")
    enable, pgood = vector(waves, "v(en)"), vector(waves, "v(pgood)")
    raw = vector(waves, "v(xdut.pg_raw)")
    enabled = first_crossing(time, enable, logic_level(waves), +1)
    good = first_crossing(time, pgood, logic_level(waves), +1, after=enabled)
    return {
        "pgood_us": (good - enabled) * 1e6,
        "vout_error_pct": worst_error(time, vout, TARGET, good, time[-1]),
        "pg_raw_rises": count_edges(time, raw, logic_level(waves), +1, start=enabled),
    }


def load_step(waves, args):
    """The 0.1 to 1 mA step up to --stop, then, with --release, the release to no load and the return,
    and, with --cycle, releases from a settled 1 mA whose load returns after a short gap."""
    time, vout = waves["time"], vector(waves, "v(vout)")
    stop = time[-1] if args.stop is None else args.stop
    if stop <= args.step:
        raise MeasureError("the step's window ends before the step")
    figures = {
        "undershoot_mv": undershoot(time, vout, args.step, 1e-6, 3e-6) * 1e3,
        "recovery_us": settling_time(time, vout, args.step, 1.0, stop - args.final, stop) * 1e6,
    }
    if args.release is None and args.cycle:
        raise MeasureError("the short-gap cycles follow the release, which is not given")
    if args.release is not None:
        if args.release < stop:
            raise MeasureError("the load is released before the step's window ends")
        pgood = vector(waves, "v(pgood)")
        level = logic_level(waves)
        figures["step_pgood_falls"] = count_edges(time, pgood, level, -1, start=args.step, stop=stop)
        cycles = sorted(args.cycle or [])
        end = cycles[0][0] if cycles else time[-1]
        figures |= release_figures(time, vout, pgood, level, args.release, args.back, end)
        load = vector(waves, "i(vload)") if cycles else None
        ends = [cycle[0] for cycle in cycles[1:]] + [time[-1]]
        previous = args.back
        for (release, back), stop_at in zip(cycles, ends):
            if release <= previous:
                raise MeasureError("a cycle starts before the one before it has returned")
            figures |= cycle_figures(time, vout, pgood, load, level, release, back, stop_at)
            previous = back
    return figures


def reenable_event(time, vout, enable, pgood, bias, ramp, level, off, stop):
    """Figures of one power-down from en falling at off until stop, against the output settled before."""
    settled = mean(time, vout, off - 1e-6, off)
    back = first_crossing(time, enable, level, +1, after=off)
    good = first_crossing(time, pgood, level, +1, after=back)
    if good >= stop:
        raise MeasureError(f"pgood does not return between {off:g} and {stop:g} s")

    # BIAS runs from bias_en to ss_run, SOFTSTART while ss_run is high
    biased = first_crossing(time, bias, level, +1, after=back)
    ramped = first_crossing(time, ramp, level, +1, after=biased)
    bypassed = first_crossing(time, ramp, level, -1, after=ramped)

    def rise_pct(start, end):
        return 100 * (highest(time, vout, start, end) - settled) / settled

    return {
        "peak_pct": rise_pct(off, stop),
        "error_pct": worst_error(time, vout, settled, good, stop),
        "bias_peak_pct": rise_pct(biased, ramped),
        "softstart_peak_pct": rise_pct(ramped, bypassed),
        "off_ns": (back - first_crossing(time, enable, level, -1, after=off - 1e-6)) * 1e9,
    }


def reenable(waves, args):
    """Each power-down ends where the next one starts, or at --end; the plain names are the worst over
    them. With --restart, a power-down at 1 mA follows, whose restart is timed."""
    time, vout = waves["time"], vector(waves, "v(vout)")
    signals = [vector(waves, name) for name in ("v(en)", "v(pgood)", "v(xdut.bias_en)", "v(xdut.ss_run)")]
    level = logic_level(waves)
    offs = sorted(args.off or [20e-6])
    end = time[-1] if args.end is None else args.end
    if end <= offs[-1]:
        raise MeasureError("the last no-load window ends before its power-down")
    if args.restart is not None and args.restart <= end:
        raise MeasureError("the power-down at 1 mA comes before the no-load windows end")
    stops = offs[1:] + [end]
    events = [reenable_event(time, vout, *signals, level, off, stop) for off, stop in zip(offs, stops)]
    figures = {name: max(event[name] for event in events)
               for name in ("peak_pct", "error_pct", "bias_peak_pct", "softstart_peak_pct")}
    if len(events) > 1:
        for number, event in enumerate(events, 1):
            figures |= {f"{name}_{number}": value for name, value in event.items()}
    if args.restart is not None:
        figures |= restart_figures(time, vout, *signals[:2], vector(waves, "v(xdut.bl)"),
                                   vector(waves, "i(vload)"), level, args.restart)
    return figures


def restart_figures(time, vout, enable, pgood, bottom, load, level, off):
    """A power-down that the en filter accepts at 1 mA: the load drains the rail until the pump runs
    again. Times from en's return to the first rising edge of a bottom-plate drive and to pgood."""
    fell = first_crossing(time, enable, level, -1, after=off - 1e-6)
    back = first_crossing(time, enable, level, +1, after=fell)
    pump = first_crossing(time, bottom, level, +1, after=back)
    good = first_crossing(time, pgood, level, +1, after=back)
    return {
        "restart_off_ns": (back - fell) * 1e9,
        "restart_pump_us": (pump - back) * 1e6,
        "restart_pgood_us": (good - back) * 1e6,
        "restart_lowest_v": float(np.min(window(*checked(time, vout), fell, good)[1])),
        "restart_load_ma": mean(time, load, off - 1e-6, off) * 1e3,
    }


def overdrive(waves, args):
    time, vout = waves["time"], vector(waves, "v(vout)")
    _, loaded = window(*checked(time, vout), args.step, time[-1])
    return {
        "vout_min": float(np.min(loaded)),
        "recovery_us": settling_time(time, vout, args.step, 1.0, time[-1] - args.final, time[-1]) * 1e6,
    }


def release_figures(time, vout, pgood, level, release, back, end):
    """Overshoot after the 1 mA release and undershoot after the return until end, against the level
    before each, and, at no load between them, the lowest output and the falls of pgood."""
    if back <= release:
        raise MeasureError("the load returns before it is released")
    if end <= back:
        raise MeasureError("the return's window ends before the return")
    _, unloaded = window(*checked(time, vout), release, back)
    # an overshoot is the undershoot of the inverted output
    return {
        "release_overshoot_mv": undershoot(time, -vout, release, 1e-6, back - release) * 1e3,
        "return_undershoot_mv": undershoot(time, vout, back, 1e-6, end - back) * 1e3,
        "release_lowest_v": float(np.min(unloaded)),
        "release_pgood_falls": count_edges(time, pgood, level, -1, start=release, stop=back),
    }


def cycle_figures(time, vout, pgood, load, level, release, back, end):
    """A release from a settled 1 mA whose load returns after a short gap, named by the gap in us. Both
    the overshoot and the return's dip are taken against the output settled before the release,
    because after a short gap the output has not settled at no load."""
    if back <= release or end <= back:
        raise MeasureError("a cycle's release, return and end are out of order")
    gap = f"{round((back - release) * 1e6):d}us"
    settled = mean(time, vout, release - 1e-6, release)
    _, loaded = window(*checked(time, vout), back, end)
    return {
        f"release_overshoot_mv_{gap}": (highest(time, vout, release, back) - settled) * 1e3,
        f"return_undershoot_mv_{gap}": (settled - float(np.min(loaded))) * 1e3,
        f"return_pgood_falls_{gap}": count_edges(time, pgood, level, -1, start=release, stop=end),
        f"load_ma_{gap}": mean(time, load, release - 1e-6, release) * 1e3,
    }


def deglitch(waves, args):
    time, vout = waves["time"], vector(waves, "v(vout)")
    enable = vector(waves, "v(en)")
    flags = {"pgood": vector(waves, "v(pgood)"), "ready": vector(waves, "v(ready)")}
    level = logic_level(waves)
    enabled = first_crossing(time, enable, level, +1)
    pulse = first_crossing(time, enable, level, -1, after=enabled)
    for name, flag in flags.items():
        if np.interp(pulse, time, flag) < level:
            raise MeasureError(f"{name} is not high when the en pulse starts at {pulse:g} s")
    before = mean(time, vout, pulse - args.before, pulse)
    figures = {"vout_dev_pct": worst_error(time, vout, before, pulse, time[-1])}
    for name, flag in flags.items():
        figures[f"{name}_falls"] = count_edges(time, flag, level, -1, start=pulse)
    return figures


BENCHES = {"startup": startup, "load_step": load_step, "reenable": reenable, "overdrive": overdrive,
           "deglitch": deglitch}


def pair(text):
    try:
        release, back = (float(word) for word in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected RELEASE:BACK in seconds, got {text!r}") from None
    return release, back


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--waves", help="wrdata file (default: waves.txt in SIGNOFF_DIR)")
    parser.add_argument("--step", type=float, default=21e-6,
                        help="start of the load step, or of the overdrive's load, s")
    parser.add_argument("--stop", type=float, help="end of the load step's window (default: the run's end), s")
    parser.add_argument("--release", type=float, help="start of the 1 mA release after the load step, s")
    parser.add_argument("--back", type=float, default=23e-6, help="start of the load's return, s")
    parser.add_argument("--cycle", type=pair, action="append",
                        help="RELEASE:BACK of a short-gap cycle after the return, s, once for each")
    parser.add_argument("--final", type=float, default=1e-6, help="length of the final window, s")
    parser.add_argument("--off", type=float, action="append",
                        help="time en falls, s, once for each power-down (default: 20 us)")
    parser.add_argument("--end", type=float, help="end of the last no-load re-enable's window (default: the run's end), s")
    parser.add_argument("--restart", type=float, help="time en falls at 1 mA, after the no-load re-enables, s")
    parser.add_argument("--before", type=float, default=1e-6, help="window for the level before an en pulse, s")
    args = parser.parse_args(argv)
    path = args.waves or Path(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    try:
        figures = BENCHES[args.bench](read_waves(path), args)
    except MeasureError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
