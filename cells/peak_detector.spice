* Peak detector for the calibration tone
.subckt peak_detector in_a in_b sel rst en vmax vmin ib vdd vss

* control inverters
* kit cells, minimum size: they only drive switch gates
xinvsel selb sel vdd vss sg13g2_inv_1
xinvrst rstb rst vdd vss sg13g2_inv_1
xinven enb en vdd vss sg13g2_inv_1

* input select
* identical transmission gates on both paths; the load behind them is a few fF of gate
xmna in_a selb vin vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpa in_a sel vin vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb in_b sel vin vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb in_b selb vin vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcvin vin vss cparasitic c=10f

* followers
* 4u/1u keeps the gate load near 10 fF and Vth mismatch near 2 mV
xmfn vdd vin vmax vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfp vss vin vmin vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold capacitors
* 2 pF so that the 0.5 nA bleed droops 0.16 mV over a 625 ns latch
xchn vmax vss cap_cmim w=36.5u l=36.5u
xchp vmin vss cap_cmim w=36.5u l=36.5u

* reset switches
* small, to keep their junction leakage far below the bleed at 85 C
xmrn vmax rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrp vmin rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias diode and power-down
* reference diode for 10 uA at 1 uA/square
xmb0 ib ib vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* shorts the reference when en is low
xmoff ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bleed currents
* 1:100 to 100 nA
xmb1 pbias ib vss vss sg13_lv_nmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* 100 nA diode for the PMOS bleeds
xmbp0 pbias pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds the PMOS bleeds off when en is low
xmpoff pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1:200 to 0.5 nA into vmin
xmbp1 vmin pbias vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* copy of the 100 nA for the NMOS bleed
xmbp2 nbias pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbn0 nbias nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1:200 to 0.5 nA out of vmax
xmbn1 vmax nbias vss vss sg13_lv_nmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends peak_detector
