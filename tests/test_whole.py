"""Tests of the whole-circuit deck's timing helpers"""

import pytest

from tuned_lowpass import whole


def test_first_edge_after_the_reset_release():
    print("first edge after a 5 us release")
    assert whole.first_edge_s(5.0) == pytest.approx(16.5 / 3.2e6)
    assert whole.first_edge_s(5.2) == pytest.approx(17.5 / 3.2e6)


def test_short_steps_follow_each_strobe():
    lines = whole._fine_steps([2e-6, 1e-6])
    text = " ".join(line.lstrip("+ ") for line in lines[1:-2])
    times = [float(value[:-1]) * 1e-9 for value in text.split()[0::2] if value.endswith("n")]
    count = int(whole.FINE_WINDOW / whole.FINE_STEP) + 1
    assert len(times) == 2 * count
    assert times[0] == pytest.approx(1e-6)
    assert times[count] == pytest.approx(2e-6)
    assert times[1] - times[0] == pytest.approx(whole.FINE_STEP)
    assert times == sorted(times)
