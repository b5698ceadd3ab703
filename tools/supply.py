#!/usr/bin/env python3
"""Supply and output drops of the drawn core, and the INL and DNL that the drops alone cause.

python3 tools/supply.py supply.txt
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))

from linearity import endpoint_fit, print_figures  # noqa: E402
from montecarlo import cell_on  # noqa: E402

SIZES = np.array([1, 2, 4, 8] + [16] * 15, dtype=float)
UNITS = int(SIZES.sum())
OUTPUTS = ("IOUTP", "IOUTN")


class SupplyError(ValueError):
    pass


def read(path):
    """Unit drops, output drops, and cell currents with the wiring and with it shorted, from supply.txt."""
    units, outputs, wired, ideal = {}, {}, {}, {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SupplyError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if len(words) == 3 and words[0] == "unit":
                key, table = int(words[1]), units
            elif len(words) == 4 and words[0] == "output" and words[1] in OUTPUTS:
                key, table = (words[1], int(words[2])), outputs
            elif len(words) == 3 and words[0] in ("wired", "ideal"):
                key, table = int(words[1]), wired if words[0] == "wired" else ideal
            else:
                raise ValueError
            value = float(words[-1])
        except ValueError:
            raise SupplyError(f"{path}:{number}: cannot read {line!r}") from None
        if not math.isfinite(value) or key in table:
            raise SupplyError(f"{path}:{number}: {'repeated' if key in table else 'not finite'}: {line!r}")
        table[key] = value

    cells = set(range(len(SIZES)))
    expected = [(units, set(range(UNITS)), "unit drops"),
                (outputs, {(name, cell) for name in OUTPUTS for cell in cells}, "output drops"),
                (wired, cells, "wired cell currents"), (ideal, cells, "ideal cell currents")]
    for table, keys, what in expected:
        if set(table) != keys:
            raise SupplyError(f"{path}: {len(keys - set(table))} of the {len(keys)} {what} missing")
    if any(value <= 0 for value in ideal.values()):
        raise SupplyError(f"{path}: a cell carries no current with the wiring shorted")
    return units, outputs, wired, ideal


def figures(units, outputs, wired, ideal):
    drops = np.array([units[unit] for unit in range(UNITS)])
    gain = np.array([wired[cell] / ideal[cell] for cell in range(len(SIZES))])
    currents = SIZES * gain
    steering = np.array([cell_on(code) for code in range(256)])
    fit = endpoint_fit(2 * steering @ currents - currents.sum())
    output, (name, cell) = max((value, key) for key, value in outputs.items())
    return [
        ("unit_drop_mv", float(drops.max()) * 1e3),
        ("unit_spread_mv", float(drops.max() - drops.min()) * 1e3),
        ("output_drop_mv", output * 1e3),
        ("inl_lsb", fit.worst_inl()[0]),
        ("dnl_lsb", fit.worst_dnl()[0]),
        ("full_scale_change_pct", (sum(wired.values()) / sum(ideal.values()) - 1) * 100),
        ("worst_unit", int(np.argmax(drops))),
        ("worst_output_cell", cell),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    arguments = parser.parse_args(argv)
    try:
        results = figures(*read(arguments.file))
    except (SupplyError, ValueError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
