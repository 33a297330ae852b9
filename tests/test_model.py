"""Calibration model against hand-worked cases"""

import pytest

from tuned_lowpass import model
from tuned_lowpass.model import Errors


def test_bank_ends():
    assert model.bank_ratio(0) == pytest.approx(0.92)
    assert model.bank_ratio(16) == pytest.approx(1.0)
    assert model.bank_ratio(31) == pytest.approx(1.075)
    with pytest.raises(ValueError):
        model.bank_ratio(32)


def test_search_lands_within_one_step_below_target():
    # raw corner 3 % low: f(code) = 194 kHz x bank ratio, target reached near code 22
    trials, code = model.search(194e3, Errors())
    assert trials[0] == 16
    assert code == 22
    assert model.corner_hz(194e3, code) <= 200e3 < model.corner_hz(194e3, code + 1)


def test_search_clears_msb_when_raw_corner_is_high():
    trials, code = model.search(210e3, Errors())
    assert trials[:2] == [16, 8]
    assert model.calibrated_hz(210e3, Errors()) == pytest.approx(210e3 * (0.92 + 0.005 * code))
    assert 195e3 < model.calibrated_hz(210e3, Errors()) <= 200e3


def test_comparison_error_moves_result_the_other_way():
    reading_high = model.calibrated_hz(200e3, Errors(comparison=0.02))
    reading_low = model.calibrated_hz(200e3, Errors(comparison=-0.02))
    assert reading_high < 200e3 * 0.985
    assert reading_low > 200e3 * 1.01


def test_search_saturates_outside_the_bank():
    assert model.search(230e3, Errors())[1] == 0
    assert model.search(150e3, Errors())[1] == 31


def test_comparison_error_of_one_millivolt():
    assert model.comparison_error(1e-3) == pytest.approx(1e-3 / 0.211)
    assert model.comparison_error(-1e-3, 0.0, 0.001) == pytest.approx(-1e-3 / 0.211 + 0.001)


def test_tone_error_acts_like_a_comparison_error():
    assert model.search(200e3, Errors(tone=0.012))[1] == model.search(200e3, Errors(comparison=0.012))[1]
    assert model.calibrated_hz(200e3, Errors(tone=0.02)) < 200e3 * 0.985
    assert model.calibrated_hz(200e3, Errors(tone=-0.02)) > 200e3 * 1.01


def test_hand_over_scales_the_result_only():
    code = model.search(194e3, Errors())[1]
    assert model.search(194e3, Errors(hand_over=0.03))[1] == code
    assert model.calibrated_hz(194e3, Errors(hand_over=0.03)) == pytest.approx(1.03 * model.corner_hz(194e3, code))


def test_high_tap_reads_the_output_low():
    assert model.tap_error(0.7025) == pytest.approx(0.0)
    assert model.tap_error(0.7025 * 1.01) == pytest.approx(-0.0099, abs=1e-4)
    assert model.tap_error(0.7025 * 0.99) == pytest.approx(0.0101, abs=1e-4)
    with pytest.raises(ValueError):
        model.tap_error(0.0)
