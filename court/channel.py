"""Channel bench: three hits and the injection's return, at a fixed threshold and at the operating one.

edges is 3 only when, at both thresholds, out starts low, every hit window holds exactly
one complete TOA and TOT pair and no edge falls outside the windows.
"""

import sys

from court import procedure
from court.deck import Corner
from court.edges import HitWindow, edge_report
from court.supply import supply_cases

FIXED_CODE = 148
FIXED_HYST_CODE = 1
INJECTIONS = ((5e-9, 15e-9),)
HITS = ((10e-15, 40e-9), (20e-15, 70e-9))
WINDOWS = (HitWindow("inj", 4e-9, 36e-9), HitWindow("q10", 39e-9, 66e-9), HitWindow("q20", 69e-9, 98e-9))
STOP = 98e-9
IDLE = (1e-9, 4.5e-9)
MAX_STEP = 20e-12


def three_hits(corner, name, code, hyst_code):
    table = procedure.transient(corner, corner.folder, name, code, hyst_code, STOP, MAX_STEP, hits=HITS,
                                injections=INJECTIONS, inj_enable=True)
    return table, edge_report(table["time"], table["v(out)"], corner.vdd / 2, WINDOWS)


def main():
    corner = Corner()
    figures = {}

    fixed, fixed_report = three_hits(corner, "fixed", FIXED_CODE, FIXED_HYST_CODE)
    figures["power_mw"] = corner.vdd * procedure.mean_between(fixed["time"], fixed["supply"], *IDLE) * 1e3

    point = procedure.operating_point(corner, corner.folder)
    operating, operating_report = three_hits(corner, "operating", point.threshold_code, point.hyst_code)
    figures["threshold_code"] = point.threshold_code
    figures["hyst_code"] = point.hyst_code

    for label, report in (("fixed", fixed_report), ("operating", operating_report)):
        figures[f"edges_{label}"] = report.figure()
        figures[f"stray_edges_{label}"] = report.stray_edges
        for window in WINDOWS:
            found = report.pairs[window.name]
            figures[f"pairs_{window.name}_{label}"] = len(found)
            if len(found) == 1:
                figures[f"toa_{window.name}_{label}_ns"] = (found[0][0] - window_hit_time(window)) * 1e9
                figures[f"tot_{window.name}_{label}_ns"] = found[0][1] * 1e9
    figures["edges"] = min(fixed_report.figure(), operating_report.figure())
    figures.update(supply_cases(corner, point))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def window_hit_time(window):
    """Start of the charge that a window belongs to."""
    starts = {"inj": INJECTIONS[0][0], "q10": HITS[0][1], "q20": HITS[1][1]}
    return starts[window.name]


if __name__ == "__main__":
    sys.exit(main())
