#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import linearity  # noqa: E402
import model  # noqa: E402
from wrdata import read_wrdata  # noqa: E402

# updates of benches/dem.sp: plain codes for the cell currents, the endpoints and the two held
# codes, then each held code with DEM on for whole periods of its rotation
PLAIN_CODES = [0] + model.BINARY_CODES + model.UNARY_CODES + [255, 117, 90]
HELD_CODES = [(117, 15), (90, 6)]
SCHEDULE = [(code, 0) for code in PLAIN_CODES] + [(code, 1) for code, count in HELD_CODES
                                                  for _ in range(count)]

READINGS = "dem.txt"
FIELDS = ("update", "code", "mode", "plus", "minus", "middle_plus", "middle_minus")
UNARY_CELLS = 15


class DemError(ValueError):
    pass


@dataclass
class Readings:
    path: str
    codes: list
    modes: list
    plus: np.ndarray
    minus: np.ndarray
    middle_plus: np.ndarray
    middle_minus: np.ndarray

    @property
    def difference(self):
        return self.plus - self.minus


def read_readings(path):
    path = Path(path)
    table = read_wrdata(path, FIELDS, DemError)
    if len(table) != len(SCHEDULE):
        raise DemError(f"{path}: {len(table)} readings, expected {len(SCHEDULE)}")
    for update, (row, (code, mode)) in enumerate(zip(table, SCHEDULE)):
        if tuple(row[:3]) != (update, code, mode):
            raise DemError(f"{path}: update {update} reads update {row[0]:g}, code {row[1]:g}, DEM {row[2]:g}, "
                           f"expected code {code}, DEM {mode}")
    return Readings(str(path), [code for code, _ in SCHEDULE], [mode for _, mode in SCHEDULE],
                    *(table[:, column] for column in range(3, 7)))


def rotation_period(code):
    return UNARY_CELLS // math.gcd(code >> 4, UNARY_CELLS)


def bias_scale(readings):
    """The factor that takes each update's readings to the bias of the DEM updates.

    Every unit follows VBP and VBC, which the switching disturbs and which take several updates
    to recover, so I+ plus I- moves by up to about 2e-4 from update to update. The readings of a
    plain code are scaled to the median of that total over the DEM updates, so that the cell
    currents and the endpoint line come from one bias. The total also holds the load's drop, which
    moves it by about 2e-5 between the endpoints and the middle of the range at the high range.
    """
    total = readings.plus + readings.minus
    if np.any(total <= 0):
        raise DemError(f"{readings.path}: I+ plus I- is not positive at every update")
    rotated = np.array(readings.modes) == 1
    return np.median(total[rotated]) / total


def model_levels(folder, plain_plus, conductances, schedule, range_high):
    """I+ and I- of the model at every update, fed with the cells of the plain codes."""
    sources = model.cell_sources(plain_plus, conductances, less_code_zero=True)
    parameters = Path(folder) / "dem_parameters.txt"
    schedule_file = Path(folder) / "dem_schedule.txt"
    model.write_parameters(parameters, [(sources, conductances)])
    model.write_schedule(schedule_file, schedule)
    plus, minus = model.run_schedule(Path(folder), parameters, 1, schedule_file, range_high)
    if plus.shape != (1, len(schedule)) or not np.all(np.isfinite(plus - minus)):
        raise DemError(f"the model gave {plus.shape[-1]} levels of {len(schedule)}, or one that is not finite")
    return plus[0], minus[0]


def measure(folder, range_high):
    readings = read_readings(Path(folder) / READINGS)
    modes = np.array(readings.modes)
    codes = np.array(readings.codes)
    rotated = modes == 1

    # each reading is taken into 1 kOhm, so it holds its own cells' drop across their output
    # conductance, and the model gets none. It then leaves out the drop that one cell's current
    # causes in the others, which reads 0.003 LSB of agreement at the high range for the unit
    # conductance of 0.13 nS that the model bench measures at tt_1v20_27c.
    conductances = np.zeros(len(model.CELLS))
    scale = bias_scale(readings)
    plain_plus = {code: plus * factor for code, mode, plus, factor
                  in zip(readings.codes, readings.modes, readings.plus, scale) if not mode}
    plain = {code: level * factor for code, mode, level, factor
             in zip(readings.codes, readings.modes, readings.difference, scale) if not mode}

    swing = plain[255] - plain[0]
    if swing <= 0:
        raise DemError(f"{readings.path}: I+ minus I- at 255 is not above that at 0")
    lsb = swing / linearity.STEPS

    plus, minus = model_levels(folder, plain_plus, conductances,
                               list(zip(readings.codes, readings.modes)), range_high)
    difference = readings.difference
    gap = np.abs(plus - minus - difference) / lsb
    worst = int(np.flatnonzero(rotated)[np.argmax(gap[rotated])])
    figures = [
        ("lsb_ua", lsb * 1e6),
        ("agreement_lsb", float(gap[worst])),
        ("agreement_update", worst),
    ]

    for code, _ in HELD_CODES:
        levels = difference[rotated & (codes == code)]
        period = rotation_period(code)
        whole = len(levels) // period * period
        if whole == 0:
            raise DemError(f"{readings.path}: {code} is held for {len(levels)} updates, its period is {period}")
        line = plain[0] + 2 * lsb * code
        figures.append((f"average_error_lsb_{code}", float(levels[:whole].mean() - line) / lsb))
        if code in plain:
            figures.append((f"plain_error_lsb_{code}", float(plain[code] - line) / lsb))
        figures.append((f"ripple_lsb_{code}", float(levels.max() - levels.min()) / lsb))

    # the bias that the plain readings were scaled from, and a level still moving between the
    # middle of its high phase and the end of its cycle
    middle = readings.middle_plus - readings.middle_minus
    figures.append(("bias_scale_ppm", float(np.abs(scale - 1).max() * 1e6)))
    figures.append(("drift_lsb", float(np.abs(difference - middle).max() / lsb)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="DEM levels of benches/dem.sp against the real-number model")
    parser.add_argument("folder", help="the run folder that holds dem.txt")
    parser.add_argument("--range", dest="range_high", type=int, choices=(0, 1),
                        help="0 or 1; the deck parameter range_high from SIGNOFF_RANGE_HIGH when left out")
    arguments = parser.parse_args(argv)
    try:
        high = model.range_high() if arguments.range_high is None else arguments.range_high
        figures = measure(arguments.folder, high)
    except (DemError, model.ModelBenchError, OSError) as error:
        print(f"dem: {error}", file=sys.stderr)
        return 1
    linearity.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
