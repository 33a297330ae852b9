"""Tone measurements of the core benches against known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from core_measure import ToneError, gain_change_pct, tone_amplitude, tone_phasor  # noqa: E402

FREQ = 200e3


def record(amplitude, phase=0.0, offset=0.6, harmonic=0.0, periods=6, points=3000):
    time = np.linspace(0.0, periods / FREQ, points)
    signal = offset + amplitude * np.sin(2 * np.pi * FREQ * time + phase)
    signal += harmonic * np.sin(2 * np.pi * 3 * FREQ * time)
    return time, signal


# amplitude

def test_amplitude_of_a_sine_with_offset_and_harmonic():
    time, signal = record(0.3, phase=0.4, harmonic=0.02)
    assert tone_amplitude(time, signal, FREQ, 3) == pytest.approx(0.3, rel=1e-4)


def test_amplitude_scales_with_the_signal():
    time, signal = record(0.15)
    _, double = record(0.3)
    assert tone_amplitude(time, double, FREQ, 3) / tone_amplitude(time, signal, FREQ, 3) == pytest.approx(2.0, rel=1e-5)


def test_phasor_follows_the_sign():
    time, signal = record(0.1, phase=0.0)
    _, inverted = record(-0.1, phase=0.0)
    ratio = tone_phasor(time, inverted, FREQ, 2) / tone_phasor(time, signal, FREQ, 2)
    assert ratio.real == pytest.approx(-1.0, rel=1e-5)


def test_amplitude_ignores_a_start_transient_outside_the_window():
    time, signal = record(0.2, periods=6)
    signal[time < 2 / FREQ] += 0.5
    assert tone_amplitude(time, signal, FREQ, 3) == pytest.approx(0.2, rel=1e-4)


def test_amplitude_fails_on_garbled_input():
    time, signal = record(0.2)
    with pytest.raises(ToneError):
        tone_amplitude(time, np.where(time > 1e-5, np.nan, signal), FREQ, 3)
    with pytest.raises(ToneError):
        tone_amplitude(time[::-1], signal, FREQ, 3)
    with pytest.raises(ToneError):
        tone_amplitude(time, signal[:-1], FREQ, 3)
    with pytest.raises(ToneError):
        tone_amplitude(None, signal, FREQ, 3)
    with pytest.raises(ToneError):
        tone_amplitude(time, signal, FREQ, 7)


# gain change

def test_gain_change_is_negative_for_compression_in_either_order():
    assert gain_change_pct(0.697, 0.700) == pytest.approx(-0.42857, rel=1e-4)
    assert gain_change_pct(0.700, 0.697) == pytest.approx(0.43042, rel=1e-4)


def test_gain_change_fails_on_a_missing_gain():
    with pytest.raises(ToneError):
        gain_change_pct(float("nan"), 0.7)
    with pytest.raises(ToneError):
        gain_change_pct(0.7, 0.0)
