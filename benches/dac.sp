Sine DAC tone, common mode, headroom and input switch resistance

* supplies and reference
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
iref vdd iref 10u
ven en_src 0 {vdd}
xben cal_en en_src vdd 0 sg13g2_buf_1
xbias iref cal_en vcm ib_op1 ib_op2 ib_master ib_dac ib_pk1 ib_pk2 ib_cmp vdd 0 bias

* control voltage at the corner's calibrated level, through the ripple filter
* The clocked master is not run here. Its settled vc at the calibrated code is about 1.9 V at
* typical, 2.2 V at slow and 1.7 V at fast, and the corner is told apart by its tuning rail.
.param vc_cal = {vddh < 3.15 ? 2.2 : (vddh < 3.45 ? 1.9 : 1.7)}
vvc vc_src 0 {vc_cal}
xvcf vc_src vc 0 master_filter

* sequencer steps, as cal_ctrl registers them at 3.2 MHz
* Cells 0 to k-1 are on at step k of 0 1 2 3 4 3 2 1, up in the first half period, down in the second.
.param clk = 312.5n edge = 1n
vup0 up0_src 0 PULSE(0 {vdd} {1*clk} {edge} {edge} {7*clk-edge} {16*clk})
vup1 up1_src 0 PULSE(0 {vdd} {2*clk} {edge} {edge} {5*clk-edge} {16*clk})
vup2 up2_src 0 PULSE(0 {vdd} {3*clk} {edge} {edge} {3*clk-edge} {16*clk})
vup3 up3_src 0 PULSE(0 {vdd} {4*clk} {edge} {edge} {1*clk-edge} {16*clk})
vdn0 dn0_src 0 PULSE(0 {vdd} {9*clk} {edge} {edge} {7*clk-edge} {16*clk})
vdn1 dn1_src 0 PULSE(0 {vdd} {10*clk} {edge} {edge} {5*clk-edge} {16*clk})
vdn2 dn2_src 0 PULSE(0 {vdd} {11*clk} {edge} {edge} {3*clk-edge} {16*clk})
vdn3 dn3_src 0 PULSE(0 {vdd} {12*clk} {edge} {edge} {1*clk-edge} {16*clk})
xbup0 up0 up0_src vdd 0 sg13g2_buf_1
xbup1 up1 up1_src vdd 0 sg13g2_buf_1
xbup2 up2 up2_src vdd 0 sg13g2_buf_1
xbup3 up3 up3_src vdd 0 sg13g2_buf_1
xbdn0 dn0 dn0_src vdd 0 sg13g2_buf_1
xbdn1 dn1 dn1_src vdd 0 sg13g2_buf_1
xbdn2 dn2 dn2_src vdd 0 sg13g2_buf_1
xbdn3 dn3 dn3_src vdd 0 sg13g2_buf_1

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

* detectors tracking, the tap's two and the output's one on the tap
vrst rst 0 0
xdetout tapp outp 0 rst cal_en maxout minout ib_pk1 vdd 0 peak_detector
xdettap tapp tapp 0 rst cal_en maxtap mintap ib_pk2 vdd 0 peak_detector

.control
set num_threads=1
* record the saturated devices' margins
set pdevs = ( xmps0 xmpc0 xmps1 xmpc1 xmps2 xmpc2 xmps3 xmpc3 xmfsp xmfsn )
set ndevs = ( xmns0 xmnc0 xmns1 xmnc1 xmns2 xmnc2 xmns3 xmnc3 xmtsp xmtcp xmtsn xmtcn xmfzp xmfcp xmfzn xmfcn )
save v(dacp) v(dacn) v(tapp) v(tapn) v(vcm) v(slavep)
foreach dev $pdevs
  save @n.xdac.{$dev}.nsg13_lv_pmos[vds] @n.xdac.{$dev}.nsg13_lv_pmos[vdss]
end
foreach dev $ndevs
  save @n.xdac.{$dev}.nsg13_lv_nmos[vds] @n.xdac.{$dev}.nsg13_lv_nmos[vdss]
end
save @n.xmux.xmdp.nsg13_hv_nmos[gds] @n.xmux.xmdn.nsg13_hv_nmos[gds]
tran 2n 20u 0 4n

* common mode against vcm over two periods
let cm = (v(dacp) + v(dacn)) / 2 - v(vcm)
meas tran cm_average avg cm from=10u to=20u
let dac_cm_error_mv = abs(cm_average) * 1000

* fundamental of the differential tone and of each tap
let w = 2 * pi * 200k
let dif = v(dacp) - v(dacn)
let cos_d = dif * cos(w * time)
let sin_d = dif * sin(w * time)
meas tran cd integ cos_d from=10u to=20u
meas tran sd integ sin_d from=10u to=20u
let dac_fund_vpp = 2 * 2 / 10u * sqrt(cd^2 + sd^2)

* tap peak-to-peak over its fundamental's, against 1.0064 for a clean staircase
let clean = 1 / 0.993586
foreach tap tapp tapn
  let cos_t = v($tap) * cos(w * time)
  let sin_t = v($tap) * sin(w * time)
  meas tran ct integ cos_t from=10u to=20u
  meas tran st integ sin_t from=10u to=20u
  meas tran pp_t pp v($tap) from=10u to=20u
  let fund_pp = 2 * 2 / 10u * sqrt(ct^2 + st^2)
  let ratio = pp_t / fund_pp
  let {$tap}_pp_ratio = ratio
  let {$tap}_shape_error_pct = abs(ratio / clean - 1) * 100
end
print tapp_pp_ratio tapn_pp_ratio tapp_shape_error_pct tapn_shape_error_pct

* least Vds beyond Vdsat over two periods
let least = 1
foreach dev $pdevs
  let margin = @n.xdac.{$dev}.nsg13_lv_pmos[vds] - @n.xdac.{$dev}.nsg13_lv_pmos[vdss]
  meas tran low min margin from=10u to=20u
  echo "$dev least margin $&low V"
  if low < least
    let least = low
  end
end
foreach dev $ndevs
  let margin = @n.xdac.{$dev}.nsg13_lv_nmos[vds] - @n.xdac.{$dev}.nsg13_lv_nmos[vdss]
  meas tran low min margin from=10u to=20u
  echo "$dev least margin $&low V"
  if low < least
    let least = low
  end
end
let dac_headroom_mv = least * 1000

* DAC-path switch resistance, largest over the tone
meas tran gds_p min @n.xmux.xmdp.nsg13_hv_nmos[gds] from=10u to=20u
meas tran gds_n min @n.xmux.xmdn.nsg13_hv_nmos[gds] from=10u to=20u
let switch_ron_ohm = 1 / gds_p
if gds_n < gds_p
  let switch_ron_ohm = 1 / gds_n
end

print dac_cm_error_mv dac_headroom_mv dac_fund_vpp switch_ron_ohm
.endc
.end
