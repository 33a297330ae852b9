Gate stress of the hv devices
=============================

The project's row holds the largest \|VGS\| or \|VGD\| of every sg13_hv device below the 3.3 V
that the SG13G2 Process Specification (Section 2, Process Control Parameters) gives for the
thick-oxide devices. The stress bench powers the whole circuit up in either supply order at the
fast corner (vddh 3.6 V), releases reset and runs into the search.

Attempt 1: cascoded level shifter
---------------------------------

Run: ``signoff sim signoff/tuned_lowpass.toml stress --corner fast``, schematic, before and after
the level shifter was cascoded (cascode gates at vddh/3 and 2 vddh/3 from a 600 kOhm rppd
string, each held by 1 pF).

Result: before, 3.894 V at the shifter's cross-coupled PMOS and 3.890 V across the output
NMOS's gate and drain, in both supply orders. After, the shifter's worst pair is 2.65 V. The
bench's worst is then 3.419 V with vddh up first and vdd still at 0, at the master amplifier's
hv NMOS cascode xb2 (gate on vdd, drain on pbias) and 3.415 V at its output PMOS xsrc (gate on
pbias, drain on vcraw). With vdd first, the worst hv pair is 3.15 V at the input multiplexer's
DAC switch. The whole tt calibration after the change ended at the same code (17) and f-3dB
(199.53 kHz) as before, with 0.545 mA from both rails.

Cause: with vdd at 0 the master has no bias current, so pbias floats up to within about 0.2 V
of vddh, while xb2's gate sits at vdd (0 V) and vcraw is held low.

Next: bias xb2's gate from a vddh-derived level rather than from vdd, and keep pbias from
floating to the rail while vdd is absent, without taking output swing from vcraw (vc_margin
is 0.34 V against 0.3 V at slow, 85 C).

After the master's capacitors were changed to MIM and an hv NMOS, the same run at fast gave 3.419 V
at xb2 and 3.416 V at xsrc with vddh first, and 3.318 V across the output sink xdrv with vdd
first, where vcraw rails high during the lock while the first stage's output sits low.
