"""Raw and TOT-corrected jitter against charge at one corner, estimated from .noise and noiseless hits.

Writes jitter_estimate.csv into the run folder.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from court import ngspice, procedure
from court.corrected import WINDOW_SPAN, corrected_jitter, hit_edges, slews, walk_slope
from court.deck import Corner
from court.noise_hits import Slots
from court.sweep import write_csv

CHARGES_FC = (6, 7, 8, 10, 12, 14, 17, 20, 25, 30, 40, 50, 60)
FIGURE_CHARGES_FC = (6, 10, 20)
HIT_START = 3e-9
# the hit window of court.corrected, and a little after it so that a late fall is seen as stray
STOP = HIT_START + WINDOW_SPAN + 2e-9
STEP = 10e-12
JOBS = 3
COLUMNS = ("charge_fc", "toa_ns", "tot_ns", "raw_ps", "release_ps", "f_prime", "corrected_ps")
NOTE = "jitter figures are estimates: the .noise total at the gain-stage output over the slew of noiseless hits"


def walk_slopes(edges):
    """f' = dTOA/dTOT at each point of a (TOA, TOT) curve in charge order.

    Inner points take the secant through both neighbours, the ends the secant to their one
    neighbour. A point of None (no pulse) is skipped, so its neighbours pair across it,
    and gets None.
    """
    fired = [index for index, edge in enumerate(edges) if edge is not None]
    if len(fired) < 2:
        raise ValueError(f"a walk slope needs two hits that fire, not {len(fired)}")
    slopes = [None] * len(edges)
    for place, index in enumerate(fired):
        low = fired[max(place - 1, 0)]
        high = fired[min(place + 1, len(fired) - 1)]
        slopes[index] = walk_slope(edges[low], edges[high])
    return slopes


def hit(corner, folder, point, charge_fc):
    name = f"hit_{charge_fc:g}fc"
    return procedure.transient(corner, folder, name, point.threshold_code, point.hyst_code, STOP, STEP,
                               hits=((charge_fc * 1e-15, HIT_START),))


def measure(table, charge_fc, noise_v, levels, level):
    """(TOA, TOT) and the rising and release jitter of one hit, or None where it gives no single pulse."""
    try:
        edges = hit_edges(table["time"], table["v(out)"], level, ((charge_fc * 1e-15, HIT_START),))[0]
        rising, release = slews(table, noise_v, levels, HIT_START, HIT_START + WINDOW_SPAN)
    except ValueError as error:
        print(f"{charge_fc:g} fC: {error}", file=sys.stderr)
        return None
    return edges, rising, release


def rows_of(charges, found):
    """CSV rows in charge order, blank where a hit gave no single pulse."""
    slopes = walk_slopes([None if entry is None else entry[0] for entry in found])
    rows = []
    for charge, entry, slope in zip(charges, found, slopes):
        if entry is None:
            rows.append((charge, "", "", "", "", "", ""))
            continue
        (toa, tot), rising, release = entry
        rows.append((charge, f"{toa * 1e9:.6g}", f"{tot * 1e9:.6g}", f"{rising * 1e12:.6g}",
                     f"{release * 1e12:.6g}", f"{slope:.6g}",
                     f"{corrected_jitter(rising, release, slope) * 1e12:.6g}"))
    return rows


def main():
    corner = Corner()
    folder = corner.folder
    slots = Slots(os.environ.get("JITTER_SLOTS", folder / "slots"))
    point = slots.run(procedure.operating_point, corner, folder, False)
    noise_v = point.gain_noise_mv * 1e-3
    levels = tuple(value * 1e-3 for value in point.output_trips_mv)

    # noiseless hits, three ngspice runs at once across the corners
    with ThreadPoolExecutor(JOBS) as pool:
        tables = list(pool.map(lambda charge: slots.run(hit, corner, folder, point, charge), CHARGES_FC))
    found = [measure(table, charge, noise_v, levels, corner.vdd / 2) for charge, table in zip(CHARGES_FC, tables)]
    rows = rows_of(CHARGES_FC, found)
    write_csv(folder / "jitter_estimate.csv", COLUMNS, rows)

    print(NOTE)
    figures = {"threshold_code": point.threshold_code, "hyst_code": point.hyst_code,
               "gain_noise_mv": point.gain_noise_mv}
    by_charge = {row[0]: row for row in rows}
    for charge in FIGURE_CHARGES_FC:
        row = by_charge[charge]
        if row[1] != "":
            figures[f"raw_{charge}fc_ps"] = float(row[3])
            figures[f"corrected_{charge}fc_ps"] = float(row[6])
    ngspice.print_figures(figures)
    silent = [charge for charge, entry in zip(CHARGES_FC, found) if entry is None]
    if silent:
        print(f"no single pulse at {', '.join(f'{charge:g}' for charge in silent)} fC", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
