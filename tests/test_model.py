"""Calibration model against hand-worked cases"""

import pytest

from tuned_lowpass import model
from tuned_lowpass.model import Errors, Tuning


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
    assert model.comparison_error(1e-3, 0.2) == pytest.approx(0.005)
    assert model.comparison_error(-1e-3, 0.2, 0.0, 0.001) == pytest.approx(-0.004)
    assert model.comparison_error(0.0, 0.2, -0.002, 0.001) == pytest.approx(-0.001)
    with pytest.raises(ValueError):
        model.comparison_error(1e-3, 0.0)
    with pytest.raises(ValueError):
        model.comparison_error(1e-3, float("nan"))


def test_tone_error_acts_like_a_comparison_error():
    assert model.search(200e3, Errors(tone=0.012))[1] == model.search(200e3, Errors(comparison=0.012))[1]
    assert model.calibrated_hz(200e3, Errors(tone=0.02)) < 200e3 * 0.985
    assert model.calibrated_hz(200e3, Errors(tone=-0.02)) > 200e3 * 1.01


def test_hand_over_scales_the_result_only():
    code = model.search(194e3, Errors())[1]
    assert model.search(194e3, Errors(hand_over=0.03))[1] == code
    assert model.calibrated_hz(194e3, Errors(hand_over=0.03)) == pytest.approx(1.03 * model.corner_hz(194e3, code))


def test_high_tap_reads_the_output_low():
    assert model.TAP_RATIO == pytest.approx(0.70257, abs=1e-5)
    assert model.tap_error(model.TAP_RATIO) == pytest.approx(0.0)
    assert model.tap_error(model.TAP_RATIO * 1.01) == pytest.approx(-0.0099, abs=1e-4)
    assert model.tap_error(model.TAP_RATIO * 0.99) == pytest.approx(0.0101, abs=1e-4)
    # the drawn tap of 0.7000 reads the output 0.37 % high
    assert model.tap_error(0.7) == pytest.approx(0.00368, abs=1e-5)
    with pytest.raises(ValueError):
        model.tap_error(0.0)


def test_nominal_tuning_is_the_bank_ratio():
    for code in (0, 7, 16, 31):
        assert model.corner_hz(200e3, code) == pytest.approx(200e3 * model.bank_ratio(code))


def test_tracking_is_interpolated_between_the_measured_codes():
    tuning = Tuning(184.0, (0.01, 0.0, -0.02))
    assert tuning.tracking_at(0) == pytest.approx(0.01)
    assert tuning.tracking_at(8) == pytest.approx(0.005)
    assert tuning.tracking_at(16) == pytest.approx(0.0)
    assert tuning.tracking_at(31) == pytest.approx(-0.02)
    assert tuning.tracking_at(22) == pytest.approx(-0.008)
    # a replica reading high at code 0 lowers the slave's corner there
    assert tuning.ratio(0) == pytest.approx(0.92 / 1.01)
    assert tuning.ratio(31) == pytest.approx(1.075 / 0.98)
    with pytest.raises(ValueError):
        tuning.tracking_at(32)


def test_tracking_from_corners_reproduces_them():
    corners = [186.275e3, 202.684e3, 218.2e3]
    tuning = Tuning.from_corners(184.0, 0.0005, corners)
    assert tuning.tracking[1] == pytest.approx(0.0005)
    assert tuning.tracking[0] == pytest.approx(1.0005 * 0.92 * 202.684 / 186.275 - 1)
    assert model.corner_hz(202.684e3, 0, tuning) == pytest.approx(186.275e3)
    assert model.corner_hz(202.684e3, 31, tuning) == pytest.approx(218.2e3)
    # a corner above the bank's ratio reads as a replica below 1/(f C_X)
    assert tuning.tracking[2] < 0 < tuning.tracking[0]


def test_tuning_refuses_garbled_input():
    with pytest.raises(ValueError):
        Tuning(184.0, (0.0, 0.0))
    with pytest.raises(ValueError):
        Tuning(0.0, (0.0, 0.0, 0.0))
    with pytest.raises(ValueError):
        Tuning.from_corners(184.0, 0.0, [186e3, float("nan"), 218e3])
    with pytest.raises(ValueError):
        Tuning.from_corners(184.0, 0.0, [186e3, 202e3])


def test_search_follows_the_tuning():
    # 187 kHz reaches 200 kHz between codes 29 and 30; a replica 1 % high at code 31 keeps every
    # code up to 31 below it, and one 1 % low at code 0 leaves codes near 16 alone
    assert model.search(187e3, Errors())[1] == 29
    assert model.search(187e3, Errors(), Tuning(184.0, (0.0, 0.0, 0.01)))[1] == 31
    assert model.search(200e3, Errors(), Tuning(184.0, (-0.01, 0.0, 0.0)))[1] == model.search(200e3, Errors())[1]


def test_balance_error_refers_the_ratio_to_200_khz():
    # the output reads 0.2 % above the tap with the slave's corner 0.5 % high: at 200 kHz it reads 0.3 % low
    assert model.balance_error(1.002, 201e3) == pytest.approx(1.002 / 1.005 - 1)
    assert model.balance_error(1.002, 201e3) == pytest.approx(-0.002985, abs=1e-6)
    # the same ratio with the corner 0.5 % low reads high
    assert model.balance_error(1.002, 199e3) == pytest.approx(0.007035, abs=1e-6)
    assert model.balance_error(1.0, 200e3) == pytest.approx(0.0)
    for ratio, corner in ((0.0, 200e3), (1.0, float("nan")), (1.0, -200e3)):
        with pytest.raises(ValueError):
            model.balance_error(ratio, corner)


def test_margins_clear_a_bit_only_when_positive():
    found = model.margins(202e3, Errors(comparison=-0.004))
    assert [code for code, _ in found] == [16, 8, 12, 14, 15]
    # code 16 reads 202 kHz x 0.996 = 201.19 kHz, 0.596 % above; code 15 reads 200.19 kHz, 0.093 % above
    assert found[0][1] == pytest.approx(0.00596, abs=1e-5)
    assert found[4][1] == pytest.approx(0.00093, abs=1e-5)
    assert [margin > 0 for _, margin in found] == [True, False, False, False, True]
