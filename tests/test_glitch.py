import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "glitch.py"

sys.path.insert(0, str(TOOL.parent))
import glitch  # noqa: E402

VDD = 1.14
LSB_HIGH = 1.5e-6
LSB_LOW = 0.375e-6
SAMPLE = 100e-12
START, STOP = 50e-9, 252e-9

# the deck's codes: 0 until 60 ns, then 255, 127, 128 and 127 at 20 ns intervals, and with DEM 128,
# 127, 127, 128 and 127 from 160 ns, with the change of I+ minus I- in LSB that the binary cells 0
# to 3 and the unary cells 4 to 18 make at each edge
EDGES = [(60e-9, 30, 480), (80e-9, 0, -256), (100e-9, -30, 32), (120e-9, 30, -32),
         (160e-9, -30, 32), (180e-9, 30, -32), (220e-9, -30, 32), (240e-9, 30, -32)]
DEM_UP, DEM_DOWN = (160e-9, 220e-9), (180e-9, 240e-9)
FULL_SCALE = 510
CARRY = 2

# switching kick of the full-scale step against its direction, at either range, as a triangle of
# (time after the edge in ns, share of the peak) vertices on the grid
KICK = 150e-6
KICK_SHAPE = [(0.2, 0), (0.3, 1), (0.4, 0)]
KICK_AREA = 0.5 * (0.4 - 0.2) * 1e-9

# unary cells later than the binary ones
SKEW = 0.1e-9

# extra shapes after an edge, as (time after the edge in ns, height in LSB) vertices on the grid
RECTANGLE = [(0.3, 0), (0.4, -0.6), (0.9, -0.6), (1.0, 0)]
TRIANGLE = [(0.3, 0), (0.6, 0.9), (0.9, 0)]
RECTANGLE_AREA = -0.36
TRIANGLE_AREA = 0.27


def flipped(shape):
    return [(time, -height) for time, height in shape]


def waveform(tau=1.2e-9, delay=0.5e-9, lsb=LSB_HIGH, up=(), down=(), skip=(), kick=0.0, skew=0.0,
             shapes=()):
    """I+ minus I- of the deck, with the unary cells moving skew seconds after the binary ones and
    a kick against each part of a step in proportion to its size, and shapes as (edge, vertices)."""
    time = np.round(np.arange(START, STOP + SAMPLE / 2, SAMPLE) / SAMPLE) * SAMPLE
    difference = np.full(time.shape, -255 * lsb)
    for edge, *parts in EDGES:
        if edge in skip:
            continue
        for steps, late in zip(parts, (0.0, skew)):
            elapsed = np.maximum(time - edge - delay - late, 0)
            difference += steps * lsb * (1 - np.exp(-elapsed / tau))
            at = [edge + late + offset * 1e-9 for offset, _ in KICK_SHAPE]
            difference -= steps / FULL_SCALE * kick * np.interp(time, at, [share for _, share in KICK_SHAPE])
    for edge, shape in ((100e-9, up), (120e-9, down), *shapes):
        if shape:
            at = [edge + offset * 1e-9 for offset, _ in shape]
            difference += lsb * np.interp(time, at, [height for _, height in shape], left=0, right=0)

    # 100 ps clock edges, falling through half the supply at 20 ns + k 20 ns
    phase = np.round(time / SAMPLE).astype(int) % round(20e-9 / SAMPLE)
    clock = np.where(phase < 100, 0.0, VDD)
    clock[phase == 0] = VDD / 2
    clock[phase == 100] = VDD / 2
    return time, difference, clock


def text(time, difference, clock):
    rows = [f" {a:.10e} {b:.10e} {c:.6e}" for a, b, c in zip(time, difference, clock)]
    return "\n".join([" time              difference        clock", *rows]) + "\n"


def edited(content, line, change):
    lines = content.splitlines()
    lines[line - 1] = change(lines[line - 1])
    return "\n".join(lines) + "\n"


def build_cases():
    ideal = text(*waveform())
    stopped = waveform()
    stopped[2][(stopped[0] > 99e-9) & (stopped[0] < 102e-9)] = VDD
    backwards = ideal.splitlines()
    backwards[301], backwards[302] = backwards[302], backwards[301]
    cases = {
        "ideal": ideal,
        "low_range": text(*waveform(tau=1.0e-9, delay=0.3e-9, lsb=LSB_LOW)),
        "kick_high": text(*waveform(kick=KICK)),
        "kick_low": text(*waveform(lsb=LSB_LOW, kick=KICK)),
        "skew": text(*waveform(skew=SKEW)),
        "skew_kick_low": text(*waveform(lsb=LSB_LOW, kick=KICK, skew=SKEW)),
        "up_rectangle": text(*waveform(up=RECTANGLE, down=TRIANGLE)),
        "down_rectangle": text(*waveform(up=TRIANGLE, down=flipped(RECTANGLE))),
        "dem_shapes": text(*waveform(shapes=DEM_SHAPES)),
        "no_dem_step": text(*waveform(skip=(220e-9,))),
        "plain_only": "\n".join(ideal.splitlines()[:822]) + "\n",
        "garbled": edited(ideal, 400, lambda row: " ".join(
            [row.split()[0], row.split()[1][:4] + "O" + row.split()[1][5:], row.split()[2]])),
        "nan": edited(ideal, 500, lambda row: " ".join([*row.split()[:2], "nan"])),
        "two_fields": edited(ideal, 600, lambda row: " ".join(row.split()[:2])),
        "header": edited(ideal, 1, lambda row: " time i(vmp) clock"),
        "backwards": "\n".join(backwards) + "\n",
        "clock_stopped": text(*stopped),
        "no_up_step": text(*waveform(skip=(100e-9,))),
        "short": "\n".join(ideal.splitlines()[:552]) + "\n",
        "empty": "",
    }
    return {f"glitch_{name}.txt": content for name, content in cases.items()}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("glitch")
    for name, content in build_cases().items():
        (folder / name).write_text(content)
    return folder


def cli(*arguments):
    environment = {**os.environ, "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60, env=environment)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unparsed line {line!r}"
        values[match[1]] = float(match[2])
    return values


# single-pole steps alone

PRINTED = ["tau_ns", "delay_ns", "lsb_ua", "glitch_up_lsb_ns", "glitch_down_lsb_ns",
           "glitch_up_magnitude_lsb_ns", "glitch_down_magnitude_lsb_ns",
           "residual_up_lsb", "residual_down_lsb", "peak_residual_lsb",
           "glitch_up_shape_lsb_ns", "glitch_down_shape_lsb_ns", "residual_up_shape_lsb", "residual_down_shape_lsb",
           "dem_glitch_up_lsb_ns", "dem_glitch_down_lsb_ns", "dem_glitch_up_magnitude_lsb_ns",
           "dem_glitch_down_magnitude_lsb_ns", "dem_residual_up_lsb", "dem_residual_down_lsb"]
ZERO = ["glitch_up_lsb_ns", "glitch_down_lsb_ns", "glitch_up_shape_lsb_ns", "glitch_down_shape_lsb_ns",
        "residual_up_shape_lsb", "residual_down_shape_lsb", "dem_glitch_up_lsb_ns", "dem_glitch_down_lsb_ns"]


@pytest.mark.parametrize("name, tau_ns, delay_ns, lsb_ua", [
    ("ideal", 1.2, 0.5, 1.5),
    ("low_range", 1.0, 0.3, 0.375),
])
def test_ideal_steps_read_zero(cases, name, tau_ns, delay_ns, lsb_ua):
    result = cli(cases / f"glitch_{name}.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == PRINTED
    assert values["tau_ns"] == pytest.approx(tau_ns, rel=1e-4)
    assert values["delay_ns"] == pytest.approx(delay_ns, abs=1e-4)
    assert values["lsb_ua"] == pytest.approx(lsb_ua, rel=1e-4)
    for figure in ZERO + ["peak_residual_lsb", "dem_residual_up_lsb", "dem_residual_down_lsb"]:
        assert abs(values[figure]) < 1e-3, figure


# a kick that every step carries in proportion to its size is no glitch

@pytest.mark.parametrize("name, lsb", [("kick_high", LSB_HIGH), ("kick_low", LSB_LOW)])
def test_proportional_kick_reads_zero(cases, name, lsb):
    result = cli(cases / f"glitch_{name}.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["tau_ns"] == pytest.approx(1.2, rel=1e-4)
    assert values["delay_ns"] == pytest.approx((0.5e-9 + KICK / FULL_SCALE / lsb * KICK_AREA) * 1e9, abs=1e-3)
    assert values["lsb_ua"] == pytest.approx(lsb * 1e6, rel=1e-4)
    for figure in ZERO:
        assert abs(values[figure]) < 2e-3, figure

    # the single pole cannot follow the kick, so its residual holds the kick of a 2 LSB step
    kick = CARRY * KICK / FULL_SCALE / lsb
    for figure in ("residual_up_lsb", "residual_down_lsb", "dem_residual_up_lsb", "dem_residual_down_lsb"):
        assert values[figure] == pytest.approx(kick, rel=0.01), figure


# a skew between the unary and the binary cells

def skew_area(rising):
    """Signed glitch of the carry, in LSB ns, with the unary cells SKEW later than the binary ones.

    Against a reference of the same area as the full-scale step, whose 480 of 510 LSB come SKEW
    late, each part of a step adds its size times its own lateness. From 127 to 128 the 32 LSB of
    the unary cell come late, and from 128 to 127 the 32 LSB leave late.
    """
    late = (32 - CARRY * 480 / FULL_SCALE) * SKEW * 1e9
    return -late if rising else late


# The two parts' tails still differ by 0.004 LSB at the end of the window, where the step is
# scaled, so the tool reads 0.5% less than the whole area.
SKEW_TOLERANCE = 0.02


@pytest.mark.parametrize("name, kick", [("skew", 0.0), ("skew_kick_low", KICK / FULL_SCALE / LSB_LOW)])
def test_skew_reads_its_area(cases, name, kick):
    up, down = skew_area(rising=True), skew_area(rising=False)
    assert up == pytest.approx(-3.0118, abs=1e-4)

    reference, rising, falling = glitch.measure(cases / f"glitch_{name}.txt")
    assert reference.delay == pytest.approx(0.5e-9 + 480 / FULL_SCALE * SKEW + kick * KICK_AREA, abs=1e-12)
    for result, area in ((rising, up), (falling, down)):
        assert result.area * 1e9 == pytest.approx(area, abs=SKEW_TOLERANCE)
        assert result.shape_area * 1e9 == pytest.approx(area, abs=SKEW_TOLERANCE)

    values = figures(cli(cases / f"glitch_{name}.txt").stdout)
    assert values["glitch_up_lsb_ns"] == pytest.approx(up, abs=SKEW_TOLERANCE)
    assert values["glitch_down_lsb_ns"] == pytest.approx(down, abs=SKEW_TOLERANCE)
    assert values["glitch_up_magnitude_lsb_ns"] == pytest.approx(abs(up), abs=SKEW_TOLERANCE)
    assert values["glitch_down_magnitude_lsb_ns"] == pytest.approx(abs(down), abs=SKEW_TOLERANCE)
    assert values["glitch_up_shape_lsb_ns"] == pytest.approx(up, abs=SKEW_TOLERANCE)
    assert values["glitch_down_shape_lsb_ns"] == pytest.approx(down, abs=SKEW_TOLERANCE)

    # the deck's DEM steps carry the same parts here, so each reads the same area
    ups, downs = glitch.measure_dem(cases / f"glitch_{name}.txt")
    for result in ups:
        assert result.area * 1e9 == pytest.approx(up, abs=SKEW_TOLERANCE)
    for result in downs:
        assert result.area * 1e9 == pytest.approx(down, abs=SKEW_TOLERANCE)
    assert values["dem_glitch_up_lsb_ns"] == pytest.approx(up, abs=SKEW_TOLERANCE)
    assert values["dem_glitch_down_lsb_ns"] == pytest.approx(down, abs=SKEW_TOLERANCE)


# known areas in both directions and both orders

@pytest.mark.parametrize("name, up, down, up_peak, down_peak", [
    ("up_rectangle", RECTANGLE_AREA, TRIANGLE_AREA, 0.6, 0.9),
    ("down_rectangle", TRIANGLE_AREA, -RECTANGLE_AREA, 0.9, 0.6),
])
def test_known_areas(cases, name, up, down, up_peak, down_peak):
    reference, rising, falling = glitch.measure(cases / f"glitch_{name}.txt")
    assert reference.tau == pytest.approx(1.2e-9, rel=1e-4)
    assert rising.area * 1e9 == pytest.approx(up, abs=2e-3)
    assert falling.area * 1e9 == pytest.approx(down, abs=2e-3)
    assert rising.lsb == pytest.approx(LSB_HIGH, rel=1e-4)
    assert falling.lsb == pytest.approx(LSB_HIGH, rel=1e-4)

    result = cli(cases / f"glitch_{name}.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["glitch_up_lsb_ns"] == pytest.approx(up, abs=2e-3)
    assert values["glitch_down_lsb_ns"] == pytest.approx(down, abs=2e-3)
    assert values["glitch_up_magnitude_lsb_ns"] == pytest.approx(abs(up), abs=2e-3)
    assert values["glitch_down_magnitude_lsb_ns"] == pytest.approx(abs(down), abs=2e-3)
    assert values["residual_up_lsb"] == pytest.approx(up_peak, abs=2e-3)
    assert values["residual_down_lsb"] == pytest.approx(down_peak, abs=2e-3)
    assert values["peak_residual_lsb"] == pytest.approx(max(up_peak, down_peak), abs=2e-3)
    assert values["glitch_up_shape_lsb_ns"] == pytest.approx(up, abs=2e-3)
    assert values["glitch_down_shape_lsb_ns"] == pytest.approx(down, abs=2e-3)
    assert values["residual_up_shape_lsb"] == pytest.approx(up_peak, abs=2e-3)
    assert values["residual_down_shape_lsb"] == pytest.approx(down_peak, abs=2e-3)


# the DEM transitions are read apart, and the one of largest magnitude is printed with its sign

DEM_SHAPES = [(160e-9, TRIANGLE), (180e-9, TRIANGLE), (220e-9, RECTANGLE), (240e-9, flipped(RECTANGLE))]


def test_dem_transitions_read_apart(cases):
    ups, downs = glitch.measure_dem(cases / "glitch_dem_shapes.txt")
    assert [result.area * 1e9 for result in ups] == pytest.approx([TRIANGLE_AREA, RECTANGLE_AREA], abs=2e-3)
    assert [result.area * 1e9 for result in downs] == pytest.approx([TRIANGLE_AREA, -RECTANGLE_AREA], abs=2e-3)

    result = cli(cases / "glitch_dem_shapes.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["dem_glitch_up_lsb_ns"] == pytest.approx(RECTANGLE_AREA, abs=2e-3)
    assert values["dem_glitch_down_lsb_ns"] == pytest.approx(-RECTANGLE_AREA, abs=2e-3)
    assert values["dem_glitch_up_magnitude_lsb_ns"] == pytest.approx(-RECTANGLE_AREA, abs=2e-3)
    assert values["dem_glitch_down_magnitude_lsb_ns"] == pytest.approx(-RECTANGLE_AREA, abs=2e-3)
    assert values["dem_residual_up_lsb"] == pytest.approx(0.9, abs=2e-3)
    assert values["dem_residual_down_lsb"] == pytest.approx(0.9, abs=2e-3)

    # the plain steps are untouched
    for figure in ZERO[:6]:
        assert abs(values[figure]) < 1e-3, figure


# bad inputs

BAD = [
    ("absent", "no such file"),
    ("empty", "no header"),
    ("header", "header 'time i\\(vmp\\) clock', expected 'time difference clock'"),
    ("garbled", "line 400: difference .* is not a number"),
    ("nan", "line 500: clock 'nan' is not finite"),
    ("two_fields", "line 600: expected 3 fields, found 2"),
    ("backwards", "line 303: time does not increase"),
    ("clock_stopped", "0 falling clock edges within 1 ns of 100 ns, expected 1"),
    ("no_up_step", "the step at 100.000 ns is [+-]0.0\\d\\d LSB of the full-scale step, expected \\+2"),
    ("short", "does not cover 108.500 to 109.500 ns"),
    ("no_dem_step", "the step at 220.000 ns is [+-]0.0\\d\\d LSB of the full-scale step, expected \\+2"),
    ("plain_only", "0 falling clock edges within 1 ns of 160 ns, expected 1"),
]


@pytest.mark.parametrize("name, message", BAD)
def test_bad_input_fails(cases, name, message):
    with pytest.raises(glitch.GlitchError, match=message):
        glitch.measure(cases / f"glitch_{name}.txt")
        glitch.measure_dem(cases / f"glitch_{name}.txt")

    result = cli(cases / f"glitch_{name}.txt")
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.search(message, result.stderr)


def test_usage_error():
    result = cli()
    assert result.returncode == 2
    assert result.stdout == ""
