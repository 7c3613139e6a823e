"""Specification rows and corners of a sign-off configuration."""

import functools
import pathlib
import tomllib
from dataclasses import dataclass

from court.ngspice import project_root

LIMITS = "signoff/court.limits.toml"


@dataclass
class Row:
    name: str
    bench: str
    samples: int = 0
    unit: str = ""
    minimum: float = None
    maximum: float = None
    corners: tuple = ()
    stretch: bool = False

    def limit(self, unit=True):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return ", ".join(parts) + (f" {self.unit}" if unit and self.unit else "")


def config_rows(path, root=None):
    """Spec rows of a configuration and its includes, in the order that they are read."""
    path = pathlib.Path(path)
    root = pathlib.Path(root) if root is not None else pathlib.Path.cwd()
    rows = []
    seen = set()

    def read(file):
        if file in seen:
            raise ValueError(f"{file} is included twice")
        seen.add(file)
        if not file.is_file():
            raise FileNotFoundError(f"no configuration {file}")
        table = tomllib.loads(file.read_text())
        included = table.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(root / name)
        for row in table.get("spec", []):
            bench, dot, _ = row["figure"].partition(".")
            if not dot:
                raise ValueError(f"row {row['name']} has no bench in its figure {row['figure']}")
            rows.append(Row(row["name"], bench, row.get("samples", 0), row.get("unit", ""), row.get("min"),
                            row.get("max"), tuple(row.get("corners", ())), row.get("stretch", False)))

    read(path if path.is_absolute() else root / path)
    return rows


@functools.cache
def corner_names(path=None):
    """Names of the [[corner]] tables of the specification's limits file, in file order."""
    path = pathlib.Path(path) if path is not None else project_root() / LIMITS
    if not path.is_file():
        raise FileNotFoundError(f"no limits file {path}")
    corners = tomllib.loads(path.read_text()).get("corner", [])
    names = tuple(corner.get("name", "") for corner in corners)
    if not names:
        raise ValueError(f"{path} gives no corner")
    if not all(names) or len(set(names)) != len(names):
        raise ValueError(f"{path} has a corner without a name or a name given twice: {list(names)}")
    return names
