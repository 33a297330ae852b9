"""Mismatch switched off outside the block under study"""

import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "master_spread.py"
spec = importlib.util.spec_from_file_location("master_spread", SCRIPT)
master_spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(master_spread)

NETLIST = """.subckt master_amp out inn inp ib vdd vddh vss
xin1 mir inn tail tail sg13_hv_pmos w=20u l=1u
.ends master_amp
.subckt master_ref va vref vdd vss
xrtop vdd va vss rppd w=1u l=57.5u b=0
xcva vss va vss vss sg13_hv_nmos w=40u l=10u
+ m=64 as=8p
xcvref0 vref vss cap_cmim w=81.6u l=81.6u
.ends master_ref
"""


def test_only_the_kept_block_keeps_its_mismatch():
    lines = master_spread.without_mismatch(NETLIST, ("master_amp",)).splitlines()
    assert lines[1].endswith("l=1u")
    assert lines[4].endswith("b=0 mm_ok=0")
    assert lines[5].endswith("l=10u")
    assert lines[6].endswith("as=8p mm_ok=0")
    assert lines[7].endswith("mm_ok=0")
    assert sum("mm_ok=0" in line for line in lines) == 3


def test_the_other_block_in_turn():
    text = master_spread.without_mismatch(NETLIST, ("master_ref",))
    assert text.count("mm_ok=0") == 1
    assert "w=20u l=1u mm_ok=0" in text


def test_a_block_can_be_part_of_a_subcircuit():
    text = master_spread.without_mismatch(NETLIST, ("master_ref:xcv",))
    assert text.count("mm_ok=0") == 2
    assert "as=8p\n" in text
