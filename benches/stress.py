#!/usr/bin/env python3
"""Device terminal voltages through power-up in either supply order"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tuned_lowpass import measure, netlist, spice, whole  # noqa: E402

# Supply orders: start of each rail's 1 us ramp, in us
ORDERS = {
    "vdd_first": (0.0, 10.0),
    "vddh_first": (10.0, 0.0),
}
RESET_RELEASE_US = 15.0
STOP_US = 40.0

# Nets of the bench around the instance, in the order of tuned_lowpass's ports
BENCH_NETS = ["inp", "inn", "outp", "outn", "vdd", "0", "vddh", "clk", "iref", "rst_n", "trim_sel",
              "trim_ext0", "trim_ext1", "trim_ext2", "trim_ext3", "trim_ext4", "cal_done",
              "trim0", "trim1", "trim2", "trim3", "trim4"]

# Limits that the kit model files apply when SWSOA is set, printed beside the ratings
MODEL_SOA_V = {"lv": 1.6, "hv_gate": 3.0, "hv_junction": 1.6}


def devices(env):
    """Kit MOS devices of the whole circuit with their flattened nets."""
    text = Path(env["netlist"]).read_text() + (spice.ROOT / "cells" / "tuned_lowpass.spice").read_text()
    cells = netlist.subcircuits(text)
    return netlist.mos_devices(cells, "tuned_lowpass", "xdut", BENCH_NETS)


def run_order(env, logic, name, starts, found):
    """Power-up in one supply order; the worst terminal pairs of each device class."""
    nets = netlist.saved_nets(found)
    probes = " ".join(netlist.probe(net) for net in nets)
    deck = whole.transient_deck(env, logic, f"Device stress, {name.replace('_', ' ')}", RESET_RELEASE_US,
                                STOP_US, probes, f"stress_{name}.txt",
                                vdd_start_us=starts[0], vddh_start_us=starts[1])
    spice.run(deck, f"stress_{name}", env["dir"], progress="cosim:")
    table = spice.read_table(env["dir"] / f"stress_{name}.txt", ["time", *nets])
    return netlist.worst_pairs(found, table), netlist.worst_forward(found, table)


def main():
    env = spice.environment()
    logic = whole.compile_logic(env["dir"])
    found = devices(env)
    print(f"{len(found)} MOS devices", flush=True)

    # worst of both orders
    worst = {}
    forward = []
    for name, starts in ORDERS.items():
        pairs, (volts, device, terminal) = run_order(env, logic, name, starts, found)
        print(f"{name}: junction forward bias up to {volts:.3f} V at {device}, {terminal}", flush=True)
        forward.append(volts)
        for key, (volts, device) in pairs.items():
            print(f"{name}: {key[0]} |{key[1]}| up to {volts:.3f} V at {device}", flush=True)
            if key not in worst or volts > worst[key][0]:
                worst[key] = (volts, device)

    def peak(kinds, pairs):
        values = [worst[(kind, pair)][0] for kind in kinds for pair in pairs if (kind, pair) in worst]
        return measure.worst(values, "max")

    figures = {
        "lv_gate_v": peak(("lv_nmos", "lv_pmos"), ("vgs", "vgd")),
        "lv_vds_v": peak(("lv_nmos", "lv_pmos"), ("vds",)),
        "hv_gate_v": peak(("hv_nmos", "hv_pmos"), ("vgs", "vgd")),
        "hv_vds_v": peak(("hv_nmos", "hv_pmos"), ("vds",)),
        "junction_v": peak(("lv_nmos", "lv_pmos", "hv_nmos", "hv_pmos"), ("vdb", "vsb")),
        "forward_v": measure.worst(forward, "max"),
    }

    # The model files' own SOA limits are stricter than the ratings; list where they are passed.
    for label, value, limit in (("lv terminal pairs", max(figures["lv_gate_v"], figures["lv_vds_v"]), MODEL_SOA_V["lv"]),
                                ("hv gate", figures["hv_gate_v"], MODEL_SOA_V["hv_gate"]),
                                ("junctions", figures["junction_v"], MODEL_SOA_V["hv_junction"])):
        if value > limit:
            print(f"model SOA: {label} reach {value:.3f} V against the model files' {limit} V", flush=True)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"stress bench failed: {error}", file=sys.stderr)
        sys.exit(1)
