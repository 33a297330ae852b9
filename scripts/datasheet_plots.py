#!/usr/bin/env python3
"""Datasheet plots from sign-off run folders"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from calibration import COLUMNS  # noqa: E402

from tuned_lowpass import measure, spice  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TARGET_HZ = 200e3
THD_TONE_HZ = 10e3
THD_SETTLE_S = 1 / THD_TONE_HZ
DPI = 90
SIZE = (6.4, 3.6)


def commit():
    """Short hash of HEAD, marked when the tree has local changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "rtl", "layout"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return (head or "no commit") + (" with local changes" if dirty else "")


def printed(folder, name):
    """Last value printed as NAME in a run folder's command log."""
    return spice.measured((folder / "command.log").read_text(), name)


def save(figure, path, source):
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def response(runs, out, source):
    """Calibrated response at each corner against the ideal Butterworth."""
    figure, axis = plt.subplots(figsize=SIZE)
    freq = np.logspace(3, 7, 400)
    axis.semilogx(freq, -10 * np.log10(1 + (freq / TARGET_HZ) ** 4), "k--", lw=1, label="Butterworth, 200 kHz")
    for corner in CORNERS:
        folder = runs / corner
        table = spice.read_table(folder / "response.txt", ["freq", "magnitude"])
        gain = 20 * np.log10(table["magnitude"] / table["magnitude"][0])
        f3db = measure.f3db_hz(table["freq"], table["magnitude"])
        code = int(printed(folder, "code"))
        axis.semilogx(table["freq"], gain, lw=1.2, label=f"{corner}: code {code}, {f3db / 1e3:.1f} kHz")
    axis.set_xlim(1e3, 1e7)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain against DC (dB)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "response_corners.png", source)


def trajectory(folder, out, source):
    """Trim code, vc and cal_done through the power-up search at one corner."""
    table = spice.read_table(folder / "calibration.txt", COLUMNS)
    supply = float(np.max(table["rst_n"]))
    time = table["time"] * 1e6
    code = sum((table[f"trim{index}"] > 0.5 * supply).astype(int) << index for index in range(5))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.3))
    top.step(time, code, where="post", lw=1.2, label="trim")
    top.plot(time, 31 * (table["cal_done"] > 0.5 * supply), lw=0.8, color="0.5", label="cal_done (31 = high)")
    top.set_ylabel("code")
    top.set_ylim(-1, 33)
    top.legend(fontsize=8, loc="lower right")
    top.grid(True, lw=0.3)
    bottom.plot(time, table["vc"], lw=0.8)
    bottom.set_ylabel("vc (V)")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(np.percentile(table["vc"][time > 20], 0.5) - 0.02, np.percentile(table["vc"][time > 20], 99.5) + 0.02)
    bottom.grid(True, lw=0.3)
    save(figure, out / "calibration_trajectory.png", source)


def spectrum(folder, out, source):
    """Output spectrum of the THD run, whole periods after the settling one."""
    table = spice.read_table(folder / "thd_output.txt", ["time", "output"])
    keep = table["time"] >= THD_SETTLE_S - 1e-12
    time, output = table["time"][keep], table["output"][keep]
    points = 4096
    grid = np.linspace(time[0], time[-1], points, endpoint=False)
    values = np.interp(grid, time, output)
    bins = np.abs(np.fft.rfft(values)) / points * 2
    freq = np.fft.rfftfreq(points, grid[1] - grid[0])
    level = 20 * np.log10(np.maximum(bins, 1e-12) / np.max(bins))
    thd = printed(folder, "thd_db")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.vlines(freq / 1e3, -140, level, lw=1.5)
    axis.set_xlim(0, 100)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("against the fundamental (dB)")
    axis.set_title(f"800 mVpp differential at 10 kHz, THD {thd:.1f} dB", fontsize=9)
    axis.grid(True, lw=0.3)
    save(figure, out / "thd_spectrum.png", source)


def noise(folder, out, source):
    """Output noise density of the core at its calibrated vc."""
    table = spice.read_table(folder / "noise_density.txt", ["freq", "density"])
    total = printed(folder, "vn_uvrms")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(table["freq"], table["density"] * 1e9, lw=1)
    axis.axvspan(1e3, 200e3, color="0.9", zorder=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential output noise (nV/rtHz)")
    axis.set_title(f"{total:.1f} uVrms from 1 to 200 kHz (shaded)", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    save(figure, out / "noise_density.png", source)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--calibration", type=Path, default=ROOT / "build/signoff/tuned_lowpass/spec/calibration",
                        help="folder with one calibration run folder a corner")
    parser.add_argument("--thd", type=Path, default=ROOT / "build/signoff/lpf_core/spec/thd/tt")
    parser.add_argument("--noise", type=Path, default=ROOT / "build/signoff/tuned_lowpass/spec/noise/slow_temp_85")
    parser.add_argument("--run", default="signoff run", help="the command that made the folders, for the captions")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    tag = f"{args.run}, commit {commit()}"
    print(f"plotting from {args.calibration}, {args.thd} and {args.noise}", flush=True)
    response(args.calibration, args.out, f"schematic runs, extraction of lpf_core: {tag}, calibration bench")
    trajectory(args.calibration / "tt", args.out, f"schematic runs, extraction of lpf_core: {tag}, calibration bench at tt")
    spectrum(args.thd, args.out, f"extraction of lpf_core: {tag}, thd bench at tt")
    noise(args.noise, args.out, f"schematic runs, extraction of lpf_core: {tag}, noise bench at slow, 85 C")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        sys.exit(1)
