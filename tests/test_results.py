import pytest

from court import results
from court.results import main, netlist, read_values, row_benches, table

HEADER = "row,where,value,unit,netlist\n"
SCHEMATIC = {"jitter_10fc": "schematic", "dac_dnl": "schematic", "power": "schematic", "hyst_low": "schematic"}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_corners_land_in_their_columns(tmp_path):
    path = write(tmp_path, "jitter_10fc,ss_1v14_m30c,20.5,ps,schematic\njitter_10fc,tt_1v20_27c,18.9,ps,schematic\n")
    line = table(read_values(path), ["jitter_10fc"], SCHEMATIC).splitlines()[2]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[:5] == ["jitter_10fc", "ps", "schematic", "18.9", "20.5"]


def test_samples_show_their_spread_in_any_order(tmp_path):
    for order in ((0.02, 0.013), (0.013, 0.02)):
        text = "".join(f"dac_dnl,tt_1v20_27c sample {i},{value},LSB,schematic\n" for i, value in enumerate(order))
        assert "0.013 to 0.02 (2 samples)" in table(read_values(write(tmp_path, text)), ["dac_dnl"], SCHEMATIC)


def test_row_without_values_says_so(tmp_path):
    path = write(tmp_path, "power,tt_1v20_27c,1.2,mW,schematic\n")
    assert "not run" in table(read_values(path), ["walk_residual"], SCHEMATIC)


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


def test_rows_find_their_bench_through_includes(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text('[[spec]]\nname = "hyst_low"\nfigure = "hyst.low_mv"\nmax = 0.5\n')
    config = tmp_path / "signoff" / "court.toml"
    config.write_text('include = "signoff/limits.toml"\n[[spec]]\nname = "power"\nfigure = "channel.power_mw"\nmax = 2\n')
    assert row_benches(config) == {"hyst_low": "hyst", "power": "channel"}
    with pytest.raises(FileNotFoundError):
        row_benches(tmp_path / "signoff" / "missing.toml")


def test_table_from_a_run_marks_each_row(tmp_path, capsys):
    run = run_folder(tmp_path, "hyst", "* court_disc, extracted by Magic\n")
    startup = run / "spec" / "startup" / "tt_1v20_27c"
    startup.mkdir(parents=True)
    (startup / "cells.spice").write_text("* court_bias\n")
    (run / "spec" / "values.csv").write_text(HEADER + "hyst_low,tt_1v20_27c,0.07,mV,schematic\n"
                                             "bias_startup,tt_1v20_27c,0.2,us,schematic\n")
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "court.toml"
    config.write_text('[[spec]]\nname = "hyst_low"\nfigure = "hyst.low_mv"\nmax = 0.5\n'
                      '[[spec]]\nname = "bias_startup"\nfigure = "startup.settle_us"\nmax = 20\n')
    main([str(run), str(config), "hyst_low", "bias_startup"])
    lines = capsys.readouterr().out.splitlines()
    assert "| extracted court_disc |" in lines[2] and "| schematic |" in lines[3]


def test_model_rows_say_that_they_come_from_the_model():
    assert results.source("model", "extracted court_disc") == "model, fitted to runs on extracted court_disc"
    assert results.source("timing", "extracted court_disc") == "extracted court_disc"


def test_rst_table_holds_every_corner_cell_in_order():
    values = {"power": {"unit": "mW", "by_corner": {"tt_1v20_27c": [1.28], "ff_1v26_50c": [1.5, 1.4]}}}
    text = results.rst_table(values, ["power", "missing"], {"power": "schematic"})
    lines = text.splitlines()
    assert lines[0] == ".. list-table::"
    power = lines.index("   * - power")
    assert lines[power + 1:power + 3 + len(results.CORNERS)] == [
        "     - mW", "     - schematic", "     - 1.28", "     - ", "     - ", "     - ", "     - 1.4 to 1.5 (2 samples)"]
    assert "     - not run" in lines
