#!/usr/bin/env python3
"""Draws odisyn_bias into build/layout/odisyn_bias.gds from the kit's PCells and the netlist's table.

python3 layout/odisyn_bias.py [--png doc/odisyn_bias_layout.png] [--gradient]
"""

import argparse
import functools
import importlib.util
import math
import random
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the table that the netlist is written from, and the core's drawing helpers
NETLIST = load("bias_netlist", ROOT / "spice" / "odisyn_bias.py")
CORE = load("core_layout", ROOT / "layout" / "odisyn_core.py")

pcell, microns, stripes = CORE.pcell, CORE.microns, CORE.stripes
POLY, CONT, METAL1, METAL2, METAL3, METAL4 = CORE.POLY, CORE.CONT, CORE.METAL1, CORE.METAL2, CORE.METAL3, CORE.METAL4
VIA1, VIA2, VIA3, NWELL = CORE.VIA1, CORE.VIA2, CORE.VIA3, CORE.NWELL



def params(size):
    return {"w": microns(size.w), "l": microns(size.l), "ng": str(size.ng)}


def span(size):
    return stripes(size.ng, size.l)[0][-1] + 0.15


# NMOS tile: mirror unit at the origin, its cascode to the right, the substrate tie below
MIRROR_GROUPS = ["XND", "XNB", "XNX", "XNC", "XNE"]
COLUMNS, ROWS = 7, 9
GAP = 0.6
UNIT_SPAN, CASCODE_SPAN = span(NETLIST.MIRROR), span(NETLIST.MIRROR_CASCODE)
CASCODE_X = UNIT_SPAN + GAP
TILE_X, TILE_Y = round(CASCODE_X + CASCODE_SPAN + GAP, 3), 7.0
FINGER_H = NETLIST.MIRROR.w / NETLIST.MIRROR.ng
TIE_BELOW = 1.6
TIE_METAL = CORE.TIE_METAL
GATE_BAR = FINGER_H + 0.18
PAD_Y = GATE_BAR + 0.2
LOW_RAIL = PAD_Y
HIGH_RAIL = PAD_Y + 0.52
RAIL_WIDTH = 0.26
TRACK_FIRST, TRACK_PITCH = CORE.TRACK_FIRST, CORE.TRACK_PITCH

# Metal2 tracks over every row of tiles, unit drains and cascode sources first, cascode drains after
TRACKS = ["NG", "YB", "YX", "NC", "NE", "IREF", "NB", "NX"]
BUS_PITCH = 0.42

# the master: the core's unit tile
SIDE = 8
UNIT = CORE.UNIT
UNIT_W, UNIT_ACTIVE = CORE.UNIT_W, CORE.UNIT_ACTIVE
UNIT_PITCH_X, UNIT_PITCH_Y = CORE.UNIT_PITCH_X, CORE.UNIT_PITCH_Y
UNIT_GATE_X, UNIT_DRAIN_X, UNIT_SOURCE_X = CORE.UNIT_GATE_X, CORE.UNIT_DRAIN_X, CORE.UNIT_SOURCE_X
MASTER_TRACKS = 6

# switch row slots: one source stub a switch, then VBP and VBC
SWITCH_PITCH = 1.6
VBP_SLOT, VBC_SLOT = 6, 7
SUPPLY_WIDTH = 2.0

# 8u/2u at 2 uA, extrapolated from the 2u/2u and 4u/2u rows of the nmos_mirror table at tt_1v20_27c
MIRROR_GM_ID = 21.0
MIRROR_CURRENT = 2e-6
MASTER_CURRENT = 1.5e-6
DIODE_CURRENT = 16e-6

# gradients: change of unit current over each shape's reach
GRADIENT = 0.01
ANGLES = 72
SEED = 1
STEPS = 20000


class GradientError(ValueError):
    pass


def group_of(name):
    return re.sub(r"\d+$", "", name)


def index_of(name):
    return int(re.search(r"(\d+)$", name).group(1))


def mirror_units(devices):
    """{group: [devices in index order]} of the NMOS mirror units, by the group that their name gives."""
    units = {group: [] for group in MIRROR_GROUPS}
    for device in devices:
        if device.size == NETLIST.MIRROR and group_of(device.name) in units:
            units[group_of(device.name)].append(device)
    for members in units.values():
        members.sort(key=lambda device: index_of(device.name))
    return units


# placement of the mirror array

GRID = [(column, row) for row in range(ROWS) for column in range(COLUMNS)]
CENTRE = (COLUMNS // 2, ROWS // 2)


@functools.lru_cache(maxsize=None)
def _counts():
    units = mirror_units(NETLIST.devices())
    sizes = {group: len(members) for group, members in units.items()}
    sizes["dummy"] = len(GRID) - sum(sizes.values())
    return tuple(sizes.items())


def counts():
    return dict(_counts())


def offsets():
    return {(column, row): ((column - CENTRE[0]) * TILE_X, (row - CENTRE[1]) * TILE_Y) for column, row in GRID}


def linear(angle):
    along = {key: x * math.cos(angle) + y * math.sin(angle) for key, (x, y) in offsets().items()}
    reach = max(abs(value) for value in along.values())
    return {key: GRADIENT / 2 * value / reach for key, value in along.items()}


def quadratic(shape):
    """Bowl, bows along x and y and saddle, each reaching 1% at the farthest tile."""
    values = {key: {"bowl": x * x + y * y, "bow along x": x * x, "bow along y": y * y, "saddle": x * y}[shape]
              for key, (x, y) in offsets().items()}
    reach = max(abs(value) for value in values.values())
    return {key: GRADIENT * value / reach for key, value in values.items()}


@functools.lru_cache(maxsize=None)
def _shapes():
    return [("linear along x", linear(0.0)), ("linear along y", linear(math.pi / 2))] + \
        [(shape, quadratic(shape)) for shape in ("bowl", "bow along x", "bow along y", "saddle")]


def shapes():
    return list(_shapes())


def ratio_errors(place, profile):
    """Relative error of the 12:5 and 48:12 ratios under a profile of relative unit current changes."""
    missing = sorted(set(GRID) - set(profile))
    if missing:
        raise GradientError(f"the profile gives no change at {missing[0]}")
    for key in GRID:
        value = profile[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GradientError(f"the profile gives {value!r} at {key}")
    sizes = counts()
    current = {group: 0.0 for group in sizes}
    found = {group: 0 for group in sizes}
    for key, group in place.items():
        if group not in current:
            raise GradientError(f"{key} holds {group!r}, which is no group of the array")
        current[group] += 1 + profile[key]
        found[group] += 1
    if found != sizes:
        raise GradientError(f"the placement holds {found}, not {sizes}")
    fixed = current["XNB"] / current["XND"] / (sizes["XNB"] / sizes["XND"]) - 1
    switched = (current["XNB"] + current["XNX"]) / current["XNB"] / \
        ((sizes["XNB"] + sizes["XNX"]) / sizes["XNB"]) - 1
    return fixed, switched


def cost(place):
    total = 0.0
    for _, profile in shapes():
        fixed, switched = ratio_errors(place, profile)
        total += abs(fixed) + abs(switched)
    return total


def placement():
    return dict(_placement())


@functools.lru_cache(maxsize=None)
def _placement():
    """Point-symmetric pairs about the centre tile, so that every group's centroid is the centre; the pairs are
    dealt to the groups by a seeded search against the quadratic shapes."""
    sizes = counts()
    pairs = sorted({tuple(sorted([key, (COLUMNS - 1 - key[0], ROWS - 1 - key[1])])) for key in GRID if key != CENTRE})
    odd = [group for group, size in sizes.items() if size % 2]
    if odd != ["XND"]:
        raise GradientError(f"groups of odd size {odd}, where only the reference may sit on the centre")
    deal = []
    for group in sizes:
        deal += [group] * ((sizes[group] - (group == "XND")) // 2)
    chooser = random.Random(SEED)
    chooser.shuffle(deal)

    def spread(order):
        place = {CENTRE: "XND"}
        for (first, second), group in zip(pairs, order):
            place[first] = place[second] = group
        return place

    best = cost(spread(deal))
    for _ in range(STEPS):
        first, second = chooser.randrange(len(deal)), chooser.randrange(len(deal))
        if deal[first] == deal[second]:
            continue
        deal[first], deal[second] = deal[second], deal[first]
        trial = cost(spread(deal))
        if trial <= best:
            best = trial
        else:
            deal[first], deal[second] = deal[second], deal[first]
    return tuple(spread(deal).items())


def row_by_row():
    place, keys = {}, iter(GRID)
    for group, size in counts().items():
        for _ in range(size):
            place[next(keys)] = group
    return place


def gradient_table(placements):
    rows = []
    for name, place in placements:
        figures = [(shape, ratio_errors(place, profile)) for shape, profile in shapes()]
        slopes = [ratio_errors(place, linear(2 * math.pi * step / ANGLES)) for step in range(ANGLES)]
        worst = (max(abs(fixed) for fixed, _ in slopes), max(abs(switched) for _, switched in slopes))
        figures.insert(2, ("linear, worst direction", worst))
        rows.append((name, figures))
    return rows


def print_gradients():
    rows = gradient_table([("drawn", placement()), ("row by row", row_by_row())])
    print("| shape | placement | 12:5 error | 48:12 error |")
    print("|---|---|---|---|")
    for index in range(len(rows[0][1])):
        for name, figures in rows:
            shape, (fixed, switched) = figures[index]
            print(f"| {shape} | {name} | {round(100 * fixed, 4) + 0.0:+.4f} % | {round(100 * switched, 4) + 0.0:+.4f} % |")


# drawing

class Drawing(CORE.Drawing):
    def __init__(self):
        super().__init__()
        self.library = gdstk.Library("odisyn_bias")
        self.top = self.library.new_cell("odisyn_bias")
        self.sinks = {}


def substrate_tie(drawing, x0, x1, y):
    drawing.place(pcell("ptap1", {"w": microns(round(x1 - x0, 2)), "l": "1u"}), x0, y)
    return y + TIE_METAL[0], y + TIE_METAL[1]


def mirror_unit(drawing, x, y, device, track_y, band_low):
    """Sources strapped down to the tie, drain on its track, gates on the NG rail; a dummy under one Metal1 plate."""
    (source, drain, last), pitch = stripes(NETLIST.MIRROR.ng, NETLIST.MIRROR.l)
    drawing.place(pcell("nmos", params(NETLIST.MIRROR)), x, y)
    drawing.poly_contacts(y + GATE_BAR, [x + source + pitch / 2, x + drain + pitch / 2])
    if device is None:
        drawing.rect(METAL1, x + source - 0.08, band_low + 0.2, x + last + 0.08, y + PAD_Y + 0.13)
        return
    for source_x in (x + source, x + last):
        drawing.rect(METAL1, source_x - 0.08, band_low + 0.2, source_x + 0.08, y + 0.1)
    drawing.via1(x + drain, track_y[device.drain])
    drawing.cut(VIA1, x + drain, y + LOW_RAIL)


def mirror_cascode(drawing, x, y, device, track_y, band_low):
    """Sources and drain on their tracks, gates up to the IREF rail; a dummy under one Metal1 plate."""
    (source, drain, last), pitch = stripes(NETLIST.MIRROR_CASCODE.ng, NETLIST.MIRROR_CASCODE.l)
    drawing.place(pcell("nmos", params(NETLIST.MIRROR_CASCODE)), x, y)
    drawing.poly_contacts(y + GATE_BAR, [x + source + pitch / 2, x + drain + pitch / 2])
    if device is None:
        drawing.rect(METAL1, x + source - 0.08, band_low + 0.2, x + last + 0.08, y + PAD_Y + 0.13)
        return
    drawing.rect(METAL1, x + drain - 0.13, y + PAD_Y - 0.13, x + drain + 0.13, y + HIGH_RAIL + 0.15)
    drawing.cut(VIA1, x + drain, y + HIGH_RAIL)
    drawing.via1(x + source, track_y[device.source])
    drawing.via1(x + last, track_y[device.source])
    drawing.via1(x + drain, track_y[device.drain])


def draw_mirror(drawing, place, devices):
    """The NMOS array with its dummies, ties, tracks, bus and VSS straps; returns the bus x of every net."""
    units = mirror_units(devices)
    cascodes = {device.name: device for device in devices if device.size == NETLIST.MIRROR_CASCODE}
    taken = {group: iter(members) for group, members in units.items()}
    left = -GAP - CASCODE_SPAN
    right = COLUMNS * TILE_X + UNIT_SPAN
    band_x0, band_x1 = left - 0.4, right + 0.4
    supply_left, supply_right = band_x0 - 1.0 - SUPPLY_WIDTH / 2, band_x1 + 1.0 + SUPPLY_WIDTH / 2
    bus_x0 = supply_right + SUPPLY_WIDTH / 2 + 1.0
    bus = {net: bus_x0 + index * BUS_PITCH for index, net in enumerate(TRACKS)}
    spans = {net: [] for net in TRACKS}
    stack_xs = [column * TILE_X - GAP / 2 for column in range(COLUMNS + 1)] + [band_x0 + 0.5, band_x1 - 0.5]
    band_ys = []

    for row in range(-1, ROWS + 2):
        y = row * TILE_Y
        low, high = substrate_tie(drawing, band_x0, band_x1, y - TIE_BELOW)
        drawing.rect(METAL1, band_x0, low, band_x1, high)
        band_y = round((low + high) / 2, 3)
        band_ys.append(band_y)
        for x in stack_xs:
            drawing.stack("VSS", x, band_y, METAL1, METAL3)
        drawing.wire(METAL3, "VSS", (supply_left - SUPPLY_WIDTH / 2, band_y), (supply_right + SUPPLY_WIDTH / 2, band_y),
                     0.8, stack_xs + [supply_left, supply_right])
        for x in (supply_left, supply_right):
            drawing.vias(VIA3, "VSS", x, band_y, 3, 2)
        sources = []
        if row == ROWS + 1:
            drawing.wire(METAL1, "VSS", (band_x0, band_y), (band_x1, band_y), high - low, stack_xs, drawn=False)
            break

        # ring rows hold dummy units only
        if row in (-1, ROWS):
            for column in range(COLUMNS):
                mirror_unit(drawing, column * TILE_X, y, None, {}, low)
            drawing.wire(METAL1, "VSS", (band_x0, band_y), (band_x1, band_y), high - low, stack_xs, drawn=False)
            continue

        track_y = {net: y + TRACK_FIRST + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
        mirror_cascode(drawing, left, y, None, track_y, low)
        mirror_unit(drawing, COLUMNS * TILE_X, y, None, track_y, low)
        for column in range(COLUMNS):
            x = column * TILE_X
            group = place[(column, row)]
            unit = next(taken[group]) if group != "dummy" else None
            cascode = cascodes.get(f"{group}C{index_of(unit.name)}") if unit else None
            mirror_unit(drawing, x, y, unit, track_y, low)
            mirror_cascode(drawing, x + CASCODE_X, y, cascode, track_y, low)
            if unit:
                for source_x in (x + 0.15, x + UNIT_SPAN - 0.15):
                    sources.append(round(source_x, 3))
                    node = f"S_{unit.name}_{len(sources) % 2}"
                    drawing.resistor(drawing.node("VSS", METAL1, source_x, band_y), node,
                                     drawing.ohms[METAL1] * (y + 0.1 - band_y) / 0.16)
                    drawing.sinks[node] = ("VSS", (column, row), MIRROR_CURRENT / 2)
        drawing.wire(METAL1, "VSS", (band_x0, band_y), (band_x1, band_y), high - low, stack_xs + sources, drawn=False)

        # every track over the whole row, so that every tile has the same metal over it
        for net, track in track_y.items():
            drawing.hline(METAL2, left - 0.2, bus[net] + 0.145, track)
            drawing.cut(VIA2, bus[net], track)
            spans[net].append(track)
        for net, rail in (("NG", y + LOW_RAIL), ("IREF", y + HIGH_RAIL)):
            drawing.hline(METAL2, -0.2, bus[net] + 0.145, rail, RAIL_WIDTH)
            drawing.cut(VIA2, bus[net], rail)
            spans[net].append(rail)
    assert all(next(members, None) is None for members in taken.values())

    # VSS: Metal3 over every band, Metal4 lines at both ends, the pin halfway up the left one
    middle = round((band_ys[0] + band_ys[-1]) / 2, 3)
    for x in (supply_left, supply_right):
        drawing.wire(METAL4, "VSS", (x, band_ys[0] - 0.6), (x, band_ys[-1] + 0.6), SUPPLY_WIDTH, band_ys + [middle])
    drawing.label(METAL4, "VSS", supply_left, middle)
    drawing.pins["VSS"] = drawing.node("VSS", METAL4, supply_left, middle)
    return bus, spans, supply_right, band_ys


def draw_switches(drawing, devices, bus, spans, x0, y, vss_x, vss_band_y):
    """The drain switches in one row with their tie; returns the x where VBP and VBC leave to the east."""
    switches = [device for device in devices if device.size in (NETLIST.SWITCH, NETLIST.FEED_SWITCH)]
    x1 = x0 + len(switches) * SWITCH_PITCH + 0.5
    low, high = substrate_tie(drawing, x0 - 0.5, x1, y - TIE_BELOW)
    band_y = round((low + high) / 2, 3)
    drawing.rect(METAL1, x0 - 0.5, low, x1, high)
    # the switches carry no VSS current, so their strap stays out of the solved network
    for x in (x0 + 0.1, x1 - 0.5):
        drawing.stack("SWITCH_VSS", x, band_y, METAL1, METAL3)
    drawing.hline(METAL3, vss_x - SUPPLY_WIDTH / 2, x1 + 0.2, band_y, 0.8)
    drawing.vias(VIA3, "SWITCH_VSS", vss_x, band_y, 3, 2)
    drawing.rect(METAL4, vss_x - SUPPLY_WIDTH / 2, band_y - 0.6, vss_x + SUPPLY_WIDTH / 2, vss_band_y)

    def slot(index):
        return y + TRACK_FIRST + index * TRACK_PITCH

    drains = {"VBP": [], "VBC": []}
    rails = {"VDD": y + LOW_RAIL + 0.52 * 2, "RANGE": y + HIGH_RAIL}
    for index, device in enumerate(switches):
        x = x0 + index * SWITCH_PITCH
        # short switches hang from the same gate line, their stripes drawn down to the slots
        origin = y + FINGER_H - device.size.w
        (source, drain), pitch = stripes(1, device.size.l)
        gate = source + pitch / 2
        drawing.place(pcell("nmos", params(device.size)), x, origin)
        if origin > y:
            for stripe in (source, drain):
                drawing.rect(METAL1, x + stripe - 0.08, y + 0.1, x + stripe + 0.08, origin + 0.1)
        drawing.poly_contacts(y + GATE_BAR, [x + gate])
        rail = rails[device.gate]
        drawing.rect(METAL1, x + gate - 0.13, y + PAD_Y - 0.13, x + gate + 0.13, rail + 0.15)
        drawing.cut(VIA1, x + gate, rail)

        # source stub west to its bus line, drain on its slot
        drawing.via1(x + source, slot(index))
        drawing.hline(METAL2, bus[device.source] - 0.145, x + source + 0.145, slot(index))
        drawing.cut(VIA2, bus[device.source], slot(index))
        spans[device.source].append(slot(index))
        drain_slot = slot(VBP_SLOT if device.drain == "VBP" else VBC_SLOT)
        drawing.via1(x + drain, drain_slot)
        drains[device.drain].append(x + drain)
    for net, rail in rails.items():
        drawing.hline(METAL2, x0 - 0.2, x1 - 0.3, rail, RAIL_WIDTH)
    drawing.label(METAL2, "RANGE", x0, rails["RANGE"])
    return drains, rails, slot


def draw_master(drawing, devices, x0, y0, switch_row, drains, rails, slot):
    """The 64-unit master with its ring of dummies, its cascode, the VBC diode and the VDD straps."""
    unit = pcell("pmos", UNIT)
    assert UNIT == params(NETLIST.MASTER), "the master's unit is the core's"
    columns = SIDE + 2
    right = x0 + columns * UNIT_PITCH_X - (UNIT_PITCH_X - UNIT_ACTIVE)
    master = [device for device in devices if device.size == NETLIST.MASTER]
    cascode = next(device for device in devices if device.size == NETLIST.MASTER_CASCODE)
    diode = next(device for device in devices if device.size == NETLIST.DIODE)
    taken = iter(master)
    sm_x = right + 1.0
    vbp_x = x0 - 1.0
    supply_left = x0 - 2.5
    supply_right = sm_x + 1.5
    band_x0, band_x1 = supply_left - 1.0, supply_right + 1.0
    sm_span, band_ys, vbp_span = [], [], []

    # master rows, one tie a row and one more above the top row
    for row in range(columns + 1):
        y = y0 + row * UNIT_PITCH_Y
        low, high = CORE.tie(drawing, x0, right, y - TIE_BELOW)
        drawing.rect(METAL1, band_x0, low, band_x1, high)
        band_y = round((low + high) / 2, 3)
        band_ys.append(band_y)
        ends = [supply_left, supply_right]
        for x in ends:
            drawing.stack("VDD", x, band_y, METAL1, METAL3)
        if row == columns:
            drawing.wire(METAL1, "VDD", (band_x0, band_y), (band_x1, band_y), high - low, ends, drawn=False)
            break
        gate_y = y + UNIT_W + 0.1
        sources = []
        for column in range(columns):
            x = x0 + column * UNIT_PITCH_X
            drawing.place(unit, x, y)
            drawing.rect(POLY, x + UNIT_GATE_X - 0.15, y + UNIT_W, x + UNIT_GATE_X + 0.15, gate_y + 0.7)
            drawing.rect(CONT, x + UNIT_GATE_X - 0.08, gate_y + 0.47, x + UNIT_GATE_X + 0.08, gate_y + 0.63)
            drawing.rect(METAL1, x + UNIT_SOURCE_X - 0.08, low + 0.2, x + UNIT_SOURCE_X + 0.08, y + 0.1)
            if not (0 < column <= SIDE and 0 < row <= SIDE):
                # gate, source and drain on VDD, so the dummy is off and loads no bias line
                drawing.rect(METAL1, x + UNIT_GATE_X - 0.2, gate_y + 0.42, x + UNIT_GATE_X + 0.2,
                             y + UNIT_PITCH_Y - TIE_BELOW + 0.2)
                drawing.rect(METAL1, x + UNIT_DRAIN_X - 0.08, low + 0.2, x + UNIT_DRAIN_X + 0.08, y + 0.1)
                continue
            device = next(taken)
            drawing.via1(x + UNIT_DRAIN_X, y + TRACK_FIRST)
            source_x = round(x + UNIT_SOURCE_X, 3)
            sources.append(source_x)
            node = f"S_{device.name}"
            drawing.resistor(drawing.node("VDD", METAL1, source_x, band_y), node,
                             drawing.ohms[METAL1] * (y + 0.1 - band_y) / 0.16)
            drawing.sinks[node] = ("VDD", (column - 1, row - 1), MASTER_CURRENT)
        drawing.wire(METAL1, "VDD", (band_x0, band_y), (band_x1, band_y), high - low, ends + sources, drawn=False)
        if not 0 < row <= SIDE:
            continue

        # six tracks as over the core's rows: the drain track from the first unit, VDD pieces elsewhere
        first = x0 + UNIT_PITCH_X
        for index in range(MASTER_TRACKS):
            end = first - 0.55 if index == 0 else x0 + (SIDE + 1) * UNIT_PITCH_X - 0.3
            drawing.hline(METAL2, x0 + UNIT_SOURCE_X - 0.145, end, y + TRACK_FIRST + index * TRACK_PITCH)
            drawing.via1(x0 + UNIT_SOURCE_X, y + TRACK_FIRST + index * TRACK_PITCH)
        drawing.rect(METAL1, x0 + UNIT_SOURCE_X - 0.105, y + TRACK_FIRST - 0.145,
                     x0 + UNIT_SOURCE_X + 0.105, y + TRACK_FIRST + (MASTER_TRACKS - 1) * TRACK_PITCH + 0.145)
        drawing.hline(METAL2, first - 0.3, sm_x + 0.145, y + TRACK_FIRST)
        drawing.cut(VIA2, sm_x, y + TRACK_FIRST)
        sm_span.append(y + TRACK_FIRST)

        # VBP rail over the inner units, reached from the left on Metal2 over the dummy
        rail_x0, rail_x1 = first + UNIT_GATE_X - 0.3, x0 + SIDE * UNIT_PITCH_X + UNIT_GATE_X + 0.3
        drawing.rect(METAL1, rail_x0, gate_y + 0.42, rail_x1, gate_y + 0.68)
        drawing.cut(VIA1, rail_x0 + 0.2, gate_y + 0.55)
        drawing.hline(METAL2, vbp_x - 0.15, rail_x0 + 0.35, gate_y + 0.55)
        vbp_span.append(gate_y + 0.55)
    assert next(taken, None) is None

    # cascode and diode in the row below the master, on the switch row's slots
    y = switch_row
    cascode_x = x0
    diode_x = cascode_x + stripes(cascode.size.ng, cascode.size.l)[0][-1] + 2.0
    tie_x1 = diode_x + 5.5
    low, high = CORE.tie(drawing, cascode_x - 0.5, tie_x1, y - TIE_BELOW)
    drawing.rect(METAL1, cascode_x - 0.5, low, band_x1, high)
    band_y = round((low + high) / 2, 3)
    drawing.stack("VDD", supply_right, band_y, METAL1, METAL3)
    drawing.wire(METAL1, "VDD", (diode_x + 0.15, band_y), (supply_right, band_y), high - low, drawn=False)
    band_ys.insert(0, band_y)

    drawing.place(pcell("pmos", params(cascode.size)), cascode_x, y)
    xs, pitch = stripes(cascode.size.ng, cascode.size.l)
    for index, x in enumerate(xs):
        drawing.via1(cascode_x + x, slot(0) if index % 2 == 0 else slot(VBP_SLOT))
    gates = [cascode_x + x + pitch / 2 for x in xs[:-1]]
    drawing.poly_contacts(y + GATE_BAR, gates)
    drawing.cut(VIA1, gates[0], y + LOW_RAIL)
    drawing.hline(METAL2, cascode_x + xs[0] - 0.145, sm_x + 0.145, slot(0))
    drawing.cut(VIA2, sm_x, slot(0))
    sm_span.append(slot(0))
    drawing.vline(METAL3, sm_x, min(sm_span) - 0.145, max(sm_span) + 0.145)

    # VBP: the switch drains, the cascode drains and the master's rails on one Metal2 line
    drawing.hline(METAL2, min(drains["VBP"]) - 0.145, cascode_x + xs[-2] + 0.145, slot(VBP_SLOT))
    drawing.vline(METAL2, vbp_x, slot(VBP_SLOT) - 0.1, max(vbp_span) + 0.15, 0.3)
    drawing.label(METAL2, "VBP", vbp_x, max(vbp_span))

    # diode, source strap to the tie, drain up to its gate pad
    (source, drain), pitch = stripes(1, diode.size.l)
    drawing.place(pcell("pmos", params(diode.size)), diode_x, y)
    drawing.rect(METAL1, diode_x + source - 0.08, low + 0.2, diode_x + source + 0.08, y + 0.1)
    diode_top = y + diode.size.w
    drawing.poly_contacts(diode_top + 0.18, [diode_x + source + pitch / 2])
    drawing.rect(METAL1, diode_x + drain - 0.08, diode_top - 0.1, diode_x + drain + 0.08, diode_top + 0.51)
    drawing.rect(METAL1, diode_x + source + pitch / 2 - 0.2, diode_top + 0.25, diode_x + drain + 0.08, diode_top + 0.51)
    drawing.resistor(drawing.node("VDD", METAL1, diode_x + source, band_y), "S_XPB",
                     drawing.ohms[METAL1] * (y + 0.1 - band_y) / 0.16)
    drawing.sinks["S_XPB"] = ("VDD", None, DIODE_CURRENT)

    # VBC: switch drains on their slot, up through Metal3 over the VBP line, then the cascode gate and the diode
    vbc_y = y + LOW_RAIL
    jog_x = vbp_x - 1.2
    drawing.hline(METAL2, min(drains["VBC"]) - 0.145, jog_x + 0.145, slot(VBC_SLOT))
    drawing.cut(VIA2, jog_x, slot(VBC_SLOT))
    drawing.vline(METAL3, jog_x, slot(VBC_SLOT) - 0.145, vbc_y + 0.145)
    drawing.hline(METAL3, jog_x - 0.1, cascode_x + 0.3 + 0.145, vbc_y)
    drawing.cut(VIA2, cascode_x + 0.3, vbc_y)
    drawing.hline(METAL2, cascode_x + 0.3 - 0.145, diode_x + drain + 0.145, vbc_y)
    drawing.via1(diode_x + drain, vbc_y)
    drawing.label(METAL3, "VBC", jog_x, vbc_y)

    # VDD: Metal3 lines at both ends of every band, the switch gates' rail up into the left one
    top = band_ys[-1] + 0.6
    middle = round((band_ys[1] + band_ys[-1]) / 2, 3)
    drawing.wire(METAL3, "VDD", (supply_left, band_ys[1] - 0.6), (supply_left, top), SUPPLY_WIDTH,
                 band_ys[1:] + [middle])
    drawing.wire(METAL3, "VDD", (supply_right, band_ys[0] - 0.6), (supply_right, top), SUPPLY_WIDTH, band_ys)
    gate_x = supply_left - SUPPLY_WIDTH / 2 + 0.4
    drawing.hline(METAL2, min(drains["VBP"]) - 1.0, gate_x + 0.145, rails["VDD"], RAIL_WIDTH)
    drawing.cut(VIA2, gate_x, rails["VDD"])
    drawing.vline(METAL3, gate_x, rails["VDD"] - 0.145, band_ys[1])
    drawing.label(METAL3, "VDD", supply_left, middle)
    drawing.pins["VDD"] = drawing.node("VDD", METAL3, supply_left, middle)

    drawing.rect(NWELL, x0 - 1.0, band_ys[0] - 1.0, right + 0.5, band_ys[-1] + 1.0)
    return right


def draw(place):
    drawing = Drawing()
    devices = NETLIST.devices()
    bus, spans, vss_x, band_ys = draw_mirror(drawing, place, devices)
    switch_y = -2 * TILE_Y
    switch_x = round(bus[TRACKS[-1]] + 1.5, 2)
    drains, rails, slot = draw_switches(drawing, devices, bus, spans, switch_x, switch_y, vss_x, band_ys[0])
    switches = sum(1 for device in devices if device.size in (NETLIST.SWITCH, NETLIST.FEED_SWITCH))
    master_x = round(switch_x + switches * SWITCH_PITCH + 5.5, 2)
    draw_master(drawing, devices, master_x, switch_y + 11.0, switch_y, drains, rails, slot)
    for net, span in spans.items():
        drawing.vline(METAL3, bus[net], min(span) - 0.145, max(span) + 0.145)
    drawing.label(METAL3, "IREF", bus["IREF"], max(spans["IREF"]))
    return drawing


def drops(drawing, net):
    """{sink node: volts} from the pin of net to every source that the drawing records on it."""
    sinks = {node: current for node, (owner, _, current) in drawing.sinks.items() if owner == net}
    resistors = [(first, second, ohms) for first, second, ohms in drawing.resistors
                 if all(node.startswith(f"{net}_") or node in sinks for node in (first, second))]
    return CORE.solve(resistors, drawing.pins[net], sinks)


def supply_figures(drawing, place):
    """Largest VSS rise at a mirror unit, its ratio errors, and the largest VDD drop at a master unit."""
    rise = drops(drawing, "VSS")
    tiles = {}
    for node, volts in rise.items():
        tiles.setdefault(drawing.sinks[node][1], []).append(volts)
    profile = {key: -MIRROR_GM_ID * sum(tiles[key]) / len(tiles[key]) if key in tiles else 0.0 for key in GRID}
    fixed, switched = ratio_errors(place, profile)
    master = drops(drawing, "VDD")
    units = [volts for node, volts in master.items() if node != "S_XPB"]
    return max(rise.values()), max(rise.values()) - min(rise.values()), fixed, switched, max(units), \
        max(units) - min(units)


def write_png(drawing, place, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (drawn, grid) = pyplot.subplots(1, 2, figsize=(10, 4.6), dpi=80, gridspec_kw={"width_ratios": [2.2, 1]})
    layers = {layer: colour for layer, colour in CORE.LAYERS.items() if layer not in (CORE.METAL5, CORE.TOPMETAL1)}
    CORE.plot_layers(drawn, drawing.top, layers, "odisyn_bias: mirror array, switches, master, cascode and diode")

    colour = {"XND": "#d62728", "XNB": "#1f77b4", "XNX": "#aec7e8", "XNC": "#2ca02c", "XNE": "#98df8a",
              "dummy": "white"}
    for (column, row), group in place.items():
        grid.add_patch(pyplot.Rectangle((column, row), 1, 1, facecolor=colour[group], edgecolor="black",
                                        linewidth=0.4))
        grid.text(column + 0.5, row + 0.5, group[2:] if group != "dummy" else "", ha="center", va="center",
                  fontsize=7)
    grid.set_xlim(0, COLUMNS)
    grid.set_ylim(0, ROWS)
    grid.set_aspect(TILE_Y / TILE_X)
    grid.set_xticks([])
    grid.set_yticks([])
    grid.set_title("mirror group of each tile")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--png")
    parser.add_argument("--gradient", action="store_true", help="print the ratio errors that gradients cause")
    arguments = parser.parse_args(argv)
    place = placement()
    if arguments.gradient:
        print_gradients()
        return 0
    drawing = draw(place)
    BUILD.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(BUILD / "odisyn_bias.gds"))
    if arguments.png:
        write_png(drawing, place, arguments.png)
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    rise, spread, fixed, switched, drop, drop_spread = supply_figures(drawing, place)
    print(f"odisyn_bias {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    print(f"VSS at the mirror units, high range: {1e6 * rise:.1f} uV above the pin at most, spread {1e6 * spread:.1f} uV, "
          f"12:5 {100 * fixed:+.4f} %, 48:12 {100 * switched:+.4f} %")
    print(f"VDD at the master's units, high range: {1e6 * drop:.1f} uV below the pin at most, "
          f"spread {1e6 * drop_spread:.1f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
