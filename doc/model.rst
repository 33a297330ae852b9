Calibration model
=================

The model predicts the -3 dB frequency that the power-up search leaves in the slave, for one
corner and one mismatch draw. It takes every parameter from short block runs at that corner and
draw, then plays the 5-bit search in Python. The code is in ``tuned_lowpass/model.py`` (the
equations) and ``tuned_lowpass/model_runs.py`` (the block runs). Every figure it prints comes
from the model, fed by schematic runs.

Equations
---------

The master sets the branch resistance to 1/(f_clk C_X), so the slave's corner is proportional to
C_X. With f_raw the slave's small-signal -3 dB frequency at code 16, the corner at a code is

.. math::

   f(\mathrm{code}) = f_\mathrm{raw} \, \frac{0.92 + 0.005\,\mathrm{code}}{0.92 + 0.005 \cdot 16}

A trial keeps its bit when the output reads below the tap. Near the corner the slope of |H| of a
second-order Butterworth is exactly -1, so a relative amplitude error reads as the same relative
frequency error, and the comparator says "above" when

.. math::

   f(\mathrm{code}) \, (1 + e_\mathrm{comparison} + e_\mathrm{tone}) > 200\ \mathrm{kHz}

The search starts at code 16 and runs from the MSB to the LSB, clearing each bit on "above". The
corner in use is f(final code) (1 + e_hand_over). The comparison error is

.. math::

   e_\mathrm{comparison} = \frac{v_\mathrm{detector} - v_\mathrm{trip}}{211\ \mathrm{mV}}
   + \left(\frac{0.7025}{r_\mathrm{tap}} - 1\right)

where 211 mV is the compared peak-to-peak (0.7071 x 0.9936 x 0.3 V). Every error is signed so that
a positive value means that the output reads high, which leaves the search on a lower code.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Parameter
     - Block run
     - What is taken
   * - f_raw
     - ``master`` locked at code 16 (30 us transient, clocked through clock_gen, the
       slave's eight triode gates as load), then AC of ``lpf_core`` at that vc through the input
       mux's signal path with the ADC load
     - vc from three 8-clock averages, extended as one settling exponential; f-3dB of the
       response
   * - e_tone
     - 41 us transient of ``lpf_core`` at the same vc, driven by the 16-step staircase at 0.15 V
       peak a side through the mux's DAC path
     - Output peak-to-peak against 2 x 0.15 V x 0.9936 x the small-signal |H(200 kHz)|. This holds
       the DC gain in the DAC path, compression of the triode branches and the staircase residue.
   * - v_detector
     - Same run, one ``peak_detector`` with a ``comparator`` as its load, reading the tap for 64
       clocks and then ``outp`` for 64 clocks, each after a 2-clock reset
     - Change of its hold-node peak-to-peak between tap and output, less the true change. The
       reading of the tap is what offset storage removes, so this is the part left after storage.
   * - r_tap
     - Same run, ``dac_load`` driven by its own staircase source
     - Tap peak-to-peak over the string's peak-to-peak
   * - v_trip
     - The deck of ``benches/comparator.py``: two ``peak_detector`` cells on a tap staircase and
       an output sine, with ``comparator`` driven through the calibration's windows, one trial
       per tone setting
     - Middle of the bracket of the trip point at the hold nodes, less the stored difference,
       signed

In the tone run the load string is driven apart from the slave, scaled so that its tap matches the
expected output. The source followers' differential gain is below 1, so measuring at the balance,
as the last trials of a search do, keeps that gain out of v_detector. The slave's output common
mode, which sits a few millivolts from vcm, enters v_detector through the unequal gains of the
NMOS and PMOS followers.

Running it
----------

The ``model`` testbench prints ``f3db_khz`` (the model's calibrated corner) with the parameters
``raw_khz``, ``comparison_pct``, ``tone_pct`` and ``code``. The specification holds ``f3db_khz``
within 192 to 208 kHz over 30 fixed-seed mismatch samples at the typical corner. The bench also
prints ``vc16_mv``, the master's vc at code 16, and ``master_tracking_pct``, the replica's
resistance against 1/(f C_X) in the same lock run, with C_X from copies of the bank's base
capacitor and unit at the same corner. The row master_spread holds the sigma of the tracking
error over the same 30 draws within 1.5 %:

.. code-block:: sh

   signoff sim signoff/tuned_lowpass.toml model --corner tt --samples 3

The calibration testbench calls ``tuned_lowpass.model_runs.predict(env)``, which makes the same
runs at the plain corner and returns ``f3db_hz`` and ``code`` with every parameter, and prints the
model's error against the transistors' whole-circuit calibration.

The master is clocked through clock_gen from a 3.2 MHz bench pulse, and its lock runs with the
same loosened truncation tolerances as the whole-circuit transient.

What the model leaves out
-------------------------

You should read the model's corner as the calibration's result with the following terms set to
zero:

- Hand-over between calibration and use. The input switches, the slave's input common mode and
  the DAC's common mode are not run, and e_hand_over is 0.
- Drift after the trim word is frozen (calibrating cold and running hot).
- The master's settling during each trial. Every trial is taken as fully settled at its code, and
  f is taken as exactly proportional to C_X between codes, with the bank at its nominal steps
  (no capacitor mismatch within the bank).
- The DAC's own staircase levels and amplitude. The bench drives an ideal staircase of 0.15 V
  peak, so cell weight errors and the DAC's output common mode do not enter.
- e_tone and v_detector are taken at code 16, not at each trial's code.
- The followers' gain below 1 when the comparator's trip point is referred to the tone. The trip
  point is used in hold-node volts, which understates it a little.
- The tap detector's own change between storage and decision, and droop during the latch.
- Noise of the comparator and detectors. Each decision is deterministic.
