Calibration tone through the DAC, the slave, both detectors and the comparator over one bit

* control voltage level before the ripple filter, set by the model
.param vc_level = 2.07

* Slave and mux come first, because ngspice draws each instance's mismatch in netlist order and
* the model's other decks start with them too.
xcore slavep slaven outp outn vc vcm ib_op1 ib_op2 vdd 0 lpf_core
xmux inp inn dacp dacn slavep slaven g_sig g_dac 0 input_mux

* timing, in clocks of cal_ctrl at 3.2 MHz
* The bench starts with uic from a 1 us supply ramp, because the operating point fails at slow
* (timestep too small at iref, also behind a transient operating point). The supplies come up
* during one tone period of lock, with the detectors reset and storage held, as cal_ctrl holds them.
* The bit then runs from its second clock, where the DAC's registered step is 0, so the tone steps
* below need no phase shift. cal_ctrl registers its windows one clock after the count, so the tap
* reset runs from the bit's clock 10 to 12, storage to 64, the output reset to 66 and the latch from 130.
.param clk = 312.5n edge = 1n lead = 16
.param hi = {vdd}
.param bit = {lead*clk}
.param tap_reset = {bit+10*clk} store = {bit+12*clk} out_reset = {bit+64*clk} track = {bit+66*clk}
.param latch = {bit+130*clk}
.csparam clk = {clk}
.csparam lead = {lead}

* supplies and the chip's reference, ramped from zero
vdd vdd 0 PWL(0 0 1u {vdd})
vddh vddh 0 PWL(0 0 1u {vddh})
iref vdd iref PWL(0 0 1u 10u)
* 2 pF of pad and wire capacitance on the pin, as in the detection bench
xwiref iref 0 cparasitic c=2p
ven en_src 0 PWL(0 0 1u {vdd})
xben cal_en en_src vdd 0 sg13g2_buf_1
xbias iref cal_en vcm ib_op1 ib_op2 ib_master ib_dac ib_pk1 ib_pk2 ib_cmp vdd 0 bias

* control voltage through the ripple filter
vvc vc_src 0 {vc_level}
xvcf vc_src vc 0 master_filter

* tone steps
* Cells 0 to k-1 are on at step k of 0 1 2 3 4 3 2 1, up in the first half period and down in
* the second.
vup0 up0_src 0 PULSE(0 {hi} {1*clk} {edge} {edge} {7*clk-edge} {16*clk})
vup1 up1_src 0 PULSE(0 {hi} {2*clk} {edge} {edge} {5*clk-edge} {16*clk})
vup2 up2_src 0 PULSE(0 {hi} {3*clk} {edge} {edge} {3*clk-edge} {16*clk})
vup3 up3_src 0 PULSE(0 {hi} {4*clk} {edge} {edge} {1*clk-edge} {16*clk})
vdn0 dn0_src 0 PULSE(0 {hi} {9*clk} {edge} {edge} {7*clk-edge} {16*clk})
vdn1 dn1_src 0 PULSE(0 {hi} {10*clk} {edge} {edge} {5*clk-edge} {16*clk})
vdn2 dn2_src 0 PULSE(0 {hi} {11*clk} {edge} {edge} {3*clk-edge} {16*clk})
vdn3 dn3_src 0 PULSE(0 {hi} {12*clk} {edge} {edge} {1*clk-edge} {16*clk})
xbup0 up0 up0_src vdd 0 sg13g2_buf_1
xbup1 up1 up1_src vdd 0 sg13g2_buf_1
xbup2 up2 up2_src vdd 0 sg13g2_buf_1
xbup3 up3 up3_src vdd 0 sg13g2_buf_1
xbdn0 dn0 dn0_src vdd 0 sg13g2_buf_1
xbdn1 dn1 dn1_src vdd 0 sg13g2_buf_1
xbdn2 dn2 dn2_src vdd 0 sg13g2_buf_1
xbdn3 dn3 dn3_src vdd 0 sg13g2_buf_1

* window controls
vrst rst_src 0 PWL(0 0 1u {hi} {bit} {hi} {bit+edge} 0 {tap_reset} 0 {tap_reset+edge} {hi} {store} {hi}
+ {store+edge} 0 {out_reset} 0 {out_reset+edge} {hi} {track} {hi} {track+edge} 0)
vsel sel_src 0 PWL(0 0 {out_reset} 0 {out_reset+edge} {hi})
vstore store_src 0 PWL(0 0 1u {hi} {bit} {hi} {bit+edge} 0 {store} 0 {store+edge} {hi} {out_reset} {hi}
+ {out_reset+edge} 0)
vlatch latch_src 0 PWL(0 0 {latch} 0 {latch+edge} {hi})
xbrst det_rst rst_src vdd 0 sg13g2_buf_1
xbsel det_sel sel_src vdd 0 sg13g2_buf_1
xbstore cmp_store store_src vdd 0 sg13g2_buf_1
xblatch cmp_latch latch_src vdd 0 sg13g2_buf_1

* DAC and its load string
xdac dacp dacn up0 up1 up2 up3 dn0 dn1 dn2 dn3 cal_en vcm ib_dac vdd 0 sine_dac
xload dacp dacn tapp tapn 0 dac_load
xwdacp dacp 0 cparasitic c=80f
xwdacn dacn 0 cparasitic c=80f

* input mux in calibration position, signal inputs at mid supply through 100 Ohm
xshift cal_en g_dac g_sig vdd vddh 0 level_shift
vincm in_cm 0 PWL(0 0 1u {vdd/2})
rinp in_cm inp 100
rinn in_cm inn 100
xwslp slavep 0 cparasitic c=50f
xwsln slaven 0 cparasitic c=50f

* slave with the ADC load
xwoutp outp 0 cparasitic c=100f
xwoutn outn 0 cparasitic c=100f
vadc adc_cm 0 PWL(0 0 1u {vdd/2})
cadcp outp 0 2p
cadcn outn 0 2p
radcp outp adc_cm 100k
radcn outn adc_cm 100k

* detectors and comparator as on chip
xdetout tapp outp det_sel det_rst cal_en max_out min_out ib_pk1 vdd 0 peak_detector
xdettap tapp tapp det_sel det_rst cal_en max_tap min_tap ib_pk2 vdd 0 peak_detector
xcmp max_out max_tap min_out min_tap cmp_store cmp_latch cal_en cmp_out ib_cmp vdd 0 comparator

* The loose truncation of the whole-circuit run (trtol 50) saves a fifth of the run. At tt it moved
* the detection, tap and staircase terms by up to 0.07 % each but their sum by 0.01 %, because the
* DAC's switching spikes enter dac_pp alike. With 20 ns steps two draws of 30 stopped on timestep
* too small in lpf_core at a tone step (10.94 us); steps of at most 10 ns passed one of them, and
* the model reruns a draw that still stops with loose = 0.
.param loose = 1
.csparam loose = {loose}

.control
set num_threads=1
save v(tapp) v(outp) v(dacp) v(dacn) v(max_out) v(max_tap) v(min_out) v(min_tap)
let origin = lead * clk
let stop = origin + 130 * clk + 50n
if loose > 0
  option trtol=50
end
tran 10n $&stop 0 10n uic

* hold nodes at the end of storage and just before the latch
let stored_at = origin + 64 * clk - 2n
let read_at = origin + 130 * clk - 2n
let window_start = origin + 66 * clk
meas tran tap_max_out find v(max_out) at=$&stored_at
meas tran tap_max_tap find v(max_tap) at=$&stored_at
meas tran tap_min_out find v(min_out) at=$&stored_at
meas tran tap_min_tap find v(min_tap) at=$&stored_at
meas tran max_out_v find v(max_out) at=$&read_at
meas tran max_tap_v find v(max_tap) at=$&read_at
meas tran min_out_v find v(min_out) at=$&read_at
meas tran min_tap_v find v(min_tap) at=$&read_at

* waveforms over the output window, four whole tone periods
meas tran out_pp pp v(outp) from=$&window_start to=$&read_at
meas tran tap_pp pp v(tapp) from=$&window_start to=$&read_at
meas tran dac_pp pp v(dacp) from=$&window_start to=$&read_at
let dac_mean = (v(dacp) + v(dacn)) / 2
meas tran dac_cm avg dac_mean from=$&window_start to=$&read_at

* fundamentals of dacp and outp over the same periods
let window_end = origin + 130 * clk
let span = window_end - window_start
let w = 2 * pi * 200k
foreach node dacp outp
  let in_phase = v($node) * cos(w * time)
  let quadrature = v($node) * sin(w * time)
  meas tran cosine integ in_phase from=$&window_start to=$&window_end
  meas tran sine integ quadrature from=$&window_start to=$&window_end
  let {$node}_fundamental_pp = 4 / span * sqrt(cosine^2 + sine^2)
end
print dacp_fundamental_pp outp_fundamental_pp
rusage totaltime
.endc
.end
