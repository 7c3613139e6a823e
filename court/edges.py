"""Edges of the discriminator output: TOA and TOT pairs, counted per hit window."""

from dataclasses import dataclass, field

import numpy as np


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("crossings need two equal one-dimensional arrays of two points or more")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise ValueError("crossings need finite samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def slope_at(time, value, when):
    """Slope of value at one instant, from the samples on either side."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"instant {when} lies outside the waveform")
    index = int(np.clip(np.searchsorted(time, when), 1, time.size - 1))
    return (value[index] - value[index - 1]) / (time[index] - time[index - 1])


def tangent_at(time, value, when, side=2):
    """Slope of value at one instant from a quadratic through the side samples on either side.

    The secant of slope_at is off by about half a step times the curvature, which on the
    foot of a pulse at a 20 ps step is several percent; the quadratic is not.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"instant {when} lies outside the waveform")
    index = int(np.searchsorted(time, when))
    low, high = index - side, index + side
    if low < 0 or high > time.size:
        raise ValueError(f"instant {when} lies within {side} samples of the waveform's end")
    span = time[low:high] - when
    if np.any(np.diff(span) <= 0):
        raise ValueError("time must rise around the instant")
    scale = span[-1] - span[0]
    coefficients = np.polyfit(span / scale, value[low:high], 2)
    return float(coefficients[1] / scale)


@dataclass
class HitWindow:
    name: str
    start: float
    stop: float


@dataclass
class EdgeReport:
    """Complete pulses found in each hit window and every edge left over."""

    starts_high: bool
    pairs: dict = field(default_factory=dict)
    stray_edges: int = 0

    def good_windows(self):
        return sum(1 for found in self.pairs.values() if len(found) == 1)

    def figure(self):
        """Windows with exactly one pair, or 0 when out starts high or any edge is stray."""
        if self.starts_high or self.stray_edges:
            return 0
        return self.good_windows()


def edge_report(time, value, level, windows):
    """Pairs each rising edge of out with the next falling edge and sorts them into windows.

    A pair counts for a window when both of its edges lie inside it, so a pulse that
    outlasts its window, an edge between windows or a second pulse all show up.
    """
    if not windows:
        raise ValueError("no hit windows given")
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    starts_high = bool(np.asarray(value)[0] > level)
    edges = sorted([(t, "rise") for t in rises] + [(t, "fall") for t in falls])
    if starts_high and edges and edges[0][1] == "fall":
        edges = edges[1:]
    report = EdgeReport(starts_high=starts_high, pairs={window.name: [] for window in windows})
    used = 0
    index = 0
    while index < len(edges):
        when, kind = edges[index]
        if kind == "rise" and index + 1 < len(edges) and edges[index + 1][1] == "fall":
            fall = edges[index + 1][0]
            home = [w for w in windows if w.start <= when and fall <= w.stop]
            if home:
                report.pairs[home[0].name].append((when, fall - when))
                used += 2
            index += 2
        else:
            index += 1
    report.stray_edges = len(edges) - used
    return report
