import numpy as np
import pytest

from court import walk
from court.walk import WalkError, fit, residual_rms

CHARGES = np.arange(6.0, 21.0, 2.0)


def tot_of(charge):
    """TOT growing with the log of the charge, 2 ns at 6 fC to 3 ns at 20 fC."""
    return 1e-9 * (2 + np.log(charge / 6) / np.log(20 / 6))


def cubic_toa(tot):
    ns = tot * 1e9
    return 1e-9 * (4.1 - 1.5 * ns + 0.35 * ns ** 2 - 0.03 * ns ** 3)


# exponential walk
T0 = 2e-9
K = 1e-9
TAU = 0.6e-9


def exponential_toa(tot):
    return T0 + K * np.exp(-tot / TAU)


# known curves

def test_cubic_walk_is_fitted_exactly():
    tot = tot_of(CHARGES)
    correction = fit(CHARGES, cubic_toa(tot), tot)
    assert residual_rms(correction, cubic_toa(tot), tot) < 1e-15
    # 2.5 ns lies between the 10 and 12 fC points
    assert correction.walk(2.5e-9) == pytest.approx(2.06875e-9, abs=1e-15)
    assert correction.tot_low == tot[0]
    assert correction.tot_high == tot[-1]


def test_linear_walk_with_degree_one():
    tot = tot_of(CHARGES[:3])
    toa = 3e-9 - 0.4 * tot
    correction = fit(CHARGES[:3], toa, tot, degree=1)
    assert correction.walk(2.3e-9) == pytest.approx(3e-9 - 0.92e-9, abs=1e-15)


def test_exponential_walk_is_removed_at_fresh_charges():
    correction = fit(CHARGES, exponential_toa(tot_of(CHARGES)), tot_of(CHARGES))
    charges = walk.test_charges(25, 6.0, 20.0, seed=11, exclude=CHARGES, spacing=0.2)
    tot = tot_of(charges)
    walk_part = K * np.exp(-tot / TAU)

    # A cubic misses this exponential by under 0.1 ps over 2 to 3 ns (remainder bound
    # K exp(-2 ns / TAU) (0.5 ns / TAU)^4 / 192), so 0.5 ps has room for that. The walk
    # itself is 6.7 to 36 ps here, so a doubled walk misses by 6.7 ps or more and a
    # swapped sign by 13 ps or more.
    tolerance = 0.5e-12
    assert np.all(np.abs(correction.walk(tot) - walk_part - T0) < tolerance)

    # hits that arrive 12.5 ns into the frame
    arrival = 12.5e-9
    toa = arrival + exponential_toa(tot)
    corrected = correction.correct(toa, tot)
    assert np.all(np.abs(corrected - arrival) < tolerance)

    fitted_walk = correction.walk(tot) - T0
    swapped_sign = toa - T0 + fitted_walk
    doubled = toa - T0 - 2 * fitted_walk
    assert np.all(np.abs(swapped_sign - arrival) > 10 * tolerance)
    assert np.all(np.abs(doubled - arrival) > 10 * tolerance)


def test_residual_is_taken_about_zero():
    tot = tot_of(CHARGES)
    toa = cubic_toa(tot)
    correction = fit(CHARGES, toa, tot)
    assert residual_rms(correction, toa + 5e-12, tot) == pytest.approx(5e-12, rel=1e-9)
    assert residual_rms(correction, toa - 5e-12, tot) == pytest.approx(5e-12, rel=1e-9)

    # +3 ps and -4 ps in turn: 3.536 ps about zero, 3.5 ps about the mean
    offsets = np.where(np.arange(CHARGES.size) % 2 == 0, 3e-12, -4e-12)
    assert residual_rms(correction, toa + offsets, tot) == pytest.approx(np.sqrt(12.5) * 1e-12, rel=1e-9)


def test_scalar_in_gives_a_float_and_arrays_keep_their_shape():
    tot = tot_of(CHARGES)
    correction = fit(CHARGES, cubic_toa(tot), tot)
    assert isinstance(correction.walk(2.5e-9), float)
    assert isinstance(correction.correct(3e-9, 2.5e-9), float)
    grid = np.full((2, 3), 2.5e-9)
    assert correction.walk(grid).shape == (2, 3)
    assert correction.correct(grid + 1e-9, grid) == pytest.approx(np.full((2, 3), 3.5e-9 - 2.06875e-9), abs=1e-15)


# order of the record

def test_record_order_does_not_change_the_fit():
    tot = tot_of(CHARGES)
    toa = exponential_toa(tot)
    forward = fit(CHARGES, toa, tot)
    reverse = fit(CHARGES[::-1], toa[::-1], tot[::-1])
    shuffle = np.random.default_rng(5).permutation(CHARGES.size)
    shuffled = fit(CHARGES[shuffle], toa[shuffle], tot[shuffle])
    assert not np.array_equal(shuffle, np.arange(CHARGES.size))
    for other in (reverse, shuffled):
        assert (other.tot_low, other.tot_high) == (forward.tot_low, forward.tot_high)
        assert np.array_equal(other.polynomial.coef, forward.polynomial.coef)
        assert np.array_equal(other.polynomial.domain, forward.polynomial.domain)


# refused records

def record():
    tot = tot_of(CHARGES)
    return CHARGES.copy(), cubic_toa(tot), tot


def test_refusals_are_value_errors():
    assert issubclass(WalkError, ValueError)


def test_too_few_points():
    charge, toa, tot = record()
    fit(charge[:5], toa[:5], tot[:5], degree=3)
    with pytest.raises(WalkError, match="at least 5 points"):
        fit(charge[:4], toa[:4], tot[:4], degree=3)
    with pytest.raises(WalkError, match="at least 3 points"):
        fit(charge[:2], toa[:2], tot[:2], degree=1)


def test_unequal_or_empty_arrays():
    charge, toa, tot = record()
    with pytest.raises(WalkError, match="differ in length"):
        fit(charge, toa[:-1], tot)
    with pytest.raises(WalkError, match="differ in length"):
        fit(charge, toa, tot[1:])
    with pytest.raises(WalkError, match="empty"):
        fit([], [], [])
    with pytest.raises(WalkError, match="one-dimensional"):
        fit(charge.reshape(2, 4), toa.reshape(2, 4), tot.reshape(2, 4))


@pytest.mark.parametrize("name", ["charge", "toa", "tot"])
@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_values_that_are_not_finite(name, bad):
    values = dict(zip(("charge", "toa", "tot"), record()))
    values[name][3] = bad
    with pytest.raises(WalkError, match=f"{name} holds values that are not finite"):
        fit(**values)


def test_garbled_values():
    charge, toa, tot = record()
    with pytest.raises(WalkError, match="not a set of numbers"):
        fit(charge, ["late"] * charge.size, tot)


def test_repeated_charge():
    charge, toa, tot = record()
    charge[5] = charge[2]
    with pytest.raises(WalkError, match=f"charge {charge[2]:g} appears more than once"):
        fit(charge, toa, tot)


def test_tot_must_rise_strictly_with_charge():
    charge, toa, tot = record()
    flat = tot.copy()
    flat[4] = flat[3]
    with pytest.raises(WalkError, match="TOT does not rise strictly"):
        fit(charge, toa, flat)
    falling = tot.copy()
    falling[4], falling[5] = tot[5], tot[4]
    with pytest.raises(WalkError, match="TOT does not rise strictly"):
        fit(charge, toa, falling)
    with pytest.raises(WalkError, match="TOT does not rise strictly"):
        fit(charge, toa, tot[::-1])


@pytest.mark.parametrize("degree", [0, -1, 2.5, True])
def test_degree_below_one_or_not_whole(degree):
    with pytest.raises(WalkError, match="degree"):
        fit(*record(), degree=degree)


# calibrated range

def test_ends_of_the_range_are_inside():
    charge, toa, tot = record()
    correction = fit(charge, toa, tot)
    assert correction.walk(tot[0]) == pytest.approx(toa[0], abs=1e-15)
    assert correction.walk(tot[-1]) == pytest.approx(toa[-1], abs=1e-15)
    assert correction.correct(toa[[0, -1]], tot[[0, -1]]) == pytest.approx([0, 0], abs=1e-15)


def test_tot_outside_the_range_is_refused():
    charge, toa, tot = record()
    correction = fit(charge, toa, tot)
    below = np.nextafter(tot[0], 0)
    above = np.nextafter(tot[-1], 1)
    for method, arguments in ((correction.walk, (below,)), (correction.walk, ([2.5e-9, above],)),
                              (correction.correct, (2e-9, below)), (correction.correct, ([2e-9, 2e-9], [2.5e-9, above]))):
        with pytest.raises(WalkError, match="outside the calibrated range"):
            method(*arguments)
    with pytest.raises(WalkError, match="outside the calibrated range"):
        residual_rms(correction, [toa[0], 2e-9], [tot[0], 4e-9])


def test_correct_refuses_bad_hits():
    charge, toa, tot = record()
    correction = fit(charge, toa, tot)
    with pytest.raises(WalkError, match="tot holds values that are not finite"):
        correction.walk(np.nan)
    with pytest.raises(WalkError, match="tot holds values that are not finite"):
        correction.correct(2e-9, np.inf)
    with pytest.raises(WalkError, match="toa holds values that are not finite"):
        correction.correct([2e-9, np.nan], [2.5e-9, 2.5e-9])
    with pytest.raises(WalkError, match="differ in shape"):
        correction.correct([2e-9, 2e-9], [2.5e-9])
    with pytest.raises(WalkError, match="no hits"):
        residual_rms(correction, [], [])


# test charges

def test_charges_repeat_with_the_seed():
    first = walk.test_charges(30, 6.0, 20.0, seed=3, exclude=CHARGES, spacing=0.2)
    again = walk.test_charges(30, 6.0, 20.0, seed=3, exclude=CHARGES, spacing=0.2)
    other = walk.test_charges(30, 6.0, 20.0, seed=4, exclude=CHARGES, spacing=0.2)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_charges_count_range_order_and_spacing():
    charges = walk.test_charges(200, 6.0, 20.0, seed=3, exclude=CHARGES, spacing=0.3)
    assert charges.shape == (200,)
    assert np.all((charges >= 6.0) & (charges <= 20.0))
    assert np.all(np.diff(charges) > 0)
    distance = np.min(np.abs(charges[:, np.newaxis] - CHARGES[np.newaxis, :]), axis=1)
    assert distance.min() >= 0.3
    # 8 gaps of 0.6 fC are barred, so about a third of the first draw lands in them
    assert np.any(distance < 0.5)


def test_charges_default_spacing_is_one_percent_of_the_range():
    charges = walk.test_charges(200, 6e-15, 20e-15, seed=3, exclude=CHARGES * 1e-15)
    distance = np.min(np.abs(charges[:, np.newaxis] - CHARGES[np.newaxis, :] * 1e-15), axis=1)
    assert distance.min() >= 0.14e-15
    assert walk.test_charges(1, 6.0, 20.0, seed=3, exclude=[]).shape == (1,)


def test_charges_refusals():
    with pytest.raises(WalkError, match="count"):
        walk.test_charges(0, 6.0, 20.0, seed=3, exclude=CHARGES)
    with pytest.raises(WalkError, match="count"):
        walk.test_charges(-2, 6.0, 20.0, seed=3, exclude=CHARGES)
    with pytest.raises(WalkError, match="range 20 to 20 is empty"):
        walk.test_charges(5, 20.0, 20.0, seed=3, exclude=CHARGES)
    with pytest.raises(WalkError, match="range 20 to 6 is empty"):
        walk.test_charges(5, 20.0, 6.0, seed=3, exclude=CHARGES)
    with pytest.raises(WalkError, match="fixed seed"):
        walk.test_charges(5, 6.0, 20.0, seed=None, exclude=CHARGES)
    with pytest.raises(WalkError, match="not finite"):
        walk.test_charges(5, 6.0, 20.0, seed=3, exclude=[8.0, np.nan])
    with pytest.raises(WalkError, match="spacing must be positive"):
        walk.test_charges(5, 6.0, 20.0, seed=3, exclude=CHARGES, spacing=0.0)
    # every value in 6 to 20 fC lies within 1.5 fC of a calibration charge
    with pytest.raises(WalkError, match="after 1000 draws"):
        walk.test_charges(5, 6.0, 20.0, seed=3, exclude=CHARGES, spacing=1.5)
