Control-voltage margin across the core supply
=============================================

The row vc_margin holds vcraw at least 0.3 V inside vddh, counting the output devices' saturation
voltages, at both ends of the trim range. At slow, 85 C with vddh at 3.0 V, vc at code 31 follows
the core supply because the slave's triode channels sit at vdd/2. With vdd at 1.32 V the margin
was 0.166 V (master bench, schematic, commit 8e819bc), with 0.24 V of it taken by the output
source xsrc. Every run below is ``signoff sim signoff/tuned_lowpass.toml BENCH --corner C -j 1``
on the schematic with lpf_core extracted.

Attempt 1
---------

Run: the master bench at slow with ``--at temp=85 --at vdd=1.32``, with xsrc on its own 2.5 uA
diode (xb4 to xb6, 24u/2u) at 216u/2u.

Result: 0.253 V. The source's saturation voltage fell from 0.240 to 0.153 V. The integrator's
phase margin was 62.86 deg at slow and 64.80 deg at fast, and the averaged master's rail
rejection at fast fell from 76.4 to 64.4 dB.

Cause: the source is near the floor of moderate inversion, so width alone cannot recover the
0.134 V still missing.

Attempt 2
---------

Run: the same bench with the triode devices 5 % wider (2.775u and 3.925u at 16u), lpf_core
redrawn; also the master at slow, -40 and 85 C and at fast, -40 C, loop_gain at slow and fast,
and thd_lowest at fast, -40 C.

Result: 0.314 V. vc at code 31 fell by 61 mV. THD at fast, -40 C, code 0 went from -61.66 to
-60.77 dB. The integrator's phase margin was 62.45 and 64.35 deg, and every other row of these
benches was met.

Attempt 3
---------

Run: as attempt 2 with xsrc and its diode at L = 1u (216u/1u and 24u/1u), plus master_rail at
fast.

Result: 0.329 V, with the source's saturation voltage at 0.138 V. The integrator's phase margin
was 62.47 deg at slow and 64.39 deg at fast, thd_lowest -60.77 dB, and the rail rejection
64.29 dB at fast, 85 C. The cut was merged with a project row at slow, 85 C, vdd 1.32 V, and the
clean-clone CI rehearsal of commit 5cf002d then gave tone_compression 0.3004 % at tt against
0.3 %, detection_error 0.471 % at fast against 0.3 %, and no operating point in the DAC bench at
fast and in the DAC loop-gain bench at tt. The detection and DAC benches set vc from a table of
each corner's calibrated level, which the wider devices move by about 60 mV. The change and its
row were taken out again, and the case stays open.
