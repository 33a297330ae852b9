#!/usr/bin/env python3
"""Master loop figures from the trim-step transient"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tuned_lowpass.measure import MeasureError, crossing_time, overshoot_pct, worst  # noqa: E402

CLOCK_HZ = 3.2e6
PERIOD_S = 1.0 / CLOCK_HZ
STEP_31_S = 30e-6
STEP_16_S = 55e-6
END_S = 80e-6
WINDOW_PERIODS = 12
RAMP_SLOPE = 0.5e6
COLUMNS = ["time", "vc", "vddh", "vcraw", "va", "sum", "chain1", "chain2",
           "source_sat", "driver_sat", "base_current", "unit_current"]


def load(path):
    """Columns of the bench's table, strictly ascending in time and finite, or fail."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable table ({error})") from error
    if data.shape[0] < 100 or data.shape[1] != len(COLUMNS):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"expected {len(COLUMNS)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite values in the record")

    # drop the repeated time points that ngspice writes at breakpoints
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def window(record, end, periods=WINDOW_PERIODS):
    """Mask of a whole number of clock periods ending at END."""
    time = record["time"]
    if end > time[-1] * (1 + 1e-9) or end - periods * PERIOD_S < time[0]:
        raise MeasureError(f"window ending at {end * 1e6:.2f} us lies outside the record")
    mask = (time >= end - periods * PERIOD_S) & (time <= end)
    if np.count_nonzero(mask) < 10 * periods:
        raise MeasureError(f"too few points before {end * 1e6:.2f} us")
    return mask


def mean(time, signal):
    """Time average by the trapezoid rule."""
    return float(np.trapezoid(signal, time) / (time[-1] - time[0]))


def detrended_pp(time, signal):
    """Peak-to-peak after removing a straight line fitted over the window."""
    slope, offset = np.polyfit(time - time[0], signal, 1)
    return float(np.ptp(signal - (offset + slope * (time - time[0]))))


def cycle_average(time, signal, start, stop, step=1e-9):
    """Centred moving average over one clock period on a uniform grid from START to STOP."""
    grid = np.arange(start, stop, step)
    uniform = np.interp(grid, time, signal)
    width = int(round(PERIOD_S / step))
    if len(grid) < 4 * width:
        raise MeasureError("too short a record for a cycle average")
    kernel = np.ones(width) / width
    smooth = np.convolve(uniform, kernel, mode="valid")
    return grid[:len(smooth)] + 0.5 * (width - 1) * step, smooth


def capacitance(record, column):
    """Capacitance of a ramp-driven copy from its mean current on the rising ramp."""
    mask = (record["time"] > 0.2e-6) & (record["time"] < 0.8e-6)
    if np.count_nonzero(mask) < 5:
        raise MeasureError("too few points on the capacitor ramp")
    value = -mean(record["time"][mask], record[column][mask]) / RAMP_SLOPE
    if not value > 0:
        raise MeasureError(f"{column} gives a capacitance of {value:.3e} F")
    return value


def tracking_pct(record, end, cx):
    """Replica resistance set by the loop against 1/(f C_X), in percent, signed."""
    mask = window(record, end)
    time = record["time"][mask]
    across = mean(time, record["va"][mask] - record["sum"][mask])
    current = mean(time, record["chain1"][mask] + record["chain2"][mask])
    if abs(current) < 1e-9:
        raise MeasureError(f"no replica current before {end * 1e6:.2f} us")

    # the replica current flows from va into the summing node
    resistance = across / abs(current)
    target = 1.0 / (CLOCK_HZ * cx)
    print(f"  replica {resistance / 1e3:.3f} kOhm against 1/(f C_X) {target / 1e3:.3f} kOhm, "
          f"{across * 1e3:.2f} mV across", flush=True)
    return 100.0 * (resistance / target - 1.0)


def figures(record):
    """All figures of the bench as a dict."""
    time = record["time"]
    if time[-1] < END_S * 0.999:
        raise MeasureError(f"record ends at {time[-1] * 1e6:.1f} us")
    ends = {0: STEP_31_S, 31: STEP_16_S, 16: time[-1]}

    # bank at this corner
    base = capacitance(record, "base_current")
    unit = capacitance(record, "unit_current")
    print(f"C_X {base * 1e12:.4f} pF at code 0, unit {unit * 1e15:.2f} fF", flush=True)

    # tracking at each code
    errors = []
    for code, end in ends.items():
        error = tracking_pct(record, end, base + code * unit)
        print(f"code {code}: tracking {error:+.3f} %", flush=True)
        errors.append(abs(error))

    # margin of vcraw to the rails with each output device's saturation voltage
    margins = []
    sawtooth = []
    for code, end in ends.items():
        mask = window(record, end)
        rail = mean(time[mask], record["vddh"][mask])
        top = rail - np.max(record["vcraw"][mask] + record["source_sat"][mask])
        bottom = np.min(record["vcraw"][mask] - record["driver_sat"][mask])
        margins += [top, bottom]
        sawtooth.append(detrended_pp(time[mask], record["vcraw"][mask]))
        print(f"code {code}: vc {mean(time[mask], record['vc'][mask]):.4f} V, "
              f"to vddh {top:.3f} V, to vss {bottom:.3f} V", flush=True)

    # ripple after the filter at code 16
    mask = window(record, ends[16], periods=4)
    ripple = detrended_pp(time[mask], record["vc"][mask])

    # overshoot after each trim step, on the cycle-averaged vc and vcraw
    overshoots = []
    for start, end in ((STEP_31_S, STEP_16_S), (STEP_16_S, time[-1])):
        for name in ("vc", "vcraw"):
            grid, smooth = cycle_average(time, record[name], start - 2e-6, end)
            overshoots.append(overshoot_pct(grid, smooth, start))

    # loop time constant from the step to code 31, on the cycle-averaged vcraw
    grid, smooth = cycle_average(time, record["vcraw"], STEP_31_S - 2e-6, STEP_16_S)
    before = smooth[grid <= STEP_31_S][-1]
    after = mean(grid[grid > STEP_16_S - WINDOW_PERIODS * PERIOD_S],
                 smooth[grid > STEP_16_S - WINDOW_PERIODS * PERIOD_S])
    level = before + (1.0 - np.exp(-1.0)) * (after - before)
    tau = crossing_time(grid, smooth, level, rising=after > before, after=STEP_31_S) - STEP_31_S

    return {
        "tracking_pct": worst(errors, "max"),
        "vc_margin_v": worst(margins, "min"),
        "sawtooth_mv": 1e3 * worst(sawtooth, "max"),
        "ripple_mv": 1e3 * ripple,
        "overshoot_pct": worst(overshoots, "max"),
        "tau_code31_us": 1e6 * tau,
    }


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "master_vc.txt"
    print(f"reading {path}", flush=True)
    results = figures(load(path))
    for name, value in results.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"master_post: {error}", file=sys.stderr)
        sys.exit(1)
