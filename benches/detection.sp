Detection of the slave's output against the tap

* supplies ramped from zero
* The bench starts with uic from a 1 us ramp, because the operating point fails at slow
* (timestep too small at iref, also behind a transient operating point).
vdd vdd 0 PWL(0 0 1u {vdd})
vddh vddh 0 PWL(0 0 1u {vddh})
iref vdd iref PWL(0 0 1u 10u)
* 2 pF of pad and wire capacitance on the pin: with 1 pF the slow run stopped on 'timestep too
* small' at iref at a tone step (10.94 us) once the core was drawn in 10 um fingers.
xwiref iref 0 cparasitic c=2p
ven en_src 0 PWL(0 0 1u {vdd})
xben cal_en en_src vdd 0 sg13g2_buf_1
xbias iref cal_en vcm ib_op1 ib_op2 ib_master ib_dac ib_pk1 ib_pk2 ib_cmp vdd 0 bias

* timing, in clocks of cal_ctrl at 3.2 MHz
* The three vc points run as three successive bits of the search after one tone period of lock.
* cal_ctrl registers its windows one clock after the count, so within a bit the tap reset starts
* at clock 11, storage at 13, the output reset and select at 65, tracking at 67 and the latch at 131.
.param clk = 312.5n edge = 1n lead = 16 bit = 132
.param b1 = {lead*clk} b2 = {(lead+bit)*clk} b3 = {(lead+2*bit)*clk}

* control voltage through the ripple filter
* The clocked master is not run here. vc sits near the tone's balance, then steps down and up
* for the second and third bits, as the trim word changes at the start of a bit. Steps of 50 mV
* at slow and 60 mV elsewhere move the corner by 7 to 10 %.
* The levels put the slave at 200 kHz in AC runs before the core's output common mode was
* centred. Centring moved the DC gain but not the response at 200 kHz, which the tone compares.
.param vc_cal = {vddh < 3.15 ? 2.0265 : (vddh < 3.45 ? 2.0726 : 2.1099)}
.param vc_step = {vddh < 3.15 ? 0.05 : 0.06}
vvc vc_src 0 PWL(0 {vc_cal} {b2} {vc_cal} {b2+edge} {vc_cal-vc_step}
+ {b3} {vc_cal-vc_step} {b3+edge} {vc_cal+vc_step})
xvcf vc_src vc 0 master_filter

* tone steps
* Cells 0 to k-1 are on at step k of 0 1 2 3 4 3 2 1, up in the first half period and down in
* the second. A bit is 8.25 tone periods, so each bit's windows fall a quarter period later.
.param hi = {vdd}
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
* Reset and storage are held through the lock and ramp up with the supply.
vrst rst_src 0 PWL(0 0 1u {hi}
+ {b1} {hi} {b1+edge} 0
+ {b1+11*clk} 0 {b1+11*clk+edge} {hi} {b1+13*clk} {hi} {b1+13*clk+edge} 0
+ {b1+65*clk} 0 {b1+65*clk+edge} {hi} {b1+67*clk} {hi} {b1+67*clk+edge} 0
+ {b2+11*clk} 0 {b2+11*clk+edge} {hi} {b2+13*clk} {hi} {b2+13*clk+edge} 0
+ {b2+65*clk} 0 {b2+65*clk+edge} {hi} {b2+67*clk} {hi} {b2+67*clk+edge} 0
+ {b3+11*clk} 0 {b3+11*clk+edge} {hi} {b3+13*clk} {hi} {b3+13*clk+edge} 0
+ {b3+65*clk} 0 {b3+65*clk+edge} {hi} {b3+67*clk} {hi} {b3+67*clk+edge} 0)
vsel sel_src 0 PWL(0 0
+ {b1+65*clk} 0 {b1+65*clk+edge} {hi} {b2+clk} {hi} {b2+clk+edge} 0
+ {b2+65*clk} 0 {b2+65*clk+edge} {hi} {b3+clk} {hi} {b3+clk+edge} 0
+ {b3+65*clk} 0 {b3+65*clk+edge} {hi})
vstore store_src 0 PWL(0 0 1u {hi}
+ {b1} {hi} {b1+edge} 0
+ {b1+13*clk} 0 {b1+13*clk+edge} {hi} {b1+65*clk} {hi} {b1+65*clk+edge} 0
+ {b2+13*clk} 0 {b2+13*clk+edge} {hi} {b2+65*clk} {hi} {b2+65*clk+edge} 0
+ {b3+13*clk} 0 {b3+13*clk+edge} {hi} {b3+65*clk} {hi} {b3+65*clk+edge} 0)
vlatch latch_src 0 PWL(0 0
+ {b1+131*clk} 0 {b1+131*clk+edge} {hi} {b2+clk} {hi} {b2+clk+edge} 0
+ {b2+131*clk} 0 {b2+131*clk+edge} {hi} {b3+clk} {hi} {b3+clk+edge} 0
+ {b3+131*clk} 0 {b3+131*clk+edge} {hi})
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
xmux inp inn dacp dacn slavep slaven g_sig g_dac 0 input_mux
xwslp slavep 0 cparasitic c=50f
xwsln slaven 0 cparasitic c=50f

* slave with the ADC load
xcore slavep slaven outp outn vc vcm ib_op1 ib_op2 vdd 0 lpf_core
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

.control
set num_threads=1
save v(tapp) v(outp) v(max_out) v(max_tap) v(min_out) v(min_tap)
let clock = 312.5n
let lead = 16
let bit = 132
let reads = vector(3)
let trues = vector(3)
let stores = vector(3)
let taps = vector(3)
let ratios = vector(3)
let max_reads = vector(3)
let max_trues = vector(3)
let min_reads = vector(3)
let min_trues = vector(3)

* one transient through the three bits
tran 10n 129u 0 20n uic

* each bit: nominal vc, then one step down and one up
let index = 0
foreach sign 0 -1 1
  let origin = (lead + index * bit) * clock
  let tap_end = origin + 65 * clock - 2n
  let out_start = origin + 67 * clock
  let latch = origin + 131 * clock - 2n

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
  meas tran out_top max v(outp) from=$&out_start to=$&latch
  meas tran out_bottom min v(outp) from=$&out_start to=$&latch
  meas tran tap_top max v(tapp) from=$&out_start to=$&latch
  meas tran tap_bottom min v(tapp) from=$&out_start to=$&latch
  meas tran out_mean avg v(outp) from=$&out_start to=$&latch
  meas tran tap_mean avg v(tapp) from=$&out_start to=$&latch

  let stored = (tap_max_out - tap_max_tap) - (tap_min_out - tap_min_tap)
  let read = (max_out_v - max_tap_v) - (min_out_v - min_tap_v)
  let out_pp = out_top - out_bottom
  let tap_pp = tap_top - tap_bottom
  let true = out_pp - tap_pp
  let ratio = out_pp / tap_pp
  let offset_mv = (out_mean - tap_mean) * 1000
  echo "vc step $sign: read $&read V, true $&true V, stored $&stored V, out over tap $&ratio, output mean $&offset_mv mV above the tap's"
  let stores[index] = stored
  let reads[index] = read
  let trues[index] = true
  let taps[index] = tap_pp
  let ratios[index] = ratio
  let max_reads[index] = max_out_v - max_tap_v
  let max_trues[index] = out_top - tap_top
  let min_reads[index] = min_out_v - min_tap_v
  let min_trues[index] = out_bottom - tap_bottom
  let index = index + 1
end

* detectors' gain, from the two ends of the sweep
* Followers read a difference of peak-to-peak at about 0.7 of its size. That does not move the
* decision, which is taken at balance, so each reading is referred back through this gain.
let detector_gain = (reads[2] - reads[1]) / (trues[2] - trues[1])
let max_gain = (max_reads[2] - max_reads[1]) / (max_trues[2] - max_trues[1])
let min_gain = (min_reads[2] - min_reads[1]) / (min_trues[2] - min_trues[1])
echo "maxima read at a gain of $&max_gain, minima at $&min_gain (not held by a row, they explain the error)"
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
rusage totaltime
print detection_error_pct detector_gain sweep_low_pct sweep_high_pct
.endc
.end
