#!/usr/bin/env python3
"""THD of the biquad core at its calibrated vc"""

# vc reaches the core through the master's ripple filter from a level that the bench searches,
# so that the core's corner is where the trim search leaves it: 200 kHz, or with --lowest the
# corner of code 0. The clocked master is not in this run, so its ripple on vc is not either:
# a 10 kHz period with the 3.2 MHz clock would take about ten CPU-minutes.

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from core_bench import LOWEST_HZ, OP_SETTINGS, TARGET_HZ, core_circuit, filtered_vc, search_vc  # noqa: E402
from tuned_lowpass import measure, spice  # noqa: E402

TONE_HZ = 10e3
# 0.2 V peak a side is 800 mVpp differential, twice the specification's 400 mVpp, as in the
# first cut of this bench
SIDE_PEAK_V = 0.2
PERIODS = 3
SETTLE_PERIODS = 1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lowest", action="store_true", help="at the lowest vc that the search reaches (code 0)")
    args = parser.parse_args()
    env = spice.environment()
    vc = search_vc(env, "thd_search", "signal", LOWEST_HZ if args.lowest else TARGET_HZ)

    # antiphase sides at vdd/2
    sources = (
        f"vdp drive_p 0 dc {{vdd/2}} sin({{vdd/2}} {SIDE_PEAK_V} {TONE_HZ:g})",
        f"vdn drive_n 0 dc {{vdd/2}} sin({{vdd/2}} {-SIDE_PEAK_V} {TONE_HZ:g})",
    )
    stop = PERIODS / TONE_HZ
    deck = spice.deck_head(env, "THD of the biquad core") + core_circuit("signal", *sources, filtered_vc(vc)) + f"""
.control
set num_threads=1
{OP_SETTINGS}
save outp outn
tran 20n {stop:.6e} 0 50n
let output = v(outp) - v(outn)
set wr_singlescale
unset wr_vecnames
wrdata thd_output.txt output
.endc
.end
"""
    spice.run(deck, "thd_tran", env["dir"])
    data = spice.read_table(env["dir"] / "thd_output.txt", ["time", "output"])

    # whole periods after the settling one
    keep = data["time"] >= SETTLE_PERIODS / TONE_HZ - 1e-12
    time, output = data["time"][keep], data["output"][keep]
    thd = measure.thd_db(time, output, TONE_HZ)
    swing = float(np.max(output) - np.min(output))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"vc {vc:.4f} V, output swing {swing * 1e3:.1f} mVpp differential, ngspice CPU time {cpu:.1f} s", flush=True)
    print(f"thd_db = {thd:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"thd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
