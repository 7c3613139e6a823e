import math

import numpy as np
import pytest

from court import corrected
from court.corrected import corrected_jitter, crossing, estimate, hit_edges, walk_slope
from court.drift import corrected_move

LEVEL = 0.6


def test_corrected_jitter_known_values():
    # no walk: the TOA alone; f' = -1: the release alone
    assert corrected_jitter(20e-12, 300e-12, 0.0) == pytest.approx(20e-12)
    assert corrected_jitter(20e-12, 300e-12, -1.0) == pytest.approx(300e-12)
    assert corrected_jitter(20e-12, 300e-12, -0.1) == pytest.approx(math.sqrt(18e-12 ** 2 + 30e-12 ** 2))
    # the sign of f' matters: a positive slope adds to the TOA term
    assert corrected_jitter(20e-12, 300e-12, 0.1) == pytest.approx(math.sqrt(22e-12 ** 2 + 30e-12 ** 2))


def test_corrected_jitter_rejects_garbage():
    with pytest.raises(ValueError):
        corrected_jitter(float("nan"), 1e-12, 0.0)
    with pytest.raises(ValueError):
        corrected_jitter(1e-12, -1e-12, 0.0)
    with pytest.raises(ValueError):
        corrected_jitter(1e-12, 1e-12, float("inf"))


def test_walk_slope_in_both_orders():
    low = (1.00e-9, 8.0e-9)
    high = (0.96e-9, 8.4e-9)
    assert walk_slope(low, high) == pytest.approx(-0.1)
    assert walk_slope(high, low) == pytest.approx(-0.1)
    with pytest.raises(ValueError):
        walk_slope(low, (0.9e-9, 8.0e-9))
    with pytest.raises(ValueError):
        walk_slope(low, (float("nan"), 8.4e-9))


def test_corrected_move_magnitude_in_both_orders():
    # TOA +2 ps, TOT +20 ps with f' = -0.1: corrected moves 4 ps over 20 mV
    low = (1.000e-9, 8.00e-9)
    high = (1.002e-9, 8.02e-9)
    assert corrected_move(low, high, -0.1, 20.0) == pytest.approx(0.2e-12)
    assert corrected_move(high, low, -0.1, 20.0) == pytest.approx(0.2e-12)
    assert corrected_move(low, high, 0.1, 20.0) == pytest.approx(0.0, abs=1e-18)


def ramp_pulse(time, start, rise_slew, peak, fall_slew):
    """A triangle that rises at rise_slew to peak and falls at fall_slew (both positive)."""
    up = (time - start) * rise_slew
    down = peak - (time - start - peak / rise_slew) * fall_slew
    return np.clip(np.minimum(up, down), 0.0, None)


def test_crossing_reads_slew_and_direction():
    time = np.linspace(0, 20e-9, 20001)
    value = ramp_pulse(time, 2e-9, 100e6, 0.05, 10e6)
    when, slew = crossing(time, value, 0.01, True, 0, 20e-9)
    assert when == pytest.approx(2.1e-9, abs=2e-12)
    assert slew == pytest.approx(100e6, rel=1e-3)
    when, slew = crossing(time, value, 0.01, False, when, 20e-9)
    assert when == pytest.approx(2.5e-9 + 4e-9, abs=2e-12)
    assert slew == pytest.approx(-10e6, rel=1e-3)
    with pytest.raises(ValueError):
        crossing(time, value, 0.2, True, 0, 20e-9)


def square(time, edges):
    out = np.zeros_like(time)
    for rise, width in edges:
        out[(time >= rise) & (time < rise + width)] = 1.2
    return out


def test_hit_edges_and_a_second_pair_fails():
    time = np.linspace(0, 40e-9, 40001)
    hits = ((6e-15, 3e-9), (10e-15, 23e-9))
    edges = hit_edges(time, square(time, [(4e-9, 7e-9), (23.9e-9, 8e-9)]), LEVEL, hits)
    assert edges[0] == pytest.approx((1e-9, 7e-9), abs=2e-12)
    assert edges[1] == pytest.approx((0.9e-9, 8e-9), abs=2e-12)
    with pytest.raises(ValueError):
        hit_edges(time, square(time, [(4e-9, 3e-9), (8e-9, 1e-9), (23.9e-9, 8e-9)]), LEVEL, hits)
    with pytest.raises(ValueError):
        hit_edges(time, square(time, [(4e-9, 7e-9)]), LEVEL, hits)


def test_estimate_on_synthetic_hits():
    # Triangles of q fC rise at q times 10 mV/ns and fall at q times 1 mV/ns, and both
    # trips sit at 20 mV. out follows the crossings of that level with no delay, so f' is
    # the triangles' own.
    level_v = 0.02
    noise = 2e-3

    def table(hits, stop):
        time = np.linspace(0, stop, int(stop / 5e-12) + 1)
        gain = np.zeros_like(time)
        for charge, start in hits:
            fc = charge * 1e15
            pulse = ramp_pulse(time, start, fc * 10e6 * 1e3 / 1e3, fc * 10e-3, fc * 1e6)
            gain += pulse
        # a steep but resolved switch, so the edges interpolate to the level crossings
        out = 1.2 * np.clip((gain - level_v) / 1e-3 + 0.5, 0.0, 1.0)
        return {"time": time, "gainout": gain, "v(out)": out}

    hits = table(corrected.SLEW_HITS + corrected.WALK_HITS, corrected.STOP)
    figures = estimate(hits, noise, (level_v, level_v), LEVEL)
    # 10 fC: rises at 100 mV/ns, falls at 10 mV/ns
    assert figures["sr_10fc_ps"] == pytest.approx(20.0, rel=1e-2)
    assert figures["sf_10fc_ps"] == pytest.approx(200.0, rel=1e-2)
    # TOA = 2/q ns, TOT = peak/rise - TOA + (peak - level)/fall: f' from 8 and 12 fC
    def edges(fc):
        toa = level_v / (fc * 10e6)
        peak = fc * 10e-3
        return toa, peak / (fc * 10e6) - toa + (peak - level_v) / (fc * 1e6)
    expected = walk_slope(edges(8), edges(12))
    assert figures["walk_slope_10fc"] == pytest.approx(expected, rel=1e-2)
    assert figures["corrected_jitter_10fc_ps"] == pytest.approx(
        corrected_jitter(20e-12, 200e-12, expected) * 1e12, rel=2e-2)
    assert figures["walk_6_20fc_ps"] == pytest.approx((edges(6)[0] - edges(20)[0]) * 1e12, rel=1e-2)
