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
from core_bench import LOWEST_HZ, TARGET_HZ, search_vc, small_signal  # noqa: E402
from tuned_lowpass import measure, spice  # noqa: E402

PASSBAND_HZ = 1e3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lowest", action="store_true", help="at the lowest vc that the search reaches (code 0)")
    args = parser.parse_args()
    env = spice.environment()
    vc = search_vc(env, "gain_search", "signal", LOWEST_HZ if args.lowest else TARGET_HZ)

    # gain from the slave's input pins to its output at 1 kHz
    gain = small_signal(env, "gain_ac", "signal", vc, [PASSBAND_HZ], "Passband gain of the biquad core")["gain"][0]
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
