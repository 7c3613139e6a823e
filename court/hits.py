"""Hits bench: the channel bench's three hits and the baseline cases, at the operating codes of the table."""

import sys

from court import channel, ngspice
from court.baseline import baseline_cases
from court.codes import point_at
from court.deck import Corner


def main():
    corner = Corner()
    point = point_at(corner)
    figures = {"threshold_code": point.threshold_code, "hyst_code": point.hyst_code}
    _, operating = channel.three_hits(corner, "operating", point.threshold_code, point.hyst_code)
    figures.update(channel.edge_figures(operating, "operating"))
    figures.update(baseline_cases(corner, point))
    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
