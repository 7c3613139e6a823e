"""Operating-threshold bench for the mismatch samples: the procedure, then one 6 fC sensor hit."""

import sys

from court import ngspice, procedure
from court.deck import Corner
from court.edges import HitWindow, edge_report
from court.threshold import codes_in_dac

HITS = ((6e-15, 3e-9),)
WINDOWS = (HitWindow("q6", 2e-9, 22e-9),)
STOP = 22e-9
# whether the hit fires, which needs no fine step
MAX_STEP = 50e-12


def main():
    corner = Corner()
    point = procedure.operating_point(corner, corner.folder)
    table = procedure.transient(corner, corner.folder, "hit_6fc", point.threshold_code, point.hyst_code, STOP,
                                MAX_STEP, hits=HITS)
    report = edge_report(table["time"], table["v(out)"], corner.vdd / 2, WINDOWS)
    figures = {
        "offset_mv": point.offset_mv,
        "sigma_mv": point.sigma_mv,
        "hyst_code": point.hyst_code,
        "threshold_code": point.threshold_code,
        "threshold_in_dac": codes_in_dac((point.offset_code, point.threshold_code)),
        "fired_6fc": int(len(report.pairs["q6"]) == 1 and not report.starts_high and not report.stray_edges),
    }
    if len(report.pairs["q6"]) == 1:
        figures["toa_6fc_ns"] = (report.pairs["q6"][0][0] - HITS[0][1]) * 1e9
    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
