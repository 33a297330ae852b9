"""Whole-circuit transient decks with the co-simulated logic"""

import math
import subprocess

from tuned_lowpass import spice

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


def transient_deck(env, logic, title, reset_release_us, stop_us, probes, data_file, trim_sel=False,
                   vdd_start_us=0.0, vddh_start_us=0.0, select_rise_us=None, trim_word=0, fine_times=()):
    """Supply ramps, clock, reset release and ADC load around tuned_lowpass; writes PROBES to DATA_FILE.

    trim_sel is held high with TRIM_SEL, or raised at SELECT_RISE_US; trim_ext carries TRIM_WORD.
    FINE_TIMES are instants, in seconds, after which the solver takes short steps (the comparator's strobes).
    """
    period = 1.0 / CLOCK_HZ
    select = _select(trim_sel, select_rise_us)
    if not 0 <= trim_word < 32:
        raise ValueError(f"trim word {trim_word} outside 0 to 31")
    fine = []
    if fine_times:
        fine = [
            "",
            "* short steps through each strobe of the comparator",
            "* At the loose truncation below, a long step could land the latch in either state while its",
            "* input was a few millivolts, which moved its trip about 0.4 mV up at the hold nodes.",
            *_fine_steps([time - FINE_LEAD for time in fine_times]),
        ]
    lines = [
        spice.deck_head(env, title),
        f".include {spice.ROOT / 'cells' / 'tuned_lowpass.spice'}",
        f'.model cal_logic d_cosim simulation="ivlng" sim_args=["{logic}"]',
        "",
        "* supplies ramp up in 1 us each",
        f"vvdd vdd 0 pwl({_ramp(vdd_start_us)} {{vdd}})",
        f"vvddh vddh 0 pwl({_ramp(vddh_start_us)} {{vddh}})",
        "",
        "* 3.2 MHz clock through 50 Ohm, controls through 1 kOhm",
        f"vclk clk_source 0 pulse(0 {{vdd}} {period / 2:.6e} 1n 1n {period / 2 - 1e-9:.6e} {period:.6e})",
        "rclk clk_source clk 50",
        f"vrst rst_source 0 pwl(0 0 {reset_release_us}u 0 {reset_release_us + 0.01}u {{vdd}})",
        "rrst rst_source rst_n 1k",
        f"vsel sel_source 0 {select}",
        "rsel sel_source trim_sel 1k",
        *[f"rext{index} trim_ext{index} {'vdd' if trim_word >> index & 1 else '0'} 1k" for index in range(5)],
        "",
        "* reference current, 10 uA, into the pin's pad and wire capacitance",
        "* Without the pin's capacitance the slow corner stopped on 'timestep too small' at iref.",
        "iref vdd iref 10u",
        "xwiref iref 0 cparasitic c=1p",
        "",
        "* signal input held at mid supply through 100 Ohm",
        "vin_cm in_cm 0 {vdd/2}",
        "rinp in_cm inp 100",
        "rinn in_cm inn 100",
        "",
        "* ADC load, 2 pF and 100 kOhm a side",
        "vadc adc_cm 0 {vdd/2}",
        "cadc_p outp 0 2p",
        "cadc_n outn 0 2p",
        "radc_p outp adc_cm 100k",
        "radc_n outn adc_cm 100k",
        "",
        "xdut inp inn outp outn vdd 0 vddh clk iref rst_n trim_sel",
        "+ trim_ext0 trim_ext1 trim_ext2 trim_ext3 trim_ext4 cal_done trim0 trim1 trim2 trim3 trim4 tuned_lowpass",
        *fine,
        "",
        "* Looser truncation tolerances, for XSPICE devices too: a master run at trtol 50 and",
        "* reltol 1e-3 settled within 0.8 mV of reltol 1e-4 and trtol 7 in a sixth of the time.",
        ".option reltol=1e-3 trtol=50 xtrtol=50",
        "",
        ".control",
        "set num_threads=1",
        f"save {probes}",
        f"tran 20n {stop_us}u 0 100n",
        "set wr_singlescale",
        f"wrdata {data_file} {probes}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)
