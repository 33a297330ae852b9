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
* The loop holds the replica at the pair's offset against about 0.33 V across it, so each mV
* of offset is 0.3 % of the corner. With a 4u/1u mirror and a 20u/1u pair the tracking error
* had a sigma of 2.3 % over 20 draws at tt, 2.6 % from the mirror and 0.8 % from the pair, so
* both are long: area for Vth matching, and the mirror's low W/L for a low gm against the pair's.
xin1 mir inn tail tail sg13_hv_pmos w=40u l=2u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u ; moderate inversion for gm, 80 um2
xin2 first inp tail tail sg13_hv_pmos w=40u l=2u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u ; matches xin1
xld1 mir mir vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror load, 7.5 uA, 32 um2
xld2 first mir vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches xld1

* output stage
* Three times the mirror's W/L at half its L, for a quarter of the gate area that a copy of
* three loads would hang on the first stage's output, which cost the loop 13 degrees at slow.
xdrv out first vss vss sg13_hv_nmos w=12u l=2u ng=2 as=2.04p ad=2.04p ps=15.4u pd=15.4u ; 22.5 uA at no offset
xsrc out pbias vddh vddh sg13_hv_pmos w=36u l=2u ng=4 as=6.12p ad=6.12p ps=41.8u pd=41.8u ; nine units, 22.5 uA
* Output current sets the slew that returns each SC charge packet to the summing node.

* compensation
xcc out zero cap_cmim w=25.8u l=25.8u ; 1 pF Miller capacitor
xrz zero first vss rppd w=1u l=80u b=0 ; 20 kOhm, zero placed for 60 degrees at every corner with the long output sink
.ends master_amp
