Detection error
===============

The project's row holds the detectors' reading of the output's peak-to-peak against the tap's,
less the true difference taken from the waveforms and referred through the detectors' gain,
within 0.3 % of the tap's peak-to-peak at every corner and over a vc sweep either side of
200 kHz. The detection bench runs the DAC, the load string, the input mux, the slave, the four
detectors and the comparator through the calibration's tap window, reset and output window,
on the schematic.

Attempt 1
---------

Run: detection bench at tt, nominal vc only, first-cut peak detector.

Result: 1.77 %. The reading was +2.4 mV where the true difference was -1.2 mV.

Cause: the vmax bleed was 5.5 nA instead of 0.5 nA (the vmin bleed 0.33 nA). Its 0.15 um wide
NMOS carries far more current per width than the 1 um diode it mirrors, so the hold node drooped
nearly 1 mV a clock and each reading followed the time since the last crest. Because the
windows start a quarter tone period later from one bit to the next, this also moves the
latched maxima from bit to bit.

Next: both bleeds from identical 0.15 um devices, the vmax bleed mirrored 1:1 from a copy of the
vmin bleed.

Attempt 2
---------

Run: same bench and point, bleeds near 0.33 nA each.

Result: 0.36 %.

Cause: the droop left between the last crest and the latch still differs between the output
and the tap, whose crests fall at different phases.

Next: bleeds cut to about 0.1 nA by a three-finger diode.

Attempt 3
---------

Run: ``signoff sim signoff/tuned_lowpass.toml detection`` at tt, slow and fast, three vc
points each, windows shifted a quarter period between points.

Result: tt 0.26 % (worst of -0.02, 0.25 and 0.26 %, detectors' gain 0.74, corner moved by 10.6
and 7.8 %). Fast 1.34 % (1.34, 0.60 and 0.60 %, gain 0.89, corner moved by 6.3 and 5.4 %).
Slow -1.0 to -0.85 %, gain 0.82, with vc at 2.2 V, 13 % above balance, and a corner moved by only
3.1 and 2.3 %.

Cause: not found at fast. At 85 C the bleeds of about 0.1 nA are no longer far above the
junction leakage of the reset switches and the bleed devices, and the hold nodes of the two
polarities sit only 80 mV apart. At slow the bench does not run at balance, because its
operating point failed at 1.86 to 2.0 V, so the referred error there includes the detectors'
nonlinearity over 13 % of peak-to-peak.

Next: probe the hold nodes over the output window at fast as was done at tt, measure the
leakage at 85 C, and find a converging start at slow near 2.0 V (for example an operating point
taken at 2.2 V and a vc ramp).

Attempt 4
---------

Run: ``signoff sim signoff/tuned_lowpass.toml detection`` at tt and slow, bench started from a
1 us supply ramp with ``uic`` and run as three successive bits of the search after one tone
period of lock (windows at clock counts 43, 97 and 163 of each bit), vc stepped by 60 mV (50 mV
at slow) at the start of the second and third bits. Slave capacitors of 87.82 um, vc at the AC
levels for 200 kHz (2.0726, 2.0265 and 2.1099 V).

Result: tt 0.445 %, slow 0.396 %, detectors' gain 0.727 and 0.754, corner moved by 10.3 and
8.6 % (tt) and 10.1 and 8.5 % (slow). The operating point no longer fails at slow, and each
corner takes about 5.3 CPU-minutes. The output's mean sat 7.4 mV (tt) and 6.9 mV (slow) above
the tap's. The output's common mode was 7.2 mV above vcm at tt, 5.7 mV at slow and 11.0 mV at
fast in a DC run of the slave alone, while the tap's sat within 1.3 mV of vcm.

Attempt 5
---------

Run: detection bench at fast, with the PMOS follower's well tied to its own source (vmin), then
with the output's common mode also centred (next attempt).

Result: 0.84 % with the well tie alone, 1.53 % with both. The minima's gain only rose from 0.58
to 0.64, and with the well tied the minima read a common-mode shift at a gain near 1 against the
NMOS's near 0.8, so the tie made the result depend more on the common mode, not less. Probing the
hold nodes showed the minima drooping by up to 1.6 mV/us between crests at fast.

Cause: at ff, 85 C the off lv reset switches leak 0.6 nA (NMOS 0.5u/0.13u) and 2.7 nA (PMOS
1u/0.13u) into the hold nodes, against the 0.1 nA bleed. Each reading then follows the time from
its last crest to the latch, which differs between the output and the tap. Longer lv devices do
not help the NMOS, whose long-channel Vth is lower: 0.15u/0.35u leaks 3.6 nA. The well tie was
dropped.

Attempt 6
---------

Run: detection bench at tt, slow and fast, with thick-oxide reset switches (sg13_hv_nmos 1u/0.6u,
sg13_hv_pmos 2u/0.6u, about 10 pA off at fast) and the core's common-mode diodes (xmd and xme
in core_ota) narrowed from 2u to 1.84u, so the output's common mode sits within 1.3 mV of vcm at
every corner (DC runs: -1.2 mV tt, -0.9 mV slow, +0.8 mV fast; -0.8 and -1.1 mV at tt, -40 and
85 C). 200 fF of wire load was added on the bench's iref pin, because the slow run stopped once
on 'timestep too small' at iref after 140 us.

Result: see the table. A fast run with 160 clocks of lock ahead of the first bit, as on chip,
gave 0.243 % against 0.243 % with 16, so the short lead does not move the first bit. The
comparator bench at tt still meets its row with the new reset switches (offset 0.02 to 0.45 mV
over 30 draws, sigma 0.12 mV).

.. list-table::
   :header-rows: 1

   * - Corner
     - detection_error
     - Errors of the three bits (nominal, low, high vc)
     - Gain
     - Corner moved (low, high)
     - Output mean against the tap's
     - CPU
   * - tt
     - 0.274 %
     - -0.01, 0.27, 0.27 %
     - 0.726
     - 10.0, 8.3 %
     - -0.9 to -1.0 mV
     - 5.1 min
   * - slow
     - 0.250 %
     - -0.06, 0.25, 0.25 %
     - 0.753
     - 9.8, 8.2 %
     - +0.3 to +0.4 mV
     - 5.3 min
   * - fast
     - 0.243 %
     - 0.24, 0.07, 0.07 %
     - 0.752
     - 8.8, 7.4 %
     - -0.2 to -0.4 mV
     - 5.1 min

A control run at fast with the thick-oxide reset switches but the core's old common-mode
diodes gave 0.413 % (output mean 10.1 mV above the tap's), so both changes are needed there.

The whole-circuit calibration (``calibration`` bench, schematic) ended at code 15 and
201.03 kHz at tt (13.3 CPU-minutes) and at code 24 and 204.11 kHz at fast (13.8 CPU-minutes),
against code 19 and 195.09 kHz at fast before. At slow it ended at code 16 and 200.53 kHz, with
the model within 0.02 %. Centring the output common mode also moved the
slave's DC gain. In the calibration's AC deck at fast and vc = 2.1099 V the DC gain fell from
1.013 to 0.995, while the response at 200 kHz stayed at 0.716. The tone comparison holds the
response at 200 kHz against the tap, so it now ends about 1.9 % higher in f-3dB, and the tap
ratio, which was chosen with the old gain, should be reviewed. The AC-found vc levels in this
bench date from the old gain too, so its nominal point now sits near 203.8 kHz at fast rather
than 200 kHz, still inside its sweep.

What remains is mostly the followers' shape error. A subthreshold follower charging its hold
capacitor reads a log-sum-exp of its input with a scale of n UT (26 to 40 mV) rather than its
peak, so a sine crest and a staircase top of equal height read differently, and the reading
bends with the output's amplitude. The same log-sum-exp applied to the tt and fast waveforms
gives 0.24 to 0.36 % with this bench's referral, about what the circuit shows. Only a larger
tone or a detector with gain would cut it further.

Attempt 7
---------

Run: the clean-clone CI of commit ddf5a8c, with lpf_core's extraction and the master's MIM
capacitors, then ``signoff sim -j 1 signoff/tuned_lowpass.toml detection --corner slow`` after
the bench's iref pin load was raised from 200 fF to 1 pF.

Result: in the CI the tt and fast rows were met, and the slow run stopped on 'timestep too small'
at iref at 140.6 us. With 1 pF on iref the slow run completed: 0.253 % (sweep 9.9 and 8.2 %,
gain 0.753) on the present layout. A first slow run on a GDS drawn before the core's
common-mode diodes were narrowed read 0.385 %, so the row depends on that change at slow too.

Cause: the iref pin had only the reference diode's gate and junction capacitance behind an
ideal current source.

Next: the rows are met at every corner; the margin is about 0.05 %.
