#!/usr/bin/env python3
"""Calibration model from block runs of one draw"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tuned_lowpass import measure, model_runs, spice, trip  # noqa: E402


def main():
    env = spice.environment()
    print(f"calibration model, corner {env['corner']}, seed {env['seed'] or 'none'}", flush=True)
    result = model_runs.predict(env)
    print("trial codes " + " ".join(str(code) for code in result["trials"]), flush=True)

    # vc's spread over the draws is printed for the split over the master's blocks; the row
    # master_spread holds the replica's tracking error, which carries it into the slave's corner
    print(f"vc16_mv = {result['vc16_v'] * 1e3:.2f}")
    print(f"master_tracking_pct = {result['tracking_pct']:.4f}")
    print(f"raw_khz = {result['raw_hz'] / 1e3:.3f}")
    print(f"comparison_pct = {result['comparison'] * 100:.4f}")
    print(f"tone_pct = {result['tone'] * 100:.4f}")
    print(f"code = {result['code']}")
    print(f"f3db_khz = {result['f3db_hz'] / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, trip.TripError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
