"""Results table for the README from a sign-off run's spec/values.csv."""

import argparse
import csv
import pathlib
import sys

CORNERS = ("tt_1v20_27c", "ss_1v14_m30c", "ss_1v14_50c", "ff_1v26_m30c", "ff_1v26_50c")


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
            entry = values.setdefault(record["row"], {"unit": record["unit"], "netlists": set(), "by_corner": {}})
            entry["netlists"].add(record["netlist"])
            entry["by_corner"].setdefault(corner, []).append(float(record["value"]))
    return values


def spread(samples):
    if len(samples) == 1:
        return f"{samples[0]:.3g}"
    return f"{min(samples):.3g} to {max(samples):.3g} ({len(samples)} samples)"


def table(values, rows):
    lines = ["| row | unit | netlist | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    for row in rows:
        entry = values.get(row)
        if entry is None:
            lines.append(f"| {row} | | | " + " | ".join("not run" for _ in CORNERS) + " |")
            continue
        cells = [spread(entry["by_corner"][corner]) if corner in entry["by_corner"] else "" for corner in CORNERS]
        netlist = ", ".join(sorted(entry["netlists"]))
        lines.append(f"| {row} | {entry['unit']} | {netlist} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("rows", nargs="+", help="rows in the order to print")
    arguments = parser.parse_args(argv)
    print(table(read_values(arguments.values), arguments.rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
