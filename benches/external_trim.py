"""External trim word on the whole circuit from power-up, then AC of the slave"""

import argparse
import sys
from pathlib import Path

import numpy as np

from tuned_lowpass import measure, model_runs, spice, whole

RESET_RELEASE_US = 5.0
STOP_US = 45.0
TRIM_WORD = 20
PERIOD = 1.0 / whole.CLOCK_HZ

# cal_done rises at the third clock edge after the reset release, after the two synchroniser
# clocks, and its level is judged from the fifth edge to the end of the run
DONE_CLOCKS = 2
DONE_MARGIN_CLOCKS = 2

# The controls are judged once vdd is up: while it ramps, the kit buffers' outputs follow it part
# of the way (cal_en reached 0.16 V with vdd at 0.29 V at tt) and no block can yet switch on.
SUPPLY_UP_US = 1.0

# vc is the mean over the last window, and its settling the change from the window before
VC_WINDOW_US = 5.0
CURRENT_WINDOW_US = 10.0

def pin_code(table, time, supply):
    """Trim word on the buffered trim pins at TIME; fails unless every bit is a logic level."""
    code = 0
    for index in range(5):
        high, error = measure.logic_level(table["time"], table[f"trim{index}"], time, supply)
        if error > 0.1:
            raise measure.MeasureError(f"trim{index} is {error * 100:.0f} % of vdd from its rail at "
                                       f"{time * 1e6:.2f} us")
        code |= int(high) << index
    return code


def window_mean(time, signal, start, stop):
    """Time average of SIGNAL from START to STOP, by trapezoids, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"the window from {start * 1e6:.2f} to {stop * 1e6:.2f} us lies outside "
                                   "the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))


def settled_level(time, signal, end, window):
    """Mean of SIGNAL over the WINDOW before END, and its change from the window before that."""
    if window <= 0 or end - 2 * window < time[0]:
        raise measure.MeasureError("the two windows do not fit in the record")
    last = window_mean(time, signal, end - window, end)
    before = window_mean(time, signal, end - 2 * window, end - window)
    return last, last - before


def rail_distance_pct(time, signal, start, stop, supply, rail):
    """Largest distance of SIGNAL from RAIL ('high' or 'low') between START and STOP, in % of SUPPLY."""
    if supply <= 0:
        raise measure.MeasureError("supply must be positive")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("fewer than two points in the window")
    if rail == "high":
        distance = supply - signal[inside]
    elif rail == "low":
        distance = signal[inside]
    else:
        raise measure.MeasureError(f"unknown rail {rail!r}")
    return float(max(0.0, np.max(distance)) / supply * 100.0)


def trim_word(path):
    """The word to hold: TRIM_WORD, or the one written in the file at PATH."""
    if path is None:
        return TRIM_WORD
    text = Path(path).read_text().strip()
    if not text.isdigit() or not 0 <= int(text) < 32:
        raise ValueError(f"{path} holds {text!r}, not a trim word")
    return int(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--word-file", help="file holding the word to put on trim_ext, instead of 20")
    word = trim_word(parser.parse_args().word_file)
    env = spice.environment()
    workdir = env["dir"]
    supply = env["vdd"]
    logic = whole.compile_logic(workdir)

    # trim_sel high from power-up with trim_ext at the word
    columns = ["time", "cal_done", "trim0", "trim1", "trim2", "trim3", "trim4", "vc", "i_vdd", "i_vddh",
               "cal_en", "sel_dac"]
    probes = ("v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.vc) i(vvdd) i(vvddh) "
              "v(xdut.cal_en) v(xdut.sel_dac)")
    deck = whole.transient_deck(env, logic, "External trim word of the tuned low-pass filter from power-up",
                                RESET_RELEASE_US, STOP_US, probes, "external_trim.txt", trim_sel=True,
                                trim_word=word)
    spice.run(deck, "external_trim", workdir, progress="cosim:")
    table = spice.read_table(workdir / "external_trim.txt", columns)
    time = table["time"]
    end = float(time[-1])

    # pins and controls from cal_done's rise to the end
    first = whole.first_edge_s(RESET_RELEASE_US)
    judged = first + (DONE_CLOCKS + DONE_MARGIN_CLOCKS) * PERIOD
    code = pin_code(table, end, supply)
    done_low = rail_distance_pct(time, table["cal_done"], judged, end, supply, "high")
    print(f"trim pins read {code} at {end * 1e6:.1f} us; cal_done at most {done_low:.2f} % of vdd below vdd "
          f"from {judged * 1e6:.2f} us", flush=True)

    # the calibration blocks stay off once vdd is up
    up = SUPPLY_UP_US * 1e-6
    enable_high = rail_distance_pct(time, table["cal_en"], up, end, supply, "low")
    select_high = rail_distance_pct(time, table["sel_dac"], up, end, supply, "low")
    print(f"cal_en at most {enable_high:.3f} % and sel_dac at most {select_high:.3f} % of vdd from "
          f"{SUPPLY_UP_US:g} us, and at most {float(np.max(table['cal_en'][time < up])) * 1e3:.0f} and "
          f"{float(np.max(table['sel_dac'][time < up])) * 1e3:.0f} mV during the supply ramp", flush=True)

    # settled vc and the supply current at the end
    vc, vc_change = settled_level(time, table["vc"], end, VC_WINDOW_US * 1e-6)
    current = -(table["i_vdd"] + table["i_vddh"])
    i_total = window_mean(time, current, end - CURRENT_WINDOW_US * 1e-6, end)
    print(f"vc {vc:.4f} V over the last {VC_WINDOW_US:g} us, {vc_change * 1e3:+.3f} mV from the "
          f"{VC_WINDOW_US:g} us before", flush=True)

    # small-signal response at the settled control voltage
    f3db, _ = model_runs.raw_corner(env, vc, "response")

    print(f"code = {code}")
    print(f"done_low_pct = {done_low:.3f}")
    print(f"cal_en_high_pct = {enable_high:.3f}")
    print(f"sel_dac_high_pct = {select_high:.3f}")
    # The current's row holds it at tt only, where the normal-operation current that its limit is
    # set against is known. At slow and fast no row holds it, and cal_en's row stands for it.
    print(f"i_total_ma = {i_total * 1e3:.4f}")
    print(f"vc_change_mv = {abs(vc_change) * 1e3:.3f}")
    # No row holds vc itself: its margin to the rails over the whole trim range is the master
    # bench's row, and its effect on the slave is held here by f-3dB.
    print(f"vc_v = {vc:.4f}")
    print(f"f3db_khz = {f3db / 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"external trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
