"""Model bench: block runs on transistors, the fitted Verilog-A channel, its agreement and walk residual.

The model is fitted at the bench's own corner. Its TOA at 10 fC is compared with one
transistor channel transient at the same threshold code and hysteresis code, and the
walk correction is fitted on one set of charges and judged on charges that it never saw.
"""

import dataclasses
import math
import sys
from dataclasses import dataclass

import numpy as np

from court import blocks, fitting, ngspice, procedure, walk
from court.codes import operating_codes
from court.deck import DC_AID_OHM, Corner, control, header
from court.edges import crossings
from court.margin import margin_at
from court.noise import integrated_rms

# The agreement needs the model and the transistors at one threshold, not the trim search
# that finds the operating one, so the bench takes the operating codes of the corner's
# table (court.codes) and measures the trip there afresh.
HIT_START = 3e-9
AGREEMENT_CHARGE = 10e-15
# the transistor transient ends once the TOA is in
AGREEMENT_STOP = HIT_START + 5e-9
AGREEMENT_STEP = 20e-12
CALIBRATION_CHARGES = tuple(charge * 1e-15 for charge in range(6, 21, 2))
TEST_COUNT = 24
TEST_SEED = 8101
TEST_SPACING = 0.1e-15
REPORT_CHARGES = (6e-15, 10e-15, 20e-15)
MODEL_STOP = 30e-9
MODEL_STEP = 5e-12
WALK_DEGREE = 3
UNIT_NOISE = 1e-9


@dataclass
class ModelParameters:
    preamp: fitting.Preamp
    stage: fitting.GainStage
    comparator: fitting.Comparator
    reference_v: float
    threshold_v: float
    vdd: float
    preamp_noise: float = 0.0


def model_cards(parameters):
    preamp, stage, comparator = parameters.preamp, parameters.stage, parameters.comparator
    return "\n".join([
        f".model court_pre court_preamp_model rf={preamp.rf:.6g} cf={preamp.cf:.6g} cin={preamp.cin:.6g}"
        f" a0={preamp.a0:.6g} tau={preamp.tau:.6g} vclip={preamp.vclip:.6g} en={parameters.preamp_noise:.6g}",
        f".model court_cpl court_coupling_model cc={fitting.COUPLING_F:g} rb={fitting.BIAS_OHM:g}",
        f".model court_thr court_threshold_model vthr={parameters.threshold_v:.6f}",
        f".model court_gain court_gain_model cin={fitting.SIG_LOAD_F:g} again={stage.gain:.6g}"
        f" fgain={stage.pole_hz:.6g} fgain2={stage.second_pole_hz:.6g} vlimit={stage.limit_v:.6g}"
        f" en={stage.input_noise:.6g}",
        f".model court_cmp court_comparator_model kc={comparator.kc:.6g} beta={comparator.beta:.6g}"
        f" tauc_rise={comparator.tauc_rise:.6g} tauc_fall={comparator.tauc_fall:.6g}"
        f" trise={comparator.trise:.6g} tfall={comparator.tfall:.6g}"
        f" vdd={parameters.vdd:.6g}",
    ]) + "\n"


def channel_model_deck(corner, parameters, sensor_pf=3.0):
    return "\n".join([
        header(corner, "COURT channel model", cells=False, stdcells=False, options=None),
        model_cards(parameters),
        f"vref ref 0 {parameters.reference_v:.6f}",
        f"xsensor in 0 sensor_diode cs={sensor_pf}p",
        ".param charge=10f",
        f"xhit in 0 sensor_pulse q={{charge}} t0={HIT_START:g}",
        "iprobe 0 in dc 0 ac 1",
        "npre in pre 0 court_pre",
        "ncpl pre sig ref court_cpl",
        "nthr thr 0 court_thr",
        "ngain sig thr gain 0 court_gain",
        "ncmp gain out 0 court_cmp",
    ]) + "\n"


def model_hits(corner, folder, parameters, charges, name, sensor_pf=3.0):
    """TOA and TOT of the model for each charge, from one session that alters the charge."""
    body = ""
    for index, charge in enumerate(charges):
        body += f"""
alterparam charge={charge:.6g}
reset
tran {MODEL_STEP:g} {MODEL_STOP:g} 0 {MODEL_STEP:g}
wrdata {name}_{index}.txt v(out) v(gain)
destroy all
"""
    body += f'echo "{name}_done = 1"\n'
    deck = channel_model_deck(corner, parameters, sensor_pf)
    ngspice.run(deck + control("save v(out) v(gain)\n" + body), folder, name, required=(f"{name}_done",),
                osdi=True)
    results = []
    for index, charge in enumerate(charges):
        table = ngspice.read_table(folder / f"{name}_{index}.txt", ["time", "v(out)", "v(gain)"])
        results.append(hit_edges(table["time"], table["v(out)"], corner.vdd / 2, HIT_START, charge))
    return np.array(results)


def hit_edges(time, out, level, start, charge):
    """TOA and TOT of the one pulse that a hit makes on out."""
    rises = crossings(time, out, level, rising=True)
    falls = crossings(time, out, level, rising=False)
    if out[0] > level:
        raise ngspice.SpiceError(f"out starts high before the {charge * 1e15:.3g} fC hit")
    if rises.size != 1 or falls.size != 1 or not falls[0] > rises[0] > start:
        raise ngspice.SpiceError(f"the {charge * 1e15:.3g} fC hit gives {rises.size} rising and {falls.size} falling"
                                 " edges, not one pulse")
    return rises[0] - start, falls[0] - rises[0]


def hit_arrival(time, out, level, start, charge):
    """TOA of the one rising edge that a hit makes on out in a run that ends before the pulse does."""
    rises = crossings(time, out, level, rising=True)
    falls = crossings(time, out, level, rising=False)
    if out[0] > level:
        raise ngspice.SpiceError(f"out starts high before the {charge * 1e15:.3g} fC hit")
    if rises.size != 1 or falls.size != 0 or not rises[0] > start:
        raise ngspice.SpiceError(f"the {charge * 1e15:.3g} fC hit gives {rises.size} rising and {falls.size} falling"
                                 " edges, not one arrival")
    return rises[0] - start


def model_noise(corner, folder, parameters, name):
    """Total noise at the model's gain-stage output, 1 kHz to 10 GHz."""
    low, high = procedure.NOISE_BAND
    body = f"""
noise v(gain) iprobe dec 50 {low:g} {high:g}
setplot noise1
wrdata {name}.txt onoise_spectrum
echo "{name}_done = 1"
"""
    # sig held a few mV under thr by a shifted threshold, as in the transistor .noise run
    ngspice.run(channel_model_deck(corner, parameters) + control(body), folder, name,
                required=(f"{name}_done",), osdi=True)
    spectrum = ngspice.read_table(folder / f"{name}.txt", ["frequency", "onoise_spectrum"])
    return integrated_rms(spectrum["frequency"], spectrum["onoise_spectrum"], *procedure.NOISE_BAND)


def fit_preamp_noise(corner, folder, parameters, target_v):
    """Preamplifier input noise that brings the model's total at the gain stage to the transistors' total."""
    quiet = model_noise(corner, folder, dataclasses.replace(parameters, preamp_noise=0.0), "model_noise_quiet")
    unit = model_noise(corner, folder, dataclasses.replace(parameters, preamp_noise=UNIT_NOISE), "model_noise_unit")
    if not unit > quiet:
        raise ngspice.SpiceError("the model's preamplifier noise does not reach the gain stage")
    if target_v <= quiet:
        raise ngspice.SpiceError(f"the model without preamplifier noise already gives {quiet * 1e3:.3g} mV,"
                                 f" above the transistors' {target_v * 1e3:.3g} mV")
    return UNIT_NOISE * math.sqrt((target_v ** 2 - quiet ** 2) / (unit ** 2 - quiet ** 2))


def model_delays(corner, folder, parameters, edges, stop):
    """The model discriminator alone on the delay run's input."""
    points = blocks.stimulus_points(edges, stop)
    pwl = " ".join(f"{time:.6g} {parameters.reference_v + value:.6f}" for time, value in points)
    deck = "\n".join([
        header(corner, "COURT discriminator model", cells=False, files=(), stdcells=False, options=None),
        model_cards(parameters),
        f"vsig sig 0 pwl({pwl})",
        f"vthr thr 0 {parameters.reference_v:.6f}",
        "ngain sig thr gain 0 court_gain",
        "ncmp gain out 0 court_cmp",
    ]) + "\n"
    body = f"""
save v(out)
tran {MODEL_STEP:g} {stop:g} 0 {MODEL_STEP:g}
wrdata model_delay.txt v(out)
echo "model_delay_done = 1"
"""
    ngspice.run(deck + control(body), folder, "model_delay", required=("model_delay_done",), osdi=True)
    table = ngspice.read_table(folder / "model_delay.txt", ["time", "v(out)"])
    return blocks.edge_delays(table["time"], table["v(out)"], corner.vdd / 2, edges)


def centred(edges, centre):
    """The edges moved so that the trips sit symmetrically about zero, as the model's do."""
    moved = []
    for edge in edges:
        shape = None if edge.shape is None else (edge.shape[0], edge.shape[1] - centre)
        moved.append(dataclasses.replace(edge, before=edge.before - centre, after=edge.after - centre,
                                         trip=edge.trip - centre, shape=shape))
    return moved


@dataclass
class FittedChannel:
    """The threshold, the block runs and the model fitted to them at one corner."""

    threshold_code: int
    hyst_code: int
    channel_noise_v: float
    distance_v: float
    parameters: ModelParameters
    edges: list
    delays: list
    delay_stop: float
    pulses: list
    hysteresis_v: float
    offset_v: float
    preamp_rms: float
    clip_rms: float
    comparator_rms: float


def fit_channel(corner, folder, threshold_code, hyst_code):
    """Trip and noise at one threshold on transistors, the block runs at its hysteresis code, and the fits."""
    # The sweep's step and end need sig - thr per ampere and the DAC step only roughly, so
    # they take the design's values: the DC aid beside Rb, and vdd/1200.
    rsig = DC_AID_OHM * fitting.BIAS_OHM / (DC_AID_OHM + fitting.BIAS_OHM)
    expected = (threshold_code - procedure.CENTRE_CODE) * corner.vdd / 1200
    margin = margin_at(corner, folder, threshold_code, hyst_code, rsig, expected)
    if not margin.trip_mv > margin.rest_mv:
        raise ngspice.SpiceError(f"threshold code {threshold_code} leaves the trip at or below rest")

    distance = (margin.trip_mv - margin.rest_mv) * 1e-3
    rise, fall, width, transfer, response, noise = blocks.disc_statics(corner, folder, hyst_code)
    pulses = blocks.preamp_pulses(corner, folder, hyst_code)
    hits = [pulse for pulse in pulses if pulse.sensor_pf == 3.0 and pulse.charge in blocks.HIT_CHARGES]
    delays, edges, delay_stop = blocks.disc_delays(corner, folder, hyst_code, rise, fall, hits=hits,
                                                   distance=distance)

    preamp, preamp_rms, clip_rms = fitting.fit_preamp(pulses)
    stage = fitting.fit_gain_stage(response["frequency"], response["response_real"], response["response_imag"],
                                   transfer["input"], transfer["gainout"], noise)
    offset = (rise + fall) / 2
    comparator, comparator_rms = fitting.fit_comparator(stage, width, centred(edges, offset), delays)
    reference = blocks.reference_level(corner.vdd)
    # the model trips at +width/2, so thr sits that much below the measured trip
    parameters = ModelParameters(preamp=preamp, stage=stage, comparator=comparator, reference_v=reference,
                                 threshold_v=reference + distance - width / 2, vdd=corner.vdd)
    channel_noise = margin.sigma_mv * margin.gain * 1e-3
    parameters.preamp_noise = fit_preamp_noise(corner, folder, parameters, channel_noise)
    return FittedChannel(threshold_code=threshold_code, hyst_code=hyst_code, channel_noise_v=channel_noise,
                         distance_v=distance, parameters=parameters, edges=edges, delays=delays,
                         delay_stop=delay_stop, pulses=pulses, hysteresis_v=width, offset_v=offset,
                         preamp_rms=preamp_rms, clip_rms=clip_rms, comparator_rms=comparator_rms)


def fitted_figures(fitted):
    preamp, stage = fitted.parameters.preamp, fitted.parameters.stage
    comparator = fitted.parameters.comparator
    figures = {
        "threshold_code": fitted.threshold_code,
        "hyst_code": fitted.hyst_code,
        "threshold_above_rest_mv": fitted.distance_v * 1e3,
        "disc_hysteresis_mv": fitted.hysteresis_v * 1e3,
        "disc_offset_mv": fitted.offset_v * 1e3,
        "fit_rf_kohm": preamp.rf * 1e-3,
        "fit_cf_ff": preamp.cf * 1e15,
        "fit_cin_pf": preamp.cin * 1e12,
        "fit_a0": preamp.a0,
        "fit_tau_ns": preamp.tau * 1e9,
        "fit_vclip_mv": preamp.vclip * 1e3,
        "fit_preamp_rms_pct": fitted.preamp_rms * 100,
        "fit_clip_rms_pct": fitted.clip_rms * 100,
        "fit_gain": stage.gain,
        "fit_gain_pole_mhz": stage.pole_hz * 1e-6,
        "fit_gain_pole2_mhz": stage.second_pole_hz * 1e-6,
        "fit_gain_limit_mv": stage.limit_v * 1e3,
        "fit_gain_noise_mv": stage.noise_v * 1e3,
        "fit_gain_en_nv": stage.input_noise * 1e9,
        "fit_preamp_en_nv": fitted.parameters.preamp_noise * 1e9,
        "channel_noise_mv": fitted.channel_noise_v * 1e3,
        "fit_beta": comparator.beta,
        "fit_kc_per_v": comparator.kc,
        "fit_tauc_rise_ps": comparator.tauc_rise * 1e12,
        "fit_tauc_fall_ps": comparator.tauc_fall * 1e12,
        "fit_trise_ps": comparator.trise * 1e12,
        "fit_tfall_ps": comparator.tfall * 1e12,
        "fit_delay_rms_ps": fitted.comparator_rms * 1e12,
    }
    for pulse in fitted.pulses:
        figures[f"peak_{pulse.charge * 1e15:g}fc_{pulse.sensor_pf:g}pf_mv"] = float(np.max(pulse.sig)) * 1e3
    return figures


def main():
    corner = Corner()
    folder = corner.folder
    fitted = fit_channel(corner, folder, *operating_codes(corner.name))
    parameters = fitted.parameters

    # transistor channel at 10 fC, at the same threshold and hysteresis code
    table = procedure.transient(corner, folder, "agreement", fitted.threshold_code, fitted.hyst_code,
                                AGREEMENT_STOP, AGREEMENT_STEP, hits=((AGREEMENT_CHARGE, HIT_START),))
    toa_channel = hit_arrival(table["time"], table["v(out)"], corner.vdd / 2, HIT_START, AGREEMENT_CHARGE)

    # model against transistors
    model_edges = centred(fitted.edges, fitted.offset_v)
    modelled_delays = model_delays(corner, folder, parameters, model_edges, fitted.delay_stop)
    agreement = model_hits(corner, folder, parameters, (AGREEMENT_CHARGE,) + REPORT_CHARGES, "model_report")
    figures = {"toa_error_ps": abs(agreement[0][0] - toa_channel) * 1e12}

    # walk correction: fitted on the calibration charges, judged on fresh ones
    calibration = model_hits(corner, folder, parameters, CALIBRATION_CHARGES, "model_calibration")
    charges = walk.test_charges(TEST_COUNT, CALIBRATION_CHARGES[0], CALIBRATION_CHARGES[-1], TEST_SEED,
                                CALIBRATION_CHARGES, spacing=TEST_SPACING)
    judged = model_hits(corner, folder, parameters, tuple(charges), "model_test")
    correction = walk.fit(CALIBRATION_CHARGES, calibration[:, 0], calibration[:, 1], degree=WALK_DEGREE)
    figures["walk_residual_ps"] = walk.residual_rms(correction, judged[:, 0], judged[:, 1]) * 1e12
    figures["walk_span_ps"] = (judged[:, 0].max() - judged[:, 0].min()) * 1e12
    figures["test_charges"] = len(charges)
    figures["toa_10fc_channel_ns"] = toa_channel * 1e9
    figures.update(fitted_figures(fitted))
    for edge, measured, modelled in zip(fitted.edges, fitted.delays, modelled_delays):
        figures[f"delay_{edge.name}_ps"] = measured * 1e12
        figures[f"model_delay_{edge.name}_ps"] = modelled * 1e12
    for charge, (toa, tot) in zip(REPORT_CHARGES, agreement[1:]):
        figures[f"model_toa_{charge * 1e15:g}fc_ns"] = toa * 1e9
        figures[f"model_tot_{charge * 1e15:g}fc_ns"] = tot * 1e9
    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
