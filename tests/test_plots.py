import math
import pathlib
import shutil

import numpy as np
import pytest

from court.plots import (PlotError, corrected_jitter_figure, dac_curves, hyst_figure, log_figures, main,
                         read_dac_levels, read_hysteresis, read_jitter_estimate, read_model_record, read_pulses,
                         read_supply, read_walk, run_folders, spec_limit, walk_figure)

CASES = pathlib.Path(__file__).parent / "cases" / "plots"


# log figures

def test_hysteresis_from_a_log():
    assert read_hysteresis(CASES / "hyst_run.txt") == pytest.approx([0.0706, 0.61, 0.9, 6.87])


def test_figure_inside_a_longer_line():
    text = "ngspice 3 -> code0_mv = 0.25, code1_mv = 1.5e+00 and more\ncode10_mv = 99\n"
    assert log_figures(text, ["code0_mv", "code1_mv"], "log") == {"code0_mv": 0.25, "code1_mv": 1.5}


def test_supply_transfer_from_a_log():
    frequency, gain = read_supply(CASES / "channel_command.txt")
    assert frequency.tolist() == [1e6, 10e6, 100e6]
    assert gain.tolist() == [-42.1, -25.0, -7.5]


@pytest.mark.parametrize("text, message", [
    ("code0_mv = 0.1\ncode1_mv = 0.5\ncode2_mv = 0.9\n", "prints no code3_mv"),
    ("code0_mv = 0.1\ncode1_mv = 0.5\ncode2_mv = 0.9\ncode3_mv = nan\n", "not a number"),
    ("code0_mv = 0.1\ncode1_mv = 0.5\ncode2_mv = 0.9\ncode3_mv = 6\ncode3_mv = 7\n", "different values"),
    ("code0_mv = 0.1\ncode1_mv = 0.5\ncode2_mv = -0.9\ncode3_mv = 6\n", "not positive"),
    ("Error: no such vector\ncode0_mv = 0.1\ncode1_mv = 0.5\ncode2_mv = 0.9\ncode3_mv = 6\n", "ngspice failed"),
])
def test_bad_hysteresis_log_fails(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(PlotError, match=message):
        read_hysteresis(path)


def test_missing_log_names_the_file(tmp_path):
    with pytest.raises(PlotError, match="missing input file .*command.log"):
        read_supply(tmp_path / "command.log")


# preamplifier record

def write_pulses(path, stop=102e-9, amplitudes=(0.02, 0.035, 0.07, 0.3)):
    """sig resting at 0.8 V with triangle pulses of known height after each hit, and a slow drift."""
    time = np.arange(0, stop, 10e-12)
    sig = 0.8 + 0.01 * time / 100e-9
    for amplitude, start in zip(amplitudes, (3e-9, 28e-9, 53e-9, 78e-9)):
        sig = sig + amplitude * np.clip(1 - abs(time - start - 2e-9) / 2e-9, 0, None)
    lines = [" time              v(sig)"] + [f" {t:.10e}  {v:.10e}" for t, v in zip(time, sig)]
    path.write_text("\n".join(lines) + "\n")


def test_pulses_are_cut_at_their_hits(tmp_path):
    path = tmp_path / "preamp_3pf.txt"
    write_pulses(path)
    pulses = read_pulses(path)
    assert sorted(pulses) == [6e-15, 10e-15, 20e-15]
    for charge, height in ((6e-15, 0.02), (10e-15, 0.035), (20e-15, 0.07)):
        time, sig = pulses[charge]
        assert time[0] == pytest.approx(0, abs=1e-11) and time[-1] == pytest.approx(10e-9, abs=2e-11)
        # the rest is the mean of the nanosecond before the hit, so the drift adds 2.5 ns of its slope
        assert sig.max() == pytest.approx(height + 0.25e-3, abs=2e-5)
        assert time[np.argmax(sig)] == pytest.approx(2e-9, abs=2e-11)


def test_short_or_garbled_pulse_record_fails(tmp_path):
    path = tmp_path / "preamp_3pf.txt"
    write_pulses(path, stop=60e-9)
    with pytest.raises(PlotError, match="short of the 20 fC hit"):
        read_pulses(path)
    write_pulses(path)
    path.write_text(path.read_text() + " 1.02e-07\n")
    with pytest.raises(PlotError, match="garbled"):
        read_pulses(path)


# DAC levels

def write_levels(path, levels, codes=None):
    codes = np.arange(len(levels)) if codes is None else codes
    path.write_text("".join(f" {code:.10e}  {level:.10e} \n" for code, level in zip(codes, levels)))


def test_dac_transfer_and_dnl(tmp_path):
    codes = np.arange(256)
    levels = 0.672 + 1e-3 * codes + 0.3e-3 * (codes >= 60) - 0.15e-3 * (codes >= 190)
    path = tmp_path / "dac_levels.txt"
    write_levels(path, levels)
    transfer, dnl = dac_curves(read_dac_levels(path))
    lsb = (levels[255] - levels[0]) / 255
    assert transfer[128] == 0
    assert transfer[0] == pytest.approx((levels[0] - levels[128]) * 1e3)
    assert dnl.size == 255
    assert dnl[59] == pytest.approx((1.3e-3) / lsb - 1, abs=1e-6)
    assert dnl[189] == pytest.approx((0.85e-3) / lsb - 1, abs=1e-6)
    assert abs(dnl).max() == pytest.approx(abs(dnl[59]))


def test_bad_dac_levels_fail(tmp_path):
    path = tmp_path / "dac_levels.txt"
    write_levels(path, np.linspace(0.9, 0.7, 256))
    with pytest.raises(PlotError, match="fall or stay flat"):
        dac_curves(read_dac_levels(path))
    write_levels(path, np.linspace(0.7, 0.9, 255))
    with pytest.raises(PlotError, match="255 rows"):
        read_dac_levels(path)
    write_levels(path, np.linspace(0.7, 0.9, 256), codes=np.arange(256)[::-1])
    with pytest.raises(PlotError, match="in order"):
        read_dac_levels(path)
    path.write_text("code level\n0 0.7\n")
    with pytest.raises(PlotError, match="garbled"):
        read_dac_levels(path)
    with pytest.raises(PlotError, match="missing input file"):
        read_dac_levels(tmp_path / "none.txt")


# run folders

def test_samples_are_found_in_number_order(tmp_path):
    for name in ("tt_1v20_27c", "tt_1v20_27c_sample_10", "tt_1v20_27c_sample_2", "ss_1v14_50c"):
        (tmp_path / name).mkdir()
    corners, samples = run_folders([tmp_path])
    assert sorted(corners) == ["ss_1v14_50c", "tt_1v20_27c"]
    assert [index for index, _ in samples["tt_1v20_27c"]] == [2, 10]


def test_unknown_or_repeated_run_folder_fails(tmp_path):
    (tmp_path / "one" / "nokit_1v20_27c").mkdir(parents=True)
    with pytest.raises(PlotError, match="neither a corner"):
        run_folders([tmp_path / "one"])
    (tmp_path / "two" / "tt_1v20_27c").mkdir(parents=True)
    (tmp_path / "three" / "tt_1v20_27c").mkdir(parents=True)
    with pytest.raises(PlotError, match="repeats"):
        run_folders([tmp_path / "two", tmp_path / "three"])
    with pytest.raises(PlotError, match="missing run folder"):
        run_folders([tmp_path / "four"])


def test_hysteresis_needs_the_typical_corner(tmp_path):
    (tmp_path / "ss_1v14_50c").mkdir()
    with pytest.raises(PlotError, match="no run at tt_1v20_27c"):
        hyst_figure([tmp_path])


# sweep records

def test_model_record():
    rows = read_model_record(CASES / "model_record.csv")
    assert len(rows) == 26
    first = rows[0]
    assert (first["charge_fc"], first["sensor_pf"]) == (1, 3)
    assert math.isnan(first["toa_ns"]) and math.isnan(first["jitter_ps"])
    ten = [row for row in rows if row["charge_fc"] == 10 and row["sensor_pf"] == 6][0]
    assert (ten["toa_ns"], ten["tot_ns"], ten["jitter_ps"]) == (1.8, 4.9425, 45.0)


def test_walk_record():
    rows = read_walk(CASES / "walk.csv")
    assert [row["role"] for row in rows].count("test") == 7
    assert math.isnan(rows[0]["residual_ps"])
    assert rows[-1] == pytest.approx({"source": "transistor", "role": "test", "charge_fc": 20, "toa_ns": 1.4,
                                      "tot_ns": 8.2106, "residual_ps": -8.0, "line": 17})


@pytest.mark.parametrize("line, message", [
    ("robot,test,10,1.5,6.4,2", "source is 'robot'"),
    ("model,test,ten,1.5,6.4,2", "charge_fc is 'ten'"),
    ("model,test,10,1.5,6.4", "one value per column"),
    ("model,test,10,1.5,6.4,", "test hit without a residual"),
    ("model,calibration,10,,6.4,", "toa_ns is ''"),
])
def test_garbled_walk_record_fails(tmp_path, line, message):
    path = tmp_path / "walk.csv"
    path.write_text("source,role,charge_fc,toa_ns,tot_ns,residual_ps\n" + line + "\n")
    with pytest.raises(PlotError, match=message):
        read_walk(path)


def test_record_without_its_columns_fails(tmp_path):
    path = tmp_path / "model_record.csv"
    path.write_text("charge_fc,toa_ns\n10,1.5\n")
    with pytest.raises(PlotError, match="no header"):
        read_model_record(path)
    path.write_text("charge_fc,sensor_pf,toa_ns,tot_ns,jitter_ps\n")
    with pytest.raises(PlotError, match="no records"):
        read_model_record(path)


def test_walk_rms_in_the_legend():
    figure, _ = walk_figure(CASES / "walk.csv")
    labels = figure.axes[0].get_legend_handles_labels()[1]
    assert "model, 5 hits, rms 2.61 ps" in labels
    assert "transistor, 2 hits, rms 7.07 ps" in labels
    assert f"limit, {spec_limit('walk_residual', 'max'):g} ps rms" in labels


def test_limits_come_from_the_specification():
    assert spec_limit("hyst_low", "max") == 0.5
    assert spec_limit("hyst_high", "min") == 3.0
    with pytest.raises(PlotError):
        spec_limit("hyst_low", "min")
    with pytest.raises(PlotError):
        spec_limit("nokit_row", "max")


# jitter record

JITTER_RUN = CASES / "jitter"
JITTER_HEADER = "charge_fc,toa_ns,tot_ns,raw_ps,release_ps,f_prime,corrected_ps\n"


def test_jitter_record():
    rows = read_jitter_estimate(JITTER_RUN / "ss_1v14_50c" / "spec" / "jitter" / "ss_1v14_50c" / "jitter_estimate.csv")
    assert [row["charge_fc"] for row in rows] == [6, 10, 20, 60]
    assert math.isnan(rows[0]["corrected_ps"])
    assert (rows[1]["raw_ps"], rows[1]["release_ps"], rows[1]["f_prime"], rows[1]["corrected_ps"]) == \
        (30, 220, -0.35, 79.43)


@pytest.mark.parametrize("lines, message", [
    ("10,1.6,9.8,24,180,-0.3,56.55\n6,1.86,9.2,40,200,-0.25,58.31\n", "rising order"),
    ("10,1.6,9.8,24,180,-0.3,56.55\n10,1.6,9.8,24,180,-0.3,56.55\n", "rising order"),
    ("10,1.6,9.8,,180,-0.3,56.55\n", "partly blank"),
    ("10,1.6,9.8,-24,180,-0.3,56.55\n", "not positive"),
    ("10,1.6,9.8,24,180,0.3,56.55\n", "does not follow"),
    ("10,1.6,9.8,180,24,-0.3,56.55\n", "does not follow"),
    ("10,1.6,9.8,24,180,-0.3,ps\n", "not a number"),
    ("6,,,,,,\n", "no charge that fires"),
])
def test_garbled_jitter_record_fails(tmp_path, lines, message):
    path = tmp_path / "jitter_estimate.csv"
    path.write_text(JITTER_HEADER + lines)
    with pytest.raises(PlotError, match=message):
        read_jitter_estimate(path)


def test_corrected_jitter_draws_both_corners():
    figure, _ = corrected_jitter_figure(JITTER_RUN)
    axis = figure.axes[0]
    labels = axis.get_legend_handles_labels()[1]
    assert "tt_1v20_27c, corrected" in labels
    assert "ss_1v14_50c, corrected (no pulse at 6 fC)" in labels
    assert f"limit at 10 fC, {spec_limit('corrected_jitter_10fc', 'max'):g} ps" in labels
    corrected = axis.get_lines()[labels.index("ss_1v14_50c, corrected (no pulse at 6 fC)")]
    assert corrected.get_xdata().tolist() == [10, 20, 60]
    assert corrected.get_ydata().tolist() == [79.43, 48.81, 20.87]
    raw = axis.get_lines()[labels.index("tt_1v20_27c, raw TOA")]
    assert raw.get_ydata().tolist() == [40, 24, 12, 4]
    assert "extracted" in figure.texts[-1].get_text() and "estimates from .noise" in figure.texts[-1].get_text()


def test_corrected_jitter_needs_both_corners(tmp_path):
    shutil.copytree(JITTER_RUN / "tt_1v20_27c", tmp_path / "tt_1v20_27c")
    with pytest.raises(PlotError, match="missing input file .*ss_1v14_50c.*jitter_estimate.csv"):
        corrected_jitter_figure(tmp_path)


def test_corrected_jitter_plot_is_written(tmp_path):
    assert main(["--jitter-run", str(JITTER_RUN), "--only", "corrected_jitter", "--output", str(tmp_path)]) == 0
    assert (tmp_path / "corrected_jitter_charge.png").stat().st_size < 300_000


# command line

def test_walk_plot_is_written(tmp_path):
    assert main(["--sweep", str(CASES), "--only", "walk", "--output", str(tmp_path)]) == 0
    from PIL import Image
    with Image.open(tmp_path / "walk_residual.png") as image:
        assert image.size == (600, 400)
    assert (tmp_path / "walk_residual.png").stat().st_size < 60_000


def test_missing_input_fails_and_writes_nothing(tmp_path, capsys):
    assert main(["--sweep", str(tmp_path / "none"), "--only", "jitter", "--output", str(tmp_path / "out")]) == 1
    assert "model_record.csv" in capsys.readouterr().err
    assert not list((tmp_path / "out").glob("*.png"))
