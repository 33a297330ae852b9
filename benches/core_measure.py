"""Tone measurements for the core benches"""

import numpy as np


class ToneError(ValueError):
    pass


def _clean(time, signal):
    if time is None or signal is None:
        raise ToneError("missing input")
    time = np.asarray(time, dtype=float).ravel()
    signal = np.asarray(signal, dtype=float).ravel()
    if len(time) != len(signal):
        raise ToneError("time and signal differ in length")
    if len(time) < 16:
        raise ToneError(f"{len(time)} points, at least 16 needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ToneError("input holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ToneError("time is not strictly ascending")
    return time, signal


def tone_phasor(time, signal, freq_hz, periods):
    """Complex amplitude of the tone at FREQ_HZ over the last PERIODS whole periods of the record."""
    time, signal = _clean(time, signal)
    if not freq_hz > 0 or periods < 1:
        raise ToneError("frequency and period count must be positive")
    span = periods / freq_hz
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise ToneError(f"record shorter than {periods} periods")

    # resample whole periods from the end, 512 points a period
    points = 512 * periods
    grid = time[-1] - span + np.arange(points) * (span / points)
    samples = np.interp(grid, time, signal)
    return complex(2.0 / points * np.sum(samples * np.exp(-2j * np.pi * freq_hz * grid)))


def tone_amplitude(time, signal, freq_hz, periods):
    """Peak amplitude of the tone at FREQ_HZ over the last PERIODS whole periods."""
    return abs(tone_phasor(time, signal, freq_hz, periods))


def gain_change_pct(large_gain, small_gain):
    """Gain at the large amplitude against the small-signal gain, in percent (negative compresses)."""
    for value in (large_gain, small_gain):
        if value is None or not np.isfinite(value) or value <= 0:
            raise ToneError(f"gain {value} is not a positive number")
    return 100.0 * (large_gain / small_gain - 1.0)
