Tuned low-pass filter
=====================

The tuned low-pass filter is a 200 kHz second-order Butterworth anti-alias filter for an ADC input
on IHP SG13G2. A fully differential R-MOSFET-C biquad (the slave) carries the signal. Its triode
sg13_hv MOSFETs share one gate voltage, vc, which a continuous switched-capacitor master loop sets
so that an R-MOSFET replica matches a switched-capacitor resistor clocked at 3.2 MHz. At power-up
a 5-bit binary search trims the master's capacitor bank until a 200 kHz quarter-sine tone from an
on-chip current DAC leaves the slave 3 dB below the same DAC's passband level. The calibration
blocks then power down and the master keeps tracking temperature and supply, so the -3 dB
frequency stays within 4 % of 200 kHz at every corner.

.. code-block:: text

    inp/inn ──[input_mux]──► lpf_core (two opamps, R-MOSFET branches, MIM) ──► outp/outn
                 ▲  ▲                        ▲ vc                                │
    sine_dac ────┘  │              master_filter                                 │
       │      dac_load, tap 0.7000           ▲                                   │
       │            │                      master (C_X bank, SC resistor,        │
       │            ▼                      replica, hv integrator) ◄── trim[4:0] │
       │      peak detectors (tap) ──► comparator ◄── peak detectors (output) ◄──┘
       │                                    │ decision
       └──────────────── cal_ctrl (SystemVerilog) ◄── clk, rst_n, trim_sel, trim_ext[4:0]

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 26 24

   * - Pin
     - Type
     - Levels
     - Load or drive
     - Notes
   * - inp, inn
     - analog in
     - common mode vdd/2, 400 mVpp differential nominal
     - 66.3 kOhm a side into the first opamp's virtual ground, through one 24u/0.6u hv switch
       of about 100 Ohm
     - Drive from a source of 1 kOhm or less. Pin capacitance is the switch's source junction
       and about 4 fF of extracted wiring.
   * - outp, outn
     - analog out
     - common mode vcm (vdd/2)
     - characterized into 2 pF and 100 kOhm a side
     - Carry the calibration tone until cal_done rises.
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - 0.45 mA from both rails together in normal operation at tt
     - Core, logic and calibration blocks.
   * - vddh
     - supply
     - 3.0 to 3.6 V
     - part of the current above
     - Tuning rail of the master's integrator and level shifter.
   * - clk
     - digital in
     - 0 to vdd, 3.2 MHz
     - kit logic input
     - Clocks the master and cal_ctrl. The tone is clk/16.
   * - iref
     - analog in
     - near 0.45 V
     - sinks 10 uA into a 2u/2u lv NMOS diode
     - Feed it from a current source that holds 10 uA down to 0.4 V, with about 1 pF of pin and
       wire capacitance.
   * - rst_n
     - digital in
     - 0 to vdd, active low
     - kit logic input
     - Release starts the calibration after a 2-clock synchroniser.
   * - trim_sel
     - digital in
     - 0 to vdd
     - kit logic input
     - High selects trim_ext and holds the done state.
   * - trim_ext[4:0]
     - digital in
     - 0 to vdd
     - kit logic input
     - External trim word, used while trim_sel is high.
   * - cal_done
     - digital out
     - 0 to vdd
     - sg13g2_buf_1
     - High once the trim word is final, or while trim_sel is high.
   * - trim[4:0]
     - digital out
     - 0 to vdd
     - sg13g2_buf_1
     - Trim word in use.

The benches drive every digital input through 1 kOhm and the clock through 50 Ohm with 1 ns edges,
and leave the digital outputs unloaded.

Clock
-----

The master sets each branch to 1/(f_clk C_X), and the tone that the search compares is clk/16, so
the calibrated -3 dB frequency scales with the clock: it is clk/16 within the calibration's
accuracy. Every run in this guide uses 3.2 MHz with a 50 % duty cycle. The clock's phases are
made non-overlapping inside the block (clock_gen), so the duty cycle only has to leave each phase
long enough for the switched capacitors to settle. A clock other than 3.2 MHz moves vc, and no run
has mapped how far the clock can move before vc leaves its 0.3 V margin inside vddh.

Without the clock every output of cal_ctrl holds the value it had at the last rising edge, and a
search resumes exactly where it stopped when the clock returns (logic testbench). The master's
switched-capacitor resistor stops too, so vc is no longer regulated and the -3 dB frequency drifts
(inferred, not simulated). During a calibration the DAC also stops on one step of its staircase,
so after a long loss of the clock you should assert rst_n and calibrate again.

Operating modes
---------------

Power-up calibration
   When rst_n is released with trim_sel low, cal_ctrl powers the DAC, detectors and comparator,
   waits 128 clocks for the master to lock at code 16, and then decides one bit in each 132
   clocks, from the MSB. cal_done rises exactly 790 clocks after the first clock edge after reset
   (247 us at 3.2 MHz, 252 us from the start of the supply ramp in the benches). The input mux
   connects the slave to the DAC 16 clocks after the calibration blocks power up and returns it to
   inp and inn 16 clocks before they power down, so until cal_done rises outp and outn carry the
   DAC's 200 kHz tone, not the signal.

External trim
   With trim_sel high from power-up, cal_done rises at the third clock edge after the reset
   release, trim reads 16 until the fourth edge and trim_ext from then on, and the DAC, detectors
   and comparator stay powered down. A change of trim_ext reaches trim at the fourth rising edge
   after it. Each bit is synchronised on its own, so a change of several bits that meets an edge
   can show a mixed word for one clock. Raising trim_sel during a search ends it, with the
   hand-back to the signal as at the end of a search. Lowering trim_sel keeps the word and starts
   no search. On the whole circuit, word 20 gives 206.87 kHz at tt, 206.88 kHz at slow and
   205.87 kHz at fast (external_trim bench, extraction of lpf_core and master_filter, the rest
   schematic).

Reset
   While rst_n is low, even with no clock, trim is 16, cal_done is low and the calibration blocks
   are powered down. After its release, two synchroniser clocks pass before the lock at code 16,
   and a search restarted in this way runs exactly as one from power-up.

Trim code
---------

The bank's capacitor is C_X(code) = C_X(16) (0.92 + 0.005 code), so each code moves the -3 dB
frequency by about 0.5 % of its code-16 value, and a higher code gives a higher frequency. Code 16
is nominal, and the range covers about -8 % (code 0) to +7.5 % (code 31).

Electrical characteristics
--------------------------

Every figure below is from the clean-clone sign-off run of commit bf71de2 named in the README's results, unless the row says otherwise, on the
schematic netlists with lpf_core and master_filter as their extractions, at the tt, slow and fast
corners (slow: ss, 1.08 V, 3.0 V, -40 C; fast: ff, 1.32 V, 3.6 V, 85 C). Where a row was run at
one corner, only the typical column is filled.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Calibrated -3 dB frequency, whole circuit
     - 198.71
     - 200.70
     - 200.70
     - kHz
     - calibration bench
   * - Calibration time from the supply ramp
     -
     - 252.0
     - 252.0
     - us
     - calibration bench
   * - Supply current, both rails, normal operation
     -
     - 0.452
     -
     - mA
     - calibration bench, tt
   * - THD, 800 mVpp differential at 10 kHz, calibrated vc
     -
     - -79.0
     - -72.1
     - dB
     - thd bench, extraction
   * - Output noise, 1 to 200 kHz, slow at 85 C
     -
     - 73.0
     -
     - uVrms
     - noise bench, .noise estimate
   * - Comparator offset after storage, over 30 draws a corner
     -
     -
     - 0.64
     - mV
     - comparator bench
   * - Phase margin, opamps and their common-mode loops
     - 59.1
     -
     -
     - deg
     - loop-gain bench
   * - Start-up to settled bias and common mode
     -
     -
     - 19.4
     - us
     - start-up bench
   * - Calibrated -3 dB frequency, model over 30 mismatch draws at tt
     - 197.72
     -
     - 203.06
     - kHz
     - model bench

Plots
-----

``scripts/datasheet_plots.py`` (``make plots``) draws these plots from the run folders of the
clean-clone ``.ci/run`` of commit bf71de2 (schematic runs with lpf_core and master_filter as their
extractions), and each caption names that run. The response is the calibrated slave's AC run at
each corner, the trajectory is the tt calibration's trim word and vc, the spectrum is lpf_core's
THD bench at tt on its extraction, and the noise density is the .noise estimate at slow, 85 C.

.. image:: response_corners.png

.. image:: calibration_trajectory.png

.. image:: thd_spectrum.png

.. image:: noise_density.png

The layout pictures are:

.. image:: lpf_core_layout.png

.. image:: input_mux_layout.png

.. image:: master_filter_layout.png

Known limits
------------

The items below are open in ``signoff/pending`` and are repeated here because they matter when you
integrate the filter:

- The master amplifier's hv devices see up to 3.42 V across one gate at fast during power-up,
  against a 3.3 V rating, in either supply order.
- The core's passband gain varies by about 2 % (3 sigma) over mismatch, against 0.5 % planned.
- The calibrated corner lies 0.64 % below 200 kHz at slow, against the project's 0.6 % target.
- With vddh at 3.0 V and vdd at 1.32 V, hot, the master's integrator output at code 31 in the
  slow process keeps only 0.17 V from vddh beyond its output source's saturation voltage, against
  the 0.3 V of the project's row (master bench, schematic). In the same run vc itself sits at
  2.585 V at code 31, 0.415 V inside vddh.
- The core's passband gain moves by 0.20 to 0.34 % per mV of difference between its input and
  output common modes, so the DAC's common mode against the core's output enters the
  calibration (at most about 0.5 % in the runs made).
- Every THD figure is without mismatch. At fast, -40 C, code 0, mismatch draws of the core's
  schematic gave THD at 800 mVpp of -58.9 to -61.8 dB (about -67 dB at 400 mVpp).
