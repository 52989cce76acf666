"""Waveform measurements of the abelift benches.

Every function takes a time vector and one signal, checks both, and raises
MeasureError where the answer would be guessed: an empty window, a level that
is never crossed where a crossing is needed, or a signal that is not finite.
"""

import numpy as np


class MeasureError(ValueError):
    pass


def checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time and signal differ in shape: {time.shape} and {values.shape}")
    if time.size < 2:
        raise MeasureError("a waveform needs two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, values


def window(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise MeasureError(f"the window {start:g} s to {stop:g} s holds fewer than two points")
    return time[inside], values[inside]


def crossings(time, values, level, edge):
    """Times at which the signal passes level going up (edge=+1) or down (edge=-1), interpolated."""
    if edge not in (1, -1):
        raise MeasureError("edge is +1 or -1")
    time, values = checked(time, values)
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == (edge > 0)]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, values, level, edge, after=-np.inf):
    found = [moment for moment in crossings(time, values, level, edge) if moment >= after]
    if not found:
        direction = "rises through" if edge > 0 else "falls through"
        raise MeasureError(f"the signal never {direction} {level:g} after {after:g} s")
    return found[0]


def count_edges(time, values, level, edge, start=-np.inf, stop=np.inf):
    moments = crossings(time, values, level, edge)
    return int(np.count_nonzero((moments >= start) & (moments <= stop)))


def mean(time, values, start, stop):
    """Time average over the window, trapezoidal, so that uneven steps weigh right."""
    time, values = window(*checked(time, values), start, stop)
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def highest(time, values, start, stop):
    """Largest value in the window."""
    _, values = window(*checked(time, values), start, stop)
    return float(np.max(values))


def worst_error(time, values, target, start, stop):
    """Largest distance from target in the window, in % of target, above or below."""
    time, values = window(*checked(time, values), start, stop)
    if target == 0:
        raise MeasureError("the target is zero")
    return float(100 * np.max(np.abs(values - target)) / abs(target))


def undershoot(time, values, step, before, after):
    """Mean level over the time before the step minus the lowest level after it."""
    level = mean(time, values, step - before, step)
    _, later = window(*checked(time, values), step, step + after)
    return float(level - np.min(later))


def settling_time(time, values, step, band_pct, final_start, final_stop):
    """Time from the step until the signal stays within band_pct of its final mean."""
    time, values = checked(time, values)
    final = mean(time, values, final_start, final_stop)
    after, later = window(time, values, step, final_stop)
    outside = np.abs(later - final) > abs(final) * band_pct / 100
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(later) - 1:
        raise MeasureError("the signal is still outside the band at the end of the run")
    # interpolate the exit from the band between the last point outside and the next one
    low, high = later[last], later[last + 1]
    edge = final + np.sign(low - final) * abs(final) * band_pct / 100
    share = (edge - low) / (high - low) if high != low else 0.0
    return float(after[last] + share * (after[last + 1] - after[last]) - step)
