#!/usr/bin/env python3
"""Writes spice/odisyn_core.spice: 255 unit sources, 19 cascodes, 19 switch pairs.

python3 spice/odisyn_core.py > spice/odisyn_core.spice
"""

CELLS = [1, 2, 4, 8] + [16] * 15

UNIT = "w=2.5u l=4.5u ng=1"
CASCODE_W = 2.0   # um per LSB
SWITCH_W = 1.0    # um per LSB
FINGER_W = 2.0    # um, every cascode and switch finger of the drawn core

PORTS = ["IOUTP", "IOUTN", "VBP", "VBC"] + [f"SWP{cell}" for cell in range(len(CELLS))] + \
    [f"SWN{cell}" for cell in range(len(CELLS))] + ["VDD", "VSS"]


def fingers(width):
    return max(1, int(width // FINGER_W))


def devices(split=False, sources=True):
    """Device lines; split puts every switch drain, and with sources every unit source, on a node of its own."""
    out = []
    unit = 0
    for cell, size in enumerate(CELLS):
        out.append(f"* cell {cell}, {size} LSB")
        for _ in range(size):
            source = f"VS{unit}" if split and sources else "VDD"
            out.append(f"XU{unit} S{cell} VBP {source} {source} sg13_lv_pmos {UNIT}")
            unit += 1
        width = CASCODE_W * size
        out.append(f"XC{cell} C{cell} VBC S{cell} VDD sg13_lv_pmos w={width:g}u l=0.25u ng={fingers(width)}")
        width = SWITCH_W * size
        positive, negative = (f"DP{cell}", f"DN{cell}") if split else ("IOUTP", "IOUTN")
        out.append(f"XP{cell} {positive} SWP{cell} C{cell} VDD sg13_lv_pmos w={width:g}u l=0.13u ng={fingers(width)}")
        out.append(f"XN{cell} {negative} SWN{cell} C{cell} VDD sg13_lv_pmos w={width:g}u l=0.13u ng={fingers(width)}")
        out.append("")
    assert unit == 255
    return out


def main():
    out = []
    out.append("* odisyn_core, written by spice/odisyn_core.py; edit the generator, not this file")
    out.append("")
    out.append(f".subckt odisyn_core {' '.join(PORTS)}")
    out.append("* junction areas: as, ad left at 0 so the kit's subcircuit estimates them")
    out.append("* XU 2.5/4.5: sigma(I)/I 0.90 % tt and 0.95 % ss at the low range, VDSAT 0.22 V ss high range,")
    out.append("*   the smallest unit that meets the bound (sizing/unit.py on sizing/tables)")
    out.append("* XC 2u/0.25u per LSB: VDSAT 0.12 V at 1.5 uA, ss, under the cascode's 0.15 V (pmos_short table)")
    out.append("* XP, XN 1u/0.13u per LSB: VSG 0.55 V at 1.5 uA, ss, so the common node sits near 0.55 V")
    out.append("*   and the switch keeps 0.17 V of VSD with 0.38 V out")
    out.append("* fingers of 2 um as drawn; no wiring estimates, the extraction of the drawn core holds the wiring")
    out.append("* VSS reaches only the substrate ring round the well")
    out.append("")
    out += devices()
    out.append("* spare unit, drawn in the array with its gate on VBP")
    out.append(f"XSPARE VDD VBP VDD VDD sg13_lv_pmos {UNIT}")
    out.append(".ends odisyn_core")
    print("\n".join(out))


if __name__ == "__main__":
    main()
