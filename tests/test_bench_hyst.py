import pytest

from benchrun import run_bench

NORMAL = dict(hyst_base="0.3m", hyst_step0="1m", hyst_step1="2m", hyst_offset="0.5m", hyst_polarity=1,
              hyst_lag="10p")


def sweep(folder, **changes):
    return run_bench("hyst", "standin_hyst", folder, **dict(NORMAL, **changes))


@pytest.mark.parametrize("changes, widths", [
    ({}, (0.3, 1.3, 2.3, 3.3)),
    (dict(hyst_base="0.6m", hyst_step0="2m", hyst_step1="4m", hyst_offset="-0.5m"), (0.6, 2.6, 4.6, 6.6)),
    (dict(hyst_base="3.3m", hyst_step0="-1m", hyst_step1="-2m"), (3.3, 2.3, 1.3, 0.3)),
], ids=["known", "doubled", "falling"])
def test_widths_at_four_codes(tmp_path, changes, widths):
    figures = sweep(tmp_path, **changes).clean("low_mv", "high_mv")
    for code, width in enumerate(widths):
        assert figures[f"code{code}_mv"] == pytest.approx(width, abs=0.05)
    assert figures["low_mv"] == pytest.approx(widths[0], abs=0.05)
    assert figures["high_mv"] == pytest.approx(widths[3], abs=0.05)


def test_inverted_output_fails_both_rows(tmp_path):
    run = sweep(tmp_path, hyst_polarity=-1)
    assert run.fails("low_mv") and run.fails("high_mv")


def test_missing_edges_at_top_code_fail_high_row(tmp_path):
    # codes 2 and 3 are wider than the 80 mV triangle
    run = sweep(tmp_path, hyst_step1="90m")
    assert run.figures["low_mv"] == pytest.approx(0.3, abs=0.05)
    assert run.figures["high_mv"] == 0
    assert run.fails("high_mv")


def test_edges_beyond_slow_spans_fail_every_row(tmp_path):
    # out follows the decision 2 us late, after the triangle has left the slow span
    run = sweep(tmp_path, hyst_lag="2u")
    assert "slow span" in run.log
    assert run.fails("low_mv") and run.fails("high_mv") and run.fails("offset_abs_mv")


@pytest.mark.parametrize("offset", [39.6, -39.6])
def test_trips_next_to_triangle_ends(tmp_path, offset):
    # the slow spans of both trips are cut at the end of the triangle
    run = sweep(tmp_path, hyst_step0="0", hyst_step1="0", hyst_offset=f"{offset}m")
    figures = run.clean("low_mv", "high_mv", "offset_mv")
    assert figures["low_mv"] == pytest.approx(0.3, abs=0.05)
    assert figures["high_mv"] == pytest.approx(0.3, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(offset, abs=0.05)
    assert run.fails("offset_abs_mv")


def test_no_edge_at_all_fails_every_row(tmp_path):
    run = sweep(tmp_path, hyst_offset="50m")
    assert run.fails("low_mv") and run.fails("high_mv") and run.fails("offset_abs_mv")


@pytest.mark.parametrize("offset", [3.0, -3.0, 12.0, -0.4])
def test_offset_is_centre_of_code0_trips(tmp_path, offset):
    # a wide code 0 shows that the centre, not one trip, is taken
    run = sweep(tmp_path, hyst_base="2m", hyst_offset=f"{offset}m")
    figures = run.clean("offset_mv", "offset_abs_mv")
    assert figures["offset_mv"] == pytest.approx(offset, abs=0.05)
    assert figures["offset_abs_mv"] == pytest.approx(abs(offset), abs=0.05)


def test_offset_reads_at_code0_alone(tmp_path):
    # codes 1 to 3 centred elsewhere would move a wrong reading
    run = sweep(tmp_path, hyst_offset="-5m", hyst_step0="6m", hyst_step1="12m")
    assert run.clean("offset_mv")["offset_mv"] == pytest.approx(-5.0, abs=0.05)


def test_offset_beyond_row_fails(tmp_path):
    run = sweep(tmp_path, hyst_offset="33m")
    assert run.clean("offset_abs_mv")["offset_abs_mv"] == pytest.approx(33.0, abs=0.05)
    assert run.fails("offset_abs_mv")


def test_offset_with_missing_code0_edge_fails(tmp_path):
    # the falling trip at code 0 lies below the triangle
    run = sweep(tmp_path, hyst_base="30m", hyst_offset="-30m")
    assert run.fails("offset_abs_mv") and run.fails("low_mv")


@pytest.mark.parametrize("changes, rising, smallest", [
    ({}, 1, 1.0),
    (dict(hyst_step0="0.1m"), 0, 0.1),
    (dict(hyst_base="0.3m", hyst_step0="1m", hyst_step1="1.05m"), 0, 0.05),
    (dict(hyst_base="3.3m", hyst_step0="-1m", hyst_step1="-2m"), 0, -1.0),
], ids=["rising", "small_first_step", "small_middle_step", "falling"])
def test_rising_codes_and_smallest_step(tmp_path, changes, rising, smallest):
    run = sweep(tmp_path, **changes)
    figures = run.clean("hyst_rising", "min_step_mv")
    assert figures["hyst_rising"] == rising
    assert figures["min_step_mv"] == pytest.approx(smallest, abs=0.05)
    assert run.fails("hyst_rising") == (rising == 0)


def test_missing_code_is_not_rising(tmp_path):
    # codes 2 and 3 are wider than the triangle and read 1000 mV
    run = sweep(tmp_path, hyst_step1="90m")
    assert run.figures["hyst_rising"] == 0
    assert run.fails("hyst_rising")
