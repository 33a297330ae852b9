"""Model measurements against known answers"""

import math

import pytest

from tuned_lowpass.measure import MeasureError
from tuned_lowpass import model, model_measure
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


def master_log(phases, replace=None):
    lines = []
    for phase in range(phases):
        for window in range(3):
            lines.append(f"phase {phase} window {window}: vc {2.0 + phase / 10 + window / 1000:.5f} "
                         f"across 0.3{phase}{window} replica 4.9{window}E-06")
    text = "\n".join(lines)
    if replace:
        text = text.replace(*replace)
    return "ngspice log\n" + text + "\nend\n"


def test_master_windows_come_back_in_order():
    windows = model_measure.master_windows(master_log(3), 3)
    assert len(windows) == 3
    assert windows[1][2] == pytest.approx((2.102, 0.312, 4.92e-6))
    assert [window[0] for window in windows[2]] == pytest.approx([2.2, 2.201, 2.202])


@pytest.mark.parametrize("log, phases", [
    (master_log(3), 1),
    (master_log(1, ("window 1", "window 2")), 1),
    (master_log(1, ("vc 2.00100", "vc nan")), 1),
    (master_log(1, ("across 0.301", "across 0.3x1")), 1),
    ("", 1),
    (None, 1),
])
def test_master_windows_refuse_missing_or_garbled_logs(log, phases):
    with pytest.raises(MeasureError):
        model_measure.master_windows(log, phases)


def tone_values(**changes):
    values = {
        "tap_max_out": 0.7010, "tap_max_tap": 0.7000, "tap_min_out": 0.5010, "tap_min_tap": 0.5000,
        "max_out_v": 0.7030, "max_tap_v": 0.7000, "min_out_v": 0.4990, "min_tap_v": 0.5000,
        "out_pp": 0.2020, "tap_pp": 0.2000, "dac_pp": 0.2860, "dac_cm": 0.6000,
        "dacp_fundamental_pp": 0.2860 * model.STAIRCASE_FUNDAMENTAL, "outp_fundamental_pp": 0.2020,
    }
    values.update(changes)
    return values


def test_tone_terms_take_the_reading_after_storage():
    terms = model_measure.tone_terms(tone_values(), 1.0)
    # stored 0 mV, read +4 mV, true +2 mV over a 200 mV tap: the detectors read 1 % high
    assert terms["stored_v"] == pytest.approx(0.0, abs=1e-12)
    assert terms["read_v"] == pytest.approx(0.004)
    assert terms["detection"] == pytest.approx(0.01)
    assert terms["balance"] == pytest.approx(0.01)
    assert terms["compared_pp"] == pytest.approx(0.2)
    assert terms["tap_ratio"] == pytest.approx(0.2 / 0.286)
    assert terms["staircase"] == pytest.approx(0.0, abs=1e-12)
    assert terms["dac_cm"] == pytest.approx(0.6)


def test_tone_terms_subtract_what_storage_holds():
    # the same reading with 2 mV stored reads the output exactly
    terms = model_measure.tone_terms(tone_values(tap_max_out=0.7020, tap_min_out=0.5000), 1.0)
    assert terms["stored_v"] == pytest.approx(0.002)
    assert terms["detection"] == pytest.approx(0.0, abs=1e-12)
    # a low reading of the output's maxima is a negative error
    assert model_measure.tone_terms(tone_values(max_out_v=0.7000), 1.0)["detection"] == pytest.approx(-0.005)


def test_tone_terms_see_a_weak_staircase_fundamental():
    terms = model_measure.tone_terms(tone_values(dacp_fundamental_pp=0.2860 * model.STAIRCASE_FUNDAMENTAL * 0.99), 1.0)
    assert terms["staircase"] == pytest.approx(-0.01)


@pytest.mark.parametrize("changes", [{"out_pp": None}, {"tap_pp": 0.0}, {"dac_cm": float("inf")},
                                     {"max_out_v": "0.7o"}, {"outp_fundamental_pp": -0.2}])
def test_tone_terms_refuse_missing_or_garbled_values(changes):
    with pytest.raises(MeasureError):
        model_measure.tone_terms(tone_values(**changes), 1.0)


def test_tone_terms_refer_the_reading_through_the_detectors_gain():
    # 4 mV read at a gain of 0.8 is 5 mV of peak-to-peak, 3 mV above the true 2 mV
    assert model_measure.tone_terms(tone_values(), 0.8)["detection"] == pytest.approx(0.015)
    # a true difference read exactly at that gain leaves no error
    exact = tone_values(max_out_v=0.7016, min_out_v=0.5000)
    assert model_measure.tone_terms(exact, 0.8)["detection"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("gain", [None, 0.0, -0.7, float("nan"), 3.0])
def test_tone_terms_refuse_a_garbled_gain(gain):
    with pytest.raises(MeasureError):
        model_measure.tone_terms(tone_values(), gain)


def test_ratio_error_is_signed_both_ways():
    assert model_measure.ratio_error(0.997, 1.0) == pytest.approx(-0.003)
    assert model_measure.ratio_error(1.0, 0.997) == pytest.approx(0.003009, abs=1e-6)
    for value in (0.0, None, float("nan")):
        with pytest.raises(MeasureError):
            model_measure.ratio_error(value, 1.0)
