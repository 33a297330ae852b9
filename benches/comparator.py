#!/usr/bin/env python3
"""Comparator offset after storage"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tuned_lowpass import spice  # noqa: E402

CLOCK = 312.5e-9
TAP_PEAK = 0.7025 * 0.15
SPAN = 0.006
STEPS = 8


def staircase(periods):
    """PWL points of a unit 16-step sine staircase with 1 ns edges."""
    points = []
    for step in range(16 * periods):
        level = math.sin(2 * math.pi * (step % 16) / 16)
        start = step * CLOCK
        points.append(f"{start * 1e9:.1f}n {level:.6f}")
        points.append(f"{(start + CLOCK - 1e-9) * 1e9:.1f}n {level:.6f}")
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "\n".join("+ " + line for line in lines)


def level_deck(env):
    head = spice.deck_head(env, "Hold-node levels of two peak detectors")
    return head + f"""
vdd vdd 0 {env['vdd']}
ibdet1 0 ibd1 10u
ibdet2 0 ibd2 10u
xben en en_src vdd 0 sg13g2_buf_1
ven en_src 0 {env['vdd']}

* tap staircase through the tap's source resistance
vstair stair 0 PWL(
{staircase(5)})
btap tap_src 0 V = {env['vdd'] / 2} + {TAP_PEAK}*v(stair)
rtap tap_src tap 1.3k

* reset for two clocks, then 64 clocks of tracking
vrst rst_src 0 PWL(0 {env['vdd']} 624n {env['vdd']} 625n 0)
xbrst rst rst_src vdd 0 sg13g2_buf_1

xdet1 tap tap en rst en vmax1 vmin1 ibd1 vdd 0 peak_detector
xdet2 tap tap 0 rst en vmax2 vmin2 ibd2 vdd 0 peak_detector

* comparator inputs as the load
* Its store stays asserted because the stored nodes have no DC path while it is low.
xload vmax1 vmax2 vmin1 vmin2 en 0 en load_out ibd3 vdd 0 comparator
ibload 0 ibd3 10u

.control
set num_threads=1
save v(vmax1) v(vmin1) v(vmax2) v(vmin2)
tran 20n 20.625u
meas tran level_max1 find v(vmax1) at=20.6u
meas tran level_min1 find v(vmin1) at=20.6u
meas tran level_max2 find v(vmax2) at=20.6u
meas tran level_min2 find v(vmin2) at=20.6u
.endc
.end
"""


def trip_deck(env, levels):
    head = spice.deck_head(env, "Comparator trip point after offset storage")
    vdd = env["vdd"]
    return head + f"""
vdd vdd 0 {vdd}
ibcmp 0 ibc 10u
xben en en_src vdd 0 sg13g2_buf_1
ven en_src 0 {vdd}

* hold-node levels from the detector run
* They are stored as found, pulled to the rails as by a detector reset, then restored
* with the peak-to-peak difference dpp split over both pairs.
vdpp dpp 0 0
vkeep keep 0 PWL(0 1 1.7u 1 1.71u 0 2.325u 0 2.625u 1)
vapply apply 0 PWL(0 0 2.325u 0 2.625u 1)
bha ha_src 0 V = {levels['level_max1']}*v(keep) + 0.1*(1-v(keep)) + v(dpp)/4*v(apply)
bhb hb_src 0 V = {levels['level_max2']}*v(keep) + 0.1*(1-v(keep)) - v(dpp)/4*v(apply)
bla la_src 0 V = {levels['level_min1']}*v(keep) + {vdd - 0.1}*(1-v(keep)) - v(dpp)/4*v(apply)
blb lb_src 0 V = {levels['level_min2']}*v(keep) + {vdd - 0.1}*(1-v(keep)) + v(dpp)/4*v(apply)

* detector hold capacitors behind the detectors' output resistance
rha ha_src pmax_a 20k
rhb hb_src pmax_b 20k
rla la_src pmin_a 20k
rlb lb_src pmin_b 20k
cha pmax_a 0 2p
chb pmax_b 0 2p
cla pmin_a 0 2p
clb pmin_b 0 2p

* store from the start, then a two-clock strobe
* Store is asserted at time zero because the stored nodes have no DC path while it is low.
vstore store_src 0 PWL(0 {vdd} 1500n {vdd} 1501n 0)
xbstore store store_src vdd 0 sg13g2_buf_1
vlatch latch_src 0 PWL(0 0 3500n 0 3501n {vdd} 4125n {vdd} 4126n 0)
xblatch latch latch_src vdd 0 sg13g2_buf_1

xcmp pmax_a pmax_b pmin_a pmin_b store latch en decision ibc vdd 0 comparator
xload decision_buf decision vdd 0 sg13g2_buf_1

* The last steps of the search leave the latch nearly metastable, where the timestep can
* collapse. A 1 TOhm shunt on every node (about 1 pA) lets the solver through.
.option rshunt=1e12

.control
set num_threads=1
save v(decision)

* bisect the trip point over the peak-to-peak difference
set low = -{SPAN}
set high = {SPAN}
repeat {STEPS}
  let middle = ($low + $high) / 2
  set trial = "$&middle"
  alter vdpp dc = $trial
  tran 20n 4.2u
  meas tran state find v(decision) at=4.1u
  if state > {vdd / 2}
    set high = "$trial"
  else
    set low = "$trial"
  end
end
let trip_mv = ($low + $high) / 2 * 1000
print trip_mv
.endc
.end
"""


def main():
    env = spice.environment()
    print(f"comparator offset, corner {env['corner']}, seed {env['seed']}", flush=True)

    # find the detectors' hold-node levels
    log = spice.run(level_deck(env), "comparator_levels", env["dir"])
    names = ("level_max1", "level_min1", "level_max2", "level_min2")
    levels = {name: spice.measured(log, name) for name in names}
    print("hold-node levels: " + ", ".join(f"{name} {value:.4f} V" for name, value in levels.items()), flush=True)

    # bisect the trip point at those levels
    log = spice.run(trip_deck(env, levels), "comparator_trip", env["dir"])
    trip = spice.measured(log, "trip_mv")

    # a trip point at the edge of the search means the offset lies beyond it
    if abs(trip) >= SPAN * 1000 * (1 - 2.0 ** -STEPS) - 1e-9:
        print(f"trip point at the search limit ({trip:.3f} mV)", flush=True)
    print(f"offset_mv = {abs(trip):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
