import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import dem  # noqa: E402
import model  # noqa: E402

WEIGHTS = np.array(model.CELLS, dtype=float)
LSB = 1.5e-6
HIGH = 1


@pytest.fixture
def folder(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH"
    return tmp_path


# the unit output conductance that the model bench measures at tt_1v20_27c, high range
UNIT_CONDUCTANCE = 0.1328e-9


def unary_spread(size, shape=np.sin(np.arange(15) * 2.1)):
    """Cell currents with the unary cells spread by size and the binary cells exact."""
    spread = np.zeros(len(WEIGHTS))
    spread[4:] = size * shape
    return WEIGHTS * LSB * (1 + spread)


def model_run(folder, sources, unit_conductance=0.0):
    """The transistor run as the model would give it, I+ and I- at every update of the deck."""
    work = folder / "model"
    work.mkdir(exist_ok=True)
    model.write_parameters(work / "parameters.txt", [(sources, unit_conductance * WEIGHTS)])
    model.write_schedule(work / "schedule.txt", dem.SCHEDULE)
    plus, minus = model.run_schedule(work, work / "parameters.txt", 1, work / "schedule.txt", HIGH)
    return plus[0], minus[0]


def write_run(folder, plus, minus, rows=None):
    lines = [" ".join(dem.FIELDS)]
    for update, ((code, mode), high, low) in enumerate(zip(dem.SCHEDULE, plus, minus)):
        lines.append(f" {update:.10e} {code:.10e} {mode:.10e} {high:.10e} {low:.10e} {high:.10e} {low:.10e}")
    if rows is not None:
        lines = lines[:rows + 1]
    (folder / dem.READINGS).write_text("\n".join(lines) + "\n")


def figures(folder):
    return dict(dem.measure(folder, HIGH))


def rotated_updates():
    return [update for update, (_, mode) in enumerate(dem.SCHEDULE) if mode]


def test_rotation_periods():
    assert [dem.rotation_period(code) for code in (0, 117, 90, 106, 255)] == [1, 15, 3, 5, 1]
    for code, count in dem.HELD_CODES:
        assert count % dem.rotation_period(code) == 0


def test_run_of_the_model_agrees_with_the_model(folder):
    plus, minus = model_run(folder, unary_spread(0.01))
    write_run(folder, plus, minus)
    found = figures(folder)
    assert found["agreement_lsb"] < 1e-4
    assert found["lsb_ua"] == pytest.approx(1.5, rel=1e-3)
    assert found["bias_scale_ppm"] < 0.01
    assert found["drift_lsb"] == 0


def test_load_drop_between_cells_stays_small(folder):
    plus, minus = model_run(folder, unary_spread(0.01), UNIT_CONDUCTANCE)
    write_run(folder, plus, minus)
    assert figures(folder)["agreement_lsb"] < 0.005


def test_level_off_by_three_tenths(folder):
    plus, minus = model_run(folder, unary_spread(0.01))
    update = rotated_updates()[7]
    plus[update] += 0.3 * LSB
    write_run(folder, plus, minus)
    found = figures(folder)
    assert found["agreement_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert found["agreement_update"] == update


def test_bias_drift_of_the_plain_readings_is_taken_out(folder):
    plus, minus = model_run(folder, unary_spread(0.01))
    drift = np.array([1 + 2e-4 * np.cos(update) * (1 - mode) for update, (_, mode) in enumerate(dem.SCHEDULE)])
    write_run(folder, plus * drift, minus * drift)
    found = figures(folder)
    assert found["agreement_lsb"] < 1e-4
    assert found["bias_scale_ppm"] == pytest.approx(1e6 * np.abs(1 / drift - 1).max(), rel=1e-3)


def test_rotation_averages_out_the_unary_spread(folder):
    plus, minus = model_run(folder, unary_spread(0.005, np.linspace(1, -1, 15)), UNIT_CONDUCTANCE)
    write_run(folder, plus, minus)
    found = figures(folder)

    # the load's conductance bows the line by a few thousandths of an LSB
    for code, _ in dem.HELD_CODES:
        assert abs(found[f"average_error_lsb_{code}"]) < 0.005
        assert abs(found[f"plain_error_lsb_{code}"]) > 0.1
        assert found[f"ripple_lsb_{code}"] > 0.1


def test_nominal_cells_leave_no_ripple(folder):
    plus, minus = model_run(folder, WEIGHTS * LSB)
    write_run(folder, plus, minus)
    found = figures(folder)
    for code, _ in dem.HELD_CODES:
        assert found[f"ripple_lsb_{code}"] < 1e-6


def test_missing_file_fails(tmp_path, capsys):
    assert dem.main([str(tmp_path), "--range", "1"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_short_file_fails(tmp_path, capsys):
    count = len(dem.SCHEDULE)
    write_run(tmp_path, np.ones(count), np.ones(count), rows=count - 1)
    assert dem.main([str(tmp_path), "--range", "1"]) == 1
    assert f"{count - 1} readings, expected {count}" in capsys.readouterr().err


def test_not_a_number_fails(tmp_path, capsys):
    count = len(dem.SCHEDULE)
    plus = np.ones(count)
    plus[30] = np.nan
    write_run(tmp_path, plus, np.ones(count))
    assert dem.main([str(tmp_path), "--range", "1"]) == 1
    assert "is not finite" in capsys.readouterr().err


def test_wrong_code_fails(tmp_path, capsys):
    count = len(dem.SCHEDULE)
    write_run(tmp_path, np.ones(count), np.ones(count))
    path = tmp_path / dem.READINGS
    lines = path.read_text().splitlines()
    fields = lines[25].split()
    fields[1] = "1.1600000000e+02"
    lines[25] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert dem.main([str(tmp_path), "--range", "1"]) == 1
    assert "expected code 117, DEM 1" in capsys.readouterr().err


def test_wrong_header_fails(tmp_path, capsys):
    (tmp_path / dem.READINGS).write_text("update code plus minus\n")
    assert dem.main([str(tmp_path), "--range", "1"]) == 1
    assert "header" in capsys.readouterr().err


def test_range_from_the_environment(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_RANGE_HIGH", raising=False)
    assert dem.main([str(tmp_path)]) == 1
    assert "SIGNOFF_RANGE_HIGH" in capsys.readouterr().err
