#!/usr/bin/env python3
"""Placement of the 255 units and the spare over the 16 x 16 grid of odisyn_core."""

import functools
import importlib.util
import itertools
import math
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("core_netlist", ROOT / "spice" / "odisyn_core.py")
NETLIST = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(NETLIST)

CELLS = NETLIST.CELLS
UNARY = range(4, 19)
SIDE = 16
HALF = SIDE // 2
LAST = SIDE - 1
ROW_CELLS = 6
GRID = [(column, row) for column in range(SIDE) for row in range(SIDE)]

# drawn unit pitch, um
UNIT_PITCH_X = 6.0
UNIT_PITCH_Y = 5.2

# change of unit current over each gradient shape's reach
GRADIENT = 0.01

# centre four
CENTRE = {(HALF - 1, HALF - 1): 0, (HALF, HALF): "spare", (HALF, HALF - 1): 3, (HALF - 1, HALF): 3}
FREE = [(column, row) for row in range(HALF) for column in range(HALF) if (column, row) != (HALF - 1, HALF - 1)]
ROW_MEMBERS = [[index for index, (_, row) in enumerate(FREE) if row == line] for line in range(HALF)]

# binary labels after the unary groups 0 to 14
SPLIT, THREE, TWO = 15, 16, 17
LABEL_CELLS = {SPLIT: {"cell 1", "cell 3"}, THREE: {"cell 3"}, TWO: {"cell 2"}}

# annealing of the unary groups
SEED = 1
STEPS = 10000
SCALE = 0.002
HOT, COLD = 1000.0, 0.1
CROWDING = 10000.0

# levels closer than this count as equal, so that rounding cannot steer the search
TOLERANCE = 1e-12


# gradient shapes

def offsets():
    middle = (SIDE - 1) / 2
    return {(column, row): ((column - middle) * UNIT_PITCH_X, (row - middle) * UNIT_PITCH_Y) for column, row in GRID}


def along(angle):
    return {key: x * math.cos(angle) + y * math.sin(angle) for key, (x, y) in offsets().items()}


def linear(angle):
    distance = along(angle)
    reach = max(abs(value) for value in distance.values())
    return {key: GRADIENT / 2 * value / reach for key, value in distance.items()}


def bowl():
    square = {key: x * x + y * y for key, (x, y) in offsets().items()}
    reach = max(square.values())
    return {key: GRADIENT * value / reach for key, value in square.items()}


def bow(angle):
    """Quadratic along the direction at the angle, in radians from the x axis."""
    square = {key: value ** 2 for key, value in along(angle).items()}
    reach = max(square.values())
    return {key: GRADIENT * value / reach for key, value in square.items()}


def saddle(angle=0.0):
    """A bow along the direction at the angle less a bow across it."""
    first, second = bow(angle), bow(angle + math.pi / 2)
    return {key: first[key] - second[key] for key in GRID}


def xy_saddle():
    product = {key: x * y for key, (x, y) in offsets().items()}
    reach = max(abs(value) for value in product.values())
    return {key: GRADIENT * value / reach for key, value in product.items()}


def search_shapes():
    """The shapes the placement is searched under, each of 1 %."""
    return [
        ("linear along x", linear(0.0)),
        ("linear along y", linear(math.pi / 2)),
        ("bowl", bowl()),
        ("bow along x", bow(0.0)),
        ("bow along y", bow(math.pi / 2)),
        ("saddle", saddle()),
        ("xy saddle", xy_saddle()),
    ]


# pieces of a placement

def mirrored(group):
    """A group of the lower left quadrant and its images in the other three quadrants."""
    return [(c, r) for c, r in group] + [(LAST - c, r) for c, r in group] + \
        [(c, LAST - r) for c, r in group] + [(LAST - c, LAST - r) for c, r in group]


def diagonal(position):
    column, row = position
    return [(column, row), (LAST - column, LAST - row)]


def crossed(position):
    column, row = position
    return [(LAST - column, row), (column, LAST - row)]


def unit_errors(profiles):
    """Error of each unit under each profile, in units of the mean active unit current.

    A profile gives the relative change of every unit's current. Measured against the mean of
    the 255 active units, the INL at a code is twice the summed error of the units on IOUTP.
    """
    errors = np.zeros((len(profiles), SIDE, SIDE))
    for index, profile in enumerate(profiles):
        mean = np.mean([1 + value for key, value in profile.items() if CENTRE.get(key) != "spare"])
        for (column, row), value in profile.items():
            errors[index, column, row] = (1 + value) / mean - 1
    return errors


def total(errors, positions):
    return sum(errors[:, column, row] for column, row in positions)


class Parts:
    """Errors of the pieces a placement is built from, one column a profile."""

    def __init__(self, profiles):
        errors = unit_errors(profiles)
        self.four = np.array([total(errors, mirrored([position])) for position in FREE])
        self.pairs = np.array([[total(errors, diagonal(position)), total(errors, crossed(position))]
                               for position in FREE])
        self.zero = total(errors, [key for key, cell in CENTRE.items() if cell == 0])
        self.centre = total(errors, [key for key, cell in CENTRE.items() if cell == 3])

    def sums(self, labels):
        sums = np.zeros((TWO + 1, len(self.zero)))
        np.add.at(sums, labels, self.four)
        return sums

    def binary(self, sums, split, flip):
        """Errors of cells 0 to 3 along the last axis."""
        one = self.pairs[split, flip]
        return np.stack([self.zero, one, sums[TWO], self.centre + sums[SPLIT] - one + sums[THREE]], axis=-1)


def binary_sums(cell_errors):
    """Summed error of the binary cells at each of the 16 binary codes, with the cells on the last axis."""
    bits = np.array([[(code >> bit) & 1 for bit in range(4)] for code in range(16)], dtype=float)
    return cell_errors @ bits.T


def binary_cost(sums):
    """Worst INL and DNL, in LSB, that the binary cells cause when every unary cell is exact."""
    whole = sums[..., -1:]
    inl = np.maximum(np.abs(sums), np.abs(sums - whole)).max(axis=-1)
    dnl = np.maximum(np.abs(np.diff(sums, axis=-1)).max(axis=-1), 16 / 15 * np.abs(whole[..., 0]))
    return 2 * np.maximum(inl, dnl).max(axis=-1)


def choose_binary(parts):
    """Binary cells over every choice of the three quadrant positions split, three and two.

    Cell 1 takes one pair of the split position, cell 3 the other pair with the centre pair and
    the whole of position three, and cell 2 the whole of position two. Cell 3 thus makes up for
    the centre, where a bowl or a bow is furthest from its mean. Codes 1, 2, 4 and 8 bound the
    cost by each cell's own error, which prunes the search.
    """
    own = 2 * np.abs(parts.four).max(axis=1)
    splits = sorted(((split, flip) for split in range(len(FREE)) for flip in (0, 1)),
                    key=lambda item: (np.abs(parts.pairs[item]).max(), item))

    best = (math.inf, None)
    for split, flip in splits:
        one = parts.pairs[split, flip]
        if 2 * np.abs(one).max() >= best[0]:
            continue
        rest = parts.centre + parts.four[split] - one
        twos = [index for index in range(len(FREE)) if index != split and own[index] < best[0]]
        threes = [index for index in range(len(FREE))
                  if index != split and 2 * np.abs(rest + parts.four[index]).max() < best[0]]
        combos = np.array([(three, two) for three in threes for two in twos if three != two])
        if not len(combos):
            continue
        shape = (len(combos), len(one))
        cells = np.stack([np.broadcast_to(parts.zero, shape), np.broadcast_to(one, shape),
                          parts.four[combos[:, 1]], rest + parts.four[combos[:, 0]]], axis=-1)
        cost = binary_cost(binary_sums(cells))
        index = int(np.argmin(cost))
        if cost[index] < best[0]:
            best = (float(cost[index]), (split, flip, *(int(value) for value in combos[index])))
    return best[1]


def row_cells(labels, row):
    """Cells with units in a row of the lower half, the centre row counted as the fuller of the two."""
    cells = set()
    for index in ROW_MEMBERS[row]:
        label = int(labels[index])
        if label >= 0:
            cells |= LABEL_CELLS.get(label, {label})
    if row == HALF - 1:
        cells |= {"cell 0", "cell 3"}
    return len(cells)


def anneal(values, rows, limits):
    """Groups of four of the free positions whose summed values lie near zero.

    A swap of two units is drawn at random and kept by the Metropolis rule on the summed squares,
    with each cell over a row's limit weighed in. The seed is fixed, so every build draws the
    same groups.
    """
    generator = np.random.default_rng(SEED)
    member = np.arange(len(values)) // 4
    sums = np.zeros((len(UNARY), values.shape[1]))
    np.add.at(sums, member, values)
    counts = np.zeros((HALF, len(UNARY)), dtype=int)
    np.add.at(counts, (rows, member), 1)
    spread = [int((counts[row] > 0).sum()) for row in range(HALF)]

    picks = generator.integers(len(values), size=(STEPS, 2))
    draws = generator.random(STEPS)
    for step in range(STEPS):
        first, second = picks[step]
        one, other = member[first], member[second]
        if one == other:
            continue
        shift = values[second] - values[first]
        change = 2 * float(np.dot(shift, sums[one] - sums[other] + shift))

        moved = {}
        if rows[first] != rows[second]:
            for row, leaving, joining in ((rows[first], one, other), (rows[second], other, one)):
                cells = spread[row] - int(counts[row, leaving] == 1) + int(counts[row, joining] == 0)
                moved[row] = cells
                change += CROWDING * (max(0, cells - limits[row]) - max(0, spread[row] - limits[row]))

        temperature = HOT * (COLD / HOT) ** (step / STEPS)
        if change < 0 or draws[step] < math.exp(-change / temperature):
            sums[one] += shift
            sums[other] -= shift
            member[first], member[second] = other, one
            counts[rows[first], one] -= 1
            counts[rows[first], other] += 1
            counts[rows[second], other] -= 1
            counts[rows[second], one] += 1
            for row, cells in moved.items():
                spread[row] = cells
    return member


def levels(binary, groups, order):
    """Every INL and DNL level in LSB, largest first.

    The levels are the unary steps at both binary extremes, the carries and the binary steps.
    """
    sums = binary_sums(binary)
    whole = sums[:, -1]
    running = np.vstack([np.zeros(len(whole)), np.cumsum(groups[order], axis=0)])
    inl = np.maximum(np.abs(running + sums.max(axis=1)), np.abs(running + sums.min(axis=1)))
    values = np.concatenate([inl.ravel(), np.abs(groups - whole).ravel(), np.abs(np.diff(sums, axis=1)).ravel()])
    return 2 * np.sort(values)[::-1]


def lower(trial, best):
    """Whether one list of levels, largest first, beats another at their first difference."""
    if trial[0] != best[0]:
        return trial[0] < best[0]
    differ = np.flatnonzero(np.abs(trial[1] - best[1]) > TOLERANCE)
    return bool(differ.size) and trial[1][differ[0]] < best[1][differ[0]]


def choose_order(binary, groups):
    """Unary groups in switching order, each step taking the group that keeps the INL lowest."""
    sums = binary_sums(binary)
    order, running = [], np.zeros(groups.shape[1])

    def level(group):
        step = running + groups[group]
        return max(np.abs(step + sums.max(axis=1)).max(), np.abs(step + sums.min(axis=1)).max())

    left = list(range(len(groups)))
    while left:
        best = min(left, key=lambda group: (level(group), group))
        running = running + groups[best]
        order.append(best)
        left.remove(best)
    return order


def refine(parts, labels, flip, order):
    """Swaps of two positions' cells, of two steps of the order, or of cell 1's pair, while a
    change lowers the INL and DNL levels. Rows over their track count are taken out first."""
    sums = parts.sums(labels)
    split = int(np.flatnonzero(labels == SPLIT)[0])

    def crowding(rows):
        return sum(max(0, row_cells(labels, row) - ROW_CELLS) for row in rows)

    def cost(crowded):
        return crowded, levels(parts.binary(sums, split, flip), sums[:len(UNARY)], order)

    def swap(first, second):
        nonlocal split
        shift = parts.four[second] - parts.four[first]
        sums[labels[first]] += shift
        sums[labels[second]] -= shift
        labels[first], labels[second] = labels[second], labels[first]
        if split in (first, second):
            split = first + second - split

    best = cost(crowding(range(HALF)))
    better = True
    while better:
        better = False
        for first, second in itertools.combinations(range(len(FREE)), 2):
            if labels[first] == labels[second]:
                continue
            rows = {FREE[first][1], FREE[second][1]}
            before = crowding(rows)
            swap(first, second)
            crowded = best[0] - before + crowding(rows)
            if crowded <= best[0]:
                trial = cost(crowded)
                if lower(trial, best):
                    best, better = trial, True
                    continue
            swap(first, second)
        for first, second in itertools.combinations(range(len(order)), 2):
            order[first], order[second] = order[second], order[first]
            trial = cost(best[0])
            if lower(trial, best):
                best, better = trial, True
                continue
            order[first], order[second] = order[second], order[first]
        flip = 1 - flip
        trial = cost(best[0])
        if lower(trial, best):
            best, better = trial, True
        else:
            flip = 1 - flip
    if best[0]:
        raise RuntimeError("no placement keeps every row within its six tracks")
    return labels, flip, order


def arrange(profiles):
    """{(column, row): cell} that holds INL and DNL low under the given profiles."""
    parts = Parts(profiles)
    split, flip, three, two = choose_binary(parts)
    labels = np.full(len(FREE), -1)
    labels[[split, three, two]] = SPLIT, THREE, TWO
    limits = [ROW_CELLS - row_cells(labels, row) for row in range(HALF)]

    free = np.flatnonzero(labels < 0)
    labels[free] = np.arange(len(free)) // 4
    whole = binary_sums(parts.binary(parts.sums(labels), split, flip))[:, -1]
    values = (parts.four[free] - whole / 4) / SCALE
    labels[free] = anneal(values, np.array([FREE[index][1] for index in free]), limits)
    sums = parts.sums(labels)
    order = choose_order(parts.binary(sums, split, flip), sums[:len(UNARY)])
    labels, flip, order = refine(parts, labels, flip, order)

    place = dict(CENTRE)
    one = (diagonal, crossed)[flip](FREE[int(np.flatnonzero(labels == SPLIT)[0])])
    place.update({key: 1 for key in one})
    for index, label in enumerate(labels):
        cell = {SPLIT: 3, THREE: 3, TWO: 2}.get(int(label))
        if cell is None:
            cell = UNARY[order.index(int(label))]
        for key in mirrored([FREE[index]]):
            place.setdefault(key, cell)
    return place


def check(place):
    assert len(place) == SIDE * SIDE
    for cell, size in enumerate(CELLS):
        assert sum(1 for value in place.values() if value == cell) == size, cell
    for row in range(SIDE):
        assert len({place[(column, row)] for column in range(SIDE)} - {"spare"}) <= ROW_CELLS, row


@functools.cache
def _drawn():
    return arrange([profile for _, profile in search_shapes()])


def placement():
    """{(column, row): cell} over the 16 x 16 grid, with 'spare' for the unused unit."""
    place = dict(_drawn())
    check(place)
    return place


def row_by_row():
    """The plain placement the matching is compared with: cells in order, row after row."""
    order = [cell for cell, size in enumerate(CELLS) for _ in range(size)] + ["spare"]
    return {(index % SIDE, index // SIDE): cell for index, cell in enumerate(order)}
