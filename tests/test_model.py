import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

WEIGHTS = np.array(model.CELLS, dtype=float)
UNARY = slice(4, 19)


def as_written(values):
    """Values as write_parameters hands them to the model."""
    return np.array([float(f"{value:.9e}") for value in values])


def steered(sources, conductances, on):
    return (on @ sources) / (1 + model.LOAD_OHM * (on @ conductances))


def steered_plus(sources, conductances, code):
    return steered(sources, conductances, model.cell_on(code))


def loaded_difference(sources, conductances):
    return np.array([steered(sources, conductances, model.cell_on(code))
                     - steered(sources, conductances, 1 - model.cell_on(code)) for code in range(256)])


def held_rows(sources, conductances, volts, codes=range(256)):
    """Rows of a held sweep: every cell gives I0 - G V into the output it is steered to."""
    rows = {}
    for code in codes:
        on = model.cell_on(code)
        plus = on @ (sources - conductances * volts)
        minus = (1 - on) @ (sources - conductances * volts)
        rows[code] = (volts, volts, plus, minus)
    return rows


# cells with mismatch and a conductance far above the transistors', so that a slip in its sign
# or scale moves every figure well beyond the tolerances
SOURCES = WEIGHTS * 1.5e-6 * (1 + 0.01 * np.sin(np.arange(19)))
CONDUCTANCES = WEIGHTS * 2e-8 * (1 + 0.1 * np.cos(np.arange(19)))


def test_cell_sources_recovers_currents_behind_the_load():
    conductances = WEIGHTS * 2e-10
    i_plus = np.array([steered_plus(SOURCES, conductances, code) for code in range(256)])
    found = model.cell_sources(i_plus, conductances)
    assert np.allclose(found, SOURCES, rtol=1e-12, atol=0)


def test_cell_sources_without_conductance_is_not_the_loaded_current():
    conductances = WEIGHTS * 1e-7
    i_plus = np.array([steered_plus(SOURCES, conductances, code) for code in range(256)])
    assert not np.allclose(model.cell_sources(i_plus, np.zeros(19)), SOURCES, rtol=1e-4)


def test_held_outputs_give_each_cell_current_and_conductance():
    low = held_rows(SOURCES, CONDUCTANCES, 2e-7)
    high = held_rows(SOURCES, CONDUCTANCES, 0.38, [0] + model.CELL_CODES)
    sources, conductances = model.cells_from_held(low, high)
    assert np.allclose(sources, SOURCES, rtol=1e-9, atol=0)
    assert np.allclose(conductances, CONDUCTANCES, rtol=1e-6, atol=0)


def test_held_cells_predict_the_loaded_sweep():
    sources, conductances = model.cells_from_held(held_rows(SOURCES, CONDUCTANCES, 0.0),
                                                  held_rows(SOURCES, CONDUCTANCES, 0.38))
    loaded = loaded_difference(SOURCES, CONDUCTANCES)
    assert np.allclose(loaded_difference(sources, conductances), loaded, rtol=1e-9, atol=0)

    # the same prediction with the conductance's sign or scale slipped is far off
    for slipped in (-conductances, 2 * conductances, conductances / 2):
        assert np.abs(loaded_difference(sources, slipped) - loaded).max() > 1e-3 * np.abs(loaded).max()


def test_held_cells_leave_out_the_leakage_of_off_switches():
    # each cell's off switch leaks into its output, its P switch 5 nA and its N switch 3 nA
    leak_plus = np.full(19, 5e-9)
    leak_minus = np.full(19, 3e-9)
    rows = {}
    for code in [0] + model.CELL_CODES:
        on = model.cell_on(code)
        rows[code] = (0.0, 0.0, on @ (SOURCES - leak_minus) + (1 - on) @ leak_plus,
                      (1 - on) @ (SOURCES - leak_plus) + on @ leak_minus)
    # the code-dependent part of I+ minus I- is what each cell adds on top of the leakage
    assert np.allclose(model.held_cells(rows), SOURCES - leak_plus - leak_minus, rtol=1e-9, atol=0)


def test_cell_sources_less_code_zero_leaves_out_an_offset():
    i_plus = {code: steered_plus(SOURCES, np.zeros(19), code) + 2e-8 for code in [0] + model.CELL_CODES}
    assert np.allclose(model.cell_sources(i_plus, np.zeros(19), less_code_zero=True), SOURCES, rtol=1e-9)
    assert not np.allclose(model.cell_sources(i_plus, np.zeros(19)), SOURCES, rtol=1e-4)


def test_held_levels_in_the_wrong_order_are_refused():
    low = held_rows(SOURCES, CONDUCTANCES, 0.0)
    high = held_rows(SOURCES, CONDUCTANCES, 0.38)
    with pytest.raises(model.ModelBenchError):
        model.cells_from_held(high, low)


def test_held_cells_need_code_zero_and_every_cell_code():
    rows = held_rows(SOURCES, CONDUCTANCES, 0.0, model.CELL_CODES)
    with pytest.raises(model.ModelBenchError):
        model.held_cells(rows)
    rows = held_rows(SOURCES, CONDUCTANCES, 0.0, [0] + model.CELL_CODES[:-1])
    with pytest.raises(model.ModelBenchError):
        model.held_cells(rows)


def test_unit_conductance_from_both_sides():
    conductance = 3e-10
    low = held_rows(SOURCES, WEIGHTS * conductance, 0.0, (0, 255))
    high = held_rows(SOURCES, WEIGHTS * conductance, 0.38, (0, 255))
    assert model.unit_conductance(low, high) == pytest.approx(conductance, rel=1e-9)
    with pytest.raises(model.ModelBenchError):
        model.unit_conductance(high, low)


def test_read_held_refuses_a_garbled_or_repeated_code(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("0 0 0 1e-6 2e-6\n1 0 0 1e-6\n")
    with pytest.raises(model.ModelBenchError):
        model.read_held(path)
    path.write_text("0 0 0 1e-6 2e-6\n0 0 0 1e-6 2e-6\n")
    with pytest.raises(model.ModelBenchError):
        model.read_held(path)
    path.write_text("0.5 0 0 1e-6 2e-6\n")
    with pytest.raises(model.ModelBenchError):
        model.read_held(path)


def test_full_scale_error_against_each_range():
    ideal_high = (2 * np.arange(256) - 255) * 1.5e-6
    assert model.full_scale_error_pct(ideal_high, 1) == pytest.approx(0, abs=1e-9)
    assert model.full_scale_error_pct(ideal_high * 11 / 12, 1) == pytest.approx(100 / 12, rel=1e-9)
    assert model.full_scale_error_pct(ideal_high / 4, 0) == pytest.approx(0, abs=1e-9)
    assert model.full_scale_error_pct(ideal_high / 4, 1) == pytest.approx(75, rel=1e-9)
    assert model.full_scale_error_pct(ideal_high, 0) == pytest.approx(300, rel=1e-9)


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


# a single-pole step of the settle bench's shape on its 10 ps grid
TAU_NS = 1.23
DELAY_NS = 0.48
FULL_SCALE = 380e-6


def single_pole(time, switching, start, final):
    moving = np.clip(time - switching - DELAY_NS, 0, None)
    return final + (start - final) * np.exp(-moving / TAU_NS)


def settle_waveform():
    time = np.round(np.arange(52001) * 0.01, 2)
    difference = np.full(time.shape, -FULL_SCALE)
    up = time >= 120
    difference[up] = single_pole(time[up], 120, -FULL_SCALE, FULL_SCALE)
    down = time >= 320
    difference[down] = single_pole(time[down], 320, difference[down][0], -FULL_SCALE)
    # a 1.14 V clock of 20 ns with 20 ps edges, rising at 110 ns and falling at 120 and 320 ns
    phase = np.mod(time - 110, 20)
    clock = 1.14 * np.clip(np.minimum(phase / 0.02, (10 + 0.02 - phase) / 0.02), 0, 1)
    return time, difference, clock


def test_step_fit_recovers_tau_and_delay_of_both_steps():
    time, difference, clock = settle_waveform()
    for settled, tau, delay in model.step_figures(time, difference, clock, model.SETTLE_STEPS_NS):
        assert tau == pytest.approx(TAU_NS, rel=1e-4)
        # the clock crosses half its swing 10 ps after its edge starts
        assert delay == pytest.approx(DELAY_NS - 0.01, abs=0.002)
        assert settled == pytest.approx(DELAY_NS - 0.01 + TAU_NS * math.log(1020), abs=0.002)


def test_settling_refuses_a_step_that_falls_first():
    time, difference, clock = settle_waveform()
    with pytest.raises(model.ModelBenchError):
        model.settling(time, -difference, time, clock, model.SETTLE_STEPS_NS)


def test_step_fit_of_a_step_twice_as_slow():
    time, difference, _ = settle_waveform()
    slow = np.interp(time / 2 + 60, time, difference)
    tau, delay = model.fit_step(time, slow, 120.0, -FULL_SCALE, FULL_SCALE, 319.0)
    assert tau == pytest.approx(2 * TAU_NS, rel=1e-3)
    assert delay == pytest.approx(2 * DELAY_NS, abs=0.002)


def test_crossing_finds_the_first_and_the_last_and_a_vertical_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([2.0, 0.0, 2.0, 0.0, 0.0])
    assert model.crossing(time, values, 1.0, True, 0.0) == pytest.approx(0.5)
    assert model.crossing(time, values, 1.0, True, 0.0, last=True) == pytest.approx(2.5)
    assert model.crossing(time, values, 1.0, False, 0.0) == pytest.approx(1.5)
    assert model.crossing(np.array([0.0, 5.0, 5.0, 9.0]), np.array([1.0, 1.0, 0.0, 0.0]),
                          0.5, True, 0.0) == 5.0
    with pytest.raises(model.ModelBenchError):
        model.crossing(time, values, 3.0, True, 0.0)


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
    assert fit.worst_dnl()[1] % 8 == 0


def test_model_conductance_compresses_both_sides(model_folder):
    difference = ramp(model_folder, SOURCES, CONDUCTANCES, 1)
    expected = loaded_difference(as_written(SOURCES), as_written(CONDUCTANCES))
    assert np.allclose(difference, expected, rtol=1e-9, atol=1e-12)


def test_model_refuses_a_short_parameter_file(model_folder):
    parameters = model_folder / "parameters.txt"
    parameters.write_text("1.5e-6 0\n" * 18)
    with pytest.raises(model.ModelBenchError):
        model.run_model(model_folder, parameters, 1, 1)


def test_model_takes_up_each_set_at_its_first_update(model_folder):
    parameters = model_folder / "parameters.txt"
    schedule = model_folder / "schedule.txt"
    model.write_parameters(parameters, [(WEIGHTS * 1.5e-6, np.zeros(19)), (WEIGHTS * 3e-6, np.zeros(19))])
    model.write_schedule(schedule, [(0, 0), (255, 0), (0, 0)])
    plus, minus = model.run_schedule(model_folder, parameters, 2, schedule, 1)
    assert np.allclose(minus[:, 0], [255 * 1.5e-6, 255 * 3e-6], rtol=1e-12)
    assert np.allclose(plus[:, 1], [255 * 1.5e-6, 255 * 3e-6], rtol=1e-12)


def unary_mismatch():
    """Unary cells off by up to 2%, with a mean of exactly 16 units."""
    spread = np.sin(np.arange(15) * 2.1)
    sources = WEIGHTS * 0.375e-6
    sources[UNARY] *= 1 + 0.02 * (spread - spread.mean())
    return sources


def expected_plain(sources):
    return np.array([model.cell_on(code) @ sources - (1 - model.cell_on(code)) @ sources
                     for code in range(256)])


def test_dem_average_takes_out_the_unary_mismatch(model_folder):
    sources = unary_mismatch()
    parameters = model_folder / "parameters.txt"
    model.write_parameters(parameters, [(sources, np.zeros(19))])

    plain = model.linearity.endpoint_fit(model.run_model(model_folder, parameters, 1, 0)[0])
    known = model.linearity.endpoint_fit(expected_plain(as_written(sources)))
    assert np.allclose(plain.inl, known.inl, atol=1e-5)
    assert known.worst_inl()[0] > 0.3

    levels = model.dem_levels(model_folder, parameters, 0)
    dem, ripple, code = model.dem_figures(levels)
    assert dem.worst_inl()[0] < 1e-5
    assert dem.worst_dnl()[0] < 1e-5

    # each held code with n unary cells steps through every run of n neighbours, mod 15
    unary = as_written(sources)[UNARY]
    expected = [0.0]
    for count in range(1, 16):
        sums = [sum(unary[(first + k) % 15] for k in range(count)) for first in range(15)]
        expected.append(2 * (max(sums) - min(sums)) / dem.lsb)
    # n and 15 - n neighbours give the same ripple
    worst = int(np.argmax(expected))
    assert ripple == pytest.approx(expected[worst], rel=1e-5)
    assert code >> 4 in (worst, 15 - worst)


def test_dem_average_keeps_the_binary_mismatch(model_folder):
    sources = WEIGHTS * 0.375e-6
    sources[3] *= 1.02
    parameters = model_folder / "parameters.txt"
    model.write_parameters(parameters, [(sources, np.zeros(19))])
    dem, ripple, _ = model.dem_figures(model.dem_levels(model_folder, parameters, 0))
    known = model.linearity.endpoint_fit(expected_plain(as_written(sources)))
    assert np.allclose(dem.inl, known.inl, atol=1e-5)
    assert ripple < 1e-5


def test_model_step_settles_as_a_single_pole(model_folder):
    settled = model.model_step(model_folder, TAU_NS, DELAY_NS, 1)
    for value in settled:
        assert value == pytest.approx(DELAY_NS + TAU_NS * math.log(1020), abs=0.012)


def write_settle(folder, settling_ns):
    time, difference, clock = settle_waveform()
    table = np.column_stack([time * 1e-9, difference, time * 1e-9, clock])
    np.savetxt(folder / "settle_step.txt", table, fmt="%.10e")
    (folder / "run.log").write_text(f"settling_up_ns = {settling_ns}\nsettling_ns = {settling_ns}\n")
    return folder / "settle_step.txt"


def printed(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.strip().splitlines())}


def test_step_mode_compares_the_model_with_the_waveform(model_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RANGE_HIGH", "1")
    expected = DELAY_NS - 0.01 + TAU_NS * math.log(1020)
    model.step(write_settle(model_folder, f"{expected:.4f}"))
    figures = printed(capsys.readouterr().out)
    assert figures["model_tau_ns"] == pytest.approx(TAU_NS, rel=1e-3)
    assert figures["transistor_settling_ns"] == pytest.approx(expected, abs=0.002)
    assert figures["settling_gap_ns"] < 0.015


def test_step_mode_refuses_a_waveform_that_disagrees_with_the_deck(model_folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RANGE_HIGH", "1")
    with pytest.raises(model.ModelBenchError):
        model.step(write_settle(model_folder, "9.5"))
