import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

WEIGHTS = np.array(model.CELLS, dtype=float)


def steered_plus(sources, conductances, code):
    on = model.cell_on(code)
    return (on @ sources) / (1 + model.LOAD_OHM * (on @ conductances))


def test_cell_sources_recovers_currents_behind_the_load():
    sources = WEIGHTS * 1.5e-6 * (1 + 0.01 * np.sin(np.arange(19)))
    conductances = WEIGHTS * 2e-10
    i_plus = np.array([steered_plus(sources, conductances, code) for code in range(256)])
    found = model.cell_sources(i_plus, conductances)
    assert np.allclose(found, sources, rtol=1e-12, atol=0)


def test_cell_sources_without_conductance_is_not_the_loaded_current():
    sources = WEIGHTS * 1.5e-6
    conductances = WEIGHTS * 1e-7
    i_plus = np.array([steered_plus(sources, conductances, code) for code in range(256)])
    assert not np.allclose(model.cell_sources(i_plus, np.zeros(19)), sources, rtol=1e-4)


def test_unit_conductance_from_both_sides():
    units = sum(model.CELLS)
    conductance = 3e-10
    total = units * conductance
    shorted = 382.5e-6
    loaded = shorted / (1 + model.LOAD_OHM * total)
    found = model.unit_conductance(loaded, shorted, loaded, shorted)
    assert found == pytest.approx(conductance, rel=1e-9)
    assert model.unit_conductance(loaded, shorted, shorted, shorted) == pytest.approx(conductance / 2, rel=1e-9)


def test_analytic_yield_of_the_sizing_bound():
    sigma = 0.375 / (2.576 * 16)
    assert model.analytic_yield(sigma, 0.75) == pytest.approx(0.99, abs=1e-4)
    assert model.analytic_yield(2 * sigma, 0.75) < model.analytic_yield(sigma, 0.75)


def test_read_fields_refuses_a_garbled_or_missing_line(tmp_path):
    path = tmp_path / "replica.txt"
    path.write_text("replica 1.0e-5\n")
    with pytest.raises(model.ModelBenchError):
        model.read_fields(path, "replica", 2)
    with pytest.raises(model.ModelBenchError):
        model.read_fields(path, "plus", 1)
    path.write_text("replica 1.0e-5 x\n")
    with pytest.raises(ValueError):
        model.read_fields(path, "replica", 2)


@pytest.fixture
def model_folder(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH"
    return tmp_path


def ramp(folder, sources, conductances, range_high):
    parameters = folder / "parameters.txt"
    model.write_parameters(parameters, [(sources, conductances)])
    return model.run_model(folder, parameters, 1, range_high)[0]


def test_model_of_nominal_cells_is_the_ideal_line(model_folder):
    difference = ramp(model_folder, WEIGHTS * 1.5e-6, np.zeros(19), 1)
    assert np.allclose(difference, (2 * np.arange(256) - 255) * 1.5e-6, atol=1e-12)


def test_model_takes_each_cell_at_its_own_range(model_folder):
    sources = WEIGHTS * 0.375e-6
    sources[3] *= 1.25
    difference = ramp(model_folder, sources, np.zeros(19), 0)
    fit = model.linearity.endpoint_fit(difference)
    step = np.diff(difference)
    assert step[7] == pytest.approx(2 * 0.375e-6 * (8 * 1.25 - 7), rel=1e-6)
    assert fit.worst_dnl()[1] in (8, 16)


def test_model_conductance_compresses_both_sides(model_folder):
    conductances = WEIGHTS * 1e-7
    difference = ramp(model_folder, WEIGHTS * 1.5e-6, conductances, 1)
    expected = [steered_plus(WEIGHTS * 1.5e-6, conductances, code)
                - steered_plus(WEIGHTS * 1.5e-6, conductances, 255 - code) for code in range(256)]
    assert np.allclose(difference, expected, rtol=1e-6, atol=1e-12)


def test_model_refuses_a_short_parameter_file(model_folder):
    parameters = model_folder / "parameters.txt"
    parameters.write_text("1.5e-6 0\n" * 18)
    with pytest.raises(model.ModelBenchError):
        model.run_model(model_folder, parameters, 1, 1)
