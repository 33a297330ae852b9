"""Start-up from a supply ramp with the search held in reset"""

import sys

import numpy as np

from tuned_lowpass import measure, spice, whole

STOP_US = 60.0
TOLERANCE_V = {"vcm": 0.002, "output_cm": 0.003, "vc": 0.01}


def main():
    env = spice.environment()
    workdir = env["dir"]
    logic = whole.compile_logic(workdir)

    # rst_n stays low, so the master holds code 16 and the calibration blocks stay off
    probes = "v(xdut.vcm) v(outp) v(outn) v(xdut.vc)"
    deck = whole.transient_deck(env, logic, "Start-up of the tuned low-pass filter",
                                STOP_US + 100.0, STOP_US, probes, "startup.txt")
    spice.run(deck, "startup", workdir)
    table = spice.read_table(workdir / "startup.txt", ["time", "vcm", "outp", "outn", "vc"])
    time = table["time"]
    signals = {
        "vcm": table["vcm"],
        "output_cm": 0.5 * (table["outp"] + table["outn"]),
        "vc": table["vc"],
    }

    # settling of each node to its final value
    settle = {}
    for name, signal in signals.items():
        settle[name] = measure.settle_time(time, signal, TOLERANCE_V[name])
        final = float(np.mean(signal[int(0.9 * len(signal)):]))
        print(f"{name}_final_v = {final:.4f}")
        print(f"{name}_settle_us = {settle[name] * 1e6:.2f}", flush=True)
    print(f"settle_us = {measure.worst(list(settle.values()), 'max') * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
