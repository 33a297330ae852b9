"""Whole-circuit deck's control sources and timing helpers"""

from pathlib import Path

import pytest

from tuned_lowpass import whole

ENV = {"header": Path("header.spice"), "netlist": Path("cells.spice")}


def deck(**options):
    return whole.transient_deck(ENV, "cal_ctrl.vvp", "Test deck", 5.0, 36.0, "v(outp)", "out.txt", **options)


def line(text, start):
    found = [row for row in text.splitlines() if row.startswith(start)]
    assert len(found) == 1
    return found[0]


def test_trim_sel_held_or_raised():
    assert line(deck(), "vsel ") == "vsel sel_source 0 0"
    assert line(deck(trim_sel=True), "vsel ") == "vsel sel_source 0 {vdd}"
    assert line(deck(select_rise_us=25.0), "vsel ") == "vsel sel_source 0 pwl(0 0 25u 0 25.01u {vdd})"


def test_trim_word_pulls_its_bits_up():
    text = deck(trim_word=16)
    assert line(text, "rext4 ") == "rext4 trim_ext4 vdd 1k"
    assert all(line(text, f"rext{index} ") == f"rext{index} trim_ext{index} 0 1k" for index in range(4))
    text = deck(trim_word=1)
    assert line(text, "rext0 ") == "rext0 trim_ext0 vdd 1k"
    assert line(text, "rext4 ") == "rext4 trim_ext4 0 1k"


def test_bad_select_or_word_fails():
    with pytest.raises(ValueError):
        deck(trim_sel=True, select_rise_us=25.0)
    with pytest.raises(ValueError):
        deck(select_rise_us=0.0)
    with pytest.raises(ValueError):
        deck(trim_word=32)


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
