#!/usr/bin/env python3
"""Draws odisyn_core into build/layout/odisyn_core.gds from the kit's PCells.

python3 layout/odisyn_core.py [--png doc/odisyn_core_layout.png]
"""

import argparse
import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from placement import SIDE, placement  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
PCELLS = BUILD / "pcells"

# cell sizes, widths per LSB and fingers come from the netlist's generator, which LVS holds the drawing to
_spec = importlib.util.spec_from_file_location("core_netlist", ROOT / "spice" / "odisyn_core.py")
NETLIST = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(NETLIST)

CELLS = NETLIST.CELLS

# layer, datatype
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# unit tile: device at the tile origin, its tie below, its gate rail above
UNIT = {"w": "2.5u", "l": "4.5u", "ng": "1"}
UNIT_W = 2.5
UNIT_ACTIVE = 5.18
UNIT_PITCH_X = 6.0
UNIT_PITCH_Y = 5.2
UNIT_GATE_X = 2.59
UNIT_DRAIN_X = 5.03
UNIT_SOURCE_X = 0.15

FINGER_W = NETLIST.FINGER_W
CASCODE_L = 0.25
SWITCH_L = 0.13

# strips of cascode and switch pair, one a cell, beside the array
STRIP_PITCH = 5.2
STRIP_GAP = 1.0

TIE_BELOW = 1.6
TIE_METAL = (0.03, 0.97)
TRACK_PITCH = 0.42
TRACK_FIRST = 0.25
TRACK_WIDTH = 0.2
BUS_PITCH = 0.42


def cascode_size(cell):
    width = NETLIST.CASCODE_W * CELLS[cell]
    return width, NETLIST.fingers(width)


def switch_size(cell):
    width = NETLIST.SWITCH_W * CELLS[cell]
    return width, NETLIST.fingers(width)


def microns(value):
    return f"{value:g}u"


# kit PCells

def pcell(device, params):
    name = device + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items())).replace(".", "p")
    path = PCELLS / f"{name}.gds"
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcell.py"), "-rd", f"device={device}",
                        "-rd", f"params={json.dumps(params)}", "-rd", f"out={path}"],
                       check=True, env=environment, stdout=subprocess.DEVNULL)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    return cells[name]


class Drawing:
    def __init__(self):
        self.library = gdstk.Library("odisyn_core")
        self.top = self.library.new_cell("odisyn_core")
        self.cells = {}

    def place(self, cell, x, y):
        if cell.name not in self.cells:
            self.cells[cell.name] = cell
            self.library.add(cell)
        self.top.add(gdstk.Reference(cell, (x, y)))

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.top.add(gdstk.Label(text, (x, y), layer=number, texttype=kind))

    def cut(self, layer, x, y):
        self.rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via1(self, x, y):
        """Via1 onto a 0.16 um Metal1 stripe, widened under the via."""
        self.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.cut(VIA1, x, y)

    def pad3(self, x, y):
        self.rect(METAL3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def hline(self, layer, x0, x1, y, width=TRACK_WIDTH):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width=TRACK_WIDTH):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def poly_contacts(self, y, centres):
        """A poly bar over the gate ends at y, contacted above every finger, with its Metal1 rail."""
        self.rect(POLY, min(centres) - 0.15, y, max(centres) + 0.15, y + 0.4)
        for x in centres:
            self.rect(CONT, x - 0.08, y + 0.12, x + 0.08, y + 0.28)
        self.rect(METAL1, min(centres) - 0.2, y + 0.07, max(centres) + 0.2, y + 0.33)


def tie(drawing, x0, x1, y):
    """An NWell tie of the kit from x0 to x1 with its bottom edge at y; returns its Metal1 band."""
    length = round(x1 - x0, 2)
    drawing.place(pcell("ntap1", {"w": microns(length), "l": "1u"}), x0, y)
    return y + TIE_METAL[0], y + TIE_METAL[1]


def stripes(ng, length):
    """x of every source and drain stripe centre of a kit pmos, sources at even indices."""
    pitch = 0.16 + 0.11 + length + 0.11
    return [0.15 + index * pitch for index in range(ng + 1)], pitch


def last_source(xs):
    return xs[(len(xs) - 1) // 2 * 2]


def draw(place):
    drawing = Drawing()
    unit = pcell("pmos", UNIT)
    columns = SIDE + 2
    width = columns * UNIT_PITCH_X
    right = width - (UNIT_PITCH_X - UNIT_ACTIVE)

    # bus of the 19 cell nets beside the array
    bus_x = right + 1.5
    bus = {cell: bus_x + cell * BUS_PITCH for cell in range(len(CELLS))}
    bus_span = {cell: [] for cell in range(len(CELLS))}

    # array with its ring of dummies, one tie a row and one more above the top row
    vbp_x, vdd_x = -1.0, -2.2
    for row in range(columns + 1):
        y = row * UNIT_PITCH_Y
        low, high = tie(drawing, 0.0, right, y - TIE_BELOW)
        drawing.rect(METAL1, vdd_x - 0.3, low, 0.3, high)
        drawing.cut(VIA1, vdd_x, (low + high) / 2)
        if row == columns:
            break
        gate_y = y + UNIT_W + 0.1
        tracks = {}
        for column in range(columns):
            x = column * UNIT_PITCH_X
            drawing.place(unit, x, y)
            drawing.rect(POLY, x + UNIT_GATE_X - 0.15, y + UNIT_W, x + UNIT_GATE_X + 0.15, gate_y + 0.7)
            drawing.rect(CONT, x + UNIT_GATE_X - 0.08, gate_y + 0.47, x + UNIT_GATE_X + 0.08, gate_y + 0.63)
            drawing.rect(METAL1, x + UNIT_SOURCE_X - 0.08, low + 0.2, x + UNIT_SOURCE_X + 0.08, y + 0.1)
            inner = (column - 1, row - 1)
            cell = place[inner] if 0 < column <= SIDE and 0 < row <= SIDE else "dummy"
            if cell == "dummy":
                # gate, source and drain on VDD, so the dummy is off and loads no bias line
                drawing.rect(METAL1, x + UNIT_GATE_X - 0.2, gate_y + 0.42, x + UNIT_GATE_X + 0.2,
                             y + UNIT_PITCH_Y - TIE_BELOW + 0.2)
            if cell in ("dummy", "spare"):
                drawing.rect(METAL1, x + UNIT_DRAIN_X - 0.08, low + 0.2, x + UNIT_DRAIN_X + 0.08, y + 0.1)
                continue
            if cell not in tracks:
                tracks[cell] = TRACK_FIRST + len(tracks) * TRACK_PITCH
            track_y = y + tracks[cell]
            drawing.via1(x + UNIT_DRAIN_X, track_y)
            bus_span[cell].append(track_y)
        assert len(tracks) <= 6, (row, tracks)
        for cell, offset in tracks.items():
            first = min(column * UNIT_PITCH_X for column in range(columns)
                        if 0 < column <= SIDE and place.get((column - 1, row - 1)) == cell)
            drawing.hline(METAL2, first + UNIT_DRAIN_X - 0.2, bus[cell] + 0.145, y + offset)
            drawing.cut(VIA2, bus[cell], y + offset)
        if 0 < row <= SIDE:
            # VBP rail over the inner units, reached from the left on Metal2 over the dummy
            rail_x0, rail_x1 = UNIT_PITCH_X + UNIT_GATE_X - 0.3, SIDE * UNIT_PITCH_X + UNIT_GATE_X + 0.3
            drawing.rect(METAL1, rail_x0, gate_y + 0.42, rail_x1, gate_y + 0.68)
            drawing.cut(VIA1, rail_x0 + 0.2, gate_y + 0.55)
            drawing.hline(METAL2, vbp_x - 0.15, rail_x0 + 0.35, gate_y + 0.55)
    top_y = columns * UNIT_PITCH_Y - TIE_BELOW + 1.0
    bottom_y = -TIE_BELOW - 1.0
    drawing.vline(METAL2, vbp_x, UNIT_PITCH_Y, SIDE * UNIT_PITCH_Y + UNIT_W + 1.0, 0.3)
    drawing.vline(METAL2, vdd_x, bottom_y - 0.3, top_y, 0.3)
    drawing.label(METAL2, "VBP", vbp_x, SIDE * UNIT_PITCH_Y + UNIT_W + 0.8)
    drawing.label(METAL2, "VDD", vdd_x, top_y - 0.2)

    # strips: cascode, switch to IOUTP, switch to IOUTN
    vbc_x = bus[len(CELLS) - 1] + 1.2
    stack_x = vbc_x + 1.0
    cascode_x = stack_x + 0.8
    cascode_span = max(stripes(cascode_size(cell)[1], CASCODE_L)[0][-1] for cell in range(len(CELLS))) + 0.15
    switch_span = max(stripes(switch_size(cell)[1], SWITCH_L)[0][-1] for cell in range(len(CELLS))) + 0.15
    positive_x = cascode_x + cascode_span + STRIP_GAP
    negative_x = positive_x + switch_span + STRIP_GAP
    strip_right = negative_x + switch_span + 1.0
    right_vdd_x = strip_right + 1.0
    outp_x, outn_x = positive_x + 0.15 + 0.2, negative_x + 0.15 + 0.2
    bottom_strip = 0.0
    for cell in range(len(CELLS)):
        y = bottom_strip + cell * STRIP_PITCH
        low, high = tie(drawing, cascode_x - 0.5, strip_right, y - TIE_BELOW)
        drawing.rect(METAL1, strip_right - 1.0, low, right_vdd_x + 0.3, high)
        drawing.cut(VIA1, right_vdd_x, (low + high) / 2)
        source_y, common_y = y + TRACK_FIRST, y + TRACK_FIRST + TRACK_PITCH

        # cascode: sources to the cell net, drains to the common node
        cascode_width, cascode_fingers = cascode_size(cell)
        drawing.place(pcell("pmos", {"w": microns(cascode_width), "l": microns(CASCODE_L), "ng": str(cascode_fingers)}),
                      cascode_x, y)
        cascode_xs, pitch = stripes(cascode_fingers, CASCODE_L)
        for index, x in enumerate(cascode_xs):
            drawing.via1(cascode_x + x, source_y if index % 2 == 0 else common_y)
        gates = [cascode_x + x + pitch / 2 for x in cascode_xs[:-1]]
        drawing.poly_contacts(y + FINGER_W + 0.18, gates)
        drawing.rect(METAL1, vbc_x - 0.3, y + FINGER_W + 0.25, min(gates), y + FINGER_W + 0.51)
        drawing.cut(VIA1, vbc_x, y + FINGER_W + 0.38)
        drawing.hline(METAL2, stack_x - 0.2, cascode_x + last_source(cascode_xs) + 0.145, source_y)
        drawing.cut(VIA2, stack_x, source_y)
        drawing.pad3(stack_x, source_y)
        drawing.cut(VIA3, stack_x, source_y)
        drawing.hline(METAL4, bus[cell] - 0.145, stack_x + 0.145, source_y)
        drawing.cut(VIA3, bus[cell], source_y)
        bus_span[cell].append(source_y)

        # switches: sources to the common node, drains to the outputs
        switch_width, switch_fingers = switch_size(cell)
        xs, pitch = stripes(switch_fingers, SWITCH_L)
        device = pcell("pmos", {"w": microns(switch_width), "l": microns(SWITCH_L), "ng": str(switch_fingers)})
        for origin, output_x, gate_name in ((positive_x, outp_x, f"SWP{cell}"), (negative_x, outn_x, f"SWN{cell}")):
            drawing.place(device, origin, y)
            for index, x in enumerate(xs):
                drawing.via1(origin + x, common_y if index % 2 == 0 else source_y)
            drain_end = origin + max(xs[1::2]) + 0.3
            drawing.hline(METAL2, min(origin + xs[1], output_x) - 0.145, max(drain_end, output_x + 0.145), source_y)
            drawing.cut(VIA2, output_x, source_y)
            gates = [origin + x + pitch / 2 for x in xs[:-1]]
            drawing.poly_contacts(y + min(switch_width, FINGER_W) + 0.18, gates)
            drawing.label(METAL1, gate_name, gates[0], y + min(switch_width, FINGER_W) + 0.38)
        drawing.hline(METAL2, cascode_x + cascode_xs[1] - 0.145, negative_x + last_source(xs) + 0.145, common_y)

    strip_top = bottom_strip + (len(CELLS) - 1) * STRIP_PITCH + FINGER_W + 1.2
    drawing.vline(METAL2, vbc_x, 0.0, strip_top, 0.3)
    drawing.label(METAL2, "VBC", vbc_x, strip_top - 0.2)
    for name, x in (("IOUTP", outp_x), ("IOUTN", outn_x)):
        drawing.vline(METAL3, x, TRACK_FIRST - 0.2, strip_top)
        drawing.label(METAL3, name, x, strip_top - 0.2)
    drawing.vline(METAL2, right_vdd_x, bottom_y - 0.3, strip_top, 0.3)

    # bus lines over the rows and strips that each cell net reaches
    for cell, span in bus_span.items():
        drawing.vline(METAL3, bus[cell], min(span) - 0.145, max(span) + 0.145)

    # supply joined under everything on Metal4
    for x in (vdd_x, right_vdd_x):
        drawing.cut(VIA2, x, bottom_y)
        drawing.pad3(x, bottom_y)
        drawing.cut(VIA3, x, bottom_y)
    drawing.hline(METAL4, vdd_x - 0.2, right_vdd_x + 0.2, bottom_y, 0.4)

    # one well under every device and tie
    drawing.rect(NWELL, -1.0, -TIE_BELOW - 0.5, strip_right + 0.5, max(top_y, strip_top) + 0.5)
    return drawing


def write_png(drawing, place, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from matplotlib.collections import PolyCollection

    colours = {ACTIV: "#3a9d23", POLY: "#d62728", METAL1: "#1f77b4", METAL2: "#9467bd",
               METAL3: "#ff7f0e", METAL4: "#8c564b", NWELL: "#dddddd"}
    flat = drawing.top.copy("flat").flatten()
    figure, (drawn, grid) = pyplot.subplots(1, 2, figsize=(11, 5.0), dpi=90, gridspec_kw={"width_ratios": [1.45, 1]})
    for layer in (NWELL, ACTIV, POLY, METAL1, METAL2, METAL3, METAL4):
        shapes = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]
        drawn.add_collection(PolyCollection(shapes, facecolors=colours[layer], edgecolors="none",
                                            alpha=1.0 if layer == NWELL else 0.55))
    (x0, y0), (x1, y1) = flat.bounding_box()
    drawn.set_xlim(x0, x1)
    drawn.set_ylim(y0, y1)
    drawn.set_aspect("equal")
    drawn.set_xlabel("um")
    drawn.set_title("odisyn_core, array, bus and switch strips")

    palette = pyplot.get_cmap("tab20")
    for (column, row), cell in place.items():
        colour = "white" if cell == "spare" else palette(cell % 20)
        grid.add_patch(pyplot.Rectangle((column, row), 1, 1, facecolor=colour, edgecolor="black", linewidth=0.3))
        grid.text(column + 0.5, row + 0.5, "s" if cell == "spare" else str(cell), ha="center", va="center", fontsize=5.5)
    grid.set_xlim(0, SIDE)
    grid.set_ylim(0, SIDE)
    grid.set_aspect("equal")
    grid.set_xticks([])
    grid.set_yticks([])
    grid.set_title("cell of each unit, dummies not shown")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--png")
    arguments = parser.parse_args(argv)
    place = placement()
    drawing = draw(place)
    BUILD.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(BUILD / "odisyn_core.gds"))
    if arguments.png:
        write_png(drawing, place, arguments.png)
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"odisyn_core {x1 - x0:.1f} um x {y1 - y0:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
