#!/usr/bin/env python3
"""Plots of the datasheet, from the folders of finished signoff runs.

python3 tools/datasheet_plots.py --runs build/signoff/odisyn/spec --mismatch build/mismatch/spec/linearity --out doc
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "sizing"))
import kit  # noqa: E402
import linearity  # noqa: E402

SIZE = (6.4, 3.2)
DPI = 80
RANGE_FOLDER = re.compile(r"range_high_(\d)")


class PlotError(RuntimeError):
    pass


def worst_sample(folders):
    """The run folder whose linearity.txt has the largest max |INL|, with that figure."""
    worst = None
    for folder in folders:
        _, fit = linearity.measure(Path(folder) / "linearity.txt")
        figure = fit.worst_inl()[0]
        if worst is None or figure > worst[1]:
            worst = (Path(folder), figure)
    if worst is None:
        raise PlotError("no linearity runs to choose from")
    return worst


def range_folders(mismatch, range_high):
    folders = [folder for folder in sorted(Path(mismatch).iterdir())
               if folder.is_dir() and (match := RANGE_FOLDER.search(folder.name))
               and int(match.group(1)) == range_high]
    if not folders:
        raise PlotError(f"{mismatch}: no runs at range_high={range_high}")
    return folders


def read_wrdata(path, columns):
    """Time and each vector of an ngspice wrdata file."""
    try:
        rows = np.array(kit.read_wrdata(Path(path).read_text(), columns))
    except (OSError, ValueError, RuntimeError) as error:
        raise PlotError(f"{path}: {error}") from None
    if rows.shape[0] < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return rows[:, 0], [rows[:, index + 1] for index in range(columns)]


def run_folder(runs, bench, corner, range_high):
    """A bench's run folder, named by signoff with or without the range."""
    base = Path(runs) / bench
    names = [f"{corner}_range_high_{range_high}", f"{corner}_range_high_{range_high}.0", corner]
    for name in names:
        if (base / name).is_dir():
            return base / name
    raise PlotError(f"no run folder {base}/{names[0]}")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(plt, figure, axes, path):
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_linearity(plt, samples, path):
    figure, axes = plt.subplots(2, 2, figsize=(SIZE[0], 4.4), sharex=True)
    for column, (name, folder) in enumerate(samples):
        _, fit = linearity.measure(folder / "linearity.txt")
        axes[0][column].plot(np.arange(linearity.CODES), fit.inl, linewidth=0.8)
        axes[0][column].set_title(f"{name}, {folder.name}", fontsize=7)
        axes[1][column].plot(np.arange(1, linearity.CODES), fit.dnl, linewidth=0.8)
        axes[1][column].set_xlabel("code")
    axes[0][0].set_ylabel("INL (LSB)")
    axes[1][0].set_ylabel("DNL (LSB)")
    finish(plt, figure, axes.flat, path)


def plot_settle(plt, folder, path):
    time, (difference, clock) = read_wrdata(folder / "settle_step.txt", 2)
    window = (time > 115e-9) & (time < 140e-9)
    final = difference[np.searchsorted(time, 319e-9)]
    lsb = 2 * final / 510
    figure, (full, close) = plt.subplots(1, 2, figsize=SIZE)
    full.plot(time[window] * 1e9, difference[window] * 1e6, linewidth=0.8, label="I+ - I-")
    full.plot(time[window] * 1e9, clock[window] / clock.max() * final * 1e6, linewidth=0.6,
              linestyle=":", label="CLK")
    full.set_ylabel("I+ - I- (uA)")
    full.legend(fontsize=7)
    close.plot(time[window] * 1e9, (difference[window] - final) / lsb, linewidth=0.8)
    close.axhspan(-0.5, 0.5, alpha=0.2)
    close.set_ylim(-5, 5)
    close.set_ylabel("error (LSB)")
    for axis in (full, close):
        axis.set_xlabel("time (ns)")
    finish(plt, figure, (full, close), path)


def plot_range(plt, folder, path):
    time, (difference, bias) = read_wrdata(folder / "rangestep.txt", 2)
    figure, (current, gate) = plt.subplots(2, 1, figsize=(SIZE[0], 4.0), sharex=True)
    current.plot(time * 1e6, difference * 1e6, linewidth=0.8)
    current.set_ylabel("I+ - I- (uA)")
    gate.plot(time * 1e6, bias, linewidth=0.8)
    gate.set_ylabel("VBP (V)")
    gate.set_xlabel("time (us)")
    finish(plt, figure, (current, gate), path)


def plot_yield(plt, folder, path):
    try:
        worst = np.loadtxt(folder / "model_yield.txt", ndmin=1)
    except (OSError, ValueError) as error:
        raise PlotError(f"{folder}: {error}") from None
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(worst, bins=40)
    axis.axvline(0.5, color="black", linewidth=0.8)
    axis.set_xlabel("max |INL| (LSB)")
    axis.set_ylabel("model arrays")
    finish(plt, figure, (axis,), path)


def plot_dem(plt, folder, path):
    """The transistors' INL against that of the model's 15-update average with DEM, and the ripple."""
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    _, plain = linearity.measure(folder / "linearity.txt")
    try:
        readings = np.loadtxt(folder / "model_readings.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{folder}: {error}") from None
    updates = 15
    if readings.shape != (linearity.CODES * updates, 6) or np.any(readings[:, 3] != 1):
        raise PlotError(f"{folder}/model_readings.txt: not every code held for {updates} updates with DEM")
    levels = (readings[:, 4] - readings[:, 5]).reshape(linearity.CODES, updates)
    averaged = linearity.endpoint_fit(levels.mean(axis=1))
    lsb = (levels[-1].mean() - levels[0].mean()) / (2 * (linearity.CODES - 1))
    ripple = np.ptp(levels, axis=1) / lsb
    figure, (inl, spread) = plt.subplots(2, 1, figsize=(SIZE[0], 4.0), sharex=True)
    codes = np.arange(linearity.CODES)
    inl.plot(codes, plain.inl, linewidth=0.8, label="DEM at 0, transistors")
    inl.plot(codes, averaged.inl, linewidth=0.8, label="DEM at 1, 15-update average, model")
    inl.set_ylabel("INL (LSB)")
    inl.set_title(folder.name, fontsize=7)
    inl.legend(fontsize=7)
    spread.plot(codes, ripple, linewidth=0.8)
    spread.set_ylabel("ripple, p-p (LSB)")
    spread.set_xlabel("code")
    finish(plt, figure, (inl, spread), path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, required=True, help="spec folder of a signoff run")
    parser.add_argument("--mismatch", type=Path, required=True, help="linearity runs over mismatch")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    try:
        samples = [("low range", worst_sample(range_folders(args.mismatch, 0))[0]),
                   ("high range", worst_sample(range_folders(args.mismatch, 1))[0])]
        plt = pyplot()
        plot_linearity(plt, samples, args.out / "datasheet_linearity.png")
        plot_settle(plt, run_folder(args.runs, "settle", "ss_1v14_0c", 1), args.out / "datasheet_settle.png")
        plot_range(plt, run_folder(args.runs, "rangestep", "ss_1v14_0c", 1), args.out / "datasheet_range.png")
        plot_yield(plt, run_folder(args.runs, "modelyield", "tt_1v20_27c", 1), args.out / "datasheet_yield.png")
        plot_dem(plt, args.runs / "model" / "ss_1v14_0c_range_high_0_sample_1", args.out / "datasheet_dem.png")
    except (PlotError, linearity.LinearityError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    for name, folder in samples:
        print(f"{name}: {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
