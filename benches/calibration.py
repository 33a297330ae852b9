"""Power-up calibration of the whole circuit, then AC of the slave"""

import subprocess
import sys

import numpy as np

from tuned_lowpass import measure, model_runs, spice, whole

RESET_RELEASE_US = 5.0
STOP_US = 330.0
CURRENT_WINDOW_US = 10.0
BIT_ENDS_CLOCKS = [160 + 164 * (index + 1) for index in range(5)]


def ac_deck(env, vc):
    lines = [
        spice.deck_head(env, "Slave filter response at the calibrated control voltage"),
        "vvdd vdd 0 {vdd}",
        "vvddh vddh 0 {vddh}",
        "vcm vcm 0 {vdd/2}",
        f"vvc vc 0 {vc:.6f}",
        "",
        "* opamp bias, 10 uA each",
        "ib1 vdd ib1 10u",
        "ib2 vdd ib2 10u",
        "",
        "* differential source at mid supply through the input switch",
        "vin_p src_p vcm dc 0 ac 0.5",
        "vin_n src_n vcm dc 0 ac -0.5",
        "rsrc_p src_p inp 100",
        "rsrc_n src_n inn 100",
        "xmux inp inn vcm vcm slave_p slave_n vddh 0 0 input_mux",
        "",
        "xcore slave_p slave_n outp outn vc vcm ib1 ib2 vdd 0 lpf_core",
        "",
        "* ADC load",
        "cadc_p outp 0 2p",
        "cadc_n outn 0 2p",
        "radc_p outp vcm 100k",
        "radc_n outn vcm 100k",
        "",
        ".control",
        "set num_threads=1",
        "ac dec 100 1k 10meg",
        "set wr_singlescale",
        "wrdata response.txt mag(v(outp)-v(outn))",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def code_at(table, time):
    bits = [np.interp(time, table["time"], table[f"trim{index}"]) for index in range(5)]
    return sum((1 << index) for index, level in enumerate(bits) if level > 0.5 * table["vdd"])


def main():
    env = spice.environment()
    workdir = env["dir"]
    logic = whole.compile_logic(workdir)

    # whole-circuit transient
    probes = "v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.vc) i(vvdd) i(vvddh)"
    deck = whole.transient_deck(env, logic, "Power-up calibration of the tuned low-pass filter",
                                RESET_RELEASE_US, STOP_US, probes, "calibration.txt")
    spice.run(deck, "calibration", workdir, timeout=3600)
    table = spice.read_table(
        workdir / "calibration.txt",
        ["time", "cal_done", "trim0", "trim1", "trim2", "trim3", "trim4", "vc", "i_vdd", "i_vddh"],
    )
    table["vdd"] = env["vdd"]
    time = table["time"]

    done_s = measure.crossing_time(time, table["cal_done"], 0.5 * env["vdd"], rising=True, after=RESET_RELEASE_US * 1e-6)
    print(f"cal_done at {done_s * 1e6:.2f} us", flush=True)
    if time[-1] < done_s + CURRENT_WINDOW_US * 1e-6:
        raise spice.SimulationError("transient ends before the current window after cal_done")

    # code after each bit's decision
    period = 1.0 / whole.CLOCK_HZ
    start = RESET_RELEASE_US * 1e-6
    sequence = [code_at(table, start + (clocks + 8) * period) for clocks in BIT_ENDS_CLOCKS]
    final_code = code_at(table, time[-1])

    # supply current over whole clock periods at the end
    window = (time >= time[-1] - CURRENT_WINDOW_US * 1e-6)
    current = -(table["i_vdd"] + table["i_vddh"])
    i_total = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    vc = float(np.mean(table["vc"][window]))

    # small-signal response at the final control voltage
    spice.run(ac_deck(env, vc), "response", workdir)
    response = spice.read_table(workdir / "response.txt", ["freq", "magnitude"])
    f3db = measure.f3db_hz(response["freq"], response["magnitude"])

    for bit, code in zip(range(4, -1, -1), sequence):
        print(f"code_after_bit{bit} = {code}")
    print(f"code = {final_code}")
    print(f"vc_v = {vc:.4f}")
    print(f"done_us = {done_s * 1e6:.2f}")
    print(f"i_total_ma = {i_total * 1e3:.4f}")
    print(f"f3db_khz = {f3db / 1e3:.3f}", flush=True)

    # the model's calibrated corner from block runs at the same corner
    predicted = model_runs.predict(env)
    print(f"model_f3db_khz = {predicted['f3db_hz'] / 1e3:.3f}")
    print(f"model_code = {predicted['code']}")
    print(f"model_error_pct = {100.0 * abs(predicted['f3db_hz'] - f3db) / f3db:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, subprocess.CalledProcessError) as error:
        print(f"calibration bench failed: {error}", file=sys.stderr)
        sys.exit(1)
