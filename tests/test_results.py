import pytest

from court import results
from court.configuration import Row, config_rows, corner_names
from court.ngspice import project_root
from court.results import limit_text, main, netlist, read_values, table

HEADER = "row,where,value,unit,netlist\n"
SCHEMATIC = {"jitter_10fc": "schematic", "dac_dnl": "schematic", "power": "schematic", "hyst_low": "schematic"}
LIMITS = {"jitter_10fc": "at most 40", "dac_dnl": "at most 0.5", "power": "at most 2", "walk_residual": "at most 10",
          "missing": "at least 1"}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_corners_land_in_their_columns(tmp_path):
    path = write(tmp_path, "jitter_10fc,ss_1v14_m30c,20.5,ps,schematic\njitter_10fc,tt_1v20_27c,18.9,ps,schematic\n")
    line = table(read_values(path), ["jitter_10fc"], SCHEMATIC, LIMITS).splitlines()[2]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[:6] == ["jitter_10fc", "ps", "at most 40", "schematic", "18.9", "20.5"]


def test_samples_show_their_spread_in_any_order(tmp_path):
    for order in ((0.02, 0.013), (0.013, 0.02)):
        text = "".join(f"dac_dnl,tt_1v20_27c sample {i},{value},LSB,schematic\n" for i, value in enumerate(order))
        assert "0.013 to 0.02 (2 samples)" in table(read_values(write(tmp_path, text)), ["dac_dnl"], SCHEMATIC, LIMITS)


def test_row_without_values_says_so(tmp_path):
    path = write(tmp_path, "power,tt_1v20_27c,1.2,mW,schematic\n")
    text = table(read_values(path), ["walk_residual"], SCHEMATIC, LIMITS)
    assert "| walk_residual |  | at most 10 |  | not run |" in text


def test_bad_files_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "missing.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        read_values(bad)
    with pytest.raises(ValueError):
        read_values(write(tmp_path, "power,nokit_corner,1.2,mW,schematic\n"))
    with pytest.raises(ValueError):
        read_values(write(tmp_path, "power,tt_1v20_27c,lots,mW,schematic\n"))


def run_folder(tmp_path, bench, header):
    folder = tmp_path / "run" / "spec" / bench / "tt_1v20_27c"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(header + ".subckt court_disc sig thr\n.ends court_disc\n")
    return tmp_path / "run"


def test_extracted_cells_are_named_from_the_run(tmp_path):
    run = run_folder(tmp_path, "hyst", "* The cells of bench hyst\n* court_disc, extracted by Magic\n")
    assert netlist(run, "hyst") == "extracted court_disc"
    plain = run_folder(tmp_path, "startup", "* The cells of bench startup\n* court_bias\n")
    assert netlist(plain, "startup") == "schematic"
    with pytest.raises(FileNotFoundError):
        netlist(run, "timing")


@pytest.mark.parametrize("row, text", [
    ("hyst_high", "at least 3"),
    ("jitter_10fc", "at most 40"),
    ("bias_live_current", "at least 5, at most 20"),
    ("edges_corners", "at least 3, at most 3"),
    ("jitter_6fc", "at most 40 (stretch)"),
])
def test_limits_of_known_rows(row, text):
    rows = {entry.name: entry for entry in config_rows("signoff/court.toml", project_root())}
    assert limit_text(rows[row]) == text


def test_limit_keeps_a_negative_or_zero_bound():
    assert limit_text(Row("swing", "hyst", minimum=-0.25, maximum=0)) == "at least -0.25, at most 0"
    assert limit_text(Row("swing", "hyst", maximum=0.5, stretch=True)) == "at most 0.5 (stretch)"


def write_config(tmp_path):
    """A configuration whose rows come partly through an include, as signoff/court.toml takes its limits."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(
        '[[spec]]\nname = "hyst_low"\nfigure = "hyst.low_mv"\nmax = 0.5\n'
        '[[spec]]\nname = "hyst_high"\nfigure = "hyst.high_mv"\nmin = 3\nstretch = true\n')
    config = tmp_path / "signoff" / "court.toml"
    config.write_text('include = "signoff/limits.toml"\n[[spec]]\nname = "bias_startup"\nfigure = "startup.settle_us"\n'
                      'min = 0.01\nmax = 20\n')
    return config


def test_table_from_a_run_marks_each_row(tmp_path, capsys):
    run = run_folder(tmp_path, "hyst", "* court_disc, extracted by Magic\n")
    startup = run / "spec" / "startup" / "tt_1v20_27c"
    startup.mkdir(parents=True)
    (startup / "cells.spice").write_text("* court_bias\n")
    (run / "spec" / "values.csv").write_text(HEADER + "hyst_low,tt_1v20_27c,0.07,mV,schematic\n"
                                             "bias_startup,tt_1v20_27c,0.2,us,schematic\n")
    config = write_config(tmp_path)
    main([str(run), str(config), "hyst_low", "bias_startup", "hyst_high"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("| row | unit | limit | netlist | tt_1v20_27c |")
    assert lines[2].startswith("| hyst_low | mV | at most 0.5 | extracted court_disc | 0.07 |")
    assert lines[3].startswith("| bias_startup | us | at least 0.01, at most 20 | schematic | 0.2 |")
    assert lines[4].startswith("| hyst_high |  | at least 3 (stretch) |  | not run |")


def test_row_that_the_configuration_lacks_fails(tmp_path):
    run = run_folder(tmp_path, "hyst", "* court_disc, extracted by Magic\n")
    (run / "spec" / "values.csv").write_text(HEADER + "hyst_low,tt_1v20_27c,0.07,mV,schematic\n")
    config = write_config(tmp_path)
    with pytest.raises(ValueError, match="no row hyst_typo"):
        main([str(run), str(config), "hyst_low", "hyst_typo"])
    with pytest.raises(FileNotFoundError):
        main([str(run), str(tmp_path / "signoff" / "missing.toml"), "hyst_low"])


def test_model_rows_say_that_they_come_from_the_model():
    assert results.source("model", "extracted court_disc") == "model, fitted to runs on extracted court_disc"
    assert results.source("timing", "extracted court_disc") == "extracted court_disc"


def test_rst_table_holds_every_corner_cell_in_order():
    values = {"power": {"unit": "mW", "by_corner": {"tt_1v20_27c": [1.28], "ff_1v26_50c": [1.5, 1.4]}}}
    text = results.rst_table(values, ["power", "missing"], {"power": "schematic"}, LIMITS)
    lines = text.splitlines()
    assert lines[0] == ".. list-table::"
    assert lines[3:8] == ["   * - row", "     - unit", "     - limit", "     - netlist", f"     - {corner_names()[0]}"]
    power = lines.index("   * - power")
    assert lines[power + 1:power + 4 + len(corner_names())] == [
        "     - mW", "     - at most 2", "     - schematic", "     - 1.28", "     - ", "     - ", "     - ",
        "     - 1.4 to 1.5 (2 samples)"]
    missing = lines.index("   * - missing")
    assert lines[missing + 1:missing + 4] == ["     - ", "     - at least 1", "     - "]
    assert "     - not run" in lines
