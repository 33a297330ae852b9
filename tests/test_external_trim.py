"""External-trim bench's measurements against known answers"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tuned_lowpass.measure import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "external_trim.py"
spec = importlib.util.spec_from_file_location("external_trim", SCRIPT)
external_trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(external_trim)

VDD = 1.2


def pins(word, time, low=0.0, high=VDD):
    table = {"time": time}
    for index in range(5):
        level = high if word >> index & 1 else low
        table[f"trim{index}"] = np.full_like(time, level)
    return table


def test_pin_code_reads_each_bit():
    print("reading trim words from the pins")
    time = np.linspace(0.0, 1e-6, 11)
    assert external_trim.pin_code(pins(20, time), 0.5e-6, VDD) == 20
    assert external_trim.pin_code(pins(1, time), 0.5e-6, VDD) == 1
    assert external_trim.pin_code(pins(16, time, low=0.05, high=1.15), 0.5e-6, VDD) == 16


def test_pin_code_fails_between_levels_or_outside_the_record():
    time = np.linspace(0.0, 1e-6, 11)
    table = pins(20, time)
    table["trim2"] = np.full_like(time, 0.6)
    with pytest.raises(MeasureError):
        external_trim.pin_code(table, 0.5e-6, VDD)
    with pytest.raises(MeasureError):
        external_trim.pin_code(pins(20, time), 2e-6, VDD)
    with pytest.raises(KeyError):
        external_trim.pin_code({"time": time}, 0.5e-6, VDD)


def test_window_mean_of_a_ramp():
    time = np.linspace(0.0, 10e-6, 1001)
    signal = 2.0 + 1e3 * time
    assert external_trim.window_mean(time, signal, 2e-6, 4e-6) == pytest.approx(2.003, rel=1e-12)
    assert external_trim.window_mean(time, signal, 2.0005e-6, 3.0005e-6) == pytest.approx(2.0025005, rel=1e-12)
    with pytest.raises(MeasureError):
        external_trim.window_mean(time, signal, 5e-6, 30e-6)
    with pytest.raises(MeasureError):
        external_trim.window_mean(time, signal, 4e-6, 2e-6)


def test_settled_level_gives_the_change_with_its_sign():
    time = np.linspace(0.0, 20e-6, 2001)
    rising = 2.0 + 10.0 * time
    level, change = external_trim.settled_level(time, rising, 20e-6, 5e-6)
    assert level == pytest.approx(2.0 + 10.0 * 17.5e-6, rel=1e-12)
    assert change == pytest.approx(10.0 * 5e-6, rel=1e-9)
    _, change = external_trim.settled_level(time, 4.0 - rising, 20e-6, 5e-6)
    assert change == pytest.approx(-10.0 * 5e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        external_trim.settled_level(time, rising, 20e-6, 15e-6)


def test_rail_distance_picks_the_worst_point_in_either_order():
    time = np.linspace(0.0, 4e-6, 5)
    low_first = np.array([0.0, 0.06, 0.12, 0.0, 0.0])
    low_last = np.array([0.0, 0.12, 0.06, 0.0, 0.0])
    for signal in (low_first, low_last):
        assert external_trim.rail_distance_pct(time, signal, 0.0, 4e-6, VDD, "low") == pytest.approx(10.0)
        assert external_trim.rail_distance_pct(time, VDD - signal, 0.0, 4e-6, VDD, "high") == pytest.approx(10.0)
    assert external_trim.rail_distance_pct(time, low_first, 2.5e-6, 4e-6, VDD, "low") == 0.0


def test_rail_distance_fails_on_bad_input():
    time = np.linspace(0.0, 4e-6, 5)
    with pytest.raises(MeasureError):
        external_trim.rail_distance_pct(time, np.zeros(5), 0.0, 4e-6, VDD, "middle")
    with pytest.raises(MeasureError):
        external_trim.rail_distance_pct(time, np.zeros(5), 0.0, 4e-6, 0.0, "low")
    with pytest.raises(MeasureError):
        external_trim.rail_distance_pct(time, np.zeros(5), 5e-6, 6e-6, VDD, "low")


def test_word_file_gives_the_held_word(tmp_path):
    path = tmp_path / "word.txt"
    path.write_text("13\n")
    assert external_trim.trim_word(str(path)) == 13
    assert external_trim.trim_word(None) == 20


def test_garbled_or_out_of_range_word_fails(tmp_path):
    path = tmp_path / "word.txt"
    for text in ("", "thirteen", "32", "-1"):
        path.write_text(text)
        with pytest.raises(ValueError):
            external_trim.trim_word(str(path))
