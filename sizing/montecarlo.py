#!/usr/bin/env python3
"""Monte Carlo of the 4+4 array with the chosen unit, through the project's INL extractor.

python3 sizing/montecarlo.py [--trials 2000] [--seed 1]
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "tools"))
import linearity  # noqa: E402
import unit  # noqa: E402

CELLS = [1, 2, 4, 8] + [16] * 15
CODES = 256


def cell_of_unit():
    return np.repeat(np.arange(len(CELLS)), CELLS)


def cell_on(code):
    """Which of the 19 cells steer to IOUTP at a code."""
    on = [(code >> bit) & 1 for bit in range(4)]
    on += [1 if code >> 4 >= k else 0 for k in range(1, 16)]
    return np.array(on, dtype=float)


def worst_inl(sigma, trials, generator):
    owner = cell_of_unit()
    steering = np.array([cell_on(code) for code in range(CODES)])
    worst = np.empty(trials)
    for trial in range(trials):
        units = 1 + sigma * generator.standard_normal(owner.size)
        cells = np.bincount(owner, weights=units, minlength=len(CELLS))
        plus = steering @ cells
        minus = cells.sum() - plus
        worst[trial] = np.max(np.abs(linearity.endpoint_fit(plus - minus).inl))
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trials", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--tables", type=Path, default=ROOT / "sizing" / "tables")
    args = parser.parse_args()

    chosen = unit.choose(unit.candidates(args.tables))
    if chosen is None:
        raise SystemExit("no unit meets the bound")
    generator = np.random.default_rng(args.seed)
    print(f"unit {chosen['w']}u/{chosen['l']}u, {args.trials} arrays, seed {args.seed}")
    print(f"{'case':<22} {'sigma %':>8} {'p50 LSB':>8} {'p99 LSB':>8} {'limit':>6} {'yield %':>8}")
    cases = [("tt low range", chosen["sigma_tt"], 0.75),
             ("ss low range", chosen["sigma_ss"], 0.75),
             ("tt high range", chosen["sigma_tt_high"], 0.5)]
    for name, sigma, limit in cases:
        worst = worst_inl(sigma, args.trials, generator)
        passing = 100 * np.mean(worst <= limit)
        print(f"{name:<22} {100 * sigma:8.3f} {np.percentile(worst, 50):8.3f} "
              f"{np.percentile(worst, 99):8.3f} {limit:6.2f} {passing:8.2f}")


if __name__ == "__main__":
    main()
