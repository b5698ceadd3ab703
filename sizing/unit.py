#!/usr/bin/env python3
"""Unit current source by the INL-yield bound, with all four kit mismatch terms.

python3 sizing/unit.py [--tables sizing/tables] [--all]
"""

import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

BITS = 8
UNARY = 16
INL_LIMIT = 0.375        # unit steps, 0.75 LSB of I+ minus I-
YIELD_Z = 2.576          # 99 %
SIGMA_TT = INL_LIMIT / (YIELD_Z * UNARY)
SIGMA_SS = 0.010
VDSAT_MAX = 0.24
AREA_MAX = 12.0          # um2, VBP node capacitance budget
LOW, HIGH = 0.375, 1.5   # uA a unit


def sigma_unit(width, length, gm_id, mismatch):
    """sigma(I)/I of one unit, each kit draw taken as independent."""
    area = width * length
    vt = gm_id * mismatch["delvto"] / math.sqrt(area)
    beta = mismatch["factuo"] / math.sqrt(area)
    dw = mismatch["dw"] * 1e6 / width
    dl = mismatch["dl"] * 1e6 / length
    return math.sqrt(vt ** 2 + beta ** 2 + dw ** 2 + dl ** 2)


def load(path):
    with path.open() as handle:
        rows = [line for line in handle if not line.startswith("#")]
    table = {}
    for row in csv.DictReader(rows):
        key = (float(row["w_um"]), float(row["l_um"]), float(row["id_ua"]))
        table[key] = {name: float(value) for name, value in row.items() if name != "corner"}
    if not table:
        raise RuntimeError(f"{path} holds no rows")
    return table


def candidates(tables):
    mismatch = kit.mismatch_params()
    typical = load(tables / "pmos_unit_tt_1v20_27c.csv")
    slow = load(tables / "pmos_unit_ss_1v14_0c.csv")
    for (width, length, current), row in sorted(typical.items()):
        if current != LOW:
            continue
        slow_low = slow.get((width, length, LOW))
        slow_high = slow.get((width, length, HIGH))
        typical_high = typical.get((width, length, HIGH))
        if not (slow_low and slow_high and typical_high):
            continue
        yield {
            "w": width, "l": length, "area": width * length,
            "sigma_tt": sigma_unit(width, length, row["gm_id"], mismatch),
            "sigma_ss": sigma_unit(width, length, slow_low["gm_id"], mismatch),
            "sigma_tt_high": sigma_unit(width, length, typical_high["gm_id"], mismatch),
            "gm_id_tt": row["gm_id"], "gm_id_ss": slow_low["gm_id"],
            "vdsat_ss_high": slow_high["vdsat_v"], "vsg_tt_high": typical_high["vgs_v"],
            "cgg_ff": typical_high["cgg_ff"],
        }


def fits(unit):
    return (unit["sigma_tt"] <= SIGMA_TT and unit["sigma_ss"] <= SIGMA_SS
            and unit["vdsat_ss_high"] <= VDSAT_MAX and unit["area"] <= AREA_MAX)


def choose(units):
    """The smallest unit that meets every bound, the lower sigma on a tie."""
    passing = [candidate for candidate in units if fits(candidate)]
    return min(passing, key=lambda candidate: (candidate["area"], candidate["sigma_tt"]), default=None)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", type=Path, default=Path(__file__).resolve().parent / "tables")
    parser.add_argument("--all", action="store_true", help="print every candidate")
    args = parser.parse_args()

    units = list(candidates(args.tables))
    if not units:
        raise SystemExit("no unit candidates in the tables")
    print(f"bound: sigma(I)/I <= {100 * SIGMA_TT:.3f} % at tt, <= {100 * SIGMA_SS:.2f} % at ss, "
          f"|VDSAT| <= {VDSAT_MAX} V at ss high range, WL <= {AREA_MAX} um2")
    print(f"{'W um':>5} {'L um':>5} {'WL':>5} {'gm/ID tt':>8} {'gm/ID ss':>8} "
          f"{'s tt %':>6} {'s ss %':>6} {'s hi %':>6} {'VDSAT ss':>8} {'fits':>4}")
    chosen = choose(units)
    for unit in units:
        ok = fits(unit)
        if args.all or ok:
            print(f"{unit['w']:5.2f} {unit['l']:5.2f} {unit['area']:5.1f} {unit['gm_id_tt']:8.2f} "
                  f"{unit['gm_id_ss']:8.2f} {100 * unit['sigma_tt']:6.3f} {100 * unit['sigma_ss']:6.3f} "
                  f"{100 * unit['sigma_tt_high']:6.3f} {unit['vdsat_ss_high']:8.3f} {'yes' if ok else 'no':>4}")
    if chosen is None:
        raise SystemExit("no unit meets the bound")
    print(f"unit_w_um = {chosen['w']}")
    print(f"unit_l_um = {chosen['l']}")
    print(f"unit_sigma_tt_pct = {100 * chosen['sigma_tt']:.3f}")
    print(f"unit_sigma_ss_pct = {100 * chosen['sigma_ss']:.3f}")
    print(f"unit_vdsat_ss_high_v = {chosen['vdsat_ss_high']:.3f}")


if __name__ == "__main__":
    main()
