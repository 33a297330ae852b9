#!/usr/bin/env python3
"""Calibrated corner over many draws from the block spreads"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tuned_lowpass import model  # noqa: E402

# every draw of the model bench prints these
FIGURES = ("raw_khz", "master_tracking_pct", "master_tracking0_pct", "master_tracking31_pct", "base_units",
           "comparison_pct", "tone_pct", "hand_over_pct", "f3db_khz")
# block terms drawn independently, each from its spread over the bench's draws
TERMS = ("slave", "tracking", "tracking0", "tracking31", "base_units", "comparison", "tone", "hand_over")
LIMITS_KHZ = {"specification, 192 to 208 kHz": (192.0, 208.0), "stretch, 196 to 204 kHz": (196.0, 204.0)}
WORST_SHOWN = 5


class ResidualError(Exception):
    pass


def read_draw(path):
    """Figures of one model draw from its command log."""
    text = path.read_text()
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not found:
            raise ResidualError(f"{path}: no '{name} = ' line")
        try:
            figures[name] = float(found[-1])
        except ValueError as error:
            raise ResidualError(f"{path}: {name} is {found[-1]!r}") from error
        if not np.isfinite(figures[name]):
            raise ResidualError(f"{path}: {name} is {found[-1]}")
    return figures


def block_terms(draws):
    """Split each draw's raw corner into the master's share and the slave's own.

    The tracking at codes 0 and 31 is kept as its difference from code 16's, which the bank's
    own capacitors set, so that the master's share at code 16 is drawn once.
    """
    def column(name, scale=1.0):
        return np.array([draw[name] for draw in draws]) * scale

    raw = column("raw_khz", 1e3)
    tracking = column("master_tracking_pct", 1e-2)
    # a replica that sits high sets every branch high, so the corner falls by 1 / (1 + tracking)
    slave_hz = raw * (1 + tracking)
    nominal_hz = float(np.mean(slave_hz))
    return {
        "nominal_hz": nominal_hz,
        "slave": slave_hz / nominal_hz - 1,
        "tracking": tracking,
        "tracking0": column("master_tracking0_pct", 1e-2) - tracking,
        "tracking31": column("master_tracking31_pct", 1e-2) - tracking,
        "base_units": column("base_units"),
        "comparison": column("comparison_pct", 1e-2),
        "tone": column("tone_pct", 1e-2),
        "hand_over": column("hand_over_pct", 1e-2),
    }


def spreads(terms):
    """Mean and sigma of each block term."""
    result = {}
    for name in TERMS:
        values = terms[name]
        if len(values) < 3:
            raise ResidualError(f"{len(values)} draws are too few for a spread")
        result[name] = (float(np.mean(values)), float(np.std(values, ddof=1)))
    return result


def calibrated_khz(nominal_hz, slave, tracking, tracking0, tracking31, base_units, comparison, tone, hand_over):
    """The model's calibrated corner for one set of block terms, as the model bench computes it."""
    raw = nominal_hz * (1 + slave) / (1 + tracking)
    tuning = model.Tuning(base_units, (tracking + tracking0, tracking, tracking + tracking31))
    errors = model.Errors(comparison=comparison, tone=tone, hand_over=hand_over)
    # the search sees the slave through the DAC path, and the corner is used through the signal path
    return model.calibrated_hz(raw / (1 + hand_over), errors, tuning) / 1e3


def term_values(terms, index):
    return [terms[name][index] for name in TERMS]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff/tuned_lowpass.sim.model/spec/model",
                        help="folder of the model bench's draws (tt_sample_N)")
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=20261223)
    args = parser.parse_args()

    # block terms of the bench's own draws
    folders = sorted(args.runs.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise ResidualError(f"no tt_sample_N folders under {args.runs}")
    print(f"reading {len(folders)} model draws from {args.runs}", flush=True)
    draws = [read_draw(folder / "command.log") for folder in folders]
    terms = block_terms(draws)
    spread = spreads(terms)
    print(f"slave's corner at code 16 without the master's error: {terms['nominal_hz'] / 1e3:.3f} kHz")
    for name, (mean, sigma) in spread.items():
        if name == "base_units":
            print(f"  {name:11s} mean {mean:.3f} units, sigma {sigma:.3f} units")
        else:
            print(f"  {name:11s} mean {mean * 100:+.4f} %, sigma {sigma * 100:.4f} %")

    # replay the bench's draws, which must give their own printed corners
    for folder, draw, index in zip(folders, draws, range(len(draws))):
        replayed = calibrated_khz(terms["nominal_hz"], *term_values(terms, index))
        if abs(replayed - draw["f3db_khz"]) > 0.01:
            raise ResidualError(f"{folder.name}: replayed {replayed:.3f} kHz against the printed {draw['f3db_khz']:.3f}")
    print(f"the {len(draws)} draws replay to their printed corners within 0.01 kHz", flush=True)

    # independent normal draws of every block term
    generator = np.random.default_rng(args.seed)
    sampled = {name: generator.normal(mean, sigma, args.draws) for name, (mean, sigma) in spread.items()}
    corners = np.array([calibrated_khz(terms["nominal_hz"], *(sampled[name][index] for name in TERMS))
                        for index in range(args.draws)])
    print(f"{args.draws} draws, seed {args.seed}: mean {corners.mean():.3f} kHz, sigma {corners.std(ddof=1):.3f} kHz, "
          f"least {corners.min():.3f}, greatest {corners.max():.3f}")
    for label, (low, high) in LIMITS_KHZ.items():
        inside = np.count_nonzero((corners >= low) & (corners <= high))
        print(f"yield against the {label}: {inside} of {args.draws} ({100 * inside / args.draws:.2f} %)")

    # worst draws at both ends, and every miss of the specification
    order = np.argsort(corners)
    for label, picks in (("lowest", order[:WORST_SHOWN]), ("highest", order[::-1][:WORST_SHOWN])):
        print(f"{label} draws:")
        for index in picks:
            values = ", ".join(f"{name} {sampled[name][index] * 100:+.3f} %" for name in TERMS if name != "base_units")
            print(f"  draw {index}: {corners[index]:.3f} kHz ({values})")
    low, high = LIMITS_KHZ["specification, 192 to 208 kHz"]
    misses = [index for index in order if not low <= corners[index] <= high]
    print(f"misses of 192 to 208 kHz: {len(misses)}")
    for index in misses:
        print(f"  miss: draw {index}, {corners[index]:.3f} kHz")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResidualError, ValueError, OSError) as error:
        print(f"mc-residual failed: {error}", file=sys.stderr)
        sys.exit(1)
