Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause and the fix that was
made. Figures are from schematic runs.

Slave filter and opamp
----------------------

Low opamp gain
   The first opamp had 51 dB of open-loop gain. The cause was the low output resistance of short
   sg13_lv NMOS devices. The input pair, tail and current sinks were moved to L = 4 um and the
   output PMOS widened to 80 um, which gave 4 dB more.

Common-mode loop that could not be opened
   With the common-mode sense inside the opamp, the common-mode loop could not be broken at any
   pin, and breaking it at the sense node alone showed -180 degrees at DC from the outer
   common-mode path. The sense was moved to its own cell (core_cmsense), and both common-mode
   loops are now broken at the opamp outputs.

Opamp2 phase margin at fast
   Opamp2 had 58.8 degrees at the fast corner. The Miller zero resistor was raised to about
   4 kOhm and the Miller capacitor cut to 1.3 pF.

Loop-gain shelf at slow
   A 5 kOhm zero resistor flattened opamp1's loop gain near crossover at -40 C and left about
   4 dB of gain margin. The resistor was set to about 4 kOhm (rppd l = 15 um).

Common-mode tail headroom at slow
   The common-mode amplifier's tail had 25 mV beyond Vdsat at 1.08 V. Its input pair was widened
   from 4 um to 12 um.

Noise sweep short of the band edge
   The first noise sweep ended just below 200 kHz, so the integration failed its band check. The
   sweep now runs from 0.8 to 250 kHz.
