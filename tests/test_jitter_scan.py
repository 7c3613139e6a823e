import csv
import math
import types

import numpy as np
import pytest

from court import jitter_scan, procedure
from court.jitter_scan import HIT_START, STOP, measure, rows_of, walk_slopes

LEVEL = 0.6
NOISE = 1e-3
LEVELS = (0.020, 0.015)


def pulse_table(rise_slew=1e8, fall_slew=2e7, peak=0.2, delay=0.5e-9, stop=STOP):
    """gainout as a triangle from the hit, and out switching where gainout passes 18 mV."""
    time = np.arange(0, stop, 10e-12)
    start = HIT_START + delay
    gainout = np.clip(np.minimum((time - start) * rise_slew, peak - (time - start - peak / rise_slew) * fall_slew),
                      0, None)
    out = 1.2 * np.clip((gainout - 0.0175) / 1e-3, 0, 1)
    return {"time": time, "v(out)": out, "gainout": gainout}


# walk slope along the curve

def test_slopes_of_a_straight_walk():
    tot = [9.0e-9, 9.5e-9, 10.4e-9, 11.0e-9]
    edges = [(2e-9 - 0.1 * value, value) for value in tot]
    assert walk_slopes(edges) == pytest.approx([-0.1] * 4)


def test_slopes_are_secants_through_the_neighbours():
    # TOA = 0.01 TOT^2 in ns: a secant from a to b has the slope 0.01 (a + b)
    tot = [5.0, 6.0, 8.0, 11.0]
    edges = [(0.01 * value ** 2 * 1e-9, value * 1e-9) for value in tot]
    assert walk_slopes(edges) == pytest.approx([0.11, 0.13, 0.17, 0.19])
    assert walk_slopes(edges[::-1]) == pytest.approx([0.19, 0.17, 0.13, 0.11])


def test_silent_hit_is_skipped():
    edges = [(1.0e-9, 9.0e-9), None, (0.9e-9, 10.0e-9), (0.85e-9, 11.0e-9)]
    slopes = walk_slopes(edges)
    assert slopes[1] is None
    assert slopes[0] == pytest.approx(-0.1)
    assert slopes[2] == pytest.approx(-0.075)
    assert slopes[3] == pytest.approx(-0.05)


@pytest.mark.parametrize("edges", [
    [(1.0e-9, 9.0e-9), None],
    [None, None, None],
    [(1.0e-9, 9.0e-9), (0.9e-9, 9.0e-9)],
    [(1.0e-9, 9.0e-9), (math.nan, 10.0e-9)],
])
def test_curve_without_a_slope_fails(edges):
    with pytest.raises(ValueError):
        walk_slopes(edges)


# one hit

def test_hit_edges_and_jitter():
    (toa, tot), rising, release = measure(pulse_table(), 10, NOISE, LEVELS, LEVEL)
    # out switches where gainout passes 18 mV: 0.68 ns after the hit, and 9.1 ns after the 2 ns peak
    assert toa == pytest.approx(0.68e-9, abs=2e-12)
    assert tot == pytest.approx(14.6e-9 - 3.68e-9, abs=2e-12)
    assert rising == pytest.approx(NOISE / 1e8, rel=1e-3)
    assert release == pytest.approx(NOISE / 2e7, rel=1e-3)


@pytest.mark.parametrize("table", [pulse_table(peak=0.01), pulse_table(fall_slew=5e6), pulse_table(stop=10e-9)])
def test_hit_without_one_whole_pulse_gives_none(table):
    assert measure(table, 10, NOISE, LEVELS, LEVEL) is None


def test_rows_carry_the_corrected_jitter():
    found = [((1.0e-9, 9.0e-9), 20e-12, 200e-12), None, ((0.9e-9, 10.0e-9), 10e-12, 150e-12)]
    rows = rows_of((6, 7, 8), found)
    assert rows[1] == (7, "", "", "", "", "", "")
    charge, toa, tot, raw, release, slope, corrected = rows[0]
    assert (charge, float(toa), float(tot), float(raw), float(release)) == (6, 1.0, 9.0, 20.0, 200.0)
    assert float(slope) == pytest.approx(-0.1)
    assert float(corrected) == pytest.approx(math.hypot(0.9 * 20, 0.1 * 200), rel=1e-5)


# whole bench on stand-in runs

def run_bench(tmp_path, monkeypatch, silent=()):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    for name, value in (("SIGNOFF_CORNER", "tt_1v20_27c"), ("SIGNOFF_VDD", "1.2"),
                        ("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("JITTER_SLOTS", raising=False)
    point = types.SimpleNamespace(threshold_code=120, hyst_code=2, gain_noise_mv=1.0, output_trips_mv=(20.0, 15.0))
    monkeypatch.setattr(procedure, "operating_point", lambda corner, folder, find_offset: point)

    # a larger charge rises faster and stays longer
    def hit(corner, folder, point, charge_fc):
        peak = 0.01 if charge_fc in silent else 0.05 + 0.002 * charge_fc
        return pulse_table(rise_slew=1e7 * charge_fc, peak=peak)

    monkeypatch.setattr(jitter_scan, "hit", hit)
    status = jitter_scan.main()
    with open(tmp_path / "jitter_estimate.csv") as handle:
        return status, list(csv.DictReader(handle))


def test_bench_writes_every_charge(tmp_path, monkeypatch, capsys):
    status, rows = run_bench(tmp_path, monkeypatch)
    assert status == 0
    assert [float(row["charge_fc"]) for row in rows] == list(jitter_scan.CHARGES_FC)
    ten = rows[jitter_scan.CHARGES_FC.index(10)]
    assert float(ten["raw_ps"]) == pytest.approx(1e-3 / 1e8 * 1e12, rel=1e-3)
    assert float(ten["f_prime"]) < 0
    output = capsys.readouterr().out
    assert "estimates" in output
    assert f"corrected_10fc_ps = {float(ten['corrected_ps']):.6g}" in output


def test_bench_fails_on_a_silent_hit(tmp_path, monkeypatch, capsys):
    status, rows = run_bench(tmp_path, monkeypatch, silent=(6,))
    assert status == 1
    assert rows[0]["corrected_ps"] == ""
    assert "no single pulse at 6 fC" in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(Exception, match="not run by signoff"):
        jitter_scan.main()
