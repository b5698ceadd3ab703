"""Tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np


def read_wrdata(path, columns, error):
    """The rows under a header of exactly these column names, each field a finite number.

    A file that cannot be read, another header, a short row or a field that is not a finite
    number raises error with the file and line.
    """
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except OSError as problem:
        raise error(f"{path}: cannot be read ({problem.strerror})") from None
    if not lines or not lines[0].strip():
        raise error(f"{path}: no header")
    header = tuple(lines[0].split())
    if header != tuple(columns):
        raise error(f"{path}: header {' '.join(header)!r}, expected {' '.join(columns)!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise error(f"{path}: line {number}: expected {len(columns)} fields, found {len(fields)}")
        values = []
        for name, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise error(f"{path}: line {number}: {name} {field!r} is not a number") from None
            if not math.isfinite(value):
                raise error(f"{path}: line {number}: {name} {field!r} is not finite")
            values.append(value)
        rows.append(values)
    return np.array(rows).reshape(len(rows), len(columns))
