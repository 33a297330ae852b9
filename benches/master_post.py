#!/usr/bin/env python3
"""Master loop figures from the trim-step transient"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tuned_lowpass.measure import MeasureError, crossing_time, overshoot_pct, worst  # noqa: E402

STEP_31_S = 30e-6
STEP_16_S = 55e-6
END_S = 80e-6
WINDOW_S = 2e-6


def settled(time, signal, end):
    """Mean over the last WINDOW_S before END."""
    mask = (time > end - WINDOW_S) & (time <= end)
    if np.count_nonzero(mask) < 10:
        raise MeasureError(f"too few points before {end * 1e6:.0f} us")
    return float(np.trapezoid(signal[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "master_vc.txt"
    print(f"reading {path}", flush=True)
    if not path.exists():
        raise MeasureError(f"no data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected 4")
    # drop the repeated time points that ngspice writes at breakpoints
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    time, vc, vddh, smooth = data[keep, 0], data[keep, 1], data[keep, 2], data[keep, 3]
    if time[-1] < END_S * 0.999:
        raise MeasureError(f"record ends at {time[-1] * 1e6:.1f} us")

    # settled control voltage at each code
    code0 = settled(time, vc, STEP_31_S)
    code31 = settled(time, vc, STEP_16_S)
    code16 = settled(time, vc, time[-1])
    rail = float(np.mean(vddh[time > time[-1] - WINDOW_S]))
    margin = worst([rail - code0, rail - code31], "min")

    # overshoot after each trim step, on the smoothed probe
    overshoots = []
    for start, end in ((STEP_31_S, STEP_16_S), (STEP_16_S, time[-1])):
        mask = (time > start - WINDOW_S) & (time <= end)
        overshoots.append(overshoot_pct(time[mask], smooth[mask], start))

    # time constant of the step from code 0 to 31
    level = code0 + (1.0 - np.exp(-1.0)) * (code31 - code0)
    rising = code31 > code0
    tau = crossing_time(time, smooth, level, rising=rising, after=STEP_31_S) - STEP_31_S

    print(f"vc_code0_v = {code0:.5f}")
    print(f"vc_code31_v = {code31:.5f}")
    print(f"vc_code16_v = {code16:.5f}")
    print(f"vc_margin_v = {margin:.5f}")
    print(f"overshoot_pct = {worst(overshoots, 'max'):.4f}")
    print(f"tau_code31_us = {tau * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"master_post: {error}", file=sys.stderr)
        sys.exit(1)
