"""Parameters of the channel model, fitted to the block runs on transistors.

The equations here are those of model/court_channel.va, written as ordinary
differential equations so that scipy can fit them without a simulator in the loop.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares, minimize_scalar
from scipy.signal import lsim

# fixed by the design, not fitted
COUPLING_F = 3e-12
BIAS_OHM = 4.8e6
SIG_LOAD_F = 0.2e-12
PULSE_BASE = 0.5e-9
PREAMP_GRID = 10e-12
PREAMP_FIT_WINDOW = 24e-9
RISE_SPAN = 3e-9
RISE_WEIGHT = 4.0
CLIP_STRIDE = 4
COMPARATOR_STEP = 8e-12
COMPARATOR_EVALUATIONS = 40
# TOA comes from the rising edges, so the falling ones weigh less in the fit
FALL_WEIGHT = 0.3
# time allowed after the last trip crossing for the buffer to follow
COMPARATOR_ALLOWANCE = 12e-9
# the gain-stage poles are fitted down to this fraction of the gain
FIT_DEPTH = 0.3


class FitError(ValueError):
    """Block data that the model cannot be fitted to."""


def _finite(name, *arrays):
    for values in arrays:
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise FitError(f"{name} is empty or holds values that are not finite")


def sensor_current(time, charge, base=PULSE_BASE):
    """The bench sensor's triangle, drawn out of the input, starting at zero."""
    peak = 2 * charge / base
    half = base / 2
    time = np.asarray(time, dtype=float)
    rising = np.clip(time / half, 0, None)
    falling = np.clip((base - time) / half, 0, None)
    return peak * np.minimum(rising, falling) * ((time >= 0) & (time <= base))


# preamplifier

@dataclass
class Preamp:
    rf: float
    cf: float
    cin: float
    a0: float
    tau: float
    vclip: float


PREAMP_START = Preamp(rf=20e3, cf=27e-15, cin=0.3e-12, a0=100, tau=1e-9, vclip=0.5)


def preamp_matrices(preamp, sensor_f):
    """State space of the unclipped preamplifier and coupling, states (vin, amp, sig), input the sensor current."""
    input_f = sensor_f + preamp.cin + preamp.cf
    # amp and out are equal while the clip is far away
    amp_row = np.array([-preamp.a0 / preamp.tau, -1 / preamp.tau, 0.0])
    vin_row = (preamp.cf * amp_row + np.array([-1 / preamp.rf, 1 / preamp.rf, 0.0])) / input_f
    sig_row = (COUPLING_F * amp_row + np.array([0.0, 0.0, -1 / BIAS_OHM])) / (COUPLING_F + SIG_LOAD_F)
    a = np.vstack([vin_row, amp_row, sig_row])
    b = np.array([[-1 / input_f], [0.0], [0.0]])
    c = np.array([[0.0, 0.0, 1.0]])
    return a, b, c


def preamp_linear(preamp, step, count, charge, sensor_f):
    """sig's move on a uniform grid for one hit at time zero, without the clip."""
    a, b, c = preamp_matrices(preamp, sensor_f)
    times = np.arange(count) * step
    current = sensor_current(times, charge)
    # first-order hold is exact for the triangle when its corners fall on the grid
    system = (a, b, c, np.zeros((1, 1)))
    _, sig, _ = lsim(system, current, times, interp=True)
    return times, sig


def preamp_response(preamp, times, charge, sensor_f):
    """sig's move from rest for one hit starting at time zero, with the clip."""
    times = np.asarray(times, dtype=float)
    input_f = sensor_f + preamp.cin

    def slope(t, state):
        vin, amp, sig = state
        ratio = math.tanh(amp / preamp.vclip)
        out = preamp.vclip * ratio
        damp = (-amp - preamp.a0 * vin) / preamp.tau
        dout = (1 - ratio * ratio) * damp
        current = float(sensor_current(t, charge))
        dvin = (preamp.cf * dout - (vin - out) / preamp.rf - current) / (input_f + preamp.cf)
        dsig = (COUPLING_F * dout - sig / BIAS_OHM) / (COUPLING_F + SIG_LOAD_F)
        return [dvin, damp, dsig]

    solution = solve_ivp(slope, (0.0, float(times[-1])), [0.0, 0.0, 0.0], method="LSODA", t_eval=times,
                         max_step=10e-12, rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise FitError(f"the preamplifier equations did not solve: {solution.message}")
    return solution.y[2]


def uniform(pulse, step, window):
    """The first window of a recorded pulse on a uniform grid from the hit's start."""
    _finite("a preamplifier pulse", pulse.time, pulse.sig)
    count = int(np.floor(min(pulse.time[-1], window) / step)) + 1
    times = np.arange(count) * step
    return times, np.interp(times, pulse.time, pulse.sig)


def fit_preamp(pulses, clip_charge=50e-15, step=PREAMP_GRID, start=PREAMP_START):
    """Preamplifier parameters that best reproduce each recorded pulse at sig.

    The pulses below clip_charge set the linear parameters, each weighed by its own
    peak so that the small charges count as much as the large ones, and the rising
    edge, where the threshold is crossed, weighs RISE_WEIGHT times the tail. The larger
    pulses then set the clip alone.
    """
    small = [pulse for pulse in pulses if pulse.charge < clip_charge]
    large = [pulse for pulse in pulses if pulse.charge >= clip_charge]
    if len(small) < 2 or not large:
        raise FitError("the fit needs two pulses or more below the clip and one above it")
    samples = []
    for pulse in small:
        times, sig = uniform(pulse, step, PREAMP_FIT_WINDOW)
        peak = float(np.max(sig))
        if not peak > 0:
            raise FitError(f"the {pulse.charge * 1e15:g} fC pulse never rises above its rest")
        weight = np.where(times < RISE_SPAN, RISE_WEIGHT, 1.0) / peak
        samples.append((times.size, sig, pulse.charge, pulse.sensor_pf * 1e-12, weight))
    linear_names = ("rf", "cf", "cin", "a0", "tau")

    def build(vector, vclip=start.vclip):
        return Preamp(*np.exp(vector), vclip=vclip)

    def residuals(vector):
        preamp = build(vector)
        parts = []
        for count, sig, charge, sensor_f, weight in samples:
            _, modelled = preamp_linear(preamp, step, count, charge, sensor_f)
            parts.append((modelled - sig) * weight)
        return np.concatenate(parts)

    vector = np.log([getattr(start, name) for name in linear_names])
    result = least_squares(residuals, vector, max_nfev=400)
    fitted = build(result.x)
    errors = [(preamp_linear(fitted, step, count, charge, sensor_f)[1] - sig) / np.max(sig)
              for count, sig, charge, sensor_f, _ in samples]
    linear_rms = float(np.sqrt(np.mean(np.concatenate(errors) ** 2)))

    clip_samples = [(pulse.time[::CLIP_STRIDE], pulse.sig[::CLIP_STRIDE], pulse.charge, pulse.sensor_pf * 1e-12)
                    for pulse in large]

    def clip_error(log_clip):
        preamp = build(result.x, math.exp(log_clip))
        error = [preamp_response(preamp, time, charge, sensor_f) - sig for time, sig, charge, sensor_f in clip_samples]
        return float(np.sqrt(np.mean(np.concatenate(error) ** 2)))

    peak = max(float(np.max(pulse.sig)) for pulse in large)
    found = minimize_scalar(clip_error, bounds=(math.log(peak / 4), math.log(peak * 20)), method="bounded",
                            options={"xatol": 1e-3})
    preamp = build(result.x, math.exp(found.x))
    return preamp, linear_rms, found.fun / peak


# gain stage

@dataclass
class GainStage:
    gain: float
    pole_hz: float
    second_pole_hz: float
    limit_v: float
    noise_v: float

    @property
    def input_noise(self):
        """White input noise density that gives the measured total through both poles."""
        bandwidth = math.pi / 2 * self.pole_hz * self.second_pole_hz / (self.pole_hz + self.second_pole_hz)
        return self.noise_v / (self.gain * math.sqrt(bandwidth))

    def response(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.gain / ((1 + 1j * frequency / self.pole_hz) * (1 + 1j * frequency / self.second_pole_hz))


def fit_gain_stage(frequency, real, imag, transfer_input, transfer_output, noise_v):
    """Gain and two poles from the .ac run, limit from the DC transfer, noise density from .noise.

    The poles are fitted to the complex response down to FIT_DEPTH of the gain, so that
    they carry the phase lag of both stages where a hit's rising edge crosses the trip.
    The lower pole comes first.
    """
    _finite("the gain-stage response", frequency, real, imag)
    _finite("the gain-stage transfer", transfer_input, transfer_output)
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    if frequency.size != response.size:
        raise FitError("the gain-stage response and its frequencies differ in length")
    gain = float(abs(response[0]))
    if not gain > 1:
        raise FitError(f"gain-stage gain {gain:g} at {frequency[0]:g} Hz is not an amplifier's")
    magnitude = np.abs(response)
    corner = np.nonzero(magnitude < gain / math.sqrt(2))[0]
    depth = np.nonzero(magnitude < gain * FIT_DEPTH)[0]
    if corner.size == 0 or corner[0] == 0 or depth.size == 0:
        raise FitError(f"the gain-stage response does not fall to {FIT_DEPTH:g} of its gain inside the run")
    band = slice(0, depth[0] + 1)
    # stage outputs rise with sig, so the response starts near zero phase
    if not response[0].real > 0:
        raise FitError("the gain-stage response is inverted")

    def residuals(vector):
        stage = GainStage(vector[0], math.exp(vector[1]), math.exp(vector[2]), 1.0, 1.0)
        error = (stage.response(frequency[band]) - response[band]) / gain
        return np.concatenate([error.real, error.imag])

    knee = float(frequency[corner[0]])
    result = least_squares(residuals, [gain, math.log(knee), math.log(3 * knee)])
    gain = float(result.x[0])
    pole, second = sorted(math.exp(value) for value in result.x[1:])

    x = np.asarray(transfer_input, dtype=float)
    y = np.asarray(transfer_output, dtype=float)

    def residuals(vector):
        limit, offset, level = vector
        return level + limit * np.tanh(gain * (x - offset) / limit) - y

    span = float(np.max(y) - np.min(y))
    if not span > 0:
        raise FitError("the gain-stage output does not move over the transfer sweep")
    result = least_squares(residuals, [span / 2, 0.0, float(np.mean(y))])
    limit = abs(float(result.x[0]))
    if not np.isfinite(noise_v) or noise_v <= 0:
        raise FitError(f"gain-stage noise {noise_v!r} is not a noise total")
    return GainStage(gain=gain, pole_hz=pole, second_pole_hz=second, limit_v=limit, noise_v=float(noise_v))


# comparator and buffer

@dataclass
class Comparator:
    beta: float
    tauc_rise: float
    tauc_fall: float
    trise: float
    tfall: float
    kc: float = 0.0


COMPARATOR_START = Comparator(beta=1.05, tauc_rise=100e-12, tauc_fall=100e-12, trise=500e-12, tfall=500e-12)


def fold_width(beta):
    """Hysteresis of tanh(k g + beta c) = c in units of k g, for beta above 1."""
    if not beta > 1:
        raise FitError(f"feedback weight {beta:g} gives no hysteresis")
    fold = math.sqrt(1 - 1 / beta)
    return 2 * (beta * fold - math.atanh(fold))


def comparator_gain(beta, hysteresis_v, stage):
    """kc that puts the hysteresis, referred to the stage input, at the measured width."""
    if not hysteresis_v > 0:
        raise FitError(f"hysteresis {hysteresis_v:g} V is not a width")
    return fold_width(beta) / (stage.gain * hysteresis_v)


def comparator_delays(stage, comparator, edges, step=COMPARATOR_STEP, allowance=COMPARATOR_ALLOWANCE):
    """The model's delay for each input edge, from the trip crossing to the buffer's zero.

    All edges run at once, each from its own rest, by a fixed-step RK4 on inputs sampled
    at half steps. The comparator is not stiff for these parameters (its fastest rate is
    (beta - 1) / tauc), so a picosecond step is stable and far inside the fit's accuracy.
    """
    moments = np.array([edge.crossing - edge.start for edge in edges])
    rising = np.array([edge.rising for edge in edges])
    span = float(np.max(moments)) + allowance
    half = np.arange(int(np.ceil(span / step)) * 2 + 3) * step / 2
    limit, gain_v = stage.limit_v, stage.gain
    drive = np.array([edge.value(half) for edge in edges])
    omega = 2 * math.pi * stage.pole_hz
    second = 2 * math.pi * stage.second_pole_hz
    kc, beta = comparator.kc, comparator.beta

    def slope(index, mid, gain, comp, buffer):
        dmid = omega * (drive[:, index] - mid)
        dgain = second * (limit * np.tanh(gain_v * mid / limit) - gain)
        target = np.tanh(kc * gain + beta * comp)
        dcomp = (target - comp) / np.where(target > comp, comparator.tauc_rise, comparator.tauc_fall)
        tbuffer = np.where(comp > buffer, comparator.trise, comparator.tfall)
        return dmid, dgain, dcomp, (comp - buffer) / tbuffer

    # rest before each edge, on the branch that the input left it in
    mid = drive[:, 0].copy()
    gain = limit * np.tanh(gain_v * mid / limit)
    comp = np.array([1.0 if edge.starts_high else -1.0 for edge in edges])
    for _ in range(200):
        comp = np.tanh(kc * gain + beta * comp)
    buffer = comp.copy()
    found = np.full(len(edges), np.nan)
    state = (mid, gain, comp, buffer)
    for count in range(half.size // 2 - 1):
        time = count * step
        k1 = slope(2 * count, *state)
        k2 = slope(2 * count + 1, *(x + step / 2 * k for x, k in zip(state, k1)))
        k3 = slope(2 * count + 1, *(x + step / 2 * k for x, k in zip(state, k2)))
        k4 = slope(2 * count + 2, *(x + step * k for x, k in zip(state, k3)))
        new = tuple(x + step / 6 * (a + 2 * b + 2 * c + d) for x, a, b, c, d in zip(state, k1, k2, k3, k4))
        old_buffer, new_buffer = state[3], new[3]
        crossed = np.isnan(found) & (time + step > moments) & np.where(
            rising, (old_buffer <= 0) & (new_buffer > 0), (old_buffer >= 0) & (new_buffer < 0))
        if np.any(crossed):
            fraction = old_buffer[crossed] / (old_buffer[crossed] - new_buffer[crossed])
            found[crossed] = time + step * fraction
        state = new
        if not np.any(np.isnan(found)):
            break
    if np.any(np.isnan(found)):
        raise FitError("the model's buffer does not cross zero within the run")
    return found - moments


def fit_comparator(stage, hysteresis_v, edges, delays, start=None, fall_weight=FALL_WEIGHT):
    """beta and the comparator's and buffer's time constants from the delays of each input ramp.

    The ramps must be moved so that their trips sit symmetrically about zero, as the
    model's do.
    """
    if len(edges) != len(delays) or not edges:
        raise FitError("each ramp needs exactly one delay")
    _finite("the comparator delays", delays)
    measured = np.asarray(delays, dtype=float)
    weights = np.array([1.0 if edge.rising else fall_weight for edge in edges])
    start = start or COMPARATOR_START

    def build(vector):
        beta = 1 + math.exp(vector[0])
        comparator = Comparator(beta, *np.exp(vector[1:]))
        comparator.kc = comparator_gain(beta, hysteresis_v, stage)
        return comparator

    def residuals(vector):
        try:
            modelled = comparator_delays(stage, build(vector), edges)
        except FitError:
            return np.full(measured.size, 10.0)
        return weights * (modelled - measured) / 1e-9

    vector = [math.log(start.beta - 1)] + [math.log(value) for value in
                                           (start.tauc_rise, start.tauc_fall, start.trise, start.tfall)]
    result = least_squares(residuals, vector, diff_step=1e-3, max_nfev=COMPARATOR_EVALUATIONS, ftol=1e-4,
                           xtol=1e-4)
    comparator = build(result.x)
    modelled = comparator_delays(stage, comparator, edges)
    rms = float(np.sqrt(np.mean((modelled - measured) ** 2)))
    return comparator, rms
