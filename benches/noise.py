#!/usr/bin/env python3
"""Output noise of the biquad core at its calibrated vc"""

# The figure is an estimate from .noise on the core's operating point. The clocked master has no
# operating point for .noise, so vc comes from a searched level through the master's ripple
# filter, whose resistors are in the run. ngspice has no periodic noise analysis, so noise that
# the master's 3.2 MHz clock folds onto vc is not in the figure.

import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from core_bench import OP_SETTINGS, TARGET_HZ, core_circuit, filtered_vc, search_vc  # noqa: E402
from tuned_lowpass import measure, spice  # noqa: E402

BAND_HZ = (1e3, 200e3)
SWEEP_HZ = (800, 250e3)
CONTRIBUTION = re.compile(r"^onoise_total_(\S.*?)\s*=\s*(\S+)\s*$", re.MULTILINE)


def shorted_core_resistors(netlist):
    """Bodies of the core's rppd instances with both ends on one net, as the noise log names them.

    The drawn core's dummy resistors have both ends on vss and make no output noise.
    """
    names, inside = set(), False
    for line in netlist.read_text().lower().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "lpf_core"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and len(fields) > 4 and "rppd" in fields and fields[1] == fields[2]:
            names.add(f"n.xdut.{fields[0]}.nr1_body thermal noise")
    return names


def main():
    env = spice.environment()
    vc = search_vc(env, "noise_search", "signal", TARGET_HZ)

    # noise at the differential output, per-device totals over the band
    sources = ("vdp drive_p 0 dc {vdd/2} ac 1", "vdn drive_n 0 dc {vdd/2}")
    deck = spice.deck_head(env, "Output noise of the biquad core") + core_circuit(
        "signal", *sources, filtered_vc(vc)) + f"""
.control
set num_threads=1
{OP_SETTINGS}
noise v(outp,outn) vdp dec 50 {SWEEP_HZ[0]:g} {SWEEP_HZ[1]:g} 1
setplot noise1
set wr_singlescale
unset wr_vecnames
wrdata noise_density.txt onoise_spectrum
setplot noise2
print all
.endc
.end
"""
    log = spice.run(deck, "noise", env["dir"])

    # every contribution must be a real, non-negative number
    contributions = [(name, float(value)) for name, value in CONTRIBUTION.findall(log)]
    if not contributions:
        raise spice.SimulationError("no per-device noise contributions in the log")
    negative = [name for name, value in contributions if not value >= 0]
    print(f"noise contributions: {len(contributions)}, negative or not a number: {len(negative)}", flush=True)
    for name in negative[:10]:
        print(f"  negative: {name}", flush=True)

    # the rppd bodies must make thermal noise
    dummies = shorted_core_resistors(env["netlist"])
    resistors = [value for name, value in contributions if name.endswith("_body thermal noise") and name not in dummies]
    silent = sum(1 for value in resistors if not value > 0)
    print(f"rppd bodies with thermal noise: {len(resistors) - silent} of {len(resistors)}, "
          f"{len(dummies)} shorted dummies left out", flush=True)
    if negative or not resistors or silent:
        raise spice.SimulationError("implausible noise contributions")

    # largest contributors, for the record
    ranked = sorted(contributions, key=lambda item: item[1], reverse=True)
    total = sum(value for _, value in contributions)
    for name, value in ranked[:5]:
        print(f"  {100 * value / total:5.1f} % {name}", flush=True)

    data = spice.read_table(env["dir"] / "noise_density.txt", ["freq", "density"])
    noise = measure.integrated_noise_vrms(data["freq"], data["density"], *BAND_HZ)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"vc {vc:.4f} V, ngspice CPU time {cpu:.1f} s", flush=True)
    print(f"vn_uvrms = {noise * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
