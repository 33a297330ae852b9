Model over mismatch draws
=========================

The specification's row holds the model's calibrated corner within 192 to 208 kHz over 30
fixed-seed mismatch draws at typical.

Attempt 1
---------

Run: ``signoff run signoff/tuned_lowpass.toml`` on a clean clone, model bench, 30 draws at tt
(model fed by schematic block runs).

Result: 28 of 30 draws within the limit, from 197.3 to 203.4 kHz. Two draws ended at 210.3 and
211.5 kHz, at code 0.

Cause: the first-cut master sets its replica branch about 6.5 % below 66.3 kOhm at typical, so
the slave's raw corner at code 16 sits about 5 % high before mismatch. Draws that add another
9 to 10 % run past the bank's +7.5 % and the search saturates at code 0.

Next: a second cut of the master, which samples the summing node at the end of phase 2 and
decouples its references, set the replica within 1.6 % of 1/(f C_X) at every corner it was run
at. It is to be run in the whole-circuit calibration before it replaces the first cut.
