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
