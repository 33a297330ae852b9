"""Block-run decks of the calibration model, built without ngspice"""

import re

import pytest

from tuned_lowpass import model_runs

ENV = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "vddh": 3.3}


def pwl_levels(deck):
    return [float(level) for level in re.findall(r"\S+n (-?\d\.\d{6})", deck)]


def test_staircase_has_sixteen_sine_steps_a_period():
    levels = pwl_levels(model_runs._staircase_pwl(1))[::2]
    assert len(levels) == 16
    assert levels[4] == pytest.approx(1.0)
    assert levels[12] == pytest.approx(-1.0)
    assert levels[2] == pytest.approx(0.707107)


def test_master_deck_sets_the_trim_word():
    deck = model_runs.master_deck(ENV, 21)
    high = sorted(int(bit) for bit in re.findall(r"vtrim(\d) trim\d_source 0 \{vdd\}", deck))
    assert high == [0, 2, 4]
    assert len(re.findall(r"meas tran vc_window\d", deck)) == 3


def test_tone_deck_scales_the_string_to_the_output():
    deck = model_runs.tone_deck(ENV, 1.9, 0.7071)
    peak = float(re.search(r"estring_p refp vcm stair 0 (\S+)", deck).group(1))
    assert peak == pytest.approx(0.15 * 0.9936 * 0.7071 / 0.7025, rel=1e-5)
    assert "xdet tapp outp sel rst en" in deck
