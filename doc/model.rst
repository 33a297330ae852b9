Calibration model
=================

The model predicts the -3 dB frequency that the power-up search leaves in the slave, for one
corner and one mismatch draw. It takes every term from short block runs at that corner and draw,
then plays the 5-bit search in Python. The equations are in ``tuned_lowpass/model.py``, the block
runs in ``tuned_lowpass/model_runs.py`` and the measurements on their results in
``tuned_lowpass/model_measure.py``. Every figure it prints comes from the model, fed by block runs
in which lpf_core is its extraction wherever the configuration draws it and every other block is
its schematic.

Equations
---------

The master sets the replica's resistance to (1 + t) / (f_clk C_X), where t is its tracking error,
so the slave's corner follows C_X / (1 + t). With f_16 the slave's corner at code 16, the corner
at a code is

.. math::

   f(\mathrm{code}) = f_{16} \, \frac{b + \mathrm{code}}{b + 16} \,
   \frac{1 + t(16)}{1 + t(\mathrm{code})}

where b is the bank's base capacitor in units (184 by design) and t(code) is interpolated
linearly between codes 0, 16 and 31.

A trial keeps its bit when the output reads below the tap. Near the corner the slope of |H| of a
second-order Butterworth is exactly -1, so a relative amplitude error reads as the same relative
frequency error, and the comparator says "above" when

.. math::

   f_\mathrm{cal}(\mathrm{code}) \, (1 + e_\mathrm{comparison} + e_\mathrm{tone}) > 200\ \mathrm{kHz}

The search starts at code 16 and runs from the MSB to the LSB, clearing each bit on "above".
f_cal is the slave's corner through the mux's DAC path, which the calibration sees. The corner in
use, through the signal path, is f_cal(final code) (1 + e_hand_over).

The comparison error collects what sits between the two peak-to-peak values and the decision.
The followers read a difference of peak-to-peak at g of its size (about 0.73), so a hold-node
difference is referred to the tone through g:

.. math::

   e_\mathrm{comparison} = -\frac{v_\mathrm{trip}}{g \, V_\mathrm{pp}} + e_\mathrm{detection}

The tone error is the output's peak-to-peak over the tap's, measured in one run through the real
DAC, string, mux and slave at a vc where the slave's corner f_run lies near 200 kHz, and referred
to 200 kHz along the slope of -1:

.. math::

   e_\mathrm{tone} = \rho_\mathrm{run} \, \frac{200\ \mathrm{kHz}}{f_\mathrm{run} / (1 + e_\mathrm{hand\_over})} - 1

The bench splits e_tone into the terms that the block benches give, and prints what they leave:

.. math::

   e_\mathrm{tone} = \left(\frac{r_0}{r_\mathrm{tap}} - 1\right) + (G_\mathrm{DAC} - 1)
   + e_\mathrm{compression} + e_\mathrm{staircase} + e_\mathrm{remainder}

where r_0 = 0.7071 x 0.9936 = 0.70257 is the tap ratio that balances the comparison exactly at
-3 dB for a clean 16-step staircase. Every error is signed so that a positive value means that the
output reads high, which leaves the search on a lower code. The terms add, because each is below
1 %.

Terms
-----

.. list-table::
   :header-rows: 1
   :widths: 16 36 48

   * - Term
     - Deck
     - What is taken
   * - f_16, f(0), f(31), t(16)
     - ``benches/model_master.sp``: the master locked at code 16 for 30 us, then stepped to 31
       and to 0 for 10 us each, clocked through clock_gen and loaded by the slave's eight triode
       gates. Then ``benches/slave_response.sp`` (AC of lpf_core through the mux's signal path)
       at each code's vc
     - vc at each code from three 8-clock averages, extended as one settling exponential. t(16)
       is the replica's resistance against 1/(f C_X) at the lock, with C_X from copies of the
       bank's capacitors. t(0) and t(31) are what the slave's corners at those codes add beyond
       C_X's ratio, so f(code) meets the three corners exactly.
   * - b
     - ``benches/model_master.sp``
     - Base capacitor over unit, from the copies' currents on a 0.5 V/us ramp
   * - rho_run, f_run, e_detection, r_tap, V_pp, e_staircase
     - ``benches/model_tone.sp``: sine_dac driven by kit buffers as cal_ctrl drives it, dac_load,
       level_shift and input_mux in the calibration position, lpf_core with the ADC load, the
       four peak detectors and the comparator, through one bit's windows (tap reset, storage,
       output reset and tracking, latch) after one tone period of lock. vc is set behind
       master_filter where the slave's signal-path corner is 200 kHz, by a straight line through
       f(0) and f(31)
     - rho_run is outp's peak-to-peak over tapp's over the output window, and f_run the
       slave's corner at the run's vc from ``benches/slave_response.sp``. e_detection is the hold
       nodes' difference at the latch, less the one stored over the tap window, divided by g,
       less the true difference of the output's and the tap's peak-to-peak, over the tap's
       peak-to-peak (V_pp), as the detection bench defines it. r_tap is tapp's peak-to-peak
       over dacp's. e_staircase is dacp's fundamental over its peak-to-peak times outp's
       peak-to-peak over its fundamental, against 0.9936. The DAC's common mode is averaged over
       the output window.
   * - G_DAC, e_hand_over
     - ``benches/core_bench.py`` (``small_signal``, the deck of the gain and compression
       benches), at code 16's vc behind master_filter: the DAC path driven at the DAC's measured
       common mode through the load string, and the signal path driven at vdd/2
     - G_DAC is the gain from dacp and dacn to the output at 1 kHz. e_hand_over is the signal
       path's corner over the DAC path's, each against its own gain at 1 kHz, less 1.
   * - e_compression
     - ``benches/core_compression.py`` (``tone_gain``) at code 16's vc, 0.15 V peak a side at the
       slave's pins, 5 tone periods with the last 3 measured
     - The tone's gain over the AC gain at 200 kHz of the DAC-path run above. Both drive the
       slave at the DAC's common mode, because the core's gain moves with its input common mode.
   * - v_trip, g
     - ``benches/comparator.py``: two peak detectors on a tap staircase and an output sine, the
       comparator driven through the calibration's windows, one trial per tone setting
     - v_trip is the middle of the bracket of the trip point at the hold nodes, less the stored
       difference. g is the slope of a straight line through the trials' hold-node differences
       against their peak-to-peak differences.

The tone run's vc puts the slave's corner at 200 kHz, near the comparison's balance. Under
mismatch the slave's gain in the DAC path moves that balance by up to 2 %, which is why the
reading is referred through g. The bench prints the true difference next to e_detection.

ngspice draws each instance's mismatch in netlist order, so a block keeps its draw from deck to
deck only while the instances ahead of it are the same. Every model deck that holds lpf_core and
input_mux therefore instantiates them first, and the slave has the same mismatch in all its runs
of one draw. The DAC and its string, the detectors and the comparator take their own draws in
the tone run and in the comparator bench.

The split of e_tone is not used by the search. The remainder is what the block benches miss
against the tone run, which biases the slave from the bias cell's vcm and currents and reads outp
alone, where the core benches use ideal 10 uA references and vdd/2 and the differential output.

Running it
----------

The ``model`` testbench prints the following figures for each draw, with each block run's CPU
time and the trial codes:

.. list-table::
   :header-rows: 1
   :widths: 26 52 22

   * - Figure
     - Meaning
     - Row
   * - ``f3db_khz``, ``code``
     - Model's calibrated corner in use and its final code
     - fc_model_mismatch
   * - ``master_tracking_pct``
     - t(16) from the replica, in %
     - master_spread
   * - ``master_tracking0_pct``, ``master_tracking31_pct``
     - t(0) and t(31), in %
     - none, they enter f3db_khz
   * - ``detection_error_pct``
     - Magnitude of e_detection, in %
     - detection_draws
   * - ``vc16_mv``, ``raw_khz``
     - vc and f_16 at code 16
     - none
   * - ``tap_ratio``, ``compared_pp_mv``
     - r_tap and V_pp
     - none
   * - ``comparison_pct``, ``tone_pct``, ``hand_over_pct``
     - The errors above, in %
     - none, they enter f3db_khz
   * - ``tap_pct``, ``gain_pct``, ``compression_pct``, ``staircase_pct``, ``remainder_pct``
     - The split of e_tone, in %
     - none, not used by the search

The specification holds ``f3db_khz`` within 192 to 208 kHz over 30 fixed-seed mismatch draws.
Those draws run at the typical corner, as does the project's row master_spread (sigma of t(16)
within 1.5 %) and detection_draws (every draw's detection error within 0.6 %):

.. code-block:: sh

   signoff sim signoff/tuned_lowpass.toml model --corner tt --samples 30 -j 3

Without ``--samples`` the bench runs once at the corner without mismatch. The calibration
testbench calls ``tuned_lowpass.model_runs.predict(env)``, which makes the same runs at the plain
corner, and prints the model's error against the transistors' whole-circuit calibration
(model_agreement, at most 1.5 %). Both benches read the slave's corner from the same deck
(``benches/slave_response.sp``).

The master run and the tone run use the whole-circuit transient's loose truncation (trtol 50).
The tone run starts from a supply ramp with uic, because its operating point fails at slow, and
takes steps of at most 10 ns. A draw whose tone run still stops on 'timestep too small' is run
again at the default truncation, and the bench says so in its log.

Results
-------

The runs below are ``signoff sim signoff/tuned_lowpass.toml model --corner C --samples 0 -j 1``
on commit 064f31d, with lpf_core as its extraction and every other block as its schematic. The
transistors' figures are the whole-circuit calibrations of commit 150eebb, whose circuit is the
same.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Difference
   * - tt
     - code 14, 200.63 kHz
     - code 14, 200.70 kHz
     - 0.03 %
   * - slow
     - code 13, 199.50 kHz
     - code 12, 198.72 kHz
     - 0.39 %
   * - fast
     - code 14, 199.66 kHz
     - code 14, 199.67 kHz
     - 0.01 %

At slow the model's last trial (code 13) reads 0.012 % below its decision, and at tt its trial at
code 14 reads 0.032 % below, so a difference of that size between the model and the circuit
moves the result by one code.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - tt
     - slow
     - fast
   * - f_16
     - 202.684 kHz
     - 202.515 kHz
     - 201.717 kHz
   * - t(0), t(16), t(31)
     - +0.113, +0.033, -0.092 %
     - -0.184, -0.129, -0.281 %
     - +0.218, +0.119, +0.021 %
   * - g, v_trip
     - 0.730, -0.017 mV
     - 0.757, -0.020 mV
     - 0.692, -0.026 mV
   * - V_pp, r_tap
     - 205.00 mV, 0.70011
     - 203.43 mV, 0.70013
     - 207.43 mV, 0.70021
   * - rho_run - 1 at f_run
     - -0.155 % at 200.011 kHz
     - +0.425 % at 200.014 kHz
     - -0.304 % at 200.015 kHz
   * - e_detection
     - -0.198 %
     - -0.190 %
     - +0.234 %
   * - e_comparison
     - -0.186 %
     - -0.177 %
     - +0.252 %
   * - e_tone
     - -0.160 %
     - +0.418 %
     - -0.311 %
   * - Split: tap, G_DAC - 1, compression, staircase, remainder
     - +0.351, -0.433, -0.302, -0.040, +0.263 %
     - +0.349, -0.078, -0.293, +0.010, +0.431 %
     - +0.337, -0.510, -0.269, -0.048, +0.179 %
   * - e_hand_over
     - +0.00003 %
     - +0.00009 %
     - -0.00009 %

The slave's corner is the same through both paths of the mux to within 0.0001 %, so the
hand-over term is nil. The DAC's common mode sits within 1.5 mV of vdd/2, and the core's input
common mode moves its gain but not its corner.

A draw without mismatch takes 152 CPU-seconds at tt on one thread: 101 in the tone run, 16 in
the master run, 13 in the compression run, 11 in the comparator's trials and 12 in AC runs.
Before the tone run went through the real DAC, a draw took 40 CPU-seconds.

The 30 fixed-seed draws at tt of the clean-clone CI rehearsal of commit 8a99f99 (the model bench
in ``signoff run``, lpf_core and master_filter as their extractions, the rest schematic) gave:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Result
     - Row
   * - Calibrated corner, least to greatest
     - 197.72 to 203.07 kHz
     - fc_model_mismatch, 192 to 208 kHz
   * - Final codes
     - 7 to 19
     - none
   * - Replica tracking at code 16, sigma
     - 0.856 %
     - master_spread, 1.5 %
   * - Detection error, worst draw
     - 0.482 %
     - detection_draws, 0.6 %

``make mc-residual`` takes the block terms of those 30 draws (the slave's own corner at code 16,
the tracking at code 16 and its differences at codes 0 and 31, C_X's base, the comparison, the
tone and the hand-over), checks that each draw replays to its printed corner within 0.01 kHz, and
then draws every term on its own from a normal distribution with the 30 draws' mean and sigma.
The terms are taken as independent, although the tone term and the slave's own corner share the
slave's devices. On the 30 draws above (``python3 scripts/mc_residual.py``, seed 20261223) the 30
draws replayed, and the 10,000 draws gave a mean of 200.34 kHz and a sigma of 1.45 kHz, from
194.05 to 206.47 kHz. Every draw lay inside 192 to 208 kHz, and 9,935 inside 196 to 204 kHz. The
extremes come from the tone term at about 2.6 % and 3.1 %, near 4 sigma of its 0.69 %.

What the model leaves out
-------------------------

You should read the model's corner as the calibration's result with the following terms left out
or taken as estimates:

- The master's settling during each trial. Every trial is taken as fully settled at its code,
  and t(code) as linear between the three measured codes.
- The tone run's terms at each trial's code and tone phase. They are taken once, in the bit whose
  windows start on the tone's step 0 (the first and the last bit of the search), with the slave's
  corner at 200 kHz.
- The slope of |H| at the tone is taken as exactly -1 between the tone run's corner and each
  trial's corner.
- v_trip and g from a draw of the detectors and the comparator other than the tone run's.
- g as a constant over the search. It is fitted from the comparator bench's drive (an ideal
  sine and staircase through their source resistances), not from the tone run's own waveforms.
- Drift after the trim word is frozen (calibrating cold and running hot).
- Noise of the comparator and detectors. Each decision is deterministic.
- The slave's input common mode while it settles after each hand-over. The hand-over term
  compares the settled corners of both paths.
