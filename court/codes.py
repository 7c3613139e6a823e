"""Operating codes at each locked corner, as the operating-threshold procedure finds them.

The hits, supply and model benches take their codes from this table instead of running
the procedure, and the timing bench, which runs it, fails its operating_codes row when
the procedure's codes at its corner differ from the table's. At a corner outside the table
the hits and supply benches run the procedure themselves.
"""

from court import procedure
from court.ngspice import SpiceError

OPERATING_CODES = {
    "tt_1v20_27c": (131, 1),
    "ss_1v14_m30c": (131, 2),
    "ss_1v14_50c": (131, 1),
    "ff_1v26_m30c": (130, 1),
    "ff_1v26_50c": (131, 1),
}


class Codes:
    """Threshold and hysteresis code of the operating point, as the procedure's benches use them."""

    def __init__(self, threshold_code, hyst_code):
        self.threshold_code = int(threshold_code)
        self.hyst_code = int(hyst_code)


def point_at(corner):
    """The tabled codes at a locked corner; elsewhere (the crossed corners) the procedure's own."""
    if corner.name in OPERATING_CODES:
        return Codes(*OPERATING_CODES[corner.name])
    point = procedure.operating_point(corner, corner.folder, find_offset=False)
    return Codes(point.threshold_code, point.hyst_code)


def operating_codes(name):
    """Threshold code and hysteresis code of the operating point at one corner."""
    if name not in OPERATING_CODES:
        raise SpiceError(f"no operating codes for corner {name}")
    return OPERATING_CODES[name]


def codes_match(name, threshold_code, hyst_code):
    """1 when the table holds exactly these codes for the corner, else 0."""
    return int(OPERATING_CODES.get(name) == (int(threshold_code), int(hyst_code)))
