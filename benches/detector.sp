Peak detector agreement on one staircase

* supplies and bias
vdd vdd 0 {vdd}
ibdet1 0 ibd1 10u
ibdet2 0 ibd2 10u
ibcmp 0 ibc 10u
ven en_src 0 {vdd}
xben en en_src vdd 0 sg13g2_buf_1

* tap staircase, 211 mVpp about vdd/2, through the tap's source resistance
vstair stair 0 PWL(
+ 0.0n 0.000000 311.5n 0.000000 312.5n 0.382683 624.0n 0.382683 625.0n 0.707107 936.5n 0.707107 937.5n 0.923880 1249.0n 0.923880
+ 1250.0n 1.000000 1561.5n 1.000000 1562.5n 0.923880 1874.0n 0.923880 1875.0n 0.707107 2186.5n 0.707107 2187.5n 0.382683 2499.0n 0.382683
+ 2500.0n 0.000000 2811.5n 0.000000 2812.5n -0.382683 3124.0n -0.382683 3125.0n -0.707107 3436.5n -0.707107 3437.5n -0.923880 3749.0n -0.923880
+ 3750.0n -1.000000 4061.5n -1.000000 4062.5n -0.923880 4374.0n -0.923880 4375.0n -0.707107 4686.5n -0.707107 4687.5n -0.382683 4999.0n -0.382683
+ 5000.0n 0.000000 5311.5n 0.000000 5312.5n 0.382683 5624.0n 0.382683 5625.0n 0.707107 5936.5n 0.707107 5937.5n 0.923880 6249.0n 0.923880
+ 6250.0n 1.000000 6561.5n 1.000000 6562.5n 0.923880 6874.0n 0.923880 6875.0n 0.707107 7186.5n 0.707107 7187.5n 0.382683 7499.0n 0.382683
+ 7500.0n 0.000000 7811.5n 0.000000 7812.5n -0.382683 8124.0n -0.382683 8125.0n -0.707107 8436.5n -0.707107 8437.5n -0.923880 8749.0n -0.923880
+ 8750.0n -1.000000 9061.5n -1.000000 9062.5n -0.923880 9374.0n -0.923880 9375.0n -0.707107 9686.5n -0.707107 9687.5n -0.382683 9999.0n -0.382683
+ 10000.0n 0.000000 10311.5n 0.000000 10312.5n 0.382683 10624.0n 0.382683 10625.0n 0.707107 10936.5n 0.707107 10937.5n 0.923880 11249.0n 0.923880
+ 11250.0n 1.000000 11561.5n 1.000000 11562.5n 0.923880 11874.0n 0.923880 11875.0n 0.707107 12186.5n 0.707107 12187.5n 0.382683 12499.0n 0.382683
+ 12500.0n 0.000000 12811.5n 0.000000 12812.5n -0.382683 13124.0n -0.382683 13125.0n -0.707107 13436.5n -0.707107 13437.5n -0.923880 13749.0n -0.923880
+ 13750.0n -1.000000 14061.5n -1.000000 14062.5n -0.923880 14374.0n -0.923880 14375.0n -0.707107 14686.5n -0.707107 14687.5n -0.382683 14999.0n -0.382683
+ 15000.0n 0.000000 15311.5n 0.000000 15312.5n 0.382683 15624.0n 0.382683 15625.0n 0.707107 15936.5n 0.707107 15937.5n 0.923880 16249.0n 0.923880
+ 16250.0n 1.000000 16561.5n 1.000000 16562.5n 0.923880 16874.0n 0.923880 16875.0n 0.707107 17186.5n 0.707107 17187.5n 0.382683 17499.0n 0.382683
+ 17500.0n 0.000000 17811.5n 0.000000 17812.5n -0.382683 18124.0n -0.382683 18125.0n -0.707107 18436.5n -0.707107 18437.5n -0.923880 18749.0n -0.923880
+ 18750.0n -1.000000 19061.5n -1.000000 19062.5n -0.923880 19374.0n -0.923880 19375.0n -0.707107 19686.5n -0.707107 19687.5n -0.382683 19999.0n -0.382683
+ 20000.0n 0.000000 20311.5n 0.000000 20312.5n 0.382683 20624.0n 0.382683 20625.0n 0.707107 20936.5n 0.707107 20937.5n 0.923880 21249.0n 0.923880
+ 21250.0n 1.000000 21561.5n 1.000000 21562.5n 0.923880 21874.0n 0.923880 21875.0n 0.707107 22186.5n 0.707107 22187.5n 0.382683 22499.0n 0.382683
+ 22500.0n 0.000000 22811.5n 0.000000 22812.5n -0.382683 23124.0n -0.382683 23125.0n -0.707107 23436.5n -0.707107 23437.5n -0.923880 23749.0n -0.923880
+ 23750.0n -1.000000 24061.5n -1.000000 24062.5n -0.923880 24374.0n -0.923880 24375.0n -0.707107 24686.5n -0.707107 24687.5n -0.382683 24999.0n -0.382683)
btap tap_src 0 V = v(vdd)/2 + 0.10538*v(stair)
rtap tap_src tap 1.3k

* reset for two clocks, then 64 clocks of tracking and a two-clock strobe
vrst rst_src 0 PWL(0 {vdd} 624n {vdd} 625n 0)
xbrst rst rst_src vdd 0 sg13g2_buf_1
vlatch latch_src 0 PWL(0 0 20625n 0 20626n {vdd} 21250n {vdd} 21251n 0)
xblatch latch latch_src vdd 0 sg13g2_buf_1

* the output detector reads through its second input, the tap detector through its first
xdet1 tap tap en rst en vmax1 vmin1 ibd1 vdd 0 peak_detector
xdet2 tap tap 0 rst en vmax2 vmin2 ibd2 vdd 0 peak_detector

* next stage, with store asserted because its stored nodes have no DC path while it is low
xcmp vmax1 vmax2 vmin1 vmin2 en latch en decision ibc vdd 0 comparator

.control
set num_threads=1
save v(vmax1) v(vmin1) v(vmax2) v(vmin2)
tran 20n 21.3u
meas tran max1 find v(vmax1) at=20.625u
meas tran min1 find v(vmin1) at=20.625u
meas tran max2 find v(vmax2) at=20.625u
meas tran min2 find v(vmin2) at=20.625u
let detector_error_mv = abs((max1 - min1) - (max2 - min2)) * 1000
let vmax_v = max1
let vmin_v = min1
print detector_error_mv vmax_v vmin_v
.endc
.end
