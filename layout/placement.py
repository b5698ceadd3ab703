#!/usr/bin/env python3
"""Placement of the 255 units and the spare over the 16 x 16 grid of odisyn_core."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("core_netlist", ROOT / "spice" / "odisyn_core.py")
NETLIST = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(NETLIST)

CELLS = NETLIST.CELLS
UNARY = range(4, 19)
SIDE = 16


def centre_cells():
    """Binary cells 0 to 3 and the spare in the centre 4 x 4, about its middle."""
    pattern = [
        [2, 3, 3, 2],
        [3, 1, 0, 3],
        [3, "spare", 1, 3],
        [2, 3, 3, 2],
    ]
    return {(6 + column, 6 + row): pattern[row][column] for row in range(4) for column in range(4)}


def quadrant_groups():
    """The 15 groups of four units in the lower left quadrant, as (column, row) lists."""
    groups = []
    for row in range(6):
        groups.append([(column, row) for column in range(4)])
        groups.append([(column, row) for column in range(4, 8)])
    groups.append([(column, 6) for column in range(4)])
    groups.append([(column, 7) for column in range(4)])
    groups.append([(4, 6), (5, 6), (4, 7), (5, 7)])
    return groups


def mirrored(group):
    """A group and its images in the other three quadrants."""
    last = SIDE - 1
    return [(c, r) for c, r in group] + [(last - c, r) for c, r in group] + \
        [(c, last - r) for c, r in group] + [(last - c, last - r) for c, r in group]


def quadratic_error(positions):
    middle = (SIDE - 1) / 2
    return sum((c - middle) ** 2 + (r - middle) ** 2 for c, r in positions)


def unary_order(groups):
    """Groups in switching order, so that the running sum of their quadratic errors stays near zero.

    Each step first takes the group that brings the sum nearest zero, then pairs of steps are
    swapped while a swap lowers the largest running sum.
    """
    errors = [quadratic_error(mirrored(group)) for group in groups]
    mean = sum(errors) / len(errors)

    def worst(order):
        running = [sum(errors[index] - mean for index in order[:step]) for step in range(1, len(order))]
        return max(abs(value) for value in running)

    order, left, running = [], list(range(len(groups))), 0.0
    while left:
        best = min(left, key=lambda index: (abs(running + errors[index] - mean), index))
        running += errors[best] - mean
        order.append(best)
        left.remove(best)

    better = True
    while better:
        better = False
        for first in range(len(order)):
            for second in range(first + 1, len(order)):
                trial = list(order)
                trial[first], trial[second] = trial[second], trial[first]
                if worst(trial) < worst(order) - 1e-9:
                    order, better = trial, True
    return [groups[index] for index in order]


def placement():
    """{(column, row): cell} over the 16 x 16 grid, with 'spare' for the unused unit."""
    place = centre_cells()
    for cell, group in zip(UNARY, unary_order(quadrant_groups())):
        for position in mirrored(group):
            place[position] = cell
    assert len(place) == SIDE * SIDE
    for cell, size in enumerate(CELLS):
        assert sum(1 for value in place.values() if value == cell) == size, cell
    return place


def row_by_row():
    """The plain placement the matching is compared with: cells in order, row after row."""
    order = [cell for cell, size in enumerate(CELLS) for _ in range(size)] + ["spare"]
    return {(index % SIDE, index // SIDE): cell for index, cell in enumerate(order)}
