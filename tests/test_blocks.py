import re

import numpy as np
import pytest

from court.blocks import (GAIN_MINUS, GAIN_PLUS, Edge, PulseRecord, cut_pulse, delay_edges, edge_delays,
                          stimulus_points)
from court.codes import OPERATING_CODES, codes_match, operating_codes
from court.model import hit_arrival, hit_edges
from court.ngspice import SpiceError, project_root

TIME = np.arange(0, 100e-9, 5e-12)


def out_with(*spans, high=1.2):
    out = np.zeros_like(TIME)
    for rise, fall in spans:
        out[(TIME >= rise) & (TIME < fall)] = high
    return out


# delay run input

def test_edges_alternate_and_cross_their_own_trip():
    edges, stop = delay_edges(0.4e-3, -0.3e-3)
    assert [edge.rising for edge in edges] == [True, False] * (len(edges) // 2)
    first = edges[0]
    # from 10 mV under the falling trip to 2 mV over the rising one in 100 ps
    assert first.before == pytest.approx(-10.3e-3)
    assert first.after == pytest.approx(2.4e-3)
    assert first.crossing == pytest.approx(first.start + 100e-12 * 10.7 / 12.7)
    assert edges[1].after == pytest.approx(-2.3e-3)
    for edge in edges:
        assert edge.start + edge.ramp < stop
        assert min(edge.before, edge.after) < edge.trip < max(edge.before, edge.after)
    points = stimulus_points(edges, stop)
    assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))
    assert points[-1][0] == stop


def test_edge_names_tell_steps_slopes_and_hits_apart():
    time = np.linspace(0, 20e-9, 2001)
    pulse = PulseRecord(time=time, sig=shaped(time), charge=10e-15, start=0.0, sensor_pf=3.0)
    slopes = (((40e-3, 1.5e-9, 6e-9), (10e-3, 20e-9, 28e-9)),)
    edges, _ = delay_edges(0.4e-3, -0.3e-3, slopes=slopes, hits=[pulse], distance=3e-3)
    names = [edge.name for edge in edges]
    assert names[:2] == ["rise_step_2mv", "fall_step_2mv"]
    assert "rise_slope_40mv" in names and "fall_slope_10mv" in names
    assert names[-2:] == ["rise_hit_10fc", "fall_hit_10fc"]
    assert len(set(names)) == len(names)


def shaped(time, peak=0.04, tau=1e-9):
    """CR-RC pulse peaking at tau."""
    return peak * time / tau * np.exp(1 - time / tau)


def test_hit_edges_cross_on_the_rise_and_on_the_tail():
    time = np.linspace(0, 20e-9, 2001)
    pulse = PulseRecord(time=time, sig=shaped(time), charge=10e-15, start=0.0, sensor_pf=3.0)
    edges, stop = delay_edges(0.4e-3, -0.3e-3, hits=[pulse], distance=3e-3)
    rise, fall = edges[-2:]
    assert rise.start == fall.start and rise.before == pytest.approx(0.4e-3 - 3e-3)
    # the input reaches the rising trip 3 mV over rest on the rise, and the falling trip
    # 2.3 mV over rest on the tail
    fine = np.linspace(0, 20e-9, 2000001)
    rise_at = fine[np.argmax(shaped(fine) > 3e-3)]
    fall_at = fine[np.nonzero(shaped(fine) > 2.3e-3)[0][-1]]
    assert rise.crossing - rise.start == pytest.approx(rise_at, abs=50e-12)
    assert fall.crossing - fall.start == pytest.approx(fall_at, abs=50e-12)
    assert not rise.starts_high and not fall.starts_high
    assert stop > fall.start + 20e-9


# delays read from out

def test_delays_follow_each_edge_in_its_own_direction():
    edges = [Edge(10e-9, -5e-3, 5e-3, 0.0, 0.0, 5e-3, True), Edge(40e-9, 5e-3, -5e-3, 0.0, 0.0, 5e-3, False)]
    out = out_with((11.5e-9, 43e-9))
    delays = edge_delays(TIME, out, 0.6, edges)
    assert delays == pytest.approx([1.5e-9, 3e-9], abs=10e-12)


def test_unequal_delays_are_not_swapped():
    edges = [Edge(10e-9, -5e-3, 5e-3, 0.0, 0.0, 5e-3, True), Edge(40e-9, 5e-3, -5e-3, 0.0, 0.0, 5e-3, False)]
    out = out_with((13e-9, 40.5e-9))
    assert edge_delays(TIME, out, 0.6, edges) == pytest.approx([3e-9, 0.5e-9], abs=10e-12)


def test_missing_or_late_edge_fails():
    edges = [Edge(10e-9, -5e-3, 5e-3, 0.0, 0.0, 5e-3, True), Edge(40e-9, 5e-3, -5e-3, 0.0, 0.0, 5e-3, False)]
    with pytest.raises(SpiceError):
        edge_delays(TIME, np.zeros_like(TIME), 0.6, edges)
    # a rise that only comes after the next edge has started belongs to no edge
    with pytest.raises(SpiceError):
        edge_delays(TIME, out_with((45e-9, 60e-9)), 0.6, edges)


# preamplifier pulse windows

def test_pulse_is_cut_from_its_own_rest():
    sig = np.full_like(TIME, 0.8)
    sig[(TIME >= 20e-9) & (TIME < 22e-9)] += 0.04
    pulse = cut_pulse(TIME, sig, 10e-15, 20e-9, 3.0)
    assert pulse.time[0] == pytest.approx(0.0, abs=1e-15)
    assert pulse.sig.max() == pytest.approx(0.04)
    assert pulse.sig[-1] == pytest.approx(0.0)
    with pytest.raises(SpiceError):
        cut_pulse(TIME, sig, 10e-15, 0.0, 3.0)


# hit edges

def test_hit_edges_give_toa_and_tot_from_the_hit_start():
    toa, tot = hit_edges(TIME, out_with((5e-9, 16e-9)), 0.6, 3e-9, 10e-15)
    assert toa == pytest.approx(2e-9, abs=10e-12)
    assert tot == pytest.approx(11e-9, abs=10e-12)


def test_hit_edges_refuse_anything_but_one_pulse():
    with pytest.raises(SpiceError):
        hit_edges(TIME, out_with((5e-9, 16e-9), (30e-9, 40e-9)), 0.6, 3e-9, 10e-15)
    with pytest.raises(SpiceError):
        hit_edges(TIME, out_with((0, 16e-9)), 0.6, 3e-9, 10e-15)
    with pytest.raises(SpiceError):
        hit_edges(TIME, np.zeros_like(TIME), 0.6, 3e-9, 10e-15)
    with pytest.raises(SpiceError):
        hit_edges(TIME, out_with((1e-9, 16e-9)), 0.6, 3e-9, 10e-15)


# arrival alone, in a run that ends before the pulse does

def test_hit_arrival_gives_toa_from_the_hit_start():
    out = out_with((5e-9, 200e-9))
    assert hit_arrival(TIME, out, 0.6, 3e-9, 10e-15) == pytest.approx(2e-9, abs=10e-12)
    assert hit_arrival(TIME, out_with((4.5e-9, 200e-9)), 0.6, 2e-9, 10e-15) == pytest.approx(2.5e-9, abs=10e-12)


def test_hit_arrival_refuses_a_fall_a_second_rise_or_no_rise():
    with pytest.raises(SpiceError):
        hit_arrival(TIME, out_with((5e-9, 16e-9)), 0.6, 3e-9, 10e-15)
    with pytest.raises(SpiceError):
        hit_arrival(TIME, out_with((5e-9, 16e-9), (30e-9, 200e-9)), 0.6, 3e-9, 10e-15)
    with pytest.raises(SpiceError):
        hit_arrival(TIME, np.zeros_like(TIME), 0.6, 3e-9, 10e-15)
    with pytest.raises(SpiceError):
        hit_arrival(TIME, out_with((0, 200e-9)), 0.6, 3e-9, 10e-15)
    with pytest.raises(SpiceError):
        hit_arrival(TIME, out_with((1e-9, 200e-9)), 0.6, 3e-9, 10e-15)


# node read as the gain stages' output

def test_gain_nodes_drive_the_comparator_pair():
    lines = (project_root() / "spice" / "court_disc.spice").read_text().splitlines()
    # gates of the NMOS devices that drain into a comparator output
    gates = {fields[2] for fields in (line.split() for line in lines)
             if len(fields) > 5 and fields[0].lower().startswith("xm") and fields[1] in ("cn", "cp")
             and fields[5].startswith("sg13_lv_nmos")}
    assert gates == {GAIN_PLUS.split(".")[-1], GAIN_MINUS.split(".")[-1]}


# operating codes of the model bench

def test_operating_codes_cover_the_locked_corners():
    text = (project_root() / "signoff" / "court.limits.toml").read_text()
    corners = set(re.findall(r'^name = "(\w+_\d+v\d+_m?\d+c)"', text, flags=re.M))
    assert len(corners) == 5
    assert set(OPERATING_CODES) == corners
    for threshold_code, hyst_code in OPERATING_CODES.values():
        assert 0 <= threshold_code <= 255 and 0 <= hyst_code <= 3
    assert operating_codes("tt_1v20_27c") == OPERATING_CODES["tt_1v20_27c"]
    with pytest.raises(SpiceError):
        operating_codes("tt_1v20_25c")
    code, hyst = OPERATING_CODES["tt_1v20_27c"]
    assert codes_match("tt_1v20_27c", code, hyst) == 1
    assert codes_match("tt_1v20_27c", code + 1, hyst) == 0
    assert codes_match("tt_1v20_27c", code, hyst + 1) == 0
    assert codes_match("nokit_corner", code, hyst) == 0
