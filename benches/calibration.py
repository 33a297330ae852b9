"""Power-up calibration of the whole circuit, then AC of the slave"""

import subprocess
import sys

import numpy as np

from tuned_lowpass import measure, model_runs, spice, trip, whole

RESET_RELEASE_US = 5.0
STOP_US = 270.0
CURRENT_WINDOW_US = 10.0
PERIOD = 1.0 / whole.CLOCK_HZ

# Clock counts from the first rising edge after the reset release: two synchroniser clocks,
# 128 of lock, then 132 a bit. The logic samples each decision at the last clock of its bit
# and raises cal_done one clock after the last one.
SYNC_CLOCKS = 2
LOCK_CLOCKS = 128
BIT_CLOCKS = 132
DECISION_CLOCKS = [SYNC_CLOCKS + LOCK_CLOCKS - 1 + BIT_CLOCKS * (index + 1) for index in range(5)]
DONE_CLOCKS = DECISION_CLOCKS[-1] + 1
# cal_ctrl raises cmp_latch one clock ahead of the edge that samples the decision
STROBE_CLOCKS = [clocks - 1 for clocks in DECISION_CLOCKS]
# latest accepted strobe after the start of its short steps, ahead of the latch's regeneration
STROBE_MARGIN_S = 10e-9


# probes of the whole-circuit transient, in the order of calibration.txt's columns
COLUMNS = ["time", "cal_done", "trim0", "trim1", "trim2", "trim3", "trim4", "vc", "i_vdd", "i_vddh",
           "clk", "rst_n", "cmp_out", "cmp_latch", "max_out", "max_tap", "min_out", "min_tap"]
PROBES = ("v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.vc) i(vvdd) i(vvddh) "
          "v(clk) v(rst_n) v(xdut.cmp_out) v(xdut.cmp_latch) "
          "v(xdut.max_out) v(xdut.max_tap) v(xdut.min_out) v(xdut.min_tap)")

def code_at(table, time):
    """Trim word on the buffered trim pins at TIME; fails unless every bit is a logic level."""
    code = 0
    for index in range(5):
        high, error = measure.logic_level(table["time"], table[f"trim{index}"], time, table["vdd"])
        if error > 0.1:
            raise measure.MeasureError(f"trim{index} is not a logic level at {time * 1e6:.2f} us")
        code |= int(high) << index
    return code


def clock_edges(table, supply):
    """Rising clock edges from the first one after the reset release."""
    release = measure.crossing_time(table["time"], table["rst_n"], 0.5 * supply, rising=True)
    edges = measure.crossings(table["time"], table["clk"], 0.5 * supply, rising=True)
    edges = edges[edges > release]
    if len(edges) < DONE_CLOCKS + 1:
        raise measure.MeasureError(f"{len(edges)} clock edges after the reset release, {DONE_CLOCKS + 1} needed")
    return release, edges


def strobe_times():
    """Clock edges at which cal_ctrl raises cmp_latch, from the bench's clock and reset release."""
    first = whole.first_edge_s(RESET_RELEASE_US)
    return [first + clocks * PERIOD for clocks in STROBE_CLOCKS]


def decisions(table, edges, supply, strobes):
    """Compared difference at each latch, and the decision's level at the edge that samples it.

    STROBES are the instants after which the run took short steps; each latch must fall just after one.
    """
    time = table["time"]
    latches = measure.crossings(time, table["cmp_latch"], 0.5 * supply, rising=True)
    results = []
    for bit in range(5):
        sample = edges[DECISION_CLOCKS[bit]]
        latch = latches[(latches > sample - BIT_CLOCKS * PERIOD) & (latches < sample)]
        if len(latch) != 1:
            raise measure.MeasureError(f"{len(latch)} latch pulses in bit {4 - bit}")
        lead = latch[0] - strobes[bit]
        if not 0 <= lead <= STROBE_MARGIN_S:
            raise measure.MeasureError(f"the strobe of bit {4 - bit} came {lead * 1e9:.1f} ns after the start "
                                       "of its short steps")
        levels = {name: float(np.interp(latch[0], time, table[name]))
                  for name in ("max_out", "max_tap", "min_out", "min_tap")}
        high, error = measure.logic_level(time, table["cmp_out"], sample, supply)
        settled = measure.settled_for(time, table["cmp_out"], sample, supply) if error <= 0.1 else 0.0
        results.append({
            "bit": 4 - bit,
            "max_diff": levels["max_out"] - levels["max_tap"],
            "min_diff": levels["min_out"] - levels["min_tap"],
            "high": high,
            "level_error": error,
            "settled": settled,
        })
    return results


def main():
    env = spice.environment()
    workdir = env["dir"]
    supply = env["vdd"]
    logic = whole.compile_logic(workdir)

    # whole-circuit transient
    strobes = strobe_times()
    deck = whole.transient_deck(env, logic, "Power-up calibration of the tuned low-pass filter",
                                RESET_RELEASE_US, STOP_US, PROBES, "calibration.txt", fine_times=strobes)
    spice.run(deck, "calibration", workdir, timeout=3600, progress="cosim:")
    table = spice.read_table(workdir / "calibration.txt", COLUMNS)
    table["vdd"] = supply
    time = table["time"]

    # cal_done exactly at the designed clock count
    release, edges = clock_edges(table, supply)
    done_s = measure.crossing_time(time, table["cal_done"], 0.5 * supply, rising=True, after=release)
    done_clocks = int(np.count_nonzero(edges < done_s)) - 1
    print(f"cal_done at {done_s * 1e6:.2f} us, {done_clocks} clocks after the first edge after reset", flush=True)
    if done_clocks != DONE_CLOCKS:
        raise spice.SimulationError(
            f"cal_done rose {done_clocks} clocks after reset against the designed {DONE_CLOCKS}: "
            "the logic saw extra or missing clock edges")
    if time[-1] < done_s + CURRENT_WINDOW_US * 1e-6:
        raise spice.SimulationError("transient ends before the current window after cal_done")

    # trial codes and the compared difference at each latch
    sequence = [code_at(table, edges[index] + 8 * PERIOD) for index in DECISION_CLOCKS]
    final_code = code_at(table, time[-1])
    trials = [16] + sequence[:-1]
    results = decisions(table, edges, supply, [time - whole.FINE_LEAD for time in strobes])
    for trial, result in zip(trials, results):
        compared = result["max_diff"] - result["min_diff"]
        print(f"bit {result['bit']}: trial {trial}, max_out - max_tap {result['max_diff'] * 1e3:+.3f} mV, "
              f"min_out - min_tap {result['min_diff'] * 1e3:+.3f} mV, compared {compared * 1e3:+.3f} mV, "
              f"decision {'high' if result['high'] else 'low'} at {result['level_error'] * 100:.1f} % of vdd "
              f"from its rail, settled {result['settled'] * 1e9:.0f} ns before the edge", flush=True)

    # supply current over whole clock periods at the end
    window = (time >= time[-1] - CURRENT_WINDOW_US * 1e-6)
    current = -(table["i_vdd"] + table["i_vddh"])
    i_total = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    vc = float(np.mean(table["vc"][window]))

    # small-signal response at the final control voltage
    f3db, _ = model_runs.raw_corner(env, vc, "response")

    for bit, code in zip(range(4, -1, -1), sequence):
        print(f"code_after_bit{bit} = {code}")
    print(f"code = {final_code}")
    print(f"vc_v = {vc:.4f}")
    print(f"done_us = {done_s * 1e6:.2f}")
    print(f"done_clocks = {done_clocks}")
    print(f"decision_level_pct = {measure.worst([r['level_error'] * 100 for r in results], 'max'):.3f}")
    print(f"decision_settle_ns = {measure.worst([r['settled'] * 1e9 for r in results], 'min'):.1f}")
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
    except (spice.SimulationError, trip.TripError, ValueError, subprocess.CalledProcessError) as error:
        print(f"calibration bench failed: {error}", file=sys.stderr)
        sys.exit(1)
