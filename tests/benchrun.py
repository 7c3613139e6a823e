"""Runs a deck from benches/ at tt on stand-in cells from tests/cases/."""

import os
import pathlib
import re
import subprocess
import tomllib

from court.ngspice import SpiceError, check_log, parse_figures, project_root, write_spiceinit

CASES = pathlib.Path(__file__).parent / "cases"
ANY_FIGURE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class BenchRun:

    def __init__(self, log, status):
        self.log = log
        self.status = status
        self.figures = parse_figures(log)

    def clean(self, *required):
        """The figures of a run that must have finished without an error."""
        if self.status != 0:
            raise SpiceError(f"ngspice exited with {self.status}")
        return check_log(self.log, required)

    def printed(self):
        """Every 'name = value' line, including names that parse_figures does not take."""
        lines = (ANY_FIGURE.match(line) for line in self.log.splitlines())
        return {match.group(1): match.group(2) for match in lines if match}

    def fails(self, figure):
        """True when the run cannot pass the spec row of this figure."""
        if self.status != 0:
            return True
        try:
            check_log(self.log)
        except SpiceError:
            return True
        if figure not in self.figures:
            return True
        low, high = limits(figure)
        value = self.figures[figure]
        return (low is not None and value < low) or (high is not None and value > high)


def limits(figure):
    """The min and max of the first spec row that judges this figure of a bench."""
    for name in ("court.limits.toml", "court.toml"):
        table = tomllib.loads((project_root() / "signoff" / name).read_text())
        for row in table.get("spec", []):
            if row["figure"].split(".", 1)[1] == figure:
                return row.get("min"), row.get("max")
    raise KeyError(f"no spec row judges {figure}")


def spice_options():
    config = tomllib.loads((project_root() / "signoff" / "court.toml").read_text())
    return config["spice"]["options"]


def run_bench(bench, standin, folder, **parameters):
    """Runs benches/BENCH.spice with the cells of tests/cases/STANDIN.spice.

    The stand-in cells read their behaviour from global parameters, which are
    written into the header here.
    """
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    deck = (project_root() / "benches" / f"{bench}.spice").read_text()
    body = deck.split("\n", 1)[1]
    header = [
        f"* {bench} on {standin}",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".option {spice_options()}",
        ".temp 27",
        ".param vdd=1.2",
    ]
    header += [f".param {name}={value}" for name, value in parameters.items()]
    header.append(f".include {CASES / standin}.spice")

    folder = pathlib.Path(folder)
    write_spiceinit(folder)
    (folder / "bench.sp").write_text("\n".join(header) + "\n" + body)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            errors="replace", timeout=300)
    (folder / "bench.log").write_text(result.stdout)
    return BenchRun(result.stdout, result.returncode)
