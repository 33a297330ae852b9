* Opamp amplifier without its common-mode sense
.subckt core_ota inp inn outp outn cms vcm ib vdd vss

* bias reference
* W/L 5 keeps Vgs near 0.3 V, so the tail keeps headroom at 1.08 V
* Every device that mirrors ib has 10 um fingers, so the ratios are whole fingers. 10 um is the
* widest finger that the kit's lv model covers, and the fewest fingers keep the extraction small.
xmb ib ib vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* input stage
* tail 20 uA, twice the reference, four fingers against its two
xm0 tail ib vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 240 um2 each for low 1/f noise; L = 4 um because lv NMOS output resistance is poor
* six 10 um fingers, drawn as two halves of three about the tail for a common centroid, so the
* junction areas are the two halves'
xm1 x1 inp tail vss sg13_lv_nmos w=60u l=4u ng=6 as=14.4p ad=14.4p ps=82.88u pd=82.88u
xm2 x2 inn tail vss sg13_lv_nmos w=60u l=4u ng=6 as=14.4p ad=14.4p ps=82.88u pd=82.88u
* loads set by the common-mode loop, 10 uA each, long L for gain and 1/f noise
xm3 x1 pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 x2 pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output stage
* 55 uA each side in moderate inversion, short L for a high second pole
* eight 10 um fingers, the widest the model covers
xm5 outp x1 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xm6 outn x2 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
* five times the reference (ten fingers against its two), L = 4 um for output resistance
xm7 outp ib vss vss sg13_lv_nmos w=100u l=4u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xm8 outn ib vss vss sg13_lv_nmos w=100u l=4u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* Miller compensation
* 1.3 pF puts the loop crossover near 20 MHz with gm1 near 210 uS
xcc1 outp z1 cap_cmim w=29.4u l=29.4u
xcc2 outn z2 cap_cmim w=29.4u l=29.4u
* 4 kOhm, well above 1/gm5, puts a left-half-plane zero above the crossover for phase margin
xrz1 z1 x1 vss rppd w=1u l=15u b=0
xrz2 z2 x2 vss rppd w=1u l=15u b=0

* common-mode amplifier
* tail 10 uA, same as the reference, two fingers
xm9 ctail ib vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* sensed side drives the diode that sets the input-stage loads
* two 6 um fingers, because one 12 um finger is past the model's 10 um
xma pb cms ctail vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=20.7u pd=12.8u
xmr pr vcm ctail vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=20.7u pd=12.8u
* 5 uA against 10 uA in m3 and m4
* 1.84u rather than half of m3's 4u, because m3 and m4 run at a lower Vds than the diode and the
* tail sits above its reference's Vds. At 2u the outputs sat 7.2 mV above vcm at tt, 5.7 at slow
* and 11.0 at fast, and the detectors then saw the output's common mode against the tap's.
xmd pb pb vdd vdd sg13_lv_pmos w=1.84u l=2u ng=1 as=0.626p ad=0.626p ps=4.36u pd=4.36u
xme pr pr vdd vdd sg13_lv_pmos w=1.84u l=2u ng=1 as=0.626p ad=0.626p ps=4.36u pd=4.36u

.ends core_ota
