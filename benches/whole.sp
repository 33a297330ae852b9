Whole circuit of the tuned low-pass filter with the co-simulated logic
* Each line '*@ name' is a slot that tuned_lowpass.whole fills with the bench's own lines, and
* the bench's title replaces the line above. Every other line reaches ngspice as written.
*@ corner

*@ logic

* supplies ramp up in 1 us each
*@ supplies

* 3.2 MHz clock through 50 Ohm, controls through 1 kOhm
vclk clk_source 0 pulse(0 {vdd} 1.562500e-07 1n 1n 1.552500e-07 3.125000e-07)
rclk clk_source clk 50
*@ reset
rrst rst_source rst_n 1k
*@ select
rsel sel_source trim_sel 1k
*@ trim word

* reference current, 10 uA, into the pin's pad and wire capacitance
* Without the pin's capacitance the slow corner stopped on 'timestep too small' at iref.
iref vdd iref 10u
xwiref iref 0 cparasitic c=1p

* signal input at mid supply through 100 Ohm a side
*@ input
rinp in_p inp 100
rinn in_n inn 100

* ADC load, 2 pF and 100 kOhm a side
vadc adc_cm 0 {vdd/2}
cadc_p outp 0 2p
cadc_n outn 0 2p
radc_p outp adc_cm 100k
radc_n outn adc_cm 100k

xdut inp inn outp outn vdd 0 vddh clk iref rst_n trim_sel
+ trim_ext0 trim_ext1 trim_ext2 trim_ext3 trim_ext4 cal_done trim0 trim1 trim2 trim3 trim4 tuned_lowpass

* short steps through each strobe of the comparator, where the bench asks for them
* At the loose truncation below, a long step could land the latch in either state while its
* input was a few millivolts, which moved its trip about 0.4 mV up at the hold nodes.
*@ short steps

* Looser truncation tolerances, for XSPICE devices too: a master run at trtol 50 and
* reltol 1e-3 settled within 0.8 mV of reltol 1e-4 and trtol 7 in a sixth of the time.
.option reltol=1e-3 trtol=50 xtrtol=50

.control
set num_threads=1
*@ save
*@ tran
set wr_singlescale
*@ wrdata
.endc
.end
