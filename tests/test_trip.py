"""Tests of the comparator trip point from its trials"""

import pytest

from tuned_lowpass import trip
from tuned_lowpass.trip import Trial, TripError

LOG = """running
trial 0: dpp 5.5e-04, stored 2.0e-05, compared -2.8e-04, latch input -2.0e-03, decision 0
trial 1: dpp 1.2e-03, stored 2.0e-05, compared 1.9e-04, latch input 1.7e-03, decision 1
trial 2: dpp 8.6e-04, stored 2.1e-05, compared -6.0e-05, latch input -1.7e-04, decision 0
"""


def trial(compared, latch_input, high, stored=0.0):
    return Trial(0.0, stored, compared, latch_input, high)


def test_trials_are_read_in_order():
    trials = trip.trials_from_log(LOG)
    print(f"read {len(trials)} trials")
    assert [found.high for found in trials] == [False, True, False]
    assert trials[1].dpp == pytest.approx(1.2e-3)
    assert trials[2].compared == pytest.approx(-6.0e-5)
    assert trials[0].latch_input == pytest.approx(-2.0e-3)
    assert trials[2].stored == pytest.approx(2.1e-5)


def test_bracket_between_closest_trials():
    result = trip.trip_point(trip.trials_from_log(LOG))
    print(f"bracket {result.low * 1e3:.3f} to {result.high * 1e3:.3f} mV")
    assert result.low == pytest.approx(-6.0e-5)
    assert result.high == pytest.approx(1.9e-4)
    assert result.threshold == pytest.approx(6.5e-5)
    assert result.stored == pytest.approx(2.0333e-5, rel=1e-3)


def test_offset_bound_takes_the_far_edge_either_way():
    above = [trial(1.0e-4, -1e-3, False, 4e-4), trial(3.0e-4, 1e-3, True, 4e-4)]
    assert trip.trip_point(above).offset_bound == pytest.approx(3.0e-4)
    below = [trial(-1.2e-3, -3e-3, False), trial(-1.0e-3, 1e-3, True)]
    assert trip.trip_point(below).offset_bound == pytest.approx(1.2e-3)


def test_trial_order_does_not_matter():
    trials = trip.trials_from_log(LOG)
    forward = trip.trip_point(trials)
    backward = trip.trip_point(list(reversed(trials)))
    assert (forward.low, forward.high) == (backward.low, backward.high)


def test_latch_zero_of_a_line():
    trials = [trial(-1e-3, -8e-3, False), trial(1e-3, 8e-3, True), trial(0.5e-3, 4e-3, True)]
    assert trip.latch_zero(trials) == pytest.approx(0.0, abs=1e-12)
    shifted = [trial(found.compared + 0.2e-3, found.latch_input, found.high) for found in trials]
    assert trip.latch_zero(shifted) == pytest.approx(0.2e-3)


def test_latch_zero_fails_on_a_falling_line():
    with pytest.raises(TripError):
        trip.latch_zero([trial(-1e-3, 8e-3, True), trial(1e-3, -8e-3, False)])


def test_one_sided_trials_fail():
    with pytest.raises(TripError):
        trip.trip_point([trial(0.1e-3, 1e-3, True), trial(-0.2e-3, 0.2e-3, True)])


def test_unordered_decisions_fail():
    with pytest.raises(TripError):
        trip.trip_point([trial(0.1e-3, 1e-3, True), trial(0.2e-3, 2e-3, False)])


def test_disagreeing_storage_fails():
    with pytest.raises(TripError):
        trip.trip_point([trial(0.0, -1e-3, False, 0.0), trial(0.1e-3, 1e-3, True, 0.1e-3)])


@pytest.mark.parametrize("log", [
    "",
    "trial 0: dpp 0, stored 0, compared nan, latch input 0, decision 0\n",
    "trial 0: dpp 0, stored 0, compared 1e-4, latch input 0, decision 0.5\n",
    "trial 0: dpp x, stored 0, compared 1e-4, latch input 0, decision 1\n",
    "trial 1: dpp 0, stored 0, compared 1e-4, latch input 0, decision 1\n",
])
def test_missing_or_garbled_trials_fail(log):
    with pytest.raises(TripError):
        trip.trials_from_log(log)


def test_detector_gain_is_the_slope_of_the_hold_nodes_on_the_peak_to_peak():
    trials = [Trial(0.5e-3, 0.0, 0.36e-3, 0.0, False), Trial(1.5e-3, 0.0, 1.09e-3, 0.0, True),
              Trial(1.0e-3, 0.0, 0.725e-3, 0.0, True)]
    assert trip.detector_gain(trials) == pytest.approx(0.73)
    assert trip.detector_gain(list(reversed(trials))) == pytest.approx(0.73)
    # the bench's own log: hold nodes move about 0.7 of the peak-to-peak
    assert trip.detector_gain(trip.trials_from_log(LOG)) == pytest.approx(0.7233, abs=1e-4)


def test_detector_gain_fails_without_a_rising_line():
    with pytest.raises(TripError):
        trip.detector_gain([Trial(1e-3, 0.0, 0.7e-3, 0.0, True)])
    with pytest.raises(TripError):
        trip.detector_gain([Trial(1e-3, 0.0, 0.7e-3, 0.0, True), Trial(1e-3, 0.0, 0.6e-3, 0.0, False)])
    with pytest.raises(TripError):
        trip.detector_gain([Trial(0.5e-3, 0.0, 0.7e-3, 0.0, True), Trial(1e-3, 0.0, 0.6e-3, 0.0, False)])
