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
signoff's `spec/table.md` from a whole `signoff run signoff/tuned_lowpass.toml` on a clean clone
of this revision at the tt, slow and fast corners, which ended SIGNOFF OPEN. Rows that are not
met are listed in `signoff/pending` with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated -3 dB frequency at typical, transistors | at least 192, at most 208 | 201.55 | kHz | tt | 201.55 | 201.55 | met on the schematic |
| Calibrated -3 dB frequency, transistors | at least 192, at most 208 | 204.88 | kHz | slow | 199.24 | 204.88 | met on the schematic |
| Calibrated -3 dB frequency within 2 percent, transistors | at least 196, at most 204 | 204.88 | kHz | slow | 199.24 | 204.88 | missed on the schematic (stretch) |
| Calibration done after power-up, transistors | at least 0, at most 400 | 312.03 | us | tt | 308.28 | 312.03 | met on the schematic |
| Current from both rails in normal operation, transistors | at least 0, at most 1 | 0.4969 | mA | tt | 0.4969 | 0.4969 | met on the schematic |
| Model against transistors, calibrated -3 dB frequency | at least 0, at most 1.5 | 3.156 | % | slow | 1.454 | 3.156 | missed on the schematic |
| Calibrated -3 dB frequency, model over mismatch draws | at least 192, at most 208 | 211.47 | kHz | tt sample 28 | 197.28 | 211.47 | missed on the schematic |
| Control voltage inside the tuning rail, both ends of the trim range | at least 0.3 |  | V |  |  |  | not measured |
| Master-loop overshoot after a trim step | at least 0, at most 2 | 0.1908 | % | tt | 0.1908 | 0.2532 | met on the schematic |
| Phase margin, first biquad opamp in its loop | at least 55 | 76.9 | deg | fast | 76.9 | 92.46 | met on the schematic |
| Phase margin, second biquad opamp in its loop | at least 55 | 63.14 | deg | fast | 63.14 | 77.3 | met on the schematic |
| Phase margin, common-mode loop of the first opamp | at least 55 | 65.12 | deg | fast | 65.12 | 74.87 | met on the schematic |
| Phase margin, common-mode loop of the second opamp | at least 55 | 59.17 | deg | fast | 59.17 | 69.47 | met on the schematic |
| Phase margin, master integrator amplifier in its loop | at least 55 | 94.99 | deg | fast | 94.99 | 98.61 | met on the schematic |
| Start-up from a supply ramp to settled bias and common mode | at least 0, at most 50 | 19.61 | us | fast | 19.61 | 28.13 | met on the schematic |
| THD, 400 mVpp differential at 10 kHz, calibrated control voltage | at most -60 | -63.23 | dB | fast | -70.6 | -63.23 | met on the schematic |
| THD within the stretch limit | at most -70 | -63.23 | dB | fast | -70.6 | -63.23 | missed on the schematic (stretch) |
| Output noise from 1 to 200 kHz, estimated from .noise | at least 0, at most 150 | 72.68 | uVrms | slow temp=85 | 72.68 | 72.68 | met on the schematic |
| Comparator offset after storage, magnitude, over mismatch | at least 0, at most 3 | 0.0234 | mV | tt sample 17 | 0.0234 | 1.6641 | met on the schematic |
| Self-checking bench of the search logic | at least 0, at most 0 | 0 | count | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at least 0, at most 0 | 0 | count | tt | 0 | 0 | met |
| Routing violations of the logic after the stock flow | at least 0, at most 0 | 0 | count | tt | 0 | 0 | met |
| On-chip variation derate applied in the flow's timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| Worst setup slack at the slow corner | at least 0 | 248.6 | ns | tt | 248.6 | 248.6 | met |
| Worst hold slack at the slow corner | at least 0 | 0.3576 | ns | tt | 0.3576 | 0.3576 | met |
| Worst setup slack at the fast corner | at least 0 | 249.14 | ns | tt | 249.14 | 249.14 | met |
| Worst hold slack at the fast corner | at least 0 | 0.0907 | ns | tt | 0.0907 | 0.0907 | met |
| DAC output common mode against vcm with the tone running | at least 0, at most 3 | 1.0614 | mV | fast | 1.0614 | 1.6799 | met on the schematic |
| Least Vds beyond Vdsat of the DAC's saturated devices at the tone's extremes | at least 50 | 70.478 | mV | slow | 70.478 | 70.478 | met on the schematic |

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
