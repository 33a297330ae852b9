"""Calibration model: bank, binary search and the errors that bias it"""

import math
from dataclasses import dataclass

TARGET_HZ = 200e3
CODE_START = 16
BITS = 5

# Bank: C_X(code) / C_X(16) = 0.92 + 0.005 code
BANK_FLOOR = 0.92
BANK_STEP = 0.005

# codes at which the master's tracking is measured
TRACKING_CODES = (0, 16, 31)

# Fundamental of a 16-step sine staircase against its top, and the tap ratio that balances the
# comparison at -3 dB
STAIRCASE_FUNDAMENTAL = math.sin(math.pi / 16) / (math.pi / 16)
TAP_RATIO = STAIRCASE_FUNDAMENTAL / math.sqrt(2)


def bank_ratio(code):
    """C_X at CODE relative to code 16."""
    if not 0 <= code < (1 << BITS):
        raise ValueError(f"code {code} outside the bank")
    return BANK_FLOOR + BANK_STEP * code


@dataclass
class Tuning:
    """Master's tuning: C_X's base capacitor in units, and the replica's tracking error at codes 0, 16 and 31.

    The nominal bank has a base of 184 units and tracks exactly.
    """

    base_units: float = BANK_FLOOR / BANK_STEP
    tracking: tuple = (0.0, 0.0, 0.0)

    def __post_init__(self):
        if not (self.base_units > 0 and math.isfinite(self.base_units)):
            raise ValueError(f"base of {self.base_units} units")
        if len(self.tracking) != len(TRACKING_CODES) or not all(
                math.isfinite(value) and value > -1 for value in self.tracking):
            raise ValueError(f"tracking errors {self.tracking} are not three values above -1")

    @classmethod
    def from_corners(cls, base_units, tracking, corners):
        """Tuning whose ratios reproduce the slave's CORNERS at codes 0, 16 and 31.

        TRACKING is the replica's error at code 16; the errors at 0 and 31 are what the corners
        add to it beyond C_X's ratio.
        """
        if len(corners) != len(TRACKING_CODES) or not all(math.isfinite(value) and value > 0 for value in corners):
            raise ValueError(f"corners {corners} are not three positive values")
        middle = corners[TRACKING_CODES.index(CODE_START)]
        errors = tuple((1.0 + tracking) * (base_units + code) / (base_units + CODE_START) * middle / corner - 1.0
                       for code, corner in zip(TRACKING_CODES, corners))
        return cls(base_units, errors)

    def tracking_at(self, code):
        """Tracking error at CODE, interpolated linearly between the measured codes."""
        if not 0 <= code < (1 << BITS):
            raise ValueError(f"code {code} outside the bank")
        for (low, high), (below, above) in zip(zip(TRACKING_CODES, TRACKING_CODES[1:]),
                                               zip(self.tracking, self.tracking[1:])):
            if low <= code <= high:
                return below + (above - below) * (code - low) / (high - low)
        raise ValueError(f"code {code} outside the measured codes")

    def ratio(self, code):
        """Slave's corner at CODE over its corner at code 16.

        The corner follows 1/R of the replica, which is (1 + tracking) / (f C_X).
        """
        capacitance = (self.base_units + code) / (self.base_units + CODE_START)
        return capacitance * (1.0 + self.tracking_at(CODE_START)) / (1.0 + self.tracking_at(code))


NOMINAL = Tuning()


@dataclass
class Errors:
    """Relative errors, positive when the quantity reads high.

    comparison: error of the compared amplitude ratio, output against tap (comparator trip,
        detection after storage, tap ratio)
    tone: output tone's amplitude against the slave's normalised small-signal response at
        200 kHz (DC gain in the DAC path, compression, staircase shape)
    hand_over: change of the slave's corner from calibration (DAC path) to use (signal path)
    """

    comparison: float = 0.0
    tone: float = 0.0
    hand_over: float = 0.0


def corner_hz(raw_hz, code, tuning=NOMINAL):
    """Slave's -3 dB frequency at CODE from its corner RAW_HZ at code 16."""
    return raw_hz * tuning.ratio(code)


def decision(raw_hz, code, errors, tuning=NOMINAL):
    """Comparator result for a trial: True when the output reads above the tap."""
    # |H| has slope -1 at the corner, so an amplitude error e reads as a frequency error e
    return corner_hz(raw_hz, code, tuning) * (1.0 + errors.comparison + errors.tone) > TARGET_HZ


def search(raw_hz, errors, tuning=NOMINAL):
    """Binary search from the MSB; returns the trial codes and the final code."""
    code = 0
    trials = []
    for bit in reversed(range(BITS)):
        code |= 1 << bit
        trials.append(code)
        if decision(raw_hz, code, errors, tuning):
            code &= ~(1 << bit)
    return trials, code


def margins(raw_hz, errors, tuning=NOMINAL):
    """Each trial's code and how far its read corner lies above 200 kHz, relative; positive clears the bit."""
    trials, _ = search(raw_hz, errors, tuning)
    return [(code, corner_hz(raw_hz, code, tuning) * (1.0 + errors.comparison + errors.tone) / TARGET_HZ - 1.0)
            for code in trials]


def calibrated_hz(raw_hz, errors, tuning=NOMINAL):
    """-3 dB frequency in use after the search, from the corner RAW_HZ at code 16 during calibration."""
    _, code = search(raw_hz, errors, tuning)
    return corner_hz(raw_hz, code, tuning) * (1.0 + errors.hand_over)


def comparison_error(offset_v, compared_pp_v, detection=0.0, tap_ratio_error=0.0):
    """Relative error of the compared amplitude from an offset at the hold nodes, detection and tap ratio.

    OFFSET_V is referred to the compared peak-to-peak COMPARED_PP_V; DETECTION is already relative.
    """
    if not (compared_pp_v > 0 and math.isfinite(compared_pp_v)):
        raise ValueError(f"compared peak-to-peak {compared_pp_v} is not positive")
    return offset_v / compared_pp_v + detection + tap_ratio_error


def tap_error(ratio):
    """Compared amplitude's error from a tap RATIO off the balancing value; a high tap reads the output low."""
    if not ratio > 0:
        raise ValueError(f"tap ratio {ratio} is not positive")
    return TAP_RATIO / ratio - 1.0


def balance_error(ratio, corner_hz):
    """Tone error from the output over tap RATIO measured with the slave's corner at CORNER_HZ.

    |H| has slope -1 at the corner, so the ratio at 200 kHz is RATIO x 200 kHz / CORNER_HZ.
    """
    for value in (ratio, corner_hz):
        if not (value > 0 and math.isfinite(value)):
            raise ValueError(f"{value} is not a positive number")
    return ratio * TARGET_HZ / corner_hz - 1.0
