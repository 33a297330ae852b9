#!/usr/bin/env python3
"""Calibrated corner after temperature and supply drift with the trim word held"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tuned_lowpass import measure, model, model_runs, spice  # noqa: E402

# Temperature ends of the range, and the supply extremes at which the held word is used
TEMPERATURES = {"cold": -40.0, "hot": 85.0}
SUPPLIES = {"low": (1.08, 3.0), "high": (1.32, 3.6)}

# Half a step of the bank at code 0, the search's own resolution
SEARCH_TOLERANCE = 0.5 * model.BANK_STEP / model.BANK_FLOOR
EXTRA_TRIALS = 2

# Lock averages for a second try, in clocks
LONG_LOCK_ENDS = (160, 176, 192)


def at_point(env, name, temp, vdd, vddh):
    """A copy of ENV whose header sets TEMP and the supplies, in its own run folder."""
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".include {env['header']}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f".param vddh={vddh:g}",
        "",
    ]))
    point = dict(env)
    point.update({"dir": folder, "header": header, "temp": temp, "vdd": vdd, "vddh": vddh})
    return point


def corner_at(point, code):
    """Slave's -3 dB frequency with the master at CODE."""
    try:
        vc = model_runs.master_vc(point, code)
    except measure.MeasureError as error:
        # The master's slow tail at the hot end can outlast the model's lock; wait twice as long.
        print(f"  code {code}: {error}, locking again for twice as long", flush=True)
        vc = model_runs.master_vc(point, code, LONG_LOCK_ENDS)
    corner, _ = model_runs.raw_corner(point, vc)
    print(f"  code {code}: vc {vc:.4f} V, f-3dB {corner / 1e3:.3f} kHz", flush=True)
    return corner


def calibrate(point):
    """The word whose corner lies nearest 200 kHz, from code 16 and the bank's ratio, checked by a run."""
    raw = corner_at(point, model.CODE_START)
    code = min(range(1 << model.BITS), key=lambda trial: abs(model.corner_hz(raw, trial) - model.TARGET_HZ))
    corner = raw if code == model.CODE_START else corner_at(point, code)

    # step once or twice where the bank is not exactly proportional
    for _ in range(EXTRA_TRIALS):
        error = corner / model.TARGET_HZ - 1.0
        if abs(error) <= SEARCH_TOLERANCE:
            break
        step = -1 if error > 0 else 1
        if not 0 <= code + step < 1 << model.BITS:
            break
        code += step
        corner = corner_at(point, code)
    return code, corner


def main():
    env = spice.environment()
    print(f"drift with the word held, corner {env['corner']}", flush=True)
    held = []

    for start, end in (("cold", "hot"), ("hot", "cold")):
        # calibrate at one temperature end with the corner's own supplies
        print(f"calibrating {start} ({TEMPERATURES[start]:g} C)", flush=True)
        point = at_point(env, f"{start}_calibration", TEMPERATURES[start], env["vdd"], env["vddh"])
        code, calibrated = calibrate(point)

        # use that word at the other end, at both supply extremes
        for supply, (vdd, vddh) in SUPPLIES.items():
            print(f"holding code {code} at {end} ({TEMPERATURES[end]:g} C), {supply} supply", flush=True)
            point = at_point(env, f"{start}_to_{end}_{supply}", TEMPERATURES[end], vdd, vddh)
            corner = corner_at(point, code)
            drift = corner / calibrated - 1.0
            print(f"{start} to {end}, {supply} supply: {calibrated / 1e3:.3f} to {corner / 1e3:.3f} kHz, "
                  f"drift {drift * 100:+.3f} %", flush=True)
            held.append(corner)

    # The drift itself is printed as a line above; the row holds the corner in use.
    print(f"f3db_low_khz = {measure.worst(held, 'min') / 1e3:.3f}")
    print(f"f3db_high_khz = {measure.worst(held, 'max') / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
