import tomllib

import pytest

from court.configuration import corner_names
from court.ngspice import project_root

CORNER = '[[corner]]\nname = "{}"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'


def test_corners_of_the_specification_in_file_order():
    assert corner_names() == ("tt_1v20_27c", "ss_1v14_m30c", "ss_1v14_50c", "ff_1v26_m30c", "ff_1v26_50c")


def test_corners_keep_the_order_of_any_file(tmp_path):
    for order in (("hot", "cold"), ("cold", "hot")):
        path = tmp_path / f"{order[0]}.limits.toml"
        path.write_text("".join(CORNER.format(name) for name in order))
        assert corner_names(path) == order


@pytest.mark.parametrize("text", ["", CORNER.format("hot") + CORNER.format("hot"), CORNER.format("")])
def test_missing_repeated_or_blank_corners_fail(tmp_path, text):
    path = tmp_path / "bad.limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        corner_names(path)
    with pytest.raises(FileNotFoundError):
        corner_names(tmp_path / "missing.limits.toml")


def test_layout_configuration_takes_the_same_corners():
    """The layout configuration keeps its own copy of the corners, which must not drift."""
    root = project_root() / "signoff"
    with open(root / "court_disc.toml", "rb") as handle:
        assert tomllib.load(handle)["include"] == "signoff/court_corners.limits.toml"
    with open(root / "court.limits.toml", "rb") as handle:
        specification = tomllib.load(handle)["corner"]
    with open(root / "court_corners.limits.toml", "rb") as handle:
        layout = tomllib.load(handle)["corner"]
    assert layout == specification
