"""Results table for the README and the datasheet from a sign-off run's folder."""

import argparse
import csv
import pathlib
import re
import sys

from court.configuration import config_rows, corner_names

EXTRACTED = re.compile(r"^\* (\w+), extracted by ")
# benches whose figures come from the channel model, fitted to block runs at each corner
MODEL_BENCHES = ("model",)


def read_values(path):
    """Values by row and corner; mismatch samples at one corner keep their worst in the row's sense."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path} is not a sign-off values file")
        for record in reader:
            corner = record["where"].split()[0]
            if corner not in corner_names():
                raise ValueError(f"unknown corner {corner!r} in {path}")
            entry = values.setdefault(record["row"], {"unit": record["unit"], "by_corner": {}})
            entry["by_corner"].setdefault(corner, []).append(float(record["value"]))
    return values


def netlist(run, bench):
    """'extracted CELL' for each cell that the bench's run simulated from its extraction, else 'schematic'.

    signoff writes each run's cells into cells.spice, headed by a line naming every
    extracted cell; every run of a bench carries the same cells, so the first serves.
    """
    runs = sorted(pathlib.Path(run, "spec", bench).glob("*/cells.spice"))
    if not runs:
        raise FileNotFoundError(f"no run of bench {bench} in {run}")
    extracted = [match.group(1) for line in runs[0].read_text().splitlines() if (match := EXTRACTED.match(line))]
    return ", ".join(f"extracted {cell}" for cell in extracted) or "schematic"


def spread(samples):
    if len(samples) == 1:
        return f"{samples[0]:.3g}"
    return f"{min(samples):.3g} to {max(samples):.3g} ({len(samples)} samples)"


def source(bench, netlist_text):
    if bench in MODEL_BENCHES:
        return f"model, fitted to runs on {netlist_text}"
    return netlist_text


def limit_text(row):
    """The row's limit without its unit, marked when the row is a stretch goal that gates nothing."""
    return row.limit(unit=False) + (" (stretch)" if row.stretch else "")


def table_rows(values, rows, netlists, limits):
    """The header, then each row's unit, limit, netlist and one cell a corner."""
    corners = corner_names()
    result = [["row", "unit", "limit", "netlist", *corners]]
    for row in rows:
        entry = values.get(row)
        if entry is None:
            result.append([row, "", limits[row], "", *["not run"] * len(corners)])
            continue
        cells = [spread(entry["by_corner"][corner]) if corner in entry["by_corner"] else "" for corner in corners]
        result.append([row, entry["unit"], limits[row], netlists[row], *cells])
    return result


def list_table(rows):
    """Lines of a reStructuredText list table, the first row its header."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def table(values, rows, netlists, limits):
    header, *body = table_rows(values, rows, netlists, limits)
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in body]
    return "\n".join(lines)


def rst_table(values, rows, netlists, limits):
    return "\n".join(list_table(table_rows(values, rows, netlists, limits)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a sign-off run, such as build/signoff/court")
    parser.add_argument("config", help="the configuration that the run took")
    parser.add_argument("rows", nargs="+", help="rows in the order to print")
    parser.add_argument("--rst", action="store_true", help="a reStructuredText list table in place of Markdown")
    arguments = parser.parse_args(argv)
    values = read_values(pathlib.Path(arguments.run) / "spec" / "values.csv")
    config = pathlib.Path(arguments.config).resolve()
    specs = {row.name: row for row in config_rows(config, config.parent.parent)}
    unknown = [row for row in arguments.rows if row not in specs]
    if unknown:
        raise ValueError(f"{arguments.config} and its includes give no row {', '.join(unknown)}")
    limits = {row: limit_text(specs[row]) for row in arguments.rows}
    netlists = {row: source(specs[row].bench, netlist(arguments.run, specs[row].bench))
                for row in arguments.rows if row in values}
    print((rst_table if arguments.rst else table)(values, arguments.rows, netlists, limits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
