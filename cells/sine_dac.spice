* Quarter-sine current DAC for the calibration tone
.subckt sine_dac dacp dacn up0 up1 up2 up3 down0 down1 down2 down3 en vcm ib vdd vss

* power-down
* kit cell, minimum size: it only drives switch gates
xinven enb en vdd vss sg13g2_inv_1

* bias
* Every device that mirrors nbias or vbp has 2.18 um fingers. In weak inversion the current
* per width follows the finger width, by 40 % between 2 and 8 um fingers in the NMOS, so the
* cells take their weights from whole fingers of one width.
* The reference is a cascoded diode with a 23.4 kOhm shift, so the pin itself is the NMOS
* cascode bias and every mirror copy sees the Vds of the cells. A plain diode left the
* PMOS copy 34 % high from DIBL at its 0.6 V drain.
xrbn ib nbias vss rppd w=1u l=90u b=0
* cascode of the reference, as in the cells
xmbnc nbias ib nz vss sg13_lv_nmos w=32.7u l=0.5u ng=15 as=6.453p ad=6.453p ps=40.80u pd=40.80u
* reference for 10 uA, 0.31 uA/square as in the sink cells
xmbn nz nbias vss vss sg13_lv_nmos w=32.7u l=1u ng=15 as=6.453p ad=6.453p ps=40.80u pd=40.80u
* shorts the reference when en is low
xmoff ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 10 uA copy for the PMOS reference
xmbn1 n1z nbias vss vss sg13_lv_nmos w=32.7u l=1u ng=15 as=6.453p ad=6.453p ps=40.80u pd=40.80u
xmbn1c vbcp ib n1z vss sg13_lv_nmos w=32.7u l=0.5u ng=15 as=6.453p ad=6.453p ps=40.80u pd=40.80u
* 23.4 kOhm drops 0.23 V, the Vds left to each PMOS source
xrbp vbp vbcp vss rppd w=1u l=90u b=0
* cascoded PMOS reference, 0.31 uA/square as in the source cells
xmbpc vbp vbcp py vdd sg13_lv_pmos w=32.7u l=0.3u ng=15 as=6.453p ad=6.453p ps=40.80u pd=40.80u
xmbp py vbp vdd vdd sg13_lv_pmos w=32.7u l=0.5u ng=15 as=6.453p ad=6.453p ps=40.80u pd=40.80u
* holds the PMOS sources off when en is low
xmpoff vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbias ib vss cparasitic c=20f

* cell 0, weight 0.3827
* up steers into dacp and out of dacn, down the reverse; with neither the cell circulates through dacp
* Each switch turns on at once and off two gate delays later, so the cascode drain is never
* left open. An open drain rose towards the rail for a moment at every other step and
* dumped its charge into the output as a spike.
xua0 upb0 up0 vdd vss sg13g2_inv_1
xub0 upd0 upb0 vdd vss sg13g2_inv_1
xna0 a0 up0 upd0 vdd vss sg13g2_or2_1
xnb0 ab0 up0 upd0 vdd vss sg13g2_nand2_1
xda0 dnb0 down0 vdd vss sg13g2_inv_1
xdb0 dnd0 dnb0 vdd vss sg13g2_inv_1
xpa0 b0 down0 dnd0 vdd vss sg13g2_and2_1
xpb0 bb0 down0 dnd0 vdd vss sg13g2_nor2_1
* sources by W at equal L, weak inversion for 0.1 V of Vdsat at the slow corner
xmps0 sp0 vbp vdd vdd sg13_lv_pmos w=76.77u l=0.5u ng=35 as=14.608p ad=14.608p ps=92.28u pd=92.28u
xmpc0 cp0 vbcp sp0 vdd sg13_lv_pmos w=76.77u l=0.3u ng=35 as=14.608p ad=14.608p ps=92.28u pd=92.28u
xmns0 sn0 nbias vss vss sg13_lv_nmos w=76.77u l=1u ng=35 as=14.608p ad=14.608p ps=92.28u pd=92.28u
xmnc0 cn0 ib sn0 vss sg13_lv_nmos w=76.77u l=0.5u ng=35 as=14.608p ad=14.608p ps=92.28u pd=92.28u
* switches in triode drop under 20 mV; an idle cell circulates through dacp
xmpa0 dacp b0 cp0 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpb0 dacn bb0 cp0 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmna0 dacn a0 cn0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnb0 dacp ab0 cn0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cell 1, weight 0.3244
* up steers into dacp and out of dacn, down the reverse; with neither the cell circulates through dacp
* switches on at once and off two gate delays later, as in cell 0
xua1 upb1 up1 vdd vss sg13g2_inv_1
xub1 upd1 upb1 vdd vss sg13g2_inv_1
xna1 a1 up1 upd1 vdd vss sg13g2_or2_1
xnb1 ab1 up1 upd1 vdd vss sg13g2_nand2_1
xda1 dnb1 down1 vdd vss sg13g2_inv_1
xdb1 dnd1 dnb1 vdd vss sg13g2_inv_1
xpa1 b1 down1 dnd1 vdd vss sg13g2_and2_1
xpb1 bb1 down1 dnd1 vdd vss sg13g2_nor2_1
* sources by W at equal L, weak inversion for 0.1 V of Vdsat at the slow corner
xmps1 sp1 vbp vdd vdd sg13_lv_pmos w=65.07u l=0.5u ng=30 as=12.840p ad=12.038p ps=81.25u pd=76.17u
xmpc1 cp1 vbcp sp1 vdd sg13_lv_pmos w=65.07u l=0.3u ng=30 as=12.840p ad=12.038p ps=81.25u pd=76.17u
xmns1 sn1 nbias vss vss sg13_lv_nmos w=65.07u l=1u ng=30 as=12.840p ad=12.038p ps=81.25u pd=76.17u
xmnc1 cn1 ib sn1 vss sg13_lv_nmos w=65.07u l=0.5u ng=30 as=12.840p ad=12.038p ps=81.25u pd=76.17u
* switches in triode drop under 20 mV; an idle cell circulates through dacp
xmpa1 dacp b1 cp1 vdd sg13_lv_pmos w=8.48u l=0.13u ng=1 as=2.883p ad=2.883p ps=17.64u pd=17.64u
xmpb1 dacn bb1 cp1 vdd sg13_lv_pmos w=8.48u l=0.13u ng=1 as=2.883p ad=2.883p ps=17.64u pd=17.64u
xmna1 dacn a1 cn1 vss sg13_lv_nmos w=3.39u l=0.13u ng=1 as=1.153p ad=1.153p ps=7.46u pd=7.46u
xmnb1 dacp ab1 cn1 vss sg13_lv_nmos w=3.39u l=0.13u ng=1 as=1.153p ad=1.153p ps=7.46u pd=7.46u

* cell 2, weight 0.2168
* up steers into dacp and out of dacn, down the reverse; with neither the cell circulates through dacp
* switches on at once and off two gate delays later, as in cell 0
xua2 upb2 up2 vdd vss sg13g2_inv_1
xub2 upd2 upb2 vdd vss sg13g2_inv_1
xna2 a2 up2 upd2 vdd vss sg13g2_or2_1
xnb2 ab2 up2 upd2 vdd vss sg13g2_nand2_1
xda2 dnb2 down2 vdd vss sg13g2_inv_1
xdb2 dnd2 dnb2 vdd vss sg13g2_inv_1
xpa2 b2 down2 dnd2 vdd vss sg13g2_and2_1
xpb2 bb2 down2 dnd2 vdd vss sg13g2_nor2_1
* sources by W at equal L, weak inversion for 0.1 V of Vdsat at the slow corner
xmps2 sp2 vbp vdd vdd sg13_lv_pmos w=43.49u l=0.5u ng=20 as=8.850p ad=8.046p ps=55.98u pd=50.89u
xmpc2 cp2 vbcp sp2 vdd sg13_lv_pmos w=43.49u l=0.3u ng=20 as=8.850p ad=8.046p ps=55.98u pd=50.89u
xmns2 sn2 nbias vss vss sg13_lv_nmos w=43.49u l=1u ng=20 as=8.850p ad=8.046p ps=55.98u pd=50.89u
xmnc2 cn2 ib sn2 vss sg13_lv_nmos w=43.49u l=0.5u ng=20 as=8.850p ad=8.046p ps=55.98u pd=50.89u
* switches in triode drop under 20 mV; an idle cell circulates through dacp
xmpa2 dacp b2 cp2 vdd sg13_lv_pmos w=5.67u l=0.13u ng=1 as=1.928p ad=1.928p ps=12.02u pd=12.02u
xmpb2 dacn bb2 cp2 vdd sg13_lv_pmos w=5.67u l=0.13u ng=1 as=1.928p ad=1.928p ps=12.02u pd=12.02u
xmna2 dacn a2 cn2 vss sg13_lv_nmos w=2.27u l=0.13u ng=1 as=0.7718p ad=0.7718p ps=5.22u pd=5.22u
xmnb2 dacp ab2 cn2 vss sg13_lv_nmos w=2.27u l=0.13u ng=1 as=0.7718p ad=0.7718p ps=5.22u pd=5.22u

* cell 3, weight 0.0761
* up steers into dacp and out of dacn, down the reverse; with neither the cell circulates through dacp
* switches on at once and off two gate delays later, as in cell 0
xua3 upb3 up3 vdd vss sg13g2_inv_1
xub3 upd3 upb3 vdd vss sg13g2_inv_1
xna3 a3 up3 upd3 vdd vss sg13g2_or2_1
xnb3 ab3 up3 upd3 vdd vss sg13g2_nand2_1
xda3 dnb3 down3 vdd vss sg13g2_inv_1
xdb3 dnd3 dnb3 vdd vss sg13g2_inv_1
xpa3 b3 down3 dnd3 vdd vss sg13g2_and2_1
xpb3 bb3 down3 dnd3 vdd vss sg13g2_nor2_1
* sources by W at equal L, weak inversion for 0.1 V of Vdsat at the slow corner
xmps3 sp3 vbp vdd vdd sg13_lv_pmos w=15.27u l=0.5u ng=7 as=3.229p ad=3.229p ps=20.41u pd=20.41u
xmpc3 cp3 vbcp sp3 vdd sg13_lv_pmos w=15.27u l=0.3u ng=7 as=3.229p ad=3.229p ps=20.41u pd=20.41u
xmns3 sn3 nbias vss vss sg13_lv_nmos w=15.27u l=1u ng=7 as=3.229p ad=3.229p ps=20.41u pd=20.41u
xmnc3 cn3 ib sn3 vss sg13_lv_nmos w=15.27u l=0.5u ng=7 as=3.229p ad=3.229p ps=20.41u pd=20.41u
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
* 0.4 uA tail; with the fast path below holding the outputs, 1 pF puts this loop near 0.2 MHz
xmct ctail nbias vss vss sg13_lv_nmos w=1.28u l=1u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
* long input pair, Vgs near 0.3 V leaves the tail room at vdd/2
xmc1 cd1 cms ctail vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc2 vgt vcm ctail vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror load, 1/30 of the trim sources' W/L
xmcl1 cd1 cd1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcl2 vgt cd1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dominant pole of the loop
xccm vgt vss cap_cmim w=25.8u l=25.8u
* holds the trim sources off when en is low
xmgoff vgt en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* common-mode trim
* 6 uA each at balance, so the loop can cancel the fast path's offset and 10 % of source-sink mismatch
xmtp dacp vgt vdd vdd sg13_lv_pmos w=30u l=2u ng=4 as=8.2p ad=5.7p ps=17.7u pd=1.52u
xmtn dacn vgt vdd vdd sg13_lv_pmos w=30u l=2u ng=4 as=8.2p ad=5.7p ps=17.7u pd=1.52u
* fixed 6 uA sinks against the trim sources, cascoded like the cells
xmtsp tzp nbias vss vss sg13_lv_nmos w=17.44u l=1u ng=8 as=4.033p ad=3.227p ps=25.50u pd=20.40u
xmtcp dacp ib tzp vss sg13_lv_nmos w=17.44u l=0.5u ng=8 as=4.033p ad=3.227p ps=25.50u pd=20.40u
xmtsn tzn nbias vss vss sg13_lv_nmos w=17.44u l=1u ng=8 as=4.033p ad=3.227p ps=25.50u pd=20.40u
xmtcn dacn ib tzn vss sg13_lv_nmos w=17.44u l=0.5u ng=8 as=4.033p ad=3.227p ps=25.50u pd=20.40u

* fast common-mode path
* The slave's triode inputs draw a common-mode current at twice the tone, and the switching
* cells inject charge at every step. The slow loop above cannot hold the outputs against either,
* so a proportional loop of about 2 mS with 4 pF per output holds the common mode up to 15 MHz.
* The slow loop still sets the DC level against vcm.
* feed-forward across the sense resistors, so the sense node is not a pole
* About 0.4 pF each, twice the input gates on cms. At 0.1 pF the divider's pole and zero sat
* at 4 and 8 MHz, under the loop's 9 MHz unity, and left 54.6 deg at fast.
xcfp dacp cms cap_cmim w=16.3u l=16.3u
xcfn dacn cms cap_cmim w=16.3u l=16.3u
* 20 uA tail, twice the reference
xmft ftail nbias vss vss sg13_lv_nmos w=65.4u l=1u ng=30 as=12.906p ad=12.099p ps=81.60u pd=76.50u
* wide pair in weak inversion for gm near 300 uS at 10 uA
xmf1 fd1 cms ftail vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.5p ad=14.8p ps=46.96u pd=37.56u
xmf2 fd2 vcm ftail vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.5p ad=14.8p ps=46.96u pd=37.56u
* diode loads, the vcm side mirrored 1:3.25 into each output
* The uncascoded tail gives 19 to 28 uA over the corners against the cascoded 40 uA sinks, and the
* slow loop's trim sources take up the difference.
xmfl1 fd1 fd1 vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmfl2 fd2 fd2 vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmfsp dacp fd2 vdd vdd sg13_lv_pmos w=65u l=1u ng=8 as=15.0p ad=12.0p ps=38.2u pd=30.5u
xmfsn dacn fd2 vdd vdd sg13_lv_pmos w=65u l=1u ng=8 as=15.0p ad=12.0p ps=38.2u pd=30.5u
* fixed 40 uA sinks against the fast sources, cascoded like the cells
xmfzp fzp nbias vss vss sg13_lv_nmos w=130.8u l=1u ng=60 as=24.81p ad=24.40p ps=156.52u pd=153.92u
xmfcp dacp ib fzp vss sg13_lv_nmos w=130.8u l=0.5u ng=60 as=24.81p ad=24.40p ps=156.52u pd=153.92u
xmfzn fzn nbias vss vss sg13_lv_nmos w=130.8u l=1u ng=60 as=24.81p ad=24.40p ps=156.52u pd=153.92u
xmfcn dacn ib fzn vss sg13_lv_nmos w=130.8u l=0.5u ng=60 as=24.81p ad=24.40p ps=156.52u pd=153.92u
* holds the fast sources off when en is low
xmfoff fd2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output capacitors, the dominant pole of the fast path; the tone settles in 12 ns through the string
xcop dacp vss cap_cmim w=51.6u l=51.6u
xcon dacn vss cap_cmim w=51.6u l=51.6u

* outputs to vss while powered down
* Every source and sink is off then, and the string's centre is open, so without these the
* 4 pF output capacitors held whatever common mode the DAC last had.
xmclp dacp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcln dacn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xcp dacp vss cparasitic c=20f
xcn dacn vss cparasitic c=20f
.ends sine_dac
