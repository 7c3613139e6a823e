import pathlib
import re

import pytest

from court.deck import Sequence, channel_netlist, hyst_levels
from court.ngspice import SpiceError
from court.procedure import FINE_SPAN, FINE_STEP, fine_grid, fine_paths, hysteresis_sequence, read_nodesets


class FakeCorner:
    name = "tt_1v20_27c"
    vdd = 1.2
    header = "header.spice"
    netlist = "cells.spice"


def table_of(deck, source):
    """The (index, value) pairs of a sequence source's pwl."""
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    numbers = [float(value) for value in re.search(r"pwl\(v\(step\), (.*)\)", line).group(1).split(",")]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_hysteresis_pins_follow_the_code_bits():
    assert hyst_levels(0, 1.2) == (0.0, 0.0)
    assert hyst_levels(1, 1.2) == (1.2, 0.0)
    assert hyst_levels(2, 1.2) == (0.0, 1.2)
    assert hyst_levels(3, 1.14) == (1.14, 1.14)


def test_sequence_holds_its_first_point_in_plain_sources_and_adds_the_moves():
    sequence = Sequence(code=131, current=(2e-7, 2e-7, 1e-6), hyst=(1, 2, 3))
    deck = channel_netlist(FakeCorner(), code=0, hyst_code=0, inj_enable=False, dc_aid=True, sequence=sequence)
    lines = deck.splitlines()
    assert "vcode code 0 131" in lines
    assert "vhyst0 hyst0_first 0 1.2" in lines and "vhyst1 hyst1_first 0 0" in lines
    assert "ihyst 0 xchan.sig dc 2e-07 ac 1" in lines
    assert table_of(deck, "bpush") == [(0, 0), (1, 0), (2, pytest.approx(8e-7))]
    assert table_of(deck, "bhyst0") == [(0, 0), (1, -1.2), (2, 0)]
    assert table_of(deck, "bhyst1") == [(0, 0), (1, 1.2), (2, 1.2)]
    assert sequence.sweep() == "dc vstep 0 2 1"


def test_plain_deck_keeps_its_fixed_sources():
    deck = channel_netlist(FakeCorner(), code=131, hyst_code=2, inj_enable=False)
    assert "vcode code 0 131" in deck
    assert "vhyst0 hyst0_drive 0 0" in deck and "vhyst1 hyst1_drive 0 {vdd}" in deck
    assert "vstep" not in deck and "ihyst 0 xchan.sig dc 0 ac 1" in deck.splitlines()


def test_lone_point_sequence_still_gives_pwl_pairs():
    deck = channel_netlist(FakeCorner(), code=0, hyst_code=0, inj_enable=False,
                           sequence=Sequence(code=128, current=(2e-7,), hyst=(3,)))
    assert table_of(deck, "bpush") == [(0, 0), (1, 0)]
    assert "ihyst 0 xchan.sig dc 2e-07 ac 1" in deck.splitlines()


@pytest.mark.parametrize("code, current, hyst", [
    (128, (0,), (0, 0)),
    (128, (0, 0), (0,)),
    (128, (), ()),
    (256, (0,), (0,)),
    (-1, (0,), (0,)),
])
def test_sequence_refuses_ragged_empty_or_off_dac_points(code, current, hyst):
    with pytest.raises(SpiceError):
        Sequence(code=code, current=current, hyst=hyst)


def test_fine_grid_spans_the_centre_on_the_fine_step():
    grid = fine_grid(1e-7, 20e3)
    assert len(grid) == round(2 * FINE_SPAN / FINE_STEP) + 1
    assert grid[0] == pytest.approx(1e-7 - FINE_SPAN / 20e3)
    assert grid[-1] == pytest.approx(1e-7 + FINE_SPAN / 20e3)
    assert grid[1] - grid[0] == pytest.approx(FINE_STEP / 20e3)


def test_hysteresis_sequence_walks_each_code_up_then_down():
    grid = [float(index) for index in range(11)]
    paths = {(3, "up"): [0, 5, 6], (3, "down"): [10, 5], (2, "up"): [0, 10], (2, "down"): [10, 9, 8]}
    sequence, parts = hysteresis_sequence((3, 2), grid, paths)
    assert list(parts) == [(3, "up"), (3, "down"), (2, "up"), (2, "down")]
    assert sequence.current == [0, 5, 6, 10, 5, 0, 10, 10, 9, 8]
    assert sequence.hyst == [3] * 5 + [2] * 5
    assert parts[(3, "down")] == (3, 5)
    assert sequence.code == 128


def coarse_outputs(switches):
    """out of a coarse pass that switches at the given place of each path."""
    def outputs(code, direction):
        place = switches[(code, direction)]
        low, high = (0.0, 1.2) if direction == "up" else (1.2, 0.0)
        return [low] * place + [high] * (3 - place)
    return outputs


def test_fine_paths_fill_the_cell_where_each_sweep_switched():
    upward = [0, 5, 10]
    coarse = {(1, "up"): upward, (1, "down"): upward[::-1]}
    # up switches between points 5 and 10, down between 5 and 0
    paths = fine_paths((1,), coarse, coarse_outputs({(1, "up"): 2, (1, "down"): 2}), 0.6, 10)
    assert paths[(1, "up")] == [0, 5, 6, 7, 8, 9, 10]
    assert paths[(1, "down")] == [10, 5, 4, 3, 2, 1, 0]
    # switched in the first cell of each direction
    paths = fine_paths((1,), coarse, coarse_outputs({(1, "up"): 1, (1, "down"): 1}), 0.6, 10)
    assert paths[(1, "up")] == [0, 1, 2, 3, 4, 5]
    assert paths[(1, "down")] == [10, 9, 8, 7, 6, 5]


@pytest.mark.parametrize("place", [0, 3])
def test_fine_paths_refuse_a_sweep_that_starts_switched_or_never_switches(place):
    upward = [0, 5, 10]
    coarse = {(1, "up"): upward, (1, "down"): upward[::-1]}
    with pytest.raises(SpiceError):
        fine_paths((1,), coarse, coarse_outputs({(1, "up"): place, (1, "down"): 2}), 0.6, 10)
    with pytest.raises(SpiceError):
        fine_paths((1,), coarse, coarse_outputs({(1, "up"): 2, (1, "down"): place}), 0.6, 10)


# nodesets from a table of every vector

CASES = pathlib.Path(__file__).parent / "cases"


def test_nodesets_take_the_channel_nodes_of_the_asked_row():
    first = read_nodesets(CASES / "node_table.txt").splitlines()
    assert first == [".nodeset v(code)=128", ".nodeset v(xchan.sig)=0.8002", ".nodeset v(xchan.thr)=0.8",
                     ".nodeset v(xchan.xdac.t1)=0.4", ".nodeset v(xchan.xdisc.gp)=0.61", ".nodeset v(out)=1.2"]
    second = read_nodesets(CASES / "node_table.txt", row=1).splitlines()
    assert second[1] == ".nodeset v(xchan.sig)=0.8102"


def test_nodesets_refuse_a_missing_short_or_garbled_table(tmp_path):
    with pytest.raises(SpiceError):
        read_nodesets(tmp_path / "none.txt")
    with pytest.raises(SpiceError):
        read_nodesets(CASES / "node_table.txt", row=2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" i-sweep xchan.sig\n 0.0 oops\n")
    with pytest.raises(SpiceError):
        read_nodesets(garbled)
    currents_only = tmp_path / "currents_only.txt"
    currents_only.write_text(" i-sweep vsupply#branch\n 0.0 1e-3\n")
    with pytest.raises(SpiceError):
        read_nodesets(currents_only)
