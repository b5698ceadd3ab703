#!/usr/bin/env python3
"""Writes spice/odisyn_core.spice: 255 unit sources, 19 cascodes, 19 switch pairs.

python3 spice/odisyn_core.py > spice/odisyn_core.spice
"""

CELLS = [1, 2, 4, 8] + [16] * 15

UNIT = "w=2.5u l=4.5u ng=1"
CASCODE_W = 2.0   # um per LSB
SWITCH_W = 1.0    # um per LSB

# estimated wiring, fF: cascode source per unit, common node per cell, output rails
WIRE_SOURCE = 1.5
WIRE_COMMON = 3.0
WIRE_OUT = 60.0


def main():
    ports = ["IOUTP", "IOUTN", "VBP", "VBC"]
    ports += [f"SWP{cell}" for cell in range(len(CELLS))]
    ports += [f"SWN{cell}" for cell in range(len(CELLS))]
    out = []
    out.append("* odisyn_core, written by spice/odisyn_core.py; edit the generator, not this file")
    out.append("")
    out.append(f".subckt odisyn_core {' '.join(ports)} VDD")
    out.append("* junction areas: as, ad left at 0 so the kit's subcircuit estimates them")
    out.append("* XU 2.5/4.5: sigma(I)/I 0.90 % tt and 0.95 % ss at the low range, VDSAT 0.22 V ss high range,")
    out.append("*   the smallest unit that meets the bound (sizing/unit.py on sizing/tables)")
    out.append("* XC 1u/0.25u per LSB: VDSAT 0.14 V at 1.5 uA, ss (pmos_short table)")
    out.append("* XP, XN 0.5u/0.13u per LSB: VSG 0.60 V at 1.5 uA, ss, keeps the common node under 0.60 V")
    out.append("* wiring estimates: 1.5 fF a unit on S, 3 fF on C, 60 fF on each output rail")
    out.append("")
    unit = 0
    for cell, size in enumerate(CELLS):
        out.append(f"* cell {cell}, {size} LSB")
        for _ in range(size):
            out.append(f"XU{unit} S{cell} VBP VDD VDD sg13_lv_pmos {UNIT}")
            unit += 1
        width = CASCODE_W * size
        out.append(f"XC{cell} C{cell} VBC S{cell} VDD sg13_lv_pmos w={width:g}u l=0.25u ng={max(1, size // 4)}")
        width = SWITCH_W * size
        fingers = max(1, size // 4)
        out.append(f"XP{cell} IOUTP SWP{cell} C{cell} VDD sg13_lv_pmos w={width:g}u l=0.13u ng={fingers}")
        out.append(f"XN{cell} IOUTN SWN{cell} C{cell} VDD sg13_lv_pmos w={width:g}u l=0.13u ng={fingers}")
        out.append(f"CS{cell} S{cell} VDD {WIRE_SOURCE * size:g}f")
        out.append(f"CC{cell} C{cell} VDD {WIRE_COMMON:g}f")
        out.append("")
    out.append(f"CP IOUTP 0 {WIRE_OUT:g}f")
    out.append(f"CN IOUTN 0 {WIRE_OUT:g}f")
    out.append(".ends odisyn_core")
    assert unit == 255
    print("\n".join(out))


if __name__ == "__main__":
    main()
