# Tuned low-pass filter

A 200 kHz second-order Butterworth anti-alias low-pass for the ADC input of an IHP SG13G2
microcontroller. A power-up calibration holds its -3 dB frequency within 4 % at every corner, so
the ADC needs no bandwidth margin for an untrimmed filter.

The filter (the slave) is a fully differential R-MOSFET-C biquad. Its triode sg13_hv MOSFETs share
one gate voltage, Vc, which a continuous switched-capacitor master loop sets so that an R-MOSFET
replica equals a switched-capacitor resistor clocked at 3.2 MHz. At power-up a 5-bit binary search
trims the master's capacitor bank until a 200 kHz quarter-sine tone from an on-chip current DAC
leaves the slave exactly 3 dB below the same DAC's passband level. The search then stops, the
calibration blocks power down, and the master keeps tracking temperature and supply.

```
 inp/inn ──[hv switch]──┐
 dacp/dacn ─[hv switch]─┴──► lpf_core (opamp1, opamp2, R-MOSFET branches, C) ──► outp/outn
   │  rppd string, taps at 0.7025     ▲ Vc (filtered)                 │
   └─► peak detectors on tapp ──┐     │            peak detectors on outp
                                ▼     │                               │
                     comparator (max with max, min with min) ◄────────┘
                                │ decision
                                ▼
      cal_ctrl (SystemVerilog) ──► trim[4:0] ──► master: C_X bank, SC resistor, replica, integrator ──► Vc
          ▲ clk 3.2 MHz, rst_n, trim_sel, trim_ext[4:0]                    ▲ vddh rail
```

## Results

Every figure below is from the schematic (SPICE netlists with junction areas and estimated wire
loads, no layout yet), or from the model or the logic where the row says so. The table is
signoff's `spec/table.md` from a whole `.ci/run` on a clean clone of commit 764ecc6 at the tt,
slow and fast corners, which ended SIGNOFF FAIL only because its pending list did not yet match:
the list was then brought to that run's misses. After that run the detection bench's vc was set
to the calibrated levels of the present branches and the drift bench's master lock got a second,
longer try, so those rows' next figures will differ from the ones shown. Rows that are not met
are listed in `signoff/pending` with their reasons.

Since that run the detection bench starts from a supply ramp and runs its three vc points as
three bits of the search, the detectors' reset switches are thick-oxide devices, and the core's
output common mode is centred on vcm. The detection rows are met at tt, slow and fast on the
schematic in single-corner runs (`signoff sim`), with the figures in
`doc/attempts/detection_error.rst`; the table below still shows the older run.

The calibrations ended at code 23 (tt), 26 (slow) and 27 (fast), with vc at 2.090, 2.042 and
2.122 V after calibration; `make calibrate` prints the same code and vc at tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated -3 dB frequency at typical, transistors | at least 192, at most 208 | 198.37 | kHz | tt | 198.37 | 198.37 | met on the schematic |
| Calibrated -3 dB frequency, transistors | at least 192, at most 208 | 196.25 | kHz | fast | 196.25 | 198.77 | met on the schematic |
| Calibrated -3 dB frequency within 2 percent, transistors | at least 196, at most 204 | 196.25 | kHz | fast | 196.25 | 198.77 | met on the schematic (stretch) |
| Calibration done after power-up, transistors | at least 0, at most 400 | 312.03 | us | tt | 312.03 | 312.03 | met on the schematic |
| Current from both rails in normal operation, transistors | at least 0, at most 1 | 0.5391 | mA | tt | 0.5391 | 0.5391 | met on the schematic |
| Model against transistors, calibrated -3 dB frequency | at least 0, at most 1.5 | 0.053 | % | fast | 0.053 | 0.553 | met on the schematic |
| Calibrated -3 dB frequency, model over mismatch draws | at least 192, at most 208 | 194.97 | kHz | tt sample 23 | 194.97 | 199.11 | met on the schematic |
| Control voltage inside the tuning rail, both ends of the trim range | at least 0.3 | 0.3405 | V | slow temp=85 | 0.3405 | 1.4364 | met on the schematic |
| Master-loop overshoot after a trim step | at least 0, at most 2 | 0.0025 | % | tt | 0.0025 | 0.1952 | met on the schematic |
| Phase margin, first biquad opamp in its loop | at least 55 | 75.94 | deg | fast | 75.94 | 91.55 | met on the schematic |
| Phase margin, second biquad opamp in its loop | at least 55 | 62.98 | deg | fast | 62.98 | 77.14 | met on the schematic |
| Phase margin, common-mode loop of the first opamp | at least 55 | 64.06 | deg | fast | 64.06 | 73.55 | met on the schematic |
| Phase margin, common-mode loop of the second opamp | at least 55 | 57.97 | deg | fast | 57.97 | 68.02 | met on the schematic |
| Phase margin, master integrator amplifier in its loop | at least 55 | 67.43 | deg | slow | 67.43 | 71.84 | met on the schematic |
| Start-up from a supply ramp to settled bias and common mode | at least 0, at most 50 | 11.42 | us | fast | 11.42 | 18.24 | met on the schematic |
| THD, 400 mVpp differential at 10 kHz, calibrated control voltage | at most -60 | -71.18 | dB | slow | -79.92 | -71.18 | met on the schematic |
| THD within the stretch limit | at most -70 | -71.18 | dB | slow | -79.92 | -71.18 | met on the schematic (stretch) |
| Output noise from 1 to 200 kHz, estimated from .noise | at least 0, at most 150 | 72.79 | uVrms | slow temp=85 | 72.79 | 72.79 | met on the schematic |
| Comparator offset after storage, magnitude, over mismatch | at least 0, at most 3 | 0.0234 | mV | tt sample 1 | 0.0234 | 0.6797 | met on the schematic |
| Self-checking bench of the search logic | at least 0, at most 0 | 0 | count | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at least 0, at most 0 | 0 | count | tt | 0 | 0 | met |
| Routing violations of the logic after the stock flow | at least 0, at most 0 | 0 | count | tt | 0 | 0 | met |
| On-chip variation derate applied in the flow's timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| Worst setup slack at the slow corner | at least 0 | 248.6 | ns | tt | 248.6 | 248.6 | met |
| Worst hold slack at the slow corner | at least 0 | 0.3576 | ns | tt | 0.3576 | 0.3576 | met |
| Worst setup slack at the fast corner | at least 0 | 249.14 | ns | tt | 249.14 | 249.14 | met |
| Worst hold slack at the fast corner | at least 0 | 0.0907 | ns | tt | 0.0907 | 0.0907 | met |
| Clocks from the first edge after reset to cal_done, whole circuit | at least 982, at most 982 | 982 | count | tt | 982 | 982 | met on the schematic |
| Comparator decision's distance from its rail at the sampling edge, worst bit | at least 0, at most 10 | 0 | % | tt | 0 | 0 | met on the schematic |
| Comparator decision settled before the sampling edge, worst bit | at least 30 | 299.5 | ns | slow | 299.5 | 309.4 | met on the schematic |
| Lowest -3 dB frequency with the word held from the other temperature end, transistors | at least 192, at most 208 |  | kHz |  |  |  | not measured |
| Highest -3 dB frequency with the word held from the other temperature end, transistors | at least 192, at most 208 |  | kHz |  |  |  | not measured |
| Largest \|VGS\| or \|VGD\| of an sg13_lv device, power-up in either order and lock | at least 0, at most 1.65 | 1.4561 | V | fast | 1.4561 | 1.4561 | met on the schematic |
| Largest \|VDS\| of an sg13_lv device, power-up in either order and lock | at least 0, at most 2 | 1.5129 | V | fast | 1.5129 | 1.5129 | met on the schematic |
| Largest \|VGS\| or \|VGD\| of an sg13_hv device, power-up in either order and lock | at least 0, at most 3.3 | 3.8943 | V | fast | 3.8943 | 3.8943 | missed on the schematic |
| Largest \|VDS\| of an sg13_hv device, power-up in either order and lock | at least 0, at most 5.3 | 3.8943 | V | fast | 3.8943 | 3.8943 | met on the schematic |
| Largest \|VDB\| or \|VSB\| of any MOS device, power-up in either order and lock | at least 0, at most 12 | 3.8943 | V | fast | 3.8943 | 3.8943 | met on the schematic |
| Core gain at 200 kHz, 0.15 V peak a side against small signal, magnitude, calibrated vc | at least 0, at most 0.3 | 0.2954 | % | tt | 0.2622 | 0.2954 | met on the schematic |
| Core gain at 200 kHz, 0.15 V peak a side against small signal, magnitude, lowest vc of the search | at least 0, at most 0.3 | 0.0461 | % | fast temp=-40 | 0.0461 | 0.0461 | met on the schematic |
| Small-tone transient against AC in the compression bench, its own error, magnitude | at least 0, at most 0.05 | 0.0037 | % | fast | 0.0037 | 0.0046 | met on the schematic |
| Small-tone transient against AC at the lowest vc, the compression bench's own error, magnitude | at least 0, at most 0.05 | 0.0022 | % | fast temp=-40 | 0.0022 | 0.0022 | met on the schematic |
| THD, 800 mVpp differential at 10 kHz, lowest vc of the search | at most -60 | -61.28 | dB | fast temp=-40 | -61.28 | -61.28 | met on the schematic |
| Core passband gain error from mismatch, 3 sigma about the mean | at least 0, at most 0.5 | 2.4589 | % | tt, 3sigma of 30 samples | -0.23099 | 2.4589 | missed on the schematic |
| Core passband gain error from mismatch at the lowest vc, 3 sigma about the mean | at least 0, at most 0.5 | 3.9135 | % | fast temp=-40, 3sigma of 30 samples | -0.34653 | 3.9135 | missed on the schematic |
| Replica resistance set by the master loop against 1/(f C_X) at the same corner, magnitude, worst of codes 0, 16 and 31 | at least 0, at most 1 | 2.8 | % | slow temp=-40 | 0.2113 | 2.8 | missed on the schematic |
| Peak-to-peak of the integrator's sawtooth at the replica's gates, worst of codes 0, 16 and 31 | at least 0, at most 70 | 62.858 | mV | fast temp=-40 | 27.691 | 62.858 | met on the schematic |
| Rejection from vddh to vc, least over 1 kHz to 1 MHz, on the averaged master | at least 30 | 78.374 | dB | fast temp=85 | 78.374 | 83.398 | met on the schematic |
| Rejection from vddh to vc at 200 kHz, on the clocked master at code 16 | at least 30 | 78.752 | dB | fast temp=85 | 78.752 | 88.2 | met on the schematic |
| Peak-to-peak ripple on vc after the filter at code 16 | at least 0, at most 2 | 0.0513 | mV | slow temp=85 | 0.0513 | 0.2378 | met on the schematic |
| DAC output common mode against vcm with the tone running | at least 0, at most 3 | 0.36341 | mV | tt | 0.36341 | 1.5102 | met on the schematic |
| Least Vds beyond Vdsat of the DAC's saturated devices over the tone, at every corner | at least 50 | 62.75 | mV | fast | 62.75 | 82.538 | met on the schematic |
| tapp peak-to-peak over its fundamental's, as a deviation from a clean 16-step staircase's 1.0064 | at least 0, at most 0.3 | 0.066223 | % | slow | 0.066223 | 0.14481 | met on the schematic |
| tapn peak-to-peak over its fundamental's, as a deviation from a clean 16-step staircase's 1.0064 | at least 0, at most 0.3 | 0.0050918 | % | slow | 0.0050918 | 0.038108 | met on the schematic |
| On-resistance of the input mux's DAC-path switches, largest over the tone | at least 0, at most 130 | 108.53 | Ohm | fast | 90.483 | 108.53 | met on the schematic |
| Hold-node reading of output against tap peak-to-peak, less the true difference, worst over vc swept either side of 200 kHz, in % of the tap's peak-to-peak | at least 0, at most 0.3 |  | % |  |  |  | not measured |
| Change of the output over tap ratio at the lower vc of the detection sweep, the slave's corner moved by at least 5 % | at least 5 |  | % |  |  |  | not measured |
| Change of the output over tap ratio at the higher vc of the detection sweep, the slave's corner moved by at least 5 % | at least 5 |  | % |  |  |  | not measured |
| Detectors' reading of a change of peak-to-peak over the true change, from the ends of the detection sweep | at least 0.5, at most 1.05 |  |  |  |  |  | not measured |

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Signal, common mode vdd/2 |
| outp, outn | output | Filtered signal to the ADC, loaded by 2 pF and 100 kOhm each side |
| vdd, vss | supply | Core, 1.08 to 1.32 V |
| vddh | supply | Tuning rail, 3.0 to 3.6 V |
| clk | input | 3.2 MHz reference clock |
| iref | input | 10 uA reference current |
| rst_n | input | Power-up reset, active low; the search starts when it is released |
| trim_sel | input | High holds the done state with trim_ext in use |
| trim_ext[4:0] | input | External trim word |
| cal_done | output | High once the trim word is final, or while trim_sel is high |
| trim[4:0] | output | Trim word in use |

## Use

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, Icarus
Verilog, the OpenROAD flow under `$FLOW_HOME`, Python 3 with numpy and pytest, and `signoff`, the
project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make calibrate` | Runs the whole circuit's power-up calibration at the typical corner, shows each trial word as it runs, and prints the calibrated -3 dB frequency, the code and Vc (about 25 CPU-minutes) |
| `make test` | Runs the unit tests, then `signoff run signoff/tuned_lowpass.toml` |
| `make logic` | Runs the logic testbench in Icarus |

`.ci/run` installs the Python packages, prints `signoff/pending` and calls `make test`.
On a clean clone with an empty HOME it took 48 minutes on 8 cores and 313 CPU-minutes, and ended
SIGNOFF OPEN (commit 6e007cd). That is over the 150 CPU-minute budget, so `signoff/pending`
lists it.

The whole-circuit calibration transient at typical took 1384 s of CPU (23.1 minutes) on one
ngspice thread, and about a minute more goes to the AC run and the model's block runs
(`signoff sim signoff/tuned_lowpass.toml calibration --corner tt`, schematic, on the revision
just before the master's repair was merged).
That is over the 15-minute target, so `signoff/pending` lists it, with the profile under
doc/attempts. The three corners run side by side in CI. A whole calibration prints, for each
bit, the trial word, the compared difference at the latch and the decision's level and
settling at the edge that samples it, and it fails unless cal_done rises exactly 982 clocks
after the first clock edge after reset.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit per block, and the top netlist tuned_lowpass |
| rtl | The calibration controller, its co-simulation wrapper and its testbench |
| benches | ngspice decks and the Python command benches |
| tuned_lowpass | Measurement code, ngspice runner and the calibration model |
| flow | Stock OpenROAD flow settings and timing script for cal_ctrl |
| signoff | The sign-off configuration, the locked limits and the pending list |
| doc | Design notes, design review, design failures, the model and attempts |
| tests | Unit tests, test cases and planted faults |
