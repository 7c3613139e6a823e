"""Operating threshold of the channel: offset, noise, hysteresis code and threshold code.

Each step is an ngspice session on the same netlist and seed, so a mismatch sample stays
the same from step to step. Every DC analysis starts from a cold operating point, which
takes seconds on the whole channel, so the directional sweeps of a step run as one
sequence (court.deck.Sequence) and pay for it once. A current swept into sig (through Rb
and the bench's DC aid beside it) first locates the code 0 trip coarsely, then the
hysteresis codes are swept finely around it, lowest code first, and the code sweeps of
the trim run over a few codes on either side of the code that those sweeps predict.
"""

import math
import pathlib
import sys
from dataclasses import dataclass, field

import numpy as np

from court import ngspice
from court.deck import GAIN_OUT_MINUS, GAIN_OUT_PLUS, SIG, THR, Sequence, channel_netlist, control
from court.noise import integrated_rms
from court.threshold import (MIN_HYST_SIGMAS, hysteresis, operating_hysteresis_code, state_change, threshold_code,
                             trip_point)

CENTRE_CODE = 128
LSB_CODES = (64, 192)
# the narrow span holds the trip unless the offset is large, and lies on the wide span's grid
COARSE_SPANS = (16e-3, 48e-3)
COARSE_STEP = 0.4e-3
FINE_SPAN = 8e-3
FINE_STEP = 0.1e-3
# the coarse pass of the hysteresis sweeps takes every fifth fine point (0.5 mV)
COARSE_STRIDE = 5
# The predicted code has been within one of the trip at every corner. The wider margin is
# tried when the narrow sweep does not hold the change of state.
CODE_MARGINS = (2, 6)
# The downward code sweep pulls sig this far below the falling trip, plus twice the
# hysteresis, before each code, and walks back in RESET_STEPS steps.
RESET_BELOW = 10e-3
RESET_STEPS = 8
NOISE_BAND = (1e3, 10e9)
NOISE_BACKOFF = 3e-3
# about 20 mV through the DC aid beside the coupling resistor
PUSH = 1e-6
# about 10 mV through the coupling resistor alone
PLAIN_PUSH = 2e-9


def read_nodesets(path, row=0):
    """.nodeset lines for every node voltage of one row of a wrdata table of all vectors.

    The .noise sessions run on the sparse solver, whose cold operating point took over
    1,800 iterations (100 s) at ss_1v14_m30c. Started from the nodes of a solved point
    nearby it takes about ten, even at another DAC code, since a nodeset only starts the
    solution. Set on the channel's nodes alone it still needed gmin stepping. Branch
    currents and device-internal nodes (names with #) are left out.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ngspice.SpiceError(f"no node table {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            values = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ngspice.SpiceError(f"node table {path} is garbled: {error}") from error
    if values.shape[0] <= row or values.shape[1] != len(names):
        raise ngspice.SpiceError(f"node table {path} has no row {row} of {len(names)} values")
    lines = [f".nodeset v({name})={value:.10g}" for name, value in zip(names, values[row])
             if "#" not in name and not name.endswith("-sweep")]
    if not lines:
        raise ngspice.SpiceError(f"node table {path} holds no node voltage")
    return "\n".join(lines) + "\n"


@dataclass
class OperatingPoint:
    lsb_mv: float
    offset_code: int | None
    offset_mv: float | None
    gain: float
    gain_noise_mv: float
    sigma_mv: float
    noise_current: float
    hysteresis_mv: dict = field(default_factory=dict)
    hyst_code: int = 0
    last_low_code: int = 0
    threshold_code: int = 0
    rsig_ohm: float = 0.0
    nodesets: str = ""
    output_trips_mv: tuple = (0.0, 0.0)


def hyst_commands(code, vdd):
    return f"alter vhyst0 dc = {vdd if code & 1 else 0}\nalter vhyst1 dc = {vdd if code & 2 else 0}\n"


def noise_analysis(name):
    """.noise at the gain-stage output over the noise band, its spectrum written to NAME.txt."""
    low, high = NOISE_BAND
    return f"""
noise v({GAIN_OUT_PLUS}, {GAIN_OUT_MINUS}) ihyst dec 50 {low:g} {high:g}
setplot noise1
wrdata {name}.txt onoise_spectrum
setplot noise2
print onoise_total
"""


def read_noise(folder, name):
    spectrum = ngspice.read_table(folder / f"{name}.txt", ["frequency", "onoise_spectrum"])
    total = integrated_rms(spectrum["frequency"], spectrum["onoise_spectrum"], *NOISE_BAND)
    # a .noise of a node that the netlist lacks reads zero rather than failing
    if not total > 0:
        raise ngspice.SpiceError(f"the .noise of {name} integrates to {total:g} V")
    return total


def gain_stage_noise(corner, folder, name, current, sensor_pf=3.0, code=CENTRE_CODE, hyst_code=0, nodesets=""):
    """Total noise at the gain-stage output in volts rms, from its own session on the sparse solver.

    With the comparator on its trip the operating point of .noise may not converge, so
    the caller holds sig away from it with the current into sig. nodesets start that
    operating point from a solved one nearby.
    """
    deck = channel_netlist(corner, code=code, hyst_code=hyst_code, inj_enable=False, sensor_pf=sensor_pf, klu=False)
    deck += nodesets
    body = f"alter ihyst dc = {current:.6e}\n" + noise_analysis(name)
    ngspice.run(deck + control(body), folder, name, required=("onoise_total",))
    return read_noise(folder, name)


def sweep_commands(name, start, stop, step):
    return f"dc ihyst {start:.6e} {stop:.6e} {step:.6e}\nwrdata {name}.txt v(out) v({SIG}) v({THR})\n"


def read_sweep(folder, name):
    table = ngspice.read_table(folder / f"{name}.txt", ["i-sweep", "v(out)", f"v({SIG})", f"v({THR})"])
    table["input"] = table[f"v({SIG})"] - table[f"v({THR})"]
    return table


def run_sequence(corner, folder, name, sequence, saved, after="", required=()):
    """One .dc over a sequence, its saved nodes written to NAME.txt against the index."""
    deck = channel_netlist(corner, code=sequence.code, hyst_code=0, inj_enable=False, dc_aid=True, sequence=sequence)
    names = " ".join(saved)
    body = f"save {names}\n{sequence.sweep()}\nwrdata {name}.txt {names}\n"
    body += after + f'echo "{name}_done = 1"\n'
    figures = ngspice.run(deck + control(body), folder, name, required=(f"{name}_done",) + tuple(required))
    table = ngspice.read_table(folder / f"{name}.txt", ["v-sweep"] + list(saved))
    if len(table["v-sweep"]) != len(sequence):
        raise ngspice.SpiceError(f"the {name} sequence gave {len(table['v-sweep'])} points, not {len(sequence)}")
    return figures, table


def levels(corner, folder):
    """Resting sig - thr at the centre code, the DAC step and sig - thr per ampere into sig (DC aid).

    The two end codes each take an operating point of their own, and the centre code a
    .dc of the current into sig from rest to PUSH.
    """
    low, high = LSB_CODES
    deck = channel_netlist(corner, code=low, hyst_code=0, inj_enable=False, dc_aid=True)
    body = f"""
save v({SIG}) v({THR})
op
echo "thr_low = $&v({THR})"
alter vcode dc = {high}
op
echo "thr_high = $&v({THR})"
alter vcode dc = {CENTRE_CODE}
save all
dc ihyst 0 {PUSH:g} {PUSH:g}
wrdata locate.txt v({SIG}) v({THR})
wrdata locate_nodes.txt all
echo "locate_done = 1"
"""
    figures = ngspice.run(deck + control(body), folder, "locate", required=("thr_low", "thr_high", "locate_done"))
    table = ngspice.read_table(folder / "locate.txt", ["i-sweep", f"v({SIG})", f"v({THR})"])
    if len(table["i-sweep"]) != 2:
        raise ngspice.SpiceError(f"the push gave {len(table['i-sweep'])} points, not 2")
    rest, pushed = table[f"v({SIG})"] - table[f"v({THR})"]
    # thr follows part of the push through the string's centre, so the sweeps are scaled on sig - thr
    rsig = (pushed - rest) / PUSH
    if not rsig > 1e3:
        raise ngspice.SpiceError(f"sig - thr moves {rsig:g} V/A with the current into sig, not as through a bias resistor")
    lsb = (figures["thr_high"] - figures["thr_low"]) / (high - low)
    if not lsb > 0:
        raise ngspice.SpiceError(f"DAC step {lsb:g} V is not positive")
    return float(rest), rsig, lsb, read_nodesets(folder / "locate_nodes.txt")


def locate(corner, folder):
    """DAC step, sig's resistance to its baseline, a coarse trip at the centre code and nodesets at rest."""
    rest, rsig, lsb, nodesets = levels(corner, folder)

    level = corner.vdd / 2
    for span in COARSE_SPANS:
        current = span / rsig
        deck = channel_netlist(corner, code=CENTRE_CODE, hyst_code=0, inj_enable=False, dc_aid=True)
        body = f"save v(out) v({SIG}) v({THR})\n" + sweep_commands("coarse", -current, current, COARSE_STEP / rsig)
        body += 'echo "coarse_done = 1"\n'
        ngspice.run(deck + control(body), folder, "coarse", required=("coarse_done",))
        coarse = read_sweep(folder, "coarse")
        if coarse["v(out)"][0] < level and np.any(coarse["v(out)"] > level):
            break
    trip_current = trip_point(coarse["i-sweep"], coarse["v(out)"], level, rising_out=True)
    trip = trip_point(coarse["input"], coarse["v(out)"], level, rising_out=True)
    return rest, rsig, lsb, trip_current, trip, nodesets


def plain_resistance(corner, folder, nodesets):
    """sig - thr per ampere into sig without the DC aid, for the .noise sessions.

    The run starts from the nodes of the locate sweep on the sparse solver, which takes
    nodesets where KLU does not. Its cold operating point failed at ss_1v14_m30c and fell
    back to a transient one, which left thr near 0.25 V behind its 4.8 MOhm filter.
    """
    deck = channel_netlist(corner, code=CENTRE_CODE, hyst_code=0, inj_enable=False, klu=False) + nodesets
    body = f"""
save v({SIG}) v({THR})
dc ihyst 0 {PLAIN_PUSH:g} {PLAIN_PUSH:g}
let moved = (v({SIG})[1] - v({THR})[1]) - (v({SIG})[0] - v({THR})[0])
let plain_ohm = moved / {PLAIN_PUSH:g}
echo "plain_ohm = $&plain_ohm"
"""
    resistance = ngspice.run(deck + control(body), folder, "plain", required=("plain_ohm",))["plain_ohm"]
    if not resistance > 1e5:
        raise ngspice.SpiceError(f"sig - thr moves {resistance:g} V/A without the DC aid, not as through Rb")
    return resistance


def fine_grid(centre_current, rsig):
    """Currents of the fine sweep over FINE_SPAN either side of the centre, upwards."""
    count = int(round(2 * FINE_SPAN / FINE_STEP))
    return [centre_current + (index * FINE_STEP - FINE_SPAN) / rsig for index in range(count + 1)]


def hysteresis_sequence(codes, grid, paths):
    """The given grid points of each code, upward path then downward path, each code's pins set at the low end.

    paths maps (code, "up") and (code, "down") to indices into grid; parts gives each
    path's slice of the sequence.
    """
    current, hyst, parts = [], [], {}
    for code in codes:
        for direction in ("up", "down"):
            indices = paths[(code, direction)]
            parts[(code, direction)] = (len(current), len(current) + len(indices))
            current += [grid[index] for index in indices]
            hyst += [code] * len(indices)
    return Sequence(code=CENTRE_CODE, current=current, hyst=hyst), parts


def switch_index(out, level, rising):
    """Index of the first point at which out has switched, in a sweep that starts in the other state."""
    out = np.asarray(out, dtype=float)
    switched = out > level if rising else out < level
    if switched[0]:
        raise ngspice.SpiceError("the sweep starts in the state that it looks for")
    found = np.nonzero(switched)[0]
    if found.size == 0:
        raise ngspice.SpiceError("out never switches in the sweep")
    return int(found[0])


def fine_paths(codes, coarse, coarse_parts, level, last):
    """Each path of the fine pass: coarse points up to the cell where out switched, then every point of it."""
    paths = {}
    for code in codes:
        up = coarse[(code, "up")]
        found = switch_index(coarse_parts(code, "up"), level, rising=True)
        paths[(code, "up")] = up[:found] + list(range(up[found - 1] + 1, up[found] + 1))
        down = coarse[(code, "down")]
        found = switch_index(coarse_parts(code, "down"), level, rising=False)
        paths[(code, "down")] = down[:found] + list(range(down[found - 1] - 1, down[found] - 1, -1))
    for path in paths.values():
        if path[0] not in (0, last):
            raise ngspice.SpiceError("a fine path does not start at an end of the sweep")
    return paths


def characterise(corner, folder, rsig, centre_current, codes):
    """Trips and hysteresis of the given codes around the code 0 trip, and the gain at it.

    The trips are returned in sig - thr, and again at the gain-stage output, where the
    corrected-time estimate reads its crossings.

    A coarse pass on every COARSE_STRIDE-th point of the fine grid finds the cell in which
    each sweep switches, and the fine pass walks to that cell on the coarse points and
    through it on every point, from the same end as a whole fine sweep would. The
    interpolated trips then rest on the same two points as with the whole sweep. The .ac
    afterwards sees the fine pass's first point, the lowest code of the pair, with ihyst moved to the
    centre current.
    """
    grid = fine_grid(centre_current, rsig)
    last = len(grid) - 1
    level = corner.vdd / 2
    upward = list(range(0, last + 1, COARSE_STRIDE))
    if upward[-1] != last:
        raise ngspice.SpiceError("the coarse pass does not end on the fine grid's last point")
    coarse = {}
    for code in codes:
        coarse[(code, "up")] = upward
        coarse[(code, "down")] = upward[::-1]
    sequence, parts = hysteresis_sequence(codes, grid, coarse)
    name = f"characterise_{''.join(map(str, codes))}"
    _, table = run_sequence(corner, folder, f"{name}_coarse", sequence, ("v(out)",))
    paths = fine_paths(codes, coarse, lambda code, direction: table["v(out)"][slice(*parts[(code, direction)])],
                       level, last)

    sequence, parts = hysteresis_sequence(codes, grid, paths)
    saved = ("v(out)", f"v({SIG})", f"v({THR})", f"v({GAIN_OUT_PLUS})", f"v({GAIN_OUT_MINUS})")
    after = f"""
alter ihyst dc = {centre_current:.6e}
ac lin 1 1meg 1meg
let gain = abs(v({GAIN_OUT_PLUS}) - v({GAIN_OUT_MINUS})) / abs(v({SIG}) - v({THR}))
echo "gain = $&gain"
"""
    figures, table = run_sequence(corner, folder, name, sequence, saved, after=after, required=("gain",))
    gain = figures["gain"]
    if not gain > 1:
        raise ngspice.SpiceError(f"gain-stage gain {gain} is not an amplifier's")
    difference = table[f"v({SIG})"] - table[f"v({THR})"]
    output = table[f"v({GAIN_OUT_PLUS})"] - table[f"v({GAIN_OUT_MINUS})"]
    trips, output_trips = {}, {}
    for code in codes:
        up = slice(*parts[(code, "up")])
        down = slice(*parts[(code, "down")])
        trips[code] = (trip_point(difference[up], table["v(out)"][up], level, rising_out=True),
                       trip_point(difference[down], table["v(out)"][down], level, rising_out=False),
                       hysteresis(difference[up], table["v(out)"][up], difference[down], table["v(out)"][down],
                                  level, FINE_STEP))
        output_trips[code] = (trip_point(output[up], table["v(out)"][up], level, rising_out=True),
                              trip_point(output[down], table["v(out)"][down], level, rising_out=False))
    return gain, trips, output_trips


def trim_sweeps(corner, folder, predicted_offset, predicted_trip, hyst_code, margin, reset_current):
    """Directional code sweeps: up at hysteresis code 0 for the offset, down at the operating code.

    The upward sweep runs as a plain .dc of vcode. A sequence that stepped the code as well
    stalled in a code step below the trip (vstep 21 at tt), where the plain sweep converges.
    The downward sweep meets each code with sig pulled below the falling trip by
    reset_current and then walks the current back to zero, so out at rest has come from
    the low state. A plain downward code sweep flipped out inside the hysteresis window
    whenever a code step fell into gmin stepping. Without a predicted offset only the
    downward sweep runs, and the offset code is None.
    """
    first = predicted_trip + margin if predicted_offset is None else predicted_offset - margin
    deck = channel_netlist(corner, code=first, hyst_code=0, inj_enable=False, dc_aid=True)
    up = None if predicted_offset is None else (predicted_offset - margin, predicted_offset + margin)
    down = (predicted_trip + margin, predicted_trip - margin)
    for sweep in (up, down):
        if sweep is not None and not (0 <= min(sweep) and max(sweep) <= 255):
            raise ngspice.SpiceError(f"code sweep {sweep[0]}..{sweep[1]} leaves the DAC")
    if not reset_current > 0:
        raise ngspice.SpiceError(f"reset current {reset_current:g} A does not pull sig down")
    body = "save v(out)\n"
    if up is not None:
        body += f"dc vcode {up[0]} {up[1]} 1\nwrdata offset.txt v(out)\n"
    step = reset_current / RESET_STEPS
    body += f"""{hyst_commands(hyst_code, corner.vdd)}
alter vcode dc = {down[0]}
alter ihyst dc = {-reset_current:.9e}
dc ihyst {-reset_current:.9e} 0 {step:.9e} vcode {down[0]} {down[1]} -1
wrdata trip.txt v(out)
echo "trim_done = 1"
"""
    ngspice.run(deck + control(body), folder, "trim", required=("trim_done",))
    level = corner.vdd / 2
    offset_code = None
    if up is not None:
        offset = ngspice.read_table(folder / "offset.txt", ["v-sweep", "v(out)"])
        _, offset_code = state_change(offset["v-sweep"], offset["v(out)"], level, high=False)
    trip = ngspice.read_table(folder / "trip.txt", ["i-sweep", "v(out)"])
    codes = list(range(down[0], down[1] - 1, -1))
    at_rest = rest_points(trip["i-sweep"], trip["v(out)"], len(codes), RESET_STEPS + 1)
    last_low, _ = state_change(codes, at_rest, level, high=True)
    return offset_code, last_low


def rest_points(current, out, codes, points):
    """out at the last point of each code's walk back to zero current in a two-level sweep."""
    current = np.asarray(current, dtype=float)
    out = np.asarray(out, dtype=float)
    if current.shape != out.shape or current.size != codes * points:
        raise ngspice.SpiceError(f"the reset sweep gave {current.size} points, not {codes} codes of {points}")
    walks = current.reshape(codes, points)
    ends = walks[:, -1]
    if np.any(np.abs(ends) > 1e-3 * np.abs(walks[:, 0])):
        raise ngspice.SpiceError("a code's walk does not end at zero current")
    return out.reshape(codes, points)[:, -1]


def trim(corner, folder, predicted_offset, predicted_trip, hyst_code, reset_current):
    """trim_sweeps over the narrow margin, and over the wide one where the state does not change inside it."""
    for margin in CODE_MARGINS[:-1]:
        try:
            return trim_sweeps(corner, folder, predicted_offset, predicted_trip, hyst_code, margin, reset_current)
        except ValueError as error:
            print(f"trim over {margin} codes: {error}; again over {CODE_MARGINS[-1]}", file=sys.stderr)
    return trim_sweeps(corner, folder, predicted_offset, predicted_trip, hyst_code, CODE_MARGINS[-1], reset_current)


def operating_point(corner, folder, find_offset=True):
    """The operating threshold and hysteresis codes; the offset code only where find_offset asks."""
    rest, rsig, lsb, trip_current, coarse_trip, nodesets = locate(corner, folder)
    # the .noise sessions run without the DC aid, so their hold current is scaled to Rb
    noise_current = (trip_current * rsig - NOISE_BACKOFF) / plain_resistance(corner, folder, nodesets)
    gain_noise = gain_stage_noise(corner, folder, "noise", noise_current, nodesets=nodesets)

    # the lowest codes first: the operating code is the lowest at or above MIN_HYST_SIGMAS, so
    # codes 2 and 3 are swept only while no lower code reaches it
    trips, output_trips = {}, {}
    gain = None
    for codes in ((0, 1), (2,), (3,)):
        found_gain, found, found_output = characterise(corner, folder, rsig, trip_current, codes)
        gain = found_gain if gain is None else gain
        trips.update(found)
        output_trips.update(found_output)
        sigma_mv = gain_noise / gain * 1e3
        hysteresis_mv = {code: value[2] * 1e3 for code, value in sorted(trips.items())}
        if any(value >= MIN_HYST_SIGMAS * sigma_mv for value in hysteresis_mv.values()):
            break
    hyst_code = operating_hysteresis_code(hysteresis_mv, sigma_mv)

    # out falls on the way up once thr > sig - (falling trip), rises on the way down once thr < sig - (rising trip).
    # Without the code 0 sweeps the coarse trip stands for the falling one: the code sweep
    # reaches at least three codes past either.
    offset_trip = trips[0][1] if 0 in trips else coarse_trip
    predicted_offset = CENTRE_CODE + math.ceil((rest - offset_trip) / lsb) if find_offset else None
    predicted_trip = CENTRE_CODE + math.floor((rest - trips[hyst_code][0]) / lsb)
    reset = (RESET_BELOW + 2 * trips[hyst_code][2]) / rsig
    offset_code, last_low = trim(corner, folder, predicted_offset, predicted_trip, hyst_code, reset)
    lsb_mv = lsb * 1e3
    return OperatingPoint(
        lsb_mv=lsb_mv,
        offset_code=offset_code,
        offset_mv=None if offset_code is None else (offset_code - CENTRE_CODE) * lsb_mv,
        gain=gain,
        gain_noise_mv=gain_noise * 1e3,
        sigma_mv=sigma_mv,
        noise_current=noise_current,
        hysteresis_mv=hysteresis_mv,
        hyst_code=hyst_code,
        last_low_code=last_low,
        threshold_code=threshold_code(last_low, sigma_mv, lsb_mv),
        rsig_ohm=rsig,
        nodesets=nodesets,
        output_trips_mv=tuple(value * 1e3 for value in output_trips[hyst_code]),
    )


def transient(corner, folder, name, code, hyst_code, stop, max_step, hits=(), injections=(), sensor_pf=3.0,
              inj_enable=False, noise_at=None, nodesets=""):
    """One channel transient with out, the gain-stage output and the supply current saved.

    noise_at, a current into sig near its balance, adds a .noise run there before the
    transient, for a sensor other than the one of the operating point.
    """
    deck = channel_netlist(corner, code=code, hyst_code=hyst_code, inj_enable=inj_enable, hits=hits,
                           injections=injections, sensor_pf=sensor_pf)
    body = f"""
save v(out) v({GAIN_OUT_PLUS}) v({GAIN_OUT_MINUS}) vsupply#branch
tran {max_step:g} {stop:g} 0 {max_step:g}
let gainout = v({GAIN_OUT_PLUS}) - v({GAIN_OUT_MINUS})
let supply = -vsupply#branch
wrdata {name}.txt v(out) gainout supply
let points = length(time)
echo "transient_points = $&points"
"""
    ngspice.run(deck + control(body), folder, name, required=("transient_points",))
    table = ngspice.read_table(folder / f"{name}.txt", ["time", "v(out)", "gainout", "supply"])
    if noise_at is not None:
        table["gain_noise"] = gain_stage_noise(corner, folder, f"{name}_noise", noise_at, sensor_pf, nodesets=nodesets)
    return table


def mean_between(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ngspice.SpiceError(f"no samples between {start} and {stop}")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))
