"""Operating threshold: offset, hysteresis code and threshold code from directional sweeps."""

import math

import numpy as np

from court.edges import crossings


def state_change(codes, out, level, high):
    """Last code before and first code at which out reaches the asked state in a directional sweep."""
    codes = np.asarray(codes, dtype=float)
    out = np.asarray(out, dtype=float)
    if codes.size < 2 or codes.shape != out.shape:
        raise ValueError("a code sweep needs two equal arrays")
    if not np.all(np.isfinite(out)):
        raise ValueError("the sweep holds samples that are not finite")
    state = out > level
    if state[0] == high:
        raise ValueError("the sweep starts in the state that it looks for")
    hits = np.nonzero(state == high)[0]
    if hits.size == 0:
        raise ValueError("out never changes state in the sweep")
    return int(round(codes[hits[0] - 1])), int(round(codes[hits[0]]))


def trip_point(x, out, level, rising_out):
    """Input level at which out first switches in a directional sweep of x."""
    found = crossings(np.arange(len(x)), out, level, rising=rising_out)
    if found.size == 0:
        raise ValueError("out never switches in the sweep")
    position = found[0]
    index = int(math.floor(position))
    fraction = position - index
    x = np.asarray(x, dtype=float)
    return float(x[index] + fraction * (x[index + 1] - x[index]))


def hysteresis(x_up, out_up, x_down, out_down, level, resolution):
    """Trip on the rising sweep less trip on the falling sweep.

    A DC sweep cannot trip later on the way down than on the way up, so a result below
    minus the sweep's resolution means a point converged to a false solution, and so does
    an input that steps against the sweep's direction by more than half the resolution.
    Both raise. Smaller steps back are the solver's tolerance on a high-impedance input
    (reltol of 1e-4 is 80 uV at 0.8 V) and are let through.
    """
    x_up = np.asarray(x_up, dtype=float)
    x_down = np.asarray(x_down, dtype=float)
    slack = resolution / 2
    if len(x_up) < 2 or np.any(np.diff(x_up) < -slack) or x_up[-1] <= x_up[0]:
        raise ValueError("the input of the upward sweep does not rise at every point")
    if len(x_down) < 2 or np.any(np.diff(x_down) > slack) or x_down[-1] >= x_down[0]:
        raise ValueError("the input of the downward sweep does not fall at every point")
    rise = trip_point(x_up, out_up, level, rising_out=True)
    fall = trip_point(x_down, out_down, level, rising_out=False)
    if rise - fall < -resolution:
        raise ValueError(f"negative hysteresis {rise - fall:g}: the sweep is not a clean DC sweep")
    return rise - fall


MIN_HYST_SIGMAS = 1.0


def operating_hysteresis_code(hysteresis_by_code, sigma):
    """Smallest hysteresis code whose input hysteresis is at least MIN_HYST_SIGMAS noise sigmas.

    The TOT correction multiplies the release edge's noise by about threshold over release
    level, so the hysteresis is kept as small as gives one edge pair per hit.
    """
    if not hysteresis_by_code:
        raise ValueError("no hysteresis was measured")
    if not (np.isfinite(sigma) and sigma > 0):
        raise ValueError(f"noise sigma {sigma} is not usable")
    for code, value in hysteresis_by_code.items():
        if not np.isfinite(value):
            raise ValueError(f"hysteresis {value} of code {code} is not finite")
    fitting = [code for code, value in hysteresis_by_code.items() if value >= MIN_HYST_SIGMAS * sigma]
    if not fitting:
        raise ValueError(f"no hysteresis code reaches {MIN_HYST_SIGMAS:g} noise sigmas")
    return min(fitting)


def threshold_code(last_low_code, sigma, lsb, top=255):
    """Threshold five noise sigmas above the last code of the downward sweep at which out was still low."""
    if not (np.isfinite(lsb) and lsb > 0):
        raise ValueError(f"DAC step {lsb} is not usable")
    if not (np.isfinite(sigma) and sigma > 0):
        raise ValueError(f"noise sigma {sigma} is not usable")
    code = int(last_low_code) + math.ceil(5 * sigma / lsb)
    if code > top:
        raise ValueError(f"threshold code {code} is beyond the DAC")
    return code


def rising_trip_from_rest(current, difference, out, level):
    """Rest level and rising trip of sig - thr in an upward current sweep that passes through zero.

    The rest is sig - thr where the current is zero. When out is high all through the
    sweep, the trip lies at or below the rest and is returned as the rest.
    """
    current = np.asarray(current, dtype=float)
    difference = np.asarray(difference, dtype=float)
    out = np.asarray(out, dtype=float)
    if current.ndim != 1 or current.size < 2 or current.shape != difference.shape or current.shape != out.shape:
        raise ValueError("a trip sweep needs three equal arrays of two points or more")
    if not (np.all(np.isfinite(difference)) and np.all(np.isfinite(out)) and np.all(np.isfinite(current))):
        raise ValueError("the trip sweep holds samples that are not finite")
    if np.any(np.diff(current) <= 0):
        raise ValueError("the current of the trip sweep does not rise at every point")
    if not current[0] <= 0 <= current[-1]:
        raise ValueError("the trip sweep does not pass through zero current")
    rest = float(np.interp(0.0, current, difference))
    if out[0] > level:
        if np.any(out <= level):
            raise ValueError("out falls as sig rises")
        return rest, rest
    trip = trip_point(difference, out, level, rising_out=True)
    switched = int(np.nonzero(out > level)[0][0])
    if np.any(np.diff(difference[:switched + 1]) <= 0):
        raise ValueError("sig - thr does not rise at every point before the trip")
    return rest, trip


def threshold_sigmas(rest, trip, sigma):
    """Distance from the resting sig - thr to its rising trip, in noise sigmas."""
    for name, value in (("rest", rest), ("trip", trip)):
        if not np.isfinite(value):
            raise ValueError(f"{name} level {value} is not finite")
    if not (np.isfinite(sigma) and sigma > 0):
        raise ValueError(f"noise sigma {sigma} is not usable")
    return (trip - rest) / sigma


def codes_in_dac(codes, top=255):
    """1 when every code lies on the DAC, else 0."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes given")
    for code in codes:
        if isinstance(code, bool) or not float(code).is_integer():
            raise ValueError(f"code {code!r} is not a whole number")
    return int(all(0 <= code <= top for code in codes))
