import atexit
import pathlib
import shutil
import tempfile

import pytest

from court.configuration import config_rows
from court.corners import collect, document, main, parse_log, read_run
from court.ngspice import project_root

CASES = project_root() / "tests" / "cases" / "crossed"


def run_folder():
    """The cases as a `make crossed` folder: the stand-in logs are kept as .log.txt in the tree."""
    folder = pathlib.Path(tempfile.mkdtemp(prefix="crossed"))
    atexit.register(shutil.rmtree, folder, True)
    for case in CASES.iterdir():
        shutil.copy(case, folder / case.name.removesuffix(".txt") if case.name.endswith(".log.txt") else folder)
    return folder


CROSSED = run_folder()
CONFIG = "tests/cases/crossed/court.toml"
BENCHES = ["startup", "hyst"]
CORNERS = ["cold", "hot"]


def table():
    return collect(CROSSED, config_rows(CONFIG, project_root()), BENCHES, CORNERS)


def cells():
    return {(row.name, corner): cell for row, by_corner in table() for corner, cell in by_corner.items()}


def test_rows_follow_includes_and_skip_sampled_and_named_corners():
    names = [row.name for row, _ in table()]
    assert names == ["settle", "live", "low"]
    rows = {row.name: row for row in config_rows(CONFIG, project_root())}
    assert rows["live"].limit() == "at least 5, at most 20 uA"
    assert rows["settle"].limit() == "at most 20 us"


def test_known_verdicts():
    found = cells()
    assert found["live", "cold"].text() == "10.587 met"
    assert found["live", "cold"].at == "temp=-30 vdd=1.14"
    assert found["live", "hot"].text() == "24.542 missed"
    assert found["settle", "hot"].text() == "1000 missed"
    assert not found["settle", "cold"].missed()
    assert found["settle", "hot"].missed()


def test_crash_and_missing_run_are_misses():
    found = cells()
    assert found["low", "cold"].status == "crashed"
    assert "not measured" in found["low", "cold"].text()
    assert found["low", "hot"].status == "crashed"
    assert found["low", "hot"].reason == "not run"
    assert found["low", "hot"].missed()


def test_run_that_printed_no_row_is_a_crash(tmp_path):
    shutil.copytree(CROSSED, tmp_path, dirs_exist_ok=True)
    (tmp_path / "startup.hot.log").write_text("Traceback (most recent call last):\n")
    found = collect(tmp_path, config_rows(CONFIG, project_root()), ["startup"], CORNERS)
    hot = {row.name: by_corner["hot"] for row, by_corner in found}
    assert hot["live"].status == "crashed"
    assert "exit status 1" in hot["live"].reason


def test_document_names_run_and_lists_every_miss():
    text = document(table(), read_run(CROSSED), CORNERS, CONFIG)
    assert "0123abc" in text and "2026-12-20" in text and "schematic" in text
    assert "4 of 6 results missed" in text
    for line in text.splitlines():
        assert line.strip() != "-", "a blank cell"


def test_document_names_the_extracted_cells_by_bench():
    text = document(table(), read_run(CROSSED), CORNERS, CONFIG, {"hyst": "extracted court_disc", "startup": "schematic"})
    assert "the extracted court_disc in hyst" in " ".join(text.split())
    assert "the schematic of every other block" in " ".join(text.split())


@pytest.mark.parametrize("name", ["garbled.log", "stranger.log"])
def test_unreadable_logs_fail(tmp_path, name):
    shutil.copytree(CROSSED, tmp_path, dirs_exist_ok=True)
    shutil.copy(CROSSED / name, tmp_path / "startup.cold.log")
    with pytest.raises(ValueError):
        collect(tmp_path, config_rows(CONFIG, project_root()), BENCHES, CORNERS)


def test_verdict_at_another_corner_fails():
    with pytest.raises(ValueError):
        parse_log((CROSSED / "elsewhere.log").read_text(), "cold")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_run(tmp_path)
    (tmp_path / "run.txt").write_text("date 2026-12-20\n")
    with pytest.raises(ValueError):
        read_run(tmp_path)
    with pytest.raises(FileNotFoundError):
        collect(tmp_path / "nothing", config_rows(CONFIG, project_root()), BENCHES, CORNERS)
    with pytest.raises(FileNotFoundError):
        config_rows("tests/cases/crossed/nosuch.toml", project_root())
    with pytest.raises(ValueError):
        collect(CROSSED, config_rows(CONFIG, project_root()), ["dac"], CORNERS)


def test_main_writes_the_page(tmp_path, monkeypatch):
    monkeypatch.chdir(project_root())
    output = tmp_path / "corners.rst"
    assert main([str(CROSSED), CONFIG, "--benches", *BENCHES, "--corners", *CORNERS, "--output", str(output)]) == 0
    assert output.read_text().startswith("Crossed corners\n")
