"""Hand-overs of the slave between the signal and the calibration DAC"""

import sys

import numpy as np

from tuned_lowpass import measure, spice, whole

RESET_RELEASE_US = 5.0
SELECT_RISE_US = 25.0
STOP_US = 36.0
PERIOD = 1.0 / whole.CLOCK_HZ

# cal_ctrl's gaps between the DAC's power and the mux, in clocks
HANDOVER_CLOCKS = 16
HANDBACK_CLOCKS = 16

# trim_ext holds the lock's word, so raising trim_sel moves no trim bit
TRIM_WORD = 16

# Windows: the excursion from 0.5 us before each mux edge, the baseline over the 1 us before that
LEAD_US = 0.5
BASELINE_US = 1.0

# Output common mode settled within a quarter of one code at the hold nodes (about 0.8 mV)
SETTLE_TOLERANCE_V = 0.2e-3

# While the tone runs, the output's common mode carries up to 0.5 mV peak-to-peak at the tone and
# its second harmonic, so its settling is judged on the mean over one tone period.
TONE_PERIOD = 16 * PERIOD


def edge(table, name, supply, rising, after):
    """First crossing of vdd/2 by NAME after AFTER."""
    return measure.crossing_time(table["time"], table[name], 0.5 * supply, rising=rising, after=after)


def check_order(enable, handover, handback, disable):
    """The DAC runs for the designed number of clocks before the mux takes it and after it leaves it."""
    for label, gap, designed in (("the DAC powered before the hand-over", handover - enable, HANDOVER_CLOCKS),
                                 ("the DAC powered after the hand-back", disable - handback, HANDBACK_CLOCKS)):
        clocks = gap / PERIOD
        print(f"{label}: {gap * 1e6:.3f} us, {clocks:.2f} clocks", flush=True)
        if abs(clocks - designed) > 0.5:
            raise measure.MeasureError(f"{label} for {clocks:.2f} clocks against the designed {designed}")


def hand_over(table, name, start, end, tone):
    """Input common-mode excursion against vcm, output common-mode settling, and the input's level at the end.

    With TONE the output's common mode is averaged over a tone period before its settling is read,
    and the input's level at the end is its mean over the last tone period.
    """
    time = table["time"]
    slave_cm = 0.5 * (table["slave_p"] + table["slave_n"])
    ground_cm = 0.5 * (table["ground_p"] + table["ground_n"])
    output_cm = 0.5 * (table["outp"] + table["outn"])
    vcm = table["vcm"]

    # excursion, and the offset the slave already had on its last source
    before = (time >= start - LEAD_US * 1e-6 - BASELINE_US * 1e-6) & (time < start - LEAD_US * 1e-6)
    if np.count_nonzero(before) < 2:
        raise measure.MeasureError(f"{name}: no baseline before the mux edge")
    baseline = float(np.mean((slave_cm - vcm)[before]))
    peak = measure.excursion(time, slave_cm, vcm, start - LEAD_US * 1e-6, end)
    ground = measure.excursion(time, ground_cm, vcm, start - LEAD_US * 1e-6, end)
    output = measure.excursion(time, output_cm, vcm, start - LEAD_US * 1e-6, end)
    final = float(np.mean((output_cm - vcm)[(time >= start + 0.9 * (end - start)) & (time <= end)]))
    level_start = end - TONE_PERIOD if tone else start + 0.9 * (end - start)
    level_window = (time >= level_start) & (time <= end)
    level = float(np.trapezoid((slave_cm - vcm)[level_window], time[level_window])
                  / (time[level_window][-1] - time[level_window][0]))

    # settling, on the tone-period mean where the tone runs
    axis, settling = time, output_cm
    if tone:
        keep = (time >= start - 0.5 * TONE_PERIOD) & (time <= end)
        axis, settling = measure.period_mean(time[keep], output_cm[keep], TONE_PERIOD)
    first, last = max(start, axis[0]), min(end, axis[-1])
    settle = measure.settle_after(axis, settling, first, last, SETTLE_TOLERANCE_V) + first - start
    window = (axis >= first) & (axis <= last)
    tail = settling[window][int(0.9 * np.count_nonzero(window)):]
    deviation = float(np.max(np.abs(settling[window] - np.mean(tail))))

    print(f"{name}: slave inputs {baseline * 1e3:+.3f} mV from vcm before, peak {peak * 1e3:+.3f} mV, "
          f"change {(peak - baseline) * 1e3:+.3f} mV; first opamp's virtual ground peak {ground * 1e3:+.3f} mV; "
          f"output common mode against vcm peak {output * 1e3:+.3f} mV, at the end {final * 1e3:+.3f} mV; "
          f"its {'tone-period mean ' if tone else 'level '}at most {deviation * 1e3:.3f} mV from its end value and "
          f"within {SETTLE_TOLERANCE_V * 1e3:g} mV {settle * 1e6:.3f} us after the mux edge; "
          f"slave inputs {level * 1e3:+.3f} mV from vcm at the end", flush=True)
    return abs(peak), settle, level


def main():
    env = spice.environment()
    workdir = env["dir"]
    supply = env["vdd"]
    logic = whole.compile_logic(workdir)

    # power-up, the first hand-over in the lock, then trim_sel for the hand-back
    columns = ["time", "slave_p", "slave_n", "ground_p", "ground_n", "outp", "outn", "vcm",
               "sel_dac", "cal_en", "cal_done", "trim_sel"]
    probes = ("v(xdut.slave_p) v(xdut.slave_n) v(xdut.xcore.s1p) v(xdut.xcore.s1n) v(outp) v(outn) "
              "v(xdut.vcm) v(xdut.sel_dac) v(xdut.cal_en) v(cal_done) v(trim_sel)")
    deck = whole.transient_deck(env, logic, "Hand-overs of the slave between signal and DAC",
                                RESET_RELEASE_US, STOP_US, probes, "handover.txt",
                                select_rise_us=SELECT_RISE_US, trim_word=TRIM_WORD)
    spice.run(deck, "handover", workdir, timeout=1800)
    table = spice.read_table(workdir / "handover.txt", columns)

    # control edges
    release = RESET_RELEASE_US * 1e-6
    enable = edge(table, "cal_en", supply, True, release)
    handover = edge(table, "sel_dac", supply, True, release)
    handback = edge(table, "sel_dac", supply, False, handover)
    disable = edge(table, "cal_en", supply, False, handback)
    selected = edge(table, "trim_sel", supply, True, release)
    if not handover < selected < handback:
        raise measure.MeasureError("the hand-back did not follow trim_sel")
    check_order(enable, handover, handback, disable)

    # each hand-over up to the next event; the hand-back's window spans the DAC's power-down
    to_dac, settle_to_dac, on_dac = hand_over(table, "to the DAC", handover, selected, tone=True)
    to_signal, settle_to_signal, on_signal = hand_over(table, "back to the signal", handback, table["time"][-1],
                                                       tone=False)

    # No row holds the settling times or the input's shift from calibration to use, which feed the
    # model's hand-over term. The specification sets no limit on the settling, and each time is
    # measured inside its own window, which fails the bench unless the output has settled before
    # the window ends: 12 us after the hand-over, where the search's first output window opens
    # 55 us after it, and 10 us after the hand-back, a window that spans the DAC's power-down.
    # The shift moves the slave's corner, and the calibration bench's f-3dB, read with the slave
    # back on a signal at vdd/2, holds that by the corner rows.
    print(f"excursion_to_dac_mv = {to_dac * 1e3:.3f}")
    print(f"excursion_to_signal_mv = {to_signal * 1e3:.3f}")
    print(f"settle_to_dac_us = {settle_to_dac * 1e6:.3f}")
    print(f"settle_to_signal_us = {settle_to_signal * 1e6:.3f}")
    print(f"input_shift_mv = {(on_signal - on_dac) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"handover bench failed: {error}", file=sys.stderr)
        sys.exit(1)
