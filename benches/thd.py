#!/usr/bin/env python3
"""THD of the biquad core at its calibrated vc"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tuned_lowpass import measure, spice  # noqa: E402

TARGET_HZ = 200e3
VC_LOW = 1.3
VC_HIGH = 3.0
SEARCH_STEPS = 14


def core_circuit(vc_line, source_p, source_n):
    """lpf_core driven through the input switch resistance and loaded as by the ADC and peak detectors."""
    return "\n".join([
        "* supplies, common mode and bias currents",
        "vdd vdd 0 {vdd}",
        "vcm vcm 0 {vdd/2}",
        vc_line,
        "iib1 vdd ib1 10u",
        "iib2 vdd ib2 10u",
        "",
        "* input through the input switch resistance",
        source_p,
        source_n,
        "rsp sp inp 130",
        "rsn sn inn 130",
        "",
        "xdut inp inn outp outn vc vcm ib1 ib2 vdd 0 lpf_core",
        "",
        "* ADC and peak detector load",
        "cadc1 outp vcm 2p",
        "cadc2 outn vcm 2p",
        "radc1 outp vcm 100k",
        "radc2 outn vcm 100k",
        "cpd1 outp vcm 100f",
        "cpd2 outn vcm 100f",
        "",
    ])


def search_vc(env, name):
    """Bisect the bench's vc source until the core's -3 dB frequency is 200 kHz; return vc."""
    sources = ("vsp sp 0 dc {vdd/2} ac 0.5", "vsn sn 0 dc {vdd/2} ac 0.5 180")
    deck = spice.deck_head(env, "Trim search of vc for the biquad core") + core_circuit(
        "vvc vc 0 1.9", *sources) + f"""
.control
set num_threads=1
save outp outn
let vlow = {VC_LOW}
let vhigh = {VC_HIGH}
let step = 0
while step < {SEARCH_STEPS}
  let vmid = (vlow + vhigh) / 2
  alter vvc = vmid
  ac dec 40 10k 1meg
  let hdb = db(v(outp) - v(outn))
  let f3 = -1
  meas ac g0 find hdb at=10k
  let level = g0 - 3.0103
  meas ac f3 when hdb=level
  if f3 < 0
    echo "search failed: no -3 dB point at vc = $&vmid"
    quit 1
  end
  if f3 > {TARGET_HZ}
    let vhigh = vmid
  else
    let vlow = vmid
  end
  let step = step + 1
end
let vc_search = (vlow + vhigh) / 2
print vc_search
alter vvc = vc_search
ac dec 100 1k 2meg
let response = mag(v(outp) - v(outn))
set wr_singlescale
unset wr_vecnames
wrdata {name}_response.txt response
.endc
.end
"""
    log = spice.run(deck, name, env["dir"])
    vc = spice.measured(log, "vc_search")

    # check the corner in Python, not from the search's own measure
    data = spice.read_table(env["dir"] / f"{name}_response.txt", ["freq", "magnitude"])
    corner = measure.f3db_hz(data["freq"], data["magnitude"])
    print(f"trim search: vc = {vc:.4f} V gives f3dB = {corner / 1e3:.2f} kHz", flush=True)
    if abs(corner / TARGET_HZ - 1) > 0.005:
        raise spice.SimulationError(f"trim search ended {corner / 1e3:.2f} kHz, not 200 kHz")
    if not VC_LOW + 0.01 < vc < VC_HIGH - 0.01:
        raise spice.SimulationError(f"trim search ran to the end of its range at vc = {vc:.3f} V")
    return vc


TONE_HZ = 10e3
PEAK_V = 0.2
PERIODS = 6
SETTLE_PERIODS = 2


def main():
    env = spice.environment()
    vc = search_vc(env, "thd_search")

    # 400 mVpp differential at 10 kHz, antiphase sides at vdd/2
    sources = (
        f"vsp sp 0 sin({{vdd/2}} {PEAK_V} {TONE_HZ:g})",
        f"vsn sn 0 sin({{vdd/2}} {-PEAK_V} {TONE_HZ:g})",
    )
    stop = PERIODS / TONE_HZ
    deck = spice.deck_head(env, "THD of the biquad core") + core_circuit(f"vvc vc 0 {vc:.6f}", *sources) + f"""
.control
set num_threads=1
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

    # whole periods after the settling ones
    keep = data["time"] >= SETTLE_PERIODS / TONE_HZ - 1e-12
    time, output = data["time"][keep], data["output"][keep]
    thd = measure.thd_db(time, output, TONE_HZ)
    swing = float(np.max(output) - np.min(output))
    print(f"output swing {swing * 1e3:.1f} mVpp differential", flush=True)
    print(f"vc_v = {vc:.4f}")
    print(f"thd_db = {thd:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"thd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
