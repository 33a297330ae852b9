#!/usr/bin/env python3
"""THD of the whole circuit with the clocked master at a held trim word"""

# The THD bench of CI sets vc through master_filter from a searched DC level. Here vc comes from the
# clocked master at the word that the search settles on, with its ripple, through the whole circuit
# in external-trim mode. It runs outside CI because the 3.2 MHz clock makes 240 us of transient
# cost about 15 CPU-minutes.

import argparse
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tuned_lowpass import measure, spice, whole  # noqa: E402

RESET_RELEASE_US = 5.0
TONE_HZ = 10e3
# 0.2 V peak a side is 800 mVpp differential, as in the THD bench
SIDE_PEAK_V = 0.2
SETTLE_US = 40.0
PERIODS = 2
COLUMNS = ["time", "outp", "outn", "vc", "cal_done"]
PROBES = "v(outp) v(outn) v(xdut.vc) v(cal_done)"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, required=True, help="trim word held on trim_ext")
    args = parser.parse_args()
    env = spice.environment()
    workdir = env["dir"]
    logic = whole.compile_logic(workdir)

    # whole circuit, trim_sel high from power-up, tone on the signal pins
    stop_us = SETTLE_US + PERIODS * 1e6 / TONE_HZ
    deck = whole.transient_deck(env, logic, "THD of the tuned low-pass filter with the clocked master",
                                RESET_RELEASE_US, stop_us, PROBES, "thd_master.txt", trim_sel=True,
                                trim_word=args.code, signal=(SIDE_PEAK_V, TONE_HZ))
    spice.run(deck, "thd_master", workdir, timeout=3600)
    table = spice.read_table(workdir / "thd_master.txt", COLUMNS)

    # whole periods after the master has settled
    keep = table["time"] >= SETTLE_US * 1e-6 - 1e-12
    time = table["time"][keep]
    output = table["outp"][keep] - table["outn"][keep]
    vc = table["vc"][keep]
    if not table["cal_done"][keep].min() > 0.9 * env["vdd"]:
        raise measure.MeasureError("cal_done is not high through the THD window")
    thd = measure.thd_db(time, output, TONE_HZ)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"code {args.code}, vc {np.mean(vc):.4f} V with {np.ptp(vc) * 1e3:.3f} mVpp over the window, "
          f"output swing {np.ptp(output) * 1e3:.1f} mVpp differential, ngspice CPU time {cpu:.1f} s", flush=True)
    print(f"thd_db = {thd:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError, subprocess.CalledProcessError) as error:
        print(f"thd_master failed: {error}", file=sys.stderr)
        sys.exit(1)
