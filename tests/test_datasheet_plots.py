import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots  # noqa: E402


def write_run(folder, bow_lsb):
    folder.mkdir(parents=True)
    codes = np.arange(256)
    lsb = 1.5e-6
    bow = bow_lsb * lsb * np.sin(np.pi * codes / 255)
    plus = codes * lsb + bow / 2
    minus = (255 - codes) * lsb - bow / 2
    (folder / "linearity.txt").write_text(
        "".join(f"{code} {p:.12e} {m:.12e}\n" for code, p, m in zip(codes, plus, minus)))
    return folder


@pytest.mark.parametrize("order", [(0.2, 0.6), (0.6, 0.2)])
def test_worst_sample_takes_the_larger_inl_in_either_order(tmp_path, order):
    folders = [write_run(tmp_path / f"tt_range_high_0_sample_{index}", bow)
               for index, bow in enumerate(order)]
    folder, figure = datasheet_plots.worst_sample(folders)
    assert figure == pytest.approx(0.6, rel=1e-3)
    assert folder == folders[order.index(0.6)]


def test_range_folders_keep_one_range(tmp_path):
    low = write_run(tmp_path / "ss_1v14_0c_range_high_0_sample_10007", 0.1)
    write_run(tmp_path / "ss_1v14_0c_range_high_1_sample_10007", 0.1)
    assert datasheet_plots.range_folders(tmp_path, 0) == [low]
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.range_folders(tmp_path / "ss_1v14_0c_range_high_0_sample_10007", 1)


def test_worst_sample_refuses_a_garbled_run(tmp_path):
    folder = write_run(tmp_path / "tt_range_high_0_sample_1", 0.1)
    (folder / "linearity.txt").write_text("0 1e-6\n")
    with pytest.raises(datasheet_plots.linearity.LinearityError):
        datasheet_plots.worst_sample([folder])
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.worst_sample([])


def test_read_wrdata_checks_its_columns(tmp_path):
    path = tmp_path / "settle_step.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    time, (first, second) = datasheet_plots.read_wrdata(path, 2)
    assert list(first) == [1, 3] and list(second) == [2, 4] and time[1] == 1e-9
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_wrdata(path, 3)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_wrdata(tmp_path / "missing.txt", 2)


def write_dem_readings(folder, dem):
    lsb = 1.5e-6
    with open(folder / "model_readings.txt", "w") as out:
        for code in range(256):
            for update in range(15):
                ripple = 0.3 * lsb * (update % 2) * (0 < code < 255)
                out.write(f"0 {code * 15 + update} {code} {dem} {code * lsb + ripple:.9e} "
                          f"{(255 - code) * lsb:.9e}\n")


def test_dem_plot_takes_a_held_dem_schedule(tmp_path):
    folder = write_run(tmp_path / "ss_1v14_0c_range_high_0_sample_1", 0.2)
    write_dem_readings(folder, 1)
    datasheet_plots.plot_dem(datasheet_plots.pyplot(), folder, tmp_path / "dem.png")
    assert (tmp_path / "dem.png").stat().st_size > 0
    write_dem_readings(folder, 0)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.plot_dem(datasheet_plots.pyplot(), folder, tmp_path / "plain.png")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.plot_dem(datasheet_plots.pyplot(), tmp_path / "missing", tmp_path / "none.png")
