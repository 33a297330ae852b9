"""Tests of the ngspice log readers"""

import pytest

from tuned_lowpass import spice


def test_scale_suffixes():
    assert spice.spice_number("3m") == pytest.approx(3e-3)
    assert spice.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice.spice_number("2.2u") == pytest.approx(2.2e-6)
    assert spice.spice_number("-4.5E+02") == pytest.approx(-450.0)
    assert spice.spice_number("10p") == pytest.approx(1e-11)


def test_measured_reads_last_value_with_suffix():
    log = "vc_search = 1.95\nnoise\nvc_search = 1.90m at= 5e-06\n"
    assert spice.measured(log, "vc_search") == pytest.approx(1.90e-3)


@pytest.mark.parametrize("text", ["nan", "inf", "abc", "3q", "1.2.3", ""])
def test_garbled_number_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.spice_number(text)


def test_measured_fails_on_missing_or_failed_value():
    with pytest.raises(spice.SimulationError):
        spice.measured("other = 1.0\n", "trip_mv")
    with pytest.raises(spice.SimulationError):
        spice.measured("trip_mv = failed\n", "trip_mv")
    with pytest.raises(spice.SimulationError):
        spice.measured("trip_mv = nan\n", "trip_mv")
