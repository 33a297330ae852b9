Detection of the slave's output against the tap

* supplies and reference
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
iref vdd iref 10u
ven en_src 0 {vdd}
xben cal_en en_src vdd 0 sg13g2_buf_1
xbias iref cal_en vcm ib_op1 ib_op2 ib_master ib_dac ib_pk1 ib_pk2 ib_cmp vdd 0 bias

* control voltage through the ripple filter
* The clocked master is not run here. vc is set to the level that puts the slave at 200 kHz
* in the AC search of the THD bench at each corner (2.073 V at typical, 2.027 V at slow,
* 2.110 V at fast).
.param vc_cal = {vddh < 3.15 ? 2.027 : (vddh < 3.45 ? 2.073 : 2.110)}
vvc vc_src 0 {vc_cal}
xvcf vc_src vc 0 master_filter

* sequencer steps, as cal_ctrl registers them at 3.2 MHz
* Cells 0 to k-1 are on at step k of 0 1 2 3 4 3 2 1, up in the first half period, down in the
* second. The delay shifts the tone against the windows by a quarter period, as from one bit to the next.
.param clk = 312.5n edge = 1n shift = 0
vup0 up0_src 0 PULSE(0 {vdd} {(1+shift)*clk} {edge} {edge} {7*clk-edge} {16*clk})
vup1 up1_src 0 PULSE(0 {vdd} {(2+shift)*clk} {edge} {edge} {5*clk-edge} {16*clk})
vup2 up2_src 0 PULSE(0 {vdd} {(3+shift)*clk} {edge} {edge} {3*clk-edge} {16*clk})
vup3 up3_src 0 PULSE(0 {vdd} {(4+shift)*clk} {edge} {edge} {1*clk-edge} {16*clk})
vdn0 dn0_src 0 PULSE(0 {vdd} {(9+shift)*clk} {edge} {edge} {7*clk-edge} {16*clk})
vdn1 dn1_src 0 PULSE(0 {vdd} {(10+shift)*clk} {edge} {edge} {5*clk-edge} {16*clk})
vdn2 dn2_src 0 PULSE(0 {vdd} {(11+shift)*clk} {edge} {edge} {3*clk-edge} {16*clk})
vdn3 dn3_src 0 PULSE(0 {vdd} {(12+shift)*clk} {edge} {edge} {1*clk-edge} {16*clk})
xbup0 up0 up0_src vdd 0 sg13g2_buf_1
xbup1 up1 up1_src vdd 0 sg13g2_buf_1
xbup2 up2 up2_src vdd 0 sg13g2_buf_1
xbup3 up3 up3_src vdd 0 sg13g2_buf_1
xbdn0 dn0 dn0_src vdd 0 sg13g2_buf_1
xbdn1 dn1 dn1_src vdd 0 sg13g2_buf_1
xbdn2 dn2 dn2_src vdd 0 sg13g2_buf_1
xbdn3 dn3 dn3_src vdd 0 sg13g2_buf_1

* window sequence, in clocks
* The tone and the slave settle for 26 clocks, then the bit's windows follow as cal_ctrl runs them:
* tap reset 2, tap tracking and offset storage 52, output select and reset 2, output tracking 64, latch 2.
.param tap_reset = 26 out_reset = 80 latch_at = 146
vrst rst_src 0 PWL(0 {vdd} {(tap_reset+2)*clk} {vdd} {(tap_reset+2)*clk+edge} 0
+ {out_reset*clk} 0 {out_reset*clk+edge} {vdd} {(out_reset+2)*clk} {vdd} {(out_reset+2)*clk+edge} 0)
vsel sel_src 0 PWL(0 0 {out_reset*clk} 0 {out_reset*clk+edge} {vdd})
vstore store_src 0 PWL(0 {vdd} {out_reset*clk} {vdd} {out_reset*clk+edge} 0)
vlatch latch_src 0 PWL(0 0 {latch_at*clk} 0 {latch_at*clk+edge} {vdd})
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
vincm in_cm 0 {vdd/2}
rinp in_cm inp 100
rinn in_cm inn 100
xmux inp inn dacp dacn slavep slaven g_sig g_dac 0 input_mux
xwslp slavep 0 cparasitic c=50f
xwsln slaven 0 cparasitic c=50f

* slave with the ADC load
xcore slavep slaven outp outn vc vcm ib_op1 ib_op2 vdd 0 lpf_core
xwoutp outp 0 cparasitic c=100f
xwoutn outn 0 cparasitic c=100f
vadc adc_cm 0 {vdd/2}
cadcp outp 0 2p
cadcn outn 0 2p
radcp outp adc_cm 100k
radcn outn adc_cm 100k

* detectors and comparator as on chip
xdetout tapp outp det_sel det_rst cal_en max_out min_out ib_pk1 vdd 0 peak_detector
xdettap tapp tapp det_sel det_rst cal_en max_tap min_tap ib_pk2 vdd 0 peak_detector
xcmp max_out max_tap min_out min_tap cmp_store cmp_latch cal_en cmp_out ib_cmp vdd 0 comparator

.control
set num_threads=1
save v(tapp) v(outp) v(max_out) v(max_tap) v(min_out) v(min_tap)
let clock = 312.5n
let tap_end = 80 * clock - 2n
let out_start = 82 * clock
let latch = 146 * clock - 2n
let vc_nominal = @vvc[dc]
let reads = vector(3)
let trues = vector(3)
let stores = vector(3)
let taps = vector(3)
let ratios = vector(3)

* nominal vc, then a step each side, each with the windows a quarter period later
* The step moves the corner by about 8 % at typical and 9 % at fast. At slow 80 mV moves it by
* only 3 %, but the operating point is known to converge there from 2.12 to 2.28 V.
let rail = @vddh[dc]
let vc_step = 0.08
if rail > 3.45
  let vc_step = 0.04
end
let index = 0
foreach sign 0 -1 1
  let shift_clocks = index * 4
  alterparam shift = $&shift_clocks
  reset
  let vc_trial = vc_nominal + $sign * vc_step
  alter vvc dc = $&vc_trial
  tran 10n 46.3u 0 20n

  * readings of the tap window, both detectors on tapp
  meas tran tap_max_out find v(max_out) at=$&tap_end
  meas tran tap_max_tap find v(max_tap) at=$&tap_end
  meas tran tap_min_out find v(min_out) at=$&tap_end
  meas tran tap_min_tap find v(min_tap) at=$&tap_end

  * readings at the latch, against the waveforms over the output window
  meas tran max_out_v find v(max_out) at=$&latch
  meas tran max_tap_v find v(max_tap) at=$&latch
  meas tran min_out_v find v(min_out) at=$&latch
  meas tran min_tap_v find v(min_tap) at=$&latch
  meas tran out_pp pp v(outp) from=$&out_start to=$&latch
  meas tran tap_pp pp v(tapp) from=$&out_start to=$&latch

  let stored = (tap_max_out - tap_max_tap) - (tap_min_out - tap_min_tap)
  let read = (max_out_v - max_tap_v) - (min_out_v - min_tap_v)
  let true = out_pp - tap_pp
  let ratio = out_pp / tap_pp
  echo "vc step $sign: read $&read V, true $&true V, stored $&stored V, out over tap $&ratio"
  let stores[index] = stored
  let reads[index] = read
  let trues[index] = true
  let taps[index] = tap_pp
  let ratios[index] = ratio
  let index = index + 1
end

* detectors' gain, from the two ends of the sweep
* Followers read a difference of peak-to-peak at about 0.7 of its size. That does not move the
* decision, which is taken at balance, so each reading is referred back through this gain.
let detector_gain = (reads[2] - reads[1]) / (trues[2] - trues[1])
let errors = ((reads - stores) / detector_gain - trues) / taps * 100
let raw_errors = (reads / detector_gain - trues) / taps * 100
echo "referred errors after storage $&errors %, before storage $&raw_errors %"
let detection_error_pct = vecmax(abs(raw_errors))
if vecmax(abs(errors)) > detection_error_pct
  let detection_error_pct = vecmax(abs(errors))
end

* corner moved by the sweep, from the output's change at the tone
let sweep_low_pct = abs(ratios[1] / ratios[0] - 1) * 100
let sweep_high_pct = abs(ratios[2] / ratios[0] - 1) * 100
print detection_error_pct detector_gain sweep_low_pct sweep_high_pct
.endc
.end
