Calibration run time
====================

The whole-circuit calibration at a corner should take under 15 CPU-minutes on one ngspice thread,
so that the three corners, the model and the other benches fit CI's budget on two cores.

Attempt 1
---------

Run: the calibration deck cut to 25 us and 45 us of transient at tt, one thread each, with
ngspice's ``rusage all`` after the transient. Schematic netlists of this revision.

Result: 57 accepted timepoints a clock period, evenly spread from 5 us on, with about 4.6 Newton
iterations a timepoint. 84 % of the analysis time is matrix load, the evaluation of 390 MOS
devices (PSP through OSDI) and the rppd resistors. Each clock brings about eight breakpoints
(the clock source's corners and the bridges' output ramps), and the timestep restarts small after
each. Variants, each against the same 25 us or 45 us run:

.. list-table::
   :header-rows: 1

   * - Variant
     - CPU against the present deck
   * - bridge thresholds both at vdd/2 (now used)
     - unchanged
   * - bridge output edges of 1 ns instead of 0.2 ns
     - unchanged (1.7 % slower)
   * - ``klu`` sparse solver
     - 7 % less
   * - ``method=trap``
     - 17 % less, with 26 % fewer timepoints

Cause: the run's cost is set by device evaluation at every timepoint of a circuit that switches
every clock, not by the logic's bridges. The full tt calibration transient (330 us) took 22.9
minutes of wall time, so at most that of CPU, with other runs sharing the machine. The
transient of the revision with the new slave branches took 1384 s of CPU (23.1 minutes).

Next: a whole tt calibration with ``method=trap``.

Attempt 2
---------

Run: the whole tt calibration deck with ``method=trap`` added to its options, one thread, on the
revision with the new slave branches and the first-cut master, DAC and detectors.

Result: its trial codes for bits 4 to 1 (16, 8, 12, 10) matched the Gear run's, and the transient
then stopped on 'timestep too small' at 237.7 us, at node iref, after 863 s of CPU.

Cause: trapezoidal integration is not robust on this circuit's switched nodes.

Next: Gear stays. The target stays listed; the cost per timepoint can only fall with fewer
devices switching in the calibration blocks, which is a design question, not a setting.


Attempt 3
---------

Run: the clock pin driven by a kit buffer (sg13g2_buf_1) from a 3.2 MHz sine instead of the pulse
source, so that the clock's edges bring no source breakpoints. A 30 us cut of the calibration deck
at tt, then the whole tt calibration, then the model's master deck at code 16 for 60 us with
averages of 8 clocks from 15 us on, each against the same deck with the pulse clock.

Result: the 30 us cut fell from 72 to 44 CPU-seconds (21 against 55 accepted timepoints a clock),
and the whole calibration transient took about 8 minutes of CPU against 23. The master's vc,
however, no longer settled: with the pulse clock its 8-clock averages agree within 0.05 mV from
20 us on (2.06803 V), while with the sine clock they wander by -3 to +5 mV from window to window,
and the model's settling test refused them. At reltol 1e-4 the sine-clocked averages settled
0.8 mV above the pulse-clocked level, but the run took 91 CPU-seconds against 21. Runs at trtol
7 and 20 took over three minutes and were stopped.

Cause: the breakpoints are what resolve each switching instant of the switched-capacitor master,
so a clock without them keeps the timestep too long across the charge transfers at trtol 50, and
the charge error goes into vc.

Next: the pulse clock stays. The target stays listed.


Attempt 4
---------

Run: the whole tt calibration, one thread, on lpf_core's extraction with the core opamps'
transistors in fingers of at most 10 um (commit a5f6fe0), against the same bench on the tree
before that change (commit c6317d8, 5 um fingers). The 10 um limit is the widest finger that the
kit's lv model covers.

Result: the extraction fell from 250 to 138 MOS devices and from 720 to 708 coupling capacitors.
The calibration took 1158.9 CPU-seconds (19.3 minutes) against 1860.5 (31.0 minutes), and ended
at code 15 with vc at 2.0681 V and 201.68 kHz against 201.94 kHz. Both runs shared the machine
with eight to ten other runs, which made the earlier tree's run slower than the 22.6 minutes
measured at tt on commit ddf5a8c, so only the ratio (0.62) carries over. The 30-sample gain bench at tt took 290.0 against
452.7 CPU-seconds.

Cause: the cost per timepoint follows the devices evaluated, and the extraction still holds 100
MOS devices more than the schematic's 38.

Next: a tt calibration on a quiet machine. At the ratio measured here it would take about 14
minutes against the 22.6 of ddf5a8c, but that is an estimate, so the target stays listed. Fingers
wider than 10 um would leave the model's range.


Attempt 5
---------

Run: the whole calibration at tt, slow and fast, one thread each and side by side, on the search
shortened from 982 to 790 clocks (lock 128, and 10 clocks before each bit's tap reset), with
the 10 um fingers of attempt 4 and the lengthened master amplifier. The machine carried two to
four other runs.

Result: 1272, 1392 and 1294 CPU-seconds (21.2, 23.2 and 21.6 minutes) at tt, slow and fast, for
codes 14, 13 and 16 (200.70, 199.71 and 201.70 kHz). A 40 us cut of the tt deck took 171 s with
the master amplifier of attempt 4 and 171 s with the lengthened one, so that change costs
nothing. The 20 % fewer clocks did not show as 20 % less CPU here, because the machine's load
was not the same as in attempt 4.

Cause: the run is still set by the devices evaluated at every timepoint, about 490 MOS devices
of which 100 are the extraction's extra fingers and about 150 the DAC's kit gates.

Next: the target stays listed. Fewer devices switching every clock (the DAC's make-before-break
gates) is a design change to be reviewed first.
