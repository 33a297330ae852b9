* Quarter-sine current DAC for the calibration tone
.subckt sine_dac dacp dacn up0 up1 up2 up3 down0 down1 down2 down3 en vcm ib vdd vss

* power-down
* kit cell, minimum size: it only drives switch gates
xinven enb en vdd vss sg13g2_inv_1

* bias
* The reference is a cascoded diode with a 19.5 kOhm shift, so the pin itself is the NMOS
* cascode bias and every mirror copy sees the Vds of the cells. A plain diode left the
* PMOS copy 34 % high from DIBL at its 0.6 V drain.
xrbn ib nbias vss rppd w=1u l=75u b=0
* cascode of the reference, as in the cells
xmbnc nbias ib nz vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=17.44u pd=1.52u
* reference for 10 uA, 0.31 uA/square as in the sink cells
xmbn nz nbias vss vss sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=17.44u pd=1.52u
* shorts the reference when en is low
xmoff ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 10 uA copy for the PMOS reference
xmbn1 n1z nbias vss vss sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=17.44u pd=1.52u
xmbn1c vbcp ib n1z vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=17.44u pd=1.52u
* 19.5 kOhm drops 0.2 V, the Vds left to each PMOS source
xrbp vbp vbcp vss rppd w=1u l=75u b=0
* cascoded PMOS reference, 0.31 uA/square as in the source cells
xmbpc vbp vbcp py vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=17.44u pd=1.52u
xmbp py vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=17.44u pd=1.52u
* holds the PMOS sources off when en is low
xmpoff vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbias ib vss cparasitic c=20f

* cell 0, weight 0.3827
* up steers into dacp and out of dacn, down the reverse; with neither the cell circulates through dacp
xua0 ab0 up0 vdd vss sg13g2_inv_1
xub0 a0 ab0 vdd vss sg13g2_inv_1
xda0 bb0 down0 vdd vss sg13g2_inv_1
xdb0 b0 bb0 vdd vss sg13g2_inv_1
* sources by W at equal L, weak inversion for 0.1 V of Vdsat at the slow corner
xmps0 sp0 vbp vdd vdd sg13_lv_pmos w=76.77u l=0.5u ng=10 as=16.89p ad=14.59p ps=19.07u pd=3.8u
xmpc0 cp0 vbcp sp0 vdd sg13_lv_pmos w=76.77u l=0.3u ng=10 as=16.89p ad=14.59p ps=19.07u pd=3.8u
xmns0 sn0 nbias vss vss sg13_lv_nmos w=76.77u l=1u ng=10 as=16.89p ad=14.59p ps=19.07u pd=3.8u
xmnc0 cn0 ib sn0 vss sg13_lv_nmos w=76.77u l=0.5u ng=10 as=16.89p ad=14.59p ps=19.07u pd=3.8u
* switches in triode drop under 20 mV; an idle cell circulates through dacp
xmpa0 dacp b0 cp0 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpb0 dacn bb0 cp0 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmna0 dacn a0 cn0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnb0 dacp ab0 cn0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cell 1, weight 0.3244
* up steers into dacp and out of dacn, down the reverse; with neither the cell circulates through dacp
xua1 ab1 up1 vdd vss sg13g2_inv_1
xub1 a1 ab1 vdd vss sg13g2_inv_1
xda1 bb1 down1 vdd vss sg13g2_inv_1
xdb1 b1 bb1 vdd vss sg13g2_inv_1
* sources by W at equal L, weak inversion for 0.1 V of Vdsat at the slow corner
xmps1 sp1 vbp vdd vdd sg13_lv_pmos w=65.07u l=0.5u ng=8 as=14.8p ad=12.36p ps=19.23u pd=3.04u
xmpc1 cp1 vbcp sp1 vdd sg13_lv_pmos w=65.07u l=0.3u ng=8 as=14.8p ad=12.36p ps=19.23u pd=3.04u
xmns1 sn1 nbias vss vss sg13_lv_nmos w=65.07u l=1u ng=8 as=14.8p ad=12.36p ps=19.23u pd=3.04u
xmnc1 cn1 ib sn1 vss sg13_lv_nmos w=65.07u l=0.5u ng=8 as=14.8p ad=12.36p ps=19.23u pd=3.04u
* switches in triode drop under 20 mV; an idle cell circulates through dacp
xmpa1 dacp b1 cp1 vdd sg13_lv_pmos w=8.48u l=0.13u ng=1 as=2.883p ad=2.883p ps=17.64u pd=17.64u
xmpb1 dacn bb1 cp1 vdd sg13_lv_pmos w=8.48u l=0.13u ng=1 as=2.883p ad=2.883p ps=17.64u pd=17.64u
xmna1 dacn a1 cn1 vss sg13_lv_nmos w=3.39u l=0.13u ng=1 as=1.153p ad=1.153p ps=7.46u pd=7.46u
xmnb1 dacp ab1 cn1 vss sg13_lv_nmos w=3.39u l=0.13u ng=1 as=1.153p ad=1.153p ps=7.46u pd=7.46u

* cell 2, weight 0.2168
* up steers into dacp and out of dacn, down the reverse; with neither the cell circulates through dacp
xua2 ab2 up2 vdd vss sg13g2_inv_1
xub2 a2 ab2 vdd vss sg13g2_inv_1
xda2 bb2 down2 vdd vss sg13g2_inv_1
xdb2 b2 bb2 vdd vss sg13g2_inv_1
* sources by W at equal L, weak inversion for 0.1 V of Vdsat at the slow corner
xmps2 sp2 vbp vdd vdd sg13_lv_pmos w=43.49u l=0.5u ng=5 as=9.568p ad=9.568p ps=19.6u pd=19.6u
xmpc2 cp2 vbcp sp2 vdd sg13_lv_pmos w=43.49u l=0.3u ng=5 as=9.568p ad=9.568p ps=19.6u pd=19.6u
xmns2 sn2 nbias vss vss sg13_lv_nmos w=43.49u l=1u ng=5 as=9.568p ad=9.568p ps=19.6u pd=19.6u
xmnc2 cn2 ib sn2 vss sg13_lv_nmos w=43.49u l=0.5u ng=5 as=9.568p ad=9.568p ps=19.6u pd=19.6u
* switches in triode drop under 20 mV; an idle cell circulates through dacp
xmpa2 dacp b2 cp2 vdd sg13_lv_pmos w=5.67u l=0.13u ng=1 as=1.928p ad=1.928p ps=12.02u pd=12.02u
xmpb2 dacn bb2 cp2 vdd sg13_lv_pmos w=5.67u l=0.13u ng=1 as=1.928p ad=1.928p ps=12.02u pd=12.02u
xmna2 dacn a2 cn2 vss sg13_lv_nmos w=2.27u l=0.13u ng=1 as=0.7718p ad=0.7718p ps=5.22u pd=5.22u
xmnb2 dacp ab2 cn2 vss sg13_lv_nmos w=2.27u l=0.13u ng=1 as=0.7718p ad=0.7718p ps=5.22u pd=5.22u

* cell 3, weight 0.0761
* up steers into dacp and out of dacn, down the reverse; with neither the cell circulates through dacp
xua3 ab3 up3 vdd vss sg13g2_inv_1
xub3 a3 ab3 vdd vss sg13g2_inv_1
xda3 bb3 down3 vdd vss sg13g2_inv_1
xdb3 b3 bb3 vdd vss sg13g2_inv_1
* sources by W at equal L, weak inversion for 0.1 V of Vdsat at the slow corner
xmps3 sp3 vbp vdd vdd sg13_lv_pmos w=15.27u l=0.5u ng=2 as=5.192p ad=2.901p ps=15.95u pd=0.76u
xmpc3 cp3 vbcp sp3 vdd sg13_lv_pmos w=15.27u l=0.3u ng=2 as=5.192p ad=2.901p ps=15.95u pd=0.76u
xmns3 sn3 nbias vss vss sg13_lv_nmos w=15.27u l=1u ng=2 as=5.192p ad=2.901p ps=15.95u pd=0.76u
xmnc3 cn3 ib sn3 vss sg13_lv_nmos w=15.27u l=0.5u ng=2 as=5.192p ad=2.901p ps=15.95u pd=0.76u
* switches in triode drop under 20 mV; an idle cell circulates through dacp
xmpa3 dacp b3 cp3 vdd sg13_lv_pmos w=1.99u l=0.13u ng=1 as=0.6766p ad=0.6766p ps=4.66u pd=4.66u
xmpb3 dacn bb3 cp3 vdd sg13_lv_pmos w=1.99u l=0.13u ng=1 as=0.6766p ad=0.6766p ps=4.66u pd=4.66u
xmna3 dacn a3 cn3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnb3 dacp ab3 cn3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* common-mode sense
* 2 x 200 kOhm, 40 times the string, so the tone loses 1.2 %
xrsp dacp cms vss rppd w=0.5u l=385u b=0
xrsn dacn cms vss rppd w=0.5u l=385u b=0

* common-mode amplifier
* 0.4 uA tail keeps the loop near 0.5 MHz with 8 pF
xmct ctail nbias vss vss sg13_lv_nmos w=1.28u l=1u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
* long input pair, Vgs near 0.3 V leaves the tail room at vdd/2
xmc1 cd1 cms ctail vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc2 vgt vcm ctail vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror load, 1/15 of the trim sources' W/L
xmcl1 cd1 cd1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcl2 vgt cd1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dominant pole of the loop
xccm vgt vss cap_cmim w=73u l=73u
* holds the trim sources off when en is low
xmgoff vgt en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* common-mode trim
* 3 uA each at balance, so the loop can cancel 5 % of source-sink mismatch either way
xmtp dacp vgt vdd vdd sg13_lv_pmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=15.68u pd=0.76u
xmtn dacn vgt vdd vdd sg13_lv_pmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=15.68u pd=0.76u
* fixed 3 uA sinks against the trim sources, cascoded like the cells
xmtsp tzp nbias vss vss sg13_lv_nmos w=9.6u l=1u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u
xmtcp dacp ib tzp vss sg13_lv_nmos w=9.6u l=0.5u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u
xmtsn tzn nbias vss vss sg13_lv_nmos w=9.6u l=1u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u
xmtcn dacn ib tzn vss sg13_lv_nmos w=9.6u l=0.5u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u

* wire loads
xcp dacp vss cparasitic c=20f
xcn dacn vss cparasitic c=20f
.ends sine_dac
