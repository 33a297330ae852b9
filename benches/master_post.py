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
STEP_31_S = 36e-6
STEP_16_S = 58e-6
END_S = 80e-6
SETTLED_SLOPE = 1e2
TONE_HZ = 200e3
TONE_START_S = 63e-6
WINDOW_PERIODS = 12
TONE_PERIODS = 16
RAMP_SLOPE = 0.5e6
SETTLE_SPAN_S = 3e-6
SETTLE_PCT = 0.15
COLUMNS = ["time", "vc", "vddh", "vcraw", "va", "sum", "chain1", "chain2",
           "source_sat", "driver_sat", "base_current", "unit_current", "int_current", "sum_current"]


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


def cycle_average(time, signal, start, stop, step=PERIOD_S / 320):
    """Centred moving average over one clock period on a uniform grid from START to STOP."""
    grid = np.arange(start, stop, step)
    uniform = np.interp(grid, time, signal)
    width = int(round(PERIOD_S / step))
    if len(grid) < 4 * width:
        raise MeasureError("too short a record for a cycle average")
    kernel = np.ones(width) / width
    smooth = np.convolve(uniform, kernel, mode="valid")
    return grid[:len(smooth)] + 0.5 * (width - 1) * step, smooth


def tail(grid, smooth, start, end):
    """Final value and time constant of an exponential tail, from its slope at two times.

    Returns the last cycle mean and None when the record has stopped moving."""
    inside = (grid > start) & (grid <= end)
    time, level = grid[inside], smooth[inside]
    span = min(1e-6, 0.2 * (time[-1] - time[0]))
    late = time[-1] - span
    early = time[0] + 0.5 * (time[-1] - time[0])
    slope_late = (level[-1] - np.interp(late, time, level)) / span
    slope_early = (np.interp(early + span, time, level) - np.interp(early, time, level)) / span
    if abs(slope_late) < SETTLED_SLOPE:
        return float(level[-1]), None
    if slope_late * slope_early <= 0 or abs(slope_early) < 1.1 * abs(slope_late):
        raise MeasureError(f"vcraw is not settling before {end * 1e6:.1f} us")
    tau = (late - early) / np.log(slope_early / slope_late)
    return float(level[-1] + tau * slope_late), float(tau)


def tone_amplitude(time, signal, frequency, start, stop):
    """Amplitude at FREQUENCY from START to STOP, fitted together with a settling tail.

    The tail is a quadratic and decaying exponentials of 0.5 to 4 us, so the end of the last
    trim step's settling is not read as the tone."""
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 100:
        raise MeasureError("too few points for the tone")
    time, signal = time[mask], signal[mask]

    # uniform grid, so the fit weighs every part of the window alike
    grid = np.linspace(time[0], time[-1], 4000)
    level = np.interp(grid, time, signal)
    offset = (grid - grid[0]) / (grid[-1] - grid[0])
    phase = 2 * np.pi * frequency * grid
    columns = [np.ones_like(grid), offset, offset ** 2]
    columns += [np.exp(-(grid - grid[0]) / tau) for tau in (0.5e-6, 1e-6, 2e-6, 4e-6)]
    columns += [np.cos(phase), np.sin(phase)]
    weights, *_ = np.linalg.lstsq(np.column_stack(columns), level, rcond=None)
    return float(np.hypot(weights[-2], weights[-1]))


def capacitance(record, column):
    """Capacitance of a ramp-driven copy from its mean current on the rising ramp."""
    mask = (record["time"] > 0.2e-6) & (record["time"] < 0.8e-6)
    if np.count_nonzero(mask) < 5:
        raise MeasureError("too few points on the capacitor ramp")
    value = -mean(record["time"][mask], record[column][mask]) / RAMP_SLOPE
    if not value > 0:
        raise MeasureError(f"{column} gives a capacitance of {value:.3e} F")
    return value


def tracking_pct(record, end, cx, cint, csum):
    """Resistance that the loop sets its replica to against 1/(f C_X), in percent, signed.

    The bank's mean current is the replica's plus what C_int still returns to the summing
    node, less what still charges the summing node's own capacitor while the references
    settle, so the figure holds before the slow tails have died out."""
    mask = window(record, end, 2 * TONE_PERIODS)
    time = record["time"][mask]
    across = mean(time, record["va"][mask] - record["sum"][mask])
    replica = abs(mean(time, record["chain1"][mask] + record["chain2"][mask]))
    if replica < 1e-9:
        raise MeasureError(f"no replica current before {end * 1e6:.2f} us")

    # currents still charging C_int and the summing node, from the means of the window's halves
    # Each half is one period of the vddh tone, so the tone drops out of both.
    middle = end - TONE_PERIODS * PERIOD_S
    first, second = time <= middle, time >= middle

    def slope(signal):
        signal = signal[mask]
        return (mean(time[second], signal[second]) - mean(time[first], signal[first])) / (
            TONE_PERIODS * PERIOD_S)

    integrator = cint * slope(record["vcraw"] - record["sum"])
    summing = csum * slope(record["sum"])
    bank = replica + integrator - summing

    target = 1.0 / (CLOCK_HZ * cx)
    settled = across / bank
    print(f"  replica {across / replica / 1e3:.3f} kOhm now, {settled / 1e3:.3f} kOhm settled, "
          f"against 1/(f C_X) {target / 1e3:.3f} kOhm; {across * 1e3:.2f} mV across, "
          f"C_int current {1e9 * integrator:+.2f} nA and summing node {1e9 * summing:+.2f} nA "
          f"of {1e6 * replica:.3f} uA", flush=True)
    return 100.0 * (settled / target - 1.0)


def figures(record):
    """All figures of the bench as a dict."""
    time = record["time"]
    if time[-1] < END_S * 0.999:
        raise MeasureError(f"record ends at {time[-1] * 1e6:.1f} us")
    starts = {0: 0.0, 31: STEP_31_S, 16: STEP_16_S}
    ends = {0: STEP_31_S, 31: STEP_16_S, 16: time[-1]}

    # bank and integrating capacitor at this corner
    base = capacitance(record, "base_current")
    unit = capacitance(record, "unit_current")
    cint = capacitance(record, "int_current")
    csum = capacitance(record, "sum_current")
    print(f"C_X {base * 1e12:.4f} pF at code 0, unit {unit * 1e15:.2f} fF, C_int {cint * 1e12:.3f} pF, "
          f"summing node {csum * 1e12:.2f} pF", flush=True)

    # tracking at each code, which must have stopped moving over the segment's last 3 us
    errors = []
    for code, end in ends.items():
        cx = base + code * unit
        earlier = tracking_pct(record, end - SETTLE_SPAN_S, cx, cint, csum)
        error = tracking_pct(record, end, cx, cint, csum)
        drift = error - earlier
        print(f"code {code}: tracking {error:+.3f} %, {drift:+.3f} % over the last "
              f"{SETTLE_SPAN_S * 1e6:.0f} us", flush=True)
        if abs(drift) > SETTLE_PCT:
            raise MeasureError(f"code {code} has not settled: tracking moved {drift:+.3f} % "
                               f"in the last {SETTLE_SPAN_S * 1e6:.0f} us, more than {SETTLE_PCT} %")
        errors.append(abs(error))

    # margin of vcraw to the rails with each output device's saturation voltage
    # A code whose tail has not died out is judged at its extrapolated final level.
    margins = []
    sawtooth = []
    for code, end in ends.items():
        mask = window(record, end)
        grid, smooth = cycle_average(time, record["vcraw"], max(end - 8e-6, starts[code]), end)
        final, _ = tail(grid, smooth, grid[0], grid[-1])
        still = final - smooth[-1]
        top = np.min(record["vddh"][mask] - record["vcraw"][mask] - record["source_sat"][mask]) - max(
            still, 0.0)
        bottom = np.min(record["vcraw"][mask] - record["driver_sat"][mask]) + min(still, 0.0)
        margins += [top, bottom]
        sawtooth.append(detrended_pp(time[mask], record["vcraw"][mask]))
        print(f"code {code}: vc {mean(time[mask], record['vc'][mask]):.4f} V, still to move "
              f"{1e3 * still:+.2f} mV, to vddh {top:.3f} V, to vss {bottom:.3f} V", flush=True)

    # ripple after the filter at code 16
    mask = window(record, ends[16], periods=4)
    ripple = detrended_pp(time[mask], record["vc"][mask])

    # vddh tone on vc at code 16, clocked
    periods = np.floor((time[-1] - TONE_START_S) * TONE_HZ + 1e-6)
    if periods < 2:
        raise MeasureError("fewer than two tone periods at code 16")
    stop = TONE_START_S + periods / TONE_HZ
    rail_tone = tone_amplitude(time, record["vddh"], TONE_HZ, TONE_START_S, stop)
    vc_tone = tone_amplitude(time, record["vc"], TONE_HZ, TONE_START_S, stop)
    if rail_tone < 1e-3:
        raise MeasureError(f"vddh tone of {rail_tone * 1e3:.3f} mV is missing")
    print(f"tone at {TONE_HZ / 1e3:.0f} kHz: {rail_tone * 1e3:.2f} mV on vddh, "
          f"{vc_tone * 1e6:.2f} uV on vc", flush=True)

    # overshoot after each trim step, on the cycle-averaged vc that the slave sees
    # vcraw is printed beside it: its slow tail from the references does not reach vc.
    overshoots = []
    for start, end in ((STEP_31_S, STEP_16_S), (STEP_16_S, time[-1])):
        grid, smooth = cycle_average(time, record["vc"], start - 2e-6, end)
        overshoots.append(overshoot_pct(grid, smooth, start))
        grid, smooth = cycle_average(time, record["vcraw"], start - 2e-6, end)
        print(f"step at {start * 1e6:.0f} us: overshoot {overshoots[-1]:.3f} % on vc, "
              f"{overshoot_pct(grid, smooth, start):.3f} % on vcraw", flush=True)

    # loop time constant from the step to code 31, on the cycle-averaged vcraw
    # The longer of the 63 % time to the extrapolated level and the tail's own constant is taken.
    grid, smooth = cycle_average(time, record["vcraw"], STEP_31_S - 2e-6, STEP_16_S)
    before = smooth[grid <= STEP_31_S][-1]
    after, tail_tau = tail(grid, smooth, STEP_31_S + 2e-6, STEP_16_S)
    level = before + (1.0 - np.exp(-1.0)) * (after - before)
    tau = crossing_time(grid, smooth, level, rising=after > before, after=STEP_31_S) - STEP_31_S
    if tail_tau is not None:
        print(f"code 31: tail time constant {tail_tau * 1e6:.2f} us", flush=True)
        tau = max(tau, tail_tau)

    return {
        "tracking_pct": worst(errors, "max"),
        "vc_margin_v": worst(margins, "min"),
        "sawtooth_mv": 1e3 * worst(sawtooth, "max"),
        "ripple_mv": 1e3 * ripple,
        "rail_clocked_db": -20 * np.log10(max(vc_tone, 1e-12) / rail_tone),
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
