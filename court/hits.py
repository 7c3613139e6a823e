"""Hits bench: the channel bench's three hits and the baseline cases, at the operating threshold."""

import sys

from court import channel, ngspice, procedure
from court.baseline import baseline_cases
from court.deck import Corner


def main():
    corner = Corner()
    point = procedure.operating_point(corner, corner.folder, find_offset=False)
    figures = {"threshold_code": point.threshold_code, "hyst_code": point.hyst_code}
    _, operating = channel.three_hits(corner, "operating", point.threshold_code, point.hyst_code)
    figures.update(channel.edge_figures(operating, "operating"))
    figures.update(baseline_cases(corner, point))
    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
