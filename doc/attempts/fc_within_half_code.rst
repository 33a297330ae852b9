Calibrated corner within half a code
====================================

The calibrated -3 dB frequency should lie within 0.6 % of 200 kHz at tt, slow and fast on the
whole circuit without mismatch (row fc_within_half_code, 198.8 to 201.2 kHz). Every run below
is ``signoff sim signoff/tuned_lowpass.toml calibration --corner C -j 1`` with lpf_core as its
extraction and every other block as its schematic.

Attempt 1
---------

Run: short steps (0.5 ns for 20 ns) forced through each comparator strobe of the whole-circuit
run, on the 982-clock search with the tap at 26/37.

Result: code 14 and 200.94 kHz at tt, code 15 and 200.84 kHz at fast, against codes 15 and 16
(201.94 and 201.88 kHz) before. Each decision now follows the sign of the compared difference.

Cause: the run's loose truncation (reltol 1e-3, trtol 50) took long steps through the latch's
regeneration, which put its trip 0.3 to 0.5 mV above zero at the hold nodes.

Next: remove the systematic terms that remain before the comparator, about 0.9 %.

Attempt 2
---------

Run: the tap of the load string lowered from 26/37 (0.7027) to 0.7000, for the DAC path's
passband gain (0.994 to 0.998) and the tone's compression (0.3 %), on the 790-clock search with
the lengthened master amplifier.

Result: code 14 and 200.70 kHz at tt, code 12 and 198.72 kHz at slow, code 14 and 199.67 kHz at
fast. tt and fast are met, slow misses by 0.08 kHz.

Cause: read from the compared differences of the last trials, the comparison reads about 0.3 %
high at slow and 0.4 to 0.5 % low at tt and fast. A search ends up to one code (0.5 %) below its
balance, so all three corners fit the row only if the comparison's error lies within about
-0.6 to +0.1 % at each of them, a band of 0.7 % against a spread of about 0.8 %.

Next: a tap between the two ratios, to see whether the slow corner can be brought in without
losing tt and fast.

Attempt 3
---------

Run: the tap at 40/57 (0.70175) with 57 units a half, first in units of 8u x 1.25u (a string
of 5.62 kOhm against 4.97), calibrated at slow and tt, then in units of 8u x 1.07u (4.96 kOhm),
run through the detection and DAC benches. Neither string is in the design.

Result: with the 1.25u units the calibration ended at code 13 and 199.72 kHz at slow and code 14
and 200.70 kHz at tt, both inside the row. The fast corner was not run on it. That string is
13 % above the design's, which raises the tone at the slave's input by about 12 %, so it is not
the design. With the 1.07u units the detection bench met its rows at every corner (0.286 %,
0.262 % and 0.246 % at tt, slow and fast), but the DAC bench's operating point failed at tt
('timestep too small' in the transient operating point, after gmin and source stepping), and
the calibrations on it were stopped unfinished when this revision closed.

Cause: moving the tap by 0.25 % shifts every corner's balance by the same amount, and the slow
corner, which read highest, comes inside the row while tt and fast keep their codes. A string of
114 short units leaves the DAC bench without an operating point.

Next: the row stays listed with its best figure on the design, 198.72 kHz at slow with tt and
fast met (attempt 2). A tap of about 0.7018 built from fewer, longer units (or two unit sizes),
calibrated at all three corners with the DAC and detection benches, is the next step.
