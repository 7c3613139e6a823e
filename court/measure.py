"""Waveform measurements of the supply and baseline cases: edges in a window, excursions, arrival times."""

import numpy as np

from court.edges import crossings


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("a waveform needs two equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("a waveform needs finite samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    return time, value


def _inside(time, start, stop):
    if not start < stop:
        raise ValueError(f"window {start:g}..{stop:g} is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g}..{stop:g} lies outside the waveform {time[0]:g}..{time[-1]:g}")


def level_at(time, value, when):
    time, value = _waveform(time, value)
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"instant {when:g} lies outside the waveform")
    return float(np.interp(when, time, value))


def edge_count(time, value, level, start, stop):
    """Crossings of level in either direction inside [start, stop].

    A window that opens with the value above level counts one more, because out was
    already disturbed before the window began.
    """
    time, value = _waveform(time, value)
    _inside(time, start, stop)
    count = 1 if level_at(time, value, start) > level else 0
    for rising in (True, False):
        found = crossings(time, value, level, rising)
        count += int(np.count_nonzero((found >= start) & (found <= stop)))
    return count


def rest_level(time, value, start, stop):
    """Time average over [start, stop]."""
    time, value = _waveform(time, value)
    _inside(time, start, stop)
    keep = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[keep], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def excursion(time, value, rest, start, stop):
    """Departure from rest of largest magnitude inside [start, stop], with its sign."""
    time, value = _waveform(time, value)
    _inside(time, start, stop)
    keep = (time >= start) & (time <= stop)
    samples = np.concatenate(([level_at(time, value, start)], value[keep], [level_at(time, value, stop)]))
    departure = samples - rest
    return float(departure[np.argmax(np.abs(departure))])


def arrival(time, out, level, start, stop):
    """First rising crossing of level inside [start, stop]; out must be low at start."""
    time, out = _waveform(time, out)
    _inside(time, start, stop)
    if level_at(time, out, start) > level:
        raise ValueError(f"out is already high at {start:g}")
    found = crossings(time, out, level, rising=True)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        raise ValueError(f"out never rises between {start:g} and {stop:g}")
    return float(found[0])


def charge_per_step(step_excursion, hit_excursion, hit_charge, step):
    """Input charge that a supply step is worth, per unit of step.

    The step's excursion at the discriminator input is scaled by the excursion of a known
    hit at the same point. Magnitudes only, since a falling step is as harmful as a rise.
    """
    values = (step_excursion, hit_excursion, hit_charge, step)
    if not all(np.isfinite(value) for value in values):
        raise ValueError("equivalent charge needs finite inputs")
    if not hit_excursion > 0:
        raise ValueError(f"the reference hit moved the input by {hit_excursion:g}, not upward")
    if hit_charge <= 0 or step == 0:
        raise ValueError("equivalent charge needs a positive charge and a nonzero step")
    return abs(step_excursion) / hit_excursion * hit_charge / abs(step)
