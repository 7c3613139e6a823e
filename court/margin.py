"""Threshold margin at the operating point, measured apart from the procedure that set it."""

from dataclasses import dataclass

from court import ngspice
from court.deck import GAIN_OUT_MINUS, GAIN_OUT_PLUS, SIG, THR, channel_netlist, control
from court.procedure import gain_stage_noise, read_nodesets, read_sweep
from court.threshold import rising_trip_from_rest, threshold_sigmas

STEP = 0.1e-3
PAST_TRIP = 3e-3


@dataclass
class Margin:
    rest_mv: float
    trip_mv: float
    gain: float
    sigma_mv: float
    sigmas: float


def threshold_margin(corner, folder, point):
    """Rising trip and input noise at the threshold code and operating hysteresis code."""
    expected = (point.threshold_code - point.last_low_code) * point.lsb_mv * 1e-3
    return margin_at(corner, folder, point.threshold_code, point.hyst_code, point.rsig_ohm, expected)


def margin_at(corner, folder, code, hyst_code, rsig, expected):
    """Rising trip from rest at one code, and the input noise there.

    A current into sig, swept upwards from rest, finds the trip afresh, and a .noise run
    at rest gives the noise there, started from the sweep's first point. Neither reuses
    the sweeps or the .noise of the procedure. rsig (sig - thr per ampere, with the DC aid)
    sets the step, and expected, the trip's expected height above rest, the sweep's end.
    """
    if not rsig > 1e3:
        raise ngspice.SpiceError(f"sig moves {rsig:g} V/A with the current into it")
    step = STEP / rsig
    above = round((expected + PAST_TRIP) / STEP)

    deck = channel_netlist(corner, code=code, hyst_code=hyst_code, inj_enable=False, dc_aid=True)
    body = f"""
save all
dc ihyst 0 {above * step:.6e} {step:.6e}
wrdata margin.txt v(out) v({SIG}) v({THR})
wrdata margin_nodes.txt all
alter ihyst dc = 0
ac lin 1 1meg 1meg
let gain = abs(v({GAIN_OUT_PLUS}) - v({GAIN_OUT_MINUS})) / abs(v({SIG}) - v({THR}))
echo "margin_gain = $&gain"
"""
    figures = ngspice.run(deck + control(body), folder, "margin", required=("margin_gain",))
    sweep = read_sweep(folder, "margin")
    rest, trip = rising_trip_from_rest(sweep["i-sweep"], sweep["input"], sweep["v(out)"], corner.vdd / 2)

    gain = figures["margin_gain"]
    if not gain > 1:
        raise ngspice.SpiceError(f"gain-stage gain {gain} at the threshold is not an amplifier's")
    noise = gain_stage_noise(corner, folder, "margin_noise", 0.0, code=code, hyst_code=hyst_code,
                             nodesets=read_nodesets(folder / "margin_nodes.txt"))
    sigma = noise / gain
    return Margin(rest_mv=rest * 1e3, trip_mv=trip * 1e3, gain=gain, sigma_mv=sigma * 1e3,
                  sigmas=threshold_sigmas(rest, trip, sigma))
