CI run time
===========

The whole of ``.ci/run`` should take under 150 CPU-minutes, so that a 2-core machine finishes
well inside CI's 120 minutes. The clean-clone run of commit 6766438 took 219 CPU-minutes
(13,086 s user and 77 s system).

Attempt 1
---------

Run: the core's opamps drawn in fingers of at most 10 um, the widest the kit's lv model covers,
so that lpf_core's extraction holds 138 MOS devices instead of 250.

Result: at tt on one thread the thd bench fell from 27 to 16 ngspice CPU-seconds, the loop-gain
bench from 53 to 39 s, the 30-sample gain bench from 453 to 290 s and the calibration from 1861 to
1159 s, all on a machine shared with other runs (design attempts, Calibration run time,
attempt 4).

Cause: every bench that lists lpf_core simulates its extraction, and the cost per timepoint
follows the devices evaluated.

Next: a shorter power-up search.

Attempt 2
---------

Run: the search cut from 982 to 790 clocks (lock 128 clocks, and 10 clocks before each bit's tap
reset instead of 42), with offset storage and output tracking unchanged.

Result: the calibration fell by 15 to 18 % at tt, slow and fast against the 982-clock search on
the same tree, with every calibration, detection and decision row still met, and the detection
bench by about 20 %.

Cause: the transient's length is set by the clock count, and the master settles within about
nine of its time constants before each output window.

Next: the master bench's nine runs of about 3 CPU-minutes each.

Attempt 3
---------

Run: the master bench with the whole-circuit run's looser truncation (reltol 1e-3, trtol 50),
then with trtol 50 alone, then with reltol 1e-3 alone, at tt on the previous master amplifier.

Result: the looser settings took 30 s a run against about 180 s, but the bench's own settling
check failed at tt, 25 C (vcraw not settling before 79.8 us, and before 57.8 us with reltol
1e-3 alone), and the tracking error at tt, -40 C moved from 0.33 % to 0.09 % between the
settings. trtol 50 alone took about 117 s a run.

Cause: the bench reads tracking and ripple to a few hundredths of a percent, which the loose
truncation does not resolve.

Next: the master bench keeps the sign-off tolerances.

With attempts 1 and 2 and the benches added since (hand-over, the comparator on the detectors),
the clean-clone run of commit 7aea0dd took 12,680 s user and 78 s system (212.6 CPU-minutes),
with other runs sharing the machine, and its model bench stopped early in every draw. ci_time
stays listed with that figure.
