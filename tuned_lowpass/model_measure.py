"""Measurements for the calibration model's block runs"""

import math

from tuned_lowpass.measure import MeasureError

# largest ratio of successive steps taken as one settling exponential
SETTLING_RATIO_MAX = 0.7


def settled_value(early, middle, late, tolerance):
    """Final value of a first-order settling from three averages at equally spaced times.

    The last step is extended as a geometric series. Alternating steps, a damped overshoot seen
    across its peak, extend the same way. A last step within TOLERANCE is taken as settled, so
    noise on a settled signal does not have to look exponential.
    """
    values = [early, middle, late, tolerance]
    if any(value is None for value in values):
        raise MeasureError("missing input")
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("input is NaN or infinite")
    early, middle, late, tolerance = values
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")

    first = middle - early
    last = late - middle
    if abs(last) <= tolerance:
        return late
    ratio = last / first if first != 0 else math.inf
    if ratio == 0 or abs(ratio) >= SETTLING_RATIO_MAX:
        raise MeasureError(f"steps {first:.3e} then {last:.3e} are not one settling exponential")
    return late + last * ratio / (1.0 - ratio)


def tracking_pct(resistance, clock_hz, capacitance):
    """Replica RESISTANCE against the switched capacitor's 1/(f C), in percent, signed."""
    values = [resistance, clock_hz, capacitance]
    if any(value is None for value in values):
        raise MeasureError("missing input")
    if not all(math.isfinite(float(value)) and float(value) > 0 for value in values):
        raise MeasureError(f"resistance, clock and capacitance must be positive: {values}")
    return 100.0 * (resistance * clock_hz * capacitance - 1.0)
