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

Review of the first cut
-----------------------

The first cut, calibrating at tt, slow and fast, was read as at a design review, with short runs
made for the review. A later review of the revised budgets worked from the first cut's figures
without simulation (B1 to B5). Each finding keeps its failing case, the repair made and the run
that covers it. Figures are from schematic runs of the blocks' own benches unless a row says
otherwise; a cover marked *pending* is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The master set its replica 6.5 % low at codes 0, 16 and 31 (62.0 against 66.3 kOhm at
       tt), leaving about 2 % of the bank for mismatch.
     - serious
     - The bank sampled vref at its sawtooth minimum and the summing node above its mean, while
       the amplifier held the means equal. The amplifier now takes vref sampled at the end of
       phase 1, and the summing-node capacitor goes to vss.
     - ``master`` bench, row master_tracking: within 0.42 % at tt, slow and fast and at -40 and
       85 C (schematic), once the thin-oxide capacitors and the right plate's wide gates were
       removed
   * - F2
     - 23 pF from the summing node to vddh gave a gain near 1 from vddh to vc at 40 to 100 kHz.
     - serious
     - The summing-node capacitor is referred to vss.
     - ``master_rail`` (averaged loop, 1 kHz to 1 MHz) and ``master`` (clocked, 200 kHz), rows
       rail_rejection and rail_rejection_clocked
   * - F3
     - The detector bench compared two identical detectors from one input, printed 0 and was read
       by no row, while the searches ended one to five codes away from 200 kHz.
     - serious
     - A detection bench runs the DAC, string, switches, slave and four detectors through the real
       windows. It found the maximum detectors' bleed at 5.5 nA instead of 0.5 nA, so each
       reading followed the time from the last crest to the latch; both bleeds are now about
       0.1 nA.
     - ``detection`` bench, row detection_error: 0.26 % at tt, missed at slow and fast, *pending*
   * - F4
     - The DAC's headroom row ran at slow only; tt gave 54 mV and fast 28 mV against 50 mV.
     - serious
     - Bias shift resistors from 19.5 to 23.4 kOhm.
     - ``dac`` bench, row dac_headroom_slow, now at every corner
   * - F5
     - The integrator's loop was broken at its high-impedance output, which hid C_int and the
       filter (95 to 98 degrees read, 62 to 65 by double injection).
     - moderate
     - Double injection at the amplifier output.
     - ``loop_gain`` bench, row pm_integrator
   * - F6
     - vc_margin was taken on the filtered vc, and the master bench stopped at fast, -40 C.
     - moderate
     - The margin is vddh less vcraw's extreme and the output device's saturation voltage; the
       bench feeds its supplies through 1 Ohm onto 200 pF and vcm from an rppd divider.
     - ``master`` bench, row vc_margin at every corner and at -40 and 85 C
   * - F7
     - Benches used a 130 Ohm resistor for the input switch, ideal vc, an ideal DAC load and
       B-sources on the comparator's hold nodes; THD never ran at fast, -40 C, code 0.
     - moderate
     - THD, noise, compression and the core's loop gain run through input_mux with vc through
       master_filter; the DAC bench is loaded by dac_load, input_mux, lpf_core and the
       detectors; a THD row runs at fast, -40 C, code 0.
     - ``thd``, ``thd_lowest``, ``noise``, ``loop_gain``, ``dac``; the comparator's drive and
       THD with the clocked master's vc are *pending*
   * - F8
     - Loose whole-circuit tolerances move the compared difference by 0.12 mV, 15 % of an LSB.
     - moderate
     - The calibration bench prints the compared difference at each latch.
     - ``calibration`` bench; the run at the sign-off tolerances is *pending*
   * - F9
     - The log reader dropped SPICE suffixes, the master's post printed nan and exited 0, and a
       trim bit between the rails read as 0.
     - moderate
     - Each fails with a clear error.
     - tests/test_spice.py, tests/test_master_post.py, ``calibration`` bench
   * - F10
     - The DAC's steps moved by up to 8 mV and started with spikes, so tapp's peak-to-peak was
       1.042 times its fundamental's against 1.0064.
     - serious
     - A fast proportional common-mode path, make-before-break gating from kit cells, and every
       mirror device at one finger width.
     - ``dac`` bench, rows dac_tone_shape_tapp and dac_tone_shape_tapn at every corner
   * - F11
     - The logic's input bridge had an unknown band, so a timepoint on a clock edge gave two
       rising edges; at the sign-off tolerances the tt search ran at twice its speed and ended at
       code 15.
     - serious
     - Both thresholds at vdd/2.
     - ``calibration`` bench, rows done_clocks (exactly the designed count, now 790), decision_level and decision_settle
   * - B1
     - A triode device in series with rppd compresses the 0.15 V tone by about 3 % at fast,
       -40 C, code 0, and gives HD3 near -47 dB there.
     - serious
     - The branches' poly is cut to 3 squares, so the cubic term of the series combination
       vanishes; see review_branch_share, *pending*.
     - ``compression`` and ``compression_lowest`` (rows tone_compression and
       tone_compression_lowest), ``thd_lowest``
   * - B2
     - The comparator's 1.66 mV worst of 90 draws is about 2 mV at 3 sigma, and the detection row
       mixed two errors.
     - moderate
     - The latch and second stage are sized for the latch's unstored offset; detection is judged
       on the hold nodes.
     - ``comparator`` bench (sigma 0.21 mV at tt, 0.14 at slow, 0.35 at fast over 30 draws),
       ``detection`` bench
   * - B3
     - The integrator's 0.13 Vpp sawtooth on the replica's gates lowers its mean conductance by
       0.7 % cold and 0.16 % hot.
     - moderate
     - The vss-referenced summing-node capacitor takes the sawtooth to 27 to 63 mVpp without a
       larger C_int.
     - ``master`` bench, row replica_sawtooth; ``drift`` bench
   * - B4
     - The bank cannot hold 3 sigma of the first cut's raw-corner spread (about 3.7 %).
     - serious
     - Not yet measured with the repaired master.
     - *pending* (master_spread)
   * - B5
     - The stress rule had no cited rating and one number for every pair.
     - moderate
     - A stress bench takes every kit MOS device's terminal pairs from the flattened netlist
       through power-up in either supply order and lock, against the SG13G2 Process
       Specification, Section 2.
     - ``stress`` bench at fast; the level shifter (3.89 V) and a summing-node switch (1.68 V)
       miss, *pending*
   * - Case 3
     - Drift after the word is frozen had no bench.
     - serious
     - A drift bench holds the word found at one temperature end and measures the corner at the
       other, at both supply extremes.
     - ``drift`` bench, rows drift_low and drift_high
   * - Case 5
     - The gain error of whole R-MOSFET branches was not budgeted from mismatch runs.
     - serious
     - Measured over 30 draws at tt and at fast, -40 C, code 0.
     - ``gain`` and ``gain_lowest`` benches, missed, *pending*

Review of the drawn core
------------------------

The drawn core was read at the next review with a clean-clone CI run and the three whole-circuit
calibrations as printed bit by bit, plus a run of the slow calibration's stop. Figures below are
single-corner ``signoff sim`` runs of this revision, with lpf_core as its extraction and every
other block as its schematic, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - cal_en and sel_dac rose on the same clock, so the mux joined the slave to DAC outputs still
       at 0.08 V. At slow the slave's inputs fell from 0.54 to 0.24 V, and the calibration stopped
       on 'timestep too small' at 5.90 us.
     - serious
     - The mux takes the DAC 16 clocks after it powers up and returns the slave to the signal 16
       clocks before it powers down. The slow calibration completes (code 13, 199.71 kHz).
     - ``handover`` bench, rows handover_excursion and handback_excursion (at most 18.7 and
       54.7 mV against 300 mV, at slow); the logic bench checks both orders; ``calibration`` at
       slow
   * - G2
     - Both completed searches ended about 1 % high (codes 15 and 16, 201.9 kHz at tt and fast),
       with the comparator's threshold in the circuit 0.2 to 1.0 mV above zero against 0.02 mV in
       its own bench.
     - moderate
     - The comparator's threshold in the circuit was numerical: the whole-circuit run's loose
       truncation took long steps through the latch's regeneration. The run now takes 0.5 ns
       steps for 20 ns after each strobe, and the comparator bench drives the comparator from
       two peak_detector cells through the calibration's windows (trip within 0.1 mV of zero).
       The largest terms left, the DAC path's passband gain and the tone's compression (about
       0.9 % together), are taken out at the tap, now 0.7000 of each half of the load string.
     - ``comparator`` bench, row comparator_offset; calibrated corner error in
       doc/calibration_error.rst; row fc_within_half_code, missed at slow (198.72 kHz), *pending*
   * - G3
     - CI cost 219 CPU-minutes. lpf_core's extraction had 248 MOS devices against 38 in its
       schematic, and each calibration simulated 982 clocks.
     - serious
     - The core's opamps are drawn in 10 um fingers, the widest that the lv model covers
       (138 extracted MOS devices), and the search is 790 clocks: 128 of lock and 10 clocks
       before each bit's tap reset.
     - README, run time of the clean-clone CI; *pending* (ci_time) while it stays over 150
       CPU-minutes
   * - G4
     - lpf_core's own configuration cannot pass while its THD bench drives the core through the
       undrawn input_mux and master_filter.
     - moderate
     - Not mended here: the two small cells are to be drawn in the same script style.
     - *pending* (lpf_core:spec:thd)
   * - G5
     - The raw corner's spread over 30 draws at tt had a sigma of 3.29 %, almost all from the
       master's vc (20.8 mV sigma), against 2.2 % in the budget.
     - serious
     - The master's spread was split over its blocks with the mismatch of one block at a time:
       the integrator's 4u/1u mirror gave a tracking sigma of 2.6 % and its input pair 0.8 %. Both
       are now longer (8u/4u and 40u/2u), and the whole master gives 0.71 % over 20 draws.
     - ``model`` bench, row master_spread (0.85 % over 30 draws at tt); ``make master-spread``


Review of the branch share
--------------------------

The slave's unit branch changed after the plan from a poly resistor with a large share to a
3-square poly in series with a 2.64u x 16u hv NMOS that carries about 0.99 of the branch. This
change was reviewed as the plan was, on commit 8e5733e. The
figures come from single-thread ``signoff sim`` runs of the master bench at slow, 85 C with vdd at
1.2 and 1.32 V and of thd_lowest at fast, -40 C (schematic, lpf_core extracted), and from scratch
decks outside the project that set vc, vcm and the bias currents from ideal sources (a unit branch
and the replica's chains at DC, and the lpf_core schematic behind input_mux with 30 mismatch
seeds at DC and 1 kHz and 5 seeds at 10 kHz). The scratch decks reproduce the project's vc at slow,
85 C, code 31 to 4 mV and HD3 at fast, -40 C, code 0 to 0.2 dB.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The triode channels sit at vdd/2, so vc at code 31 follows the core supply. At slow, 85 C
       with vddh at 3.0 V, vc is 2.425, 2.504 and 2.585 V at vdd 1.08, 1.2 and 1.32 V, and
       vcraw's margin to vddh beyond the output source's saturation voltage is 0.332, 0.249 and
       0.166 V against 0.3 V. The slow corner pairs vddh 3.0 V with vdd 1.08 V only, so CI and
       the crossings do not reach this case.
     - serious
     - Not mended. An own 2.5 uA diode for the integrator's output source at 216u/1u (0.14 V of
       saturation voltage) with triode devices 5 % wider gave 0.329 V, but in the whole CI it
       moved the tone's compression at tt to 0.3004 % against 0.3 % and the detection error at
       fast to 0.471 %, so it was taken out (design attempts, Control-voltage margin across the
       core supply).
     - master bench at slow, 85 C, vdd 1.32 V; *pending* (vc_margin_supply)
   * - H2
     - Under mismatch the devices' even-order term reaches the output at fast, -40 C, code 0. HD2
       at 0.2 V peak a side is -144 dB without mismatch and -62.5 to -94.4 dB over 5 seeds, so THD
       at 800 mVpp is -58.9 to -61.8 dB in the schematic, four of five under thd_lowest's -60 dB.
       At the specification's 400 mVpp this scales to about -67 dB, so the locked THD row holds
       and the -70 dB stretch is borderline.
     - moderate
     - Not mended. Larger triode devices lower HD2 with the gain's mismatch (H5). Every THD run of
       the project is without mismatch.
     - *pending* (thd_mismatch)
   * - H3
     - The replica carries about 0.165 V a device, where a slave device rests at Vds = 0, and the
       triode curvature makes their ratio drift with temperature. The replica's resistance over
       the slave branch's at code 14's vc is 0.9894 at -40 C and 0.9995 at 85 C (fast), 0.9929 and
       1.0005 (tt), so a word frozen cold moves the slave by 0.6 to 1.0 % when hot, against the
       architecture's 0.7 % drift line. make drift-search measured +1.08 and -1.10 % at tt and
       CI's drift bench 196.7 to 202.75 kHz at fast.
     - moderate
     - Not mended. Halving the replica's span cuts the term by four but doubles the weight of the
       integrator's offset. The 4 % row holds with the drift measured.
     - drift bench (rows drift_low and drift_high, met); *pending* (replica_curvature)
   * - H4
     - A branch's conductance follows the potential of its driven terminal, so the core's gain
       follows k (V_in,cm - V_out,cm), with k from 0.20 %/mV (tt) to 0.34 %/mV (fast, -40 C,
       code 0), while the corner does not move (+20 mV of input common mode moved f-3dB by at most
       0.004 %). The calibration reads the DAC path's gain, so the DAC's common mode against the
       core's output enters the result: dac_cm's 3 mV allows 0.6 to 1.0 %, the recorded 0.16 to
       1.53 mV give at most 0.5 %, and the core's output common mode has 1.5 mV sigma over 30 draws.
     - moderate
     - Not mended. Referring the DAC's common-mode loop to the slave's output common mode during
       calibration cancels the term. The model's draws run at tt only, where k is smallest.
     - model bench; *pending* (common_mode_gain)
   * - H5
     - The pending reason for the core's gain mismatch named Vth mismatch at about 0.5 % sigma.
       With mismatch on the branches alone the gain's sigma is 0.226 % (tt) and 0.324 % (fast,
       -40 C, code 0), the opamps alone give 0.302 and 0.502 % through the output common mode
       (H4), and all devices 0.369 and 0.580 % (schematic). CI's extraction gives about 1.5 times
       these, not traced. Holding the output common mode alone still leaves the branches at 0.68
       and 0.97 % at 3 sigma against 0.5 %.
     - moderate
     - Not mended. Four times the device area at the same W/L gives 0.16 % a device, but 6.9 pF
       of gate on vc (1.73 pF now), a slower ripple filter and four times the replica. The reason
       in ``signoff/pending`` now names both terms.
     - ``gain`` and ``gain_lowest`` benches, missed, *pending*
   * - H6
     - The design notes gave the device as 2.4u/16u (the cell has 2.64u), vc as 1.95 to 2.60 V
       (runs give 1.891 to 2.425 V at the corners' supplies and 2.585 V at vdd 1.32 V) and the
       common-mode sensitivity against the core's input, where it is the second opamp's output.
     - minor
     - The pending list and the datasheet give the measured figures.
     - this table
   * - H7
     - The datasheet and pending list called H1's 0.166 V vc's margin to vddh; it is vcraw's,
       beyond the output source's saturation voltage. vc sits 0.415 V inside vddh.
     - minor
     - Wording corrected.
     - datasheet; *pending* (vc_margin_supply)
