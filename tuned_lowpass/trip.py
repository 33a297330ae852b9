"""Comparator trip point from a bench's trials"""

import re
from dataclasses import dataclass

# Every trial runs the same tap window, so its stored difference must repeat.
STORED_SPREAD_V = 5e-6

TRIAL = re.compile(
    r"^trial (\d+): dpp (\S+), stored (\S+), compared (\S+), latch input (\S+), decision (\S+)\s*$",
    re.MULTILINE,
)


class TripError(RuntimeError):
    pass


@dataclass
class Trial:
    dpp: float
    stored: float
    compared: float
    latch_input: float
    high: bool


@dataclass
class Trip:
    low: float
    high: float
    stored: float

    @property
    def threshold(self):
        return (self.low + self.high) / 2

    @property
    def offset_bound(self):
        """Largest magnitude of the offset after storage that the bracket allows."""
        return max(abs(self.low - self.stored), abs(self.high - self.stored))


def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise TripError(f"'{text}' in the bench's log is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise TripError(f"'{text}' in the bench's log is not finite")
    return value


def trials_from_log(log):
    """Trials echoed by the bench, in order; fails when none are found or one is garbled."""
    trials = []
    for found in TRIAL.finditer(log):
        if int(found.group(1)) != len(trials):
            raise TripError(f"trial {found.group(1)} out of order")
        decision = _number(found.group(6))
        if decision not in (0.0, 1.0):
            raise TripError(f"decision '{found.group(6)}' is neither 0 nor 1")
        values = [_number(found.group(index)) for index in range(2, 6)]
        trials.append(Trial(*values, decision == 1.0))
    if not trials:
        raise TripError("no trials in the ngspice log")
    return trials


def trip_point(trials):
    """Bracket of the hold-node difference where the decision turns high.

    The bracket runs from the highest difference that read low to the lowest that read high.
    Fails without a trial on each side, when a low decision lies above a high one, or when the
    trials' stored differences disagree.
    """
    lows = [found.compared for found in trials if not found.high]
    highs = [found.compared for found in trials if found.high]
    if not lows or not highs:
        raise TripError("the decision never changed")
    low, high = max(lows), min(highs)
    if low >= high:
        raise TripError(f"decision low at {low * 1e3:+.4f} mV but high at {high * 1e3:+.4f} mV")
    stored = [found.stored for found in trials]
    if max(stored) - min(stored) > STORED_SPREAD_V:
        raise TripError(f"stored differences spread over {(max(stored) - min(stored)) * 1e3:.4f} mV")
    return Trip(low, high, sum(stored) / len(stored))


def _rising_line(xs, ys, what):
    """Least-squares line through (xs, ys); its slope and the means. WHAT names the pair in errors."""
    if len(xs) < 2:
        raise TripError(f"a line of {what} needs two trials")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise TripError(f"the trials share one value in the line of {what}")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    if slope <= 0:
        raise TripError(f"{what}: the second does not rise with the first")
    return slope, mean_x, mean_y


def latch_zero(trials):
    """Hold-node difference where a straight-line fit of the latch's input through the trials is zero."""
    slope, mean_x, mean_y = _rising_line([found.compared for found in trials],
                                         [found.latch_input for found in trials],
                                         "the hold-node difference against the latch's input")
    return mean_x - mean_y / slope


def detector_gain(trials):
    """Hold-node difference per volt of the output's peak-to-peak over the tap's, a straight line through the trials."""
    slope, _, _ = _rising_line([found.dpp for found in trials], [found.compared for found in trials],
                               "the peak-to-peak difference against the hold-node difference")
    return slope
