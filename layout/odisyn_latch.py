#!/usr/bin/env python3
"""Draws odisyn_latch into build/layout/odisyn_latch.gds from the kit's PCells.

python3 layout/odisyn_latch.py [--png doc/odisyn_latch_layout.png]
"""

import argparse
import importlib.util
import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# by path, because the netlist generator is also a module named odisyn_core
_spec = importlib.util.spec_from_file_location("core_layout", ROOT / "layout" / "odisyn_core.py")
core = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(core)

SCHEMATIC = ROOT / "spice" / "odisyn_latch.spice"
BUILD = core.BUILD

ACTIV = core.ACTIV
POLY = core.POLY
CONT = core.CONT
METAL1 = core.METAL1
VIA1 = core.VIA1
METAL2 = core.METAL2
VIA2 = core.VIA2
METAL3 = core.METAL3
NWELL = core.NWELL
PSD = (14, 0)

# one latch per switch strip of the core
HEIGHT = core.STRIP_PITCH

# every device lies on its side in one of four lanes, gate along x, one diffusion stripe below and one above
LANES = 4
LANE_BOTTOM = 0.58
LANE_PITCH = 1.02
DIFFUSION = 0.81
LINE = {"bottom": 0.15, "top": 0.66, "mid": 0.405}
GATE_HALF = 0.065
ENDCAP = 0.18

# gate contacts beyond a diffusion end, or in the gap between the nmos and pmos of a lane
PAD_OFFSET = 0.33
GAP = 0.62
WIDE_GAP = 1.04
GAP_PAD_NEAR = 0.305

# substrate tie and VSS band along the bottom, NWell tie and VDD rail along the top
PTAP_Y = (0.07, 0.37)
NTAP_Y = (4.66, 4.96)
BAND_Y = (0.10, 0.34)
RAIL_Y = (4.69, 4.93)
TIE_INSIDE = 0.24
PTAP_OUTSIDE = 0.4

CUT = 0.19
M2_AREA = 0.144


def schematic(name="odisyn_latch", path=SCHEMATIC):
    """{device: (drain, gate, source, bulk, model, w, l, ng)} of one subcircuit."""
    devices, inside = {}, False
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper().startswith("X"):
            values = dict(re.match(r"(\w+)=([\d.]+)u?$", word).groups() for word in words[6:])
            devices[words[0]] = (*words[1:6], float(values["w"]), float(values["l"]), int(values.get("ng", 1)))
    if not devices:
        raise ValueError(f"{path}: no subcircuit {name}")
    return devices


def lane_y(lane):
    return LANE_BOTTOM + lane * LANE_PITCH


def line_y(lane, where):
    return round(lane_y(lane) + LINE[where], 3)


class Latch:
    def __init__(self, devices, name="odisyn_latch"):
        self.drawing = core.Drawing()
        self.drawing.library = gdstk.Library(name)
        self.drawing.top = self.drawing.library.new_cell(name)
        self.devices = devices
        self.placed = {}
        self.nets = {}

    # shapes

    def rect(self, layer, x0, y0, x1, y1):
        self.drawing.rect(layer, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))

    def label(self, layer, text, x, y):
        self.drawing.label(layer, text, x, y)

    # devices

    def mos(self, name, lane, x):
        """A device on its side with its diffusion from x to x + w in the lane."""
        model, width, length, fingers = self.devices[name][4:]
        assert fingers == 1, (name, fingers)
        kind = "pmos" if model.endswith("pmos") else "nmos"
        cell = core.pcell(kind, {"w": core.microns(width), "l": core.microns(length), "ng": "1"})
        if cell.name not in self.drawing.cells:
            self.drawing.cells[cell.name] = cell
            self.drawing.library.add(cell)
        self.drawing.top.add(gdstk.Reference(cell, (round(x + width, 3), lane_y(lane)), rotation=math.pi / 2))
        self.placed[name] = (lane, x, x + width)
        return x, x + width

    def left(self, name):
        return self.placed[name][1]

    def right(self, name):
        return self.placed[name][2]

    def stripe(self, name, where, net):
        """Names the net of a diffusion stripe, held to the schematic; returns its x span and centre y."""
        drain, gate, source = self.devices[name][:3]
        taken = self.nets.setdefault(name, {})
        assert net in (drain, source) and where not in taken, (name, where, net)
        taken[where] = net
        assert len(taken) < 2 or set(taken.values()) == {drain, source}, (name, taken)
        lane, x0, x1 = self.placed[name]
        return x0, x1, line_y(lane, where)

    def gate(self, name, net):
        assert self.devices[name][1] == net, (name, net)

    # gate contacts

    def outer_pad(self, name, end, net):
        """Gate contact beyond one end of a device, at the height of its gate."""
        self.gate(name, net)
        lane, x0, x1 = self.placed[name]
        y = line_y(lane, "mid")
        x = x0 - PAD_OFFSET if end == "left" else x1 + PAD_OFFSET
        self.rect(POLY, min(x, x0), y - GATE_HALF, max(x, x1), y + GATE_HALF)
        self.rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect(METAL1, x - 0.15, y - 0.155, x + 0.15, y + 0.155)
        return round(x, 3), y

    def gap_pad(self, x, lane, level, net, names):
        """Gate contact in the gap of a lane, at the height of its bottom or top stripe."""
        for name in names:
            self.gate(name, net)
        y = line_y(lane, level)
        gate = line_y(lane, "mid")
        self.rect(POLY, x - 0.15, min(y - 0.15, gate), x + 0.15, max(y + 0.15, gate))
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect(METAL1, x - 0.125, y - 0.185, x + 0.125, y + 0.185)
        return round(x, 3), y

    def poly(self, lane, x0, x1):
        """A gate line joining the gates of one lane across a gap."""
        y = line_y(lane, "mid")
        self.rect(POLY, x0, y - GATE_HALF, x1, y + GATE_HALF)

    # wiring

    def m1(self, x0, y0, x1, y1):
        self.rect(METAL1, x0, y0, x1, y1)

    def along(self, lane, where, x0, x1):
        """Metal1 along the line of a stripe."""
        y = line_y(lane, where)
        self.m1(x0, y - 0.08, x1, y + 0.08)

    def join(self, low, high, x0, x1):
        """Metal1 over the space between the top stripe of lane low and the bottom stripe of lane high."""
        self.m1(x0, line_y(low, "top") - 0.08, x1, line_y(high, "bottom") + 0.08)

    def via1(self, x, y, widen=True):
        """Via1, on a stripe widened under it; a stripe of a 0.3 um device is widened to the Metal1 minimum area."""
        if widen == "area":
            self.m1(x - 0.15, y - 0.155, x + 0.15, y + 0.155)
        elif widen:
            self.m1(x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        self.rect(VIA1, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def via2(self, x, y):
        self.rect(VIA2, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def m2(self, x, y0, y1):
        """A vertical Metal2 line between two cut centres, widened where it would be under the minimum area."""
        low, high = min(y0, y1) - 0.145, max(y0, y1) + 0.145
        half = max(0.1, math.ceil(M2_AREA / (high - low) / 2 * 200) / 200)
        self.rect(METAL2, x - half, low, x + half, high)

    def m3(self, y, x0, x1):
        self.rect(METAL3, min(x0, x1) - 0.145, y - 0.1, max(x0, x1) + 0.145, y + 0.1)

    def stack(self, x, y, widen=True):
        """Via1 and Via2 on one spot, with a Metal2 pad of the minimum area."""
        self.via1(x, y, widen)
        self.rect(METAL2, x - 0.26, y - 0.145, x + 0.26, y + 0.145)
        self.via2(x, y)

    def riser(self, x, points, widen=()):
        """A Metal2 line at x with Via1 at every point; widen names the points on stripes and how (see via1)."""
        for y in points:
            self.via1(x, y, widen.get(y, False) if isinstance(widen, dict) else y in widen)
        self.m2(x, min(points), max(points))

    # ties

    def ptap(self, x0, x1):
        self.rect(ACTIV, x0, PTAP_Y[0], x1, PTAP_Y[1])
        self.rect(PSD, x0 - 0.03, PTAP_Y[0] - 0.03, x1 + 0.03, PTAP_Y[1] + 0.03)
        self.contacts(x0, x1, sum(PTAP_Y) / 2)

    def ntap(self, x0, x1):
        self.rect(ACTIV, x0, NTAP_Y[0], x1, NTAP_Y[1])
        self.contacts(x0, x1, sum(NTAP_Y) / 2)

    def contacts(self, x0, x1, y):
        count = int((x1 - x0 - 0.14 + 0.18) // 0.34)
        start = (x0 + x1) / 2 - (count - 1) * 0.34 / 2
        for index in range(count):
            x = start + index * 0.34
            self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def draw(devices):
    latch = Latch(devices)
    w = {name: values[5] for name, values in devices.items()}
    mid = {lane: line_y(lane, "mid") for lane in range(LANES)}
    bottom = {lane: line_y(lane, "bottom") for lane in range(LANES)}
    top = {lane: line_y(lane, "top") for lane in range(LANES)}
    band = sum(BAND_Y) / 2
    rail = sum(RAIL_Y) / 2

    # column 1, switch drivers and keeper: nmos left of a wide gap, pmos right of it
    n1 = ENDCAP + 0.12 + max(w["XNSP"], w["XNSN"])
    p1 = n1 + WIDE_GAP
    near, far = n1 + GAP_PAD_NEAR, p1 - GAP_PAD_NEAR

    # lane 0: SWP driver, sources on the band side
    latch.mos("XNSP", 0, n1 - w["XNSP"])
    latch.mos("XPSP", 0, p1)
    latch.poly(0, n1, p1)
    x0, x1, y = latch.stripe("XNSP", "bottom", "VSS")
    latch.m1(x0, BAND_Y[0], x1, y + 0.08)
    latch.stripe("XPSP", "bottom", "VDD")
    latch.stripe("XNSP", "top", "SWP")
    latch.stripe("XPSP", "top", "SWP")
    latch.along(0, "top", 0.0, p1 + w["XPSP"])
    swp_pad = latch.gap_pad(near, 0, "bottom", "p", ["XNSP", "XPSP"])

    # lane 1: keeper pair gated by n, with the clocked keeper devices beside it on the kd and ku lines
    latch.mos("XNK2", 1, n1 - w["XNK2"])
    latch.mos("XPK2", 1, p1)
    latch.poly(1, n1, p1)
    latch.mos("XNK1", 1, latch.left("XNK2") - 0.54 - w["XNK1"])
    latch.mos("XPK1", 1, latch.right("XPK2") + 0.54)
    latch.stripe("XNK2", "bottom", "p")
    latch.stripe("XPK2", "bottom", "p")
    latch.along(1, "bottom", latch.left("XNK2"), latch.right("XPK2"))
    latch.stripe("XNK2", "top", "kd")
    latch.stripe("XNK1", "top", "kd")
    latch.along(1, "top", latch.left("XNK1"), n1)
    latch.stripe("XPK2", "top", "ku")
    latch.stripe("XPK1", "top", "ku")
    latch.along(1, "top", p1, latch.right("XPK1"))
    latch.stripe("XNK1", "bottom", "VSS")
    latch.stripe("XPK1", "bottom", "VDD")
    keeper_n_pad = latch.gap_pad(far, 1, "top", "n", ["XNK2", "XPK2"])
    hold_keeper = latch.outer_pad("XNK1", "left", "hold")
    en_keeper = latch.outer_pad("XPK1", "right", "en")

    # lane 2: keeper pair gated by p, kd and ku shared with lane 1
    latch.mos("XNK3", 2, n1 - w["XNK3"])
    latch.mos("XPK3", 2, p1)
    latch.poly(2, n1, p1)
    latch.stripe("XNK3", "bottom", "kd")
    latch.stripe("XPK3", "bottom", "ku")
    latch.join(1, 2, latch.left("XNK3"), n1)
    latch.join(1, 2, p1, latch.right("XPK3"))
    latch.stripe("XNK3", "top", "n")
    latch.stripe("XPK3", "top", "n")
    latch.along(2, "top", latch.left("XNK3"), latch.right("XPK3"))
    keeper_p_pad = latch.gap_pad(near, 2, "bottom", "p", ["XNK3", "XPK3"])

    # lane 3: SWN driver, its pmos source on the rail side
    latch.mos("XNSN", 3, n1 - w["XNSN"])
    latch.mos("XPSN", 3, p1)
    latch.poly(3, n1, p1)
    latch.stripe("XNSN", "bottom", "SWN")
    latch.stripe("XPSN", "bottom", "SWN")
    latch.along(3, "bottom", 0.0, p1 + w["XPSN"])
    latch.stripe("XNSN", "top", "VSS")
    x0, x1, y = latch.stripe("XPSN", "top", "VDD")
    latch.m1(x0, y - 0.08, x1, RAIL_Y[1])
    swn_pad = latch.gap_pad(far, 3, "top", "n", ["XNSN", "XPSN"])

    # p and n up the wide gap, supplies over the nmos and pmos sides
    latch.riser(near, [swp_pad[1], bottom[1], keeper_p_pad[1]], widen=[bottom[1]])
    latch.riser(far, [keeper_n_pad[1], top[2], swn_pad[1]], widen=[top[2]])
    vss_1 = (latch.left("XNK1") + latch.right("XNK1")) / 2
    latch.riser(vss_1, [band, bottom[1], top[3]], widen={bottom[1]: "area", top[3]: True})
    vdd_1 = (latch.left("XPK1") + latch.right("XPK1")) / 2
    latch.riser(vdd_1, [bottom[0], bottom[1], rail], widen={bottom[0]: True, bottom[1]: "area"})
    column_1 = max(p1 + w["XPSP"], p1 + w["XPSN"]) + ENDCAP

    # column 2, data stacks: pmos left of the gap, nmos right of it, the data inverter at both ends of lane 0
    p2 = column_1 + 0.18 + ENDCAP + w["XPD"] + 0.21
    n2 = p2 + max(w[name] for name in ("XPN1", "XPN2", "XPP1", "XPP2")) + GAP
    gap_2 = n2 - GAP / 2
    end_2 = n2 + max(w[name] for name in ("XNN1", "XNN2", "XNP1", "XNP2"))

    # lane 0: d into the n stack and the data inverter, one gate line from XPD to XND
    latch.mos("XPN1", 0, n2 - GAP - w["XPN1"])
    latch.mos("XNN2", 0, n2)
    latch.mos("XPD", 0, latch.left("XPN1") - 0.21 - w["XPD"])
    latch.mos("XND", 0, latch.right("XNN2") + 0.21)
    latch.poly(0, latch.left("XPD"), latch.right("XND"))
    latch.stripe("XPD", "bottom", "VDD")
    latch.stripe("XPN1", "bottom", "VDD")
    latch.along(0, "bottom", latch.left("XPD"), latch.right("XPN1"))
    latch.stripe("XNN2", "bottom", "VSS")
    x0, x1, y = latch.stripe("XND", "bottom", "VSS")
    latch.m1(latch.left("XNN2"), BAND_Y[0], x1, y + 0.08)
    latch.stripe("XPD", "top", "db")
    latch.stripe("XND", "top", "db")
    latch.stripe("XPN1", "top", "nu")
    latch.stripe("XNN2", "top", "nd")
    d_pad = latch.gap_pad(gap_2, 0, "bottom", "D", ["XPN1", "XNN2", "XPD", "XND"])

    # lane 1: n written through the stacks
    latch.mos("XPN2", 1, n2 - GAP - w["XPN2"])
    latch.mos("XNN1", 1, n2)
    latch.stripe("XPN2", "bottom", "nu")
    latch.stripe("XNN1", "bottom", "nd")
    latch.join(0, 1, latch.left("XPN2"), latch.right("XPN2"))
    latch.join(0, 1, latch.left("XNN1"), latch.right("XNN1"))
    latch.stripe("XPN2", "top", "n")
    latch.stripe("XNN1", "top", "n")
    latch.along(1, "top", latch.left("XPN2"), latch.right("XNN1"))
    hold_n = latch.outer_pad("XPN2", "left", "hold")
    en_n = latch.outer_pad("XNN1", "right", "en")

    # lane 2: p written through the stacks
    latch.mos("XPP2", 2, n2 - GAP - w["XPP2"])
    latch.mos("XNP1", 2, n2)
    latch.stripe("XPP2", "bottom", "p")
    latch.stripe("XNP1", "bottom", "p")
    latch.along(2, "bottom", latch.left("XPP2"), latch.right("XNP1"))
    latch.stripe("XPP2", "top", "pu")
    latch.stripe("XNP1", "top", "pd")
    hold_p = latch.outer_pad("XPP2", "left", "hold")
    en_p = latch.outer_pad("XNP1", "right", "en")

    # lane 3: db into the p stack
    latch.mos("XPP1", 3, n2 - GAP - w["XPP1"])
    latch.mos("XNP2", 3, n2)
    latch.poly(3, latch.right("XPP1"), n2)
    latch.stripe("XPP1", "bottom", "pu")
    latch.stripe("XNP2", "bottom", "pd")
    latch.join(2, 3, latch.left("XPP1"), latch.right("XPP1"))
    latch.join(2, 3, latch.left("XNP2"), latch.right("XNP2"))
    x0, x1, y = latch.stripe("XPP1", "top", "VDD")
    latch.m1(x0, y - 0.08, x1, RAIL_Y[1])
    latch.stripe("XNP2", "top", "VSS")
    db_pad = latch.gap_pad(gap_2, 3, "bottom", "db", ["XPP1", "XNP2"])

    # db across the column and up the gap, hold and en down the column ends, supplies
    db_y = top[0]
    for name in ("XPD", "XND"):
        latch.stack((latch.left(name) + latch.right(name)) / 2, db_y, widen="area")
    latch.m3(db_y, (latch.left("XPD") + latch.right("XPD")) / 2, (latch.left("XND") + latch.right("XND")) / 2)
    latch.via2(gap_2, db_y)
    latch.via1(gap_2, db_pad[1], widen=False)
    latch.m2(gap_2, db_y, db_pad[1])
    hold_x, en_x = hold_n[0], en_n[0]
    vdd_2 = latch.left("XPN1") + 1.5
    latch.riser(vdd_2, [bottom[0], rail], widen=[bottom[0]])
    vss_2 = (n2 + end_2) / 2
    latch.riser(vss_2, [band, top[3]], widen=[top[3]])
    stack_x = latch.left("XPN2") + 0.3
    latch.stack(stack_x, top[1])
    latch.stack(stack_x, bottom[2])

    # column 3, clock gate and enable inverters: nmos left of the gap, pmos right of it
    n3 = end_2 + PAD_OFFSET + 0.15 + 0.18 + ENDCAP + max(w["XNH"], w["XNT"], w["XNE1"], w["XNE2"])
    p3 = n3 + GAP
    gap_3 = n3 + GAP / 2
    p3_end = p3 + max(w["XPH"], w["XPT"], w["XPE1"], w["XPE2"])

    # lane 0: reset half of the NAND, its pmos at the far end so its gate contact is on the edge
    latch.mos("XNE2", 0, n3 - w["XNE2"])
    latch.mos("XPE2", 0, p3_end - w["XPE2"])
    latch.poly(0, n3, latch.left("XPE2"))
    x0, x1, y = latch.stripe("XNE2", "bottom", "VSS")
    latch.m1(x0, BAND_Y[0], x1, y + 0.08)
    latch.stripe("XPE2", "bottom", "VDD")
    latch.stripe("XNE2", "top", "ne")
    latch.stripe("XPE2", "top", "open")
    rst_pad = latch.outer_pad("XPE2", "right", "RST_N")

    # lane 1: clock half of the NAND
    latch.mos("XNE1", 1, n3 - w["XNE1"])
    latch.mos("XPE1", 1, p3_end - w["XPE1"])
    latch.poly(1, n3, latch.left("XPE1"))
    latch.stripe("XNE1", "bottom", "ne")
    latch.join(0, 1, latch.left("XNE1"), n3)
    latch.stripe("XPE1", "bottom", "open")
    latch.join(0, 1, gap_3 - 0.105, latch.right("XPE1"))
    latch.stripe("XNE1", "top", "open")
    latch.along(1, "top", latch.left("XNE1"), gap_3 + 0.105)
    latch.stripe("XPE1", "top", "VDD")
    clk_pad = latch.outer_pad("XPE1", "right", "CLK")

    # lane 2: hold inverter, gate contact in the gap on the open line
    latch.mos("XNH", 2, n3 - w["XNH"])
    latch.mos("XPH", 2, p3)
    latch.poly(2, n3, p3)
    latch.stripe("XNH", "bottom", "VSS")
    latch.stripe("XPH", "bottom", "VDD")
    latch.join(1, 2, latch.left("XPE1"), latch.right("XPE1"))
    latch.stripe("XNH", "top", "hold")
    latch.stripe("XPH", "top", "hold")
    latch.along(2, "top", latch.left("XNH"), latch.right("XPH"))
    open_pad = latch.gap_pad(gap_3, 2, "bottom", "open", ["XNH", "XPH"])
    latch.m1(gap_3 - 0.105, line_y(0, "top") - 0.08, gap_3 + 0.105, open_pad[1])

    # lane 3: en inverter, gate contact in the gap on the hold line, en out along its top stripe
    latch.mos("XNT", 3, n3 - w["XNT"])
    latch.mos("XPT", 3, p3)
    latch.poly(3, n3, p3)
    latch.stripe("XNT", "bottom", "VSS")
    latch.stripe("XPT", "bottom", "VDD")
    latch.stripe("XNT", "top", "en")
    latch.stripe("XPT", "top", "en")
    latch.along(3, "top", en_x - 0.145, latch.right("XPT"))
    hold_pad = latch.gap_pad(gap_3, 3, "bottom", "hold", ["XNT", "XPT"])
    latch.m1(gap_3 - 0.105, top[2], gap_3 + 0.105, hold_pad[1])

    vss_3 = n3 - w["XNH"] + 0.6
    latch.riser(vss_3, [band, bottom[2], bottom[3]], widen=[bottom[2], bottom[3]])
    vdd_3 = latch.left("XPE1") + 0.25
    latch.riser(vdd_3, [bottom[0], bottom[2], bottom[3], rail], widen=[bottom[0], bottom[2], bottom[3]])
    hold_stack = n3 - 0.9
    latch.stack(hold_stack, top[2])
    right = rst_pad[0] + 0.15 + 0.15

    # hold and en down the ends of the stacks, and across to the keeper and column 3
    latch.riser(hold_x, [hold_n[1], hold_p[1]], widen=[])
    latch.via2(hold_x, top[2])
    latch.m2(hold_x, hold_n[1], top[2])
    latch.riser(en_x, [en_n[1], en_p[1], top[3]], widen=[top[3]])
    latch.via2(en_x, bottom[1])
    latch.m2(en_x, bottom[1], top[3])
    latch.via1(hold_keeper[0], hold_keeper[1], widen=False)
    latch.via2(hold_keeper[0], top[2])
    latch.m2(hold_keeper[0], hold_keeper[1], top[2])
    latch.m3(top[2], hold_keeper[0], hold_stack)
    latch.via1(en_keeper[0], en_keeper[1], widen=False)
    latch.via2(en_keeper[0], bottom[1])
    latch.m2(en_keeper[0], en_keeper[1], bottom[1])
    latch.m3(bottom[1], en_keeper[0], en_x)

    # p and n from the stacks to the wide gap of column 1
    latch.via2(near, keeper_p_pad[1])
    latch.m3(bottom[2], near, stack_x)
    latch.via2(far, keeper_n_pad[1])
    latch.m3(top[1], far, stack_x)

    # d from the right edge to the gap of column 2
    latch.stack(gap_2, d_pad[1], widen=False)
    latch.m3(d_pad[1], gap_2, right - 0.145)

    # clock and reset on the right edge
    for pad in (rst_pad, clk_pad):
        latch.m1(pad[0], pad[1] - 0.105, right, pad[1] + 0.105)

    # wells, ties, the VSS band and the VDD rail
    well_1 = (n1 + 0.52, gap_2)
    well_3 = (gap_3, max(p3_end + 0.31, right))
    for x0, x1 in (well_1, well_3):
        latch.rect(NWELL, x0, 0.0, x1, HEIGHT)
        latch.ntap(x0 + TIE_INSIDE, x1 - TIE_INSIDE)
    latch.ptap(0.2, well_1[0] - PTAP_OUTSIDE)
    latch.ptap(well_1[1] + PTAP_OUTSIDE, well_3[0] - PTAP_OUTSIDE)
    latch.m1(0.1, BAND_Y[0], right - 0.1, BAND_Y[1])
    latch.m1(0.1, RAIL_Y[0], right - 0.1, RAIL_Y[1])

    # ports
    latch.label(METAL1, "SWP", 0.1, top[0])
    latch.label(METAL1, "SWN", 0.1, bottom[3])
    latch.label(METAL3, "D", right - 0.2, d_pad[1])
    latch.label(METAL1, "CLK", right - 0.1, clk_pad[1])
    latch.label(METAL1, "RST_N", right - 0.1, rst_pad[1])
    latch.label(METAL1, "VDD", right / 2, rail)
    latch.label(METAL1, "VSS", right / 2, band)

    missing = sorted(set(devices) - set(latch.placed))
    assert not missing, missing
    unnamed = sorted(name for name in devices if len(latch.nets.get(name, {})) != 2)
    assert not unnamed, unnamed
    latch.width = round(right, 3)
    return latch


def write_png(latch, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(8.0, 2.6), dpi=90)
    layers = {layer: colour for layer, colour in core.LAYERS.items()
              if layer in (NWELL, ACTIV, POLY, METAL1, METAL2, METAL3)}
    core.plot_layers(axes, latch.drawing.top, layers, "odisyn_latch, core side on the left")
    for text in latch.drawing.top.labels:
        axes.text(*text.origin, text.text, fontsize=6, ha="center", va="center")
    axes.set_xlim(0, latch.width)
    axes.set_ylim(0, HEIGHT)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--png")
    arguments = parser.parse_args(argv)
    latch = draw(schematic())
    BUILD.mkdir(parents=True, exist_ok=True)
    latch.drawing.library.write_gds(str(BUILD / "odisyn_latch.gds"))
    if arguments.png:
        write_png(latch, arguments.png)
    print(f"odisyn_latch {latch.width:.2f} um x {HEIGHT:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
