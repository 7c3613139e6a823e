"""Move of the corrected 10 fC hit time with the supply and the temperature.

The correction and the codes stay as calibrated at the corner: the walk slope comes from
8 and 12 fC hits at the corner itself, and the codes are the operating codes of the table.
"""

import os

from court import ngspice
from court.corrected import hit_edges, walk_slope
from court.deck import channel_netlist, control

CHARGE = 10e-15
START = 3e-9
NOMINAL_HITS = ((CHARGE, START), (8e-15, 23e-9), (12e-15, 43e-9))
NOMINAL_STOP = 58e-9
SHORT_STOP = 18e-9
# Each figure is a difference of edges at one step, so 20 ps serves
STEP = 40e-12
SUPPLY_MOVE = 10e-3
TEMPERATURE_MOVE = 5.0


def session(corner, name, codes, supplies=(0.0,), temperature=None, hits=((CHARGE, START),), stop=SHORT_STOP):
    """One session of transients, one for each supply offset; the output of each in NAME_K.txt."""
    deck = channel_netlist(corner, code=codes[0], hyst_code=codes[1], inj_enable=False, hits=hits)
    if temperature is not None:
        # a later .temp overrides the one of the run's header
        deck += f".temp {temperature:g}\n"
    body = "save v(out)\n"
    for index, offset in enumerate(supplies):
        body += f"alter vsupply dc = {corner.vdd + offset:.6f}\n"
        body += f"tran {STEP:g} {stop if index == 0 else SHORT_STOP:g} 0 {STEP:g}\n"
        body += f"wrdata {name}_{index}.txt v(out)\n"
    body += f'echo "{name}_done = 1"\n'
    ngspice.run(deck + control(body), corner.folder, name, required=(f"{name}_done",))
    level = corner.vdd / 2
    edges = []
    for index in range(len(supplies)):
        table = ngspice.read_table(corner.folder / f"{name}_{index}.txt", ["time", "v(out)"])
        found = hit_edges(table["time"], table["v(out)"], level, hits if index == 0 else hits[:1])
        edges.append(found)
    return edges


def corrected_move(low, high, slope, span):
    """Move of TOA - f' TOT from the low case to the high one over span, as a magnitude."""
    (toa_low, tot_low), (toa_high, tot_high) = low, high
    return abs((toa_high - slope * tot_high) - (toa_low - slope * tot_low)) / span


def drift_figures(corner, point):
    """Figures of the corrected time's move at the point's codes."""
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise ngspice.SpiceError(f"no usable SIGNOFF_TEMP: {error}") from error
    codes = (point.threshold_code, point.hyst_code)
    try:
        nominal, high, low = session(corner, "drift_supply", codes, (0.0, SUPPLY_MOVE, -SUPPLY_MOVE),
                                     hits=NOMINAL_HITS, stop=NOMINAL_STOP)
        (hot,) = session(corner, "drift_hot", codes, temperature=temperature + TEMPERATURE_MOVE)
        (cold,) = session(corner, "drift_cold", codes, temperature=temperature - TEMPERATURE_MOVE)
        slope = walk_slope(nominal[1], nominal[2])
    except ValueError as error:
        raise ngspice.SpiceError(f"drift: {error}") from error

    ten = nominal[0]
    span_mv = 2 * SUPPLY_MOVE * 1e3
    span_k = 2 * TEMPERATURE_MOVE
    return {
        "drift_walk_slope": slope,
        "drift_toa_ns": ten[0] * 1e9,
        "drift_tot_ns": ten[1] * 1e9,
        "toa_per_mv_ps": (high[0][0] - low[0][0]) / span_mv * 1e12,
        "tot_per_mv_ps": (high[0][1] - low[0][1]) / span_mv * 1e12,
        "toa_per_k_ps": (hot[0][0] - cold[0][0]) / span_k * 1e12,
        "tot_per_k_ps": (hot[0][1] - cold[0][1]) / span_k * 1e12,
        "corrected_per_mv_ps": corrected_move(low[0], high[0], slope, span_mv) * 1e12,
        "corrected_per_k_ps": corrected_move(cold[0], hot[0], slope, span_k) * 1e12,
    }
