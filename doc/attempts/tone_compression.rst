Tone compression of the core
============================

The row is met with the fourth sizing below. The earlier attempts are kept because they show
what sets the compression at each corner.

The project's row holds the core's gain at 200 kHz with the calibration tone (0.15 V peak a
side at the slave's inputs) within 0.3 % of its small-signal gain, at the three sign-off corners
with vc searched for a 200 kHz corner, and at fast, -40 C with vc searched for the corner of
code 0 (0.92 times 200 kHz). The calibration reads any compression as a low output, so the
search trims the corner high by the same fraction.

Every run below is ``signoff sim signoff/tuned_lowpass.toml compression`` (or
``compression_lowest``) on the schematic, after the bench's operating point was fixed to let vc
settle behind the ripple filter. The unit branch is named by its rppd length at 2 um width and
its MOSFET's W/L; the damping branch follows it.

Attempt 1: first cut
--------------------

Run: rppd 256 um (33.2 kOhm), W/L = 3.6u/8u.

Result: 0.99 % at fast, -40 C, code 0; 0.26 % at tt; 0.15 % at slow.

Cause: at fast, -40 C, code 0 the device runs at about 0.19 V of overdrive with a MOSFET share
near 0.63. Its square-law term, which the differential core would cancel, comes back as a cubic
through the series poly.

Next: a small poly share, so that the series term is small and partly cancels the device's own
expansion near moderate inversion.

Attempt 2: poly share near 0.1
------------------------------

Run: rppd 40 um, W/L = 3u/16u.

Result: 0.26 % at fast, -40 C, code 0; 0.36 % at tt; 0.40 % at slow.

Cause: with the device carrying most of the branch, the even-order current of every branch
flows into the summing nodes as common mode at twice the tone's frequency. The summing nodes'
common mode moves the devices' channel potential, which returns a cubic at every corner. A
single branch in a DC sweep predicted 0.2 % at tt, so the common-mode path adds about as much
again. The opamps alone, with linear resistors in place of the branches, add 0.003 %.

Next: raise the overdrive where vc allows it.

Attempt 3: higher overdrive, smaller poly share
-----------------------------------------------

Runs: rppd 40 um, 20 um and 10 um, each with W/L = 2.4u/16u; rppd 128 um with 4u/16u.

Result: at slow, 0.35 %, 0.33 % and 0.30 %, and 0.43 % with 128 um; at fast, -40 C, code 0,
0.26 %, 0.17 %, 0.11 % and 0.71 %. With 10 um the row misses only at slow (0.3026 %); tt gives
0.29 % and fast 0.25 %.

Cause: W/L cannot fall further, because vc at slow, 85 C, code 31 is already 2.61 V against the
2.7 V that the 3.0 V rail allows.

Next: a still smaller poly share.

Attempt 4: 3 squares of poly
----------------------------

Run: rppd 6 um with W/L = 2.4u/16u, the committed sizing.

Result: met at every point: 0.28 % at tt, 0.29 % at slow, 0.24 % at fast and 0.08 % at fast,
-40 C, code 0. vc at slow, 85 C, code 31 (the corner of 1.075 times 200 kHz) is 2.59 V.

The margin at slow is 0.01 %. The common-mode path is the remaining term: a lower
common-mode impedance at the summing nodes at 400 kHz, or a tone of 0.13 V peak a side
(compression falls with the square of the amplitude), would each add margin.
