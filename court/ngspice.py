"""Batch ngspice runs for the command benches."""

import os
import pathlib
import re
import subprocess

import numpy as np

OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
MODEL_OSDI = "court_channel.osdi"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE_PATTERNS = ("Error", "error:", "Timestep too small", "aborted")


class SpiceError(RuntimeError):
    """An ngspice run that did not finish cleanly or gave no usable result."""


def project_root():
    return pathlib.Path(__file__).resolve().parent.parent


def model_osdi():
    """The compiled channel model, as the sign-off configuration's [spice] osdi lists it.

    Outside a sign-off run there is no such list, and the project's own build is taken.
    """
    init_dir = os.environ.get("SPICE_USERINIT_DIR")
    if init_dir:
        init = pathlib.Path(init_dir) / ".spiceinit"
        if not init.is_file():
            raise SpiceError(f"no start-up file {init}")
        found = [line.split(None, 1)[1].strip().strip("'\"") for line in init.read_text().splitlines()
                 if line.startswith("osdi ") and line.rstrip().rstrip("'\"").endswith(MODEL_OSDI)]
        if not found:
            raise SpiceError(f"the sign-off start-up file {init} loads no {MODEL_OSDI}")
        path = pathlib.Path(found[0])
    else:
        path = project_root() / "build" / "model" / MODEL_OSDI
    if not path.is_file():
        raise SpiceError(f"the channel model is not built: {path}")
    return path


def write_spiceinit(folder, model=False):
    """Loads the kit's compiled models, and the channel model if asked, and puts the project on the source path."""
    pdk_root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    osdi_dir = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    stdcell_dir = pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI_MODELS:
        path = osdi_dir / name
        if not path.is_file():
            raise SpiceError(f"compiled model missing: {path}")
        lines.append(f"osdi {path}")
    if model:
        lines.append(f"osdi {model_osdi()}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{project_root()}' '{stdcell_dir}' )")
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def parse_figures(text, names=None, source="the log"):
    """Every 'name = number' line of an ngspice log, later lines winning.

    Given names, each is looked for anywhere on a line instead, and must be printed as a
    number with the same value every time. source names the log in the errors.
    """
    figures = {}
    if names is None:
        for line in text.splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return figures

    number = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
    for name in names:
        values = re.findall(rf"(?<![\w.]){re.escape(name)}\s*=\s*([^\s,;]+)", text)
        if not values:
            raise SpiceError(f"{source} prints no {name}")
        for value in values:
            if not number.fullmatch(value):
                raise SpiceError(f"{source} prints {name} = {value}, which is not a number")
        found = {float(value) for value in values}
        if len(found) > 1:
            raise SpiceError(f"{source} prints {name} more than once, with different values")
        figures[name] = found.pop()
    return figures


def print_figures(figures):
    """A bench's figures as the 'name = number' lines that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def check_log(text, required=()):
    """Raises on any failure line or on a missing required figure."""
    for line in text.splitlines():
        if any(pattern in line for pattern in FAILURE_PATTERNS):
            raise SpiceError(f"ngspice failed: {line.strip()}")
    figures = parse_figures(text)
    missing = [name for name in required if name not in figures]
    if missing:
        raise SpiceError(f"ngspice printed no value for: {', '.join(missing)}")
    return figures


def run(deck, folder, name, required=(), osdi=False):
    """Runs one deck in batch mode in its own folder and returns its printed figures."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, model=osdi)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = log_path.read_text(errors="replace")
    if status != 0:
        raise SpiceError(f"ngspice exited with {status} on {deck_path}")
    return check_log(text, required)


def read_table(path, columns):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SpiceError(f"data file {path} is garbled: {error}") from error
    if data.size == 0:
        raise SpiceError(f"data file {path} is empty")
    if len(header) != data.shape[1]:
        raise SpiceError(f"data file {path} has {data.shape[1]} columns for {len(header)} names")
    table = {}
    for column in columns:
        if column not in header:
            raise SpiceError(f"data file {path} has no column {column}")
        table[column] = data[:, header.index(column)]
    return table
