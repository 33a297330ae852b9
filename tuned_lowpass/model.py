"""Calibration model: bank, binary search and the errors that bias it"""

from dataclasses import dataclass

TARGET_HZ = 200e3
CODE_START = 16
BITS = 5

# Bank: C_X(code) / C_X(16) = 0.92 + 0.005 code
BANK_FLOOR = 0.92
BANK_STEP = 0.005

# Compared peak-to-peak: 0.7071 x 0.9936 x 0.3 V
COMPARED_PP_V = 0.211

# Tap of the load string: 0.7071 x 0.9936, the staircase's fundamental against its top
TAP_RATIO = 0.7025


def bank_ratio(code):
    """C_X at CODE relative to code 16."""
    if not 0 <= code < (1 << BITS):
        raise ValueError(f"code {code} outside the bank")
    return BANK_FLOOR + BANK_STEP * code


@dataclass
class Errors:
    """Relative errors, positive when the quantity reads high.

    comparison: error of the compared amplitude ratio, output against tap (comparator and
        detector offsets over the compared peak-to-peak, tap ratio)
    tone: output tone's amplitude against the small-signal response at 200 kHz (slave DC gain
        in the DAC path, compression of the triode branches, staircase residue)
    hand_over: change of the slave's corner between calibration and use (input switch,
        common mode)
    """

    comparison: float = 0.0
    tone: float = 0.0
    hand_over: float = 0.0


def corner_hz(raw_hz, code):
    """Slave's -3 dB frequency at CODE; f-3dB is proportional to C_X."""
    return raw_hz * bank_ratio(code) / bank_ratio(CODE_START)


def decision(raw_hz, code, errors):
    """Comparator result for a trial: True when the output reads above the tap."""
    # |H| has slope -1 at the corner, so an amplitude error e reads as a frequency error e
    return corner_hz(raw_hz, code) * (1.0 + errors.comparison + errors.tone) > TARGET_HZ


def search(raw_hz, errors):
    """Binary search from the MSB; returns the trial codes and the final code."""
    code = 0
    trials = []
    for bit in reversed(range(BITS)):
        code |= 1 << bit
        trials.append(code)
        if decision(raw_hz, code, errors):
            code &= ~(1 << bit)
    return trials, code


def calibrated_hz(raw_hz, errors):
    """-3 dB frequency in use after the search."""
    _, code = search(raw_hz, errors)
    return corner_hz(raw_hz, code) * (1.0 + errors.hand_over)


def comparison_error(offset_v, detector_error_v=0.0, tap_ratio_error=0.0):
    """Relative error of the compared amplitude from input-referred offsets and the tap ratio."""
    return (offset_v + detector_error_v) / COMPARED_PP_V + tap_ratio_error


def tap_error(ratio):
    """Compared amplitude's error from a tap RATIO off its design value; a high tap reads the output low."""
    if not ratio > 0:
        raise ValueError(f"tap ratio {ratio} is not positive")
    return TAP_RATIO / ratio - 1.0
