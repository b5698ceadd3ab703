#!/usr/bin/env python3
"""INL and DNL that a gradient across the unit array causes, for the drawn placement and a row-by-row one.

python3 layout/gradient.py [PLACEMENT_PY]
"""

import argparse
import importlib.util
import math
import re
import runpy
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "sizing"))

from linearity import endpoint_fit  # noqa: E402
from montecarlo import cell_on  # noqa: E402
from placement import (CELLS, GRADIENT, GRID, NETLIST, SIDE, bow, linear, placement, row_by_row,  # noqa: E402
                       saddle, search_shapes)
from unit import HIGH, load  # noqa: E402

# the layout script under a name of its own, since the netlist generator is also odisyn_core
_spec = importlib.util.spec_from_file_location("core_layout", ROOT / "layout" / "odisyn_core.py")
LAYOUT = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(LAYOUT)

ANGLES = 72
# rotated shapes that the search never saw, in degrees from the x axis
BOW_ANGLES = (30, 45, 60)
SADDLE_ANGLES = (15, 30)
CORNER = "tt_1v20_27c"
TABLES = ROOT / "sizing" / "tables"
STEERING = np.array([cell_on(code) for code in range(256)])


class GradientError(ValueError):
    pass


# shapes

def unit_gm_id():
    """gm/ID of the unit at the high range, from the sizing tables."""
    width, length = (float(value) for value in re.match(r"w=([\d.]+)u l=([\d.]+)u", NETLIST.UNIT).groups())
    row = load(TABLES / f"pmos_unit_{CORNER}.csv").get((width, length, HIGH))
    if row is None:
        raise GradientError(f"no {width}u/{length}u unit at {HIGH} uA in the {CORNER} table")
    return row["gm_id"]


def supply(drops, gm_id, place):
    """Relative change of the current of each unit of a placement under the VDD drop at its source."""
    stray = sorted(set(drops) - set(GRID))
    if stray:
        raise GradientError(f"unit_drops gives a drop at {stray[0]}, outside the {SIDE} x {SIDE} grid")
    values = {}
    for key, cell in sorted(place.items()):
        if cell == "spare":
            continue
        if key not in drops:
            raise GradientError(f"unit_drops gives no drop at {key}, a unit of cell {cell}")
        value = drops[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise GradientError(f"unit_drops gives {value!r} V at {key}")
        values[key] = -gm_id * value
    if max(values.values()) == min(values.values()):
        raise GradientError("unit_drops gives the same drop at every unit")
    return values


def scaled(profile):
    spread = max(profile.values()) - min(profile.values())
    return {key: GRADIENT * value / spread for key, value in profile.items()}


def rotated():
    """Bows and saddles at angles that the search never saw, each of 1 %."""
    return [(f"bow at {angle} degrees", bow(math.radians(angle))) for angle in BOW_ANGLES] + \
        [(f"saddle at {angle} degrees", saddle(math.radians(angle))) for angle in SADDLE_ANGLES]


# INL and DNL

def cell_currents(place, profile):
    currents = np.zeros(len(CELLS))
    for key, cell in place.items():
        if cell != "spare":
            currents[cell] += 1 + profile[key]
    return currents


def inl_dnl(place, profile):
    currents = cell_currents(place, profile)
    fit = endpoint_fit(2 * STEERING @ currents - currents.sum())
    return fit.worst_inl()[0], fit.worst_dnl()[0]


def worst(figures):
    """Largest INL and largest DNL of a list of (INL, DNL) pairs, each on its own."""
    figures = list(figures)
    if not figures:
        raise GradientError("no figures to take the worst of")
    return max(inl for inl, _ in figures), max(dnl for _, dnl in figures)


def worst_direction(place, shape):
    return worst(inl_dnl(place, shape(2 * math.pi * step / ANGLES)) for step in range(ANGLES))


def table(placements, drops):
    """(shape, searched, (INL, DNL)) of every shape for each placement, the searched shapes first
    and the supply drop last.

    drops holds the unit drops of each placement's own drawing, by the placement's name.
    """
    gm_id = unit_gm_id()
    rows = []
    for name, place in placements:
        figures = [(shape, True, inl_dnl(place, profile)) for shape, profile in search_shapes()]
        figures.append(("linear, worst direction", False, worst_direction(place, linear)))
        figures += [(shape, False, inl_dnl(place, profile)) for shape, profile in rotated()]
        figures.append(("bow, worst direction", False, worst_direction(place, bow)))
        figures.append(("saddle, worst direction", False, worst_direction(place, saddle)))
        figures.append(("supply drop", False, inl_dnl(place, scaled(supply(drops[name], gm_id, place)))))
        rows.append((name, figures))
    return rows


def load_placement(path):
    """placement() of another placement module, such as an earlier commit's."""
    path = Path(path)
    if not path.is_file():
        raise GradientError(f"{path}: no such file")
    try:
        found = runpy.run_path(str(path)).get("placement")
        place = found() if callable(found) else None
    except Exception as error:
        raise GradientError(f"{path}: {type(error).__name__}: {error}") from None
    if not callable(found):
        raise GradientError(f"{path}: defines no placement()")
    if not isinstance(place, dict) or set(place) != set(GRID):
        raise GradientError(f"{path}: placement() does not cover the {SIDE} x {SIDE} grid")
    for cell, size in enumerate(CELLS):
        count = sum(1 for value in place.values() if value == cell)
        if count != size:
            raise GradientError(f"{path}: cell {cell} has {count} units, not {size}")
    return place


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("placement", nargs="?", help="a placement module to table in place of the drawn one")
    arguments = parser.parse_args(argv)
    try:
        if arguments.placement:
            drawn = (Path(arguments.placement).name, load_placement(arguments.placement))
        else:
            drawn = ("drawn", placement())
        placements = [drawn, ("row by row", row_by_row())]
        drops = {name: LAYOUT.unit_drops(LAYOUT.draw(place)) for name, place in placements}
        rows = table(placements, drops)
    except GradientError as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    print("| shape | searched | placement | INL | DNL |")
    print("|---|---|---|---|---|")
    for index in range(len(rows[0][1])):
        for name, figures in rows:
            shape, searched, (inl, dnl) = figures[index]
            print(f"| {shape} | {'yes' if searched else 'no'} | {name} | {inl:.4f} LSB | {dnl:.4f} LSB |")
    for shape, searched in (("worst of the searched shapes", True), ("worst of all shapes", False)):
        for name, figures in rows:
            inl, dnl = worst(pair for _, seen, pair in figures if seen or not searched)
            print(f"| {shape} | {'yes' if searched else ''} | {name} | {inl:.4f} LSB | {dnl:.4f} LSB |")

    name, place = drawn
    change = supply(drops[name], unit_gm_id(), place)
    inl, dnl = inl_dnl(place, change)
    print(f"\nsupply drop as drawn: {1e3 * max(drops[name].values()):.3f} mV at most, unit current "
          f"{100 * (max(change.values()) - min(change.values())):.3f} % from end to end, "
          f"{name} placement {inl:.4f} LSB INL and {dnl:.4f} LSB DNL")
    return 0


if __name__ == "__main__":
    sys.exit(main())
