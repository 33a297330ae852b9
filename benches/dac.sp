Sine DAC tone, common mode and headroom

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vvcm vcm 0 {vdd/2}
ibdac 0 ibd 10u
ven en_src 0 {vdd}
xben en en_src vdd 0 sg13g2_buf_1

* sequencer steps: cells 0..k-1 on, k = 0 1 2 3 4 3 2 1, positive for the first 8 steps
von0 on0_src 0 PWL(
+ 0 0 312.5n 0 313.5n {vdd} 625.0n {vdd} 626.0n {vdd} 937.5n {vdd} 938.5n {vdd} 1250.0n {vdd}
+ 1251.0n {vdd} 1562.5n {vdd} 1563.5n {vdd} 1875.0n {vdd} 1876.0n {vdd} 2187.5n {vdd} 2188.5n {vdd} 2500.0n {vdd}
+ 2501.0n 0 2812.5n 0 2813.5n {vdd} 3125.0n {vdd} 3126.0n {vdd} 3437.5n {vdd} 3438.5n {vdd} 3750.0n {vdd}
+ 3751.0n {vdd} 4062.5n {vdd} 4063.5n {vdd} 4375.0n {vdd} 4376.0n {vdd} 4687.5n {vdd} 4688.5n {vdd} 5000.0n {vdd}
+ 5001.0n 0 5312.5n 0 5313.5n {vdd} 5625.0n {vdd} 5626.0n {vdd} 5937.5n {vdd} 5938.5n {vdd} 6250.0n {vdd}
+ 6251.0n {vdd} 6562.5n {vdd} 6563.5n {vdd} 6875.0n {vdd} 6876.0n {vdd} 7187.5n {vdd} 7188.5n {vdd} 7500.0n {vdd}
+ 7501.0n 0 7812.5n 0 7813.5n {vdd} 8125.0n {vdd} 8126.0n {vdd} 8437.5n {vdd} 8438.5n {vdd} 8750.0n {vdd}
+ 8751.0n {vdd} 9062.5n {vdd} 9063.5n {vdd} 9375.0n {vdd} 9376.0n {vdd} 9687.5n {vdd} 9688.5n {vdd} 10000.0n {vdd}
+ 10001.0n 0 10312.5n 0 10313.5n {vdd} 10625.0n {vdd} 10626.0n {vdd} 10937.5n {vdd} 10938.5n {vdd} 11250.0n {vdd}
+ 11251.0n {vdd} 11562.5n {vdd} 11563.5n {vdd} 11875.0n {vdd} 11876.0n {vdd} 12187.5n {vdd} 12188.5n {vdd} 12500.0n {vdd}
+ 12501.0n 0 12812.5n 0 12813.5n {vdd} 13125.0n {vdd} 13126.0n {vdd} 13437.5n {vdd} 13438.5n {vdd} 13750.0n {vdd}
+ 13751.0n {vdd} 14062.5n {vdd} 14063.5n {vdd} 14375.0n {vdd} 14376.0n {vdd} 14687.5n {vdd} 14688.5n {vdd} 15000.0n {vdd}
+ 15001.0n 0 15312.5n 0 15313.5n {vdd} 15625.0n {vdd} 15626.0n {vdd} 15937.5n {vdd} 15938.5n {vdd} 16250.0n {vdd}
+ 16251.0n {vdd} 16562.5n {vdd} 16563.5n {vdd} 16875.0n {vdd} 16876.0n {vdd} 17187.5n {vdd} 17188.5n {vdd} 17500.0n {vdd}
+ 17501.0n 0 17812.5n 0 17813.5n {vdd} 18125.0n {vdd} 18126.0n {vdd} 18437.5n {vdd} 18438.5n {vdd} 18750.0n {vdd}
+ 18751.0n {vdd} 19062.5n {vdd} 19063.5n {vdd} 19375.0n {vdd} 19376.0n {vdd} 19687.5n {vdd} 19688.5n {vdd} 20000.0n {vdd}
+ 20001.0n 0 20312.5n 0 20313.5n {vdd} 20625.0n {vdd} 20626.0n {vdd} 20937.5n {vdd} 20938.5n {vdd} 21250.0n {vdd}
+ 21251.0n {vdd} 21562.5n {vdd} 21563.5n {vdd} 21875.0n {vdd} 21876.0n {vdd} 22187.5n {vdd} 22188.5n {vdd} 22500.0n {vdd}
+ 22501.0n 0 22812.5n 0 22813.5n {vdd} 23125.0n {vdd} 23126.0n {vdd} 23437.5n {vdd} 23438.5n {vdd} 23750.0n {vdd}
+ 23751.0n {vdd} 24062.5n {vdd} 24063.5n {vdd} 24375.0n {vdd} 24376.0n {vdd} 24687.5n {vdd} 24688.5n {vdd} 25000.0n {vdd}
+ 25001.0n 0 25312.5n 0 25313.5n {vdd} 25625.0n {vdd} 25626.0n {vdd} 25937.5n {vdd} 25938.5n {vdd} 26250.0n {vdd}
+ 26251.0n {vdd} 26562.5n {vdd} 26563.5n {vdd} 26875.0n {vdd} 26876.0n {vdd} 27187.5n {vdd} 27188.5n {vdd} 27500.0n {vdd}
+ 27501.0n 0 27812.5n 0 27813.5n {vdd} 28125.0n {vdd} 28126.0n {vdd} 28437.5n {vdd} 28438.5n {vdd} 28750.0n {vdd}
+ 28751.0n {vdd} 29062.5n {vdd} 29063.5n {vdd} 29375.0n {vdd} 29376.0n {vdd} 29687.5n {vdd} 29688.5n {vdd})
xbon0 on0 on0_src vdd 0 sg13g2_buf_1
von1 on1_src 0 PWL(
+ 0 0 312.5n 0 313.5n 0 625.0n 0 626.0n {vdd} 937.5n {vdd} 938.5n {vdd} 1250.0n {vdd}
+ 1251.0n {vdd} 1562.5n {vdd} 1563.5n {vdd} 1875.0n {vdd} 1876.0n {vdd} 2187.5n {vdd} 2188.5n 0 2500.0n 0
+ 2501.0n 0 2812.5n 0 2813.5n 0 3125.0n 0 3126.0n {vdd} 3437.5n {vdd} 3438.5n {vdd} 3750.0n {vdd}
+ 3751.0n {vdd} 4062.5n {vdd} 4063.5n {vdd} 4375.0n {vdd} 4376.0n {vdd} 4687.5n {vdd} 4688.5n 0 5000.0n 0
+ 5001.0n 0 5312.5n 0 5313.5n 0 5625.0n 0 5626.0n {vdd} 5937.5n {vdd} 5938.5n {vdd} 6250.0n {vdd}
+ 6251.0n {vdd} 6562.5n {vdd} 6563.5n {vdd} 6875.0n {vdd} 6876.0n {vdd} 7187.5n {vdd} 7188.5n 0 7500.0n 0
+ 7501.0n 0 7812.5n 0 7813.5n 0 8125.0n 0 8126.0n {vdd} 8437.5n {vdd} 8438.5n {vdd} 8750.0n {vdd}
+ 8751.0n {vdd} 9062.5n {vdd} 9063.5n {vdd} 9375.0n {vdd} 9376.0n {vdd} 9687.5n {vdd} 9688.5n 0 10000.0n 0
+ 10001.0n 0 10312.5n 0 10313.5n 0 10625.0n 0 10626.0n {vdd} 10937.5n {vdd} 10938.5n {vdd} 11250.0n {vdd}
+ 11251.0n {vdd} 11562.5n {vdd} 11563.5n {vdd} 11875.0n {vdd} 11876.0n {vdd} 12187.5n {vdd} 12188.5n 0 12500.0n 0
+ 12501.0n 0 12812.5n 0 12813.5n 0 13125.0n 0 13126.0n {vdd} 13437.5n {vdd} 13438.5n {vdd} 13750.0n {vdd}
+ 13751.0n {vdd} 14062.5n {vdd} 14063.5n {vdd} 14375.0n {vdd} 14376.0n {vdd} 14687.5n {vdd} 14688.5n 0 15000.0n 0
+ 15001.0n 0 15312.5n 0 15313.5n 0 15625.0n 0 15626.0n {vdd} 15937.5n {vdd} 15938.5n {vdd} 16250.0n {vdd}
+ 16251.0n {vdd} 16562.5n {vdd} 16563.5n {vdd} 16875.0n {vdd} 16876.0n {vdd} 17187.5n {vdd} 17188.5n 0 17500.0n 0
+ 17501.0n 0 17812.5n 0 17813.5n 0 18125.0n 0 18126.0n {vdd} 18437.5n {vdd} 18438.5n {vdd} 18750.0n {vdd}
+ 18751.0n {vdd} 19062.5n {vdd} 19063.5n {vdd} 19375.0n {vdd} 19376.0n {vdd} 19687.5n {vdd} 19688.5n 0 20000.0n 0
+ 20001.0n 0 20312.5n 0 20313.5n 0 20625.0n 0 20626.0n {vdd} 20937.5n {vdd} 20938.5n {vdd} 21250.0n {vdd}
+ 21251.0n {vdd} 21562.5n {vdd} 21563.5n {vdd} 21875.0n {vdd} 21876.0n {vdd} 22187.5n {vdd} 22188.5n 0 22500.0n 0
+ 22501.0n 0 22812.5n 0 22813.5n 0 23125.0n 0 23126.0n {vdd} 23437.5n {vdd} 23438.5n {vdd} 23750.0n {vdd}
+ 23751.0n {vdd} 24062.5n {vdd} 24063.5n {vdd} 24375.0n {vdd} 24376.0n {vdd} 24687.5n {vdd} 24688.5n 0 25000.0n 0
+ 25001.0n 0 25312.5n 0 25313.5n 0 25625.0n 0 25626.0n {vdd} 25937.5n {vdd} 25938.5n {vdd} 26250.0n {vdd}
+ 26251.0n {vdd} 26562.5n {vdd} 26563.5n {vdd} 26875.0n {vdd} 26876.0n {vdd} 27187.5n {vdd} 27188.5n 0 27500.0n 0
+ 27501.0n 0 27812.5n 0 27813.5n 0 28125.0n 0 28126.0n {vdd} 28437.5n {vdd} 28438.5n {vdd} 28750.0n {vdd}
+ 28751.0n {vdd} 29062.5n {vdd} 29063.5n {vdd} 29375.0n {vdd} 29376.0n {vdd} 29687.5n {vdd} 29688.5n 0)
xbon1 on1 on1_src vdd 0 sg13g2_buf_1
von2 on2_src 0 PWL(
+ 0 0 312.5n 0 313.5n 0 625.0n 0 626.0n 0 937.5n 0 938.5n {vdd} 1250.0n {vdd}
+ 1251.0n {vdd} 1562.5n {vdd} 1563.5n {vdd} 1875.0n {vdd} 1876.0n 0 2187.5n 0 2188.5n 0 2500.0n 0
+ 2501.0n 0 2812.5n 0 2813.5n 0 3125.0n 0 3126.0n 0 3437.5n 0 3438.5n {vdd} 3750.0n {vdd}
+ 3751.0n {vdd} 4062.5n {vdd} 4063.5n {vdd} 4375.0n {vdd} 4376.0n 0 4687.5n 0 4688.5n 0 5000.0n 0
+ 5001.0n 0 5312.5n 0 5313.5n 0 5625.0n 0 5626.0n 0 5937.5n 0 5938.5n {vdd} 6250.0n {vdd}
+ 6251.0n {vdd} 6562.5n {vdd} 6563.5n {vdd} 6875.0n {vdd} 6876.0n 0 7187.5n 0 7188.5n 0 7500.0n 0
+ 7501.0n 0 7812.5n 0 7813.5n 0 8125.0n 0 8126.0n 0 8437.5n 0 8438.5n {vdd} 8750.0n {vdd}
+ 8751.0n {vdd} 9062.5n {vdd} 9063.5n {vdd} 9375.0n {vdd} 9376.0n 0 9687.5n 0 9688.5n 0 10000.0n 0
+ 10001.0n 0 10312.5n 0 10313.5n 0 10625.0n 0 10626.0n 0 10937.5n 0 10938.5n {vdd} 11250.0n {vdd}
+ 11251.0n {vdd} 11562.5n {vdd} 11563.5n {vdd} 11875.0n {vdd} 11876.0n 0 12187.5n 0 12188.5n 0 12500.0n 0
+ 12501.0n 0 12812.5n 0 12813.5n 0 13125.0n 0 13126.0n 0 13437.5n 0 13438.5n {vdd} 13750.0n {vdd}
+ 13751.0n {vdd} 14062.5n {vdd} 14063.5n {vdd} 14375.0n {vdd} 14376.0n 0 14687.5n 0 14688.5n 0 15000.0n 0
+ 15001.0n 0 15312.5n 0 15313.5n 0 15625.0n 0 15626.0n 0 15937.5n 0 15938.5n {vdd} 16250.0n {vdd}
+ 16251.0n {vdd} 16562.5n {vdd} 16563.5n {vdd} 16875.0n {vdd} 16876.0n 0 17187.5n 0 17188.5n 0 17500.0n 0
+ 17501.0n 0 17812.5n 0 17813.5n 0 18125.0n 0 18126.0n 0 18437.5n 0 18438.5n {vdd} 18750.0n {vdd}
+ 18751.0n {vdd} 19062.5n {vdd} 19063.5n {vdd} 19375.0n {vdd} 19376.0n 0 19687.5n 0 19688.5n 0 20000.0n 0
+ 20001.0n 0 20312.5n 0 20313.5n 0 20625.0n 0 20626.0n 0 20937.5n 0 20938.5n {vdd} 21250.0n {vdd}
+ 21251.0n {vdd} 21562.5n {vdd} 21563.5n {vdd} 21875.0n {vdd} 21876.0n 0 22187.5n 0 22188.5n 0 22500.0n 0
+ 22501.0n 0 22812.5n 0 22813.5n 0 23125.0n 0 23126.0n 0 23437.5n 0 23438.5n {vdd} 23750.0n {vdd}
+ 23751.0n {vdd} 24062.5n {vdd} 24063.5n {vdd} 24375.0n {vdd} 24376.0n 0 24687.5n 0 24688.5n 0 25000.0n 0
+ 25001.0n 0 25312.5n 0 25313.5n 0 25625.0n 0 25626.0n 0 25937.5n 0 25938.5n {vdd} 26250.0n {vdd}
+ 26251.0n {vdd} 26562.5n {vdd} 26563.5n {vdd} 26875.0n {vdd} 26876.0n 0 27187.5n 0 27188.5n 0 27500.0n 0
+ 27501.0n 0 27812.5n 0 27813.5n 0 28125.0n 0 28126.0n 0 28437.5n 0 28438.5n {vdd} 28750.0n {vdd}
+ 28751.0n {vdd} 29062.5n {vdd} 29063.5n {vdd} 29375.0n {vdd} 29376.0n 0 29687.5n 0 29688.5n 0)
xbon2 on2 on2_src vdd 0 sg13g2_buf_1
von3 on3_src 0 PWL(
+ 0 0 312.5n 0 313.5n 0 625.0n 0 626.0n 0 937.5n 0 938.5n 0 1250.0n 0
+ 1251.0n {vdd} 1562.5n {vdd} 1563.5n 0 1875.0n 0 1876.0n 0 2187.5n 0 2188.5n 0 2500.0n 0
+ 2501.0n 0 2812.5n 0 2813.5n 0 3125.0n 0 3126.0n 0 3437.5n 0 3438.5n 0 3750.0n 0
+ 3751.0n {vdd} 4062.5n {vdd} 4063.5n 0 4375.0n 0 4376.0n 0 4687.5n 0 4688.5n 0 5000.0n 0
+ 5001.0n 0 5312.5n 0 5313.5n 0 5625.0n 0 5626.0n 0 5937.5n 0 5938.5n 0 6250.0n 0
+ 6251.0n {vdd} 6562.5n {vdd} 6563.5n 0 6875.0n 0 6876.0n 0 7187.5n 0 7188.5n 0 7500.0n 0
+ 7501.0n 0 7812.5n 0 7813.5n 0 8125.0n 0 8126.0n 0 8437.5n 0 8438.5n 0 8750.0n 0
+ 8751.0n {vdd} 9062.5n {vdd} 9063.5n 0 9375.0n 0 9376.0n 0 9687.5n 0 9688.5n 0 10000.0n 0
+ 10001.0n 0 10312.5n 0 10313.5n 0 10625.0n 0 10626.0n 0 10937.5n 0 10938.5n 0 11250.0n 0
+ 11251.0n {vdd} 11562.5n {vdd} 11563.5n 0 11875.0n 0 11876.0n 0 12187.5n 0 12188.5n 0 12500.0n 0
+ 12501.0n 0 12812.5n 0 12813.5n 0 13125.0n 0 13126.0n 0 13437.5n 0 13438.5n 0 13750.0n 0
+ 13751.0n {vdd} 14062.5n {vdd} 14063.5n 0 14375.0n 0 14376.0n 0 14687.5n 0 14688.5n 0 15000.0n 0
+ 15001.0n 0 15312.5n 0 15313.5n 0 15625.0n 0 15626.0n 0 15937.5n 0 15938.5n 0 16250.0n 0
+ 16251.0n {vdd} 16562.5n {vdd} 16563.5n 0 16875.0n 0 16876.0n 0 17187.5n 0 17188.5n 0 17500.0n 0
+ 17501.0n 0 17812.5n 0 17813.5n 0 18125.0n 0 18126.0n 0 18437.5n 0 18438.5n 0 18750.0n 0
+ 18751.0n {vdd} 19062.5n {vdd} 19063.5n 0 19375.0n 0 19376.0n 0 19687.5n 0 19688.5n 0 20000.0n 0
+ 20001.0n 0 20312.5n 0 20313.5n 0 20625.0n 0 20626.0n 0 20937.5n 0 20938.5n 0 21250.0n 0
+ 21251.0n {vdd} 21562.5n {vdd} 21563.5n 0 21875.0n 0 21876.0n 0 22187.5n 0 22188.5n 0 22500.0n 0
+ 22501.0n 0 22812.5n 0 22813.5n 0 23125.0n 0 23126.0n 0 23437.5n 0 23438.5n 0 23750.0n 0
+ 23751.0n {vdd} 24062.5n {vdd} 24063.5n 0 24375.0n 0 24376.0n 0 24687.5n 0 24688.5n 0 25000.0n 0
+ 25001.0n 0 25312.5n 0 25313.5n 0 25625.0n 0 25626.0n 0 25937.5n 0 25938.5n 0 26250.0n 0
+ 26251.0n {vdd} 26562.5n {vdd} 26563.5n 0 26875.0n 0 26876.0n 0 27187.5n 0 27188.5n 0 27500.0n 0
+ 27501.0n 0 27812.5n 0 27813.5n 0 28125.0n 0 28126.0n 0 28437.5n 0 28438.5n 0 28750.0n 0
+ 28751.0n {vdd} 29062.5n {vdd} 29063.5n 0 29375.0n 0 29376.0n 0 29687.5n 0 29688.5n 0)
xbon3 on3 on3_src vdd 0 sg13g2_buf_1
vpos pos_src 0 PWL(
+ 0 {vdd} 312.5n {vdd} 313.5n {vdd} 625.0n {vdd} 626.0n {vdd} 937.5n {vdd} 938.5n {vdd} 1250.0n {vdd}
+ 1251.0n {vdd} 1562.5n {vdd} 1563.5n {vdd} 1875.0n {vdd} 1876.0n {vdd} 2187.5n {vdd} 2188.5n {vdd} 2500.0n {vdd}
+ 2501.0n 0 2812.5n 0 2813.5n 0 3125.0n 0 3126.0n 0 3437.5n 0 3438.5n 0 3750.0n 0
+ 3751.0n 0 4062.5n 0 4063.5n 0 4375.0n 0 4376.0n 0 4687.5n 0 4688.5n 0 5000.0n 0
+ 5001.0n {vdd} 5312.5n {vdd} 5313.5n {vdd} 5625.0n {vdd} 5626.0n {vdd} 5937.5n {vdd} 5938.5n {vdd} 6250.0n {vdd}
+ 6251.0n {vdd} 6562.5n {vdd} 6563.5n {vdd} 6875.0n {vdd} 6876.0n {vdd} 7187.5n {vdd} 7188.5n {vdd} 7500.0n {vdd}
+ 7501.0n 0 7812.5n 0 7813.5n 0 8125.0n 0 8126.0n 0 8437.5n 0 8438.5n 0 8750.0n 0
+ 8751.0n 0 9062.5n 0 9063.5n 0 9375.0n 0 9376.0n 0 9687.5n 0 9688.5n 0 10000.0n 0
+ 10001.0n {vdd} 10312.5n {vdd} 10313.5n {vdd} 10625.0n {vdd} 10626.0n {vdd} 10937.5n {vdd} 10938.5n {vdd} 11250.0n {vdd}
+ 11251.0n {vdd} 11562.5n {vdd} 11563.5n {vdd} 11875.0n {vdd} 11876.0n {vdd} 12187.5n {vdd} 12188.5n {vdd} 12500.0n {vdd}
+ 12501.0n 0 12812.5n 0 12813.5n 0 13125.0n 0 13126.0n 0 13437.5n 0 13438.5n 0 13750.0n 0
+ 13751.0n 0 14062.5n 0 14063.5n 0 14375.0n 0 14376.0n 0 14687.5n 0 14688.5n 0 15000.0n 0
+ 15001.0n {vdd} 15312.5n {vdd} 15313.5n {vdd} 15625.0n {vdd} 15626.0n {vdd} 15937.5n {vdd} 15938.5n {vdd} 16250.0n {vdd}
+ 16251.0n {vdd} 16562.5n {vdd} 16563.5n {vdd} 16875.0n {vdd} 16876.0n {vdd} 17187.5n {vdd} 17188.5n {vdd} 17500.0n {vdd}
+ 17501.0n 0 17812.5n 0 17813.5n 0 18125.0n 0 18126.0n 0 18437.5n 0 18438.5n 0 18750.0n 0
+ 18751.0n 0 19062.5n 0 19063.5n 0 19375.0n 0 19376.0n 0 19687.5n 0 19688.5n 0 20000.0n 0
+ 20001.0n {vdd} 20312.5n {vdd} 20313.5n {vdd} 20625.0n {vdd} 20626.0n {vdd} 20937.5n {vdd} 20938.5n {vdd} 21250.0n {vdd}
+ 21251.0n {vdd} 21562.5n {vdd} 21563.5n {vdd} 21875.0n {vdd} 21876.0n {vdd} 22187.5n {vdd} 22188.5n {vdd} 22500.0n {vdd}
+ 22501.0n 0 22812.5n 0 22813.5n 0 23125.0n 0 23126.0n 0 23437.5n 0 23438.5n 0 23750.0n 0
+ 23751.0n 0 24062.5n 0 24063.5n 0 24375.0n 0 24376.0n 0 24687.5n 0 24688.5n 0 25000.0n 0
+ 25001.0n {vdd} 25312.5n {vdd} 25313.5n {vdd} 25625.0n {vdd} 25626.0n {vdd} 25937.5n {vdd} 25938.5n {vdd} 26250.0n {vdd}
+ 26251.0n {vdd} 26562.5n {vdd} 26563.5n {vdd} 26875.0n {vdd} 26876.0n {vdd} 27187.5n {vdd} 27188.5n {vdd} 27500.0n {vdd}
+ 27501.0n 0 27812.5n 0 27813.5n 0 28125.0n 0 28126.0n 0 28437.5n 0 28438.5n 0 28750.0n 0
+ 28751.0n 0 29062.5n 0 29063.5n 0 29375.0n 0 29376.0n 0 29687.5n 0 29688.5n 0)
xbpos pos pos_src vdd 0 sg13g2_buf_1

* up and down controls, as the sequencer registers them
xbposb posb pos vdd 0 sg13g2_inv_1
xup0 up0 on0 pos vdd 0 sg13g2_and2_1
xdown0 down0 on0 posb vdd 0 sg13g2_and2_1
xup1 up1 on1 pos vdd 0 sg13g2_and2_1
xdown1 down1 on1 posb vdd 0 sg13g2_and2_1
xup2 up2 on2 pos vdd 0 sg13g2_and2_1
xdown2 down2 on2 posb vdd 0 sg13g2_and2_1
xup3 up3 on3 pos vdd 0 sg13g2_and2_1
xdown3 down3 on3 posb vdd 0 sg13g2_and2_1

* DAC, its load string and the mux in calibration position
xdac dacp dacn up0 up1 up2 up3 down0 down1 down2 down3 en vcm ibd vdd 0 sine_dac
xload dacp dacn tapp tapn 0 dac_load
xmux inp inn dacp dacn slavep slaven 0 vddh 0 input_mux
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}

* slave inputs: 66.3 kOhm branches into virtual grounds at vcm
rslavep slavep vcm 66.3k
rslaven slaven vcm 66.3k
cslavep slavep 0 0.5p
cslaven slaven 0 0.5p

* detectors on the taps as their load
cdetp tapp 0 0.1p
cdetn tapn 0 0.1p

* fundamental of the differential tone
bcos tone_cos 0 V = v(dacp,dacn)*cos(2*pi*200e3*time)
bsin tone_sin 0 V = v(dacp,dacn)*sin(2*pi*200e3*time)
bcm cm 0 V = (v(dacp)+v(dacn))/2 - v(vcm)

.control
set num_threads=1
save v(dacp) v(dacn) v(cm) v(tone_cos) v(tone_sin)
+ @n.xdac.xmps0.nsg13_lv_pmos[vds] @n.xdac.xmps0.nsg13_lv_pmos[vdss]
+ @n.xdac.xmpc0.nsg13_lv_pmos[vds] @n.xdac.xmpc0.nsg13_lv_pmos[vdss]
+ @n.xdac.xmns0.nsg13_lv_nmos[vds] @n.xdac.xmns0.nsg13_lv_nmos[vdss]
+ @n.xdac.xmnc0.nsg13_lv_nmos[vds] @n.xdac.xmnc0.nsg13_lv_nmos[vdss]
+ @n.xdac.xmps1.nsg13_lv_pmos[vds] @n.xdac.xmps1.nsg13_lv_pmos[vdss]
+ @n.xdac.xmpc1.nsg13_lv_pmos[vds] @n.xdac.xmpc1.nsg13_lv_pmos[vdss]
+ @n.xdac.xmns1.nsg13_lv_nmos[vds] @n.xdac.xmns1.nsg13_lv_nmos[vdss]
+ @n.xdac.xmnc1.nsg13_lv_nmos[vds] @n.xdac.xmnc1.nsg13_lv_nmos[vdss]
+ @n.xdac.xmps2.nsg13_lv_pmos[vds] @n.xdac.xmps2.nsg13_lv_pmos[vdss]
+ @n.xdac.xmpc2.nsg13_lv_pmos[vds] @n.xdac.xmpc2.nsg13_lv_pmos[vdss]
+ @n.xdac.xmns2.nsg13_lv_nmos[vds] @n.xdac.xmns2.nsg13_lv_nmos[vdss]
+ @n.xdac.xmnc2.nsg13_lv_nmos[vds] @n.xdac.xmnc2.nsg13_lv_nmos[vdss]
+ @n.xdac.xmps3.nsg13_lv_pmos[vds] @n.xdac.xmps3.nsg13_lv_pmos[vdss]
+ @n.xdac.xmpc3.nsg13_lv_pmos[vds] @n.xdac.xmpc3.nsg13_lv_pmos[vdss]
+ @n.xdac.xmns3.nsg13_lv_nmos[vds] @n.xdac.xmns3.nsg13_lv_nmos[vdss]
+ @n.xdac.xmnc3.nsg13_lv_nmos[vds] @n.xdac.xmnc3.nsg13_lv_nmos[vdss]
+ @n.xdac.xmtsp.nsg13_lv_nmos[vds] @n.xdac.xmtsp.nsg13_lv_nmos[vdss]
+ @n.xdac.xmtcp.nsg13_lv_nmos[vds] @n.xdac.xmtcp.nsg13_lv_nmos[vdss]
+ @n.xdac.xmtsn.nsg13_lv_nmos[vds] @n.xdac.xmtsn.nsg13_lv_nmos[vdss]
+ @n.xdac.xmtcn.nsg13_lv_nmos[vds] @n.xdac.xmtcn.nsg13_lv_nmos[vdss]
tran 20n 30000.0n

* common mode and fundamental over the last period
meas tran cm_average avg v(cm) from=25000.0n to=30000.0n
meas tran cos_part integ v(tone_cos) from=25000.0n to=30000.0n
meas tran sin_part integ v(tone_sin) from=25000.0n to=30000.0n
let dac_cm_error_mv = abs(cm_average) * 1000
let dac_fund_vpp = 2 * 2 / 5u * sqrt(cos_part^2 + sin_part^2)

* Vds beyond Vdsat of every saturated device at the crest and the trough
let margin_mps0 = @n.xdac.xmps0.nsg13_lv_pmos[vds] - @n.xdac.xmps0.nsg13_lv_pmos[vdss]
meas tran mps0_crest find margin_mps0 at=26406.2n
meas tran mps0_trough find margin_mps0 at=28906.2n
let margin_mpc0 = @n.xdac.xmpc0.nsg13_lv_pmos[vds] - @n.xdac.xmpc0.nsg13_lv_pmos[vdss]
meas tran mpc0_crest find margin_mpc0 at=26406.2n
meas tran mpc0_trough find margin_mpc0 at=28906.2n
let margin_mns0 = @n.xdac.xmns0.nsg13_lv_nmos[vds] - @n.xdac.xmns0.nsg13_lv_nmos[vdss]
meas tran mns0_crest find margin_mns0 at=26406.2n
meas tran mns0_trough find margin_mns0 at=28906.2n
let margin_mnc0 = @n.xdac.xmnc0.nsg13_lv_nmos[vds] - @n.xdac.xmnc0.nsg13_lv_nmos[vdss]
meas tran mnc0_crest find margin_mnc0 at=26406.2n
meas tran mnc0_trough find margin_mnc0 at=28906.2n
let margin_mps1 = @n.xdac.xmps1.nsg13_lv_pmos[vds] - @n.xdac.xmps1.nsg13_lv_pmos[vdss]
meas tran mps1_crest find margin_mps1 at=26406.2n
meas tran mps1_trough find margin_mps1 at=28906.2n
let margin_mpc1 = @n.xdac.xmpc1.nsg13_lv_pmos[vds] - @n.xdac.xmpc1.nsg13_lv_pmos[vdss]
meas tran mpc1_crest find margin_mpc1 at=26406.2n
meas tran mpc1_trough find margin_mpc1 at=28906.2n
let margin_mns1 = @n.xdac.xmns1.nsg13_lv_nmos[vds] - @n.xdac.xmns1.nsg13_lv_nmos[vdss]
meas tran mns1_crest find margin_mns1 at=26406.2n
meas tran mns1_trough find margin_mns1 at=28906.2n
let margin_mnc1 = @n.xdac.xmnc1.nsg13_lv_nmos[vds] - @n.xdac.xmnc1.nsg13_lv_nmos[vdss]
meas tran mnc1_crest find margin_mnc1 at=26406.2n
meas tran mnc1_trough find margin_mnc1 at=28906.2n
let margin_mps2 = @n.xdac.xmps2.nsg13_lv_pmos[vds] - @n.xdac.xmps2.nsg13_lv_pmos[vdss]
meas tran mps2_crest find margin_mps2 at=26406.2n
meas tran mps2_trough find margin_mps2 at=28906.2n
let margin_mpc2 = @n.xdac.xmpc2.nsg13_lv_pmos[vds] - @n.xdac.xmpc2.nsg13_lv_pmos[vdss]
meas tran mpc2_crest find margin_mpc2 at=26406.2n
meas tran mpc2_trough find margin_mpc2 at=28906.2n
let margin_mns2 = @n.xdac.xmns2.nsg13_lv_nmos[vds] - @n.xdac.xmns2.nsg13_lv_nmos[vdss]
meas tran mns2_crest find margin_mns2 at=26406.2n
meas tran mns2_trough find margin_mns2 at=28906.2n
let margin_mnc2 = @n.xdac.xmnc2.nsg13_lv_nmos[vds] - @n.xdac.xmnc2.nsg13_lv_nmos[vdss]
meas tran mnc2_crest find margin_mnc2 at=26406.2n
meas tran mnc2_trough find margin_mnc2 at=28906.2n
let margin_mps3 = @n.xdac.xmps3.nsg13_lv_pmos[vds] - @n.xdac.xmps3.nsg13_lv_pmos[vdss]
meas tran mps3_crest find margin_mps3 at=26406.2n
meas tran mps3_trough find margin_mps3 at=28906.2n
let margin_mpc3 = @n.xdac.xmpc3.nsg13_lv_pmos[vds] - @n.xdac.xmpc3.nsg13_lv_pmos[vdss]
meas tran mpc3_crest find margin_mpc3 at=26406.2n
meas tran mpc3_trough find margin_mpc3 at=28906.2n
let margin_mns3 = @n.xdac.xmns3.nsg13_lv_nmos[vds] - @n.xdac.xmns3.nsg13_lv_nmos[vdss]
meas tran mns3_crest find margin_mns3 at=26406.2n
meas tran mns3_trough find margin_mns3 at=28906.2n
let margin_mnc3 = @n.xdac.xmnc3.nsg13_lv_nmos[vds] - @n.xdac.xmnc3.nsg13_lv_nmos[vdss]
meas tran mnc3_crest find margin_mnc3 at=26406.2n
meas tran mnc3_trough find margin_mnc3 at=28906.2n
let margin_mtsp = @n.xdac.xmtsp.nsg13_lv_nmos[vds] - @n.xdac.xmtsp.nsg13_lv_nmos[vdss]
meas tran mtsp_crest find margin_mtsp at=26406.2n
meas tran mtsp_trough find margin_mtsp at=28906.2n
let margin_mtcp = @n.xdac.xmtcp.nsg13_lv_nmos[vds] - @n.xdac.xmtcp.nsg13_lv_nmos[vdss]
meas tran mtcp_crest find margin_mtcp at=26406.2n
meas tran mtcp_trough find margin_mtcp at=28906.2n
let margin_mtsn = @n.xdac.xmtsn.nsg13_lv_nmos[vds] - @n.xdac.xmtsn.nsg13_lv_nmos[vdss]
meas tran mtsn_crest find margin_mtsn at=26406.2n
meas tran mtsn_trough find margin_mtsn at=28906.2n
let margin_mtcn = @n.xdac.xmtcn.nsg13_lv_nmos[vds] - @n.xdac.xmtcn.nsg13_lv_nmos[vdss]
meas tran mtcn_crest find margin_mtcn at=26406.2n
meas tran mtcn_trough find margin_mtcn at=28906.2n
let least = mps0_crest
if mps0_trough < least
  let least = mps0_trough
end
if mpc0_crest < least
  let least = mpc0_crest
end
if mpc0_trough < least
  let least = mpc0_trough
end
if mns0_crest < least
  let least = mns0_crest
end
if mns0_trough < least
  let least = mns0_trough
end
if mnc0_crest < least
  let least = mnc0_crest
end
if mnc0_trough < least
  let least = mnc0_trough
end
if mps1_crest < least
  let least = mps1_crest
end
if mps1_trough < least
  let least = mps1_trough
end
if mpc1_crest < least
  let least = mpc1_crest
end
if mpc1_trough < least
  let least = mpc1_trough
end
if mns1_crest < least
  let least = mns1_crest
end
if mns1_trough < least
  let least = mns1_trough
end
if mnc1_crest < least
  let least = mnc1_crest
end
if mnc1_trough < least
  let least = mnc1_trough
end
if mps2_crest < least
  let least = mps2_crest
end
if mps2_trough < least
  let least = mps2_trough
end
if mpc2_crest < least
  let least = mpc2_crest
end
if mpc2_trough < least
  let least = mpc2_trough
end
if mns2_crest < least
  let least = mns2_crest
end
if mns2_trough < least
  let least = mns2_trough
end
if mnc2_crest < least
  let least = mnc2_crest
end
if mnc2_trough < least
  let least = mnc2_trough
end
if mps3_crest < least
  let least = mps3_crest
end
if mps3_trough < least
  let least = mps3_trough
end
if mpc3_crest < least
  let least = mpc3_crest
end
if mpc3_trough < least
  let least = mpc3_trough
end
if mns3_crest < least
  let least = mns3_crest
end
if mns3_trough < least
  let least = mns3_trough
end
if mnc3_crest < least
  let least = mnc3_crest
end
if mnc3_trough < least
  let least = mnc3_trough
end
if mtsp_crest < least
  let least = mtsp_crest
end
if mtsp_trough < least
  let least = mtsp_trough
end
if mtcp_crest < least
  let least = mtcp_crest
end
if mtcp_trough < least
  let least = mtcp_trough
end
if mtsn_crest < least
  let least = mtsn_crest
end
if mtsn_trough < least
  let least = mtsn_trough
end
if mtcn_crest < least
  let least = mtcn_crest
end
if mtcn_trough < least
  let least = mtcn_trough
end
let dac_headroom_mv = least * 1000
print dac_cm_error_mv dac_headroom_mv dac_fund_vpp
.endc
.end
