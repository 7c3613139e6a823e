import numpy as np
import pytest

from court.edges import HitWindow, crossings, edge_report, slope_at, tangent_at

WINDOWS = [HitWindow("inj", 0e-9, 20e-9), HitWindow("q10", 20e-9, 40e-9), HitWindow("q20", 40e-9, 60e-9)]


def pulse_train(pulses, stop=60e-9, start_high=False):
    time = np.linspace(0, stop, 6001)
    value = np.full_like(time, 1.2 if start_high else 0.0)
    for rise, width in pulses:
        value[(time >= rise) & (time < rise + width)] = 1.2
    return time, value


def test_crossing_interpolates_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 0.0])
    assert crossings(time, value, 0.25, rising=True) == pytest.approx([0.25])
    assert crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


def test_slope_of_ramp():
    time = np.linspace(0, 1e-9, 101)
    assert slope_at(time, 3e7 * time, 0.5e-9) == pytest.approx(3e7)
    assert slope_at(time, -3e7 * time, 0.5e-9) == pytest.approx(-3e7)


def test_tangent_of_a_foot_at_a_coarse_step():
    # v = k t^3: at 0.4 ns the slope is 3 k t^2, which a 40 ps secant misses by several percent
    time = np.arange(0, 1e-9 + 1e-15, 40e-12)
    k = 1e27
    when = 0.41e-9
    exact = 3 * k * when ** 2
    assert tangent_at(time, k * time ** 3, when) == pytest.approx(exact, rel=0.01)
    assert abs(slope_at(time, k * time ** 3, when) / exact - 1) > 0.02
    assert tangent_at(time, -k * time ** 3, when) == pytest.approx(-exact, rel=0.01)
    assert tangent_at(time, 2 * k * time ** 3, when) == pytest.approx(2 * exact, rel=0.01)


def test_tangent_needs_samples_on_both_sides():
    time = np.linspace(0, 1e-9, 26)
    with pytest.raises(ValueError):
        tangent_at(time, time, 0.01e-9)
    with pytest.raises(ValueError):
        tangent_at(time, time, 2e-9)


def test_one_pair_per_window_gives_three():
    report = edge_report(*pulse_train([(5e-9, 4e-9), (25e-9, 3e-9), (45e-9, 6e-9)]), 0.6, WINDOWS)
    assert report.figure() == 3
    toa, tot = report.pairs["q20"][0]
    assert toa == pytest.approx(45e-9, abs=2e-11)
    assert tot == pytest.approx(6e-9, abs=2e-11)


def test_missed_hit_and_fired_return_do_not_give_three():
    # injected hit silent, its return fires inside the first window twice, total still three
    report = edge_report(*pulse_train([(5e-9, 2e-9), (12e-9, 2e-9), (45e-9, 4e-9)]), 0.6, WINDOWS)
    assert len(report.pairs["inj"]) == 2
    assert report.figure() == 1


def test_edge_between_windows_fails():
    report = edge_report(*pulse_train([(5e-9, 4e-9), (18e-9, 4e-9), (25e-9, 3e-9), (45e-9, 6e-9)]), 0.6, WINDOWS)
    assert report.stray_edges == 2
    assert report.figure() == 0


def test_out_high_at_start_fails():
    time, value = pulse_train([(25e-9, 3e-9), (45e-9, 6e-9)])
    value[time < 2e-9] = 1.2
    report = edge_report(time, value, 0.6, WINDOWS)
    assert report.starts_high
    assert report.figure() == 0


def test_pulse_that_never_falls_fails():
    time, value = pulse_train([(5e-9, 4e-9), (25e-9, 3e-9)])
    value[time >= 45e-9] = 1.2
    report = edge_report(time, value, 0.6, WINDOWS)
    assert report.stray_edges == 1
    assert report.figure() == 0


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0], 0.5, rising=True)
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5, rising=True)
    with pytest.raises(ValueError):
        edge_report(*pulse_train([]), 0.6, [])
