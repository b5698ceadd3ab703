import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "linearity.py"
CASES = Path(__file__).resolve().parent / "cases"
NOTE = "# written by tests/test_linearity.py (python3 tests/test_linearity.py rewrites it)"

sys.path.insert(0, str(TOOL.parent))
import linearity  # noqa: E402

LSB_HIGH = 1.5e-6
LSB_LOW = 0.375e-6
COMMON = 2e-6
CODES = np.arange(256)


# synthetic code curves

def ideal(lsb):
    return (2 * CODES - 255) * lsb


def with_inl(lsb, points):
    inl = np.zeros(256)
    for code, value in points.items():
        inl[code] = value
    return ideal(lsb) + inl * lsb


def with_dnl(lsb, steps):
    # the endpoint fit forces the DNL to sum to zero, so the other codes share the balance
    dnl = np.full(255, -sum(steps.values()) / (255 - len(steps)))
    for code, value in steps.items():
        dnl[code - 1] = value
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    return ideal(lsb) + inl * lsb


def bow(lsb, peak):
    return ideal(lsb) + peak * CODES * (255 - CODES) / (127 * 128) * lsb


def rows(difference, lsb, order=range(256)):
    total = 255 * lsb + 2 * COMMON
    i_plus = (total + difference) / 2
    i_minus = (total - difference) / 2
    return [f"{code} {i_plus[code]:.12e} {i_minus[code]:.12e}" for code in order]


def text(lines):
    return "\n".join([NOTE, *lines]) + "\n"


def edited(lines, code, change):
    lines = list(lines)
    lines[code] = change(lines[code].split())
    return [line for line in lines if line is not None]


def build_cases():
    high = rows(ideal(LSB_HIGH), LSB_HIGH)
    stuck = ideal(LSB_HIGH)
    stuck[100] = stuck[99]
    glitch = ideal(LSB_HIGH)
    glitch[128] = glitch[112]
    shifted = ideal(LSB_HIGH)
    shifted[100:130] += 1.5 * LSB_HIGH

    cases = {
        "bow": rows(bow(LSB_HIGH, 0.6), LSB_HIGH, order=range(255, -1, -1)),
        "step_128": rows(with_dnl(LSB_HIGH, {128: 0.4}), LSB_HIGH),
        "step_127": rows(with_dnl(LSB_HIGH, {127: 0.4}), LSB_HIGH),
        "inl_pair": rows(with_inl(LSB_LOW, {60: 0.3, 200: -0.5}), LSB_LOW),
        "inl_pair_swapped": rows(with_inl(LSB_LOW, {60: -0.5, 200: 0.3}), LSB_LOW),
        "dnl_pair": rows(with_dnl(LSB_HIGH, {50: 0.3, 180: -0.45}), LSB_HIGH),
        "dnl_pair_swapped": rows(with_dnl(LSB_HIGH, {50: -0.45, 180: 0.3}), LSB_HIGH),
        "ramp_high": high,
        "ramp_low": rows(ideal(LSB_LOW), LSB_LOW),
        "ramp_stuck": rows(stuck, LSB_HIGH),
        "ramp_off": rows(with_inl(LSB_HIGH, {50: 1.2, 150: -0.9}), LSB_HIGH),
        "ramp_glitch": rows(glitch, LSB_HIGH),
        "ramp_shifted": rows(shifted, LSB_HIGH),
        "ramp_high_short": rows(0.83 * ideal(LSB_HIGH), LSB_HIGH),
        "ramp_low_short": rows(0.83 * ideal(LSB_LOW), LSB_LOW),
        "ramp_high_near": rows(0.98 * ideal(LSB_HIGH), LSB_HIGH),
        "short": edited(high, 200, lambda tokens: None),
        "repeated": edited(high, 31, lambda tokens: high[30]),
        "garbled": edited(high, 77, lambda tokens: " ".join(
            [tokens[0], tokens[1][:5] + "O" + tokens[1][6:], tokens[2]])),
        "code_only": edited(high, 140, lambda tokens: tokens[0]),
        "two_fields": edited(high, 140, lambda tokens: " ".join(tokens[:2])),
        "four_fields": edited(high, 140, lambda tokens: " ".join([*tokens, "0"])),
        "nan": edited(high, 90, lambda tokens: " ".join([*tokens[:2], "nan"])),
        "out_of_range": edited(high, 255, lambda tokens: " ".join(["256", *tokens[1:]])),
        "fractional": edited(high, 12, lambda tokens: " ".join(["12.5", *tokens[1:]])),
        "empty": [],
        "flat": rows(np.zeros(256), LSB_HIGH),
        "falling": rows(-ideal(LSB_HIGH), LSB_HIGH),
    }
    return {f"linearity_{name}.txt": text(lines) for name, lines in cases.items()}


def case(name):
    return CASES / f"linearity_{name}.txt"


def cli(*arguments):
    environment = {**os.environ, "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60, env=environment)


def figures(stdout):
    names, values = [], {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unparsed line {line!r}"
        names.append(match[1])
        values[match[1]] = float(match[2])
    return names, values


# committed inputs

def test_cases_are_current():
    for name, content in build_cases().items():
        path = CASES / name
        assert path.is_file(), f"{path} is missing, run python3 tests/test_linearity.py"
        assert path.read_text() == content, f"{path} is stale, run python3 tests/test_linearity.py"


# endpoint fit

def test_bow_reads_its_peak():
    table, fit = linearity.measure(case("bow"))
    assert fit.lsb == pytest.approx(LSB_HIGH, rel=1e-9)
    inl, inl_code = fit.worst_inl()
    assert abs(inl - 0.6) < 1e-6
    assert inl_code in (127, 128)
    assert abs(fit.inl[128] - 0.6) < 1e-6
    assert abs(fit.inl[0]) < 1e-9 and abs(fit.inl[255]) < 1e-9
    dnl, dnl_code = fit.worst_dnl()
    assert abs(dnl - 0.6 * 254 / 16256) < 1e-6
    assert dnl_code in (1, 255)
    assert fit.dnl[0] > 0 and fit.dnl[-1] < 0


def test_bow_through_cli():
    result = cli("inl", case("bow"))
    assert result.returncode == 0, result.stderr
    names, values = figures(result.stdout)
    assert names == ["inl_lsb", "dnl_lsb", "lsb_ua", "full_scale_ua", "inl_code", "dnl_code"]
    assert abs(values["inl_lsb"] - 0.6) < 1e-6
    assert abs(values["lsb_ua"] - 1.5) < 1e-6
    assert abs(values["full_scale_ua"] - 382.5) < 1e-4
    assert values["inl_code"] in (127, 128)


@pytest.mark.parametrize("position", [127, 128])
def test_step_lands_on_its_code(position):
    _, fit = linearity.measure(case(f"step_{position}"))
    dnl, dnl_code = fit.worst_dnl()
    assert abs(dnl - 0.4) < 1e-6
    assert dnl_code == position
    assert abs(fit.dnl[position - 1] - 0.4) < 1e-6

    result = cli("inl", case(f"step_{position}"))
    assert result.returncode == 0, result.stderr
    _, values = figures(result.stdout)
    assert abs(values["dnl_lsb"] - 0.4) < 1e-6
    assert values["dnl_code"] == position


@pytest.mark.parametrize("name, code, signed", [
    ("inl_pair", 200, -0.5),
    ("inl_pair_swapped", 60, -0.5),
])
def test_worst_inl_in_both_orders(name, code, signed):
    _, fit = linearity.measure(case(name))
    assert fit.lsb == pytest.approx(LSB_LOW, rel=1e-9)
    inl, inl_code = fit.worst_inl()
    assert abs(inl - 0.5) < 1e-6
    assert inl_code == code
    assert abs(fit.inl[code] - signed) < 1e-6
    assert abs(abs(fit.inl[260 - code]) - 0.3) < 1e-6

    result = cli("inl", case(name))
    assert result.returncode == 0, result.stderr
    _, values = figures(result.stdout)
    assert abs(values["inl_lsb"] - 0.5) < 1e-6
    assert values["inl_code"] == code
    assert abs(values["lsb_ua"] - 0.375) < 1e-6


@pytest.mark.parametrize("name, code", [("dnl_pair", 180), ("dnl_pair_swapped", 50)])
def test_worst_dnl_in_both_orders(name, code):
    _, fit = linearity.measure(case(name))
    dnl, dnl_code = fit.worst_dnl()
    assert abs(dnl - 0.45) < 1e-6
    assert dnl_code == code
    assert abs(fit.dnl[code - 1] + 0.45) < 1e-6


def test_fit_rejects_bad_arrays():
    with pytest.raises(linearity.LinearityError, match="expected 256 values"):
        linearity.endpoint_fit(np.arange(255.0))
    curve = ideal(LSB_HIGH)
    curve[40] = np.nan
    with pytest.raises(linearity.LinearityError, match="not finite"):
        linearity.endpoint_fit(curve)


# ramp judge

RAMPS = [
    ("high", "ramp_high", "ramp_high", [], 0.0, 0.0),
    ("low", "ramp_low", "ramp_low", [], 0.0, 0.0),
    ("high", "ramp_stuck", "ramp_stuck", [100], 0.0, 2.0),
    ("high", "ramp_off", "ramp_off", [50], 0.0, 1.2),
    ("high", "ramp_high_short", "ramp_high_short", [0, 255], 17.0, 0.0),
    ("low", "ramp_low_short", "ramp_low_short", [0, 255], 17.0, 0.0),
    ("high", "ramp_high_near", "ramp_high_near", [], 2.0, 0.0),
    ("high", "ramp_low", "ramp_low", [0, 255], 75.0, 0.0),
    ("high", "ramp_high", "ramp_glitch", [128], 0.0, 32.0),
    ("high", "ramp_glitch", "ramp_high", [128], 0.0, 32.0),
]


@pytest.mark.parametrize("range_name, end, mid, wrong, error_pct, line_error", RAMPS)
def test_ramp_judge(range_name, end, mid, wrong, error_pct, line_error):
    end_table = linearity.read_table(case(end))
    mid_table = linearity.read_table(case(mid))
    ramp = linearity.judge_ramp(end_table.difference, mid_table.difference, range_name)
    assert list(ramp.wrong) == wrong
    assert ramp.full_scale_error * 100 == pytest.approx(error_pct, abs=1e-6)
    assert ramp.max_line_error == pytest.approx(line_error, abs=1e-6)

    result = cli("ramp", "--range", range_name, case(end), case(mid))
    assert result.returncode == 0, result.stderr
    names, values = figures(result.stdout)
    assert names == ["wrong_codes", "full_scale_ua", "zero_scale_ua",
                     "full_scale_error_pct", "max_line_error_lsb"]
    assert values["wrong_codes"] == len(wrong)
    assert values["full_scale_ua"] == pytest.approx(end_table.difference[-1] * 1e6, rel=1e-5)
    assert values["zero_scale_ua"] == pytest.approx(end_table.difference[0] * 1e6, rel=1e-5)
    assert values["full_scale_error_pct"] == pytest.approx(error_pct, abs=1e-4)
    assert values["max_line_error_lsb"] == pytest.approx(line_error, abs=1e-4)
    listed = [int(line.split(":")[0]) for line in result.stderr.splitlines()[1:]]
    assert listed == wrong


def test_stuck_code_is_not_rising():
    difference = linearity.read_table(case("ramp_stuck")).difference
    _, off_line, not_rising, off_scale = linearity.judge_reading(
        difference, linearity.NOMINAL_FULL_SCALE["high"])
    assert not_rising == [100]
    assert off_line == [100]
    assert off_scale == []


def test_ramp_lists_at_most_twenty_codes():
    result = cli("ramp", "--range", "high", case("ramp_high"), case("ramp_shifted"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[1]["wrong_codes"] == 30
    lines = result.stderr.splitlines()
    assert lines[0] == "wrong codes (30):"
    assert [int(line.split(":")[0]) for line in lines[1:21]] == list(range(100, 120))
    assert lines[21:] == ["  and 10 more"]


# bad inputs

BAD = [
    ("absent", "no such file"),
    ("short", "255 of 256 codes present, missing 200"),
    ("repeated", "code 30 repeats the row on line 32"),
    ("garbled", "line 79: i_plus .* is not a number"),
    ("code_only", "line 142: expected 3 fields .* found 1"),
    ("two_fields", "line 142: expected 3 fields .* found 2"),
    ("four_fields", "line 142: expected 3 fields .* found 4"),
    ("nan", "line 92: i_minus 'nan' is not finite"),
    ("out_of_range", "code 256 is outside 0 to 255"),
    ("fractional", "code '12.5' is not an integer"),
    ("empty", "no data rows"),
    ("flat", "flat curve"),
    ("falling", "falling curve"),
]


@pytest.mark.parametrize("name, message", BAD)
def test_bad_table_fails(name, message):
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.measure(case(name))

    result = cli("inl", case(name))
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.search(message, result.stderr)

    for files in ((case(name), case("ramp_high")), (case("ramp_high"), case(name))):
        result = cli("ramp", "--range", "high", *files)
        assert result.returncode == 1
        assert result.stdout == ""
        assert re.search(message, result.stderr)
        assert str(case(name)) in result.stderr


def test_zero_byte_file_fails(tmp_path):
    path = tmp_path / "zero.txt"
    path.write_bytes(b"")
    with pytest.raises(linearity.LinearityError, match="no data rows"):
        linearity.read_table(path)
    result = cli("inl", path)
    assert result.returncode == 1
    assert "no data rows" in result.stderr


@pytest.mark.parametrize("arguments", [
    ["ramp", "ramp_high", "ramp_high"],
    ["ramp", "--range", "mid", "ramp_high", "ramp_high"],
    ["inl"],
])
def test_usage_errors(arguments):
    result = cli(*[case(word) if word.startswith("ramp_") else word for word in arguments])
    assert result.returncode == 2
    assert result.stdout == ""


# plot option

def test_png_without_matplotlib(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    plot = tmp_path / "bow.png"
    assert linearity.main(["inl", str(case("bow")), "--png", str(plot)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "--png needs matplotlib" in captured.err
    assert not plot.exists()


def test_png_option(tmp_path):
    plot = tmp_path / "bow.png"
    result = cli("inl", case("bow"), "--png", plot)
    if importlib.util.find_spec("matplotlib") is None:
        assert result.returncode == 1
        assert "--png needs matplotlib" in result.stderr
        assert not plot.exists()
    else:
        assert result.returncode == 0, result.stderr
        assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert figures(result.stdout)[1]["inl_code"] in (127, 128)


if __name__ == "__main__":
    CASES.mkdir(exist_ok=True)
    for name, content in build_cases().items():
        (CASES / name).write_text(content)
