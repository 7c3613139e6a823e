import numpy as np
import pytest

from court import baseline, supply
from court.ngspice import SpiceError

VDD = 1.2
REST = -3e-3


def supply_table(moves=(), pulses=(), hit=True):
    """A stand-in for the supply transient: sig - thr at rest with triangles, out with pulses.

    moves are (time, height, half-width) on sig - thr, pulses are (rise, fall) of out.
    """
    if hit:
        moves = ((supply.HIT_START + 1e-9, 50e-3, 1e-9),) + tuple(moves)
        pulses = ((supply.HIT_START + 1e-9, supply.HIT_START + 7e-9),) + tuple(pulses)
    fine = [np.linspace(centre - 2 * half_width, centre + 2 * half_width, 401) for centre, _, half_width in moves]
    time = np.unique(np.concatenate([np.linspace(0, supply.STOP, 20001)] + fine))
    signal = np.full_like(time, REST)
    out = np.zeros_like(time)
    for centre, height, half_width in moves:
        signal += height * np.clip(1 - np.abs(time - centre) / half_width, 0, None)
    for rise, fall in pulses:
        out[(time >= rise) & (time < fall)] = VDD
    return {"time": time, "v(out)": out, "input": signal}


STEP = {step.name: step for step in supply.STEPS}


def test_quiet_channel_gives_measured_zeros():
    figures = supply.step_figures(supply_table(), VDD)
    assert figures["supply_fast_edges"] == 0
    assert figures["supply_slow_edges"] == 0
    assert figures["supply_hit_edges"] == 2
    assert figures["supply_hit_peak_mv"] == pytest.approx(50, rel=1e-3)
    assert figures["supply_fast_excursion_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["supply_slow_excursion_mv"] == pytest.approx(0, abs=1e-9)


def test_fast_step_excursion_and_charge():
    # -12 mV after the falling step, against 50 mV for 10 fC and a 2 mV step: 1.2 fC/mV
    start = STEP["fast_down"].start
    figures = supply.step_figures(supply_table(moves=[(start + 2e-9, -12e-3, 2e-9)]), VDD)
    assert figures["supply_fast_excursion_mv"] == pytest.approx(12, rel=1e-3)
    assert figures["supply_fast_down_mv"] == pytest.approx(12, rel=1e-3)
    assert figures["supply_fast_up_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["supply_fast_charge_fc_per_mv"] == pytest.approx(1.2, rel=1e-3)


def test_worst_step_in_either_order():
    rise, fall = STEP["slow_1us_up"].start, STEP["slow_1us_down"].start
    first = supply.step_figures(supply_table(moves=[(rise + 2e-6, 3e-3, 1e-6), (fall + 2e-6, -2e-3, 1e-6)]), VDD)
    second = supply.step_figures(supply_table(moves=[(rise + 2e-6, 2e-3, 1e-6), (fall + 2e-6, -3e-3, 1e-6)]), VDD)
    assert first["supply_slow_excursion_mv"] == pytest.approx(3, rel=1e-3)
    assert second["supply_slow_excursion_mv"] == pytest.approx(3, rel=1e-3)
    assert first["supply_slow_1us_up_mv"] == pytest.approx(3, rel=1e-3)
    assert second["supply_slow_1us_down_mv"] == pytest.approx(3, rel=1e-3)


def test_slow_excursion_starts_50ns_after_the_step():
    start = STEP["slow_100ns_up"].start
    early = supply.step_figures(supply_table(moves=[(start + 20e-9, 5e-3, 10e-9)]), VDD)
    late = supply.step_figures(supply_table(moves=[(start + 200e-9, 5e-3, 10e-9)]), VDD)
    assert early["supply_slow_excursion_mv"] == pytest.approx(0, abs=1e-9)
    assert late["supply_slow_excursion_mv"] == pytest.approx(5, rel=1e-3)


def test_slow_excursion_is_measured_from_the_level_before_the_step():
    # a level that moves 2 mV and stays is a 2 mV excursion, whatever the level of the first rest
    time_table = supply_table()
    start = STEP["slow_100ns_down"].start
    stop = STEP["slow_1us_up"].start
    moved = (time_table["time"] > start + 100e-9) & (time_table["time"] < stop - 200e-9)
    time_table["input"][moved] += 2e-3
    figures = supply.step_figures(time_table, VDD)
    assert figures["supply_slow_100ns_down_mv"] == pytest.approx(2, rel=1e-3)


def test_edges_go_to_their_own_case():
    fast = supply.step_figures(supply_table(pulses=[(STEP["fast_up"].start + 2e-9, STEP["fast_up"].start + 5e-9)]), VDD)
    assert (fast["supply_fast_edges"], fast["supply_slow_edges"]) == (2, 0)
    slow = supply.step_figures(supply_table(pulses=[(STEP["slow_1us_down"].start + 1e-6, supply.STOP + 1)]), VDD)
    assert (slow["supply_fast_edges"], slow["supply_slow_edges"]) == (0, 1)


def test_no_zero_edge_count_without_a_live_reference_hit():
    figures = supply.step_figures(supply_table(hit=False), VDD)
    assert "supply_fast_edges" not in figures
    assert "supply_slow_edges" not in figures
    assert "supply_fast_charge_fc_per_mv" not in figures


def test_short_or_garbled_transient_raises():
    table = supply_table()
    short = {name: column[table["time"] < 30e-6] for name, column in table.items()}
    with pytest.raises(ValueError):
        supply.step_figures(short, VDD)
    table["input"][5000] = np.nan
    with pytest.raises(ValueError):
        supply.step_figures(table, VDD)


def ac_figures(**changes):
    figures = {"rest_out": 1e-7, "ac_points": 3}
    for index, frequency in enumerate(supply.FREQUENCIES):
        figures[f"frequency_{index}"] = frequency
        figures[f"transfer_{index}"] = 10.0 ** index
    figures.update(changes)
    return figures


def test_transfer_in_db():
    figures = supply.transfer_figures(ac_figures(), VDD)
    assert figures == pytest.approx({"supply_to_input_1mhz_db": 0.0, "supply_to_input_10mhz_db": 20.0,
                                     "supply_to_input_100mhz_db": 40.0})


def test_bad_ac_runs_raise():
    for changes in ({"ac_points": 2}, {"frequency_1": 20e6}, {"transfer_2": 0.0}, {"rest_out": VDD}):
        with pytest.raises(SpiceError):
            supply.transfer_figures(ac_figures(**changes), VDD)


def test_supply_source_returns_to_vdd():
    source = supply.supply_source(supply.STEPS)
    assert source.startswith("dc {vdd} ac 1 pwl(0 {vdd} ")
    assert "{vdd+0.002}" in source and "{vdd+0.01}" in source
    assert source.endswith("{vdd+0})")


def out_table(rises, stop=90e-9):
    time = np.linspace(0, stop, 9001)
    out = np.zeros_like(time)
    for rise in rises:
        out[(time >= rise) & (time < rise + 4e-9)] = VDD
    return {"time": time, "v(out)": out}


def test_arrivals_after_each_hit():
    starts = [start for _, start in baseline.TRAIN.hits]
    table = out_table([start + 0.9e-9 for start in starts[:3]] + [starts[3] + 0.95e-9])
    found = baseline.arrivals(table, baseline.TRAIN, VDD / 2)
    assert found[0] == pytest.approx(0.9e-9, abs=6e-12)
    assert found[3] - found[0] == pytest.approx(50e-12, abs=2e-12)


def test_missing_arrival_is_none():
    starts = [start for _, start in baseline.TRAIN.hits]
    found = baseline.arrivals(out_table([start + 0.9e-9 for start in starts[:3]]), baseline.TRAIN, VDD / 2)
    assert found[3] is None
    held_high = out_table([starts[0] + 0.9e-9])
    held_high["v(out)"][held_high["time"] > starts[1] - 1e-9] = VDD
    assert baseline.arrivals(held_high, baseline.TRAIN, VDD / 2)[1:] == [None, None, None]
