#!/usr/bin/env python3
"""Calibration model from block runs of one draw"""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from core_measure import ToneError  # noqa: E402
from tuned_lowpass import measure, model_runs, spice, trip  # noqa: E402


def main():
    env = spice.environment()
    print(f"calibration model, corner {env['corner']}, seed {env['seed'] or 'none'}", flush=True)
    result = model_runs.predict(env)
    print("trial codes " + " ".join(str(code) for code in result["trials"]), flush=True)
    print("trials read above 200 kHz by " + ", ".join(
        f"{margin * 100:+.3f} % at {code}" for code, margin in result["margins"]), flush=True)
    zero, middle, full = (value * 100 for value in result["tuning"].tracking)
    print(f"master tracking {zero:+.4f} % at code 0, {middle:+.4f} % at 16, {full:+.4f} % at 31", flush=True)
    print(f"detection {result['detection'] * 100:+.4f} % with the output {result['balance'] * 100:+.3f} % "
          f"from the tap in peak-to-peak", flush=True)

    # vc's spread over the draws is printed for the split over the master's blocks; the row
    # master_spread holds the replica's tracking error at code 16, which carries it into the
    # slave's corner. The tracking at codes 0 and 31 and the terms after it have no row of their
    # own, because each enters f3db_khz, which fc_model_mismatch and model_agreement hold.
    print(f"vc16_mv = {result['vc16_v'] * 1e3:.2f}")
    print(f"master_tracking_pct = {middle:.4f}")
    print(f"master_tracking0_pct = {zero:.4f}")
    print(f"master_tracking31_pct = {full:.4f}")
    # C_X's base in units, from the master deck's copies of the bank; no row, because it enters
    # f3db_khz through the bank's ratios, and make mc-residual replays each draw from it
    print(f"base_units = {result['tuning'].base_units:.5f}")
    print(f"raw_khz = {result['raw_hz'] / 1e3:.3f}")
    print(f"detection_error_pct = {abs(result['detection']) * 100:.4f}")
    print(f"tap_ratio = {result['tap_ratio']:.5f}")
    print(f"compared_pp_mv = {result['compared_pp'] * 1e3:.2f}")
    print(f"comparison_pct = {result['comparison'] * 100:.4f}")
    print(f"tone_pct = {result['tone'] * 100:.4f}")
    for name, value in result["split"].items():
        print(f"{name}_pct = {value * 100:.4f}")
    print(f"hand_over_pct = {result['hand_over'] * 100:.5f}")
    print(f"code = {result['code']}")
    print(f"f3db_khz = {result['f3db_hz'] / 1e3:.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ngspice CPU time {cpu:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, trip.TripError, ToneError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
