"""Operating threshold of the channel: offset, noise, hysteresis code and threshold code.

Each step is one ngspice session on the same netlist and seed, so a mismatch sample stays
the same from step to step. A DC step of the DAC code costs about a second of Newton
iterations in the whole channel, so the directional code sweeps are kept short: a current
swept into sig (through Rb and the bench's DC aid beside it) first locates each trip finely,
and the code sweeps then run over a dozen codes on either side of the trip that it predicts.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from court import ngspice
from court.deck import GAIN_OUT_MINUS, GAIN_OUT_PLUS, SIG, THR, channel_netlist
from court.noise import integrated_rms
from court.threshold import hysteresis, operating_hysteresis_code, state_change, threshold_code, trip_point

HYSTERESIS_CODES = (0, 1, 2, 3)
CENTRE_CODE = 128
LSB_CODES = (64, 192)
COARSE_SPAN = 48e-3
COARSE_STEP = 0.4e-3
FINE_SPAN = 8e-3
FINE_STEP = 0.1e-3
CODE_MARGIN = 6
NOISE_BAND = (1e3, 10e9)
NOISE_BACKOFF = 3e-3
# about 20 mV through the DC aid beside the coupling resistor
PUSH = 1e-6
# about 10 mV through the coupling resistor alone
PLAIN_PUSH = 2e-9


@dataclass
class OperatingPoint:
    lsb_mv: float
    offset_code: int
    offset_mv: float
    gain: float
    gain_noise_mv: float
    sigma_mv: float
    noise_current: float
    hysteresis_mv: dict = field(default_factory=dict)
    hyst_code: int = 0
    last_low_code: int = 0
    threshold_code: int = 0
    rsig_ohm: float = 0.0


def control(body):
    return ".control\nset wr_singlescale\nset wr_vecnames\n" + body.strip() + "\n.endc\n.end\n"


def hyst_commands(code, vdd):
    return f"alter vhyst0 dc = {vdd if code & 1 else 0}\nalter vhyst1 dc = {vdd if code & 2 else 0}\n"


def noise_commands(name, current, vdd, code=CENTRE_CODE, hyst_code=0):
    """Total .noise at the gain-stage output at one DAC code, hysteresis code and current into sig.

    With the comparator on its trip the operating point of .noise may not converge, so
    sig is held away from it. The procedure holds sig 3 mV below the balance at
    hysteresis code 0, which leaves the gain stage 17 mV from balance and well inside
    its linear range.
    """
    low, high = NOISE_BAND
    return f"""
delete all
{hyst_commands(hyst_code, vdd)}
alter vcode dc = {code}
alter ihyst dc = {current:.6e}
noise v({GAIN_OUT_PLUS}, {GAIN_OUT_MINUS}) ihyst dec 50 {low:g} {high:g}
setplot noise1
wrdata {name}.txt onoise_spectrum
setplot noise2
print onoise_total
"""


def gain_stage_noise(corner, folder, name, current, sensor_pf=3.0, code=CENTRE_CODE, hyst_code=0):
    """Total noise at the gain-stage output in volts rms, from its own session on the sparse solver."""
    deck = channel_netlist(corner, code=code, hyst_code=hyst_code, inj_enable=False, sensor_pf=sensor_pf, klu=False)
    ngspice.run(deck + control(noise_commands(name, current, corner.vdd, code, hyst_code)), folder, name,
                required=("onoise_total",))
    spectrum = ngspice.read_table(folder / f"{name}.txt", ["frequency", "onoise_spectrum"])
    return integrated_rms(spectrum["frequency"], spectrum["onoise_spectrum"], *NOISE_BAND)


def sweep_commands(name, start, stop, step):
    return f"dc ihyst {start:.6e} {stop:.6e} {step:.6e}\nwrdata {name}.txt v(out) v({SIG}) v({THR})\n"


def read_sweep(folder, name):
    table = ngspice.read_table(folder / f"{name}.txt", ["i-sweep", "v(out)", f"v({SIG})", f"v({THR})"])
    table["input"] = table[f"v({SIG})"] - table[f"v({THR})"]
    return table


def locate(corner, folder):
    """DAC step, sig's resistance to its baseline and a coarse trip at the centre code."""
    deck = channel_netlist(corner, code=CENTRE_CODE, hyst_code=0, inj_enable=False, dc_aid=True)
    low, high = LSB_CODES
    step = COARSE_STEP
    body = f"""
save v(out) v({SIG}) v({THR})
alter vcode dc = {low}
op
echo "thr_low = $&v({THR})"
alter vcode dc = {high}
op
echo "thr_high = $&v({THR})"
alter vcode dc = {CENTRE_CODE}
op
echo "sig_rest = $&v({SIG})"
echo "thr_centre = $&v({THR})"
alter ihyst dc = {PUSH:g}
op
echo "sig_pushed = $&v({SIG})"
echo "thr_pushed = $&v({THR})"
alter ihyst dc = 0
"""
    figures = ngspice.run(deck + control(body), folder, "locate",
                          required=("thr_low", "thr_high", "sig_rest", "thr_centre", "sig_pushed", "thr_pushed"))
    # thr follows part of the push through the string's centre, so the sweeps are scaled on sig - thr
    rsig = ((figures["sig_pushed"] - figures["thr_pushed"]) - (figures["sig_rest"] - figures["thr_centre"])) / PUSH
    if not rsig > 1e3:
        raise ngspice.SpiceError(f"sig - thr moves {rsig:g} V/A with the current into sig, not as through a bias resistor")
    lsb = (figures["thr_high"] - figures["thr_low"]) / (high - low)
    if not lsb > 0:
        raise ngspice.SpiceError(f"DAC step {lsb:g} V is not positive")
    span = COARSE_SPAN / rsig
    deck = channel_netlist(corner, code=CENTRE_CODE, hyst_code=0, inj_enable=False, dc_aid=True)
    body = "save v(out) v({0}) v({1})\n".format(SIG, THR) + sweep_commands("coarse", -span, span, step / rsig)
    body += 'echo "coarse_done = 1"\n'
    ngspice.run(deck + control(body), folder, "coarse", required=("coarse_done",))
    coarse = read_sweep(folder, "coarse")
    trip_current = trip_point(coarse["i-sweep"], coarse["v(out)"], corner.vdd / 2, rising_out=True)
    return figures, rsig, plain_resistance(corner, folder), lsb, trip_current


def plain_resistance(corner, folder):
    """sig - thr per ampere into sig without the DC aid, for the .noise sessions."""
    deck = channel_netlist(corner, code=CENTRE_CODE, hyst_code=0, inj_enable=False)
    body = f"""
save v({SIG}) v({THR})
op
let rest = v({SIG}) - v({THR})
echo "plain_rest = $&rest"
alter ihyst dc = {PLAIN_PUSH:g}
op
let pushed = v({SIG}) - v({THR})
echo "plain_pushed = $&pushed"
"""
    figures = ngspice.run(deck + control(body), folder, "plain", required=("plain_rest", "plain_pushed"))
    resistance = (figures["plain_pushed"] - figures["plain_rest"]) / PLAIN_PUSH
    if not resistance > 1e5:
        raise ngspice.SpiceError(f"sig - thr moves {resistance:g} V/A without the DC aid, not as through Rb")
    return resistance


def characterise(corner, folder, rsig, centre_current, noise_current):
    """Hysteresis of every code around the trip, then gain and noise at the balance."""
    deck = channel_netlist(corner, code=CENTRE_CODE, hyst_code=0, inj_enable=False, dc_aid=True)
    span = FINE_SPAN / rsig
    step = FINE_STEP / rsig
    body = f"save v(out) v({SIG}) v({THR}) v({GAIN_OUT_PLUS}) v({GAIN_OUT_MINUS})\n"
    for code in HYSTERESIS_CODES:
        body += hyst_commands(code, corner.vdd)
        body += sweep_commands(f"hyst{code}_up", centre_current - span, centre_current + span, step)
        body += sweep_commands(f"hyst{code}_down", centre_current + span, centre_current - span, -step)
    body += f"""
alter ihyst dc = {centre_current:.6e}
ac lin 1 1meg 1meg
let gain = abs(v({GAIN_OUT_PLUS}) - v({GAIN_OUT_MINUS})) / abs(v({SIG}) - v({THR}))
echo "gain = $&gain"
"""
    figures = ngspice.run(deck + control(body), folder, "characterise", required=("gain",))
    gain_noise = gain_stage_noise(corner, folder, "noise", noise_current)
    gain = figures["gain"]
    if not gain > 1:
        raise ngspice.SpiceError(f"gain-stage gain {gain} is not an amplifier's")
    level = corner.vdd / 2
    trips = {}
    for code in HYSTERESIS_CODES:
        up = read_sweep(folder, f"hyst{code}_up")
        down = read_sweep(folder, f"hyst{code}_down")
        trips[code] = (trip_point(up["input"], up["v(out)"], level, rising_out=True),
                       trip_point(down["input"], down["v(out)"], level, rising_out=False),
                       hysteresis(up["input"], up["v(out)"], down["input"], down["v(out)"], level, FINE_STEP))
    return gain, gain_noise, trips


def trim(corner, folder, predicted_offset, predicted_trip, hyst_code):
    """Directional code sweeps: up at hysteresis code 0 for the offset, down at the operating code."""
    deck = channel_netlist(corner, code=predicted_offset - CODE_MARGIN, hyst_code=0, inj_enable=False,
                           dc_aid=True)
    up = (predicted_offset - CODE_MARGIN, predicted_offset + CODE_MARGIN)
    down = (predicted_trip + CODE_MARGIN, predicted_trip - CODE_MARGIN)
    for first, last in (up, down):
        if not (0 <= min(first, last) and max(first, last) <= 255):
            raise ngspice.SpiceError(f"code sweep {first}..{last} leaves the DAC")
    body = f"""
save v(out)
dc vcode {up[0]} {up[1]} 1
wrdata offset.txt v(out)
{hyst_commands(hyst_code, corner.vdd)}
alter vcode dc = {down[0]}
dc vcode {down[0]} {down[1]} -1
wrdata trip.txt v(out)
echo "trim_done = 1"
"""
    ngspice.run(deck + control(body), folder, "trim", required=("trim_done",))
    level = corner.vdd / 2
    offset = ngspice.read_table(folder / "offset.txt", ["v-sweep", "v(out)"])
    trip = ngspice.read_table(folder / "trip.txt", ["v-sweep", "v(out)"])
    _, offset_code = state_change(offset["v-sweep"], offset["v(out)"], level, high=False)
    last_low, _ = state_change(trip["v-sweep"], trip["v(out)"], level, high=True)
    return offset_code, last_low


def operating_point(corner, folder):
    levels, rsig, rsig_plain, lsb, trip_current = locate(corner, folder)
    # the .noise sessions run without the DC aid, so their hold current is scaled to Rb
    noise_current = (trip_current * rsig - NOISE_BACKOFF) / rsig_plain
    gain, gain_noise, trips = characterise(corner, folder, rsig, trip_current, noise_current)
    sigma_mv = gain_noise / gain * 1e3
    hysteresis_mv = {code: value[2] * 1e3 for code, value in trips.items()}
    hyst_code = operating_hysteresis_code(hysteresis_mv, sigma_mv)

    # out falls on the way up once thr > sig - (falling trip), rises on the way down once thr < sig - (rising trip)
    rest = levels["sig_rest"] - levels["thr_centre"]
    predicted_offset = CENTRE_CODE + math.ceil((rest - trips[0][1]) / lsb)
    predicted_trip = CENTRE_CODE + math.floor((rest - trips[hyst_code][0]) / lsb)
    offset_code, last_low = trim(corner, folder, predicted_offset, predicted_trip, hyst_code)
    lsb_mv = lsb * 1e3
    return OperatingPoint(
        lsb_mv=lsb_mv,
        offset_code=offset_code,
        offset_mv=(offset_code - CENTRE_CODE) * lsb_mv,
        gain=gain,
        gain_noise_mv=gain_noise * 1e3,
        sigma_mv=sigma_mv,
        noise_current=noise_current,
        hysteresis_mv=hysteresis_mv,
        hyst_code=hyst_code,
        last_low_code=last_low,
        threshold_code=threshold_code(last_low, sigma_mv, lsb_mv),
        rsig_ohm=rsig,
    )


def transient(corner, folder, name, code, hyst_code, stop, max_step, hits=(), injections=(), sensor_pf=3.0,
              inj_enable=False, noise_at=None):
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
        table["gain_noise"] = gain_stage_noise(corner, folder, f"{name}_noise", noise_at, sensor_pf)
    return table


def mean_between(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ngspice.SpiceError(f"no samples between {start} and {stop}")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))
