#!/usr/bin/env python3
"""INL that a process gradient across the unit array causes, for the drawn placement and a row-by-row one.

python3 layout/gradient.py
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))

from linearity import endpoint_fit  # noqa: E402
from montecarlo import cell_on  # noqa: E402
from odisyn_core import UNIT_PITCH_X, UNIT_PITCH_Y  # noqa: E402
from placement import CELLS, SIDE, placement, row_by_row  # noqa: E402

# a 1 % change of unit current from edge to edge, or from the centre to a corner
GRADIENT = 0.01
ANGLES = 36


def positions():
    middle = (SIDE - 1) / 2
    return {(column, row): ((column - middle) * UNIT_PITCH_X, (row - middle) * UNIT_PITCH_Y)
            for column in range(SIDE) for row in range(SIDE)}


def linear(angle):
    places = positions()
    reach = max(abs(x * math.cos(angle) + y * math.sin(angle)) for x, y in places.values())
    return {key: 1 + GRADIENT / 2 * (x * math.cos(angle) + y * math.sin(angle)) / reach
            for key, (x, y) in places.items()}


def quadratic():
    places = positions()
    reach = max(x * x + y * y for x, y in places.values())
    return {key: 1 + GRADIENT * (x * x + y * y) / reach for key, (x, y) in places.items()}


def cell_currents(place, units):
    currents = np.zeros(len(CELLS))
    for key, cell in place.items():
        if cell != "spare":
            currents[cell] += units[key]
    return currents


STEERING = np.array([cell_on(code) for code in range(256)])


def difference(currents):
    return 2 * STEERING @ currents - currents.sum()


def worst_inl(place, units):
    return endpoint_fit(difference(cell_currents(place, units))).worst_inl()[0]


def main():
    rows = []
    for name, place in (("drawn", placement()), ("row by row", row_by_row())):
        slope = max(worst_inl(place, linear(2 * math.pi * step / ANGLES)) for step in range(ANGLES))
        bow = worst_inl(place, quadratic())
        rows.append((name, slope, bow))
    print(f"| placement | linear 1 % edge to edge, worst direction | quadratic 1 % centre to corner |")
    print("|---|---|---|")
    for name, slope, bow in rows:
        print(f"| {name} | {slope:.4f} LSB | {bow:.4f} LSB |")


if __name__ == "__main__":
    main()
