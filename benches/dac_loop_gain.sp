* DAC common-mode loop, broken at the gates that sense cms

* supplies and reference
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
iref vdd iref 10u
ven en_src 0 {vdd}
xben cal_en en_src vdd 0 sg13g2_buf_1
xbias iref cal_en vcm ib_op1 ib_op2 ib_master ib_dac ib_pk1 ib_pk2 ib_cmp vdd 0 bias

* control voltage at the corner's calibrated level, through the ripple filter, as in the DAC bench
.param vc_cal = {vddh < 3.15 ? 2.2 : (vddh < 3.45 ? 1.9 : 1.7)}
vvc vc_src 0 {vc_cal}
xvcf vc_src vc 0 master_filter

* sequencer held at one step through kit buffers, all cells idle to start
vup0 up0_src 0 0
vup1 up1_src 0 0
vup2 up2_src 0 0
vup3 up3_src 0 0
vdn0 dn0_src 0 0
vdn1 dn1_src 0 0
vdn2 dn2_src 0 0
vdn3 dn3_src 0 0
xbup0 up0 up0_src vdd 0 sg13g2_buf_1
xbup1 up1 up1_src vdd 0 sg13g2_buf_1
xbup2 up2 up2_src vdd 0 sg13g2_buf_1
xbup3 up3 up3_src vdd 0 sg13g2_buf_1
xbdn0 dn0 dn0_src vdd 0 sg13g2_buf_1
xbdn1 dn1 dn1_src vdd 0 sg13g2_buf_1
xbdn2 dn2 dn2_src vdd 0 sg13g2_buf_1
xbdn3 dn3 dn3_src vdd 0 sg13g2_buf_1

* DAC with its sense node split, and its load string
xdac dacp dacn up0 up1 up2 up3 dn0 dn1 dn2 dn3 cal_en vcm ib_dac vdd 0 cms_sense cms_gate sine_dac_open
xload dacp dacn tapp tapn 0 dac_load
xwdacp dacp 0 cparasitic c=80f
xwdacn dacn 0 cparasitic c=80f

* break: voltage and current injection between the sense node and the two input gates
vzcm cms_gate cms_sense dc 0 ac 1
izcm 0 cms_gate dc 0 ac 0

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
set wr_singlescale
unset wr_vecnames

* idle step (the tone's zero crossing), then the top step with every cell up
op
set vdd_value = "$&v(vdd)"
setplot const
let step = 0
while step < 2
  if step = 1
    foreach source vup0 vup1 vup2 vup3
      alter $source dc = $vdd_value
    end
  end
  alter vzcm acmag = 1
  alter izcm acmag = 0
  op
  echo "step $&step: dacp $&v(dacp) V, dacn $&v(dacn) V, vcm $&v(vcm) V"
  ac dec 40 1k 1g
  set injv = $curplot
  alter vzcm acmag = 0
  alter izcm acmag = 1
  ac dec 40 1k 1g

  * combine the two injections: T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv = -{$injv}.v(cms_sense) / {$injv}.v(cms_gate)
  let ir = i(vzcm)
  let ti = ir / (1 - ir)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  set index = "$&step"
  wrdata loop_dac_cm_{$index}.txt loop
  setplot const
  let step = step + 1
end
.endc
