#!/usr/bin/env python3
"""Passband gain of the biquad core at its calibrated vc"""

# Under mismatch the gain departs from 1 by the mismatch of the input and feedback branches,
# which the calibration cannot see: it holds |H(200 kHz)| against the DAC's passband level.

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from core_bench import (LOWEST_HZ, OP_SETTINGS, TARGET_HZ, check_operating_point, core_circuit,  # noqa: E402
                        filtered_vc, search_vc)
from tuned_lowpass import measure, spice  # noqa: E402

PASSBAND_HZ = 1e3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lowest", action="store_true", help="at the lowest vc that the search reaches (code 0)")
    args = parser.parse_args()
    env = spice.environment()
    vc = search_vc(env, "gain_search", "signal", LOWEST_HZ if args.lowest else TARGET_HZ)

    # gain from the slave's input pins to its output at 1 kHz
    drive = ("vdp drive_p 0 dc {vdd/2} ac 0.5", "vdn drive_n 0 dc {vdd/2} ac 0.5 180")
    deck = spice.deck_head(env, "Passband gain of the biquad core") + core_circuit(
        "signal", *drive, filtered_vc(vc)) + f"""
.control
set num_threads=1
{OP_SETTINGS}
save outp outn slave_p slave_n vc
op
let vc_op = v(vc)
print vc_op
ac lin 1 {PASSBAND_HZ:g} {PASSBAND_HZ:g}
let gain = mag(v(outp) - v(outn)) / mag(v(slave_p) - v(slave_n))
print gain
.endc
.end
"""
    log = spice.run(deck, "gain_ac", env["dir"])
    check_operating_point(log, vc)
    gain = spice.measured(log, "gain")
    if not 0.5 < gain < 2.0:
        raise spice.SimulationError(f"passband gain {gain:.4f} is not near 1")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"vc {vc:.4f} V, passband gain {gain:.6f}, error {100 * (gain - 1):+.4f} %, ngspice CPU time {cpu:.1f} s")
    print(f"gain_error_pct = {100 * (gain - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
