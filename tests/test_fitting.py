import math

import numpy as np
import pytest
from scipy.optimize import brentq

from court import fitting
from court.blocks import Edge, PulseRecord
from court.fitting import Comparator, FitError, GainStage, Preamp

KNOWN = Preamp(rf=18e3, cf=30e-15, cin=0.4e-12, a0=40, tau=1.2e-9, vclip=0.3)


def record(preamp, charge, sensor_pf, window=12e-9, clip=False):
    times = np.arange(0, window, 5e-12)
    if clip:
        sig = fitting.preamp_response(preamp, times, charge, sensor_pf * 1e-12)
    else:
        _, sig = fitting.preamp_linear(preamp, 5e-12, times.size, charge, sensor_pf * 1e-12)
    return PulseRecord(time=times, sig=sig, charge=charge, start=0.0, sensor_pf=sensor_pf)


# sensor pulse

def test_sensor_pulse_carries_its_charge_in_a_half_nanosecond_triangle():
    times = np.linspace(-1e-9, 2e-9, 30001)
    current = fitting.sensor_current(times, 10e-15)
    assert np.trapezoid(current, times) == pytest.approx(10e-15, rel=1e-4)
    assert current.max() == pytest.approx(40e-6, rel=1e-3)
    assert times[np.argmax(current)] == pytest.approx(0.25e-9, abs=1e-12)
    assert np.all(current[(times < 0) | (times > 0.5e-9)] == 0)


# preamplifier

def test_pulse_area_is_charge_times_closed_loop_rf_through_the_coupling():
    _, sig = fitting.preamp_linear(KNOWN, 5e-12, 8000, 10e-15, 3e-12)
    area = np.trapezoid(sig, dx=5e-12)
    loop = KNOWN.a0 / (KNOWN.a0 + 1)
    expected = 10e-15 * KNOWN.rf * loop * fitting.COUPLING_F / (fitting.COUPLING_F + fitting.SIG_LOAD_F)
    assert area == pytest.approx(expected, rel=0.01)
    assert sig.max() > 0


def test_clipped_response_matches_the_linear_one_for_a_small_hit_and_clips_a_large_one():
    small_linear = record(KNOWN, 2e-15, 3.0)
    small_clipped = record(KNOWN, 2e-15, 3.0, clip=True)
    assert np.max(np.abs(small_linear.sig - small_clipped.sig)) < 0.01 * small_linear.sig.max()
    large_linear = record(KNOWN, 100e-15, 3.0)
    large_clipped = record(KNOWN, 100e-15, 3.0, clip=True)
    assert large_clipped.sig.max() < 0.9 * large_linear.sig.max()


def test_fit_recovers_known_preamplifier():
    pulses = [record(KNOWN, 6e-15, 3.0), record(KNOWN, 20e-15, 3.0), record(KNOWN, 10e-15, 6.0),
              record(KNOWN, 100e-15, 3.0, clip=True)]
    found, linear_rms, clip_rms = fitting.fit_preamp(pulses)
    assert linear_rms < 1e-3
    assert clip_rms < 0.01
    assert found.rf == pytest.approx(KNOWN.rf, rel=0.02)
    assert found.vclip == pytest.approx(KNOWN.vclip, rel=0.05)
    # rising edges agree where the threshold is crossed
    for pulse in pulses[:3]:
        _, sig = fitting.preamp_linear(found, 5e-12, pulse.time.size, pulse.charge, pulse.sensor_pf * 1e-12)
        assert np.max(np.abs(sig - pulse.sig)) < 0.01 * pulse.sig.max()


def test_preamp_fit_refusals():
    good = [record(KNOWN, 6e-15, 3.0), record(KNOWN, 10e-15, 3.0), record(KNOWN, 100e-15, 3.0, clip=True)]
    with pytest.raises(FitError):
        fitting.fit_preamp(good[1:])
    with pytest.raises(FitError):
        fitting.fit_preamp(good[:2])
    flat = PulseRecord(time=good[0].time, sig=-np.abs(good[0].sig), charge=6e-15, start=0.0, sensor_pf=3.0)
    with pytest.raises(FitError):
        fitting.fit_preamp([flat] + good[1:])
    broken = good[0].sig.copy()
    broken[10] = np.nan
    with pytest.raises(FitError):
        fitting.fit_preamp([PulseRecord(good[0].time, broken, 6e-15, 0.0, 3.0)] + good[1:])


# gain stage

def two_poles(gain, pole, second, frequency):
    return gain / ((1 + 1j * frequency / pole) * (1 + 1j * frequency / second))


def test_gain_stage_fit_reads_gain_poles_limit_and_noise():
    frequency = np.logspace(6, 10, 81)
    # the poles given in either order come back lower first
    for poles in ((600e6, 1.1e9), (1.1e9, 600e6)):
        response = two_poles(17.0, *poles, frequency)
        x = np.linspace(-0.15, 0.15, 301)
        y = 0.02 + 0.55 * np.tanh(17.0 * (x - 1e-3) / 0.55)
        stage = fitting.fit_gain_stage(frequency, response.real, response.imag, x, y, 2e-3)
        assert stage.gain == pytest.approx(17.0, rel=1e-3)
        assert stage.pole_hz == pytest.approx(600e6, rel=1e-3)
        assert stage.second_pole_hz == pytest.approx(1.1e9, rel=1e-3)
        assert stage.limit_v == pytest.approx(0.55, rel=1e-3)
    # white input noise through both poles gives back the total
    f = np.linspace(0, 1e12, 2000001)
    total = math.sqrt(np.trapezoid(np.abs(stage.input_noise * stage.response(f)) ** 2, f))
    assert total == pytest.approx(2e-3, rel=0.01)


def test_gain_stage_fit_tells_one_pole_from_two():
    frequency = np.logspace(6, 10, 81)
    # one pole at 500 MHz, and a double pole at 1 GHz with its 3 dB point near 640 MHz
    for response, first in ((two_poles(8.0, 500e6, 1e12, frequency), 500e6),
                            (two_poles(8.0, 1e9, 1e9, frequency), 1e9)):
        x = np.linspace(-0.15, 0.15, 31)
        stage = fitting.fit_gain_stage(frequency, response.real, response.imag, x, np.tanh(8 * x), 1e-3)
        assert stage.pole_hz == pytest.approx(first, rel=0.01)
    assert stage.second_pole_hz == pytest.approx(1e9, rel=0.01)


def test_gain_stage_fit_refusals():
    frequency = np.logspace(6, 10, 81)
    x = np.linspace(-0.15, 0.15, 31)
    y = np.tanh(5 * x)
    weak = two_poles(0.5, 600e6, 1e9, frequency)
    with pytest.raises(FitError):
        fitting.fit_gain_stage(frequency, weak.real, weak.imag, x, y, 1e-3)
    wide = two_poles(5, 1e12, 2e12, frequency)
    with pytest.raises(FitError):
        fitting.fit_gain_stage(frequency, wide.real, wide.imag, x, y, 1e-3)
    # a run that ends before the response falls far enough to place the second pole
    shallow = two_poles(5, 600e6, 1e9, frequency)
    with pytest.raises(FitError):
        fitting.fit_gain_stage(frequency[:50], shallow.real[:50], shallow.imag[:50], x, y, 1e-3)
    inverted = -two_poles(5, 600e6, 1e9, frequency)
    with pytest.raises(FitError):
        fitting.fit_gain_stage(frequency, inverted.real, inverted.imag, x, y, 1e-3)
    good = two_poles(5, 600e6, 1e9, frequency)
    with pytest.raises(FitError):
        fitting.fit_gain_stage(frequency, good.real, good.imag, x, np.full_like(x, 0.1), 1e-3)
    with pytest.raises(FitError):
        fitting.fit_gain_stage(frequency, good.real, good.imag, x, y, float("nan"))
    with pytest.raises(FitError):
        fitting.fit_gain_stage(frequency[:-1], good.real, good.imag, x, y, 1e-3)
    garbled = good.real.copy()
    garbled[3] = np.inf
    with pytest.raises(FitError):
        fitting.fit_gain_stage(frequency, garbled, good.imag, x, y, 1e-3)


# comparator

def test_fold_width_and_comparator_gain():
    assert fitting.fold_width(2.0) == pytest.approx(2 * (2 * math.sqrt(0.5) - math.atanh(math.sqrt(0.5))), rel=1e-12)
    assert fitting.fold_width(2.0) == pytest.approx(1.0657, abs=1e-4)
    stage = GainStage(gain=5.0, pole_hz=500e6, second_pole_hz=1e9, limit_v=0.8, noise_v=1e-3)
    assert fitting.comparator_gain(2.0, 1e-3, stage) == pytest.approx(1.0657 / 5e-3, rel=1e-4)
    with pytest.raises(FitError):
        fitting.fold_width(1.0)
    with pytest.raises(FitError):
        fitting.comparator_gain(2.0, 0.0, stage)


def steps(trip=0.5e-3):
    return [Edge(0.0, -10e-3, 20e-3, 10e-12, trip, 20e-3, True),
            Edge(0.0, 20e-3, -10e-3, 10e-12, -trip, 10e-3, False)]


def test_fast_comparator_leaves_the_buffer_delay_for_each_edge():
    stage = GainStage(gain=5.0, pole_hz=1e12, second_pole_hz=1e12, limit_v=0.8, noise_v=1e-3)
    comparator = Comparator(beta=2.0, tauc_rise=1e-13, tauc_fall=1e-13, trise=300e-12, tfall=700e-12)
    comparator.kc = fitting.comparator_gain(2.0, 1e-3, stage)
    rise, fall = fitting.comparator_delays(stage, comparator, steps(), step=0.1e-12, allowance=3e-9)
    # the input crosses its trip a third of the way up the 10 ps ramp and the buffer takes tau ln 2
    assert rise == pytest.approx(300e-12 * math.log(2), abs=5e-12)
    assert fall == pytest.approx(700e-12 * math.log(2), abs=5e-12)


def test_delay_of_a_fast_comparator_is_the_two_pole_step_response():
    stage = GainStage(gain=10.0, pole_hz=500e6, second_pole_hz=2e9, limit_v=100.0, noise_v=1e-3)
    comparator = Comparator(beta=2.0, tauc_rise=1e-13, tauc_fall=1e-13, trise=1e-13, tfall=1e-13)
    comparator.kc = fitting.comparator_gain(2.0, 1e-6, stage)
    edge = Edge(0.0, -10e-3, 10e-3, 1e-12, 0.5e-6, 10e-3, True)
    (delay,) = fitting.comparator_delays(stage, comparator, [edge], step=0.1e-12, allowance=3e-9)
    # the stage output crosses zero once the step response has gone half way
    slow, fast = 2 * math.pi * 500e6, 2 * math.pi * 2e9
    half = brentq(lambda t: 0.5 - (fast * math.exp(-slow * t) - slow * math.exp(-fast * t)) / (fast - slow),
                  1e-12, 5e-9)
    assert delay == pytest.approx(half - 0.5e-12, abs=2e-12)
    # the second pole adds about 90 ps to the first pole's 221 ps
    assert half > math.log(2) / slow + 80e-12


def test_comparator_fit_recovers_known_delays():
    stage = GainStage(gain=5.0, pole_hz=500e6, second_pole_hz=1e9, limit_v=0.8, noise_v=1e-3)
    known = Comparator(beta=1.02, tauc_rise=60e-12, tauc_fall=40e-12, trise=500e-12, tfall=900e-12)
    known.kc = fitting.comparator_gain(known.beta, 0.6e-3, stage)
    edges = [Edge(0.0, -10e-3, 2.3e-3, 100e-12, 0.3e-3, 2e-3, True),
             Edge(0.0, 2.3e-3, -2.3e-3, 100e-12, -0.3e-3, 2e-3, False),
             Edge(0.0, -10e-3, 20.3e-3, 100e-12, 0.3e-3, 20e-3, True),
             Edge(0.0, 20.3e-3, -20.3e-3, 100e-12, -0.3e-3, 20e-3, False),
             Edge(0.0, -10e-3, 40.3e-3, 1.5e-9, 0.3e-3, 40e-3, True)]
    delays = fitting.comparator_delays(stage, known, edges, allowance=10e-9)
    start = Comparator(beta=1.03, tauc_rise=80e-12, tauc_fall=50e-12, trise=400e-12, tfall=1100e-12)
    found, rms = fitting.fit_comparator(stage, 0.6e-3, edges, delays, start=start)
    modelled = fitting.comparator_delays(stage, found, edges, allowance=10e-9)
    assert rms < 5e-12
    assert np.max(np.abs(modelled - delays)) < 10e-12


def test_comparator_fit_refusals():
    stage = GainStage(gain=5.0, pole_hz=500e6, second_pole_hz=1e9, limit_v=0.8, noise_v=1e-3)
    with pytest.raises(FitError):
        fitting.fit_comparator(stage, 0.6e-3, steps(), [1e-9])
    with pytest.raises(FitError):
        fitting.fit_comparator(stage, 0.6e-3, steps(), [1e-9, float("nan")])
    with pytest.raises(FitError):
        fitting.fit_comparator(stage, 0.6e-3, [], [])
