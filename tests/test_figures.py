import pytest

from court.configuration import corner_names
from court.figures import bench_figures, rst_table

CORNERS = corner_names()


def write_runs(root, values):
    for corner, text in values.items():
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)


def test_each_corner_keeps_its_own_figures(tmp_path):
    write_runs(tmp_path, {corner: f"toa_error_ps = {index + 1}.5\nnoise line\nfit_gain = {5 - index}\n"
                          for index, corner in enumerate(CORNERS)})
    found = bench_figures(tmp_path, "model")
    assert found["tt_1v20_27c"]["toa_error_ps"] == 1.5
    assert found["ff_1v26_50c"]["toa_error_ps"] == 5.5
    lines = rst_table(found, ["fit_gain", "toa_error_ps"], {"fit_gain": "gain"}).splitlines()
    gain = lines.index("   * - gain")
    assert lines[gain + 1:gain + 1 + len(CORNERS)] == [f"     - {5 - index}" for index in range(len(CORNERS))]


def test_missing_log_or_figure_fails(tmp_path):
    write_runs(tmp_path, {corner: "toa_error_ps = 1\n" for corner in CORNERS[:-1]})
    with pytest.raises(FileNotFoundError):
        bench_figures(tmp_path, "model")
    write_runs(tmp_path, {CORNERS[-1]: "garbled\n"})
    with pytest.raises(ValueError):
        bench_figures(tmp_path, "model")
    (tmp_path / "spec" / "model" / CORNERS[-1] / "command.log").write_text("walk_residual_ps = 0.3\n")
    with pytest.raises(KeyError):
        rst_table(bench_figures(tmp_path, "model"), ["toa_error_ps"])
