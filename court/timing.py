"""Timing bench: operating threshold, then 6 fC and 10 fC hits on 3 pF and a 10 fC hit on 6 pF.

Jitter is an estimate: the total .noise at the gain-stage output divided by the slew of
that output where it crosses its balance on the rising edge of the pulse.
"""

import sys

from court import procedure
from court.baseline import baseline_cases
from court.deck import Corner
from court.edges import HitWindow, crossings, edge_report, slope_at
from court.margin import threshold_margin
from court.ngspice import SpiceError
from court.noise import jitter_seconds
from court.threshold import codes_in_dac

HITS_3PF = ((6e-15, 3e-9), (10e-15, 23e-9))
WINDOWS_3PF = (HitWindow("q6", 2e-9, 22e-9), HitWindow("q10", 22e-9, 42e-9))
STOP_3PF = 42e-9
HITS_6PF = ((10e-15, 3e-9),)
WINDOWS_6PF = (HitWindow("q10", 2e-9, 22e-9),)
STOP_6PF = 22e-9
MAX_STEP = 10e-12


def jitter_ps(table, noise_v, window):
    """Jitter of the first rising balance crossing of the gain-stage output inside a window."""
    time = table["time"]
    found = [t for t in crossings(time, table["gainout"], 0.0, rising=True) if window.start <= t <= window.stop]
    if not found:
        raise SpiceError(f"the gain-stage output never crosses its balance in window {window.name}")
    slew = slope_at(time, table["gainout"], found[0])
    return jitter_seconds(noise_v, slew) * 1e12


def main():
    corner = Corner()
    folder = corner.folder
    point = procedure.operating_point(corner, folder)
    margin = threshold_margin(corner, folder, point)
    level = corner.vdd / 2

    small = procedure.transient(corner, folder, "hits_3pf", point.threshold_code, point.hyst_code, STOP_3PF, MAX_STEP,
                                hits=HITS_3PF)
    report = edge_report(small["time"], small["v(out)"], level, WINDOWS_3PF)
    fired_6fc = int(len(report.pairs["q6"]) == 1 and not report.starts_high)
    fired_10fc = int(len(report.pairs["q10"]) == 1 and not report.starts_high)
    noise_v = point.gain_noise_mv * 1e-3

    large = procedure.transient(corner, folder, "hits_6pf", point.threshold_code, point.hyst_code, STOP_6PF, MAX_STEP,
                                hits=HITS_6PF, sensor_pf=6.0, noise_at=point.noise_current)
    large_report = edge_report(large["time"], large["v(out)"], level, WINDOWS_6PF)

    figures = {
        "offset_mv": point.offset_mv,
        "lsb_mv": point.lsb_mv,
        "gain": point.gain,
        "sigma_mv": point.sigma_mv,
        "hyst_code": point.hyst_code,
        "threshold_code": point.threshold_code,
        "last_low_code": point.last_low_code,
        "threshold_in_dac": codes_in_dac((point.offset_code, point.threshold_code)),
        "threshold_rest_mv": margin.rest_mv,
        "threshold_trip_mv": margin.trip_mv,
        "threshold_gain": margin.gain,
        "threshold_sigma_mv": margin.sigma_mv,
        "threshold_sigmas": margin.sigmas,
        "fired_6fc": fired_6fc,
        "fired_10fc": fired_10fc,
        "stray_edges": report.stray_edges + large_report.stray_edges,
        "sigma_6pf_mv": large["gain_noise"] / point.gain * 1e3,
    }
    for name, table, noise, window in (("jitter_10fc_ps", small, noise_v, WINDOWS_3PF[1]),
                                        ("jitter_6fc_ps", small, noise_v, WINDOWS_3PF[0]),
                                        ("jitter_10fc_6pf_ps", large, large["gain_noise"], WINDOWS_6PF[0])):
        try:
            figures[name] = jitter_ps(table, noise, window)
        except SpiceError as error:
            print(f"{name} not measured: {error}", file=sys.stderr)
    for code, value in point.hysteresis_mv.items():
        figures[f"hyst_code{code}_mv"] = value
    for name, found in list(report.pairs.items()) + [("q10_6pf", large_report.pairs["q10"])]:
        if len(found) == 1:
            figures[f"toa_{name}_ns"] = found[0][0] * 1e9
            figures[f"tot_{name}_ns"] = found[0][1] * 1e9
    figures.update(baseline_cases(corner, point))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
