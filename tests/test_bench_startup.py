import pytest

from benchrun import run_bench

QUIET = dict(delay_fast_us=4, delay_slow_us=9, delay_zero_us=3, dropout_start_us=1e4, dropout_end_us=1e4,
             current="10u")


def start(folder, **changes):
    return run_bench("startup", "standin_startup", folder, **dict(QUIET, **changes))


def ramp_settle(run):
    figures = run.clean("settle_fast_us", "settle_slow_us")
    return figures["settle_fast_us"], figures["settle_slow_us"]


@pytest.mark.parametrize("fast, slow", [(4, 9), (9, 4)])
def test_worse_ramp_sets_settle_time(tmp_path, fast, slow):
    run = start(tmp_path, delay_fast_us=fast, delay_slow_us=slow)
    figures = run.clean("settle_us")
    assert ramp_settle(run) == pytest.approx((fast, slow), abs=0.1)
    assert figures["settle_us"] == pytest.approx(9, abs=0.1)


@pytest.mark.parametrize("zero", [6, 12])
def test_release_from_zero_state_counts_from_release(tmp_path, zero):
    # the clamps let go at 1 us, so a start 12 us after t = 0 settles 11 us after release
    run = start(tmp_path, delay_zero_us=zero)
    figures = run.clean("settle_zero_us", "settle_us")
    assert figures["settle_zero_us"] == pytest.approx(zero - 1, abs=0.1)
    assert figures["settle_us"] == pytest.approx(max(zero - 1, 9), abs=0.1)


def test_core_that_stays_in_zero_state_fails(tmp_path):
    run = start(tmp_path, delay_zero_us=1e3)
    assert run.clean("settle_zero_us")["settle_zero_us"] == pytest.approx(1000)
    assert run.fails("settle_us")


def test_last_exit_from_band_counts(tmp_path):
    # in band at 2 us, out again from 6 to 8 us
    run = start(tmp_path, delay_fast_us=2, delay_slow_us=2, dropout_start_us=6, dropout_end_us=8)
    assert run.clean("settle_us")["settle_us"] == pytest.approx(8, abs=0.1)


def test_late_start_reads_and_fails(tmp_path):
    run = start(tmp_path, delay_fast_us=3, delay_slow_us=25)
    assert run.clean("settle_us")["settle_us"] == pytest.approx(25, abs=0.1)
    assert run.fails("settle_us")


@pytest.mark.parametrize("changes", [
    dict(delay_fast_us=1e3, delay_slow_us=1e3),
    dict(delay_fast_us=1e3),
    dict(current=0),
    dict(current="3u"),
], ids=["never", "never_on_fast_ramp", "dead", "weak"])
def test_bias_that_does_not_start_fails(tmp_path, changes):
    assert start(tmp_path, **changes).fails("settle_us")
