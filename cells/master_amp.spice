* Master integrator amplifier
.subckt master_amp out inn inp ib vdd vddh vss

* bias from ib
xb0 ib ib vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode for the 10 uA reference
xb1 casc ib vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; quarter of the diode, 2.5 uA
* The hv cascode gate sits at vdd, which keeps the lv mirror under vdd and still leaves it
* 0.3 V of drain voltage at slow, cold.
xb2 pbias vdd casc vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide for a low Vgs
xb3 pbias pbias vddh vddh sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit pmos source, 2.5 uA

* input stage
* The output ramps at I/C_int between charge packets, which needs an input error of
* Cc*I/(C_int*gm1) on the summing node, so gm1 gets most of the current.
xtail tail pbias vddh vddh sg13_hv_pmos w=24u l=2u ng=2 as=4.08p ad=4.08p ps=26.72u pd=26.72u ; six units, 15 uA
* The pair's bulk is its own source, so inputs near 0.4 V keep the drains in saturation.
xin1 mir inn tail tail sg13_hv_pmos w=20u l=1u ng=2 as=3.4p ad=3.4p ps=23.4u pd=23.4u ; weak inversion for gm
xin2 first inp tail tail sg13_hv_pmos w=20u l=1u ng=2 as=3.4p ad=3.4p ps=23.4u pd=23.4u ; matches xin1
xld1 mir mir vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror load, 7.5 uA
xld2 first mir vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xld1

* output stage
xdrv out first vss vss sg13_hv_nmos w=12u l=1u ng=2 as=2.04p ad=2.04p ps=15.4u pd=15.4u ; three loads, 22.5 uA at no offset
xsrc out pbias vddh vddh sg13_hv_pmos w=36u l=2u ng=4 as=6.12p ad=6.12p ps=41.8u pd=41.8u ; nine units, 22.5 uA
* Output current sets the slew that returns each SC charge packet to the summing node.

* compensation
xcc out zero cap_cmim w=25.8u l=25.8u ; 1 pF Miller capacitor
xrz zero first vss rppd w=1u l=40u b=0 ; 10 kOhm, zero placed for 60 degrees at every corner
.ends master_amp
