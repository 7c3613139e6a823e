"""Block runs on transistors that the channel model takes its parameters from."""

from dataclasses import dataclass

import numpy as np

from court import ngspice
from court.deck import control, header
from court.edges import crossings
from court.noise import integrated_rms
from court.procedure import NOISE_BAND, hyst_commands
from court.threshold import hysteresis, trip_point

PREAMP_HITS_3PF = ((6e-15, 3e-9), (10e-15, 28e-9), (20e-15, 53e-9), (100e-15, 78e-9))
PREAMP_HITS_6PF = ((10e-15, 3e-9),)
PREAMP_WINDOW = 24e-9
PREAMP_STEP = 40e-12
# thr sits a few mV above sig's rest, as in the channel at its operating threshold,
# so the discriminator loads sig as it does while a hit crosses
PREAMP_THR_ABOVE = 4e-3
OVERDRIVES = (2e-3, 5e-3, 20e-3)
# time for each overdrive's edge to settle before the next, about three times the delay at tt
DELAY_HOLDS = {2e-3: 15e-9, 5e-3: 8e-9, 20e-3: 5e-9, 50e-3: 5e-9}
DELAY_RAMP = 100e-12
# slow edges, as (overdrive, ramp time, hold) for the rise and for the fall; the recorded
# hits below stand for them
SLOPES = ()
# recorded hits from the preamplifier run, replayed on sig after a pause at their rest
HIT_CHARGES = (6e-15, 10e-15, 20e-15)
HIT_SETTLE = 3e-9
HIT_DECIMATION = 4
DELAY_STEP = 40e-12
DC_SPAN = 12e-3
DC_STEP = 0.05e-3
TRANSFER_SPAN = 150e-3
TRANSFER_STEP = 1e-3
NOISE_BELOW_TRIP = 3e-3
# last linear stage before the comparator
GAIN_PLUS = "xdisc.g2p"
GAIN_MINUS = "xdisc.g2n"


def reference_level(vdd):
    """sig's rest in the channel, the centre of the DAC string."""
    return 2 * vdd / 3


def block_header(corner, title):
    return header(corner, title) + "\n".join([
        "vsupply vdd 0 {vdd}",
        "vlogic vlogic 0 {vdd}",
        "xbias pb nb ncas vdd 0 court_bias",
        "xload outb out vlogic 0 sg13g2_inv_1",
        "cload out 0 20f",
        "cwpb pb 0 30f",
        "cwnb nb 0 30f",
        "cwncas ncas 0 15f",
    ]) + "\n"


def hyst_sources(code):
    lines = []
    for bit, name in enumerate(("hyst0", "hyst1")):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"v{name} {name}_drive 0 {level}", f"r{name} {name}_drive {name} 1k"]
    return "\n".join(lines) + "\n"


# preamplifier

@dataclass
class PulseRecord:
    time: np.ndarray
    sig: np.ndarray
    charge: float
    start: float
    sensor_pf: float


def preamp_deck(corner, hits, sensor_pf, hyst_code):
    vmid = reference_level(corner.vdd)
    lines = [
        block_header(corner, "preamplifier pulses"),
        "xinj inj inj_en vinj in vdd 0 court_inj",
        "xpre in sig vmid pb ncas vdd 0 court_preamp",
        "xdisc sig thr hyst0 hyst1 nb out vdd 0 court_disc",
        f"xsensor in 0 sensor_diode cs={sensor_pf}p",
        "cwin in 0 40f",
        "cwsig sig 0 5f",
        "cwthr thr 0 10f",
        "cwvmid vmid 0 20f",
        "vinjoff inj 0 0",
        "venoff inj_en 0 0",
        "vinjlevel vinj 0 0.2",
        f"vmidlevel vmid_level 0 {vmid:.6f}",
        "rmid vmid_level vmid 20k",
        f"vthrlevel thr_level 0 {vmid + PREAMP_THR_ABOVE:.6f}",
        "rthr thr_level thr 20k",
        "cthr thr 0 3p",
        hyst_sources(hyst_code),
    ]
    for index, (charge, start) in enumerate(hits):
        lines.append(f"xhit{index} in 0 sensor_pulse q={charge:.6g} t0={start:.6g}")
    return "\n".join(lines) + "\n"


def preamp_pulses(corner, folder, hyst_code):
    """sig's response to each hit, on the 3 pF sensor and then the 6 pF one."""
    records = []
    for name, hits, sensor_pf in (("preamp_3pf", PREAMP_HITS_3PF, 3.0), ("preamp_6pf", PREAMP_HITS_6PF, 6.0)):
        stop = hits[-1][1] + PREAMP_WINDOW
        body = f"""
save v(sig)
tran {PREAMP_STEP:g} {stop:g} 0 {PREAMP_STEP:g}
wrdata {name}.txt v(sig)
echo "{name}_done = 1"
"""
        ngspice.run(preamp_deck(corner, hits, sensor_pf, hyst_code) + control(body), folder, name,
                    required=(f"{name}_done",))
        table = ngspice.read_table(folder / f"{name}.txt", ["time", "v(sig)"])
        for charge, start in hits:
            records.append(cut_pulse(table["time"], table["v(sig)"], charge, start, sensor_pf))
    return records


def cut_pulse(time, sig, charge, start, sensor_pf, before=1e-9, window=PREAMP_WINDOW):
    """One hit's window of sig, as a move from its level just before the hit."""
    time = np.asarray(time, dtype=float)
    sig = np.asarray(sig, dtype=float)
    rest = (time >= start - before) & (time < start)
    keep = (time >= start) & (time <= start + window)
    if np.count_nonzero(rest) < 2 or np.count_nonzero(keep) < 10:
        raise ngspice.SpiceError(f"the record holds no window for the hit at {start:g} s")
    baseline = float(np.mean(sig[rest]))
    return PulseRecord(time=time[keep] - start, sig=sig[keep] - baseline, charge=charge, start=start,
                       sensor_pf=sensor_pf)


# discriminator

@dataclass
class DiscRecord:
    gain: float
    pole_hz: float
    limit_v: float
    noise_v: float
    rise_trip: float
    fall_trip: float
    hysteresis_v: float
    delays: dict


def disc_deck(corner, hyst_code, sig_source):
    vmid = reference_level(corner.vdd)
    return "\n".join([
        block_header(corner, "discriminator"),
        "xdisc sig thr hyst0 hyst1 nb out vdd 0 court_disc",
        "cwsig sig 0 5f",
        "cwthr thr 0 10f",
        sig_source,
        "rsig sig_level sig 50",
        f"vthrlevel thr_level 0 {vmid:.6f}",
        "rthr thr_level thr 20k",
        "cthr thr 0 3p",
        hyst_sources(hyst_code),
    ]) + "\n"


def disc_statics(corner, folder, hyst_code):
    """Trips and hysteresis at the operating code, the gain stage's transfer, .ac and .noise."""
    vmid = reference_level(corner.vdd)
    level = corner.vdd / 2
    low, high = vmid - DC_SPAN, vmid + DC_SPAN
    body = f"""
save v(out) v(sig) v(thr) v({GAIN_PLUS}) v({GAIN_MINUS})
dc vsig {low:.6f} {high:.6f} {DC_STEP:g}
wrdata disc_up.txt v(out) v(sig) v(thr)
dc vsig {high:.6f} {low:.6f} {-DC_STEP:g}
wrdata disc_down.txt v(out) v(sig) v(thr)
{hyst_commands(0, corner.vdd)}
dc vsig {vmid - TRANSFER_SPAN:.6f} {vmid + TRANSFER_SPAN:.6f} {TRANSFER_STEP:g}
let gainout = v({GAIN_PLUS}) - v({GAIN_MINUS})
let input = v(sig) - v(thr)
wrdata disc_transfer.txt input gainout
echo "statics_done = 1"
"""
    deck = disc_deck(corner, hyst_code, f"vsig sig_level 0 dc {vmid:.6f} ac 1")
    ngspice.run(deck + control(body), folder, "disc_statics", required=("statics_done",))
    up = read_input_sweep(folder / "disc_up.txt")
    down = read_input_sweep(folder / "disc_down.txt")
    rise = trip_point(up["input"], up["v(out)"], level, rising_out=True)
    fall = trip_point(down["input"], down["v(out)"], level, rising_out=False)
    width = hysteresis(up["input"], up["v(out)"], down["input"], down["v(out)"], level, DC_STEP)
    transfer = ngspice.read_table(folder / "disc_transfer.txt", ["input", "gainout"])

    # small signal below the rising trip, at the operating code
    bias = vmid + rise - NOISE_BELOW_TRIP
    low_f, high_f = NOISE_BAND
    body = f"""
ac dec 20 1meg 20g
let response = v({GAIN_PLUS}) - v({GAIN_MINUS})
let response_real = real(response)
let response_imag = imag(response)
wrdata disc_ac.txt response_real response_imag
noise v({GAIN_PLUS}, {GAIN_MINUS}) vsig dec 50 {low_f:g} {high_f:g}
setplot noise1
wrdata disc_noise.txt onoise_spectrum
echo "smallsignal_done = 1"
"""
    deck = disc_deck(corner, hyst_code, f"vsig sig_level 0 dc {bias:.6f} ac 1")
    ngspice.run(deck + control(body), folder, "disc_smallsignal", required=("smallsignal_done",))
    response = ngspice.read_table(folder / "disc_ac.txt", ["frequency", "response_real", "response_imag"])
    spectrum = ngspice.read_table(folder / "disc_noise.txt", ["frequency", "onoise_spectrum"])
    noise = integrated_rms(spectrum["frequency"], spectrum["onoise_spectrum"], *NOISE_BAND)
    return rise, fall, width, transfer, response, noise


def read_input_sweep(path):
    table = ngspice.read_table(path, ["v-sweep", "v(out)", "v(sig)", "v(thr)"])
    table["input"] = table["v(sig)"] - table["v(thr)"]
    return table


@dataclass
class Edge:
    """One event of the delay run's input: a ramp between two levels, or a recorded hit, crossing one trip.

    A ramp runs from before to after in ramp seconds. A hit edge carries the hit's
    waveform as (times from start, values); its rising and its falling edge are two
    Edge objects with the same start and shape.
    """

    start: float
    before: float
    after: float
    ramp: float
    trip: float
    overdrive: float
    rising: bool
    shape: tuple = None
    charge: float = 0.0

    @property
    def name(self):
        kind = "rise" if self.rising else "fall"
        if self.shape is not None:
            return f"{kind}_hit_{self.charge * 1e15:g}fc"
        shape = "step" if self.ramp <= DELAY_RAMP else "slope"
        return f"{kind}_{shape}_{self.overdrive * 1e3:g}mv"

    @property
    def starts_high(self):
        return self.shape is None and not self.rising

    @property
    def length(self):
        return float(self.shape[0][-1]) if self.shape is not None else self.ramp

    def value(self, elapsed):
        """The input at a time from the edge's start, held at its ends."""
        if self.shape is not None:
            return np.interp(elapsed, self.shape[0], self.shape[1])
        return self.before + (self.after - self.before) * np.clip(np.asarray(elapsed) / self.ramp, 0.0, 1.0)

    @property
    def crossing(self):
        if self.shape is None:
            return self.start + self.ramp * (self.trip - self.before) / (self.after - self.before)
        times, values = self.shape
        if self.rising:
            found = crossings(times, values, self.trip, rising=True)
        else:
            # the fall that ends the hit, after its peak
            peak = int(np.argmax(values))
            found = crossings(times[peak:], values[peak:], self.trip, rising=False)
        if found.size == 0:
            raise ngspice.SpiceError(f"the {self.charge * 1e15:g} fC hit never crosses its trip")
        return self.start + float(found[0])


def delay_edges(rise_trip, fall_trip, overdrives=OVERDRIVES, holds=DELAY_HOLDS, ramp=DELAY_RAMP, slopes=SLOPES,
                hits=(), distance=0.0):
    """Input steps from below the falling trip up past the rising trip and back, one pair per overdrive,
    then slow edges, then recorded hits with their rest at distance below the rising trip."""
    edges = []
    time = 2e-9
    level = fall_trip - 10e-3
    steps = [((overdrive, ramp, holds[overdrive]),) * 2 for overdrive in overdrives]
    for (rise_over, rise_time, rise_hold), (fall_under, fall_time, fall_hold) in steps + list(slopes):
        upper = rise_trip + rise_over
        edges.append(Edge(time, level, upper, rise_time, rise_trip, rise_over, True))
        time += rise_hold
        lower = fall_trip - fall_under
        edges.append(Edge(time, upper, lower, fall_time, fall_trip, fall_under, False))
        time += fall_hold
        level = lower
    rest = rise_trip - distance
    for pulse in hits:
        # settle at the hit's rest first
        time += HIT_SETTLE
        # every fourth point of the record, so the PWL source does not force a 10 ps step
        shape = (np.asarray(pulse.time, dtype=float)[::HIT_DECIMATION],
                 rest + np.asarray(pulse.sig, dtype=float)[::HIT_DECIMATION])
        for rising, trip in ((True, rise_trip), (False, fall_trip)):
            edges.append(Edge(time, rest, rest, 0.0, trip, 0.0, rising, shape=shape, charge=pulse.charge))
        time += float(pulse.time[-1])
    return edges, time + HIT_SETTLE


def stimulus_points(edges, stop):
    points = [(0.0, edges[0].before)]
    for edge in edges:
        if edge.shape is None:
            points += [(edge.start, edge.before), (edge.start + edge.ramp, edge.after)]
        elif edge.rising:
            points += [(edge.start, edge.before)] + [(edge.start + t, v) for t, v in zip(*edge.shape) if t > 0]
    points.append((stop, points[-1][1]))
    return points


def disc_delays(corner, folder, hyst_code, rise_trip, fall_trip, hits=(), distance=0.0):
    """Delay from the input's crossing of each trip to out's crossing of half the supply."""
    vmid = reference_level(corner.vdd)
    edges, stop = delay_edges(rise_trip, fall_trip, hits=hits, distance=distance)
    # thr rests at vmid, so sig carries the whole input
    pwl = "\n+ ".join(f"{time:.6g} {vmid + value:.6f}" for time, value in stimulus_points(edges, stop))
    body = f"""
save v(out)
tran {DELAY_STEP:g} {stop:g} 0 {DELAY_STEP:g}
wrdata disc_delay.txt v(out)
echo "delay_done = 1"
"""
    deck = disc_deck(corner, hyst_code, f"vsig sig_level 0 pwl(\n+ {pwl})")
    ngspice.run(deck + control(body), folder, "disc_delay", required=("delay_done",))
    table = ngspice.read_table(folder / "disc_delay.txt", ["time", "v(out)"])
    return edge_delays(table["time"], table["v(out)"], corner.vdd / 2, edges), edges, stop


def edge_delays(time, out, level, edges):
    """Delay of out's first crossing in each edge's direction after the input crosses its trip.

    The crossing must come before the next edge's input crosses its own trip.
    """
    rises = crossings(time, out, level, rising=True)
    falls = crossings(time, out, level, rising=False)
    delays = []
    for index, edge in enumerate(edges):
        found = rises if edge.rising else falls
        moment = edge.crossing
        later = found[found > moment]
        following = edges[index + 1].crossing if index + 1 < len(edges) else time[-1]
        if later.size == 0 or later[0] > following:
            raise ngspice.SpiceError(f"out does not follow the input at edge {edge.name}")
        delays.append(float(later[0] - moment))
    return delays
