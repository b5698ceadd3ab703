#!/usr/bin/env python3
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = 256
STEPS = 2 * (CODES - 1)
NOMINAL_FULL_SCALE = {"high": 382.5e-6, "low": 95.625e-6}
FULL_SCALE_TOLERANCE = 0.03
LINE_LIMIT_LSB = 1.0
LISTED_CODES = 20

# a swing below this fraction of the largest |D| is numerical noise, not a ramp
FLAT_FRACTION = 1e-9

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
FIELDS = ("code", "i_plus", "i_minus")


class LinearityError(ValueError):
    pass


@dataclass
class Table:
    path: str
    i_plus: np.ndarray
    i_minus: np.ndarray

    @property
    def difference(self):
        return self.i_plus - self.i_minus


@dataclass
class Fit:
    lsb: float
    inl: np.ndarray
    dnl: np.ndarray

    def worst_inl(self):
        index = int(np.argmax(np.abs(self.inl)))
        return float(abs(self.inl[index])), index

    def worst_dnl(self):
        index = int(np.argmax(np.abs(self.dnl)))
        return float(abs(self.dnl[index])), index + 1


@dataclass
class Ramp:
    wrong: dict
    full_scale: float
    zero_scale: float
    full_scale_error: float
    max_line_error: float


def _number(token, where, field):
    # python's float() also takes "1_0", "nan" and "infinity", so match the token first
    if NUMBER.fullmatch(token):
        value = float(token)
        if math.isfinite(value):
            return value
        raise LinearityError(f"{where}: {field} '{token}' overflows")
    try:
        value = float(token)
    except ValueError:
        value = None
    if value is not None and not math.isfinite(value):
        raise LinearityError(f"{where}: {field} '{token}' is not finite")
    raise LinearityError(f"{where}: {field} '{token}' is not a number")


def _code_list(codes):
    shown = ", ".join(str(code) for code in codes[:LISTED_CODES])
    if len(codes) > LISTED_CODES:
        shown += f" and {len(codes) - LISTED_CODES} more"
    return shown


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise LinearityError(f"{path}: no such file") from None
    except OSError as error:
        raise LinearityError(f"{path}: cannot be read ({error.strerror})") from None

    rows = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped[0] in "*#":
            continue
        where = f"{path} line {line_number}"
        tokens = stripped.split()
        if len(tokens) != len(FIELDS):
            raise LinearityError(
                f"{where}: expected 3 fields (code i_plus i_minus), found {len(tokens)}")
        code_value, i_plus, i_minus = (
            _number(token, where, field) for token, field in zip(tokens, FIELDS))
        if code_value != int(code_value):
            raise LinearityError(f"{where}: code '{tokens[0]}' is not an integer")
        code = int(code_value)
        if not 0 <= code < CODES:
            raise LinearityError(f"{where}: code {code} is outside 0 to {CODES - 1}")
        if code in rows:
            raise LinearityError(
                f"{where}: code {code} repeats the row on line {rows[code][0]}")
        rows[code] = (line_number, i_plus, i_minus)

    if not rows:
        raise LinearityError(f"{path}: no data rows")
    missing = [code for code in range(CODES) if code not in rows]
    if missing:
        raise LinearityError(
            f"{path}: {len(rows)} of {CODES} codes present, missing {_code_list(missing)}")

    i_plus = np.array([rows[code][1] for code in range(CODES)])
    i_minus = np.array([rows[code][2] for code in range(CODES)])
    return Table(str(path), i_plus, i_minus)


def endpoint_fit(difference):
    difference = np.asarray(difference, dtype=float)
    if difference.shape != (CODES,):
        raise LinearityError(f"expected {CODES} values of I+ - I-, got shape {difference.shape}")
    if not np.all(np.isfinite(difference)):
        raise LinearityError("I+ - I- contains a value that is not finite")

    swing = difference[-1] - difference[0]
    if abs(swing) <= FLAT_FRACTION * np.max(np.abs(difference)):
        raise LinearityError("flat curve, D(255) equals D(0)")
    if swing < 0:
        raise LinearityError("falling curve, D(255) lies below D(0)")

    lsb = swing / STEPS
    line = difference[0] + 2 * lsb * np.arange(CODES)
    inl = (difference - line) / lsb
    dnl = np.diff(difference) / lsb - 2
    return Fit(float(lsb), inl, dnl)


def _fit(table):
    try:
        return endpoint_fit(table.difference)
    except LinearityError as error:
        raise LinearityError(f"{table.path}: {error}") from None


def measure(path):
    table = read_table(path)
    return table, _fit(table)


def judge_reading(difference, full_scale):
    difference = np.asarray(difference, dtype=float)
    fit = endpoint_fit(difference)
    off_line = [int(code) for code in np.flatnonzero(np.abs(fit.inl) > LINE_LIMIT_LSB)]
    not_rising = [int(code) + 1 for code in np.flatnonzero(np.diff(difference) <= 0)]

    low = full_scale * (1 - FULL_SCALE_TOLERANCE)
    high = full_scale * (1 + FULL_SCALE_TOLERANCE)
    off_scale = []
    if not low <= -difference[0] <= high:
        off_scale.append(0)
    if not low <= difference[-1] <= high:
        off_scale.append(CODES - 1)
    return fit, off_line, not_rising, off_scale


def range_name(text):
    """The range from its name or from the deck parameter range_high."""
    names = {"high": "high", "low": "low", "1": "high", "1.0": "high", "0": "low", "0.0": "low"}
    if text.strip().lower() not in names:
        raise argparse.ArgumentTypeError(f"range {text!r} is neither high, low, 1 nor 0")
    return names[text.strip().lower()]


def judge_ramp(end, mid, range_name):
    full_scale = NOMINAL_FULL_SCALE[range_name]
    reasons = {}
    max_line_error = 0.0

    for label, difference in (("end", end), ("mid", mid)):
        difference = np.asarray(difference, dtype=float)
        fit, off_line, not_rising, off_scale = judge_reading(difference, full_scale)
        max_line_error = max(max_line_error, float(np.max(np.abs(fit.inl))))
        for code in off_line:
            reasons.setdefault(code, []).append(
                f"{label} {abs(fit.inl[code]):.2f} LSB off line")
        for code in not_rising:
            reasons.setdefault(code, []).append(f"{label} not rising")
        for code in off_scale:
            nominal = full_scale if code else -full_scale
            reasons.setdefault(code, []).append(
                f"{label} {difference[code] * 1e6:.3f} uA against {nominal * 1e6:.3f} uA")

    end = np.asarray(end, dtype=float)
    full_scale_error = max(abs(end[-1] / full_scale - 1), abs(-end[0] / full_scale - 1))
    return Ramp(dict(sorted(reasons.items())), float(end[-1]), float(end[0]),
                float(full_scale_error), max_line_error)


def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise LinearityError("--png needs matplotlib, which is not installed") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def write_plot(pyplot, path, difference, fit):
    codes = np.arange(CODES)
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 5))
    top.plot(codes, np.asarray(difference) * 1e6)
    top.set_ylabel("I+ - I- (uA)")
    top.grid(True)
    bottom.plot(codes, fit.inl)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.grid(True)
    figure.tight_layout()
    try:
        figure.savefig(path, dpi=100)
    except OSError as error:
        raise LinearityError(f"{path}: cannot be written ({error.strerror})") from None
    finally:
        pyplot.close(figure)


def _figure(value):
    if isinstance(value, int):
        return str(value)
    return format(value, ".6g")


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {_figure(value)}")


def run_inl(arguments):
    pyplot = _pyplot() if arguments.png else None
    table, fit = measure(arguments.file)
    if pyplot is not None:
        write_plot(pyplot, arguments.png, table.difference, fit)

    inl, inl_code = fit.worst_inl()
    dnl, dnl_code = fit.worst_dnl()
    print_figures([
        ("inl_lsb", inl),
        ("dnl_lsb", dnl),
        ("lsb_ua", fit.lsb * 1e6),
        ("full_scale_ua", float(table.difference[-1]) * 1e6),
        ("inl_code", inl_code),
        ("dnl_code", dnl_code),
    ])


def run_ramp(arguments):
    end = read_table(arguments.end_file)
    mid = read_table(arguments.mid_file)
    # fit each reading alone first, so that a flat or falling one is named by its file
    _fit(end)
    _fit(mid)
    ramp = judge_ramp(end.difference, mid.difference, arguments.range)

    print_figures([
        ("wrong_codes", len(ramp.wrong)),
        ("full_scale_ua", ramp.full_scale * 1e6),
        ("zero_scale_ua", ramp.zero_scale * 1e6),
        ("full_scale_error_pct", ramp.full_scale_error * 100),
        ("max_line_error_lsb", ramp.max_line_error),
    ])

    if ramp.wrong:
        print(f"wrong codes ({len(ramp.wrong)}):", file=sys.stderr)
        listed = list(ramp.wrong.items())
        for code, reasons in listed[:LISTED_CODES]:
            print(f"  {code}: {'; '.join(reasons)}", file=sys.stderr)
        if len(listed) > LISTED_CODES:
            print(f"  and {len(listed) - LISTED_CODES} more", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="linearity",
        description="Endpoint-fit INL and DNL of I+ - I-, and the ramp judgement.")
    commands = parser.add_subparsers(dest="command", required=True)

    inl = commands.add_parser("inl", help="max |INL| and |DNL| of one code table")
    inl.add_argument("file")
    inl.add_argument("--png", metavar="FILE", help="plot D and INL against code")
    inl.set_defaults(run=run_inl)

    ramp = commands.add_parser("ramp", help="count wrong codes of a ramp read twice")
    ramp.add_argument("--range", type=range_name, required=True,
                      help="high or low, or the deck parameter range_high (1 or 0)")
    ramp.add_argument("end_file", metavar="END_FILE")
    ramp.add_argument("mid_file", metavar="MID_FILE")
    ramp.set_defaults(run=run_ramp)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
