import numpy as np
import pytest

from court.measure import arrival, charge_per_step, edge_count, excursion, level_at, rest_level

TIME = np.linspace(0, 100e-9, 10001)


def pulses(*spans, high=1.2):
    out = np.zeros_like(TIME)
    for rise, fall in spans:
        out[(TIME >= rise) & (TIME < fall)] = high
    return out


def bumps(*peaks):
    """Triangles of 2 ns half-width on a rest level of -3 mV."""
    value = np.full_like(TIME, -3e-3)
    for centre, height in peaks:
        value += height * np.clip(1 - np.abs(TIME - centre) / 2e-9, 0, None)
    return value


# edge counts

def test_quiet_window_counts_zero():
    out = pulses((10e-9, 15e-9))
    assert edge_count(TIME, out, 0.6, 20e-9, 90e-9) == 0


def test_one_pulse_counts_two_and_a_rise_alone_one():
    out = pulses((10e-9, 15e-9), (40e-9, 45e-9), (70e-9, 101e-9))
    assert edge_count(TIME, out, 0.6, 20e-9, 60e-9) == 2
    assert edge_count(TIME, out, 0.6, 60e-9, 100e-9) == 1
    assert edge_count(TIME, out, 0.6, 0.0, 100e-9) == 5


def test_window_opening_high_counts_one_more():
    out = pulses((10e-9, 30e-9))
    assert edge_count(TIME, out, 0.6, 20e-9, 90e-9) == 2
    always_high = np.full_like(TIME, 1.2)
    assert edge_count(TIME, always_high, 0.6, 20e-9, 90e-9) == 1


def test_edge_count_follows_the_level():
    out = pulses((40e-9, 45e-9), high=0.5)
    assert edge_count(TIME, out, 0.6, 20e-9, 90e-9) == 0
    assert edge_count(TIME, out, 0.25, 20e-9, 90e-9) == 2


# rest and excursion

def test_rest_is_the_time_average():
    ramp = 1e6 * TIME
    assert rest_level(TIME, ramp, 20e-9, 40e-9) == pytest.approx(30e-3, rel=1e-9)
    assert rest_level(TIME, bumps(), 0.0, 50e-9) == pytest.approx(-3e-3, rel=1e-12)


def test_excursion_picks_the_larger_side_in_either_order():
    up_first = bumps((30e-9, 4e-3), (60e-9, -7e-3))
    down_first = bumps((30e-9, -7e-3), (60e-9, 4e-3))
    assert excursion(TIME, up_first, -3e-3, 20e-9, 90e-9) == pytest.approx(-7e-3, rel=1e-6)
    assert excursion(TIME, down_first, -3e-3, 20e-9, 90e-9) == pytest.approx(-7e-3, rel=1e-6)
    larger_rise = bumps((30e-9, 9e-3), (60e-9, -7e-3))
    assert excursion(TIME, larger_rise, -3e-3, 20e-9, 90e-9) == pytest.approx(9e-3, rel=1e-6)
    assert excursion(TIME, bumps((30e-9, -7e-3), (60e-9, 9e-3)), -3e-3, 20e-9, 90e-9) == pytest.approx(9e-3, rel=1e-6)


def test_excursion_is_measured_from_rest_and_only_inside_the_window():
    value = bumps((10e-9, 20e-3), (60e-9, 2e-3))
    assert excursion(TIME, value, -3e-3, 50e-9, 90e-9) == pytest.approx(2e-3, rel=1e-6)
    assert excursion(TIME, value, -4e-3, 50e-9, 90e-9) == pytest.approx(3e-3, rel=1e-6)


def test_excursion_at_the_window_edge_is_interpolated():
    ramp = 1e6 * TIME
    assert excursion(TIME, ramp, 0.0, 10e-9, 20.005e-9) == pytest.approx(20.005e-3, rel=1e-9)


# arrival

def test_arrival_of_each_pulse():
    out = pulses((12.34e-9, 20e-9), (52.5e-9, 60e-9))
    assert arrival(TIME, out, 0.6, 10e-9, 30e-9) == pytest.approx(12.34e-9, abs=10e-12)
    assert arrival(TIME, out, 0.6, 50e-9, 70e-9) == pytest.approx(52.5e-9, abs=10e-12)


def test_arrival_takes_the_rising_edge():
    out = pulses((12e-9, 17e-9))
    assert arrival(TIME, out, 0.6, 10e-9, 30e-9) == pytest.approx(12e-9, abs=10e-12)
    inverted = 1.2 - out
    with pytest.raises(ValueError):
        arrival(TIME, inverted, 0.6, 10e-9, 30e-9)


def test_no_arrival_raises():
    out = pulses((12e-9, 17e-9))
    with pytest.raises(ValueError):
        arrival(TIME, out, 0.6, 20e-9, 30e-9)
    with pytest.raises(ValueError):
        arrival(TIME, out, 0.6, 14e-9, 30e-9)


# equivalent charge

def test_charge_per_step():
    # 12 mV at the input for a 2 mV step, against 50 mV for 10 fC: 1.2 fC/mV
    assert charge_per_step(12e-3, 50e-3, 10.0, 2.0) == pytest.approx(1.2)
    assert charge_per_step(-12e-3, 50e-3, 10.0, 2.0) == pytest.approx(1.2)
    assert charge_per_step(12e-3, 25e-3, 10.0, 2.0) == pytest.approx(2.4)
    assert charge_per_step(12e-3, 50e-3, 10.0, 4.0) == pytest.approx(0.6)


def test_charge_per_step_needs_an_upward_hit():
    with pytest.raises(ValueError):
        charge_per_step(12e-3, -50e-3, 10.0, 2.0)
    with pytest.raises(ValueError):
        charge_per_step(12e-3, 0.0, 10.0, 2.0)
    with pytest.raises(ValueError):
        charge_per_step(float("nan"), 50e-3, 10.0, 2.0)
    with pytest.raises(ValueError):
        charge_per_step(12e-3, 50e-3, 10.0, 0.0)


# garbled input

def test_garbled_waveforms_raise():
    with pytest.raises(ValueError):
        edge_count(TIME, TIME[:-1], 0.6, 0.0, 50e-9)
    with pytest.raises(ValueError):
        edge_count([0.0], [0.0], 0.6, 0.0, 1.0)
    broken = pulses((10e-9, 20e-9))
    broken[500] = np.nan
    with pytest.raises(ValueError):
        excursion(TIME, broken, 0.0, 0.0, 50e-9)
    with pytest.raises(ValueError):
        rest_level(TIME[::-1], pulses(), 0.0, 50e-9)


def test_windows_outside_the_waveform_raise():
    out = pulses((10e-9, 20e-9))
    with pytest.raises(ValueError):
        edge_count(TIME, out, 0.6, 50e-9, 150e-9)
    with pytest.raises(ValueError):
        excursion(TIME, out, 0.0, 60e-9, 50e-9)
    with pytest.raises(ValueError):
        level_at(TIME, out, -1e-9)
    with pytest.raises(ValueError):
        arrival(TIME, out, 0.6, -5e-9, 50e-9)
