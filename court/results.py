"""Results table for the README from a sign-off run's folder."""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

CORNERS = ("tt_1v20_27c", "ss_1v14_m30c", "ss_1v14_50c", "ff_1v26_m30c", "ff_1v26_50c")
EXTRACTED = re.compile(r"^\* (\w+), extracted by ")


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
            if corner not in CORNERS:
                raise ValueError(f"unknown corner {corner!r} in {path}")
            entry = values.setdefault(record["row"], {"unit": record["unit"], "by_corner": {}})
            entry["by_corner"].setdefault(corner, []).append(float(record["value"]))
    return values


def row_benches(config):
    """Bench of every row in a configuration and the files that it includes."""
    config = pathlib.Path(config)
    root = config.parent.parent
    benches = {}
    pending = [config]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise FileNotFoundError(f"no configuration {path}")
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            pending.append(root / data["include"])
        for spec in data.get("spec", []):
            benches[spec["name"]] = spec["figure"].split(".")[0]
    return benches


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


def table(values, rows, netlists):
    lines = ["| row | unit | netlist | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    for row in rows:
        entry = values.get(row)
        if entry is None:
            lines.append(f"| {row} | | | " + " | ".join("not run" for _ in CORNERS) + " |")
            continue
        cells = [spread(entry["by_corner"][corner]) if corner in entry["by_corner"] else "" for corner in CORNERS]
        lines.append(f"| {row} | {entry['unit']} | {netlists[row]} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a sign-off run, such as build/signoff/court")
    parser.add_argument("config", help="the configuration that the run took")
    parser.add_argument("rows", nargs="+", help="rows in the order to print")
    arguments = parser.parse_args(argv)
    values = read_values(pathlib.Path(arguments.run) / "spec" / "values.csv")
    benches = row_benches(arguments.config)
    netlists = {row: netlist(arguments.run, benches[row]) for row in arguments.rows if row in values}
    print(table(values, arguments.rows, netlists))
    return 0


if __name__ == "__main__":
    sys.exit(main())
