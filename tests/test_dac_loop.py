"""DAC copy with its common-mode sense node split"""

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "dac_loop.py"
spec = importlib.util.spec_from_file_location("dac_loop", BENCH)
dac_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac_loop)

NETLIST = """.subckt sine_dac dacp dacn en vcm vss
xrsp dacp cms vss rppd w=0.5u l=385u b=0
xmc1 cd1 cms ctail vss sg13_lv_nmos w=2u l=2u
xmf1 fd1 cms ftail vss sg13_lv_nmos w=80u l=0.5u
xcfp dacp cms cap_cmim w=16.3u l=16.3u
.ends sine_dac
"""


def test_only_the_sensing_gates_move():
    lines = dac_loop.open_dac(NETLIST).splitlines()
    assert lines[0] == ".subckt sine_dac_open dacp dacn en vcm vss cms cms_gate"
    assert lines[1].startswith("xrsp dacp cms ")
    assert lines[2].startswith("xmc1 cd1 cms_gate ctail ")
    assert lines[3].startswith("xmf1 fd1 cms_gate ftail ")
    assert lines[4].startswith("xcfp dacp cms ")
    assert lines[5] == ".ends sine_dac_open"


def test_a_missing_gate_fails():
    with pytest.raises(dac_loop.spice.SimulationError):
        dac_loop.open_dac(NETLIST.replace("xmf1 fd1 cms", "xmf1 fd1 vcm"))
    with pytest.raises(dac_loop.spice.SimulationError):
        dac_loop.open_dac(NETLIST.replace(".subckt sine_dac", ".subckt other"))
