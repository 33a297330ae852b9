Crossings of the corners
========================

These runs put each block's shortest benches, and the whole-circuit calibration, where
the corners cross: temperature and supply against the process corner, and passives
against transistors. They are not part of CI. The tables below are written by
scripts/crossings.py (make crossings) from one run on commit 8e5733e, with lpf_core and
master_filter as their extractions and every other block as its schematic. A missed row
is a miss of that crossing, not of the sign-off.

slow, 85 C (slow_hot)
---------------------

The run failed: signoff sim exited 1.

Wall time 38.3 minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Where
     - Status
   * - Control voltage inside the tuning rail, both ends of the trim range
     - at least 0.3
     - 0.3319
     - V
     - slow temp=85.0
     - met on the schematic
   * - Master-loop overshoot after a trim step
     - at least 0, at most 2
     - 0.1409
     - %
     - slow temp=85.0
     - met on the schematic
   * - Phase margin, first biquad opamp in its loop
     - at least 55
     - 86.13
     - deg
     - slow temp=85.0
     - met on the schematic
   * - Phase margin, second biquad opamp in its loop
     - at least 55
     - 73.69
     - deg
     - slow temp=85.0
     - met on the schematic
   * - Phase margin, common-mode loop of the first opamp
     - at least 55
     - 76.56
     - deg
     - slow temp=85.0
     - met on the schematic
   * - Phase margin, common-mode loop of the second opamp
     - at least 55
     - 73.08
     - deg
     - slow temp=85.0
     - met on the schematic
   * - Phase margin, master integrator amplifier in its loop
     - at least 55
     - 67.37
     - deg
     - slow temp=85.0
     - met on the schematic
   * - Start-up from a supply ramp to settled bias and common mode
     - at least 0, at most 50
     - 28.27
     - us
     - slow temp=85.0
     - met on the schematic
   * - THD, 400 mVpp differential at 10 kHz, calibrated control voltage
     - at most -60
     - -76.07
     - dB
     - slow temp=85.0
     - met on the schematic
   * - THD within the stretch limit
     - at most -70
     - -76.07
     - dB
     - slow temp=85.0
     - met on the schematic (stretch)
   * - Output noise from 1 to 200 kHz, estimated from .noise
     - at least 0, at most 150
     - 72.98
     - uVrms
     - slow temp=85.0
     - met on the schematic
   * - Comparator offset after storage, magnitude, over mismatch
     - at least 0, at most 3
     - none
     - mV
     - 
     - not measured
   * - Core gain at 200 kHz, 0.15 V peak a side against small signal, magnitude, calibrated vc
     - at least 0, at most 0.3
     - 0.2383
     - %
     - slow temp=85.0
     - met on the schematic
   * - Small-tone transient against AC in the compression bench, its own error, magnitude
     - at least 0, at most 0.05
     - 0.004
     - %
     - slow temp=85.0
     - met on the schematic
   * - Replica resistance set by the master loop against 1/(f C_X) at the same corner, magnitude, worst of codes 0, 16 and 31
     - at least 0, at most 1
     - 0.3235
     - %
     - slow temp=85.0
     - met on the schematic
   * - Peak-to-peak of the integrator's sawtooth at the replica's gates, worst of codes 0, 16 and 31
     - at least 0, at most 70
     - 20.033
     - mV
     - slow temp=85.0
     - met on the schematic
   * - Rejection from vddh to vc at 200 kHz, on the clocked master at code 16
     - at least 30
     - 82.17
     - dB
     - slow temp=85.0
     - met on the schematic
   * - Peak-to-peak ripple on vc after the filter at code 16
     - at least 0, at most 2
     - 0.0361
     - mV
     - slow temp=85.0
     - met on the schematic
   * - Master loop time constant after the trim step to code 31, longer of the 63 % time and the tail's own constant
     - at least 0, at most 6
     - 2.2714
     - us
     - slow temp=85.0
     - met on the schematic
   * - DAC output common mode against vcm with the tone running
     - at least 0, at most 3
     - 1.5559
     - mV
     - slow temp=85.0
     - met on the schematic
   * - Least Vds beyond Vdsat of the DAC's saturated devices over the tone, at every corner
     - at least 50
     - 10.198
     - mV
     - slow temp=85.0
     - missed on the schematic
   * - tapp peak-to-peak over its fundamental's, as a deviation from a clean 16-step staircase's 1.0064
     - at least 0, at most 0.3
     - 0.095557
     - %
     - slow temp=85.0
     - met on the schematic
   * - tapn peak-to-peak over its fundamental's, as a deviation from a clean 16-step staircase's 1.0064
     - at least 0, at most 0.3
     - 0.0123
     - %
     - slow temp=85.0
     - met on the schematic
   * - On-resistance of the input mux's DAC-path switches, largest over the tone
     - at least 0, at most 130
     - 153.18
     - Ohm
     - slow temp=85.0
     - missed on the schematic
   * - Phase margin of the DAC's common-mode loop, slow amplifier and fast path together, worse of the idle and top steps
     - at least 55
     - 72.67
     - deg
     - slow temp=85.0
     - met on the schematic
   * - Hold-node reading of output against tap peak-to-peak, less the true difference, worst over vc swept either side of 200 kHz, in % of the tap's peak-to-peak
     - at least 0, at most 0.3
     - 3.3286
     - %
     - slow temp=85.0
     - missed on the schematic
   * - Change of the output over tap ratio at the lower vc of the detection sweep, the slave's corner moved by at least 5 %
     - at least 5
     - 11.215
     - %
     - slow temp=85.0
     - met on the schematic
   * - Change of the output over tap ratio at the higher vc of the detection sweep, the slave's corner moved by at least 5 %
     - at least 5
     - 11.028
     - %
     - slow temp=85.0
     - met on the schematic
   * - Detectors' reading of a change of peak-to-peak over the true change, from the ends of the detection sweep
     - at least 0.5, at most 1.05
     - 0.58439
     - 
     - slow temp=85.0
     - met on the schematic

fast, 85 C, vdd 1.08 V (fast_hot_low)
-------------------------------------

The run failed: signoff sim exited 1.

Wall time 49.3 minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Where
     - Status
   * - Control voltage inside the tuning rail, both ends of the trim range
     - at least 0.3
     - 1.3405
     - V
     - fast temp=85 vdd=1.08
     - met on the schematic
   * - Master-loop overshoot after a trim step
     - at least 0, at most 2
     - 0.0089
     - %
     - fast vdd=1.08
     - met on the schematic
   * - Phase margin, first biquad opamp in its loop
     - at least 55
     - 74.92
     - deg
     - fast vdd=1.08
     - met on the schematic
   * - Phase margin, second biquad opamp in its loop
     - at least 55
     - 62.21
     - deg
     - fast vdd=1.08
     - met on the schematic
   * - Phase margin, common-mode loop of the first opamp
     - at least 55
     - 69.19
     - deg
     - fast vdd=1.08
     - met on the schematic
   * - Phase margin, common-mode loop of the second opamp
     - at least 55
     - 64.16
     - deg
     - fast vdd=1.08
     - met on the schematic
   * - Phase margin, master integrator amplifier in its loop
     - at least 55
     - 66.41
     - deg
     - fast vdd=1.08
     - met on the schematic
   * - Start-up from a supply ramp to settled bias and common mode
     - at least 0, at most 50
     - 19.75
     - us
     - fast vdd=1.08
     - met on the schematic
   * - THD, 400 mVpp differential at 10 kHz, calibrated control voltage
     - at most -60
     - -80.43
     - dB
     - fast vdd=1.08
     - met on the schematic
   * - THD within the stretch limit
     - at most -70
     - -80.43
     - dB
     - fast vdd=1.08
     - met on the schematic (stretch)
   * - Output noise from 1 to 200 kHz, estimated from .noise
     - at least 0, at most 150
     - 74.31
     - uVrms
     - fast temp=85 vdd=1.08
     - met on the schematic
   * - Comparator offset after storage, magnitude, over mismatch
     - at least 0, at most 3
     - none
     - mV
     - 
     - not measured
   * - Core gain at 200 kHz, 0.15 V peak a side against small signal, magnitude, calibrated vc
     - at least 0, at most 0.3
     - 0.2663
     - %
     - fast vdd=1.08
     - met on the schematic
   * - Small-tone transient against AC in the compression bench, its own error, magnitude
     - at least 0, at most 0.05
     - 0.0037
     - %
     - fast vdd=1.08
     - met on the schematic
   * - Replica resistance set by the master loop against 1/(f C_X) at the same corner, magnitude, worst of codes 0, 16 and 31
     - at least 0, at most 1
     - 0.2263
     - %
     - fast temp=85 vdd=1.08
     - met on the schematic
   * - Peak-to-peak of the integrator's sawtooth at the replica's gates, worst of codes 0, 16 and 31
     - at least 0, at most 70
     - 43.729
     - mV
     - fast temp=-40 vdd=1.08
     - met on the schematic
   * - Rejection from vddh to vc at 200 kHz, on the clocked master at code 16
     - at least 30
     - 75.577
     - dB
     - fast temp=85 vdd=1.08
     - met on the schematic
   * - Peak-to-peak ripple on vc after the filter at code 16
     - at least 0, at most 2
     - 0.1159
     - mV
     - fast temp=85 vdd=1.08
     - met on the schematic
   * - Master loop time constant after the trim step to code 31, longer of the 63 % time and the tail's own constant
     - at least 0, at most 6
     - 0.7703
     - us
     - fast temp=-40 vdd=1.08
     - met on the schematic
   * - DAC output common mode against vcm with the tone running
     - at least 0, at most 3
     - 0.15826
     - mV
     - fast vdd=1.08
     - met on the schematic
   * - Least Vds beyond Vdsat of the DAC's saturated devices over the tone, at every corner
     - at least 50
     - 42.793
     - mV
     - fast vdd=1.08
     - missed on the schematic
   * - tapp peak-to-peak over its fundamental's, as a deviation from a clean 16-step staircase's 1.0064
     - at least 0, at most 0.3
     - 0.14006
     - %
     - fast vdd=1.08
     - met on the schematic
   * - tapn peak-to-peak over its fundamental's, as a deviation from a clean 16-step staircase's 1.0064
     - at least 0, at most 0.3
     - 0.015098
     - %
     - fast vdd=1.08
     - met on the schematic
   * - On-resistance of the input mux's DAC-path switches, largest over the tone
     - at least 0, at most 130
     - 103.3
     - Ohm
     - fast vdd=1.08
     - met on the schematic
   * - Phase margin of the DAC's common-mode loop, slow amplifier and fast path together, worse of the idle and top steps
     - at least 55
     - 69.14
     - deg
     - fast vdd=1.08
     - met on the schematic
   * - Hold-node reading of output against tap peak-to-peak, less the true difference, worst over vc swept either side of 200 kHz, in % of the tap's peak-to-peak
     - at least 0, at most 0.3
     - 2.8261
     - %
     - fast vdd=1.08
     - missed on the schematic
   * - Change of the output over tap ratio at the lower vc of the detection sweep, the slave's corner moved by at least 5 %
     - at least 5
     - 4.4518
     - %
     - fast vdd=1.08
     - missed on the schematic
   * - Change of the output over tap ratio at the higher vc of the detection sweep, the slave's corner moved by at least 5 %
     - at least 5
     - 3.729
     - %
     - fast vdd=1.08
     - missed on the schematic
   * - Detectors' reading of a change of peak-to-peak over the true change, from the ends of the detection sweep
     - at least 0.5, at most 1.05
     - 0.81538
     - 
     - fast vdd=1.08
     - met on the schematic

fast, -40 C (fast_cold)
-----------------------

The run failed: signoff sim exited 1.

Wall time 56.5 minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Where
     - Status
   * - Control voltage inside the tuning rail, both ends of the trim range
     - at least 0.3
     - 1.4272
     - V
     - fast temp=-40.0
     - met on the schematic
   * - Master-loop overshoot after a trim step
     - at least 0, at most 2
     - 0.0155
     - %
     - fast temp=-40.0
     - met on the schematic
   * - Phase margin, first biquad opamp in its loop
     - at least 55
     - 78.48
     - deg
     - fast temp=-40.0
     - met on the schematic
   * - Phase margin, second biquad opamp in its loop
     - at least 55
     - 63.97
     - deg
     - fast temp=-40.0
     - met on the schematic
   * - Phase margin, common-mode loop of the first opamp
     - at least 55
     - 66.21
     - deg
     - fast temp=-40.0
     - met on the schematic
   * - Phase margin, common-mode loop of the second opamp
     - at least 55
     - 58.49
     - deg
     - fast temp=-40.0
     - met on the schematic
   * - Phase margin, master integrator amplifier in its loop
     - at least 55
     - 61.27
     - deg
     - fast temp=-40.0
     - met on the schematic
   * - Start-up from a supply ramp to settled bias and common mode
     - at least 0, at most 50
     - 10.03
     - us
     - fast temp=-40.0
     - met on the schematic
   * - THD, 400 mVpp differential at 10 kHz, calibrated control voltage
     - at most -60
     - -63.85
     - dB
     - fast temp=-40.0
     - met on the schematic
   * - THD within the stretch limit
     - at most -70
     - -63.85
     - dB
     - fast temp=-40.0
     - missed on the schematic (stretch)
   * - Output noise from 1 to 200 kHz, estimated from .noise
     - at least 0, at most 150
     - 54.65
     - uVrms
     - fast temp=-40.0
     - met on the schematic
   * - Comparator offset after storage, magnitude, over mismatch
     - at least 0, at most 3
     - 0.3387
     - mV
     - fast temp=-40.0 sample 18
     - met on the schematic
   * - Core gain at 200 kHz, 0.15 V peak a side against small signal, magnitude, calibrated vc
     - at least 0, at most 0.3
     - 0.124
     - %
     - fast temp=-40.0
     - met on the schematic
   * - Small-tone transient against AC in the compression bench, its own error, magnitude
     - at least 0, at most 0.05
     - 0.0026
     - %
     - fast temp=-40.0
     - met on the schematic
   * - Replica resistance set by the master loop against 1/(f C_X) at the same corner, magnitude, worst of codes 0, 16 and 31
     - at least 0, at most 1
     - 0.3541
     - %
     - fast temp=-40.0
     - met on the schematic
   * - Peak-to-peak of the integrator's sawtooth at the replica's gates, worst of codes 0, 16 and 31
     - at least 0, at most 70
     - 58.455
     - mV
     - fast temp=-40.0
     - met on the schematic
   * - Rejection from vddh to vc at 200 kHz, on the clocked master at code 16
     - at least 30
     - 82.756
     - dB
     - fast temp=-40.0
     - met on the schematic
   * - Peak-to-peak ripple on vc after the filter at code 16
     - at least 0, at most 2
     - 0.2197
     - mV
     - fast temp=-40.0
     - met on the schematic
   * - Master loop time constant after the trim step to code 31, longer of the 63 % time and the tail's own constant
     - at least 0, at most 6
     - 0.6408
     - us
     - fast temp=-40.0
     - met on the schematic
   * - DAC output common mode against vcm with the tone running
     - at least 0, at most 3
     - none
     - mV
     - 
     - not measured
   * - Least Vds beyond Vdsat of the DAC's saturated devices over the tone, at every corner
     - at least 50
     - none
     - mV
     - 
     - not measured
   * - tapp peak-to-peak over its fundamental's, as a deviation from a clean 16-step staircase's 1.0064
     - at least 0, at most 0.3
     - none
     - %
     - 
     - not measured
   * - tapn peak-to-peak over its fundamental's, as a deviation from a clean 16-step staircase's 1.0064
     - at least 0, at most 0.3
     - none
     - %
     - 
     - not measured
   * - On-resistance of the input mux's DAC-path switches, largest over the tone
     - at least 0, at most 130
     - none
     - Ohm
     - 
     - not measured
   * - Phase margin of the DAC's common-mode loop, slow amplifier and fast path together, worse of the idle and top steps
     - at least 55
     - none
     - deg
     - 
     - not measured
   * - Hold-node reading of output against tap peak-to-peak, less the true difference, worst over vc swept either side of 200 kHz, in % of the tap's peak-to-peak
     - at least 0, at most 0.3
     - 3.3539
     - %
     - fast temp=-40.0
     - missed on the schematic
   * - Change of the output over tap ratio at the lower vc of the detection sweep, the slave's corner moved by at least 5 %
     - at least 5
     - 4.6241
     - %
     - fast temp=-40.0
     - missed on the schematic
   * - Change of the output over tap ratio at the higher vc of the detection sweep, the slave's corner moved by at least 5 %
     - at least 5
     - 2.7902
     - %
     - fast temp=-40.0
     - missed on the schematic
   * - Detectors' reading of a change of peak-to-peak over the true change, from the ends of the detection sweep
     - at least 0.5, at most 1.05
     - 0.88457
     - 
     - fast temp=-40.0
     - met on the schematic

ss devices, bcs resistors and capacitors, -40 C (ss_bcs)
--------------------------------------------------------

The run failed: signoff sim exited 1.

Wall time 37.8 minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Where
     - Status
   * - Control voltage inside the tuning rail, both ends of the trim range
     - at least 0.3
     - 0.5415
     - V
     - ss_bcs temp=85
     - met on the schematic
   * - Master-loop overshoot after a trim step
     - at least 0, at most 2
     - 0.0142
     - %
     - ss_bcs
     - met on the schematic
   * - Phase margin, first biquad opamp in its loop
     - at least 55
     - 79.4
     - deg
     - ss_bcs
     - met on the schematic
   * - Phase margin, second biquad opamp in its loop
     - at least 55
     - 64.92
     - deg
     - ss_bcs
     - met on the schematic
   * - Phase margin, common-mode loop of the first opamp
     - at least 55
     - 66.88
     - deg
     - ss_bcs
     - met on the schematic
   * - Phase margin, common-mode loop of the second opamp
     - at least 55
     - 59.52
     - deg
     - ss_bcs
     - met on the schematic
   * - Phase margin, master integrator amplifier in its loop
     - at least 55
     - 61.27
     - deg
     - ss_bcs
     - met on the schematic
   * - Start-up from a supply ramp to settled bias and common mode
     - at least 0, at most 50
     - 14.43
     - us
     - ss_bcs
     - met on the schematic
   * - THD, 400 mVpp differential at 10 kHz, calibrated control voltage
     - at most -60
     - -66.33
     - dB
     - ss_bcs
     - met on the schematic
   * - THD within the stretch limit
     - at most -70
     - -66.33
     - dB
     - ss_bcs
     - missed on the schematic (stretch)
   * - Output noise from 1 to 200 kHz, estimated from .noise
     - at least 0, at most 150
     - 76.62
     - uVrms
     - ss_bcs temp=85
     - met on the schematic
   * - Comparator offset after storage, magnitude, over mismatch
     - at least 0, at most 3
     - none
     - mV
     - 
     - not measured
   * - Core gain at 200 kHz, 0.15 V peak a side against small signal, magnitude, calibrated vc
     - at least 0, at most 0.3
     - 0.1657
     - %
     - ss_bcs
     - met on the schematic
   * - Small-tone transient against AC in the compression bench, its own error, magnitude
     - at least 0, at most 0.05
     - 0.003
     - %
     - ss_bcs
     - met on the schematic
   * - Replica resistance set by the master loop against 1/(f C_X) at the same corner, magnitude, worst of codes 0, 16 and 31
     - at least 0, at most 1
     - 0.7043
     - %
     - ss_bcs temp=-40
     - met on the schematic
   * - Peak-to-peak of the integrator's sawtooth at the replica's gates, worst of codes 0, 16 and 31
     - at least 0, at most 70
     - 26.053
     - mV
     - ss_bcs temp=85
     - met on the schematic
   * - Rejection from vddh to vc at 200 kHz, on the clocked master at code 16
     - at least 30
     - 78.453
     - dB
     - ss_bcs temp=85
     - met on the schematic
   * - Peak-to-peak ripple on vc after the filter at code 16
     - at least 0, at most 2
     - 0.099
     - mV
     - ss_bcs temp=85
     - met on the schematic
   * - Master loop time constant after the trim step to code 31, longer of the 63 % time and the tail's own constant
     - at least 0, at most 6
     - 0.8922
     - us
     - ss_bcs temp=-40
     - met on the schematic
   * - DAC output common mode against vcm with the tone running
     - at least 0, at most 3
     - 1.2245
     - mV
     - ss_bcs
     - met on the schematic
   * - Least Vds beyond Vdsat of the DAC's saturated devices over the tone, at every corner
     - at least 50
     - 66.971
     - mV
     - ss_bcs
     - met on the schematic
   * - tapp peak-to-peak over its fundamental's, as a deviation from a clean 16-step staircase's 1.0064
     - at least 0, at most 0.3
     - 0.10486
     - %
     - ss_bcs
     - met on the schematic
   * - tapn peak-to-peak over its fundamental's, as a deviation from a clean 16-step staircase's 1.0064
     - at least 0, at most 0.3
     - 0.010638
     - %
     - ss_bcs
     - met on the schematic
   * - On-resistance of the input mux's DAC-path switches, largest over the tone
     - at least 0, at most 130
     - 89.404
     - Ohm
     - ss_bcs
     - met on the schematic
   * - Phase margin of the DAC's common-mode loop, slow amplifier and fast path together, worse of the idle and top steps
     - at least 55
     - 67.19
     - deg
     - ss_bcs
     - met on the schematic
   * - Hold-node reading of output against tap peak-to-peak, less the true difference, worst over vc swept either side of 200 kHz, in % of the tap's peak-to-peak
     - at least 0, at most 0.3
     - 0.22783
     - %
     - ss_bcs
     - met on the schematic
   * - Change of the output over tap ratio at the lower vc of the detection sweep, the slave's corner moved by at least 5 %
     - at least 5
     - 6.2608
     - %
     - ss_bcs
     - met on the schematic
   * - Change of the output over tap ratio at the higher vc of the detection sweep, the slave's corner moved by at least 5 %
     - at least 5
     - 4.9238
     - %
     - ss_bcs
     - missed on the schematic
   * - Detectors' reading of a change of peak-to-peak over the true change, from the ends of the detection sweep
     - at least 0.5, at most 1.05
     - 0.75684
     - 
     - ss_bcs
     - met on the schematic

ff devices, wcs resistors and capacitors, 85 C (ff_wcs)
-------------------------------------------------------

The run failed: signoff sim exited 1.

Wall time 30.6 minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Where
     - Status
   * - Control voltage inside the tuning rail, both ends of the trim range
     - at least 0.3
     - 1.0067
     - V
     - ff_wcs temp=85
     - met on the schematic
   * - Master-loop overshoot after a trim step
     - at least 0, at most 2
     - 0.0658
     - %
     - ff_wcs
     - met on the schematic
   * - Phase margin, first biquad opamp in its loop
     - at least 55
     - 86.63
     - deg
     - ff_wcs
     - met on the schematic
   * - Phase margin, second biquad opamp in its loop
     - at least 55
     - 73.95
     - deg
     - ff_wcs
     - met on the schematic
   * - Phase margin, common-mode loop of the first opamp
     - at least 55
     - 73.64
     - deg
     - ff_wcs
     - met on the schematic
   * - Phase margin, common-mode loop of the second opamp
     - at least 55
     - 68.24
     - deg
     - ff_wcs
     - met on the schematic
   * - Phase margin, master integrator amplifier in its loop
     - at least 55
     - 66.62
     - deg
     - ff_wcs
     - met on the schematic
   * - Start-up from a supply ramp to settled bias and common mode
     - at least 0, at most 50
     - 25.17
     - us
     - ff_wcs
     - met on the schematic
   * - THD, 400 mVpp differential at 10 kHz, calibrated control voltage
     - at most -60
     - -77.42
     - dB
     - ff_wcs
     - met on the schematic
   * - THD within the stretch limit
     - at most -70
     - -77.42
     - dB
     - ff_wcs
     - met on the schematic (stretch)
   * - Output noise from 1 to 200 kHz, estimated from .noise
     - at least 0, at most 150
     - 70.37
     - uVrms
     - ff_wcs temp=85
     - met on the schematic
   * - Comparator offset after storage, magnitude, over mismatch
     - at least 0, at most 3
     - 0.2444
     - mV
     - ff_wcs sample 11
     - met on the schematic
   * - Core gain at 200 kHz, 0.15 V peak a side against small signal, magnitude, calibrated vc
     - at least 0, at most 0.3
     - 0.2583
     - %
     - ff_wcs
     - met on the schematic
   * - Small-tone transient against AC in the compression bench, its own error, magnitude
     - at least 0, at most 0.05
     - 0.0041
     - %
     - ff_wcs
     - met on the schematic
   * - Replica resistance set by the master loop against 1/(f C_X) at the same corner, magnitude, worst of codes 0, 16 and 31
     - at least 0, at most 1
     - 0.0705
     - %
     - ff_wcs temp=85
     - met on the schematic
   * - Peak-to-peak of the integrator's sawtooth at the replica's gates, worst of codes 0, 16 and 31
     - at least 0, at most 70
     - 41.534
     - mV
     - ff_wcs temp=-40
     - met on the schematic
   * - Rejection from vddh to vc at 200 kHz, on the clocked master at code 16
     - at least 30
     - 80.139
     - dB
     - ff_wcs temp=85
     - met on the schematic
   * - Peak-to-peak ripple on vc after the filter at code 16
     - at least 0, at most 2
     - 0.0578
     - mV
     - ff_wcs temp=85
     - met on the schematic
   * - Master loop time constant after the trim step to code 31, longer of the 63 % time and the tail's own constant
     - at least 0, at most 6
     - 0.8193
     - us
     - ff_wcs temp=-40
     - met on the schematic
   * - DAC output common mode against vcm with the tone running
     - at least 0, at most 3
     - 0.50423
     - mV
     - ff_wcs
     - met on the schematic
   * - Least Vds beyond Vdsat of the DAC's saturated devices over the tone, at every corner
     - at least 50
     - 54.64
     - mV
     - ff_wcs
     - met on the schematic
   * - tapp peak-to-peak over its fundamental's, as a deviation from a clean 16-step staircase's 1.0064
     - at least 0, at most 0.3
     - 0.13482
     - %
     - ff_wcs
     - met on the schematic
   * - tapn peak-to-peak over its fundamental's, as a deviation from a clean 16-step staircase's 1.0064
     - at least 0, at most 0.3
     - 0.029855
     - %
     - ff_wcs
     - met on the schematic
   * - On-resistance of the input mux's DAC-path switches, largest over the tone
     - at least 0, at most 130
     - 110.32
     - Ohm
     - ff_wcs
     - met on the schematic
   * - Phase margin of the DAC's common-mode loop, slow amplifier and fast path together, worse of the idle and top steps
     - at least 55
     - 69.86
     - deg
     - ff_wcs
     - met on the schematic
   * - Hold-node reading of output against tap peak-to-peak, less the true difference, worst over vc swept either side of 200 kHz, in % of the tap's peak-to-peak
     - at least 0, at most 0.3
     - 1.1379
     - %
     - ff_wcs
     - missed on the schematic
   * - Change of the output over tap ratio at the lower vc of the detection sweep, the slave's corner moved by at least 5 %
     - at least 5
     - 11.579
     - %
     - ff_wcs
     - met on the schematic
   * - Change of the output over tap ratio at the higher vc of the detection sweep, the slave's corner moved by at least 5 %
     - at least 5
     - 10.533
     - %
     - ff_wcs
     - met on the schematic
   * - Detectors' reading of a change of peak-to-peak over the true change, from the ends of the detection sweep
     - at least 0.5, at most 1.05
     - 0.73619
     - 
     - ff_wcs
     - met on the schematic

fast, -40 C (calibration_fast_cold)
-----------------------------------

The run failed: signoff sim exited 1.

Wall time 21.8 minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Where
     - Status
   * - Calibrated -3 dB frequency at typical, transistors
     - at least 192, at most 208
     - 197.7
     - kHz
     - fast temp=-40.0
     - met on the schematic
   * - Calibrated -3 dB frequency, transistors
     - at least 192, at most 208
     - 197.7
     - kHz
     - fast temp=-40.0
     - met on the schematic
   * - Calibrated -3 dB frequency within 2 percent, transistors
     - at least 196, at most 204
     - 197.7
     - kHz
     - fast temp=-40.0
     - met on the schematic (stretch)
   * - Calibration done after power-up, transistors
     - at least 0, at most 400
     - 252.03
     - us
     - fast temp=-40.0
     - met on the schematic
   * - Current from both rails in normal operation, transistors
     - at least 0, at most 1
     - 0.5253
     - mA
     - fast temp=-40.0
     - met on the schematic
   * - Model against transistors, calibrated -3 dB frequency
     - at least 0, at most 1.5
     - 0.024
     - %
     - fast temp=-40.0
     - met on the schematic
   * - Clocks from the first edge after reset to cal_done, whole circuit
     - at least 790, at most 790
     - 790
     - count
     - fast temp=-40.0
     - met on the schematic
   * - Comparator decision's distance from its rail at the sampling edge, worst bit
     - at least 0, at most 10
     - 0
     - %
     - fast temp=-40.0
     - met on the schematic
   * - Comparator decision settled before the sampling edge, worst bit
     - at least 30
     - 308.3
     - ns
     - fast temp=-40.0
     - met on the schematic
   * - Calibrated -3 dB frequency within 0.6 percent of 200 kHz, whole circuit without mismatch
     - at least 198.8, at most 201.2
     - 197.7
     - kHz
     - fast temp=-40.0
     - missed on the schematic

slow, 85 C (calibration_slow_hot)
---------------------------------

Wall time 28.0 minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Where
     - Status
   * - Calibrated -3 dB frequency at typical, transistors
     - at least 192, at most 208
     - 199.45
     - kHz
     - slow temp=85.0
     - met on the schematic
   * - Calibrated -3 dB frequency, transistors
     - at least 192, at most 208
     - 199.45
     - kHz
     - slow temp=85.0
     - met on the schematic
   * - Calibrated -3 dB frequency within 2 percent, transistors
     - at least 196, at most 204
     - 199.45
     - kHz
     - slow temp=85.0
     - met on the schematic (stretch)
   * - Calibration done after power-up, transistors
     - at least 0, at most 400
     - 252.03
     - us
     - slow temp=85.0
     - met on the schematic
   * - Current from both rails in normal operation, transistors
     - at least 0, at most 1
     - 0.4005
     - mA
     - slow temp=85.0
     - met on the schematic
   * - Model against transistors, calibrated -3 dB frequency
     - at least 0, at most 1.5
     - 0.538
     - %
     - slow temp=85.0
     - met on the schematic
   * - Clocks from the first edge after reset to cal_done, whole circuit
     - at least 790, at most 790
     - 790
     - count
     - slow temp=85.0
     - met on the schematic
   * - Comparator decision's distance from its rail at the sampling edge, worst bit
     - at least 0, at most 10
     - 0
     - %
     - slow temp=85.0
     - met on the schematic
   * - Comparator decision settled before the sampling edge, worst bit
     - at least 30
     - 305.4
     - ns
     - slow temp=85.0
     - met on the schematic
   * - Calibrated -3 dB frequency within 0.6 percent of 200 kHz, whole circuit without mismatch
     - at least 198.8, at most 201.2
     - 199.45
     - kHz
     - slow temp=85.0
     - met on the schematic
