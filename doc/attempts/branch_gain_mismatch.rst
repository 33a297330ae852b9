Passband gain of the core under mismatch
========================================

The project's rows hold the core's passband gain (1 kHz, from the slave's input pins to its
output) within 0.5 % of 1, as mean plus 3 sigma of 30 fixed-seed mismatch draws, at tt and at
fast, -40 C with vc searched for the corner of code 0. The calibration cannot see this gain,
because it holds |H(200 kHz)| against the DAC's passband level, so the gain error moves the
calibrated corner by the same fraction.

Attempt 1: first-cut branches
-----------------------------

Run: ``signoff sim signoff/tuned_lowpass.toml gain_lowest --corner fast --at temp=-40``, 30
draws, schematic, rppd 256 um with W/L = 3.6u/8u.

Result: 1.04 % without mismatch; 30 draws from 0.18 to 2.06 %, sigma 0.52 %, mean plus 3
sigma 2.53 %.

Cause: the input branches and the feedback branches sit at different common modes. The first
opamp's output common mode is 6.1 mV above vcm, while the slave's inputs sit at vcm, and a
triode device at 0.2 to 0.3 V of overdrive changes its resistance by about 0.4 % a millivolt of
channel potential. Mismatch of the common-mode amplifiers moves that offset from draw to draw.

Next: smaller triode share, for the compression row, was tried first.

Attempt 2: branches sized for the tone's compression
----------------------------------------------------

Run: as attempt 1, rppd 10 um with W/L = 2.4u/16u. The tt row runs the same bench at tt.

Result: 1.68 % without mismatch; 30 draws from 0.36 to 2.90 %, sigma 0.66 %, mean plus 3 sigma
3.60 %. At tt, 30 draws from 0.18 to 1.67 %, sigma 0.41 %, mean plus 3 sigma 2.18 %.

Cause: as in attempt 1; the device now carries 98 % of the branch, so the common-mode
sensitivity rises.

Attempt 3: committed sizing
---------------------------

Run: as attempt 2, rppd 6 um with W/L = 2.4u/16u, at tt and at fast, -40 C, code 0.

Result: at fast, -40 C, code 0, 1.57 % in the first draw, 30 draws from 0.37 to 2.95 %, sigma
0.67 %, mean plus 3 sigma 3.65 %. At tt, 30 draws from 0.19 to 1.72 %, sigma 0.42 %, mean plus
3 sigma 2.24 %.

Cause: as in attempt 2.

Next: hold the opamps' output common mode to vcm within a fraction of a millivolt (a
common-mode amplifier with gain instead of diode loads), or take the summing-node and output
common modes from the same reference as the slave's inputs. Only then is branch area the
remaining term; the draws have not been split into those two parts yet.
