Slave response at a fixed control voltage through the input mux's signal path

* control voltage, set by the bench that runs this deck
.param vc_level = 2.0

* Slave and mux come first, because ngspice draws each instance's mismatch in netlist order and
* the model's other decks start with them too.
xcore slave_p slave_n outp outn vc vcm ib1 ib2 vdd 0 lpf_core
xmux inp inn vcm vcm slave_p slave_n vddh 0 0 input_mux

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vcm vcm 0 {vdd/2}
vvc vc 0 {vc_level}

* opamp bias, 10 uA each
ib1 vdd ib1 10u
ib2 vdd ib2 10u

* differential source at mid supply into the signal switches
vin_p src_p vcm dc 0 ac 0.5
vin_n src_n vcm dc 0 ac -0.5
rsrc_p src_p inp 100
rsrc_n src_n inn 100
xwire_p slave_p 0 cparasitic c=50f
xwire_n slave_n 0 cparasitic c=50f

* ADC load
cadc_p outp 0 2p
cadc_n outn 0 2p
radc_p outp vcm 100k
radc_n outn vcm 100k

.control
set num_threads=1
save outp outn
ac dec 100 1k 10meg
let response = mag(v(outp) - v(outn))
meas ac response_tone find response at=200k
set wr_singlescale
unset wr_vecnames
wrdata slave_response.txt response
.endc
.end
