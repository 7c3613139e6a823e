import math
import pathlib

import numpy as np
import pytest

from court.deck import Corner
from court.ngspice import SpiceError
from court.noise_hits import (Slots, band_rms, check_rms, corrected_times, estimate_figures, fade_in, hit_pairs,
                              read_input_noise, series_source_netlist, shaped_noise, spread, written)

CASES = pathlib.Path(__file__).parent / "cases"
WIDE = np.geomspace(1e3, 1e10, 351)


def test_flat_density_gives_its_rms():
    density = np.full_like(WIDE, 10e-9)
    expected = 10e-9 * math.sqrt(1e9 - 1e7)
    assert band_rms(WIDE, density, (1e7, 1e9)) == pytest.approx(expected, rel=1e-6)
    sequence = written(shaped_noise(WIDE, density, 100e-12, 1 << 16, (1e7, 1e9), seed=1))
    measured, ratio = check_rms(sequence, expected)
    assert measured == pytest.approx(expected, rel=0.03)


def test_falling_density_keeps_its_shape():
    # density 1/f: power a^2 (1/low - 1/high), three quarters of it below 4 low
    density = 1e-3 / WIDE
    band = (1e7, 5e9)
    assert band_rms(WIDE, density, band) == pytest.approx(1e-3 * math.sqrt(1 / 1e7 - 1 / 5e9), rel=1e-4)
    step, count = 100e-12, 1 << 18
    sequence = shaped_noise(WIDE, density, step, count, band, seed=2)
    check_rms(sequence, band_rms(WIDE, density, band))
    power = np.abs(np.fft.rfft(sequence)) ** 2
    bins = np.fft.rfftfreq(count, step)
    low = power[(bins >= 1e7) & (bins < 4e7)].sum()
    high = power[(bins >= 4e7) & (bins <= 5e9)].sum()
    assert low / high == pytest.approx((1 / 1e7 - 1 / 4e7) / (1 / 4e7 - 1 / 5e9), rel=0.1)
    assert power[(bins > 0) & (bins < 0.99e7)].sum() < 1e-20 * power.sum()
    assert power[bins > 5.01e9].sum() < 1e-20 * power.sum()


def test_rms_check_catches_scale_errors():
    density = np.full_like(WIDE, 10e-9)
    band = (1e7, 1e9)
    sequence = shaped_noise(WIDE, density, 100e-12, 1 << 16, band, seed=3)
    expected = band_rms(WIDE, density, band)
    for scale in (2.0, 0.5, math.sqrt(2), 1 / math.sqrt(2)):
        with pytest.raises(ValueError):
            check_rms(scale * sequence, expected)
    with pytest.raises(ValueError):
        check_rms(sequence[:1], expected)
    with pytest.raises(ValueError):
        check_rms(np.append(sequence, np.nan), expected)


def test_band_outside_the_spectrum_raises():
    density = np.full_like(WIDE, 1e-9)
    with pytest.raises(ValueError):
        shaped_noise(WIDE, density, 100e-12, 1 << 12, (1e7, 6e9), seed=1)
    with pytest.raises(ValueError):
        band_rms(WIDE, density, (1e2, 1e9))
    with pytest.raises(ValueError):
        band_rms(WIDE, -density, (1e7, 1e9))


def test_fade_rises_from_zero_to_the_values():
    values = np.full(1001, 2e-3)
    faded = fade_in(values, 10e-12, 5e-9)
    assert faded[0] == 0.0
    assert faded[250] == pytest.approx(1e-3)
    assert np.all(np.diff(faded[:501]) >= 0)
    assert np.array_equal(faded[500:], values[500:])
    with pytest.raises(ValueError):
        fade_in(values[:100], 10e-12, 5e-9)


def pulses(edges, stop=100e-9):
    time = np.linspace(0, stop, 100001)
    out = np.zeros_like(time)
    for rise, fall in edges:
        out[(time >= rise) & (time < fall)] = 1.2
    return time, out


def test_pairs_toa_and_tot_of_each_hit():
    starts = [10e-9, 40e-9, 70e-9]
    # one clean pulse, one that releases twice, one missed
    time, out = pulses([(11.5e-9, 20.5e-9), (41.0e-9, 44.0e-9), (45.0e-9, 49.0e-9)])
    counts, edges, stray = hit_pairs(time, out, 0.6, starts, 30e-9)
    assert counts == [1, 2, 0]
    assert stray == 0
    assert edges[0][0] == pytest.approx(1.5e-9, abs=2e-12)
    assert edges[0][1] == pytest.approx(9.0e-9, abs=2e-12)
    assert edges[1] == pytest.approx((1.0e-9, 3.0e-9), abs=2e-12)
    assert all(math.isnan(value) for value in edges[2])


def test_pulse_across_windows_is_stray():
    time, out = pulses([(11.5e-9, 45e-9)])
    counts, _, stray = hit_pairs(time, out, 0.6, [10e-9, 40e-9], 30e-9)
    assert counts == [0, 0]
    assert stray == 2


def test_output_high_at_start_raises():
    time, out = pulses([(0.0, 5e-9), (11.5e-9, 20e-9)])
    with pytest.raises(SpiceError):
        hit_pairs(time, out, 0.6, [10e-9], 30e-9)


def test_spread_and_its_uncertainty():
    rms, error = spread([1.0, 5.0, 3.0])
    assert rms == pytest.approx(2.0)
    assert error == pytest.approx(1.0)
    with pytest.raises(ValueError):
        spread([1.0])
    with pytest.raises(ValueError):
        spread([1.0, math.nan, 2.0])


def test_correction_removes_walk_of_its_own_slope():
    tot = np.array([9.0, 10.0, 11.0, 12.0]) * 1e-9
    toa = 1.5e-9 - 0.3 * (tot - tot.mean()) + np.array([1, -1, 1, -1]) * 1e-12
    corrected = corrected_times(toa, tot, -0.3)
    assert spread(corrected)[0] == pytest.approx(spread(np.array([1, -1, 1, -1]) * 1e-12)[0], rel=1e-6)
    assert np.mean(corrected) == pytest.approx(1.5e-9)
    # the opposite sign doubles the walk
    assert spread(corrected_times(toa, tot, 0.3))[0] > 100 * spread(corrected)[0]
    with pytest.raises(ValueError):
        corrected_times(toa, tot[:3], -0.3)


def test_input_noise_table_is_read():
    frequency, output, referred = read_input_noise(CASES / "noise_input_good.txt")
    assert frequency[0] == pytest.approx(1e3)
    assert output[1] == pytest.approx(2e-9)
    assert referred[-1] == pytest.approx(4e-9)


def test_garbled_or_missing_input_noise_raises():
    with pytest.raises(SpiceError):
        read_input_noise(CASES / "noise_input_garbled.txt")
    with pytest.raises(SpiceError):
        read_input_noise(CASES / "noise_input_missing.txt")
    with pytest.raises(SpiceError):
        read_input_noise(CASES / "sweep_good.txt")
    with pytest.raises(ValueError):
        read_input_noise(CASES / "noise_input_negative.txt")


class Point:
    threshold_code = 140
    hyst_code = 1


def test_sensor_moves_behind_the_series_source(tmp_path):
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* empty\n")
    corner = Corner({"SIGNOFF_CORNER": "tt_1v20_27c", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                     "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_DIR": str(tmp_path)})
    deck = series_source_netlist(corner, Point(), ((10e-15, 20e-9), (10e-15, 50e-9)), "vnoise sensor in 0")
    lines = deck.splitlines()
    assert any(line.startswith("xsensor sensor 0 sensor_diode") for line in lines)
    assert sum(line.startswith("xhit") and " sensor 0 " in line for line in lines) == 2
    assert not any(line.startswith(("xsensor in", "xhit0 in", "xhit1 in")) for line in lines)
    assert "vnoise sensor in 0" in lines
    assert "vcode code 0 140" in lines


def test_estimate_figures_are_taken_or_refused():
    figures = {"sr_10fc_ps": 20.0, "sf_10fc_ps": 50.0, "walk_slope_10fc": -0.3, "toa_jitter_10fc_ps": 20.0,
               "tot_jitter_10fc_ps": 53.9, "corrected_jitter_10fc_ps": 21.0}
    assert estimate_figures((figures, None))["f_prime"] == -0.3
    assert estimate_figures((figures, None))["sf_ps"] == 50.0
    for broken in ({}, dict(figures, walk_slope_10fc=math.nan),
                   {key: value for key, value in figures.items() if key != "sf_10fc_ps"}):
        with pytest.raises(SpiceError):
            estimate_figures((broken, None))
    with pytest.raises(SpiceError):
        estimate_figures(figures)


def test_slots_run_the_action_and_hold_their_files(tmp_path):
    slots = Slots(tmp_path / "slots", count=2)
    assert slots.run(lambda a, b: a + b, 2, 3) == 5
    with pytest.raises(ZeroDivisionError):
        slots.run(lambda: 1 / 0)
    assert slots.run(lambda: "again") == "again"
    assert sorted(path.name for path in (tmp_path / "slots").iterdir()) == ["slot0"]
