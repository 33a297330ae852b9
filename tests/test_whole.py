"""Whole-circuit deck's slots, control sources and timing helpers"""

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


def test_every_slot_is_filled_in_order():
    print("filling the whole-circuit deck")
    text = deck(fine_times=[2e-6])
    lines = text.splitlines()
    assert lines[0] == "Test deck"
    assert not any(row.startswith(whole.SLOT) for row in lines)
    assert lines[lines.index("vclk clk_source 0 pulse(0 {vdd} 1.562500e-07 1n 1n 1.552500e-07 3.125000e-07)") + 2] \
        == "vrst rst_source 0 pwl(0 0 5.0u 0 5.01u {vdd})"
    assert lines.index("save v(outp)") < lines.index("tran 20n 36.0u 0 100n") < lines.index("wrdata out.txt v(outp)")
    assert lines.index("vfine fine 0 pwl(") > lines.index("+ trim_ext0 trim_ext1 trim_ext2 trim_ext3 trim_ext4 cal_done "
                                                         "trim0 trim1 trim2 trim3 trim4 tuned_lowpass")
    assert "vfine fine 0 pwl(" not in deck()
    assert text.endswith(".end\n")


def test_clock_source_runs_at_the_clock_rate():
    fields = line(deck(), "vclk ").split("(")[1].rstrip(")").split()
    period = float(fields[6])
    assert period == pytest.approx(1.0 / whole.CLOCK_HZ, rel=1e-6)
    assert float(fields[2]) == pytest.approx(0.5 * period, rel=1e-6)


def test_fill_replaces_the_title_and_each_slot():
    template = "Generic title\nr1 a b 1k\n*@ first\nr2 b 0 1k\n*@ second\n.end\n"
    text = whole.fill(template, "Own title", {"second": ["v2 c 0 1"], "first": ["v1 a 0 1", "c1 a 0 1p"]})
    assert text == "Own title\nr1 a b 1k\nv1 a 0 1\nc1 a 0 1p\nr2 b 0 1k\nv2 c 0 1\n.end\n"
    assert whole.fill(template, "T", {"first": [], "second": []}) == "T\nr1 a b 1k\nr2 b 0 1k\n.end\n"


def test_fill_fails_on_a_slot_missing_unused_or_repeated():
    template = "Title\n*@ first\n*@ second\n"
    with pytest.raises(ValueError):
        whole.fill(template, "T", {"first": []})
    with pytest.raises(ValueError):
        whole.fill(template, "T", {"first": [], "second": [], "third": []})
    with pytest.raises(ValueError):
        whole.fill("Title\n*@ first\n*@ first\n", "T", {"first": []})
    with pytest.raises(ValueError):
        whole.fill("", "T", {})


def test_signal_is_antiphase_about_mid_supply():
    lines = whole._input((0.2, 10e3))
    assert lines[0].endswith("sin({vdd/2} 0.2 10000)")
    assert lines[1].endswith("sin({vdd/2} -0.2 10000)")
    assert whole._input(None) == ["vin_p in_p 0 {vdd/2}", "vin_n in_n 0 {vdd/2}"]


def test_signal_needs_a_positive_peak_and_frequency():
    for signal in ((0.0, 10e3), (0.2, -1.0), (-0.2, 10e3)):
        with pytest.raises(ValueError):
            whole._input(signal)
