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
minutes of wall time, so at most that of CPU, with other runs sharing the machine.

Next: trapezoidal integration is not taken, because its ringing on the switched nodes could move
the compared difference of a few millivolts that each decision rests on, and it was not shown
equal to Gear on a whole calibration. The target stays listed.
