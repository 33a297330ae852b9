"""Measurements for the calibration model's block runs"""

import math
import re

from tuned_lowpass.measure import MeasureError
from tuned_lowpass.model import STAIRCASE_FUNDAMENTAL

# largest ratio of successive steps taken as one settling exponential
SETTLING_RATIO_MAX = 0.7

WINDOW = re.compile(r"^phase (\S+) window (\S+): vc (\S+) across (\S+) replica (\S+)\s*$", re.MULTILINE)
WINDOWS_A_PHASE = 3

# names that the tone run prints
TONE_NAMES = ("tap_max_out", "tap_max_tap", "tap_min_out", "tap_min_tap", "max_out_v", "max_tap_v", "min_out_v",
              "min_tap_v", "out_pp", "tap_pp", "dac_pp", "dac_cm", "dacp_fundamental_pp", "outp_fundamental_pp")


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


def _finite(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"'{text}' is not finite")
    return value


def master_windows(log, phases):
    """Averages (vc, across, replica) echoed by the master deck, three for each of PHASES in order."""
    found = [tuple(_finite(text) for text in match.groups()) for match in WINDOW.finditer(log or "")]
    if len(found) != phases * WINDOWS_A_PHASE:
        raise MeasureError(f"{len(found)} master averages in the log, {phases * WINDOWS_A_PHASE} expected")
    result = []
    for phase in range(phases):
        rows = found[phase * WINDOWS_A_PHASE:(phase + 1) * WINDOWS_A_PHASE]
        if [(row[0], row[1]) for row in rows] != [(phase, window) for window in range(WINDOWS_A_PHASE)]:
            raise MeasureError(f"master averages of phase {phase} out of order")
        result.append([row[2:] for row in rows])
    return result


def ratio_error(value, reference):
    """VALUE over REFERENCE less one, both positive."""
    for number in (value, reference):
        if number is None or not math.isfinite(float(number)) or float(number) <= 0:
            raise MeasureError(f"{number} is not a positive number")
    return float(value) / float(reference) - 1.0


def tone_terms(values, gain):
    """Terms of the tone run from its measured VALUES (volts), each relative unless named in volts.

    detection: the hold nodes' difference at the latch, less the one stored over the tap window,
        referred through the detectors' GAIN, against the true difference of the output's and
        the tap's peak-to-peak, over the tap's
    balance: output over tap peak-to-peak less one, the true difference that detection rests on
    tap_ratio: tap over dacp peak-to-peak
    staircase: dacp's fundamental over its peak-to-peak, and outp's peak-to-peak over its
        fundamental, against a clean staircase
    """
    if gain is None or not math.isfinite(float(gain)) or not 0 < float(gain) <= 2:
        raise MeasureError(f"detector gain {gain} is not between 0 and 2")
    missing = [name for name in TONE_NAMES if values.get(name) is None]
    if missing:
        raise MeasureError("tone run lacks " + ", ".join(missing))
    value = {name: _finite(values[name]) for name in TONE_NAMES}
    for name in ("out_pp", "tap_pp", "dac_pp", "dacp_fundamental_pp", "outp_fundamental_pp"):
        if value[name] <= 0:
            raise MeasureError(f"{name} is {value[name]}, not positive")

    stored = (value["tap_max_out"] - value["tap_max_tap"]) - (value["tap_min_out"] - value["tap_min_tap"])
    read = (value["max_out_v"] - value["max_tap_v"]) - (value["min_out_v"] - value["min_tap_v"])
    true = value["out_pp"] - value["tap_pp"]
    shape = (value["dacp_fundamental_pp"] / value["dac_pp"]) * (value["out_pp"] / value["outp_fundamental_pp"])
    return {
        "stored_v": stored,
        "read_v": read,
        "true_v": true,
        "detection": ((read - stored) / float(gain) - true) / value["tap_pp"],
        "balance": value["out_pp"] / value["tap_pp"] - 1.0,
        "compared_pp": value["tap_pp"],
        "tap_ratio": value["tap_pp"] / value["dac_pp"],
        "staircase": shape / STAIRCASE_FUNDAMENTAL - 1.0,
        "dac_cm": value["dac_cm"],
    }
