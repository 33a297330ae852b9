"""Whole-circuit transient decks with the co-simulated logic"""

import math
import subprocess

from tuned_lowpass import spice

DECK = spice.ROOT / "benches" / "whole.sp"
SLOT = "*@ "

# The clock source in the deck runs at this rate
CLOCK_HZ = 3.2e6
# forced steps through a strobe: from 2 ns ahead of the clock edge for 20 ns, 0.5 ns apart
FINE_LEAD = 2e-9
FINE_WINDOW = 20e-9
FINE_STEP = 0.5e-9


def compile_logic(workdir):
    """Compile the controller for d_cosim into the run folder."""
    target = workdir / "cal_ctrl.vvp"
    sources = [spice.ROOT / "rtl" / "cal_ctrl.sv", spice.ROOT / "rtl" / "cal_ctrl_cosim.sv"]
    print("compiling cal_ctrl for co-simulation", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sources)], check=True)
    return target


def _ramp(start_us):
    """PWL points of a supply held at 0 until START_US, then at full value 1 us later."""
    held = f"{start_us:g}u 0 " if start_us > 0 else ""
    return f"0 0 {held}{start_us + 1:g}u"


def _select(trim_sel, select_rise_us):
    """Source of trim_sel: held low, held high, or raised at SELECT_RISE_US."""
    if select_rise_us is None:
        return "{vdd}" if trim_sel else "0"
    if trim_sel or select_rise_us <= 0:
        raise ValueError("trim_sel is raised at a positive time or held, not both")
    return f"pwl(0 0 {select_rise_us:g}u 0 {select_rise_us + 0.01:g}u {{vdd}})"


def _input(signal):
    """Sources of inp and inn: mid supply, or an antiphase sine of SIGNAL = (peak, frequency)."""
    if signal is None:
        return ["vin_p in_p 0 {vdd/2}", "vin_n in_n 0 {vdd/2}"]
    peak, frequency = signal
    if not (peak > 0 and frequency > 0):
        raise ValueError(f"signal {signal} needs a positive peak and frequency")
    return [f"vin_p in_p 0 dc {{vdd/2}} sin({{vdd/2}} {peak:g} {frequency:g})",
            f"vin_n in_n 0 dc {{vdd/2}} sin({{vdd/2}} {-peak:g} {frequency:g})"]


def first_edge_s(reset_release_us):
    """Time of the bench clock's first rising edge after the reset release."""
    period = 1.0 / CLOCK_HZ
    return (math.floor(reset_release_us * 1e-6 / period - 0.5) + 1.5) * period


def _fine_steps(times):
    """Source lines that force timepoints FINE_STEP apart for FINE_WINDOW after each of TIMES."""
    points = ["0 0"]
    for start in sorted(times):
        for index in range(int(FINE_WINDOW / FINE_STEP) + 1):
            points.append(f"{(start + index * FINE_STEP) * 1e9:.3f}n {1e-6 * (index % 2):g}")
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return ["vfine fine 0 pwl(", *["+ " + line for line in lines], "+ )", "rfine fine 0 1meg"]


def fill(template, title, slots):
    """TEMPLATE with TITLE as its first line and each slot line replaced by the lines SLOTS gives it.

    Every slot must be filled exactly once, and every entry of SLOTS must have its slot.
    """
    lines = template.splitlines()
    if not lines:
        raise ValueError("empty deck template")
    filled = [title]
    used = []
    for line in lines[1:]:
        if not line.startswith(SLOT):
            filled.append(line)
            continue
        name = line[len(SLOT):].strip()
        if name not in slots:
            raise ValueError(f"no lines for the deck's slot '{name}'")
        if name in used:
            raise ValueError(f"the deck's slot '{name}' appears twice")
        used.append(name)
        filled.extend(slots[name])
    missing = [name for name in slots if name not in used]
    if missing:
        raise ValueError("no slot in the deck for " + ", ".join(missing))
    return "\n".join(filled) + "\n"


def transient_deck(env, logic, title, reset_release_us, stop_us, probes, data_file, trim_sel=False,
                   vdd_start_us=0.0, vddh_start_us=0.0, select_rise_us=None, trim_word=0, fine_times=(),
                   signal=None):
    """Supply ramps, clock, reset release and ADC load around tuned_lowpass; writes PROBES to DATA_FILE.

    trim_sel is held high with TRIM_SEL, or raised at SELECT_RISE_US; trim_ext carries TRIM_WORD.
    FINE_TIMES are instants, in seconds, after which the solver takes short steps (the comparator's strobes).
    SIGNAL is (peak a side in V, frequency in Hz) of an antiphase sine on inp and inn; without it both sit at vdd/2.
    """
    select = _select(trim_sel, select_rise_us)
    if not 0 <= trim_word < 32:
        raise ValueError(f"trim word {trim_word} outside 0 to 31")
    head = spice.deck_head(env, title).splitlines()

    # the bench's own lines, slot by slot
    slots = {
        "corner": head[1:],
        "logic": [
            f".include {spice.ROOT / 'cells' / 'tuned_lowpass.spice'}",
            f'.model cal_logic d_cosim simulation="ivlng" sim_args=["{logic}"]',
        ],
        "supplies": [
            f"vvdd vdd 0 pwl({_ramp(vdd_start_us)} {{vdd}})",
            f"vvddh vddh 0 pwl({_ramp(vddh_start_us)} {{vddh}})",
        ],
        "reset": [f"vrst rst_source 0 pwl(0 0 {reset_release_us}u 0 {reset_release_us + 0.01}u {{vdd}})"],
        "select": [f"vsel sel_source 0 {select}"],
        "input": _input(signal),
        "trim word": [f"rext{index} trim_ext{index} {'vdd' if trim_word >> index & 1 else '0'} 1k"
                      for index in range(5)],
        "short steps": _fine_steps([time - FINE_LEAD for time in fine_times]) if fine_times else [],
        "save": [f"save {probes}"],
        "tran": [f"tran 20n {stop_us}u 0 100n"],
        "wrdata": [f"wrdata {data_file} {probes}"],
    }
    return fill(DECK.read_text(), head[0], slots)
