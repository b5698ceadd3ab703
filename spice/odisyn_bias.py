#!/usr/bin/env python3
"""Writes spice/odisyn_bias.spice from the table of groups and units that layout/odisyn_bias.py also draws.

python3 spice/odisyn_bias.py > spice/odisyn_bias.spice
"""

import textwrap
from collections import namedtuple

PORTS = ["IREF", "RANGE", "VBP", "VBC", "VDD", "VSS"]
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
BODY = {NMOS: "VSS", PMOS: "VDD"}

Size = namedtuple("Size", "w l ng reason")
Group = namedtuple("Group", "name units model size drain gate source")
Device = namedtuple("Device", "name model size drain gate source body")

MIRROR = Size(8.0, 2.0, 2, "weak inversion at 2 uA, VGS near 0.30 V, so the output cascode keeps "
                           "0.15 V of VDS under VBP at ss high range")
MIRROR_CASCODE = Size(8.0, 0.5, 2, "the unit's current density at a quarter of its length")
SWITCH = Size(4.0, 0.13, 1, "4u for every 12 units, so both groups see the same drop")
FEED_SWITCH = Size(1.0, 0.13, 1, "minimum length in series with a group of 4 units")
MASTER = Size(2.5, 4.5, 1, "the core's unit, so that VBP sets the array's units at the master's density")
MASTER_CASCODE = Size(128.0, 0.25, 32, "the core's cascode of 2u a unit at 0.25u for 64 units, fingers of 4u")
DIODE = Size(8.0, 4.0, 1, "low W/L, so its VSG is the cascode's VSG plus the unit's VSD; 8u/4u leaves at "
                          "least 57 mV over VDSAT on both the MSB unit and its cascode at ss 0 C and 85 C, both ranges")

# groups in netlist order, each with the comment above it; a group of one keeps its own name
TABLE = [
    "reference, 5 units under a diode cascode; IREF sits two VGS up and is the cascode gate line",
    Group("XND", 5, NMOS, MIRROR, "NG", "NG", "VSS"),
    Group("XNDC", 5, NMOS, MIRROR_CASCODE, "IREF", "IREF", "NG"),
    "master feed, 12 units always and 36 more at the high range, each with its cascode;\n"
    "the cascode sets every mirror VDS to that of the reference, so the ratio holds at both VBP levels",
    Group("XNB", 12, NMOS, MIRROR, "YB", "NG", "VSS"),
    Group("XNBC", 12, NMOS, MIRROR_CASCODE, "NB", "IREF", "YB"),
    Group("XNX", 36, NMOS, MIRROR, "YX", "NG", "VSS"),
    Group("XNXC", 36, NMOS, MIRROR_CASCODE, "NX", "IREF", "YX"),
    "drain switches, one always on for the 12 units and three on RANGE for the 36",
    Group("XSB", 1, NMOS, SWITCH, "VBP", "VDD", "NB"),
    Group("XSX0", 1, NMOS, SWITCH, "VBP", "RANGE", "NX"),
    Group("XSX1", 1, NMOS, SWITCH, "VBP", "RANGE", "NX"),
    Group("XSX2", 1, NMOS, SWITCH, "VBP", "RANGE", "NX"),
    "master, 64 units with their cascode, diode through the cascode so its VSD equals the array's",
    Group("XPM", 64, PMOS, MASTER, "SM", "VBP", "VDD"),
    Group("XPC", 1, PMOS, MASTER_CASCODE, "VBP", "VBC", "SM"),
    "cascode bias, 4 units always and 4 more at the high range, 8 uA or 16 uA",
    Group("XNC", 4, NMOS, MIRROR, "NC", "NG", "VSS"),
    Group("XNE", 4, NMOS, MIRROR, "NE", "NG", "VSS"),
    Group("XSC", 1, NMOS, FEED_SWITCH, "VBC", "VDD", "NC"),
    Group("XSE", 1, NMOS, FEED_SWITCH, "VBC", "RANGE", "NE"),
    Group("XPB", 1, PMOS, DIODE, "VBC", "VBC", "VDD"),
]


def microns(value):
    return f"{value:g}u"


def size_text(size):
    return f"w={microns(size.w)} l={microns(size.l)} ng={size.ng}"


def names(group):
    return [group.name] if group.units == 1 else [f"{group.name}{index}" for index in range(group.units)]


def devices(table=None):
    """Every instance of the table, in netlist order."""
    out = []
    for group in table or TABLE:
        if isinstance(group, str):
            continue
        body = BODY[group.model]
        out += [Device(name, group.model, group.size, group.drain, group.gate, group.source, body)
                for name in names(group)]
    taken = [device.name for device in out]
    duplicates = sorted({name for name in taken if taken.count(name) > 1})
    if duplicates:
        raise ValueError(f"instances named twice: {', '.join(duplicates)}")
    return out


def netlist(table=None):
    out = ["* odisyn_bias, written by spice/odisyn_bias.py; edit the generator, not this file",
           "",
           f".subckt odisyn_bias {' '.join(PORTS)}",
           "* junction areas: as, ad left at 0 so the kit's subcircuit estimates them",
           "* groups are drawn one instance a unit and not with m=, because the kit draws the W and L",
           "*   mismatch once an instance, and m= would give a whole group the W and L spread of one unit",
           "* no wiring estimates, the extraction of the drawn bias holds the wiring"]
    first = {}
    for group in table or TABLE:
        if isinstance(group, str):
            out.append("")
            out += [f"* {line}" for line in group.splitlines()]
            continue
        count = f"{group.units} x " if group.units > 1 else ""
        line = f"* {group.name} {count}{microns(group.size.w)}/{microns(group.size.l)}"
        if group.size.ng > 1:
            line += f" ng={group.size.ng}"
        if group.size in first:
            line += f", as {first[group.size]}"
        else:
            line += f": {group.size.reason}"
            first[group.size] = group.name
        out += textwrap.wrap(line, 110, subsequent_indent="*   ")
        for name in names(group):
            out.append(f"{name} {group.drain} {group.gate} {group.source} {BODY[group.model]} {group.model} "
                       f"{size_text(group.size)}")
    out.append(".ends odisyn_bias")
    return "\n".join(out) + "\n"


def main():
    print(netlist(), end="")


if __name__ == "__main__":
    main()
