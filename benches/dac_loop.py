#!/usr/bin/env python3
"""Phase margin of the DAC's common-mode loop"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tuned_lowpass import measure, spice  # noqa: E402

STEPS = ("idle", "top")

# The slow amplifier and the fast path share the sense node cms, so the one common-mode loop is
# broken where cms meets both input gates. Each gate line gets its own node in a copy of the cell.
SENSE_GATES = ("xmc1", "xmf1")


def open_dac(text):
    """sine_dac with cms at the two sensing gates moved to a port of its own."""
    header = re.compile(r"^\.subckt sine_dac (.*)$", re.MULTILINE)
    found = header.search(text)
    if not found:
        raise spice.SimulationError("no .subckt sine_dac line in the DAC's netlist")
    text = header.sub(lambda match: f".subckt sine_dac_open {match.group(1)} cms cms_gate", text)
    text = re.sub(r"^\.ends sine_dac\b", ".ends sine_dac_open", text, flags=re.MULTILINE)
    for name in SENSE_GATES:
        line = re.compile(rf"^({name} \S+) cms ", re.MULTILINE)
        text, count = line.subn(r"\1 cms_gate ", text)
        if count != 1:
            raise spice.SimulationError(f"{name} has no single gate on cms in the DAC's netlist")
    return text


def main():
    env = spice.environment()
    workdir = env["dir"]
    dac = open_dac((spice.ROOT / "cells" / "sine_dac.spice").read_text())
    body = (spice.ROOT / "benches" / "dac_loop_gain.sp").read_text()
    # The level shifter's latch is bistable, and with it unset the operating point failed at tt
    # (gmin and source stepping, then the transient fallback). Start it in the calibration
    # position that cal_en sets. Setting the DAC's outputs at vdd/2 as well made tt fail again.
    vddh = env["vddh"]
    nodeset = (f".nodeset v(xshift.na)={vddh:.4g} v(xshift.nb)={2 * vddh / 3:.4g} "
               f"v(g_dac)={vddh:.4g} v(g_sig)=0\n")
    deck = spice.deck_head(env, "DAC common-mode loop gain") + dac + "\n" + nodeset + body + ".end\n"
    spice.run(deck, "dac_loop_gain", workdir)

    # worst step
    margins, unities = [], []
    for index, step in enumerate(STEPS):
        data = spice.read_table(workdir / f"loop_dac_cm_{index}.txt", ["freq", "real", "imag"])
        margin = measure.phase_margin_deg(data["freq"], data["real"], data["imag"])
        unity = measure.unity_frequency_hz(data["freq"], data["real"], data["imag"])
        print(f"{step} step: unity {unity / 1e6:.3f} MHz, phase margin {margin:.2f} deg", flush=True)
        margins.append(margin)
        unities.append(unity)

    # the unity frequency is printed for the reader; the tone needs no bandwidth from this loop
    # beyond its margin, so no row holds it
    print(f"unity_dac_cm_mhz = {min(unities) / 1e6:.3f}")
    print(f"pm_dac_cm_deg = {measure.worst(margins, 'min'):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"DAC loop-gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
