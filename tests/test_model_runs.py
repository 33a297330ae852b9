"""Block-run decks of the calibration model, built without ngspice"""

import re

import pytest

from tuned_lowpass import spice

ENV = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "vddh": 3.3}


def test_bench_deck_keeps_the_title_and_sets_parameters():
    deck = spice.bench_deck(ENV, "model_master", code_lock=21, phases=1)
    lines = deck.splitlines()
    assert lines[0] == "Master loop locked at one trim word, then stepped to two more"
    assert lines[1] == ".include header.spice"
    assert lines[2] == ".include cells.spice"
    assert ".param code_lock = 21" in lines
    assert ".param phases = 1" in lines
    assert ".param code_lock = 16" not in lines


def test_bench_deck_refuses_an_unknown_parameter_or_deck():
    with pytest.raises(spice.SimulationError):
        spice.bench_deck(ENV, "model_master", code_locked=21)
    with pytest.raises(spice.SimulationError):
        spice.bench_deck(ENV, "no_such_deck")


def test_master_deck_reads_each_trim_bit_from_the_code():
    deck = spice.bench_deck(ENV, "model_master")
    bits = re.findall(r"^\.param lock(\d) = \{floor\(code_lock/(\d+)\) - 2\*floor\(code_lock/(\d+)\)\}$", deck, re.M)
    assert [(int(bit), int(low), int(high)) for bit, low, high in bits] == [
        (bit, 1 << bit, 2 << bit) for bit in range(5)]


def test_tone_and_response_decks_take_the_control_voltage():
    assert ".param vc_level = 2.1" in spice.bench_deck(ENV, "model_tone", vc_level=2.1).splitlines()
    assert ".param vc_level = 1.95" in spice.bench_deck(ENV, "slave_response", vc_level=1.95).splitlines()
