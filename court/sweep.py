"""Long record at one corner: the fitted model from 1 to 100 fC on 3 and 6 pF, and the walk cross-check on transistors.

Writes model_record.csv, walk.csv, walk_wide.csv and sweep.rst into the run folder.
"""

import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from court import model, ngspice, procedure, walk
from court.deck import Corner, control
from court.edges import crossings, slope_at

CHARGES_FC = tuple(float(value) for value in np.round(np.geomspace(1, 100, 41), 2))
SENSORS_PF = (3.0, 6.0)
WIDE_DEGREE = 5
WIDE_FROM_FC = 6.0
TRANSISTOR_TESTS = 6
TRANSISTOR_JOBS = 4
INJECTION_START = 3e-9
# whole pulses on transistors, for their TOT
HIT_STOP = 20e-9


def model_record(corner, folder, parameters, charges, sensor_pf, name):
    """TOA, TOT and the gain-stage slew at its balance for each charge; nan where a hit gives no single pulse."""
    body = "save v(out) v(gain)\n"
    for index, charge in enumerate(charges):
        body += f"""
alterparam charge={charge:.6g}
reset
tran {model.MODEL_STEP:g} {model.MODEL_STOP:g} 0 {model.MODEL_STEP:g}
wrdata {name}_{index}.txt v(out) v(gain)
destroy all
"""
    body += f'echo "{name}_done = 1"\n'
    deck = model.channel_model_deck(corner, parameters, sensor_pf)
    ngspice.run(deck + control(body), folder, name, required=(f"{name}_done",), osdi=True)
    rows = []
    for index, charge in enumerate(charges):
        table = ngspice.read_table(folder / f"{name}_{index}.txt", ["time", "v(out)", "v(gain)"])
        try:
            toa, tot = model.hit_edges(table["time"], table["v(out)"], corner.vdd / 2, model.HIT_START, charge)
        except ngspice.SpiceError:
            rows.append((charge, math.nan, math.nan, math.nan))
            continue
        balance = crossings(table["time"], table["v(gain)"], 0.0, rising=True)
        slew = slope_at(table["time"], table["v(gain)"], balance[0]) if balance.size else math.nan
        rows.append((charge, toa, tot, slew))
    return rows


def transistor_hit(corner, folder, name, point, hits=(), injections=()):
    table = procedure.transient(corner, folder, name, point.threshold_code, point.hyst_code, HIT_STOP,
                                model.AGREEMENT_STEP, hits=hits, injections=injections, inj_enable=bool(injections))
    start = hits[0][1] if hits else injections[0][0]
    charge = hits[0][0] if hits else 10e-15
    return model.hit_edges(table["time"], table["v(out)"], corner.vdd / 2, start, charge)


def wide_walk(rows):
    """Walk correction over every charge that fires: even places calibrate, odd places are judged."""
    fired = [row for row in rows if np.isfinite(row[1])]
    calibration, judged = fired[0::2], fired[1::2]
    correction = walk.fit([row[0] for row in calibration], [row[1] for row in calibration],
                          [row[2] for row in calibration], degree=WIDE_DEGREE)
    inside = [row for row in judged if correction.tot_low <= row[2] <= correction.tot_high]
    residual = correction.correct(np.array([row[1] for row in inside]), np.array([row[2] for row in inside]))
    return correction, calibration, inside, residual


def walk_rows_of(source, role, charges, hits, correction):
    return [(source, role, round(charge * 1e15, 4), toa * 1e9, tot * 1e9, correction.correct(toa, tot) * 1e12)
            for charge, (toa, tot) in zip(charges, hits)]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    corner = Corner()
    folder = corner.folder
    point = procedure.operating_point(corner, folder)
    fitted = model.fit_channel(corner, folder, point.threshold_code, point.hyst_code)
    parameters = fitted.parameters
    figures = model.fitted_figures(fitted)

    # model from 1 to 100 fC, with the jitter estimate from the transistors' .noise
    noise = {3.0: point.gain_noise_mv * 1e-3,
             6.0: procedure.gain_stage_noise(corner, folder, "noise_6pf", point.noise_current, sensor_pf=6.0,
                                               nodesets=point.nodesets)}
    record = []
    for sensor_pf in SENSORS_PF:
        charges = tuple(charge * 1e-15 for charge in CHARGES_FC)
        for charge, toa, tot, slew in model_record(corner, folder, parameters, charges, sensor_pf,
                                                   f"record_{sensor_pf:g}pf"):
            jitter = noise[sensor_pf] / abs(slew) * 1e12 if np.isfinite(slew) and slew else math.nan
            record.append((round(charge * 1e15, 4), sensor_pf, toa * 1e9, tot * 1e9, jitter))
    write_csv(folder / "model_record.csv", ("charge_fc", "sensor_pf", "toa_ns", "tot_ns", "jitter_ps"), record)
    figures["noise_3pf_mv"] = noise[3.0] * 1e3
    figures["noise_6pf_mv"] = noise[6.0] * 1e3
    lowest = [row[0] for row in record if row[1] == 3.0 and np.isfinite(row[2])]
    figures["model_lowest_firing_fc"] = min(lowest) if lowest else math.nan

    # walk over 6 to 20 fC on the model, as the model bench judges it
    calibration_charges = model.CALIBRATION_CHARGES
    tests = walk.test_charges(model.TEST_COUNT, calibration_charges[0], calibration_charges[-1], model.TEST_SEED,
                              calibration_charges, spacing=model.TEST_SPACING)
    calibration = model.model_hits(corner, folder, parameters, calibration_charges, "walk_calibration")
    judged = model.model_hits(corner, folder, parameters, tuple(tests), "walk_test")
    correction = walk.fit(calibration_charges, calibration[:, 0], calibration[:, 1], degree=model.WALK_DEGREE)
    walk_rows = walk_rows_of("model", "calibration", calibration_charges, calibration, correction)
    walk_rows += walk_rows_of("model", "test", tests, judged, correction)
    figures["model_walk_residual_ps"] = walk.residual_rms(correction, judged[:, 0], judged[:, 1]) * 1e12

    # the same correction on transistors, calibrated on transistors
    chosen = tests[np.linspace(0, len(tests) - 1, TRANSISTOR_TESTS).round().astype(int)]
    jobs = [(f"cal_{index}", ((q, model.HIT_START),)) for index, q in enumerate(calibration_charges)]
    jobs += [(f"test_{index}", ((q, model.HIT_START),)) for index, q in enumerate(chosen)]
    with ThreadPoolExecutor(TRANSISTOR_JOBS) as pool:
        found = list(pool.map(lambda job: transistor_hit(corner, folder, job[0], point, hits=job[1]), jobs))
        injected = pool.submit(transistor_hit, corner, folder, "injection", point,
                               injections=((INJECTION_START, INJECTION_START + 10e-9),)).result()
    found = np.array(found)
    transistor_cal, transistor_test = found[:len(calibration_charges)], found[len(calibration_charges):]
    transistor_correction = walk.fit(calibration_charges, transistor_cal[:, 0], transistor_cal[:, 1],
                                     degree=model.WALK_DEGREE)
    walk_rows += walk_rows_of("transistor", "calibration", calibration_charges, transistor_cal,
                              transistor_correction)
    walk_rows += walk_rows_of("transistor", "test", chosen, transistor_test, transistor_correction)
    write_csv(folder / "walk.csv", ("source", "role", "charge_fc", "toa_ns", "tot_ns", "residual_ps"), walk_rows)
    figures["transistor_walk_residual_ps"] = walk.residual_rms(transistor_correction, transistor_test[:, 0],
                                                               transistor_test[:, 1]) * 1e12
    figures["transistor_walk_span_ps"] = (transistor_test[:, 0].max() - transistor_test[:, 0].min()) * 1e12

    # injection against the sensor at 10 fC, on transistors
    sensor_10 = transistor_cal[int(np.argmin(np.abs(np.array(calibration_charges) - 10e-15)))]
    figures["injection_toa_ns"] = injected[0] * 1e9
    figures["injection_tot_ns"] = injected[1] * 1e9
    figures["sensor_toa_10fc_ns"] = sensor_10[0] * 1e9
    figures["sensor_tot_10fc_ns"] = sensor_10[1] * 1e9
    figures["injection_minus_sensor_toa_ps"] = (injected[0] - sensor_10[0]) * 1e12
    figures["injection_minus_sensor_tot_ps"] = (injected[1] - sensor_10[1]) * 1e12
    if transistor_correction.tot_low <= injected[1] <= transistor_correction.tot_high:
        figures["injection_corrected_offset_ps"] = transistor_correction.correct(*injected) * 1e12

    # walk over every charge that fires, on the model
    rows_3pf = [(row[0], row[2] * 1e-9, row[3] * 1e-9) for row in record if row[1] == 3.0]
    wide, wide_calibration, wide_judged, wide_residual = wide_walk(rows_3pf)
    write_csv(folder / "walk_wide.csv", ("role", "charge_fc", "toa_ns", "tot_ns", "residual_ps"),
              [("calibration", q, toa * 1e9, tot * 1e9, wide.correct(toa, tot) * 1e12)
               for q, toa, tot in wide_calibration]
              + [("test", q, toa * 1e9, tot * 1e9, value * 1e12)
                 for (q, toa, tot), value in zip(wide_judged, wide_residual)])
    figures["wide_walk_residual_ps"] = float(np.sqrt(np.mean(np.square(wide_residual)))) * 1e12
    figures["wide_walk_low_fc"] = wide_calibration[0][0]
    figures["wide_walk_high_fc"] = wide_calibration[-1][0]
    _, _, _, upper_residual = wide_walk([row for row in rows_3pf if row[0] >= WIDE_FROM_FC])
    figures["wide_walk_from_6fc_residual_ps"] = float(np.sqrt(np.mean(np.square(upper_residual)))) * 1e12

    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
