* Bias currents and common-mode reference
.subckt bias iref cal_en vcm ib_op1 ib_op2 ib_master ib_dac ib_pk1 ib_pk2 ib_cmp vdd vss

* reference diode, 10 uA from the bench
* L = 2 um for mirror accuracy, Vgs near 0.45 V at 10 uA
xn_ref iref iref vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xn_fold pgate iref vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* PMOS diode for the sourced outputs
* W/L = 4/2 keeps Vsg under 0.5 V so every output has 0.5 V of compliance at 1.08 V
xp_diode pgate pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xc_pgate pgate vss cparasitic c=60f

* continuous outputs, 10 uA each
xp_op1 ib_op1 pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xp_op2 ib_op2 pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xp_master ib_master pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* gated outputs for the calibration blocks
* series switch W/L = 2/0.13 drops under 10 mV at 10 uA
xinv cal_enb cal_en vdd vss sg13g2_inv_1
xp_dac dac_m pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs_dac ib_dac cal_enb dac_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xp_pk1 pk1_m pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs_pk1 ib_pk1 cal_enb pk1_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xp_pk2 pk2_m pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs_pk2 ib_pk2 cal_enb pk2_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xp_cmp cmp_m pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs_cmp ib_cmp cal_enb cmp_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* common-mode reference, vdd/2
* 2 x 100 kOhm of rppd draws 6 uA; 2 um wide, matched halves
xr_top vdd vcm vss rppd w=2u l=760u b=0
xr_bottom vcm vss vss rppd w=2u l=760u b=0
* 4 pF keeps switching noise off the CMFB references
xc_vcm vcm vss cap_cmim w=50u l=50u
xc_vcm_wire vcm vss cparasitic c=150f
.ends bias
