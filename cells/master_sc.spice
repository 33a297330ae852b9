* Switched-capacitor resistor with the trimmed C_X bank
.subckt master_sc sum va vref ph1 ph1b ph2 ph2b trim0 trim1 trim2 trim3 trim4 vdd vss

* phase switches
* Transmission gates, because va and vref sit mid-supply. At slow, -40 C the nmos passing va is
* near threshold and 4 um left the left plate millivolts short, so its gates are three times
* that, in fingers of 6 um, because single fingers over 12 um are modelled with a far lower gm
* per um. The right plate's gates stay at 4 um, because their channel charge lands on the
* summing node and sets the replica low.
xs1n left ph1 va vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; left plate to va
xs1p left ph1b va vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=25.36u pd=25.36u ; twice the nmos for the weaker hole mobility
xs2n left ph2 vref vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; left plate to vref
xs2p left ph2b vref vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=25.36u pd=25.36u ; twice the nmos
xs3n right ph1 vref vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; right plate to vref
xs3p right ph1b vref vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u ; twice the nmos
xs4n right ph2 sum vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; right plate to the summing node
xs4p right ph2b sum vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u ; twice the nmos

* fixed part of C_X
* Bottom plates face the driven left side, so their substrate capacitance moves no charge into sum.
xcbase right left cap_cmim w=53.69u l=53.69u ; 4.332 pF, C_X at code 0

* trim bit 0
xinv0 trimb0 trim0 vdd vss sg13g2_inv_1 ; kit cell for the complement
xt0n bit0 trim0 left vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; selected bit follows the left plate
xt0p bit0 trimb0 left vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
xr0n bit0 trimb0 vref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; idle bit held at vref moves no charge
xr0p bit0 trim0 vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
* 1 unit of 23.6 fF, one LSB (0.5 % of C_X at code 16) each
xc0_0 right bit0 cap_cmim w=3.915u l=3.915u

* trim bit 1
xinv1 trimb1 trim1 vdd vss sg13g2_inv_1 ; kit cell for the complement
xt1n bit1 trim1 left vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; selected bit follows the left plate
xt1p bit1 trimb1 left vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
xr1n bit1 trimb1 vref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; idle bit held at vref moves no charge
xr1p bit1 trim1 vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
* 2 units of 23.6 fF, one LSB (0.5 % of C_X at code 16) each
xc1_0 right bit1 cap_cmim w=3.915u l=3.915u
xc1_1 right bit1 cap_cmim w=3.915u l=3.915u

* trim bit 2
xinv2 trimb2 trim2 vdd vss sg13g2_inv_1 ; kit cell for the complement
xt2n bit2 trim2 left vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice bit 1's for the bit's four units
xt2p bit2 trimb2 left vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos
xr2n bit2 trimb2 vref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; idle bit held at vref moves no charge
xr2p bit2 trim2 vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
* 4 units of 23.6 fF, one LSB (0.5 % of C_X at code 16) each
xc2_0 right bit2 cap_cmim w=3.915u l=3.915u
xc2_1 right bit2 cap_cmim w=3.915u l=3.915u
xc2_2 right bit2 cap_cmim w=3.915u l=3.915u
xc2_3 right bit2 cap_cmim w=3.915u l=3.915u

* trim bit 3
xinv3 trimb3 trim3 vdd vss sg13g2_inv_1 ; kit cell for the complement
xt3n bit3 trim3 left vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; four times bit 1's for the bit's eight units
xt3p bit3 trimb3 left vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the nmos
xr3n bit3 trimb3 vref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; idle bit held at vref moves no charge
xr3p bit3 trim3 vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
* 8 units of 23.6 fF, one LSB (0.5 % of C_X at code 16) each
xc3_0 right bit3 cap_cmim w=3.915u l=3.915u
xc3_1 right bit3 cap_cmim w=3.915u l=3.915u
xc3_2 right bit3 cap_cmim w=3.915u l=3.915u
xc3_3 right bit3 cap_cmim w=3.915u l=3.915u
xc3_4 right bit3 cap_cmim w=3.915u l=3.915u
xc3_5 right bit3 cap_cmim w=3.915u l=3.915u
xc3_6 right bit3 cap_cmim w=3.915u l=3.915u
xc3_7 right bit3 cap_cmim w=3.915u l=3.915u

* trim bit 4
xinv4 trimb4 trim4 vdd vss sg13g2_inv_1 ; kit cell for the complement
xt4n bit4 trim4 left vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; eight times bit 1's for the bit's sixteen units
xt4p bit4 trimb4 left vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u ; twice the nmos
xr4n bit4 trimb4 vref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; idle bit held at vref moves no charge
xr4p bit4 trim4 vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
* 16 units of 23.6 fF, one LSB (0.5 % of C_X at code 16) each
xc4_0 right bit4 cap_cmim w=3.915u l=3.915u
xc4_1 right bit4 cap_cmim w=3.915u l=3.915u
xc4_2 right bit4 cap_cmim w=3.915u l=3.915u
xc4_3 right bit4 cap_cmim w=3.915u l=3.915u
xc4_4 right bit4 cap_cmim w=3.915u l=3.915u
xc4_5 right bit4 cap_cmim w=3.915u l=3.915u
xc4_6 right bit4 cap_cmim w=3.915u l=3.915u
xc4_7 right bit4 cap_cmim w=3.915u l=3.915u
xc4_8 right bit4 cap_cmim w=3.915u l=3.915u
xc4_9 right bit4 cap_cmim w=3.915u l=3.915u
xc4_10 right bit4 cap_cmim w=3.915u l=3.915u
xc4_11 right bit4 cap_cmim w=3.915u l=3.915u
xc4_12 right bit4 cap_cmim w=3.915u l=3.915u
xc4_13 right bit4 cap_cmim w=3.915u l=3.915u
xc4_14 right bit4 cap_cmim w=3.915u l=3.915u
xc4_15 right bit4 cap_cmim w=3.915u l=3.915u

* wiring of the plates
xwr right vss cparasitic c=20f
xwl left vss cparasitic c=30f
.ends master_sc
