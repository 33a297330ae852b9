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
   │  rppd string, taps at 0.7000     ▲ Vc (filtered)                 │
   └─► peak detectors on tapp ──┐     │            peak detectors on outp
                                ▼     │                               │
                     comparator (max with max, min with min) ◄────────┘
                                │ decision
                                ▼
      cal_ctrl (SystemVerilog) ──► trim[4:0] ──► master: C_X bank, SC resistor, replica, integrator ──► Vc
          ▲ clk 3.2 MHz, rst_n, trim_sel, trim_ext[4:0]                    ▲ vddh rail
```

## Results

The table is signoff's `spec/table.md` from a whole `.ci/run` on a clean clone of commit bf71de2
with an empty HOME and CI=true. lpf_core and master_filter ran as their extractions in every bench
that lists them (doc/layout.rst), and every other block as its schematic (SPICE netlists with
junction areas and estimated wire loads); model and logic rows say so. That run ended SIGNOFF
OPEN with exit 0: the four rows it missed (stress_hv_gate, branch_gain_mismatch,
branch_gain_mismatch_lowest and fc_within_half_code) are listed in `signoff/pending` with their
reasons, and the four planted faults were caught. Only a last line of SIGNOFF PASS is a sign-off.

The calibrations ended at code 14 and 200.70 kHz (tt), at code 12 and 198.71 kHz (slow), and at
code 14 and 199.68 kHz (fast); `make calibrate` prints the code and vc at tt. The runs outside CI
are recorded in doc/long_runs.rst, doc/crossings.rst and doc/model.rst.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated -3 dB frequency at typical, transistors | at least 192, at most 208 | 200.7 | kHz | tt | 200.7 | 200.7 | met on the schematic |
| Calibrated -3 dB frequency, transistors | at least 192, at most 208 | 198.71 | kHz | slow | 198.71 | 200.7 | met on the schematic |
| Calibrated -3 dB frequency within 2 percent, transistors | at least 196, at most 204 | 198.71 | kHz | slow | 198.71 | 200.7 | met on the schematic (stretch) |
| Calibration done after power-up, transistors | at least 0, at most 400 | 252.04 | us | slow | 252.03 | 252.04 | met on the schematic |
| Current from both rails in normal operation, transistors | at least 0, at most 1 | 0.4519 | mA | tt | 0.4519 | 0.4519 | met on the schematic |
| Model against transistors, calibrated -3 dB frequency | at least 0, at most 1.5 | 0.006 | % | fast | 0.006 | 0.388 | met on the schematic |
| Calibrated -3 dB frequency, model over mismatch draws | at least 192, at most 208 | 203.06 | kHz | tt sample 17 | 197.72 | 203.06 | met on the schematic |
| Control voltage inside the tuning rail, both ends of the trim range | at least 0.3 | 0.3319 | V | slow temp=85 | 0.3319 | 1.4272 | met on the schematic |
| Master-loop overshoot after a trim step | at least 0, at most 2 | 0.0071 | % | fast | 0.0071 | 0.0324 | met on the schematic |
| Phase margin, first biquad opamp in its loop | at least 55 | 75.55 | deg | fast | 75.55 | 91.06 | met on the schematic |
| Phase margin, second biquad opamp in its loop | at least 55 | 62.6 | deg | fast | 62.6 | 76.71 | met on the schematic |
| Phase margin, common-mode loop of the first opamp | at least 55 | 65.67 | deg | fast | 65.67 | 76.04 | met on the schematic |
| Phase margin, common-mode loop of the second opamp | at least 55 | 59.11 | deg | fast | 59.11 | 69.88 | met on the schematic |
| Phase margin, master integrator amplifier in its loop | at least 55 | 63.1 | deg | slow | 63.1 | 65.13 | met on the schematic |
| Start-up from a supply ramp to settled bias and common mode | at least 0, at most 50 | 12.01 | us | slow | 12.01 | 19.43 | met on the schematic |
| THD, 400 mVpp differential at 10 kHz, calibrated control voltage | at most -60 | -72.12 | dB | slow | -80.94 | -72.12 | met on the schematic |
| THD within the stretch limit | at most -70 | -72.12 | dB | slow | -80.94 | -72.12 | met on the schematic (stretch) |
| Output noise from 1 to 200 kHz, estimated from .noise | at least 0, at most 150 | 72.98 | uVrms | slow temp=85 | 72.98 | 72.98 | met on the schematic |
| Comparator offset after storage, magnitude, over mismatch | at least 0, at most 3 | 0.2482 | mV | fast sample 25 | 0.2482 | 0.6431 | met on the schematic |
| Self-checking bench of the search logic | at least 0, at most 0 | 0 | count | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at least 0, at most 0 | 0 | count | tt | 0 | 0 | met |
| Routing violations of the logic after the stock flow | at least 0, at most 0 | 0 | count | tt | 0 | 0 | met |
| On-chip variation derate applied in the flow's timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| Worst setup slack at the slow corner | at least 0 | 248.58 | ns | tt | 248.58 | 248.58 | met |
| Worst hold slack at the slow corner | at least 0 | 0.3566 | ns | tt | 0.3566 | 0.3566 | met |
| Worst setup slack at the fast corner | at least 0 | 249.11 | ns | tt | 249.11 | 249.11 | met |
| Worst hold slack at the fast corner | at least 0 | 0.0898 | ns | tt | 0.0898 | 0.0898 | met |
| Clocks from the first edge after reset to cal_done, whole circuit | at least 790, at most 790 | 790 | count | tt | 790 | 790 | met on the schematic |
| Comparator decision's distance from its rail at the sampling edge, worst bit | at least 0, at most 10 | 0 | % | tt | 0 | 0 | met on the schematic |
| Comparator decision settled before the sampling edge, worst bit | at least 30 | 306.4 | ns | slow | 306.4 | 308 | met on the schematic |
| Slave's input common mode against vcm when the mux hands it to the DAC, largest magnitude | at least 0, at most 300 | 10.158 | mV | tt | 10.158 | 17.222 | met on the schematic |
| Slave's input common mode against vcm when the mux returns it to the signal and the DAC powers down, largest magnitude | at least 0, at most 300 | 12.338 | mV | fast | 12.338 | 71.319 | met on the schematic |
| Lowest -3 dB frequency with the word held from the other temperature end, transistors | at least 192, at most 208 | 196.7 | kHz | fast | 196.7 | 197.31 | met on the schematic |
| Highest -3 dB frequency with the word held from the other temperature end, transistors | at least 192, at most 208 | 202.74 | kHz | fast | 201.99 | 202.74 | met on the schematic |
| Largest \|VGS\| or \|VGD\| of an sg13_lv device, power-up in either order and lock | at least 0, at most 1.65 | 1.3808 | V | fast | 1.3808 | 1.3808 | met on the schematic |
| Largest \|VDS\| of an sg13_lv device, power-up in either order and lock | at least 0, at most 2 | 1.5129 | V | fast | 1.5129 | 1.5129 | met on the schematic |
| Largest \|VGS\| or \|VGD\| of an sg13_hv device, power-up in either order and lock | at least 0, at most 3.3 | 3.4184 | V | fast | 3.4184 | 3.4184 | missed on the schematic |
| Largest \|VDS\| of an sg13_hv device, power-up in either order and lock | at least 0, at most 5.3 | 3.6276 | V | fast | 3.6276 | 3.6276 | met on the schematic |
| Largest \|VDB\| or \|VSB\| of any MOS device, power-up in either order and lock | at least 0, at most 12 | 3.7718 | V | fast | 3.7718 | 3.7718 | met on the schematic |
| Largest forward bias of a drain or source junction of any MOS device, power-up in either order and lock | at least 0, at most 0.4 | 0.2662 | V | fast | 0.2662 | 0.2662 | met on the schematic |
| Trim word on the trim pins with trim_sel high from power-up and trim_ext at 20 | at least 20, at most 20 | 20 | count | tt | 20 | 20 | met on the schematic |
| cal_done below vdd from the fifth clock after the reset release, trim_sel high from power-up, largest | at least 0, at most 10 | 0 | % | tt | 0 | 0 | met on the schematic |
| cal_en above vss once vdd is up, trim_sel high from power-up, largest | at least 0, at most 10 | 0.002 | % | tt | 0.002 | 0.002 | met on the schematic |
| sel_dac above vss once vdd is up, trim_sel high from power-up, largest | at least 0, at most 10 | 0.001 | % | tt | 0.001 | 0.001 | met on the schematic |
| Current from both rails with trim_sel high from power-up | at least 0, at most 0.5 | 0.452 | mA | tt | 0.452 | 0.452 | met on the schematic |
| Change of vc's mean over the last 5 us from the 5 us before, trim_sel high from power-up, magnitude | at least 0, at most 0.2 | 0.019 | mV | fast | 0.019 | 0.09 | met on the schematic |
| -3 dB frequency at the external word 20, typical | at least 205.1, at most 208.4 | 206.87 | kHz | tt | 206.87 | 206.87 | met on the schematic |
| -3 dB frequency at the external word 20, slow | at least 205.2, at most 208.5 | 206.87 | kHz | slow | 206.87 | 206.87 | met on the schematic |
| -3 dB frequency at the external word 20, fast | at least 204.1, at most 207.4 | 205.87 | kHz | fast | 205.87 | 205.87 | met on the schematic |
| Core gain at 200 kHz, 0.15 V peak a side against small signal, magnitude, calibrated vc | at least 0, at most 0.3 | 0.2945 | % | tt | 0.2652 | 0.2945 | met on the schematic |
| Core gain at 200 kHz, 0.15 V peak a side against small signal, magnitude, lowest vc of the search | at least 0, at most 0.3 | 0.0122 | % | fast temp=-40 | 0.0122 | 0.0122 | met on the schematic |
| Small-tone transient against AC in the compression bench, its own error, magnitude | at least 0, at most 0.05 | 0.0037 | % | fast | 0.0037 | 0.0044 | met on the schematic |
| Small-tone transient against AC at the lowest vc, the compression bench's own error, magnitude | at least 0, at most 0.05 | 0.0019 | % | fast temp=-40 | 0.0019 | 0.0019 | met on the schematic |
| THD, 800 mVpp differential at 10 kHz, lowest vc of the search | at most -60 | -61.66 | dB | fast temp=-40 | -61.66 | -61.66 | met on the schematic |
| Core passband gain error from mismatch, 3 sigma about the mean | at least 0, at most 0.5 | -1.923 | % | tt, 3sigma of 30 samples | -1.923 | 0.82598 | missed on the schematic |
| Core passband gain error from mismatch at the lowest vc, 3 sigma about the mean | at least 0, at most 0.5 | -2.5207 | % | fast temp=-40, 3sigma of 30 samples | -2.5207 | 1.7931 | missed on the schematic |
| Replica resistance set by the master loop against 1/(f C_X) at the same corner, magnitude, worst of codes 0, 16 and 31 | at least 0, at most 1 | 0.1233 | % | tt temp=85 | 0.1233 | 0.3541 | met on the schematic |
| Peak-to-peak of the integrator's sawtooth at the replica's gates, worst of codes 0, 16 and 31 | at least 0, at most 70 | 58.455 | mV | fast temp=-40 | 20.033 | 58.455 | met on the schematic |
| Rejection from vddh to vc, least over 1 kHz to 1 MHz, on the averaged master | at least 30 | 76.355 | dB | fast temp=85 | 76.355 | 79.254 | met on the schematic |
| Rejection from vddh to vc at 200 kHz, on the clocked master at code 16 | at least 30 | 77.164 | dB | fast temp=85 | 77.164 | 85.061 | met on the schematic |
| Peak-to-peak ripple on vc after the filter at code 16 | at least 0, at most 2 | 0.0361 | mV | slow temp=85 | 0.0361 | 0.2197 | met on the schematic |
| Master loop time constant after the trim step to code 31, longer of the 63 % time and the tail's own constant | at least 0, at most 6 | 0.6408 | us | fast temp=-40 | 0.6408 | 2.2714 | met on the schematic |
| DAC output common mode against vcm with the tone running | at least 0, at most 3 | 0.38091 | mV | tt | 0.38091 | 1.5258 | met on the schematic |
| Least Vds beyond Vdsat of the DAC's saturated devices over the tone, at every corner | at least 50 | 62.779 | mV | fast | 62.779 | 82.547 | met on the schematic |
| tapp peak-to-peak over its fundamental's, as a deviation from a clean 16-step staircase's 1.0064 | at least 0, at most 0.3 | 0.072763 | % | slow | 0.072763 | 0.14541 | met on the schematic |
| tapn peak-to-peak over its fundamental's, as a deviation from a clean 16-step staircase's 1.0064 | at least 0, at most 0.3 | 0.0063246 | % | slow | 0.0063246 | 0.021807 | met on the schematic |
| On-resistance of the input mux's DAC-path switches, largest over the tone | at least 0, at most 130 | 108.74 | Ohm | fast | 90.712 | 108.74 | met on the schematic |
| Phase margin of the DAC's common-mode loop, slow amplifier and fast path together, worse of the idle and top steps | at least 55 | 67.32 | deg | fast | 67.32 | 69.82 | met on the schematic |
| Hold-node reading of output against tap peak-to-peak, less the true difference, worst over vc swept either side of 200 kHz, in % of the tap's peak-to-peak | at least 0, at most 0.3 | 0.28885 | % | tt | 0.21146 | 0.28885 | met on the schematic |
| Change of the output over tap ratio at the lower vc of the detection sweep, the slave's corner moved by at least 5 % | at least 5 | 8.8138 | % | fast | 8.8138 | 10.061 | met on the schematic |
| Change of the output over tap ratio at the higher vc of the detection sweep, the slave's corner moved by at least 5 % | at least 5 | 7.4062 | % | fast | 7.4062 | 8.3016 | met on the schematic |
| Detectors' reading of a change of peak-to-peak over the true change, from the ends of the detection sweep | at least 0.5, at most 1.05 | 0.72639 |  | tt | 0.72639 | 0.75336 | met on the schematic |
| Calibrated -3 dB frequency within 0.6 percent of 200 kHz, whole circuit without mismatch | at least 198.8, at most 201.2 | 198.71 | kHz | slow | 198.71 | 200.7 | missed on the schematic |
| Replica resistance set by the master loop against 1/(f C_X) at code 16, sigma over mismatch draws | at most 1.5 | 0.85564 | % | tt, sigma of 30 samples | 0.85564 | 0.85564 | met on the schematic |
| Hold-node reading of output against tap peak-to-peak after storage, less the true difference, magnitude, in % of the compared peak-to-peak, every mismatch draw | at least 0, at most 0.6 | 0.0115 | % | tt sample 24 | 0.0115 | 0.4818 | met on the schematic |
| Calibrated -3 dB frequency, model at the typical corner without mismatch | at least 192, at most 208 | 200.63 | kHz | tt | 200.63 | 200.63 | met on the schematic |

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

To get started, install the tools listed below, then run `make calibrate` from the repository.
After about 20 CPU-minutes it prints each trial word, then `code = 14`, `vc_v = 2.0651` and
`f3db_khz = 200.697` at tt, which you can compare with the results below. `make test` runs what CI
runs, and doc/datasheet.rst tells you how to integrate the filter.

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, Icarus
Verilog, the OpenROAD flow under `$FLOW_HOME`, Python 3 with numpy and pytest, KLayout's Python
module (`$PYTHON_EXE`), and `signoff`, the
project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` or `make help` | Lists the targets with their run times |
| `make calibrate` | Draws the layouts, runs the whole circuit's power-up calibration at the typical corner, shows each trial word as it runs, and prints the calibrated -3 dB frequency, the code and vc (about 20 CPU-minutes) |
| `make layout` | Draws lpf_core, input_mux and master_filter into build/gds |
| `make picture` | Draws the GDS, then a picture of each cell into doc/CELL_layout.png |
| `make test` | Runs the unit tests, draws the layouts, then `signoff run signoff/lpf_core.toml` and `signoff run signoff/tuned_lowpass.toml` |
| `make logic` | Runs the logic testbench in Icarus |
| `make crossings` | Runs each block's shortest benches and two calibrations where the corners cross, outside CI, and writes doc/crossings.rst (about 190 CPU-minutes) |
| `make master-spread` | Runs the master at code 16 over 20 draws at tt with the mismatch of one block at a time and prints vc and the replica's tracking error for each (about 40 CPU-minutes) |
| `make mc-residual` | Runs the model bench's 30 draws at tt, then the model over 10,000 draws from their block spreads, and prints the yield, the worst draws and every miss (about 80 CPU-minutes) |
| `make thd-master` | Runs THD on the whole circuit in external-trim mode with the clocked master, at code 14 (tt) and code 0 (fast, -40 C) (about 30 CPU-minutes) |
| `make plots` | Draws the datasheet's plots from the run folders that `make test` leaves (needs matplotlib) |

`.ci/run` installs the Python packages, prints `signoff/pending` and calls `make test`.
On a clean clone with an empty HOME (commit bf71de2) it took 21,425 s user and 115 s system
(359.0 CPU-minutes) and 51.3 minutes on 8 cores with no other run on the machine, and ended
SIGNOFF OPEN. That is over the 150 CPU-minute budget, so `signoff/pending` lists it, with three
attempts under doc/attempts.

The whole-circuit calibration with lpf_core's extraction took 16.7 to 18.8 CPU-minutes a corner
on one ngspice thread with two to four other runs on the machine (`signoff sim -j 1
signoff/tuned_lowpass.toml calibration`), against a 15-minute target, so `signoff/pending` lists
it, with the profile under doc/attempts. The three corners run side by side in CI. A whole
calibration prints, for each bit, the trial word, the compared difference at the latch and the
decision's level and settling at the edge that samples it, and it fails unless cal_done rises
exactly 790 clocks after the first clock edge after reset.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit per block, and the top netlist tuned_lowpass |
| layout | The layout scripts of lpf_core, input_mux and master_filter, and their plot script |
| rtl | The calibration controller, its co-simulation wrapper and its testbench |
| benches | ngspice decks and the Python command benches |
| tuned_lowpass | Measurement code, ngspice runner and the calibration model |
| flow | Stock OpenROAD flow settings and timing script for cal_ctrl |
| signoff | The sign-off configuration, the locked limits and the pending list |
| doc | Design notes, design review, design failures, the model and attempts |
| tests | Unit tests, test cases and planted faults |
