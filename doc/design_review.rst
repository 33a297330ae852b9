Design review findings
======================

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below is a concrete failing case worked from the plan's figures. The fix is in the
circuit or logic as built, and the last column names the run that shows it. A run marked
*pending* is on the list in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The full-scale tap went straight to the comparator while the output passed two followers. At
       the droop limit the followers sit 0.1 to 0.3 V low, every trial reads low and the search ends
       at code 31.
     - serious
     - Four identical detectors: maximum and minimum of the output and of the tap, tracked in the
       same window with the tone running.
     - ``calibration`` bench: the trial codes ``code_after_bit4`` to ``code_after_bit0`` and an
       interior final code at typical
   * - R2
     - A sink-only DAC could not swing 1.0 Vpp at 1.08 V and moved the slave's input common mode by
       0.16 to 0.25 V.
     - serious
     - Cascoded push-pull cells, 0.6 Vpp full scale, own common-mode control, no DC current from
       the string into VCM.
     - ``dac`` bench: ``dac_cm_error_mv`` and ``dac_headroom_mv`` at slow
   * - R3
     - Each comparator pair carried the full 351 mV between detector outputs and taps, so one device
       of a pair was off at slow, -40 C.
     - serious
     - One pair compares the two maxima, the other the two minima.
     - ``comparator`` bench at the detectors' hold levels, 30 mismatch samples a corner
   * - R4
     - A reference sampled once and held for 256 us drooped 9 mV by the last bit.
     - serious
     - The reference is detected again in every bit's window.
     - ``calibration`` bench (as R1); ``logic`` bench checks both resets in every bit
   * - R5
     - Vc reached 2.87 V at slow, 85 C, code 31 against a 2.70 V limit.
     - serious
     - Triode devices sized for an overdrive near 0.45 V at typical, code 16.
     - ``master`` bench, row vc_margin at -40 and 85 C
   * - R6
     - The master loop slowed to 15 us at slow, 85 C, so a 96-clock settle left 0.5 % of a step.
     - moderate
     - Integrator capacitor sized for 6 us at that corner.
     - ``master`` bench, row trim_overshoot and the settled Vc at each code
   * - R7
     - A vdd transmission gate as input switch was nearly off at slow, -40 C, and its resistance
       appeared only in the signal path.
     - moderate
     - Identical sg13_hv NMOS switches in both paths, gated from vddh.
     - ``calibration`` bench: the AC run uses the same switch in signal mode
   * - R8
     - max(outp) - min(outn) carried the slave's differential offset, about 1 % of frequency.
     - moderate
     - Maximum and minimum of the same output.
     - top netlist: both detectors of an instance see one node
   * - R9
     - trim_sel held the search in reset, so cal_done never rose and a later release restarted a
       search in use.
     - moderate
     - trim_sel is synchronised, holds the done state with trim_ext, and never starts a search.
     - ``logic`` bench: trim_sel from power-up and during a search
   * - R10
     - The calibration clock count was given as 984.
     - moderate
     - 160 + 5 x 164 = 980 clocks, 306 us.
     - ``logic`` bench: cal_done time; ``calibration`` bench: ``done_us``

Second review
-------------

These cases were found by reading the plan and the specification. Each was run as the shortest
simulation that shows it, or is listed as pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a single reset per bit, after offset storage, the output detectors carry the last bit's
       peaks into the storage window and store them as offset.
     - serious
     - All four detectors are reset for 2 clocks after they are switched to the tap, just before
       the 52-clock storage window, and again before tracking.
     - ``logic`` bench counts both resets in every bit
   * - 2
     - The 0.3 V peak tone compresses the triode branches at fast, -40 C, code 0, so the
       small-signal corner ends about 2.2 % high.
     - serious
     - *pending*: budget the term, run calibration at fast, -40 C, and reduce the tone.
     - pending
   * - 3
     - Drift after the trim word is frozen (calibrate cold, run hot) has no budget and no bench.
     - serious
     - *pending*: a drift line in the budget and a bench that keeps the word across temperature.
     - pending
   * - 4
     - The comparator offset was measured at the detectors' input levels, not at their hold nodes.
     - serious
     - The comparator bench applies the hold-node levels.
     - ``comparator`` bench
   * - 5
     - The slave's DC gain budget leaves out mismatch of the triode MOSFETs.
     - serious
     - *pending*: budget the gain error of whole R-MOSFET branches from lpf_core mismatch runs.
     - pending
