import pytest

from court.results import read_values, table

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_corners_land_in_their_columns(tmp_path):
    path = write(tmp_path, "jitter_10fc,ss_1v14_m30c,20.5,ps,schematic\njitter_10fc,tt_1v20_27c,18.9,ps,schematic\n")
    line = table(read_values(path), ["jitter_10fc"]).splitlines()[2]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[:5] == ["jitter_10fc", "ps", "schematic", "18.9", "20.5"]


def test_netlist_of_each_row_is_named(tmp_path):
    path = write(tmp_path, "hyst_low,tt_1v20_27c,0.07,mV,extracted\npower,tt_1v20_27c,1.2,mW,schematic\n")
    lines = table(read_values(path), ["hyst_low", "power"]).splitlines()
    assert "| extracted |" in lines[2] and "| schematic |" in lines[3]


def test_samples_show_their_spread_in_any_order(tmp_path):
    for order in ((0.02, 0.013), (0.013, 0.02)):
        text = "".join(f"dac_dnl,tt_1v20_27c sample {i},{value},LSB,schematic\n" for i, value in enumerate(order))
        assert "0.013 to 0.02 (2 samples)" in table(read_values(write(tmp_path, text)), ["dac_dnl"])


def test_row_without_values_says_so(tmp_path):
    path = write(tmp_path, "power,tt_1v20_27c,1.2,mW,schematic\n")
    assert "not run" in table(read_values(path), ["walk_residual"])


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
