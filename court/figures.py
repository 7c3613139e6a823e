"""Table of a command bench's printed figures at every corner, from a sign-off run's folder."""

import argparse
import pathlib
import sys

from court.configuration import corner_names
from court.ngspice import parse_figures
from court.results import list_table


def bench_figures(run, bench, corners=None):
    """Figures that each corner's run of a bench printed in its command.log."""
    found = {}
    for corner in corner_names() if corners is None else corners:
        path = pathlib.Path(run, "spec", bench, corner, "command.log")
        if not path.is_file():
            raise FileNotFoundError(f"no log of bench {bench} at {corner}: {path}")
        figures = parse_figures(path.read_text(errors="replace"))
        if not figures:
            raise ValueError(f"{path} holds no figures")
        found[corner] = figures
    return found


def rst_table(found, names, labels=None):
    labels = labels or {}
    corners = list(found)
    rows = [["figure", *corners]]
    for name in names:
        missing = [corner for corner in corners if name not in found[corner]]
        if missing:
            raise KeyError(f"figure {name} is missing at {', '.join(missing)}")
        rows.append([labels.get(name, name)] + [f"{found[corner][name]:.4g}" for corner in corners])
    return "\n".join(list_table(rows))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a sign-off run, such as build/signoff/court")
    parser.add_argument("bench")
    parser.add_argument("names", nargs="+", help="figures in the order to print")
    parser.add_argument("--corners", nargs="+", help="corners to read in order, by default those of the specification")
    arguments = parser.parse_args(argv)
    print(rst_table(bench_figures(arguments.run, arguments.bench, arguments.corners), arguments.names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
