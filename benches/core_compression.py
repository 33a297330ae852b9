#!/usr/bin/env python3
"""Gain of the biquad core at the calibration tone's amplitude"""

# The calibration holds |H(200 kHz)| against a fixed ratio, so any compression of the slave by
# the tone moves the calibrated corner by the same fraction. The tone's fundamental drives the
# DAC path here; the staircase's harmonics fall far down the filter's skirt.

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from core_bench import (LOWEST_HZ, OP_SETTINGS, TARGET_HZ, core_circuit, filtered_vc, search_vc,  # noqa: E402
                        small_signal)
from core_measure import ToneError, gain_change_pct, tone_phasor  # noqa: E402
from tuned_lowpass import measure, spice  # noqa: E402

TONE_HZ = 200e3
TONE_PEAK_V = 0.15
SMALL_PEAK_V = 0.015
PERIODS = 7
MEASURED_PERIODS = 3
# first guess of the slave input over the source; the small run measures it
SOURCE_GAIN = 0.2


def tone_gain(env, name, vc, drive, periods=PERIODS, cm="{vdd/2}", slave_first=False):
    """Fundamental of the differential output over that of the slave's input, and the input's peak a side.

    The last MEASURED_PERIODS of PERIODS are measured, with the drive at the DC level CM.
    SLAVE_FIRST is passed to core_circuit.
    """
    sources = (
        f"vdp drive_p 0 dc {cm} sin({cm} {drive:.6f} {TONE_HZ:g})",
        f"vdn drive_n 0 dc {cm} sin({cm} {-drive:.6f} {TONE_HZ:g})",
    )
    stop = periods / TONE_HZ
    deck = spice.deck_head(env, "Tone gain of the biquad core") + core_circuit(
        "dac", *sources, filtered_vc(vc), slave_first) + f"""
.options reltol=1e-5
.control
set num_threads=1
{OP_SETTINGS}
save outp outn slave_p slave_n
tran 5n {stop:.6e} 0 5n
let output = v(outp) - v(outn)
let input = v(slave_p) - v(slave_n)
set wr_singlescale
unset wr_vecnames
wrdata {name}.txt output input
.endc
.end
"""
    spice.run(deck, name, env["dir"])
    data = spice.read_table(env["dir"] / f"{name}.txt", ["time", "output", "input"])
    output = tone_phasor(data["time"], data["output"], TONE_HZ, MEASURED_PERIODS)
    source = tone_phasor(data["time"], data["input"], TONE_HZ, MEASURED_PERIODS)
    return abs(output) / abs(source), abs(source) / 2


def ac_gain(env, vc):
    """Small-signal |H(200 kHz)| from an AC run at the same vc."""
    return small_signal(env, "compression_ac", "dac", vc, [TONE_HZ], "Small-signal gain of the biquad core")["gain"][0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lowest", action="store_true", help="at the lowest vc that the search reaches (code 0)")
    args = parser.parse_args()
    env = spice.environment()

    target = LOWEST_HZ if args.lowest else TARGET_HZ
    vc = search_vc(env, "compression_search", "dac", target)

    # same transient at the tone's amplitude and a tenth of it
    drive = SMALL_PEAK_V / SOURCE_GAIN
    small, small_peak = tone_gain(env, "compression_small", vc, drive)
    print(f"small tone: {small_peak * 1e3:.2f} mV peak a side, gain {small:.6f}", flush=True)
    drive *= TONE_PEAK_V / small_peak
    large, large_peak = tone_gain(env, "compression_large", vc, drive)
    print(f"tone: {large_peak * 1e3:.2f} mV peak a side, gain {large:.6f}", flush=True)
    if abs(large_peak / TONE_PEAK_V - 1) > 0.02:
        raise spice.SimulationError(f"tone reached {large_peak * 1e3:.1f} mV peak a side, not 150")

    # The small tone against AC shows what the transient itself contributes.
    reference = ac_gain(env, vc)
    floor = gain_change_pct(small, reference)
    change = gain_change_pct(large, small)
    print(f"gain change {change:+.3f} % (negative reads low), small tone against AC {floor:+.3f} %")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ngspice CPU time {cpu:.1f} s")
    print(f"compression_pct = {abs(change):.4f}")
    print(f"transient_floor_pct = {abs(floor):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ToneError) as error:
        print(f"compression bench failed: {error}", file=sys.stderr)
        sys.exit(1)
