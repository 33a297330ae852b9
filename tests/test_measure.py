"""Measurement functions against known answers"""

import numpy as np
import pytest

from tuned_lowpass import measure
from tuned_lowpass.measure import MeasureError


def butterworth2(freq, f0):
    s = 1j * freq / f0
    return np.abs(1.0 / (s * s + np.sqrt(2.0) * s + 1.0))


# f-3dB

def test_f3db_of_butterworth_is_its_corner():
    freq = np.logspace(3, 7, 400)
    assert measure.f3db_hz(freq, butterworth2(freq, 200e3)) == pytest.approx(200e3, rel=2e-3)


def test_f3db_follows_the_corner_not_a_multiple():
    freq = np.logspace(3, 7, 400)
    assert measure.f3db_hz(freq, 3.0 * butterworth2(freq, 100e3)) == pytest.approx(100e3, rel=2e-3)


def test_f3db_fails_without_rolloff():
    freq = np.logspace(3, 4, 50)
    with pytest.raises(MeasureError):
        measure.f3db_hz(freq, np.ones_like(freq))


def test_f3db_fails_on_garbled_input():
    with pytest.raises(MeasureError):
        measure.f3db_hz([1e3, 2e3, np.nan], [1.0, 0.9, 0.1])
    with pytest.raises(MeasureError):
        measure.f3db_hz([1e3, 2e3], [1.0])
    with pytest.raises(MeasureError):
        measure.f3db_hz(None, [1.0, 0.5])


# THD

def test_thd_of_known_harmonics():
    time = np.linspace(0, 1e-3, 20001)
    f0 = 10e3
    signal = np.sin(2 * np.pi * f0 * time) + 1e-3 * np.sin(2 * np.pi * 3 * f0 * time)
    assert measure.thd_db(time, signal, f0) == pytest.approx(-60.0, abs=0.1)


def test_thd_sums_two_harmonics_in_power():
    time = np.linspace(0, 1e-3, 20001)
    f0 = 10e3
    signal = (0.2 * np.sin(2 * np.pi * f0 * time)
              + 2e-4 * np.sin(2 * np.pi * 2 * f0 * time)
              + 2e-4 * np.cos(2 * np.pi * 3 * f0 * time))
    assert measure.thd_db(time, signal, f0) == pytest.approx(-60.0 + 10 * np.log10(2), abs=0.1)


def test_thd_fails_on_short_record():
    time = np.linspace(0, 5e-5, 100)
    with pytest.raises(MeasureError):
        measure.thd_db(time, np.sin(2 * np.pi * 10e3 * time), 10e3)


# overshoot

def test_overshoot_of_second_order_step():
    zeta = 0.5
    time = np.linspace(0, 40e-6, 4001)
    wn = 2 * np.pi * 200e3
    wd = wn * np.sqrt(1 - zeta ** 2)
    after = np.clip(time - 10e-6, 0, None)
    response = 1 - np.exp(-zeta * wn * after) * (np.cos(wd * after) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * after))
    expected = 100 * np.exp(-zeta * np.pi / np.sqrt(1 - zeta ** 2))
    assert measure.overshoot_pct(time, 1.5 + 0.2 * response, 10e-6) == pytest.approx(expected, rel=0.02)


def test_overshoot_of_falling_step_counts_undershoot():
    time = np.linspace(0, 10e-6, 1001)
    after = time > 2e-6
    signal = np.full_like(time, 2.0)
    signal[after] = 1.9 - 0.005 * np.exp(-(time[after] - 2e-6) / 0.5e-6)
    assert measure.overshoot_pct(time, signal, 2e-6) == pytest.approx(5.0, rel=0.05)


def test_overshoot_of_first_order_step_is_zero():
    time = np.linspace(0, 20e-6, 2001)
    signal = 1.0 + 0.5 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6))
    assert measure.overshoot_pct(time, signal, 1e-6) == pytest.approx(0.0, abs=0.01)


def test_overshoot_fails_without_step():
    time = np.linspace(0, 1e-5, 100)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(time, np.ones_like(time), 5e-6)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(time, np.ones_like(time), 2e-5)


# phase margin

def two_pole_loop(freq, gain, p1, p2):
    s = 1j * freq
    return gain / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(1, 9, 2000)
    loop = two_pole_loop(freq, 1e4, 1e3, 1e7)
    unity = 1e7 * 0.786
    expected = 180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 1e7))
    margin = measure.phase_margin_deg(freq, loop.real, loop.imag)
    assert margin == pytest.approx(expected, abs=1.0)
    assert 50 < margin < 55


def test_phase_margin_of_inverted_loop_is_not_the_same():
    freq = np.logspace(1, 9, 2000)
    loop = -two_pole_loop(freq, 1e4, 1e3, 1e7)
    margin = measure.phase_margin_deg(freq, loop.real, loop.imag)
    assert margin == pytest.approx(52.0 - 180.0, abs=1.5)


def test_phase_margin_fails_without_crossing():
    freq = np.logspace(1, 3, 50)
    loop = two_pole_loop(freq, 1e4, 1e6, 1e7)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(freq, loop.real, loop.imag)


# noise

def test_white_noise_integrates_to_sqrt_bandwidth():
    freq = np.logspace(2, 6, 500)
    density = np.full_like(freq, 10e-9)
    assert measure.integrated_noise_vrms(freq, density, 1e3, 200e3) == pytest.approx(10e-9 * np.sqrt(199e3), rel=1e-3)


def test_noise_band_outside_data_fails():
    freq = np.logspace(3, 5, 50)
    with pytest.raises(MeasureError):
        measure.integrated_noise_vrms(freq, np.ones_like(freq), 1e3, 200e3)
    with pytest.raises(MeasureError):
        measure.integrated_noise_vrms(freq, -np.ones_like(freq), 1e3, 1e4)


# crossings, settling, worst

def test_crossing_time_directions():
    time = np.linspace(0, 1, 1001)
    signal = np.sin(2 * np.pi * time)
    assert measure.crossing_time(time, signal, 0.5, rising=True) == pytest.approx(1 / 12, abs=1e-3)
    assert measure.crossing_time(time, signal, 0.5, rising=False) == pytest.approx(5 / 12, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.crossing_time(time, signal, 2.0)


def test_settle_time_of_exponential():
    time = np.linspace(0, 100e-6, 10001)
    signal = 0.6 * (1 - np.exp(-time / 5e-6))
    assert measure.settle_time(time, signal, 0.006, final=0.6) == pytest.approx(5e-6 * np.log(100), rel=0.01)


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time * 1e6, 0.01, final=0.0)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_worst_in_any_order(values):
    assert measure.worst(values, "min") == 1.0
    assert measure.worst(values, "max") == 3.0


def test_worst_fails_on_bad_input():
    with pytest.raises(MeasureError):
        measure.worst([], "min")
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0], "middle")


# edges and logic levels

def test_crossings_of_a_square_wave_in_each_direction():
    time = np.linspace(0.0, 4e-6, 4001)
    clock = np.where((time % 1e-6) < 0.5e-6, 0.0, 1.2)
    rising = measure.crossings(time, clock, 0.6, rising=True)
    falling = measure.crossings(time, clock, 0.6, rising=False)
    assert len(rising) == 4 and len(falling) == 4
    assert rising[0] == pytest.approx(0.5e-6, abs=2e-9)
    assert falling[0] == pytest.approx(1.0e-6, abs=2e-9)


def test_crossings_fail_on_nan():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)


def test_logic_level_high_and_low():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.logic_level(time, np.array([1.0, 1.1, 1.2]), 1.0, 1.2) == (True, pytest.approx(0.1 / 1.2))
    assert measure.logic_level(time, np.array([0.3, 0.06, 0.0]), 1.0, 1.2) == (False, pytest.approx(0.05))


def test_logic_level_fails_outside_the_record():
    with pytest.raises(MeasureError):
        measure.logic_level([0.0, 1.0], [0.0, 1.2], 2.0, 1.2)


def test_settled_for_counts_from_the_last_entry_into_the_band():
    time = np.linspace(0.0, 100e-9, 1001)
    ramp = np.clip((time - 20e-9) / 10e-9, 0.0, 1.0) * 1.2
    # enters the upper 10 % at 29 ns, so 71 ns before an edge at 100 ns
    assert measure.settled_for(time, ramp, 100e-9, 1.2) == pytest.approx(71e-9, abs=0.2e-9)
    falling = 1.2 - ramp
    assert measure.settled_for(time, falling, 100e-9, 1.2) == pytest.approx(71e-9, abs=0.2e-9)


def test_settled_for_fails_at_a_mid_level():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        measure.settled_for(time, np.full(11, 0.6), 0.5, 1.2)


# excursion and settling after an event

def test_excursion_keeps_the_sign_of_the_larger_side():
    time = np.linspace(0.0, 10e-6, 1001)
    reference = np.full_like(time, 0.6)
    dip = 0.6 - 0.3 * np.exp(-((time - 4e-6) / 0.2e-6) ** 2) + 0.1 * np.exp(-((time - 6e-6) / 0.2e-6) ** 2)
    assert measure.excursion(time, dip, reference, 1e-6, 9e-6) == pytest.approx(-0.3, abs=1e-3)
    rise = 1.2 - dip
    assert measure.excursion(time, rise, reference, 1e-6, 9e-6) == pytest.approx(0.3, abs=1e-3)


def test_excursion_sees_only_its_window():
    time = np.linspace(0.0, 10e-6, 1001)
    signal = np.where(time < 2e-6, 0.5, 0.02)
    assert measure.excursion(time, signal, np.zeros_like(time), 3e-6, 9e-6) == pytest.approx(0.02)


def test_excursion_fails_outside_the_record():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.excursion(time, time, time, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError):
        measure.excursion(time, time, [0.0, 1.0], 0.1e-6, 0.5e-6)


def test_settle_after_an_event_counts_from_the_event():
    time = np.linspace(0.0, 40e-6, 40001)
    step = np.where(time < 10e-6, 0.0, 2e-3 * np.exp(-(time - 10e-6) / 1e-6))
    # 2 mV decaying with 1 us to within 0.2 mV takes ln(10) us after the event
    assert measure.settle_after(time, step, 10e-6, 30e-6, 0.2e-3) == pytest.approx(np.log(10) * 1e-6, rel=0.01)
    assert measure.settle_after(time, -step, 10e-6, 30e-6, 0.2e-3) == pytest.approx(np.log(10) * 1e-6, rel=0.01)


def test_settle_after_fails_when_still_moving():
    time = np.linspace(0.0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settle_after(time, time * 1e3, 2e-6, 9e-6, 1e-4)
    with pytest.raises(MeasureError):
        measure.settle_after(time, time, 2e-6, 20e-6, 1e-4)


def test_period_mean_removes_the_tone_and_keeps_a_step():
    time = np.linspace(0.0, 40e-6, 8001)
    period = 5e-6
    level = np.where(time < 20e-6, 0.0, 1e-3)
    signal = level + 0.3e-3 * np.sin(2 * np.pi * 2 * time / period) + 0.2e-3 * np.cos(2 * np.pi * time / period)
    centre, mean = measure.period_mean(time, signal, period)
    assert centre[0] == pytest.approx(2.5e-6, abs=1e-8) and centre[-1] == pytest.approx(37.5e-6, abs=1e-8)
    assert np.max(np.abs(mean[centre < 17e-6])) < 2e-6
    assert np.max(np.abs(mean[centre > 23e-6] - 1e-3)) < 2e-6
    # half a period after the step the mean has half of it
    assert np.interp(20e-6, centre, mean) == pytest.approx(0.5e-3, abs=5e-6)


def test_period_mean_fails_on_a_short_record_or_bad_period():
    time = np.linspace(0.0, 4e-6, 101)
    with pytest.raises(MeasureError):
        measure.period_mean(time, np.ones_like(time), 5e-6)
    with pytest.raises(MeasureError):
        measure.period_mean(time, np.ones_like(time), -1e-6)
    with pytest.raises(MeasureError):
        measure.period_mean(time, [1.0, 2.0], 1e-6)
