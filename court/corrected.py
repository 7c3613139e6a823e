"""Jitter of the TOT-corrected hit time, estimated from .noise, both slews and the bench's own walk.

The user takes TOA - f(TOT), so the release edge's noise enters multiplied by the walk
slope f' = dTOA/dTOT. With sr and sf the noise over the slew at the rising and at the
release crossing of the gain-stage output, the corrected time jitters by
sqrt((1 + f')^2 sr^2 + f'^2 sf^2). The crossings are read at the levels at which the
comparator switches in the procedure's DC sweeps at the operating hysteresis code, and
f' comes from noiseless hits on either side of the charge.
"""

import math
import sys

import numpy as np

from court import procedure
from court.edges import HitWindow, crossings, edge_report, tangent_at

# 6 and 10 fC for the slews at both crossings, 8 and 12 fC for the walk slope around 10 fC
# and 20 fC for the walk from 6 to 20 fC, 20 ns apart in one transient. The slews are read
# from a quadratic, which at 40 ps gave the 20 ps run's figures within 1% at tt.
SLEW_HITS = ((6e-15, 3e-9), (10e-15, 23e-9))
WALK_HITS = ((8e-15, 43e-9), (12e-15, 63e-9), (20e-15, 83e-9))
STOP = 100e-9
STEP = 40e-12
# a window from just before each hit to just before the next
WINDOW_LEAD = 1e-9
WINDOW_SPAN = 19e-9


def corrected_jitter(rising, release, slope):
    """Jitter of TOA - f(TOT) for a rising jitter, a release jitter and f' = dTOA/dTOT."""
    for name, value in (("rising", rising), ("release", release)):
        if not (np.isfinite(value) and value >= 0):
            raise ValueError(f"{name} jitter {value} is not a valid rms value")
    if not np.isfinite(slope):
        raise ValueError(f"walk slope {slope} is not finite")
    return math.sqrt((1 + slope) ** 2 * rising ** 2 + slope ** 2 * release ** 2)


def walk_slope(first, second):
    """dTOA/dTOT between two hits, each a (TOA, TOT) pair."""
    (toa_a, tot_a), (toa_b, tot_b) = first, second
    if not np.all(np.isfinite([toa_a, tot_a, toa_b, tot_b])):
        raise ValueError("a hit's TOA or TOT is not finite")
    if tot_a == tot_b:
        raise ValueError("two hits with one TOT give no walk slope")
    return (toa_b - toa_a) / (tot_b - tot_a)


def crossing(time, value, level, rising, start, stop):
    """Time and slew of the first crossing of level in one direction between start and stop."""
    found = [t for t in crossings(time, value, level, rising) if start <= t <= stop]
    if not found:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:g} between {start:g} and {stop:g} s")
    return found[0], tangent_at(time, value, found[0])


def hit_edges(time, out, level, hits):
    """(TOA, TOT) of each hit, the TOA from the start of its charge; exactly one pair per window."""
    windows = [HitWindow(f"hit{index}", start - WINDOW_LEAD, start + WINDOW_SPAN)
               for index, (_, start) in enumerate(hits)]
    report = edge_report(time, out, level, windows)
    if report.starts_high or report.stray_edges:
        raise ValueError("out starts high or has an edge outside the hit windows")
    edges = []
    for window, (_, start) in zip(windows, hits):
        found = report.pairs[window.name]
        if len(found) != 1:
            raise ValueError(f"the hit at {start:g} s gave {len(found)} edge pairs")
        edges.append((found[0][0] - start, found[0][1]))
    return edges


def slews(table, noise_v, levels, start, stop):
    """Jitter at the rising and at the release crossing of the gain-stage output for one hit."""
    rise_level, release_level = levels
    rise_time, rise_slew = crossing(table["time"], table["gainout"], rise_level, True, start, stop)
    _, release_slew = crossing(table["time"], table["gainout"], release_level, False, rise_time, stop)
    return noise_v / abs(rise_slew), noise_v / abs(release_slew)


def estimate(table, noise_v, levels, level):
    """Every figure of the corrected-time estimate from the noiseless transient of all five hits.

    levels are the gain-stage output at the comparator's rising and falling trips, level
    the switching level of out.
    """
    six, ten, eight, twelve, twenty = hit_edges(table["time"], table["v(out)"], level, SLEW_HITS + WALK_HITS)
    figures = {}
    for name, (_, start), (toa, tot), slope in (("6fc", SLEW_HITS[0], six, walk_slope(six, eight)),
                                                ("10fc", SLEW_HITS[1], ten, walk_slope(eight, twelve))):
        rising, release = slews(table, noise_v, levels, start, start + WINDOW_SPAN)
        figures[f"sr_{name}_ps"] = rising * 1e12
        figures[f"sf_{name}_ps"] = release * 1e12
        figures[f"walk_slope_{name}"] = slope
        figures[f"toa_{name}_ns"] = toa * 1e9
        figures[f"tot_{name}_ns"] = tot * 1e9
        figures[f"tot_jitter_{name}_ps"] = math.hypot(rising, release) * 1e12
        figures[f"corrected_jitter_{name}_ps"] = corrected_jitter(rising, release, slope) * 1e12
    figures["walk_6_20fc_ps"] = (six[0] - twenty[0]) * 1e12
    figures["tot_20fc_ns"] = twenty[1] * 1e9
    return figures


def hit_estimates(corner, folder, point):
    """The estimate's figures from one noiseless transient at the operating point, and that transient."""
    table = procedure.transient(corner, folder, "corrected_hits", point.threshold_code, point.hyst_code,
                                STOP, STEP, hits=SLEW_HITS + WALK_HITS)
    levels = tuple(value * 1e-3 for value in point.output_trips_mv)
    # A hit without exactly one edge pair leaves the estimate's figures out, so their rows
    # fail, while the bench's other figures still print.
    try:
        figures = estimate(table, point.gain_noise_mv * 1e-3, levels, corner.vdd / 2)
    except ValueError as error:
        print(f"corrected-time estimate not made: {error}", file=sys.stderr)
        return {}, table
    figures["toa_jitter_10fc_ps"] = figures["sr_10fc_ps"]
    return figures, table
