"""Timing bench: operating threshold, its margin, the corrected-time estimate and hits on 3 pF and 6 pF.

Jitter is an estimate: the total .noise at the gain-stage output (the second stage of the
discriminator) divided by the slew of that output where it crosses its balance on the
rising edge of the pulse. The corrected-time estimate is court.corrected's. The bench also
holds the procedure's codes against the table that the other benches use.
"""

import sys

from court import corrected, ngspice, procedure
from court.codes import codes_match
from court.deck import Corner
from court.edges import HitWindow, crossings, edge_report, tangent_at
from court.margin import threshold_margin
from court.ngspice import SpiceError
from court.noise import jitter_seconds

HITS_3PF = corrected.SLEW_HITS
WINDOW_6FC = HitWindow("q6", 2e-9, 22e-9)
HITS_6PF = ((10e-15, 3e-9),)
# The 6 pF run stops shortly after the hit's gain-stage crossing (0.4 to 0.8 ns after the
# hit starts), where the estimate reads the slew from a quadratic, which holds at 20 ps.
SLEW_AFTER = 2e-9
SLEW_STEP = 20e-12


def jitter_ps(table, noise_v, start, stop):
    """Jitter of the first rising balance crossing of the gain-stage output between start and stop."""
    time = table["time"]
    found = [t for t in crossings(time, table["gainout"], 0.0, rising=True) if start <= t <= stop]
    if not found:
        raise SpiceError(f"the gain-stage output never crosses its balance between {start:g} and {stop:g} s")
    slew = tangent_at(time, table["gainout"], found[0])
    return jitter_seconds(noise_v, slew) * 1e12


def main():
    corner = Corner()
    folder = corner.folder
    point = procedure.operating_point(corner, folder, find_offset=False)
    margin = threshold_margin(corner, folder, point)
    level = corner.vdd / 2

    estimate, slews = corrected.hit_estimates(corner, folder, point)
    before = slews["time"] <= WINDOW_6FC.stop
    report = edge_report(slews["time"][before], slews["v(out)"][before], level, (WINDOW_6FC,))
    figures = {
        "lsb_mv": point.lsb_mv,
        "gain": point.gain,
        "sigma_mv": point.sigma_mv,
        "hyst_code": point.hyst_code,
        "threshold_code": point.threshold_code,
        "codes_match": codes_match(corner.name, point.threshold_code, point.hyst_code),
        "last_low_code": point.last_low_code,
        "threshold_rest_mv": margin.rest_mv,
        "threshold_trip_mv": margin.trip_mv,
        "threshold_gain": margin.gain,
        "threshold_sigma_mv": margin.sigma_mv,
        "threshold_sigmas": margin.sigmas,
        "fired_6fc": int(len(report.pairs["q6"]) == 1 and not report.starts_high),
        "stray_edges": report.stray_edges,
        "release_sigmas": margin.sigmas - point.hysteresis_mv[point.hyst_code] / margin.sigma_mv,
        "output_trip_rise_mv": point.output_trips_mv[0],
        "output_trip_fall_mv": point.output_trips_mv[1],
    }
    figures.update(estimate)

    large = procedure.transient(corner, folder, "slew_6pf", point.threshold_code, point.hyst_code,
                                HITS_6PF[-1][1] + SLEW_AFTER, SLEW_STEP, hits=HITS_6PF, sensor_pf=6.0,
                                noise_at=point.noise_current, nodesets=point.nodesets)
    figures["sigma_6pf_mv"] = large["gain_noise"] / point.gain * 1e3
    noise_v = point.gain_noise_mv * 1e-3
    for name, table, noise, (_, start) in (("jitter_6fc_ps", slews, noise_v, HITS_3PF[0]),
                                           ("jitter_10fc_ps", slews, noise_v, HITS_3PF[1]),
                                           ("jitter_10fc_6pf_ps", large, large["gain_noise"], HITS_6PF[0])):
        try:
            figures[name] = jitter_ps(table, noise, start, start + SLEW_AFTER)
        except SpiceError as error:
            print(f"{name} not measured: {error}", file=sys.stderr)
    for code, value in point.hysteresis_mv.items():
        figures[f"hyst_code{code}_mv"] = value
    if len(report.pairs["q6"]) == 1:
        figures["toa_q6_ns"] = report.pairs["q6"][0][0] * 1e9
        figures["tot_q6_ns"] = report.pairs["q6"][0][1] * 1e9
    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
