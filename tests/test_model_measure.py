"""Model measurements against known answers"""

import math

import pytest

from tuned_lowpass.measure import MeasureError
from tuned_lowpass import model_measure
from tuned_lowpass.model_measure import settled_value


def exponential(final, start, tau, time):
    return final + (start - final) * math.exp(-time / tau)


def test_rising_exponential_reaches_its_final_value():
    samples = [exponential(2.0, 0.5, 4.0, time) for time in (20.0, 25.0, 30.0)]
    assert settled_value(*samples, tolerance=1e-6) == pytest.approx(2.0, abs=1e-9)


def test_falling_exponential_reaches_its_final_value():
    samples = [exponential(1.7, 2.9, 3.0, time) for time in (10.0, 14.0, 18.0)]
    assert settled_value(*samples, tolerance=1e-6) == pytest.approx(1.7, abs=1e-9)


def test_correction_is_not_the_last_step_twice():
    # steps of 8 mV then 2 mV: a quarter a step, so 2/3 mV is still to come
    assert settled_value(1.0, 1.008, 1.010, tolerance=1e-4) == pytest.approx(1.010 + 0.002 / 3, abs=1e-9)


def test_settled_signal_with_noise_is_taken_as_is():
    assert settled_value(2.0612, 2.0610, 2.06105, tolerance=2e-4) == pytest.approx(2.06105)


def test_ringing_or_slow_settling_fails():
    with pytest.raises(MeasureError):
        settled_value(1.0, 1.01, 0.995, tolerance=1e-4)
    with pytest.raises(MeasureError):
        settled_value(1.0, 1.01, 1.0195, tolerance=1e-4)


def test_missing_or_garbled_input_fails():
    with pytest.raises(MeasureError):
        settled_value(1.0, None, 1.1, tolerance=1e-4)
    with pytest.raises(MeasureError):
        settled_value(1.0, float("nan"), 1.1, tolerance=1e-4)
    with pytest.raises(MeasureError):
        settled_value(1.0, 1.1, 1.12, tolerance=0.0)


def test_settled_value_extends_a_damped_overshoot():
    # steps of -0.6 and +0.3 about a final value of 2.0, ratio -0.5
    assert settled_value(2.4, 1.8, 2.1, tolerance=1e-6) == pytest.approx(2.0, abs=1e-9)
    # the same settling mirrored
    assert settled_value(1.6, 2.2, 1.9, tolerance=1e-6) == pytest.approx(2.0, abs=1e-9)


def test_settled_value_fails_on_growing_alternation():
    with pytest.raises(MeasureError):
        settled_value(2.0, 2.1, 1.95, tolerance=1e-6)


def test_tracking_is_signed_against_one_over_f_c():
    # 66.3 kOhm against 1/(3.2 MHz x 4.71 pF) = 66.35 kOhm reads low by 0.07 %
    assert model_measure.tracking_pct(66.3e3, 3.2e6, 4.71e-12) == pytest.approx(-0.0735, abs=1e-3)
    assert model_measure.tracking_pct(2 * 66.35e3, 3.2e6, 4.71e-12) == pytest.approx(100.0, abs=0.1)
    assert model_measure.tracking_pct(66.35e3 / 2, 3.2e6, 4.71e-12) == pytest.approx(-50.0, abs=0.1)


@pytest.mark.parametrize("values", [(None, 3.2e6, 4.7e-12), (66e3, float("nan"), 4.7e-12), (66e3, 3.2e6, -4.7e-12)])
def test_tracking_refuses_missing_or_garbled_input(values):
    with pytest.raises(MeasureError):
        model_measure.tracking_pct(*values)
