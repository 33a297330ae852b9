* Tuned low-pass filter, top level
* The calibration logic is the co-simulated model cal_logic (d_cosim), which the deck defines.
.subckt tuned_lowpass inp inn outp outn vdd vss vddh clk iref rst_n trim_sel
+ trim_ext0 trim_ext1 trim_ext2 trim_ext3 trim_ext4 cal_done trim0 trim1 trim2 trim3 trim4

* logic model and its bridges
* Both input thresholds sit at vdd/2. An unknown band lets a timepoint on a clock edge give
* the logic 0, X, 1, which Icarus counts as two rising edges, so the benches judge the sampled
* analog levels by their own printed margins instead.
.model cal_tobits adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model cal_tovolts dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
* Vectors are listed most significant bit first, as d_cosim maps them.
abits [cmp_out trim_ext4 trim_ext3 trim_ext2 trim_ext1 trim_ext0 trim_sel rst_n clk]
+ [d_cmp d_ext4 d_ext3 d_ext2 d_ext1 d_ext0 d_sel d_rst d_clk] cal_tobits
alogic [d_cmp d_ext4 d_ext3 d_ext2 d_ext1 d_ext0 d_sel d_rst d_clk]
+ [q_latch q_store q_dsel q_drst q_down3 q_down2 q_down1 q_down0 q_up3 q_up2 q_up1 q_up0
+ q_seldac q_calen q_done q_t4 q_t3 q_t2 q_t1 q_t0] cal_logic
aout [q_latch q_store q_dsel q_drst q_down3 q_down2 q_down1 q_down0 q_up3 q_up2 q_up1 q_up0
+ q_seldac q_calen q_done q_t4 q_t3 q_t2 q_t1 q_t0]
+ [l_latch l_store l_dsel l_drst down3 down2 down1 down0 up3 up2 up1 up0
+ l_seldac l_calen l_done l_t4 l_t3 l_t2 l_t1 l_t0] cal_tovolts

* kit buffers between the logic and the analog blocks
* The DAC's up and down controls enter kit inverters inside sine_dac, so they need none here.
xb_t0 trim0 l_t0 vdd vss sg13g2_buf_1
xb_t1 trim1 l_t1 vdd vss sg13g2_buf_1
xb_t2 trim2 l_t2 vdd vss sg13g2_buf_1
xb_t3 trim3 l_t3 vdd vss sg13g2_buf_1
xb_t4 trim4 l_t4 vdd vss sg13g2_buf_1
xb_done cal_done l_done vdd vss sg13g2_buf_1
xb_calen cal_en l_calen vdd vss sg13g2_buf_1
xb_seldac sel_dac l_seldac vdd vss sg13g2_buf_1
xb_drst det_rst l_drst vdd vss sg13g2_buf_1
xb_dsel det_sel l_dsel vdd vss sg13g2_buf_1
xb_store cmp_store l_store vdd vss sg13g2_buf_1
xb_latch cmp_latch l_latch vdd vss sg13g2_buf_1

* bias and references
xbias iref cal_en vcm ib_op1 ib_op2 ib_master ib_dac ib_pk1 ib_pk2 ib_cmp vdd vss bias

* master loop
xclock clk ph1 ph1b ph2 ph2b vdd vss clock_gen
xmaster vc ph1 ph1b ph2 ph2b trim0 trim1 trim2 trim3 trim4 vcm ib_master vdd vddh vss master
xc_vc_wire vc vss cparasitic c=200f

* input multiplexer
xshift sel_dac g_dac g_sig vdd vddh vss level_shift
xmux inp inn dacp dacn slave_p slave_n g_sig g_dac vss input_mux
xc_slave_p slave_p vss cparasitic c=50f
xc_slave_n slave_n vss cparasitic c=50f

* slave filter
xcore slave_p slave_n outp outn vc vcm ib_op1 ib_op2 vdd vss lpf_core
xc_outp outp vss cparasitic c=100f
xc_outn outn vss cparasitic c=100f

* calibration tone and reference taps
xdac dacp dacn up0 up1 up2 up3 down0 down1 down2 down3 cal_en vcm ib_dac vdd vss sine_dac
xload dacp dacn tapp tapn vss dac_load
xc_dacp dacp vss cparasitic c=80f
xc_dacn dacn vss cparasitic c=80f

* detectors: output against tap, tap against tap
xdet_out tapp outp det_sel det_rst cal_en max_out min_out ib_pk1 vdd vss peak_detector
xdet_tap tapp tapp det_sel det_rst cal_en max_tap min_tap ib_pk2 vdd vss peak_detector

* decision
xcmp max_out max_tap min_out min_tap cmp_store cmp_latch cal_en cmp_out ib_cmp vdd vss comparator
.ends tuned_lowpass
