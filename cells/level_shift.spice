* vdd to vddh level shifter
.subckt level_shift in out outb vdd vddh vss

* input complement
xinv inb in vdd vss sg13g2_inv_1 ; kit cell, the input comes from a kit buffer

* cascode gate levels
* vddh/3 and 2 vddh/3 from one string, so no hv device sees more than about 2.4 V across its
* gate at 3.6 V, and the levels exist before vdd does when vddh comes up first
xrb1 vddh vcasn vss rppd w=0.5u l=385u b=0 ; 200 kOhm a segment, 6 uA at 3.6 V
xrb2 vcasn vcasp vss rppd w=0.5u l=385u b=0
xrb3 vcasp vss vss rppd w=0.5u l=385u b=0
* holds the levels while the outputs switch
xcbn vcasn vss cap_cmim w=25.8u l=25.8u
xcbp vcasp vss cap_cmim w=25.8u l=25.8u

* pull-downs
* Wide and short, because their gates see only vdd against Vth near 0.75 V at slow, cold
xn1 nbl in vss vss sg13_hv_nmos w=8u l=0.6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xn2 nal inb vss vss sg13_hv_nmos w=8u l=0.6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* NMOS cascodes, as wide as the pull-downs so they add little to the pull
xnc1 nbm vcasn nbl vss sg13_hv_nmos w=8u l=0.6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xnc2 nam vcasn nal vss sg13_hv_nmos w=8u l=0.6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* PMOS cascodes stop the latch nodes near vcasp + |Vth|
xpc1 nb vcasp nbm vddh sg13_hv_pmos w=8u l=0.6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xpc2 na vcasp nam vddh sg13_hv_pmos w=8u l=0.6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* cross-coupled loads
* Narrow and long, so the pull-downs win at every corner
xp1 nb na vddh vddh sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 na nb vddh vddh sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* safe state while vdd is down
* With vdd at 0 both pull-downs are off, the latch settled with both outputs high and the mux
* joined the signal pins to the DAC. A weak pull-up on nb, about as strong as the latch load it
* joins, a weak pull-down on out and 0.15 pF from vddh to nb hold out (the DAC switch) low then,
* through the rail's ramp too. Each gate sits one third of vddh from its source (1.2 V at 3.6 V)
* and at most two thirds from its drain (2.4 V): the pull-up's on vcasn (2/3 vddh), the
* pull-down's on vcasp (vddh/3).
* With the pull-down's gate on vcasn it drew more than xp3 can give at slow, cold, where xp3 has
* only 0.93 V of drive, and the DAC switch stayed open.
xpsafe nb vcasn vddh vddh sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnsafe out vcasp vss vss sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcsafe vddh nb cap_cmim w=10u l=10u

* output stages
* The PMOS gate swings only from vddh down to the latch's low level, 1.2 V of drive at slow,
* so the top devices are twice as wide as the NMOS side needs. The NMOS gate is the vdd-domain input.
xp3 out1 nb vddh vddh sg13_hv_pmos w=16u l=0.6u ng=4 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xp3c out vcasp out1 vddh sg13_hv_pmos w=16u l=0.6u ng=4 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xn3c out vcasn out0 vss sg13_hv_nmos w=8u l=0.6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xn3 out0 inb vss vss sg13_hv_nmos w=8u l=0.6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xp4 outb1 na vddh vddh sg13_hv_pmos w=16u l=0.6u ng=4 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xp4c outb vcasp outb1 vddh sg13_hv_pmos w=16u l=0.6u ng=4 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xn4c outb vcasn outb0 vss sg13_hv_nmos w=8u l=0.6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xn4 outb0 in vss vss sg13_hv_nmos w=8u l=0.6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* wire loads
xw1 vcasn vss cparasitic c=10f
xw2 vcasp vss cparasitic c=10f
.ends level_shift
