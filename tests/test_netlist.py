"""Tests of the netlist flattener and the terminal-pair maxima"""

import numpy as np
import pytest

from tuned_lowpass import netlist

CELLS = """
* two levels
.subckt pair a b vdd vss
xn a mid vss vss sg13_hv_nmos w=1u l=1u ; gate on mid
xp b mid vdd vdd sg13_lv_pmos w=1u l=0.13u
xr mid vss vss rppd w=1u l=10u
.ends pair
.subckt top in out vdd vss
xa in
+ out vdd vss pair
xb out in vdd 0 pair
.ends top
"""


def flattened():
    cells = netlist.subcircuits(CELLS)
    return netlist.mos_devices(cells, "top", "xdut", ["inp", "outp", "vdd", "0"])


def test_flattening_maps_ports_and_names_inner_nets():
    devices = flattened()
    assert len(devices) == 4
    name, kind, nets = devices[0]
    assert name == "xdut.xa.xn" and kind == "hv_nmos"
    assert nets == {"d": "inp", "g": "xdut.xa.mid", "s": "0", "b": "0"}
    # the second pair's vss port is ground in the parent, and its ports are crossed
    assert devices[2][2]["d"] == "outp" and devices[2][2]["s"] == "0"


def test_worst_pairs_pick_the_larger_device_in_either_order():
    devices = flattened()
    time_points = 5
    voltages = {net: np.zeros(time_points) for net in netlist.saved_nets(devices)}
    voltages["vdd"] = np.full(time_points, 1.2)
    voltages["xdut.xa.mid"] = np.array([0.0, 0.5, 3.0, 0.5, 0.0])
    voltages["xdut.xb.mid"] = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    worst = netlist.worst_pairs(devices, voltages)
    assert worst[("hv_nmos", "vgs")] == (pytest.approx(3.0), "xdut.xa.xn")
    # same answer with the two pairs swapped
    voltages["xdut.xa.mid"], voltages["xdut.xb.mid"] = voltages["xdut.xb.mid"], voltages["xdut.xa.mid"]
    worst = netlist.worst_pairs(devices, voltages)
    assert worst[("hv_nmos", "vgs")] == (pytest.approx(3.0), "xdut.xb.xn")
    # a PMOS gate at 3.0 V stands 1.8 V above its 1.2 V source
    assert worst[("lv_pmos", "vgs")][0] == pytest.approx(1.8)


def test_missing_waveform_fails():
    devices = flattened()
    with pytest.raises(netlist.NetlistError):
        netlist.worst_pairs(devices, {"vdd": np.ones(3)})


def test_nan_waveform_fails():
    devices = flattened()
    voltages = {net: np.zeros(3) for net in netlist.saved_nets(devices)}
    voltages["vdd"] = np.array([0.0, np.nan, 1.2])
    with pytest.raises(netlist.NetlistError):
        netlist.worst_pairs(devices, voltages)


@pytest.mark.parametrize("text", [
    ".subckt a x\nxn x y 0 0 sg13_lv_nmos\n",
    ".ends a\n",
    "+ continued\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits(text)


def test_wrong_port_count_fails():
    cells = netlist.subcircuits(CELLS)
    with pytest.raises(netlist.NetlistError):
        netlist.mos_devices(cells, "top", "xdut", ["inp", "outp"])


def test_forward_bias_picks_the_conducting_junction_in_either_order():
    devices = [("xn", "lv_nmos", {"d": "a", "g": "g", "s": "0", "b": "0"}),
               ("xp", "lv_pmos", {"d": "c", "g": "g", "s": "vdd", "b": "vdd"})]
    voltages = {"a": np.array([0.0, -0.2, 0.1]), "c": np.array([0.5, 1.7, 1.0]), "vdd": np.full(3, 1.2),
                "g": np.zeros(3)}
    # the PMOS drain 0.5 V above its well beats the NMOS drain 0.2 V below its body
    assert netlist.worst_forward(devices, voltages) == (pytest.approx(0.5), "xp", "d")
    voltages["a"], voltages["c"] = np.array([0.0, -0.7, 0.1]), np.array([0.5, 1.3, 1.0])
    assert netlist.worst_forward(devices, voltages) == (pytest.approx(0.7), "xn", "d")
    # reverse-biased drains read below the sources tied to their bodies, never as a magnitude
    voltages["a"], voltages["c"] = np.array([0.3, 0.5, 0.4]), np.array([0.5, 0.9, 1.0])
    assert netlist.worst_forward(devices, voltages)[0] == pytest.approx(0.0)


def test_forward_bias_fails_without_a_waveform():
    devices = [("xn", "lv_nmos", {"d": "a", "g": "g", "s": "0", "b": "0"})]
    with pytest.raises(netlist.NetlistError):
        netlist.worst_forward(devices, {"g": np.zeros(3)})
    with pytest.raises(netlist.NetlistError):
        netlist.worst_forward(devices, {"a": np.array([0.0, np.nan])})
