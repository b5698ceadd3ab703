#!/usr/bin/env python3
"""gm/ID, VDSAT, Cgg and delay tables of sg13_lv_pmos and sg13_lv_nmos from ngspice sweeps.

python3 sizing/tables.py [--out sizing/tables]   writes one CSV a device and corner
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# unit source: the two range currents at the unit's VSD budget
UNIT_CURRENTS = (0.375e-6, 1.5e-6)
UNIT_VSD = 0.30
UNIT_W = tuple(0.5 * step for step in range(2, 13))
UNIT_L = tuple(0.5 * step for step in range(2, 17))

# cascode and switch: short devices at a cell's current
SHORT_CURRENTS = (0.375e-6, 1.5e-6, 6e-6, 24e-6)
SHORT_VSD = 0.20
SHORT_W = (0.5, 1.0, 2.0, 4.0, 8.0)
SHORT_L = (0.13, 0.25, 0.5, 1.0)

# bias mirror: NMOS units at IREF / 5
NMOS_CURRENTS = (2e-6,)
NMOS_VDS = 0.40
NMOS_W = (1.0, 2.0, 4.0)
NMOS_L = (1.0, 2.0, 4.0, 8.0)

FIELDS = ("id_ua", "vgs_v", "gm_id", "vdsat_v", "vth_v", "cgg_ff", "tau_ps", "gds_us")


def sweep(corner, device, sizes, vds):
    """DC sweep of |VGS| at fixed |VDS| for every size; one deck, one device a size."""
    polarity = -1 if device == "pmos" else 1
    lines = [f"{device} sweep", kit.header(corner), f"Vd d 0 {polarity * vds}", "Vg g 0 0"]
    names = []
    for index, (width, length) in enumerate(sizes):
        lines.append(f"XM{index} d g 0 0 sg13_lv_{device} w={width}u l={length}u ng=1")
        names.append(f"n.xm{index}.nsg13_lv_{device}")
    quantities = ("ids", "gm", "vdss", "vth", "cgg", "gds")
    vectors = [f"@{name}[{quantity}]" for name in names for quantity in quantities]
    lines += [".control", "save " + " ".join(vectors),
              f"dc vg 0 {polarity * 1.0} {polarity * 0.002}",
              "wrdata sweep.txt " + " ".join(vectors), ".endc", ".end", ""]
    text = kit.run("\n".join(lines), ["sweep.txt"])["sweep.txt"]
    rows = np.array(kit.read_wrdata(text, len(vectors)))
    vgs = np.abs(rows[:, 0])
    data = rows[:, 1:].reshape(len(rows), len(sizes), len(quantities))
    return vgs, data


def at_current(vgs, curve, current):
    """Interpolate every quantity at one drain current."""
    ids = np.abs(curve[:, 0])
    if not ids[0] < current < ids[-1]:
        return None
    order = np.argsort(ids)
    point = lambda column: float(np.interp(current, ids[order], column[order]))
    gm = point(curve[:, 1])
    cgg = abs(point(curve[:, 4]))
    return {
        "id_ua": current * 1e6,
        "vgs_v": point(vgs),
        "gm_id": gm / current,
        "vdsat_v": abs(point(curve[:, 2])),
        "vth_v": abs(point(curve[:, 3])),
        "cgg_ff": cgg * 1e15,
        "tau_ps": cgg / gm * 1e12,
        "gds_us": abs(point(curve[:, 5])) * 1e6,
    }


def table(corner, device, widths, lengths, currents, vds):
    sizes = [(width, length) for width in widths for length in lengths]
    vgs, data = sweep(corner, device, sizes, vds)
    rows = []
    for index, (width, length) in enumerate(sizes):
        for current in currents:
            point = at_current(vgs, data[:, index, :], current)
            if point is not None:
                rows.append({"corner": corner, "w_um": width, "l_um": length, "vds_v": vds, **point})
    return rows


def write(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write("# written by sizing/tables.py from ngspice sweeps of the kit's models\n")
        writer = csv.DictWriter(handle, ["corner", "w_um", "l_um", "vds_v", *FIELDS])
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent / "tables")
    args = parser.parse_args()
    for corner in ("tt_1v20_27c", "ss_1v14_0c"):
        write(table(corner, "pmos", UNIT_W, UNIT_L, UNIT_CURRENTS, UNIT_VSD),
              args.out / f"pmos_unit_{corner}.csv")
        write(table(corner, "pmos", SHORT_W, SHORT_L, SHORT_CURRENTS, SHORT_VSD),
              args.out / f"pmos_short_{corner}.csv")
        write(table(corner, "nmos", NMOS_W, NMOS_L, NMOS_CURRENTS, NMOS_VDS),
              args.out / f"nmos_mirror_{corner}.csv")
        print(f"tables {corner} written to {args.out}")


if __name__ == "__main__":
    main()
