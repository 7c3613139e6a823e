import numpy as np
import pytest

from court.threshold import (codes_in_dac, hysteresis, operating_hysteresis_code, rising_trip_from_rest, state_change,
                             threshold_code, threshold_sigmas)


def test_upward_offset_sweep():
    codes = np.arange(256)
    out = np.where(codes < 131, 1.2, 0.0)
    assert state_change(codes, out, 0.6, high=False) == (130, 131)


def test_downward_sweep_counts_from_last_low_code():
    codes = np.arange(255, -1, -1)
    out = np.where(codes > 133, 0.0, 1.2)
    last_low, first_high = state_change(codes, out, 0.6, high=True)
    assert (last_low, first_high) == (134, 133)
    assert threshold_code(last_low, sigma=0.8, lsb=1.0) == 138


def test_threshold_rounds_up_to_full_five_sigma():
    assert threshold_code(134, sigma=0.61, lsb=1.0) == 138
    assert threshold_code(134, sigma=0.6, lsb=1.0) == 137
    with pytest.raises(ValueError):
        threshold_code(250, sigma=2.0, lsb=1.0)


def test_hysteresis_sign_and_size():
    x_up = np.linspace(-10, 10, 401)
    out_up = np.where(x_up > 2.0, 1.2, 0.0)
    x_down = x_up[::-1]
    out_down = np.where(x_down > -1.0, 1.2, 0.0)
    assert hysteresis(x_up, out_up, x_down, out_down, 0.6, 0.05) == pytest.approx(3.0, abs=0.06)
    out_down_small = np.where(x_down > 1.0, 1.2, 0.0)
    assert hysteresis(x_up, out_up, x_down, out_down_small, 0.6, 0.05) == pytest.approx(1.0, abs=0.06)


def test_false_solutions_raise():
    x_up = np.linspace(-10, 10, 401)
    out_up = np.where(x_up > 2.0, 1.2, 0.0)
    x_down = x_up[::-1]
    # falling trip above the rising one
    late = np.where(x_down > 2.5, 1.2, 0.0)
    with pytest.raises(ValueError):
        hysteresis(x_up, out_up, x_down, late, 0.6, 0.05)
    # one point of the sweep far off its neighbours
    jumped = x_up.copy()
    jumped[200] = 103.0
    with pytest.raises(ValueError):
        hysteresis(jumped, out_up, x_down, np.where(x_down > -1.0, 1.2, 0.0), 0.6, 0.05)


def test_solver_tolerance_steps_back_pass_larger_ones_raise():
    x_up = np.linspace(-10, 10, 401)
    out_up = np.where(x_up > 2.0, 1.2, 0.0)
    x_down = x_up[::-1]
    out_down = np.where(x_down > -1.0, 1.2, 0.0)
    # a step of 0.05 taken back by 0.02, as reltol allows on a high-impedance node
    wobble_up = x_up.copy()
    wobble_up[100] = wobble_up[101] + 0.02
    wobble_down = x_down.copy()
    wobble_down[300] = wobble_down[301] - 0.02
    assert hysteresis(wobble_up, out_up, wobble_down, out_down, 0.6, 0.05) == pytest.approx(3.0, abs=0.06)
    # a step back of 0.03, more than half the resolution, in either sweep
    back_up = x_up.copy()
    back_up[100] = back_up[101] + 0.03
    with pytest.raises(ValueError, match="upward"):
        hysteresis(back_up, out_up, x_down, out_down, 0.6, 0.05)
    back_down = x_down.copy()
    back_down[300] = back_down[301] - 0.03
    with pytest.raises(ValueError, match="downward"):
        hysteresis(x_up, out_up, back_down, out_down, 0.6, 0.05)


def test_operating_code_is_smallest_at_one_sigma_in_any_order():
    assert operating_hysteresis_code({0: 0.05, 1: 0.8, 2: 2.1, 3: 5.0}, sigma=0.5) == 1
    assert operating_hysteresis_code({3: 5.0, 2: 2.1, 1: 0.8, 0: 0.05}, sigma=0.5) == 1
    assert operating_hysteresis_code({0: 0.05, 1: 0.3, 2: 1.5, 3: 4.0}, sigma=0.5) == 2
    assert operating_hysteresis_code({0: 0.05, 1: 0.3}, sigma=0.25) == 1


def test_bad_sweeps_raise():
    codes = np.arange(256)
    with pytest.raises(ValueError):
        state_change(codes, np.zeros(256), 0.6, high=True)
    with pytest.raises(ValueError):
        state_change(codes, np.full(256, 1.2), 0.6, high=True)
    with pytest.raises(ValueError):
        state_change(codes, np.zeros(10), 0.6, high=True)
    with pytest.raises(ValueError):
        operating_hysteresis_code({0: 0.1, 1: 0.3}, sigma=0.5)
    with pytest.raises(ValueError):
        operating_hysteresis_code({0: 0.1, 1: float("nan")}, sigma=0.1)
    x = np.linspace(-1, 1, 11)
    with pytest.raises(ValueError):
        hysteresis(x, np.zeros(11), x[::-1], np.zeros(11), 0.6, 0.05)


def margin_sweep(rest=-3.0, trip=2.0, scale=0.5, start_high=False):
    # sig - thr in mV against a current that moves it by scale mV a unit
    current = np.arange(-4.0, 30.0, 0.25)
    difference = rest + scale * current
    out = np.where(difference > trip, 1.2, 0.0)
    if start_high:
        out[:] = 1.2
    return current, difference, out


def test_trip_and_rest_from_current_sweep():
    rest, trip = rising_trip_from_rest(*margin_sweep(), 0.6)
    assert rest == pytest.approx(-3.0, abs=1e-9)
    assert trip == pytest.approx(2.0, abs=0.13)
    assert threshold_sigmas(rest, trip, 1.0) == pytest.approx(5.0, abs=0.13)
    assert threshold_sigmas(rest, trip, 0.5) == pytest.approx(10.0, abs=0.26)


def test_trip_below_rest_reads_negative():
    rest, trip = rising_trip_from_rest(*margin_sweep(rest=1.0, trip=0.5, start_high=False), 0.6)
    assert threshold_sigmas(rest, trip, 1.0) < 0


def test_out_high_at_rest_gives_no_margin():
    rest, trip = rising_trip_from_rest(*margin_sweep(start_high=True), 0.6)
    assert threshold_sigmas(rest, trip, 0.5) == 0


def test_falling_output_is_no_trip():
    current, difference, out = margin_sweep()
    with pytest.raises(ValueError):
        rising_trip_from_rest(current, difference, 1.2 - out, 0.6)


@pytest.mark.parametrize("damage", ["no_zero", "jump", "nan", "short", "falling_current"])
def test_bad_margin_sweeps_raise(damage):
    current, difference, out = margin_sweep()
    if damage == "no_zero":
        current = current + 5.0
    elif damage == "jump":
        difference = difference.copy()
        difference[10] = 50.0
    elif damage == "nan":
        difference = difference.copy()
        difference[3] = np.nan
    elif damage == "short":
        out = out[:-1]
    elif damage == "falling_current":
        current = current[::-1]
    with pytest.raises(ValueError):
        rising_trip_from_rest(current, difference, out, 0.6)


def test_margin_needs_usable_sigma():
    for sigma in (0.0, -1.0, np.nan):
        with pytest.raises(ValueError):
            threshold_sigmas(-3.0, 2.0, sigma)
    with pytest.raises(ValueError):
        threshold_sigmas(np.nan, 2.0, 1.0)


def test_codes_in_dac():
    assert codes_in_dac((127, 131)) == 1
    assert codes_in_dac((131, 127)) == 1
    assert codes_in_dac((0, 255)) == 1
    assert codes_in_dac((-1, 131)) == 0
    assert codes_in_dac((131, 256)) == 0
    assert codes_in_dac((256, 131)) == 0
    for bad in ((), (12.5, 3), (None, 4)):
        with pytest.raises((ValueError, TypeError)):
            codes_in_dac(bad)


def test_rest_points_take_each_codes_last_point():
    from court.procedure import rest_points
    from court.ngspice import SpiceError
    current = np.tile([-2e-6, -1e-6, 0.0], 3)
    out = np.array([0, 0, 0.0, 0, 0, 1.2, 0, 1.2, 0.0])
    assert list(rest_points(current, out, 3, 3)) == [0.0, 1.2, 0.0]
    with pytest.raises(SpiceError):
        rest_points(current[:-1], out[:-1], 3, 3)
    with pytest.raises(SpiceError):
        rest_points(np.tile([-2e-6, 0.0, -1e-6], 3), out, 3, 3)
