Calibrated corner error
=======================

The power-up search keeps a bit while the output's peak-to-peak, read on the detectors' hold
nodes, lies below the tap's, so it ends on the last code below the balance point where the two
readings differ by exactly the comparator's threshold. That balance point sits away from 200 kHz
by the terms on this page, and the search then settles up to one code (about 0.5 % of f-3dB)
below it. For a second-order Butterworth the slope of |H| at f-3dB is exactly -1, so an
amplitude error of e moves the balance by e. Every term below is given in percent of f-3dB,
signed so that a positive term moves the calibrated corner up.

Terms before the fix
--------------------

The runs are ``signoff sim signoff/tuned_lowpass.toml BENCH --corner C -j 1`` on commit c6317d8,
with lpf_core as its extraction wherever a bench lists it and every other block as its schematic.
The comparator bench ran on commit 06f40e8, which only replaces that bench. A hold-node
difference is converted with the detectors' gain and the tap's 211 mV peak-to-peak (1.53 mV a
percent at tt).

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Term
     - tt
     - slow
     - fast
     - Run
   * - Tap ratio: 26/37 = 0.70270 against 0.7071 times the staircase's 0.9936 (0.70257)
     - +0.02
     - +0.02
     - +0.02
     - Design value of ``dac_load``
   * - The slave's passband gain in the DAC path: 0.99503, 0.99558 and 0.99757 from its own
       pins, and the input switch's drop of about 0.15 % into the 66.3 kOhm input branch
     - +0.65
     - +0.59
     - +0.39
     - ``gain --samples 0`` and ``dac`` (``switch_ron_ohm``), extraction
   * - Tone compression at 0.15 V peak a side
     - +0.30
     - +0.28
     - +0.27
     - ``compression``, extraction
   * - Detectors' reading less the true difference, over the three window phases of the bench
     - -0.28 to +0.01
     - -0.25 to +0.06
     - -0.25 to -0.08
     - ``detection``, extraction
   * - Comparator threshold in the circuit (-0.021, -0.038 and -0.021 mV at the hold nodes)
     - -0.01
     - -0.02
     - -0.01
     - ``comparator --samples 0``, schematic
   * - Sum
     - +0.68 to +0.97
     - +0.62 to +0.93
     - +0.42 to +0.59
     -
   * - Balance in the whole circuit, interpolated between the compared differences of the two
       codes around it
     - +0.89
     - not run
     - +0.57
     - ``calibration``, extraction, short steps at the strobes

The detectors' term depends on where the tone's crests fall in the windows, which moves by a
quarter of a tone period from one bit to the next. The sum of the systematic terms is the
passband gain and the compression, about 0.7 to 0.9 %, and it put the balance between codes 14
and 15 at tt and between 15 and 16 at fast.

The comparator bench drives the comparator from two ``peak_detector`` cells, one on a tap
staircase and one on an output sine, each through its source resistance, with the calibration's
storage, reset, select and strobe through kit buffers. Each trial runs one bit from the tap
reset to the sampling edge, and the trip is bracketed between trials that read low and high.
Without mismatch the trip lies within 0.1 mV of zero at every corner, so the comparator's
kickback onto the 2 pF hold nodes does not move the decision measurably.

The whole-circuit run
---------------------

The searches in CI ended one code higher than these terms allow, because the comparator tripped
at the wrong level in the whole-circuit run itself. That run sets reltol to 1e-3 and trtol to
50, and with both the solver took steps long enough through the latch's regeneration to land it
in either state while its input was a few millivolts. The comparator bench's deck with those
two options added put the trip between +0.30 and +0.53 mV at the hold nodes at tt, against
-0.06 to +0.02 mV at the bench's own tolerances. With steps of 0.5 ns forced through 20 ns after
each strobe, the same deck tripped between -0.10 and -0.01 mV, and the whole-circuit run now
takes those steps.

.. list-table::
   :header-rows: 1

   * - Run of the ``calibration`` bench, extraction
     - tt
     - fast
   * - Commit c6317d8
     - code 15, 201.94 kHz
     - code 16, 201.88 kHz
   * - Short steps at the strobes, tap 26/37
     - code 14, 200.94 kHz
     - code 15, 200.84 kHz
   * - Short steps at the strobes, tap 0.7000 (commit 12828eb)
     - code 14, 200.94 kHz
     - code 14, 199.85 kHz

In the first row the last trial at tt read +0.173 mV and kept its bit, and the first at fast
read +0.535 mV and kept it. With the short steps both bits were cleared, and every other
reading and decision stayed the same.

The fix
-------

The sum of the systematic terms is removed at the tap. Each half of the load string is now 20
equal units of 8u x 3.56u with the tap 14 units from the centre, a ratio of 0.7000, 0.38 %
under 26/37. The string's total resistance is unchanged (each new unit is 1.85 of the old 8u x
1.8u unit), so the tone's swing and the DAC's loading stay as they were. The balance should then
sit near +0.5 % at tt and +0.2 % at fast, so that the search ends on one of the two codes around
200 kHz.

Result on the shorter search
----------------------------

With the tap at 0.7000, the short steps at the strobes, the 790-clock search and the lengthened
master amplifier, the whole-circuit calibration ended at code 14 and 200.70 kHz at tt, code 12
and 198.72 kHz at slow, and code 14 and 199.67 kHz at fast (``signoff sim
signoff/tuned_lowpass.toml calibration --corner C -j 1``, extraction). Read from the compared
difference at the last trials, the comparison now reads about 0.3 % high at slow and 0.4 to
0.5 % low at tt and fast, which leaves little of the 0.7 % band that a corner within 0.6 % of
200 kHz allows after the search's last step. The slow corner misses the 0.6 % row by 0.08 kHz.
A tap of 40/57 (0.70175) brought slow and tt inside the row in a trial, but the strings tried
for it are not yet usable, so the row is listed with its attempts in the design attempts,
Calibrated corner within half a code.
