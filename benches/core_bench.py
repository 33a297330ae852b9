"""Biquad core with its neighbours, for the core benches"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tuned_lowpass import measure, spice  # noqa: E402

TARGET_HZ = 200e3
# Code 0 puts 0.92 of the code-16 C_X in the master, so the search reaches no lower corner
LOWEST_HZ = 0.92 * TARGET_HZ
VC_LOW = 1.3
VC_HIGH = 3.0
# secant search: steps at most, first step, and the accepted |ln(f3 / target)|
SEARCH_STEPS = 10
FIRST_STEP_V = 0.05
SEARCH_TOLERANCE = 2e-5
# Newton fails on the operating point with the ripple filter in place, and the transient op that
# follows stops at 10 us by default, which leaves vc about 3 % short of its level behind the
# filter (time constant near 3 us). Go straight to a 40 us transient op: the failed Newton and
# gmin steps leave a start from which it can stop with timestep too small or rail the opamps.
OP_SETTINGS = "optran 0 0 0 100n 40u 0"
# largest accepted difference between vc at the operating point and its level
VC_SETTLED_V = 1e-3


def core_circuit(path, drive_p, drive_n, vc_lines, slave_first=False):
    """lpf_core behind the input multiplexer, loaded by the ADC and the peak detectors.

    PATH is "signal" or "dac": the multiplexer side that carries the drive. The drive lines
    define nodes drive_p and drive_n; vc_lines define node vc. SLAVE_FIRST puts lpf_core and the
    multiplexer ahead of every other instance, so that a mismatch draw gives them the values that
    the model's other decks give them.
    """
    if path not in ("signal", "dac"):
        raise ValueError(f"unknown path {path}")
    on, off = ("g_sig", "g_dac") if path == "signal" else ("g_dac", "g_sig")
    source_p, source_n = ("inp", "inn") if path == "signal" else ("dacp", "dacn")
    idle_p, idle_n = ("dacp", "dacn") if path == "signal" else ("inp", "inn")
    lines = [
        "* supplies, common mode and the opamps' bias references",
        "vdd vdd 0 {vdd}",
        "vddh vddh 0 {vddh}",
        "vcmref vcmref 0 {vdd/2}",
        "rcm vcmref vcm 10k",
        "iib1 vdd ib1 10u",
        "iib2 vdd ib2 10u",
        "",
        "* control voltage",
        *vc_lines,
        "",
        "* multiplexer gates from the bench through 1 kOhm",
        f"rgon vddh {on} 1k",
        f"rgoff {off} 0 1k",
    ]
    if path == "dac":
        lines += [
            "",
            "* tone through the DAC's load string",
            f"rsp drive_p {source_p} 10k",
            f"rsn drive_n {source_n} 10k",
            f"xload {source_p} {source_n} tapp tapn 0 dac_load",
        ]
    else:
        lines += [
            "",
            "* signal source impedance",
            f"rsp drive_p {source_p} 1k",
            f"rsn drive_n {source_n} 1k",
        ]
    slave = ["xdut slave_p slave_n outp outn vc vcm ib1 ib2 vdd 0 lpf_core",
             "xmux inp inn dacp dacn slave_p slave_n g_sig g_dac 0 input_mux"]
    if slave_first:
        # ngspice draws each instance's mismatch in netlist order
        lines = ["* slave and multiplexer first, for the same mismatch as in the model's decks", *slave, ""] + lines
    lines += [
        drive_p,
        drive_n,
        f"ridle1 {idle_p} vcm 10k",
        f"ridle2 {idle_n} vcm 10k",
        *([] if slave_first else [slave[1]]),
        "xcsp slave_p 0 cparasitic c=50f",
        "xcsn slave_n 0 cparasitic c=50f",
        "",
        *([] if slave_first else [slave[0], ""]),
        "* ADC and peak detector load, returned to the ADC's own reference",
        "vadc adcref 0 {vdd/2}",
        "cadc1 outp adcref 2p",
        "cadc2 outn adcref 2p",
        "radc1 outp adcref 100k",
        "radc2 outn adcref 100k",
        "cpd1 outp adcref 100f",
        "cpd2 outn adcref 100f",
        "",
    ]
    return "\n".join(lines)


def filtered_vc(level):
    """vc through the master's ripple filter from a bench level at its input."""
    return [f"vraw vcraw 0 {level:.6f}", "xflt vcraw vc 0 master_filter"]


def search_vc(env, name, path, target_hz):
    """Search the level behind the ripple filter until the core's -3 dB frequency is TARGET_HZ."""
    drive = ("vdp drive_p 0 dc {vdd/2} ac 0.5", "vdn drive_n 0 dc {vdd/2} ac 0.5 180")
    deck = spice.deck_head(env, "Search of vc for the biquad core") + core_circuit(
        path, *drive, filtered_vc(1.9)) + f"""
.control
set num_threads=1
{OP_SETTINGS}
save outp outn slave_p slave_n vc
* secant steps on ln(f3 / target) from the middle of the range, which converge in a few AC runs
* The search's vectors are made before the first AC, in the constant plot, so every later plot sees them.
let target = {target_hz:g}
let vprev = 0
let gprev = 0
let vnow = {(VC_LOW + VC_HIGH) / 2:.4f}
let gnow = 0
let vnext = 0
let vc_search = 0
let converged = 0
let step = 0
while step < {SEARCH_STEPS}
  alter vraw = vnow
  ac dec 40 10k 1meg
  let hdb = db(v(outp) - v(outn)) - db(v(slave_p) - v(slave_n))
  let f3 = -1
  meas ac g0 find hdb at=10k
  let level = g0 - 3.0103
  meas ac f3 when hdb=level
  if f3 < 0
    echo "search failed: no -3 dB point at vc = $&vnow"
    quit 1
  end
  let gnow = ln(f3 / target)
  if abs(gnow) < {SEARCH_TOLERANCE:g}
    let converged = 1
    break
  end

  * a fixed first step towards the target, then secant steps
  if step = 0
    let vnext = vnow - {FIRST_STEP_V} * gnow / abs(gnow)
  else
    let vnext = vnow - gnow * (vnow - vprev) / (gnow - gprev)
  end
  if vnext < {VC_LOW}
    let vnext = {VC_LOW}
  end
  if vnext > {VC_HIGH}
    let vnext = {VC_HIGH}
  end
  let vprev = vnow
  let gprev = gnow
  let vnow = vnext
  let step = step + 1
end
let vc_search = vnow
print converged
print vc_search
alter vraw = vc_search
op
let vc_op = v(vc)
print vc_op
ac dec 100 1k 2meg
let response = mag(v(outp) - v(outn)) / mag(v(slave_p) - v(slave_n))
set wr_singlescale
unset wr_vecnames
wrdata {name}_response.txt response
.endc
.end
"""
    log = spice.run(deck, name, env["dir"])
    if spice.measured(log, "converged") != 1:
        raise spice.SimulationError(f"vc search did not converge in {SEARCH_STEPS} steps")
    vc = spice.measured(log, "vc_search")
    check_operating_point(log, vc)

    # check the corner from the written response, not from the search's own measure
    data = spice.read_table(env["dir"] / f"{name}_response.txt", ["freq", "magnitude"])
    corner = measure.f3db_hz(data["freq"], data["magnitude"])
    print(f"vc search: {vc:.4f} V gives f3dB = {corner / 1e3:.2f} kHz against {target_hz / 1e3:.1f}", flush=True)
    if abs(corner / target_hz - 1) > 0.005:
        raise spice.SimulationError(f"vc search ended at {corner / 1e3:.2f} kHz, not {target_hz / 1e3:.1f}")
    if not VC_LOW + 0.01 < vc < VC_HIGH - 0.01:
        raise spice.SimulationError(f"vc search ran to the end of its range at {vc:.3f} V")
    return vc


def small_signal(env, name, path, vc, frequencies, title, cm="{vdd/2}", sweep=False, slave_first=False):
    """AC gains of the core behind the multiplexer at each of FREQUENCIES, vc set behind the filter.

    Returns per frequency the gain from the slave's input pins to its output, from the driven
    multiplexer inputs (inp and inn, or dacp and dacn) to the output, and from the drive to the
    slave's pins. CM is the drive's DC level. With SWEEP it also returns the -3 dB frequency of the
    output over the driven multiplexer inputs. SLAVE_FIRST is passed to core_circuit.
    """
    if not frequencies or any(not freq > 0 for freq in frequencies):
        raise ValueError(f"frequencies {frequencies} must be positive")
    source_p, source_n = ("inp", "inn") if path == "signal" else ("dacp", "dacn")
    drive = (f"vdp drive_p 0 dc {cm} ac 0.5", f"vdn drive_n 0 dc {cm} ac 0.5 180")
    count = len(frequencies)
    points = []
    for index, freq in enumerate(frequencies):
        points += [
            f"ac lin 1 {freq:g} {freq:g}",
            "let gain = mag(v(outp) - v(outn)) / mag(v(slave_p) - v(slave_n))",
            f"let source_gain = mag(v(outp) - v(outn)) / mag(v({source_p}) - v({source_n}))",
            "let input_gain = mag(v(slave_p) - v(slave_n)) / mag(v(drive_p) - v(drive_n))",
            *[f"let {quantity}{index} = {quantity}" for quantity in ("gain", "source_gain", "input_gain")],
            f"print gain{index} source_gain{index} input_gain{index}",
        ]
    sweep_lines = [
        "ac dec 100 1k 10meg",
        f"let response = mag(v(outp) - v(outn)) / mag(v({source_p}) - v({source_n}))",
        "set wr_singlescale",
        "unset wr_vecnames",
        f"wrdata {name}_response.txt response",
    ] if sweep else []
    deck = spice.deck_head(env, title) + core_circuit(path, *drive, filtered_vc(vc), slave_first) + "\n".join([
        ".control",
        "set num_threads=1",
        OP_SETTINGS,
        f"save outp outn slave_p slave_n vc {source_p} {source_n} drive_p drive_n",
        "op",
        "let vc_op = v(vc)",
        "print vc_op",
        *points,
        *sweep_lines,
        ".endc",
        ".end",
        "",
    ])
    log = spice.run(deck, name, env["dir"])
    check_operating_point(log, vc)
    result = {quantity: [spice.measured(log, f"{quantity}{index}") for index in range(count)]
              for quantity in ("gain", "source_gain", "input_gain")}
    if sweep:
        data = spice.read_table(env["dir"] / f"{name}_response.txt", ["freq", "magnitude"])
        result["f3db_hz"] = measure.f3db_hz(data["freq"], data["magnitude"])
    return result


def check_operating_point(log, level):
    """Fail unless vc at the last operating point equals its level behind the filter."""
    vc = spice.measured(log, "vc_op")
    if abs(vc - level) > VC_SETTLED_V:
        raise spice.SimulationError(f"vc at the operating point is {vc:.4f} V against its level {level:.4f} V")
