"""Time walk correction: TOA fitted against TOT from a calibration record, applied to new hits."""

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial

DRAW_TRIES = 1000


class WalkError(ValueError):
    """A walk fit, correction or charge draw that was refused."""


def _values(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise WalkError(f"{name} is not a set of numbers: {error}") from None
    if not np.all(np.isfinite(values)):
        raise WalkError(f"{name} holds values that are not finite")
    return values


def _number(name, value):
    value = _values(name, value)
    if value.ndim != 0:
        raise WalkError(f"{name} must be a single number")
    return float(value)


def _scalar_or_array(values):
    return float(values) if values.ndim == 0 else values


@dataclass(frozen=True)
class WalkCorrection:
    tot_low: float
    tot_high: float
    polynomial: Polynomial

    def walk(self, tot):
        """Predicted TOA for a TOT inside the calibrated range."""
        tot = _values("tot", tot)
        outside = (tot < self.tot_low) | (tot > self.tot_high)
        if np.any(outside):
            first = tot[outside].flat[0]
            raise WalkError(f"TOT {first:g} s lies outside the calibrated range "
                            f"{self.tot_low:g} to {self.tot_high:g} s")
        return _scalar_or_array(self.polynomial(tot))

    def correct(self, toa, tot):
        """TOA less the walk predicted from its TOT."""
        toa = _values("toa", toa)
        tot = _values("tot", tot)
        if toa.shape != tot.shape:
            raise WalkError(f"toa and tot differ in shape: {toa.shape} and {tot.shape}")
        return _scalar_or_array(toa - self.walk(tot))


def fit(charge, toa, tot, degree=3):
    """Walk correction from a calibration record of one hit per charge, in any order."""
    if isinstance(degree, bool) or not isinstance(degree, (int, np.integer)) or degree < 1:
        raise WalkError(f"the degree must be a whole number of 1 or more, not {degree!r}")

    # record checks
    charge = _values("charge", charge)
    toa = _values("toa", toa)
    tot = _values("tot", tot)
    if charge.ndim != 1 or toa.ndim != 1 or tot.ndim != 1:
        raise WalkError("charge, toa and tot must be one-dimensional arrays")
    if not charge.size == toa.size == tot.size:
        raise WalkError(f"charge, toa and tot differ in length: {charge.size}, {toa.size} and {tot.size}")
    if charge.size == 0:
        raise WalkError("the calibration record is empty")
    if charge.size < degree + 2:
        raise WalkError(f"a fit of degree {degree} needs at least {degree + 2} points, not {charge.size}")

    # sort by charge
    order = np.argsort(charge, kind="stable")
    charge, toa, tot = charge[order], toa[order], tot[order]
    repeats = charge[1:][np.diff(charge) == 0]
    if repeats.size:
        raise WalkError(f"charge {repeats[0]:g} appears more than once in the record")
    falls = np.nonzero(np.diff(tot) <= 0)[0]
    if falls.size:
        index = falls[0]
        raise WalkError(f"TOT does not rise strictly with charge: {tot[index]:g} s at charge {charge[index]:g}, "
                        f"{tot[index + 1]:g} s at charge {charge[index + 1]:g}")

    # A polynomial is linear in its coefficients, so the least-squares fit has one answer and
    # needs no starting guess. Over the short calibrated range a cubic follows the walk well.
    polynomial = Polynomial.fit(tot, toa, degree)
    return WalkCorrection(tot_low=float(tot[0]), tot_high=float(tot[-1]), polynomial=polynomial)


def residual_rms(correction, toa, tot):
    """Rms of the corrected TOA about zero, so that a constant offset counts in full."""
    corrected = np.atleast_1d(correction.correct(toa, tot))
    if corrected.size == 0:
        raise WalkError("no hits to take a residual from")
    return float(np.sqrt(np.mean(corrected ** 2)))


def test_charges(count, low, high, seed, exclude, spacing=None):
    """Sorted charges drawn uniformly in [low, high], each at least spacing away from every excluded charge.

    Charges that land too close are drawn again. The spacing defaults to 1% of the range,
    so it follows whatever unit the charges are given in.
    """
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise WalkError(f"the count must be a whole number of 1 or more, not {count!r}")
    if seed is None:
        raise WalkError("the draw needs a fixed seed")
    low, high = _number("low", low), _number("high", high)
    if not low < high:
        raise WalkError(f"the charge range {low:g} to {high:g} is empty")
    exclude = _values("exclude", exclude).ravel()
    if spacing is None:
        spacing = (high - low) / 100
    spacing = _number("spacing", spacing)
    if spacing <= 0:
        raise WalkError(f"the spacing must be positive, not {spacing:g}")

    # draw and redraw
    generator = np.random.default_rng(seed)
    charges = np.empty(0)
    for _ in range(DRAW_TRIES):
        draw = generator.uniform(low, high, count - charges.size)
        if exclude.size:
            distance = np.min(np.abs(draw[:, np.newaxis] - exclude[np.newaxis, :]), axis=1)
            draw = draw[distance >= spacing]
        charges = np.concatenate((charges, draw))
        if charges.size == count:
            return np.sort(charges)
    raise WalkError(f"only {charges.size} of {count} charges in {low:g} to {high:g} keep {spacing:g} "
                    f"from the excluded charges after {DRAW_TRIES} draws")
