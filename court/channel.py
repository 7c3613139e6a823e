"""Channel bench: three hits and the injection's return at a fixed threshold, and the idle power.

edges is 3 only when out starts low, every hit window holds exactly one complete TOA and
TOT pair and no edge falls outside the windows. The same hits at the operating threshold
run in the timing bench, which finds that threshold.
"""

import sys

from court import ngspice, procedure
from court.deck import Corner
from court.edges import HitWindow, edge_report

FIXED_CODE = 148
FIXED_HYST_CODE = 1
INJECTIONS = ((5e-9, 15e-9),)
HITS = ((10e-15, 40e-9), (20e-15, 70e-9))
WINDOWS = (HitWindow("inj", 4e-9, 36e-9), HitWindow("q10", 39e-9, 66e-9), HitWindow("q20", 69e-9, 98e-9))
STOP = 98e-9
IDLE = (1e-9, 4.5e-9)
# The figures are edge counts and an idle mean, which a 20 ps step gave alike
MAX_STEP = 50e-12


def three_hits(corner, name, code, hyst_code):
    table = procedure.transient(corner, corner.folder, name, code, hyst_code, STOP, MAX_STEP, hits=HITS,
                                injections=INJECTIONS, inj_enable=True)
    return table, edge_report(table["time"], table["v(out)"], corner.vdd / 2, WINDOWS)


def edge_figures(report, label):
    """Pair counts and the TOA and TOT of each window, the TOA from the start of its charge."""
    figures = {f"edges_{label}": report.figure(), f"stray_edges_{label}": report.stray_edges}
    for window in WINDOWS:
        found = report.pairs[window.name]
        figures[f"pairs_{window.name}_{label}"] = len(found)
        if len(found) == 1:
            figures[f"toa_{window.name}_{label}_ns"] = (found[0][0] - window_hit_time(window)) * 1e9
            figures[f"tot_{window.name}_{label}_ns"] = found[0][1] * 1e9
    return figures


def main():
    corner = Corner()
    fixed, report = three_hits(corner, "fixed", FIXED_CODE, FIXED_HYST_CODE)
    figures = {"power_mw": corner.vdd * procedure.mean_between(fixed["time"], fixed["supply"], *IDLE) * 1e3}
    figures.update(edge_figures(report, "fixed"))
    figures["edges"] = report.figure()
    ngspice.print_figures(figures)
    return 0


def window_hit_time(window):
    """Start of the charge that a window belongs to."""
    starts = {"inj": INJECTIONS[0][0], "q10": HITS[0][1], "q20": HITS[1][1]}
    return starts[window.name]


if __name__ == "__main__":
    sys.exit(main())
