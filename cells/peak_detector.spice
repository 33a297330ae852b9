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
* 2 pF so that the 0.1 nA bleed droops 0.25 mV over a tone period
xchn vmax vss cap_cmim w=36.5u l=36.5u
xchp vmin vss cap_cmim w=36.5u l=36.5u

* reset switches
* Thick-oxide devices, because off lv switches leak 0.6 nA (NMOS 0.5u/0.13u) and 2.7 nA (PMOS
* 1u/0.13u) at fast, 85 C against the 0.1 nA bleed, and the hold nodes then drooped by up to 1.6 mV/us.
* These leak about 10 pA there and still reset 2 pF within a clock at slow.
xmrn vmax rst vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrp vmin rstb vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias diode and power-down
* reference diode for 10 uA at 1 uA/square
xmb0 ib ib vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* shorts the reference when en is low
xmoff ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bleed currents
* 1:100 to 100 nA
xmb1 pbias ib vss vss sg13_lv_nmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* 100 nA diode for the PMOS bleeds, three 1 um fingers
xmbp0 pbias pbias vdd vdd sg13_lv_pmos w=3u l=1u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
* holds the PMOS bleeds off when en is low
xmpoff pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1:600 by geometry, about 0.1 nA into vmin
xmbp1 vmin pbias vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* copy of the vmin bleed, mirrored 1:1 by identical devices into the vmax bleed
* A 1:200 NMOS mirror from a 1 um diode gave 5.5 nA instead of 0.5 nA, because the narrow
* 0.15 um device carries far more current per width; the hold node then drooped nearly 1 mV a clock.
xmbp2 nbias pbias vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmbn0 nbias nbias vss vss sg13_lv_nmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* same current out of vmax
xmbn1 vmax nbias vss vss sg13_lv_nmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends peak_detector
