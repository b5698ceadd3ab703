#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wrdata import read_wrdata

COLUMNS = ("time", "difference", "clock")

# switching edges of benches/glitch.sp: 0 to 255, 127 to 128 and 128 to 127; then with DEM at 1,
# 127 to 128 and back at two pointers, so that two splits of the unary cells switch
FULL_SCALE_EDGE = 60e-9
UP_EDGE = 100e-9
DOWN_EDGE = 120e-9
DEM_UP_EDGES = (160e-9, 220e-9)
DEM_DOWN_EDGES = (180e-9, 240e-9)
EDGE_TOLERANCE = 1e-9

LEVEL_BEFORE = 2e-9
LEVEL_POINTS = 41
FULL_SCALE_WINDOW = 19.5e-9
FINAL_SPAN = 1e-9
FULL_SCALE_STEPS = 510
GLITCH_STEPS = 2
STEP_TOLERANCE = 0.25

# the glitch windows end short of the next rising clock edge, where the following code is
# sampled and the held gates take a small kick
GLITCH_WINDOW = 9.5e-9

# the time constant is fitted where 20% to 0.5% of the full-scale step is left
TAIL_START = 0.2
TAIL_END = 0.005
TAIL_POINTS = 5


class GlitchError(ValueError):
    pass


@dataclass
class Waveform:
    path: str
    time: np.ndarray
    difference: np.ndarray
    clock: np.ndarray


@dataclass
class Step:
    delay: float
    tau: float
    size: float
    elapsed: np.ndarray
    shape: np.ndarray


@dataclass
class Glitch:
    area: float
    peak: float
    lsb: float
    shape_area: float
    shape_peak: float


def read_waveform(path):
    table = read_wrdata(path, COLUMNS, GlitchError)
    if not len(table):
        raise GlitchError(f"{path}: no data rows")
    if np.any(np.diff(table[:, 0]) <= 0):
        line = int(np.argmax(np.diff(table[:, 0]) <= 0)) + 3
        raise GlitchError(f"{path}: line {line}: time does not increase")
    return Waveform(str(path), table[:, 0], table[:, 1], table[:, 2])


def falling_edge(wave, nominal):
    level = (wave.clock.max() + wave.clock.min()) / 2
    above = wave.clock > level
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    times = [wave.time[i] + (wave.time[i + 1] - wave.time[i]) * (wave.clock[i] - level)
             / (wave.clock[i] - wave.clock[i + 1]) for i in crossings]
    near = [time for time in times if abs(time - nominal) <= EDGE_TOLERANCE]
    if len(near) != 1:
        raise GlitchError(f"{wave.path}: {len(near)} falling clock edges within 1 ns of "
                          f"{nominal * 1e9:g} ns, expected 1")
    return near[0]


def level(wave, start, stop):
    if start < wave.time[0] or stop > wave.time[-1]:
        raise GlitchError(f"{wave.path}: the waveform does not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    times = np.linspace(start, stop, LEVEL_POINTS)
    return np.interp(times, wave.time, wave.difference), times


def window(wave, start, stop, kink=None):
    inside = wave.time[(wave.time > start) & (wave.time < stop)]
    times = np.union1d(inside, [start, stop] + ([kink] if kink is not None and start < kink < stop else []))
    return times, np.interp(times, wave.time, wave.difference)


def single_pole(time, start, tau):
    return 1 - np.exp(-np.maximum(time - start, 0) / tau)


def full_scale_step(wave, edge):
    before = level(wave, edge - LEVEL_BEFORE, edge)[0].mean()
    end = edge + FULL_SCALE_WINDOW
    size = level(wave, end - FINAL_SPAN, end)[0].mean() - before
    if size <= 0:
        raise GlitchError(f"{wave.path}: the full-scale step does not rise")

    time, difference = window(wave, edge, end)
    left = 1 - (difference - before) / size
    high = np.nonzero(left > TAIL_START)[0]
    if not len(high):
        raise GlitchError(f"{wave.path}: the full-scale step never lies {TAIL_START:.0%} short of its end")
    first = high[-1] + 1
    low = np.nonzero(left[first:] < TAIL_END)[0]
    if not len(low):
        raise GlitchError(f"{wave.path}: the full-scale step never comes within {TAIL_END:.1%} of its end")
    last = first + low[0]
    if last - first < TAIL_POINTS:
        raise GlitchError(f"{wave.path}: {last - first} samples in the tail of the full-scale step, "
                          f"at least {TAIL_POINTS} needed")
    slope = np.polyfit(time[first:last], np.log(left[first:last]), 1)[0]
    if slope >= 0:
        raise GlitchError(f"{wave.path}: the tail of the full-scale step does not decay")
    tau = -1 / slope

    # the delay makes the single pole's area equal to that of the step. The residual, not the
    # step, is integrated, so that coarse time points in the tail cost no accuracy.
    def excess(delay):
        time, difference = window(wave, edge, end, kink=edge + delay)
        return np.trapezoid((difference - before) / size - single_pole(time, edge + delay, tau), time)

    early, late = 0.0, FULL_SCALE_WINDOW / 2
    if excess(early) > 0 or excess(late) < 0:
        raise GlitchError(f"{wave.path}: no delay within {late * 1e9:g} ns fits the full-scale step")
    for _ in range(60):
        middle = (early + late) / 2
        early, late = (middle, late) if excess(middle) < 0 else (early, middle)
    return Step((early + late) / 2, tau, size, time - edge, (difference - before) / size)


def full_scale_shape(step, elapsed):
    """The full-scale step normalised to 1, at the given times after its edge."""
    return np.interp(elapsed, step.elapsed, step.shape, left=0)


def glitch(wave, edge, reference, rising):
    before = level(wave, edge - LEVEL_BEFORE, edge)[0].mean()
    end = edge + GLITCH_WINDOW
    final, times = level(wave, end - FINAL_SPAN, end)
    size = ((final - before) / single_pole(times, edge + reference.delay, reference.tau)).mean()

    steps = size / reference.size * FULL_SCALE_STEPS
    expected = GLITCH_STEPS if rising else -GLITCH_STEPS
    if abs(steps / expected - 1) > STEP_TOLERANCE:
        raise GlitchError(f"{wave.path}: the step at {edge * 1e9:.3f} ns is {steps:+.3f} LSB of the "
                          f"full-scale step, expected {expected:+d}")
    lsb = abs(size) / GLITCH_STEPS

    time, difference = window(wave, edge, end, kink=edge + reference.delay)
    residual = difference - before - size * single_pole(time, edge + reference.delay, reference.tau)

    # the full-scale step's own shape, scaled to meet this step over the same span, holds the
    # switching kick that grows with the step, which the single pole leaves in the residual
    elapsed = np.union1d(time - edge, reference.elapsed[reference.elapsed < GLITCH_WINDOW])
    scale = ((final - before) / full_scale_shape(reference, times - edge)).mean()
    shaped = np.interp(edge + elapsed, wave.time, wave.difference) - before \
        - scale * full_scale_shape(reference, elapsed)
    return Glitch(np.trapezoid(residual, time) / lsb, np.abs(residual).max() / lsb, lsb,
                  np.trapezoid(shaped, elapsed) / lsb, np.abs(shaped).max() / lsb)


def worst(glitches):
    return max(glitches, key=lambda result: abs(result.area))


def measure(path):
    wave = read_waveform(path)
    reference = full_scale_step(wave, falling_edge(wave, FULL_SCALE_EDGE))
    up = glitch(wave, falling_edge(wave, UP_EDGE), reference, rising=True)
    down = glitch(wave, falling_edge(wave, DOWN_EDGE), reference, rising=False)
    return reference, up, down


def measure_dem(path):
    """Each transition of the DEM part, read apart against the same full-scale step."""
    wave = read_waveform(path)
    reference = full_scale_step(wave, falling_edge(wave, FULL_SCALE_EDGE))
    ups = [glitch(wave, falling_edge(wave, edge), reference, rising=True) for edge in DEM_UP_EDGES]
    downs = [glitch(wave, falling_edge(wave, edge), reference, rising=False) for edge in DEM_DOWN_EDGES]
    return ups, downs


def main(argv=None):
    parser = argparse.ArgumentParser(description="glitch impulse at the major carry from benches/glitch.sp")
    parser.add_argument("waveform", help="glitch.txt written by the deck")
    args = parser.parse_args(argv)
    try:
        reference, up, down = measure(args.waveform)
        dem_ups, dem_downs = measure_dem(args.waveform)
    except GlitchError as error:
        print(f"glitch: {error}", file=sys.stderr)
        return 1
    figures = {
        "tau_ns": reference.tau * 1e9,
        "delay_ns": reference.delay * 1e9,
        "lsb_ua": up.lsb * 1e6,
        "glitch_up_lsb_ns": up.area * 1e9,
        "glitch_down_lsb_ns": down.area * 1e9,
        "glitch_up_magnitude_lsb_ns": abs(up.area) * 1e9,
        "glitch_down_magnitude_lsb_ns": abs(down.area) * 1e9,
        "residual_up_lsb": up.peak,
        "residual_down_lsb": down.peak,
        "peak_residual_lsb": max(up.peak, down.peak),
        "glitch_up_shape_lsb_ns": up.shape_area * 1e9,
        "glitch_down_shape_lsb_ns": down.shape_area * 1e9,
        "residual_up_shape_lsb": up.shape_peak,
        "residual_down_shape_lsb": down.shape_peak,
        "dem_glitch_up_lsb_ns": worst(dem_ups).area * 1e9,
        "dem_glitch_down_lsb_ns": worst(dem_downs).area * 1e9,
        "dem_glitch_up_magnitude_lsb_ns": abs(worst(dem_ups).area) * 1e9,
        "dem_glitch_down_magnitude_lsb_ns": abs(worst(dem_downs).area) * 1e9,
        "dem_residual_up_lsb": max(result.peak for result in dem_ups),
        "dem_residual_down_lsb": max(result.peak for result in dem_downs),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
