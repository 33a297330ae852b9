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
