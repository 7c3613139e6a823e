import pathlib

import numpy as np
import pytest

from court import ngspice
from court.ngspice import SpiceError, check_log, parse_figures, print_figures, read_table

CASES = pathlib.Path(__file__).parent / "cases"


def test_figures_from_log():
    figures = parse_figures((CASES / "ngspice_good_log.txt").read_text())
    assert figures["sigma_mv"] == pytest.approx(0.734)
    assert figures["lsb_mv"] == pytest.approx(1.02e0)
    assert figures["edges"] == 3


def test_named_figures_anywhere_on_a_line():
    text = "-> code0_mv = 0.25, code1_mv = 1.5e+00;\nx.code0_mv = 9\ncode0_mv = .25\n"
    assert parse_figures(text, ["code1_mv", "code0_mv"]) == {"code1_mv": 1.5, "code0_mv": 0.25}
    assert parse_figures(text) == {"code0_mv": 0.25}


@pytest.mark.parametrize("text, message", [
    ("code1_mv = 1\n", "run.log prints no code0_mv"),
    ("code0_mv = nan\n", "run.log prints code0_mv = nan, which is not a number"),
    ("code0_mv = 2\ncode0_mv = 3\n", "run.log prints code0_mv more than once, with different values"),
    ("code0_mv = 3\ncode0_mv = 2\n", "more than once"),
])
def test_named_figure_missing_garbled_or_repeated_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        parse_figures(text, ["code0_mv"], source="run.log")


def test_error_line_fails():
    with pytest.raises(SpiceError):
        check_log((CASES / "ngspice_error_log.txt").read_text())


def test_missing_figure_fails():
    with pytest.raises(SpiceError):
        check_log((CASES / "ngspice_good_log.txt").read_text(), required=("jitter_ps",))


def test_table_reads_named_columns():
    table = read_table(CASES / "sweep_good.txt", ["v-sweep", "v(out)"])
    assert np.allclose(table["v-sweep"], [0, 1, 2])
    assert np.allclose(table["v(out)"], [1.2, 1.1, 0.0])


def test_garbled_tables_fail():
    with pytest.raises(SpiceError):
        read_table(CASES / "sweep_garbled.txt", ["v-sweep", "v(out)"])
    with pytest.raises(SpiceError):
        read_table(CASES / "sweep_good.txt", ["v(thr)"])
    with pytest.raises(SpiceError):
        read_table(CASES / "no_such_file.txt", ["v-sweep"])


def test_channel_model_is_loaded_only_when_asked(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    ngspice.write_spiceinit(tmp_path)
    assert ngspice.MODEL_OSDI not in (tmp_path / ".spiceinit").read_text()


def test_channel_model_comes_from_the_sign_off_start_up_file(tmp_path, monkeypatch):
    built = tmp_path / "court_channel.osdi"
    built.write_bytes(b"")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"osdi /opt/pdk/psp103.osdi\nosdi '{built}'\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    run = tmp_path / "run"
    run.mkdir()
    ngspice.write_spiceinit(run, model=True)
    assert f"osdi {built}" in (run / ".spiceinit").read_text().splitlines()


def test_missing_channel_model_fails(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("osdi /opt/pdk/psp103.osdi\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    with pytest.raises(ngspice.SpiceError):
        ngspice.write_spiceinit(tmp_path, model=True)
    (init / ".spiceinit").write_text(f"osdi '{tmp_path / 'gone' / 'court_channel.osdi'}'\n")
    with pytest.raises(ngspice.SpiceError):
        ngspice.write_spiceinit(tmp_path, model=True)


def test_printed_figures_read_back_as_printed(capsys):
    print_figures({"jitter_10fc_ps": 21.6963, "edges": 3, "offset_mv": -0.5418})
    printed = capsys.readouterr().out
    assert printed.splitlines() == ["jitter_10fc_ps = 21.6963", "edges = 3", "offset_mv = -0.5418"]
    assert parse_figures(printed) == {"jitter_10fc_ps": 21.6963, "edges": 3.0, "offset_mv": -0.5418}
