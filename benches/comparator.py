#!/usr/bin/env python3
"""Comparator trip point behind the peak detectors"""

import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tuned_lowpass import spice, trip  # noqa: E402

CLOCK = 312.5e-9
TONE_HZ = 200e3
TAP_PEAK = 0.7025 * 0.15
# tapp's source resistance: 26 units of 67 Ohm to the string's centre
TAP_SOURCE_OHM = 1.74e3
# The DAC's 4 pF output capacitors against its 2.5 kOhm string round each step over about 20 ns.
STEP_EDGE = 20e-9
OUTPUT_SOURCE_OHM = 100

# cal_ctrl's windows in clocks from the trial code, one clock after its count
TAP_RESET = 43
STORE = 45
OUT_RESET = 97
TRACK = 99
LATCH = 163
# Tone step at clock count 0. It keeps every crest of the tap and the output at least 1.5 clocks
# from the strobe, so the hold nodes are still when the latch decides.
PHASE_STEP = 15

# Each trial runs the bit from the tap reset to the sampling edge, storage included, because the
# stored nodes drift while they float (about 0.1 mV of trip a bit period at fast). A trial costs
# about 3.8 CPU-s, so a mismatch draw takes two or three; a run without mismatch goes on until
# the trip is bracketed within 0.1 mV, for the threshold in the error budget.
TRIALS = 3
TRIALS_NOMINAL = 6
NARROW = 750e-6
NARROW_NOMINAL = 100e-6
# first guesses of the latch input per hold-node volt and of the hold-node difference per volt
# of the output's peak-to-peak over the tap's
LATCH_GAIN = 7.5
DETECTOR_GAIN = 0.72
# The first trial sees the output 0.55 mV above the tap in peak-to-peak, where the detectors read
# a balance between the typical and the fast corner.
FIRST_DPP = 0.55e-3
# The latch's own offset, which storage leaves, moves the trip about 0.2 mV (one sigma) from the
# latch input's zero, so the second trial aims 0.3 mV past it. Without mismatch it aims closer.
AIM = 300e-6
AIM_NOMINAL = 30e-6
REACH = 600e-6
LIMIT = 12e-3
# stop each trial just past the logic's sampling edge, clear of the staircase's corners
HALT = 50e-9


def staircase(stop):
    """PWL points of a unit 16-step staircase from the bench's start to STOP, as continuation lines."""
    points = []
    for index in range(int(stop / CLOCK) + 2):
        step = (TAP_RESET + PHASE_STEP + index) % 16
        level = math.sin(2 * math.pi * step / 16)
        begin = index * CLOCK
        points.append(f"{begin * 1e9:.1f}n {level:.6f}")
        points.append(f"{(begin + CLOCK - STEP_EDGE) * 1e9:.1f}n {level:.6f}")
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "\n".join("+ " + line for line in lines)


def at(clocks):
    """Bench time of a clock count of the bit, in seconds."""
    return (clocks - TAP_RESET) * CLOCK


def control(name, windows, high):
    """PWL source and kit buffer for one control, high over each (start, end) window in clocks."""
    points = ["0 " + (f"{high}" if windows[0][0] <= TAP_RESET else "0")]
    for begin, end in windows:
        if begin > TAP_RESET:
            points.append(f"{at(begin) * 1e9:.1f}n 0 {at(begin) * 1e9 + 1:.1f}n {high}")
        points.append(f"{at(end) * 1e9:.1f}n {high} {at(end) * 1e9 + 1:.1f}n 0")
    return (f"v{name} {name}_src 0 PWL({' '.join(points)})\n"
            f"xb{name} {name} {name}_src vdd 0 sg13g2_buf_1")


def deck(env):
    vdd = env["vdd"]
    mid = vdd / 2
    if env["seed"]:
        trials, narrow, aim = TRIALS, NARROW, AIM
    else:
        trials, narrow, aim = TRIALS_NOMINAL, NARROW_NOMINAL, AIM_NOMINAL
    stop = at(LATCH + 1) + HALT
    strobe = at(LATCH) - 1e-9
    sample = at(LATCH + 1) - 1e-9
    stored = at(OUT_RESET) - 2e-9

    # The staircase's fundamental lags its steps by half a clock, and the output lags that by
    # 90 degrees at the corner.
    phase = math.remainder(2 * math.pi * ((TAP_RESET + PHASE_STEP) / 16 - 1 / 32 - 1 / 4), 2 * math.pi)

    head = spice.deck_head(env, "Comparator trip point behind the peak detectors")
    return head + f"""
vdd vdd 0 {vdd}

* bias from the chip's reference
iref vdd iref 10u
xwiref iref 0 cparasitic c=1p
ven en_src 0 {vdd}
xben cal_en en_src vdd 0 sg13g2_buf_1
xbias iref cal_en vcm ib_op1 ib_op2 ib_master ib_dac ib_pk1 ib_pk2 ib_cmp vdd 0 bias

* tap staircase through the string's source resistance
* vtap_peak and vout_peak set the two tones; the search alters them.
vstair stair 0 PWL(
{staircase(stop)})
vtap_peak tap_peak 0 {TAP_PEAK - FIRST_DPP / 4}
btap tap_src 0 V = {mid} + v(tap_peak) * v(stair)
rtap tap_src tapp {TAP_SOURCE_OHM:g}
xwtap tapp 0 cparasitic c=20f

* slave output through its output resistance, with the ADC load
vout_peak out_peak 0 {TAP_PEAK + FIRST_DPP / 4}
bout out_src 0 V = {mid} + v(out_peak) * sin({2 * math.pi * TONE_HZ:.6e} * time + ({phase:.6f}))
rout out_src outp {OUTPUT_SOURCE_OHM}
xwout outp 0 cparasitic c=100f
cadc outp 0 2p

* controls as cal_ctrl drives them through kit buffers, from the tap reset on
{control("det_rst", [(TAP_RESET, STORE), (OUT_RESET, TRACK)], vdd)}
{control("det_sel", [(OUT_RESET, LATCH + 2)], vdd)}
{control("cmp_store", [(TAP_RESET, OUT_RESET)], vdd)}
{control("cmp_latch", [(LATCH, LATCH + 2)], vdd)}

* detectors and comparator as on chip
xdetout tapp outp det_sel det_rst cal_en max_out min_out ib_pk1 vdd 0 peak_detector
xdettap tapp tapp det_sel det_rst cal_en max_tap min_tap ib_pk2 vdd 0 peak_detector
xcmp max_out max_tap min_out min_tap cmp_store cmp_latch cal_en cmp_out ib_cmp vdd 0 comparator
xlogic cmp_in cmp_out vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(max_out) v(max_tap) v(min_out) v(min_tap) v(cmp_out) v(xcmp.ly2) v(xcmp.lx2)

* search vectors live in the constant plot, so every transient's plot sees them
let dpp = {FIRST_DPP}
let last_dpp = 0
let last_compared = 0
let last_input = 0
let gain = {LATCH_GAIN}
let slope = {DETECTOR_GAIN}
let has_low = 0
let has_high = 0
let low = 0
let high = 0
let zero = 0
let reach = {REACH / 2}
let target = 0
let index = 0
let compared = 0
let latch_input = 0
let decision = 0
let level = 0

while index lt {trials}
  tran 20n {stop:.6e} 0 100n

  * hold nodes at the end of storage and at the strobe, the decision where the logic samples it
  meas tran out_max_store find v(max_out) at={stored:.6e}
  meas tran tap_max_store find v(max_tap) at={stored:.6e}
  meas tran out_min_store find v(min_out) at={stored:.6e}
  meas tran tap_min_store find v(min_tap) at={stored:.6e}
  meas tran out_max find v(max_out) at={strobe:.6e}
  meas tran tap_max find v(max_tap) at={strobe:.6e}
  meas tran out_min find v(min_out) at={strobe:.6e}
  meas tran tap_min find v(min_tap) at={strobe:.6e}
  meas tran latch_p find v(xcmp.ly2) at={strobe:.6e}
  meas tran latch_n find v(xcmp.lx2) at={strobe:.6e}
  meas tran state find v(cmp_out) at={sample:.6e}
  let stored = (out_max_store - tap_max_store) - (out_min_store - tap_min_store)
  let compared = (out_max - tap_max) - (out_min - tap_min)
  let latch_input = latch_p - latch_n
  let decision = state gt {vdd / 2}
  echo "trial $&index: dpp $&dpp, stored $&stored, compared $&compared, latch input $&latch_input, decision $&decision"
  destroy all

  * closest differences on either side
  if decision
    if has_high eq 0 or compared lt high
      let high = compared
    end
    let has_high = 1
  else
    if has_low eq 0 or compared gt low
      let low = compared
    end
    let has_low = 1
  end
  if has_low and has_high
    if high - low lt {narrow}
      break
    end
  end
  if index eq {trials - 1}
    break
  end

  * the latch's gain and the detectors' slope from the last two trials
  if index gt 0
    if abs(compared - last_compared) gt 20e-6
      if (latch_input - last_input) / (compared - last_compared) gt {LATCH_GAIN / 3}
        let gain = (latch_input - last_input) / (compared - last_compared)
      end
      if (compared - last_compared) / (dpp - last_dpp) gt {DETECTOR_GAIN / 3}
        let slope = (compared - last_compared) / (dpp - last_dpp)
      end
    end
  end
  let last_dpp = dpp
  let last_compared = compared
  let last_input = latch_input

  * aim past the latch input's zero, towards the far end of a bracket, or reach out
  let zero = compared - latch_input / gain
  if has_low and has_high
    if high - zero gt zero - low
      let target = zero + {aim}
    else
      let target = zero - {aim}
    end
    if target lt low + (high - low) / 4
      let target = low + (high - low) / 4
    end
    if target gt high - (high - low) / 4
      let target = high - (high - low) / 4
    end
  else
    if index eq 0
      let target = zero + {aim}
    else
      let reach = reach * 2
      let target = zero + reach
    end
    if has_high
      let target = 2 * zero - target
    end
  end
  if abs(target) gt {LIMIT}
    echo "search left its limit"
    break
  end

  * both tones for the next trial
  let dpp = dpp + (target - compared) / slope
  let level = {TAP_PEAK} + dpp / 4
  set value = "$&level"
  alter vout_peak dc = $value
  let level = {TAP_PEAK} - dpp / 4
  set value = "$&level"
  alter vtap_peak dc = $value
  let index = index + 1
end
rusage totaltime
.endc
.end
"""


def main():
    env = spice.environment()
    print(f"comparator trip point, corner {env['corner']}, seed {env['seed'] or 'none'}", flush=True)

    # search the trip point through the detectors
    log = spice.run(deck(env), "comparator_trip", env["dir"])
    trials = trip.trials_from_log(log)
    for number, found in enumerate(trials):
        print(f"trial {number}: output pp {found.dpp * 1e3:+.3f} mV over the tap's, hold nodes "
              f"{found.compared * 1e3:+.4f} mV, stored {found.stored * 1e3:+.4f} mV, latch input "
              f"{found.latch_input * 1e3:+.3f} mV, decision {'high' if found.high else 'low'}", flush=True)
    result = trip.trip_point(trials)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"{len(trials)} trials, ngspice CPU time {cpu:.1f} s", flush=True)

    # threshold as the calibration bench prints the compared difference, and after storage
    print(f"threshold at the hold nodes between {result.low * 1e3:+.4f} and {result.high * 1e3:+.4f} mV, "
          f"latch input zero at {trip.latch_zero(trials) * 1e3:+.4f} mV, stored difference "
          f"{result.stored * 1e3:+.4f} mV", flush=True)
    print(f"offset_mv = {result.offset_bound * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trip.TripError) as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
