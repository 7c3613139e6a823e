"""Results table for the README and the datasheet from a sign-off run's folder."""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

CORNERS = ("tt_1v20_27c", "ss_1v14_m30c", "ss_1v14_50c", "ff_1v26_m30c", "ff_1v26_50c")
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


def source(bench, netlist_text):
    if bench in MODEL_BENCHES:
        return f"model, fitted to runs on {netlist_text}"
    return netlist_text


def cells_of(values, rows, netlists):
    """Each row's unit, netlist and one cell a corner."""
    result = []
    for row in rows:
        entry = values.get(row)
        if entry is None:
            result.append((row, "", "", ["not run"] * len(CORNERS)))
            continue
        cells = [spread(entry["by_corner"][corner]) if corner in entry["by_corner"] else "" for corner in CORNERS]
        result.append((row, entry["unit"], netlists[row], cells))
    return result


def table(values, rows, netlists):
    lines = ["| row | unit | netlist | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    for row, unit, netlist_text, cells in cells_of(values, rows, netlists):
        lines.append(f"| {row} | {unit} | {netlist_text} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def rst_table(values, rows, netlists):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - row", "     - unit", "     - netlist"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for row, unit, netlist_text, cells in cells_of(values, rows, netlists):
        lines += [f"   * - {row}", f"     - {unit}", f"     - {netlist_text}"]
        lines += [f"     - {cell}" for cell in cells]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a sign-off run, such as build/signoff/court")
    parser.add_argument("config", help="the configuration that the run took")
    parser.add_argument("rows", nargs="+", help="rows in the order to print")
    parser.add_argument("--rst", action="store_true", help="a reStructuredText list table in place of Markdown")
    arguments = parser.parse_args(argv)
    values = read_values(pathlib.Path(arguments.run) / "spec" / "values.csv")
    benches = row_benches(arguments.config)
    netlists = {row: source(benches[row], netlist(arguments.run, benches[row]))
                for row in arguments.rows if row in values}
    print((rst_table if arguments.rst else table)(values, arguments.rows, netlists))
    return 0


if __name__ == "__main__":
    sys.exit(main())
