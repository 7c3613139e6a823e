"""Baseline after earlier hits: arrival of a hit that follows others, against the same hit alone."""

import sys
from dataclasses import dataclass

from court import ngspice
from court.deck import channel_netlist, control
from court.measure import arrival

# Each figure is a difference of two arrivals at the same step, and 10, 20 and 40 ps steps
# moved no arrival by more than 1.3 ps, so 20 ps serves and halves the run.
MAX_STEP = 40e-12
ARRIVAL_WINDOW = 6e-9


@dataclass
class Sequence:
    name: str
    hits: tuple


# Each sequence starts from rest in its own transient, because the coupling's undershoot
# after any earlier hit would move the reference it holds.
LONE = Sequence("baseline_lone", ((6e-15, 2e-9),))
AFTER_LARGE = Sequence("baseline_after_large", ((60e-15, 2e-9), (6e-15, 52e-9)))
TRAIN = Sequence("baseline_train", ((10e-15, 2e-9), (10e-15, 27e-9), (10e-15, 52e-9), (10e-15, 77e-9)))


def transient(corner, point, sequence):
    """out of one hit sequence, to a few ns past the last hit's arrival window."""
    stop = sequence.hits[-1][1] + ARRIVAL_WINDOW
    deck = channel_netlist(corner, code=point.threshold_code, hyst_code=point.hyst_code, inj_enable=False,
                           hits=sequence.hits)
    body = f"""
save v(out)
tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}
wrdata {sequence.name}.txt v(out)
let points = length(time)
echo "transient_points = $&points"
"""
    ngspice.run(deck + control(body), corner.folder, sequence.name, required=("transient_points",))
    table = ngspice.read_table(corner.folder / f"{sequence.name}.txt", ["time", "v(out)"])
    if table["time"][-1] < stop * (1 - 1e-6):
        raise ngspice.SpiceError(f"the {sequence.name} transient ended at {table['time'][-1]:g} s")
    return table


def arrivals(table, sequence, level):
    """Time of arrival of each hit after its start; None where out does not rise cleanly."""
    found = []
    for charge, start in sequence.hits:
        try:
            found.append(arrival(table["time"], table["v(out)"], level, start, start + ARRIVAL_WINDOW) - start)
        except ValueError as error:
            print(f"{sequence.name}: no arrival for the {charge * 1e15:g} fC hit at {start * 1e9:g} ns: {error}",
                  file=sys.stderr)
            found.append(None)
    return found


def baseline_cases(corner, point):
    """Figures of the two baseline cases at the operating threshold and hysteresis code."""
    level = corner.vdd / 2
    lone, = arrivals(transient(corner, point, LONE), LONE, level)
    _, after_large = arrivals(transient(corner, point, AFTER_LARGE), AFTER_LARGE, level)
    train = arrivals(transient(corner, point, TRAIN), TRAIN, level)

    result = {}
    for name, value in (("baseline_toa_6fc_lone_ns", lone), ("baseline_toa_6fc_after_60fc_ns", after_large),
                        ("baseline_toa_10fc_first_ns", train[0]), ("baseline_toa_10fc_fourth_ns", train[-1])):
        if value is not None:
            result[name] = value * 1e9
    for name, late, early in (("baseline_after_60fc_ps", after_large, lone),
                              ("baseline_train_ps", train[-1], train[0])):
        if late is None or early is None:
            print(f"{name} not measured: an arrival is missing", file=sys.stderr)
        else:
            result[name] = abs(late - early) * 1e12
    return result

