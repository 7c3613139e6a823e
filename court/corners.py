"""Crossed-corner table for doc/corners.rst from the logs of `make crossed`."""

import argparse
import pathlib
import re
import sys
import textwrap
from dataclasses import dataclass

from court.configuration import config_rows
from court.results import list_table, netlist

VERDICT = re.compile(r"^row (?P<name>\w+), (?P<status>met|missed) on the (?P<netlist>[\w ]+?): (?P<value>\S+)"
                     r"(?: [^(]*?)? \((?P<limit>[^()]+)\) at (?P<where>\S+)(?P<at>(?: \w+=\S+)*)(?:;.*)?$")
OTHER = re.compile(r"^row (?P<name>\w+), (?P<reason>.+)$")


@dataclass
class Cell:
    status: str
    value: str = ""
    netlist: str = ""
    reason: str = ""
    at: str = ""

    def missed(self):
        return self.status != "met"

    def text(self):
        if self.status in ("met", "missed"):
            return f"{self.value} {self.status}"
        return f"{self.status} ({self.reason})"


def parse_log(text, corner):
    """Verdict of every row that one `signoff sim` run at one corner printed."""
    cells = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = VERDICT.match(line)
        if match:
            if match["where"] != corner:
                raise ValueError(f"row {match['name']} judged at {match['where']}, not at {corner}")
            cells[match["name"]] = Cell(match["status"], match["value"], match["netlist"], at=match["at"].strip())
            continue
        other = OTHER.match(line)
        if other is None or other["reason"].startswith(("met ", "missed ")):
            raise ValueError(f"unreadable verdict: {line}")
        cells[other["name"]] = Cell("crashed", reason=other["reason"].split(":")[0])
    return cells


def collect(folder, rows, benches, corners):
    """Cells by row and corner. A run that left no verdict for a row is a crash, never a blank.

    Rows under mismatch and rows that the specification holds at named corners only are
    left out of the table.
    """
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"no run folder {folder}")
    table = []
    for bench in benches:
        judged = [row for row in rows if row.bench == bench and not row.samples and not row.corners]
        if not judged:
            raise ValueError(f"no row without samples judges bench {bench}")
        by_row = {row.name: {} for row in judged}
        for corner in corners:
            log = folder / f"{bench}.{corner}.log"
            if log.is_file():
                found = parse_log(log.read_text(errors="replace"), corner)
                status = folder / f"{bench}.{corner}.rc"
                code = status.read_text().strip() if status.is_file() else "unknown"
                fallback = Cell("crashed", reason=f"no verdict, exit status {code}")
            else:
                found = {}
                fallback = Cell("crashed", reason="not run")
            unknown = set(found) - {row.name for row in rows}
            if unknown:
                raise ValueError(f"{log} judges rows that the configuration does not give: {sorted(unknown)}")
            for row in judged:
                by_row[row.name][corner] = found.get(row.name, fallback)
        table += [(row, by_row[row.name]) for row in judged]
    return table


def read_run(folder):
    path = pathlib.Path(folder) / "run.txt"
    if not path.is_file():
        raise FileNotFoundError(f"no run record {path}")
    run = {}
    for line in path.read_text().splitlines():
        if line.strip():
            key, _, value = line.partition(" ")
            run[key] = value.strip()
    for key in ("date", "commit"):
        if not run.get(key):
            raise ValueError(f"run record {path} has no {key}")
    return run


def bench_netlists(folder, benches, corners):
    """Netlist of each bench from the cells.spice of its first run at a crossed corner."""
    found = {}
    for bench in benches:
        for corner in corners:
            try:
                found[bench] = netlist(pathlib.Path(folder) / bench / corner, bench)
                break
            except FileNotFoundError:
                continue
        else:
            found[bench] = "no netlist (every run crashed)"
    return found


def document(table, run, corners, config, netlists=None):
    if netlists is None:
        labels = sorted({cell.netlist for _, cells in table for cell in cells.values() if cell.netlist})
        netlist_text = "the " + (" and ".join(labels) if labels else "no netlist (every run crashed)")
    else:
        groups = {}
        for bench, label in netlists.items():
            if label != "schematic":
                groups.setdefault(label, []).append(bench)
        parts = [f"{label.replace('extracted ', 'the extracted ')} in {', '.join(benches)}"
                 for label, benches in sorted(groups.items())]
        netlist_text = " and ".join(parts + ["the schematic of every other block (as each run's cells.spice says)"])
    results = [(row.name, corner, cells[corner]) for row, cells in table for corner in corners]
    misses = [(name, corner, cell) for name, corner, cell in results if cell.missed()]

    intro = (
        "This page is generated by ``make crossed`` (court/corners.py) and is not part of sign-off. "
        f"It comes from the run of {run['date']} on commit {run['commit']}, which simulated {netlist_text} "
        f"with ``signoff sim {config}``, one bench at one corner at a time, without mismatch.",
        "Each corner crosses the MOS corner with the other resistor and capacitor corner, or with the "
        "other end of the supply or temperature range, inside the ranges of the specification. A name "
        "gives the MOS corner, the resistor, capacitor and HBT corner, the supply and the temperature "
        "(m for minus). ss_1v14_m30c is the locked slow corner and stands here for reference.",
        "A cell gives the figure and whether it met the row's limit. A run that crashed or printed no "
        "verdict for a row counts as a miss. disc_gain_span runs at 1.14 V and -30 C at every corner, "
        "as its row says. Rows held at named corners only, such as power, and rows under mismatch are "
        "left out.",
    )
    lines = ["Crossed corners", "==============="]
    for paragraph in intro:
        lines += [""] + textwrap.wrap(paragraph, 100)
    lines.append("")
    lines += list_table([["row", "limit"] + corners]
                        + [[row.name, row.limit()] + [cells[corner].text() for corner in corners]
                           for row, cells in table])
    lines.append("")
    if misses:
        lines += [f"{len(misses)} of {len(results)} results missed:", ""]
        lines += [f"- {name} at {corner}: {cell.text()}" for name, corner, cell in misses]
    else:
        lines.append(f"All {len(results)} results met their limits.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder of `make crossed`")
    parser.add_argument("config", help="the configuration that the run simulated")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    rows = config_rows(arguments.config)
    table = collect(arguments.folder, rows, arguments.benches, arguments.corners)
    netlists = bench_netlists(arguments.folder, arguments.benches, arguments.corners)
    text = document(table, read_run(arguments.folder), arguments.corners, arguments.config, netlists)
    pathlib.Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
