"""Supply bench: steps on the channel's vdd pin, the transfer from vdd to the discriminator
input, and the drift of the corrected hit time, at the operating codes of the table."""

import sys
from dataclasses import dataclass

import numpy as np

from court import drift, ngspice
from court.codes import point_at
from court.deck import SIG, THR, Corner, channel_netlist, control
from court.measure import charge_per_step, edge_count, excursion, rest_level

HIT_CHARGE = 10e-15
HIT_START = 20e-9
HIT_REST = (5e-9, 18e-9)
HIT_WINDOW = 40e-9
REST_SPAN = 100e-9
SETTLE = 50e-9
# The truncation error control takes the steps that the edges need, and a 5 ns cap gave the
# same excursions and edge counts to 0.1 uV at tt
MAX_STEP = 50e-9
FREQUENCIES = (1e6, 10e6, 100e6)


@dataclass
class Step:
    name: str
    case: str
    start: float
    edge: float
    size: float


# The 10 mV steps are 10 us apart from the end of one edge to the start of the next, so
# the slow tails of the coupling and of the threshold filter end inside their own window.
STEPS = (
    Step("fast_up", "fast", 2e-6, 1e-9, 2e-3),
    Step("fast_down", "fast", 7e-6, 1e-9, -2e-3),
    Step("slow_100ns_up", "slow", 12e-6, 100e-9, 10e-3),
    Step("slow_100ns_down", "slow", 22e-6, 100e-9, -10e-3),
    Step("slow_1us_up", "slow", 32e-6, 1e-6, 10e-3),
    Step("slow_1us_down", "slow", 43e-6, 1e-6, -10e-3),
)
STOP = 54e-6


def supply_source(steps):
    """vsupply at vdd for .op and .ac, with an AC unit, and the steps as a PWL for the transient."""
    level = 0.0
    points = ["0 {vdd}"]
    for step in steps:
        points.append(f"{step.start:.9g} {{vdd{level:+.6g}}}")
        level += step.size
        points.append(f"{step.start + step.edge:.9g} {{vdd{level:+.6g}}}")
    return "dc {vdd} ac 1 pwl(" + " ".join(points) + ")"


def session(steps, stop):
    # The bench's ihyst carries an AC unit for the procedure's gain run, and .ac drives
    # every AC source at once, so it is zeroed to leave vdd the only input.
    body = f"""
save v(out) v({SIG}) v({THR})
alter @ihyst[acmag] = 0
op
echo "rest_out = $&v(out)"
ac dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}
let transfer = abs(v({SIG}) - v({THR}))
let points = length(transfer)
echo "ac_points = $&points"
"""
    for index in range(len(FREQUENCIES)):
        body += f"let transfer_{index} = transfer[{index}]\nlet frequency_{index} = real(frequency[{index}])\n"
        body += f'echo "transfer_{index} = $&transfer_{index}"\necho "frequency_{index} = $&frequency_{index}"\n'
    body += f"""
tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}
let input = v({SIG}) - v({THR})
wrdata supply.txt v(out) input
let points = length(time)
echo "transient_points = $&points"
"""
    return control(body)


def simulate(corner, point):
    deck = channel_netlist(corner, code=point.threshold_code, hyst_code=point.hyst_code, inj_enable=False,
                           hits=((HIT_CHARGE, HIT_START),), supply=supply_source(STEPS))
    required = ["rest_out", "ac_points", "transient_points"]
    required += [f"{kind}_{index}" for index in range(len(FREQUENCIES)) for kind in ("transfer", "frequency")]
    figures = ngspice.run(deck + session(STEPS, STOP), corner.folder, "supply", required=required)
    table = ngspice.read_table(corner.folder / "supply.txt", ["time", "v(out)", "input"])
    return figures, table


def transfer_figures(figures, vdd):
    """|sig - thr| / |vdd| at each frequency, in dB."""
    if figures["ac_points"] != len(FREQUENCIES):
        raise ngspice.SpiceError(f"the .ac run gave {figures['ac_points']:g} points, not {len(FREQUENCIES)}")
    if not figures["rest_out"] < vdd / 2:
        raise ngspice.SpiceError(f"out rests at {figures['rest_out']:g} V at the operating point, not low")
    result = {}
    for index, frequency in enumerate(FREQUENCIES):
        if not np.isclose(figures[f"frequency_{index}"], frequency, rtol=1e-6):
            raise ngspice.SpiceError(f"the .ac point {index} is at {figures[f'frequency_{index}']:g} Hz")
        gain = figures[f"transfer_{index}"]
        if not gain > 0:
            raise ngspice.SpiceError(f"no transfer from vdd to sig - thr at {frequency:g} Hz")
        result[f"supply_to_input_{frequency / 1e6:g}mhz_db"] = 20 * np.log10(gain)
    return result


def step_figures(table, vdd):
    time = table["time"]
    out = table["v(out)"]
    signal = table["input"]
    level = vdd / 2
    result = {}

    # reference hit
    hit_rest = rest_level(time, signal, *HIT_REST)
    hit_peak = excursion(time, signal, hit_rest, HIT_START, HIT_START + HIT_WINDOW)
    hit_edges = edge_count(time, out, level, 0.0, STEPS[0].start)
    result["supply_hit_peak_mv"] = hit_peak * 1e3
    result["supply_hit_edges"] = hit_edges

    # each step against the input's level just before it
    stops = [step.start for step in STEPS[1:]] + [time[-1]]
    worst = {"fast": 0.0, "slow": 0.0}
    for step, stop in zip(STEPS, stops):
        rest = rest_level(time, signal, step.start - REST_SPAN, step.start)
        start = step.start if step.case == "fast" else step.start + SETTLE
        moved = excursion(time, signal, rest, start, stop)
        result[f"supply_{step.name}_mv"] = abs(moved) * 1e3
        worst[step.case] = max(worst[step.case], abs(moved))
    result["supply_fast_excursion_mv"] = worst["fast"] * 1e3
    result["supply_slow_excursion_mv"] = worst["slow"] * 1e3

    # edges of each case, from its first step to the next case or the end
    for case in ("fast", "slow"):
        first = min(step.start for step in STEPS if step.case == case)
        later = [step.start for step in STEPS if step.start > first and step.case != case]
        result[f"supply_{case}_edges"] = edge_count(time, out, level, first, min(later, default=time[-1]))

    # a count of zero, and the charge scale, mean something only when the reference hit fired once
    if hit_edges != 2:
        for case in ("fast", "slow"):
            del result[f"supply_{case}_edges"]
        print(f"supply edge counts and charge not printed: the 10 fC reference hit gave {hit_edges} edges, not 2",
              file=sys.stderr)
        return result
    try:
        charge = charge_per_step(worst["fast"], hit_peak, HIT_CHARGE * 1e15, abs(STEPS[0].size) * 1e3)
        result["supply_fast_charge_fc_per_mv"] = charge
    except ValueError as error:
        print(f"supply_fast_charge_fc_per_mv not measured: {error}", file=sys.stderr)
    return result


def supply_cases(corner, point):
    """Figures of the supply steps and the .ac transfer, at the operating threshold and hysteresis code."""
    figures, table = simulate(corner, point)
    if table["time"][-1] < STOP * (1 - 1e-6):
        raise ngspice.SpiceError(f"the supply transient ended at {table['time'][-1]:g} s")
    result = transfer_figures(figures, corner.vdd)
    result.update(step_figures(table, corner.vdd))
    return result


def main():
    corner = Corner()
    point = point_at(corner)
    figures = {"threshold_code": point.threshold_code, "hyst_code": point.hyst_code}
    figures.update(supply_cases(corner, point))
    figures.update(drift.drift_figures(corner, point))
    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
